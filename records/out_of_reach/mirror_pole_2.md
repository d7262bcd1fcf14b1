# mirror_pole, attempt 2: less capacitance and more current at q

Row `mirror_pole` of `signoff/ledcds.toml`: fq_ghz at least 13.8 GHz.

What was changed, one at a time: an extra 0.3 mA into q from lna_bias (Mp4), which raises M4's
current density and fT; 0.45 mA instead of 0.3 mA; M1p, the largest drain at q, from 40 to
24 um at the same current.

Figures (docs/failures.md entries 2, 23, 26):
- +0.3 mA into q: kept; the pole at 5.1-5.5 GHz (blk_mirror, tt, ss_cold, ff_hot, schematic).
- 0.45 mA into q: no S21, NF +0.15 dB (schematic, ss_hot and ff_hot).
- M1p 24 um: 5.4 -> 6.2 GHz at tt on the schematic, S21 +0.3 dB and NF -0.2 dB at every corner:
  kept.

Why it falls short: with nothing at q but the mirror's gates the ceiling fT/(1+N) is 11-15 GHz
at gm/Id 5.5-6.5 (design review R14); M1p's and Mp4's drains, C_A's plate and the wiring hold the
pole near 5-6 GHz, and more current into q costs noise (Mp4 is the third-largest source,
docs/failures.md 3) and headroom at q.
