# Design points of ledcds on the fitted model and on the transistors

Written by `make design-points` (`tclsh scripts/design_points.tcl runs/design_points.md`, outside CI) at commit eebb717, 2026-12-24 00:11 UTC. Each point is the patch of `records/points/` applied to a temporary copy of the project under `/tmp/design_points`; every figure is from the schematic of all five blocks (`--schematic`, since a point may resize a drawn block), so the figures compare the points with one another, not with the extracted core's rows. The model's figures are the Verilog-A model fitted from that point's own block runs (`model` bench); the transistors' are the `sp`, `noise` and `iip3` benches; the margins are Vds - Vdsat from `signoff/ledcds_sch.toml headroom`.

## Points

| point | what |
|---|---|
| `design` | the design as it stands |
| `c2_4p5pf` | S21 from the aux path's gate drive: C2 4.5 pF instead of 3 pF (lna_aux, drawn: the point runs on the schematic); its plate adds capacitance at x. |
| `ca_4pf` | S21 at the low band: Ca 4 pF instead of 1 pF (lna_aux, drawn: the point runs on the schematic), which lowers La's shunt of s at 3.1 GHz (La with Ca in series from s to ground). |
| `la_9nh` | S21 at the low band: La 9 nH instead of 8 nH (Q = 10 at 5 GHz: 28.3 ohm, 31 mV more drop at 10 mA). |
| `m2_176um_8ma` | S11 from less gate at x: M2 176 um (22 fingers of 8 um) at its present 8 mA (replica Mr2 1.1 um: M2/160); lna_aux is drawn: the point runs on the schematic. |
| `m2_176um_8p8ma` | S11 from less gate at x: M2 176 um (22 fingers of 8 um) at 8.8 mA (replica Mr2 1.0 um: M2/176); lna_aux is drawn: the point runs on the schematic. |
| `m2_192um_8p8ma` | S11 from less gate at x: M2 192 um (24 fingers of 8 um) instead of 224 um, at 8.8 mA (replica Mr2 1.091 um: M2/176) to keep its gm; lna_aux is drawn: the point runs on the schematic. |
| `m2_at_8p4ma` | S21 at ss_hot from current: M2 at 8.4 mA instead of 8 mA (its replica Mr2 1.333 um: M2/168), +0.48 mW at 1.2 V; s at 0.55 VDD (R6a 9.0 um, R6b 11.0 um) for M6, whose current grows by 0.4 mA. |
| `previous_bias` | The bias of the macro before this record: s at 0.54 VDD (R6a 9.2 um, R6b 10.8 um) and the cascode bias vb2c from its divider alone (R2ct 15.5 um, Rr2c 26.5 um, no Mp6c). |
| `s_at_057` | The first IIP3 attempt: s at 0.57 VDD (R6a 8.6 um, R6b 11.4 um) over the previous cascode bias (divider alone): M2c's Vds - Vdsat +35 mV at every corner, taken from M6's. |

## Figures

| point | corner | model S21 least (dB) | model S11 greatest (dB) | model NF greatest (dB) | model IIP3 (dBm) | S21 least (dB) | S11 greatest (dB) | NF greatest (dB) | IIP3 (dBm) | M2 (mV) | M2c (mV) | M6 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `design` | ss_hot | 10.77 | -9.43 | 4.76 | -2.61 | 10.97 | -9.55 | 4.67 | -3.68 | 30 | 123 | 51 |
| `design` | ff_hot | 11.37 | -9.58 | 4.67 | -3.19 | 11.64 | -9.18 | 4.61 | -3.57 | 95 | 101 | 47 |
| `c2_4p5pf` | ss_hot | 10.98 | -9.14 | 4.72 | -2.80 | 11.19 | -9.21 | 4.59 | -3.93 | 30 | 123 | 51 |
| `c2_4p5pf` | ff_hot | 11.63 | -9.20 | 4.63 | -3.40 | 11.92 | -8.76 | 4.53 | -3.88 | 95 | 101 | 47 |
| `ca_4pf` | ss_hot | 11.06 | -9.43 | 4.76 | -2.72 | 11.25 | -9.55 | 4.66 | -3.78 | 30 | 123 | 51 |
| `ca_4pf` | ff_hot | 11.60 | -9.58 | 4.67 | -3.33 | 11.87 | -9.18 | 4.60 | -3.71 | 95 | 101 | 47 |
| `la_9nh` | ss_hot | 11.02 | -9.43 | 4.76 | -2.75 | 11.22 | -9.61 | 4.66 | -3.81 | 30 | 123 | 18 |
| `la_9nh` | ff_hot | 11.60 | -9.58 | 4.67 | -3.33 | 11.83 | -9.24 | 4.61 | -3.74 | 95 | 101 | 9 |
| `m2_176um_8ma` | ss_hot | 10.19 | -11.55 | 4.82 | -2.08 | 10.35 | -10.53 | 4.89 | -2.94 | 11 | 123 | 48 |
| `m2_176um_8ma` | ff_hot | 10.96 | -11.77 | 4.68 | -2.80 | 11.20 | -11.37 | 4.74 | -3.04 | 75 | 101 | 46 |
| `m2_176um_8p8ma` | ss_hot | 10.30 | -11.48 | 4.77 | -2.00 | 10.45 | -10.51 | 4.91 | -2.90 | -6 | 126 | 22 |
| `m2_176um_8p8ma` | ff_hot | 11.17 | -11.69 | 4.61 | -2.85 | 11.41 | -11.23 | 4.72 | -3.21 | 57 | 104 | 18 |
| `m2_192um_8p8ma` | ss_hot | 10.56 | -10.68 | 4.73 | -2.25 | 10.73 | -10.40 | 4.80 | -3.25 | 1 | 126 | 22 |
| `m2_192um_8p8ma` | ff_hot | 11.36 | -10.86 | 4.58 | -3.01 | 11.61 | -10.38 | 4.65 | -3.43 | 65 | 104 | 17 |
| `m2_at_8p4ma` | ss_hot | 10.85 | -9.39 | 4.72 | -2.90 | 11.05 | -9.47 | 4.66 | -3.86 | 22 | 117 | 46 |
| `m2_at_8p4ma` | ff_hot | 11.49 | -9.55 | 4.62 | -3.51 | 11.76 | -9.10 | 4.59 | -3.89 | 85 | 94 | 41 |
| `previous_bias` | ss_hot | 10.57 | -9.42 | 4.82 | -2.66 | 10.76 | -9.56 | 4.73 | -3.71 | 15 | 121 | 74 |
| `previous_bias` | ff_hot | 11.47 | -9.62 | 4.61 | -5.02 | 11.71 | -9.12 | 4.56 | -5.24 | 126 | 44 | 62 |
| `s_at_057` | ss_hot | 10.64 | -9.41 | 4.82 | -1.49 | 10.83 | -9.56 | 4.72 | -3.07 | 17 | 153 | 39 |
| `s_at_057` | ff_hot | 11.57 | -9.62 | 4.61 | -4.07 | 11.86 | -9.14 | 4.55 | -4.37 | 129 | 79 | 23 |

Runs: in each copy, `signoff sim signoff/ledcds.toml model sp noise iip3 --corner C --samples 0 --schematic -j 1 --out /tmp/design_points/<point>/tr_C` and `signoff sim signoff/ledcds_sch.toml headroom --corner C --samples 0 -j 1 --out /tmp/design_points/<point>/hr_C`, C in ss_hot, ff_hot.
