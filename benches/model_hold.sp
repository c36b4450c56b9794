model_hold: output of each op-amp across its hold phases, after a differential step at the input
.include spice/rampf_integrator_network.spice
.include spice/rampf_biquad_network.spice
.include spice/rampf_summing_wire.spice
.include spice/rampf_integrator.spice
.include spice/rampf_biquad.spice
.include spice/rampf_filter.spice

.param step=0.15

vsup vdd 0 {vdd}
vss vss 0 0

* same solver settings as the whole-filter decks
.option reltol=1e-4 klu

* The run starts from the operating point with reset held, where init ties every op-amp
* and the generator's register is cleared, so no supply ramp is needed.
irst 0 rst_n pwl(0 0 100n 0 101n {vdd/100})
rrst rst_n 0 100

* 2 MHz clock, 1 ns edges
iclk 0 clk pulse(0 {vdd/100} 0 1n 1n 249n 500n)
rclk clk 0 100

iref vdd iref 10u

* 0.3 V differential step at vdd/3 through 1 kOhm per side, present from the start
vsrcp srcp 0 {vdd/3+step}
vsrcn srcn 0 {vdd/3-step}
rsp srcp inp 1k
rsn srcn inn 1k

xfilt inp inn outp outn clk rst_n iref vcm vdd vss rampf_filter

cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(outn) v(xfilt.v1p) v(xfilt.v1n) v(xfilt.xsec2.v2p) v(xfilt.xsec2.v2n) v(xfilt.phi1) v(xfilt.phi2)
tran 10n 4.1u 0 20n
write hold.raw v(outp) v(outn) v(xfilt.v1p) v(xfilt.v1n) v(xfilt.xsec2.v2p) v(xfilt.xsec2.v2n) v(xfilt.phi1) v(xfilt.phi2)
.endc
.end
