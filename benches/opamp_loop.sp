opamp_loop: loop gain of A1, A2 and A3 with their networks, each phase and chopper state frozen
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

* loop cut of one op-amp
* The op-amp is placed beside the cut rather than inside it, so its labelled inner nets keep
* their names (v(xa1.g6p)) in the extracted netlist too, and reach the cut through ports.
.subckt loop_cut ap an bp bn loadp loadn sump sumn g6p g6n cmo cm1 rx vrep

* injections at the break, drives into the inner nets
vinjp bp ap dc 0 ac 0
vinjn bn an dc 0 ac 0
iinjp 0 bp dc 0 ac 0
iinjn 0 bn dc 0 ac 0
vsenp bp loadp 0
vsenn bn loadn 0
ifsp 0 g6p dc 0 ac 0
ifsn 0 g6n dc 0 ac 0
ictlo 0 cmo dc 0 ac 0
ictlf 0 cm1 dc 0 ac 0
isrx 0 rx dc 0 ac 0
isvr 0 vrep dc 0 ac 0

* holds
xhsp sump an an hold
xhsn sumn ap ap hold
xho cmo ap an hold
xhf cm1 g6p g6n hold
.ends

* A1, its output ap1 an1 is broken from the network at bp1 bn1
xa1 sump1 sumn1 ap1 an1 vcm ibias1 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp
xl1 ap1 an1 bp1 bn1 v1p v1n sump1 sumn1 xa1.g6p xa1.g6n xa1.cmo xa1.cm1 xa1.rx xa1.vrep
+ loop_cut

* A2, its output ap2 an2 is broken from the network at bp2 bn2
xa2 sump2 sumn2 ap2 an2 vcm ibias2 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp
xl2 ap2 an2 bp2 bn2 v2p v2n sump2 sumn2 xa2.g6p xa2.g6n xa2.cmo xa2.cm1 xa2.rx xa2.vrep
+ loop_cut

* A3, its output ap3 an3 is broken from the network at bp3 bn3
xa3 sump3 sumn3 ap3 an3 vcm ibias3 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp
xl3 ap3 an3 bp3 bn3 outp outn sump3 sumn3 xa3.g6p xa3.g6n xa3.cmo xa3.cm1 xa3.rx xa3.vrep
+ loop_cut

.control
set wr_singlescale
save v(vdd) v(sump1) v(sumn1) v(ap1) v(an1) v(xa1.cmo) v(xa1.cm1) v(xa1.g6p) v(xa1.g6n) v(sump2) v(sumn2) v(ap2) v(an2) v(xa2.cmo) v(xa2.cm1) v(xa2.g6p) v(xa2.g6n) v(sump3) v(sumn3) v(ap3) v(an3) v(xa3.cmo) v(xa3.cm1) v(xa3.g6p) v(xa3.g6n)

* One clocked lead-in serves all four cases. Each case's holds are read 0.2 us into its
* phase, where a clocked phase would end: phi1 with chop1 at 8.2 us, phi2 with chop1 at
* 8.45 us, phi1 with chop2 at 8.7 us and phi2 with chop2 at 8.95 us. Up to those instants
* a frozen phase and a clocked one are the same waveform.
* Fourteen periods let the slow corner recover from reset. Held longer, the control nodes
* drift by gate leakage of the loads at the fast corner, which the next refresh would
* have removed. The transient runs at reltol=1e-4, since at 1e-3 its first step fails at
* the slow corner (timestep too small on ibias3). The held operating point and AC go back
* to 1e-3.
option reltol=1e-4
tran 0.5n 8.95u 0 10n
option reltol=1e-3
write lead.raw v(sump1) v(sumn1) v(xa1.cmo) v(xa1.cm1) v(sump2) v(sumn2) v(xa2.cmo) v(xa2.cm1) v(sump3) v(sumn3) v(xa3.cmo) v(xa3.cm1)
set lead = $curplot

foreach n 1 2 3 4
  setplot $lead
  if $n eq 1
    set tag = p1c1
    let tsample = 8.2e-6
  end
  if $n eq 2
    set tag = p2c1
    let tsample = 8.45e-6
  end
  if $n eq 3
    set tag = p1c2
    let tsample = 8.7e-6
  end
  if $n eq 4
    set tag = p2c2
    let tsample = 8.95e-6
  end

  * linear interpolation between the points around the sample instant
  let before = floor(mean(time le tsample) * length(time) + 0.5) - 1
  let after = before + 1
  if after > length(time) - 1
    let after = before
    let before = before - 1
  end
  let weight = (tsample - time[$&before]) / (time[$&after] - time[$&before])
  let high = v(vdd)[$&before]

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
    alter r.xl{$k}.xhsp.rhold resistance = 1m
    alter r.xl{$k}.xhsn.rhold resistance = 1m
    alter r.xl{$k}.xho.rhold resistance = 1m
    alter r.xl{$k}.xhf.rhold resistance = 1m
  end

  * frozen levels of the case
  if $n eq 1 or $n eq 3
    alter vph1 dc = $&high
    alter vph1d dc = $&high
    alter vph2 dc = 0
    alter vph2d dc = 0
  else
    alter vph1 dc = 0
    alter vph1d dc = 0
    alter vph2 dc = $&high
    alter vph2d dc = $&high
  end
  if $n eq 1 or $n eq 2
    alter vch1 dc = $&high
    alter vch2 dc = 0
  else
    alter vch1 dc = 0
    alter vch2 dc = $&high
  end

  save all
  op
  write {$tag}_op.raw all
  show n : vsat > {$tag}_devices.txt
  foreach k 1 2 3
    * differential loop, series voltage then shunt current at the break
    alter v.xl{$k}.vinjp acmag = 0.5
    alter v.xl{$k}.vinjn acmag = -0.5
    ac dec 20 10 2g
    write a{$k}_{$tag}_dv.raw v(ap{$k}) v(an{$k}) v(bp{$k}) v(bn{$k}) v(sump{$k}) v(sumn{$k})
    alter v.xl{$k}.vinjp acmag = 0
    alter v.xl{$k}.vinjn acmag = 0
    alter i.xl{$k}.iinjp acmag = 0.5
    alter i.xl{$k}.iinjn acmag = -0.5
    ac dec 20 10 2g
    write a{$k}_{$tag}_di.raw i(v.xl{$k}.vinjp) i(v.xl{$k}.vinjn) i(v.xl{$k}.vsenp) i(v.xl{$k}.vsenn)

    * common-mode loops, current into the port and then into the control node
    alter i.xl{$k}.iinjn acmag = 0.5
    ac dec 20 10 2g
    write a{$k}_{$tag}_cmo_port.raw v(bp{$k}) v(bn{$k}) v(xa{$k}.cmo)
    alter i.xl{$k}.iinjp acmag = 0
    alter i.xl{$k}.iinjn acmag = 0
    alter i.xl{$k}.ictlo acmag = 1
    ac dec 20 10 2g
    write a{$k}_{$tag}_cmo_control.raw v(bp{$k}) v(bn{$k}) v(xa{$k}.cmo)
    alter i.xl{$k}.ictlo acmag = 0
    alter i.xl{$k}.ifsp acmag = 0.5
    alter i.xl{$k}.ifsn acmag = 0.5
    ac dec 20 10 2g
    write a{$k}_{$tag}_cm1_port.raw v(xa{$k}.g6p) v(xa{$k}.g6n) v(xa{$k}.cm1)
    alter i.xl{$k}.ifsp acmag = 0
    alter i.xl{$k}.ifsn acmag = 0
    alter i.xl{$k}.ictlf acmag = 1
    ac dec 20 10 2g
    write a{$k}_{$tag}_cm1_control.raw v(xa{$k}.g6p) v(xa{$k}.g6n) v(xa{$k}.cm1)
    alter i.xl{$k}.ictlf acmag = 0

    * Replica servo, current into the replica drain and then into vrep. No chopper reaches
    * the servo, so it is run in the chop1 states alone.
    if $n eq 1 or $n eq 2
      alter i.xl{$k}.isrx acmag = 1
      ac dec 20 10 2g
      write a{$k}_{$tag}_servo_port.raw v(xa{$k}.rx) v(xa{$k}.vrep)
      alter i.xl{$k}.isrx acmag = 0
      alter i.xl{$k}.isvr acmag = 1
      ac dec 20 10 2g
      write a{$k}_{$tag}_servo_control.raw v(xa{$k}.rx) v(xa{$k}.vrep)
      alter i.xl{$k}.isvr acmag = 0
    end
  end
end
.endc
.end
