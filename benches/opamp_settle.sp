opamp_settle: A3 with the biquad network and its load, 0.4 V differential output step in a frozen phi2
.include spice/rampf_biquad_network.spice
.include spice/rampf_summing_wire.spice

* supply, bias and common mode
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
xbias iref ibias1 ibias2 ibias3 vcm vdd vss rampf_bias

* biquad input at vdd/3 through 1 kOhm per side
vsrcp srcp 0 {vdd/3}
vsrcn srcn 0 {vdd/3}
rsrcp srcp inp 1k
rsrcn srcn inn 1k

* phases: reset until trst, nper clocked periods, then phi1 and a phi2 that stays high
.param trst=1u tper=500n nper=10 nchop=5 schop1=0 schop2=0
.param tfreeze={trst+nper*tper}
.param tstep={tfreeze+250n}
vph1 ph1s 0 pulse({vdd} 0 {trst+230n} 1n 1n 268n {tper} {nper})
vph1f ph1 ph1s pulse(0 {-vdd} {tfreeze+230n} 1n 1n 10 20)
vph1d ph1ds 0 pulse({vdd} 0 {trst+235n} 1n 1n 263n {tper} {nper})
vph1df ph1d ph1ds pulse(0 {-vdd} {tfreeze+235n} 1n 1n 10 20)
vph2 ph2s 0 pulse(0 {vdd} {trst+245n} 1n 1n 229n {tper} {nper})
vph2f ph2 ph2s pulse(0 {vdd} {tfreeze+245n} 1n 1n 10 20)
vph2d ph2ds 0 pulse(0 {vdd} {trst+245n} 1n 1n 234n {tper} {nper})
vph2df ph2d ph2ds pulse(0 {vdd} {tfreeze+245n} 1n 1n 10 20)
vch1 ch1s 0 pulse({vdd} 0 {trst+489n} 1n 1n 499n {2*tper} {nchop})
vch1f ch1 ch1s pulse(0 {schop1*vdd} {tfreeze-11n} 1n 1n 10 20)
vch2 ch2s 0 pulse(0 {vdd} {trst+487n} 1n 1n 503n {2*tper} {nchop})
vch2f ch2 ch2s pulse(0 {schop2*vdd} {tfreeze-13n} 1n 1n 10 20)
vini ini 0 pwl(0 {vdd} {trst} {vdd} {trst+1n} 0)

* complements
bph1b ph1b 0 v={vdd}-v(ph1)
bph1db ph1db 0 v={vdd}-v(ph1d)
bph2b ph2b 0 v={vdd}-v(ph2)
bph2db ph2db 0 v={vdd}-v(ph2d)
bch1b ch1b 0 v={vdd}-v(ch1)
bch2b ch2b 0 v={vdd}-v(ch2)
binib inib 0 v={vdd}-v(ini)

* 100 ohm drive
rph1 ph1 phi1 100
rph1b ph1b phi1_b 100
rph1d ph1d phi1d 100
rph1db ph1db phi1d_b 100
rph2 ph2 phi2 100
rph2b ph2b phi2_b 100
rph2d ph2d phi2d 100
rph2db ph2db phi2d_b 100
rch1 ch1 chop1 100
rch1b ch1b chop1_b 100
rch2 ch2 chop2 100
rch2b ch2b chop2_b 100
rini ini init 100
rinib inib init_b 100

* section 2 with the next-stage load
xnet inp inn sum2p sum2n v2p v2n sum3p sum3n outp outn vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b
+ phi2d phi2d_b vdd vss rampf_biquad_network
xwire2 sum2p sum2n vss rampf_summing_wire
xwire3 sum3p sum3n vss rampf_summing_wire
xa2 sum2p sum2n v2p v2n vcm ibias2 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp
xa3 sum3p sum3n outp outn vcm ibias3 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp
cloadp outp 0 2p
cloadn outn 0 2p

* step: charge into A3's summing nodes through a half-size unit, 4 ns after phi2 has risen.
* The network's own transfer cannot make a 0.4 V step, since A2 would have to swing 0.85 V.
.param vinj=1.72
vinjp injps 0 pwl(0 {vdd/3} {tstep} {vdd/3} {tstep+1n} {vdd/3+vinj/2})
vinjn injns 0 pwl(0 {vdd/3} {tstep} {vdd/3} {tstep+1n} {vdd/3-vinj/2})
rinjp injps injp 1k
rinjn injns injn 1k
xcinjp injp sum3p cap_cmim w=9u l=9u
xcinjn injn sum3n cap_cmim w=9u l=9u

.control
save v(outp) v(outn)
alterparam nper=10
reset
tran 0.2n 8.3u 6.1u 1n
write settle_chop1.raw v(outp) v(outn)
alterparam nper=11
alterparam schop1=-1
alterparam schop2=1
reset
tran 0.2n 8.8u 6.6u 1n
write settle_chop2.raw v(outp) v(outn)
.endc
.end
