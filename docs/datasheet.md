# ledcds datasheet (drawn core, extracted)

Power-switched 3.1-7 GHz noise-cancelling LNA macro in IHP SG13G2 (sg13_lv devices) for an
ultra-wideband ranging receiver, with a wake-up sequencer. Every figure on this page names the run
that made it. The four gain stages are drawn; the whole-circuit figures simulate their extracted
netlists with lna_bias, the inductors and C_OUT on their schematics ("four blocks extracted");
operating-point figures are from the schematic. The model is not built yet (`signoff/pending`).

## Function

- Gm-boosted common-gate / common-source noise-cancelling LNA: the common-gate pair (M1n, M1p)
  matches the input, the auxiliary common-source M2 senses the input voltage, and an NMOS
  current mirror (1 : 3) adds the common-gate current to M2's at the output node s, where the
  common-gate and boost devices' channel noise cancels.
- Input match: the CG pair with the boost at its gates and the resistors Rsn, Rsp give ~12 mS
  of input conductance at tt (blk_cg_pair gin_ms, lna_cg_pair extracted), matched to 50 ohm by
  the pad, L1 and the capacitance at x; the requirement's sizing rule 1/(gm1(1+A)) = 50 ohm is
  not met (103 ohm, row `input_sizing`, schematic), see `signoff/pending` and docs/failures.md 25.
- Complementary derivative superposition: M1n sits at moderate inversion, M1p nearer weak
  inversion (their third-order terms of opposite sign), each biased by a replica in lna_bias.
- Power switching: `en` low cuts every branch (0.80 uA at ff, 85 C, 1.26 V, four blocks extracted); `clamp` high shorts
  the output while the biases settle. The sequencer `ledcds_seq` drives both from the duty-cycle
  controller's `en`.

## Pins

| pin | dir | what |
|---|---|---|
| rfin | in | RF input, 50 ohm source behind a 100 fF pad; DC at 0 V through L1 |
| rfout | out | RF output into 50 ohm shunted by 100 fF (the mixer), AC-coupled by 5 pF |
| iref | in | 50 uA reference current into the pin (the pin is an NMOS diode, ~0.55 V) |
| en | in | bias enable, 1.2 V CMOS, high = on (the sequencer's bias_en) |
| clamp | in | output clamp, high = clamped (the sequencer's clamp) |
| vdd, vss | | 1.14-1.26 V supply |
| sequencer: clk, rst_n, en, hold[3:0] -> bias_en, clamp, ready | | 50 MHz clock, hold default 6 |

L1 (1 nH), La (8 nH) and Lo (2 nH) are lumped inductors outside the core, each with series
resistance for Q = 10 at 5 GHz.

## Operating range

Supply 1.14 to 1.26 V, temperature -40 to 85 C, no trim. Corners of the sign-off: tt (1.2 V,
27 C), ss_hot (1.14 V, 85 C), ss_cold (1.14 V, -40 C), ff_hot (1.26 V, 85 C), ff_cold (1.26 V,
-40 C); slow corners with high-resistance, high-capacitance passives, fast corners with low.

## Performance

Copied from the tables that `signoff run` wrote in `.ci/run` (`make check`) in a clean clone at
commit f7148c0 (2026-12-23): rows of `signoff/ledcds.toml` with the four drawn blocks extracted
(lna_bias, the inductors and C_OUT on their schematics), rows of `signoff/ledcds_sch.toml`
(operating points) on the schematic; five corners unless a row names fewer, mismatch rows at tt
with 30 fixed seeds. Everything that failed is on `signoff/pending`.

| row | limit | worst (corner) | range over the corners | status |
|---|---|---|---|---|
| S21, least from 3.1 to 7 GHz, extracted | at least 10 dB | 10.7 (ss_hot) | 10.7 to 12.7 | met, four blocks extracted |
| noise figure (source at 290 K), greatest from 3.1 to 7 GHz, from .noise, extracted | at most 5.5 dB | 4.77 (ss_hot) | 3.32 to 4.77 | met, four blocks extracted |
| noise figure at typical across the fixed-seed mismatch run (mirror ratio and CDS bias move the cancellation) | at most 5.5 dB | 4.12 (tt sample 6) | 3.95 to 4.12 | met, four blocks extracted |
| S11, greatest from 3.1 to 7 GHz, extracted | at most -7 dB | -7.49 (ff_cold) | -7.74 to -7.49 | met, four blocks extracted |
| IIP3 for tones at 4.95 and 5.05 GHz | at least -8 dBm | -5.79 (ff_cold) | -5.79 to -3.99 | met, four blocks extracted |
| supply power, enabled and settled, twice the 9 mW budget | at most 18 mW | 15.6 (tt) | 15.6 | met, four blocks extracted |
| from the enable edge until the 5 GHz output is within 1 dB of its settled amplitude | at most 300 ns | 231 (ss_cold) | 179 to 231 | met, four blocks extracted |
| supply current in power-down, bench reference off | at most 2 uA | 0.799 (ff_hot) | 0.799 | met, four blocks extracted |
| Rollett K, least from 0.1 to 20 GHz | at least 1 | 2.89 (ff_cold) | 2.89 to 3.21 | met, four blocks extracted |
| mu stability factor, least from 0.1 to 20 GHz | at least 1 | 1.04 (ss_hot) | 1.04 to 1.05 | met, four blocks extracted |
| least phase margin of the macro's internal DC-feedback loops (bias and self-bias loops), loop broken by injection | at least 45 deg | 51.6 (ff_cold) | 51.6 to 61.2 | met, four blocks extracted |
| whole-circuit transient: 5 GHz transducer gain once the sequencer has asserted ready | at least 10 dB | 12.7 (tt) | 12.7 | met, four blocks extracted |
| whole-circuit transient: 5 GHz transducer gain once the sequencer has asserted ready | at least 10 dB | 11.5 (ss_hot) | 11.5 to 13.6 | met, four blocks extracted |
| \|S21 of the Verilog-A model - S21 of the extracted transistors\| at 5 GHz, model parameters from block runs at the same corner | at most 1 dB | not measured | | not measured |
| self-checking sequencer bench: failed checks | at most 0 | 0 (tt) | 0 | met |
| Icarus reset test: output bits unknown after reset | at most 0 | 0 (tt) | 0 | met |
| worst setup slack of the routed sequencer, slow and fast corners | at least 0 ns | not measured | | not measured |
| worst hold slack of the routed sequencer, slow and fast corners | at least 0 ns | not measured | | not measured |
| routing violations of the sequencer after the stock flow | at most 0 | not measured | | not measured |
| iip3_stretch | at least 0 dBm | -5.79 (ff_cold) | -5.79 to -3.99 | missed, four blocks extracted (stretch) |
| s11_stretch | at most -10 dB | -7.49 (ff_cold) | -7.74 to -7.49 | missed, four blocks extracted (stretch) |
| supply current in power-down, bench reference on | at most 2 uA | 0.857 (ff_hot) | 0.857 | met, four blocks extracted |
| mirror pole with the CG pair at q: 13.8 GHz keeps the CG path within 1 dB at 7 GHz (design review R4) | at least 13.8 GHz | 4.5 (ss_hot) | 4.5 to 5.71 | missed, four blocks extracted |
| en to bias_en, at most 3 periods of the 50 MHz clock | at most 60 ns | 59.3 (ss_hot) | 59.2 to 59.3 | met, four blocks extracted |
| en falling to clamp high: asynchronous, no clock in the path | at most 5 ns | 0.237 (ss_hot) | 0.163 to 0.237 | met, four blocks extracted |
| greatest bias_en during a 1.5-period en pulse, which must not wake the macro | at most 0.06 V | 4.53e-06 (ff_hot) | 1.44e-09 to 4.53e-06 | met, four blocks extracted |
| S21, least from 3.1 to 7 GHz, fast devices at 85 C and 1.14 V | at least 10 dB | 10.6 (ff_hot vdd=1.14) | 10.6 | met, four blocks extracted |
| IIP3 at typical across the fixed-seed mismatch run (the CDS bias of M1p and M3p from their replicas), two levels | at least -8 dBm | -5.16 (tt sample 7) | -5.16 to -4.35 | met, four blocks extracted |
| S21, least from 3.1 to 7 GHz, at typical across the fixed-seed mismatch run | at least 10 dB | 11.5 (tt sample 6) | 11.5 to 12.2 | met, four blocks extracted |
| spread of the mirror's current ratio (sigma/mean) across the fixed-seed mismatch run, the plan's 2 % | at most 0.02 | 0.0196 (tt, sigma/mean of 30 samples) | 0.0196 | met, four blocks extracted |
| M1n Vds - Vdsat (design review R1: the DC-separate CG pair keeps both devices saturated) | at least 0 mV | 14.3 (ss_hot) | 14.3 to 200 | met, schematic |
| M1p Vds - Vdsat (design review R1) | at least 0 mV | 78.5 (ss_hot) | 78.5 to 287 | met, schematic |
| M3n Vds - Vdsat | at least 0 mV | 329 (ff_hot) | 329 to 510 | met, schematic |
| M3p Vds - Vdsat | at least 0 mV | 249 (ss_hot) | 249 to 435 | met, schematic |
| M2 Vds - Vdsat | at least 0 mV | 14.9 (ss_hot) | 14.9 to 126 | met, schematic |
| M2c Vds - Vdsat | at least 0 mV | 44.5 (ff_hot) | 44.5 to 179 | met, schematic |
| M6 Vsd - Vdsat (the stack M6, La, M2c, M2 at 1.14 V) | at least 0 mV | 61.9 (ff_hot) | 61.9 to 110 | met, schematic |
| M4 Vds - Vdsat | at least 0 mV | 362 (ff_hot) | 362 to 542 | met, schematic |
| M8a Vds - Vdsat (M6 gate loop pair, design review R15) | at least 0 mV | 220 (ss_hot) | 220 to 343 | met, schematic |
| M8b Vds - Vdsat (M6 gate loop pair, design review R15) | at least 0 mV | 29.9 (ss_hot) | 29.9 to 202 | met, schematic |
| lna_bias Mp1 Vsd - Vdsat (vb1n output, design review R15) | at least 0 mV | 17.1 (ss_hot) | 17.1 to 257 | met, schematic |
| lna_bias Mn2 Vds - Vdsat (vb1p output, design review R15) | at least 0 mV | 91.4 (ss_hot) | 91.4 to 386 | met, schematic |
| lna_bias Mn3 Vds - Vdsat (vb3p output, design review R15) | at least 0 mV | 181 (ss_hot) | 181 to 468 | met, schematic |
| lna_bias Mp2 Vsd - Vdsat (vb2 output, design review R15) | at least 0 mV | 264 (ss_hot) | 264 to 488 | met, schematic |
| lna_bias Mp4 Vsd - Vdsat (the extra bias current into q, design review R15) | at least 0 mV | 89.6 (ss_hot) | 89.6 to 313 | met, schematic |
| 1/(gm1(1+A)): gm1 of M1n plus M1p from the operating point, A = \|v(r)/v(x)\| at 5 GHz as blk_cg_pair measures it | at least 45, at most 55 ohm | 103 (tt) | 103 | missed, schematic |

## Curves at typical

S-parameters and Rollett stability, 0.1-20 GHz (`sp` bench; generated by `make plots`):

![S-parameters](sp_tt.png)

Noise figure, 3.1-7 GHz (`noise` bench), and the output noise by device with the auxiliary
path and without it: [noise_breakdown.md](noise_breakdown.md).

![Noise figure](nf_tt.png)

Enable and disable with the sequencer in the loop (`wake` bench): en rises at 22 ns, bias_en
follows within three clock periods, the clamp is released after the hold of 6 periods, and
en falling at 400 ns clamps the output and cuts the biases at once. The plot is from `make plots` (tt, four blocks extracted).

![Enable and disable](wake_tt.png)

## Layout

The four gain stages are drawn (`layout/*.tcl`, Magic with the kit's generators) and each is signed
alone by `signoff run signoff/lna_<block>.toml` at tt, ss_hot and ff_cold (zero DRC errors, LVS
match, its row met; `make check`):

| block | area | size |
|---|---|---|
| lna_cg_pair | 4263 um2 | 55.0 x 77.5 um |
| lna_boost | 3445 um2 | 75.1 x 45.9 um |
| lna_aux | 10287 um2 | 119.2 x 86.2 um |
| lna_mirror | 48 um2 | 7.7 x 6.1 um |
| the four blocks | 18043 um2 | |
| core, estimated (docs/floorplan.md, with lna_bias) | ~23000 um2 | ~140 x 165 um |
| macro without inductors, estimated (core and C_OUT, 5 pF of MIM, ~60 x 60 um) | ~26600 um2 | |

The wires between blocks are estimated from that floorplan (docs/floorplan.md); no top cell is
drawn.

![lna_cg_pair](layout_lna_cg_pair.png) ![lna_boost](layout_lna_boost.png)
![lna_aux](layout_lna_aux.png) ![lna_mirror](layout_lna_mirror.png)

## Not yet characterised

Wake-up against hold, IIP3 against frequency and blocker desensitisation (model targets), the
model, the sequencer's flow: all on `signoff/pending`. The core's floorplan is an estimate, not a
drawing.
