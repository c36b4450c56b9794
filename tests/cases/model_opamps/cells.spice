* rampf_opamp, only the devices whose saturation margins are recorded
.subckt rampf_opamp inp inn outp outn vcm ibias phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b
+ init init_b vdd vss
xmt tsc ibias vdd vdd sg13_lv_pmos w=64u l=2u ng=8
xmtc ts ibias tsc vdd sg13_lv_pmos w=256u l=1u ng=32
xm1 d1a gp ts ts sg13_lv_pmos w=128u l=0.8u ng=32
xm2 d1b gn ts ts sg13_lv_pmos w=128u l=0.8u ng=32
xm3 d1a cm1 vss vss sg13_lv_nmos w=12u l=6u ng=4
xm4 d1b cm1 vss vss sg13_lv_nmos w=12u l=6u ng=4
xm6p outp g6p vss vss sg13_lv_nmos w=20u l=2u ng=10
xm6n outn g6n vss vss sg13_lv_nmos w=20u l=2u ng=10
xm7p outp cmo vdd vdd sg13_lv_pmos w=60u l=1.5u ng=10
xm7n outn cmo vdd vdd sg13_lv_pmos w=60u l=1.5u ng=10
.ends rampf_opamp
