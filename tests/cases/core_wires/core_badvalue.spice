* core_wires case: a C line whose value does not read
.subckt top in out mid vss
Cw0 in vss 2.5e-15
Cw1 mid vss 1.2x5
Cw2 out vss 1f
.ends top
