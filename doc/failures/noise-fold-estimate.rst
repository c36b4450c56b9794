Noise estimate below kT/C
=========================

The first noise estimate spread each frozen phase's whole-band output noise (1 kHz to 1 GHz) evenly over 0 to 1 MHz. At the typical corner it gave 57 uVrms, below the frozen phases' own 88 and 64 uVrms in 1 to 100 kHz, so it was changed to keep that band where it was and fold only the output noise above 1 MHz. That version read 91 uVrms at tt, 60 at slow and 205 at fast, still below the transfer script's kT/C figure of 128 uVrms at tt.

The cause was the frozen output itself. With the integrators frozen, the charges sampled onto the switched capacitors never reach the output, so most of the kT/C and of the sampled op-amp noise was missing. The in-band part that it did read was the shot noise of gate tunnelling current into A3's isolated summing node, integrated into a 1/f^2 spectrum (81 of 86 uVrms in phi1 at tt, 222 of 224 at fast). That current is 31 pA per summing node at tt and 236 pA at fast, which made the fast figure 2.2 times the typical one.

The bench now samples the charge on every switched plate and the output at the end of each phase, spreads each sample over 0 to 1 MHz and carries it to the output through the networks' charge equations, as described in Output noise estimate, section Method. It reads 157 uVrms at tt, 182 at fast and 133 at slow (noise bench, schematic), and the gate current now enters as charge per period, 4 to 10 uVrms.
