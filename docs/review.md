# ledcds review table

Every finding of the plan's design review (R1-R11) and of the second review of the plan, with
the test or run of this project that covers it and its status. "Row" means a row of
`signoff/ledcds.toml` (locked or the project's own), judged by `signoff run` in CI at every corner
unless it says otherwise. Since the core was drawn, every row of `signoff/ledcds.toml` simulates
the four gain stages from their extracted layouts (lna_bias, the inductors and C_OUT stay
schematic); figures marked "extracted" come from `make check` at commit f4b6d3c (the four blocks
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
| R7 | wake-up holds only for one hold value and enable phase | sequencer counts up and saturates; `seq_rtl` bench (hold 0, 1, 6, 15; en pulses at several phases), rows `seq_bench`, `seq_reset`; `wake` at the default hold with en 1 ns after a clock edge, timed from the sequencer's en; `blk_seq` row `seq_bias_en_time`; `make wake-hold` (records/wake_hold.toml: the wake bench at hold 0, 1, 6, 15 on the whole circuit, tt, four blocks extracted), tabulated in the datasheet | met at the default hold: 0 failures in the RTL bench; wake 179 to 231 ns over the corners (extracted). Against hold (runs/wake_hold.md, commit 44b78e5): 148, 148, 179 and 359 ns for hold 0, 1, 6 and 15: hold 15 misses 300 ns, and at hold 0 and 1 ready rises 69 ns before the output has settled, as the finding said; the default 6 is the datasheet's setting |
| R8 | the IIP3 slope check fails where CDS works best | scripts/iip3.tcl: floor measured in the same deck with one tone, lowest extrapolation among levels 20 dB above it, else the floor's bound with a note; tcltest cases on a known cubic and a below-floor record | met: tests pass; row `iip3` met at every corner, extracted (least -6.6 dBm at ss_cold, -5.1 dBm at tt); the mismatch row on a two-level variant (`iip3_mm`, -25 and -20 dBm, both above the floor) |
| R9 | en low returning to OFF at once bypasses the synchroniser | en low clears both synchroniser flops, the state and the counter; `seq_rtl` pulses of 0.3, 1, 2, 3 clocks at 5 phases; `blk_seq` row `seq_short_pulse` (a 1.5-period pulse on transistors) and `seq_pd_clamp_time`; planted fault `seq_one_sync_flop` fails `seq_bench`; in the flow (flow/constraint.sdc) en and rst_n each have their own named exception (a 2 ns bound to the clears, no hold check), the `seq_flow` bench (rows `seq_setup_slack`, `seq_hold_slack`, `seq_route`) | met: setup slack 1.26 ns, hold slack 0.073 ns, no routing violation (`seq_flow`, CI run at 227966e; docs/flow.md); the en-to-clamp path through the clears is not timed by the flow's OpenSTA (docs/flow.md) |
| R10 | internal loops' stability and start-up not shown | `loops` command bench (scripts/loops.tcl): Middlebrook double injection at each DC loop (M6 gate loop, opened at La's end at s in the top; Rf self-bias, opened at the switch between rf1 and g3n in lna_boost, found by its terminal nets), row `loops`; the wake row starts every block from power-down at every corner | met, extracted: least phase margin 52 degrees (ff_cold); the M6 loop's pair now has a resistor tail (docs/failures.md 27). The wake run found a start-up fault (s held at ground for 300 ns at tt) that the loops bench could not show; a smaller C6 and Ca with a start-up clamp fixed it (docs/failures.md 12). The sf and fs crossings at both temperature ends are in docs/crossings.md (`make crossings`) |
| R11 | CI time of faults and long benches | CI prints each bench's wall time at tt (scripts/walltime.tcl) and its own; faults aimed at `pd` and `seq_rtl` | extracted (commit f4b6d3c, `make check`, 8 cores): 30 min in all, of which `signoff run signoff/ledcds.toml` 29 min; one extracted wake run 683 s at tt (228 s on the schematic) and one iip3 run 229 s. The IIP3 mismatch row then moved to a two-level variant (`iip3_mm`, 122 s a run at tt); in a clean clone with an empty HOME (commit f7148c0) `.ci/run` took 1424 s in all, the extracted wake 723 s at tt Since the model, the flow and the model-moving fault were added: a clean-clone `.ci/run` at df7cf16 on the idle 8-core machine took 2130 s, over the 30-minute aim (2111 s at 227966e with another job running); the extracted wake bench (1015 s at tt, all five corners in parallel with the rest) is the longest path; the model bench takes 35-40 s a corner when run alone, the flow 90 s, the three faults of signoff/ledcds.toml 84 s. Not mended in this work: a shorter wake record, or fewer ngspice processes beside it, are the candidates |

Among the review's findings checked as sound, "CG and boost-pair noise cancels when gm2 Rs = N k"
holds for the CG pair only: the noise bench shows the boost pair's noise adding, not cancelling
(docs/failures.md 21, docs/noise_breakdown.md). It is open.

## Second review of the plan

Its cases, how each was checked and what was done, are in `doc/design_review.rst`; in short:

| case | finding | status |
|---|---|---|
| 1 | extracted rows would leave out the wiring between blocks (x, r, q, s, d6) | the inter-block wires are capacitors in the top netlist design/ledcds.spice (20, 10, 10, 15, 10 fF from a 140 um floorplan estimate), which is never replaced by a block's extraction, so they stay in every row once the blocks are drawn; the gain, NF and S11 rows were run with them. Sizing them from the drawn core's floorplan comes with the layout: pending `layout/interblock_wires` |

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
