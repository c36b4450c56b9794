noise: output noise estimate of the whole filter from frozen-phase .noise, sampled charges folded into 0 to 1 MHz
.include spice/rampf_integrator_network.spice
.include spice/rampf_biquad_network.spice
.include spice/rampf_summing_wire.spice
.include benches/frozen_phases.inc

* input at vdd/3 through 1 kOhm per side
vsrcp srcp 0 dc {vdd/3} ac 1
vsrcn srcn 0 {vdd/3}
rsrcp srcp inp 1k
rsrcn srcn inn 1k

* A1
xa1 sump1 sumn1 v1p v1n vcm ibias1 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp

* A1 holds
xhsp1 sump1 v1n v1n hold
xhsn1 sumn1 v1p v1p hold
xho1 xa1.cmo v1p v1n hold
xhf1 xa1.cm1 xa1.g6p xa1.g6n hold

* A2
xa2 sump2 sumn2 v2p v2n vcm ibias2 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp

* A2 holds
xhsp2 sump2 v2n v2n hold
xhsn2 sumn2 v2p v2p hold
xho2 xa2.cmo v2p v2n hold
xhf2 xa2.cm1 xa2.g6p xa2.g6n hold

* A3
xa3 sump3 sumn3 outp outn vcm ibias3 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp

* A3 holds
xhsp3 sump3 outn outn hold
xhsn3 sumn3 outp outp hold
xho3 xa3.cmo outp outn hold
xhf3 xa3.cm1 xa3.g6p xa3.g6n hold

* sampled charges, differential, in 0.25 pF units times volts
* The weights are the networks' capacitors in units, and benches/noise.py refuses a run
* whose weights differ from the network files.
.param in1=1.5 damp1=1.5 int1=4.561 in2=2 fb2=2 int2=4.864 cpl3=1 damp3=1 int3=1.119
bq1 q1 0 v = in1*(v(xnet1.xp)-v(xnet1.ap)) + damp1*(v(xnet1.xp)-v(xnet1.dp))
+ - in1*(v(xnet1.xn)-v(xnet1.an)) - damp1*(v(xnet1.xn)-v(xnet1.dn))
bq2 q2 0 v = in2*(v(xnet2.yp)-v(xnet2.bp)) + fb2*(v(xnet2.yp)-v(xnet2.fp))
+ - in2*(v(xnet2.yn)-v(xnet2.bn)) - fb2*(v(xnet2.yn)-v(xnet2.fn))
bq3 q3 0 v = cpl3*(v(xnet2.wp)-v(xnet2.cp)) + damp3*(v(xnet2.wp)-v(xnet2.dp))
+ - cpl3*(v(xnet2.wn)-v(xnet2.cn)) - damp3*(v(xnet2.wn)-v(xnet2.dn))
bvo vo 0 v = v(outp) - v(outn)

* sums of two probes, for their covariances
bq1q2 q1q2 0 v = v(q1) + v(q2)
bq1q3 q1q3 0 v = v(q1) + v(q3)
bq2q3 q2q3 0 v = v(q2) + v(q3)
bq1vo q1vo 0 v = v(q1) + v(vo)
bq2vo q2vo 0 v = v(q2) + v(vo)
bq3vo q3vo 0 v = v(q3) + v(vo)

* charge held on each integrating capacitor, for the gate leakage of the isolated summing nodes
bqs1 qs1 0 v = int1*(v(sumn1)-v(v1p)) - int1*(v(sump1)-v(v1n))
bqs2 qs2 0 v = int2*(v(sumn2)-v(v2p)) - int2*(v(sump2)-v(v2n))
bqs3 qs3 0 v = int3*(v(sumn3)-v(outp)) - int3*(v(sump3)-v(outn))

* kit resistor and capacitor noise check, apart from the filter
* sizes of the op-amp's reference rppd and of one vcm divider rhigh, each on one capacitor unit
ichkp 0 chkp dc 0 ac 1
xchkp chkp 0 vss rppd w=0.5u l=22u
xchkpc chkp 0 cap_cmim w=12.8u l=12.8u
ichkh 0 chkh dc 0 ac 1
xchkh chkh 0 vss rhigh w=0.5u l=12.2u
xchkhc chkh 0 cap_cmim w=12.8u l=12.8u

.control
save v(vdd) v(sump1) v(sumn1) v(v1p) v(v1n) v(xa1.cmo) v(xa1.cm1) v(xa1.g6p) v(xa1.g6n) v(sump2) v(sumn2) v(v2p) v(v2n) v(xa2.cmo) v(xa2.cm1) v(xa2.g6p) v(xa2.g6n) v(sump3) v(sumn3) v(outp) v(outn) v(xa3.cmo) v(xa3.cm1) v(xa3.g6p) v(xa3.g6n)

* One clocked lead-in serves both phases, as in opamp_loop. The holds are read 0.2 us
* into each phase with chop1, where a clocked phase would end: phi1 at 8.2 us and phi2
* at 8.45 us. They are kept as variables, because every plot is destroyed after each
* .noise run. The transient runs at reltol=1e-4, since at 1e-3 its first step fails at
* the slow corner (timestep too small on ibias3). The held operating point and noise go
* back to 1e-3.
option reltol=1e-4
tran 0.5n 8.45u 0 10n
option reltol=1e-3
write lead.raw v(sump1) v(sumn1) v(xa1.cmo) v(xa1.cm1) v(sump2) v(sumn2) v(xa2.cmo) v(xa2.cm1) v(sump3) v(sumn3) v(xa3.cmo) v(xa3.cm1)
let last = length(time) - 1
let high = v(vdd)[$&last]
set high = "$&high"

foreach n 1 2
  if $n eq 1
    let tsample = 8.2e-6
  else
    let tsample = 8.45e-6
  end

  * linear interpolation between the points around the sample instant
  let before = floor(mean(time le tsample) * length(time) + 0.5) - 1
  let after = before + 1
  if after > length(time) - 1
    let after = before
    let before = before - 1
  end
  let weight = (tsample - time[$&before]) / (time[$&after] - time[$&before])
  let op1 = v(v1p)[$&before] + weight * (v(v1p)[$&after] - v(v1p)[$&before])
  let on1 = v(v1n)[$&before] + weight * (v(v1n)[$&after] - v(v1n)[$&before])
  let op2 = v(v2p)[$&before] + weight * (v(v2p)[$&after] - v(v2p)[$&before])
  let on2 = v(v2n)[$&before] + weight * (v(v2n)[$&after] - v(v2n)[$&before])
  let op3 = v(outp)[$&before] + weight * (v(outp)[$&after] - v(outp)[$&before])
  let on3 = v(outn)[$&before] + weight * (v(outn)[$&after] - v(outn)[$&before])
  foreach k 1 2 3
    let sp = v(sump{$k})[$&before] + weight * (v(sump{$k})[$&after] - v(sump{$k})[$&before])
    let sn = v(sumn{$k})[$&before] + weight * (v(sumn{$k})[$&after] - v(sumn{$k})[$&before])
    let op = op{$k}
    let on = on{$k}
    let cmo = v(xa{$k}.cmo)[$&before] + weight * (v(xa{$k}.cmo)[$&after] - v(xa{$k}.cmo)[$&before])
    let cm1 = v(xa{$k}.cm1)[$&before] + weight * (v(xa{$k}.cm1)[$&after] - v(xa{$k}.cm1)[$&before])
    let g6p = v(xa{$k}.g6p)[$&before] + weight * (v(xa{$k}.g6p)[$&after] - v(xa{$k}.g6p)[$&before])
    let g6n = v(xa{$k}.g6n)[$&before] + weight * (v(xa{$k}.g6n)[$&after] - v(xa{$k}.g6n)[$&before])
    let hsp = on - sp
    let hsn = op - sn
    let ho = (op + on)/2 - cmo
    let hf = (g6p + g6n)/2 - cm1
    set hsp{$n}_{$k} = "$&hsp"
    set hsn{$n}_{$k} = "$&hsn"
    set ho{$n}_{$k} = "$&ho"
    set hf{$n}_{$k} = "$&hf"
  end
end

foreach k 1 2 3
  alter r.xhsp{$k}.rhold resistance = 1m
  alter r.xhsn{$k}.rhold resistance = 1m
  alter r.xho{$k}.rhold resistance = 1m
  alter r.xhf{$k}.rhold resistance = 1m
end
alter vch1 dc = $high
alter vch2 dc = 0

foreach n 1 2
  if $n eq 1
    set tag = phi1
    set case = p1c1
    set probes = ( q1 q2 q3 vo q1q2 q1q3 q2q3 q1vo q2vo q3vo )
    alter vph1 dc = $high
    alter vph1d dc = $high
    alter vph2 dc = 0
    alter vph2d dc = 0
    alter v.xhsp1.vhold dc = $hsp1_1
    alter v.xhsn1.vhold dc = $hsn1_1
    alter v.xho1.vhold dc = $ho1_1
    alter v.xhf1.vhold dc = $hf1_1
    alter v.xhsp2.vhold dc = $hsp1_2
    alter v.xhsn2.vhold dc = $hsn1_2
    alter v.xho2.vhold dc = $ho1_2
    alter v.xhf2.vhold dc = $hf1_2
    alter v.xhsp3.vhold dc = $hsp1_3
    alter v.xhsn3.vhold dc = $hsn1_3
    alter v.xho3.vhold dc = $ho1_3
    alter v.xhf3.vhold dc = $hf1_3
  else
    set tag = phi2
    set case = p2c1
    set probes = ( q1 q2 q3 q1q2 q1q3 q2q3 )
    alter vph1 dc = 0
    alter vph1d dc = 0
    alter vph2 dc = $high
    alter vph2d dc = $high
    alter v.xhsp1.vhold dc = $hsp2_1
    alter v.xhsn1.vhold dc = $hsn2_1
    alter v.xho1.vhold dc = $ho2_1
    alter v.xhf1.vhold dc = $hf2_1
    alter v.xhsp2.vhold dc = $hsp2_2
    alter v.xhsn2.vhold dc = $hsn2_2
    alter v.xho2.vhold dc = $ho2_2
    alter v.xhf2.vhold dc = $hf2_2
    alter v.xhsp3.vhold dc = $hsp2_3
    alter v.xhsn3.vhold dc = $hsn2_3
    alter v.xho3.vhold dc = $ho2_3
    alter v.xhf3.vhold dc = $hf2_3
  end

  * The probes' expressions send every direct Newton attempt on the held operating point
  * through its full iteration count before gmin stepping, about 3 s a .noise run.
  * Going straight to gmin stepping gives the same point.
  option noopiter

  * held operating point, checked by benches/noise.py before it prints a figure
  save all
  op
  write {$case}_op.raw all
  show n : vsat > {$case}_devices.txt
  destroy all

  * Every listing below is one .noise run split by generator. Plots are destroyed after
  * each run, since ngspice keeps them all and one corner's session grew to 12.5 GB.

  * sampled charges and output, 1 MHz to 10 GHz, and their densities at 1 MHz
  foreach probe $probes
    noise v($probe) vsrcp dec 10 1meg 10g 1
    print all > noise_{$tag}_{$probe}_band.txt
    destroy all
    noise v($probe) vsrcp lin 2 1meg 1.01meg 1
    print all > noise_{$tag}_{$probe}_point.txt
    destroy all
  end

  * frozen output in the signal band, as the first estimate read it
  noise v(outp,outn) vsrcp dec 10 1k 100k 1
  print all > noise_{$tag}_frozen.txt
  destroy all

  if $n eq 1

    * gate leakage of the isolated summing nodes
    foreach probe qs1 qs2 qs3
      noise v($probe) vsrcp dec 10 1k 100k 1
      print all > noise_leakage_{$probe}.txt
      destroy all
    end

    * kit check, density at 10 kHz against 4kT|Z|, total against kT/C,
    * and the capacitor from |Z| at 10 GHz
    foreach probe chkp chkh
      noise v($probe) i{$probe} lin 2 10k 10.1k
      print onoise_total inoise_total > noise_check_{$probe}_low.txt
      destroy all
      noise v($probe) i{$probe} dec 10 1k 100g
      print onoise_total inoise_total > noise_check_{$probe}_total.txt
      destroy all
      noise v($probe) i{$probe} lin 2 10g 10.1g
      print onoise_total inoise_total > noise_check_{$probe}_high.txt
      destroy all
    end
  end
end
.endc
.end
