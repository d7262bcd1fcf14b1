# Wake-up against the sequencer's hold, whole circuit, tt, four blocks extracted

Written by `tclsh scripts/record.tcl` (a make target of the Makefile); not edited.

- command: `sh -c signoff sim records/wake_hold.toml wake_hold --corner tt --at seq_hold=0,1,6,15 -j 4 --out build/wake_hold \
  && for f in build/wake_hold/spec/wake_hold/*/post.log; do echo "$f:"; cat "$f"; done`
- commit: 44b78e5
- date: 2026-12-23 16:05 UTC
- wall time: 1577 s
- exit status: 0

```
wake_hold tt seq_hold=0.0: wake_ns=147.69, gain_db=12.729, power_mw=15.558
wake_hold tt seq_hold=1.0: wake_ns=147.69, gain_db=12.729, power_mw=15.558
wake_hold tt seq_hold=6.0: wake_ns=179.4, gain_db=12.729, power_mw=15.558
wake_hold tt seq_hold=15.0: wake_ns=359.39, gain_db=12.729, power_mw=15.558
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_buf_4, sg13g2_buf_2, lna_bias; runs in build/wake_hold/spec
build/wake_hold/spec/wake_hold/tt_seq_hold_0.0/post.log:
note: en edge 22.01 ns, ready edge 101.2 ns, settled amplitude 0.0433 V over 396 windows
wake_ns = 147.695
gain_db = 12.7289
power_mw = 15.5581
build/wake_hold/spec/wake_hold/tt_seq_hold_1.0/post.log:
note: en edge 22.01 ns, ready edge 101.2 ns, settled amplitude 0.0433 V over 396 windows
wake_ns = 147.695
gain_db = 12.7289
power_mw = 15.5581
build/wake_hold/spec/wake_hold/tt_seq_hold_15.0/post.log:
note: en edge 22.01 ns, ready edge 381.2 ns, settled amplitude 0.0433 V over 396 windows
wake_ns = 359.395
gain_db = 12.729
power_mw = 15.5581
build/wake_hold/spec/wake_hold/tt_seq_hold_6.0/post.log:
note: en edge 22.01 ns, ready edge 201.2 ns, settled amplitude 0.0433 V over 396 windows
wake_ns = 179.395
gain_db = 12.7289
power_mw = 15.5581
```
