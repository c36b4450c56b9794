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

* A1 holds: battery, switch resistor (1e18 ohm in the transient), 1e12 H
ehsp1 hsp1a 0 v1n 0 1
vhsp1 hsp1a hsp1b 0
rhsp1 hsp1b hsp1c 1e18
lhsp1 hsp1c sump1 1e12
ehsn1 hsn1a 0 v1p 0 1
vhsn1 hsn1a hsn1b 0
rhsn1 hsn1b hsn1c 1e18
lhsn1 hsn1c sumn1 1e12
ehop1 hop1 0 v1p 0 0.5
ehon1 ho1a hop1 v1n 0 0.5
vho1 ho1a ho1b 0
rho1 ho1b ho1c 1e18
lho1 ho1c xa1.cmo 1e12
ehfp1 hfp1 0 xa1.g6p 0 0.5
ehfn1 hf1a hfp1 xa1.g6n 0 0.5
vhf1 hf1a hf1b 0
rhf1 hf1b hf1c 1e18
lhf1 hf1c xa1.cm1 1e12

* A2
xa2 sump2 sumn2 v2p v2n vcm ibias2 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp

* A2 holds: battery, switch resistor (1e18 ohm in the transient), 1e12 H
ehsp2 hsp2a 0 v2n 0 1
vhsp2 hsp2a hsp2b 0
rhsp2 hsp2b hsp2c 1e18
lhsp2 hsp2c sump2 1e12
ehsn2 hsn2a 0 v2p 0 1
vhsn2 hsn2a hsn2b 0
rhsn2 hsn2b hsn2c 1e18
lhsn2 hsn2c sumn2 1e12
ehop2 hop2 0 v2p 0 0.5
ehon2 ho2a hop2 v2n 0 0.5
vho2 ho2a ho2b 0
rho2 ho2b ho2c 1e18
lho2 ho2c xa2.cmo 1e12
ehfp2 hfp2 0 xa2.g6p 0 0.5
ehfn2 hf2a hfp2 xa2.g6n 0 0.5
vhf2 hf2a hf2b 0
rhf2 hf2b hf2c 1e18
lhf2 hf2c xa2.cm1 1e12

* A3
xa3 sump3 sumn3 outp outn vcm ibias3 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp

* A3 holds: battery, switch resistor (1e18 ohm in the transient), 1e12 H
ehsp3 hsp3a 0 outn 0 1
vhsp3 hsp3a hsp3b 0
rhsp3 hsp3b hsp3c 1e18
lhsp3 hsp3c sump3 1e12
ehsn3 hsn3a 0 outp 0 1
vhsn3 hsn3a hsn3b 0
rhsn3 hsn3b hsn3c 1e18
lhsn3 hsn3c sumn3 1e12
ehop3 hop3 0 outp 0 0.5
ehon3 ho3a hop3 outn 0 0.5
vho3 ho3a ho3b 0
rho3 ho3b ho3c 1e18
lho3 ho3c xa3.cmo 1e12
ehfp3 hfp3 0 xa3.g6p 0 0.5
ehfn3 hf3a hfp3 xa3.g6n 0 0.5
vhf3 hf3a hf3b 0
rhf3 hf3b hf3c 1e18
lhf3 hf3c xa3.cm1 1e12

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
set cmok = 1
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
  alter rhsp{$k} resistance = 1m
  alter rhsn{$k} resistance = 1m
  alter rho{$k} resistance = 1m
  alter rhf{$k} resistance = 1m
end
alter vch1 dc = $high
alter vch2 dc = 0

foreach n 1 2
  if $n eq 1
    set tag = phi1
    set probes = ( q1 q2 q3 vo q1q2 q1q3 q2q3 q1vo q2vo q3vo )
    alter vph1 dc = $high
    alter vph1d dc = $high
    alter vph2 dc = 0
    alter vph2d dc = 0
    alter vhsp1 dc = $hsp1_1
    alter vhsn1 dc = $hsn1_1
    alter vho1 dc = $ho1_1
    alter vhf1 dc = $hf1_1
    alter vhsp2 dc = $hsp1_2
    alter vhsn2 dc = $hsn1_2
    alter vho2 dc = $ho1_2
    alter vhf2 dc = $hf1_2
    alter vhsp3 dc = $hsp1_3
    alter vhsn3 dc = $hsn1_3
    alter vho3 dc = $ho1_3
    alter vhf3 dc = $hf1_3
  else
    set tag = phi2
    set probes = ( q1 q2 q3 q1q2 q1q3 q2q3 )
    alter vph1 dc = 0
    alter vph1d dc = 0
    alter vph2 dc = $high
    alter vph2d dc = $high
    alter vhsp1 dc = $hsp2_1
    alter vhsn1 dc = $hsn2_1
    alter vho1 dc = $ho2_1
    alter vhf1 dc = $hf2_1
    alter vhsp2 dc = $hsp2_2
    alter vhsn2 dc = $hsn2_2
    alter vho2 dc = $ho2_2
    alter vhf2 dc = $hf2_2
    alter vhsp3 dc = $hsp2_3
    alter vhsn3 dc = $hsn2_3
    alter vho3 dc = $ho2_3
    alter vhf3 dc = $hf2_3
  end

  * The probes' expressions send every direct Newton attempt on the held operating point
  * through its full iteration count before gmin stepping, about 3 s a .noise run.
  * Going straight to gmin stepping gives the same point.
  option noopiter

  * held operating point, both common modes of every op-amp within 5 mV of vcm
  save all
  op
  let incm = 1000*((v(sump1) + v(sumn1))/2 - v(vcm))
  let outcm = 1000*((v(v1p) + v(v1n))/2 - v(vcm))
  echo noise_{$tag}_a1_incm_mv = $&incm
  echo noise_{$tag}_a1_outcm_mv = $&outcm
  if abs(incm) > 5 or abs(outcm) > 5
    echo a1 in the frozen {$tag} phase is off its common mode by more than 5 mV
    set cmok = 0
  end
  let incm = 1000*((v(sump2) + v(sumn2))/2 - v(vcm))
  let outcm = 1000*((v(v2p) + v(v2n))/2 - v(vcm))
  echo noise_{$tag}_a2_incm_mv = $&incm
  echo noise_{$tag}_a2_outcm_mv = $&outcm
  if abs(incm) > 5 or abs(outcm) > 5
    echo a2 in the frozen {$tag} phase is off its common mode by more than 5 mV
    set cmok = 0
  end
  let incm = 1000*((v(sump3) + v(sumn3))/2 - v(vcm))
  let outcm = 1000*((v(outp) + v(outn))/2 - v(vcm))
  echo noise_{$tag}_a3_incm_mv = $&incm
  echo noise_{$tag}_a3_outcm_mv = $&outcm
  if abs(incm) > 5 or abs(outcm) > 5
    echo a3 in the frozen {$tag} phase is off its common mode by more than 5 mV
    set cmok = 0
  end
  destroy all

  * Every listing below is one .noise run split by generator. Plots are destroyed after
  * each run, since ngspice keeps them all and one corner's session grew to 12.5 GB.
  if $cmok eq 1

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
  end

  if $cmok eq 1 and $n eq 1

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

if $cmok eq 0
  echo no noise runs, a common-mode check failed
end
.endc
.end
