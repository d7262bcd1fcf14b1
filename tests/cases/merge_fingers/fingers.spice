* merge_fingers case: block blk, drawn with fingers as Magic extracts them
.subckt blk d g s vdd vss
* M1: four 2/0.13 um PMOS fingers between d and vdd, two drawn the other way round; the edge
* fingers have 1.5 p of source area on the vdd side
X1 d g vdd vdd sg13_lv_pmos ad=1p pd=4u as=1.5p ps=6u w=2u l=0.13u pre_layout=0
X2 vdd g d vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
C1 d vss 2.5f
X3 d g vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u
+ l=0.13u pre_layout=0
X4 vdd g d vdd sg13_lv_pmos ad=1.5p pd=6u as=1p ps=4u w=2u l=0.13u pre_layout=0
* not M1: another gate, another length, another bulk, another model
X5 d s vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X6 d g vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X7 d g vdd vss sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X8 d g vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.45u pre_layout=0
* M2: an NMOS given as m=2 and one more finger: m = 3
X9 s g vss vss sg13_lv_nmos ad=2p pd=8u as=2p ps=8u w=4u l=0.13u m=2
X10 s g vss vss sg13_lv_nmos ad=0.5p pd=2u as=2p ps=8u w=4u l=0.13u
* a resistor and a MIM capacitor stay as they are
X11 g vss vss rhigh l=6.7u w=0.5u
X12 s d cap_cmim w=10u l=10u
.ends blk

* blk2 holds the same nets under another name: nothing is joined across subcircuits
.subckt blk2 d g s vdd vss
X1 d g vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
.ends blk2
