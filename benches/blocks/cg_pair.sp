ledcds block bench: lna_cg_pair under its real load, figures at 5 GHz
* The CG pair with the real lna_boost driving r, the real lna_mirror at q and its biases from the
* real lna_bias (50 uA into iref, en at {vdd}, clamp at 0). The mirror output s is held by a
* 0 V AC ground (vs) at the DC level s has in the whole macro: a copy of the whole macro (xtop,
* design/ledcds.spice, 50 ohm at both ports) is solved first and vs is set to its v(s).
* x is driven by an ideal AC source (L1 absent): the boost input and the CG pair are both at x,
* the aux stage is not (its M2 gate adds to cx in the macro).
* Every figure comes from the block's ports and its labelled net a (M1n's drain), through 0 V
* ammeters and node voltages, so that the bench runs unchanged on the extracted block. The
* figures of the devices' operating points (gm1, Vds - Vdsat of M1n and M1p) are in
* benches/blocks/headroom.sp (configuration signoff/ledcds_sch.toml).
* Figures:
*   a_boost      |v(r)/v(x)| at 5 GHz
*   gin_ms       Re(Y_x) at 5 GHz, Y_x = current delivered by vx / v(x)
*   cx_ff        Im(Y_x)/(2 pi f) at 5 GHz
*   k_share      share of M1n's signal current that reaches the mirror at 5 GHz. M1n's channel
*                current is taken as a Norton source at its drain a: a 1 A AC test current (ia)
*                is injected into a with x at AC ground, and the current that leaves the CG
*                pair's q pin for the mirror is read by the 0 V ammeter vmq between that pin and
*                the mirror's input. The rest of the test current is lost in Rb, the wire load at
*                a, M1n's own drain admittance and what loads q inside the pair (M1p's drain,
*                C_A's plates, the wire load at q). This k is counted at the mirror's pin, so
*                the mirror gain that goes with it is blk_mirror's n_ratio (current gain from
*                the mirror's own pin), not nq_ratio (from node q, the pair's shunts included).
*   gq_re_ms, gq_im_ms   the CG path's transconductance into the mirror at 5 GHz: the current
*                that leaves the pair's q pin for the mirror (ammeter vmq) per volt at x, the boost
*                driving the gates (k gm1 (1 + A) of the model, model/ledcds.va), real and
*                imaginary parts
*   vb1n_v, vb1p_v   CG gate bias lines from lna_bias
*   vs_dc_v      the DC level at which s is pinned (from the whole macro)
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

* the block and its real neighbours; the ammeter vmq from the pair's q pin to the mirror's
xcg x r qcg vb1n vb1p vdd 0 lna_cg_pair
vmq qcg q dc 0
xbst x r vb3n vb3p vdd 0 lna_boost
xmir q s 0 lna_mirror
* s pinned: AC ground at the whole-macro DC level of s (set in .control before the AC runs)
vs s 0 dc 0.8 ac 0
* input drive at x (run A) and the Norton test current into M1n's drain a (run B)
vx x 0 dc 0 ac 1
ia 0 xcg.a dc 0 ac 0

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
op
let vb1n_v = v(vb1n)
let vb1p_v = v(vb1p)
let s_v = v(s)
* keep the op figures as variables (each analysis starts a new plot)
set vb1n_v = "$&vb1n_v"
set vb1p_v = "$&vb1p_v"
set s_v = "$&s_v"
* run A: 1 V AC at x
ac lin 1 5e9 5e9
let yx = -i(vx)/v(x)
let a_boost = mag(v(r)/v(x))
let gin_ms = 1e3*real(yx)
let cx_ff = 1e15*imag(yx)/(2*pi*real(frequency))
set a_boost = "$&a_boost"
set gin_ms = "$&gin_ms"
set cx_ff = "$&cx_ff"
let gq = i(vmq)/v(x)
let gq_re_ms = 1e3*real(gq)
let gq_im_ms = 1e3*imag(gq)
set gq_re_ms = "$&gq_re_ms"
set gq_im_ms = "$&gq_im_ms"
* run B: x at AC ground, 1 A AC into a; i(vmq) flows from the pair's q pin into the mirror
alter vx acmag = 0
alter ia acmag = 1
ac lin 1 5e9 5e9
let k_share = mag(i(vmq))
echo "a_boost = $a_boost"
echo "gin_ms = $gin_ms"
echo "cx_ff = $cx_ff"
echo "k_share = $&k_share"
echo "gq_re_ms = $gq_re_ms"
echo "gq_im_ms = $gq_im_ms"
echo "vb1n_v = $vb1n_v"
echo "vb1p_v = $vb1p_v"
echo "vs_dc_v = $s_v"
rusage totalcputime
.endc
.end
