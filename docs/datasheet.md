# ledcds datasheet

Power-switched 3.1-7 GHz noise-cancelling LNA hard macro in IHP SG13G2 (sg13_lv devices, 1.2 V)
for an ultra-wideband ranging receiver, linearised by complementary derivative superposition
(CDS), with a wake-up sequencer, a Verilog-A model and a drawn core. Every figure on this page
names the run that made it and says where it comes from:

- **extracted**: the whole macro with all five drawn blocks (`lna_cg_pair`, `lna_boost`,
  `lna_aux`, `lna_mirror`, `lna_bias`) as their extracted netlists (C only) and the kit's driver
  cells from their extracted layouts, the wires between blocks as capacitors sized from the drawn
  core's extraction (docs/floorplan.md), the inductors and C_OUT on their schematics (the kit has
  no inductor model); signoff's table calls such a run extracted. Records made before lna_bias
  and the core were drawn say "four blocks extracted": the four gain stages extracted, lna_bias
  and the wires between blocks on their schematic and estimates;
- **core**: the drawn core `ledcds_core` as one flat extraction with its own wires, in the shared
  passives (`signoff/ledcds_core.toml`);
- **schematic**: every block on its hand-written schematic (`design/`);
- **model**: the Verilog-A model `model/ledcds.va`, fitted at that corner from block runs on the
  extracted blocks.

The performance tables, the pins, the areas and the layout pictures come from one run of CI
(`.ci/run`, i.e. `make check`) in a clean clone with an empty HOME at commit 84267a2 on
2026-12-25 (649 s of wall time, 3574 s of CPU on 8 cores), which simulates each drawn block from
its extraction, lna_bias from Magic's per-finger netlist and the gain stages with their parallel
fingers joined into m-fold instances (`scripts/merge_fingers.tcl`; at c02229a, whose design
differs from this one's by lna_aux's layout alone, every figure but the mismatch run's was the
same as on Magic's per-finger netlists at 9855275). The records outside CI (`make
wake-hold`, `make iip3-sweep`, `make blocker`, `make cds-record`, `make crossings`, `make
design-points`, `make path-budget`, `make flow`) name their own runs. The wake-up against hold,
the IIP3 against frequency, the blocker (model and transistors), the crossings and the curves at
typical were re-made each in its own clean clone at commit 91bebb9 (the whole macro drawn, the
model with its output swing term); the CDS record, the design points and the path budget were
made on the design of e9607c2 (four blocks extracted) and were not re-run: the CDS record's
comparison biases patch lna_bias's schematic only, and lna_bias is now drawn, so its copies no
longer build (`make cds-record` at 91bebb9 stopped there: the patched schematic does not match
the layout).

## Function

- Gm-boosted common-gate / common-source noise-cancelling LNA with an NMOS current-mirror
  combiner (after *Linearity Enhanced Noise Cancelling Low Noise Amplifier for Ultra-Wideband
  Application*, Patel and Koringa, section 3): the common-gate pair (M1n, M1p) matches the input,
  the auxiliary common-source M2 senses the input voltage, and the mirror (1 : 3) adds the
  common-gate current to M2's at the output node s, where the common-gate pair's channel noise
  cancels (10.9, 6.6 and 3.4 dB at 3.1, 5 and 7 GHz, ss_hot, extracted, the noise bench's
  `cg_cancel_*_db`, CI run at 84267a2; 12.3, 7.9 and 4.2 dB at e9607c2, before lna_bias and the
  core's wires were drawn). The auxiliary path carries 74-80 % of the current into s
  at every corner from 3.1 to 7 GHz ([runs/path_budget.md](../runs/path_budget.md), from the model
  bench's block fits of the clean-clone CI run at a3c01b0, the same design).
- Complementary derivative superposition: M1n at moderate inversion, M1p nearer weak inversion
  (gm/Id 8.2 and 10.9, schematic, tt), each PMOS biased by a replica in lna_bias; the boost pair
  M3n/M3p sits near equal inversion (gm/Id 8.7 and 8.2), so it superposes little. The measured
  worth of the CDS bias in this macro is 0.16 dB of the IIP3 row's figure and 0.21 dB at the
  intercept where the IM3 slope is 3: see "The CDS record".
- Input match: ~12 mS of input conductance at x (tt, blk_cg_pair, extracted) matched to 50 ohm
  by the pad, L1 and the capacitance at x; the requirement's sizing rule 1/(gm1(1+A)) = 50 ohm
  is not met (103 ohm, schematic; `signoff/pending`, docs/failures.md 25).
- Power switching: `en` low cuts every branch; `clamp` high shorts the output while the biases
  settle. The sequencer `ledcds_seq` drives both from the duty-cycle controller's enable.

## Block diagram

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

## Pins and levels

| pin | dir | level | what |
|---|---|---|---|
| rfin | in | DC 0 V (through L1) | RF input, 50 ohm source behind a 100 fF pad |
| rfout | out | AC-coupled (C_OUT 5 pF) | into 50 ohm shunted by 100 fF (the mixer's input) |
| iref | in | 50 uA into the pin (an NMOS diode, ~0.55 V) | bias reference |
| en | in | 1.2 V CMOS, high = on | bias enable (the sequencer's bias_en) |
| clamp | in | 1.2 V CMOS, high = clamped | output clamp (the sequencer's clamp) |
| vdd, vss | | 1.14-1.26 V | supply |
| sequencer clk | in | 50 MHz, 1.2 V CMOS | |
| sequencer rst_n, en | in | asynchronous, 1.2 V CMOS | either low clears the sequencer; en from the duty-cycle controller |
| sequencer hold[3:0] | in | static | SETTLE length in clock periods, default 8; the sequencer saturates it into its legal range 7 to 9; at 7, ready can rise before the output has settled at ss_cold (see "Wake-up against hold") |
| sequencer bias_en, clamp, ready | out | 1.2 V CMOS | to the macro's en and clamp; ready to the radio |

L1 (1 nH), La (8 nH) and Lo (2 nH) are lumped inductors outside the core, each with series
resistance for Q = 10 at 5 GHz (`design/ledcds_passives.spice`).

### The core's pins

The drawn core `ledcds_core` (225.22 x 196.96 um, origin at its lower-left corner) as its LEF
abstract gives them (`build/layout/ledcds_core.lef`, written by Magic from
`layout/ledcds_core.tcl` in `make layout`; checked against the layout by `signoff run
signoff/ledcds_core.toml`). Between the core and the macro's pins lie L1 (rfin to x), La (d6 to
s), Lo (s to C_OUT) and C_OUT (to rfout), outside the core.

| pin | edge | layer | rectangle (um) | direction, use | joins |
|---|---|---|---|---|---|
| x | top | TopMetal1 | 101.23, 195.96 to 103.23, 196.96 | input, analog | L1, whose other end is rfin |
| s | bottom | TopMetal1 | 136.46, 0 to 140.46, 1.00 | inout, analog | La and Lo (carries M6's ~10 mA) |
| d6 | bottom | TopMetal1 | 27.78, 0 to 34.78, 1.00 | inout, analog | La (carries M6's ~10 mA) |
| iref | bottom | Metal2 | 157.095, 0 to 157.595, 0.50 | input, analog | the 50 uA reference |
| en | left | Metal3 | 0, 48.48 to 1.00, 49.08 | input, signal | the sequencer's bias_en |
| clamp | bottom | Metal2 | 214.84, 0 to 215.34, 0.50 | input, signal | the sequencer's clamp |
| rfout | bottom | Metal2 | 222.29, 0 to 222.89, 0.50 | inout, analog | C_OUT's far end: the macro's output |
| vdd | left | Metal5 | 0, 1.00 to 1.00, 12.50 | inout, power | supply, ~13.5 mA |
| vss | right | Metal5 | 224.22, 1.00 to 225.22, 12.50 | inout, ground | ground |

The supply pins and buses are sized by the kit's DC current density (tech LEF: 2 mA/um on
Metal2 to Metal5): 11.5 um of Metal5 at each supply pin, 5 to 6 um where lna_aux's ~10 mA runs
(docs/floorplan.md). Everything else in the abstract is obstruction.

## Operating range

Supply 1.14 to 1.26 V, temperature -40 to 85 C, no trim. Corners of the sign-off: tt (1.2 V,
27 C), ss_hot (1.14 V, 85 C), ss_cold (1.14 V, -40 C), ff_hot (1.26 V, 85 C), ff_cold (1.26 V,
-40 C); slow corners with high-resistance, high-capacitance passives, fast corners with low.

## Performance

Copied from the tables that `signoff run` wrote in `.ci/run` (`make check`) in a clean clone at
commit 84267a2 (2026-12-25): rows of `signoff/ledcds.toml` with all five drawn blocks extracted
(the wires between blocks from the core's extraction, the inductors and C_OUT on their
schematics), the model rows on the Verilog-A model fitted at each corner from the extracted
blocks, the sequencer rows on its RTL and its routed layout; rows of `signoff/ledcds_sch.toml`
(operating points) on the schematic; five corners unless a row names fewer, mismatch rows at tt
with 30 fixed seeds. Everything that failed is on `signoff/pending`; `mirror_pole` and
`input_sizing` are recorded there as out of reach. The core's own row (S21 at 5 GHz of its flat
extraction, at least 10 dB) reads 11.54 dB at ss_hot, 13.32 dB at its best corner.

Beyond the rows, the margin targets of the drawn core on the same run: IIP3 at least -5 dBm at
every corner (met: -4.73 dBm at ss_cold), NF at most 5.0 dB (met at the corners: 4.89 dB at
ss_hot; 5.02 dB at the crossing of ss devices, bcs passives, 85 C, 1.14 V at e9607c2, not re-run),
power at most 16.5 mW at tt (met: 16.1 mW), S21 at least 11 dB (missed: 10.61 dB at ss_hot, against
10.91 dB at e9607c2 before lna_bias and the core's wires were drawn), S11 at most -8.5 dB (missed:
-7.55 dB at ff_cold); the S21 and S11 targets stay missed after three recorded attempts each
(docs/failures.md 50, 51; runs/design_points.md).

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

## The model against the transistors

The `model` bench at each corner (CI run at commit 84267a2): the model is fitted from the block
benches run on the extracted blocks of that corner (scripts/model.tcl; parameters printed as
`p_*` in each run's command.log), and the transistors' S21 at 5 GHz is simulated in the same run.
The transistors' IIP3 and NF are the `iip3` and `noise` benches of the same CI run.

| corner | S21 at 5 GHz, transistors (extracted) | S21 at 5 GHz, model | error | IIP3, transistors (extracted) | IIP3, model | NF at 5 GHz, transistors (extracted) | NF at 5 GHz, model | S11 at 5 GHz, model |
|---|---|---|---|---|---|---|---|---|
| tt | 12.64 dB | 13.03 dB | 0.39 dB | -4.36 dBm | -4.94 dBm | 3.71 dB | 3.72 dB | -11.26 dB |
| ss_hot | 11.61 dB | 12.06 dB | 0.45 dB | -4.02 dBm | -4.87 dBm | 4.34 dB | 4.35 dB | -10.06 dB |
| ss_cold | 12.99 dB | 13.47 dB | 0.48 dB | -4.73 dBm | -5.45 dBm | 3.05 dB | 3.06 dB | -11.19 dB |
| ff_hot | 12.13 dB | 12.43 dB | 0.30 dB | -3.82 dBm | -4.86 dBm | 4.32 dB | 4.29 dB | -11.18 dB |
| ff_cold | 13.41 dB | 13.73 dB | 0.32 dB | -4.56 dBm | -5.20 dBm | 3.09 dB | 3.05 dB | -12.05 dB |

The agreement row (`model_s21`, at most 1 dB) holds by 0.30 to 0.48 dB (0.45 to 0.55 dB before
the model's output swing term, 0.32 to 0.41 dB at e9607c2). The block benches that the model is
fitted from wire the blocks as the top does but without the top's wire capacitors, which the
core's extraction raised to 176 fF on thirteen nets (from 31 fF estimated on five): the
transistors' S21 sees them, the fit does not. The model's IIP3 lies 0.6 to 1.0 dB below the
transistors' (it lay 0.4 to 2.4 dB above before the output swing term, whose soft knee, fitted
from the run that drives s to ground, already bends the current at s at the IIP3 run's top
levels; the model leaves out the cross terms of v(x) and v(s)), so the model's IIP3 curve and
blocker record now err on the pessimistic side. Its NF at 5 GHz, from the paper's eq. 13 with
gamma = 1 and the drawn values of Rsn, Rsp and Rb (neither read from a run), lies within 0.05 dB
of the transistors' .noise figure; with gamma and the resistors assumed, that closeness is not
evidence that each term is right. Its parameters at tt, for a user: gin=0.01254 cx=5.205e-13
n0=2.804 fq=1.453e+10 gq0=0.007522 f1=1.220e+10 g20=0.06301 f2=2.398e+10 gs=0.002520
cs=3.392e-13 gd6=0.03490 cd6=1.756e-12 a2x=-0.0008078 a3x=-0.1647 a2s=0.1187 a3s=-0.5276
b2s=-0.004330 b3s=0.006954 i0s=0.01135 ms=0.600 vks=0.170 vovs=0.1477 gamma=1 gm2n=0.06203
gm4=0.003952 kshare=0.734 rsn=700 rsp=700 rb=2200. The output swing term (i0s, ms, vks, vovs)
fits the current at s within 0.41 mA rms at tt (0.10 to 2.03 mA over the corners, against I0 of
10.5 to 12.3 mA); the compressive cubics a3x and a3s are bounded as tanh curves with the same
first- and third-order terms (model/ledcds.va).

Design points tried on the model before any block was resized (docs/failures.md 49-53): each
patch of `records/points/` fitted from its own block runs at ss_hot and ff_hot, beside the
transistors' figures, in [runs/design_points.md](../runs/design_points.md) (schematic, `make
design-points`). The paths into s and the capacitance at x by block, from the fits of the CI
run: [runs/path_budget.md](../runs/path_budget.md).

## Curves at typical

S-parameters and Rollett stability, 0.1-20 GHz (`sp` bench, tt, extracted; `make plots` in a
clean clone at commit 91bebb9, the design of the CI run above):

![S-parameters](sp_tt.png)

Noise figure, 3.1-7 GHz (`noise` bench, tt, extracted, the same `make plots` run), and the output
noise by device with the auxiliary path and without it (schematic, same run): [noise_breakdown.md](noise_breakdown.md).

![Noise figure](nf_tt.png)

IIP3 against frequency, tones 100 MHz apart, on the model fitted at tt, ss_hot and ff_cold
(`make iip3-sweep`, record [runs/iip3_sweep.md](../runs/iip3_sweep.md), commit 91bebb9, a clean
tree). The transistors' IIP3 is measured at 5 GHz only (the iip3 row); the model's IIP3 at 5 GHz
now lies 0.6 to 1.0 dB below it at the five corners (table above; it lay 0.4 to 2.4 dB above
before the model's output swing term), so the curve's shape is the model's, not a measurement.
The model's IIP3 falls from about -1.5 dBm at 3.1 GHz to about -6.4 dBm at 6.4-6.7 GHz at tt,
alike at ss_hot and ff_cold.

![IIP3 against frequency](iip3_sweep.png)

## Blocker

A 5.5 GHz WLAN blocker beside a wanted tone at 4 GHz and at 6.5 GHz (-40 dBm available), on the
model fitted at tt (`make blocker`, record [runs/blocker.md](../runs/blocker.md)), and the 4 GHz
case on the transistors, the five blocks extracted, in the same deck at tt (`make blocker-tr`,
record [runs/blocker_tr.md](../runs/blocker_tr.md)); both records at commit 91bebb9, a clean tree:

| blocker at 5.5 GHz (dBm, available) | 4 GHz wanted: gain change, transistors | 4 GHz wanted: gain change, model | 4 GHz wanted: NF, model estimate | 6.5 GHz wanted: gain change, model | 6.5 GHz wanted: NF, model estimate |
|---|---|---|---|---|---|
| none | 0 (12.36 dB gain) | 0 (12.45 dB gain) | 3.53 dB | 0 (12.79 dB gain) | 4.15 dB |
| -40 | | -0.00 dB | 3.53 dB | -0.01 dB | 4.16 dB |
| -30 | | -0.04 dB | 3.55 dB | -0.07 dB | 4.19 dB |
| -25 | | -0.14 dB | 3.60 dB | -0.22 dB | 4.29 dB |
| -20 | -0.27 dB | -0.44 dB | 3.78 dB | -0.70 dB | 4.60 dB |
| -15 | -0.97 dB | -1.40 dB | 4.36 dB | -2.24 dB | 5.66 dB |
| -10 | -2.88 dB | -3.50 dB | 5.80 dB | -5.50 dB | 8.25 dB |
| -5 | -6.00 dB | -8.32 dB | 9.78 dB | -10.99 dB | 13.25 dB |

The model holds to -5 dBm: its large-signal terms only compress (model/ledcds.va: the output
devices leaving saturation as s swings down, fitted at each corner from a block run that drives s
to ground, and each compressive cubic bounded as a tanh with the same first- and third-order
terms), and no row leaves its range (a gain that rises would). Against the transistors at 4 GHz it
compresses a little early: 0.17, 0.43, 0.62 and 2.32 dB more gain lost at -20, -15, -10 and
-5 dBm; within 1 dB to -10 dBm. About 1 dB of desensitisation at a -15 dBm blocker for the 4 GHz
tone on the transistors (-17 dBm on the model, interpolated) and at about -19 dBm for the 6.5 GHz
tone on the model. In the transistor run s swings from 0.20 to 1.26 V about its 0.65 V level at -10 dBm (0.12
to 1.56 V at -5 dBm), x by 0.11 V (0.21 V).

The NF column is an estimate: ngspice has no periodic noise analysis, so the noise of the
model's own sources is taken as unchanged by the blocker while the wanted tone's gain falls,
F_b - 1 = (F - 1) G0/G_b; a blocker that drives the devices out of saturation also changes their
noise, which it leaves out. The transistors' NF beside a blocker was not simulated.

![Blocker](blocker.png)

## The CDS record

IIP3 at tt with the design's CDS bias and with M1p and M3p at their NMOS partners' inversion
level (same gm/Id: no derivative superposition), on the transistors (four blocks extracted) and
on the model (`make cds-record` at commit e9607c2; full record in [cds.md](cds.md); not re-made
on the drawn macro, whose lna_bias layout the record's schematic patches do not reach; the CI run
above gives -4.36 dBm at tt for the design's bias, the same as this record's first row, and the
model with its output swing term -4.94 dBm):

| case | gm/Id M1n / M1p, M3n / M3p (schematic) | IIP3, transistors (extracted), the row's rule | IIP3 where the IM3 slope is 3 (extracted) | IIP3, model |
|---|---|---|---|---|
| the design's CDS bias | 8.22 / 10.89, 8.66 / 8.22 | -4.51 dBm | -4.30 dBm | -3.00 dBm |
| M1p and M3p at their partners' gm/Id | 8.22 / 8.07, 10.78 / 10.78 | -4.67 dBm | -4.51 dBm | -3.28 dBm |
| M1p alone at M1n's gm/Id | 8.22 / 8.07, 8.66 / 8.22 | -4.50 dBm | -4.33 dBm | -3.03 dBm |

The CDS bias is worth 0.16 dB of IIP3 by the row's rule (the lowest extrapolation over its
levels) and 0.21 dB at the intercept where the IM3 slope is 3 (the adjacent levels -25 and
-20 dBm, local slope 3.16), on the transistors; 0.28 dB on the model. The stage that limits IIP3
is still the swing at s, acting through M2c's drain: the branches into s carry 88 % of the output
IM3 at -20 dBm per tone, the stages the CDS bias sets 12 % (stage bench `scripts/cds_stages.tcl`,
extracted). The bias of s and of the cascode (docs/failures.md 49) gave M2c 129 mV of Vds - Vdsat
at tt (111 mV before) and raised the worst corner's IIP3 from -5.79 to -4.88 dBm; the 0 dBm
stretch row stays missed.

## Enable, disable and wake-up

Enable and disable with the sequencer in the loop (`wake` bench, tt, extracted; `make plots` in a
clean clone at commit 91bebb9):
en rises at 22 ns, bias_en follows within three clock periods, the clamp is released after the
default hold of 8 periods, ready rises two periods (40 ns) after the clamp's release, once the
output has settled, and en falling at 350 ns clamps the output and cuts the biases at once.
The row `wake_ready_settled` holds the output's settling to ready at every corner: the output is
within 1 dB 39.8 ns before ready at tt and 26.0 ns before it at ss_cold (CI run at 84267a2;
26.7 ns at e9607c2).

![Enable and disable](wake_tt.png)

### Wake-up against hold

The sequencer accepts hold values 7 to 9 and saturates any other value into that range
(rtl/ledcds_seq.sv: HOLD_MIN 7, HOLD_MAX 9; the self-checking bench covers 0, 1, 6, 7, 8, 9 and
15); the default is 8. Timeline at 50 MHz with en rising just after a clock edge: at most 60 ns
to bias_en, hold periods to the clamp's release, two periods (40 ns) to ready. The legal range
comes from the slowest corner: on the nominal ss_cold corner (no mismatch) the output settles
233.3 ns after en (runs/wake_hold.md at 91bebb9, extracted), so hold 7 (ready at 239 ns) is the
least with ready after settling there, and hold 9 (ready at 279 ns) the most with ready within
the 300 ns wake-up. With mismatch at ss_cold,
hold 7 can raise ready before the output is within 1 dB of its settled amplitude: after
power-down s starts near ground, the M6 gate loop slews g6 slowly at ss_cold, and the loop pair's
mismatch can move the output's settling by more than the margin hold 7 leaves, while ready is
fixed by the count. So at hold 7, ready does not mean a settled output at ss_cold. The record
below and the row `wake_ready_settled` (default hold 8) run without mismatch.

The whole circuit with the sequencer in d_cosim, the five blocks extracted, en rising 1 ns after
a clock edge (`make wake-hold` in a clean clone, record [runs/wake_hold.md](../runs/wake_hold.md),
commit 91bebb9):

| corner | hold set (used) | ready after en | output within 1 dB of settled | settled less ready | gain after ready |
|---|---|---|---|---|---|
| tt | 0 (7) | 239.2 ns | 199.4 ns | -39.8 ns | 12.6 dB |
| tt | 7 | 239.2 ns | 199.4 ns | -39.8 ns | 12.6 dB |
| tt | 8 (default) | 259.2 ns | 219.4 ns | -39.8 ns | 12.6 dB |
| tt | 9 | 279.2 ns | 239.4 ns | -39.8 ns | 12.6 dB |
| tt | 15 (9) | 279.2 ns | 239.4 ns | -39.8 ns | 12.6 dB |
| ss_cold | 7 | 239.2 ns | 233.3 ns | -6.0 ns | 13.0 dB |
| ss_cold | 9 | 279.2 ns | 239.4 ns | -39.8 ns | 13.0 dB |
| ss, bcs, -40 C, 1.14 V | 7 | 239.2 ns | 199.4 ns | -39.8 ns | 12.4 dB |
| ff, wcs, -40 C, 1.26 V | 7 | 239.2 ns | 199.3 ns | -39.8 ns | 13.8 dB |
| sf, -40 C, 1.2 V | 7 | 239.2 ns | 199.4 ns | -39.8 ns | 13.2 dB |
| fs, -40 C, 1.2 V | 7 | 239.2 ns | 199.4 ns | -39.8 ns | 13.2 dB |

- Where the bias has settled, the output is within 1 dB a few tenths of a ns after the clamp's
  release, so "output within 1 dB" reads the release (59 ns + 20 ns a hold period) and ready
  follows 40 ns later. At ss_cold the M6 gate loop is still slewing after the release at hold 7;
  the output settles 6.0 ns before ready there (6.7 ns at e9607c2), the thinnest margin of the record.
- The row `wake_ready_settled` judges the default hold at the five corners in CI: -39.8 to
  -26.0 ns (CI run at 84267a2, all five blocks extracted). At every hold the sequencer accepts, ready and the output both
  come within the 300 ns wake-up at every corner of this record.
- The supply power in this record at ff, wcs, -40 C, 1.26 V: 18.4 mW (the power row, 18
  mW, is judged at tt: 16.1 mW).

## Power and power-down

| figure | value | where from |
|---|---|---|
| supply power, enabled and settled (330-350 ns of the wake run) | 16.1 mW at tt (limit 18 mW, target 16.5 mW) | wake bench, tt, extracted, CI run at 84267a2 |
| supply current in power-down, bench reference off | 0.77 uA at ff_hot, 1.26 V, 85 C (limit 2 uA) | pd bench, extracted, same run |
| supply current in power-down, bench reference on | 0.82 uA at ff_hot (own row, limit 2 uA) | pd bench, extracted, same run |
| lna_bias alone in power-down, bench reference on | 0.025 uA at ss_hot, 0.0024 to 0.025 uA at tt, ss_hot, ff_cold (own row of signoff/lna_bias.toml, limit 1 uA) | blk_bias bench on the extracted lna_bias, same run |

Power and power-down currents are transient averages (never .op). The sequencer's own supply is
not included (it is fed apart in the benches). What margin cost in power (docs/failures.md 49-53):
the new cascode bias 25 uA (0.03 mW); 0.15 mA more into q, mirrored threefold, 0.7 mW for the
mirror's matching; M2 at 8.4 mA would have given 0.05 dB of S21 at ss_hot for 0.48 mW (about
10 mW a dB), and was not kept.

## Mismatch

Fixed seeds, 30 samples at tt, all five blocks extracted (CI run at 84267a2). Each gain stage's
parallel fingers are one m-fold instance, whose threshold and mobility mismatch the kit's model
draws with sigma over sqrt(m): the distribution of N fingers' sum, drawn once; lna_bias keeps
Magic's per-finger netlist. The same seeds on Magic's per-finger netlists (CI run at 9855275) gave
4.26 dB, -4.82 dBm, 11.3 dB and 1.63 %, and with all five blocks joined (40b9a43) 4.39 dB,
-4.88 dBm, 11.0 dB and 1.71 %.

| figure | limit | worst of 30 samples | range |
|---|---|---|---|
| NF, greatest 3.1-7 GHz | at most 5.5 dB | 4.26 dB | 4.13 to 4.26 dB |
| IIP3 (two-level variant, -25 and -20 dBm) | at least -8 dBm | -5.04 dBm | -5.04 to -3.95 dBm |
| S21, least 3.1-7 GHz | at least 10 dB | 11.2 dB | 11.2 to 11.9 dB |
| mirror current ratio, sigma/mean | at most 2 % | 1.36 % | (one figure) |

The mirror-ratio spread over 120 seeds is 1.63 % (`signoff sim signoff/ledcds.toml blk_mirror
--corner tt --samples 120`, docs/failures.md 53); a 30-seed figure scatters by about a tenth of
itself as the draws fall.

## Crossings

Each block bench, `sp`, `noise` and the operating points ran once at the crossings of the
ranges (slow and cold; fast and hot at low supply; passives against transistors at both
temperature ends; sf and fs), outside CI: [crossings.md](crossings.md) (`make crossings` in a
clean clone at commit 91bebb9; the five blocks extracted with their fingers joined, the wires
from the core's extraction; the operating points on the schematic). The rows of
`signoff/ledcds.toml` held there but the two open at the CI corners too (the mirror pole and the
sizing rule, both recorded as out of reach); the fast, hot, low-supply case is kept as the row
`s21_lowv_hot`. The least S21 there is 10.20 dB (ss devices, bcs passives, 85 C, 1.14 V), the
greatest NF 5.06 dB at the same crossing (the 5.5 dB row held, the 5.0 dB target not), the least
headroom 12 mV (M6 at ff, 85 C, 1.14 V; headroom, schematic). Not every block's own row held:
`make crossings` prints the drawn blocks' bench figures but judges only the rows of
`signoff/ledcds.toml`, and the boost gain at 7 GHz (`a_boost_7g`, at least 1.0 in
`signoff/lna_boost.toml`) reads 0.88 at ss, bcs, 85 C, 1.14 V, 0.98 at ss, bcs, -40 C and 0.99 at
ff, 85 C, 1.14 V.

## The sequencer's flow

The sequencer goes through the stock OpenROAD flow on ihp-sg13g2 (slow and fast corners, 5 %
derate, 50 MHz, `en` and `rst_n` under their own named exception): [flow.md](flow.md). The run of
docs/flow.md (commit a45798a, the sequencer with its release phase): worst setup slack 1.03 ns
(slow), worst hold slack 0.074 ns (fast), no routing violation, 78 cells, 1145 um2 of cells on a
140 x 140 um die, 46 s; the CI run's `seq_flow` figures (the same) are in the performance table.
After the flow, its routed netlist runs at gate level in Icarus with the kit's cell models and the
slow corner's delays that OpenSTA writes from the routed design, the flops' clear arcs enabled
(`scripts/seq_gate.tcl`, `tb/ledcds_seq_gate_tb.sv`, through the ports only, with the RTL bench's
stimulus): no failure in 45,675 checks (row `seq_gate_bench`), and en falling to clamp high in at
most 0.88 ns over 986 clears (row `seq_gate_clear`, at most 5 ns; the path that static timing
skips). On a clear the outputs reach OFF within 0.5 ns of each other (bias_en at 0.82 ns, clamp at
0.88 ns, ready at 1.31 ns after en falls), not in one instant. Setup and hold checks, the fast
corner's delays and the wire delays are not in that run (docs/flow.md).

![Routed sequencer](flow_seq.png)

## Layout and area

All five blocks are drawn (`layout/lna_*.tcl`, Magic with the kit's generators), each signed alone
by `signoff run signoff/lna_<block>.toml` at tt, ss_hot and ff_cold, and the core that joins them
(`layout/ledcds_core.tcl`) by `signoff run signoff/ledcds_core.toml` at the same corners: zero DRC
errors, LVS match, the LEF abstract checked, each row met (CI run at 84267a2).

| cell | area | size |
|---|---|---|
| lna_cg_pair | 4263 um2 | 55.0 x 77.5 um |
| lna_boost | 3445 um2 | 75.1 x 45.9 um |
| lna_aux | 10287 um2 | 119.2 x 86.2 um |
| lna_mirror | 48 um2 | 7.7 x 6.1 um |
| lna_bias | 6648 um2 | 79.5 x 83.5 um |
| the five blocks | 24691 um2 | |
| core `ledcds_core` (drawn) | 44359 um2 | 225.2 x 197.0 um |
| macro without inductors, estimated (the core and C_OUT, 5 pF of MIM, ~60 x 60 um, not drawn) | ~48000 um2 | |
| sequencer, routed (docs/flow.md) | 1145 um2 of cells | 140 x 140 um die |

The core: lna_aux at the lower left, lna_bias to its right, lna_boost and lna_cg_pair (flipped, x
low) above, the mirror at the CG pair's q; the wires between them drawn by hand, straight runs on
the metals that current and capacitance ask for (docs/floorplan.md, with each net's wiring
capacitance from the extraction: 176 fF on thirteen nets, s 28.5 fF, x 11.4 fF, q 7.9 fF). The
input pin x is on the top edge, s, d6, rfout, iref and clamp on the bottom edge, en and vdd on the
left, vss on the right ("The core's pins" above).

![ledcds_core](layout_ledcds_core.png)

![lna_cg_pair](layout_lna_cg_pair.png) ![lna_boost](layout_lna_boost.png)
![lna_aux](layout_lna_aux.png) ![lna_mirror](layout_lna_mirror.png) ![lna_bias](layout_lna_bias.png)

## What is not covered

- The core is drawn, the macro's top is not: C_OUT and the inductors L1, La and Lo are
  schematic only (lumped, Q = 10 at 5 GHz), and so are the runs from the core's pins to them
  (~20 um each, counted as capacitance in design/ledcds.spice). The rows of
  `signoff/ledcds.toml` simulate the five blocks extracted one by one, with the wires between them
  as grounded capacitors from the core's extraction (their coupling to each other, all between
  DC bias lines, is counted to ground); only the core's own row (S21 at 5 GHz) runs on the flat
  extraction with the wires in place. Extraction is C only (no resistance, no inductance of the
  wiring); no electromigration check runs (the supplies are sized by the tech LEF's DC current
  density by hand, docs/floorplan.md), nor an antenna check.
- The CDS record, the design points and the path budget were made on the design of e9607c2,
  before lna_bias and the core's wires were drawn, and were not re-run on them (the CDS record's
  comparison cases patch lna_bias's schematic, which its drawn layout no longer matches); the
  other records outside CI were re-made at 91bebb9.
- The transistors' NF beside a blocker, and the model's beside a blocker beyond its estimate.
- Two own rows stay unmet and are recorded as out of reach, each with three attempts
  (`records/out_of_reach/`): the mirror pole (4.8-6.3 GHz against 13.8 GHz) and the sizing rule
  1/(gm1(1+A)) = 50 ohm (103 ohm) (`signoff/pending`); the stretch rows (IIP3 0 dBm, S11 -10 dB),
  which gate nothing, are missed. Of the margin targets, S21 11 dB (10.61 dB at ss_hot) and S11
  -8.5 dB (-7.55 dB) are missed after three recorded attempts each (docs/failures.md 50, 51).
- The boost pair's noise adds at the output rather than cancelling (3-7 % of the output noise at
  tt; `signoff/pending`).
- The model: its distortion is a cubic polynomial of the weak-distortion range with no cross
  terms of v(x) and v(s); its noise takes gamma = 1 and the drawn values of Rsn, Rsp and Rb, not
  readings from a run; each linear path is fitted to its block run at 5 GHz with one pole, so
  away from 5 GHz its curves are the model's. The blocker's NF is an estimate (no periodic noise).
- The sequencer: no LVS or gate-level simulation of the routed netlist; an illegal state code
  reads as OFF at the outputs one clock after it appears (the outputs come from their own flops); the flow's own KLayout
  DRC shows density and fill rules only (no metal fill on a bare die); the `en` to `clamp` path
  through the flops' clear is not timed by the flow (OpenSTA skips clear arcs); on transistors it
  is the row `seq_pd_clamp_time` (RTL in d_cosim with kit cells on its pins).
- ESD, the pad ring, substrate coupling and a packaged match are not in this macro.
