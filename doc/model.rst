Real-number model
=================

The model (model/rampf_model.sv) is a SystemVerilog module with real-valued ports that runs the charge equations of both sections once per clock phase, at the falling edge of phi1 and of phi2. It carries the differential signal only, in volts from VCM. Each op-amp has its own DC gain A0, gain-bandwidth product GBW and input offset in each chopper state, and every op-amp output can be clipped at a common swing. The capacitor values and the op-amp figures are read at start-up from a plain text parameter file, which Python writes from the network netlists and from block simulations at one corner. A netlist that is patched (for example a capacitor entered with the wrong number of units) therefore moves the model as it moves the transistors.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Function
   * - phi1, phi2
     - input
     - logic
     - Non-overlapping phases; the equations of a phase run at its falling edge
   * - chop1
     - input
     - logic
     - Chopper state, selects the input offset of every op-amp
   * - init
     - input
     - logic
     - Asserted high, clears every state to zero
   * - vin
     - input
     - real
     - Differential input in volts, taken at the falling edge of phi1
   * - vout
     - output
     - real
     - Differential output of A3 in volts, updated at the end of each phase

The model compiles under Verilator 5 and under Icarus (``iverilog -g2012``). The sequencer (rtl/rampf_sequencer.sv) turns the chopper over on the clock edge that ends phi2, so the model takes the chopper state of a period as phi2 begins. A phase counts only if it began after init was released. The phi1 that init holds high is therefore never evaluated, and both simulators give the same samples whatever order they run the simultaneous edges in.

Equations
---------

In every phase each op-amp sees one summing island: its summing node, the integrating capacitor, the summing-node wire capacitance and the plates switched onto the node in that phase. Charge is conserved on the island. With Q the island charge carried in from the previous phase, C\ :sub:`T` the island capacitance, C\ :sub:`F` the capacitance from the island to the op-amp's own output and K the sum of C·V over island capacitors whose far plates are driven by other nodes, the static output is

   F = (-C\ :sub:`T`·V\ :sub:`os` - Q - K) / (C\ :sub:`F` + C\ :sub:`T`/A0)

and the output at the end of a phase of length t, starting from its value v\ :sub:`0` at the end of the previous phase, is

   v = ε·v\ :sub:`0` + (1 - ε)·F,  ε = exp(-2π·GBW·β·t),  β = C\ :sub:`F`/C\ :sub:`T`

It is then clipped at the swing, if one is given. The summing node follows from charge conservation with the output where it ended, s = (Q + K + C\ :sub:`F`·v)/C\ :sub:`T`, so charge left by incomplete settling or clipping stays on the island and is carried into the next phase. The island charge that remains when the switched plates leave is int·(s - v) + sum·s. With A0 and GBW infinite and no offset, the equations reduce to the derived transfer function of the quantised circuit.

.. list-table::
   :header-rows: 1

   * - Op-amp
     - Phase
     - C\ :sub:`T`
     - C\ :sub:`F`
     - Charge joining the island
     - K
   * - A1
     - phi1
     - int1 + sum1
     - int1
     -
     - 0
   * - A1
     - phi2
     - int1 + sum1 + in1 + damp1
     - int1 + damp1
     - -in1·vin
     - 0
   * - A2
     - phi1
     - int2 + sum2
     - int2
     -
     - 0
   * - A2
     - phi2
     - int2 + sum2 + in2 + fb2
     - int2
     - -in2·v1 + fb2·v3
     - 0
   * - A3
     - phi1
     - int3 + sum3
     - int3
     -
     - 0
   * - A3
     - phi2
     - int3 + sum3 + cpl3 + damp3
     - int3 + damp3
     -
     - -cpl3·v2

The charges that join in phi2 are sampled at the end of phi1, after the op-amps have held through it. A3 takes A2's new output through cpl3 in the same phi2, so A2 is evaluated first and A3 uses A2's output as it ends the phase.

The feedback factor counts the netlist's capacitors only. The op-amp's own input capacitance, the switch resistance and charge injection, the CMFB loops and slewing are not modelled.

Parameter file
--------------

The file holds one name and one number a line, 27 lines in any order, and is named by the plusarg ``+rampf_params=FILE``. The model stops with a message naming the file on a missing, repeated, unknown or unreadable entry.

.. list-table::
   :header-rows: 1

   * - Names
     - Unit
     - Source
   * - in1 damp1 int1 in2 fb2 int2 cpl3 damp3 int3
     - 0.25 pF units
     - cap_cmim instances of the p half in spice/rampf_integrator_network.spice and spice/rampf_biquad_network.spice
   * - sum1 sum2 sum3
     - 0.25 pF units
     - Capacitors from each summing node to vss in the same netlists (the wire estimates)
   * - aK_a0 (K = 1, 2, 3)
     - V/V
     - Frozen-phase AC, 0 for an ideal op-amp
   * - aK_gbw
     - Hz
     - Frozen-phase AC, 0 for unlimited bandwidth
   * - aK_offset1, aK_offset2
     - V
     - Input offset with chop1 high and low, from the held operating points
   * - phase1, phase2
     - s
     - High time of phi1 and phi2 in the transistor run at the same corner
   * - swing
     - V
     - Differential peak at which every op-amp output clips, 0 for none

rampf/model.py writes the file (``netlist_capacitors``, ``parameters``, ``write_parameters``) and reads the op-amp figures from the raw files of the op-amp run (``read_amplifiers``).

Testbench
---------

model/rampf_model_bench.sv clocks the model from the sequencer with a 2 MHz clock, holds reset for three clock periods, applies one input value at each rising edge of phi1 and writes the input and the output at each falling edge of phi1, where the next stage samples. ``make model`` builds it with Verilator into build/model/rampf_model_bench with plain -O2.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Function
   * - +rampf_params=FILE
     - Parameter file of the model
   * - +output=FILE
     - Input and output at each sample, two numbers a line
   * - +input=FILE
     - One input value a sample, read until the end of the file
   * - +tone_hz, +amplitude, +samples
     - A sine in place of the input file
   * - +phase_deg
     - Phase of the sine at the first sample (a sine at fs/2 from a zero crossing is zero)
   * - +reset_periods
     - Clock periods of reset, 3 by default

Model bench
-----------

The model bench (benches/model.py, bench ``model`` in signoff/rampf.toml) lists all five leaf cells, so its netlist holds the drawn op-amp's extraction and the other four cells as schematics. At its own corner it runs four parts in turn.

.. list-table::
   :header-rows: 1

   * - Part
     - What it runs
   * - opamps
     - benches/model_opamps.sp: A1, A2 and A3 with their networks and the real bias block, one clocked lead-in of 14 periods frozen in phi2 with chop1 high (A3's charge-transfer phase), the held operating point, the same point with the chopper turned over, and one AC per op-amp with a series injection at its output. A0 is the gain at 10 Hz and GBW the frequency where it falls through 1. Each op-amp's input offset is its input less its output over A0 at each held point. Every common mode must lie within 5 mV of VCM, else the bench fails.
   * - filter
     - The first 25 us of benches/filter_tone.sp (supply ramp, reset for 1 us, 100 kHz tone of 0.125 V per side through 1 kOhm, 2 pF loads), taken from that deck with its own option line. The absolute gain at 100 kHz is read over one period from start-up plus 5 us, at the falling edges of phi1d.
   * - compile
     - Verilator build of the testbench in the run folder, since benches share no results.
   * - model
     - A 100 kHz tone of the same amplitude with ideal op-amps and with the measured ones (gain over the last period of a 220-sample run), and the impulse response with the measured op-amps, less a run with zero input, for the group delay and the attenuation.

Any ngspice error, a missing or unreadable raw file or a failed model run stops the bench with a message and a non-zero exit. The bench prints the figures below. The values are those of ``signoff sim signoff/rampf.toml model --corner tt`` (and ``--corner slow``, ``--corner fast``) at commit f0edc05, extracted rampf_opamp with the other cells schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - tt
     - slow
     - fast
   * - gain_error_db
     - gain100_model_db less gain100_transistor_db
     - -0.036
     - 0.137
     - -0.248
   * - gain100_ideal_db
     - Model, ideal op-amps, absolute gain at 100 kHz
     - -3.173
     - -3.173
     - -3.173
   * - gain100_model_db
     - Model, measured op-amps
     - -3.194
     - -3.193
     - -3.196
   * - gain100_transistor_db
     - Transistor filter
     - -3.158
     - -3.330
     - -2.948
   * - gd_variation_us
     - Model, group delay variation from 100 Hz to 80 kHz
     - 0.401
     - 0.401
     - 0.401
   * - atten_400k_db
     - Model, attenuation at 400 kHz against 20 kHz
     - 26.37
     - 26.37
     - 26.37
   * - a1_a0_db, a2_a0_db, a3_a0_db
     - DC gain with the network in phi2
     - 66.32, 66.27, 66.33
     - 66.70, 66.64, 66.72
     - 65.54, 65.52, 65.55
   * - a1_gbw_mhz, a2_gbw_mhz, a3_gbw_mhz
     - Unity-gain frequency of the loaded op-amp
     - 18.24, 15.61, 11.14
     - 21.17, 17.87, 12.45
     - 17.22, 14.79, 10.25
   * - aK_offset_mv
     - Mean of the two chopper states
     - below 1e-8
     - below 1e-8
     - below 1e-7
   * - phase1_ns, phase2_ns
     - High times of phi1 and phi2
     - 242.6, 243.6
     - 238.8, 240.2
     - 244.4, 245.2

The nominal circuit has no mismatch, so the op-amp offsets are systematic and lie in the picovolt range. With the measured A0 and GBW the model's gain at 100 kHz lies 0.02 dB below the ideal one, and the transistors move by more than that across the corners, so the agreement row alone does not show that the op-amp figures matter. The finite-gain test below does. At the fast corner the transistors sit 0.22 dB above the ideal model, which leaves 0.05 dB of margin on the 0.3 dB row.

CPU time
~~~~~~~~

The bench prints the CPU time of each part, the command and its children together, as cpu_PART_s. The figures below come from the same three runs, one thread each, on an 8-core machine that was running five to seven other simulations.

.. list-table::
   :header-rows: 1

   * - Part
     - tt (s)
     - slow (s)
     - fast (s)
   * - Python start-up
     - 0.7
     - 0.7
     - 0.7
   * - opamps
     - 51.7
     - 42.7
     - 44.6
   * - filter
     - 263.2
     - 273.8
     - 286.2
   * - compile
     - 12.3
     - 13.9
     - 14.8
   * - model
     - 0.03
     - 0.02
     - 0.03
   * - Whole command
     - 328.0
     - 331.0
     - 346.3

The 25 us transistor run takes four fifths of the time. In the op-amp run the clocked lead-in takes about 95% and the two operating points and three AC sweeps the rest.

Tests
-----

tests/test_model.py builds the testbench with Verilator and fails, never skips, when Verilator or Icarus is missing.

* With ideal op-amps and the derived capacitor table, tones from 10 kHz to 1 MHz match scipy.signal.freqz of the derived transfer function within 0.02 dB and 1 mrad, and the group delay from the impulse response matches scipy.signal.group_delay within 0.02 us up to 200 kHz.
* With A0 = 40 dB and GBW = 2 MHz, and with unequal offsets in the two chopper states, every output sample matches an independent solution of the charge equations of both halves of the netlists (rampf/charge.py topology, one linear solve a phase) within 1e-9 of the largest output. Halving A0 or GBW moves that solution by more than 1e-3 of the largest output, and swapping the chopper states moves it too.
* The op-amp reader gives the known A0, GBW and offsets of three single-pole op-amps from tests/cases/model_opamps (made by tests/cases/model_opamps.sp) and refuses truncated, garbled, empty and missing raw files.
* The model refuses a parameter file with a missing, repeated, unknown or garbled entry, clipping holds the output within the swing, a patched netlist moves the capacitor values, and Icarus gives the same samples as Verilator.

Long records
------------

``make records`` runs the two records on the model with the parameter file of a tt model bench run (build/sim_model/spec/model/tt/measured.params, made by ``signoff sim signoff/rampf.toml model --corner tt --out build/sim_model`` if absent) and writes a CSV and a PNG each to doc/. Each CSV names the run and the op-amp figures that it used. The committed records use the op-amps and phases measured at tt at commit f0edc05 (extracted rampf_opamp, other cells schematic).

``make model-thd`` sweeps a 20 kHz tone from 0.01 to 0.8 V differential peak with every op-amp clipping at 0.6 V differential peak. That level is an estimate (each output can swing from VCM = 0.4 V down to about 0.1 V), not a simulated figure. The model is linear below clipping, so THD stays at the numerical floor up to 0.60 V input and reaches -47.6 dB at 0.62 V (doc/model_thd.csv, doc/model_thd.png).

``make model-response`` runs tones at whole kilohertz from 1 kHz to 1 MHz (a cosine at 1 MHz), with the measured and with ideal op-amps, and takes the group delay from the tones 1 kHz either side (doc/model_response.csv, doc/model_response.png). The two responses differ by 0.02 dB at 100 kHz.

.. image:: model_response.png

.. image:: model_thd.png
