* lna_cg_pair: complementary common-gate input pair of ledcds, joined at RF by C_A.
* Ports: x (input node after L1), r (boost output, drives both CG gates), q (mirror input),
*        vb1n/vb1p (gate biases from the lna_bias replicas), vdd, vss.
* M1n and M1p are DC-separate (each source fed through its own DC block and resistor), so the
* two gate biases need not add up to more than the supply. M1n sits at moderate inversion
* (gm/Id ~8, g3 < 0) and M1p nearer weak inversion (gm/Id ~13, g3 > 0): their cubic terms
* oppose (complementary derivative superposition, after "Linearity Enhanced Noise Cancelling
* Low Noise Amplifier for Ultra-Wideband Application", section 3-1).
.subckt lna_cg_pair x r q vb1n vb1p vdd vss
* input DC blocks: 1 pF is 51 ohm at 3.1 GHz beside ~300 ohm at each source (Rsn or Rsp with
* 1/gm1). Each plate's capacitance to the substrate (~1 % of C) sits on pn or pp, which at RF is x
* itself: 2 pF cost ~35 fF at x once drawn (docs/failures.md 39)
XCINn x pn cap_cmim w=25.8u l=25.8u
XCINp x pp cap_cmim w=25.8u l=25.8u
* source resistors: 700 ohm drops ~0.21 V at 0.3 mA; each adds 1.4 mS to the input conductance
XRsn pn vss vss rppd w=2u l=5.3u
XRsp vdd pp vss rppd w=2u l=5.3u
* M1n: 0.3 mA (set by the lna_bias replica), gm ~2.5 mS, 8 um keeps Cgs ~12 fF
XM1n a g1n pn vss sg13_lv_nmos w=8u l=0.13u ng=2
* M1p: ~0.2 mA, gm/Id ~11, for the CDS bias; 24 um in 6 fingers: its drain is the largest
* capacitance at q, and 24 um instead of 40 um moved the mirror pole from 5.4 to 6.2 GHz (blk_mirror,
* tt) and S21 up by 0.3 dB at every corner (docs/failures.md 23)
XM1p q g1p pp vdd sg13_lv_pmos w=24u l=0.13u ng=6
* gate drive from the boost output r: 0.5 pF is 100 ohm at 3.1 GHz against the 20 kohm bias
* resistors and ~20-30 fF of gate; smaller plates load r (the boost's pole) less
XCg1n r g1n cap_cmim w=18.3u l=18.3u
XCg1p r g1p cap_cmim w=18.3u l=18.3u
* gate bias resistors: 20 kohm rhigh, corner 1/(2 pi 20k 1p) = 8 MHz, far below the band
XRg1n g1n vb1n vss rhigh w=0.5u l=6.7u
XRg1p g1p vb1p vss rhigh w=0.5u l=6.7u
* M1n load: 2.2 kohm gives the share k = Rb/(Rb + 1/gm4) ~0.83 (blk_cg_pair, tt); 0.66 V drop
XRb vdd a vss rppd w=1u l=8.3u
* C_A joins M1n's drain to q at RF: 1 pF is 51 ohm at 3.1 GHz beside 1/gm4 ~250 ohm and Rb
* 2.2 kohm; its bottom plate's ~15 fF at a is, at RF, on q (2 pF moved the drawn mirror pole
* from 6.5 to 4.9 GHz at tt: docs/failures.md 38, 39). Top plate
* (first pin) on q, bottom plate (Metal5, with its capacitance to the substrate) on a, so that the
* plate's parasitic stays off q, whose capacitance sets the mirror pole
XCA q a cap_cmim w=25.8u l=25.8u
.ends lna_cg_pair
