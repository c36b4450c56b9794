* rampf_biquad: section 2, Fleischer-Laker biquad, A2 then A3
.subckt rampf_biquad inp inn outp outn vcm ibias2 ibias3 phi1 phi1_b phi1d phi1d_b phi2 phi2_b
+ phi2d phi2d_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
xamp2 sum2p sum2n v2p v2n vcm ibias2 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b
+ vdd vss rampf_opamp
xamp3 sum3p sum3n outp outn vcm ibias3 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b
+ vdd vss rampf_opamp
xnet inp inn sum2p sum2n v2p v2n sum3p sum3n outp outn vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b
+ phi2d phi2d_b vdd vss rampf_biquad_network
xwire2 sum2p sum2n vss rampf_summing_wire
xwire3 sum3p sum3n vss rampf_summing_wire
.ends rampf_biquad
