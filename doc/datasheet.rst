Rampf datasheet
===============

Rampf is a fully differential third-order switched-capacitor lowpass for the zero-IF baseband of a narrowband cellular receiver, on IHP SG13G2 with sg13_lv devices. It samples at 2 MHz, has its -3 dB point at 100 kHz and follows a transitional Gaussian-to-6 dB response, so its group delay is nearly flat across the channel. A backward-Euler lossy integrator (A1) is followed by one Fleischer-Laker biquad (A2 and A3). The three op-amps are one cell, a two-stage Miller amplifier with a switched-capacitor common-mode feedback on each stage, chopped at 1 MHz at its input and at its first-stage output. A transistor-level generator makes the non-overlapping and delayed phases from the 2 MHz clock and divides it by two for the chopper. A bias block mirrors the reference current to the op-amps and makes the common-mode level VCM = VDD/3. The design is ported from the 1 V, 0.35 um ninth-order cascade of A Very Low Voltage 9th Order Linear Phase Baseband Switched Capacitor Filter, and the changes are described in the Porting note.

Ports
-----

The top cell is rampf_filter.

.. list-table::
   :header-rows: 1
   :widths: 10 10 35 45

   * - Port
     - Direction
     - Level
     - Load or drive
   * - inp
     - input
     - VCM, with 0.5 Vpp differential signal against inn
     - 1.5 units (0.375 pF) sampled on phi1d through rampf_tgate
   * - inn
     - input
     - as inp
     - as inp
   * - outp
     - output
     - VCM, with the differential output against outn
     - 2 pF, the next stage. The output is valid at the falling edge of phi1, where the next stage's sample is fixed. At the falling edge of phi1d, 1.9 to 3.4 ns later, A2's feedback switch opens and moves the output by about 1% (Model gain off the transistors by a chopper term).
   * - outn
     - output
     - as outp
     - as outp
   * - clk
     - input
     - 0 to VDD, 2 MHz, 1 ns edges
     - CMOS gates of the generator
   * - rst_n
     - input
     - 0 to VDD, asserted low
     - CMOS gates of the generator
   * - iref
     - input
     - 10 uA into the pin, sourced from vdd
     - diode-connected NMOS to vss
   * - vcm
     - output
     - VDD/3
     - none. The rhigh divider that makes it has about 27 kOhm of source resistance, so vcm must not be loaded.
   * - vdd
     - supply
     - 1.2 V
     - every block, power in Results
   * - vss
     - ground
     - 0 V
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Condition
     - Value
     - Note
   * - Supply
     - 1.08 to 1.32 V, 1.2 V typical
     -
   * - Temperature
     - -40 to 85 C
     -
   * - Clock
     - 2 MHz, 1 ns edges
     - driven through 100 ohm in the testbenches
   * - Reference current
     - 10 uA
     - counted in the supply power
   * - Input common mode
     - VCM
     - The design review bounds it at VCM +/- 0.08 V. The testbenches drive VCM alone, so no run covers the bound.
   * - Input signal
     - 0.5 Vpp differential
     - the level of the THD row
   * - Source resistance
     - 1 kOhm per side
     -
   * - Load
     - 2 pF per side
     -

Reset must be asserted while the supply comes up. The testbenches ramp the supply in 0.5 us with the clock running and release rst_n at 1 us. While rst_n is low the generator holds init, which precharges every common-mode feedback and ties the op-amp inputs and outputs to their levels. The first phase after release is a whole phi2. Start-up ends when every op-amp output common mode has settled within 5 mV of its final value.

Results
-------

The results come from the .ci/run of commit 247faff on a clean clone, which ended in SIGNOFF PASS for the filter and for the drawn op-amp. Limits are the specification's. Only rampf_opamp is drawn, so every testbench that places it simulates its capacitance extraction, while the generator, the bias block and the two switch cells are schematics. signoff labels these figures schematic, because the configuration is of kind models and four of its five cells are not drawn, and the text below calls them extracted op-amp. switch_ron places no op-amp, and its figure is schematic. The model's figures come from the real-number model, with each op-amp's DC gain, GBW, offset and hold change, the capacitors and the phase lengths measured at the same corner by the model bench, which also runs the transistor filter for model_agreement. The table is rendered by ``make results RUN=build/signoff/rampf`` from that run's folder, and the offset row gives the bounds of mean and 3 sigma over ten seeds.

Rendered by doc/results.py from build/signoff/rampf, the signoff 1.6c run of rampf, which ended in SIGNOFF PASS, at commit 247faff (22 tracked inputs of the run match that commit). Limits, figures and statuses are signoff's.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Netlist
     - Status
   * - Passband gain at 100 kHz relative to 20 kHz, transistors with the extracted op-amp (passband_gain)
     - at least -3.5, at most -2.5 dB
     - -2.985 dB
     - -2.954 dB
     - -3.05 dB
     - schematic
     - met on the schematic
   * - Whole filter on transistors at the typical corner, gain at 100 kHz relative to 20 kHz (function_typical)
     - at least -3.5, at most -2.5 dB
     - -2.985 dB
     -
     -
     - schematic
     - met on the schematic
   * - THD of a 0.5 Vpp differential 20 kHz tone, one coherent period after 10 us (thd)
     - at most -50 dB
     - -62.34 dB
     - -64.23 dB
     - -61.37 dB
     - schematic
     - met on the schematic
   * - Supply power with clocking and bias (power)
     - at most 1 mW
     - 0.6104 mW
     -
     -
     - schematic
     - met on the schematic
   * - Start-up from a supply ramp until every op-amp output common mode has settled (startup)
     - at most 10 us
     - 3.254 us
     - 3.756 us
     - 2.753 us
     - schematic
     - met on the schematic
   * - Untrimmed differential output offset, mean and 3 sigma over ten fixed seeds (offset)
     - at least -2, at most 2 mV
     - -1.402 to 1.258 mV
     - -1.47 to 1.156 mV
     - -1.418 to 1.287 mV
     - schematic
     - met on the schematic
   * - Op-amp DC gain with its switched-capacitor load (opamp_gain)
     - at least 60 dB
     - 66.26 dB
     - 66.63 dB
     - 65.51 dB
     - schematic
     - met on the schematic
   * - Op-amp differential loop phase margin with its switched-capacitor load (opamp_pm)
     - at least 60 deg
     - 79 deg
     - 88.7 deg
     - 72.4 deg
     - schematic
     - met on the schematic
   * - Worse phase margin of the two common-mode feedback loops (cmfb_pm)
     - at least 60 deg
     - 98.04 deg
     - 91.94 deg
     - 97.91 deg
     - schematic
     - met on the schematic
   * - Settling to 0.1% of its own final value after a 0.4 V differential step, last-stage load (opamp_settle)
     - at most 200 ns
     -
     - 137.2 ns
     -
     - schematic
     - met on the schematic
   * - Model gain at 100 kHz less the transistor gain at 100 kHz (model_agreement)
     - at least -0.3, at most 0.3 dB
     - 0.0177 dB
     - 0.0093 dB
     - 0.0214 dB
     - schematic
     - met on the schematic
   * - In-band group delay variation up to 80 kHz, from the model (group_delay)
     - at most 1 us
     - 0.3906 us
     - 0.3818 us
     - 0.4083 us
     - schematic
     - met on the schematic (stretch)
   * - Attenuation at 400 kHz relative to 20 kHz, from the model (attenuation_400k)
     - no limit dB
     - 26.22 dB
     - 26.04 dB
     - 26.5 dB
     - schematic
     - measured on the schematic (stretch)
   * - Integrated output noise from 1 to 100 kHz, an estimate from .noise in each clock phase (noise)
     - at most 250 uVrms
     - 158.2 uVrms
     - 137.3 uVrms
     - 181.5 uVrms
     - schematic
     - met on the schematic (stretch)
   * - Largest complementary switch on-resistance over the signal range (switch_ron)
     - no limit kOhm
     -
     - 3.484 kOhm
     -
     - schematic
     - measured on the schematic (stretch)
   * - Failed checks of the sequencer's self-checking bench and reset test, unknown outputs included (logic_bench)
     - at most 0
     - 0
     -
     -
     - configured
     - met
   * - Routing violations after the stock OpenROAD flow (flow_routing)
     - at most 0
     - 0
     -
     -
     - configured
     - met
   * - Worst setup slack over the slow and fast corners with a 5% derate (flow_setup)
     - at least 0 ns
     - 148.7 ns
     -
     -
     - configured
     - met
   * - Worst hold slack over the slow and fast corners with a 5% derate (flow_hold)
     - at least 0 ns
     - 0.2 ns
     -
     -
     - configured
     - met

The model bench reads the transistor filter's absolute gain at 100 kHz as -3.33 dB at tt, -3.53 dB at slow and -3.09 dB at fast (read at the fall of phi1, where the next stage samples). With ideal op-amps the model gives -3.17 dB at every corner. Most of the spread comes from the chopper turn, which changes each op-amp's output over the hold phase by a fraction of itself (-0.28, -0.30 and -0.04% for A1, A2 and A3 at tt, -0.66 to -0.51% at slow and +0.22 to +0.32% at fast). The model bench measures that fraction in a step run at each corner and the model carries it, so model_agreement stays within 0.022 dB (Model gain off the transistors by a chopper term). The logic and flow figures come from runs with no process corner: the sequencer's testbench in Icarus, and the stock flow, which times its own slow and fast Liberty corners.

The ten offset seeds draw their mismatch per device of the netlist, and the redrawn op-amp's extraction numbers its devices differently, so the same seeds draw differently from the signed-off build's (-1.40 to 0.61 mV at slow there). Run on both extractions, the same design moved by up to 0.44 mV per seed, while the old and new sizes on one extraction agree within 0.05 mV per seed (A3's step slewing through the output chopper). At slow the mean and 3 sigma reach 1.47 mV, over the 1.3 mV offset budget of the design and inside the 2 mV limit.

The noise figure is an estimate. ngspice has no periodic noise analysis, so it is built from .noise runs in each frozen clock phase, as described in Output noise estimate. Start-up is read in filter_tone, with its 100 kHz tone from the start of the supply ramp, against each common mode's mean over the last period of the run's 20 kHz tone. The common modes ripple with the signal, so another input moves the figure (Start-up longer than budgeted at the slow corner). The supply power printed by the same run is 0.52 mW at the slow corner and 0.70 mW at the fast corner, where no row applies. In the same run rampf_refswitch reaches at most 2.30 kOhm over VCM +/- 0.05 V at the slow corner (schematic).

The clock generator's intervals, chopper overlaps and phase order have budgets that no row of the specification carries. ``make clockgen-check`` runs the clockgen bench at tt, slow and fast and judges them, and in the same .ci/run it met all 18 budgets at each corner (schematic generator).

The drawn op-amp has its own configuration, signoff/opamp.toml, which ended in SIGNOFF PASS in the same .ci/run. Its DRC ran the kit's KLayout rules with no violation, without the antenna rules, which signoff does not run, and without the density rules, which apply to a finished tile. LVS matched all 105 devices and 46 nets.

Rendered by doc/results.py from build/signoff/opamp, the signoff 1.6c run of opamp, which ended in SIGNOFF PASS, at commit 247faff (10 tracked inputs of the run match that commit). Limits, figures and statuses are signoff's.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Netlist
     - Status
   * - Op-amp DC gain with its switched-capacitor load, extracted (opamp_gain)
     - at least 60 dB
     - 66.39 dB
     - 66.77 dB
     - 65.59 dB
     - layout
     - met

Plots
-----

The plots are made by ``make plots`` from a sign-off run folder (``RUN``, default build/signoff/rampf), with the model's response added when ``MODEL`` names its CSV file. Those below come from the run folder of the .ci/run of commit 247faff, with the model's response record (doc/model_response.csv).

.. figure:: rampf_magnitude.png

   Gain from input to output, over the whole band and in the passband. The line is derived from the quantised capacitor ratios by rampf/transfer.py, with no simulation. It gives -0.17 dB at 20 kHz and -3.17 dB at 100 kHz. The markers are the transistor gains of filter_tone at each corner (extracted op-amp), -0.25 dB and -3.23 dB at the typical corner. filter_tone reads the output at the fall of phi1d, so its absolute gains sit about 0.09 dB above the gain at the fall of phi1 (0.089 to 0.095 dB, Model gain off the transistors by a chopper term). The dashed line is the real-number model with the op-amps measured at tt (Real-number model).

.. figure:: rampf_group_delay.png

   Group delay, derived from the quantised capacitor ratios by rampf/transfer.py, with no simulation. It includes the two samples of delay from input to the read instant. The variation up to 80 kHz (dotted) is 0.40 us, and the attenuation at 400 kHz against 20 kHz is 26.4 dB (``python3 -m rampf.transfer``). The dashed line is the real-number model with the op-amps measured at tt (Real-number model).

.. figure:: rampf_spectrum.png

   Output spectrum of the 0.5 Vpp tone at 20 kHz from filter_tone at the typical corner (extracted op-amp). The output is read at the falling edges of phi1d over the one coherent period that the bench uses for THD, 10 us after the switch to 20 kHz, so the 100 samples put a bin on every harmonic. Harmonics 2 to 10 give -62.3 dB of THD, which includes the charge that A2's feedback switch puts onto the output at that read (Ports), and the tone at 1 MHz lies at -68.4 dBc.

.. figure:: rampf_loop_gain.png

   Differential loop gain of A3 in its worst state (phi2 with the straight chopper) at each corner, from the opamp_loop raw files (extracted op-amp). Below 1 kHz the frozen loop is shaped by gate leakage, which a clocked phase never sees, so those points are left out.

.. figure:: rampf_opamp_layout.png

   The drawn op-amp, 160 um by 151 um, made by ``make plot`` from the layout script (Op-amp layout).
