ledcds wake-up against the sequencer's hold: whole circuit, en disabled at 400 ns
* The wake-up run of benches/wake.sp (benches/wake_body.inc) with the disable moved from 350 to
* 400 ns, so that the longest legal hold (9 periods: ready 279 ns after en, at 301 ns) still
* leaves the 20 ns settle window after ready and before the disable with room for a slow corner.
* seq_hold is set by the record's --at (records/wake_hold.toml, make wake-hold); the sequencer
* saturates it into its legal range (rtl/ledcds_seq.sv: 7 to 9), and 8 is the macro's default.
.include design/ledcds.spice
.include $ROOT/benches/seq_drive.inc
.param seq_hold=8 t_dis=400n
.include $ROOT/benches/wake_body.inc
.end
