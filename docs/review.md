# ledcds review table

Every finding of the plan's design review (R1-R11) and of the second review of the plan, with
the test or run of this project that covers it and its status. "Row" means a row of
`signoff/ledcds.toml` (locked or the project's own), judged by `signoff run` in CI at every corner
unless it says otherwise; figures are from the schematic (no block is drawn yet).

| id | finding | covered by | status |
|---|---|---|---|
| R1 | stacked CG pair cannot be biased | M1n and M1p DC-separate (design/lna_cg_pair.spice); rows `headroom_m1n`, `headroom_m1p` of signoff/ledcds_sch.toml (bench `headroom`: Vds - Vdsat from the operating point, on the schematic; `blk_cg_pair` prints the gate biases) | met at the five corners; least margin 14 mV (M1n, ss_hot). The crossings (slow cold, fast hot at low supply) are not run yet: pending `crossings` |
| R2 | Rb takes part of M1n's signal and adds noise | `blk_cg_pair` prints k (`k_share`); the `noise` bench's per-device table lists Rb, Rsn, Rsp (docs/noise_breakdown.md) | k = 0.83-0.84 (tt, ss_cold, ff_hot), under the plan's 0.85 budget, counted through C_A; printed, no row. `k_share` is now counted at the mirror's pin (a 0 V ammeter between the pair's q and the mirror's, which survives extraction): 0.699 at tt (`signoff sim signoff/ledcds.toml blk_cg_pair --corner tt`, schematic), the rest lost at q inside the pair; it goes with blk_mirror's `n_ratio` (0.699 x 2.78 = 1.94 against 0.834 x 2.37 = 1.97 through C_A with `nq_ratio`). Rb 1.3-1.7 %, Rsn and Rsp 6-7 % each of the output noise at tt |
| R3 | C at the input node too large for S11 with gm2 ~60 mS | M2 cascoded by M2c; `blk_cg_pair` prints C at x without M2 (`cx_ff`); `sp` at every corner (row `s11`) | S11 -8.3 to -8.4 dB at the corners: the -7 dB row is met, the -10 dB stretch is not (M2 was widened to 240 um for gain, docs/failures.md 5) |
| R4 | mirror pole in band | row `mirror_pole` (bench `blk_mirror`: 3 dB point of the q-to-s current gain with the CG pair at q); `noise` at ss_hot | open: 4.7-5.9 GHz against 13.8 GHz, on signoff/pending. The series gate resistor of the plan added lag and was dropped (docs/failures.md 2); S21 and NF still meet their rows at every corner |
| R5 | power-down leaks through self-bias paths | every loop opened or its node held in power-down (docs/failures.md 14); `pd` bench: rows `pd_current` (locked) and `pd_current_iref_on` (own), both at ff_hot; the wake bench starts from power-down | met: 0.86 uA (reference off) and 0.92 uA (on) at ff_hot. Planted fault `iref_shunt_polarity` (a swapped enable at the reference shunt) fails `pd_current_iref_on` |
| R6 | the model would miss the 1 dB agreement | block benches print k, r_S, f_Q, C at x for the model | model not built yet: row `model_s21` on signoff/pending |
| R7 | wake-up holds only for one hold value and enable phase | sequencer counts up and saturates; `seq_rtl` bench (hold 0, 1, 6, 15; en pulses at several phases), rows `seq_bench`, `seq_reset`; `wake` at the default hold with en 1 ns after a clock edge, timed from the sequencer's en; `blk_seq` row `seq_bias_en_time` | met: 0 failures in 6031 checks; wake 179-208 ns over the corners. The datasheet's wake-up against hold is not tabulated yet |
| R8 | the IIP3 slope check fails where CDS works best | scripts/iip3.tcl: floor measured in the same deck with one tone, lowest extrapolation among levels 20 dB above it, else the floor's bound with a note; tcltest cases on a known cubic and a below-floor record | met: tests pass; row `iip3` met at every corner (least -6.2 dBm at ff_cold); below the plan's -3 dBm at typical (-5.5 dBm, docs/failures.md 22) |
| R9 | en low returning to OFF at once bypasses the synchroniser | en low clears both synchroniser flops, the state and the counter; `seq_rtl` pulses of 0.3, 1, 2, 3 clocks at 5 phases; `blk_seq` row `seq_short_pulse` (a 1.5-period pulse on transistors) and `seq_pd_clamp_time`; planted fault `seq_one_sync_flop` fails `seq_bench` | met. The flow's named timing exception for en comes with the flow (pending `flow/seq`) |
| R10 | internal loops' stability and start-up not shown | `loops` command bench (scripts/loops.tcl): Middlebrook double injection at each DC loop (M6 gate loop, opened at La's end at s in the top; Rf self-bias, opened at the switch between rf1 and g3n in lna_boost, found by its terminal nets), row `loops`; the wake row starts every block from power-down at every corner | met: least phase margin 52 degrees (M6 gate loop, ss_cold). The wake run found a start-up fault (s held at ground for 300 ns at tt) that the loops bench could not show; a smaller C6 and Ca with a start-up clamp fixed it (docs/failures.md 12). sf and fs crossings: pending `crossings` |
| R11 | CI time of faults and long benches | CI prints each bench's wall time at tt (scripts/walltime.tcl) and its own; faults aimed at `pd` and `seq_rtl` | `.ci/run` in a clean clone with an empty HOME: 478 s on 8 cores, of which `signoff run` 414 s; the longest benches at tt are wake (309 s) and iip3 (92 s), run in parallel over the corners |

Among the review's findings checked as sound, "CG and boost-pair noise cancels when gm2 Rs = N k"
holds for the CG pair only: the noise bench shows the boost pair's noise adding, not cancelling
(docs/failures.md 21, docs/noise_breakdown.md). It is open.

## Second review of the plan

Its cases, how each was checked and what was done, are in `doc/design_review.rst`; in short:

| case | finding | status |
|---|---|---|
| 1 | extracted rows would leave out the wiring between blocks (x, r, q, s, d6) | the inter-block wires are capacitors in the top netlist design/ledcds.spice (20, 10, 10, 15, 10 fF from a 140 um floorplan estimate), which is never replaced by a block's extraction, so they stay in every row once the blocks are drawn; the gain, NF and S11 rows were run with them. Sizing them from the drawn core's floorplan comes with the layout: pending `layout/interblock_wires` |
