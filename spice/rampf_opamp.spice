* rampf_opamp
.subckt rampf_opamp inp inn outp outn vcm ibias phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b
+ init init_b vdd vss

* bias diode, 5 uA drawn out of ibias
* 8u/2u per 5 uA keeps every mirror in weak inversion, so the tail saturates at 1.08 V, -40 C
xmb ibias ibias vdd vdd sg13_lv_pmos w=8u l=2u ng=1

* first stage
* tail, eight units for 40 uA, sets gbw with the 2 pF miller capacitors
* A plain tail's output conductance closed a positive common-mode loop (output, integrating
* capacitors, summing nodes, tail, first-stage drains) above unity at the slow corner whenever
* one cmfb was held. The lower half on the same gate makes a self-cascode, and at w/l=256 it
* stays in weak inversion and takes about 0.11 V of the 0.21 V the tail has at the slow corner.
xmt tsc ibias vdd vdd sg13_lv_pmos w=64u l=2u ng=8
xmtc ts ibias tsc vdd sg13_lv_pmos w=256u l=1u ng=32
* input pair, 4 um fingers, l=0.8u
* w/l=160 puts the pair deep in weak inversion. Its higher gm/id is most of the first-stage gain,
* and its lower source-gate voltage gives the tail 60 mV more room at the slow corner, where the
* tail's output conductance feeds the positive common-mode loop through the integrating capacitors.
xm1 d1a gp ts ts sg13_lv_pmos w=128u l=0.8u ng=32
xm2 d1b gn ts ts sg13_lv_pmos w=128u l=0.8u ng=32
* loads, 3 um fingers as in xm3r
* lv nmos output resistance is poor at 0.4 V and improves little with length. w/l=2 at l=6u is the
* best found at the fast corner without more than 2.25 times the old gate area on cm1.
xm3 d1a cm1 vss vss sg13_lv_nmos w=12u l=6u ng=4
xm4 d1b cm1 vss vss sg13_lv_nmos w=12u l=6u ng=4

* load reference for the first-stage cmfb
* the feed passes a quarter-size copy of the pair at vcm, so it sees the tail's drain voltage
* xmpr is eight of the pair's 32 fingers
* xmr1 and xmr1c are one tail unit
xmr1 trc ibias vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xmr1c tr ibias trc vdd sg13_lv_pmos w=32u l=1u ng=4
xmpr vbn1 vcm tr tr sg13_lv_pmos w=32u l=0.8u ng=8
* one load finger at the load's current density
* 11 kOhm puts the finger's drain about 57 mV below its gate, near the second-stage gate level
* where the loads work. As a plain diode it gave a gate level 2.3 mV short of the loads' need at
* the fast corner, so the second-stage gates missed vrep and the output common mode followed.
xm3r vbn1d vbn1 vss vss sg13_lv_nmos w=3u l=6u ng=1
xrr vbn1 vbn1d vss rppd w=0.5u l=22u

* second-stage gate level for the first-stage cmfb
* A servo moves vrep until a one-finger copy of the output stage balances with its drain at vcm.
* A diode copy would sit at its own gate voltage, up to 90 mV from vcm at the corners, and the
* output stage would then need a different current, which init pushes into vcm.
xmr2 rx ibias vdd vdd sg13_lv_pmos w=6u l=1.5u ng=1
xm6r rx vrep vss vss sg13_lv_nmos w=2u l=2u ng=1
xmst rt ibias vdd vdd sg13_lv_pmos w=16u l=2u ng=2
xmsa rd rx rt rt sg13_lv_pmos w=8u l=0.8u ng=1
xmsb vrep vcm rt rt sg13_lv_pmos w=8u l=0.8u ng=1
* diode loads keep vrep a low-impedance node, so rx alone sets the servo's pole
xmsc rd rd vss vss sg13_lv_nmos w=2u l=2u ng=1
xmsd vrep vrep vss vss sg13_lv_nmos w=2u l=2u ng=1
* servo dominant pole
xcsv1 rx vss cap_cmim w=12.8u l=12.8u
xcsv2 rx vss cap_cmim w=12.8u l=12.8u
xcsv3 rx vss cap_cmim w=12.8u l=12.8u
xcsv4 rx vss cap_cmim w=12.8u l=12.8u

* second stage
* l=2u for output resistance, w/l=10 keeps the gate level at 0.35 V or more at the fast corner
xm6p outp g6p vss vss sg13_lv_nmos w=20u l=2u ng=10
xm6n outn g6n vss vss sg13_lv_nmos w=20u l=2u ng=10
* 6u/1.5u fingers carry 5 uA each from the 8u/2u diode, 50 uA per side
* l=1.5u for output resistance, more would load cmo against its 0.25 pF sense capacitors
xm7p outp cmo vdd vdd sg13_lv_pmos w=60u l=1.5u ng=10
xm7n outn cmo vdd vdd sg13_lv_pmos w=60u l=1.5u ng=10

* miller compensation behind the output chopper
* about 3.1 kOhm, above 1/gm of xm6p, puts the zero in the left half plane near the output pole
xrzp g6p zp vss rppd w=0.5u l=8.5u
xrzn g6n zn vss rppd w=0.5u l=8.5u
* 2.5 pF per side, at least 2 pF for the sampled op-amp noise, and scaled with the pair's gm
* to hold the crossover and the phase margin of A3's hold phase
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
* nmos alone at vcm, about 1 kOhm at the slow corner against the pair's gate capacitance
xci1 inp chop1 gp vss sg13_lv_nmos w=2u l=0.13u
xci2 inn chop1 gn vss sg13_lv_nmos w=2u l=0.13u
xci3 inp chop2 gn vss sg13_lv_nmos w=2u l=0.13u
xci4 inn chop2 gp vss sg13_lv_nmos w=2u l=0.13u

* output chopper
* same size, its pole with the first-stage drain capacitance stays far above 250 MHz
xco1 d1a chop1 g6p vss sg13_lv_nmos w=6u l=0.13u ng=2
xco2 d1b chop1 g6n vss sg13_lv_nmos w=6u l=0.13u ng=2
xco3 d1b chop2 g6p vss sg13_lv_nmos w=6u l=0.13u ng=2
xco4 d1a chop2 g6n vss sg13_lv_nmos w=6u l=0.13u ng=2

* first-stage cmfb, sensing at the second-stage gates
* a whole unit each, so the cmfb outweighs the load gates on cm1
xcs1p g6p cm1 cap_cmim w=12.8u l=12.8u
xcs1n g6n cm1 cap_cmim w=12.8u l=12.8u
* refresh equal to sense halves the error every period and keeps start-up short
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
* Near 0.45 V only the nmos of these two conducts, and its channel charge would land on cm1.
* One dummy of the same size on phi2_b takes back the halves that reach cm1.
xs1dm cm1 phi2_b cm1 vss sg13_lv_nmos w=0.5u l=0.13u

* output cmfb, holds the outputs at vcm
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
* The inputs are tied too, since no network switch reaches a summing node during reset,
* and the second-stage gates go to vrep so the output stage does not fight the output ties.
* The outputs go to the servo's replica drain rx, not to vcm. The servo then holds them at vcm by
* moving vrep, and the output stages' current error no longer flows into the vcm divider, which
* it pulled to 0.12 V during reset at the slow corner.
xiopn outp init rx vss sg13_lv_nmos w=2u l=0.13u
xiopp outp init_b rx vdd sg13_lv_pmos w=2u l=0.13u
xionn outn init rx vss sg13_lv_nmos w=2u l=0.13u
xionp outn init_b rx vdd sg13_lv_pmos w=2u l=0.13u
xiip inp init vcm vss sg13_lv_nmos w=0.5u l=0.13u
xiin inn init vcm vss sg13_lv_nmos w=0.5u l=0.13u
xig6p g6p init vrep vss sg13_lv_nmos w=4u l=0.13u
xig6n g6n init vrep vss sg13_lv_nmos w=4u l=0.13u
xic1n cm1 init vbn1 vss sg13_lv_nmos w=0.5u l=0.13u
xic1p cm1 init_b vbn1 vdd sg13_lv_pmos w=0.5u l=0.13u
xicon cmo init ibias vss sg13_lv_nmos w=0.5u l=0.13u
xicop cmo init_b ibias vdd sg13_lv_pmos w=0.5u l=0.13u
.ends rampf_opamp
