# Wake-up against the sequencer's hold, whole circuit, the five blocks extracted

Written by `tclsh scripts/record.tcl` (a make target of the Makefile); not edited.

- command: `sh -c for r in "tt 0,7,8,9,15" "ss_cold 7,9" "ss_bcs_cold 7" "ff_wcs_cold 7" "sf_cold 7" "fs_cold 7"; do set -- $r; signoff sim records/wake_hold.toml wake_hold --corner $1 --at seq_hold=$2 -j 4 --out build/wake_hold/$1 || echo "signoff sim failed at $1"; done; for f in build/wake_hold/*/spec/wake_hold/*/post.log; do echo "$f:"; cat "$f"; done`
- commit: 91bebb9
- date: 2026-12-24 10:45 UTC
- wall time: 1202 s
- exit status: 0

```
wake_hold tt seq_hold=0.0: wake_ns=199.4, gain_db=12.613, power_mw=16.075, ready_ns=239.18, settle_after_ready_ns=-39.789
wake_hold tt seq_hold=7.0: wake_ns=199.4, gain_db=12.613, power_mw=16.075, ready_ns=239.18, settle_after_ready_ns=-39.789
wake_hold tt seq_hold=8.0: wake_ns=219.4, gain_db=12.613, power_mw=16.075, ready_ns=259.18, settle_after_ready_ns=-39.789
wake_hold tt seq_hold=9.0: wake_ns=239.4, gain_db=12.613, power_mw=16.075, ready_ns=279.18, settle_after_ready_ns=-39.789
wake_hold tt seq_hold=15.0: wake_ns=239.4, gain_db=12.613, power_mw=16.075, ready_ns=279.18, settle_after_ready_ns=-39.789
Not a sign-off. Configured netlists; runs in build/wake_hold/tt/spec
wake_hold ss_cold seq_hold=7.0: wake_ns=233.25, gain_db=12.969, power_mw=14.153, ready_ns=239.23, settle_after_ready_ns=-5.9825
wake_hold ss_cold seq_hold=9.0: wake_ns=239.4, gain_db=12.969, power_mw=14.153, ready_ns=279.23, settle_after_ready_ns=-39.833
Not a sign-off. Configured netlists; runs in build/wake_hold/ss_cold/spec
wake_hold ss_bcs_cold seq_hold=7.0: wake_ns=199.4, gain_db=12.446, power_mw=14.055, ready_ns=239.23, settle_after_ready_ns=-39.833
Not a sign-off. Configured netlists; runs in build/wake_hold/ss_bcs_cold/spec
wake_hold ff_wcs_cold seq_hold=7.0: wake_ns=199.34, gain_db=13.786, power_mw=18.371, ready_ns=239.16, settle_after_ready_ns=-39.812
Not a sign-off. Configured netlists; runs in build/wake_hold/ff_wcs_cold/spec
wake_hold sf_cold seq_hold=7.0: wake_ns=199.4, gain_db=13.161, power_mw=16.078, ready_ns=239.19, settle_after_ready_ns=-39.791
Not a sign-off. Configured netlists; runs in build/wake_hold/sf_cold/spec
wake_hold fs_cold seq_hold=7.0: wake_ns=199.4, gain_db=13.248, power_mw=16.193, ready_ns=239.18, settle_after_ready_ns=-39.788
Not a sign-off. Configured netlists; runs in build/wake_hold/fs_cold/spec
build/wake_hold/ff_wcs_cold/spec/wake_hold/ff_wcs_cold_seq_hold_7.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.0489 V over 396 windows
wake_ns = 199.345
gain_db = 13.7861
power_mw = 18.3708
ready_ns = 239.157
settle_after_ready_ns = -39.8121
build/wake_hold/fs_cold/spec/wake_hold/fs_cold_seq_hold_7.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.04596 V over 396 windows
wake_ns = 199.395
gain_db = 13.2481
power_mw = 16.1934
ready_ns = 239.183
settle_after_ready_ns = -39.7876
build/wake_hold/sf_cold/spec/wake_hold/sf_cold_seq_hold_7.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.0455 V over 396 windows
wake_ns = 199.395
gain_db = 13.161
power_mw = 16.0785
ready_ns = 239.187
settle_after_ready_ns = -39.7915
build/wake_hold/ss_bcs_cold/spec/wake_hold/ss_bcs_cold_seq_hold_7.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.04191 V over 396 windows
wake_ns = 199.395
gain_db = 12.4462
power_mw = 14.0552
ready_ns = 239.227
settle_after_ready_ns = -39.8325
build/wake_hold/ss_cold/spec/wake_hold/ss_cold_seq_hold_7.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.04451 V over 396 windows
wake_ns = 233.245
gain_db = 12.9686
power_mw = 14.1526
ready_ns = 239.227
settle_after_ready_ns = -5.98249
build/wake_hold/ss_cold/spec/wake_hold/ss_cold_seq_hold_9.0/post.log:
note: en edge 22.01 ns, ready edge 301.2 ns, settled amplitude 0.04451 V over 396 windows
wake_ns = 239.395
gain_db = 12.9686
power_mw = 14.1526
ready_ns = 279.227
settle_after_ready_ns = -39.8325
build/wake_hold/tt/spec/wake_hold/tt_seq_hold_0.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.04272 V over 396 windows
wake_ns = 199.395
gain_db = 12.6126
power_mw = 16.0753
ready_ns = 239.184
settle_after_ready_ns = -39.7889
build/wake_hold/tt/spec/wake_hold/tt_seq_hold_15.0/post.log:
note: en edge 22.01 ns, ready edge 301.2 ns, settled amplitude 0.04272 V over 396 windows
wake_ns = 239.395
gain_db = 12.6126
power_mw = 16.0753
ready_ns = 279.184
settle_after_ready_ns = -39.7889
build/wake_hold/tt/spec/wake_hold/tt_seq_hold_7.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.04272 V over 396 windows
wake_ns = 199.395
gain_db = 12.6126
power_mw = 16.0753
ready_ns = 239.184
settle_after_ready_ns = -39.7889
build/wake_hold/tt/spec/wake_hold/tt_seq_hold_8.0/post.log:
note: en edge 22.01 ns, ready edge 281.2 ns, settled amplitude 0.04272 V over 396 windows
wake_ns = 219.395
gain_db = 12.6126
power_mw = 16.0753
ready_ns = 259.184
settle_after_ready_ns = -39.7889
build/wake_hold/tt/spec/wake_hold/tt_seq_hold_9.0/post.log:
note: en edge 22.01 ns, ready edge 301.2 ns, settled amplitude 0.04272 V over 396 windows
wake_ns = 239.395
gain_db = 12.6126
power_mw = 16.0753
ready_ns = 279.184
settle_after_ready_ns = -39.7889
```
