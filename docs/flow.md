# The sequencer through the stock OpenROAD flow

`rtl/ledcds_seq.sv` (the wake-up sequencer) goes through the stock OpenROAD flow scripts (ORFS,
`$FLOW_HOME`) on ihp-sg13g2 with the sg13g2_stdcell library, from synthesis to a routed, filled
GDS. One command runs it and reads its figures:

    tclsh scripts/seq_flow.tcl        # or: make flow (also draws docs/flow_seq.png)

It empties `build/flow/` and runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
WORK_HOME=build/flow NUM_CORES=2` there (nothing is written under `$FLOW_HOME`), then prints

    setup_slack_ns = worst setup slack over the slow and fast corners
    hold_slack_ns = worst hold slack over the slow and fast corners
    route_violations = the detailed router's violation count after its last iteration

from the flow's own reports: the final timing of the routed design with extracted parasitics at
each corner (`6_finish_corners.rpt`, written inside the flow's last step by
`flow/final_corners.tcl`), the router's log (`5_2_route.log`) and its DRC report
(`5_route_drc.rpt`, whose count must equal the log's). It exits non-zero, without printing a
figure, when the flow fails, a report is missing, or a section it needs is missing or not a
number; `tests/seq_flow.test` holds the cases. The `seq_flow` command bench of
`signoff/ledcds.toml` runs it for the rows `seq_setup_slack`, `seq_hold_slack` and `seq_route`.

## Settings (`flow/config.mk`, `flow/constraint.sdc`)

| setting | value | why |
|---|---|---|
| corners | `CORNERS = slow fast`: slow 1.08 V 125 C, fast 1.32 V −40 C (SLOW_LIB_FILES, FAST_LIB_FILES) | the flow repairs and reports both, not one |
| clock | 50 MHz on `clk` (20 ns), uncertainty 0.2 ns setup, 0.05 ns hold | the macro's clock |
| derate | `set_timing_derate` 0.95 early, 1.05 late, on cell and net delays | 5 % on-chip variation |
| `en` | its own exception: `set_max_delay 2.0 -ignore_clock_latency -from en`, `set_false_path -hold -from en`, no input delay | design review R9: `en` is asynchronous and reaches only the flops' clear; its fall clears at once and its release is resolved by the two-flop synchroniser, so recovery and removal against `clk` are no real checks. The 2 ns bound keeps the clear's path short (clamp within 5 ns of `en` falling, row `seq_pd_clamp_time`) |
| `rst_n` | the same exception as `en` | it shares the clear (`clr_n = rst_n & en`) |
| `hold[3:0]` | input delay 4 ns max (20 %), 1 ns min | from the configuration register on the same clock |
| outputs | output delay 4 ns max, 0 min; 10 fF load | the bias switches and the clamp |
| inputs | driven by sg13g2_buf_4 | the neighbouring logic |
| floorplan | die 140 × 140 µm, core 20–120 µm | the platform's power ring needs a core of 100 µm or more, 20 µm inside the die |
| tracks | 0.48 µm in x, 0.42 µm in y on Metal1–Metal5 (`flow/make_tracks.tcl`); global-routing adjustment 0.3 (`flow/fastroute.tcl`) | the platform's tracks miss the cells' grid |
| clock tree | `CTS_CLUSTER_SIZE = 8`, `CTS_BUF_DISTANCE = 100` | Liberty's fanout limit of 8 binds the tree too |
| hold repair | `HOLD_SLACK_MARGIN = 0.05` | margin between the flow's estimate and the final extracted timing |
| fill | `FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2` | no decap cells |
| threads | `NUM_CORES = 2` | the machine is shared |

## Figures

Run: `make flow` (`tclsh scripts/seq_flow.tcl`) at commit a45798a, the sequencer with its release
phase and hold saturation, on this 8-core machine shared with other jobs. Figures from the routed
layout with the flow's own extraction (OpenRCX), timed by the flow's OpenSTA with both corners
loaded together. The CI run's `seq_flow` figures are in the README and the datasheet.

| figure | slow | fast | printed (worst) |
|---|---|---|---|
| setup slack, all paths | 1.0293 ns | 1.6219 ns | `setup_slack_ns = 1.0293` |
| hold slack | 0.2442 ns | 0.0737 ns | `hold_slack_ns = 0.0737` |

- The worst setup path is the 2 ns bound from `en` to the clear pin of `cnt[1]`; it was 1.26 ns
  with the earlier sequencer, which had fewer flops on the clear.
- `route_violations = 0`: the detailed router went 11, 4, 1, 0 over four iterations; the antenna
  check after routing found 0 net and 0 pin violations.
- Cells: 64 after synthesis (1025 µm²), 78 when finished (1145 µm²).
- Wall time: 46 s for the flow (printed by the script, 2 threads).
- Not read from this run (they were, from the run of the earlier sequencer at c667c2e): the
  clock group's own slack and the flow's IR-drop figures.

![routed sequencer](flow_seq.png)

The routed layout from the same run (`make flow`'s picture of `6_final.gds`): the power ring on
TopMetal1/TopMetal2 around the 100 µm core, the cells in the lower middle.

## Gate-level simulation of the routed netlist

`scripts/seq_flow.tcl` runs, after the flow, `scripts/seq_gate.tcl -work build/flow`: OpenROAD
writes the routed design's delays at the slow corner (1.08 V, 125 C; `6_final.odb`, its SDC and
extracted SPEF) with the flops' clear arcs enabled (`sta_preset_clear_arcs_enabled 1`, without
which the clear-to-output delay is written as zero), the script rewrites them into the SDF that
Icarus reads (interconnect delays, conditional entries and timing checks dropped, the max of each
triple kept; it notes the largest wire delay dropped, 0.016 ns), and Icarus runs
`tb/ledcds_seq_gate_tb.sv` on `6_final.v` with the kit's cell models (`-gspecify`). The bench drives
the RTL bench's stimulus (`tb/ledcds_seq_stimulus.svh`: hold 0, 1, 6, 7, 8, 9, 15; en dropped for
0.3, 1, 2 and 3 periods at five phases in ON, in the synchroniser, in SETTLE and in both periods
of the release; rst_n in ON) and checks through the ports only against its own timeline, each
output allowed 5 ns after a clock edge or a clear to reach it (the routed netlist has no state
register to force, so the RTL bench's illegal-state cases are not run here). Figures from
`signoff sim signoff/ledcds.toml seq_flow` (this tree, 2026-12-24): 0 failures in 45,675 checks
(1134 wakes, 994 releases, 714 readies); en falling to clamp high at most 0.880 ns over 986
clears with the clamp open (row `seq_gate_clear`, at most 5 ns), to the last output at OFF 1.310 ns
(bias_en falls at 0.82 ns, clamp rises at 0.88 ns, ready falls at 1.31 ns: the outputs reach OFF
within 0.5 ns of each other, not in one instant as at zero delay). OpenSTA's own en-to-clamp time
with the clear arcs enabled, 0.930 ns with the 5 % derate, agrees. The same netlist without
delays also gives 0 failures. The bench's own cases (`tests/seq_gate.test`): a hand-written
sequencer of kit cells passes; a missing synchroniser flop, an inverted clamp, a clamp flop that is
not cleared and a clear of 5.9 ns each fail it.

## Not checked

- signoff's own timing, layout and level checks of a digital block: `signoff/ledcds.toml` is of
  kind `models`, so the three rows take the flow's figures as printed. The flow times both corners
  together in one OpenROAD run with its own extraction rules, where signoff would time one corner at a
  time with its own extraction; port budgets are against the ideal clock, not the tree's mean
  arrival.
- The path from `en` through the flops' clear to `clamp` is not timed by the flow: OpenSTA does
  not time through preset and clear arcs by default. It is timed by the gate-level bench instead
  (below).
- DRC of the GDS: not in the bench. ORFS's `make drc` (the platform's sg13g2_minimal KLayout deck)
  run once on the same build gave 15 errors, all global density and fill-coverage rules (Activ,
  GatPoly, Metal1–Metal5, TopMetal1–2) of a 140 µm die without metal fill; no width, spacing or
  enclosure error. Density is the concern of the chip that holds the macro.
- LVS (the flow's `make lvs` fails as installed), setup and hold checks in the gate-level run
  (Icarus has no timing checks; the flow's static timing covers them), the fast corner's delays and
  the wire delays in it, and the
  sequencer's place in the LNA's floorplan (its pins are where the flow's pin placer put them).
