ledcds block bench: the five blocks' Taylor coefficients at x and s from a two-tone run
* The core as the macro has it (lna_cg_pair, lna_boost, lna_aux, lna_mirror, lna_bias with 50 uA
* into iref, en at {vdd}, clamp at 0) with x driven by an ideal two-tone source and s held at RF
* by 1 nF (its DC level is the aux stage's own loop, as in the macro). La from d6 to s as in the
* macro (design/ledcds_passives.spice). With v(x) pure, the currents the blocks draw are
*     i(v) = a1 v + a2 v^2 + a3 v^3      (Taylor coefficients against v(x), paper eq. 14)
* at the core's two ports: the input current into x (through vx) and the current that the aux
* stage and the mirror draw from s (ammeters vmsa, vmsm). Tones at 4.8 and 5.2 GHz, amp_x each,
* starting from the operating point as sines (no step at x); the record's last 2.5 ns hold whole
* periods of the tones (12, 13), of the IM3 products at 4.4 and 5.6 GHz (11, 14) and of the sum
* at 10 GHz (25). Over 2.5, 5 and 10 ns ending at 12 ns, a1 and a3 of both currents and a2 of
* the current at s agreed within 1 %, the input current's small a2 within 15 % (tt, extracted):
* the first 2.5 ns settle the start. Writes core_im.dat (time,
* v(x), i_x, i_s) for scripts/model_fit.tcl (::model_fit::taylor), which takes a3 from the IM3
* bins and a2 from the sum bin, referred to the tones' phases:
*     a3 = (4/3) |P(2f1 - f2)| / amp^3,   a2 = |P(f1 + f2)| / amp^2   (with their signs)
* Steps of 2 ps: with 1 ps the run stopped on 'timestep too small' at ~1.95 ns (tt).
* Third run (core_im_clip.dat: time, v(s), i_s): x at AC ground, s driven by one 1 GHz tone of
* 0.7 V, from its DC level down to ground and as far above it, where M2c and M5 leave saturation:
* the output swing term of the model (::model_fit::bend). At 1 GHz the blocks' charge at s (C_S)
* draws a fifth of what it draws at 5 GHz, and the bend reads as a function of v(s) alone (at
* 5 GHz the current falls on the way down and recovers on the way up along different paths);
* 5 ns, the fit over the last 4.
* Every figure comes from ports through 0 V ammeters, so the bench runs unchanged on the
* extracted blocks.
.include design/ledcds.spice
.include design/lna_cg_pair.spice
.include design/lna_boost.spice
.include design/lna_aux.spice
.include design/lna_mirror.spice
.include design/lna_bias.spice
.option method=gear reltol=1e-4
* amplitude of each tone at x: 40 mV, some 20 dB below the intercept of the current at s
* (about 0.4 V at x, tt, extracted): well inside the weak-distortion range, well above the floor
.param amp_x=0.04 amp_s=0 f_s1=4.8e9 f_s2=5.2e9 amp_s2=0

vvdd vdd 0 {vdd}
iiref 0 iref 50u
riref iref 0 1meg
xbias iref vdd 0 vb1n vb1p vb3n vb3p vb2 vb2c vb6 q rfo vdd 0 lna_bias
rrfo rfo 0 50

xcg x r q vb1n vb1p vdd 0 lna_cg_pair
xbst x r vb3n vb3p vdd 0 lna_boost
xaux x sa d6 vb2 vb2c vb6 vdd vdd 0 lna_aux
xmir q sm 0 lna_mirror
vmsa s sa dc 0
vmsm s sm dc 0
xla d6 s ledcds_ind ind={ledcds_la}
* s: 1 nF to the second run's drive (AC ground in the first run; the DC level stays the loop's)
cshs s sd 1n
vsd sd1 0 dc 0 sin(0 {amp_s} {f_s1})
vsd2 sd2 sd1 dc 0 sin(0 {amp_s2} {f_s2})
rsd sd2 sd 1
* two tones from the operating point, through 1 ohm (the input
* current's drop, ~1 mV, leaves v(x) pure to better than its IM3 against the core's own)
vt1 x1 0 dc 0 sin(0 {amp_x} 4.8e9)
vx x2 x1 dc 0 sin(0 {amp_x} 5.2e9)
rx x2 x 1

.control
set wr_singlescale
set wr_vecnames
save v(x) v(s) i(vx) i(vmsa) i(vmsm)
tran 2p 5n 0 2p
let ix = -i(vx)
let is = i(vmsa) + i(vmsm)
wrdata core_im.dat v(x) ix is
* second run: x held at AC ground (its tones off), s driven through the 1 nF
destroy all
alterparam amp_x=0
alterparam amp_s=0.1
alterparam amp_s2=0.1
reset
tran 2p 5n 0 2p
let is = i(vmsa) + i(vmsm)
wrdata core_im_s.dat v(s) is
* third run: x at AC ground, s driven by one 1 GHz tone of 0.7 V, to ground
destroy all
alterparam amp_s=0.7
alterparam amp_s2=0
alterparam f_s1=1e9
reset
tran 2p 5n 0 2p
let is = i(vmsa) + i(vmsm)
wrdata core_im_clip.dat v(s) is
rusage totalcputime
.endc
.end
