opamp_loop: loop gain of A1, A2 and A3 with their networks, each phase and chopper state frozen
.include spice/rampf_integrator_network.spice
.include spice/rampf_biquad_network.spice

* Every AC solves the held operating point again. gmin stepping alone finds it in about
* 0.25 s at tt, where the default first tries 100 plain iterations in vain.
.option noopiter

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

* phases: reset until trst, nper clocked periods, then frozen
* each phase is a train of nper pulses plus a step that sets the frozen level,
* and its dc value is the frozen level, so op and ac see the frozen switches
.param trst=1u tper=500n nper=14 nchop=7
.param sphi1=0 sphi2=0 schop1=0 schop2=0
.param tfreeze={trst+nper*tper}
vph1 ph1s 0 dc {vdd*(1+sphi1)} pulse({vdd} 0 {trst+230n} 1n 1n 268n {tper} {nper})
vph1f ph1 ph1s dc 0 pulse(0 {sphi1*vdd} {tfreeze+230n} 1n 1n 10 20)
vph1d ph1ds 0 dc {vdd*(1+sphi1)} pulse({vdd} 0 {trst+235n} 1n 1n 263n {tper} {nper})
vph1df ph1d ph1ds dc 0 pulse(0 {sphi1*vdd} {tfreeze+235n} 1n 1n 10 20)
vph2 ph2s 0 dc {vdd*sphi2} pulse(0 {vdd} {trst+245n} 1n 1n 229n {tper} {nper})
vph2f ph2 ph2s dc 0 pulse(0 {sphi2*vdd} {tfreeze+245n} 1n 1n 10 20)
vph2d ph2ds 0 dc {vdd*sphi2} pulse(0 {vdd} {trst+245n} 1n 1n 234n {tper} {nper})
vph2df ph2d ph2ds dc 0 pulse(0 {sphi2*vdd} {tfreeze+245n} 1n 1n 10 20)
vch1 ch1s 0 dc {vdd*(1+schop1)} pulse({vdd} 0 {trst+489n} 1n 1n 499n {2*tper} {nchop})
vch1f ch1 ch1s dc 0 pulse(0 {schop1*vdd} {tfreeze-11n} 1n 1n 10 20)
vch2 ch2s 0 dc {vdd*schop2} pulse(0 {vdd} {trst+487n} 1n 1n 503n {2*tper} {nchop})
vch2f ch2 ch2s dc 0 pulse(0 {schop2*vdd} {tfreeze-13n} 1n 1n 10 20)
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
cloadp outp 0 2p
cloadn outn 0 2p

* A1, its output ap1 an1 is broken from the network at bp1 bn1
xa1 sump1 sumn1 ap1 an1 vcm ibias1 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp
vinjp1 bp1 ap1 dc 0 ac 0
vinjn1 bn1 an1 dc 0 ac 0
iinjp1 0 bp1 dc 0 ac 0
iinjn1 0 bn1 dc 0 ac 0
vsenp1 bp1 v1p 0
vsenn1 bn1 v1n 0
ifsp1 0 xa1.g6p dc 0 ac 0
ifsn1 0 xa1.g6n dc 0 ac 0
ictlo1 0 xa1.cmo dc 0 ac 0
ictlf1 0 xa1.cm1 dc 0 ac 0
isrx1 0 xa1.rx dc 0 ac 0
isvr1 0 xa1.vrep dc 0 ac 0

* A1 holds: battery, switch resistor (1e18 ohm in the transient), 1e12 H
ehsp1 hsp1a 0 an1 0 1
vhsp1 hsp1a hsp1b 0
rhsp1 hsp1b hsp1c 1e18
lhsp1 hsp1c sump1 1e12
ehsn1 hsn1a 0 ap1 0 1
vhsn1 hsn1a hsn1b 0
rhsn1 hsn1b hsn1c 1e18
lhsn1 hsn1c sumn1 1e12
ehop1 hop1 0 ap1 0 0.5
ehon1 ho1a hop1 an1 0 0.5
vho1 ho1a ho1b 0
rho1 ho1b ho1c 1e18
lho1 ho1c xa1.cmo 1e12
ehfp1 hfp1 0 xa1.g6p 0 0.5
ehfn1 hf1a hfp1 xa1.g6n 0 0.5
vhf1 hf1a hf1b 0
rhf1 hf1b hf1c 1e18
lhf1 hf1c xa1.cm1 1e12

* A2, its output ap2 an2 is broken from the network at bp2 bn2
xa2 sump2 sumn2 ap2 an2 vcm ibias2 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp
vinjp2 bp2 ap2 dc 0 ac 0
vinjn2 bn2 an2 dc 0 ac 0
iinjp2 0 bp2 dc 0 ac 0
iinjn2 0 bn2 dc 0 ac 0
vsenp2 bp2 v2p 0
vsenn2 bn2 v2n 0
ifsp2 0 xa2.g6p dc 0 ac 0
ifsn2 0 xa2.g6n dc 0 ac 0
ictlo2 0 xa2.cmo dc 0 ac 0
ictlf2 0 xa2.cm1 dc 0 ac 0
isrx2 0 xa2.rx dc 0 ac 0
isvr2 0 xa2.vrep dc 0 ac 0

* A2 holds: battery, switch resistor (1e18 ohm in the transient), 1e12 H
ehsp2 hsp2a 0 an2 0 1
vhsp2 hsp2a hsp2b 0
rhsp2 hsp2b hsp2c 1e18
lhsp2 hsp2c sump2 1e12
ehsn2 hsn2a 0 ap2 0 1
vhsn2 hsn2a hsn2b 0
rhsn2 hsn2b hsn2c 1e18
lhsn2 hsn2c sumn2 1e12
ehop2 hop2 0 ap2 0 0.5
ehon2 ho2a hop2 an2 0 0.5
vho2 ho2a ho2b 0
rho2 ho2b ho2c 1e18
lho2 ho2c xa2.cmo 1e12
ehfp2 hfp2 0 xa2.g6p 0 0.5
ehfn2 hf2a hfp2 xa2.g6n 0 0.5
vhf2 hf2a hf2b 0
rhf2 hf2b hf2c 1e18
lhf2 hf2c xa2.cm1 1e12

* A3, its output ap3 an3 is broken from the network at bp3 bn3
xa3 sump3 sumn3 ap3 an3 vcm ibias3 phi1 phi1_b phi2 phi2_b chop1 chop1_b chop2 chop2_b init init_b vdd vss
+ rampf_opamp
vinjp3 bp3 ap3 dc 0 ac 0
vinjn3 bn3 an3 dc 0 ac 0
iinjp3 0 bp3 dc 0 ac 0
iinjn3 0 bn3 dc 0 ac 0
vsenp3 bp3 outp 0
vsenn3 bn3 outn 0
ifsp3 0 xa3.g6p dc 0 ac 0
ifsn3 0 xa3.g6n dc 0 ac 0
ictlo3 0 xa3.cmo dc 0 ac 0
ictlf3 0 xa3.cm1 dc 0 ac 0
isrx3 0 xa3.rx dc 0 ac 0
isvr3 0 xa3.vrep dc 0 ac 0

* A3 holds: battery, switch resistor (1e18 ohm in the transient), 1e12 H
ehsp3 hsp3a 0 an3 0 1
vhsp3 hsp3a hsp3b 0
rhsp3 hsp3b hsp3c 1e18
lhsp3 hsp3c sump3 1e12
ehsn3 hsn3a 0 ap3 0 1
vhsn3 hsn3a hsn3b 0
rhsn3 hsn3b hsn3c 1e18
lhsn3 hsn3c sumn3 1e12
ehop3 hop3 0 ap3 0 0.5
ehon3 ho3a hop3 an3 0 0.5
vho3 ho3a ho3b 0
rho3 ho3b ho3c 1e18
lho3 ho3c xa3.cmo 1e12
ehfp3 hfp3 0 xa3.g6p 0 0.5
ehfn3 hf3a hfp3 xa3.g6n 0 0.5
vhf3 hf3a hf3b 0
rhf3 hf3b hf3c 1e18
lhf3 hf3c xa3.cm1 1e12

.control
set wr_singlescale
foreach n 1 2 3 4
  if $n eq 1
    set tag = p1c1
    alterparam nper=14
    alterparam schop1=0
    alterparam schop2=0
  end
  if $n eq 3
    set tag = p1c2
    alterparam nper=15
    alterparam schop1=-1
    alterparam schop2=1
  end
  if $n eq 1 or $n eq 3
    alterparam sphi1=0
    alterparam sphi2=0
  else
    alterparam sphi1=-1
    alterparam sphi2=1
  end
  if $n eq 2
    set tag = p2c1
  end
  if $n eq 4
    set tag = p2c2
  end
  reset
  save v(sump1) v(sumn1) v(ap1) v(an1) v(xa1.cmo) v(xa1.cm1) v(xa1.g6p) v(xa1.g6n) v(sump2) v(sumn2) v(ap2) v(an2) v(xa2.cmo) v(xa2.cm1) v(xa2.g6p) v(xa2.g6n) v(sump3) v(sumn3) v(ap3) v(an3) v(xa3.cmo) v(xa3.cm1) v(xa3.g6p) v(xa3.g6n)

  * Fourteen periods let the slow corner recover from reset. The holds are sampled 0.2 us into
  * the frozen phase, where a clocked phase would end. Held longer, the control nodes drift by
  * gate leakage of the loads at the fast corner, which the next refresh would have removed.
  * The transient runs at reltol=1e-4, since at 1e-3 its first step fails at the slow corner
  * (timestep too small on ibias3). The held operating point and AC go back to 1e-3.
  option reltol=1e-4
  if $n eq 1
    tran 0.5n 8.2u 0 2n
  end
  if $n eq 2
    tran 0.5n 8.45u 0 2n
  end
  if $n eq 3
    tran 0.5n 8.7u 0 2n
  end
  if $n eq 4
    tran 0.5n 8.95u 0 2n
  end
  option reltol=1e-3
  let last = length(time) - 1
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
    alter vhsp{$k} dc = $&hsp
    alter vhsn{$k} dc = $&hsn
    alter vho{$k} dc = $&ho
    alter vhf{$k} dc = $&hf
    alter rhsp{$k} resistance = 1m
    alter rhsn{$k} resistance = 1m
    alter rho{$k} resistance = 1m
    alter rhf{$k} resistance = 1m
  end
  save all
  op
  write {$tag}_op.raw all
  foreach k 1 2 3
    * differential loop, series voltage then shunt current at the break
    alter vinjp{$k} acmag = 0.5
    alter vinjn{$k} acmag = -0.5
    ac dec 20 10 2g
    write a{$k}_{$tag}_dv.raw v(ap{$k}) v(an{$k}) v(bp{$k}) v(bn{$k}) v(sump{$k}) v(sumn{$k})
    alter vinjp{$k} acmag = 0
    alter vinjn{$k} acmag = 0
    alter iinjp{$k} acmag = 0.5
    alter iinjn{$k} acmag = -0.5
    ac dec 20 10 2g
    write a{$k}_{$tag}_di.raw i(vinjp{$k}) i(vinjn{$k}) i(vsenp{$k}) i(vsenn{$k})

    * common-mode loops, current into the port and then into the control node
    alter iinjn{$k} acmag = 0.5
    ac dec 20 10 2g
    write a{$k}_{$tag}_cmo_port.raw v(bp{$k}) v(bn{$k}) v(xa{$k}.cmo)
    alter iinjp{$k} acmag = 0
    alter iinjn{$k} acmag = 0
    alter ictlo{$k} acmag = 1
    ac dec 20 10 2g
    write a{$k}_{$tag}_cmo_control.raw v(bp{$k}) v(bn{$k}) v(xa{$k}.cmo)
    alter ictlo{$k} acmag = 0
    alter ifsp{$k} acmag = 0.5
    alter ifsn{$k} acmag = 0.5
    ac dec 20 10 2g
    write a{$k}_{$tag}_cm1_port.raw v(xa{$k}.g6p) v(xa{$k}.g6n) v(xa{$k}.cm1)
    alter ifsp{$k} acmag = 0
    alter ifsn{$k} acmag = 0
    alter ictlf{$k} acmag = 1
    ac dec 20 10 2g
    write a{$k}_{$tag}_cm1_control.raw v(xa{$k}.g6p) v(xa{$k}.g6n) v(xa{$k}.cm1)
    alter ictlf{$k} acmag = 0

    * Replica servo, current into the replica drain and then into vrep. No chopper reaches
    * the servo, so it is run in the chop1 states alone.
    if $n eq 1 or $n eq 2
      alter isrx{$k} acmag = 1
      ac dec 20 10 2g
      write a{$k}_{$tag}_servo_port.raw v(xa{$k}.rx) v(xa{$k}.vrep)
      alter isrx{$k} acmag = 0
      alter isvr{$k} acmag = 1
      ac dec 20 10 2g
      write a{$k}_{$tag}_servo_control.raw v(xa{$k}.rx) v(xa{$k}.vrep)
      alter isvr{$k} acmag = 0
    end
  end
end
.endc
.end
