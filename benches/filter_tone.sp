filter_tone: 0.5 Vpp differential tone at 100 kHz, then at 20 kHz, into the whole filter
.include spice/rampf_integrator_network.spice
.include spice/rampf_biquad_network.spice
.include spice/rampf_summing_wire.spice
.include spice/rampf_integrator.spice
.include spice/rampf_biquad.spice
.include spice/rampf_filter.spice

.param amp=0.125
.param tswitch=25u

* Whole-filter runs stop on 'timestep too small' a few ns after a clock edge at 1e-3 and at 5e-4
* (42.5 us at tt, 64.5 us at fast), and none has stopped at 1e-4. KLU takes 6% less CPU time
* than the default solver and gives the same gain and THD.
.option reltol=1e-4 klu

.include benches/filter_frame.inc

* tone at vdd/3 through 1 kOhm per side, 100 kHz from t = 0, then 20 kHz from a zero crossing at tswitch
bsrcp srcp 0 v = {vdd/3} + {amp} * (time < {tswitch} ? sin(2 * pi * 1e5 * time) : sin(2 * pi * 2e4 * (time - {tswitch})))
bsrcn srcn 0 v = {vdd/3} - {amp} * (time < {tswitch} ? sin(2 * pi * 1e5 * time) : sin(2 * pi * 2e4 * (time - {tswitch})))
rsp srcp inp 1k
rsn srcn inn 1k

xfilt inp inn outp outn clk rst_n iref vcm vdd vss rampf_filter

* next-stage load
cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(outn) v(xfilt.phi1d) v(xfilt.v1p) v(xfilt.v1n) v(xfilt.xsec2.v2p) v(xfilt.xsec2.v2n) i(vsup)
tran 10n 86u 0 20n uic
write tone.raw v(outp) v(outn) v(xfilt.phi1d) v(xfilt.v1p) v(xfilt.v1n) v(xfilt.xsec2.v2p) v(xfilt.xsec2.v2n) i(vsup)
.endc
.end
