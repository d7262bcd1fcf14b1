ledcds model bench: S21 of the transistors at 5 GHz, for the model's agreement
* The bench of benches/sp.sp at the one frequency, on the macro as signoff simulates it (the
* kit header and the blocks' netlists, extracted where drawn, in place of @HEADER@ and
* @NETLIST@; scripts/model.tcl fills the marks). Prints s21_5g_db.
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/design/ledcds.spice

vvdd vdd 0 {vdd}
iiref 0 iref 50u
riref iref 0 1meg
xben en vdd vdd 0 sg13g2_buf_4
xbcl clamp 0 vdd 0 sg13g2_buf_4
xdut rfin rfout iref en clamp vdd 0 ledcds
cpad rfin 0 100f
cmix rfout 0 100f
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 3 4.9G 5.1G
let s21 = db(S_2_1)
meas sp s21_5g_db find s21 at=5e9
.endc
.end
