* ledcds_core: the drawn core of ledcds, the five blocks as one layout (layout/ledcds_core.tcl),
* wired exactly as design/ledcds.spice wires them, for the core's own analog configuration
* (signoff/ledcds_core.toml: DRC, LVS of the whole core, the LEF, a row through
* benches/core/s21.sp). The passives stay off the core: L1 (to x), La (d6 to s), Lo (from s) and
* C_OUT (to rfout) are the bench's, from design/ledcds_passives.spice; the wire capacitors of
* design/ledcds.spice are not here, since the extraction holds the drawn wires.
* Ports: x (input node, L1's end), s (output node, La's and Lo's end), d6 (M6's drain, La's
*        other end), iref (50 uA in), en (high = on), clamp (high = output clamped), rfout
*        (the clamp's output node, C_OUT's far end), vdd, vss.
* design/ledcds.spice stays on the five leaves: the model bench and the probes read it.
.include design/lna_cg_pair.spice
.include design/lna_boost.spice
.include design/lna_aux.spice
.include design/lna_mirror.spice
.include design/lna_bias.spice
.subckt ledcds_core x s d6 iref en clamp rfout vdd vss
Xcg x r q vb1n vb1p vdd vss lna_cg_pair
Xbst x r vb3n vb3p vdd vss lna_boost
Xaux x s d6 vb2 vb2c vb6 en vdd vss lna_aux
Xmir q s vss lna_mirror
Xbias iref en clamp vb1n vb1p vb3n vb3p vb2 vb2c vb6 q rfout vdd vss lna_bias
.ends ledcds_core
