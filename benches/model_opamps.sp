model_opamps: A0, GBW and input offset of A1, A2 and A3 in their networks, frozen in phi2 with chop1 high
.include spice/rampf_integrator_network.spice
.include spice/rampf_biquad_network.spice
.include spice/rampf_summing_wire.spice
.include benches/frozen_phases.inc

* Every AC solves the held operating point again. gmin stepping alone finds it in about
* 0.25 s at tt, where the default first tries 100 plain iterations in vain.
.option noopiter

* input at vdd/3 through 1 kOhm per side
vsrcp srcp 0 {vdd/3}
vsrcn srcn 0 {vdd/3}
rsrcp srcp inp 1k
rsrcn srcn inn 1k

* series injection at the output of one op-amp, and holds for its capacitor-only nodes
.subckt loop_cut ap an loadp loadn sump sumn cmo g6p g6n cm1
vinjp loadp ap dc 0 ac 0
vinjn loadn an dc 0 ac 0

* holds: battery, switch resistor (1e18 ohm in the transient), 1e12 H
ehsp hspa 0 an 0 1
vhsp hspa hspb 0
rhsp hspb hspc 1e18
lhsp hspc sump 1e12
ehsn hsna 0 ap 0 1
vhsn hsna hsnb 0
rhsn hsnb hsnc 1e18
lhsn hsnc sumn 1e12
ehop hop 0 ap 0 0.5
ehon hoa hop an 0 0.5
vho hoa hob 0
rho hob hoc 1e18
lho hoc cmo 1e12
ehfp hfp 0 g6p 0 0.5
ehfn hfa hfp g6n 0 0.5
vhf hfa hfb 0
rhf hfb hfc 1e18
lhf hfc cm1 1e12
.ends

xa1 sump1 sumn1 ap1 an1 vcm ibias1 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp
xl1 ap1 an1 v1p v1n sump1 sumn1 xa1.cmo xa1.g6p xa1.g6n xa1.cm1 loop_cut
xa2 sump2 sumn2 ap2 an2 vcm ibias2 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp
xl2 ap2 an2 v2p v2n sump2 sumn2 xa2.cmo xa2.g6p xa2.g6n xa2.cm1 loop_cut
xa3 sump3 sumn3 ap3 an3 vcm ibias3 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp
xl3 ap3 an3 outp outn sump3 sumn3 xa3.cmo xa3.g6p xa3.g6n xa3.cm1 loop_cut

.control
set wr_singlescale
save v(vdd) v(sump1) v(sumn1) v(ap1) v(an1) v(xa1.cmo) v(xa1.cm1) v(xa1.g6p) v(xa1.g6n) v(sump2) v(sumn2) v(ap2) v(an2) v(xa2.cmo) v(xa2.cm1) v(xa2.g6p) v(xa2.g6n) v(sump3) v(sumn3) v(ap3) v(an3) v(xa3.cmo) v(xa3.cm1) v(xa3.g6p) v(xa3.g6n)

* One clocked lead-in. The holds are read at its end, 0.2 us into phi2 with chop1 high, where
* a clocked phase would end, and op and ac see that state as frozen.
option reltol=1e-4
tran 0.5n 8.45u 0 2n
option reltol=1e-3
let last = length(time) - 1
let supply = v(vdd)[$&last]
set supply = "$&supply"
alter vph1 dc = 0
alter vph1d dc = 0
alter vph2 dc = $supply
alter vph2d dc = $supply
alter vch1 dc = $supply
alter vch2 dc = 0
foreach k 1 2 3
  let sp = v(sump{$k})[$&last]
  let sn = v(sumn{$k})[$&last]
  let op = v(ap{$k})[$&last]
  let on = v(an{$k})[$&last]
  let cmo = v(xa{$k}.cmo)[$&last]
  let cm1 = v(xa{$k}.cm1)[$&last]
  let g6p = v(xa{$k}.g6p)[$&last]
  let g6n = v(xa{$k}.g6n)[$&last]
  let hsp = on - sp
  let hsn = op - sn
  let ho = (op + on)/2 - cmo
  let hf = (g6p + g6n)/2 - cm1
  alter v.xl{$k}.vhsp dc = $&hsp
  alter v.xl{$k}.vhsn dc = $&hsn
  alter v.xl{$k}.vho dc = $&ho
  alter v.xl{$k}.vhf dc = $&hf
  alter r.xl{$k}.rhsp resistance = 1m
  alter r.xl{$k}.rhsn resistance = 1m
  alter r.xl{$k}.rho resistance = 1m
  alter r.xl{$k}.rhf resistance = 1m
end

* Held operating points with chop1 high, then with the chopper turned over. Every op-amp
* is at dc equilibrium with its summing nodes held, so its input less its output over A0
* is its input offset in that chopper state. This stands in for a clocked offset run.
save v(sump1) v(sumn1) v(ap1) v(an1) v(sump2) v(sumn2) v(ap2) v(an2) v(sump3) v(sumn3) v(ap3) v(an3) v(vcm) v(vdd)
op
write chop1_op.raw all
alter vch1 dc = 0
alter vch2 dc = $supply
op
write chop2_op.raw all
alter vch1 dc = $supply
alter vch2 dc = 0

* open-loop gain of each op-amp with its network as load, chop1 high
foreach k 1 2 3
  alter v.xl{$k}.vinjp acmag = 0.5
  alter v.xl{$k}.vinjn acmag = -0.5
  ac dec 20 10 2g
  write a{$k}_ac.raw v(ap{$k}) v(an{$k}) v(sump{$k}) v(sumn{$k})
  alter v.xl{$k}.vinjp acmag = 0
  alter v.xl{$k}.vinjn acmag = 0
end
.endc
.end
