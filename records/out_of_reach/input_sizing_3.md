# input_sizing, attempt 3: the same current on a smaller M1p

Row `input_sizing` of `signoff/ledcds_sch.toml`: 1/(gm1(1+A)) between 45 and 55 ohm at tt.

What was changed: the CG pair's larger current of attempt 2 on a smaller M1p (30 um at
0.41 mA; the mirror pole gains from the smaller drain at q, docs/failures.md 23). Side runs:
M1n 16 um at 0.6 mA, and M1p 24 um at 0.5 mA.

Figures (whole macro on the schematic, `signoff sim signoff/ledcds.toml sp noise` at tt and
ff_hot; docs/failures.md entry 25, item 3):
- 1/(gm1(1+A)) 56.5 ohm at tt; S21 least 10.7 dB, NF 4.9 dB, mirror pole 6.2 GHz at tt.
- ff_hot: S21 9.5 dB and NF 5.8 dB: both binding rows missed.
- M1n 16 um at 0.6 mA: 48 ohm; M1p 24 um at 0.5 mA: 69 ohm; neither kept the binding rows.

Why it fails (the analysis of design review R37): S21 = Gm Z_T with Gm = gm2 + N_eff k gm1(1+A)
and Z_T the transimpedance from s to the load (41-43 ohm); at 50 ohm of input, v_x falls to
v_s/2 and Gm falls short of the ~80 mS that 10 dB at 7 GHz asks at ff_hot, while M2's share of
F - 1 grows. An input near 100 ohm is matched by the pi network (pad, L1, C at x) as well and
keeps S21 and NF within their rows: the design keeps 103 ohm.
