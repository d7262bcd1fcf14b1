ledcds model: noise figure of the Verilog-A model's macro, 3.1 to 7 GHz
* The bench of benches/noise.sp (50 ohm source and load made noiseless, pad, mixer load) around
* the model's macro (scripts/model.tcl fills the marks as for benches/model/sp.sp). Writes
* model_noise.dat (frequency, inoise_spectrum) for scripts/nf.tcl.
.control
pre_osdi @OSDI@
.endc
.include @HEADER@
.include @STDCELLS@
.include ledcds_model.spice
.include model_card.spice
.option sparse

vvdd vdd 0 {vdd}
iiref 0 iref 50u
riref iref 0 1meg
xben en vdd vdd 0 sg13g2_buf_4
xbcl clamp 0 vdd 0 sg13g2_buf_4
xdut rfin rfout iref en clamp vdd 0 ledcds
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
cpad rfin 0 100f
cmix rfout 0 100f
rload rfout 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(rfout) vsrc lin 40 3.1e9 7e9
setplot noise1
wrdata model_noise.dat inoise_spectrum
.endc
.end
