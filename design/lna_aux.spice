* lna_aux: auxiliary common-source noise-cancelling stage of ledcds, with its bleed device.
* Ports: x (input node), s (output summing node), d6 (M6 drain, to La in the top level),
*        vb2/vb2c (M2 and M2c gate biases from lna_bias), vb6 (reference for the DC level of s,
*        from lna_bias; 0 V in power-down), en (high = on), vdd, vss.
* M2 converts v(x) into current at s in phase with the mirrored CG current. The cancellation
* point gm2*Rs = N_eff*k (n_ratio 2.78, k_share 0.74 at the mirror's pin) asks for ~41 mS; M2 has
* ~78 mS of device gm (8 mA), ~64 mS from x to s through the gate coupling (blk_aux gm2_ms, tt),
* above the point, for gain at the slow and fast hot corners (docs/failures.md 5, 21, 25). M2c removes M2's Miller
* capacitance from x. M6 supplies the DC current of M2 and M5; La with Ca keeps M6's noise and
* drain capacitance off s.
.subckt lna_aux x s d6 vb2 vb2c vb6 en vdd vss
* M2 gate coupling: 3 pF against M2's ~0.3 pF of gate passes 0.9 of v(x) to the gate; 5 pF gave
* 0.2 dB more S21 on the schematic, but its bottom plate (~1 % of C, at RF on x) cost S11 once
* drawn (docs/failures.md 33, 39); 17 ohm at 3.1 GHz against the 5 kohm bias resistor
XC2 x g2 cap_cmim w=44.7u l=44.7u
XRg2 g2 vb2 vss rppd w=1u l=19u
* M2: ~8 mA set by the replica (vb2); 224 um in 28 fingers of 8 um, gm/Id ~9; from 240 um: its
* gate is most of the capacitance at x, and 224 um gave S11 0.6 dB lower for 0.05 dB of S21
* (ss_hot, schematic; docs/failures.md 33)
XM2 d2 g2 vss vss sg13_lv_nmos w=224u l=0.13u ng=28
* M2c: cascode, 320 um so that 1/gm2c at d2 keeps M2's drain pole above 20 GHz
XM2c s g2c d2 vss sg13_lv_nmos w=320u l=0.13u ng=40
* cascode gate held at RF: 4 pF against Cgs2c ~0.4 pF, through 1 kohm from the bias line
XRg2c g2c vb2c vss rppd w=1u l=4u
XCb2c g2c vss cap_cmim w=51.6u l=51.6u
* M6: PMOS bleed, ~10 mA (M2 plus three M5); 1000 um keeps its Vdsat ~0.15 V, near weak inversion,
* for the 1.14 V stack of M6, La (0.3 V drop), M2c and M2
XM6 d6 g6 vdd vdd sg13_lv_pmos w=1000u l=0.13u ng=100
* M6 gate DC loop: an NMOS pair compares s (through 20 kohm and 75 fF, which keep the pair off
* s at RF) with the reference vb6 (~0.57 V from lna_bias) and drives g6, so s sits at
* vb6 at every corner, between M2c's need (d2 ~0.3 V plus Vdsat) and M6's (vdd less La's 0.28 V
* drop less Vdsat6). Loop sense: s up -> M8a up -> M9b up, M8b down -> g6 up -> M6 down -> s down.
XRs8 s s8 vss rhigh w=0.5u l=6.7u
XCs8 s8 vss cap_cmim w=7u l=7u
* pair 20/0.5 um at ~3 uA each, deep in weak inversion so that the tail keeps its Vds;
* gm ~0.1 mS keeps the loop's crossover well below the pole of s (Ca with the M2c, M5 output
* resistance)
XM8a n9 s8 t8 vss sg13_lv_nmos w=20u l=0.5u ng=4
XM8b g6 vb6 t8 vss sg13_lv_nmos w=20u l=0.5u ng=4
* tail: 47 kohm of rhigh, ~7 uA at tt. The pair's common source t8 sits at vb6 less a weak-
* inversion Vgs, 0.2-0.45 V over the corners: an NMOS tail biased from vb2 needed ~0.3 V and sat
* in triode at most corners (docs/failures.md 27); a resistor needs no saturation. The current
* follows t8 (4-10 uA over the corners), and the loop's margin was checked at every corner (loops).
* In power-down s (so s8 and M8a's gate) goes to vdd: Msw8, gated by en, cuts the tail then
* (~12 uA through M9a and M8a otherwise); on, it drops a few mV. Its source on vss: full drive.
XR8t t8 t8r vss rhigh w=0.5u l=15.8u
XMsw8 t8r en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* start-up clamp: the pair's ~6 uA slews g6 (C6 with Cgs6, ~1.8 pF) at ~3 mV/ns, too slowly for
* the ~0.6 V that g6 must fall after power-down while M2 and M5 pull s to the ground. M10
* (PMOS, source and its own n-well at g6, gate s, drain vss) conducts only while g6 lies more
* than |Vtp| (~0.4 V) above s: at start-up it pulls g6 down to about s + 0.4 V, where M6 already
* carries nearly its operating current; near the operating point (g6 - s from -0.2 to +0.2 V over
* the corners) it is off. It only ever pulls g6 down, and draws nothing in power-down.
XM10 vss s g6 g6 sg13_lv_pmos w=8u l=0.13u ng=2
* PMOS mirror load 4/0.5 um
XM9a n9 n9 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XM9b g6 n9 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
* power-down: g6 to vdd (M6 off) while en is low, and s to vdd (no floating node: s would
* otherwise rest between off devices). s at vdd leaves no voltage across the 1000 um M6, whose
* leakage at ff 85 C would exceed the power-down budget; the stacked M2c/M2 and the 24 um of M5
* take the supply instead.
XMpu6 g6 en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMpus s en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 0.5 pF from g6 to vdd with Cgs6 (~1.3 pF): the loop's dominant pole. g6 needs no strong RF hold:
* M6's drain is held by Ca, so its gate sees little signal; a small cap lets the pair slew g6
* ~3 mV/ns at start-up
XC6 g6 vdd cap_cmim w=18u l=18u
* Ca: 1 pF at d6 shunts M6's noise current to ground in band (51 ohm at 3.1 GHz against La's
* 195 ohm), and keeps the pole of s (Ca with M2c's and M5's output resistance) above the loop's
* crossover
XCa d6 vss cap_cmim w=25.8u l=25.8u
.ends lna_aux
