Filter offset from one-sided clock spines
=========================================

The layout of the wide-pair op-amp passed DRC, LVS and the DC-gain row, but two filter_offset seeds at tt on its extraction gave -6.28 and -6.13 mV, where the schematic gives about 0.1 mV. A nominal run without mismatch gave -6.32 mV, so the error was systematic.

Cause
-----

The spines of each differential pair were mirrored about the axis, but every other net had one spine placed near its terminals. The clock spines therefore stood beside one side of a pair only. phi1 ran 2.25 um from the outp spine (2.0 fF) and nowhere near outn, and chop2 ran 2 um from outn (1.9 fF), while a vdd spine shielded outp from it. The kicks land on the op-amp outputs and on the second-stage gates, behind the output chopper, so chopping does not remove them. A replay with every clock coupling of the extraction replaced by the mean of its p and n values (a diagnostic netlist, never simulated in sign-off) gave -0.08 mV, which settled the cause.

Fix
---

Every net that is not part of a pair now gets mirrored twin spines, or one spine on the axis, and its channel tracks span symmetrically. The sum of the p and n differences of every clock coupling fell from 3.7 fF to 1.1 fF, the largest remaining one being 0.43 fF from chop2 to g6p and g6n. A nominal filter_offset run at tt on the new extraction gives -0.12 mV (``signoff sim`` of a scratch configuration with the reduced extraction, filter_offset at tt, no mismatch). The cell kept its size. The twins raised the total wiring capacitance from 1085 to 1395 fF, mostly on supplies and clocks, and moved no first-stage net by more than 1.5 fF.
