opamp_gain: DC gain of A3 in its hold phase (phi1, chop1 frozen), the op-amp's highest loop gain
.include spice/rampf_bias.spice
.include spice/rampf_tgate.spice
.include spice/rampf_refswitch.spice
.include spice/rampf_integrator_network.spice
.include spice/rampf_biquad_network.spice
.include spice/rampf_summing_wire.spice
.include benches/frozen_phases.inc

* The held operating point keeps ngspice's default plain iterations ahead of gmin stepping.
* With noopiter every stepping method failed at the slow corner on the extraction.

* input at vdd/3 through 1 kOhm per side
vsrcp srcp 0 {vdd/3}
vsrcn srcn 0 {vdd/3}
rsrcp srcp inp 1k
rsrcn srcn inn 1k

* op-amps, A3 with a series injection at its output
xa1 sump1 sumn1 v1p v1n vcm ibias1 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp
xa2 sump2 sumn2 v2p v2n vcm ibias2 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp
xa3 sump3 sumn3 ap3 an3 vcm ibias3 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp
vinjp ap3 outp dc 0 ac 0
vinjn an3 outn dc 0 ac 0

* holds for the capacitor-only nodes of every op-amp
xhsp1 sump1 v1n v1n hold
xhsn1 sumn1 v1p v1p hold
xho1 xa1.cmo v1p v1n hold
xhf1 xa1.cm1 xa1.g6p xa1.g6n hold
xhsp2 sump2 v2n v2n hold
xhsn2 sumn2 v2p v2p hold
xho2 xa2.cmo v2p v2n hold
xhf2 xa2.cm1 xa2.g6p xa2.g6n hold
xhsp3 sump3 an3 an3 hold
xhsn3 sumn3 ap3 ap3 hold
xho3 xa3.cmo ap3 an3 hold
xhf3 xa3.cm1 xa3.g6p xa3.g6n hold

.control
set wr_singlescale
save v(vdd) v(sump1) v(sumn1) v(v1p) v(v1n) v(xa1.cmo) v(xa1.cm1) v(xa1.g6p) v(xa1.g6n) v(sump2) v(sumn2) v(v2p) v(v2n) v(xa2.cmo) v(xa2.cm1) v(xa2.g6p) v(xa2.g6n) v(sump3) v(sumn3) v(ap3) v(an3) v(xa3.cmo) v(xa3.cm1) v(xa3.g6p) v(xa3.g6n) v(vcm)

* The holds are sampled 0.2 us into phi1 with chop1, where a clocked phase would end,
* which is the end of the lead-in. At reltol 1e-3 the first step fails at the slow corner,
* so the transient runs at 1e-4.
option reltol=1e-4
tran 0.5n 8.2u 0 2n
option reltol=1e-3
write lead.raw v(sump1) v(sumn1) v(xa1.cmo) v(xa1.cm1) v(sump2) v(sumn2) v(xa2.cmo) v(xa2.cm1) v(sump3) v(sumn3) v(xa3.cmo) v(xa3.cm1)
let last = length(time) - 1
let high = v(vdd)[$&last]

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
foreach k 1 2 3
  alter r.xhsp{$k}.rhold resistance = 1m
  alter r.xhsn{$k}.rhold resistance = 1m
  alter r.xho{$k}.rhold resistance = 1m
  alter r.xhf{$k}.rhold resistance = 1m
end

* frozen levels of phi1 with chop1
alter vph1 dc = $&high
alter vph1d dc = $&high
alter vph2 dc = 0
alter vph2d dc = 0
alter vch1 dc = $&high
alter vch2 dc = 0

* held operating point, which benches/opamp_gain.py checks before it prints the gain
save all
op
write p1c1_op.raw all
show n : vsat > p1c1_devices.txt

alter vinjp acmag = 0.5
alter vinjn acmag = -0.5
ac dec 10 10 100
write a3_p1c1_ac.raw v(ap3) v(an3) v(sump3) v(sumn3)
.endc
.end
