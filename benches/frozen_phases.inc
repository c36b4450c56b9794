* supply, bias and common mode
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
xbias iref ibias1 ibias2 ibias3 vcm vdd vss rampf_bias

* phases: reset until trst, then clocked
* Each dc value is the level a phase is frozen at, which op, ac and .noise see, and is set
* for each frozen case by the deck's control section. The clocks run on through a transient
* unless a deck sets nper and nchop, the clocked periods of the phases and the chopper.
* With freeze=1 as well, phi1 falls and phi2 rises for good where the next period would
* begin, and flip=1 turns the chopper over there.
.param trst=1u tper=500n nper=1e9 nchop=1e9 freeze=0 flip=0
.param tfreeze={trst+nper*tper}
vph1 ph1c 0 dc 0 pulse({vdd} 0 {trst+230n} 1n 1n 268n {tper} {nper})
vph1d ph1dc 0 dc 0 pulse({vdd} 0 {trst+235n} 1n 1n 263n {tper} {nper})
vph2 ph2c 0 dc 0 pulse(0 {vdd} {trst+245n} 1n 1n 229n {tper} {nper})
vph2d ph2dc 0 dc 0 pulse(0 {vdd} {trst+245n} 1n 1n 234n {tper} {nper})
vch1 ch1c 0 dc 0 pulse({vdd} 0 {trst+489n} 1n 1n 499n {2*tper} {nchop})
vch2 ch2c 0 dc 0 pulse(0 {vdd} {trst+487n} 1n 1n 503n {2*tper} {nchop})
vini ini 0 dc 0 pwl(0 {vdd} {trst} {vdd} {trst+1n} 0)

* freeze steps, in series with the clocks
vph1f ph1 ph1c dc 0 pulse(0 {-freeze*vdd} {tfreeze+230n} 1n 1n 10 20)
vph1df ph1d ph1dc dc 0 pulse(0 {-freeze*vdd} {tfreeze+235n} 1n 1n 10 20)
vph2f ph2 ph2c dc 0 pulse(0 {freeze*vdd} {tfreeze+245n} 1n 1n 10 20)
vph2df ph2d ph2dc dc 0 pulse(0 {freeze*vdd} {tfreeze+245n} 1n 1n 10 20)
vch1f ch1 ch1c dc 0 pulse(0 {-flip*vdd} {tfreeze-11n} 1n 1n 10 20)
vch2f ch2 ch2c dc 0 pulse(0 {flip*vdd} {tfreeze-13n} 1n 1n 10 20)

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

* Hold for a capacitor-only node: the mean of plus and minus less a battery set to their
* clocked difference, through a switch resistor (1e18 ohm in the transient, 1 mOhm after it)
* and 1e12 H, which carries gate leakage with no drop. A summing node's hold names the
* opposite output twice.
.subckt hold node plus minus
ehalf m 0 plus 0 0.5
ehold a m minus 0 0.5
vhold a b 0
rhold b c 1e18
lhold c node 1e12
.ends hold
