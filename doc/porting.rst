Porting note
============

Rampf carries the switched-capacitor channel filter of A Very Low Voltage 9th Order Linear Phase Baseband Switched Capacitor Filter (O. Hashemipour and P. Goravanchi) from a 1 V, 0.35 um CMOS process to IHP SG13G2 at 1.2 V. Section numbers in this note refer to that paper. Much of the design is kept as published. The first section is a lossy integrator mapped by backward Euler, because that structure is insensitive to parasitic capacitance (section 2). The filter is fully differential, samples at 2 MHz and has its corner at 100 kHz (section 6), and its capacitors are built from 0.25 pF units (section 2). The op-amp is a two-stage Miller amplifier with a separate common-mode feedback for each stage (section 3), chopped at 1 MHz at its input and at the output of its first stage, and charge injection is reduced by delayed clock phases and half-size dummy switches (section 5). What changed, and why, is described below.

Process and supply
------------------

The published filter was designed in a 0.35 um CMOS process with thresholds of 0.51 V (NMOS) and 0.62 V (PMOS), and simulated at 1 V with Hspice and BSIM3v3 models (section 6). Rampf uses the 1.2 V sg13_lv devices of IHP SG13G2 over 1.08 to 1.32 V and -40 to 85 C. It is simulated in ngspice with the kit's device models at the typical, slow and fast corners of the sign-off configuration and at the crossings (Crossings). Only the op-amp is drawn. Every bench that places it simulates its capacitance-only extraction, while the generator, the bias block and the switches stay schematics.

Order and sections
------------------

The published response is ninth order. A seventh-order Gaussian-to-6 dB function sets the magnitude, and a second-order all-pass function holds the in-band group delay variation to 1 us (section 1). It is built as a single-pole section followed by four biquads (section 2).

Rampf is third order. The backward-Euler lossy integrator (A1) is followed by one Fleischer-Laker biquad (A2 and A3). Its poles are not taken from the published function. The transfer script (``python3 -m rampf.transfer``) fits its own third-order transitional Gaussian-to-6 dB prototype, with poles at -0.976 and -0.947 +/- j1.211 for 1 rad/s at -3 dB, and scales it to 107.3 kHz, which puts the sampled gain at 100 kHz 3.0 dB below the gain at 20 kHz. The further biquads and the all-pass section that complete the ninth-order response are left to later work.

The poles of a third-order function are not a subset of those of a ninth-order one, so the capacitor ratios of both present sections will change when sections are added. The two network netlists are generated from the transfer script (``python3 -m rampf.network``), so that change is made in the prototype and not by hand in the netlists.

Fewer sections also need fewer op-amps and less capacitance. The capacitors of Table 1 of the paper (section 2) add up to about 30.4 pF per side over its five sections. Rampf's two sections hold 19.5 units (4.9 pF) per side, a level set by its kT/C noise budget.

Switches
--------

At 1 V the published thresholds add up to 1.13 V, more than the supply, so a transmission gate leaves a band of signal levels in which neither of its devices conducts. The published filter therefore uses bootstrapped switches wherever signals or reference voltages are switched (section 1), which also keeps the gate-source voltage of those switches independent of the signal (section 5).

Rampf uses plain complementary switches in their place. Its supply is higher, and every switched node sits low in the supply range, because the common-mode level VCM is VDD/3. An NMOS gate driven to VDD then has two thirds of the supply over a source at VCM (0.72 V at 1.08 V). rampf_tgate, on the signal side, lets its NMOS carry the lower half of the signal range, and its PMOS helps near the top. rampf_refswitch serves the summing nodes and the references, which stay near VCM, and is a single NMOS with half-size dummies on the complementary phase, as in section 5.

The switch_ron bench reads the on-resistance at the slow corner (ss, 1.08 V, -40 C). rampf_tgate reaches at most 3.48 kOhm over VCM +/- 0.25 V, and rampf_refswitch at most 2.30 kOhm over VCM +/- 0.05 V (schematic, .ci/run of commit 247faff). With one of each in series on the largest switched capacitor (2 units) the time constant is about 3 ns, small against a clock phase of nearly 250 ns. No bootstrap is needed, so the boost capacitor of every switch and the gate voltages above the supply that bootstrapping brings are avoided.

The cost is channel charge that follows the signal in rampf_tgate. The signal-side plates open on the delayed phases, so that charge never reaches a summing node, and THD of the specified tone is -61.4 dB at worst over the corners (fast, extracted op-amp, same run).

Common-mode level
-----------------

The published op-amp has different input and output common-mode levels, and its biquads use a double reference to make up the difference (section 3). Rampf's op-amp has a PMOS input pair and an NMOS output stage with PMOS current sources, and both its inputs and its outputs sit at VCM. One vcm line therefore serves as the reference of every switched plate, the summing nodes and the output common-mode feedback. The PMOS pair and its self-cascode tail have the least room at the slow corner (1.08 V, -40 C), and the op-amp meets its gain and phase margin rows there with its inputs at VDD/3. opamp_loop prints the input and output common modes of every case for the record. They lie within 4.9 mV of vcm in all twelve cases at every corner (extracted op-amp, .ci/run of commit 247faff). No figure depends on them, because a deck withholds its figures only when a held node leaves its clocked value by more than 0.5 mV or a phase or chopper line is off its frozen level.

The op-amp does not permit one level everywhere. Its first stage drives the gates of the NMOS output stage, which must sit at the level that carries the output stage's current. In opamp_loop the lowest of these gate levels is 0.343 V at the fast corner, 0.396 V at the typical corner and 0.453 V at the slow corner (gate_level_v, extracted op-amp, same run). The first-stage common-mode feedback therefore takes its reference from a replica servo, which moves the gate level until a one-finger copy of the output stage balances with its drain at vcm. The output init switches tie to that replica drain rather than to vcm, so reset draws no current from the vcm divider (Start-up longer than budgeted at the slow corner).

Chopper
-------

The published op-amp is chopped at 1 MHz, half the sampling rate (section 6), by four switches at its input, and again at the output of its first stage rather than its second (section 5). The chopper phases overlap, so that the chopper switches are never all off, and they must be stable while the sampling phases switch (section 5).

Rampf keeps both chopper positions and the 1 MHz rate. Each chopper is four NMOS devices, at VCM on the input side and at the second-stage gate level on the first-stage side, and chop1 passes straight while chop2 crosses. The generator divides the 2 MHz clock by two for the chopper and fixes the order of events in every period:

1. clk rises, and phi2 falls, then phi2d.
2. The chopper changes state, make before break. Each chopper line falls only after the other has risen, delayed by a kit rppd resistor into a cap_cmim.
3. phi1 rises once the falling chopper line is low, and phi1d follows.
4. clk falls, and phi1 falls, then phi1d.
5. phi2 rises, then phi2d, and the next chopper state is written during phi2.

One chopper state thus holds through a whole phi1 and phi2, and the chopper never moves while a sampling switch is on. The overlaps and their matching at the crossings are listed in Crossings. At the sign-off corners the generator check of the .ci/run of commit 247faff read chopper overlaps of 0.72 to 1.66 ns, with the two directions at most 0.018 ns apart (schematic generator). filter_offset averages the output over whole chopper periods, two samples each.

The second stage sits behind the output chopper, so its own offset is not modulated. It was budgeted in the design review (R6), and the output offset over ten seeds stays inside the 2 mV row at every corner (-1.47 to 1.29 mV, mean and 3 sigma, extracted op-amp, .ci/run of commit 247faff). In a cascade without chopping, op-amp offset at the section outputs limits the stopband (Design and Optimisation of Integrated CMOS FIR SC Channel Filter for a GSM Receiver, section 3).

Figures side by side
--------------------

The published figures are those of A Very Low Voltage 9th Order Linear Phase Baseband Switched Capacitor Filter, in the section given with each. Every measured figure of Rampf names its bench and netlist in the last column and was printed by the .ci/run of commit 247faff on a clean clone. Derived figures are computed by ``python3 -m rampf.transfer`` from the quantised capacitor ratios, with no simulation. Rows with an empty last column state a design choice, not a measured figure. Op-amp figures are the worst of the twelve opamp_loop cases at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 16 22 9 30 23

   * - Item
     - Published
     - Section
     - Rampf
     - Run and netlist
   * - Process
     - 0.35 um CMOS, thresholds 0.51 V and 0.62 V
     - 6
     - IHP SG13G2, sg13_lv devices
     -
   * - Supply
     - 1 V
     - 6
     - 1.2 V, 1.08 to 1.32 V
     -
   * - Simulator
     - Hspice, BSIM3v3
     - 6
     - ngspice, the kit's device models
     -
   * - Order
     - 9, seventh-order Gaussian-to-6 dB with a second-order all-pass
     - 1
     - 3, transitional Gaussian-to-6 dB
     -
   * - Sections
     - single pole and four biquads
     - 2
     - lossy integrator and one biquad
     -
   * - Sampling rate
     - 2 MHz
     - 6
     - 2 MHz
     -
   * - Chopping rate
     - 1 MHz
     - 6
     - 1 MHz
     -
   * - Corner
     - 100 kHz at -3 dB
     - 6
     - gain at 100 kHz against 20 kHz -2.99 dB (tt), -2.95 to -3.05 dB over the corners
     - filter_tone, extracted op-amp
   * - In-band group delay variation
     - at most 1 us
     - 6
     - 0.39 us up to 80 kHz (tt), 0.38 to 0.41 us over the corners
     - model bench, model
   * - Unit capacitor
     - 0.25 pF
     - 2
     - 0.25 pF cap_cmim
     -
   * - Filter capacitance per side
     - 30.4 pF, the sum of Table 1
     - 2
     - 4.9 pF (19.5 units)
     - derived
   * - Op-amp DC gain
     - 70 dB
     - 3
     - 66.3 dB (tt), 65.5 dB (fast)
     - opamp_loop, extracted op-amp
   * - Op-amp GBW
     - 25 MHz
     - 3
     - 11.1 MHz (tt), 9.6 MHz (fast)
     - opamp_loop, extracted op-amp
   * - Op-amp phase margin
     - 80 deg
     - 3
     - 79.0 deg (tt), 72.4 deg (fast)
     - opamp_loop, extracted op-amp
   * - Op-amp load
     - 4 pF
     - 3
     - 2 pF per side on A3 with its network
     -
   * - Compensation capacitor
     - 14 pF
     - 3
     - 2.5 pF per side
     - schematic value
   * - Op-amp power
     - 0.78 mW
     - 3
     - not measured on its own
     -
   * - Slew rate
     - 3.37 V/us
     - 3
     - not measured. Settling to 0.1% after a 0.4 V step takes 137 ns (slow).
     - opamp_settle, extracted op-amp
   * - Op-amp output swing
     - 0.15 to 0.85 V
     - 3
     - not measured
     -
   * - Input range
     - 0.2 to 0.8 V
     - 6
     - 0.5 Vpp differential at VCM, THD at most -61.4 dB
     - filter_tone, extracted op-amp
   * - Switches
     - bootstrapped
     - 1
     - complementary, at most 3.48 kOhm (slow)
     - switch_ron, schematic
   * - Common-mode references
     - two (double reference)
     - 3
     - one, VCM = VDD/3
     -
   * - Filter power
     - 7 mW
     - 6
     - 0.61 mW (tt)
     - filter_tone, extracted op-amp

No run of Rampf measures the op-amp's own power, slew rate or output swing, so those rows stay empty on its side.
