# ledcds design failures: cause and fix

Each entry is a failure met while designing, what caused it, and what was done. Figures are
from runs of the schematic at the corner named; "scratch" runs are plain ngspice decks of the
blocks with ideal bias sources, used for sizing before lna_bias existed.

## Signal path

1. **Boost gain lagged 60-80 degrees in band** (scratch, tt). The boost output r has ~100-135 fF
   (M3 drains, both CG gates, the Miller share of M1p's Cgs) against the output conductance of
   the two M3 alone (~2 mS): its pole sat near 3 GHz, so -A reached the CG gates late and the CG
   current added to M2's almost in quadrature at s (S21 6-8 dB). Fix: an AC load RL3 = 120 ohm
   through 3 pF at r and more boost current (0.8 mA): A ~1.2-1.3 with its pole near 7-10 GHz.
   A higher A (up to 2.6 with RL3 = 250 ohm) gave a worse NF and S21 in scratch runs (4.9 dB
   against 4.1 dB NF at tt), so the boost is kept modest; the input conductance is then ~14 mS
   with Rsn and Rsp, not 20 mS (S11 -8.4 to -9 dB instead of -10).
2. **A series gate resistor in the mirror made the CG path worse** (scratch, tt). The design
   review suggested a resistor from q to the M4/M5 gates to make the diode inductive. With the
   capacitance at q small against the gates' (4 x Cgs), the resistor only adds a lag: 400 ohm
   cost 1.5 dB of S21 at 7 GHz, 2.4 kohm 2.4 dB. Fix: no gate resistor; an extra 0.3 mA into q
   (Mp4 in lna_bias) raises M4's current density instead. The mirror pole with the CG pair at q
   is still 5.1-5.5 GHz (blk_mirror, tt/ss_cold/ff_hot): review finding R4 stays open.
3. **The extra current into q was the third-largest noise source** (tt, whole macro). Mp4, its
   diode Mp5 and the NMOS source Mn4 together made 36 % of the output noise at 3.1 GHz: the
   diode's and Mn4's noise reached q through the 6:1 mirror. Fix: a 10 kohm, 1 pF filter at
   Mp4's gate and a longer, lower-gm Mp4 (now 16/0.26 um): Mp4 alone is ~7 % at 5 GHz.
4. **The M2c cascode gate bounced at RF** (tt). Its 1 pF decoupling against Cgs2c ~0.4 pF let
   the gate follow the source, raising the impedance at M2's drain: the whole macro gave
   S21 ~10 dB where the scratch deck with an ideal vb2c gave 12 dB. Fix: 4 pF: +1 dB.
5. **S21 short at ff_hot** (9.88 dB). Low-resistance passives lower the boost gain (RL3), k (Rb)
   and the CG share of the input conductance (Rsn, Rsp). Fix: M2 from 200 to 240 um (8 mA): S21
   10.1 dB at ff_hot; it cost S11 about 1.5 dB at every corner (the stretch row is now missed).

## Bias

6. **The reference diode was starved at ss -40 C**: only 33 uA of the 50 uA reached it, the iref
   pin rose to 4.5 V and every mirrored current was 30-40 % low (S21 9.6 dB at ss_cold). Cause: an
   NMOS series switch between the pin and the diode had 0.57 V of gate drive at ss -40 C. Fix: no
   series switch; the pin is the diode, and power-down shunts the pin to vss.
7. **PMOS mirror outputs in triode at 1.14 V** (vb1n, vb2c branches, ss_cold). Units of 8/0.5 um
   at 50 uA had Vdsat ~0.2 V against 0.17-0.2 V of headroom. Fix: 64/1 um units (weak inversion)
   and 4/1 um NMOS units. Mp3 (vb2c) is still 4-20 mV out at ss_cold and ss_hot.
8. **The cascode bias was wired to the wrong end of its resistor**: vb2c came from the replica
   diode instead of the top of the 6 kohm, leaving M2's drain at 0.07 V. Fix: vb2c at the top.
9. **Mn4 starved by its diode load** (all corners): the 0.67/0.26 um diode Mp5 needed ~1 V of
   Vsg. Fix: 2.67/0.26 um (and Mp4 16/0.26 um to keep 6:1).

## The M6 gate loop and the headroom of s

10. **M6 out of saturation at every corner** (-90 to -244 mV): with g6 a resistive fraction of s,
    s sat at 0.74-0.88 V and La's resistance (31 ohm, Q = 10) drops 0.28 V at 9 mA, leaving Vsd6
    ~0.13 V. Moving the divider changed only which device lost saturation: any loop that sets s
    from M6's own Vsg spreads s by +/-0.15 V over the corners, more than the stack has to spare at
    1.14 V. Fix: an error pair compares s with a 50 uA x 11.4 kohm reference (vb6) and drives g6:
    s holds 0.54-0.60 V at every corner; M6 widened to 1000 um (Vdsat ~0.15 V).
11. **That loop first had 6-18 degrees of phase margin** (loops bench): a 20 kohm, 1 pF filter at
    the pair's input added a pole at 8 MHz beside the pole of s (~40 MHz). Fix: a 75 fF filter
    and a weak-inversion pair at ~3 uA (gm ~0.1 mS): 63-83 degrees.
12. **The loop woke too slowly** (wake bench, tt and ss_hot). After power-down g6 must fall
    ~0.6 V while M2 and M5 pull s to the ground; the pair's ~6 uA into C6 with Cgs6 (then ~6 pF)
    slewed it at ~1 mV/ns, so s sat near ground and crept up for 150-300 ns: at tt it was still at
    0 V at 320 ns (gain -29 dB), and elsewhere the wake figure was read against a record that had
    not settled. Three clamps were tried: an NMOS from g6 to s gated by vb6 (clamped s at ~0.2 V,
    too low to help), the same gated by vb2c or by a replica of vb6 plus Vgs (took s over from the
    loop at ss corners, where g6 lies below s, and conducted backwards), and a PMOS from g6 to
    ground gated by s, which only ever pulls g6 down (kept). The fix that mattered: C6 from 5 pF to
    0.5 pF (M6's gate needs no strong RF hold, since its drain is held by Ca) and Ca from 5 pF to
    1 pF (which keeps the pole of s above the faster loop's crossover): s now settles ~60 ns after
    ready at ss_hot, the loop's margin is 52-74 degrees, and NF and S21 did not move. The wake
    bench now runs to 400 ns before the disable, so that its last 20 ns are settled.
13. **Open items from this loop**: its tail M8t runs 10-90 mV inside the linear region at most
    corners (it still limits the pair's current), and M6 is 23 mV out at ss_hot. The stack of
    M6, La's drop, M2c and M2 at 1.14 V is the tightest place in the design; the corner work that
    follows must widen it (a smaller La, or less current in M2).
14. **The operating point in power-down did not converge** (wake bench, ss_cold: gmin and source
    stepping failed, ngspice fell back to a transient operating point). s and r rested between
    off devices. Fix: s pulled to vdd and r to vss in power-down. s goes to vdd, not vss: pulled
    to vss it put the supply across the 1000 um M6, whose leakage at ff 85 C was 3.7 uA
    (pd bench); at vdd the power-down current is 0.86 uA there.

## Benches and tools

15. **d_cosim stopped with "time reversal in Icarus Shim VPI"** at the ready edge (wake, ss_hot,
    ss_cold). The shim tolerates SPICE stepping back by one Verilog tick only, and with
    `timescale 1ns/1ps` a tick is 1 ps; ngspice stepped back 1.2 ps. Fix: 10 ps precision.
16. **d_cosim holds every output at 0 through the operating point**, so the clamp read as
    released before the first Verilog output. Fix: the wrapper carries clamp inverted and the
    instance inverts it back.
17. **Icarus 13**: `$isunknown` on a concatenation returned true for known bits (use a reduction
    XOR compared with 1'bx); `unique case` drew a "sorry" (plain case with a default).
18. **The first loop-gain measurement of the error-pair loop read 180 degrees at DC**: the loop
    was opened at the pair's gate, the forward side, so the injection names were swapped. Fix:
    the loops script opens each loop at the return element's terminal (Rs8's, Msf's), and the
    double-injection formula was checked on a loop of known gain (9.09, and its phase at
    50 MHz) before use.
19. **ngspice control language**: `$lvl.dat` reads as a variable named `lvl.dat` (files are
    named iip3_lvl$lvl); `shell echo ... >> file` wrote nothing (ngspice's own `echo ... >> file`
    does); a command bench runs in the project root, so its decks write data by absolute path.
20. **`wrdata all` of a noise plot cannot be parsed**: the kit's r3_cmc resistor names its noise
    sources with blanks ("nr1_body thermal noise"). Fix: the noise bench writes an ASCII rawfile,
    whose variable names are tab-separated, and datafile.tcl reads it.

## Noise cancellation

21. **The boost pair's noise is not cancelled** (noise bench, tt; docs/noise_breakdown.md). The
    plan's review took the CG and boost pairs' noise as cancelling together at gm2 Rs = N k. With
    the auxiliary path shunted (1 nF at M2's drain) the CG pair's output noise rises by 8.4, 5.3
    and 2.9 dB at 3.1, 5 and 7 GHz, so that path does cancel it; the boost pair's falls, by 1.6 to
    9.7 dB: the two paths carry M3's noise to s in the same sense. M2 is also above the
    cancellation point (gm2 ~78 mS against N k / Rs ~50 mS), chosen for gain at ff_hot. Open:
    the pair is 3-7 % of the output noise and NF meets its row at every corner; the corner work
    must find the path by which M3's noise reaches x, and weigh gm2 against gain.

## Linearity

22. **IIP3 below the plan's -3 dBm at typical** (iip3 bench: -5.5 dBm at tt, -6.4 dBm at ff_cold;
    the row's -8 dBm is met). The CDS bias of the CG pair is worth 0.7 dB of it: with M1p at 10 um
    (strong inversion) instead of 40 um at the same current, tt gave -5.9 dBm (a run with both
    edits made by hand, not kept). Widening M2 for gain (docs/failures.md 5) moved IIP3 down from
    about -0.3 dBm; the output stage's headroom (M6, M2c at 30-60 mV) is the likelier limit now.
    Open, with the stretch row (0 dBm).


## Corner closure on the schematic

Runs in this section are `signoff sim signoff/ledcds.toml BENCH --corner C` on the schematic with
the design as it stood at each step; "tt" and "ff_hot" name the corner.

23. **M1p's drain was the largest capacitance at q** (blk_mirror, tt). The mirror pole with the CG
    pair at q was 5.4 GHz; M1p at 40 um (0.2 mA) brought about as much drain capacitance to q as
    the four mirror gates. Fix: M1p 24 um at the same current (gm/Id ~11 instead of ~13, its replica
    in lna_bias scaled with it): mirror pole 6.2 GHz (tt, ff_hot), S21 +0.3 dB and NF -0.2 dB at
    every corner, IIP3 -5.6 dBm (tt) and -4.6 dBm (ff_cold, from -6.2: the least over the corners
    before). C_A's plates were swapped so that the bottom plate (Metal5, with its substrate
    capacitance) sits on a, not q; the schematic's cap_cmim has no plate parasitic, so this shows
    only once extracted.
24. **M6 out of saturation at ss_hot, from a reference that moved the wrong way** (blk_aux: -22 mV
    at ss_hot, M2c 56 mV at ff_hot). vb6, the DC level of s, was 50 uA into 11.4 kohm of rppd: it
    rose with wcs resistors at the slow corners, where the supply is 1.14 V and M6 (referred to vdd,
    below La's 0.3 V drop) has the least room, and fell at the fast corners, where M2c (referred to
    vss) needs it. Fix: vb6 = VDD/2 from an rhigh divider (about 20 uA, cut in power-down): s at
    0.54-0.61 V, least margins M6 51 mV (ss_hot), M2c 32 mV (ss_hot), M2 32 mV (ff_hot).
25. **The specification's sizing rule, 1/(gm1(1+A)) = 50 ohm, broke the gain and noise rows**
    (three attempts; first circuit 93 ohm, S21 least 10.3 dB and NF greatest 4.98 dB at ff_hot).
    1. Boost transconductance (M3n 38 um, M3p 84 um, 1.4 mA): A 1.19 -> 1.80 at 5 GHz, 73 ohm;
       tt S21 least 10.55 dB (from 11.49), NF greatest 4.77 dB (from 4.20), S11 -7.9 dB. The boost
       pair's noise is not cancelled (entry 21) and its gates load x.
    2. CG pair current 0.5 -> 0.8 mA (M1n 12 um at 0.45 mA with Rsn 467 ohm and Rb 1.47 kohm, M1p
       70 um at 0.35 mA), boost 1.0-1.1 mA: 53-56 ohm. With M2 at the measured cancellation point
       (144 um, 4.5 mA, gm2 45 mS): tt S21 8.3 dB, NF 6.0 dB; with M2 at 240 um: tt S21 10.1 dB,
       NF 5.3 dB, mirror pole 4.2 GHz; with N = 4 as well: S21 9.8 dB, NF 5.4 dB.
    3. The same current on a smaller M1p (30 um at 0.41 mA; entry 23): 56.5 ohm, tt S21 10.7 dB,
       NF 4.9 dB, mirror pole 6.2 GHz, but ff_hot S21 9.5 dB and NF 5.8 dB: both binding rows
       fail. M1n 16 um at 0.6 mA (48 ohm) or M1p 24 um at 0.5 mA (69 ohm) did no better.
    Why: with a matched input the source gives v_x = v_s/2, and S21 = Gm Z_T with
    Gm = gm2 + N_eff k gm1(1+A) and Z_T, the transimpedance from s to the 50 ohm load, measured at
    41-43 ohm over the band (Lo's L-section is spoiled by M2c's drain, 270 fF equivalent at s, and
    by 4 mS of loss at s in M2c, M5 and La's branch). The CG path's current reaches s as
    N_eff k ~1.9 of gm1(1+A) at 3.1 GHz and less above the mirror pole (q's shunts: Rb through
    C_A, M1p's output conductance and drain), so Gm falls short of the ~80 mS that 10 dB at 7 GHz
    asks at ff_hot, and M2's share of F - 1, about 4 gamma gm2 / (Rs Gm^2), grows. An input
    resistance near 100 ohm is matched by the pi network (pad, L1, C at x) just as well (S11
    -8.3 dB) and gives v_x 1.5 dB more. Kept: 101 ohm (tt), with S21 and NF margin at every corner;
    the row stays on `signoff/pending` with these figures.
26. **Tried for S21 at ss_hot and ff_hot, no gain** (the design of entry 24; S21 least 10.87 and
    10.90 dB): Lo 1.6, 2.4 nH (10.33, 10.40 dB at ff_hot); L1 0.7-1.0 nH (within 0.1 dB, S11 and
    NF traded); M2 256 um at the same current (10.83 dB at ss_hot, S11 -7.9 dB); 0.45 mA into q
    instead of 0.3 mA (no S21, NF +0.15 dB); N = 4 (mirror pole 5.5 GHz, S21 at 7 GHz -0.4 dB). The
    schematic target of 11 dB at every corner is missed by 0.13 dB at ss_hot.

27. **The M6 loop's tail and the vb2c source out of saturation** (headroom, signoff run
    signoff/ledcds_sch.toml: M8t -121 to -14 mV at four corners, Mp3 -16 mV at ss_hot). M8t, biased
    from vb2 (~0.65 V), needed ~0.3 V where the pair's common source sits 0.2-0.45 V above vss.
    Fix: a 47 kohm rhigh tail (4-10 uA over the corners; the loop's margin went to 61-68 degrees,
    loops bench, five corners). For vb2c a divider from vdd was tried first: it followed the
    supply at 0.6 while s follows it at 0.5, and left M2c 4 mV at ff_hot and M2 11 mV at ss_hot.
    Kept: Mp3's 50 uA into 6.5 kohm (from 7) over the M2c replica; least margins M2 14 mV (ff_hot),
    Mp3 3.6 mV and Mp1 17 mV (ss_hot). The resistor tail first leaked in power-down: s (and so
    M8a's gate) is pulled to vdd there, and 12.5 uA ran through M9a, M8a and the resistor (pd,
    tt). Fix: an NMOS switch gated by en in series with the tail: 0.016 uA at tt, 0.81 uA at
    ff_hot (pd), loops unchanged.

## Layout

28. **Half units lowered the mirror pole by 5-6 % on the schematic** (blk_mirror, signoff sim of
    signoff/ledcds.toml at each corner: 4.47 to 5.54 GHz, against 4.75 to 5.86 GHz with the
    8 um, 2-finger units). Cause: M4 as two 1-finger half units has two drains at q where the
    2-finger unit shared one between its fingers: the model's junction geometry for the schematic
    (as = ad = 0: from z1, z2) gives 2.72 um2 and 17.4 um of drain at q against 1.52 um2 and
    8.8 um. The drawn row (B B A B B A B B) gives each A drain its own strip beside a diffusion
    break, so the layout keeps it. The extracted mirror gives 4.73 to 5.92 GHz
    (signoff/lna_mirror.toml, tt, ss_hot, ff_cold), above the schematic because extraction sets
    pre_layout=0 (the kit's estimate of layout overlap capacitance) and adds only 4.8 fF of drawn
    wiring at q: at tt the schematic gives 5.09 GHz, a scratch run of the schematic with
    pre_layout=0 on every device (not kept) 5.65 GHz, the extracted mirror 5.40 GHz. Not mended:
    an A half unit of 2 fingers round one drain would halve that junction, at a change of the
    half unit.
29. **The mirror's block bench gave no value on the extracted mirror** (signoff sim
    signoff/lna_mirror.toml blk_mirror, tt: "no such device or model name
    n.xmir.xm5a.nsg13_lv_nmos"). Cause: the bench read n_dc and M4's Vds - Vdsat from the devices'
    operating points by instance name, and the extracted netlist numbers its devices X0, X1, ...
    Fix: those lines dropped from benches/blocks/mirror.sp; n_ratio, nq_ratio and fq_ghz come from
    the ammeters at q and s and survive extraction. M4's headroom is pending until it is read
    from a schematic run.
30. **The first lna_boost layout shorted every device** (signoff extract signoff/lna_boost.toml:
    "the ports r and vdd are shorted", r, vdd and vss one net). Cause: the script read the
    gate-pad row of the multi-finger devices from a Magic `select area` bounding box, which clips
    to its window: the row read 0.27 um low and the painted gate bars lay over the tops of the
    source and drain strips. Fix: layout/lna_boost.tcl takes the strip pitch and the strip and
    pad ranges from the generator's rules (0.51 um pitch; strips 0.07 um inside the diffusion's
    ends, pads 0.14 to 0.30 um beyond), as read off its GDS.
31. **KLayout DRC refused the second lna_boost layout** (signoff run signoff/lna_boost.toml: M1.b
    at the two turned switches Mpdr and Mpd3, M2.b and M2.d at the rhigh heads). Causes: with gate
    contacts on one side only (topc 1 botc 0) the generator's origin sits 0.095 um off the
    diffusion's centre, which becomes an x offset for a device turned by 90 degrees, so the gate
    wire came 0.165 um from a drain strip; and the generator puts a Via1 with a small Metal2
    island on each resistor head, under Metal2's least area and 0.025 um from the r bus. Fix:
    each device placed by its diffusion's centre, read from the generated cell; the heads' Metal2
    joined to the wires they feed.
32. **lna_aux's first drawing failed LVS, then DRC** (signoff extract signoff/lna_aux.toml
    lna_aux; signoff run signoff/lna_aux.toml). LVS: "17 nets in the layout, 16 in the
    schematic": the s port's Metal3 stopped 0.1 um short of the s bus's Metal3, so the port and
    the M6 loop's side of s were one net and M2c's drains another. Fix: the port's Metal3 overlaps
    the bus. DRC: M1.b (the d2 bus 0.175 um from M2c's s strips, under 0.18), TV1.d (TopMetal1 on
    the Metal5 islands drawn equal to the TopVia1 box, which encloses the cuts by less than 0.42),
    M2.d (R8t's lower head alone on Metal2). Fix: the d2 bus 0.05 um lower, TopMetal1 0.45 um
    round each island, a Metal2 patch on the head. The next run ended SIGNOFF PASS.
33. **S21 fell below its row once lna_aux was drawn** (signoff sim signoff/ledcds.toml sp with
    lna_mirror, lna_boost and lna_aux extracted: 9.92 dB at ss_hot, 10.04 dB at ff_hot, least at
    7 GHz; S11 -7.4 dB). Cause: the drawn aux block put ~58 fF more at s (blk_aux cs_ff 357 fF
    against 299 fF on the schematic), mostly coupling between s and d2 along M2c's 40 fingers,
    and C2's bottom plate ~30 fF at g2. Lo (1.4-2.3 nH), L1 (0.8-1.2 nH), La (8-12 nH) and
    C_OUT (1-5 pF) moved the least S21 by 0.1-0.2 dB at most; less M2 width (180, 200 um) bought
    S11 (-10.4 dB) and lost S21 at 3.1 GHz; more M2 current (9 mA) gave 0.16 dB and put M2 into
    triode at ff_hot; less boost current raised S21 and lowered NF (0.2 mA: +0.3 dB, -0.2 dB) but
    took A from 1.23 to 0.6 and the input pair further from the sizing rule, so it was not kept.
    Kept, on the schematic: C2 5 pF (the divider into M2's gate 0.93 instead of 0.88: +0.22 dB at
    ss_hot, +0.26 dB at ff_hot), L1 1 nH (S11 -0.3 dB), La 8 nH (25 ohm of loss: M6's margin at
    ss_hot 87 -> 121 mV, +0.1 dB): S21 11.16 dB at ss_hot, 11.08 dB at ff_hot (schematic, sp);
    the drawn block's capacitance at s is to be lowered in its layout. S11 then had 0.6-0.7 dB
    less margin once drawn (-7.5 dB at tt with three blocks extracted), so M2 went from 240 to
    224 um at the same 8 mA: S11 -8.95 dB at ss_hot (from -8.40), S21 10.93 dB (from 10.96),
    M2's margin at ff_hot 9 mV (from 14), on the schematic.
34. **Two-finger half units raised the mirror pole on the schematic only** (blk_mirror, tt /
    ss_hot / ff_cold). With every half unit two 2 um fingers round one drain (ng=2, drawn as one
    diffusion in layout/lna_mirror.tcl) the schematic's pole rose from 5.83 / 5.11 / 6.36 to
    6.11 / 5.37 / 6.65 GHz (signoff sim signoff/ledcds.toml blk_mirror --schematic), but the
    extracted mirror's fell, from 6.25 / 5.45 / 6.86 to 6.21 / 5.43 / 6.80 GHz (signoff sim
    signoff/lna_mirror.toml blk_mirror), and the whole macro with its three drawn blocks lost
    0.03 dB of S21 at ss_hot (sp, least from 3.1 to 7 GHz: 9.97 to 9.94 dB). Causes, from a
    scratch deck of one half unit at tt (not kept): the schematic's gain is the kit's
    pre_layout estimate, which puts 0.8 fF less on each gate at ng=2 (5.77 against 6.58 fF at
    5 GHz) and which extraction sets to 0. Extracted, M4's drain at q did halve (1.52 um2 and
    9.5 um against 2.72 um2 and 17.4 um: 0.56 fF less a diode half unit), but a 2 um finger
    carries 12 % less current than a 4 um one at equal Vgs (the model's narrow-width threshold):
    at M4's current q sits 15 mV higher and gm falls about 2 %, which outweighs the junction
    saved. The same shift lowered the ratio (n_ratio 2.760 / 2.718 / 2.809 against 2.777 /
    2.737 / 2.826, 0.018 above the row's 2.7 at ss_hot) and the headroom at q (signoff sim
    signoff/ledcds_sch.toml headroom, ss_hot: M1p 63 against 79 mV, Mp4 73 against 90 mV).
    The drawing was kept with 1-finger half units. The 30-seed ratio spread is 0.0172 on the
    extracted mirror (0.0177 before); on the schematic it read 0.0242 because the kit's draws change with ng, and 120 seeds gave
    0.0193 against 0.0188 with ng=1. Not kept: the 1-finger drawing gave the higher extracted
    pole, ratio and S21.
35. **lna_cg_pair: KLayout DRC pSD.i and pSD.j at M1p's and M1n's gate ends** (signoff run
    signoff/lna_cg_pair.toml, first layout). Cause: the MOS generator with its guard ring and the
    gate pads at the bottom only (topc 0) puts the ring's tap within 0.3 um of the other gate ends.
    Fix: gate pads at both ends (topc 1 botc 1), the top row bridged on Metal1 for M1.d (a lone
    pad is 0.04 um2); the gate is wired at the bottom.
36. **lna_cg_pair: Magic's netlist writer never returned** (signoff run and signoff extract of
    signoff/lna_cg_pair.toml, stopped after 10 minutes; the same GDS extracted and wrote its
    netlist once `ext2spice cthresh 0` was left out). Cause: the drains' Metal2 began 0.03 um
    above the end of the generator's Metal2 once the gate pads moved (topc 1), leaving M1p's and
    M1n's drain diffusions on nets of their own. Fix: the drain wires overlap the generator's
    strips. A layout that stalls in extraction is first checked for floating diffusion.
37. **lna_cg_pair: 8.1 fF between q and pp inside M1p** (signoff extract, Cw lines of
    build/extracted/lna_cg_pair.spice). Cause: Via1 and Metal2 over the whole length of every
    source and drain strip, each drain Metal2 strip between two source strips. Fix: the drains'
    Via1 at the top end only (viasrc -15) and the sources' at the bottom end only (viadrn +15):
    q to pp 3.9 fF, q in all 14.9 fF (2.8 fF of it to a, beside C_A).
38. **The drawn CG pair costs 1.1 to 1.2 dB of S11 and 1.55 GHz of mirror pole at tt** (signoff
    sim signoff/ledcds.toml with the extracted lna_cg_pair against `--schematic`, which has no
    wire-load capacitors any more: S11 -7.49 against -8.63 dB at tt, -7.32 against -8.53 dB at
    ss_hot, -7.50 against -8.61 dB at ff_hot; blk_mirror fq_ghz 4.91 against 6.47 GHz at tt;
    blk_cg_pair at tt: cx_ff 158 against 127 fF, k_share 0.688 against 0.763, gin_ms 12.3 against
    13.1). Cause: the MIM bottom plates (Metal5) and their wiring to the substrate, 16.7 fF on
    pn, 19.0 fF on pp, 14.8 fF on a, 11.9 and 13.4 fF on g1n and g1p. C_IN and C_A are 16 ohm at
    5 GHz, so pn's and pp's plates load x, and a's plate loads q as much as a plate on q would:
    scratch runs of blk_mirror at tt on the schematic (not kept) gave 5.56 GHz with 15 fF added
    at a and 5.82 GHz with 10 fF at q. Not mended: the plates are the sizes of the schematic.
39. **S11 below its row with all four blocks drawn** (signoff sim signoff/ledcds.toml sp, the
    four blocks extracted, C2 still 3 pF in lna_aux's drawing: S11 -6.70 dB at tt, -6.63 dB at
    ss_hot, -6.78 dB at ff_hot; S21 9.95 dB at ss_hot, 9.92 dB at ff_hot). Cause: every coupling
    capacitor from x (C_INn, C_INp, C3n, C3p, C2) has its top plate on x and its bottom plate on
    the device side, and the bottom plate's capacitance to the substrate (about 1 % of C, 17-19 fF
    for 2 pF) is, at RF, capacitance at x; C_A's plate is at RF capacitance at q. L1 from 0.7 to
    1.15 nH did not restore S11 (-6.1 to -6.8 dB). Fix: each coupling capacitor cut to what its
    node's impedance needs: C_INn, C_INp 2 -> 1 pF, C_A 2 -> 1 pF, Cg1n, Cg1p 1 -> 0.5 pF, C3n,
    C3p 1 -> 0.5 pF, C2 back to 3 pF. On the schematic (no plate capacitance): S11 -9.0 to
    -9.2 dB (from -8.5), S21 10.84 dB at ss_hot, 10.70 dB at ff_hot.
40. **S11 still below its row with the redrawn CG pair** (signoff sim signoff/ledcds.toml sp, the
    four drawn blocks extracted, lna_boost's drawing still with C3n, C3p at 1 pF and lna_aux's
    with C2 at 3 pF: S11 -6.83 dB at tt, -6.85 dB at ss_hot, -6.88 dB at ff_hot; S21 11.04,
    10.11, 10.10 dB). The redrawn pair (1 and 0.5 pF plates, 55 x 77.5 um) costs 0.47 dB of S11 at
    tt, against 1.1-1.2 dB for the first drawing (entry 38): scratch copies of
    signoff/ledcds.toml with one block's layout key left out (not kept) gave -7.30 dB with the pair
    on its schematic, -7.10 dB with lna_boost on its, -8.00 dB with lna_aux on its, and `--schematic`
    -9.04 dB. blk_mirror's fq_ghz at tt is 5.20 GHz with the drawn pair, 6.36 GHz with the pair on
    its schematic. Cause: the largest entries left in the pair's extraction are the plates' own
    capacitance to the substrate (to vss: pn 9.7 fF, pp 9.0 fF, a 8.4 fF; signoff extract), and
    lna_aux's drawing holds the largest share of the rest (C2's bottom plate at g2, entry 33). Not
    mended in this block.
41. **KLayout DRC refused the first column drawing of lna_boost** (signoff run
    signoff/lna_boost.toml, redrawn for the 0.5 pF C3n and C3p: M2.d at Rf's lower head, M1.b at
    the ring's foot). Causes: Rf's lower head kept the generator's Metal2 island alone (0.13 um2,
    as in entry 31), and Mpd3's source wire ran down to the ring 0.17 um from the Metal1 pad of
    M3n's source stack there. Fix: a Metal2 patch on the head; Mpd3's source joined to that pad
    (both vss). The next run ended SIGNOFF PASS.
42. **The lna_aux redrawn for the 5 pF C2 failed LVS, then DRC; the earlier drawing had exceeded
    the kit's current densities** (signoff extract and signoff run signoff/lna_aux.toml). LVS:
    "18 nets in the layout, 17 in the schematic": the wire from the s bus to the port began at the
    bus's end, but the bus's Metal3 exists only where its Via2 is drawn, 0.1 um short of that end
    (the cause of entry 32 again). Fix: the bus and the port wire drawn as one Metal2 + Metal3
    piece. DRC: M1.b, 74 notches 0.02 um wide at the lower end of each strip whose vias sit at
    that end (the generator's via pad is 0.3 um wide, the strip's contact Metal1 0.26 um), and
    M3.b, the s8 via stack 0.175 um from the g6 line. Fix: Metal1 and Metal2 0.3 um wide over the
    via-covered length; a smaller stack. Current density, read against the kit's tech LEF
    (sg13g2_tech.lef: Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, 0.4 mA a Via1 to Via4 cut; signoff
    checks no current): the earlier drawing took M2c's ~8 mA from the s bus to the port on 1.6 um
    of Metal3, left M2's vss strips and M2c's d2 strips on Metal1 alone (0.4 to 0.53 mA on 0.26 um),
    fed M6's 10 mA from the vdd port on 1.4 um of Metal3 and 12 Via2 cuts, and took it through 16
    Via3 and 16 Via4 cuts at the d6 island. Fix: s bus and port wire Metal2 + Metal3 2.6 um each;
    Via1 and Metal2 over the 40 % (M2c) or 55 % (M2) of each strip at the end it leaves by; vdd bus
    and port Metal2 + Metal3 2.7 um; 28 Via3 and 28 Via4 cuts at the d6 island. The strip ends and
    the wider s wiring cost 4.5 fF of cs_ff (blk_aux, tt, extracted), 1.6 fF of which a lower M2/M2c
    stack and a tapered s bus won back.
43. **S11 missed at ss_hot and ff_hot with lna_aux drawn** (signoff sim signoff/ledcds.toml sp,
    lna_aux, lna_boost and lna_mirror extracted: -6.94 and -6.91 dB against at most -7; with
    lna_aux from its schematic -7.97 and -7.86 dB; at commit 38b4e9a, the 3 pF C2 drawn, -7.44 and
    -7.59 dB). Cause: the capacitance at g2, which reaches x through C2: 53 fF of extracted wiring,
    41 fF of it to vss, mostly C2's bottom plate (Metal5, 58.9 um square) over the substrate, which
    the schematic's cap_cmim does not carry (41 fF, 30 to vss, with the 3 pF plate). A scratch run
    of the ff_hot sp deck with the extracted wiring capacitors at x and g2 taken out gave S11 -7.86
    dB and S21 10.79 dB (10.31 dB with them); with those at x alone taken out, -7.07 dB. Not mended
    in the layout: the plate is the capacitor, and its order (top plate on x) is the schematic's.
    Open: the input network (L1, C2) is to be sized with ~45 fF from g2 to vss. Scratch runs of the
    blk_aux deck (tt) explain cs_ff at s, 349.7 fF extracted against 303.1 fF on the schematic: the
    wiring adds 27.8 fF (321.9 fF with every wiring capacitor taken out), of which the 54.6 fF from
    s to d2 inside M2c adds only 8.7 fF, since M2c returns to s most of what that coupling puts
    into d2; and M2c as 40 extracted one-finger devices carries 17.8 fF more than the schematic's
    40-finger instance (304.1 fF with it put back). In a scratch bench 40 one-finger devices have
    62 fF more drain capacitance than one 40-finger device of the same width and junctions, with
    the device on or off and with no junctions: 1.6 fF a finger, what the kit's outer fringe term
    gives when it is divided by ng (cfrw = 2e-16/ng in sg13g2_moslv_parm.lib); the schematic's
    pre_layout=1 estimate covers part of it.
44. **M2 out of saturation at two crossings, and S21 below its row at one** (make crossings, four
    blocks extracted: M2 -1.3 mV at ff, 85 C, 1.14 V; -5.8 mV and S21 9.97 dB at ss devices with
    bcs passives, 85 C, 1.14 V). Cause: M2's Vds was 50 uA from the PMOS mirror output Mp3 into
    6.5 kohm of rppd, which is 10 % low with bcs resistors, and Mp3, referred to vdd, had only
    3.6 mV of Vsd left at ss_hot, so vb2c could not rise. Fix: Mp3 removed; vb2c from a divider
    over the M2c replica, vdd - 15.5 um - vb2c - 26.5 um - c2m (rppd, a ratio, so the resistors'
    corner cancels), cut in power-down by Mpe2c; s raised with it to 0.54 vdd (La at 8 nH left M6
    the room). Headroom, schematic, the five corners: M2 15 mV at least (ss_hot), M2c 44 mV
    (ff_hot), M6 62 mV (ff_hot); crossings: M2 16 mV at ss_bcs_hot, M6 31 mV at ff, 85 C,
    1.14 V. Gain and noise rose with M2's Vds at the fast corners (sp, noise, four blocks
    extracted: S21 11.12 dB at ff_hot from 10.55, NF 4.59 dB from 4.91; 10.41 dB at the
    ss_bcs_hot crossing); power-down 0.80 uA at ff_hot.

45. **The model's IIP3 8 dB above the transistors'** (model bench, tt, four blocks extracted:
    model +3.3 dBm against -4.8 dBm). Cause: the model's distortion came only from the Taylor
    coefficients against v(x), read with s held at RF ground; the swing at s (about 5.5 v(x),
    0.2 V per tone at -20 dBm) bends the current of the blocks at s (M2c's and M5's drains), and
    referred to v(x) that cubic term (9 mA/V^3 x 5.5^3) is three times the one against v(x), of
    the opposite sign. Fix: a second two-tone run of benches/blocks/core_im.sp drives s with x at
    RF ground, and the model carries b2s, b3s against v(s). Model IIP3 then -3.96 dBm at tt,
    -2.77 at ss_hot, -5.19 at ff_cold (model bench, runs of this fix), against -4.78, -3.99 and
    -5.79 dBm of the transistors (CI run at 227966e). Cross terms of v(x) and
    v(s) are still left out.
46. **The two-tone block run stopped on 'timestep too small'** (benches/blocks/core_im.sp, tt,
    four blocks extracted, at about 1.95 ns, at 1 ps steps, with or without a 1 ohm source
    resistance, cosine or sine tones). Cause not found: ngspice named lna_bias's filter resistor,
    far from the signal. Fix: 2 ps steps, which also halve the run (28 s for both runs at tt);
    over windows of 2.5, 5 and 10 ns of a 12 ns run, a1 and a3 of both currents and a2 of the
    current at s agreed within 1 %, the small a2 of the input current within 15 %.
47. **The CDS bias is worth 0.2 dB of IIP3; the swing at s limits it** (make cds-record, tt,
    four blocks extracted; docs/cds.md). IIP3 -4.78 dBm with the design's bias, -4.96 dBm with
    M1p and M3p at the gm/Id of M1n and M3n (records/cds/equal_inversion.patch, applied to a copy),
    -4.78 dBm with M1p alone there: the plan's -3 dBm at typical (22) is still missed. Cause: the
    two branches into s carry 87 % of the output IM3 at -20 dBm per tone, M2 through M2c 76 % of it
    (own intercept -3.4 dBm, scripts/cds_stages.tcl); with s held at AC ground the M2 branch's own
    intercept rises from -4.3 to +4.2 dBm. s swings 190 mV per tone (380 mV at the two tones'
    peak) against 111 mV of Vds - Vdsat in M2c and 84 mV in M6 (headroom, schematic). The stages
    that the CDS bias sets (the input pair, the boost, the input node that the pair loads) carry
    12 %; the boost pair sits near equal inversion as designed (gm/Id 8.66 and 8.22), and the input
    pair's own intercept is +2.0 dBm. Fix: none yet (the record changes no design); open with the
    stretch row: IIP3 is to be won at s (less swing for the gain, or more room for M2c and M6),
    not by the CDS bias.
48. **ready rose with the clamp's release, before the output had settled** (whole-circuit wake runs,
    hold 6). Cause: ready and the clamp's release came from one state (ON), so both changed on the
    same clock edge, while the output, held at 0 by the clamp until then, is within 1 dB of its
    settled amplitude only after the clamp opens: 0.2 ns after it at tt, 52 ns after it at ss_cold,
    where the bias was still settling. Fix: a release phase in rtl/ledcds_seq.sv (state UNCLAMP):
    the clamp opens at the end of SETTLE and ready rises RELEASE = 2 clock periods (40 ns) later;
    hold is saturated into the legal range [HOLD_MIN, HOLD_MAX] = [7, 9], whose low end comes from
    the slowest corner's settling and whose high end keeps the 300 ns wake-up; each output now comes
    from its own flop, and the default hold is 8.

## Margin on the drawn core

Runs in this section: `signoff sim signoff/ledcds.toml BENCH --corner C --samples 0` with the
four drawn blocks extracted ("extracted") or with `--schematic` ("schematic"), in copies of the
project carrying one change each; the design points of `records/points/` are recorded, on the
schematic and on the model fitted from each point's own block runs, in runs/design_points.md
(`make design-points`).

49. **IIP3 below the -5 dBm target at the fast corners** (iip3, extracted: -5.79 dBm at ff_cold,
    -5.42 at ff_hot, -4.78 at tt; the -8 dBm row met). Cause: the IIP3 of every level is the same
    within 0.5 dB (a cubic term, not clipping: the bench's per-level notes), 76 % of it through M2
    and M2c from the swing at s (docs/cds.md), and M2c had 44 mV of Vds - Vdsat at ff_hot while
    M2 had 126 mV below it: the cascode bias, a divider from vdd (d2 = 0.63 (vdd - Vgs)), put d2
    0.19 V higher at ff_hot than at ss_hot, where M2 had 15 mV. Attempt 1: s from 0.54 to 0.57
    VDD (vb6): IIP3 -4.77 (ff_cold), -4.51 (ff_hot), -4.11 dBm (tt), but M6 fell to -4 mV at ff,
    85 C, 1.14 V and M8b to 2 mV at fs, 85 C (make crossings' corners, headroom). Fix (attempt 2):
    a constant 25 uA (Mp6c, from the PMOS bank) beside a weaker divider (R2ct 46 um, Rr2c
    31.5 um), so that d2 moves half as much over the corners, and s at 0.557 VDD: IIP3 -4.28 (tt),
    -3.95 (ss_hot), -4.62 (ss_cold), -3.69 (ff_hot), -4.47 dBm (ff_cold), extracted; M2 30 mV at
    ss_hot (17 mV at ss, bcs, 85 C), M2c 101 mV at ff_hot, M6 15 mV at ff, 85 C, 1.14 V, M8b 12 mV
    at ss_hot, Mp6c 16 mV at ss_hot (headroom, schematic). S21 least rose by 0.2 dB at ss_hot
    (10.75 to 10.95 dB), S11 and NF stayed within 0.05 dB. Only lna_bias changed: no block was
    redrawn.
50. **S21 at ss_hot 0.05 dB under the 11 dB target, 0.56 dB under it at ss, bcs, 85 C, 1.14 V**
    (sp, extracted: 10.95 dB, the band's two ends alike, 10.95 at 3.1 GHz and 10.97 at 7 GHz;
    10.44 dB at the crossing, docs/crossings.md; 10.75 dB at ff, 85 C, 1.14 V). Three attempts, each on the design of entry 49:
    1. Ca 1 to 4 pF, which lowers La's shunt of s at the low band (La and Ca in series from s):
       +0.28 dB at ss_hot and +0.19 at ff_hot on the schematic (runs/design_points.md,
       `ca_4pf`), but the extracted core's 7 GHz end is as low as its 3.1 GHz end, and 1 pF more
       at d6 on the extracted core moved the least S21 at ss_hot by 0.01 dB: not kept.
    2. M2 at 8.4 mA instead of 8 mA (+0.48 mW; s at 0.55 VDD for M6, whose current grows):
       11.00 dB at ss_hot and 10.51 at the crossing (extracted), IIP3 -4.85 dBm at ss_cold, M6
       10 mV at ff, 85 C, 1.14 V, M8b 13 mV at ss_hot: 0.05 dB at ss_hot for 0.48 mW, about
       10 mW a dB: not kept.
    3. La 8 to 9 nH (Q = 10: 3 ohm and 31 mV of DC drop more): +0.25 dB at ss_hot on the schematic
       (`la_9nh`), M6 14 mV at ss_hot and 4 mV at ff_hot: no room at the fast and hot crossing;
       10 nH left M6 63 mV inside its linear region. Not kept.
    Also tried: C2 3 to 4.5 pF (+0.23 dB, S11 0.3-0.4 dB worse, `c2_4p5pf`), Lo 1.8 and 2.2 nH, L1
    0.9 and 1.1 nH (within 0.05 dB, extracted). The target stays missed: 10.95 dB at ss_hot
    (10.44 dB at the crossing) on this design, 10.91 dB in the clean-clone CI run at e9607c2 after
    entry 53; the best attempt, 2, reached 11.00 dB.
51. **S11 1 dB above the -8.5 dB target** (sp, extracted: -7.5 to -7.7 dB at every corner, the
    worst at 7 GHz). Cause: the capacitance at x, about 520 fF, of which 368 fF is M2's gate
    through C2 (blk_aux cxa_ff, tt) and 152 fF the CG pair and the boost (blk_cg_pair cx_ff); a
    negative 50 fF at x moved S11 by -1.1 dB and S21 by +0.1 dB (extracted, a sensitivity run, not
    kept), and the pi network (pad, L1, C at x) cannot be retuned round it (L1 0.9 and 1.1 nH:
    within 0.1 dB). Three attempts on M2's width (runs/design_points.md, schematic, ss_hot):
    1. 176 um (22 fingers) at 8 mA: S11 -9.56 to -10.54 dB, S21 10.95 to 10.33 dB, M2 10 mV.
    2. 176 um at 8.8 mA (+0.96 mW): S11 -10.52 dB, S21 10.44 dB, M2 -6 mV (linear region), M6
       20 mV.
    3. 192 um (24 fingers) at 8.8 mA: S11 -10.41 dB, S21 10.71 dB, M2 1 mV, M6 20 mV (14 at
       ff_hot).
    (Figures of the record at e9607c2, against the design's -9.56 dB and 10.95 dB there.)
    Each buys S11 with S21 at about 0.3 dB of S21 a dB of S11 and costs M2's or M6's headroom: on
    the extracted core, where S21 at ss_hot is 10.95 dB, the S11 target would take S21 near 10.5
    dB at ss_hot and near the 10 dB row at ss, bcs, 85 C, 1.14 V. Not kept; the target stays
    missed: -7.51 dB (ff_cold) on this design, -7.54 dB in the clean-clone CI run at e9607c2.
52. **CI would not land from a two-core machine** (a clean-clone `.ci/run` at 983ce5c: 10,656 s of
    CPU, user and system, 1536 s wall on 8 cores; 25,300 s on the slower machine of design review
    R27). Cause: the extracted wake bench (5 ps steps at reltol 1e-4 over 440 ns, 636-725 s a
    corner), the 30-sample two-level IIP3 mismatch row (gear steps of 2 ps, 130 s a sample), the
    IIP3 row (250 s a corner), and the noise bench's Tcl, whose source grouping compared every pair
    of 4,581 columns (27 s a run, 35 runs). Fix: the wake run at reltol 1e-3, the disable at 350 ns
    and the record's end 20 ns later (233 s a corner); the IIP3 runs by trapezoidal steps of 4 ps
    (116 s a corner, IIP3 within 0.002 dB at tt, ss_hot and ff_cold); the grouping by a set lookup (2.5 s a run, the same
    tables). The figures before and after are tabulated in docs/review.md (R27). The clean-clone
    `.ci/run` at e9607c2: 4233 s of CPU and 648 s of wall time on 8 cores.
53. **The mirror's ratio spread crossed its 2 % once a device was added to lna_bias** (clean-clone
    `.ci/run` at the design of entry 49: `mirror_ratio_spread` 2.06 % against 2 %, 1.96 % before).
    Cause: the spread was the design's own, not the change's: the new Mp6c shifted the fixed-seed
    draws of every device after it, the mirror's among them (the block bench instantiates lna_bias
    first), and 120 seeds gave 1.93 % (`signoff sim signoff/ledcds.toml blk_mirror --corner tt
    --samples 120`), so a 30-seed run reads 1.7 to 2.2 % as the draws fall. The ratio error is
    M4's and M5's threshold mismatch times their gm/Id. Fix: 0.45 mA into q instead of 0.3 mA
    (Mp4 24 um): M4 and M5 at a higher density, gm/Id lower: 1.63 % over 120 seeds, 1.72 % over
    the row's 30; the mirror pole 5.2 to 5.8 GHz at tt. Cost: NF +0.13 dB (4.71 to 4.84 dB at
    ss_hot), 0.7 mW, and M6's current +0.5 mA through La, so s went from 0.557 to 0.55 VDD to keep
    M6 12 mV at ff, 85 C, 1.14 V (3 mV otherwise): IIP3 -4.88 dBm at ss_cold (from -4.62), still
    within the -5 dBm target (extracted, signoff sim iip3 at the five corners: -4.51, -4.16, -4.88,
    -4.01, -4.72 dBm at tt, ss_hot, ss_cold, ff_hot, ff_cold). Larger mirror units were not tried:
    each doubling of area halves the mismatch's variance but lowers the pole by about a third.
    At the crossings (docs/crossings.md, make crossings at e9607c2) NF is 5.02 dB at ss, bcs, 85 C,
    1.14 V (4.88 dB before): the 5.0 dB target is missed there by 0.02 dB, the 5.5 dB row met.

54. **lna_bias drawn: three opens at its first LVS** (layout/lna_bias.tcl, `signoff extract
    signoff/lna_bias.toml lna_bias`: 25 nets in the layout against 23). The PMOS bank's two pg
    gate bars ended 0.38 um short of the Metal1 run that joins them beyond the rows' right end (the
    run was written from the last strip less 1 um, the bars end on the last active gate's strip);
    the NMOS bank's iref bar ended 0.7 um short of the run from Msh; the vb2c bus had no Via3 onto
    its Metal4 riser. The kit's DRC saw none of it. Fix: each run starts on the bar it joins, the
    via is drawn; LVS matches and `signoff run signoff/lna_bias.toml` ends SIGNOFF PASS.

55. **The core: vdd shorted to r at the first LVS** (layout/ledcds_core.tcl, `signoff extract
    signoff/ledcds_core.toml ledcds_core`). vdd's run from lna_boost's top edge crossed r's Metal3
    riser on the same layer; LVS merged the two nets. Fix: vdd runs 3 um above r. A second slip,
    found by the kit's DRC: the vb2 and vb2c wires across the channel to lna_bias kept lna_aux's
    port height (0.5 um) into lna_bias's 0.4 um port, which left a 0.2 um notch against that
    block's own riser (M3.b, 0.21 um); each wire now changes to the far port's height at
    lna_bias's edge. DRC zero and LVS match on the whole core (`signoff run
    signoff/ledcds_core.toml`, SIGNOFF PASS).

56. **CI over its budget once the whole macro was drawn** (the clean-clone run at 159cbc0: 11,211 s
    of CPU and 1627 s wall on 8 cores against 10,000 s and 25 minutes, the wake bench's longest
    run 714 s against 10 minutes). Cause: Magic's extraction gives one transistor instance a
    finger (lna_aux's M6 alone is 100 instances of 10 um, lna_bias 108 instances), so every row
    of `signoff/ledcds.toml` evaluated 324 transistor instances in the five blocks. Fix: each leaf's extraction with its parallel fingers joined into one m-fold instance
    (`scripts/merge_fingers.tcl`, `make layout` into build/merged/, given to signoff as the cells'
    `extracted` netlists, which it matches against the schematics): 56 instances. Every
    capacitor of Magic's is kept; the kit's model multiplies by m and draws an m-fold device's
    mismatch with sigma over sqrt(m), so only the mismatch run's draws change, not their
    distribution. One iip3_mm run at tt (two levels) took 92.7 s of CPU with Magic's netlists and
    19.3 s with the joined ones; without mismatch both gave IIP3 -4.35979 dBm (the same five
    digits). A second slip, met on the way: `signoff extract` writes no netlist for a layout that
    fails LVS, so a planted fault drawn into lna_bias's layout alone could not be joined. Making
    the slip in the schematic too (LVS matching) kept the faults caught but patched a schematic
    that no simulation of a drawn block reads (design review R23, R34), so it was undone:
    lna_bias is simulated from Magic's own per-finger extraction, which signoff makes from the
    faulty copy's GDS as it is, and only the four gain stages from joined netlists (21 instances
    for their 216; lna_bias 108). With lna_bias per finger and the other four joined, the 30 iip3_mm
    runs took 43 to 57 s each (ngspice's elapsed time, clean-clone CI run at c02229a).

57. **The model's blocker record beyond its range at -5 dBm** (runs/blocker.md at e2077fc: the
    4 GHz wanted tone's gain rose by 1.95 dB beside a -5 dBm blocker, and fell 1.98 dB at -10 dBm
    against 2.88 dB on the transistors, `make blocker-tr` at 91bebb9). Cause: the model's
    distortion was Taylor coefficients to the third order; a compressive cubic turns over beyond
    v^2 = a1 / (3 |a3|) (0.16 V at x, 0.23 V for the current at s at tt), where the port
    currents fall again, and nothing bounded the swing at s, which the transistors clip as M2c and
    M5 leave saturation (s from 0.20 to 1.26 V about 0.65 V at -10 dBm). Fix (model/ledcds.va):
    each compressive cubic written as a tanh with the same first- and third-order terms, and an
    output swing term, the output devices' current I0 + i_sig cut by a triode factor once s
    swings past their margin, fitted at each corner from a block run that drives s to ground
    (benches/blocks/core_im.sp's third run, ::model_fit::bend). A first try drove s at 5 GHz: the
    current at s fell on the way down and recovered along another path on the way up (charge at
    the cascode's node), no function of v(s) fitted it; at 1 GHz the bend reads as a function of
    v(s) within 0.1 to 2 mA rms over the corners. With the soft knee that the fit finds, the term
    also reaches the IIP3 run's top levels: the model's IIP3 moved from 0.4-2.4 dB above the
    transistors' to 0.4-1.1 dB below, and its S21 by -0.1 dB. The blocker record now holds to
    -5 dBm, within 0.62 dB of the transistors at -10 dBm (2.32 dB more compression at -5 dBm).
