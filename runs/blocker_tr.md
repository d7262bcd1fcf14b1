# A 5.5 GHz WLAN blocker against a 4 GHz wanted tone, transistors (the five blocks extracted), tt

Written by `tclsh scripts/record.tcl` (a make target of the Makefile); not edited.

- command: `signoff sim records/blocker_tr.toml blocker_tr --corner tt --at p_b=-200,-20,-15,-10,-5 -j 5 --out build/blocker_tr`
- commit: 91bebb9
- date: 2026-12-24 10:26 UTC
- wall time: 43 s
- exit status: 0

```
blocker_tr tt p_b=-200.0: gain_db=12.358, out_db=-37.642
blocker_tr tt p_b=-20.0: gain_db=12.091, out_db=-37.909
blocker_tr tt p_b=-15.0: gain_db=11.386, out_db=-38.614
blocker_tr tt p_b=-10.0: gain_db=9.4749, out_db=-40.525
blocker_tr tt p_b=-5.0: gain_db=6.3613, out_db=-43.639
Not a sign-off. Configured netlists; runs in build/blocker_tr/spec
```
