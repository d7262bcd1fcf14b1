# A 5.5 GHz WLAN blocker against 4 and 6.5 GHz wanted tones, Verilog-A model, tt

Written by `tclsh scripts/record.tcl` (a make target of the Makefile); not edited.

- command: `tclsh scripts/model_runs.tcl blocker -corner tt -csv runs/blocker.csv`
- commit: e9607c2-dirty
- date: 2026-12-24 01:16 UTC
- wall time: 48 s
- exit status: 0

```
fit at tt: model tt: p_gin=0.012543, p_cx=5.2013e-13, p_n0=2.8041, p_fq=1.4544e+10, p_gq0=0.007559, p_f1=1.1955e+10, p_g20=0.063104, p_f2=2.405e+10, p_gs=0.0025182, p_cs=3.3986e-13, p_gd6=0.035005, p_cd6=1.757e-12, p_a2x=-0.00058189, p_a3x=-0.16586, p_a2s=0.11966, p_a3s=-0.53654, p_b2s=-0.0043442, p_b3s=0.0069786, p_gamma=1, p_gm2n=0.062162, p_gm4=0.0039577, p_kshare=0.73395, p_rsn=700, p_rsp=700, p_rb=2200, s21_5g_db=13.122, s11_5g_db=-11.439, s21_min_db=11.816, s11_max_db=-8.3216, nf_5g_db=3.7024 and 4 more

| corner | wanted (GHz) | blocker at 5.5 GHz (dBm) | wanted gain (dB), model | gain change (dB) | NF, estimate (dB) | note |
|---|---|---|---|---|---|---|
| tt | 4.0 | none | 12.50 | 0.00 | 3.51 |  |
| tt | 4.0 | -40 | 12.50 | -0.00 | 3.52 |  |
| tt | 4.0 | -30 | 12.47 | -0.03 | 3.53 |  |
| tt | 4.0 | -25 | 12.41 | -0.09 | 3.56 |  |
| tt | 4.0 | -20 | 12.23 | -0.27 | 3.67 |  |
| tt | 4.0 | -15 | 11.72 | -0.78 | 3.97 |  |
| tt | 4.0 | -10 | 10.52 | -1.98 | 4.72 |  |
| tt | 4.0 | -5 | 18.41 | 5.91 | 1.20 | beyond the model's range |
| tt | 6.5 | none | 13.09 | 0.00 | 4.13 |  |
| tt | 6.5 | -40 | 13.09 | -0.00 | 4.13 |  |
| tt | 6.5 | -30 | 13.05 | -0.05 | 4.16 |  |
| tt | 6.5 | -25 | 12.95 | -0.15 | 4.22 |  |
| tt | 6.5 | -20 | 12.65 | -0.44 | 4.41 |  |
| tt | 6.5 | -15 | 11.84 | -1.25 | 4.94 |  |
| tt | 6.5 | -10 | 9.99 | -3.10 | 6.28 | beyond the model's range |
| tt | 6.5 | -5 | 20.92 | 7.82 | 1.01 | beyond the model's range |
```
