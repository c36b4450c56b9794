model_networks: effective capacitors and summing-node capacitance of both networks in frozen switch states
.include spice/rampf_integrator_network.spice
.include spice/rampf_biquad_network.spice
.include spice/rampf_summing_wire.spice

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/3}

* phase levels, set for each state by the control section
vph1 phi1 0 0
vph1b phi1_b 0 0
vph1d phi1d 0 0
vph1db phi1d_b 0 0
vph2 phi2 0 0
vph2b phi2_b 0 0
vph2d phi2d 0 0
vph2db phi2d_b 0 0

* every port held at vcm, each pair driven in turn
vinp inp 0 dc {vdd/3} ac 0
vinn inn 0 dc {vdd/3} ac 0
vo1p v1p 0 dc {vdd/3} ac 0
vo1n v1n 0 dc {vdd/3} ac 0
vo2p v2p 0 dc {vdd/3} ac 0
vo2n v2n 0 dc {vdd/3} ac 0
vo3p outp 0 dc {vdd/3} ac 0
vo3n outn 0 dc {vdd/3} ac 0
vs1p sump1 0 dc {vdd/3} ac 0
vs1n sumn1 0 dc {vdd/3} ac 0
vs2p sump2 0 dc {vdd/3} ac 0
vs2n sumn2 0 dc {vdd/3} ac 0
vs3p sump3 0 dc {vdd/3} ac 0
vs3n sumn3 0 dc {vdd/3} ac 0

xnet1 inp inn sump1 sumn1 v1p v1n vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b vdd vss
+ rampf_integrator_network
xnet2 v1p v1n sump2 sumn2 v2p v2n sump3 sumn3 outp outn vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b
+ phi2d phi2d_b vdd vss rampf_biquad_network
xwire1 sump1 sumn1 vss rampf_summing_wire
xwire2 sump2 sumn2 vss rampf_summing_wire
xwire3 sump3 sumn3 vss rampf_summing_wire

.control
op
let supply = v(vdd)
set supply = "$&supply"

* phi1, the hold phase: each integrating capacitor alone
alter vph1 dc = $supply
alter vph1d dc = $supply
alter vph2b dc = $supply
alter vph2db dc = $supply
foreach drive vo1 vo2 vo3
  alter {$drive}p acmag = 0.5
  alter {$drive}n acmag = -0.5
  ac dec 10 1k 10k
  write phi1_{$drive}.raw i(vs1p) i(vs1n) i(vs2p) i(vs2n) i(vs3p) i(vs3n)
  alter {$drive}p acmag = 0
  alter {$drive}n acmag = 0
end

* phi2, the transfer phase: damping and coupling branches, and each whole summing island
alter vph1 dc = 0
alter vph1d dc = 0
alter vph2b dc = 0
alter vph2db dc = 0
alter vph1b dc = $supply
alter vph1db dc = $supply
alter vph2 dc = $supply
alter vph2d dc = $supply
foreach drive vo1 vo2 vo3 vs1 vs2 vs3
  alter {$drive}p acmag = 0.5
  alter {$drive}n acmag = -0.5
  ac dec 10 1k 10k
  write phi2_{$drive}.raw i(vs1p) i(vs1n) i(vs2p) i(vs2n) i(vs3p) i(vs3n)
  alter {$drive}p acmag = 0
  alter {$drive}n acmag = 0
end

* A sampling branch never meets its summing node while its source is connected, so phi1d
* and phi2 are closed together here to put each sampling capacitor between the two.
alter vph2d dc = 0
alter vph2db dc = $supply
alter vph1d dc = $supply
alter vph1db dc = 0
foreach drive vin vo1 vo3
  alter {$drive}p acmag = 0.5
  alter {$drive}n acmag = -0.5
  ac dec 10 1k 10k
  write both_{$drive}.raw i(vs1p) i(vs1n) i(vs2p) i(vs2n) i(vs3p) i(vs3n)
  alter {$drive}p acmag = 0
  alter {$drive}n acmag = 0
end
.endc
.end
