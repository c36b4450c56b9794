* rampf_integrator: section 1, backward-Euler lossy integrator
.subckt rampf_integrator inp inn outp outn vcm ibias phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ chop1 chop1_b chop2 chop2_b init init_b vdd vss
xamp sump sumn outp outn vcm ibias phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b
+ vdd vss rampf_opamp
xnet inp inn sump sumn outp outn vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ vdd vss rampf_integrator_network
xwire sump sumn vss rampf_summing_wire
.ends rampf_integrator
