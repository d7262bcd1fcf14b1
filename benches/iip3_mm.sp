ledcds two-tone IIP3, short variant for the mismatch row: tones at 4.95 and 5.05 GHz, -25 and -20 dBm
* The same run as benches/iip3.sp (benches/iip3_body.inc) at two levels instead of five, for the
* 30-sample mismatch row at tt: at IIP3 near -5 dBm both levels lie more than 20 dB above the
* numerical floor that the run measures, so scripts/iip3.tcl counts both (it says so when not).
.include design/ledcds.spice
.control
set iip3_levels = ( -25 -20 )
.endc
.include $ROOT/benches/iip3_body.inc
.end
