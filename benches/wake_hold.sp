ledcds wake-up against the sequencer's hold: whole circuit, en disabled at 600 ns
* The wake-up run of benches/wake.sp (benches/wake_body.inc) with the disable moved from 400 to
* 600 ns, so that the longest hold (15 periods: ready up to ~400 ns after en) still leaves the
* settle window before the disable. seq_hold is set by the record's --at (records/wake_hold.toml,
* make wake-hold); 6 is the macro's default.
.include design/ledcds.spice
.include $ROOT/benches/seq_drive.inc
.param seq_hold=6 t_dis=600n
.include $ROOT/benches/wake_body.inc
.end
