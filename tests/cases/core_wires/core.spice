* core_wires case: a core of two blocks, flat as Magic extracts it
.subckt top in out mid vss
X0 mid in vss vss sg13_lv_nmos w=1u l=0.13u
X1 out mid vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 in vss 2.5e-15
Cw1 mid vss 10f
Cw2 mid in 0.5f
Cw3 out mid 1.5e-15
Cw4 out vss
+ 4f
Cw5 xb_n vss 7f
.ends top
