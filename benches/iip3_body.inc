* iip3_body: the two-tone IIP3 run of ledcds, shared by benches/iip3.sp (the row at every corner)
* and benches/iip3_mm.sp (the mismatch row's short variant). The including deck sets
* iip3_levels, the per-tone levels in dBm, in a .control block before it includes this file, and
* includes design/ledcds.spice itself.
* Trapezoidal integration at a 4 ps step (50 points a period at 5 GHz): the tones see no
* numerical damping, and the figures at tt, ss_hot and ff_cold agreed within 0.002 dB with the
* gear runs at 2 ps that it replaced, at half the CPU time (docs/review.md, R27)
.option method=trap reltol=1e-4

.param pin=-40 tone2=1
* the two tones (an including deck may set other values after its include: the last .param wins)
.param f_lo=4.95e9 f_hi=5.05e9
* open-circuit amplitude per tone for the available power pin (dBm) into 50 ohm
.param va={sqrt(8*50*1e-3*pwr(10,pin/10))}

vvdd vdd 0 {vdd}
iiref 0 iref 50u
riref iref 0 1meg
xben en vdd vdd 0 sg13g2_buf_4
xbcl clamp 0 vdd 0 sg13g2_buf_4
xdut rfin rfout iref en clamp vdd 0 ledcds
vt1 src1 0 dc 0 sin(0 {va} {f_lo})
vt2 src src1 dc 0 sin(0 {va*tone2} {f_hi})
rsrc src rfin 50
cpad rfin 0 100f
cmix rfout 0 100f
rload rfout 0 50

.control
* only the output is written: keep no other vector
save v(rfout)
set wr_singlescale
set wr_vecnames
shell rm -f iip3.list
foreach lvl $iip3_levels
  alterparam pin=$lvl
  alterparam tone2=1
  reset
  tran 4p 22n 1.5n 4p
  wrdata iip3_lvl$lvl v(rfout)
  echo level $lvl iip3_lvl$lvl >> iip3.list
  destroy all
end
alterparam pin=-20
alterparam tone2=0
reset
tran 4p 22n 1.5n 4p
wrdata iip3_floor.dat v(rfout)
echo floor -20 iip3_floor.dat >> iip3.list
rusage totalcputime
.endc
