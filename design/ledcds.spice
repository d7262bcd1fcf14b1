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
* Inter-block wiring: estimates from a 140 um core floorplan (about 0.15 fF per um of a
* 2 um upper-metal wire). They stay in this netlist when the blocks are drawn, since each block
* is extracted alone and its layout holds none of the wires between blocks.
Cwx x vss 20f
Cwr r vss 10f
Cwq q vss 10f
Cws s vss 15f
Cwd6 d6 vss 10f
* C_OUT: output DC block
XCout om rfout ledcds_cout
.ends ledcds
