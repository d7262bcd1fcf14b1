* lna_bias: mirror-bank bias block of ledcds.
* Ports: iref (50 uA into the pin from the radio's reference), en (high = on), clamp (high =
*        output clamped), vb1n vb1p vb3n vb3p vb2 vb2c vb6 (bias and control lines),
*        q (mirror input: extra bias current, pull-down), rfout (output clamp), vdd, vss.
* Every bias is a replica of the device it biases, at a fixed fraction of its current:
*   vb1n: M1n/6 with 6*Rsn      -> I1n = 6 x 50 uA = 0.3 mA
*   vb1p: M1p/4 with 4*Rsp      -> I1p = 4 x 50 uA = 0.2 mA (CDS point: the replica fixes M1p's
*                                  current density, hence where its g3 sits against M1n's)
*   vb3p: M3p/16                -> I3  = 16 x 50 uA = 0.8 mA
*   vb2:  M2/160                -> I2  = 160 x 50 uA = 8 mA
*   vb2c: M2c/133 under a divider from vdd with a constant 25 uA added -> Vds2 ~0.30 V at tt,
*         0.27 V at ss_hot, 0.35 V at ff_hot: M2 keeps 30 mV or more at every corner and M2c the rest
*   vb6:  0.55 VDD from a divider -> the DC level of s, held by the M6 gate loop
* In power-down (en low) the iref pin (the reference diode) is shunted to vss, both
* mirror gate lines go to their off rails, every bias goes to its off rail, q is pulled to vss,
* vb3n goes to VDD (opening the boost self-bias loop), vb6 to VSS, and no branch conducts.
.subckt lna_bias iref en clamp vb1n vb1p vb3n vb3p vb2 vb2c vb6 q rfout vdd vss
* enable inverter: enb is high in power-down; a second one drives vb3n
XMie enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMip enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMvn3 vb3n en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMvp3 vb3n en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* reference input: the pin is the NMOS reference diode itself (no series switch, which would
* starve the diode at ss -40 C); in power-down the shunt takes the whole reference current to
* vss and holds the mirror gate line at 0 V, so no NMOS branch conducts and vdd supplies none of it
XMsh iref enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* NMOS reference diode and its mirror outputs: unit 4/1 um at 50 uA (long for low CLM error).
* Each 4/1 um unit is drawn as two 2/1 um halves, a separate instance each, so that the bank's
* one row is a common centroid (layout/lna_bias.tcl): D Mn1 Mn2 Mr0 Mn3 Mn4 | Mn4 Mn3 Mr0 Mn2 Mn1 D,
* with a shorted dummy D at each end. The first half keeps the unit's name (probes read XMn2, XMn3).
XMr0 iref iref vss vss sg13_lv_nmos w=2u l=1u ng=1
XMr0b iref iref vss vss sg13_lv_nmos w=2u l=1u ng=1
XMn1 pg iref vss vss sg13_lv_nmos w=2u l=1u ng=1
XMn1b pg iref vss vss sg13_lv_nmos w=2u l=1u ng=1
XMn2 vb1p iref vss vss sg13_lv_nmos w=2u l=1u ng=1
XMn2b vb1p iref vss vss sg13_lv_nmos w=2u l=1u ng=1
XMn3 vb3p iref vss vss sg13_lv_nmos w=2u l=1u ng=1
XMn3b vb3p iref vss vss sg13_lv_nmos w=2u l=1u ng=1
XMDn1 vss vss vss vss sg13_lv_nmos w=2u l=1u ng=1
XMDn2 vss vss vss vss sg13_lv_nmos w=2u l=1u ng=1
* PMOS diode and its mirror outputs: unit 64/1 um at 50 uA (weak inversion, Vdsat ~0.1 V: the vb1n
* branch has 0.2 V of headroom at 1.14 V, -40 C)
XMp0 pg pg vdd vdd sg13_lv_pmos w=64u l=1u ng=16
XMpup pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMp1 vb1n pg vdd vdd sg13_lv_pmos w=64u l=1u ng=16
XMp2 vb2 pg vdd vdd sg13_lv_pmos w=64u l=1u ng=16
* the PMOS bank (Mp0, Mp1, Mp2, Mp6c: 56 fingers of 4/1 um) is drawn as two common-centroid rows
* of two-finger units, each row holding half of every device symmetrically about its centre, with
* a shorted dummy finger at each row end (layout/lna_bias.tcl)
XMDp1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMDp2 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMDp3 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMDp4 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* extra current into q (0.45 mA): raises M4's current density, hence the mirror pole, and lowers
* the mirror's gm/Id, hence its ratio spread: 0.3 mA gave a sigma/mean of 1.93 % over 120 seeds
* (a 30-seed run read 1.96 % or 2.06 % as the draws fell), 0.45 mA 1.63 % and 5.8 GHz of pole at
* tt, for 0.13 dB of NF and 0.7 mW (docs/failures.md 53). A 24/0.26 um device (drain ~18 fF at q,
* gm well below gm4, so its noise stays small) mirrored 9:1 from its own 2.67/0.26 um diode, fed
* by a 50 uA NMOS output
XMn4 pq iref vss vss sg13_lv_nmos w=2u l=1u ng=1
XMn4b pq iref vss vss sg13_lv_nmos w=2u l=1u ng=1
XMp5 pq pq vdd vdd sg13_lv_pmos w=2.67u l=0.26u ng=1
XMpuq pq en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* RC filter (10 kohm, 1 pF: 16 MHz) keeps the diode's and the NMOS source's noise off q
XRfq pq pqf vss rppd w=1u l=38u
XCfq pqf vdd cap_cmim w=25.8u l=25.8u
XMp4 q pqf vdd vdd sg13_lv_pmos w=24u l=0.26u ng=6
* replica of M1n (8/0.13 over 6) with 6 x Rsn (4.2 kohm)
XMr1n vb1n vb1n rs1n vss sg13_lv_nmos w=1.33u l=0.13u ng=1
XRr1n rs1n vss vss rppd w=1u l=15.9u
* replica of M1p (24/0.13 over 4) with 4 x Rsp (2.8 kohm)
XRr1p vdd rs1p vss rppd w=1u l=10.6u
XMr1p vb1p vb1p rs1p vdd sg13_lv_pmos w=6u l=0.13u ng=1
* vb6: reference for the DC level of s, a supply divider (0.55 VDD: 0.627 V at 1.14 V, 0.693 V at
* 1.26 V; 0.5 VDD before La went to 8 nH and vb2c to a divider, docs/failures.md 44, then 0.54 VDD).
* M6's need is referred to vdd (Vsd6 plus La's drop), M2c's and M2's to vss, so s must
* follow the supply; a current into a resistor moved it the wrong way (up at wcs resistors and low
* supply, where M6 had no room). s sits as high as M6 allows: s swings at RF across La, M6's
* drain d6 is held by Ca, so M6 needs DC margin only, and every mV above M2c's drain is M2c's
* margin, which sets IIP3 (0.54 to 0.55 VDD, with vb2c below: IIP3 -5.8 to -4.9 dBm at the worst
* corner; M6 keeps 12 mV at ff, 85 C, 1.14 V, with the 0.45 mA into q; docs/failures.md 49, 53).
* Two rhigh of one width ratio
* well; ~25 uA, cut by Mpe6 in power-down, when R6b takes vb6 to vss.
XMpe6 vb6t enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XR6a vb6t vb6 vss rhigh w=0.5u l=9.0u
XR6b vb6 vss vss rhigh w=0.5u l=11.0u
* replica of M3p (48/0.13 over 16)
XMr3p vb3p vb3p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
* replica of M2 (224/0.13 over 160)
XMr2 vb2 vb2 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1
* cascode bias: a replica of M2c (320/0.13 over 133) under Rr2c, fed from vdd through R2ct (cut
* in power-down by Mpe2c) and by a constant 25 uA from the PMOS bank (Mp6c):
*   vb2c = Vgs(Mr2c) + Rr2c ((vdd - vb2c)/R2ct + 25 uA),   so d2 = vb2c - Vgs(M2c) ~ Rr2c I.
* The divider alone (d2 = a (vdd - Vgs), a = 0.63) put d2 0.19 V higher at ff_hot than at ss_hot,
* where M2 had 126 and 15 mV of Vds - Vdsat and M2c 44 and 121 mV: d2 followed the supply and
* the threshold the wrong way. With two thirds of the current constant (R2ct 46 um), d2 moves
* about half as much: M2 keeps 30 mV at ss_hot (17 mV at ss, bcs, 85 C, 1.14 V) and gives M2c
* 100 mV or more at the fast corners (docs/failures.md 49). Rr2c and R2ct are rppd of one width,
* so their corner spread cancels in the divider's part. A PMOS output feeding the whole current
* had no Vsd left at ss_hot (docs/failures.md 27, 44): Mp6c carries a third of it and keeps
* 15 mV or more at every corner (headroom row), its gate line pg at vdd in power-down.
XMpe2c vb2ct enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XR2ct vb2ct vb2c vss rppd w=1u l=46u
XMp6c vb2c pg vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XRr2c vb2c c2m vss rppd w=1u l=31.5u
XMr2c c2m c2m vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
* off rails in power-down
XMo1n vb1n enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMo1p vb1p en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMo3p vb3p en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMo2 vb2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMo2c vb2c enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMoc c2m enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* q pulled to vss in power-down (holds M4/M5 off)
XMq q enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* output clamp: 40 um NMOS (~15 ohm on, ~25 fF off at rfout) shorts the output while the sequencer
* holds clamp high
XMcl rfout clamp vss vss sg13_lv_nmos w=40u l=0.13u ng=8
* No wire-load capacitors (LVS refuses ideal elements): the bias lines' wiring is the core's extraction.
.ends lna_bias
