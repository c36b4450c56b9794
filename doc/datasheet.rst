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
     - 2 pF, the next stage. The output is valid at the falling edge of phi1d, shortly after clk falls.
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

The figures below were printed by the .ci/run of commit 5aa0b55 (spec/values.csv of its signoff run of signoff/rampf.toml, which ended in SIGNOFF PASS). Limits are the specification's. Only rampf_opamp is drawn, so every testbench that places it simulates its capacitance extraction, while the generator, the bias block and the two switch cells are schematics. Those figures are marked extracted op-amp here. signoff labels them schematic, because the configuration is of kind models and four of its five cells are not drawn. switch_ron places no op-amp, and its figure is schematic. The model's figures come from the real-number model, with each op-amp's DC gain, GBW and offset and the phase lengths measured on transistors at the same corner by the model bench, which also runs the transistor filter for model_agreement.

.. list-table::
   :header-rows: 1
   :widths: 28 16 10 10 10 14 12

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Netlist
     - Status
   * - Passband gain, 100 kHz against 20 kHz (passband_gain, function_typical)
     - -3.5 to -2.5 dB
     - -3.02 dB
     - -3.00 dB
     - -3.07 dB
     - extracted op-amp
     - met
   * - THD, 0.5 Vpp at 20 kHz (thd)
     - at most -50 dB
     - -62.3 dB
     - -63.5 dB
     - -61.4 dB
     - extracted op-amp
     - met
   * - Supply power with clocking and bias (power)
     - at most 1.0 mW
     - 0.61 mW
     -
     -
     - extracted op-amp
     - met
   * - Start-up (startup)
     - at most 10 us
     - 3.25 us
     - 3.76 us
     - 2.75 us
     - extracted op-amp
     - met
   * - Output offset, mean -/+ 3 sigma over ten seeds (offset)
     - within +/- 2 mV
     - -1.06 to 0.28 mV
     - -1.40 to 0.61 mV
     - -1.06 to 0.43 mV
     - extracted op-amp
     - met
   * - Op-amp DC gain, worst of twelve cases (opamp_gain)
     - at least 60 dB
     - 66.3 dB
     - 66.6 dB
     - 65.5 dB
     - extracted op-amp
     - met
   * - Op-amp phase margin (opamp_pm)
     - at least 60 deg
     - 71.8 deg
     - 78.9 deg
     - 66.8 deg
     - extracted op-amp
     - met
   * - Common-mode feedback phase margin (cmfb_pm)
     - at least 60 deg
     - 96.7 deg
     - 89.9 deg
     - 96.9 deg
     - extracted op-amp
     - met
   * - Op-amp settling to 0.1% after a 0.4 V step (opamp_settle)
     - at most 200 ns
     -
     - 159 ns
     -
     - extracted op-amp
     - met
   * - Output noise, 1 to 100 kHz, an estimate (noise)
     - below 250 uVrms (stretch)
     - 156 uVrms
     - 133 uVrms
     - 180 uVrms
     - extracted op-amp
     - met, estimate
   * - Largest tgate on-resistance (switch_ron)
     - shown (stretch)
     -
     - 3.48 kOhm
     -
     - schematic
     - printed
   * - Model gain at 100 kHz less the transistor gain (model_agreement)
     - within +/- 0.3 dB
     - -0.04 dB
     - 0.14 dB
     - -0.25 dB
     - model and extracted op-amp
     - met
   * - Group delay variation up to 80 kHz (group_delay)
     - at most 1 us (stretch)
     - 0.40 us
     - 0.40 us
     - 0.40 us
     - model
     - met
   * - Attenuation at 400 kHz against 20 kHz (attenuation_400k)
     - shown (stretch)
     - 26.4 dB
     - 26.4 dB
     - 26.4 dB
     - model
     - printed
   * - Sequencer testbench failures (logic_bench)
     - none
     - 0
     -
     -
     - RTL and model
     - met
   * - Routing violations, setup and hold slack (flow_routing, flow_setup, flow_hold)
     - none, at least 0 ns
     - 0, 148.7 ns, 0.20 ns
     -
     -
     - stock flow, slow and fast Liberty with a 5% derate
     - met

At the fast corner the transistors sit 0.23 dB above the model with ideal op-amps at 100 kHz (-2.95 dB against -3.17 dB), while the measured op-amps move the model by only 0.02 dB, so model_agreement keeps 0.05 dB of margin there. The shift follows the transistors, not the capacitors. The model bench's 25 us transistor run, repeated with one condition changed at a time from a scratch configuration (``signoff sim`` with its own corners, extracted op-amp), gives these 100 kHz gains: -3.158 dB at tt, -3.091 dB at tt and 85 C, -3.017 dB at ff, 1.32 V and 27 C, -2.948 dB at the fast corner and -2.971 dB at the fast corner with typical capacitors. Faster and hotter transistors raise the gain, and the capacitor corner moves it by 0.02 dB. The model has ideal switches, so it carries no such term, and which switch or op-amp effect sets it has not been traced. The logic and flow figures come from runs with no process corner: the sequencer's testbench in Icarus, and the stock flow, which times its own slow and fast Liberty corners.

The noise figure is an estimate. ngspice has no periodic noise analysis, so it is built from .noise runs in each frozen clock phase, as described in Output noise estimate. Start-up is read against each common mode's mean over the tone's last period, because the common modes ripple with the signal (Start-up longer than budgeted at the slow corner). The supply power printed by the same run is 0.52 mW at the slow corner and 0.70 mW at the fast corner, where no row applies. In the same run rampf_refswitch reaches at most 2.30 kOhm over VCM +/- 0.05 V at the slow corner (schematic).

The drawn op-amp has its own configuration, signoff/opamp.toml, which ended in SIGNOFF PASS in the same .ci/run:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Check
     - tt
     - slow
     - fast
   * - DC gain, extracted, A3's hold phase (opamp_gain, at least 60 dB)
     - 66.4 dB
     - 66.8 dB
     - 65.6 dB
   * - DRC of rampf_opamp
     - no violation
     -
     -
   * - LVS of rampf_opamp
     - 108 devices and 18 ports match
     -
     -

Plots
-----

The plots are made by ``make plots`` from a sign-off run folder (``RUN``, default build/signoff/rampf), with the model's response added when ``MODEL`` names its CSV file. Those below come from the run folder of the .ci/run of commit 5aa0b55, with the model's response record (doc/model_response.csv).

.. figure:: rampf_magnitude.png

   Gain from input to output, over the whole band and in the passband. The line is derived from the quantised capacitor ratios by rampf/transfer.py, with no simulation. It gives -0.17 dB at 20 kHz and -3.17 dB at 100 kHz. The markers are the transistor gains of filter_tone at each corner (extracted op-amp), -0.14 dB and -3.16 dB at the typical corner. The dashed line is the real-number model with the op-amps measured at tt (Real-number model).

.. figure:: rampf_group_delay.png

   Group delay, derived from the quantised capacitor ratios by rampf/transfer.py, with no simulation. It includes the two samples of delay from input to the read instant. The variation up to 80 kHz (dotted) is 0.40 us, and the attenuation at 400 kHz against 20 kHz is 26.4 dB (``python3 -m rampf.transfer``). The dashed line is the real-number model with the op-amps measured at tt (Real-number model).

.. figure:: rampf_spectrum.png

   Output spectrum of the 0.5 Vpp tone at 20 kHz from filter_tone at the typical corner (extracted op-amp). The output is read at the falling edges of phi1d over the one coherent period that the bench uses for THD, 10 us after the switch to 20 kHz, so the 100 samples put a bin on every harmonic. Harmonics 2 to 10 give -62.3 dB of THD, and the tone at 1 MHz lies at -68.4 dBc.

.. figure:: rampf_loop_gain.png

   Differential loop gain of A3 in its worst state (phi2 with the straight chopper) at each corner, from the opamp_loop raw files (extracted op-amp). Below 1 kHz the frozen loop is shaped by gate leakage, which a clocked phase never sees, so those points are left out.

.. figure:: rampf_opamp_layout.png

   The drawn op-amp, 160 um by 147 um, made by ``make plot`` from the layout script (Op-amp layout).
