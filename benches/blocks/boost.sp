ledcds block bench: lna_boost driving the real CG-pair gates, gain and phase at the band edges
* The boost inverter with x driven by an ideal AC source (1 V, L1 absent) and r loaded by the
* real lna_cg_pair: its gate couplings Cg1n, Cg1p and M1n, M1p with their sources at x, their
* drains on the real lna_mirror at q. Biases from the real lna_bias (50 uA into iref, en at
* {vdd}, clamp at 0). The mirror output s is pinned: a 0 V AC ground (vs) at the DC level s has
* in the whole macro (a copy, xtop, of design/ledcds.spice with 50 ohm at both ports, solved first).
* Every figure comes from the block's ports, so that the bench runs unchanged on the extracted
* block; Vds - Vdsat of M3n and M3p is in benches/blocks/headroom.sp (configuration
* signoff/ledcds_sch.toml).
* Figures:
*   a_boost_3g      |v(r)/v(x)| at 3.1 GHz (lower band edge)
*   a_boost_7g      |v(r)/v(x)| at 7 GHz (upper band edge)
*   a_phase_7g_deg  phase of -v(r)/v(x) at 7 GHz: the lag of the inverter beyond its 180 deg
*                   inversion (0 for an ideal inverter, negative for a lag)
.include design/ledcds.spice
.include design/lna_cg_pair.spice
.include design/lna_boost.spice
.include design/lna_aux.spice
.include design/lna_mirror.spice
.include design/lna_bias.spice

vvdd vdd 0 {vdd}

* biases: the real lna_bias, enabled, unclamped (its rfout clamp drain on a 50 ohm load)
iiref 0 iref 50u
riref iref 0 1meg
xbias iref vdd 0 vb1n vb1p vb3n vb3p vb2 vb2c vb6 q rfo vdd 0 lna_bias
rrfo rfo 0 50

* the block and its real load
xbst x r vb3n vb3p vdd 0 lna_boost
xcg x r q vb1n vb1p vdd 0 lna_cg_pair
xmir q s 0 lna_mirror
* s pinned: AC ground at the whole-macro DC level of s (set in .control before the AC run)
vs s 0 dc 0.8 ac 0
vx x 0 dc 0 ac 1

* whole macro, solved only for the DC level of s
iiref2 0 iref2 50u
riref2 iref2 0 1meg
xtop rfin rfout iref2 vdd 0 vdd 0 ledcds
rp1 rfin 0 50
rp2 rfout 0 50

.control
op
let vs_dc = v(xtop.s)
alter vs dc = vs_dc
ac lin 1 3.1e9 3.1e9
let a3 = mag(v(r)/v(x))
set a3 = "$&a3"
ac lin 1 7e9 7e9
let a7 = mag(v(r)/v(x))
let ph7 = 180/pi*cph(-v(r)/v(x))
echo "a_boost_3g = $a3"
echo "a_boost_7g = $&a7"
echo "a_phase_7g_deg = $&ph7"
rusage totalcputime
.endc
.end
