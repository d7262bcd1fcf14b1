* ledcds: power-switched 3.1-7 GHz noise-cancelling LNA macro (top level, not a leaf cell).
* Ports: rfin, rfout (50 ohm ports; pads and loads are the benches'), iref (50 uA in),
*        en (bias enable, high = on), clamp (output clamp, high = clamped), vdd, vss.
* Inductors L1, La and Lo are lumped, outside the drawn core: L with series R for Q = 10 at 5 GHz.
* They and C_OUT are subcircuits of design/ledcds_passives.spice, which also holds their values
* (ledcds_l1 1 nH, ledcds_la 8 nH, ledcds_lo 2 nH, ledcds_cout_w for 5 pF); the benches that build
* any of them take the same subcircuits and values from there.
.include design/ledcds_passives.spice
.subckt ledcds rfin rfout iref en clamp vdd vss
* L1: input series inductor; with the pad and C at x it forms the pi match
XL1 rfin x ledcds_ind ind={ledcds_l1}
Xcg x r q vb1n vb1p vdd vss lna_cg_pair
Xbst x r vb3n vb3p vdd vss lna_boost
Xaux x s d6 vb2 vb2c vb6 en vdd vss lna_aux
Xmir q s vss lna_mirror
Xbias iref en clamp vb1n vb1p vb3n vb3p vb2 vb2c vb6 q rfout vdd vss lna_bias
* La: from d6 to s, an RF choke above its resonance with Ca; carries M6's ~10 mA
XLa d6 s ledcds_ind ind={ledcds_la}
* Lo: series peaking into the output capacitance
XLo s om ledcds_ind ind={ledcds_lo}
* Inter-block wiring, from the core floorplan of docs/floorplan.md (the drawn blocks' sizes and
* port positions; upper-metal wires at 0.07-0.10 fF per um, the kit's Magic extraction values for
* Metal4 1 um and TopMetal1 2-3 um wide over substrate), each with the run to the inductor's
* terminal where the net has one. They stay in this netlist when the blocks are drawn, since each
* block is extracted alone and its layout holds none of the wires between blocks.
* x: boost, CG pair and aux ports and L1, ~36 um on core + ~20 um to L1
Cwx x vss 6f
* r: boost top to the CG pair's r, ~46 um of Metal4
Cwr r vss 4f
* q: CG pair to the mirror, ~5 um, and to lna_bias's Mp4 and Mq, ~20 um
Cwq q vss 3f
* s: aux's right edge to the mirror, ~100 um of 2.6 um TopMetal1 (10 mA), + ~20 um to Lo
Cws s vss 14f
* d6: aux's bottom edge to La, ~20 um of 5 um TopMetal1 (10 mA)
Cwd6 d6 vss 4f
* C_OUT: output DC block
XCout om rfout ledcds_cout
.ends ledcds
