* rampf_opamp
.subckt rampf_opamp inp inn outp outn vcm ibias phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b
+ init init_b vdd vss

* bias diode, 5 uA from ibias
xmb ibias ibias vdd vdd sg13_lv_pmos w=8u l=2u ng=1

* first stage
* tail, eight diode units over a self-cascode, 35 uA at tt and 33.5 uA at slow
xmt tsc ibias vdd vdd sg13_lv_pmos w=64u l=2u ng=8
* w/l=256 keeps the lower half in weak inversion, 0.17 V of the tail's 0.27 V at slow
xmtc ts ibias tsc vdd sg13_lv_pmos w=256u l=1u ng=32
* input pair, w/l=160 for gm/id (28 /V at slow)
xm1 d1a gp ts ts sg13_lv_pmos w=128u l=0.8u ng=32
xm2 d1b gn ts ts sg13_lv_pmos w=128u l=0.8u ng=32
* loads, l=6u for output resistance
xm3 d1a cm1 vss vss sg13_lv_nmos w=12u l=6u ng=4
xm4 d1b cm1 vss vss sg13_lv_nmos w=12u l=6u ng=4

* load reference for the first-stage cmfb
* one tail unit through a quarter of the pair at vcm, so it sees the tail's drain voltage
xmr1 trc ibias vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xmr1c tr ibias trc vdd sg13_lv_pmos w=32u l=1u ng=4
xmpr vbn1 vcm tr tr sg13_lv_pmos w=32u l=0.8u ng=8
* one load finger at the loads' current density
xm3r vbn1d vbn1 vss vss sg13_lv_nmos w=3u l=6u ng=1
* 11 kOhm drops about 50 mV, so the finger's drain sits nearer the loads' own drains
xrr vbn1 vbn1d vss rppd w=0.5u l=22u

* servo for the second-stage gate level
* one-finger replica of the output stage, its drain held at vcm by moving vrep
xmr2 rx ibias vdd vdd sg13_lv_pmos w=6u l=1.5u ng=1
xm6r rx vrep vss vss sg13_lv_nmos w=2u l=2u ng=1
* servo pair
xmst rt ibias vdd vdd sg13_lv_pmos w=16u l=2u ng=2
xmsa rd rx rt rt sg13_lv_pmos w=8u l=0.8u ng=1
xmsb vrep vcm rt rt sg13_lv_pmos w=8u l=0.8u ng=1
* diode loads keep vrep a low-impedance node, so rx alone sets the servo's pole
xmsc rd rd vss vss sg13_lv_nmos w=2u l=2u ng=1
xmsd vrep vrep vss vss sg13_lv_nmos w=2u l=2u ng=1
* servo dominant pole, 1 pF
xcsv1 rx vss cap_cmim w=12.8u l=12.8u
xcsv2 rx vss cap_cmim w=12.8u l=12.8u
xcsv3 rx vss cap_cmim w=12.8u l=12.8u
xcsv4 rx vss cap_cmim w=12.8u l=12.8u

* second stage
* l=2u for output resistance, w/l=10 keeps the gate level at 0.34 V at fast
xm6p outp g6p vss vss sg13_lv_nmos w=20u l=2u ng=10
xm6n outn g6n vss vss sg13_lv_nmos w=20u l=2u ng=10
* ten 6u/1.5u fingers, 50 uA a side at tt
xm7p outp cmo vdd vdd sg13_lv_pmos w=60u l=1.5u ng=10
xm7n outn cmo vdd vdd sg13_lv_pmos w=60u l=1.5u ng=10

* miller compensation behind the output chopper
* 4.5 kOhm at tt and 4.9 kOhm at slow, against 1.9 and 1.6 kOhm for 1/gm of xm6p. The zero then
* sits near A3's closed-loop pole, and a shorter resistor leaves an overshoot that settles late.
xrzp g6p zp vss rppd w=0.5u l=8.5u
xrzn g6n zn vss rppd w=0.5u l=8.5u
* 2.5 pF a side, at least 2 pF for the sampled op-amp noise
xccp1 zp outp cap_cmim w=12.8u l=12.8u
xccp2 zp outp cap_cmim w=12.8u l=12.8u
xccp3 zp outp cap_cmim w=12.8u l=12.8u
xccp4 zp outp cap_cmim w=12.8u l=12.8u
xccp5 zp outp cap_cmim w=12.8u l=12.8u
xccp6 zp outp cap_cmim w=12.8u l=12.8u
xccp7 zp outp cap_cmim w=12.8u l=12.8u
xccp8 zp outp cap_cmim w=12.8u l=12.8u
xccp9 zp outp cap_cmim w=12.8u l=12.8u
xccp10 zp outp cap_cmim w=12.8u l=12.8u
xccn1 zn outn cap_cmim w=12.8u l=12.8u
xccn2 zn outn cap_cmim w=12.8u l=12.8u
xccn3 zn outn cap_cmim w=12.8u l=12.8u
xccn4 zn outn cap_cmim w=12.8u l=12.8u
xccn5 zn outn cap_cmim w=12.8u l=12.8u
xccn6 zn outn cap_cmim w=12.8u l=12.8u
xccn7 zn outn cap_cmim w=12.8u l=12.8u
xccn8 zn outn cap_cmim w=12.8u l=12.8u
xccn9 zn outn cap_cmim w=12.8u l=12.8u
xccn10 zn outn cap_cmim w=12.8u l=12.8u

* input chopper, chop1 straight, chop2 crossed
* nmos alone at vcm, about 2.4 kOhm at slow against the pair's gate capacitance
xci1 inp chop1 gp vss sg13_lv_nmos w=2u l=0.13u
xci2 inn chop1 gn vss sg13_lv_nmos w=2u l=0.13u
xci3 inp chop2 gn vss sg13_lv_nmos w=2u l=0.13u
xci4 inn chop2 gp vss sg13_lv_nmos w=2u l=0.13u

* output chopper
* 6u in two fingers, about 2.2 kOhm at slow, so a large step no longer slews the miller node
* through it for long. Its pole with the 0.11 pF on each first-stage drain is at 0.66 GHz.
xco1 d1a chop1 g6p vss sg13_lv_nmos w=6u l=0.13u ng=2
xco2 d1b chop1 g6n vss sg13_lv_nmos w=6u l=0.13u ng=2
xco3 d1b chop2 g6p vss sg13_lv_nmos w=6u l=0.13u ng=2
xco4 d1a chop2 g6n vss sg13_lv_nmos w=6u l=0.13u ng=2

* first-stage cmfb, sensing at the second-stage gates
* one unit each, against about 1.2 pF of load gates on cm1
xcs1p g6p cm1 cap_cmim w=12.8u l=12.8u
xcs1n g6n cm1 cap_cmim w=12.8u l=12.8u
* refresh equal to sense halves the error every period
xcr1p r1ap r1bp cap_cmim w=12.8u l=12.8u
xcr1n r1an r1bn cap_cmim w=12.8u l=12.8u
* refresh on phi1, minimum switches
xs1an r1ap phi1 vrep vss sg13_lv_nmos w=0.5u l=0.13u
xs1ap r1ap phi1_b vrep vdd sg13_lv_pmos w=0.5u l=0.13u
xs1bn r1bp phi1 vbn1 vss sg13_lv_nmos w=0.5u l=0.13u
xs1bp r1bp phi1_b vbn1 vdd sg13_lv_pmos w=0.5u l=0.13u
xs1cn r1an phi1 vrep vss sg13_lv_nmos w=0.5u l=0.13u
xs1cp r1an phi1_b vrep vdd sg13_lv_pmos w=0.5u l=0.13u
xs1dn r1bn phi1 vbn1 vss sg13_lv_nmos w=0.5u l=0.13u
xs1dp r1bn phi1_b vbn1 vdd sg13_lv_pmos w=0.5u l=0.13u
* share on phi2
xs1en r1ap phi2 g6p vss sg13_lv_nmos w=0.5u l=0.13u
xs1ep r1ap phi2_b g6p vdd sg13_lv_pmos w=0.5u l=0.13u
xs1fn r1bp phi2 cm1 vss sg13_lv_nmos w=0.5u l=0.13u
xs1gn r1an phi2 g6n vss sg13_lv_nmos w=0.5u l=0.13u
xs1gp r1an phi2_b g6n vdd sg13_lv_pmos w=0.5u l=0.13u
xs1hn r1bn phi2 cm1 vss sg13_lv_nmos w=0.5u l=0.13u
* only the nmos conducts near 0.45 V, so a dummy on phi2_b takes back its charge on cm1
xs1dm cm1 phi2_b cm1 vss sg13_lv_nmos w=0.5u l=0.13u

* output cmfb
xcsop outp cmo cap_cmim w=12.8u l=12.8u
xcson outn cmo cap_cmim w=12.8u l=12.8u
xcrop roap robp cap_cmim w=12.8u l=12.8u
xcron roan robn cap_cmim w=12.8u l=12.8u
* refresh on phi1 between vcm and the load gate level
xsoan roap phi1 vcm vss sg13_lv_nmos w=0.5u l=0.13u
xsoap roap phi1_b vcm vdd sg13_lv_pmos w=0.5u l=0.13u
xsobn robp phi1 ibias vss sg13_lv_nmos w=0.5u l=0.13u
xsobp robp phi1_b ibias vdd sg13_lv_pmos w=0.5u l=0.13u
xsocn roan phi1 vcm vss sg13_lv_nmos w=0.5u l=0.13u
xsocp roan phi1_b vcm vdd sg13_lv_pmos w=0.5u l=0.13u
xsodn robn phi1 ibias vss sg13_lv_nmos w=0.5u l=0.13u
xsodp robn phi1_b ibias vdd sg13_lv_pmos w=0.5u l=0.13u
* share on phi2
xsoen roap phi2 outp vss sg13_lv_nmos w=0.5u l=0.13u
xsoep roap phi2_b outp vdd sg13_lv_pmos w=0.5u l=0.13u
xsofn robp phi2 cmo vss sg13_lv_nmos w=0.5u l=0.13u
xsofp robp phi2_b cmo vdd sg13_lv_pmos w=0.5u l=0.13u
xsogn roan phi2 outn vss sg13_lv_nmos w=0.5u l=0.13u
xsogp roan phi2_b outn vdd sg13_lv_pmos w=0.5u l=0.13u
xsohn robn phi2 cmo vss sg13_lv_nmos w=0.5u l=0.13u
xsohp robn phi2_b cmo vdd sg13_lv_pmos w=0.5u l=0.13u

* init
* outputs to the servo's replica drain, so reset draws no current from vcm
xiopn outp init rx vss sg13_lv_nmos w=2u l=0.13u
xiopp outp init_b rx vdd sg13_lv_pmos w=2u l=0.13u
xionn outn init rx vss sg13_lv_nmos w=2u l=0.13u
xionp outn init_b rx vdd sg13_lv_pmos w=2u l=0.13u
* inputs to vcm, since no network switch reaches a summing node during reset
xiip inp init vcm vss sg13_lv_nmos w=0.5u l=0.13u
xiin inn init vcm vss sg13_lv_nmos w=0.5u l=0.13u
* second-stage gates to vrep. 4u outweighs the output chopper, which would otherwise let the
* first stage lift the gates and pull every output and vcm low during reset.
xig6p g6p init vrep vss sg13_lv_nmos w=4u l=0.13u
xig6n g6n init vrep vss sg13_lv_nmos w=4u l=0.13u
xic1n cm1 init vbn1 vss sg13_lv_nmos w=0.5u l=0.13u
xic1p cm1 init_b vbn1 vdd sg13_lv_pmos w=0.5u l=0.13u
xicon cmo init ibias vss sg13_lv_nmos w=0.5u l=0.13u
xicop cmo init_b ibias vdd sg13_lv_pmos w=0.5u l=0.13u
.ends rampf_opamp
