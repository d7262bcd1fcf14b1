# Wake-up against the sequencer's hold, whole circuit, four blocks extracted

Written by `tclsh scripts/record.tcl` (a make target of the Makefile); not edited.

- command: `sh -c for r in "tt 0,7,8,9,15" "ss_cold 7,9" "ss_bcs_cold 7" "ff_wcs_cold 7" "sf_cold 7" "fs_cold 7"; do set -- $r; signoff sim records/wake_hold.toml wake_hold --corner $1 --at seq_hold=$2 -j 4 --out build/wake_hold/$1 || echo "signoff sim failed at $1"; done; for f in build/wake_hold/*/spec/wake_hold/*/post.log; do echo "$f:"; cat "$f"; done`
- commit: e9607c2
- date: 2026-12-24 01:45 UTC
- wall time: 1969 s
- exit status: 0

```
wake_hold tt seq_hold=0.0: wake_ns=199.4, gain_db=12.741, power_mw=16.116, ready_ns=239.18, settle_after_ready_ns=-39.786
wake_hold tt seq_hold=7.0: wake_ns=199.4, gain_db=12.741, power_mw=16.116, ready_ns=239.18, settle_after_ready_ns=-39.786
wake_hold tt seq_hold=8.0: wake_ns=219.4, gain_db=12.741, power_mw=16.116, ready_ns=259.18, settle_after_ready_ns=-39.786
wake_hold tt seq_hold=9.0: wake_ns=239.4, gain_db=12.741, power_mw=16.116, ready_ns=279.18, settle_after_ready_ns=-39.786
wake_hold tt seq_hold=15.0: wake_ns=239.4, gain_db=12.741, power_mw=16.116, ready_ns=279.18, settle_after_ready_ns=-39.786
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_buf_4, sg13g2_buf_2, lna_bias; runs in build/wake_hold/tt/spec
wake_hold ss_cold seq_hold=7.0: wake_ns=232.5, gain_db=13.092, power_mw=14.196, ready_ns=239.22, settle_after_ready_ns=-6.7196
wake_hold ss_cold seq_hold=9.0: wake_ns=239.4, gain_db=13.092, power_mw=14.196, ready_ns=279.21, settle_after_ready_ns=-39.82
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_buf_4, sg13g2_buf_2, lna_bias; runs in build/wake_hold/ss_cold/spec
wake_hold ss_bcs_cold seq_hold=7.0: wake_ns=199.4, gain_db=12.566, power_mw=14.099, ready_ns=239.22, settle_after_ready_ns=-39.82
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_buf_4, sg13g2_buf_2, lna_bias; runs in build/wake_hold/ss_bcs_cold/spec
wake_hold ff_wcs_cold seq_hold=7.0: wake_ns=199.4, gain_db=13.919, power_mw=18.431, ready_ns=239.16, settle_after_ready_ns=-39.761
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_buf_4, sg13g2_buf_2, lna_bias; runs in build/wake_hold/ff_wcs_cold/spec
wake_hold sf_cold seq_hold=7.0: wake_ns=199.4, gain_db=13.288, power_mw=16.134, ready_ns=239.18, settle_after_ready_ns=-39.787
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_buf_4, sg13g2_buf_2, lna_bias; runs in build/wake_hold/sf_cold/spec
wake_hold fs_cold seq_hold=7.0: wake_ns=199.4, gain_db=13.376, power_mw=16.243, ready_ns=239.18, settle_after_ready_ns=-39.785
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_buf_4, sg13g2_buf_2, lna_bias; runs in build/wake_hold/fs_cold/spec
build/wake_hold/ff_wcs_cold/spec/wake_hold/ff_wcs_cold_seq_hold_7.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.04966 V over 396 windows
wake_ns = 199.395
gain_db = 13.9194
power_mw = 18.4312
ready_ns = 239.156
settle_after_ready_ns = -39.7607
build/wake_hold/fs_cold/spec/wake_hold/fs_cold_seq_hold_7.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.04665 V over 396 windows
wake_ns = 199.395
gain_db = 13.3764
power_mw = 16.2431
ready_ns = 239.18
settle_after_ready_ns = -39.7849
build/wake_hold/sf_cold/spec/wake_hold/sf_cold_seq_hold_7.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.04617 V over 396 windows
wake_ns = 199.395
gain_db = 13.2877
power_mw = 16.1335
ready_ns = 239.182
settle_after_ready_ns = -39.7868
build/wake_hold/ss_bcs_cold/spec/wake_hold/ss_bcs_cold_seq_hold_7.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.04249 V over 396 windows
wake_ns = 199.395
gain_db = 12.566
power_mw = 14.0993
ready_ns = 239.215
settle_after_ready_ns = -39.8196
build/wake_hold/ss_cold/spec/wake_hold/ss_cold_seq_hold_7.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.04514 V over 396 windows
wake_ns = 232.495
gain_db = 13.092
power_mw = 14.1964
ready_ns = 239.215
settle_after_ready_ns = -6.71961
build/wake_hold/ss_cold/spec/wake_hold/ss_cold_seq_hold_9.0/post.log:
note: en edge 22.01 ns, ready edge 301.2 ns, settled amplitude 0.04514 V over 396 windows
wake_ns = 239.395
gain_db = 13.092
power_mw = 14.1964
ready_ns = 279.215
settle_after_ready_ns = -39.8196
build/wake_hold/tt/spec/wake_hold/tt_seq_hold_0.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.04336 V over 396 windows
wake_ns = 199.395
gain_db = 12.7408
power_mw = 16.1163
ready_ns = 239.181
settle_after_ready_ns = -39.7861
build/wake_hold/tt/spec/wake_hold/tt_seq_hold_15.0/post.log:
note: en edge 22.01 ns, ready edge 301.2 ns, settled amplitude 0.04336 V over 396 windows
wake_ns = 239.395
gain_db = 12.7408
power_mw = 16.1163
ready_ns = 279.181
settle_after_ready_ns = -39.7861
build/wake_hold/tt/spec/wake_hold/tt_seq_hold_7.0/post.log:
note: en edge 22.01 ns, ready edge 261.2 ns, settled amplitude 0.04336 V over 396 windows
wake_ns = 199.395
gain_db = 12.7408
power_mw = 16.1163
ready_ns = 239.181
settle_after_ready_ns = -39.7861
build/wake_hold/tt/spec/wake_hold/tt_seq_hold_8.0/post.log:
note: en edge 22.01 ns, ready edge 281.2 ns, settled amplitude 0.04336 V over 396 windows
wake_ns = 219.395
gain_db = 12.7408
power_mw = 16.1163
ready_ns = 259.181
settle_after_ready_ns = -39.7861
build/wake_hold/tt/spec/wake_hold/tt_seq_hold_9.0/post.log:
note: en edge 22.01 ns, ready edge 301.2 ns, settled amplitude 0.04336 V over 396 windows
wake_ns = 239.395
gain_db = 12.7408
power_mw = 16.1163
ready_ns = 279.181
settle_after_ready_ns = -39.7861
```
