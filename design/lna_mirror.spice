* lna_mirror: NMOS current-mirror combiner of ledcds, ratio N = 3.
* Ports: q (input: M1p's drain current and, through C_A, M1n's), s (output summing node), vss.
* M4 (8 um) and M5 (24 um) are drawn as 4 um half units, each a separate instance so that a
* mismatch run draws each one apart: M4 = 2 half units (A), M5 = 6 (B), in one row
* D B B A B B A B B D (common centroid, layout/lna_mirror.tcl) with a dummy D at each end.
* At ~0.5 mA in M4 (M1p's current plus the 0.3 mA that lna_bias adds at q) the 8 um of M4 run
* at gm/Id ~6.5: a higher fT than at the budget's 8.5 raises the mirror pole
* gm4/(2 pi (Cgs4 + 3 Cgs5 + Cq)), at the cost of ~0.05 V more at q (M1p's and Mp4's headroom,
* checked at ss -40 C). No series gate resistor: with Cq small beside the gates' capacitance it
* only added lag (docs/failures.md 2). No wire-load capacitor: the block is drawn, and its
* wiring comes from the extracted layout.
* Instance names: XM4 and XM5a-XM5c keep the names of the whole-unit mirror, so that a probe of
* one half unit (its Vds - Vdsat, or three B over one A for the DC ratio) reads as before.
.subckt lna_mirror q s vss
* M4, the diode: 2 half units of 4/0.13 um, 1 finger each (8 um in all, gm/Id ~6.5 at 0.5 mA)
XM4 q q vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM4b q q vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* M5, the output: 6 half units of 4/0.13 um (24 um in all), N = 24/8 = 3 at equal density
XM5a s q vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM5b s q vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM5c s q vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM5d s q vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM5e s q vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM5f s q vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* dummies, one at each end of the row (gate, drain and source at vss): the same half unit, so
* that the outer B units see the same poly and diffusion neighbours as the inner ones
XMD1 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMD2 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1
.ends lna_mirror
