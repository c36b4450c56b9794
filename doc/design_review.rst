Design review
=============

The plan was reviewed by reading before any circuit existed, and again later by a second reading of the plan and the specification. Each finding is a concrete failing case. The table keeps the case, its severity, the fix taken (or the reason for none), the bench or run that covers it, and its status after the repairs of the third review, which found the specification built and signed off.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 15 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - In a frozen clock phase every summing node and CMFB control node touches only capacitors and gates, so an AC or noise operating point is set by leakage or gmin. At the slow corner a summing node above 0.40 V turns the PMOS pair off and the gain reads far low, or reads at a wrong output common mode and passes falsely.
     - blocks the op-amp rows
     - Operating point from a clocked transient of the same deck. Capacitor-only nodes are held at the clocked levels through 1 TOhm or more, and the hold is checked (R19).
     - opamp_loop, noise, the DC-gain deck, the model's op-amp run
     - Fixed in the benches. Every holding deck holds each capacitor-only node through a switched 1e18 ohm element and 1e12 H at its clocked level, and prints no figure unless each held node lies within 0.5 mV of its clocked value and every phase and chopper line sits at its frozen level (R19). In opamp_loop the worst hold error is 0.22 mV at tt, 0.16 mV at slow and 0.34 mV at fast.
   * - R2
     - Phase margin taken only in A3's integrating phase (feedback factor near 0.36) misses A3's hold phase (near 0.8, biquad feedback capacitors on the output), which gives 46 to 58 degrees where the integrating phase shows 65.
     - risks opamp_pm, cmfb_pm
     - opamp_loop covers A1, A2 and A3 in both phases and both chopper states and reports the worst. Compensation is set at A3's hold phase.
     - opamp_loop
     - Fixed in the bench. opamp_loop runs all twelve cases. The worst phase margin on the extracted op-amp is 79.0 degrees at the typical corner, 88.7 at the slow corner and 72.4 at the fast corner.
   * - R3
     - A single switch cell sized to pass VCM + 0.25 V holds about 19 fC of channel charge. Four per summing node give about 2.2 mV of output offset at 3 sigma, which chopping cannot remove.
     - risks offset
     - rampf_refswitch, sized for VCM alone with half-size dummies, at the summing nodes and references. rampf_tgate only on the signal side.
     - filter_offset (ten seeds), switch_ron
     - Built as planned. rampf_refswitch serves the summing nodes and references. The offset over ten seeds on the extracted op-amp stays within -1.47 to 1.29 mV (mean and 3 sigma) at every corner, so the offset row is met.
   * - R4
     - Start-up relying on the CMFB refreshing from the charge left by the supply ramp takes about 11 us at the fast corner, so a THD window counted from t = 0 sees the start transient and the offset mean is off by up to 1 mV.
     - risks startup, thd, offset
     - init precharges every CMFB while reset is held. Windows count from the measured end of start-up, tones start at a zero crossing, and startup_us prints the run length where a common mode never settles.
     - filter_tone (startup_us)
     - Fixed. init precharges every CMFB, windows count from the measured start-up, and the tones start at zero crossings. filter_tone, with its 100 kHz tone, starts up in 3.25 us (tt), 3.76 us (slow) and 2.75 us (fast), inside the 5 us budget (see R17).
   * - R5
     - With the second-stage gate level near 0.20 V at fast and 85 C, the first-stage loads lose 2.4 to 7.5 dB and the op-amp falls to 55.5 to 60.6 dB.
     - risks opamp_gain
     - Second-stage gate level at least 0.3 V at fast and 85 C, with a 62 dB design target there.
     - opamp_loop at the fast corner
     - Fixed. The wide input pair, longer loads and longer output sources give 65.5 dB at the fast corner on the extracted op-amp, and 63.6 dB at fast, 1.08 V and 85 C on the schematic of the op-amp before its output chopper was widened (Crossings). The second-stage gate level is 0.343 V at fast.
   * - R6
     - The second stage sits behind the output chopper, so its offset (about 0.75 mV at the output, 3 sigma) is not modulated. With the switch term the total of 1.25 to 1.5 mV can exceed 2 mV over ten seeds.
     - risks offset
     - Budgeted in the offset table. First-stage gain at least 50 at the fast corner.
     - filter_offset
     - Budgeted. filter_offset runs ten seeds at each corner. The means over the seeds are -0.07 mV (tt), -0.16 mV (slow) and -0.07 mV (fast) on the extracted op-amp.
   * - R7
     - Frozen-phase .noise over 1 to 100 kHz ignores folding, reads kT/C about 27 dB low and omits the sampled op-amp noise. With 1 pF Miller capacitors the total reaches 244 to 253 uVrms at 85 C.
     - minor (stretch row)
     - Miller capacitors of at least 2 pF per side. The estimate folds each phase's whole-band noise into 0 to 1 MHz and reports the chopped flicker apart.
     - noise (an estimate)
     - Fixed and reworked under R15. The Miller capacitors are 2.5 pF per side.
   * - R8
     - The backward-Euler input capacitor couples the source common mode onto A1's summing node. A source at mid-supply puts it near 0.48 V at the slow corner, where the tail collapses.
     - minor (interface)
     - Input common mode VCM +/- 0.08 V. Every bench sets its source common mode to vdd/3.
     - filter_tone at the slow corner
     - Fixed in the benches. Every source common mode is vdd/3.
   * - R9
     - Planted faults in the op-amp's SPICE file change nothing once its extraction is simulated.
     - blocks the faults check once drawn
     - Circuit faults sit in cells that stay schematic (the biquad network, the bias block).
     - the faults check
     - Fixed. A3's bias mirror fault sits in rampf_bias and is caught by opamp_settle, and the layout fault is caught by LVS of rampf_opamp. The capacitor and divider faults come with the model and the sequencer.
   * - R10
     - The plan quoted the prototype's 29 dB at 400 kHz and f0 of 155 kHz. The sampled response needs the prototype scaled to about 111 kHz, which gives f0 near 173 kHz and 25.6 dB.
     - minor (documents)
     - Numbers corrected.
     - tests of the transfer function
     - Fixed. The transfer-function script derives the figures: prototype scale 107.3 kHz, biquad f0 164.9 kHz, Q 0.811, 26.4 dB at 400 kHz and 0.40 us of group delay variation.
   * - S1
     - A 0.4 V differential step at A3's network input moves A3's output only 0.1 to 0.2 V, so an op-amp with too little tail current settles early and meets the 200 ns row while it would miss it for a 0.4 V output step.
     - risks opamp_settle
     - The step is defined as 0.4 V differential at A3's output in the charge-transfer phase with the real load. The bench scales its stimulus to produce it and checks the measured output step before it prints settle_ns.
     - opamp_settle (settle_step_v)
     - Fixed. opamp_settle injects charge into A3's summing nodes in phi2 with the biquad network and the 2 pF loads, prints settle_step_v, and prints settle_ns only when the step is 0.4 V within 10%. At the slow corner on the extracted op-amp the settling time is 137 ns (R21).

   * - R11
     - The drawn op-amp's configuration lists rampf_opamp alone, but its opamp_loop deck places rampf_bias, rampf_tgate and rampf_refswitch, so ngspice stops on unknown subcircuits. Listing all five cells would put the row on four undrawn schematics, which an analog configuration fails for good.
     - blocks the drawn op-amp's row
     - The configuration runs a DC-gain-only deck under the bench name opamp_loop, which includes the undrawn cells itself. The sign-off configuration of the filter drops those copies.
     - ``signoff run signoff/opamp.toml``
     - Fixed. signoff/opamp.toml passes DRC, LVS, its DC-gain row (65.6 dB at worst, fast) and its layout fault.
   * - R12
     - Whole-filter runs at a tight tolerance, the model's runs, the drawn op-amp's configuration and the faults push the CPU time of one CI run past what a 2-core machine does in 120 minutes.
     - risks every row (CI time-out)
     - A DC-gain-only deck for the drawn op-amp, an offset window that opens once the output has settled, extracted runs timed first, and a CPU table per item.
     - the user time of .ci/run, Runs and CPU time
     - Met. .ci/run took 137.9 CPU minutes with the generator check, the hold checks and the model's networks and step runs (R28), against 119.4 to 137.9 minutes in three earlier runs. Both whole-filter decks run at reltol 1e-4 with the KLU solver, the offset window of four samples opens once the output has settled, so an offset run ends at 10.5 us, and each op-amp deck takes all its frozen cases from one clocked lead-in. A tone run takes 14.9 to 15.3 CPU minutes, over the 10-minute budget of a whole-filter run, which stays in the pending list as a 'tool:' row (Runs and CPU time).
   * - R13
     - Whole-filter runs stop on 'timestep too small' a few ns after a clock edge, in about one run of eight at reltol 5e-4, and a change of setting moves the stops rather than removing them. With 33 whole-filter runs in one CI, a clean CI is unlikely.
     - risks offset, passband_gain, thd
     - Settle the cause from replays, mend the circuit with kit devices, fall back to reltol 1e-4, and count the stops of one CI on the schematic and on the extraction.
     - stop counts in Runs and CPU time
     - Fallback taken. The stops come from one failed Newton step, which leaves every node at nan because OSDI devices evaluate at the failed iterate. Three attempts at the circuit (generator delays, nulling resistors, load reference) did not remove them, so both whole-filter decks run at reltol 1e-4. Stops in one CI: 0 of 39 whole-filter runs on the extracted op-amp, and 0 of 33 on the schematic in an earlier count (Whole-filter runs stop on 'timestep too small').
   * - R14
     - A model with ideal op-amps lands within a few hundredths of a dB of the transistors, so the model agreement row passes whatever op-amp parameters the model uses.
     - risks model_agreement
     - The model bench prints the parameters it used and the gain with ideal op-amps beside the gain with measured ones, and Python tests check the model at finite gain and GBW.
     - model bench, model tests
     - Met. The model bench prints each op-amp's A0, GBW, offset and hold change as used, and the 100 kHz gain with ideal op-amps (-3.17 dB) beside the gain with the measured ones (-3.31 dB at tt, -3.52 dB at slow, -3.06 dB at fast). The model agrees with the transistors within 0.018 dB (tt), 0.009 dB (slow) and 0.021 dB (fast) (R22). tests/test_model.py checks the model at A0 = 40 dB and GBW = 2 MHz against a charge solution of the netlists, and the parameter reader on synthetic, truncated and garbled raw files.
   * - R15
     - The first noise estimate read 91 uVrms at tt and 60 at slow, below the 128 uVrms kT/C figure of the transfer-function script, and 205 at fast, more than twice tt.
     - minor (stretch row)
     - Reconcile the estimate term by term at tt and fast, and mend the bench.
     - noise, with each term printed
     - Fixed. The bench prints kT/C, op-amp, flicker, bias and leakage terms and their sum, labelled an estimate. kT/C reads 127 uVrms at tt, in line with the 128 uVrms of the transfer-function script. The total is 158 uVrms at tt, 137 at slow and 182 at fast. At fast, kT/C rises to 147 uVrms at 85 C, the op-amp term from 93 to 105 uVrms and gate-tunnelling shot noise from 4 to 11 uVrms (Output noise estimate).
   * - R16
     - The op-amp's DC gain was 61.2 dB at fast, 1.2 dB over the row, and the fast and hot crossing at 1.08 V lowers it further.
     - risks opamp_gain
     - At least 63 dB at every corner and crossing before the layout is drawn.
     - opamp_loop at the corners, Crossings
     - Met. The worst DC gain is 66.3 dB at tt, 66.6 at slow and 65.5 at fast on the extracted op-amp. At the crossings it was at least 63.6 dB on the schematic of the op-amp before its output chopper was widened, and 64.3 dB at the slow and hot crossing on the present extraction (Crossings).
   * - R17
     - Start-up took 7.8 us at the slow corner against the 5 us budget, because reset ties the op-amp outputs to vcm and pulls it down.
     - risks startup
     - vcm held while reset is asserted, and 5 us at every corner and crossing.
     - filter_tone and filter_offset start-up, Crossings
     - Met. The output init switches tie to the servo's replica drain instead of vcm, so vcm holds during reset. filter_tone, with its 100 kHz tone, starts up in 3.25 us (tt), 3.76 us (slow) and 2.75 us (fast), and filter_offset (nominal, zero input) within 4.25 us at every crossing (Crossings). The slow tone had read 7.26 us because its start-up was judged against the common modes at the last read instant, which ripple by up to 4 mV with the tone. It is now judged against their mean over the tone's last period, with the same 5 mV band (Start-up longer than budgeted at the slow corner).
   * - R18
     - The capacitor fault (A3's integrating capacitor at ten times its units) is caught in A3's charge-transfer phase at fast, not in the hold phase.
     - minor (documents)
     - The fault entry names the row that catches it.
     - the faults check
     - Met. The fault entry names opamp_pm, which it fails at the fast corner (55.3 degrees, against 64.4 degrees and more at the other two). The longer nulling resistors of R21 raised these figures from 46.9 to 57.7 degrees. A second entry shows the slip in the model (R23, R27).
   * - R19
     - The op-amp decks printed no figure unless every common mode lay within 5 mV of vcm. In the signed-off run they sat at 4.48 to 4.83 mV, so a fraction of a fF of coupling would remove four binding rows, while the band guarded nothing and passed a held node 4 mV from its clocked value.
     - risks opamp_gain, opamp_pm, cmfb_pm, model_agreement for no design reason
     - The band is removed. Each holding deck checks every held node within 0.5 mV of its clocked value at the sample instant and every phase and chopper line at the level that its frozen case names, and prints no figure otherwise. Common modes and the saturation margins of tail, pair, loads and output stage are printed for the record.
     - tests/test_holds.py, tests/test_held_decks.py (planted decks)
     - Fixed. A copy of the DC-gain deck with one hold planted 1 mV off withholds the gain (sump3 and sumn3 held 0.99 mV off), and one with the chopper levels swapped withholds it on the levels alone. No case withholds a figure in the final CI, the worst hold error being 0.34 mV at fast.
   * - R20
     - The clockgen bench ran in no CI run, because no row uses it, so the generator's intervals, overlaps and order were checked at no corner.
     - risks offset and charge injection unseen
     - ``make clockgen-check``, called by ``make test``, runs the bench at tt, slow and fast through signoff sim and fails on any budget of the plan's table, overlap difference or order mismatch. signoff/pending carries a 'tool:' row that says so.
     - the generator check in .ci/run, tests/test_generator_check.py
     - Fixed. All 18 budgets are met at each corner. The least margins are at fast: phi1d falling to phi2 rising at 2.51 ns against 2 ns, and the chopper's turn 0.27 ns before phi1 rises. The overlaps differ by at most 0.018 ns.
   * - R21
     - The output chopper (2u/0.13u NMOS near threshold at the slow corner) let A3's step slew at about 3.5 V/us, and the slow and hot crossing read 185 ns.
     - risks opamp_settle at a crossing
     - Output chopper 6u/0.13u in two fingers, Miller nulling resistors lengthened from 6 um to 8.5 um, the second-stage init ties widened to 4u so start-up holds, and the layout redrawn.
     - opamp_settle at slow, the slow and hot crossing on the extraction
     - Met. 137 ns at slow in the final CI and 129 ns at the slow and hot crossing, with an exponential tail (A3's step slewing through the output chopper). The wider chopper alone gave 158.5 and 179.4 ns, and a 9 um resistor lost the slow corner's GBW reading.
   * - R22
     - The transistors' absolute gain moved 0.38 dB over the corners while the model's moved 0.003 dB, leaving model_agreement 0.05 dB inside its limit at fast.
     - risks model_agreement
     - Runs with one change at a time at fast traced two causes: the chopper turn, which changes each op-amp's output over the hold phase by a fraction of itself, and a read at the fall of phi1d, where a tgate's charge sits on A3's output. The model carries the hold change, measured by a step run at each corner, and the bench reads at the fall of phi1.
     - model bench at every corner
     - Met. model_agreement reads 0.018, 0.009 and 0.021 dB at tt, slow and fast, inside the 0.1 dB target (Model gain off the transistors by a chopper term).
   * - R23
     - The capacitor fault moved the model's figures, but its entry named only opamp_pm, so no sign-off run showed the move.
     - a requirement without evidence
     - A second entry of the same patch (R27).
     - the faults check
     - Met with R27.
   * - R24
     - The model bench's phase length and transistor gain, and the tone and offset post scripts, had no tests on the filter's vectors, and the truncated-raw test passed on an untruncated file. The model test gave both phases one length.
     - weak tests
     - Synthetic raw files with the filter's vectors and known gains and phase lengths, a truncated copy that fails for truncation while the whole file passes, garbled files, and unequal phase lengths (150 and 300 ns).
     - tests/test_posts.py, tests/test_model_bench.py, tests/test_model.py
     - Fixed.
   * - R25
     - Documents quoted unnamed or older runs, DRC's skipped rules and the benches outside CI were not stated, and op-amp comments contradicted the netlist or the run.
     - misleads a reader
     - Every figure from a named run, the results table rendered from a sign-off run folder by doc/results.py, skipped checks written down, comments checked against the netlist and operating points, design history in the design notes.
     - reading
     - Fixed for the final CI of commit 247faff. DRC runs without antenna and density rules (Op-amp layout, Results in the datasheet), and the crossings run outside CI (Crossings).
   * - R26
     - The model read its capacitors from the netlist text, so an extraction's plate coupling would move the transistors and not the model.
     - breaks model_agreement once the networks are drawn
     - The model bench measures every capacitor and summing-node capacitance by a low-frequency AC run of the networks in frozen switch states at its corner, lists every cell it simulates, and its decks drop their own includes of listed cells.
     - model bench at every corner, tests/test_model.py (a planted plate coupling)
     - Fixed. A planted 2.3 fF across section 1's input capacitor raises the measured value by that amount and the model's gain by 0.054 dB. The networks run takes 0.4 to 1.7 s of CPU a corner.
   * - R27
     - A fault that names a row runs that row alone, so no row could show the capacitor fault's move in the model.
     - a requirement without evidence
     - A second entry of the patch with its own command: the model with ideal op-amps on the copy's networks against scipy on the derived prototype.
     - the faults check
     - Met. On the slip the command fails and prints a group delay variation of 10.11 us against 0.40 us and -9.16 dB against -3.17 dB at 100 kHz, and it passes on a clean copy.
   * - R28
     - New checks and configurations push the CPU time of .ci/run towards its 150-minute budget.
     - risks CI's budgets
     - Each addition timed before it joins, the model bench's transistor run cut to 20 us, and a CPU table per item.
     - Runs and CPU time, the closing CPU figure of each CI
     - Met. 137.9 CPU minutes and 23.9 minutes of wall time in the final CI. The network configurations have not joined yet.
   * - R29
     - The network and switch configurations could not make their rows as the plan stood.
     - blocks four new rows
     - As in the plan for the drawn switches and networks.
     - each configuration's own sign-off run
     - Open. It comes with the drawn switches and networks, which are not built yet.
   * - R30
     - The summing-node wire estimate would leave the networks when they are drawn, and the op-amp benches and the model would lose it.
     - minor, flatters opamp_settle
     - One wire cell (rampf_summing_wire, 25 fF per node) placed by the section cells, the frozen-phase frame of every op-amp bench and the model's networks run.
     - opamp_settle and the model bench
     - Fixed. The networks no longer carry it, and every bench reads the same cell.
   * - R31
     - On a fresh clone ``make tone`` stopped at once, because the op-amp's extraction was not built.
     - the main job fails on a fresh clone
     - Every make target that simulates builds the layout and its extraction first.
     - ``make tone`` on a fresh clone
     - Fixed. On a fresh clone of commit 769183f with an empty HOME, ``make tone`` drew and extracted the op-amp and then printed the tt figures of the final CI (-2.99 dB, -62.3 dB, 0.61 mW), in 828 s of CPU time.
   * - R32
     - The datasheet placed the output's valid instant at the fall of phi1d and gave start-up without its input.
     - misleads a reader
     - The fall of phi1 named, and filter_tone's 100 kHz tone.
     - reading
     - Fixed.

The figures in the status column were printed by the .ci/run of commit 247faff (SIGNOFF PASS for the filter and for the drawn op-amp), with the op-amp's capacitance extraction in every bench that places it, unless a row names another run.

Also adopted without a failing case: equal chopper overlaps in both directions, a non-overlap check at ff, 1.32 V and -40 C, a VCM divider time constant under 0.5 us at the slow corner, and a timed slow-corner filter_tone run before the other whole-filter benches.
