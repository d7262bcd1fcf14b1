* a width that does not read
.subckt blk d g s b
X1 d g s b sg13_lv_nmos w=2x l=0.13u
.ends blk
