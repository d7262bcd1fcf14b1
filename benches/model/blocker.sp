ledcds model: a wanted tone beside a 5.5 GHz WLAN blocker, on the Verilog-A model's macro
* The model's macro (scripts/model.tcl -macro) behind the 50 ohm source and the 100 fF pad, into
* 50 ohm || 100 fF, with kit buffers on en and clamp, as in benches/iip3_body.inc. The source
* holds the wanted tone (f_w, p_w dBm available) and the blocker (f_b, p_b dBm available); the
* runner (scripts/model_runs.tcl) fills the marks as for benches/model/sp.sp and the tones'
* frequencies and levels (@FW@, @PW@, @FB@, @PB@). The last 20 ns of the 22 ns run hold
* whole periods of 4, 6.5 and 5.5 GHz (80, 130, 110). Writes blocker.dat (time, v(rfout)) for
* scripts/blocker.tcl.
.control
pre_osdi @OSDI@
.endc
.include @HEADER@
.include @STDCELLS@
.include ledcds_model.spice
.include model_card.spice
.option method=gear reltol=1e-4
.param f_w=@FW@ p_w=@PW@ f_b=@FB@ p_b=@PB@
.param va_w={sqrt(8*50*1e-3*pwr(10,p_w/10))} va_b={sqrt(8*50*1e-3*pwr(10,p_b/10))}

vvdd vdd 0 {vdd}
iiref 0 iref 50u
riref iref 0 1meg
xben en vdd vdd 0 sg13g2_buf_4
xbcl clamp 0 vdd 0 sg13g2_buf_4
xdut rfin rfout iref en clamp vdd 0 ledcds
vtw srcw 0 dc 0 sin(0 {va_w} {f_w})
vtb src srcw dc 0 sin(0 {va_b} {f_b})
rsrc src rfin 50
cpad rfin 0 100f
cmix rfout 0 100f
rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames
tran 2p 22n 1.5n 2p
wrdata blocker.dat v(rfout)
.endc
.end
