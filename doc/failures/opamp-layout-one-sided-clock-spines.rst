Filter offset from one-sided clock spines
=========================================

The layout of the wide-pair op-amp passed DRC, LVS and the DC-gain row, but two filter_offset seeds at tt on its extraction gave -6.28 and -6.13 mV, where the schematic gives about 0.1 mV. A nominal run without mismatch gave -6.32 mV, so the error was systematic.

Cause
-----

The spines of each differential pair were mirrored about the axis, but every other net had one spine placed near its terminals. The clock spines therefore stood beside one side of a pair only. phi1 ran 2.25 um from the outp spine (2.0 fF) and nowhere near outn, and chop2 ran 2 um from outn (1.9 fF), while a vdd spine shielded outp from it. The kicks land on the op-amp outputs and on the second-stage gates, behind the output chopper, so chopping does not remove them. A replay with every clock coupling of the extraction replaced by the mean of its p and n values (a diagnostic netlist, never simulated in sign-off) gave -0.08 mV, which settled the cause.

Fix
---

The first fix gave every unpaired net mirrored twin spines and symmetric tracks. The filter offset fell to -0.12 mV at tt (nominal, reduced extraction), but the twins stretched the tracks of the bias and reference nets along the clock spines. ibias took 6.6 fF from phi2_b, where it had 0.1 fF, and the op-amp common modes of the clocked opamp_loop transient moved by up to 6.5 mV. Seven of its twelve cases then printed nothing, because a common mode was more than 5 mV from vcm (the sign-off run of commit d0cfbc0).

The kept fix gives mirrored twins, or one spine on the axis, only to clocks and supplies, and puts two empty tracks instead of one between a clock track and an analog track in every channel. The other nets keep one spine near their terminals. The sum of the p and n differences over every clock coupling is 0.83 fF (3.7 fF before), the largest being 0.20 fF from chop2 to g6p and g6n, and ibias takes 3.4 fF from phi2_b. With the reduced extraction and no mismatch, filter_offset gives -0.33 mV at tt and -0.34 mV at slow with a start-up of 3.76 us, and every opamp_loop case prints, the worst common mode being 4.74 mV from vcm at the slow corner (scratch configurations run with ``signoff sim``). The cell grew from 144 to 147 um in height, and its wiring capacitance from 1085 to 1270 fF.
