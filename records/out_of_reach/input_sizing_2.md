# input_sizing, attempt 2: the CG pair's current

Row `input_sizing` of `signoff/ledcds_sch.toml`: 1/(gm1(1+A)) between 45 and 55 ohm at tt.

What was changed: the CG pair's current from 0.5 to 0.8 mA (M1n 12 um at 0.45 mA with Rsn
467 ohm and Rb 1.47 kohm, M1p 70 um at 0.35 mA), the boost at 1.0-1.1 mA; then M2 moved to
the measured cancellation point and above it, and the mirror ratio N to 4.

Figures (whole macro on the schematic, tt; docs/failures.md entry 25, item 2):
- 1/(gm1(1+A)) 53 to 56 ohm: within reach of the row.
- M2 at the cancellation point (144 um, 4.5 mA, gm2 45 mS): S21 least 8.3 dB, NF 6.0 dB (both
  binding rows missed).
- M2 at 240 um: S21 10.1 dB, NF 5.3 dB, mirror pole 4.2 GHz.
- M2 at 240 um and N = 4: S21 9.8 dB, NF 5.4 dB.

Why it fails: with a matched input the source divider gives v_x = v_s/2 (1.5 dB less than at
100 ohm), and the CG path reaches s only as N_eff k gm1(1+A) ~ 1.9 gm1(1+A), falling above the
mirror pole; the larger M1p puts more capacitance at q.
