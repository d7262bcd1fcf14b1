# IIP3 of the Verilog-A model against frequency

Written by `tclsh scripts/record.tcl` (a make target of the Makefile); not edited.

- command: `tclsh scripts/model_runs.tcl iip3-sweep -corners tt ss_hot ff_cold -csv runs/iip3_sweep.csv`
- commit: e9607c2
- date: 2026-12-24 01:16 UTC
- wall time: 215 s
- exit status: 0

```
fit at tt: model tt: p_gin=0.012543, p_cx=5.2013e-13, p_n0=2.8041, p_fq=1.4544e+10, p_gq0=0.007559, p_f1=1.1955e+10, p_g20=0.063104, p_f2=2.405e+10, p_gs=0.0025182, p_cs=3.3986e-13, p_gd6=0.035005, p_cd6=1.757e-12, p_a2x=-0.00058189, p_a3x=-0.16586, p_a2s=0.11966, p_a3s=-0.53654, p_b2s=-0.0043442, p_b3s=0.0069786, p_gamma=1, p_gm2n=0.062162, p_gm4=0.0039577, p_kshare=0.73395, p_rsn=700, p_rsp=700, p_rb=2200, s21_5g_db=13.122, s11_5g_db=-11.439, s21_min_db=11.816, s11_max_db=-8.3216, nf_5g_db=3.7024 and 4 more
fit at ss_hot: model ss_hot: p_gin=0.010856, p_cx=5.1179e-13, p_n0=2.7666, p_fq=1.2641e+10, p_gq0=0.0061464, p_f1=1.1162e+10, p_g20=0.054434, p_f2=2.1392e+10, p_gs=0.0024631, p_cs=3.385e-13, p_gd6=0.029951, p_cd6=1.8532e-12, p_a2x=-0.0013393, p_a3x=-0.12617, p_a2s=0.073895, p_a3s=-0.43896, p_b2s=-0.0049834, p_b3s=0.0084706, p_gamma=1, p_gm2n=0.053473, p_gm4=0.0033854, p_kshare=0.70343, p_rsn=700, p_rsp=700, p_rb=2200, s21_5g_db=12.147, s11_5g_db=-10.192, s21_min_db=10.824, s11_max_db=-7.8258, nf_5g_db=4.3315 and 4 more
fit at ff_cold: model ff_cold: p_gin=0.014387, p_cx=5.3839e-13, p_n0=2.8497, p_fq=1.6053e+10, p_gq0=0.0089674, p_f1=1.3456e+10, p_g20=0.071277, p_f2=2.6383e+10, p_gs=0.0025109, p_cs=3.4024e-13, p_gd6=0.042007, p_cd6=1.6782e-12, p_a2x=0.001699, p_a3x=-0.22483, p_a2s=0.16552, p_a3s=-0.67526, p_b2s=-0.0039182, p_b3s=0.006007, p_gamma=1, p_gm2n=0.070311, p_gm4=0.0044763, p_kshare=0.75205, p_rsn=700, p_rsp=700, p_rb=2200, s21_5g_db=13.854, s11_5g_db=-12.26, s21_min_db=12.586, s11_max_db=-8.4314, nf_5g_db=3.034 and 4 more

| corner | fc (GHz) | IIP3 (dBm), model | note |
|---|---|---|---|
| tt | 3.1 | 0.39 | 3 of 5 levels clear the floor (-121.5 dB) by 20 dB; IM3 slope over 3 counting levels: 2.973 dB/dB at 2f1-f2, 2.984 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -2.07 dBm); level -35 dBm: IM3 within 20 dB of the floor, not counted (bound -0.08 dBm); level -30 dBm: 0.40 dBm (0.54 at 2f1-f2, 0.40 at 2f2-f1), counts; level -25 dBm: 0.39 dBm (0.57 at 2f1-f2, 0.39 at 2f2-f1), counts; level -20 dBm: 0.39 dBm (0.59 at 2f1-f2, 0.39 at 2f2-f1), counts |
| tt | 3.4 | -0.17 | 4 of 5 levels clear the floor (-128.5 dB) by 20 dB; IM3 slope over 4 counting levels: 2.989 dB/dB at 2f1-f2, 2.968 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -1.40 dBm); level -35 dBm: -0.17 dBm (0.18 at 2f1-f2, -0.17 at 2f2-f1), counts; level -30 dBm: -0.11 dBm (0.13 at 2f1-f2, -0.11 at 2f2-f1), counts; level -25 dBm: -0.07 dBm (0.14 at 2f1-f2, -0.07 at 2f2-f1), counts; level -20 dBm: -0.04 dBm (0.16 at 2f1-f2, -0.04 at 2f2-f1), counts |
| tt | 3.7 | -0.53 | 4 of 5 levels clear the floor (-126.8 dB) by 20 dB; IM3 slope over 4 counting levels: 2.962 dB/dB at 2f1-f2, 2.981 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -1.79 dBm); level -35 dBm: -0.49 dBm (-0.45 at 2f1-f2, -0.49 at 2f2-f1), counts; level -30 dBm: -0.53 dBm (-0.38 at 2f1-f2, -0.53 at 2f2-f1), counts; level -25 dBm: -0.51 dBm (-0.34 at 2f1-f2, -0.51 at 2f2-f1), counts; level -20 dBm: -0.47 dBm (-0.28 at 2f1-f2, -0.47 at 2f2-f1), counts |
| tt | 4.0 | -1.12 | 4 of 5 levels clear the floor (-130.0 dB) by 20 dB; IM3 slope over 4 counting levels: 2.972 dB/dB at 2f1-f2, 2.958 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -1.93 dBm); level -35 dBm: -1.12 dBm (-0.82 at 2f1-f2, -1.12 at 2f2-f1), counts; level -30 dBm: -1.08 dBm (-0.85 at 2f1-f2, -1.08 at 2f2-f1), counts; level -25 dBm: -1.02 dBm (-0.82 at 2f1-f2, -1.02 at 2f2-f1), counts; level -20 dBm: -0.93 dBm (-0.74 at 2f1-f2, -0.93 at 2f2-f1), counts |
| tt | 4.3 | -1.62 | 4 of 5 levels clear the floor (-130.2 dB) by 20 dB; IM3 slope over 4 counting levels: 2.948 dB/dB at 2f1-f2, 2.952 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -2.24 dBm); level -35 dBm: -1.62 dBm (-1.47 at 2f1-f2, -1.62 at 2f2-f1), counts; level -30 dBm: -1.61 dBm (-1.42 at 2f1-f2, -1.61 at 2f2-f1), counts; level -25 dBm: -1.55 dBm (-1.36 at 2f1-f2, -1.55 at 2f2-f1), counts; level -20 dBm: -1.41 dBm (-1.22 at 2f1-f2, -1.41 at 2f2-f1), counts |
| tt | 4.6 | -2.21 | 4 of 5 levels clear the floor (-128.2 dB) by 20 dB; IM3 slope over 4 counting levels: 2.940 dB/dB at 2f1-f2, 2.936 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -2.89 dBm); level -35 dBm: -2.21 dBm (-2.00 at 2f1-f2, -2.21 at 2f2-f1), counts; level -30 dBm: -2.19 dBm (-1.98 at 2f1-f2, -2.19 at 2f2-f1), counts; level -25 dBm: -2.11 dBm (-1.91 at 2f1-f2, -2.11 at 2f2-f1), counts; level -20 dBm: -1.90 dBm (-1.71 at 2f1-f2, -1.90 at 2f2-f1), counts |
| tt | 4.9 | -2.84 | 5 of 5 levels clear the floor (-134.5 dB) by 20 dB; IM3 slope over 5 counting levels: 2.943 dB/dB at 2f1-f2, 2.938 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -2.84 dBm (-2.61 at 2f1-f2, -2.84 at 2f2-f1), counts; level -35 dBm: -2.80 dBm (-2.61 at 2f1-f2, -2.80 at 2f2-f1), counts; level -30 dBm: -2.76 dBm (-2.57 at 2f1-f2, -2.76 at 2f2-f1), counts; level -25 dBm: -2.66 dBm (-2.48 at 2f1-f2, -2.66 at 2f2-f1), counts; level -20 dBm: -2.37 dBm (-2.20 at 2f1-f2, -2.37 at 2f2-f1), counts |
| tt | 5.2 | -3.32 | 4 of 5 levels clear the floor (-126.6 dB) by 20 dB; IM3 slope over 4 counting levels: 2.902 dB/dB at 2f1-f2, 2.904 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -3.91 dBm); level -35 dBm: -3.32 dBm (-3.19 at 2f1-f2, -3.32 at 2f2-f1), counts; level -30 dBm: -3.30 dBm (-3.14 at 2f1-f2, -3.30 at 2f2-f1), counts; level -25 dBm: -3.19 dBm (-3.03 at 2f1-f2, -3.19 at 2f2-f1), counts; level -20 dBm: -2.81 dBm (-2.66 at 2f1-f2, -2.81 at 2f2-f1), counts |
| tt | 5.5 | -3.90 | 5 of 5 levels clear the floor (-139.8 dB) by 20 dB; IM3 slope over 5 counting levels: 2.919 dB/dB at 2f1-f2, 2.912 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -3.90 dBm (-3.70 at 2f1-f2, -3.90 at 2f2-f1), counts; level -35 dBm: -3.86 dBm (-3.70 at 2f1-f2, -3.86 at 2f2-f1), counts; level -30 dBm: -3.81 dBm (-3.66 at 2f1-f2, -3.81 at 2f2-f1), counts; level -25 dBm: -3.66 dBm (-3.52 at 2f1-f2, -3.66 at 2f2-f1), counts; level -20 dBm: -3.20 dBm (-3.07 at 2f1-f2, -3.20 at 2f2-f1), counts |
| tt | 5.8 | -4.26 | 4 of 5 levels clear the floor (-127.2 dB) by 20 dB; IM3 slope over 4 counting levels: 2.864 dB/dB at 2f1-f2, 2.866 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -4.72 dBm); level -35 dBm: -4.26 dBm (-4.19 at 2f1-f2, -4.26 at 2f2-f1), counts; level -30 dBm: -4.25 dBm (-4.15 at 2f1-f2, -4.25 at 2f2-f1), counts; level -25 dBm: -4.06 dBm (-3.96 at 2f1-f2, -4.06 at 2f2-f1), counts; level -20 dBm: -3.52 dBm (-3.43 at 2f1-f2, -3.52 at 2f2-f1), counts |
| tt | 6.1 | -4.62 | 4 of 5 levels clear the floor (-123.7 dB) by 20 dB; IM3 slope over 4 counting levels: 2.853 dB/dB at 2f1-f2, 2.846 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -5.28 dBm); level -35 dBm: -4.62 dBm (-4.53 at 2f1-f2, -4.62 at 2f2-f1), counts; level -30 dBm: -4.60 dBm (-4.52 at 2f1-f2, -4.60 at 2f2-f1), counts; level -25 dBm: -4.36 dBm (-4.30 at 2f1-f2, -4.36 at 2f2-f1), counts; level -20 dBm: -3.75 dBm (-3.70 at 2f1-f2, -3.75 at 2f2-f1), counts |
| tt | 6.4 | -4.83 | 5 of 5 levels clear the floor (-133.6 dB) by 20 dB; IM3 slope over 5 counting levels: 2.884 dB/dB at 2f1-f2, 2.882 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -4.83 dBm (-4.81 at 2f1-f2, -4.83 at 2f2-f1), counts; level -35 dBm: -4.82 dBm (-4.81 at 2f1-f2, -4.82 at 2f2-f1), counts; level -30 dBm: -4.79 dBm (-4.77 at 2f1-f2, -4.79 at 2f2-f1), counts; level -25 dBm: -4.54 dBm (-4.53 at 2f1-f2, -4.54 at 2f2-f1), counts; level -20 dBm: -3.88 dBm (-3.88 at 2f1-f2, -3.88 at 2f2-f1), counts |
| tt | 6.7 | -4.91 | 4 of 5 levels clear the floor (-127.2 dB) by 20 dB; IM3 slope over 4 counting levels: 2.833 dB/dB at 2f1-f2, 2.828 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -5.31 dBm); level -35 dBm: -4.91 dBm (-4.91 at 2f1-f2, -4.88 at 2f2-f1), counts; level -30 dBm: -4.86 dBm (-4.86 at 2f1-f2, -4.83 at 2f2-f1), counts; level -25 dBm: -4.63 dBm (-4.63 at 2f1-f2, -4.58 at 2f2-f1), counts; level -20 dBm: -3.95 dBm (-3.95 at 2f1-f2, -3.89 at 2f2-f1), counts |
| tt | 7.0 | -4.80 | 3 of 5 levels clear the floor (-108.3 dB) by 20 dB; IM3 slope over 3 counting levels: 2.760 dB/dB at 2f1-f2, 2.758 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -7.70 dBm); level -35 dBm: IM3 within 20 dB of the floor, not counted (bound -5.53 dBm); level -30 dBm: -4.80 dBm (-4.80 at 2f1-f2, -4.69 at 2f2-f1), counts; level -25 dBm: -4.57 dBm (-4.57 at 2f1-f2, -4.46 at 2f2-f1), counts; level -20 dBm: -3.90 dBm (-3.90 at 2f1-f2, -3.78 at 2f2-f1), counts |
| ss_hot | 3.1 | 0.22 | 3 of 5 levels clear the floor (-119.7 dB) by 20 dB; IM3 slope over 3 counting levels: 2.977 dB/dB at 2f1-f2, 2.995 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -2.87 dBm); level -35 dBm: IM3 within 20 dB of the floor, not counted (bound -0.40 dBm); level -30 dBm: 0.29 dBm (0.40 at 2f1-f2, 0.29 at 2f2-f1), counts; level -25 dBm: 0.25 dBm (0.43 at 2f1-f2, 0.25 at 2f2-f1), counts; level -20 dBm: 0.22 dBm (0.42 at 2f1-f2, 0.22 at 2f2-f1), counts |
| ss_hot | 3.4 | -0.34 | 4 of 5 levels clear the floor (-124.4 dB) by 20 dB; IM3 slope over 4 counting levels: 3.003 dB/dB at 2f1-f2, 2.965 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -2.30 dBm); level -35 dBm: -0.34 dBm (0.16 at 2f1-f2, -0.34 at 2f2-f1), counts; level -30 dBm: -0.23 dBm (0.06 at 2f1-f2, -0.23 at 2f2-f1), counts; level -25 dBm: -0.19 dBm (0.03 at 2f1-f2, -0.19 at 2f2-f1), counts; level -20 dBm: -0.19 dBm (0.02 at 2f1-f2, -0.19 at 2f2-f1), counts |
| ss_hot | 3.7 | -0.61 | 3 of 5 levels clear the floor (-121.9 dB) by 20 dB; IM3 slope over 3 counting levels: 2.963 dB/dB at 2f1-f2, 2.976 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -2.83 dBm); level -35 dBm: IM3 within 20 dB of the floor, not counted (bound -1.03 dBm); level -30 dBm: -0.61 dBm (-0.48 at 2f1-f2, -0.61 at 2f2-f1), counts; level -25 dBm: -0.61 dBm (-0.44 at 2f1-f2, -0.61 at 2f2-f1), counts; level -20 dBm: -0.60 dBm (-0.41 at 2f1-f2, -0.60 at 2f2-f1), counts |
| ss_hot | 4.0 | -1.23 | 4 of 5 levels clear the floor (-124.2 dB) by 20 dB; IM3 slope over 4 counting levels: 2.984 dB/dB at 2f1-f2, 2.960 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -2.76 dBm); level -35 dBm: -1.23 dBm (-0.83 at 2f1-f2, -1.23 at 2f2-f1), counts; level -30 dBm: -1.17 dBm (-0.90 at 2f1-f2, -1.17 at 2f2-f1), counts; level -25 dBm: -1.12 dBm (-0.90 at 2f1-f2, -1.12 at 2f2-f1), counts; level -20 dBm: -1.06 dBm (-0.85 at 2f1-f2, -1.06 at 2f2-f1), counts |
| ss_hot | 4.3 | -1.69 | 4 of 5 levels clear the floor (-124.6 dB) by 20 dB; IM3 slope over 4 counting levels: 2.953 dB/dB at 2f1-f2, 2.959 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -2.89 dBm); level -35 dBm: -1.69 dBm (-1.54 at 2f1-f2, -1.69 at 2f2-f1), counts; level -30 dBm: -1.68 dBm (-1.49 at 2f1-f2, -1.68 at 2f2-f1), counts; level -25 dBm: -1.64 dBm (-1.43 at 2f1-f2, -1.64 at 2f2-f1), counts; level -20 dBm: -1.53 dBm (-1.33 at 2f1-f2, -1.53 at 2f2-f1), counts |
| ss_hot | 4.6 | -2.26 | 4 of 5 levels clear the floor (-122.8 dB) by 20 dB; IM3 slope over 4 counting levels: 2.948 dB/dB at 2f1-f2, 2.944 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -3.54 dBm); level -35 dBm: -2.26 dBm (-2.03 at 2f1-f2, -2.26 at 2f2-f1), counts; level -30 dBm: -2.24 dBm (-2.02 at 2f1-f2, -2.24 at 2f2-f1), counts; level -25 dBm: -2.18 dBm (-1.97 at 2f1-f2, -2.18 at 2f2-f1), counts; level -20 dBm: -2.00 dBm (-1.80 at 2f1-f2, -2.00 at 2f2-f1), counts |
| ss_hot | 4.9 | -2.84 | 4 of 5 levels clear the floor (-127.9 dB) by 20 dB; IM3 slope over 4 counting levels: 2.930 dB/dB at 2f1-f2, 2.924 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -3.55 dBm); level -35 dBm: -2.84 dBm (-2.62 at 2f1-f2, -2.84 at 2f2-f1), counts; level -30 dBm: -2.79 dBm (-2.59 at 2f1-f2, -2.79 at 2f2-f1), counts; level -25 dBm: -2.71 dBm (-2.52 at 2f1-f2, -2.71 at 2f2-f1), counts; level -20 dBm: -2.46 dBm (-2.27 at 2f1-f2, -2.46 at 2f2-f1), counts |
| ss_hot | 5.2 | -3.32 | 4 of 5 levels clear the floor (-121.4 dB) by 20 dB; IM3 slope over 4 counting levels: 2.909 dB/dB at 2f1-f2, 2.913 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -4.44 dBm); level -35 dBm: -3.32 dBm (-3.19 at 2f1-f2, -3.32 at 2f2-f1), counts; level -30 dBm: -3.31 dBm (-3.15 at 2f1-f2, -3.31 at 2f2-f1), counts; level -25 dBm: -3.20 dBm (-3.04 at 2f1-f2, -3.20 at 2f2-f1), counts; level -20 dBm: -2.87 dBm (-2.71 at 2f1-f2, -2.87 at 2f2-f1), counts |
| ss_hot | 5.5 | -3.91 | 5 of 5 levels clear the floor (-133.6 dB) by 20 dB; IM3 slope over 5 counting levels: 2.929 dB/dB at 2f1-f2, 2.914 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -3.91 dBm (-3.62 at 2f1-f2, -3.91 at 2f2-f1), counts; level -35 dBm: -3.85 dBm (-3.65 at 2f1-f2, -3.85 at 2f2-f1), counts; level -30 dBm: -3.81 dBm (-3.65 at 2f1-f2, -3.81 at 2f2-f1), counts; level -25 dBm: -3.66 dBm (-3.51 at 2f1-f2, -3.66 at 2f2-f1), counts; level -20 dBm: -3.24 dBm (-3.11 at 2f1-f2, -3.24 at 2f2-f1), counts |
| ss_hot | 5.8 | -4.21 | 4 of 5 levels clear the floor (-122.1 dB) by 20 dB; IM3 slope over 4 counting levels: 2.872 dB/dB at 2f1-f2, 2.874 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -5.09 dBm); level -35 dBm: -4.21 dBm (-4.15 at 2f1-f2, -4.21 at 2f2-f1), counts; level -30 dBm: -4.21 dBm (-4.11 at 2f1-f2, -4.21 at 2f2-f1), counts; level -25 dBm: -4.02 dBm (-3.92 at 2f1-f2, -4.02 at 2f2-f1), counts; level -20 dBm: -3.54 dBm (-3.44 at 2f1-f2, -3.54 at 2f2-f1), counts |
| ss_hot | 6.1 | -4.56 | 4 of 5 levels clear the floor (-123.0 dB) by 20 dB; IM3 slope over 4 counting levels: 2.862 dB/dB at 2f1-f2, 2.853 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -5.37 dBm); level -35 dBm: -4.56 dBm (-4.45 at 2f1-f2, -4.56 at 2f2-f1), counts; level -30 dBm: -4.53 dBm (-4.43 at 2f1-f2, -4.53 at 2f2-f1), counts; level -25 dBm: -4.31 dBm (-4.24 at 2f1-f2, -4.31 at 2f2-f1), counts; level -20 dBm: -3.75 dBm (-3.69 at 2f1-f2, -3.75 at 2f2-f1), counts |
| ss_hot | 6.4 | -4.73 | 4 of 5 levels clear the floor (-122.7 dB) by 20 dB; IM3 slope over 4 counting levels: 2.847 dB/dB at 2f1-f2, 2.843 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -5.49 dBm); level -35 dBm: -4.73 dBm (-4.71 at 2f1-f2, -4.73 at 2f2-f1), counts; level -30 dBm: -4.69 dBm (-4.68 at 2f1-f2, -4.69 at 2f2-f1), counts; level -25 dBm: -4.45 dBm (-4.45 at 2f1-f2, -4.45 at 2f2-f1), counts; level -20 dBm: -3.86 dBm (-3.86 at 2f1-f2, -3.85 at 2f2-f1), counts |
| ss_hot | 6.7 | -4.77 | 4 of 5 levels clear the floor (-122.9 dB) by 20 dB; IM3 slope over 4 counting levels: 2.845 dB/dB at 2f1-f2, 2.838 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -5.55 dBm); level -35 dBm: -4.77 dBm (-4.77 at 2f1-f2, -4.77 at 2f2-f1), counts; level -30 dBm: -4.73 dBm (-4.73 at 2f1-f2, -4.71 at 2f2-f1), counts; level -25 dBm: -4.51 dBm (-4.51 at 2f1-f2, -4.47 at 2f2-f1), counts; level -20 dBm: -3.91 dBm (-3.91 at 2f1-f2, -3.85 at 2f2-f1), counts |
| ss_hot | 7.0 | -4.66 | 3 of 5 levels clear the floor (-112.1 dB) by 20 dB; IM3 slope over 3 counting levels: 2.777 dB/dB at 2f1-f2, 2.774 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -6.97 dBm); level -35 dBm: IM3 within 20 dB of the floor, not counted (bound -5.22 dBm); level -30 dBm: -4.66 dBm (-4.66 at 2f1-f2, -4.55 at 2f2-f1), counts; level -25 dBm: -4.43 dBm (-4.43 at 2f1-f2, -4.33 at 2f2-f1), counts; level -20 dBm: -3.84 dBm (-3.84 at 2f1-f2, -3.72 at 2f2-f1), counts |
| ff_cold | 3.1 | 0.55 | 4 of 5 levels clear the floor (-127.7 dB) by 20 dB; IM3 slope over 4 counting levels: 2.980 dB/dB at 2f1-f2, 2.992 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -0.69 dBm); level -35 dBm: 0.59 dBm (0.70 at 2f1-f2, 0.59 at 2f2-f1), counts; level -30 dBm: 0.56 dBm (0.73 at 2f1-f2, 0.56 at 2f2-f1), counts; level -25 dBm: 0.56 dBm (0.75 at 2f1-f2, 0.56 at 2f2-f1), counts; level -20 dBm: 0.55 dBm (0.76 at 2f1-f2, 0.55 at 2f2-f1), counts |
| ff_cold | 3.4 | 0.03 | 4 of 5 levels clear the floor (-135.2 dB) by 20 dB; IM3 slope over 4 counting levels: 2.983 dB/dB at 2f1-f2, 2.976 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -0.55 dBm); level -35 dBm: 0.03 dBm (0.29 at 2f1-f2, 0.03 at 2f2-f1), counts; level -30 dBm: 0.06 dBm (0.27 at 2f1-f2, 0.06 at 2f2-f1), counts; level -25 dBm: 0.09 dBm (0.29 at 2f1-f2, 0.09 at 2f2-f1), counts; level -20 dBm: 0.11 dBm (0.31 at 2f1-f2, 0.11 at 2f2-f1), counts |
| ff_cold | 3.7 | -0.40 | 4 of 5 levels clear the floor (-133.7 dB) by 20 dB; IM3 slope over 4 counting levels: 2.969 dB/dB at 2f1-f2, 2.977 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -0.90 dBm); level -35 dBm: -0.40 dBm (-0.27 at 2f1-f2, -0.40 at 2f2-f1), counts; level -30 dBm: -0.40 dBm (-0.23 at 2f1-f2, -0.40 at 2f2-f1), counts; level -25 dBm: -0.38 dBm (-0.20 at 2f1-f2, -0.38 at 2f2-f1), counts; level -20 dBm: -0.33 dBm (-0.14 at 2f1-f2, -0.33 at 2f2-f1), counts |
| ff_cold | 4.0 | -1.03 | 5 of 5 levels clear the floor (-136.4 dB) by 20 dB; IM3 slope over 5 counting levels: 2.982 dB/dB at 2f1-f2, 2.967 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -1.03 dBm (-0.67 at 2f1-f2, -1.03 at 2f2-f1), counts; level -35 dBm: -0.97 dBm (-0.73 at 2f1-f2, -0.97 at 2f2-f1), counts; level -30 dBm: -0.94 dBm (-0.73 at 2f1-f2, -0.94 at 2f2-f1), counts; level -25 dBm: -0.90 dBm (-0.70 at 2f1-f2, -0.90 at 2f2-f1), counts; level -20 dBm: -0.80 dBm (-0.61 at 2f1-f2, -0.80 at 2f2-f1), counts |
| ff_cold | 4.3 | -1.53 | 5 of 5 levels clear the floor (-137.7 dB) by 20 dB; IM3 slope over 5 counting levels: 2.962 dB/dB at 2f1-f2, 2.964 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -1.53 dBm (-1.36 at 2f1-f2, -1.53 at 2f2-f1), counts; level -35 dBm: -1.52 dBm (-1.34 at 2f1-f2, -1.52 at 2f2-f1), counts; level -30 dBm: -1.50 dBm (-1.30 at 2f1-f2, -1.50 at 2f2-f1), counts; level -25 dBm: -1.44 dBm (-1.24 at 2f1-f2, -1.44 at 2f2-f1), counts; level -20 dBm: -1.30 dBm (-1.10 at 2f1-f2, -1.30 at 2f2-f1), counts |
| ff_cold | 4.6 | -2.13 | 5 of 5 levels clear the floor (-135.0 dB) by 20 dB; IM3 slope over 5 counting levels: 2.956 dB/dB at 2f1-f2, 2.953 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -2.13 dBm (-1.91 at 2f1-f2, -2.13 at 2f2-f1), counts; level -35 dBm: -2.12 dBm (-1.91 at 2f1-f2, -2.12 at 2f2-f1), counts; level -30 dBm: -2.09 dBm (-1.89 at 2f1-f2, -2.09 at 2f2-f1), counts; level -25 dBm: -2.00 dBm (-1.81 at 2f1-f2, -2.00 at 2f2-f1), counts; level -20 dBm: -1.79 dBm (-1.61 at 2f1-f2, -1.79 at 2f2-f1), counts |
| ff_cold | 4.9 | -2.73 | 5 of 5 levels clear the floor (-145.7 dB) by 20 dB; IM3 slope over 5 counting levels: 2.942 dB/dB at 2f1-f2, 2.940 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -2.73 dBm (-2.54 at 2f1-f2, -2.73 at 2f2-f1), counts; level -35 dBm: -2.71 dBm (-2.53 at 2f1-f2, -2.71 at 2f2-f1), counts; level -30 dBm: -2.68 dBm (-2.49 at 2f1-f2, -2.68 at 2f2-f1), counts; level -25 dBm: -2.57 dBm (-2.40 at 2f1-f2, -2.57 at 2f2-f1), counts; level -20 dBm: -2.28 dBm (-2.11 at 2f1-f2, -2.28 at 2f2-f1), counts |
| ff_cold | 5.2 | -3.27 | 5 of 5 levels clear the floor (-132.3 dB) by 20 dB; IM3 slope over 5 counting levels: 2.925 dB/dB at 2f1-f2, 2.931 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -3.26 dBm (-3.17 at 2f1-f2, -3.26 at 2f2-f1), counts; level -35 dBm: -3.27 dBm (-3.13 at 2f1-f2, -3.27 at 2f2-f1), counts; level -30 dBm: -3.23 dBm (-3.07 at 2f1-f2, -3.23 at 2f2-f1), counts; level -25 dBm: -3.12 dBm (-2.96 at 2f1-f2, -3.12 at 2f2-f1), counts; level -20 dBm: -2.74 dBm (-2.58 at 2f1-f2, -2.74 at 2f2-f1), counts |
| ff_cold | 5.5 | -3.83 | 5 of 5 levels clear the floor (-139.9 dB) by 20 dB; IM3 slope over 5 counting levels: 2.914 dB/dB at 2f1-f2, 2.913 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -3.83 dBm (-3.69 at 2f1-f2, -3.83 at 2f2-f1), counts; level -35 dBm: -3.81 dBm (-3.67 at 2f1-f2, -3.81 at 2f2-f1), counts; level -30 dBm: -3.76 dBm (-3.62 at 2f1-f2, -3.76 at 2f2-f1), counts; level -25 dBm: -3.62 dBm (-3.48 at 2f1-f2, -3.62 at 2f2-f1), counts; level -20 dBm: -3.14 dBm (-3.01 at 2f1-f2, -3.14 at 2f2-f1), counts |
| ff_cold | 5.8 | -4.27 | 5 of 5 levels clear the floor (-134.2 dB) by 20 dB; IM3 slope over 5 counting levels: 2.898 dB/dB at 2f1-f2, 2.900 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -4.27 dBm (-4.20 at 2f1-f2, -4.27 at 2f2-f1), counts; level -35 dBm: -4.26 dBm (-4.16 at 2f1-f2, -4.26 at 2f2-f1), counts; level -30 dBm: -4.22 dBm (-4.12 at 2f1-f2, -4.22 at 2f2-f1), counts; level -25 dBm: -4.03 dBm (-3.93 at 2f1-f2, -4.03 at 2f2-f1), counts; level -20 dBm: -3.47 dBm (-3.38 at 2f1-f2, -3.47 at 2f2-f1), counts |
| ff_cold | 6.1 | -4.62 | 4 of 5 levels clear the floor (-118.2 dB) by 20 dB; IM3 slope over 4 counting levels: 2.846 dB/dB at 2f1-f2, 2.842 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -5.68 dBm); level -35 dBm: -4.62 dBm (-4.55 at 2f1-f2, -4.62 at 2f2-f1), counts; level -30 dBm: -4.59 dBm (-4.52 at 2f1-f2, -4.59 at 2f2-f1), counts; level -25 dBm: -4.36 dBm (-4.30 at 2f1-f2, -4.36 at 2f2-f1), counts; level -20 dBm: -3.72 dBm (-3.67 at 2f1-f2, -3.72 at 2f2-f1), counts |
| ff_cold | 6.4 | -4.86 | 5 of 5 levels clear the floor (-142.3 dB) by 20 dB; IM3 slope over 5 counting levels: 2.881 dB/dB at 2f1-f2, 2.878 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -4.86 dBm (-4.83 at 2f1-f2, -4.86 at 2f2-f1), counts; level -35 dBm: -4.84 dBm (-4.82 at 2f1-f2, -4.84 at 2f2-f1), counts; level -30 dBm: -4.80 dBm (-4.80 at 2f1-f2, -4.80 at 2f2-f1), counts; level -25 dBm: -4.56 dBm (-4.55 at 2f1-f2, -4.56 at 2f2-f1), counts; level -20 dBm: -3.87 dBm (-3.87 at 2f1-f2, -3.86 at 2f2-f1), counts |
| ff_cold | 6.7 | -4.96 | 4 of 5 levels clear the floor (-126.0 dB) by 20 dB; IM3 slope over 4 counting levels: 2.826 dB/dB at 2f1-f2, 2.824 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -5.37 dBm); level -35 dBm: -4.96 dBm (-4.96 at 2f1-f2, -4.91 at 2f2-f1), counts; level -30 dBm: -4.91 dBm (-4.91 at 2f1-f2, -4.86 at 2f2-f1), counts; level -25 dBm: -4.66 dBm (-4.66 at 2f1-f2, -4.61 at 2f2-f1), counts; level -20 dBm: -3.95 dBm (-3.95 at 2f1-f2, -3.89 at 2f2-f1), counts |
| ff_cold | 7.0 | -4.86 | 3 of 5 levels clear the floor (-111.0 dB) by 20 dB; IM3 slope over 3 counting levels: 2.751 dB/dB at 2f1-f2, 2.750 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -6.98 dBm); level -35 dBm: IM3 within 20 dB of the floor, not counted (bound -5.36 dBm); level -30 dBm: -4.86 dBm (-4.86 at 2f1-f2, -4.75 at 2f2-f1), counts; level -25 dBm: -4.63 dBm (-4.63 at 2f1-f2, -4.52 at 2f2-f1), counts; level -20 dBm: -3.91 dBm (-3.91 at 2f1-f2, -3.79 at 2f2-f1), counts |
```
