* block b, extracted alone: ports g and f both lie on the core's mid
.subckt blkb g o f vss
X0 o g vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 g vss 1f
Cw1 f vss 0.25f
Cw2 g f 0.75f
Cw3 o vss 3f
.ends blkb
