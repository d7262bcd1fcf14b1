ledcds wake-up: whole circuit with its sequencer, from power-down to amplifying at 5 GHz
* Whole macro; the sequencer (rtl/ledcds_seq.sv in Icarus through d_cosim, kit standard cells on
* its pins, benches/seq_drive.inc) drives en and clamp. 50 MHz clock, en rising 1 ns after a
* clock edge, hold = 8. A -30 dBm 5 GHz tone from a 50 ohm source behind the 100 fF pad runs
* throughout; the load is 50 ohm || 100 fF. The macro's supply goes through the ammeter vmacro;
* the sequencer and its drivers are fed from vsup directly.
* Writes wake.dat for scripts/wake.tcl: wake_ns (en edge to output within 1 dB of settled),
* gain_db (after ready), power_mw (settled, 330-350 ns), ready_ns and
* settle_after_ready_ns, and wake_plot.dat for the datasheet.
.include design/ledcds.spice
.include $ROOT/benches/seq_drive.inc
.param seq_hold=8 t_dis=350n
.include $ROOT/benches/wake_body.inc
.end
