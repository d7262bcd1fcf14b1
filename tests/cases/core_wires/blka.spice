* block a, extracted alone
.subckt blka i o vss
X0 o i vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 i vss 2f
Cw1 o vss 3f
Cw2 o i 0.5f
.ends blka
