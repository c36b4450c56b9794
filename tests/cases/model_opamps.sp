model_opamps: source of the raw files that tests/test_model.py reads as a frozen-phase run
* three single-pole op-amps of known gain, GBW and offsets in each chopper state, run with:
* cd tests/cases/model_opamps && ngspice -b ../model_opamps.sp
* A0 = gm*r, GBW = gm/(2*pi*c), the output is gm*r*(input - offset)
* The lead-in holds each summing node at its chop2 value at 7.95 us and at its chop1 value
* at 8.45 us, so the held points are faithful, and the phase lines sit at the levels of phi2.
* cells.spice and the device listings beside the raw files are written by hand.
.param gm1=1.5e-3 r1=1e6 c1=19.894367886486918e-12 os1a=0.8e-3 os1b=-0.5e-3
.param gm2=3e-3 r2=1e6 c2=15.915494309189535e-12 os2a=-0.3e-3 os2b=1.1e-3
.param gm3=0.4e-3 r3=2e6 c3=9.094568176679733e-12 os3a=0.05e-3 os3b=0.2e-3

vvcm vcm 0 0.4
vvdd vdd 0 1.2

* phase and chopper lines, chop1 high
vphi1 phi1 0 0
vphi1b phi1_b 0 1.2
vphi1d phi1d 0 0
vphi1db phi1d_b 0 1.2
vphi2 phi2 0 1.2
vphi2b phi2_b 0 0
vphi2d phi2d 0 1.2
vphi2db phi2d_b 0 0
vchop1 chop1 0 1.2
vchop1b chop1_b 0 0
vchop2 chop2 0 0
vchop2b chop2_b 0 1.2
vinit init 0 0
vinitb init_b 0 1.2

* held control nodes
vcmo1 xa1.cmo 0 0.61
vcm11 xa1.cm1 0 0.36
vcmo2 xa2.cmo 0 0.62
vcm12 xa2.cm1 0 0.37
vcmo3 xa3.cmo 0 0.63
vcm13 xa3.cm1 0 0.38

vos1 o1 0 {os1a}
vin1 d1 0 dc {os1a+1e-6} ac 1 pwl(0 -0.4e-3 7.95u -0.4e-3 8.45u {os1a+1e-6})
ep1 sump1 vcm d1 0 0.5
en1 sumn1 vcm d1 0 -0.5
bg1 0 x1 i={gm1}*(v(sump1)-v(sumn1)-v(o1))
rx1 x1 0 {r1}
cx1 x1 0 {c1}
eo1p ap1 vcm x1 0 0.5
eo1n an1 vcm x1 0 -0.5

vos2 o2 0 {os2a}
vin2 d2 0 dc {os2a-2e-6} ac 1 pwl(0 1.0985e-3 7.95u 1.0985e-3 8.45u {os2a-2e-6})
ep2 sump2 vcm d2 0 0.5
en2 sumn2 vcm d2 0 -0.5
bg2 0 x2 i={gm2}*(v(sump2)-v(sumn2)-v(o2))
rx2 x2 0 {r2}
cx2 x2 0 {c2}
eo2p ap2 vcm x2 0 0.5
eo2n an2 vcm x2 0 -0.5

vos3 o3 0 {os3a}
vin3 d3 0 dc {os3a+3e-6} ac 1 pwl(0 0.2025e-3 7.95u 0.2025e-3 8.45u {os3a+3e-6})
ep3 sump3 vcm d3 0 0.5
en3 sumn3 vcm d3 0 -0.5
bg3 0 x3 i={gm3}*(v(sump3)-v(sumn3)-v(o3))
rx3 x3 0 {r3}
cx3 x3 0 {c3}
eo3p ap3 vcm x3 0 0.5
eo3n an3 vcm x3 0 -0.5

* the scale of an op plot is its first vector, so write all rather than a list
.control
set num_threads=1
tran 0.25u 8.45u
write lead.raw v(sump1) v(sumn1) v(xa1.cmo) v(xa1.cm1) v(sump2) v(sumn2) v(xa2.cmo) v(xa2.cm1) v(sump3) v(sumn3) v(xa3.cmo) v(xa3.cm1)
op
write chop1_op.raw all
alter vos1 dc = -0.5e-3
alter vin1 dc = -0.4e-3
alter vos2 dc = 1.1e-3
alter vin2 dc = 1.0985e-3
alter vos3 dc = 0.2e-3
alter vin3 dc = 0.2025e-3
alter vchop1 dc = 0
alter vchop1b dc = 1.2
alter vchop2 dc = 1.2
alter vchop2b dc = 0
op
write chop2_op.raw all
ac dec 20 10 2g
write a1_ac.raw v(ap1) v(an1) v(sump1) v(sumn1)
write a2_ac.raw v(ap2) v(an2) v(sump2) v(sumn2)
write a3_ac.raw v(ap3) v(an3) v(sump3) v(sumn3)
.endc
.end
