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
* Inter-block wiring: the drawn core's own (layout/ledcds_core.tcl), each net's wiring capacitance
* from its extraction less what the blocks' own extractions put on their ports (docs/floorplan.md:
* signoff extract of signoff/ledcds_core.toml and of each block's configuration, then
* tclsh scripts/core_wires.tcl). The blocks are extracted one by one for every row here, so the
* wires between them stand as these capacitors (to vss; the coupling between two bias lines, all
* DC, counted to ground). x, s and d6 add the run from the core's pin to the inductor's terminal
* outside the core (~20 um: TopMetal1 2 um 0.09 fF/um, 4 um 0.10 fF/um, 7 um 0.15 fF/um).
* x: lna_aux's top edge up the channel to the core's top edge, stubs to lna_boost and lna_cg_pair
* (11.4 fF), + 1.8 fF to L1
Cwx x vss 13.2f
* r: lna_boost's top edge across to lna_cg_pair (Metal3, TopMetal1 at the end)
Cwr r vss 5.2f
* q: lna_cg_pair to the mirror (TopMetal1 stub, via stack), on to lna_bias (Metal4 0.5 um)
Cwq q vss 7.9f
* s: the core's bottom edge up past lna_aux's s port to the mirror, TopMetal1 4 and 3 um
* (28.5 fF), + 2.0 fF to Lo and La
Cws s vss 30.5f
* d6: lna_aux's bottom edge to the core's, TopMetal1 7 um (3.9 fF), + 3.0 fF to La
Cwd6 d6 vss 6.9f
* bias lines and en: lna_bias's top edge along the channel between the rows to each block
* (Metal3/Metal4 0.5 um), vb2 and vb2c straight across to lna_aux
Cwvb1n vb1n vss 14.3f
Cwvb1p vb1p vss 15.3f
Cwvb3n vb3n vss 12.8f
Cwvb3p vb3p vss 18.8f
Cwvb2 vb2 vss 1.1f
Cwvb2c vb2c vss 1.0f
Cwvb6 vb6 vss 23.9f
Cwen en vss 25.0f
* C_OUT: output DC block
XCout om rfout ledcds_cout
.ends ledcds
