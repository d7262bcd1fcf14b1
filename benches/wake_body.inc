* wake_body: the wake-up run of ledcds, shared by benches/wake.sp (the row at every corner, hold 6)
* and benches/wake_hold.sp (wake-up against hold, records/wake_hold.toml). The including deck
* includes design/ledcds.spice and benches/seq_drive.inc and sets the parameters
*   seq_hold  the sequencer's hold input (SETTLE length in clock periods)
*   t_dis     time of en's falling edge (the disable); the run ends 20 ns later, long enough to
*             show the clamp and the bias falling
* reltol 1e-3 (from 1e-4): the step control took 2.7 times fewer CPU seconds on the extracted
* core, and wake_ns, gain_db and power_mw moved by at most 0.1 ns, 0.013 dB and 0.01 mW at
* the five corners (docs/review.md, R27)
.option method=gear reltol=1e-3
* the run's end, for the tran command of the .control block
.csparam wake_tstop={t_dis+20n}

vsup vsup 0 {vdd}
vmacro vsup vdd 0
iiref 0 iref 50u
riref iref 0 1meg

* 50 MHz clock, 100 ps edges, 50 ohm source: 50 % crossings at 1 ns + k * 20 ns
vclk clk_src 0 pulse(0 {vdd} 0.95n 100p 100p 9.9n 20n)
rclk clk_src clk_in 50
* en from the duty-cycle controller: 200 ps edges, 1 kohm source, rises 1 ns after the edge at 21 ns
* and falls at t_dis (the disable; the figures use the record up to t_dis)
ven en_src 0 pwl(0 0 21.9n 0 22.1n {vdd} {t_dis-0.1n} {vdd} {t_dis+0.1n} 0)
ren en_src en_in 1k
cen en_in 0 5f
xseq en_in clk_in bias_en clamp ready vsup 0 seq_drive hold={seq_hold}
cready ready 0 10f

xdut rfin rfout iref bias_en clamp vdd 0 ledcds
* 5 GHz tone, -30 dBm available: 20 mV open-circuit amplitude
vsrc src 0 dc 0 sin(0 20m 5e9)
rsrc src rfin 50
cpad rfin 0 100f
cmix rfout 0 100f
rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames
save v(en_in) v(ready) v(rfout) v(vdd) i(vmacro) v(bias_en) v(clamp) v(xdut.vb2) v(xdut.s)
tran 5p $&wake_tstop 0 5p
wrdata wake.dat v(en_in) v(ready) v(rfout) v(vdd) i(vmacro)
* for the datasheet's enable and disable plot
wrdata wake_plot.dat v(en_in) v(bias_en) v(clamp) v(ready) v(xdut.vb2) v(xdut.s) v(rfout)
rusage totalcputime
.endc
