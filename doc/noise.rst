Output noise estimate
=====================

Rampf's output noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench builds the figure from .noise runs in each clock phase with the clocks frozen. The stretch row of the specification holds it below 250 uVrms from 1 to 100 kHz.

Method
------

One clocked transient serves both phases. It runs for 7.45 us after reset, with chop1 high in its last period. Each phase is then frozen by the dc levels of the phase and chopper sources, and its capacitor-only nodes are held at the levels that the transient reached where that phase ends (phi1 at 8.2 us, phi2 at 8.45 us), as in the op-amp benches. When a phase ends, the switches open and freeze two kinds of quantity, which the bench samples:

- the charge on the switched plates of each summing node (in1 and damp1 for A1, in2 and fb2 for A2, cpl3 and damp3 for A3), taken differentially in 0.25 pF units times volts. At the end of phi1 this charge joins the summing node. At the end of phi2 it leaves, and its negative stays on the integrating capacitor.
- the differential output at the end of phi1, where the next stage reads it. This carries A3's own noise directly.

The post script prints no figure unless every held node lies within 0.5 mV of its clocked value at the sample instant and every phase and chopper line sits at its frozen level. The common modes and saturation margins of each op-amp are printed beside the figures for the record.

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

The estimate assumes that samples of different phases and periods are uncorrelated, which holds for noise bandwidths far above 2 MHz. Flicker is the exception, and the chopper handles it. Devices after the output chopper (second stage, CMFB, servo) are not chopped, so taking their flicker at its 1 MHz density understates it. With no device chopped at all, the frozen output holds 23.3 uVrms (phi1) and 20.8 uVrms (phi2) of flicker in the band at the typical corner in the run named under Results (noise_phi1_frozen_flicker_uvrms and noise_phi2_frozen_flicker_uvrms), which bounds that part from above.

Results
-------

The figures come from the noise runs of the .ci/run of commit 247faff on a clean clone (``signoff run signoff/rampf.toml``, run folders build/signoff/rampf/spec/noise/tt, slow and fast, figures from post.log). The op-amps are the extraction of the drawn cell, and the bias block and the switches are schematics. All figures are differential, in uVrms from 1 to 100 kHz, and the terms add in power.

.. list-table::
   :header-rows: 1
   :widths: 35 13 13 13 13 13

   * - Term
     - tt phi1
     - tt phi2
     - tt
     - slow
     - fast
   * - kT/C of the switches
     - 89.64
     - 90.57
     - 127.43
     - 107.86
     - 147.45
   * - Op-amp thermal noise, sampled
     - 60.74
     - 70.87
     - 93.34
     - 84.74
     - 104.94
   * - Flicker, chopped
     - 5.24
     - 5.44
     - 7.56
     - 6.65
     - 8.40
   * - Bias and VCM
     - 0.09
     - 0.07
     - 0.11
     - 0.09
     - 0.14
   * - Gate leakage
     -
     -
     - 4.23
     - 2.02
     - 11.24
   * - Bench elements
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - Total (noise_uvrms)
     -
     -
     - 158.19
     - 137.34
     - 181.52

The held operating points passed their checks at every corner, with the largest hold error at 0.23 mV (fast, phi1). The op-amp term includes A3's own noise at the read instant, which reaches the output without passing through a summing node. Sampled at the end of phi1, the output holds 161.90 uVrms at tt over its whole bandwidth (noise_phi1_out_uvrms), which the fold spreads over 0 to 1 MHz. The bias block and VCM reach both halves alike, so they nearly cancel in the matched circuit that .noise sees. Mismatch would let a larger part through, and the estimate does not cover it.

From tt to fast the total grows by 15%. The kT/C term grows by 16%, which is 85 C against 27 C (9%) and the capacitors at 0.9 times their typical value (5%). The op-amp term grows by 12%. The gate current grows 7 times, but its term stays at 11 uVrms.

Against the transfer script
---------------------------

The transfer script puts kT/C at 127.98 uVrms at 27 C (noise_ktc_transfer_uvrms). It lets every switched capacitor leave kT*C on its summing node in each phase, and enters both samples as charge arriving in phi2. The bench keeps the phases apart, which moves the figure two ways.

- The charge sampled at the end of phi2 stays on the integrating capacitor through the following phi1, where A1's output is sampled by in2 and A3's output is read. It is seen there before the damping capacitor shares it, which weighs it more than a phi1 sample (by 1 + damp1/int1 at DC for A1). With ideal kT*C samples in both phases the same charge equations give 150.73 uVrms (noise_ktc_ideal_uvrms), more than the script.
- In phi2 the switch noise reaches far above the op-amps' loop bandwidth, where the summing node is not held. There the switched capacitor is in series with the summing node's own capacitance, and the charge sampled is less than kT*C. In phi1 every plate is tied to a source, and the sample is kT*C. The charge on A3's plates, where both plates are tied to vcm in phi1, reads 63.98 aC in phi1 at tt against 64.1 aC for 2kT*C of its two units, and 60.19 aC in phi2. The phi2 term, 90.57 uVrms, is therefore about the same as the phi1 term, 89.64 uVrms, although a phi2 sample weighs more.

The two effects nearly cancel, so the switches give 127.43 uVrms at tt, within 0.5% of the script's figure and 15% under the ideal phase-by-phase figure. The total with the op-amps is 158.19 uVrms, above both. At fast the script gives 139.80 uVrms at 85 C with typical capacitors, and the bench gives 147.45 uVrms of kT/C and 181.52 uVrms in all.

The first estimate
------------------

The first bench read 91 uVrms at tt, 60 at slow and 205 at fast on the schematic of the first build, in the .ci/run whose results the README gave at commit 1320751 (Noise estimate below kT/C). It integrated the frozen output over 1 to 100 kHz and folded the output noise above 1 MHz. The frozen integrators do not show the sampled charges at all, so that estimate left out most of the kT/C and of the sampled op-amp noise. What it did read in the band came from the gate current into the summing nodes, which in a frozen phase has no discharge path and integrates into a 1/f^2 spectrum. The current flows through the thin gate oxide of the input pair and of the input chopper and summing-node switch devices that are on (the switch dummies included), and grows steeply at the fast corner (1.32 V, 85 C). The present bench still reads that frozen output, and the table below gives it from the .ci/run of commit 247faff, with the gate current behind it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Frozen output, 1 to 100 kHz
     - slow
     - tt
     - fast
   * - phi1, all generators (noise_phi1_frozen_uvrms)
     - 48.88
     - 94.96
     - 243.70
   * - phi1, gate current shot noise
     - 43.75
     - 91.39
     - 241.83
   * - Gate current per summing node (pA)
     - 9.17 to 9.31
     - 40.00 to 40.65
     - 280.11 to 284.55

The gate current, about 7 times its typical value at fast, is the element behind the fast figure of the first estimate. In the sampled circuit the same current only adds q*I per period to the summing-node charge, which is the leakage term above.

Kit devices
-----------

A silent resistor would make every term read low, so the bench checks the kit's poly resistors first. An rppd (0.5 x 22 um) and an rhigh (0.5 x 12.2 um), each on one cap_cmim unit and apart from the filter, are compared with 4kT Re(Z) at 10 kHz and with kT/C over 1 kHz to 100 GHz, using the capacitance read from the magnitude of Z at 10 GHz. The post script prints no total when a ratio leaves 0.95 to 1.05. The figures are those of the .ci/run of commit 247faff.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Check
     - slow
     - tt
     - fast
   * - rppd and rhigh density against 4kT Re(Z)
     - 1.0000
     - 1.0000
     - 1.0000
   * - rppd integrated noise against kT/C
     - 1.0086
     - 1.0080
     - 1.0074
   * - rhigh integrated noise against kT/C
     - 1.0087
     - 1.0082
     - 1.0076
   * - cap_cmim unit under the rppd (fF)
     - 274.77
     - 250.14
     - 225.49

The excess of 0.7 to 0.9% over kT/C is the capacitor's 55 mOhm series resistor, whose noise is seen up to 100 GHz. The switch devices show the same agreement inside the filter, as the charge on A3's plates in phi1 shows (Against the transfer script).

Note that ngspice lists a wrong device total for OSDI devices in a noise summary (the input-referred figure of one generator), so the post script sums the generators itself and drops the device totals.

Running the bench
-----------------

In the .ci/run of commit 247faff a corner took 52 to 61 s on one thread, of which the clocked lead-in took 31 to 45 s. The 43 .noise runs and the two held operating points took under 0.5 s each, and the post script about 3 s. These are wall times read from the run folder's file times, which match the CPU time of a single-threaded run. The generator listings fill about 29 MB of the run folder.
