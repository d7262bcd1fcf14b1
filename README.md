# ledcds

A power-switched 3.1-7 GHz noise-cancelling low-noise amplifier hard macro in IHP SG13G2
(sg13_lv devices, 1.2 V) for an ultra-wideband ranging receiver. The amplifier is a gm-boosted
common-gate / common-source noise-cancelling LNA with an NMOS current-mirror combiner,
linearised by complementary derivative superposition (CDS): the input pair and the boost pair
are each an NMOS and a PMOS biased where their third-order terms oppose. The topology follows
*Linearity Enhanced Noise Cancelling Low Noise Amplifier for Ultra-Wideband Application* (Patel
and Koringa), section 3. A SystemVerilog sequencer wakes the macro from power-down within 300 ns.

The four gain stages (`lna_cg_pair`, `lna_boost`, `lna_aux`, `lna_mirror`) are drawn in Magic from
the kit's device generators, each signed alone (DRC, LVS, extraction, its block bench) by its
analog configuration, and every row of `signoff/ledcds.toml` simulates their extracted netlists
with `lna_bias`, the inductors and C_OUT on their schematics. The sequencer runs in the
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
an empty HOME at commit e9607c2 (2026-12-24, 8 cores, the machine otherwise idle). That run took
**648 s of wall time and 4233 s of CPU** (user and system, every child process included, as
`.ci/run` prints them; `/usr/bin/time` around it read 4173 s of user and 60 s of system time),
against 1536 s and 10,656 s for the run at 983ce5c before the benches' changes (docs/review.md,
R27): within the 10,000 s that a two-core machine can spend in CI's 120 minutes. Rows of
`signoff/ledcds.toml` simulate the four drawn blocks from their extracted layouts, with lna_bias,
the inductors and C_OUT on their schematics ("four blocks extracted"; signoff's own table calls
such a run "schematic" while any listed cell has no layout); the model rows judge the Verilog-A
model fitted at each corner from the extracted blocks; the sequencer rows its RTL and its routed
layout; rows of `signoff/ledcds_sch.toml` judge operating points on the schematic. Five corners
tt, ss_hot, ss_cold, ff_hot, ff_cold unless a row names fewer; mismatch rows are 30 fixed seeds at
tt. The run ended SIGNOFF OPEN for `ledcds` and `ledcds_sch` (everything that failed is on
`signoff/pending`, with its reason; `mirror_pole` and `input_sizing` are recorded as out of
reach), SIGNOFF PASS for the four drawn blocks, and every planted fault was caught. The model's
agreement at every corner, the CDS record, the wake-up against hold and the blocker are in
`docs/datasheet.md`.

Targets beyond the rows, on the same run (docs/review.md, R26): IIP3 at least -5 dBm met (-4.88
dBm at ss_cold), NF at most 5.0 dB met at the corners (4.84 dB at ss_hot; 5.02 dB at one crossing, docs/crossings.md), power at most 16.5 mW at tt met
(16.1 mW); S21 at least 11 dB missed at ss_hot (10.91 dB; 10.43 dB at a crossing) and S11 at most
-8.5 dB missed (-7.54 dB at ff_cold), each after three recorded attempts (docs/failures.md 50, 51).

| row | limit | worst (corner) | range over the corners | status |
|---|---|---|---|---|
| S21, least from 3.1 to 7 GHz, extracted | at least 10 dB | 10.9 (ss_hot) | 10.9 to 12.7 | met, four blocks extracted |
| noise figure (source at 290 K), greatest from 3.1 to 7 GHz, from .noise, extracted | at most 5.5 dB | 4.84 (ss_hot) | 3.46 to 4.84 | met, four blocks extracted |
| noise figure at typical across the fixed-seed mismatch run (mirror ratio and CDS bias move the cancellation) | at most 5.5 dB | 4.28 (tt sample 6) | 4.09 to 4.28 | met, four blocks extracted |
| S11, greatest from 3.1 to 7 GHz, extracted | at most -7 dB | -7.54 (ff_cold) | -7.73 to -7.54 | met, four blocks extracted |
| IIP3 for tones at 4.95 and 5.05 GHz | at least -8 dBm | -4.88 (ss_cold) | -4.88 to -4.01 | met, four blocks extracted |
| supply power, enabled and settled, twice the 9 mW budget | at most 18 mW | 16.1 (tt) | 16.1 | met, four blocks extracted |
| from the enable edge until the 5 GHz output is within 1 dB of its settled amplitude | at most 300 ns | 233 (ss_cold) | 219 to 233 | met, four blocks extracted |
| supply current in power-down, bench reference off | at most 2 uA | 0.808 (ff_hot) | 0.808 | met, four blocks extracted |
| Rollett K, least from 0.1 to 20 GHz | at least 1 | 3.03 (ss_cold) | 3.03 to 3.18 | met, four blocks extracted |
| mu stability factor, least from 0.1 to 20 GHz | at least 1 | 1.04 (ss_hot) | 1.04 to 1.05 | met, four blocks extracted |
| least phase margin of the macro's internal DC-feedback loops (bias and self-bias loops), loop broken by injection | at least 45 deg | 52.1 (ff_cold) | 52.1 to 62.2 | met, four blocks extracted |
| whole-circuit transient: 5 GHz transducer gain once the sequencer has asserted ready | at least 10 dB | 12.7 (tt) | 12.7 | met, four blocks extracted |
| whole-circuit transient: 5 GHz transducer gain once the sequencer has asserted ready | at least 10 dB | 11.7 (ss_hot) | 11.7 to 13.5 | met, four blocks extracted |
| \|S21 of the Verilog-A model - S21 of the extracted transistors\| at 5 GHz, model parameters from block runs at the same corner | at most 1 dB | 0.411 (ss_hot) | 0.321 to 0.411 | met, model fitted from the extracted blocks |
| self-checking sequencer bench: failed checks | at most 0 | 0 (tt) | 0 | met |
| Icarus reset test: output bits unknown after reset | at most 0 | 0 (tt) | 0 | met |
| worst setup slack of the routed sequencer, slow and fast corners | at least 0 ns | 1.03 (tt) | 1.03 | met |
| worst hold slack of the routed sequencer, slow and fast corners | at least 0 ns | 0.0737 (tt) | 0.0737 | met |
| routing violations of the sequencer after the stock flow | at most 0 | 0 (tt) | 0 | met |
| iip3_stretch | at least 0 dBm | -4.88 (ss_cold) | -4.88 to -4.01 | missed, four blocks extracted (stretch) |
| s11_stretch | at most -10 dB | -7.54 (ff_cold) | -7.73 to -7.54 | missed, four blocks extracted (stretch) |
| supply current in power-down, bench reference on | at most 2 uA | 0.866 (ff_hot) | 0.866 | met, four blocks extracted |
| mirror pole with the CG pair at q: 13.8 GHz keeps the CG path within 1 dB at 7 GHz (design review R4) | at least 13.8 GHz | 4.99 (ss_hot) | 4.99 to 6.48 | missed, four blocks extracted |
| en to bias_en, at most 3 periods of the 50 MHz clock | at most 60 ns | 59.3 (ss_hot) | 59.2 to 59.3 | met, four blocks extracted |
| en falling to clamp high: asynchronous, no clock in the path | at most 5 ns | 0.237 (ss_hot) | 0.163 to 0.237 | met, four blocks extracted |
| greatest bias_en during a 1.5-period en pulse, which must not wake the macro | at most 0.06 V | 4.53e-06 (ff_hot) | 1.44e-09 to 4.53e-06 | met, four blocks extracted |
| S21 of the Verilog-A model at 5 GHz, fitted from the block runs of the corner | at least 10 dB | 12.1 (ss_hot) | 12.1 to 13.9 | met, model fitted from the extracted blocks |
| IIP3 of the Verilog-A model, tones at 4.95 and 5.05 GHz, fitted from the block runs of the corner | at least -8 dBm | -3.44 (ff_hot) | -3.44 to -2.31 | met, model fitted from the extracted blocks |
| the 5 GHz output within 1 dB of its settled amplitude, less the time ready rises (both from the enable edge), at the default hold | at most 0 ns | -26.7 (ss_cold) | -39.8 to -26.7 | met, four blocks extracted |
| S21, least from 3.1 to 7 GHz, fast devices at 85 C and 1.14 V | at least 10 dB | 10.7 (ff_hot vdd=1.14) | 10.7 | met, four blocks extracted |
| IIP3 at typical across the fixed-seed mismatch run (the CDS bias of M1p and M3p from their replicas), two levels | at least -8 dBm | -4.88 (tt sample 15) | -4.88 to -4.06 | met, four blocks extracted |
| S21, least from 3.1 to 7 GHz, at typical across the fixed-seed mismatch run | at least 10 dB | 11.5 (tt sample 30) | 11.5 to 12.2 | met, four blocks extracted |
| spread of the mirror's current ratio (sigma/mean) across the fixed-seed mismatch run, the plan's 2 % | at most 0.02 | 0.0172 (tt, sigma/mean of 30 samples) | 0.0172 | met, four blocks extracted |
| M1n Vds - Vdsat (design review R1: the DC-separate CG pair keeps both devices saturated) | at least 0 mV | 14.3 (ss_hot) | 14.3 to 200 | met, schematic |
| M1p Vds - Vdsat (design review R1) | at least 0 mV | 42.1 (ss_hot) | 42.1 to 254 | met, schematic |
| M3n Vds - Vdsat | at least 0 mV | 329 (ff_hot) | 329 to 510 | met, schematic |
| M3p Vds - Vdsat | at least 0 mV | 249 (ss_hot) | 249 to 435 | met, schematic |
| M2 Vds - Vdsat | at least 0 mV | 29.8 (ss_hot) | 29.8 to 98.6 | met, schematic |
| M2c Vds - Vdsat | at least 0 mV | 92.6 (ff_hot) | 92.6 to 169 | met, schematic |
| M6 Vsd - Vdsat (the stack M6, La, M2c, M2 at 1.14 V) | at least 0 mV | 43.6 (ff_hot) | 43.6 to 83.3 | met, schematic |
| M4 Vds - Vdsat | at least 0 mV | 379 (ff_hot) | 379 to 556 | met, schematic |
| M8a Vds - Vdsat (M6 gate loop pair, design review R15) | at least 0 mV | 210 (ss_hot) | 210 to 331 | met, schematic |
| M8b Vds - Vdsat (M6 gate loop pair, design review R15) | at least 0 mV | 14 (ss_hot) | 14 to 188 | met, schematic |
| lna_bias Mp1 Vsd - Vdsat (vb1n output, design review R15) | at least 0 mV | 17.1 (ss_hot) | 17.1 to 257 | met, schematic |
| lna_bias Mn2 Vds - Vdsat (vb1p output, design review R15) | at least 0 mV | 91.4 (ss_hot) | 91.4 to 386 | met, schematic |
| lna_bias Mn3 Vds - Vdsat (vb3p output, design review R15) | at least 0 mV | 181 (ss_hot) | 181 to 468 | met, schematic |
| lna_bias Mp2 Vsd - Vdsat (vb2 output, design review R15) | at least 0 mV | 264 (ss_hot) | 264 to 488 | met, schematic |
| lna_bias Mp4 Vsd - Vdsat (the extra bias current into q, design review R15) | at least 0 mV | 51.8 (ss_hot) | 51.8 to 279 | met, schematic |
| lna_bias Mp6c Vsd - Vdsat (the constant 25 uA of the cascode bias vb2c, design review R15) | at least 0 mV | 15.6 (ss_hot) | 15.6 to 159 | met, schematic |
| 1/(gm1(1+A)): gm1 of M1n plus M1p from the operating point, A = \|v(r)/v(x)\| at 5 GHz as blk_cg_pair measures it | at least 45, at most 55 ohm | 103 (tt) | 103 | missed, schematic |

## Layout

One Magic Tcl script a block in `layout/` (`make layout`, into `build/layout/`, never committed),
each with its analog configuration `signoff/lna_<block>.toml` (tt, ss_hot, ff_cold from
`signoff/corners.toml`). Areas from `signoff run signoff/lna_<block>.toml` in `make check` at
commit f4b6d3c (DRC zero, LVS match, each block's row met at its three corners); the clean-clone
run at e9607c2 gave the same areas and verdicts (no block was redrawn since):

| block | area | size | row of its analog configuration |
|---|---|---|---|
| `lna_cg_pair` | 4263 um2 | 55.0 x 77.5 um | gin_ms at least 10 mS (the input conductance with the boost at its gates) |
| `lna_boost` | 3445 um2 | 75.1 x 45.9 um | a_boost_7g at least 1.0 (the boost gain at 7 GHz) |
| `lna_aux` | 10287 um2 | 119.2 x 86.2 um | rs_ohm at least 60 ohm (the impedance at s at 5 GHz) |
| `lna_mirror` | 48 um2 | 7.7 x 6.1 um | n_ratio at least 2.7; its planted layout fault (a B unit drawn as a dummy) is caught by LVS |
| four blocks | 18043 um2 | | |
| core, estimated | ~23000 um2 | ~140 x 165 um | placement of docs/floorplan.md with lna_bias beside the mirror |

Most of the area is MIM (C2 3 pF, Cb2c 4 pF, CL3 3 pF, Ca 1 pF, C_A and the input couplings 1 pF
each); the plates' capacitance to the substrate, about 1 % of each capacitor, was what the
drawn blocks cost in S11 and in the mirror pole (docs/failures.md 38-43). The wires between the
blocks are capacitors in `design/ledcds.spice`, sized from the floorplan in `docs/floorplan.md`.

![lna_cg_pair](docs/layout_lna_cg_pair.png) ![lna_boost](docs/layout_lna_boost.png)
![lna_aux](docs/layout_lna_aux.png) ![lna_mirror](docs/layout_lna_mirror.png)

## Use

Two commands, from the project's root:

    make          # builds the sequencer image and runs every bench once at the typical corner
    make check    # CI: tcltest of the extractors, the sequencer benches, the layouts, `signoff run` of every configuration in signoff/, the pending list
    make crossings  # block benches, sp, noise and headroom at the range crossings, into docs/crossings.md (outside CI)
    make flow     # the sequencer through the stock OpenROAD flow into build/flow/: slack at the slow and fast corners, routing violations (docs/flow.md)
    make iip3-sweep   # IIP3 of the Verilog-A model against frequency, 3.1-7 GHz, tt ss_hot ff_cold, into runs/ (outside CI)
    make blocker      # the model beside a 5.5 GHz WLAN blocker (4 and 6.5 GHz wanted tones), into runs/ (outside CI)
    make wake-hold    # wake-up against the sequencer's hold: tt at 0, 7, 8, 9, 15, ss_cold at 7 and 9, the cold crossings at 7, into runs/ (outside CI, ~30 min on 4 cores)
    make cds-record   # IIP3 with and without the CDS bias, transistors and model, the slope-3 intercept and the limiting stage, into docs/cds.md (outside CI)
    make design-points  # the design points of records/points/ on the model fitted from their own block runs and on the transistors, at ss_hot and ff_hot, into runs/ (outside CI)
    make path-budget  # the CG path and the aux path into s at 3.1, 5 and 7 GHz and the capacitance at x, from the last signoff run's model fits, into runs/

`make plots` redraws the datasheet's curves (needs gnuplot). `make layout` runs each
`layout/<block>.tcl` in Magic into `build/layout/<block>.gds` and adds the resistor layers that
Magic leaves out of IHP's GDS (`scripts/gds_fixup.py`); `make layout-png` draws
`docs/layout_<block>.png` from it. `.ci/run` installs what it needs and calls `make check`.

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
| `design/` | the five blocks as hand-written SPICE subcircuits (`lna_cg_pair`, `lna_boost`, `lna_aux`, `lna_mirror`, `lna_bias`), the top `ledcds.spice`, and `ledcds_passives.spice`: L1, La, Lo (one inductor subcircuit with its Q = 10 loss) and C_OUT with their values, which the top and every bench share |
| `model/` | `ledcds.va`: the Verilog-A model of the five blocks between x, s and d6 (input admittance, the CG path through the mirror pole, the aux path, the admittance at s, Taylor coefficients, the equivalent noise of the paper's eq. 13); `scripts/model.tcl` fits and runs it (the `model` bench) |
| `flow/` | the sequencer's stock OpenROAD flow: `config.mk`, `constraint.sdc` and hooks (`scripts/seq_flow.tcl` runs it, the `seq_flow` bench) |
| `records/` | configurations outside `signoff/` for the records that CI does not run (wake-up against hold, the CDS record), the CDS record's comparison patches (`records/cds/`), the design points' patches (`records/points/`) and the records of the attempts behind the two rows accepted as out of reach (`records/out_of_reach/`) |
| `runs/` | recorded results of the long make targets, each with the command that made it (`scripts/record.tcl`) |
| `rtl/`, `tb/` | the wake-up sequencer, its d_cosim wrapper, its self-checking and reset benches |
| `benches/` | ngspice decks: `sp`, `noise`, `iip3` (and `iip3_mm`, its two-level variant for the mismatch row, both on `iip3_body.inc`), `wake` (and `wake_hold`, both on `wake_body.inc`), `pd`; `benches/model/` the decks that the model bench fills (the model's macro, and the transistors' S21 at 5 GHz); `benches/blocks/` the block benches (among them `core_im.sp`, the two-tone run for the model's Taylor coefficients) and `headroom.sp` (operating points, schematic); `seq_drive.inc` the sequencer with its kit-cell drivers |
| `layout/` | one Magic Tcl script a drawn block (`lna_cg_pair.tcl`, `lna_boost.tcl`, `lna_aux.tcl`, `lna_mirror.tcl`): the kit's device generators, wired by hand |
| `scripts/` | Tcl: the NF, IIP3, wake-up, noise-cancellation and phase-margin extractors, the loop-gain bench, the crossings runner, plots; Python on KLayout's module: the GDS fix-up and the layout pictures |
| `tests/` | tcltest files; `tests/cases/` own inputs; `tests/faults/` planted-bug patches |
| `signoff/` | `ledcds.toml` (benches, cells and their layouts, own rows, faults), the locked limits, `ledcds_sch.toml` (operating-point rows on the schematic), `lna_cg_pair.toml`, `lna_boost.toml`, `lna_aux.toml`, `lna_mirror.toml` (each drawn block alone: DRC, LVS, extraction, its row; the mirror's with a layout fault), `corners.toml` and `corners_more.toml`, `pending` |
| `crossings/` | configurations with the range crossings' corners, outside `signoff/` so that CI does not run them (`make crossings`) |
| `docs/` | datasheet, review table, design failures, crossings record, floorplan estimate, plots, layout pictures and the noise breakdown |
