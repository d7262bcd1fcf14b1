# The CG path and the aux path into s, and the capacitance at x, from the model bench's block fits

Written by `tclsh scripts/record.tcl` (a make target of the Makefile); not edited.

- command: `tclsh scripts/path_budget.tcl build/signoff/ledcds`
- commit: a3c01b0
- date: 2026-12-24 01:59 UTC
- wall time: 0 s
- exit status: 0

```
| corner | f (GHz) | CG path into s (mS) | aux path into s (mS) | CG share of the sum |
|---|---|---|---|---|
| ff_cold | 3.1 | 24.5 | 70.8 | 26 % |
| ff_cold | 5.0 | 22.9 | 70.0 | 25 % |
| ff_cold | 7.0 | 20.8 | 68.9 | 24 % |
| ff_hot | 3.1 | 19.6 | 60.3 | 25 % |
| ff_hot | 5.0 | 18.2 | 59.5 | 24 % |
| ff_hot | 7.0 | 16.4 | 58.3 | 23 % |
| ss_cold | 3.1 | 20.2 | 63.8 | 24 % |
| ss_cold | 5.0 | 18.4 | 63.0 | 23 % |
| ss_cold | 7.0 | 16.2 | 61.7 | 22 % |
| ss_hot | 3.1 | 15.9 | 53.9 | 23 % |
| ss_hot | 5.0 | 14.4 | 53.0 | 22 % |
| ss_hot | 7.0 | 12.6 | 51.7 | 20 % |
| tt | 3.1 | 20.1 | 62.6 | 25 % |
| tt | 5.0 | 18.5 | 61.8 | 24 % |
| tt | 7.0 | 16.5 | 60.6 | 22 % |

| corner | C at x, CG pair and boost (fF) | C at x, aux gate coupling (fF) | C at x, model (fF) | 1/gin (ohm) |
|---|---|---|---|---|
| ff_cold | 162 | 377 | 538 | 70 |
| ff_hot | 161 | 363 | 525 | 80 |
| ss_cold | 145 | 374 | 519 | 81 |
| ss_hot | 151 | 361 | 512 | 92 |
| tt | 152 | 368 | 520 | 80 |
```
