ledcds: a 4 GHz wanted tone beside a 5.5 GHz WLAN blocker, on the transistors
* The transistors' counterpart of benches/model/blocker.sp (the Verilog-A model's record, make
* blocker): the macro as signoff simulates it (the five blocks extracted) behind the 50 ohm source
* and the 100 fF pad, into 50 ohm || 100 fF, with kit buffers on en and clamp, as in
* benches/iip3_body.inc. The source holds the wanted tone (f_w, p_w dBm available) and the
* blocker (f_b, p_b dBm available; the runner sets p_b with --at, and p_b = -200 stands for no
* blocker). The last 20 ns of the 22 ns run hold whole periods of 4 and 5.5 GHz (80, 110).
* Writes blocker.dat (time, v(rfout)) for scripts/blocker.tcl, whose -vs is the wanted tone's
* open-circuit amplitude at -40 dBm, sqrt(8 * 50 ohm * 0.1 uW) = 6.32456 mV.
.include design/ledcds.spice
.option method=gear reltol=1e-4
.param f_w=4e9 p_w=-40 f_b=5.5e9 p_b=-200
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
save v(rfout) v(xdut.x) v(xdut.s)
tran 2p 22n 1.5n 2p
wrdata blocker.dat v(rfout) v(xdut.x) v(xdut.s)
rusage totalcputime
.endc
.end
