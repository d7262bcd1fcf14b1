# input_sizing, attempt 1: the boost's transconductance

Row `input_sizing` of `signoff/ledcds_sch.toml`: 1/(gm1(1+A)) between 45 and 55 ohm at tt (the
specification's sizing rule), with gm1 the CG pair's summed transconductance and A the boost
gain. First circuit: 93 ohm; S21 least 10.3 dB and NF greatest 4.98 dB at ff_hot.

What was changed: the boost pair widened and its current raised, M3n 38 um and M3p 84 um at
1.4 mA (from 22 and 48 um at 0.8 mA), so that A rises and 1/(gm1(1+A)) falls.

Figures (whole macro on the schematic, `signoff sim signoff/ledcds.toml sp noise`, tt; docs/failures.md
entry 25, item 1):
- A 1.19 -> 1.80 at 5 GHz; 1/(gm1(1+A)) 93 -> 73 ohm: the row still missed.
- S21 least 11.49 -> 10.55 dB, NF greatest 4.20 -> 4.77 dB, S11 -7.9 dB.

Why it fails: the boost pair's noise is not cancelled at s (docs/failures.md 21) and its gates
load x; the gain needed to reach 50 ohm this way costs the NF row's margin before it reaches
the row.
