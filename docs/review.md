# ledcds review table

Every finding of the plan's design review (R1-R11) and of the second review of the plan, with
the test or run of this project that covers it and its status. "Row" means a row of
`signoff/ledcds.toml` (locked or the project's own), judged by `signoff run` in CI at every corner
unless it says otherwise. Since the four gain stages were drawn, every row of
`signoff/ledcds.toml` simulated them from their extracted layouts (lna_bias, the inductors and
C_OUT on their schematics), and since lna_bias and the core were drawn (R30), all five blocks; figures marked "extracted" come from `make check` at commit f4b6d3c (the four blocks
extracted, the working tree of this repository on 8 cores) unless a row names the clean-clone CI
run at 227966e (R6, R7, R9, R17, R23); those marked "schematic" name their run.

| id | finding | covered by | status |
|---|---|---|---|
| R1 | stacked CG pair cannot be biased | M1n and M1p DC-separate (design/lna_cg_pair.spice); rows `headroom_m1n`, `headroom_m1p` of signoff/ledcds_sch.toml (bench `headroom`: Vds - Vdsat from the operating point, on the schematic; `blk_cg_pair` prints the gate biases) | met at the five corners (schematic, `signoff run signoff/ledcds_sch.toml`); least margin 14 mV (M1n, ss_hot). At the crossings (docs/crossings.md, `make crossings`) M1n and M1p stay saturated |
| R2 | Rb takes part of M1n's signal and adds noise | `blk_cg_pair` prints k (`k_share`); the `noise` bench's per-device table lists Rb, Rsn, Rsp (docs/noise_breakdown.md) | k = 0.83-0.84 (tt, ss_cold, ff_hot), under the plan's 0.85 budget, counted through C_A; printed, no row. `k_share` is now counted at the mirror's pin (a 0 V ammeter between the pair's q and the mirror's, which survives extraction): 0.699 at tt (`signoff sim signoff/ledcds.toml blk_cg_pair --corner tt`, schematic), the rest lost at q inside the pair; it goes with blk_mirror's `n_ratio` (0.699 x 2.78 = 1.94 against 0.834 x 2.37 = 1.97 through C_A with `nq_ratio`). Rb 1.3-1.7 %, Rsn and Rsp 6-7 % each of the output noise at tt |
| R3 | C at the input node too large for S11 with gm2 ~60 mS | M2 cascoded by M2c; `blk_cg_pair` prints C at x without M2 (`cx_ff`); `sp` at every corner (row `s11`) | extracted: S11 -7.61 to -7.80 dB at the five corners, the -7 dB row met, the -10 dB stretch not. Once drawn, the coupling capacitors' bottom plates (about 1 % of C, on the device side) were capacitance at x and cost up to 1.9 dB: each was cut to what its node needs and M2 went to 224 um (docs/failures.md 33, 38-40, 43) |
| R4 | mirror pole in band | row `mirror_pole` (bench `blk_mirror`: 3 dB point of the q-to-s current gain with the CG pair at q); `noise` at ss_hot | open, on signoff/pending: extracted 4.50 (ss_hot) to 5.71 GHz against 13.8 GHz. Attempts recorded in docs/failures.md 2, 23, 26, 28, 34, 38-39 (gate resistor, more current into q, a smaller M1p, C_A's plate off q and smaller, two-finger half units); the ceiling fT/(1+N) with the CG pair's drains at q is below the figure. The noise bench prints the CG pair's cancellation (`cg_cancel_*_db`, scripts/cancel.tcl): extracted, ss_hot 9.8, 5.6 and 2.5 dB at 3.1, 5 and 7 GHz. S21 and NF meet their rows at every corner on the extracted core |
| R5 | power-down leaks through self-bias paths | every loop opened or its node held in power-down (docs/failures.md 14); `pd` bench: rows `pd_current` (locked) and `pd_current_iref_on` (own), both at ff_hot; the wake bench starts from power-down | met, extracted: 0.80 uA (reference off) and 0.85 uA (on) at ff_hot. The resistor tail of the M6 loop first leaked 12.5 uA in power-down (s is pulled to vdd there); an en-gated switch in the tail fixed it (docs/failures.md 27). Planted fault `iref_shunt_polarity` fails `pd_current_iref_on` |
| R6 | the model would miss the 1 dB agreement | `model/ledcds.va` carries k, r_S, f_Q and C_X (and the CG path's and the aux path's poles, the admittance at d6, Taylor coefficients, eq. 13 noise), each from a block bench under its real load on the extracted blocks (blk_cg_pair `gq`, `gin`, `cx`, `k_share`; blk_mirror `n_ratio`, `n5`; blk_aux `gs`, `cs`, `g2`, `gxa`, `gd6`; benches/blocks/core_im.sp), none from the whole macro's S21; the `model` command bench (scripts/model.tcl, tests/model_fit.test) fits and runs it at every corner beside the transistors' S21 at 5 GHz (row `model_s21`); the planted fault `m2_replica_per_finger_width` in lna_bias fails the model's own row `model_s21_5g` | met: `s21_error_db` 0.28 to 0.35 dB over the five corners (CI run at 227966e, four blocks extracted); the model's IIP3 lies 0.2 to 2.6 dB above the transistors' and its NF 0.05 to 0.13 dB above (docs/datasheet.md); the fault is caught (faults check, same run) |
| R7 | wake-up holds only for one hold value and enable phase | sequencer counts up and saturates; `seq_rtl` bench (hold 0, 1, 6, 15; en pulses at several phases), rows `seq_bench`, `seq_reset`; `wake` at the default hold with en 1 ns after a clock edge, timed from the sequencer's en; `blk_seq` row `seq_bias_en_time`; `make wake-hold` (records/wake_hold.toml: the wake bench at hold 0, 1, 6, 15 on the whole circuit, tt, four blocks extracted), tabulated in the datasheet | met at the default hold: 0 failures in the RTL bench; wake 179 to 231 ns over the corners (extracted). Against hold (runs/wake_hold.md, commit 44b78e5): 148, 148, 179 and 359 ns for hold 0, 1, 6 and 15: hold 15 misses 300 ns, and at hold 0 and 1 ready rises 69 ns before the output has settled, as the finding said; the default 6 is the datasheet's setting Since then (R28, R35): hold is saturated into 7 to 9, ready follows the clamp's release by 2 periods, the default is 8, and at e9607c2 the wake row reads 219 to 233 ns over the corners (CI) and runs/wake_hold.md covers the legal range's ends at ss_cold |
| R8 | the IIP3 slope check fails where CDS works best | scripts/iip3.tcl: floor measured in the same deck with one tone, lowest extrapolation among levels 20 dB above it, else the floor's bound with a note; tcltest cases on a known cubic and a below-floor record | met: tests pass; row `iip3` met at every corner, extracted (least -6.6 dBm at ss_cold, -5.1 dBm at tt); the mismatch row on a two-level variant (`iip3_mm`, -25 and -20 dBm, both above the floor) |
| R9 | en low returning to OFF at once bypasses the synchroniser | en low clears both synchroniser flops, the state and the counter; `seq_rtl` pulses of 0.3, 1, 2, 3 clocks at 5 phases; `blk_seq` row `seq_short_pulse` (a 1.5-period pulse on transistors) and `seq_pd_clamp_time`; planted fault `seq_one_sync_flop` fails `seq_bench`; in the flow (flow/constraint.sdc) en and rst_n each have their own named exception (a 2 ns bound to the clears, no hold check), the `seq_flow` bench (rows `seq_setup_slack`, `seq_hold_slack`, `seq_route`) | met: setup slack 1.26 ns, hold slack 0.073 ns, no routing violation (`seq_flow`, CI run at 227966e; docs/flow.md); the en-to-clamp path through the clears is not timed by the flow's OpenSTA (docs/flow.md) With the release phase (R28) the flow at a45798a gives setup slack 1.03 ns, hold slack 0.074 ns, no violation (docs/flow.md; the same in CI at e9607c2) |
| R10 | internal loops' stability and start-up not shown | `loops` command bench (scripts/loops.tcl): Middlebrook double injection at each DC loop (M6 gate loop, opened at La's end at s in the top; Rf self-bias, opened at the switch between rf1 and g3n in lna_boost, found by its terminal nets), row `loops`; the wake row starts every block from power-down at every corner | met, extracted: least phase margin 52 degrees (ff_cold); the M6 loop's pair now has a resistor tail (docs/failures.md 27). The wake run found a start-up fault (s held at ground for 300 ns at tt) that the loops bench could not show; a smaller C6 and Ca with a start-up clamp fixed it (docs/failures.md 12). The sf and fs crossings at both temperature ends are in docs/crossings.md (`make crossings`) |
| R11 | CI time of faults and long benches | CI prints each bench's wall time at tt (scripts/walltime.tcl) and its own; faults aimed at `pd` and `seq_rtl` | extracted (commit f4b6d3c, `make check`, 8 cores): 30 min in all, of which `signoff run signoff/ledcds.toml` 29 min; one extracted wake run 683 s at tt (228 s on the schematic) and one iip3 run 229 s. The IIP3 mismatch row then moved to a two-level variant (`iip3_mm`, 122 s a run at tt); in a clean clone with an empty HOME (commit f7148c0) `.ci/run` took 1424 s in all, the extracted wake 723 s at tt Since the model, the flow and the model-moving fault were added: a clean-clone `.ci/run` at df7cf16 on the idle 8-core machine took 2130 s, over the 30-minute aim (2111 s at 227966e with another job running); the extracted wake bench (1015 s at tt, all five corners in parallel with the rest) is the longest path; the model bench takes 35-40 s a corner when run alone, the flow 90 s, the three faults of signoff/ledcds.toml 84 s. Not mended in this work: a shorter wake record, or fewer ngspice processes beside it, are the candidates Mended since (R27): the clean-clone `.ci/run` at e9607c2 took 648 s of wall time and 4233 s of CPU, the extracted wake 240 s a corner |

Among the review's findings checked as sound, "CG and boost-pair noise cancels when gm2 Rs = N k"
holds for the CG pair only: the noise bench shows the boost pair's noise adding, not cancelling
(docs/failures.md 21, docs/noise_breakdown.md). It is open.

## Second review of the plan

Cases found by reading the plan and the specification, each checked by the shortest run that
shows it, with what was done:

| case | finding | status |
|---|---|---|
| 1 | extracted rows would leave out the wiring between blocks (x, r, q, s, d6) | the inter-block wires are capacitors in the top netlist design/ledcds.spice (20, 10, 10, 15, 10 fF from a 140 um floorplan estimate), which is never replaced by a block's extraction, so they stay in every row once the blocks are drawn; the gain, NF and S11 rows were run with them. Sizing them from the drawn core's floorplan came with the layout: since the core was drawn they are its extracted wiring capacitance on thirteen nets (docs/floorplan.md, R38) |

Case 1 in full. Each gain stage is extracted alone and loses its own wire-load estimates once
drawn, and the plan's top netlist held only the blocks, C_OUT and the inductors, so the wires
joining the blocks on x, r, q, s and d6 would have had no capacitance in any extracted row. Node q
is where it costs most: its pole is set by tens of femtofarads. The inter-block wires became
capacitors in the top netlist (x 20 fF, r 10 fF, q 10 fF, s 15 fF, d6 10 fF, estimated at about
0.15 fF per um of upper-metal wire in a 140 um core). Their cost then, from `signoff sim
signoff/ledcds.toml sp --corner ff_hot` with and without the five capacitors (schematic): S21
least 10.29 against 10.58 dB, S11 greatest -8.40 against -8.64 dB; the S21 row was met with them.

## Review of the first whole circuit (R12-R20) and of the plan for the drawn core (R21-R25)

| id | finding | covered by | status |
|---|---|---|---|
| R12 | the input pair carries half the specified conductance | row `input_sizing` of `signoff/ledcds_sch.toml` at tt (bench `headroom`: gm1 of M1n and M1p from the operating point, A as blk_cg_pair measures it) | open, on signoff/pending: 101 ohm (schematic). Three recorded attempts (docs/failures.md 25: boost transconductance, CG pair current at 0.8 mA with M2 at and above the cancellation point and with N = 4, the current on a smaller M1p) reached 48-56 ohm and each broke the binding S21 or NF row at ff_hot; the analysis there gives the reason. S11 is met through the pi network |
| R13 | gain bought with auxiliary current | rows `s21`, `nf`, `power` (locked); `blk_aux` prints gm2 from x to s through an ammeter (`gm2_ms`), `blk_cg_pair` k at the mirror's pin, `blk_mirror` n_ratio | S21 10.52 dB (ss_hot) to 12.27 dB, NF at most 4.91 dB (ff_hot), power 15.2 mW at tt, extracted. M2 stays above the cancellation point (64 mS from x to s against N_eff k / Rs ~ 41 mS): margin won over the 12 mW target (docs/failures.md 25, 26, 33). On the schematic before drawing, S21 reached 10.9 dB at ss_hot (11 dB target missed by 0.1 dB) and NF at most 4.95 dB |
| R14 | the plan's 13.8 GHz mirror pole is above the plain mirror's ceiling | row `mirror_pole`; the noise bench's `cg_cancel_3g1_db`, `cg_cancel_5g_db`, `cg_cancel_7g_db` | open, on signoff/pending with its attempts (see R4) |
| R15 | bias devices out of saturation, and a bench that no row runs | headroom rows of `signoff/ledcds_sch.toml` for M6, M8a, M8b and every bias-bank output (Mp1, Mn2, Mn3, Mp2, Mp4), from the deck `headroom` (the whole macro at its operating point), which took over what `blk_bias` could not judge | met at the five corners (schematic): s referred to the supply (docs/failures.md 24, 44), a resistor tail for the M6 loop's pair (27), vb2c from a supply divider over the M2c replica (44: the PMOS mirror output that fed it, Mp3, had no Vsd left at ss_hot and is gone); least margins M1n 14 mV, M2 15 mV (ss_hot), M2c 44 mV (ff_hot). At the crossings (docs/crossings.md) every headroom row holds |
| R16 | the mismatch run misses the CDS bias | rows `iip3_mismatch` (bench `iip3_mm`), `s21_mismatch`, `mirror_ratio_spread` (sigma/mean) beside the locked `nf_mismatch`, 30 fixed seeds at tt | met, extracted: IIP3 at least -5.7 dBm, S21 at least 11.0 dB, ratio spread 1.83 % against 2 %, NF at most 4.18 dB |
| R17 | the CDS technique has no recorded figure | `make cds-record` (scripts/cds_record.tcl, records/cds/ patches applied to copies, the stage bench scripts/cds_stages.tcl with tcltest cases): IIP3 with the design's CDS bias and with M1p and M3p at their NMOS partners' gm/Id, on the transistors (extracted) and on the model, and the stage that limits IIP3, in docs/cds.md | recorded: the CDS bias is worth 0.18 dB of IIP3 on the transistors (-4.78 against -4.96 dBm, extracted) and 0.29 dB on the model (-3.96 against -4.25 dBm); the limiting stage is the swing at s through M2c (76 % of the output IM3; docs/cds.md, docs/failures.md 47). The 0 dBm stretch row stays missed |
| R18 | drawn blocks would fail LVS; the mirror has no common centroid | wire-load capacitors removed from the four drawn schematics; `lna_mirror` as half units D B B A B B A B B D; the four analog configurations `signoff/lna_*.toml` | met: zero DRC errors and an LVS match for each block in CI; planted layout fault `mirror_b_unit_as_dummy` caught by LVS |
| R19 | a probe by name is lost in the drawn block | `d2` labelled in lna_aux's top cell, `a` in lna_cg_pair's, `rf1` and `g3n` in lna_boost's | met: the noise bench's shunt at xdut.xaux.d2 and the loops bench's break run on the extracted core at every corner |
| R20 | the sequencer's drivers follow the machine, not the kit variable | `benches/seq_drive.inc` includes the kit cells from `$PDK_ROOT` (signoff substitutes it) | met: CI in a clean clone |
| R21 | figures read from device internals fail on the extracted netlist | every bench of `signoff/ledcds.toml` reads ports, labelled nets and 0 V ammeters; loops opened by terminal nets (scripts/loops.tcl); noise grouped by block (scripts/nf.tcl -blocks) and the CG pair's devices found by type (scripts/cancel.tcl); operating-point figures in `signoff/ledcds_sch.toml` on the schematic | met: `signoff/ledcds.toml` ran whole on the four extracted blocks with no ngspice error |
| R22 | analog configurations cannot run benches that lean on listed neighbours | each block deck includes every block's schematic | met: each analog configuration's row runs at tt, ss_hot and ff_cold in CI |
| R23 | a circuit fault in a drawn block's schematic reaches no simulation | the layout fault is a patch to `layout/lna_mirror.tcl` whose entry remakes the layout (`mirror_b_unit_as_dummy`, LVS); the circuit faults are in lna_bias, which stays schematic: `iref_shunt_polarity` (row `pd_current_iref_on`) and `m2_replica_per_finger_width` (the replica of M2 with a per-finger width, row `model_s21_5g` on the model's own S21 at 5 GHz); the logic fault `seq_one_sync_flop` (row `seq_bench`) | met: the four planted faults are caught in CI (faults check of signoff/ledcds.toml 3 of 3: `seq_one_sync_flop`, `iref_shunt_polarity`, `m2_replica_per_finger_width`; of signoff/lna_mirror.toml 1 of 1: `mirror_b_unit_as_dummy`; run at 227966e) |
| R24 | the block benches carry their own copies of the passives | `design/ledcds_passives.spice`: L1, La, Lo and C_OUT with their values, used by the top and every bench | met |
| R25 | the second work order is long | order of work kept: repairs on the schematic, corners and mismatch, then the core drawn; the model, the flow, the CDS record and the datasheet after it | done in that order |

## Review of the drawn core (R26-R33) and of the plan for the next work (R34-R38)

Figures marked "extracted" come from `signoff sim signoff/ledcds.toml` runs with the four drawn
blocks extracted, "schematic" from `--schematic` runs or from `signoff/ledcds_sch.toml`; each names
its record. Finding R31 (the boost pair's noise) is not built yet; R29 (the model's blocker range)
and R32 (the routed sequencer's gate-level run) are, with the CI runs at 40b9a43 and c02229a and the records at
91bebb9; R30, R34 and R38 (the whole macro drawn) are, and their figures name the clean-clone CI runs at 9855275 and af2e687 ("extracted" there: all
five blocks from their layouts, the wires between them from the core's extraction; at af2e687
with the gain stages' parallel fingers joined into m-fold instances).

| id | finding | covered by | status |
|---|---|---|---|
| R26 | margins thin because the aux stage carries the gain | targets S21 >= 11 dB, S11 <= -8.5 dB, NF <= 5.0 dB, IIP3 >= -5 dBm at every corner and crossing, power <= 16.5 mW at tt; rows `s21`, `s11`, `nf`, `iip3`, `power` (locked); `make path-budget` (runs/path_budget.md: the CG path and the aux path into s at 3.1, 5 and 7 GHz, the capacitance at x by block, from the model bench's fits); `make design-points` (runs/design_points.md: every point on the model fitted from its own block runs and on the transistors at ss_hot and ff_hot); `make crossings` (docs/crossings.md) | clean-clone CI at e9607c2, extracted: IIP3 target met (-4.88 dBm at ss_cold, from -5.79 at ff_cold), NF target met at the corners (4.84 dB at ss_hot) and missed by 0.02 dB at one crossing (5.02 dB at ss, bcs, 85 C, 1.14 V, docs/crossings.md), a cost of the mirror's matching (docs/failures.md 53), power target met (16.1 mW at tt); S21 and S11 targets missed after three recorded attempts each (docs/failures.md 49-53), with their figures: S21 10.91 dB at ss_hot (10.75 before; the best attempt, M2 at 8.4 mA, 11.00 dB), S11 -7.54 dB at ff_cold (-7.49 before). The aux path carries 74-80 % of the current into s at every corner and frequency; the CG share falls from 25 % at 3.1 GHz to 22 % at 7 GHz at tt (mirror pole; the clean-clone CI run at a3c01b0). The S11 target needs about 55 fF less at x (M2's gate is 368 of its 520 fF); each narrower M2 bought S11 with S21 at about 0.3 dB a dB and took M2's or M6's headroom |
| R27 | CI would not finish on a two-core machine | `.ci/run` prints the run's wall and CPU time (bash `times`); the wake bench at reltol 1e-3 to 370 ns, the IIP3 benches by trapezoidal steps of 4 ps, the noise bench's grouping linear in its columns (docs/failures.md 52); the table below | met: the clean-clone `.ci/run` at e9607c2 with an empty HOME took 648 s of wall time and 4233 s of CPU on 8 cores (from 1536 s and 10,656 s at 983ce5c), the longest ngspice run the extracted wake at 240 s; every figure of the before/after table below within 0.011 dB, 0.1 ns and 0.01 mW but the model's IIP3 (+0.1 dB) |
| R28 | ready before settled; a legal hold breaks the wake row | rtl/ledcds_seq.sv: a release phase of 2 clock periods between the clamp's release and ready, hold saturated into [7, 9]; `seq_rtl` cases at hold 0, 1, 6, 7, 8, 9, 15 (the saturation) and en pulses in every phase, the release included; row `wake_ready_settled` (`wake.settle_after_ready_ns` at most 0) at every corner at the default hold 8; `make wake-hold` (runs/wake_hold.md) at tt for hold 0, 7, 8, 9, 15, at ss_cold for 7 and 9, at the cold crossings for 7 | fails at hold 7, ss_cold, with mismatch: ready can precede the output's 1 dB settling. Extracted, without mismatch: settled 26.0 ns or more before ready at hold 8 (`wake_ready_settled`, CI at 84267a2), 6.0 ns at hold 7, ss_cold (runs/wake_hold.md) |
| R32 | the sequencer's flow had no gate-level check, and the clear arcs were not timed | the flow's routed netlist (`6_final.v`) in Icarus with the kit's cell models and the slow corner's delays that OpenSTA writes from the routed design with the flops' clear arcs enabled (`scripts/seq_gate.tcl`, run by `scripts/seq_flow.tcl` after the flow, so one bench runs one flow); `tb/ledcds_seq_gate_tb.sv` checks through the ports only, with the RTL bench's stimulus (`tb/ledcds_seq_stimulus.svh`, shared) and its own timeline; rows `seq_gate_bench` (failures, at most 0) and `seq_gate_clear` (en falling to clamp high, at most 5 ns) at one corner; `tests/seq_gate.test` (27 cases: a hand-written netlist of kit cells passes, four planted netlist slips fail, missing or garbled inputs fail) | met: 0 failures in 45,675 checks, en to clamp 0.880 ns at most over 986 clears (OpenSTA's own figure with the clear arcs, 0.930 ns with its derate); not simulated: setup and hold checks, the fast corner, wire delays (docs/flow.md) |
| R33 | the CDS technique masked by the output stage | s raised to 0.557 VDD and the cascode bias re-partitioned (docs/failures.md 49) before the CDS record was re-run; `make cds-record` (docs/cds.md) with the iip3 row's per-level figures and the intercept where the IM3 slope is 3 | IIP3 at least -5 dBm at every corner (CI at e9607c2: -4.88 to -4.01 dBm, extracted); docs/cds.md re-run at e9607c2: the CDS bias worth 0.16 dB by the row's rule and 0.21 dB at the slope-3 intercept; the swing at s still limits (88 % of the output IM3 in the branches into s) |
| R35 | at the default hold ready rose before the output settled at ss_cold | as R28: the legal range from ss_cold and the cold crossings; row `wake_ready_settled` at every corner | met (CI run at e9607c2; runs/wake_hold.md at the range's ends and at the cold crossings) |
| R29 | the model's blocker record left its range at -5 dBm and parted from the transistors at -10 dBm | model/ledcds.va: each compressive cubic bounded as a tanh with the same first- and third-order terms, and an output swing term (the output devices' current cut by a triode factor once s swings past their margin) fitted at each corner from the third run of benches/blocks/core_im.sp, s driven to ground by a 1 GHz tone (::model_fit::bend, 7 tcltest cases on records of known margin, knee and saturation voltage); `make blocker` beside `make blocker-tr` (benches/blocker_tr.sp, the same deck on the transistors) at tt, each recorded in runs/ from a clean clone; the range rule of scripts/model_runs.tcl now marks a gain that rises | met: no row beyond the model's range to -5 dBm; the 4 GHz tone's gain change -3.50 dB on the model against -2.88 dB on the transistors at -10 dBm (0.62 dB), 2.32 dB apart at -5 dBm (runs/blocker.md, runs/blocker_tr.md at 91bebb9); `model_s21` 0.30-0.48 dB and the model's own rows met (CI run at 40b9a43); `make iip3-sweep` re-recorded at 91bebb9 |
| R36 | the IIP3 budget set at the wrong input level | scripts/iip3.tcl prints each level's own figure (a note a level) and the row keeps its levels and its rule; the swing's budget against M2c's, M2's and M6's margins (headroom rows and the `vdsat_margin_mp6c_mv` row of the new bias source); docs/cds.md gives the slope-3 intercept beside the row's figure | met as a measurement, the record corrected: the per-level figures spread by 1.01 dB at tt, 0.67 at ss_hot, 1.63 at ss_cold, 0.31 at ff_hot (two levels count) and 1.24 dB at ff_cold (CI run at 40b9a43: -3.10, -3.79, -4.73 dBm at -30, -25, -20 dBm at ss_cold), so the top level compresses and the row's rule (the lowest figure) reads it; the earlier 'within 0.5 dB' was wrong. The model's compressive term is built (R29): fitted from a run that drives s to ground, it brings the model's IIP3 0.6-1.1 dB below the transistors' |
| R37 | k cannot approach 1; the gain formula read 5 dB high | `out_of_reach` on `input_sizing` (records/out_of_reach/input_sizing_1.md to _3.md) and `mirror_pole` (records/out_of_reach/mirror_pole_1.md to _3.md); the design points tried on the fitted model at ss_hot and ff_hot before any resizing (runs/design_points.md) | both rows unmet and recorded as out of reach, printed by signoff with their figures (CI at e9607c2: 103 ohm at tt; 4.99 GHz at ss_hot, raised from 4.50 GHz by the 0.45 mA into q of docs/failures.md 53, which the pending reason says) |
| R30 | the macro had no single layout, and signoff called every row "on the schematic" | `lna_bias` drawn (`layout/lna_bias.tcl`: the NMOS bank one common-centroid row of 2/1 um half units with a dummy at each end, the PMOS bank two common-centroid rows of two-finger units with dummies, the replicas of M2 and M2c at the edge facing lna_aux and those of M1n, M1p, M3p towards the upper row, the clamp by rfout) with `signoff/lna_bias.toml` (DRC, LVS, row `off_ibias_ua`) and its layout key in `signoff/ledcds.toml`; the kit's driver cells simulated from their extracted layout there; the core as one layout (`layout/ledcds_core.tcl`: the five blocks placed from their GDS, wires drawn by hand, pins on the outline, LEF by Magic) with `signoff/ledcds_core.toml` (DRC and LVS of the whole core against `design/ledcds_core.spice`, the LEF check, row `s21_5g_db` on the flat extraction through `benches/core/s21.sp`); the top's wire capacitors from the core's extraction (`scripts/core_wires.tcl`, tests/core_wires.test; docs/floorplan.md) | met: SIGNOFF PASS for lna_bias (0.025 uA at ss_hot in power-down against 1 uA; 6648 um2) and for the core (S21 at 5 GHz 11.54 dB at ss_hot; 44,359 um2), and every row of `signoff/ledcds.toml` is labelled extracted by signoff (no "on the schematic"). What the drawing cost: the wires went from 31 fF estimated on five nets to 176 fF extracted on thirteen; S21's least at ss_hot from 10.91 to 10.62 dB, the mirror pole from 4.99-6.48 to 4.82-6.25 GHz, the CG pair's noise cancellation at ss_hot from 12.3/7.9/4.2 to 10.9/6.6/3.4 dB (3.1/5/7 GHz), the model's S21 agreement from 0.32-0.41 to 0.45-0.55 dB (the block benches it is fitted from carry no wire capacitors); every row still met but the two out of reach. CI: 8553 s of CPU and 1277 s wall on 8 cores at 9855275 (from 4233 s and 648 s at e9607c2), then 11,211 s and 1627 s at 159cbc0 with the wake bench's longest run at 714 s, over the budget: Magic's netlists hold one transistor instance a finger (324 in the five blocks, lna_bias 108 of them). Each block is now simulated from its extraction with the parallel fingers joined into one m-fold instance (`scripts/merge_fingers.tcl` with 14 tcltest cases, `make layout` into build/merged/, the cells' `extracted` key, matched by signoff against the schematics; 56 instances; the kit's model divides an m-fold device's mismatch sigma by sqrt(m)): one iip3_mm run 92.7 s to 19.3 s of CPU, and without mismatch the same IIP3 to five digits (docs/failures.md 56). The clean-clone CI run at af2e687: 2509 s of CPU and 500 s wall, the longest ngspice run 137 s (wake, ff_cold), every row as at 9855275 but the mismatch run's draws (S21 least 11.0 dB, NF 4.39 dB, IIP3 -4.88 dBm, ratio spread 1.71 %). Since then lna_bias is simulated from Magic's own per-finger extraction again, so that its layout faults reach the rows (R34): the clean-clone CI run at c02229a took 3736 s of CPU and 656 s wall, the longest ngspice run 190 s (wake, ff_cold), mismatch rows S21 least 11.2 dB, NF 4.26 dB, IIP3 -5.04 dBm, ratio spread 1.36 % |
| R34 | both circuit faults would stop being caught once lna_bias was drawn | `tests/faults/iref_shunt_polarity.patch` and `m2_replica_per_finger_width.patch` each patch lna_bias's layout script only (the shunt's gate drawn to en; the M2 replica drawn at the schematic's total width a finger over 4 fingers): lna_bias is drawn, so no simulation reads its schematic; their entries in `signoff/ledcds.toml` remake lna_bias's GDS (`build`), and every row simulates Magic's extraction of the faulty layout, which is why lna_bias is not given a joined-finger netlist (LVS of `signoff/lna_bias.toml` would refuse either layout as well) | met: both caught (faults check of `signoff run signoff/ledcds.toml` in CI, see the README's run). Checked in a patched copy of the tree at 340a7bd with `signoff sim` (lna_bias extracted from the patched layout): pd.idd_iref_on_ua 224.4 uA at ff_hot (row limit 2 uA; 0.82 uA unpatched), model.s21_5g_db 9.03 dB at tt (limit 10 dB; 13.1 dB unpatched) |
| R38 | a core level under the top would break the model bench and the probes | `design/ledcds.spice` stays on the five leaves, its wire capacitors sized from the core's extraction (x, r, q, s, d6, the six bias lines and en); the core is `design/ledcds_core.spice` (the five blocks, no wire capacitors), used only by `signoff/ledcds_core.toml` through its own deck | met: in CI at 9855275 `signoff run` ended OPEN for ledcds and ledcds_sch (everything failed is on signoff/pending) and PASS for ledcds_core; the model bench's rows met at every corner |

### R27: every row's figure at tt and ss_hot before and after the benches' changes

Before: the clean-clone `.ci/run` at 983ce5c (10,656 s of CPU, 1536 s wall, 8 cores). After:
`signoff run signoff/ledcds.toml -j 4` at ba54389, which changed the benches only (its wake post
still ended at 400 ns, so the wake rows come from `signoff sim signoff/ledcds.toml wake` with the
record's end at 350 ns, the form that then landed, at each corner). Four blocks extracted.

| row | corner | before | after | moved |
|---|---|---|---|---|
| s21 (dB) | tt / ss_hot | 11.889 / 10.749 | 11.889 / 10.749 | 0 |
| s11 (dB) | tt / ss_hot | -7.701 / -7.741 | -7.701 / -7.741 | 0 |
| nf (dB) | tt / ss_hot | 4.015 / 4.773 | 4.015 / 4.773 | 0 |
| nf_mismatch (dB), 30 samples | tt | 3.951 to 4.116 | 3.951 to 4.116 | 0 |
| iip3 (dBm) | tt / ss_hot | -4.7755 / -3.9869 | -4.7760 / -3.9876 | 0.001 |
| iip3_mismatch (dBm), 30 samples | tt | -5.1619 to -4.3524 | -5.1629 to -4.3530 | 0.001 |
| wake (ns) | tt / ss_hot | 179.40 / 179.40 | 179.40 / 179.40 | 0 |
| gain_tt, gain (dB) | tt / ss_hot | 12.729 / 11.511 | 12.718 / 11.501 | -0.011 |
| power (mW) | tt | 15.558 | 15.555 | -0.003 |
| k, mu | tt / ss_hot | 2.984, 1.046 / 3.205, 1.042 | the same | 0 |
| loops (deg) | tt / ss_hot | 57.21 / 61.21 | 57.21 / 61.21 | 0 |
| model_s21 (dB), model_s21_5g (dB) | tt / ss_hot | 0.307, 13.057 / 0.347, 11.880 | the same | 0 |
| model_iip3 (dBm) | tt / ss_hot | -3.956 / -2.766 | -3.850 / -2.717 | +0.1 (the model's two-tone run by trapezoidal steps: the model's own damping at 2 ps gear steps) |
| mirror_pole (GHz) | tt / ss_hot | 5.211 / 4.505 | 5.211 / 4.505 | 0 |
| s21_mismatch (dB), mirror_ratio_spread | tt | 11.451 to 12.221, 0.01957 | the same | 0 |
| s21_lowv_hot (dB) | ff_hot, 1.14 V | 10.623 | 10.623 | 0 |
| seq_* rows | tt / ss_hot | 0, 0, 1.258 ns, 0.073 ns, 0; 59.22 / 59.28 ns, 0.176 / 0.237 ns | the same | 0 |

The wake run's figures at every corner (before / after): wake_ns 179.395 / 179.395 (tt, ss_hot),
230.995 / 231.095 (ss_cold), 179.395 / 179.345 (ff_hot, ff_cold); gain_db 12.729 / 12.718 (tt),
11.511 / 11.501 (ss_hot), 12.813 / 12.808 (ss_cold), 12.283 / 12.270 (ff_hot), 13.557 / 13.546
(ff_cold); power_mw within 0.01 mW. The wake run took 233 s a corner against 636 s (the same
machine, one process a core); the IIP3 row's run 116 s against 226 s.

Where the CPU went (ngspice's own elapsed time a run, one thread each, summed over each bench's
runs of `signoff run signoff/ledcds.toml` in the clean-clone CI runs): the 30-sample IIP3 mismatch
row 3876 s before, 1715 s after (e9607c2); the wake bench's five corners 3601 s and 1181 s; the
IIP3 row 1259 s and 560 s; the noise bench's 35 runs 64 s and 62 s of simulation, and about 27 s
and 2.5 s of Tcl a run after it. The whole `.ci/run`: 10,656 s of CPU and 1536 s of wall time
before, 4233 s and 648 s after (8 cores); at two cores the same CPU is about 36 minutes.
