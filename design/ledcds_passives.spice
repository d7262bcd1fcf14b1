* ledcds_passives: the passives of the ledcds macro that lie outside the drawn core (L1, La, Lo,
* C_OUT), in one file that the top (design/ledcds.spice) includes, so that the top and every
* bench that builds the macro or a piece of it take the same values from this one place.
*
* The values, used by name wherever one of these parts is instantiated:
*   ledcds_l1     input series inductor; with the pad and C at x it forms the pi match (1 nH:
*                 S11 0.3-0.4 dB lower than 0.8 nH at every corner, S21 within 0.05 dB)
*   ledcds_la     RF choke from d6 to s, above its 1.8 GHz resonance with Ca; carries ~10 mA;
*                 8 nH (from 10): 25 ohm of loss drop 0.06 V less, which M6 keeps at 1.14 V,
*                 and S21 rose 0.1 dB at ss_hot (docs/failures.md 33)
*   ledcds_lo     series peaking from s into the output capacitance
*   ledcds_cout_w side of C_OUT, the output DC block (cap_cmim, 5 pF: 6 ohm at 5 GHz)
.param ledcds_l1 = 1n
.param ledcds_la = 8n
.param ledcds_lo = 2n
.param ledcds_cout_w = 57.7u

* ledcds_ind: lumped inductor, off chip or above the core (the kit has no inductor model), with
* the series loss of Q = 10 at 5 GHz: R = 2 pi 5 GHz ind / 10 (1 nH: 3.14 ohm, 8 nH: 25.1 ohm,
* 2 nH: 6.28 ohm). Ports: a (the L end), b (the R end).
.subckt ledcds_ind a b ind=1n
L1 a m {ind}
R1 m b {2*3.14159265358979*5e9*ind/10}
.ends ledcds_ind

* ledcds_cout: C_OUT, a square cap_cmim of side ledcds_cout_w. Ports: a (top plate), b.
.subckt ledcds_cout a b
XC a b cap_cmim w={ledcds_cout_w} l={ledcds_cout_w}
.ends ledcds_cout
