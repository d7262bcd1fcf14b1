* core_wires case: a C line without its value
.subckt top in out mid vss
Cw0 in vss 2.5e-15
Cw1 mid vss
Cw2 out vss 1f
.ends top
