Real-number model
=================

The model (model/rampf_model.sv) is a SystemVerilog module with real-valued ports that runs the charge equations of both sections once per clock phase, at the falling edge of phi1 and of phi2. It carries the differential signal only, in volts from VCM. Each op-amp has its own DC gain A0, gain-bandwidth product GBW and input offset in each chopper state, and every op-amp output can be clipped at a common swing. The capacitor values and the op-amp figures are read at start-up from a plain text parameter file, which Python writes from block simulations at one corner. The capacitors are the effective values of the networks simulated at that corner, so the capacitor corner, the switches' parasitics and any coupling in the networks are carried, and a netlist that is patched (for example a capacitor entered with the wrong number of units) moves the model as it moves the transistors. Each op-amp also carries the change of its output over a hold phase, which follows the chopper turn that precedes every hold.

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

It is then clipped at the swing, if one is given. In phi1 the island charge carried in includes the term -g·int·v\ :sub:`0`, where g is the op-amp's hold change, so an ideal op-amp ends the hold at (1 + g)·v\ :sub:`0`. The summing node follows from charge conservation with the output where it ended, s = (Q + K + C\ :sub:`F`·v)/C\ :sub:`T`, so charge left by incomplete settling or clipping stays on the island and is carried into the next phase. The island charge that remains when the switched plates leave is int·(s - v) + sum·s. With A0 and GBW infinite, no offset and no hold change, the equations reduce to the derived transfer function of the quantised circuit.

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

The feedback factor counts the network's capacitors and its own summing-node capacitance only. The op-amp's input capacitance, the switch resistance, the CMFB loops and slewing are not modelled. Charge that the switches and the chopper leave on the islands enters only through the hold change, which is measured with them.

Parameter file
--------------

The file holds one name and one number a line, 30 lines in any order, and is named by the plusarg ``+rampf_params=FILE``. The model stops with a message naming the file on a missing, repeated, unknown or unreadable entry.

.. list-table::
   :header-rows: 1

   * - Names
     - Unit
     - Source
   * - in1 damp1 int1 in2 fb2 int2 cpl3 damp3 int3
     - units of the typical 0.25 pF cap_cmim (247.8 fF)
     - Effective capacitance of each branch in the networks run, mean of the two halves
   * - sum1 sum2 sum3
     - same
     - Each summing node's capacitance in phi2 in the same run, less the branches on it (the wire cell and the switches)
   * - aK_a0 (K = 1, 2, 3)
     - V/V
     - Frozen-phase AC, 0 for an ideal op-amp
   * - aK_gbw
     - Hz
     - Frozen-phase AC, 0 for unlimited bandwidth
   * - aK_offset1, aK_offset2
     - V
     - Input offset with chop1 high and low, from the held operating points
   * - aK_hold
     - 1
     - Relative change of the output over a hold phase, from the step run, 0 for none
   * - phase1, phase2
     - s
     - High time of phi1 and phi2 in the transistor run at the same corner
   * - swing
     - V
     - Differential peak at which every op-amp output clips, 0 for none

rampf/model.py writes the file (``parameters``, ``write_parameters``) and reads the figures from the raw files of the op-amp run (``read_amplifiers``), the networks run (``read_networks``) and the step run (``hold_gains``). ``netlist_capacitors`` reads the capacitor values from the netlist text, for the tests and the capacitor fault's check.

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

The model bench (benches/model.py, bench ``model`` in signoff/rampf.toml) lists all five leaf cells, so its netlist holds the drawn op-amp's extraction and the other four cells as schematics. Its decks leave out their own include of any cell that the netlist holds, as signoff does with a deck's own copies, because ngspice keeps the first of two definitions (``deck_text``). The networks are not listed yet, so the networks run simulates their schematics. Once a network is drawn and listed, the same deck takes its extraction. At its own corner the bench runs six parts in turn.

.. list-table::
   :header-rows: 1

   * - Part
     - What it runs
   * - opamps
     - benches/model_opamps.sp: A1, A2 and A3 with their networks, the summing-node wire cells and the real bias block, one clocked lead-in that runs 7.45 us after reset, then a held operating point in phi2 (A3's charge-transfer phase) for each chopper state, and one AC per op-amp with chop1 high and a series injection at its output. Each state takes its holds from its own clocked phase, 0.2 us into a phi2 of that state where the phase would end (with chop2 at 7.95 us, with chop1 at 8.45 us, the end of the lead-in). A0 is the gain at 10 Hz and GBW the frequency where it falls through 1. Each op-amp's input offset is its input less its output over A0 at each held point. Every held node must lie within 0.5 mV of its clocked value and every phase and chopper line at its frozen level, else the bench fails.
   * - networks
     - benches/model_networks.sp: both networks with a summing-node wire cell on each op-amp's pair, every port held at VCM by a source, and each pair driven in turn by a differential AC source from 1 to 10 kHz. The current into each summing node's hold gives the effective capacitance of the branches that reach it. The integrating capacitors are read in phi1, the damping and coupling branches in phi2 (less the integrating capacitor), and each whole island in phi2 for the summing-node capacitance. The sampling capacitors are read with phi1d and phi2 closed together, because a sampling branch never meets its summing node while its source is connected. Each value is the mean of the two halves.
   * - hold
     - benches/model_hold.sp: the two sections with the generator and the bias block, from the operating point with reset held, reset released at 100 ns, a 0.3 V differential step at the input through 1 kOhm per side, 4.1 us. Each op-amp's output is read 1 ns before each fall of phi2 and 1 ns before the next fall of phi1, and its change over the seven holds is fitted as g·level + c + a·(-1)\ :sup:`n`, where the last term is the offset that alternates with the chopper. g is the op-amp's hold change.
   * - filter
     - The first 20 us of benches/filter_tone.sp (supply ramp, reset for 1 us, 100 kHz tone of 0.125 V per side through 1 kOhm, 2 pF loads), taken from that deck with its own option line. The absolute gain at 100 kHz is read over one period from start-up plus 5 us, at the fall of phi1 before each fall of phi1d. There the next stage's top plate leaves A3's output and fixes its sample. At the fall of phi1d its tgate opens and puts onto A3's output a charge of about 1% of the output, which no stage samples (Model gain off the transistors by a chopper term). That window ends inside the 20 us while start-up keeps its 5 us budget, and the bench fails if it does not.
   * - compile
     - Verilator build of the testbench in the run folder, since benches share no results.
   * - model
     - A 100 kHz tone of the same amplitude with ideal op-amps, with the measured ones, and with the measured ones less their hold change (gain over the last period of a 220-sample run), and the impulse response with the measured op-amps, less a run with zero input, for the group delay and the attenuation.

The networks are read by AC in frozen states rather than by a step in a clocked transient, because an AC run isolates one drive per analysis and holds no switching charge, so each branch reads directly as a capacitance. A transient step would carry the switches' charge injection and need two levels to remove it. The networks run takes under 2 s of CPU. The hold change, on the other hand, depends on what the switches and the generator do in the 2 ns before each chopper turn, so it needs the clocked step run.

Any ngspice error, a missing or unreadable raw file or a failed model run stops the bench with a message and a non-zero exit. So do a network charge that changes by more than 1e-3 over the frequencies (not a capacitance), a capacitor that reads zero or negative (a branch on the wrong output), a step run whose operating point only a transient found, and a hold fit with fewer than six holds, a level spread under 50 mV or more than 0.1 mV rms beside it. The bench prints the figures below. The values come from the model runs of the .ci/run of commit 247faff on a clean clone (``signoff run signoff/rampf.toml``, run folders build/signoff/rampf/spec/model/tt, slow and fast, command.log), with the extracted rampf_opamp and the other cells schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - tt
     - slow
     - fast
   * - gain_error_db
     - gain100_model_db less gain100_transistor_db
     - 0.0177
     - 0.0093
     - 0.0214
   * - gain100_ideal_db
     - Model, ideal op-amps, absolute gain at 100 kHz
     - -3.1731
     - -3.1736
     - -3.1725
   * - gain100_model_no_hold_db
     - Model, measured op-amps without their hold change
     - -3.1939
     - -3.1936
     - -3.1953
   * - gain100_model_db
     - Model, measured op-amps
     - -3.3101
     - -3.5172
     - -3.0642
   * - gain100_transistor_db
     - Transistor filter
     - -3.3278
     - -3.5264
     - -3.0856
   * - gd_variation_us
     - Model, group delay variation from 100 Hz to 80 kHz
     - 0.3906
     - 0.3818
     - 0.4083
   * - atten_400k_db
     - Model, attenuation at 400 kHz against 20 kHz
     - 26.219
     - 26.039
     - 26.502
   * - a1_a0_db, a2_a0_db, a3_a0_db
     - DC gain with the network in phi2
     - 66.319, 66.273, 66.329
     - 66.701, 66.636, 66.715
     - 65.541, 65.518, 65.543
   * - a1_gbw_mhz, a2_gbw_mhz, a3_gbw_mhz
     - Unity-gain frequency of the loaded op-amp
     - 21.622, 17.776, 11.859
     - 33.965, 27.752, 15.469
     - 18.510, 15.603, 10.479
   * - a1_hold_pct, a2_hold_pct, a3_hold_pct
     - Hold change
     - -0.2780, -0.3017, -0.0421
     - -0.6635, -0.7552, -0.5104
     - 0.2517, 0.3151, 0.2175
   * - aK_offset_mv
     - Mean of the two chopper states
     - below 1.1e-7
     - below 1.2e-7
     - below 1.1e-7
   * - in1_units, damp1_units, int1_units
     - Section 1's capacitors
     - 1.49995, 1.49995, 4.56113
     - 1.64816, 1.64816, 5.01216
     - 1.35165, 1.35165, 4.10983
   * - in2_units, fb2_units, int2_units
     - A2's capacitors
     - 2.00000, 2.00000, 4.86414
     - 2.19784, 2.19784, 5.34523
     - 1.80204, 1.80204, 4.38274
   * - cpl3_units, damp3_units, int3_units
     - A3's capacitors
     - 1.00000, 1.00000, 1.11868
     - 1.09892, 1.09892, 1.22916
     - 0.90102, 0.90102, 1.00814
   * - sum1_units, sum2_units, sum3_units
     - Summing-node capacitance, each
     - 0.16684
     - 0.16610
     - 0.16739 to 0.16740
   * - phase1_ns, phase2_ns
     - High times of phi1 and phi2
     - 242.49, 243.57
     - 238.64, 240.15
     - 244.32, 245.21
   * - startup_us
     - Start-up of the transistor run
     - 3.254
     - 3.756
     - 2.753

The nominal circuit has no mismatch, so the op-amp offsets are systematic and lie near 0.1 nV. The capacitors follow the capacitor corner (1.1 and 0.9 times typical at slow and fast), and their ratios stay within 2e-4 of the netlist's, because the networks sample on their bottom plates and the switches' parasitics lie on nodes that a transfer returns to VCM. Each summing node carries 0.167 units (41 fF), the 25 fF of the wire cell and 16 fF of switches. With the measured A0 and GBW the model's gain at 100 kHz lies 0.02 dB below the ideal one. The hold change moves it by another -0.12 dB at tt, -0.32 dB at slow and +0.13 dB at fast, and follows the transistors, so the agreement row holds within 0.03 dB at every corner. The finite-gain test and the hold test below show that the model follows each parameter.

CPU time
~~~~~~~~

The bench prints the CPU time of each part, the command and its children together, as cpu_PART_s. The figures below come from the same three runs, one thread each, while signoff ran as many single-threaded runs at once as the 8-core machine has cores.

.. list-table::
   :header-rows: 1

   * - Part
     - tt (s)
     - slow (s)
     - fast (s)
   * - Python start-up
     - 1.14
     - 1.01
     - 1.09
   * - opamps
     - 47.89
     - 49.27
     - 48.57
   * - networks
     - 1.52
     - 1.65
     - 0.43
   * - hold
     - 44.37
     - 40.60
     - 40.18
   * - filter
     - 193.58
     - 191.49
     - 187.18
   * - compile
     - 11.69
     - 14.01
     - 13.86
   * - model
     - 0.03
     - 0.04
     - 0.04
   * - Whole command
     - 300.21
     - 298.07
     - 291.35

The 20 us transistor run takes nearly two thirds of the time and the step run about a seventh.

Capacitor fault
---------------

The planted capacitor fault (tests/faults/biquad_capacitor.patch, A3's integrating capacitor at ten times its units) has two entries in signoff/rampf.toml. The first fails opamp_pm (55.26 degrees at fast in the faults check of the .ci/run of commit 247faff). The second runs ``python3 -m rampf.model check build/model_check`` in the faulted copy, which builds the model, runs it with ideal op-amps on the capacitors of the copy's network netlists, and compares it with scipy on the transfer function of the derived capacitor table (rampf/transfer.py). It passes when the gains at 20, 100 and 400 kHz lie within 0.02 dB and the group delay variation up to 80 kHz within 0.02 us, and otherwise prints the moved figures and fails. In the same faults check it gave 0.401 us against 0.401 us on the clean copy. On the faulted copy it gave 10.111 us against 0.401 us and -9.160 dB against -3.173 dB at 100 kHz, in about 15 s of wall time with the model's build.

Tests
-----

tests/test_model.py and tests/test_model_bench.py build the testbench with Verilator and fail, never skip, when Verilator, Icarus or the kit's models are missing.

* With ideal op-amps and the derived capacitor table, tones from 10 kHz to 1 MHz match scipy.signal.freqz of the derived transfer function within 0.02 dB and 1 mrad, and the group delay from the impulse response matches scipy.signal.group_delay within 0.02 us up to 200 kHz.
* With A0 = 40 dB and GBW = 2 MHz, unequal phase lengths (150 and 300 ns) and unequal offsets in the two chopper states, every output sample matches an independent solution of the charge equations of both halves of the netlists (rampf/charge.py topology, one linear solve a phase) within 1e-9 of the largest output. Halving A0 or GBW, or swapping the two phase lengths, moves that solution by more than 1e-3 of the largest output, and swapping the chopper states moves it too.
* With ideal op-amps and hold changes of 1, -2 and 1.5%, tones at 20, 100 and 400 kHz match a scipy state-space evaluation of the held circuit within 0.002 dB and 1 mrad. Doubling one hold change, or swapping two, moves that evaluation by more than 0.02 dB at 100 kHz.
* The op-amp reader gives the known A0, GBW and offsets of three single-pole op-amps from tests/cases/model_opamps (made by tests/cases/model_opamps.sp) and refuses truncated, garbled, empty and missing raw files.
* The networks run, on networks of plain capacitors with the kit's area and perimeter figures and 1 kOhm switches, gives every netted capacitor and the wire cell's 25 fF within 1e-6. It refuses a network whose fb2 takes the output of its own side (a negative capacitor), a leaky summing node (a charge that turns with frequency), and a missing, truncated or garbled raw file.
* On the kit's devices at tt, 2.3 fF planted across both halves of section 1's input capacitor raises the simulated in1 by its own value within 1%, leaves every other capacitor within 1e-5, and raises the model's gain at 100 kHz by 20·log10 of the in1 ratio (0.054 dB) within 1%.
* The hold fit gives the known changes (0.4, -0.5 and 0.15%) of a synthetic raw file with the filter's vectors, an offset and a term that alternates with the chopper, within 1e-7. It refuses that file with phi1 and phi2 swapped, with flat levels or with too few holds, and a missing, truncated or garbled file.
* The transistor gain of a synthetic raw file with the filter's vectors, gains of 0.35 and 0.7 and a glitch of 10% of the output at each fall of phi1d, reads the known gain within 1e-4 and the two unequal phase lengths (241 and 229 ns) each in its place. It refuses phases more than 10 ns apart, a run too short for its window, too few phases after start-up, and a truncated or garbled file.
* The capacitor fault's check passes on the netlists, fails on a copy with the fault's patch with a group delay variation above 5 us, and its command exits with 1 and prints the moved figure.
* deck_text leaves out an include of a listed cell and keeps the others, and refuses a file that defines a listed cell beside an unlisted one and a missing include.
* The model refuses a parameter file with a missing, repeated, unknown or garbled entry, clipping holds the output within the swing, a patched netlist moves the capacitor values, and Icarus gives the same samples as Verilator.

Long records
------------

``make records`` runs the two records on the model with the parameter file of a tt model bench run (build/sim_model/spec/model/tt/measured.params, made by ``signoff sim signoff/rampf.toml model --corner tt --out build/sim_model`` if absent) and writes a CSV and a PNG each to doc/. Each CSV names the run and the op-amp figures that it used. The committed records use the op-amps, hold changes and phases measured at tt by the model bench of the .ci/run of commit 247faff (spec/model/tt/measured.params of its run folder, extracted rampf_opamp, other cells schematic).

``make model-thd`` sweeps a 20 kHz tone from 0.01 to 0.8 V differential peak with every op-amp clipping at 0.6 V differential peak. That level is an estimate (each output can swing from VCM = 0.4 V down to about 0.1 V), not a simulated figure. The model is linear below clipping, so THD stays at the numerical floor up to 0.61 V input, reads -102.5 dB at 0.62 V and -47.9 dB at 0.63 V (doc/model_thd.csv, doc/model_thd.png).

``make model-response`` runs tones at whole kilohertz from 1 kHz to 1 MHz (a cosine at 1 MHz), with the measured and with ideal op-amps, and takes the group delay from the tones 1 kHz either side (doc/model_response.csv, doc/model_response.png). The two responses differ by 0.14 dB at 100 kHz and 0.18 dB at 1 kHz, mostly through the hold change, which accounts for 0.12 dB at 100 kHz in the model bench.

.. image:: model_response.png

.. image:: model_thd.png
