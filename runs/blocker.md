# A 5.5 GHz WLAN blocker against 4 and 6.5 GHz wanted tones, Verilog-A model, tt

Written by `tclsh scripts/record.tcl` (a make target of the Makefile); not edited.

- command: `tclsh scripts/model_runs.tcl blocker -corner tt -csv runs/blocker.csv`
- commit: 77e5f13-dirty
- date: 2026-12-23 15:50 UTC
- wall time: 54 s
- exit status: 0

```
fit at tt: model tt: p_gin=0.01249, p_cx=5.2032e-13, p_n0=2.8132, p_fq=1.2702e+10, p_gq0=0.0073457, p_f1=1.1421e+10, p_g20=0.06345, p_f2=2.4116e+10, p_gs=0.002488, p_cs=3.4102e-13, p_gd6=0.033437, p_cd6=1.7511e-12, p_a2x=-0.0010092, p_a3x=-0.16617, p_a2s=0.12509, p_a3s=-0.53839, p_b2s=-0.005133, p_b3s=0.0089731, p_gamma=1, p_gm2n=0.062513, p_gm4=0.0034283, p_kshare=0.70431, p_rsn=700, p_rsp=700, p_rb=2200, s21_5g_db=13.057, s11_5g_db=-11.392, nf_5g_db=3.6432, nf_max_db=4.2717, iip3_dbm=-3.9559 and 2 more

| corner | wanted (GHz) | blocker at 5.5 GHz (dBm) | wanted gain (dB), model | gain change (dB) | NF, estimate (dB) | note |
|---|---|---|---|---|---|---|
| tt | 4.0 | none | 12.45 | 0.00 | 3.45 |  |
| tt | 4.0 | -40 | 12.45 | -0.00 | 3.45 |  |
| tt | 4.0 | -30 | 12.42 | -0.04 | 3.47 |  |
| tt | 4.0 | -25 | 12.35 | -0.11 | 3.51 |  |
| tt | 4.0 | -20 | 12.12 | -0.33 | 3.63 |  |
| tt | 4.0 | -15 | 11.53 | -0.92 | 3.98 |  |
| tt | 4.0 | -10 | 10.20 | -2.26 | 4.82 |  |
| tt | 4.0 | -5 | 20.75 | 8.30 | 0.72 | beyond the model's range |
| tt | 6.5 | none | 12.99 | 0.00 | 4.08 |  |
| tt | 6.5 | -40 | 12.98 | -0.01 | 4.08 |  |
| tt | 6.5 | -30 | 12.93 | -0.06 | 4.12 |  |
| tt | 6.5 | -25 | 12.81 | -0.18 | 4.19 |  |
| tt | 6.5 | -20 | 12.45 | -0.54 | 4.42 |  |
| tt | 6.5 | -15 | 11.50 | -1.49 | 5.05 |  |
| tt | 6.5 | -10 | 9.45 | -3.54 | 6.55 | beyond the model's range |
| tt | 6.5 | -5 | 23.34 | 10.36 | 0.58 | beyond the model's range |
```
