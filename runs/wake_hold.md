# Wake-up against the sequencer's hold, whole circuit, four blocks extracted

Written by `tclsh scripts/record.tcl` (a make target of the Makefile); not edited.

- command: `sh -c for r in "tt 0,7,8,9,15" "ss_cold 7,9" "ss_bcs_cold 7" "ff_wcs_cold 7" "sf_cold 7" "fs_cold 7"; do set -- $r; signoff sim records/wake_hold.toml wake_hold --corner $1 --at seq_hold=$2 -j 4 --out build/wake_hold/$1 || echo "signoff sim failed at $1"; done; for f in build/wake_hold/*/spec/wake_hold/*/post.log; do echo "$f:"; cat "$f"; done`
- commit: 73bdbd5
- date: 2026-12-24 00:38 UTC
- wall time: 1892 s
- exit status: 0

```
wake_hold tt seq_hold=0.0: wake_ns=199.4, gain_db=12.727, power_mw=15.52, ready_ns=239.18, settle_after_ready_ns=-39.786
wake_hold tt seq_hold=7.0: wake_ns=199.4, gain_db=12.727, power_mw=15.52, ready_ns=239.18, settle_after_ready_ns=-39.786
wake_hold tt seq_hold=8.0: wake_ns=219.4, gain_db=12.727, power_mw=15.52, ready_ns=259.18, settle_after_ready_ns=-39.786
wake_hold tt seq_hold=9.0: wake_ns=239.4, gain_db=12.727, power_mw=15.52, ready_ns=279.18, settle_after_ready_ns=-39.786
wake_hold tt seq_hold=15.0: wake_ns=239.4, gain_db=12.727, power_mw=15.52, ready_ns=279.18, settle_after_ready_ns=-39.786
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_buf_4, sg13g2_buf_2, lna_bias; runs in build/wake_hold/tt/spec
wake_hold ss_cold seq_hold=7.0: wake_ns=230.09, gain_db=13.069, power_mw=13.692, ready_ns=239.22, settle_after_ready_ns=-9.1196
wake_hold ss_cold seq_hold=9.0: wake_ns=239.4, gain_db=13.069, power_mw=13.692, ready_ns=279.21, settle_after_ready_ns=-39.82
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_buf_4, sg13g2_buf_2, lna_bias; runs in build/wake_hold/ss_cold/spec
wake_hold ss_bcs_cold seq_hold=7.0: wake_ns=199.4, gain_db=12.547, power_mw=13.596, ready_ns=239.22, settle_after_ready_ns=-39.82
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_buf_4, sg13g2_buf_2, lna_bias; runs in build/wake_hold/ss_bcs_cold/spec
wake_hold ff_wcs_cold seq_hold=7.0: wake_ns=199.4, gain_db=13.894, power_mw=17.746, ready_ns=239.16, settle_after_ready_ns=-39.761
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_buf_4, sg13g2_buf_2, lna_bias; runs in build/wake_hold/ff_wcs_cold/spec
wake_hold sf_cold seq_hold=7.0: wake_ns=199.4, gain_db=13.262, power_mw=15.544, ready_ns=239.18, settle_after_ready_ns=-39.787
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_buf_4, sg13g2_buf_2, lna_bias; runs in build/wake_hold/sf_cold/spec
wake_hold fs_cold seq_hold=7.0: wake_ns=199.4, gain_db=13.349, power_mw=15.644, ready_ns=239.18, settle_after_ready_ns=-39.785
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_buf_4, sg13g2_buf_2, lna_bias; runs in build/wake_hold/fs_cold/spec
build/wake_hold/ff_wcs_cold/spec/wake_hold/ff_wcs_cold_seq_hold_7.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.04951 V over 396 windows
wake_ns = 199.395
gain_db = 13.8936
power_mw = 17.7462
ready_ns = 239.156
settle_after_ready_ns = -39.7607
build/wake_hold/fs_cold/spec/wake_hold/fs_cold_seq_hold_7.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.0465 V over 396 windows
wake_ns = 199.395
gain_db = 13.349
power_mw = 15.6442
ready_ns = 239.18
settle_after_ready_ns = -39.7849
build/wake_hold/sf_cold/spec/wake_hold/sf_cold_seq_hold_7.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.04604 V over 396 windows
wake_ns = 199.395
gain_db = 13.2623
power_mw = 15.5445
ready_ns = 239.182
settle_after_ready_ns = -39.7868
build/wake_hold/ss_bcs_cold/spec/wake_hold/ss_bcs_cold_seq_hold_7.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.0424 V over 396 windows
wake_ns = 199.395
gain_db = 12.5472
power_mw = 13.5957
ready_ns = 239.215
settle_after_ready_ns = -39.8196
build/wake_hold/ss_cold/spec/wake_hold/ss_cold_seq_hold_7.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.04503 V over 396 windows
wake_ns = 230.095
gain_db = 13.0695
power_mw = 13.6918
ready_ns = 239.215
settle_after_ready_ns = -9.11961
build/wake_hold/ss_cold/spec/wake_hold/ss_cold_seq_hold_9.0/post.log:
note: en edge 22.01 ns, ready edge 301.2 ns, settled amplitude 0.04503 V over 396 windows
wake_ns = 239.395
gain_db = 13.0695
power_mw = 13.6918
ready_ns = 279.215
settle_after_ready_ns = -39.8196
build/wake_hold/tt/spec/wake_hold/tt_seq_hold_0.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.04329 V over 396 windows
wake_ns = 199.395
gain_db = 12.7275
power_mw = 15.5197
ready_ns = 239.181
settle_after_ready_ns = -39.7861
build/wake_hold/tt/spec/wake_hold/tt_seq_hold_15.0/post.log:
note: en edge 22.01 ns, ready edge 301.2 ns, settled amplitude 0.04329 V over 396 windows
wake_ns = 239.395
gain_db = 12.7275
power_mw = 15.5197
ready_ns = 279.181
settle_after_ready_ns = -39.7861
build/wake_hold/tt/spec/wake_hold/tt_seq_hold_7.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.04329 V over 396 windows
wake_ns = 199.395
gain_db = 12.7275
power_mw = 15.5197
ready_ns = 239.181
settle_after_ready_ns = -39.7861
build/wake_hold/tt/spec/wake_hold/tt_seq_hold_8.0/post.log:
note: en edge 22.01 ns, ready edge 281.2 ns, settled amplitude 0.04329 V over 396 windows
wake_ns = 219.395
gain_db = 12.7275
power_mw = 15.5197
ready_ns = 259.181
settle_after_ready_ns = -39.7861
build/wake_hold/tt/spec/wake_hold/tt_seq_hold_9.0/post.log:
note: en edge 22.01 ns, ready edge 301.2 ns, settled amplitude 0.04329 V over 396 windows
wake_ns = 239.395
gain_db = 12.7275
power_mw = 15.5197
ready_ns = 279.181
settle_after_ready_ns = -39.7861
```
