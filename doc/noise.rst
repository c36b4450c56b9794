Output noise estimate
=====================

Rampf's output noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench builds the figure from .noise runs in each clock phase with the clocks frozen. The stretch row of the specification holds it below 250 uVrms from 1 to 100 kHz.

Method
------

Each phase is frozen after fourteen clocked periods, and its operating point is held at the clocked levels as in the op-amp benches. When a phase ends, the switches open and freeze two kinds of quantity, which the bench samples:

- the charge on the switched plates of each summing node (in1 and damp1 for A1, in2 and fb2 for A2, cpl3 and damp3 for A3), taken differentially in 0.25 pF units times volts. At the end of phi1 this charge joins the summing node. At the end of phi2 it leaves, and its negative stays on the integrating capacitor.
- the differential output at the end of phi1, where the next stage reads it. This carries A3's own noise directly.

The variance of each sampled value is integrated from 1 MHz to 10 GHz, and its density at 1 MHz is taken as flat down to DC. Every value is then spread evenly over 0 to 1 MHz, as sampling folds it, and carried to the output by the charge equations of the two network netlists (the ones the transfer-function tests use). Values sampled in the same phase can share a noise source, so the bench also runs .noise on the sum of each pair and keeps their covariance. Each .noise run is split by generator, and every generator is put in one term:

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Term
     - Generators
   * - kT/C
     - thermal noise of the network switches, the capacitors' series resistors and the 1 kOhm source resistors
   * - op-amp
     - thermal noise of every device in A1, A2 and A3, chopper and CMFB switches included
   * - flicker
     - flicker noise outside the bias block, at its density at the 1 MHz chopper frequency, where the chopper leaves it
   * - bias
     - every generator in rampf_bias, the mirrors and the VCM divider
   * - leakage
     - shot noise of gate tunnelling current into the summing nodes, taken as charge per period
   * - bench
     - drive resistors of the bench's phase sources and the holds

The leakage term needs its own runs. In frozen phi1 each summing node is isolated, so its gate current integrates as 1/f^2 and the summing-node charge over 1 to 100 kHz gives the shot-noise density 2qI. The bench prints the gate current behind it for each summing node.

The estimate assumes that samples of different phases and periods are uncorrelated, which holds for noise bandwidths far above 2 MHz. Flicker is the exception, and the chopper handles it. Devices after the output chopper (second stage, CMFB, servo) are not chopped, so taking their flicker at its 1 MHz density understates it. With no device chopped at all, the frozen output holds 27 uVrms (phi1) and 32 uVrms (phi2) of flicker in the band at the typical corner, which bounds that part from above.

Results
-------

The figures come from one run of the noise bench at each corner (``signoff sim signoff/rampf.toml noise --corner tt``, then fast and slow) on the schematic. All are differential, in uVrms from 1 to 100 kHz, and the terms add in power.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Term
     - tt phi1
     - tt phi2
     - tt
     - fast phi1
     - fast phi2
     - fast
   * - kT/C of the switches
     - 89.4
     - 85.7
     - 123.8
     - 102.7
     - 99.2
     - 142.8
   * - Op-amp thermal noise, sampled
     - 61.0
     - 74.4
     - 96.2
     - 72.0
     - 85.4
     - 111.7
   * - Flicker, chopped
     - 7.6
     - 10.3
     - 12.8
     - 8.6
     - 11.3
     - 14.1
   * - Bias and VCM
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - Gate leakage
     -
     -
     - 3.7
     -
     -
     - 10.3
   * - Bench elements
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - Total (noise_uvrms)
     -
     -
     - 157.4
     -
     -
     - 182.1

The slow corner gives 132.7 uVrms (kT/C 105.5, op-amp 79.8, flicker 11.1, leakage 1.7). Of the op-amp term at the typical corner, about 49 uVrms is A3's own noise at the read instant, 155 uVrms wideband spread over 0 to 1 MHz. The bias block and VCM reach both halves alike, so they cancel in the matched circuit that .noise sees. Mismatch would let a small part through, and the estimate does not cover it.

From tt to fast the total grows by 16%. The kT/C term grows by 15%, which is 85 C against 27 C (9%) and the capacitors at 0.9 times their typical value (5%). The op-amp term grows by the same 16%. The gate current grows 7.5 times, but its term stays at 10 uVrms.

Against the transfer script
---------------------------

The transfer script puts kT/C at 128.0 uVrms at 27 C. It lets every switched capacitor leave kT*C on its summing node in each phase, and enters both samples as charge arriving in phi2. The bench keeps the phases apart, which moves the figure two ways.

- The charge sampled at the end of phi2 stays on the integrating capacitor through the following phi1, where A1's output is sampled by in2 and A3's output is read. It is seen there before the damping capacitor shares it, which weighs it more than a phi1 sample (by 1 + damp1/int1 at DC for A1). With ideal kT*C samples the same charge equations give 90.9 uVrms for phi1, as the script does, and 120.2 uVrms for phi2, 150.7 uVrms in all (noise_ktc_ideal_uvrms).
- In phi2 the switch noise reaches far above the op-amps' loop bandwidth, where the summing node is not held. There the switched capacitor is in series with the summing node's own capacitance, and the charge sampled is less than kT*C. The measured phi2 term is 85.7 uVrms against the ideal 120.2. The phi1 term, where every plate is tied to a source, is 89.4 uVrms against 90.9.

So the switches alone give 123.8 uVrms at tt, 3% under the script's figure, and the total with the op-amps is 157.4 uVrms, above it. At fast the script gives 139.8 uVrms at 85 C with typical capacitors, and the bench 182.1 uVrms in all.

The first estimate
------------------

The first bench read 91 uVrms at tt, 60 at slow and 205 at fast in the first build's CI run, and 90.7 and 204.9 uVrms when its deck was run again on this build at tt and fast. It integrated the frozen output over 1 to 100 kHz and folded the output noise above 1 MHz. The frozen integrators do not show the sampled charges at all, so that estimate left out most of the kT/C and of the sampled op-amp noise. What it did read in the band came from the gate current into A3's summing node, which in a frozen phase has no discharge path and integrates into a 1/f^2 spectrum. The current flows through the thin gate oxide of the input pair and of the input chopper and summing-node switch devices that are on (the switch dummies included), and grows steeply at the fast corner (1.32 V, 85 C).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Frozen output, 1 to 100 kHz
     - slow
     - tt
     - fast
   * - phi1, all generators
     - 44.0
     - 85.6
     - 224.3
   * - phi1, gate current shot noise
     - 36.4
     - 80.7
     - 221.9
   * - Gate current per summing node (pA)
     - 6.3
     - 31.3
     - 236

The gate current, about 7.5 times its typical value at fast, is the element behind the fast figure of the first estimate. In the sampled circuit the same current only adds q*I per period to the summing-node charge, which is the leakage term above.

Kit devices
-----------

A silent resistor would make every term read low, so the bench checks the kit's poly resistors first. An rppd (0.5 x 22 um) and an rhigh (0.5 x 12.2 um), each on one cap_cmim unit and apart from the filter, are compared with 4kT Re(Z) at 10 kHz and with kT/C over 1 kHz to 100 GHz, using the capacitance read from |Z| at 10 GHz. The post script prints no total when a ratio leaves 0.95 to 1.05.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Check
     - slow
     - tt
     - fast
   * - rppd and rhigh density against 4kT Re(Z)
     - 1.000
     - 1.000
     - 1.000
   * - rppd integrated noise against kT/C
     - 1.009
     - 1.008
     - 1.007
   * - cap_cmim unit (fF)
     - 274.8
     - 250.1
     - 225.5

The 0.8% excess over kT/C is the capacitor's 55 mOhm series resistor, whose noise is seen up to 100 GHz. The switch devices show the same agreement inside the filter: the charge sampled on A3's plates in phi1, where both plates are tied to vcm, reads 64.0 aC at tt against 64.1 aC for 2kT*C of its two units.

Note that ngspice lists a wrong device total for OSDI devices in a noise summary (the input-referred figure of one generator), so the post script sums the generators itself and drops the device totals.

Running the bench
-----------------

A corner takes 82 to 118 s of CPU on one thread, most of it in the two clocked transients. The 43 .noise runs take under 0.5 s each, and the post script about 3 s. The generator listings fill about 28 MB of the run folder.
