# mirror_pole, attempt 1: a series gate resistor

Row `mirror_pole` of `signoff/ledcds.toml`: the 3 dB point of the q-to-s current gain of
lna_mirror with the CG pair at q (bench blk_mirror, fq_ghz) at least 13.8 GHz (design review R4).
First circuit: 5.1-5.5 GHz.

What was changed: a resistor from q to the gates of M4 and M5 (the diode made inductive, as the
review suggested): 400 ohm and 2.4 kohm.

Figures (scratch runs at tt, not kept; docs/failures.md entry 2): 400 ohm cost 1.5 dB of S21 at
7 GHz, 2.4 kohm 2.4 dB; the pole did not rise.

Why it fails: the capacitance at q is small against the gates' (4 Cgs), so the resistor only
adds a lag in the gate path; the pole's ceiling is fT4/(1+N) (design review R14).
