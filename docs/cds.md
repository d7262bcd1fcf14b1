# The CDS record of ledcds

IIP3 of the macro with the design's CDS bias and with the CDS pairs' PMOS devices at their NMOS partners' inversion level, and the stage that limits IIP3 (design review R17). Written by `make cds-record` (`tclsh scripts/cds_record.tcl docs/cds.md`, outside CI) at commit e9607c2, typical corner (tt, 1.2 V, 27 C), one run at a time, runs kept under `/tmp/cds_work2`. Technique: complementary derivative superposition in the CG pair and the gm-boosting pair, after *Linearity Enhanced Noise Cancelling Low Noise Amplifier for Ultra-Wideband Application* (Patel, Koringa), section 3-1 and section 3-4 "Distortion Cancellation".

Every figure names its run below its table and says whether it comes from the schematic (all five blocks as drawn in `design/`) or from the extracted core (lna_cg_pair, lna_boost, lna_aux and lna_mirror from their layouts' extracted netlists, lna_bias and the top from their schematics).

## Cases

| case | what | patch |
|---|---|---|
| `design` | the design's CDS bias, from lna_bias's replicas as designed | none |
| `equal` | M1p and M3p at the gm/Id of M1n and M3n: no derivative superposition | `records/cds/equal_inversion.patch` |
| `equal_m1p` | M1p alone at M1n's gm/Id, the boost pair as designed | `records/cds/equal_inversion_m1p.patch` |

Each comparison case is the patch applied by the record to a temporary copy of the project; only `design/lna_bias.spice` (schematic) changes, never a drawn block. The patch sizes come from the schematic operating points (`records/cds_op.sp`) and its first lines say what each is.

## Operating points (schematic)

| figure | design | equal | equal_m1p |
|---|---|---|---|
| M1n gm/Id (1/V) | 8.22 | 8.22 | 8.22 |
| M1p gm/Id (1/V) | 10.89 | 8.07 | 8.07 |
| M3n gm/Id (1/V) | 8.66 | 10.78 | 8.66 |
| M3p gm/Id (1/V) | 8.22 | 10.78 | 8.22 |
| M1n Id (uA) | 298 | 298 | 298 |
| M1p Id (uA) | 180 | 317 | 317 |
| M3n Id (uA) | 777 | 409 | 777 |
| M3p Id (uA) | 777 | 409 | 777 |
| M1n gm (mS) | 2.45 | 2.45 | 2.45 |
| M1p gm (mS) | 1.97 | 2.56 | 2.56 |
| M3n gm (mS) | 6.73 | 4.41 | 6.73 |
| M3p gm (mS) | 6.39 | 4.41 | 6.39 |
| gm1 = gm1n + gm1p (mS) | 4.42 | 5.01 | 5.01 |
| M4 Id (uA) | 592 | 592 | 592 |
| M1p Vds - Vdsat (mV) | 148 | 13 | 13 |
| M3p Vds - Vdsat (mV) | 342 | 443 | 342 |
| replica Mr1p gm/Id (1/V) | 10.87 | 8.54 | 8.54 |
| replica Mr3p gm/Id (1/V) | 8.18 | 10.92 | 8.18 |
| supply current at the operating point (mA) | 13.43 | 13.05 | 13.42 |
| boost gain A at 5 GHz | 1.196 | 0.849 | 1.194 |
| 1/(gm1(1+A)) (ohm) | 103.1 | 107.9 | 91.0 |
| M2 Vds - Vdsat (mV) | 65 | 65 | 65 |
| M2c Vds - Vdsat (mV) | 129 | 129 | 129 |
| M6 Vsd - Vdsat (mV) | 62 | 62 | 62 |

Runs (schematic): `signoff sim records/cds_sch.toml cds_op --corner tt --samples 0 --out /tmp/cds_work2/design/cds_op` and `signoff sim signoff/ledcds_sch.toml headroom --corner tt --samples 0 --out /tmp/cds_work2/design/headroom`; the comparison cases ran the same commands in their patched copies, into `/tmp/cds_work2/<case>/`.

## The macro (extracted core)

| figure | design | equal | equal_m1p |
|---|---|---|---|
| IIP3 (dBm), the iip3 row's bench | -4.51 | -4.67 | -4.50 |
| IIP3 (dBm) at -25 and -20 dBm, the stage bench | -4.51 | -4.67 | -4.49 |
| swing at s, each tone, at -20 dBm per tone (mV) | 191 | 195 | 191 |
| S21 at 5 GHz (dB) | 12.77 | 12.96 | 12.77 |
| S21, least 3.1-7 GHz (dB) | 11.93 | 12.12 | 11.91 |
| S11, greatest 3.1-7 GHz (dB) | -7.73 | -7.58 | -7.82 |
| NF at 5 GHz (dB) | 3.69 | 3.53 | 3.62 |
| NF, greatest 3.1-7 GHz (dB) | 4.16 | 3.98 | 4.10 |
| IIP3 of each counting level (dBm), the iip3 row's bench | -30: -3.58, -25: -4.10, -20: -4.51 | -30: -3.84, -25: -4.35, -20: -4.67 | -30: -3.67, -25: -4.15, -20: -4.50 |
| IIP3 where the IM3 slope is 3 (dBm): adjacent levels, their local slope | -4.30 (-25 and -20 dBm, slope 3.16) | -4.51 (-25 and -20 dBm, slope 3.13) | -4.33 (-25 and -20 dBm, slope 3.14) |

The iip3 row keeps its rule, the lowest extrapolation over its counting levels (first row); beside it, the intercept where the IM3 slope is 3 is the mean of the two adjacent counting levels whose local slope, 3 - 2 dX/dP with X each level's own figure, lies nearest 3 (scripts/cds_record.tcl ::rec::slope3): there the third-order term is clean, and the CDS bias's effect shows without the output stage's compression.

Runs (extracted): `signoff sim signoff/ledcds.toml iip3 --corner tt --samples 0 --out /tmp/cds_work2/design/iip3`, `signoff sim signoff/ledcds.toml sp --corner tt --samples 0 --out /tmp/cds_work2/design/sp`, `signoff sim signoff/ledcds.toml noise --corner tt --samples 0 --out /tmp/cds_work2/design/noise`, `signoff sim records/cds.toml cds_stages --corner tt --samples 0 --out /tmp/cds_work2/design/cds_stages`; the comparison cases ran the same commands in their patched copies, into `/tmp/cds_work2/<case>/`.

## The stage that limits IIP3 (extracted core)

- `design`: the swing at s, through M2c's drain: M2 through M2c, with 76 % of the output IM3 (own intercept -3.2 dBm); in its own current the branch's own intercept is -4.0 dBm with s free and 4.0 dBm with s held at AC ground.
- `equal`: the swing at s, through M2c's drain: M2 through M2c, with 75 % of the output IM3 (own intercept -3.4 dBm); in its own current the branch's own intercept is -4.2 dBm with s free and 4.0 dBm with s held at AC ground.
- `equal_m1p`: the swing at s, through M2c's drain: M2 through M2c, with 71 % of the output IM3 (own intercept -2.9 dBm); in its own current the branch's own intercept is -3.9 dBm with s free and 4.3 dBm with s held at AC ground.

In `design`, the stages whose devices the CDS bias sets (the input node x, which the CG pair loads; the input pair; the boost) carry together 12 % of the output IM3 at -20 dBm per tone, and the two branches into s (M2 through M2c, the mirror) 88 % (extracted). There s swings 191 mV per tone (383 mV at the two tones' peak, extracted) against M2c's Vds - Vdsat of 129 mV and M6's Vsd - Vdsat of 62 mV at the operating point (schematic). IIP3 with the design's CDS bias less IIP3 of `equal` (M1p and M3p at the gm/Id of M1n and M3n: no derivative superposition): +0.16 dB (extracted, the iip3 row's bench). IIP3 with the design's CDS bias less IIP3 of `equal_m1p` (M1p alone at M1n's gm/Id, the boost pair as designed): -0.01 dB (extracted, the iip3 row's bench).

Each stage's own intercept referred to the input (dBm) / its share of the output IM3 (at -20 dBm per tone):

| stage | design | equal | equal_m1p |
|---|---|---|---|
| input node x | 1.3 / 0.02 | 2.6 / 0.07 | 1.2 / 0.05 |
| boost (M3n, M3p) | 13.0 / -0.01 | 11.6 / -0.00 | 13.2 / -0.01 |
| input pair (M1n, M1p) | 2.1 / 0.10 | 3.9 / 0.05 | 2.1 / 0.09 |
| mirror (M4, M5) | 3.9 / 0.12 | 3.9 / 0.12 | 3.3 / 0.15 |
| M2 through M2c | -3.2 / 0.76 | -3.4 / 0.75 | -2.9 / 0.71 |
| load at s | 22.2 / 0.00 | 21.2 / 0.00 | 21.2 / 0.00 |
| output network | 20.7 / -0.00 | 21.6 / 0.00 | 21.1 / 0.00 |

The two branches into s in their own currents (own intercept, dBm), and each signal's cumulative intercept P + (F - IM3)/2 (dBm):

| signal | design | equal | equal_m1p |
|---|---|---|---|
| M2 branch, s free | -4.0 | -4.2 | -3.9 |
| M2 branch, s held | 4.0 | 4.0 | 4.3 |
| mirror branch, s free | -3.1 | -3.4 | -3.5 |
| mirror branch, s held | 6.5 | 3.3 | 2.5 |
| node x | 1.4 | 2.7 | 1.3 |
| node r | 2.3 | 0.3 | 2.3 |
| node a | -4.0 | -2.0 | -2.9 |
| node q | -4.1 | -2.0 | -2.9 |
| node d2 | -4.6 | -4.5 | -4.6 |
| node s | -4.6 | -4.7 | -4.5 |
| node rfout | -4.5 | -4.7 | -4.5 |
| current cg (into q) | -4.1 | -2.5 | -3.8 |
| current mir (M5) | -6.2 | -5.7 | -6.1 |
| current aux (M2c) | -4.3 | -4.6 | -4.3 |
| current la (M6 branch) | -4.5 | -4.6 | -4.4 |

Run (extracted): `signoff sim records/cds.toml cds_stages --corner tt --samples 0 --out /tmp/cds_work2/design/cds_stages` and the same in each patched copy; the per-level table is `stages.tsv` in each run's folder.

### How the stage figures are derived

The stage bench (`scripts/cds_stages.tcl`, command bench of `records/cds.toml`) runs the iip3 row's two-tone bench (4.95 and 5.05 GHz, -25 and -20 dBm per tone, the floor at -20 dBm with one tone) on a copy of the top with 0 V ammeters where the blocks meet: the current from the CG pair into q (cg), from the mirror into s (mir), from lna_aux into s (aux) and from La into s (la); and it records the voltages at x, r, q, s, d6, rfout and the labelled nets a and d2. The ammeters exist only in the bench's deck, never in the product. Complex IM3 phasors at 2f1-f2 and 2f2-f1 come from the last 20 ns of each record (whole periods of all four tones). The stages form a feed-forward graph x -> r (boost), {x, r} -> cg (input pair), cg -> mir (mirror), x -> aux (M2 through M2c), mir + aux -> s (the load at s), s -> rfout; each edge's linear transfer at the IM3 frequencies comes from two .ac runs (the source driven; a current injected into r), and a stage's own IM3 is its output's IM3 less what its inputs' IM3 explains through those transfers. Carried to rfout by the graph's gain downstream, the stages' contributions add up to the output's IM3 exactly (the bench checks it). A stage's intercept is P + (F_out - C)/2 in dB: the IIP3 the macro would have if that stage made its only IM3; its share is the part of the output's IM3 phasor it carries (shares add up to 1, a negative one cancels). A figure counts where the contribution is 20 dB above the same algebra applied to the one-tone floor record (design review R8); where none does, the floor's bound is given, as the iip3 extractor does. The branch figures read the M2 branch and the mirror branch in their own currents (own IM3 against the x or cg current), once with s free and once with s held at AC ground by 1 nF in the bench, which takes the swing at s off M2c's and M5's drains: the difference is what the swing at s costs.

## On the model

The Verilog-A model (model/ledcds.va) fitted in each case from the block runs of that bias (the `model` bench of signoff/ledcds.toml, four blocks extracted): its IIP3 comes from the Taylor coefficients of the blocks' currents against v(x) and against v(s) (the paper's section 3-4, eq. 14-21, with the swing at s added), beside the transistors' IIP3 of the iip3 row's bench above.

| case | model IIP3 (dBm) | transistors' IIP3 (dBm) | model S21 at 5 GHz (dB) | transistors' S21 at 5 GHz (dB) |
|---|---|---|---|---|
| `design` | -3.00 | -4.51 | 13.12 | 12.77 |
| `equal` | -3.28 | -4.67 | 13.23 | 12.96 |
| `equal_m1p` | -3.03 | -4.50 | 13.07 | 12.77 |

Runs (model): `signoff sim signoff/ledcds.toml model --corner tt --samples 0 --out /tmp/cds_work2/design/model`, `signoff sim signoff/ledcds.toml model --corner tt --samples 0 --out /tmp/cds_work2/equal/model`, `signoff sim signoff/ledcds.toml model --corner tt --samples 0 --out /tmp/cds_work2/equal_m1p/model`, each in its case's copy.

## Rows missed in these runs

- `design` headroom (schematic): row input_sizing: 103.095 ohm (at least 45, at most 55) at tt
- `design` iip3 (extracted): row iip3_stretch: -4.51197 dBm (at least 0) at tt
- `design` sp (extracted): row s11_stretch: -7.729097 dB (at most -10) at tt
- `equal` headroom (schematic): row input_sizing: 107.928 ohm (at least 45, at most 55) at tt
- `equal` iip3 (extracted): row iip3_stretch: -4.67295 dBm (at least 0) at tt
- `equal` sp (extracted): row s11_stretch: -7.5847 dB (at most -10) at tt
- `equal_m1p` headroom (schematic): row input_sizing: 90.9738 ohm (at least 45, at most 55) at tt
- `equal_m1p` iip3 (extracted): row iip3_stretch: -4.49505 dBm (at least 0) at tt
- `equal_m1p` sp (extracted): row s11_stretch: -7.815763 dB (at most -10) at tt

signoff judged these rows of the configurations at tt while the record ran their benches (stretch rows included); the record reads the figures, not the verdicts.

## Failures

None: every run printed its figures.
