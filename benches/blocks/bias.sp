ledcds block bench: lna_bias driving the blocks of the macro, bias lines on and off
* The bias block with 50 uA into iref (1 Mohm source resistance) and clamp at 0, every line on
* the block it drives, wired as in design/ledcds.spice: the CG pair (vb1n, vb1p), the boost
* (vb3n, vb3p), the aux stage (vb2, vb2c, vb6, en), the mirror at q, and rfout on the output
* network (Lo, C_OUT into 50 ohm || 100 fF). x sits behind L1 on the 50 ohm port resistance. L1,
* La, Lo and C_OUT are the top's own subcircuits and values (design/ledcds_passives.spice).
* lna_bias alone takes its supply through its own 0 V ammeter (vib).
* en comes from ven: at {vdd} for the op (enabled figures), falling to 0 V at 100 ns in a 3 us
* transient (power-down figures). Power-down figures are read from the transient only.
* Figures:
*   vb1n_v vb1p_v vb3n_v vb3p_v vb2_v vb2c_v vb6_v q_v   bias and control lines, enabled (op)
*   ibias_ua        supply current of lna_bias, enabled (op)
*   off_vb1n_v .. off_q_v   the same lines at the end of the transient, in power-down
*   off_ibias_ua    supply current of lna_bias in power-down: mean over 2 to 3 us of the
*                   transient, on a uniform 1 ns grid (the bench's 50 uA reference stays on and
*                   is shunted to vss inside the block; it is not drawn from vdd)
.include design/ledcds.spice
.include design/lna_cg_pair.spice
.include design/lna_boost.spice
.include design/lna_aux.spice
.include design/lna_mirror.spice
.include design/lna_bias.spice

vvdd vdd 0 {vdd}
vib vdd vddb dc 0
ven en 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)

iiref 0 iref 50u
riref iref 0 1meg
xbias iref en 0 vb1n vb1p vb3n vb3p vb2 vb2c vb6 q rfout vddb 0 lna_bias

* the blocks it drives, wired as in the macro
rport rfin 0 50
xl1 rfin x ledcds_ind ind={ledcds_l1}
xcg x r q vb1n vb1p vdd 0 lna_cg_pair
xbst x r vb3n vb3p vdd 0 lna_boost
xaux x s d6 vb2 vb2c vb6 en vdd 0 lna_aux
xmir q s 0 lna_mirror
xla d6 s ledcds_ind ind={ledcds_la}
xlo s om ledcds_ind ind={ledcds_lo}
xcout om rfout ledcds_cout
rload rfout 0 50
cload rfout 0 100f

* Gear integration: the trapezoidal rule rings point to point (+-7 uA) on the supply ammeter
* in power-down, which would leave the mean at the mercy of the window
.option method=gear

.control
op
let ibias_ua = 1e6*i(vib)
set ibias_ua = "$&ibias_ua"
foreach nd vb1n vb1p vb3n vb3p vb2 vb2c vb6 q
  let vv = v($nd)
  set on_$nd = "$&vv"
end
tran 1n 3u 0 1n
linearize
let ib = 1e6*i(vib)
let off_ibias_ua = mean(ib[2000,3000])
let nl = length(ib) - 1
foreach nd vb1n vb1p vb3n vb3p vb2 vb2c vb6 q
  let vv = v($nd)[nl]
  set off_$nd = "$&vv"
end
echo "vb1n_v = $on_vb1n"
echo "vb1p_v = $on_vb1p"
echo "vb3n_v = $on_vb3n"
echo "vb3p_v = $on_vb3p"
echo "vb2_v = $on_vb2"
echo "vb2c_v = $on_vb2c"
echo "vb6_v = $on_vb6"
echo "q_v = $on_q"
echo "ibias_ua = $ibias_ua"
echo "off_vb1n_v = $off_vb1n"
echo "off_vb1p_v = $off_vb1p"
echo "off_vb3n_v = $off_vb3n"
echo "off_vb3p_v = $off_vb3p"
echo "off_vb2_v = $off_vb2"
echo "off_vb2c_v = $off_vb2c"
echo "off_vb6_v = $off_vb6"
echo "off_q_v = $off_q"
echo "off_ibias_ua = $&off_ibias_ua"
rusage totalcputime
.endc
.end
