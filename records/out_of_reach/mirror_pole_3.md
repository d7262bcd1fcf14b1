# mirror_pole, attempt 3: the drawn mirror and C_A

Row `mirror_pole` of `signoff/ledcds.toml`: fq_ghz at least 13.8 GHz, now on the extracted
blocks.

What was changed: the mirror's half units drawn as two 2 um fingers round one drain (less
junction at q); C_A's bottom plate moved off q onto a, and C_A cut from 2 to 1 pF.

Figures (docs/failures.md entries 34, 38, 39):
- Two-finger half units: the schematic's pole rose from 5.83 / 5.11 / 6.36 to 6.11 / 5.37 /
  6.65 GHz (tt / ss_hot / ff_cold, `signoff sim signoff/ledcds.toml blk_mirror --schematic`),
  the extracted mirror's fell, from 6.25 / 5.45 / 6.86 to 6.21 / 5.43 / 6.80 GHz (`signoff sim
  signoff/lna_mirror.toml blk_mirror`): not kept.
- C_A 2 pF with the drawn CG pair: 4.9 GHz at tt extracted against 6.5 GHz on the schematic;
  C_A 1 pF with its bottom plate on a: kept; 4.50 (ss_hot) to 5.71 GHz over the corners with the
  four blocks extracted (make check).

Why it falls short: the plate at a is at RF on q through C_A (16 ohm at 5 GHz), and a narrow
finger carries less current at equal Vgs; with N = 3 the pole stays below the ceiling fT/(1+N)
and far below 13.8 GHz. The CG pair's noise is still cancelled by 9.8, 5.6 and 2.5 dB at 3.1, 5
and 7 GHz (ss_hot, extracted) and S21 and NF meet their rows.
