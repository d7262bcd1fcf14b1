ledcds model: S-parameters of the Verilog-A model's macro, 3.1 to 7 GHz
* The bench of benches/sp.sp (ports, pad, mixer load, kit buffers on en and clamp) around the
* model's macro (scripts/model.tcl writes ledcds_model.spice and the card model_card.spice into
* the run's folder, and puts the kit header and the compiled model's path in place of the
* @HEADER@, @STDCELLS@ and @OSDI@ marks). Prints s21_5g_db and s11_5g_db, and s21_min_db and s11_max_db over 3.1-7 GHz; writes model_sp.dat.
.control
pre_osdi @OSDI@
.endc
.include @HEADER@
.include @STDCELLS@
.include ledcds_model.spice
.include model_card.spice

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
* 3.1 to 7 GHz in 100 MHz steps
sp lin 40 3.1G 7G
let s21 = db(S_2_1)
let s11 = db(S_1_1)
meas sp s21_5g_db find s21 at=5e9
meas sp s11_5g_db find s11 at=5e9
meas sp s21_min_db min s21 from=3.1e9 to=7e9
meas sp s11_max_db max s11 from=3.1e9 to=7e9
set wr_singlescale
set wr_vecnames
wrdata model_sp.dat s21 s11
.endc
.end
