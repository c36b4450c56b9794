model_opamps: A0, GBW and input offset of A1, A2 and A3 in their networks, frozen in phi2 with chop1 high and with chop2 high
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

* holds
xhsp sump an an hold
xhsn sumn ap ap hold
xho cmo ap an hold
xhf cm1 g6p g6n hold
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

* One clocked lead-in. Each chopper state's holds are read 0.2 us into phi2, where a
* clocked phase would end: with chop2 at 7.95 us and with chop1 at 8.45 us, its end.
option reltol=1e-4
tran 0.5n 8.45u 0 2n
option reltol=1e-3
write lead.raw v(sump1) v(sumn1) v(xa1.cmo) v(xa1.cm1) v(sump2) v(sumn2) v(xa2.cmo) v(xa2.cm1) v(sump3) v(sumn3) v(xa3.cmo) v(xa3.cm1)
set lead = $curplot
let last = length(time) - 1
let supply = v(vdd)[$&last]
set supply = "$&supply"
alter vph1 dc = 0
alter vph1d dc = 0
alter vph2 dc = $supply
alter vph2d dc = $supply
foreach k 1 2 3
  alter r.xl{$k}.xhsp.rhold resistance = 1m
  alter r.xl{$k}.xhsn.rhold resistance = 1m
  alter r.xl{$k}.xho.rhold resistance = 1m
  alter r.xl{$k}.xhf.rhold resistance = 1m
end

* Held operating points in phi2 with chop2 and then with chop1, each with its own holds.
* Every op-amp is at dc equilibrium with its summing nodes held, so its input less its
* output over A0 is its input offset in that chopper state. This stands in for a clocked
* offset run. The ac runs that follow keep the chop1 state.
foreach n 2 1
  setplot $lead
  if $n eq 1
    let tsample = 8.45e-6
    alter vch1 dc = $supply
    alter vch2 dc = 0
  else
    let tsample = 7.95e-6
    alter vch1 dc = 0
    alter vch2 dc = $supply
  end

  * linear interpolation between the points around the sample instant
  let before = floor(mean(time le tsample) * length(time) + 0.5) - 1
  let after = before + 1
  if after > length(time) - 1
    let after = before
    let before = before - 1
  end
  let weight = (tsample - time[$&before]) / (time[$&after] - time[$&before])
  foreach k 1 2 3
    let sp = v(sump{$k})[$&before] + weight * (v(sump{$k})[$&after] - v(sump{$k})[$&before])
    let sn = v(sumn{$k})[$&before] + weight * (v(sumn{$k})[$&after] - v(sumn{$k})[$&before])
    let op = v(ap{$k})[$&before] + weight * (v(ap{$k})[$&after] - v(ap{$k})[$&before])
    let on = v(an{$k})[$&before] + weight * (v(an{$k})[$&after] - v(an{$k})[$&before])
    let cmo = v(xa{$k}.cmo)[$&before] + weight * (v(xa{$k}.cmo)[$&after] - v(xa{$k}.cmo)[$&before])
    let cm1 = v(xa{$k}.cm1)[$&before] + weight * (v(xa{$k}.cm1)[$&after] - v(xa{$k}.cm1)[$&before])
    let g6p = v(xa{$k}.g6p)[$&before] + weight * (v(xa{$k}.g6p)[$&after] - v(xa{$k}.g6p)[$&before])
    let g6n = v(xa{$k}.g6n)[$&before] + weight * (v(xa{$k}.g6n)[$&after] - v(xa{$k}.g6n)[$&before])
    let hsp = on - sp
    let hsn = op - sn
    let ho = (op + on)/2 - cmo
    let hf = (g6p + g6n)/2 - cm1
    alter v.xl{$k}.xhsp.vhold dc = $&hsp
    alter v.xl{$k}.xhsn.vhold dc = $&hsn
    alter v.xl{$k}.xho.vhold dc = $&ho
    alter v.xl{$k}.xhf.vhold dc = $&hf
  end

  save all
  op
  write chop{$n}_op.raw all
  show n : vsat > chop{$n}_devices.txt
end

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
