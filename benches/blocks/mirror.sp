ledcds block bench: lna_mirror with the real CG pair at q, current gain and its pole
* The mirror with its input q shared, as in the macro, by M1p's drain and C_A of the real
* lna_cg_pair (the real lna_boost at r, x held at AC ground by a 0 V source at DC 0) and by the
* extra current of the real lna_bias (50 uA into iref, en at {vdd}, clamp at 0). The output s is
* pinned: a 0 V AC ground (vs) at the DC level s has in the whole macro (a copy, xtop, of
* design/ledcds.spice with 50 ohm at both ports, solved first); i(vs) is the output current.
* The mirror input pin has its own 0 V ammeter (vmq) between node q and the pin.
* Every figure comes from the block's ports through 0 V ammeters, so that the bench runs
* unchanged on the extracted block; Vds - Vdsat of M4 is in benches/blocks/headroom.sp
* (configuration signoff/ledcds_sch.toml).
* Figures:
*   n_ratio    |i_out / i_pin| at 100 MHz: the mirror's own small-signal ratio, output current
*              over the current entering its input pin
*   nq_ratio   |i_out / i_q| at 100 MHz, for a 1 A AC test current (iq) into node q: the same
*              gain with the CG pair's shunts at q (C_A into Rb, M1p's drain) included
*   fq_ghz     frequency where |i_out / i_q| falls 3 dB below its 100 MHz value (0.1 to 100 GHz,
*              40 points a decade, linear interpolation; the first falling crossing)
*   n5_re, n5_im   i_out / i_pin at 5 GHz (the mirror's own gain at the band centre, from its pin),
*              real and imaginary parts: the model's mirror pole (model/ledcds.va) is fitted to it
*   gpin_ms    Re(i_pin / v(q)) at 100 MHz: the conductance of the mirror's input pin (the
*              diode M4's gm, for the model's noise)
*   n_dc       DC current ratio: the current that the output s sinks (through vs) over the
*              current into the input pin (through vmq), at the operating point: M5's drains
*              over M4's, the gates drawing no DC current
.include design/ledcds.spice
.include design/lna_cg_pair.spice
.include design/lna_boost.spice
.include design/lna_aux.spice
.include design/lna_mirror.spice
.include design/lna_bias.spice

vvdd vdd 0 {vdd}

* biases: the real lna_bias, enabled, unclamped (its rfout clamp drain on a 50 ohm load)
iiref 0 iref 50u
riref iref 0 1meg
xbias iref vdd 0 vb1n vb1p vb3n vb3p vb2 vb2c vb6 q rfo vdd 0 lna_bias
rrfo rfo 0 50

* the block, its input ammeter and the real CG pair at q
vmq q qm dc 0
xmir qm s 0 lna_mirror
xcg x r q vb1n vb1p vdd 0 lna_cg_pair
xbst x r vb3n vb3p vdd 0 lna_boost
vx x 0 dc 0 ac 0
* s pinned: AC ground at the whole-macro DC level of s (set in .control before the AC runs)
vs s 0 dc 0.8 ac 0
* AC test current into q
iq 0 q dc 0 ac 1

* whole macro, solved only for the DC level of s
iiref2 0 iref2 50u
riref2 iref2 0 1meg
xtop rfin rfout iref2 vdd 0 vdd 0 ledcds
rp1 rfin 0 50
rp2 rfout 0 50

.control
op
let vs_dc = v(xtop.s)
alter vs dc = vs_dc
op
* the output current leaves s through M5: it flows out of vs's + terminal, hence the sign
let n_dc = -i(vs)/i(vmq)
* keep the op figure as a variable (each analysis starts a new plot)
set n_dc = "$&n_dc"
ac dec 40 100e6 100e9
* the output current leaves s through M5: it flows out of vs's + terminal, so i_out = -i(vs);
* i(vmq) flows from q into the mirror pin
let gq = mag(-i(vs))
let n0 = mag(-i(vs)[0]/i(vmq)[0])
let nq0 = gq[0]
let g3db = nq0/sqrt(2)
* first falling crossing of g3db, interpolated linearly in log(f); the loop runs once per point
let fr = real(frequency)
let np = length(gq)
let kx = 0
let k = 1
while k < np
  if kx = 0
    if gq[k] < g3db
      let kx = k
    end
  end
  let k = k + 1
end
echo "n_ratio = $&n0"
echo "nq_ratio = $&nq0"
if kx > 0
  let t = (gq[kx-1] - g3db)/(gq[kx-1] - gq[kx])
  let fq_ghz = 1e-9*exp(ln(fr[kx-1]) + t*(ln(fr[kx]) - ln(fr[kx-1])))
  echo "fq_ghz = $&fq_ghz"
else
  echo "fq_ghz: no 3 dB crossing below 100 GHz"
end
echo "n_dc = $n_dc"
let gpin_ms = 1e3*real(i(vmq)[0]/v(q)[0])
echo "gpin_ms = $&gpin_ms"
* the mirror's own gain from its pin at 5 GHz
ac lin 1 5e9 5e9
let n5 = -i(vs)/i(vmq)
let n5_re = real(n5)
let n5_im = imag(n5)
echo "n5_re = $&n5_re"
echo "n5_im = $&n5_im"
rusage totalcputime
.endc
.end
