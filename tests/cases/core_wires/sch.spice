* core_wires case: the schematic of the core, the blocks by instance
.include a.spice
.subckt top in out mid vss
Xa in mid vss blka
Xb mid out mid vss blkb m=1
.ends top
