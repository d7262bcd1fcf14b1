* a subcircuit cut short
.subckt blk d g s b
X1 d g s b sg13_lv_nmos w=2u l=0.13u
