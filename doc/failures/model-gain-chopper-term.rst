Model gain off the transistors by a chopper term
================================================

The model bench's transistor gain at 100 kHz moved by 0.38 dB over the corners (-3.330 dB at slow, -2.948 dB at fast, extracted op-amp), the same at 20 kHz, while the model's moved by 0.003 dB. model_agreement read -0.248 dB at fast and 0.137 dB at slow (``signoff sim signoff/rampf.toml model --corner fast`` and ``--corner slow`` at commit 1d1f258). The op-amp figures that the model carried (A0, GBW, phase lengths) move it by 0.02 dB. Two causes were found.

Chopper turn
------------

The choppers turn over once a period, about 2 ns after phi2d falls and 0.6 ns before phi1 rises (fast corner). After each turn the summing island of each op-amp keeps a charge that follows the op-amp's output, so the output held through phi1 differs from the output at the end of phi2 by a fixed fraction of itself. With the op-amp settled, the turn alone makes the output shrink. In the filter the turn comes while each op-amp still answers the switches that opened at phi2 and phi2d, whose charge follows the signal. In a 12 us copy of the fast run with internal nodes saved, A1's summing-node difference read 1.68 mV 0.6 ns after phi2d fell at 10 us, against 0.067 mV settled. The net fraction grows the output at fast and shrinks it at slow, which raises the filter's gain by 0.17 dB at fast and lowers it by 0.21 dB at slow.

The runs below repeat the model bench's 25 us transistor run with one change at a time, from copies of its filter.sp and cells.spice under build/ (extracted op-amp of commit 1d1f258, other cells schematic), run by ngspice alone with the run folder's .spiceinit. The hold change is each output's change from the fall of phi2 to the next fall of phi1, fitted against its level over 31 holds with a term that alternates with the chopper. The gain is given as read at the fall of phi1d, as the bench then read it, and at the fall of phi1 (next section).

.. list-table::
   :header-rows: 1

   * - Corner and change
     - Gain at phi1d (dB)
     - Gain at phi1 (dB)
     - Hold change A1, A2, A3 (%)
     - CPU (s)
   * - fast, none (the bench's own run)
     - -2.9478
     - -3.0418
     - 0.366, 0.439, 0.255
     - 271
   * - fast, chopper held in its chop1 state (generator's chopper outputs on spare nodes, op-amp chopper lines at the supply or ground through 100 ohm)
     - -3.1218
     - -3.2160
     - 0.002, 0.002, 0.009
     - 267
   * - fast, rampf_tgate and rampf_refswitch as ngspice switches of 1 kOhm
     - -3.3151
     - -3.3151
     - -0.083, -0.074, -0.688
     - 197
   * - fast, both
     - -3.2151
     - -3.2151
     -
     - 235
   * - fast, chopper held and rampf_tgate alone as ngspice switches
     - -3.2164
     - -3.2164
     -
     - 215
   * - slow, none (the bench's own run)
     - -3.3302
     - -3.4193
     - -0.410, -0.473, -0.464
     - 282
   * - slow, chopper held
     - -3.1198
     - -3.2090
     -
     - 246

A scratch deck with the three op-amps and their networks frozen in phi1 (fast corner, init released from the operating point, outputs set to +0.22 V and then -0.22 V by 0.25 pF kick capacitors on the summing nodes) turned the chopper over once at each level, with the op-amps settled. The outputs changed by -0.398, -0.405 and -0.970% of their level (A1, A2, A3), and by -0.001, -0.001 and -0.003% with the chopper still (12 s of CPU each).

Put through the model's equations with ideal op-amps, the hold changes of the two unchanged runs predict +0.181 dB at fast and -0.216 dB at slow, against +0.174 dB and -0.210 dB between the chopped and held runs. Because the term depends on what the switches and the generator do in the 2 ns before the turn, a frozen-phase measurement cannot carry it. The model bench therefore measures it in a step run (benches/model_hold.sp): the sections with the generator and the bias block from the operating point with reset held, a 0.3 V differential step at the input, 4.1 us, and the same fit over its seven holds. At commit 1d1f258 with the term added, the step run gave 0.367, 0.429 and 0.237% at fast and -0.406, -0.469 and -0.486% at slow, and model_agreement moved to -0.070 dB at fast, -0.080 dB at slow and -0.076 dB at tt, with the output still read at phi1d. The step run takes 42 to 48 s of CPU a corner.

Read instant
------------

The bench read the transistor output at the fall of phi1d. There fb2's tgate on A3's output opens and puts a charge of about 1.1% of the output onto it for about a nanosecond. No stage samples that charge. fb2's sample is fixed when its top plate leaves vcm at the fall of phi1, 1.9 to 3.4 ns earlier, because the network samples on its bottom plates. With the tgates as ideal switches the two reads agree to 0.0001 dB, and read at the fall of phi1 the gain is 0.089 to 0.095 dB lower at every corner. In the bench's runs at tt, slow and fast, the mean of the output over the window differs by at most 5 uV between the two reads, so the charge follows the signal. The bench now reads the output at the fall of phi1 before each fall of phi1d. The 0.021 dB between the chopper-held run read at phi1 (-3.2160 dB) and the model without the hold term (-3.1952 dB) is what remains once both causes are removed at fast.

Result
------

With the hold change and the read at phi1, model_agreement reads 0.019 dB at tt, 0.010 dB at slow and 0.024 dB at fast (``signoff sim signoff/rampf.toml model --corner CORNER`` at commit 5e7e73b, extracted op-amp, other cells schematic). The step run adds 45 to 50 s of CPU to each model bench run, and the networks run 1 to 3 s.
