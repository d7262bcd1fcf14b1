# IIP3 of the Verilog-A model against frequency

Written by `tclsh scripts/record.tcl` (a make target of the Makefile); not edited.

- command: `tclsh scripts/model_runs.tcl iip3-sweep -corners tt ss_hot ff_cold -csv runs/iip3_sweep.csv`
- commit: 91bebb9
- date: 2026-12-24 10:28 UTC
- wall time: 192 s
- exit status: 0

```
fit at tt: model tt: p_gin=0.012537, p_cx=5.2048e-13, p_n0=2.8043, p_fq=1.4525e+10, p_gq0=0.0075223, p_f1=1.2198e+10, p_g20=0.06301, p_f2=2.4012e+10, p_gs=0.00252, p_cs=3.3913e-13, p_gd6=0.034892, p_cd6=1.7565e-12, p_a2x=-0.00080342, p_a3x=-0.16472, p_a2s=0.11871, p_a3s=-0.52759, p_b2s=-0.0043265, p_b3s=0.0069474, p_i0s=0.011354, p_ms=0.6, p_vks=0.17, p_vovs=0.14775, p_gamma=1, p_gm2n=0.062028, p_gm4=0.0039522, p_kshare=0.734, p_rsn=700, p_rsp=700, p_rb=2200, s21_5g_db=13.035 and 8 more
fit at ss_hot: model ss_hot: p_gin=0.010861, p_cx=5.1198e-13, p_n0=2.7668, p_fq=1.2627e+10, p_gq0=0.0061248, p_f1=1.1406e+10, p_g20=0.054367, p_f2=2.1362e+10, p_gs=0.002462, p_cs=3.3782e-13, p_gd6=0.029857, p_cd6=1.8528e-12, p_a2x=-0.001498, p_a3x=-0.12492, p_a2s=0.073501, p_a3s=-0.43098, p_b2s=-0.0049654, p_b3s=0.0084352, p_i0s=0.010495, p_ms=0.47, p_vks=0.15, p_vovs=0.18895, p_gamma=1, p_gm2n=0.053381, p_gm4=0.0033813, p_kshare=0.70454, p_rsn=700, p_rsp=700, p_rb=2200, s21_5g_db=12.059 and 8 more
fit at ff_cold: model ff_cold: p_gin=0.01437, p_cx=5.3877e-13, p_n0=2.8499, p_fq=1.6027e+10, p_gq0=0.0089199, p_f1=1.3705e+10, p_g20=0.071139, p_f2=2.6332e+10, p_gs=0.0025143, p_cs=3.3948e-13, p_gd6=0.041852, p_cd6=1.6774e-12, p_a2x=0.0015465, p_a3x=-0.22373, p_a2s=0.16421, p_a3s=-0.66541, p_b2s=-0.0038986, p_b3s=0.0059745, p_i0s=0.012303, p_ms=0.675, p_vks=0.19, p_vovs=0.13669, p_gamma=1, p_gm2n=0.070119, p_gm4=0.0044687, p_kshare=0.7516, p_rsn=700, p_rsp=700, p_rb=2200, s21_5g_db=13.727 and 8 more

| corner | fc (GHz) | IIP3 (dBm), model | note |
|---|---|---|---|
| tt | 3.1 | -1.56 | 4 of 5 levels clear the floor (-123.8 dB) by 20 dB; IM3 slope over 4 counting levels: 3.048 dB/dB at 2f1-f2, 3.061 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -2.48 dBm); level -35 dBm: -0.93 dBm (-0.86 at 2f1-f2, -0.93 at 2f2-f1), counts; level -30 dBm: -1.03 dBm (-0.88 at 2f1-f2, -1.03 at 2f2-f1), counts; level -25 dBm: -1.18 dBm (-1.01 at 2f1-f2, -1.18 at 2f2-f1), counts; level -20 dBm: -1.56 dBm (-1.38 at 2f1-f2, -1.56 at 2f2-f1), counts |
| tt | 3.4 | -2.05 | 4 of 5 levels clear the floor (-128.9 dB) by 20 dB; IM3 slope over 4 counting levels: 3.056 dB/dB at 2f1-f2, 3.041 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -2.45 dBm); level -35 dBm: -1.57 dBm (-1.26 at 2f1-f2, -1.57 at 2f2-f1), counts; level -30 dBm: -1.57 dBm (-1.35 at 2f1-f2, -1.57 at 2f2-f1), counts; level -25 dBm: -1.69 dBm (-1.50 at 2f1-f2, -1.69 at 2f2-f1), counts; level -20 dBm: -2.05 dBm (-1.87 at 2f1-f2, -2.05 at 2f2-f1), counts |
| tt | 3.7 | -2.56 | 4 of 5 levels clear the floor (-125.4 dB) by 20 dB; IM3 slope over 4 counting levels: 3.037 dB/dB at 2f1-f2, 3.050 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -3.02 dBm); level -35 dBm: -1.99 dBm (-1.90 at 2f1-f2, -1.99 at 2f2-f1), counts; level -30 dBm: -2.07 dBm (-1.91 at 2f1-f2, -2.07 at 2f2-f1), counts; level -25 dBm: -2.22 dBm (-2.04 at 2f1-f2, -2.22 at 2f2-f1), counts; level -20 dBm: -2.56 dBm (-2.38 at 2f1-f2, -2.56 at 2f2-f1), counts |
| tt | 4.0 | -3.12 | 4 of 5 levels clear the floor (-129.4 dB) by 20 dB; IM3 slope over 4 counting levels: 3.044 dB/dB at 2f1-f2, 3.033 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -3.25 dBm); level -35 dBm: -2.65 dBm (-2.37 at 2f1-f2, -2.65 at 2f2-f1), counts; level -30 dBm: -2.67 dBm (-2.45 at 2f1-f2, -2.67 at 2f2-f1), counts; level -25 dBm: -2.80 dBm (-2.60 at 2f1-f2, -2.80 at 2f2-f1), counts; level -20 dBm: -3.12 dBm (-2.92 at 2f1-f2, -3.12 at 2f2-f1), counts |
| tt | 4.3 | -3.68 | 4 of 5 levels clear the floor (-128.7 dB) by 20 dB; IM3 slope over 4 counting levels: 3.027 dB/dB at 2f1-f2, 3.030 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -3.70 dBm); level -35 dBm: -3.21 dBm (-3.04 at 2f1-f2, -3.21 at 2f2-f1), counts; level -30 dBm: -3.26 dBm (-3.07 at 2f1-f2, -3.26 at 2f2-f1), counts; level -25 dBm: -3.41 dBm (-3.22 at 2f1-f2, -3.41 at 2f2-f1), counts; level -20 dBm: -3.68 dBm (-3.49 at 2f1-f2, -3.68 at 2f2-f1), counts |
| tt | 4.6 | -4.24 | 4 of 5 levels clear the floor (-127.0 dB) by 20 dB; IM3 slope over 4 counting levels: 3.021 dB/dB at 2f1-f2, 3.018 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -4.36 dBm); level -35 dBm: -3.83 dBm (-3.62 at 2f1-f2, -3.83 at 2f2-f1), counts; level -30 dBm: -3.87 dBm (-3.67 at 2f1-f2, -3.87 at 2f2-f1), counts; level -25 dBm: -4.03 dBm (-3.84 at 2f1-f2, -4.03 at 2f2-f1), counts; level -20 dBm: -4.24 dBm (-4.05 at 2f1-f2, -4.24 at 2f2-f1), counts |
| tt | 4.9 | -4.77 | 5 of 5 levels clear the floor (-142.9 dB) by 20 dB; IM3 slope over 5 counting levels: 3.007 dB/dB at 2f1-f2, 3.004 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -4.42 dBm (-4.22 at 2f1-f2, -4.42 at 2f2-f1), counts; level -35 dBm: -4.42 dBm (-4.24 at 2f1-f2, -4.42 at 2f2-f1), counts; level -30 dBm: -4.47 dBm (-4.28 at 2f1-f2, -4.47 at 2f2-f1), counts; level -25 dBm: -4.62 dBm (-4.45 at 2f1-f2, -4.62 at 2f2-f1), counts; level -20 dBm: -4.77 dBm (-4.59 at 2f1-f2, -4.77 at 2f2-f1), counts |
| tt | 5.2 | -5.24 | 4 of 5 levels clear the floor (-125.0 dB) by 20 dB; IM3 slope over 4 counting levels: 2.989 dB/dB at 2f1-f2, 2.990 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -5.44 dBm); level -35 dBm: -4.95 dBm (-4.81 at 2f1-f2, -4.95 at 2f2-f1), counts; level -30 dBm: -5.02 dBm (-4.87 at 2f1-f2, -5.02 at 2f2-f1), counts; level -25 dBm: -5.17 dBm (-5.02 at 2f1-f2, -5.17 at 2f2-f1), counts; level -20 dBm: -5.24 dBm (-5.09 at 2f1-f2, -5.24 at 2f2-f1), counts |
| tt | 5.5 | -5.65 | 5 of 5 levels clear the floor (-135.1 dB) by 20 dB; IM3 slope over 5 counting levels: 2.986 dB/dB at 2f1-f2, 2.981 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -5.46 dBm (-5.28 at 2f1-f2, -5.46 at 2f2-f1), counts; level -35 dBm: -5.46 dBm (-5.32 at 2f1-f2, -5.46 at 2f2-f1), counts; level -30 dBm: -5.53 dBm (-5.40 at 2f1-f2, -5.53 at 2f2-f1), counts; level -25 dBm: -5.65 dBm (-5.52 at 2f1-f2, -5.65 at 2f2-f1), counts; level -20 dBm: -5.64 dBm (-5.51 at 2f1-f2, -5.64 at 2f2-f1), counts |
| tt | 5.8 | -6.03 | 5 of 5 levels clear the floor (-126.1 dB) by 20 dB; IM3 slope over 5 counting levels: 2.969 dB/dB at 2f1-f2, 2.974 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -5.80 dBm (-5.77 at 2f1-f2, -5.80 at 2f2-f1), counts; level -35 dBm: -5.84 dBm (-5.77 at 2f1-f2, -5.84 at 2f2-f1), counts; level -30 dBm: -5.93 dBm (-5.84 at 2f1-f2, -5.93 at 2f2-f1), counts; level -25 dBm: -6.03 dBm (-5.94 at 2f1-f2, -6.03 at 2f2-f1), counts; level -20 dBm: -5.94 dBm (-5.85 at 2f1-f2, -5.94 at 2f2-f1), counts |
| tt | 6.1 | -6.29 | 4 of 5 levels clear the floor (-123.0 dB) by 20 dB; IM3 slope over 4 counting levels: 2.940 dB/dB at 2f1-f2, 2.937 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -6.63 dBm); level -35 dBm: -6.15 dBm (-6.08 at 2f1-f2, -6.15 at 2f2-f1), counts; level -30 dBm: -6.20 dBm (-6.15 at 2f1-f2, -6.20 at 2f2-f1), counts; level -25 dBm: -6.29 dBm (-6.24 at 2f1-f2, -6.29 at 2f2-f1), counts; level -20 dBm: -6.15 dBm (-6.10 at 2f1-f2, -6.15 at 2f2-f1), counts |
| tt | 6.4 | -6.42 | 5 of 5 levels clear the floor (-132.5 dB) by 20 dB; IM3 slope over 5 counting levels: 2.955 dB/dB at 2f1-f2, 2.957 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -6.24 dBm (-6.24 at 2f1-f2, -6.22 at 2f2-f1), counts; level -35 dBm: -6.28 dBm (-6.28 at 2f1-f2, -6.28 at 2f2-f1), counts; level -30 dBm: -6.34 dBm (-6.34 at 2f1-f2, -6.32 at 2f2-f1), counts; level -25 dBm: -6.42 dBm (-6.42 at 2f1-f2, -6.41 at 2f2-f1), counts; level -20 dBm: -6.24 dBm (-6.24 at 2f1-f2, -6.24 at 2f2-f1), counts |
| tt | 6.7 | -6.43 | 5 of 5 levels clear the floor (-127.6 dB) by 20 dB; IM3 slope over 5 counting levels: 2.961 dB/dB at 2f1-f2, 2.955 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -6.21 dBm (-6.20 at 2f1-f2, -6.21 at 2f2-f1), counts; level -35 dBm: -6.30 dBm (-6.30 at 2f1-f2, -6.26 at 2f2-f1), counts; level -30 dBm: -6.34 dBm (-6.34 at 2f1-f2, -6.28 at 2f2-f1), counts; level -25 dBm: -6.43 dBm (-6.43 at 2f1-f2, -6.38 at 2f2-f1), counts; level -20 dBm: -6.26 dBm (-6.26 at 2f1-f2, -6.21 at 2f2-f1), counts |
| tt | 7.0 | -6.29 | 3 of 5 levels clear the floor (-105.3 dB) by 20 dB; IM3 slope over 3 counting levels: 2.898 dB/dB at 2f1-f2, 2.903 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -9.18 dBm); level -35 dBm: IM3 within 20 dB of the floor, not counted (bound -6.89 dBm); level -30 dBm: -6.19 dBm (-6.19 at 2f1-f2, -6.06 at 2f2-f1), counts; level -25 dBm: -6.29 dBm (-6.29 at 2f1-f2, -6.18 at 2f2-f1), counts; level -20 dBm: -6.15 dBm (-6.15 at 2f1-f2, -6.05 at 2f2-f1), counts |
| ss_hot | 3.1 | -1.53 | 3 of 5 levels clear the floor (-117.9 dB) by 20 dB; IM3 slope over 3 counting levels: 3.042 dB/dB at 2f1-f2, 3.052 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -3.93 dBm); level -35 dBm: IM3 within 20 dB of the floor, not counted (bound -1.66 dBm); level -30 dBm: -1.13 dBm (-0.99 at 2f1-f2, -1.13 at 2f2-f1), counts; level -25 dBm: -1.26 dBm (-1.08 at 2f1-f2, -1.26 at 2f2-f1), counts; level -20 dBm: -1.53 dBm (-1.35 at 2f1-f2, -1.53 at 2f2-f1), counts |
| ss_hot | 3.4 | -2.02 | 4 of 5 levels clear the floor (-124.9 dB) by 20 dB; IM3 slope over 4 counting levels: 3.043 dB/dB at 2f1-f2, 3.016 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -3.16 dBm); level -35 dBm: -1.73 dBm (-1.32 at 2f1-f2, -1.73 at 2f2-f1), counts; level -30 dBm: -1.69 dBm (-1.42 at 2f1-f2, -1.69 at 2f2-f1), counts; level -25 dBm: -1.77 dBm (-1.56 at 2f1-f2, -1.77 at 2f2-f1), counts; level -20 dBm: -2.02 dBm (-1.82 at 2f1-f2, -2.02 at 2f2-f1), counts |
| ss_hot | 3.7 | -2.53 | 4 of 5 levels clear the floor (-120.8 dB) by 20 dB; IM3 slope over 4 counting levels: 3.013 dB/dB at 2f1-f2, 3.036 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -3.92 dBm); level -35 dBm: -2.06 dBm (-2.04 at 2f1-f2, -2.06 at 2f2-f1), counts; level -30 dBm: -2.16 dBm (-2.01 at 2f1-f2, -2.16 at 2f2-f1), counts; level -25 dBm: -2.29 dBm (-2.10 at 2f1-f2, -2.29 at 2f2-f1), counts; level -20 dBm: -2.53 dBm (-2.33 at 2f1-f2, -2.53 at 2f2-f1), counts |
| ss_hot | 4.0 | -3.08 | 4 of 5 levels clear the floor (-124.1 dB) by 20 dB; IM3 slope over 4 counting levels: 3.029 dB/dB at 2f1-f2, 3.012 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -3.92 dBm); level -35 dBm: -2.78 dBm (-2.44 at 2f1-f2, -2.78 at 2f2-f1), counts; level -30 dBm: -2.78 dBm (-2.53 at 2f1-f2, -2.78 at 2f2-f1), counts; level -25 dBm: -2.89 dBm (-2.66 at 2f1-f2, -2.89 at 2f2-f1), counts; level -20 dBm: -3.08 dBm (-2.87 at 2f1-f2, -3.08 at 2f2-f1), counts |
| ss_hot | 4.3 | -3.64 | 4 of 5 levels clear the floor (-123.2 dB) by 20 dB; IM3 slope over 4 counting levels: 3.006 dB/dB at 2f1-f2, 3.012 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -4.29 dBm); level -35 dBm: -3.31 dBm (-3.15 at 2f1-f2, -3.31 at 2f2-f1), counts; level -30 dBm: -3.36 dBm (-3.17 at 2f1-f2, -3.36 at 2f2-f1), counts; level -25 dBm: -3.49 dBm (-3.29 at 2f1-f2, -3.49 at 2f2-f1), counts; level -20 dBm: -3.64 dBm (-3.44 at 2f1-f2, -3.64 at 2f2-f1), counts |
| ss_hot | 4.6 | -4.20 | 4 of 5 levels clear the floor (-121.2 dB) by 20 dB; IM3 slope over 4 counting levels: 3.004 dB/dB at 2f1-f2, 2.999 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -5.01 dBm); level -35 dBm: -3.93 dBm (-3.70 at 2f1-f2, -3.93 at 2f2-f1), counts; level -30 dBm: -3.98 dBm (-3.76 at 2f1-f2, -3.98 at 2f2-f1), counts; level -25 dBm: -4.10 dBm (-3.90 at 2f1-f2, -4.10 at 2f2-f1), counts; level -20 dBm: -4.20 dBm (-4.00 at 2f1-f2, -4.20 at 2f2-f1), counts |
| ss_hot | 4.9 | -4.71 | 4 of 5 levels clear the floor (-128.6 dB) by 20 dB; IM3 slope over 4 counting levels: 2.987 dB/dB at 2f1-f2, 2.984 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -4.96 dBm); level -35 dBm: -4.52 dBm (-4.32 at 2f1-f2, -4.52 at 2f2-f1), counts; level -30 dBm: -4.57 dBm (-4.37 at 2f1-f2, -4.57 at 2f2-f1), counts; level -25 dBm: -4.68 dBm (-4.49 at 2f1-f2, -4.68 at 2f2-f1), counts; level -20 dBm: -4.71 dBm (-4.53 at 2f1-f2, -4.71 at 2f2-f1), counts |
| ss_hot | 5.2 | -5.21 | 4 of 5 levels clear the floor (-121.2 dB) by 20 dB; IM3 slope over 4 counting levels: 2.971 dB/dB at 2f1-f2, 2.970 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -5.82 dBm); level -35 dBm: -5.04 dBm (-4.88 at 2f1-f2, -5.04 at 2f2-f1), counts; level -30 dBm: -5.11 dBm (-4.95 at 2f1-f2, -5.11 at 2f2-f1), counts; level -25 dBm: -5.21 dBm (-5.05 at 2f1-f2, -5.21 at 2f2-f1), counts; level -20 dBm: -5.17 dBm (-5.01 at 2f1-f2, -5.17 at 2f2-f1), counts |
| ss_hot | 5.5 | -5.67 | 5 of 5 levels clear the floor (-132.4 dB) by 20 dB; IM3 slope over 5 counting levels: 2.974 dB/dB at 2f1-f2, 2.965 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -5.55 dBm (-5.32 at 2f1-f2, -5.55 at 2f2-f1), counts; level -35 dBm: -5.54 dBm (-5.36 at 2f1-f2, -5.54 at 2f2-f1), counts; level -30 dBm: -5.60 dBm (-5.45 at 2f1-f2, -5.60 at 2f2-f1), counts; level -25 dBm: -5.67 dBm (-5.53 at 2f1-f2, -5.67 at 2f2-f1), counts; level -20 dBm: -5.55 dBm (-5.42 at 2f1-f2, -5.55 at 2f2-f1), counts |
| ss_hot | 5.8 | -6.02 | 4 of 5 levels clear the floor (-120.7 dB) by 20 dB; IM3 slope over 4 counting levels: 2.933 dB/dB at 2f1-f2, 2.936 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -6.57 dBm); level -35 dBm: -5.89 dBm (-5.82 at 2f1-f2, -5.89 at 2f2-f1), counts; level -30 dBm: -5.97 dBm (-5.88 at 2f1-f2, -5.97 at 2f2-f1), counts; level -25 dBm: -6.02 dBm (-5.93 at 2f1-f2, -6.02 at 2f2-f1), counts; level -20 dBm: -5.84 dBm (-5.74 at 2f1-f2, -5.84 at 2f2-f1), counts |
| ss_hot | 6.1 | -6.27 | 4 of 5 levels clear the floor (-125.3 dB) by 20 dB; IM3 slope over 4 counting levels: 2.922 dB/dB at 2f1-f2, 2.918 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -6.59 dBm); level -35 dBm: -6.18 dBm (-6.11 at 2f1-f2, -6.18 at 2f2-f1), counts; level -30 dBm: -6.23 dBm (-6.16 at 2f1-f2, -6.23 at 2f2-f1), counts; level -25 dBm: -6.27 dBm (-6.21 at 2f1-f2, -6.27 at 2f2-f1), counts; level -20 dBm: -6.03 dBm (-5.97 at 2f1-f2, -6.03 at 2f2-f1), counts |
| ss_hot | 6.4 | -6.37 | 4 of 5 levels clear the floor (-123.1 dB) by 20 dB; IM3 slope over 4 counting levels: 2.911 dB/dB at 2f1-f2, 2.914 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -6.79 dBm); level -35 dBm: -6.30 dBm (-6.30 at 2f1-f2, -6.28 at 2f2-f1), counts; level -30 dBm: -6.33 dBm (-6.33 at 2f1-f2, -6.33 at 2f2-f1), counts; level -25 dBm: -6.37 dBm (-6.37 at 2f1-f2, -6.37 at 2f2-f1), counts; level -20 dBm: -6.11 dBm (-6.10 at 2f1-f2, -6.11 at 2f2-f1), counts |
| ss_hot | 6.7 | -6.36 | 4 of 5 levels clear the floor (-116.3 dB) by 20 dB; IM3 slope over 4 counting levels: 2.917 dB/dB at 2f1-f2, 2.913 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -7.37 dBm); level -35 dBm: -6.27 dBm (-6.27 at 2f1-f2, -6.25 at 2f2-f1), counts; level -30 dBm: -6.32 dBm (-6.32 at 2f1-f2, -6.27 at 2f2-f1), counts; level -25 dBm: -6.36 dBm (-6.36 at 2f1-f2, -6.31 at 2f2-f1), counts; level -20 dBm: -6.11 dBm (-6.11 at 2f1-f2, -6.06 at 2f2-f1), counts |
| ss_hot | 7.0 | -6.20 | 4 of 5 levels clear the floor (-113.7 dB) by 20 dB; IM3 slope over 4 counting levels: 2.924 dB/dB at 2f1-f2, 2.927 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -7.66 dBm); level -35 dBm: -6.11 dBm (-6.11 at 2f1-f2, -5.99 at 2f2-f1), counts; level -30 dBm: -6.15 dBm (-6.15 at 2f1-f2, -6.03 at 2f2-f1), counts; level -25 dBm: -6.20 dBm (-6.20 at 2f1-f2, -6.09 at 2f2-f1), counts; level -20 dBm: -5.99 dBm (-5.99 at 2f1-f2, -5.89 at 2f2-f1), counts |
| ff_cold | 3.1 | -1.86 | 4 of 5 levels clear the floor (-126.7 dB) by 20 dB; IM3 slope over 4 counting levels: 3.061 dB/dB at 2f1-f2, 3.065 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -2.14 dBm); level -35 dBm: -1.20 dBm (-1.06 at 2f1-f2, -1.20 at 2f2-f1), counts; level -30 dBm: -1.27 dBm (-1.10 at 2f1-f2, -1.27 at 2f2-f1), counts; level -25 dBm: -1.44 dBm (-1.26 at 2f1-f2, -1.44 at 2f2-f1), counts; level -20 dBm: -1.86 dBm (-1.69 at 2f1-f2, -1.86 at 2f2-f1), counts |
| ff_cold | 3.4 | -2.35 | 4 of 5 levels clear the floor (-134.1 dB) by 20 dB; IM3 slope over 4 counting levels: 3.059 dB/dB at 2f1-f2, 3.053 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -2.19 dBm); level -35 dBm: -1.76 dBm (-1.54 at 2f1-f2, -1.76 at 2f2-f1), counts; level -30 dBm: -1.80 dBm (-1.60 at 2f1-f2, -1.80 at 2f2-f1), counts; level -25 dBm: -1.95 dBm (-1.77 at 2f1-f2, -1.95 at 2f2-f1), counts; level -20 dBm: -2.35 dBm (-2.17 at 2f1-f2, -2.35 at 2f2-f1), counts |
| ff_cold | 3.7 | -2.86 | 5 of 5 levels clear the floor (-135.4 dB) by 20 dB; IM3 slope over 5 counting levels: 3.030 dB/dB at 2f1-f2, 3.042 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -2.20 dBm (-2.15 at 2f1-f2, -2.20 at 2f2-f1), counts; level -35 dBm: -2.26 dBm (-2.12 at 2f1-f2, -2.26 at 2f2-f1), counts; level -30 dBm: -2.33 dBm (-2.15 at 2f1-f2, -2.33 at 2f2-f1), counts; level -25 dBm: -2.49 dBm (-2.31 at 2f1-f2, -2.49 at 2f2-f1), counts; level -20 dBm: -2.86 dBm (-2.68 at 2f1-f2, -2.86 at 2f2-f1), counts |
| ff_cold | 4.0 | -3.40 | 5 of 5 levels clear the floor (-136.0 dB) by 20 dB; IM3 slope over 5 counting levels: 3.037 dB/dB at 2f1-f2, 3.026 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -2.89 dBm (-2.59 at 2f1-f2, -2.89 at 2f2-f1), counts; level -35 dBm: -2.88 dBm (-2.65 at 2f1-f2, -2.88 at 2f2-f1), counts; level -30 dBm: -2.92 dBm (-2.72 at 2f1-f2, -2.92 at 2f2-f1), counts; level -25 dBm: -3.08 dBm (-2.88 at 2f1-f2, -3.08 at 2f2-f1), counts; level -20 dBm: -3.40 dBm (-3.21 at 2f1-f2, -3.40 at 2f2-f1), counts |
| ff_cold | 4.3 | -3.96 | 5 of 5 levels clear the floor (-136.9 dB) by 20 dB; IM3 slope over 5 counting levels: 3.022 dB/dB at 2f1-f2, 3.024 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -3.45 dBm (-3.28 at 2f1-f2, -3.45 at 2f2-f1), counts; level -35 dBm: -3.47 dBm (-3.29 at 2f1-f2, -3.47 at 2f2-f1), counts; level -30 dBm: -3.53 dBm (-3.33 at 2f1-f2, -3.53 at 2f2-f1), counts; level -25 dBm: -3.69 dBm (-3.50 at 2f1-f2, -3.69 at 2f2-f1), counts; level -20 dBm: -3.96 dBm (-3.77 at 2f1-f2, -3.96 at 2f2-f1), counts |
| ff_cold | 4.6 | -4.51 | 5 of 5 levels clear the floor (-133.3 dB) by 20 dB; IM3 slope over 5 counting levels: 3.017 dB/dB at 2f1-f2, 3.014 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -4.08 dBm (-3.87 at 2f1-f2, -4.08 at 2f2-f1), counts; level -35 dBm: -4.09 dBm (-3.90 at 2f1-f2, -4.09 at 2f2-f1), counts; level -30 dBm: -4.15 dBm (-3.95 at 2f1-f2, -4.15 at 2f2-f1), counts; level -25 dBm: -4.32 dBm (-4.14 at 2f1-f2, -4.32 at 2f2-f1), counts; level -20 dBm: -4.51 dBm (-4.33 at 2f1-f2, -4.51 at 2f2-f1), counts |
| ff_cold | 4.9 | -5.03 | 5 of 5 levels clear the floor (-145.2 dB) by 20 dB; IM3 slope over 5 counting levels: 3.004 dB/dB at 2f1-f2, 3.002 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -4.69 dBm (-4.50 at 2f1-f2, -4.69 at 2f2-f1), counts; level -35 dBm: -4.70 dBm (-4.52 at 2f1-f2, -4.70 at 2f2-f1), counts; level -30 dBm: -4.75 dBm (-4.58 at 2f1-f2, -4.75 at 2f2-f1), counts; level -25 dBm: -4.92 dBm (-4.75 at 2f1-f2, -4.92 at 2f2-f1), counts; level -20 dBm: -5.03 dBm (-4.86 at 2f1-f2, -5.03 at 2f2-f1), counts |
| ff_cold | 5.2 | -5.50 | 5 of 5 levels clear the floor (-131.4 dB) by 20 dB; IM3 slope over 5 counting levels: 2.991 dB/dB at 2f1-f2, 2.991 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -5.23 dBm (-5.10 at 2f1-f2, -5.23 at 2f2-f1), counts; level -35 dBm: -5.26 dBm (-5.11 at 2f1-f2, -5.26 at 2f2-f1), counts; level -30 dBm: -5.33 dBm (-5.18 at 2f1-f2, -5.33 at 2f2-f1), counts; level -25 dBm: -5.48 dBm (-5.33 at 2f1-f2, -5.48 at 2f2-f1), counts; level -20 dBm: -5.50 dBm (-5.35 at 2f1-f2, -5.50 at 2f2-f1), counts |
| ff_cold | 5.5 | -5.97 | 5 of 5 levels clear the floor (-138.3 dB) by 20 dB; IM3 slope over 5 counting levels: 2.978 dB/dB at 2f1-f2, 2.975 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -5.76 dBm (-5.61 at 2f1-f2, -5.76 at 2f2-f1), counts; level -35 dBm: -5.77 dBm (-5.64 at 2f1-f2, -5.77 at 2f2-f1), counts; level -30 dBm: -5.85 dBm (-5.72 at 2f1-f2, -5.85 at 2f2-f1), counts; level -25 dBm: -5.97 dBm (-5.84 at 2f1-f2, -5.97 at 2f2-f1), counts; level -20 dBm: -5.90 dBm (-5.78 at 2f1-f2, -5.90 at 2f2-f1), counts |
| ff_cold | 5.8 | -6.36 | 5 of 5 levels clear the floor (-132.7 dB) by 20 dB; IM3 slope over 5 counting levels: 2.962 dB/dB at 2f1-f2, 2.964 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -6.15 dBm (-6.08 at 2f1-f2, -6.15 at 2f2-f1), counts; level -35 dBm: -6.18 dBm (-6.10 at 2f1-f2, -6.18 at 2f2-f1), counts; level -30 dBm: -6.26 dBm (-6.17 at 2f1-f2, -6.26 at 2f2-f1), counts; level -25 dBm: -6.36 dBm (-6.27 at 2f1-f2, -6.36 at 2f2-f1), counts; level -20 dBm: -6.21 dBm (-6.12 at 2f1-f2, -6.21 at 2f2-f1), counts |
| ff_cold | 6.1 | -6.64 | 5 of 5 levels clear the floor (-124.9 dB) by 20 dB; IM3 slope over 5 counting levels: 2.953 dB/dB at 2f1-f2, 2.951 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -6.46 dBm (-6.39 at 2f1-f2, -6.46 at 2f2-f1), counts; level -35 dBm: -6.49 dBm (-6.43 at 2f1-f2, -6.49 at 2f2-f1), counts; level -30 dBm: -6.55 dBm (-6.50 at 2f1-f2, -6.55 at 2f2-f1), counts; level -25 dBm: -6.64 dBm (-6.59 at 2f1-f2, -6.64 at 2f2-f1), counts; level -20 dBm: -6.42 dBm (-6.37 at 2f1-f2, -6.42 at 2f2-f1), counts |
| ff_cold | 6.4 | -6.78 | 5 of 5 levels clear the floor (-135.2 dB) by 20 dB; IM3 slope over 5 counting levels: 2.945 dB/dB at 2f1-f2, 2.945 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: -6.60 dBm (-6.60 at 2f1-f2, -6.59 at 2f2-f1), counts; level -35 dBm: -6.65 dBm (-6.65 at 2f1-f2, -6.65 at 2f2-f1), counts; level -30 dBm: -6.70 dBm (-6.70 at 2f1-f2, -6.69 at 2f2-f1), counts; level -25 dBm: -6.78 dBm (-6.78 at 2f1-f2, -6.77 at 2f2-f1), counts; level -20 dBm: -6.52 dBm (-6.52 at 2f1-f2, -6.52 at 2f2-f1), counts |
| ff_cold | 6.7 | -6.82 | 4 of 5 levels clear the floor (-122.1 dB) by 20 dB; IM3 slope over 4 counting levels: 2.914 dB/dB at 2f1-f2, 2.913 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -7.09 dBm); level -35 dBm: -6.69 dBm (-6.69 at 2f1-f2, -6.64 at 2f2-f1), counts; level -30 dBm: -6.73 dBm (-6.73 at 2f1-f2, -6.67 at 2f2-f1), counts; level -25 dBm: -6.82 dBm (-6.82 at 2f1-f2, -6.76 at 2f2-f1), counts; level -20 dBm: -6.55 dBm (-6.55 at 2f1-f2, -6.50 at 2f2-f1), counts |
| ff_cold | 7.0 | -6.69 | 4 of 5 levels clear the floor (-119.3 dB) by 20 dB; IM3 slope over 4 counting levels: 2.921 dB/dB at 2f1-f2, 2.923 dB/dB at 2f2-f1 (3 for a clean third-order product); level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -7.18 dBm); level -35 dBm: -6.57 dBm (-6.57 at 2f1-f2, -6.45 at 2f2-f1), counts; level -30 dBm: -6.60 dBm (-6.60 at 2f1-f2, -6.48 at 2f2-f1), counts; level -25 dBm: -6.69 dBm (-6.69 at 2f1-f2, -6.58 at 2f2-f1), counts; level -20 dBm: -6.47 dBm (-6.47 at 2f1-f2, -6.37 at 2f2-f1), counts |
```
