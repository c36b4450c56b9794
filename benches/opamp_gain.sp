opamp_gain: DC gain of A3 in its hold phase (phi1, chop1 frozen), the op-amp's highest loop gain
.include spice/rampf_bias.spice
.include spice/rampf_tgate.spice
.include spice/rampf_refswitch.spice
.include spice/rampf_integrator_network.spice
.include spice/rampf_biquad_network.spice
.include spice/rampf_summing_wire.spice

* The held operating point keeps ngspice's default plain iterations ahead of gmin stepping.
* With noopiter every stepping method failed at the slow corner on the extraction.

* supply, bias and common mode
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
xbias iref ibias1 ibias2 ibias3 vcm vdd vss rampf_bias

* input at vdd/3 through 1 kOhm per side
vsrcp srcp 0 {vdd/3}
vsrcn srcn 0 {vdd/3}
rsrcp srcp inp 1k
rsrcn srcn inn 1k

* phases: reset until trst, nper clocked periods, then frozen with phi1 and chop1 high
.param trst=1u tper=500n nper=14 nchop=7
.param tfreeze={trst+nper*tper}
vph1 ph1 0 dc {vdd} pulse({vdd} 0 {trst+230n} 1n 1n 268n {tper} {nper})
vph1d ph1d 0 dc {vdd} pulse({vdd} 0 {trst+235n} 1n 1n 263n {tper} {nper})
vph2 ph2 0 dc 0 pulse(0 {vdd} {trst+245n} 1n 1n 229n {tper} {nper})
vph2d ph2d 0 dc 0 pulse(0 {vdd} {trst+245n} 1n 1n 234n {tper} {nper})
vch1 ch1 0 dc {vdd} pulse({vdd} 0 {trst+489n} 1n 1n 499n {2*tper} {nchop})
vch2 ch2 0 dc 0 pulse(0 {vdd} {trst+487n} 1n 1n 503n {2*tper} {nchop})
vini ini 0 dc 0 pwl(0 {vdd} {trst} {vdd} {trst+1n} 0)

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

* networks, section 1 drives section 2, 2 pF per side after A3
xnet1 inp inn sump1 sumn1 v1p v1n vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b vdd vss
+ rampf_integrator_network
xnet2 v1p v1n sump2 sumn2 v2p v2n sump3 sumn3 outp outn vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b
+ phi2d phi2d_b vdd vss rampf_biquad_network
xwire1 sump1 sumn1 vss rampf_summing_wire
xwire2 sump2 sumn2 vss rampf_summing_wire
xwire3 sump3 sumn3 vss rampf_summing_wire
cloadp outp 0 2p
cloadn outn 0 2p

* op-amps, A3 with a series injection at its output
xa1 sump1 sumn1 v1p v1n vcm ibias1 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp
xa2 sump2 sumn2 v2p v2n vcm ibias2 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp
xa3 sump3 sumn3 ap3 an3 vcm ibias3 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp
vinjp ap3 outp dc 0 ac 0
vinjn an3 outn dc 0 ac 0

* Holds for the capacitor-only nodes of every op-amp: a battery set to the clocked difference, a switch
* resistor (1e18 ohm in the transient, 1 mOhm after it) and 1e12 H, which carries gate leakage with no drop.
.subckt hold node plus minus
ehalf m 0 plus 0 0.5
ehold a m minus 0 0.5
vhold a b 0
rhold b c 1e18
lhold c node 1e12
.ends hold
.subckt holdsum node other
ehold a 0 other 0 1
vhold a b 0
rhold b c 1e18
lhold c node 1e12
.ends holdsum
xhsp1 sump1 v1n holdsum
xhsn1 sumn1 v1p holdsum
xho1 xa1.cmo v1p v1n hold
xhf1 xa1.cm1 xa1.g6p xa1.g6n hold
xhsp2 sump2 v2n holdsum
xhsn2 sumn2 v2p holdsum
xho2 xa2.cmo v2p v2n hold
xhf2 xa2.cm1 xa2.g6p xa2.g6n hold
xhsp3 sump3 an3 holdsum
xhsn3 sumn3 ap3 holdsum
xho3 xa3.cmo ap3 an3 hold
xhf3 xa3.cm1 xa3.g6p xa3.g6n hold

.control
set wr_singlescale
save v(sump1) v(sumn1) v(v1p) v(v1n) v(xa1.cmo) v(xa1.cm1) v(xa1.g6p) v(xa1.g6n) v(sump2) v(sumn2) v(v2p) v(v2n) v(xa2.cmo) v(xa2.cm1) v(xa2.g6p) v(xa2.g6n) v(sump3) v(sumn3) v(ap3) v(an3) v(xa3.cmo) v(xa3.cm1) v(xa3.g6p) v(xa3.g6n) v(vcm)

* The holds are sampled 0.2 us into the frozen phi1, where a clocked phase would end.
* At reltol 1e-3 the first step fails at the slow corner, so the transient runs at 1e-4.
option reltol=1e-4
tran 0.5n 8.2u 0 2n
option reltol=1e-3
let last = length(time) - 1

* battery of each hold: the frozen difference to the node's other side
let hsp1 = v(v1n)[$&last] - v(sump1)[$&last]
let hsn1 = v(v1p)[$&last] - v(sumn1)[$&last]
let ho1 = (v(v1p)[$&last] + v(v1n)[$&last])/2 - v(xa1.cmo)[$&last]
let hf1 = (v(xa1.g6p)[$&last] + v(xa1.g6n)[$&last])/2 - v(xa1.cm1)[$&last]
let hsp2 = v(v2n)[$&last] - v(sump2)[$&last]
let hsn2 = v(v2p)[$&last] - v(sumn2)[$&last]
let ho2 = (v(v2p)[$&last] + v(v2n)[$&last])/2 - v(xa2.cmo)[$&last]
let hf2 = (v(xa2.g6p)[$&last] + v(xa2.g6n)[$&last])/2 - v(xa2.cm1)[$&last]
let hsp3 = v(an3)[$&last] - v(sump3)[$&last]
let hsn3 = v(ap3)[$&last] - v(sumn3)[$&last]
let ho3 = (v(ap3)[$&last] + v(an3)[$&last])/2 - v(xa3.cmo)[$&last]
let hf3 = (v(xa3.g6p)[$&last] + v(xa3.g6n)[$&last])/2 - v(xa3.cm1)[$&last]
alter v.xhsp1.vhold dc = $&hsp1
alter v.xhsn1.vhold dc = $&hsn1
alter v.xho1.vhold dc = $&ho1
alter v.xhf1.vhold dc = $&hf1
alter v.xhsp2.vhold dc = $&hsp2
alter v.xhsn2.vhold dc = $&hsn2
alter v.xho2.vhold dc = $&ho2
alter v.xhf2.vhold dc = $&hf2
alter v.xhsp3.vhold dc = $&hsp3
alter v.xhsn3.vhold dc = $&hsn3
alter v.xho3.vhold dc = $&ho3
alter v.xhf3.vhold dc = $&hf3
alter r.xhsp1.rhold resistance = 1m
alter r.xhsn1.rhold resistance = 1m
alter r.xho1.rhold resistance = 1m
alter r.xhf1.rhold resistance = 1m
alter r.xhsp2.rhold resistance = 1m
alter r.xhsn2.rhold resistance = 1m
alter r.xho2.rhold resistance = 1m
alter r.xhf2.rhold resistance = 1m
alter r.xhsp3.rhold resistance = 1m
alter r.xhsn3.rhold resistance = 1m
alter r.xho3.rhold resistance = 1m
alter r.xhf3.rhold resistance = 1m

op
let incm = ((v(sump3) + v(sumn3))/2 - v(vcm)) * 1000
let outcm = ((v(ap3) + v(an3))/2 - v(vcm)) * 1000
echo "a3_phi1_chop1_incm_mv = $&incm"
echo "a3_phi1_chop1_outcm_mv = $&outcm"
if abs(incm) gt 5 or abs(outcm) gt 5
  echo "a3 phi1 chop1: a common mode is more than 5 mV from vcm, no gain printed"
else
  alter vinjp acmag = 0.5
  alter vinjn acmag = -0.5
  ac dec 5 10 100
  let gain = (v(ap3) - v(an3)) / (v(sump3) - v(sumn3))
  let gain_db = db(gain)
  let dc_gain_db = gain_db[0]
  echo "dc_gain_db = $&dc_gain_db"
end
.endc
.end
