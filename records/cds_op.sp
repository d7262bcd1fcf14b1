ledcds CDS record: operating points of the CDS pairs (M1n/M1p, M3n/M3p) and their replicas
* The whole macro at its operating point, enabled and unclamped through kit buffers, 50 ohm ports
* behind the 100 fF pad and into 50 ohm || 100 fF, 50 uA into iref (as benches/blocks/headroom.sp).
* Read from the devices' operating points (PSP op vectors by device name), which only the
* schematic has: records/cds_sch.toml runs this deck on the schematic of all five blocks.
* Figures, for d in m1n m1p m3n m3p (the CDS pairs) and mr1p mr3p (their replicas in lna_bias):
*   gm_<d>_ms    gm in mS
*   id_<d>_ua    |Id| in uA
*   gmid_<d>     gm/Id in 1/V, the inversion level: ~25 weak, ~8-10 moderate, below ~6 strong
*   vdsat_margin_<d>_mv  |Vds| - |Vdsat| in mV (signal devices only)
*   id_m4_ua, gmid_m4  the mirror's input device M4 (its two half units), whose current the
*                CG pair's M1p and lna_bias's Mp4 set
*   gm1_ms       gm of M1n plus M1p
*   idd_op_ma    supply current at the operating point (the bench's buffers included)
.include design/ledcds.spice
.include design/lna_cg_pair.spice
.include design/lna_boost.spice
.include design/lna_aux.spice
.include design/lna_mirror.spice
.include design/lna_bias.spice

vvdd vdd 0 {vdd}
iiref 0 iref 50u
riref iref 0 1meg
xben en vdd vdd 0 sg13g2_buf_4
xbcl clamp 0 vdd 0 sg13g2_buf_4
xdut rfin rfout iref en clamp vdd 0 ledcds
vsrc src 0 dc 0
rsrc src rfin 50
cpad rfin 0 100f
cmix rfout 0 100f
rload rfout 0 50

.control
op
let gm_m1n = @n.xdut.xcg.xm1n.nsg13_lv_nmos[gm]
let gm_m1p = @n.xdut.xcg.xm1p.nsg13_lv_pmos[gm]
let gm_m3n = @n.xdut.xbst.xm3n.nsg13_lv_nmos[gm]
let gm_m3p = @n.xdut.xbst.xm3p.nsg13_lv_pmos[gm]
let gm_mr1p = @n.xdut.xbias.xmr1p.nsg13_lv_pmos[gm]
let gm_mr3p = @n.xdut.xbias.xmr3p.nsg13_lv_pmos[gm]
let id_m1n = abs(@n.xdut.xcg.xm1n.nsg13_lv_nmos[ids])
let id_m1p = abs(@n.xdut.xcg.xm1p.nsg13_lv_pmos[ids])
let id_m3n = abs(@n.xdut.xbst.xm3n.nsg13_lv_nmos[ids])
let id_m3p = abs(@n.xdut.xbst.xm3p.nsg13_lv_pmos[ids])
let id_mr1p = abs(@n.xdut.xbias.xmr1p.nsg13_lv_pmos[ids])
let id_mr3p = abs(@n.xdut.xbias.xmr3p.nsg13_lv_pmos[ids])
let vm_m1n = 1e3*(@n.xdut.xcg.xm1n.nsg13_lv_nmos[vds] - @n.xdut.xcg.xm1n.nsg13_lv_nmos[vdss])
let vm_m1p = 1e3*(@n.xdut.xcg.xm1p.nsg13_lv_pmos[vds] - @n.xdut.xcg.xm1p.nsg13_lv_pmos[vdss])
let vm_m3n = 1e3*(@n.xdut.xbst.xm3n.nsg13_lv_nmos[vds] - @n.xdut.xbst.xm3n.nsg13_lv_nmos[vdss])
let vm_m3p = 1e3*(@n.xdut.xbst.xm3p.nsg13_lv_pmos[vds] - @n.xdut.xbst.xm3p.nsg13_lv_pmos[vdss])
let id_m4_ua = 1e6*(@n.xdut.xmir.xm4.nsg13_lv_nmos[ids] + @n.xdut.xmir.xm4b.nsg13_lv_nmos[ids])
let gmid_m4 = (@n.xdut.xmir.xm4.nsg13_lv_nmos[gm] + @n.xdut.xmir.xm4b.nsg13_lv_nmos[gm])/(1e-6*id_m4_ua)
let gm1 = 1e3*(gm_m1n + gm_m1p)
let idd = -1e3*vvdd#branch
let gm_m1n_ms = 1e3*gm_m1n
let id_m1n_ua = 1e6*id_m1n
let gmid_m1n = gm_m1n/id_m1n
echo "gm_m1n_ms = $&gm_m1n_ms"
echo "id_m1n_ua = $&id_m1n_ua"
echo "gmid_m1n = $&gmid_m1n"
let gm_m1p_ms = 1e3*gm_m1p
let id_m1p_ua = 1e6*id_m1p
let gmid_m1p = gm_m1p/id_m1p
echo "gm_m1p_ms = $&gm_m1p_ms"
echo "id_m1p_ua = $&id_m1p_ua"
echo "gmid_m1p = $&gmid_m1p"
let gm_m3n_ms = 1e3*gm_m3n
let id_m3n_ua = 1e6*id_m3n
let gmid_m3n = gm_m3n/id_m3n
echo "gm_m3n_ms = $&gm_m3n_ms"
echo "id_m3n_ua = $&id_m3n_ua"
echo "gmid_m3n = $&gmid_m3n"
let gm_m3p_ms = 1e3*gm_m3p
let id_m3p_ua = 1e6*id_m3p
let gmid_m3p = gm_m3p/id_m3p
echo "gm_m3p_ms = $&gm_m3p_ms"
echo "id_m3p_ua = $&id_m3p_ua"
echo "gmid_m3p = $&gmid_m3p"
let gm_mr1p_ms = 1e3*gm_mr1p
let id_mr1p_ua = 1e6*id_mr1p
let gmid_mr1p = gm_mr1p/id_mr1p
echo "gm_mr1p_ms = $&gm_mr1p_ms"
echo "id_mr1p_ua = $&id_mr1p_ua"
echo "gmid_mr1p = $&gmid_mr1p"
let gm_mr3p_ms = 1e3*gm_mr3p
let id_mr3p_ua = 1e6*id_mr3p
let gmid_mr3p = gm_mr3p/id_mr3p
echo "gm_mr3p_ms = $&gm_mr3p_ms"
echo "id_mr3p_ua = $&id_mr3p_ua"
echo "gmid_mr3p = $&gmid_mr3p"
echo "vdsat_margin_m1n_mv = $&vm_m1n"
echo "vdsat_margin_m1p_mv = $&vm_m1p"
echo "vdsat_margin_m3n_mv = $&vm_m3n"
echo "vdsat_margin_m3p_mv = $&vm_m3p"
echo "id_m4_ua = $&id_m4_ua"
echo "gmid_m4 = $&gmid_m4"
echo "gm1_ms = $&gm1"
echo "idd_op_ma = $&idd"
rusage totalcputime
.endc
.end
