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
whole-circuit transient through d_cosim. The Verilog-A model and the sequencer's flow are not
built yet (see `signoff/pending`).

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

Copied from the table that `signoff run signoff/ledcds.toml` (`make check`) wrote in a clean
clone at commit 239b9f7 (2026-12-23): every figure is from the **schematic** (no block is
drawn yet), at the five corners tt, ss_hot, ss_cold, ff_hot, ff_cold unless the row names
fewer; the noise row with a mismatch sample is the 30-seed run at tt. The verdict of that run
was SIGNOFF OPEN: everything that failed is on `signoff/pending` (the model, the sequencer's
flow, M6's headroom at ss_hot, the mirror pole).

| row | limit | worst (corner) | range over the corners | status |
|---|---|---|---|---|
| S21, least from 3.1 to 7 GHz, extracted | at least 10 dB | 10.3 (ff_hot) | 10.3 to 12.6 | met on the schematic |
| noise figure (source at 290 K), greatest from 3.1 to 7 GHz, from .noise, extracted | at most 5.5 dB | 4.98 (ff_hot) | 3.41 to 4.98 | met on the schematic |
| noise figure at typical across the fixed-seed mismatch run (mirror ratio and CDS bias move the cancellation) | at most 5.5 dB | 4.32 (tt sample 3) | 4.14 to 4.32 | met on the schematic |
| S11, greatest from 3.1 to 7 GHz, extracted | at most -7 dB | -8.29 (ss_hot) | -8.43 to -8.29 | met on the schematic |
| IIP3 for tones at 4.95 and 5.05 GHz | at least -8 dBm | -6.17 (ff_cold) | -6.17 to -2.73 | met on the schematic |
| supply power, enabled and settled, twice the 9 mW budget | at most 18 mW | 15.4 (tt) | 15.4 | met on the schematic |
| from the enable edge until the 5 GHz output is within 1 dB of its settled amplitude | at most 300 ns | 208 (ss_hot) | 179 to 208 | met on the schematic |
| supply current in power-down, bench reference off | at most 2 uA | 0.861 (ff_hot) | 0.861 | met on the schematic |
| Rollett K, least from 0.1 to 20 GHz | at least 1 | 3.86 (ss_cold) | 3.86 to 4.46 | met on the schematic |
| mu stability factor, least from 0.1 to 20 GHz | at least 1 | 1.05 (ss_hot) | 1.05 to 1.05 | met on the schematic |
| least phase margin of the macro's internal DC-feedback loops (bias and self-bias loops), loop broken by injection | at least 45 deg | 51.7 (ss_cold) | 51.7 to 68.4 | met on the schematic |
| whole-circuit transient: 5 GHz transducer gain once the sequencer has asserted ready | at least 10 dB | 12.2 (tt) | 12.2 | met on the schematic |
| whole-circuit transient: 5 GHz transducer gain once the sequencer has asserted ready | at least 10 dB | 11.1 (ff_hot) | 11.1 to 13.0 | met on the schematic |
| model: abs(S21 of the Verilog-A model - S21 of the extracted transistors) at 5 GHz | at most 1 dB | not measured | | not measured (model not built) |
| self-checking sequencer bench: failed checks | at most 0 | 0 (tt) | 0 | met |
| Icarus reset test: output bits unknown after reset | at most 0 | 0 (tt) | 0 | met |
| worst setup slack of the routed sequencer, slow and fast corners | at least 0 ns | not measured | | not measured |
| worst hold slack of the routed sequencer, slow and fast corners | at least 0 ns | not measured | | not measured |
| routing violations of the sequencer after the stock flow | at most 0 | not measured | | not measured |
| iip3_stretch | at least 0 dBm | -6.17 (ff_cold) | -6.17 to -2.73 | missed on the schematic (stretch) |
| s11_stretch | at most -10 dB | -8.29 (ss_hot) | -8.43 to -8.29 | missed on the schematic (stretch) |
| supply current in power-down, bench reference on | at most 2 uA | 0.918 (ff_hot) | 0.918 | met on the schematic |
| M1n Vds - Vdsat (design review R1: the DC-separate CG pair keeps both devices saturated) | at least 0 mV | 14.3 (ss_hot) | 14.3 to 200 | met on the schematic |
| M1p Vds - Vdsat (design review R1) | at least 0 mV | 94.9 (ss_hot) | 94.9 to 303 | met on the schematic |
| M3n Vds - Vdsat | at least 0 mV | 329 (ff_hot) | 329 to 510 | met on the schematic |
| M3p Vds - Vdsat | at least 0 mV | 249 (ss_hot) | 249 to 435 | met on the schematic |
| M2 Vds - Vdsat | at least 0 mV | 28.0 (ff_hot) | 28.0 to 71.8 | met on the schematic |
| M2c Vds - Vdsat | at least 0 mV | 56.4 (ff_hot) | 56.4 to 126 | met on the schematic |
| M6 Vsd - Vdsat (the stack M6, La, M2c, M2 at 1.14 V) | at least 0 mV | -22.6 (ss_hot) | -22.6 to 168 | missed on the schematic |
| M4 Vds - Vdsat | at least 0 mV | 363 (ff_hot) | 363 to 543 | met on the schematic |
| mirror pole with the CG pair at q: 13.8 GHz keeps the CG path within 1 dB at 7 GHz (design review R4) | at least 13.8 GHz | 4.75 (ss_hot) | 4.75 to 5.86 | missed on the schematic |
| en to bias_en, at most 3 periods of the 50 MHz clock | at most 60 ns | 59.3 (ss_hot) | 59.2 to 59.3 | met on the schematic |
| en falling to clamp high: asynchronous, no clock in the path | at most 5 ns | 0.237 (ss_hot) | 0.163 to 0.237 | met on the schematic |
| greatest bias_en during a 1.5-period en pulse, which must not wake the macro | at most 0.06 V | 4.53e-06 (ff_hot) | 1.44e-09 to 4.53e-06 | met on the schematic |

## Layout

One Magic Tcl script a block in `layout/` (`make layout`, into `build/layout/`, never committed),
each with its analog configuration `signoff/lna_<block>.toml` (tt, ss_hot, ff_cold from
`signoff/corners.toml`). Areas from `signoff run signoff/lna_<block>.toml` in `make check` at
commit f4b6d3c (DRC zero, LVS match, each block's row met at its three corners):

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

`make plots` redraws the datasheet's curves (needs gnuplot). `make layout` runs each
`layout/<block>.tcl` in Magic into `build/layout/<block>.gds` and adds the resistor layers that
Magic leaves out of IHP's GDS (`scripts/gds_fixup.py`); `make layout-png` draws
`docs/layout_<block>.png` from it. `.ci/run` installs what it needs and calls `make check`.

The project needs the sign-off command **`signoff`** (installed on the machine, `signoff help`),
with ngspice 45 (XSPICE d_cosim with Icarus), Icarus Verilog 13, Magic 8.3, KLayout's Python
module (under `$PYTHON_EXE`) and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/ledcds.toml` judges every row of the locked specification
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
| `rtl/`, `tb/` | the wake-up sequencer, its d_cosim wrapper, its self-checking and reset benches |
| `benches/` | ngspice decks: `sp`, `noise`, `iip3` (and `iip3_mm`, its two-level variant for the mismatch row, both on `iip3_body.inc`), `wake`, `pd`; `benches/blocks/` the block benches and `headroom.sp` (operating points, schematic); `seq_drive.inc` the sequencer with its kit-cell drivers |
| `layout/` | one Magic Tcl script a drawn block (`lna_cg_pair.tcl`, `lna_boost.tcl`, `lna_aux.tcl`, `lna_mirror.tcl`): the kit's device generators, wired by hand |
| `scripts/` | Tcl: the NF, IIP3, wake-up, noise-cancellation and phase-margin extractors, the loop-gain bench, the crossings runner, plots; Python on KLayout's module: the GDS fix-up and the layout pictures |
| `tests/` | tcltest files; `tests/cases/` own inputs; `tests/faults/` planted-bug patches |
| `signoff/` | `ledcds.toml` (benches, cells and their layouts, own rows, faults), the locked limits, `ledcds_sch.toml` (operating-point rows on the schematic), `lna_cg_pair.toml`, `lna_boost.toml`, `lna_aux.toml`, `lna_mirror.toml` (each drawn block alone: DRC, LVS, extraction, its row; the mirror's with a layout fault), `corners.toml` and `corners_more.toml`, `pending` |
| `crossings/` | configurations with the range crossings' corners, outside `signoff/` so that CI does not run them (`make crossings`) |
| `docs/` | datasheet, review table, design failures, crossings record, floorplan estimate, plots, layout pictures and the noise breakdown |
