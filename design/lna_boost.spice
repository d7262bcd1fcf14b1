* lna_boost: complementary common-source gm-boosting inverter of ledcds.
* Ports: x (input node), r (output, drives the CG gates), vb3n (power-down line from lna_bias:
*        VSS when enabled, VDD in power-down), vb3p (M3p gate bias from the lna_bias replica),
*        vdd, vss.
* The boost gain A = v(r)/v(x) is ~1.2 over the band (blk_boost: 1.27 at 3.1 GHz, 1.12 at 7 GHz,
* tt): set by gm3 ~15 mS into the 120 ohm AC load RL3, which puts the pole at r (~130 fF) near
* 7 GHz; without RL3 the pole sat near 3 GHz and -A lagged 60-80 degrees in band.
.subckt lna_boost x r vb3n vb3p vdd vss
* AC coupling from x: 0.5 pF against ~30-60 fF of gate passes 0.9-0.95 of v(x); each bottom
* plate's capacitance sits on g3n or g3p, which at RF is x (docs/failures.md 39)
XC3n x g3n cap_cmim w=18.3u l=18.3u
XC3p x g3p cap_cmim w=18.3u l=18.3u
* M3n: self-biased from r through Rf; 22 um at ~0.9 mA (gm/Id ~8) keeps Cgs ~30 fF at x
XM3n r g3n vss vss sg13_lv_nmos w=22u l=0.13u ng=4
* M3p: current set by the replica bias vb3p (0.8 mA nominal); 48 um, gm/Id ~8
XM3p r g3p vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8
* Rf: 20 kohm self-bias of M3n from r, through a PMOS switch opened in power-down
XRf r rf1 vss rhigh w=0.5u l=6.7u
XMsf rf1 vb3n g3n vdd sg13_lv_pmos w=1u l=0.13u ng=1
* M3n gate and r pulled to VSS in power-down (no floating node)
XMpd3 g3n vb3n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpdr r vb3n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* M3p gate bias resistor: 20 kohm rhigh
XRg3p g3p vb3p vss rhigh w=0.5u l=6.7u
* AC load of r: 120 ohm through 3 pF (no DC current); sets A and the bandwidth of the boost
XRL3 r rl3 vss rppd w=4u l=1.6u
XCL3 rl3 vss cap_cmim w=44.7u l=44.7u
.ends lna_boost
