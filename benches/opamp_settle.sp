opamp_settle: A3 in the filter's networks with its load, 0.4 V differential output step in a frozen phi2
.include spice/rampf_integrator_network.spice
.include spice/rampf_biquad_network.spice
.include spice/rampf_summing_wire.spice
.include benches/frozen_phases.inc

* input at vdd/3 through 1 kOhm per side
vsrcp srcp 0 {vdd/3}
vsrcn srcn 0 {vdd/3}
rsrcp srcp inp 1k
rsrcn srcn inn 1k

* op-amps in their networks
xa1 sump1 sumn1 v1p v1n vcm ibias1 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp
xa2 sump2 sumn2 v2p v2n vcm ibias2 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp
xa3 sump3 sumn3 outp outn vcm ibias3 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp

* step: charge into A3's summing nodes through a half-size unit, 4 ns after phi2 has risen.
* The network's own transfer cannot make a 0.4 V step, since A2 would have to swing 0.85 V.
.param vinj=1.72 tstep={tfreeze+250n}
vinjp injps 0 pwl(0 {vdd/3} {tstep} {vdd/3} {tstep+1n} {vdd/3+vinj/2})
vinjn injns 0 pwl(0 {vdd/3} {tstep} {vdd/3} {tstep+1n} {vdd/3-vinj/2})
rinjp injps injp 1k
rinjn injns injn 1k
xcinjp injp sump3 cap_cmim w=9u l=9u
xcinjn injn sumn3 cap_cmim w=9u l=9u

.control
save v(outp) v(outn)

* clocked for ten periods, then phi2 frozen with chop1, and for eleven with chop2
alterparam nper=10
alterparam nchop=5
alterparam freeze=1
reset
tran 0.2n 8.3u 6.1u 1n
write settle_chop1.raw v(outp) v(outn)
alterparam nper=11
alterparam flip=1
reset
tran 0.2n 8.8u 6.6u 1n
write settle_chop2.raw v(outp) v(outn)
.endc
.end
