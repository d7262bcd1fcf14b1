# IIP3 of the Verilog-A model against frequency

Written by `tclsh scripts/record.tcl` (a make target of the Makefile); not edited.

- command: `tclsh scripts/model_runs.tcl iip3-sweep -corners tt ss_hot ff_cold -csv runs/iip3_sweep.csv`
- commit: 77e5f13
- date: 2026-12-23 15:49 UTC
- wall time: 302 s
- exit status: 0

```
fit at tt: model tt: p_gin=0.01249, p_cx=5.2032e-13, p_n0=2.8132, p_fq=1.2702e+10, p_gq0=0.0073457, p_f1=1.1421e+10, p_g20=0.06345, p_f2=2.4116e+10, p_gs=0.002488, p_cs=3.4102e-13, p_gd6=0.033437, p_cd6=1.7511e-12, p_a2x=-0.0010092, p_a3x=-0.16617, p_a2s=0.12509, p_a3s=-0.53839, p_b2s=-0.005133, p_b3s=0.0089731, p_gamma=1, p_gm2n=0.062513, p_gm4=0.0034283, p_kshare=0.70431, p_rsn=700, p_rsp=700, p_rb=2200, s21_5g_db=13.057, s11_5g_db=-11.392, nf_5g_db=3.6432, nf_max_db=4.2717, iip3_dbm=-3.9559 and 2 more
fit at ss_hot: model ss_hot: p_gin=0.010842, p_cx=5.1175e-13, p_n0=2.7707, p_fq=1.1231e+10, p_gq0=0.0060005, p_f1=1.0655e+10, p_g20=0.053218, p_f2=2.1236e+10, p_gs=0.0024199, p_cs=3.3612e-13, p_gd6=0.028088, p_cd6=1.8463e-12, p_a2x=-0.0018887, p_a3x=-0.12714, p_a2s=0.067737, p_a3s=-0.45385, p_b2s=-0.0046464, p_b3s=0.0078269, p_gamma=1, p_gm2n=0.052263, p_gm4=0.0029796, p_kshare=0.67524, p_rsn=700, p_rsp=700, p_rb=2200, s21_5g_db=11.88, s11_5g_db=-10.18, nf_5g_db=4.3411, nf_max_db=5.0839, iip3_dbm=-2.7657 and 2 more
fit at ff_cold: model ff_cold: p_gin=0.01431, p_cx=5.3807e-13, p_n0=2.8622, p_fq=1.3894e+10, p_gq0=0.0087045, p_f1=1.2808e+10, p_g20=0.072657, p_f2=2.6651e+10, p_gs=0.0025337, p_cs=3.4511e-13, p_gd6=0.040678, p_cd6=1.673e-12, p_a2x=0.0022635, p_a3x=-0.22374, p_a2s=0.17997, p_a3s=-0.66653, p_b2s=-0.0059791, p_b3s=0.011047, p_gamma=1, p_gm2n=0.071705, p_gm4=0.003848, p_kshare=0.72219, p_rsn=700, p_rsp=700, p_rb=2200, s21_5g_db=13.863, s11_5g_db=-12.223, nf_5g_db=2.9535, nf_max_db=3.4841, iip3_dbm=-5.189 and 2 more

| corner | fc (GHz) | IIP3 (dBm), model | note |
|---|---|---|---|
| tt | 3.1 | -0.35 | 4 of 5 levels clear the floor (-123.0 dB) by 20 dB; IM3 slope over 4 counting levels: 2.962 dB/dB at 2f1-f2, 2.982 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| tt | 3.4 | -0.94 | 4 of 5 levels clear the floor (-127.7 dB) by 20 dB; IM3 slope over 4 counting levels: 2.973 dB/dB at 2f1-f2, 2.954 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| tt | 3.7 | -1.31 | 4 of 5 levels clear the floor (-126.0 dB) by 20 dB; IM3 slope over 4 counting levels: 2.947 dB/dB at 2f1-f2, 2.963 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| tt | 4.0 | -1.93 | 4 of 5 levels clear the floor (-128.1 dB) by 20 dB; IM3 slope over 4 counting levels: 2.951 dB/dB at 2f1-f2, 2.938 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| tt | 4.3 | -2.47 | 4 of 5 levels clear the floor (-128.6 dB) by 20 dB; IM3 slope over 4 counting levels: 2.925 dB/dB at 2f1-f2, 2.929 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| tt | 4.6 | -3.08 | 4 of 5 levels clear the floor (-127.5 dB) by 20 dB; IM3 slope over 4 counting levels: 2.912 dB/dB at 2f1-f2, 2.909 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| tt | 4.9 | -3.73 | 5 of 5 levels clear the floor (-133.0 dB) by 20 dB; IM3 slope over 5 counting levels: 2.920 dB/dB at 2f1-f2, 2.915 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| tt | 5.2 | -4.24 | 4 of 5 levels clear the floor (-126.8 dB) by 20 dB; IM3 slope over 4 counting levels: 2.868 dB/dB at 2f1-f2, 2.867 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| tt | 5.5 | -4.84 | 5 of 5 levels clear the floor (-137.3 dB) by 20 dB; IM3 slope over 5 counting levels: 2.890 dB/dB at 2f1-f2, 2.882 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| tt | 5.8 | -5.21 | 5 of 5 levels clear the floor (-127.4 dB) by 20 dB; IM3 slope over 5 counting levels: 2.868 dB/dB at 2f1-f2, 2.872 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| tt | 6.1 | -5.61 | 5 of 5 levels clear the floor (-131.4 dB) by 20 dB; IM3 slope over 5 counting levels: 2.861 dB/dB at 2f1-f2, 2.853 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| tt | 6.4 | -5.78 | 5 of 5 levels clear the floor (-128.6 dB) by 20 dB; IM3 slope over 5 counting levels: 2.847 dB/dB at 2f1-f2, 2.849 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| tt | 6.7 | -5.83 | 5 of 5 levels clear the floor (-129.0 dB) by 20 dB; IM3 slope over 5 counting levels: 2.848 dB/dB at 2f1-f2, 2.843 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| tt | 7.0 | -5.79 | 5 of 5 levels clear the floor (-132.1 dB) by 20 dB; IM3 slope over 5 counting levels: 2.848 dB/dB at 2f1-f2, 2.848 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ss_hot | 3.1 | 0.29 | 3 of 5 levels clear the floor (-118.6 dB) by 20 dB; IM3 slope over 3 counting levels: 2.982 dB/dB at 2f1-f2, 3.002 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ss_hot | 3.4 | -0.13 | 3 of 5 levels clear the floor (-123.6 dB) by 20 dB; IM3 slope over 3 counting levels: 2.993 dB/dB at 2f1-f2, 2.973 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ss_hot | 3.7 | -0.48 | 3 of 5 levels clear the floor (-121.4 dB) by 20 dB; IM3 slope over 3 counting levels: 2.965 dB/dB at 2f1-f2, 2.981 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ss_hot | 4.0 | -1.05 | 4 of 5 levels clear the floor (-123.5 dB) by 20 dB; IM3 slope over 4 counting levels: 2.988 dB/dB at 2f1-f2, 2.963 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ss_hot | 4.3 | -1.48 | 4 of 5 levels clear the floor (-124.0 dB) by 20 dB; IM3 slope over 4 counting levels: 2.954 dB/dB at 2f1-f2, 2.963 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ss_hot | 4.6 | -2.02 | 4 of 5 levels clear the floor (-122.7 dB) by 20 dB; IM3 slope over 4 counting levels: 2.952 dB/dB at 2f1-f2, 2.948 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ss_hot | 4.9 | -2.58 | 4 of 5 levels clear the floor (-128.6 dB) by 20 dB; IM3 slope over 4 counting levels: 2.934 dB/dB at 2f1-f2, 2.928 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ss_hot | 5.2 | -3.02 | 4 of 5 levels clear the floor (-122.5 dB) by 20 dB; IM3 slope over 4 counting levels: 2.915 dB/dB at 2f1-f2, 2.919 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ss_hot | 5.5 | -3.61 | 5 of 5 levels clear the floor (-132.1 dB) by 20 dB; IM3 slope over 5 counting levels: 2.935 dB/dB at 2f1-f2, 2.917 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ss_hot | 5.8 | -3.87 | 4 of 5 levels clear the floor (-123.1 dB) by 20 dB; IM3 slope over 4 counting levels: 2.881 dB/dB at 2f1-f2, 2.885 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ss_hot | 6.1 | -4.20 | 4 of 5 levels clear the floor (-126.9 dB) by 20 dB; IM3 slope over 4 counting levels: 2.874 dB/dB at 2f1-f2, 2.864 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ss_hot | 6.4 | -4.34 | 4 of 5 levels clear the floor (-123.9 dB) by 20 dB; IM3 slope over 4 counting levels: 2.858 dB/dB at 2f1-f2, 2.859 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ss_hot | 6.7 | -4.37 | 4 of 5 levels clear the floor (-124.9 dB) by 20 dB; IM3 slope over 4 counting levels: 2.858 dB/dB at 2f1-f2, 2.852 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ss_hot | 7.0 | -4.30 | 4 of 5 levels clear the floor (-126.2 dB) by 20 dB; IM3 slope over 4 counting levels: 2.858 dB/dB at 2f1-f2, 2.857 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ff_cold | 3.1 | -1.33 | 4 of 5 levels clear the floor (-129.9 dB) by 20 dB; IM3 slope over 4 counting levels: 2.946 dB/dB at 2f1-f2, 2.953 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ff_cold | 3.4 | -1.95 | 5 of 5 levels clear the floor (-134.1 dB) by 20 dB; IM3 slope over 5 counting levels: 2.964 dB/dB at 2f1-f2, 2.950 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ff_cold | 3.7 | -2.38 | 5 of 5 levels clear the floor (-132.6 dB) by 20 dB; IM3 slope over 5 counting levels: 2.943 dB/dB at 2f1-f2, 2.955 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ff_cold | 4.0 | -3.05 | 5 of 5 levels clear the floor (-135.1 dB) by 20 dB; IM3 slope over 5 counting levels: 2.943 dB/dB at 2f1-f2, 2.933 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ff_cold | 4.3 | -3.64 | 5 of 5 levels clear the floor (-135.7 dB) by 20 dB; IM3 slope over 5 counting levels: 2.921 dB/dB at 2f1-f2, 2.923 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ff_cold | 4.6 | -4.31 | 5 of 5 levels clear the floor (-134.7 dB) by 20 dB; IM3 slope over 5 counting levels: 2.907 dB/dB at 2f1-f2, 2.903 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ff_cold | 4.9 | -4.97 | 5 of 5 levels clear the floor (-139.6 dB) by 20 dB; IM3 slope over 5 counting levels: 2.886 dB/dB at 2f1-f2, 2.883 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ff_cold | 5.2 | -5.56 | 5 of 5 levels clear the floor (-134.3 dB) by 20 dB; IM3 slope over 5 counting levels: 2.864 dB/dB at 2f1-f2, 2.864 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ff_cold | 5.5 | -6.15 | 5 of 5 levels clear the floor (-146.7 dB) by 20 dB; IM3 slope over 5 counting levels: 2.845 dB/dB at 2f1-f2, 2.840 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ff_cold | 5.8 | -6.60 | 5 of 5 levels clear the floor (-134.9 dB) by 20 dB; IM3 slope over 5 counting levels: 2.823 dB/dB at 2f1-f2, 2.822 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ff_cold | 6.1 | -6.98 | 5 of 5 levels clear the floor (-139.3 dB) by 20 dB; IM3 slope over 5 counting levels: 2.809 dB/dB at 2f1-f2, 2.804 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ff_cold | 6.4 | -7.18 | 5 of 5 levels clear the floor (-135.9 dB) by 20 dB; IM3 slope over 5 counting levels: 2.796 dB/dB at 2f1-f2, 2.795 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ff_cold | 6.7 | -7.27 | 5 of 5 levels clear the floor (-136.0 dB) by 20 dB; IM3 slope over 5 counting levels: 2.794 dB/dB at 2f1-f2, 2.791 dB/dB at 2f2-f1 (3 for a clean third-order product) |
| ff_cold | 7.0 | -7.21 | 5 of 5 levels clear the floor (-140.5 dB) by 20 dB; IM3 slope over 5 counting levels: 2.798 dB/dB at 2f1-f2, 2.796 dB/dB at 2f2-f1 (3 for a clean third-order product) |
```
