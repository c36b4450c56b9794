noise_held: source of the held operating points that tests/test_noise.py gives the noise post script
* run with: cd tests/cases/noise_held && ngspice -b ../noise_held.sp
* Every held node keeps one level through the lead-in and both held points, so both are faithful.

vvdd vdd 0 1.2
vvcm vcm 0 0.4

* op-amps: summing nodes, outputs and control nodes
vsump1 sump1 0 0.4031
vsumn1 sumn1 0 0.4029
vop1 v1p 0 0.4212
von1 v1n 0 0.3872
vcmo1 xa1.cmo 0 0.61
vcm11 xa1.cm1 0 0.36
vsump2 sump2 0 0.3991
vsumn2 sumn2 0 0.3990
vop2 v2p 0 0.4105
von2 v2n 0 0.3978
vcmo2 xa2.cmo 0 0.62
vcm12 xa2.cm1 0 0.37
vsump3 sump3 0 0.4040
vsumn3 sumn3 0 0.4039
vop3 outp 0 0.4301
von3 outn 0 0.3781
vcmo3 xa3.cmo 0 0.63
vcm13 xa3.cm1 0 0.38

* phase and chopper lines, phi1 and chop1 high
vphi1 phi1 0 1.2
vphi1b phi1_b 0 0
vphi1d phi1d 0 1.2
vphi1db phi1d_b 0 0
vphi2 phi2 0 0
vphi2b phi2_b 0 1.2
vphi2d phi2d 0 0
vphi2db phi2d_b 0 1.2
vchop1 chop1 0 1.2
vchop1b chop1_b 0 0
vchop2 chop2 0 0
vchop2b chop2_b 0 1.2
vinit init 0 0
vinitb init_b 0 1.2

* the scale of an op plot is its first vector, so write all rather than a list
.control
set num_threads=1
tran 0.25u 8.45u
write lead.raw v(sump1) v(sumn1) v(xa1.cmo) v(xa1.cm1) v(sump2) v(sumn2) v(xa2.cmo) v(xa2.cm1) v(sump3) v(sumn3) v(xa3.cmo) v(xa3.cm1)
op
write p1c1_op.raw all
alter vphi1 dc = 0
alter vphi1b dc = 1.2
alter vphi1d dc = 0
alter vphi1db dc = 1.2
alter vphi2 dc = 1.2
alter vphi2b dc = 0
alter vphi2d dc = 1.2
alter vphi2db dc = 0
op
write p2c1_op.raw all
.endc
.end
