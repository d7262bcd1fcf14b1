ledcds headroom: Vds - Vdsat of the devices inside the blocks, and the input sizing rule
* The whole macro at its operating point, enabled and unclamped through kit buffers, 50 ohm
* ports behind the 100 fF pad and into 50 ohm || 100 fF, 50 uA into iref, as in benches/sp.sp.
* Every figure but rin_sizing_ohm is read from a device's operating point (PSP op vectors by
* device name), which only the schematic has: this deck is run by signoff/ledcds_sch.toml, never
* by signoff/ledcds.toml, whose drawn blocks are simulated from their extracted netlists.
* Figures:
*   vdsat_margin_<device>_mv   Vds - Vdsat (PSP op vds, vdss; PMOS values are source-referred,
*              positive), in mV, for
*              the signal path: m1n m1p (lna_cg_pair), m3n m3p (lna_boost), m2 m2c m6 (lna_aux),
*              m4 (lna_mirror);
*              the M6 gate loop's pair and tail in lna_aux: m8a m8b (the tail is a resistor);
*              the bias bank's outputs in lna_bias (design review R15): mp1 (vb1n), mn2 (vb1p),
*              mn3 (vb3p), mp2 (vb2), mp4 (the extra current into q), mp6c (the constant part
*              of the cascode bias vb2c).
*              vb3n is a logic line, driven by an inverter whose on device sits in triode by
*              design, and has no figure.
*   gm1_ms     gm of M1n plus gm of M1p (op)
*   a_boost    |v(r)/v(x)| at 5 GHz, measured as blk_cg_pair measures it: a second copy of the
*              CG pair (xcg) with the real lna_boost at r, the real lna_mirror at q, its own
*              lna_bias, x driven by an ideal 1 V AC source and s held at the DC level that s
*              has in the macro (the boost input and the CG pair at x, the aux stage not). In the
*              whole macro the same ratio reads ~3 % lower (1.153 against 1.189 at tt), the CG
*              gates' other terminals moving with the signal there.
*   rin_sizing_ohm   the specification's sizing rule 1/(gm1 (1 + A)), with A = a_boost
.include design/ledcds.spice
.include design/lna_cg_pair.spice
.include design/lna_boost.spice
.include design/lna_aux.spice
.include design/lna_mirror.spice
.include design/lna_bias.spice

vvdd vdd 0 {vdd}
iiref 0 iref 50u
riref iref 0 1meg
* en high, clamp low, each from a kit buffer
xben en vdd vdd 0 sg13g2_buf_4
xbcl clamp 0 vdd 0 sg13g2_buf_4
xdut rfin rfout iref en clamp vdd 0 ledcds
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
cpad rfin 0 100f
cmix rfout 0 100f
rload rfout 0 50

* the CG pair as blk_cg_pair loads it, for a_boost
iiref2 0 iref2 50u
riref2 iref2 0 1meg
xbias2 iref2 vdd 0 vb1n vb1p vb3n vb3p vb2 vb2c vb6 q rfo vdd 0 lna_bias
rrfo rfo 0 50
xcg x r q vb1n vb1p vdd 0 lna_cg_pair
xbst x r vb3n vb3p vdd 0 lna_boost
xmir q s 0 lna_mirror
* s held at the macro's DC level of s (set in .control), AC ground; x driven
vs s 0 dc 0.8 ac 0
vx x 0 dc 0 ac 1

.control
op
let vs_dc = v(xdut.s)
alter vs dc = vs_dc
op
let gm1_ms = 1e3*(@n.xdut.xcg.xm1n.nsg13_lv_nmos[gm] + @n.xdut.xcg.xm1p.nsg13_lv_pmos[gm])
let m1n = 1e3*(@n.xdut.xcg.xm1n.nsg13_lv_nmos[vds] - @n.xdut.xcg.xm1n.nsg13_lv_nmos[vdss])
let m1p = 1e3*(@n.xdut.xcg.xm1p.nsg13_lv_pmos[vds] - @n.xdut.xcg.xm1p.nsg13_lv_pmos[vdss])
let m3n = 1e3*(@n.xdut.xbst.xm3n.nsg13_lv_nmos[vds] - @n.xdut.xbst.xm3n.nsg13_lv_nmos[vdss])
let m3p = 1e3*(@n.xdut.xbst.xm3p.nsg13_lv_pmos[vds] - @n.xdut.xbst.xm3p.nsg13_lv_pmos[vdss])
let m2 = 1e3*(@n.xdut.xaux.xm2.nsg13_lv_nmos[vds] - @n.xdut.xaux.xm2.nsg13_lv_nmos[vdss])
let m2c = 1e3*(@n.xdut.xaux.xm2c.nsg13_lv_nmos[vds] - @n.xdut.xaux.xm2c.nsg13_lv_nmos[vdss])
let m6 = 1e3*(@n.xdut.xaux.xm6.nsg13_lv_pmos[vds] - @n.xdut.xaux.xm6.nsg13_lv_pmos[vdss])
let m4 = 1e3*(@n.xdut.xmir.xm4.nsg13_lv_nmos[vds] - @n.xdut.xmir.xm4.nsg13_lv_nmos[vdss])
let m8a = 1e3*(@n.xdut.xaux.xm8a.nsg13_lv_nmos[vds] - @n.xdut.xaux.xm8a.nsg13_lv_nmos[vdss])
let m8b = 1e3*(@n.xdut.xaux.xm8b.nsg13_lv_nmos[vds] - @n.xdut.xaux.xm8b.nsg13_lv_nmos[vdss])
let mp1 = 1e3*(@n.xdut.xbias.xmp1.nsg13_lv_pmos[vds] - @n.xdut.xbias.xmp1.nsg13_lv_pmos[vdss])
let mn2 = 1e3*(@n.xdut.xbias.xmn2.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmn2.nsg13_lv_nmos[vdss])
let mn3 = 1e3*(@n.xdut.xbias.xmn3.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmn3.nsg13_lv_nmos[vdss])
let mp2 = 1e3*(@n.xdut.xbias.xmp2.nsg13_lv_pmos[vds] - @n.xdut.xbias.xmp2.nsg13_lv_pmos[vdss])
let mp4 = 1e3*(@n.xdut.xbias.xmp4.nsg13_lv_pmos[vds] - @n.xdut.xbias.xmp4.nsg13_lv_pmos[vdss])
let mp6c = 1e3*(@n.xdut.xbias.xmp6c.nsg13_lv_pmos[vds] - @n.xdut.xbias.xmp6c.nsg13_lv_pmos[vdss])
* the op figures are printed before the AC run starts a new plot
echo "vdsat_margin_m1n_mv = $&m1n"
echo "vdsat_margin_m1p_mv = $&m1p"
echo "vdsat_margin_m3n_mv = $&m3n"
echo "vdsat_margin_m3p_mv = $&m3p"
echo "vdsat_margin_m2_mv = $&m2"
echo "vdsat_margin_m2c_mv = $&m2c"
echo "vdsat_margin_m6_mv = $&m6"
echo "vdsat_margin_m4_mv = $&m4"
echo "vdsat_margin_m8a_mv = $&m8a"
echo "vdsat_margin_m8b_mv = $&m8b"
echo "vdsat_margin_mp1_mv = $&mp1"
echo "vdsat_margin_mn2_mv = $&mn2"
echo "vdsat_margin_mn3_mv = $&mn3"
echo "vdsat_margin_mp2_mv = $&mp2"
echo "vdsat_margin_mp4_mv = $&mp4"
echo "vdsat_margin_mp6c_mv = $&mp6c"
echo "gm1_ms = $&gm1_ms"
set gm1_ms = "$&gm1_ms"
ac lin 1 5e9 5e9
let a_boost = mag(v(r)/v(x))
let rin_sizing_ohm = 1/(1e-3*$gm1_ms*(1 + a_boost))
echo "a_boost = $&a_boost"
echo "rin_sizing_ohm = $&rin_sizing_ohm"
rusage totalcputime
.endc
.end
