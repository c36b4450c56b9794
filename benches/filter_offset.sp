filter_offset: differential output offset of the whole filter with zero input
.include spice/rampf_integrator_network.spice
.include spice/rampf_biquad_network.spice
.include spice/rampf_summing_wire.spice
.include spice/rampf_integrator.spice
.include spice/rampf_biquad.spice
.include spice/rampf_filter.spice

* A failed Newton step leaves every node at nan, so one failure ends the run on 'timestep
* too small'. At 5e-4 four of 30 runs of the first build stopped so, at 1e-4 none.
* KLU takes 6% less CPU time than the default solver here, with the same offset to 0.1 uV.
.option reltol=1e-4 klu

.include benches/filter_frame.inc

* both inputs at vdd/3 through 1 kOhm
vin src 0 {vdd/3}
rsp src inp 1k
rsn src inn 1k

xfilt inp inn outp outn clk rst_n iref vcm vdd vss rampf_filter

cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(outn) v(xfilt.phi1d) v(xfilt.v1p) v(xfilt.v1n) v(xfilt.xsec2.v2p) v(xfilt.xsec2.v2n)
* 10.5 us holds start-up, settling to 0.2 mV and the four-sample window, which ended by
* 9.26 us in every seed of the extracted op-amp at the slow corner
tran 10n 10.5u 0 20n uic
write offset.raw v(outp) v(outn) v(xfilt.phi1d) v(xfilt.v1p) v(xfilt.v1n) v(xfilt.xsec2.v2p) v(xfilt.xsec2.v2n)
.endc
.end
