# A 5.5 GHz WLAN blocker against 4 and 6.5 GHz wanted tones, Verilog-A model, tt

Written by `tclsh scripts/record.tcl` (a make target of the Makefile); not edited.

- command: `tclsh scripts/model_runs.tcl blocker -corner tt -csv runs/blocker.csv`
- commit: 91bebb9
- date: 2026-12-24 10:26 UTC
- wall time: 49 s
- exit status: 0

```
fit at tt: model tt: p_gin=0.012537, p_cx=5.2048e-13, p_n0=2.8043, p_fq=1.4525e+10, p_gq0=0.0075223, p_f1=1.2198e+10, p_g20=0.06301, p_f2=2.4012e+10, p_gs=0.00252, p_cs=3.3913e-13, p_gd6=0.034892, p_cd6=1.7565e-12, p_a2x=-0.00080342, p_a3x=-0.16472, p_a2s=0.11871, p_a3s=-0.52759, p_b2s=-0.0043265, p_b3s=0.0069474, p_i0s=0.011354, p_ms=0.6, p_vks=0.17, p_vovs=0.14775, p_gamma=1, p_gm2n=0.062028, p_gm4=0.0039522, p_kshare=0.734, p_rsn=700, p_rsp=700, p_rb=2200, s21_5g_db=13.035 and 8 more

| corner | wanted (GHz) | blocker at 5.5 GHz (dBm) | wanted gain (dB), model | gain change (dB) | NF, estimate (dB) | note |
|---|---|---|---|---|---|---|
| tt | 4.0 | none | 12.45 | 0.00 | 3.53 |  |
| tt | 4.0 | -40 | 12.45 | -0.00 | 3.53 |  |
| tt | 4.0 | -30 | 12.41 | -0.04 | 3.55 |  |
| tt | 4.0 | -25 | 12.31 | -0.14 | 3.60 |  |
| tt | 4.0 | -20 | 12.01 | -0.44 | 3.78 |  |
| tt | 4.0 | -15 | 11.06 | -1.40 | 4.36 |  |
| tt | 4.0 | -10 | 8.95 | -3.50 | 5.80 |  |
| tt | 4.0 | -5 | 4.13 | -8.32 | 9.78 |  |
| tt | 6.5 | none | 12.79 | 0.00 | 4.15 |  |
| tt | 6.5 | -40 | 12.79 | -0.01 | 4.16 |  |
| tt | 6.5 | -30 | 12.73 | -0.07 | 4.19 |  |
| tt | 6.5 | -25 | 12.58 | -0.22 | 4.29 |  |
| tt | 6.5 | -20 | 12.09 | -0.70 | 4.60 |  |
| tt | 6.5 | -15 | 10.56 | -2.24 | 5.66 |  |
| tt | 6.5 | -10 | 7.29 | -5.50 | 8.25 |  |
| tt | 6.5 | -5 | 1.80 | -10.99 | 13.25 |  |
```
