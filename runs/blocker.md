# A 5.5 GHz WLAN blocker against 4 and 6.5 GHz wanted tones, Verilog-A model, tt

Written by `tclsh scripts/record.tcl` (a make target of the Makefile); not edited.

- command: `tclsh scripts/model_runs.tcl blocker -corner tt -csv runs/blocker.csv`
- commit: e2077fc
- date: 2026-12-24 06:23 UTC
- wall time: 54 s
- exit status: 0

```
fit at tt: model tt: p_gin=0.012537, p_cx=5.2048e-13, p_n0=2.8043, p_fq=1.4525e+10, p_gq0=0.0075223, p_f1=1.2198e+10, p_g20=0.06301, p_f2=2.4012e+10, p_gs=0.00252, p_cs=3.3913e-13, p_gd6=0.034892, p_cd6=1.7565e-12, p_a2x=-0.00080342, p_a3x=-0.16472, p_a2s=0.11871, p_a3s=-0.52759, p_b2s=-0.0043254, p_b3s=0.0069423, p_gamma=1, p_gm2n=0.062028, p_gm4=0.0039522, p_kshare=0.734, p_rsn=700, p_rsp=700, p_rb=2200, s21_5g_db=13.134, s11_5g_db=-11.261, s21_min_db=11.833, s11_max_db=-8.1402, nf_5g_db=3.713 and 4 more

| corner | wanted (GHz) | blocker at 5.5 GHz (dBm) | wanted gain (dB), model | gain change (dB) | NF, estimate (dB) | note |
|---|---|---|---|---|---|---|
| tt | 4.0 | none | 12.53 | 0.00 | 3.52 |  |
| tt | 4.0 | -40 | 12.53 | -0.00 | 3.52 |  |
| tt | 4.0 | -30 | 12.50 | -0.03 | 3.54 |  |
| tt | 4.0 | -25 | 12.44 | -0.09 | 3.57 |  |
| tt | 4.0 | -20 | 12.26 | -0.27 | 3.68 |  |
| tt | 4.0 | -15 | 11.75 | -0.78 | 3.97 |  |
| tt | 4.0 | -10 | 10.55 | -1.98 | 4.73 |  |
| tt | 4.0 | -5 | 14.48 | 1.95 | 2.55 | beyond the model's range |
| tt | 6.5 | none | 12.91 | 0.00 | 4.15 |  |
| tt | 6.5 | -40 | 12.91 | -0.00 | 4.15 |  |
| tt | 6.5 | -30 | 12.87 | -0.05 | 4.17 |  |
| tt | 6.5 | -25 | 12.77 | -0.14 | 4.23 |  |
| tt | 6.5 | -20 | 12.48 | -0.43 | 4.42 |  |
| tt | 6.5 | -15 | 11.70 | -1.22 | 4.93 |  |
| tt | 6.5 | -10 | 9.89 | -3.02 | 6.24 | beyond the model's range |
| tt | 6.5 | -5 | 15.87 | 2.95 | 2.58 | beyond the model's range |
```
