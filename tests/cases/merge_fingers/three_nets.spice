* a transistor line with three nets
.subckt blk d g s
X1 d g s sg13_lv_nmos w=2u l=0.13u
.ends blk
