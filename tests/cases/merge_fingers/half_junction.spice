* junction areas on one of two parallel fingers
.subckt blk d g s b
X1 d g s b sg13_lv_nmos ad=1p as=1p w=2u l=0.13u
X2 d g s b sg13_lv_nmos w=2u l=0.13u
.ends blk
