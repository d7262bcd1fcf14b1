ledcds_core S21 at 5 GHz: the drawn core in the macro's shared passives
* The core (design/ledcds_core.spice; its extracted netlist under signoff) wrapped in the
* passives that lie off the core, exactly as design/ledcds.spice places them around the five
* blocks: L1 from the input port to x, La from d6 to s, Lo from s through C_OUT to rfout
* (design/ledcds_passives.spice). Enabled and unclamped through kit standard-cell drivers.
* Port 1: 50 ohm behind the 100 fF pad; port 2: 50 ohm shunted by the mixer's 100 fF input.
* iref: 50 uA from the bench's reference (1 Mohm source resistance). As benches/sp.sp, with no
* wire capacitors: the extraction holds the drawn wires.
* Prints s21_5g_db.
.include design/ledcds_passives.spice
.include design/ledcds_core.spice

vvdd vdd 0 {vdd}
iiref 0 iref 50u
riref iref 0 1meg
* en high, clamp low, each from a kit buffer
xben en vdd vdd 0 sg13g2_buf_4
xbcl clamp 0 vdd 0 sg13g2_buf_4
* L1: input series inductor to x
XL1 rfin x ledcds_ind ind={ledcds_l1}
xdut x s d6 iref en clamp rfout vdd 0 ledcds_core
* La: from d6 to s, M6's ~10 mA
XLa d6 s ledcds_ind ind={ledcds_la}
* Lo and C_OUT: from s to rfout
XLo s om ledcds_ind ind={ledcds_lo}
XCout om rfout ledcds_cout
cpad rfin 0 100f
cmix rfout 0 100f
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* 4.9 to 5.1 GHz in 50 MHz steps: 5 GHz falls on a point
sp lin 5 4.9G 5.1G
let s21 = db(S_2_1)
meas sp s21_5g_db find s21 at=5e9
rusage totalcputime
.endc
.end
