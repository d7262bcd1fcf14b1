# ledcds

A power-switched 3.1-7 GHz noise-cancelling low-noise amplifier hard macro in IHP SG13G2
(sg13_lv devices, 1.2 V) for an ultra-wideband ranging receiver. The amplifier is a gm-boosted
common-gate / common-source noise-cancelling LNA with an NMOS current-mirror combiner,
linearised by complementary derivative superposition (CDS): the input pair and the boost pair
are each an NMOS and a PMOS biased where their third-order terms oppose. The topology follows
*Linearity Enhanced Noise Cancelling Low Noise Amplifier for Ultra-Wideband Application* (Patel
and Koringa), section 3. A SystemVerilog sequencer wakes the macro from power-down within 300 ns.

All five blocks (`lna_cg_pair`, `lna_boost`, `lna_aux`, `lna_mirror`, `lna_bias`) are drawn in
Magic from the kit's device generators, each signed alone (DRC, LVS, extraction, its block bench)
by its analog configuration. The core (`layout/ledcds_core.tcl`) places the five blocks and draws
the wires between them by hand, with its pins on the outline; it is signed as one layout (DRC, LVS
of the whole core, its LEF abstract, S21 on its flat extraction) by `signoff/ledcds_core.toml`.
Every row of `signoff/ledcds.toml` simulates the five blocks' extracted netlists, the kit's driver
cells from their extracted layouts, the wires between the blocks as capacitors sized from the
core's extraction, and the inductors and C_OUT on their schematics (the kit has no inductor
model). The sequencer runs in the
whole-circuit transient through d_cosim and goes through the stock OpenROAD flow (`flow/`). A
Verilog-A model (`model/ledcds.va`, compiled by OpenVAF) is fitted at every corner from the
block benches on the extracted blocks and compared with the transistors' S21 at 5 GHz in the
same run; the long records (IIP3 against frequency, a WLAN blocker) run on it. The datasheet is
`docs/datasheet.md`.

```
                              ┌ C_INn ─ Pn ── M1n source (DC to VSS via Rsn)
 rfin ─(pad 100f)─ L1 ─ X ────┼ C_INp ─ Pp ── M1p source (DC from VDD via Rsp)
                              └ (ac) ── lna_boost M3n/M3p ── R ──(ac)──► gates of M1n, M1p
                              └ (ac) ── lna_aux: M2 (CS, cascoded by M2c) ──────────────┐
   M1n drain A ── Rb to VDD;  C_A (cap_cmim) joins A to Q at RF                          │
   M1p drain Q ── lna_mirror: M4 (diode) : M5 = 1 : 3 ── M5 drain ── S ◄── M2c drain ────┘
   M6 (PMOS bleed) ── d6 ── La ── S (Ca at d6);   S ── Lo ── C_OUT ── rfout
 iref ─► lna_bias: mirror bank, CDS replicas, enable switches, output clamp (rfout)
 clk, rst_n, en, hold[3:0] ─► ledcds_seq (SystemVerilog) ─► bias_en, clamp, ready
```

## Results

Copied from the tables that `signoff run` wrote in `.ci/run` (`make check`) in a clean clone with
an empty HOME at commit 84267a2 (2026-12-25, 8 cores, the machine otherwise idle). That run took
**649 s of wall time and 3574 s of CPU** (user and system, every child process included, as
`.ci/run` prints them), within the 10,000 s that a two-core machine can spend in CI's 120 minutes
and the 25 minutes on 8 cores; its longest ngspice run was the wake bench at ss_cold, 199 s (the
bench's own elapsed time; the five wake runs 941 s in all, the 30 iip3_mm runs 1195 s, the five
iip3 runs 487 s). The four gain stages are simulated from their extraction with the parallel
fingers joined into one m-fold instance (`scripts/merge_fingers.tcl`, `make layout`, given to
signoff as the cells' `extracted` netlists, which signoff matches against the schematics): 21
transistor instances where Magic's netlists hold 216, one a finger. lna_bias is simulated from
Magic's own extraction (108 instances), so that its planted faults, drawn into its layout alone,
reach every row. The kit's model multiplies an instance by m and divides its mismatch sigma by
sqrt(m), so the circuit and the mismatch's distribution are those of the fingers. In the run at
c02229a, whose design differs from this one's by lna_aux's layout alone, only the mismatch run's
draws differed from Magic's netlists (the four mismatch rows below moved within their spread: NF
4.26 dB at 9855275, 4.26 at c02229a; IIP3 -4.82 and -5.04 dBm; S21 11.3 and 11.2 dB; the ratio
spread 1.63 and 1.36 %; the same four figures at 84267a2), and every other row gave the same
figures as the run at 40b9a43
(656 s wall, 3169 s of CPU, all five blocks joined) and, but the model's, as the run at 9855275 on
Magic's netlists (1277 s wall, 8553 s of CPU; 1627 s and 11,211 s at 159cbc0, over the budget:
docs/failures.md 56). Rows of
`signoff/ledcds.toml` simulate all five blocks from their extracted layouts and the kit's driver
cells from theirs, with the wires between blocks as capacitors from the core's extraction and the
inductors and C_OUT on their schematics: signoff's table calls them extracted ("met" with no
"on the schematic"). The model rows judge the Verilog-A model fitted at each corner from the
extracted blocks; the sequencer rows its RTL and its routed layout; rows of
`signoff/ledcds_sch.toml` judge operating points on the schematic. Five corners tt, ss_hot,
ss_cold, ff_hot, ff_cold unless a row names fewer; mismatch rows are 30 fixed seeds at tt. The run
ended SIGNOFF OPEN for `ledcds` and `ledcds_sch` (everything that failed is on `signoff/pending`,
with its reason; `mirror_pole` and `input_sizing` are recorded as out of reach), SIGNOFF PASS for
the five drawn blocks and for the core (`ledcds_core`: DRC zero, LVS match, its LEF, S21 at 5 GHz
11.5 dB at ss_hot to 13.3 dB on its flat extraction), and all four planted faults were caught. The
model's agreement at every corner, the CDS record, the wake-up against hold, the crossings, IIP3
against frequency and the blocker on the model and on the transistors are in `docs/datasheet.md`;
each record was re-made in its own clean clone at 91bebb9 (the whole macro drawn) but the CDS
record, the design points and the path budget, made on the design of e9607c2 as each says (the
CDS record's comparison cases patch lna_bias's schematic, which its layout no longer follows:
`signoff/pending`, record/cds). The model (`model/ledcds.va`) now bends the output current as
M2c and M5 leave saturation, fitted at each corner from a block run that drives s to ground, and
its blocker record holds to -5 dBm, within 0.62 dB of the transistors at -10 dBm.

Targets beyond the rows, on the same run (docs/review.md, R26): IIP3 at least -5 dBm met (-4.73
dBm at ss_cold), NF at most 5.0 dB met at the corners (4.89 dB at ss_hot), power at most 16.5 mW
at tt met (16.1 mW); S21 at least 11 dB missed at ss_hot (10.61 dB, against 10.91 dB at
e9607c2, before lna_bias and the core's wires were drawn; the wires between blocks went from 31 fF
estimated on x, r, q, s and d6, and 10 fF on each of five bias lines, to 176 fF extracted on
thirteen nets, s alone from 14 to 30.5 fF) and S11 at most -8.5 dB missed (-7.55 dB at ff_cold), each
after three recorded attempts (docs/failures.md 50, 51). The crossings (docs/crossings.md) were
last run at e9607c2.

| row | limit | worst (corner) | range over the corners | status |
|---|---|---|---|---|
| S21, least from 3.1 to 7 GHz, extracted | at least 10 dB | 10.6 (ss_hot) | 10.6 to 12.4 | met, extracted |
| noise figure (source at 290 K), greatest from 3.1 to 7 GHz, from .noise, extracted | at most 5.5 dB | 4.89 (ss_hot) | 3.49 to 4.89 | met, extracted |
| noise figure at typical across the fixed-seed mismatch run (mirror ratio and CDS bias move the cancellation) | at most 5.5 dB | 4.26 (tt sample 15) | 4.13 to 4.26 | met, extracted |
| S11, greatest from 3.1 to 7 GHz, extracted | at most -7 dB | -7.55 (ff_cold) | -7.73 to -7.55 | met, extracted |
| IIP3 for tones at 4.95 and 5.05 GHz | at least -8 dBm | -4.73 (ss_cold) | -4.73 to -3.82 | met, extracted |
| supply power, enabled and settled, twice the 9 mW budget | at most 18 mW | 16.1 (tt) | 16.1 | met, extracted |
| from the enable edge until the 5 GHz output is within 1 dB of its settled amplitude | at most 300 ns | 233 (ss_cold) | 219 to 233 | met, extracted |
| supply current in power-down, bench reference off | at most 2 uA | 0.769 (ff_hot) | 0.769 | met, extracted |
| Rollett K, least from 0.1 to 20 GHz | at least 1 | 3.17 (ss_cold) | 3.17 to 3.29 | met, extracted |
| mu stability factor, least from 0.1 to 20 GHz | at least 1 | 1.04 (ss_hot) | 1.04 to 1.05 | met, extracted |
| least phase margin of the macro's internal DC-feedback loops (bias and self-bias loops), loop broken by injection | at least 45 deg | 52.2 (ff_cold) | 52.2 to 62.2 | met, extracted |
| whole-circuit transient: 5 GHz transducer gain once the sequencer has asserted ready | at least 10 dB | 12.6 (tt) | 12.6 | met, extracted |
| whole-circuit transient: 5 GHz transducer gain once the sequencer has asserted ready | at least 10 dB | 11.6 (ss_hot) | 11.6 to 13.4 | met, extracted |
| \|S21 of the Verilog-A model - S21 of the extracted transistors\| at 5 GHz, model parameters from block runs at the same corner | at most 1 dB | 0.481 (ss_cold) | 0.297 to 0.481 | met, model fitted from the extracted blocks |
| self-checking sequencer bench: failed checks | at most 0 | 0 (tt) | 0 | met |
| Icarus reset test: output bits unknown after reset | at most 0 | 0 (tt) | 0 | met |
| worst setup slack of the routed sequencer, slow and fast corners | at least 0 ns | 1.03 (tt) | 1.03 | met |
| worst hold slack of the routed sequencer, slow and fast corners | at least 0 ns | 0.0737 (tt) | 0.0737 | met |
| routing violations of the sequencer after the stock flow | at most 0 | 0 (tt) | 0 | met |
| iip3_stretch | at least 0 dBm | -4.73 (ss_cold) | -4.73 to -3.82 | missed, extracted (stretch) |
| s11_stretch | at most -10 dB | -7.55 (ff_cold) | -7.73 to -7.55 | missed, extracted (stretch) |
| supply current in power-down, bench reference on | at most 2 uA | 0.817 (ff_hot) | 0.817 | met, extracted |
| mirror pole with the CG pair at q: 13.8 GHz keeps the CG path within 1 dB at 7 GHz (design review R4) | at least 13.8 GHz | 4.82 (ss_hot) | 4.82 to 6.25 | missed, extracted |
| en to bias_en, at most 3 periods of the 50 MHz clock | at most 60 ns | 59.3 (ss_hot) | 59.2 to 59.3 | met, extracted |
| en falling to clamp high: asynchronous, no clock in the path | at most 5 ns | 0.25 (ss_hot) | 0.144 to 0.25 | met, extracted |
| greatest bias_en during a 1.5-period en pulse, which must not wake the macro | at most 0.06 V | 4.53e-06 (ff_hot) | 1.34e-09 to 4.53e-06 | met, extracted |
| S21 of the Verilog-A model at 5 GHz, fitted from the block runs of the corner | at least 10 dB | 12.1 (ss_hot) | 12.1 to 13.7 | met, model fitted from the extracted blocks |
| IIP3 of the Verilog-A model, tones at 4.95 and 5.05 GHz, fitted from the block runs of the corner | at least -8 dBm | -5.45 (ss_cold) | -5.45 to -4.86 | met, model fitted from the extracted blocks |
| self-checking bench of the routed sequencer at gate level, through its ports: failed checks | at most 0 | 0 (tt) | 0 | met, routed netlist (slow corner delays) |
| routed sequencer: en falling to clamp high through the flops' clear, worst over the bench's clears | at most 5 ns | 0.88 (tt) | 0.88 | met, routed netlist (slow corner delays) |
| the 5 GHz output within 1 dB of its settled amplitude, less the time ready rises (both from the enable edge), at the default hold | at most 0 ns | -26.0 (ss_cold) | -39.8 to -26.0 | met, extracted |
| S21, least from 3.1 to 7 GHz, fast devices at 85 C and 1.14 V | at least 10 dB | 10.4 (ff_hot vdd=1.14) | 10.4 | met, extracted |
| IIP3 at typical across the fixed-seed mismatch run (the CDS bias of M1p and M3p from their replicas), two levels | at least -8 dBm | -5.04 (tt sample 20) | -5.04 to -3.95 | met, extracted |
| S21, least from 3.1 to 7 GHz, at typical across the fixed-seed mismatch run | at least 10 dB | 11.2 (tt sample 15) | 11.2 to 11.9 | met, extracted |
| spread of the mirror's current ratio (sigma/mean) across the fixed-seed mismatch run, the plan's 2 % | at most 0.02 | 0.0136 (tt, sigma/mean of 30 samples) | 0.0136 | met, extracted |
| M1n Vds - Vdsat (design review R1: the DC-separate CG pair keeps both devices saturated) | at least 0 mV | 16.1 (ss_hot) | 16.1 to 203 | met, schematic |
| M1p Vds - Vdsat (design review R1) | at least 0 mV | 43 (ss_hot) | 43 to 255 | met, schematic |
| M3n Vds - Vdsat | at least 0 mV | 329 (ff_hot) | 329 to 510 | met, schematic |
| M3p Vds - Vdsat | at least 0 mV | 250 (ss_hot) | 250 to 435 | met, schematic |
| M2 Vds - Vdsat | at least 0 mV | 29.9 (ss_hot) | 29.9 to 98.8 | met, schematic |
| M2c Vds - Vdsat | at least 0 mV | 92.8 (ff_hot) | 92.8 to 170 | met, schematic |
| M6 Vsd - Vdsat (the stack M6, La, M2c, M2 at 1.14 V) | at least 0 mV | 44.3 (ff_hot) | 44.3 to 84.4 | met, schematic |
| M4 Vds - Vdsat | at least 0 mV | 379 (ff_hot) | 379 to 556 | met, schematic |
| M8a Vds - Vdsat (M6 gate loop pair, design review R15) | at least 0 mV | 210 (ss_hot) | 210 to 331 | met, schematic |
| M8b Vds - Vdsat (M6 gate loop pair, design review R15) | at least 0 mV | 14.4 (ss_hot) | 14.4 to 188 | met, schematic |
| lna_bias Mp1 Vsd - Vdsat (vb1n output, design review R15) | at least 0 mV | 18.1 (ss_hot) | 18.1 to 257 | met, schematic |
| lna_bias Mn2 Vds - Vdsat (vb1p output, design review R15) | at least 0 mV | 91.9 (ss_hot) | 91.9 to 386 | met, schematic |
| lna_bias Mn3 Vds - Vdsat (vb3p output, design review R15) | at least 0 mV | 182 (ss_hot) | 182 to 467 | met, schematic |
| lna_bias Mp2 Vsd - Vdsat (vb2 output, design review R15) | at least 0 mV | 265 (ss_hot) | 265 to 488 | met, schematic |
| lna_bias Mp4 Vsd - Vdsat (the extra bias current into q, design review R15) | at least 0 mV | 52.5 (ss_hot) | 52.5 to 280 | met, schematic |
| lna_bias Mp6c Vsd - Vdsat (the constant 25 uA of the cascode bias vb2c, design review R15) | at least 0 mV | 16.2 (ss_hot) | 16.2 to 160 | met, schematic |
| 1/(gm1(1+A)): gm1 of M1n plus M1p from the operating point, A = \|v(r)/v(x)\| at 5 GHz as blk_cg_pair measures it | at least 45, at most 55 ohm | 103 (tt) | 103 | missed, schematic |

## Layout

One Magic Tcl script a block in `layout/` (`make layout`, into `build/layout/`, never committed),
each with its analog configuration `signoff/lna_<block>.toml` (tt, ss_hot, ff_cold from
`signoff/corners.toml`), and one for the core, `layout/ledcds_core.tcl`, which places the five
blocks from their GDS, draws the wires between them by hand and writes the LEF abstract; its
configuration `signoff/ledcds_core.toml` judges DRC and LVS of the whole core, the LEF, and S21 at
5 GHz of its flat extraction in the shared passives (`benches/core/s21.sp`). Areas and rows from
the clean-clone CI run at 84267a2 (DRC zero, LVS match, each row met at its three corners; the
same figures as at 9855275):

| cell | area | size | row of its analog configuration (worst of tt, ss_hot, ff_cold) |
|---|---|---|---|
| `lna_cg_pair` | 4263 um2 | 55.0 x 77.5 um | gin_ms at least 10 mS (the input conductance with the boost at its gates): 10.30 mS (ss_hot) |
| `lna_boost` | 3445 um2 | 75.1 x 45.9 um | a_boost_7g at least 1.0 (the boost gain at 7 GHz): 1.047 (ss_hot) |
| `lna_aux` | 10287 um2 | 119.2 x 86.2 um | rs_ohm at least 60 ohm (the impedance at s at 5 GHz): 71.3 ohm (ff_cold) |
| `lna_mirror` | 48 um2 | 7.7 x 6.1 um | n_ratio at least 2.7: 2.767 (ss_hot); its planted layout fault (a B unit drawn as a dummy) is caught by LVS |
| `lna_bias` | 6648 um2 | 79.5 x 83.5 um | off_ibias_ua at most 1 uA (lna_bias's supply current in power-down, half the macro's 2 uA): 0.025 uA (ss_hot) |
| the five blocks | 24691 um2 | | |
| `ledcds_core` | 44359 um2 | 225.2 x 197.0 um | s21_5g_db at least 10 dB (the extracted core in the shared passives): 11.54 dB (ss_hot) |
| macro without inductors, estimated | ~48000 um2 | | the core and C_OUT (5 pF of MIM, a 57.7 um square plate, ~60 x 60 um with its margin; C_OUT is not drawn) |

lna_bias holds its NMOS mirror bank as one common-centroid row of 2/1 um half units with a dummy
at each end, its PMOS bank (the reference diode Mp0 and the outputs Mp1, Mp2, Mp6c) as two
common-centroid rows of two-finger units with dummies, the replicas of M2 and M2c at the edge that
faces lna_aux and those of M1n, M1p and M3p towards the upper row, and the clamp by rfout. The
core's floorplan, its wires and their extracted capacitance are in `docs/floorplan.md`; its pins
and their positions, from the LEF, in `docs/datasheet.md`. Most of the area is MIM (C2 3 pF, Cb2c
4 pF, CL3 3 pF, Ca 1 pF, C_A, Cfq and the input couplings 1 pF each); the plates' capacitance to
the substrate, about 1 % of each capacitor, was what the drawn blocks cost in S11 and in the
mirror pole (docs/failures.md 38-43). The five blocks cover 56 % of the core's area; the
rest is the channels (supplies, bias lines, the x trunk, s) and the room their outlines leave.

![ledcds_core](docs/layout_ledcds_core.png)

![lna_cg_pair](docs/layout_lna_cg_pair.png) ![lna_boost](docs/layout_lna_boost.png)
![lna_aux](docs/layout_lna_aux.png) ![lna_mirror](docs/layout_lna_mirror.png)
![lna_bias](docs/layout_lna_bias.png)

## Use

Two commands, from the project's root:

    make          # builds the sequencer image and runs every bench once at the typical corner
    make check    # CI: tcltest of the extractors, the sequencer benches, the layouts, `signoff run` of every configuration in signoff/, the pending list
    make crossings  # block benches, sp, noise and headroom at the range crossings, into docs/crossings.md (outside CI)
    make flow     # the sequencer through the stock OpenROAD flow into build/flow/: slack at the slow and fast corners, routing violations (docs/flow.md)
    make iip3-sweep   # IIP3 of the Verilog-A model against frequency, 3.1-7 GHz, tt ss_hot ff_cold, into runs/ (outside CI)
    make blocker      # the model beside a 5.5 GHz WLAN blocker (4 and 6.5 GHz wanted tones), into runs/ (outside CI)
    make blocker-tr   # the same blocker on the transistors at tt (4 GHz wanted tone), into runs/ (outside CI)
    make wake-hold    # wake-up against the sequencer's hold: tt at 0, 7, 8, 9, 15, ss_cold at 7 and 9, the cold crossings at 7, into runs/ (outside CI, ~30 min on 4 cores)
    make cds-record   # IIP3 with and without the CDS bias, transistors and model, the slope-3 intercept and the limiting stage, into docs/cds.md (outside CI)
    make design-points  # the design points of records/points/ on the model fitted from their own block runs and on the transistors, at ss_hot and ff_hot, into runs/ (outside CI)
    make path-budget  # the CG path and the aux path into s at 3.1, 5 and 7 GHz and the capacitance at x, from the last signoff run's model fits, into runs/

`make plots` redraws the datasheet's curves (needs gnuplot). `make layout` runs each
`layout/<block>.tcl` in Magic into `build/layout/<block>.gds` and adds the resistor layers that
Magic leaves out of IHP's GDS (`scripts/gds_fixup.py`), then `layout/ledcds_core.tcl`, which reads
the five blocks' GDS and writes the core's (`build/layout/ledcds_core.gds`) and its LEF abstract
(`build/layout/ledcds_core.lef`), and each block's extraction (`signoff extract` with its own
configuration) with its parallel fingers joined by `scripts/merge_fingers.tcl` into
`build/merged/<block>.spice`, the netlists that `signoff/ledcds.toml` simulates; `make layout-png` draws `docs/layout_<cell>.png` from each.
`tclsh scripts/core_wires.tcl`, after `signoff extract` of the core and of each block, prints the
wiring capacitance of each net between the blocks (docs/floorplan.md). `.ci/run` installs what it needs and calls `make check`.

The project needs the sign-off command **`signoff`** (installed on the machine, `signoff help`),
with ngspice 45 (XSPICE d_cosim with Icarus), Icarus Verilog 13, OpenVAF, Magic 8.3, KLayout's
Python module (under `$PYTHON_EXE`), Yosys and OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/ledcds.toml` judges every row of the locked specification
(`signoff/ledcds.limits.toml`) and the project's own rows; its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed, with its
reason, in `signoff/pending`, which CI prints. Once a block is drawn, `signoff/ledcds.toml`
simulates its extracted netlist, so its benches read ports, labelled nets (`a` in lna_cg_pair,
`d2` in lna_aux, `rf1` and `g3n` in lna_boost) and 0 V ammeters only; `signoff run
signoff/ledcds_sch.toml` judges the DC figures of the devices inside the blocks on the schematic
(extraction is C only, so the operating point does not move).

## Tree

| path | what |
|---|---|
| `design/` | the five blocks as hand-written SPICE subcircuits (`lna_cg_pair`, `lna_boost`, `lna_aux`, `lna_mirror`, `lna_bias`), the top `ledcds.spice` (the five leaves, the passives, the wires between blocks as capacitors from the core's extraction), `ledcds_core.spice` (the drawn core's schematic, for its own configuration only), and `ledcds_passives.spice`: L1, La, Lo (one inductor subcircuit with its Q = 10 loss) and C_OUT with their values, which the top and every bench share |
| `model/` | `ledcds.va`: the Verilog-A model of the five blocks between x, s and d6 (input admittance, the CG path through the mirror pole, the aux path, the admittance at s, Taylor coefficients, the equivalent noise of the paper's eq. 13); `scripts/model.tcl` fits and runs it (the `model` bench) |
| `flow/` | the sequencer's stock OpenROAD flow: `config.mk`, `constraint.sdc` and hooks (`scripts/seq_flow.tcl` runs it, the `seq_flow` bench) |
| `records/` | configurations outside `signoff/` for the records that CI does not run (wake-up against hold, the CDS record), the CDS record's comparison patches (`records/cds/`), the design points' patches (`records/points/`) and the records of the attempts behind the two rows accepted as out of reach (`records/out_of_reach/`) |
| `runs/` | recorded results of the long make targets, each with the command that made it (`scripts/record.tcl`) |
| `rtl/`, `tb/` | the wake-up sequencer, its d_cosim wrapper, its self-checking and reset benches |
| `benches/` | ngspice decks: `sp`, `noise`, `iip3` (and `iip3_mm`, its two-level variant for the mismatch row, both on `iip3_body.inc`), `wake` (and `wake_hold`, both on `wake_body.inc`), `pd`; `benches/model/` the decks that the model bench fills (the model's macro, and the transistors' S21 at 5 GHz); `benches/blocks/` the block benches (among them `core_im.sp`, the two-tone run for the model's Taylor coefficients) and `headroom.sp` (operating points, schematic); `seq_drive.inc` the sequencer with its kit-cell drivers; `benches/core/s21.sp` the core's own deck (the extracted core in the shared passives) |
| `layout/` | one Magic Tcl script a drawn block (`lna_cg_pair.tcl`, `lna_boost.tcl`, `lna_aux.tcl`, `lna_mirror.tcl`, `lna_bias.tcl`): the kit's device generators, wired by hand; `ledcds_core.tcl`: the core, the five blocks placed from their GDS and the wires between them drawn by hand, with its LEF abstract |
| `scripts/` | Tcl: the NF, IIP3, wake-up, noise-cancellation and phase-margin extractors, the loop-gain bench, the crossings runner, plots, the core's wiring capacitance by net (`core_wires.tcl`), the layout scripts' shared procedures (`layout_util.tcl`); Python on KLayout's module: the GDS fix-up and the layout pictures |
| `tests/` | tcltest files; `tests/cases/` own inputs; `tests/faults/` planted-bug patches |
| `signoff/` | `ledcds.toml` (benches, cells and their layouts, own rows, faults), the locked limits, `ledcds_sch.toml` (operating-point rows on the schematic), `lna_cg_pair.toml`, `lna_boost.toml`, `lna_aux.toml`, `lna_mirror.toml`, `lna_bias.toml` (each drawn block alone: DRC, LVS, extraction, its row; the mirror's with a layout fault), `ledcds_core.toml` (the core as one layout: DRC, LVS, the LEF, S21 at 5 GHz through `benches/core/s21.sp`), `corners.toml` and `corners_more.toml`, `pending` |
| `crossings/` | configurations with the range crossings' corners, outside `signoff/` so that CI does not run them (`make crossings`) |
| `docs/` | datasheet, review table, design failures, crossings record, the core's floorplan and wiring capacitance, plots, layout pictures and the noise breakdown |
