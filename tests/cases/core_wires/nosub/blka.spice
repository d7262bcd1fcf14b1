* a block netlist that holds another subcircuit
.subckt other i o vss
Cw0 i vss 2f
.ends other
