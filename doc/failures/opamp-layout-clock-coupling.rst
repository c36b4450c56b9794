Output common mode shifted by clock wiring in the first layout
==============================================================

The first complete layout of rampf_opamp passed DRC and LVS, but opamp_loop (the DC-gain deck of the drawn op-amp) printed no gain at the fast corner, because A3's output common mode sat 5.7 mV below vcm. The schematic gave -1.8 mV in the same deck. A clocked transient showed all three op-amp outputs settled at about -7.4 mV at the end of each phi1, so the loop had reached a shifted equilibrium, not run out of time.

Cause
-----

Replays of the fast run with parts of the extracted wiring capacitance removed (diagnostics only) split the error. With no wiring capacitance the output common mode was -1.6 mV. With only the capacitance between clock lines and other nets it was -5.8 mV. Removing the parasitics of the output CMFB refresh plates alone made it worse (-9.3 mV), and removing those of cmo changed it by 0.4 mV.

The largest clock coupling was 20.7 fF from phi1_b to ibias, where the two metal4 spines ran 1 um apart over about 100 um. ibias is the reference that the output CMFB refresh capacitors sample, and phi1_b rises at the very edge where those switches open, so each kick was stored on the refresh capacitors. chop1 coupled 3.9 fF into r1an in the same way.

Fix
---

The layout script keeps clock wiring away from analog wiring. Clock spines stay 2 um from analog spines, the refresh plates get 1.5 um, and an empty track separates clock and analog tracks in every channel. phi1_b to ibias fell to 0.7 fF, and the fast-corner output common mode became -0.90 mV, with 61.21 dB of DC gain.
