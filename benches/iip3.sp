ledcds two-tone IIP3, tones at 4.95 and 5.05 GHz, -40 to -20 dBm per tone
* Whole macro, enabled through kit buffers, 50 ohm source behind the 100 fF pad, 50 ohm || 100 fF
* load. Each level is a transient of 22 ns; the last 20 ns hold whole periods of both tones and of
* both IM3 products (99, 101, 97, 103 cycles). The numerical floor is measured in the same deck
* with the 5.05 GHz tone off. Writes iip3.list (level, file) and one record per run for
* scripts/iip3.tcl.
.include design/ledcds.spice
.control
set iip3_levels = ( -40 -35 -30 -25 -20 )
.endc
.include $ROOT/benches/iip3_body.inc
.end
