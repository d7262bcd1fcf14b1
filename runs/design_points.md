# Design points of ledcds on the fitted model and on the transistors

Written by `make design-points` (`tclsh scripts/design_points.tcl runs/design_points.md`, outside CI) at commit e9607c2, 2026-12-24 01:19 UTC. Each point is the patch of `records/points/` applied to a temporary copy of the project under `/tmp/design_points2`; every figure is from the schematic of all five blocks (`--schematic`, since a point may resize a drawn block), so the figures compare the points with one another, not with the extracted core's rows. The model's figures are the Verilog-A model fitted from that point's own block runs (`model` bench); the transistors' are the `sp`, `noise` and `iip3` benches; the margins are Vds - Vdsat from `signoff/ledcds_sch.toml headroom`.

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
| `m2_at_8p4ma` | S21 at ss_hot from current: M2 at 8.4 mA instead of 8 mA (its replica Mr2 1.333 um: M2/168), +0.48 mW at 1.2 V; M6's current grows by 0.4 mA. |
| `previous_bias` | The bias of the macro before this record: s at 0.54 VDD (R6a 9.2 um, R6b 10.8 um), the cascode bias vb2c from its divider alone (R2ct 15.5 um, Rr2c 26.5 um, no Mp6c) and 0.3 mA into q (Mp4 16 um). |
| `s_at_057` | The first IIP3 attempt: s at 0.57 VDD (R6a 8.6 um, R6b 11.4 um) over the previous cascode bias (divider alone) and the previous 0.3 mA into q: M2c's Vds - Vdsat +35 mV at every corner, taken from M6's. |

## Figures

| point | corner | model S21 least (dB) | model S11 greatest (dB) | model NF greatest (dB) | model IIP3 (dBm) | S21 least (dB) | S11 greatest (dB) | NF greatest (dB) | IIP3 (dBm) | M2 (mV) | M2c (mV) | M6 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `design` | ss_hot | 10.81 | -9.44 | 4.79 | -2.94 | 10.95 | -9.56 | 4.79 | -3.88 | 30 | 115 | 49 |
| `design` | ff_hot | 11.39 | -9.62 | 4.71 | -3.42 | 11.64 | -9.21 | 4.75 | -3.85 | 94 | 93 | 44 |
| `c2_4p5pf` | ss_hot | 11.02 | -9.14 | 4.75 | -3.13 | 11.18 | -9.22 | 4.71 | -4.12 | 30 | 115 | 49 |
| `c2_4p5pf` | ff_hot | 11.65 | -9.23 | 4.66 | -3.64 | 11.92 | -8.79 | 4.66 | -4.16 | 94 | 93 | 44 |
| `ca_4pf` | ss_hot | 11.09 | -9.44 | 4.79 | -3.06 | 11.23 | -9.57 | 4.78 | -3.98 | 30 | 115 | 49 |
| `ca_4pf` | ff_hot | 11.61 | -9.62 | 4.71 | -3.49 | 11.83 | -9.22 | 4.74 | -3.99 | 94 | 93 | 44 |
| `la_9nh` | ss_hot | 11.06 | -9.44 | 4.79 | -3.08 | 11.20 | -9.63 | 4.79 | -4.01 | 30 | 115 | 14 |
| `la_9nh` | ff_hot | 11.62 | -9.62 | 4.71 | -3.57 | 11.78 | -9.27 | 4.75 | -4.03 | 94 | 92 | 4 |
| `m2_176um_8ma` | ss_hot | 10.24 | -11.56 | 4.85 | -2.36 | 10.33 | -10.54 | 5.01 | -3.16 | 10 | 116 | 46 |
| `m2_176um_8ma` | ff_hot | 10.99 | -11.82 | 4.72 | -3.00 | 11.20 | -11.41 | 4.88 | -3.32 | 74 | 93 | 43 |
| `m2_176um_8p8ma` | ss_hot | 10.34 | -11.49 | 4.80 | -2.30 | 10.44 | -10.52 | 5.03 | -3.13 | -6 | 119 | 20 |
| `m2_176um_8p8ma` | ff_hot | 11.20 | -11.74 | 4.64 | -3.02 | 11.41 | -11.27 | 4.85 | -3.47 | 57 | 95 | 14 |
| `m2_192um_8p8ma` | ss_hot | 10.60 | -10.69 | 4.75 | -2.58 | 10.71 | -10.41 | 4.92 | -3.46 | 1 | 119 | 20 |
| `m2_192um_8p8ma` | ff_hot | 11.38 | -10.91 | 4.62 | -3.19 | 11.61 | -10.42 | 4.78 | -3.70 | 64 | 95 | 14 |
| `m2_at_8p4ma` | ss_hot | 10.91 | -9.40 | 4.75 | -2.95 | 11.05 | -9.49 | 4.78 | -3.91 | 21 | 117 | 35 |
| `m2_at_8p4ma` | ff_hot | 11.53 | -9.58 | 4.66 | -3.45 | 11.78 | -9.14 | 4.72 | -3.95 | 85 | 94 | 29 |
| `previous_bias` | ss_hot | 10.57 | -9.42 | 4.82 | -2.66 | 10.76 | -9.56 | 4.73 | -3.71 | 15 | 121 | 74 |
| `previous_bias` | ff_hot | 11.47 | -9.62 | 4.61 | -5.02 | 11.71 | -9.12 | 4.56 | -5.24 | 126 | 44 | 62 |
| `s_at_057` | ss_hot | 10.64 | -9.41 | 4.82 | -1.49 | 10.83 | -9.56 | 4.72 | -3.07 | 17 | 153 | 39 |
| `s_at_057` | ff_hot | 11.57 | -9.62 | 4.61 | -4.07 | 11.86 | -9.14 | 4.55 | -4.37 | 129 | 79 | 23 |

Runs: in each copy, `signoff sim signoff/ledcds.toml model sp noise iip3 --corner C --samples 0 --schematic -j 1 --out /tmp/design_points2/<point>/tr_C` and `signoff sim signoff/ledcds_sch.toml headroom --corner C --samples 0 -j 1 --out /tmp/design_points2/<point>/hr_C`, C in ss_hot, ff_hot.
