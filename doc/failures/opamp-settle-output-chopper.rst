A3's step slewing through the output chopper
============================================

opamp_settle read 159.35 ns at the slow corner and 185.43 ns at the slow and hot crossing (ss, 1.08 V, 85 C, wcs passives). Both meet the 200 ns row but miss the 160 ns design target, which keeps 40 ns of margin. The op-amp was the signed-off one (output chopper 2u/0.13u, nulling resistors 0.5u by 6u), extracted, in a copy of the tree of commit f203377 with the netlist and layout of commit cf054b9, on the bench that carries A1 and section 1 ahead of the biquad (``signoff sim signoff/rampf.toml opamp_settle --corner slow`` and ``signoff sim benches/crossings.toml opamp_settle --corner slow_hot --samples 0``).

Cause
-----

The output chopper's NMOS devices sit at the second-stage gate level, 0.453 V at the slow corner, with 1.08 V on the gate and a threshold of 0.56 V, so a 2u device can pass only a few microamperes once its drain rises. A scratch copy of the slow run that saves the chopper currents (chop1 state, A3) shows the step slewing through them:

.. list-table::
   :header-rows: 1

   * - Time after the step
     - Output error (mV)
     - First-stage drains, differential (mV)
     - Current of the two conducting switches (uA), 2u
   * - 10 ns
     - -365.6
     - -468.4
     - 11.4, 5.4
   * - 20 ns
     - -313.2
     - -443.2
     - 5.3, 5.7
   * - 50 ns
     - -201.4
     - -399.6
     - 4.8, 5.2
   * - 90 ns
     - -71.6
     - -291.1
     - 4.0, 4.1
   * - 120 ns
     - -12.0
     - -25.9
     - 1.2, 0.9

For 70 ns each switch carries about 5 uA of the 17 uA that a pair device can give, the first-stage drains stay 0.4 V apart, and the output ramps at 3.5 V/us. The exponential part starts only after 100 ns.

Fix
---

Each row is one recorded design, run on the extraction. The 6u chopper has two fingers. Settling figures are the worse chopper state of opamp_settle, and the opamp_loop figures are the worst of its twelve cases (DC gain, phase margin, CMFB margin).

.. list-table::
   :header-rows: 1

   * - Design and commit
     - Slow (ns)
     - Slow and hot (ns)
     - tt, fast (ns)
     - opamp_loop at tt, slow, fast
   * - chopper 2u, resistor 6u (before, as above)
     - 159.35
     - 185.43
     -
     - tt 66.26 dB, 71.8 deg, 96.7 deg, slow 66.63 dB, 78.9 deg, 89.9 deg, fast 65.51 dB, 66.8 deg, 96.9 deg
   * - chopper 6u, resistor 6u (f203377)
     - 158.55
     - 179.45
     -
     -
   * - chopper 6u, resistor 9u (f203377 with the resistor changed)
     - 142.92
     - 137.83
     - 124.42, 83.94
     - tt 66.26 dB, 80.5 deg, 98.2 deg, fast 65.51 dB, 73.6 deg, 98.1 deg, slow no figures
   * - chopper 6u, resistor 8.5u (12e9cb9)
     - 137.28
     - 128.69
     - 116.71, 115.73
     - tt 66.26 dB, 79.0 deg, 98.0 deg, slow 66.63 dB, 88.7 deg, 92.0 deg, fast 65.51 dB, 72.4 deg, 97.9 deg
   * - as above, init gate ties 4u (4cad323, kept)
     - 137.17
     - 128.51
     - 116.53, 115.94
     - tt 66.26 dB, 79.0 deg, 98.0 deg, slow 66.63 dB, 88.7 deg, 91.9 deg, fast 65.51 dB, 72.4 deg, 97.9 deg

Widening the chopper alone shortened the slewing but left an overshoot that decays slowly (1.2 per mille of the step at 140 ns at slow, 5.7 per mille at 110 ns at the slow and hot crossing), so the settling time hardly moved. A longer nulling resistor moves the compensation zero down towards A3's closed-loop pole and removes most of that overshoot. The settling time is not monotonic in the resistor, because a longer one first removes the overshoot and then slows the main exponential. Replays of the previous settling deck (biquad alone, chopper 8u) at the slow and hot crossing gave 175.6 ns at 5u, 163.9 ns at 8u, 136.9 ns at 9u, 154.3 ns at 10u and 184.1 ns at 12u.

At 9u opamp_loop printed no figures at the slow corner. In A3's hold phase the zero then lies below the unity-gain frequency, so the open-loop gain never falls through 1 (its least value was 1.001 at 15.9 MHz), and the case gives no GBW. The model bench reads each op-amp's GBW the same way, in phi2. Replays of that slow run with the resistor changed in its netlist gave a least open-loop gain of 0.817 at 8u and 0.909 at 8.5u, and replays of the slow and hot settling run gave 162.71 ns at 8u (an overshoot of 1.05 per mille at 150 ns) and 128.69 ns at 8.5u. 8.5u was kept. It leaves a peak overshoot of 0.66 per mille at the slow and hot crossing and 2.3 per mille at the fast corner, where the step still settles in 116 ns. The resistor is 4.5 kOhm at tt and 4.9 kOhm at slow.

The same probe of the kept op-amp at slow (commit 4cad323):

.. list-table::
   :header-rows: 1

   * - Time after the step
     - Output error (mV)
     - First-stage drains, differential (mV)
     - Current of the two conducting switches (uA), 6u
   * - 10 ns
     - -330.7
     - -403.4
     - 10.8, 13.4
   * - 30 ns
     - -169.3
     - -340.7
     - 10.6, 8.8
   * - 50 ns
     - -59.5
     - -70.9
     - 5.3, 5.2
   * - 60 ns
     - -36.0
     - -34.2
     - 2.8, 3.3
   * - 100 ns
     - -4.7
     - -4.6
     - 0.0, 0.9
   * - 140 ns
     - -0.26
     - -0.28
     - 0.3, 0.4

The switches carry about 11 uA for 30 ns and the first-stage drains leave their limit by 50 ns. From 60 ns the error falls exponentially, from 36.0 mV to 0.26 mV at 140 ns, a time constant of about 16 ns. The 6u devices measure 2.2 kOhm at slow from their operating point. Each first-stage drain carries 0.11 pF (74 fF of junction and overlap capacitance of the pair, load and chopper devices at the operating point, and 34 fF of extracted wiring), so their pole lies at about 0.66 GHz.

Start-up
--------

With the 6u chopper, the nominal start-up of filter_offset at slow went from 3.756 us to 6.256 us, over the 5 us budget that the model bench's 20 us transistor run relies on (``signoff sim signoff/rampf.toml filter_offset --corner slow --samples 0``, before as above, after at commit 12e9cb9). While init holds, the first stage pushes its error current through the chopper into the second-stage gates against the 1u ties to vrep. The wider chopper let that current lift A1's gates 49 mV above vrep at the end of reset, against 17 mV before, so its output stages pulled the outputs and the replica drain to 0.08 V (0.12 V before), and vcm fell to 0.329 V (0.348 V before). The common modes then overshot by up to 5 mV while vcm recovered. Replays of the nominal run with the ties at 4u and 8u, or the chopper at 4u, all gave 3.756 us. The ties were made 4u, and at commit 4cad323 the nominal start-up is 3.756 us again.

Offset
------

Three offset seeds at slow (``signoff sim signoff/rampf.toml filter_offset --corner slow --samples 3``) gave these figures:

.. list-table::
   :header-rows: 1

   * - Op-amp
     - Seeds 1, 2, 3 (mV)
     - Mean and 3 sigma (mV)
   * - before (the signed-off op-amp, extracted, an earlier run of the same command)
     - 0.019, -0.132, -0.519
     - -1.042 to 0.621
   * - chopper 6u, resistor 8.5u (12e9cb9)
     - -0.489, -0.272, -0.051
     - -0.928 to 0.387
   * - kept (4cad323)
     - -0.629, 0.344, -0.371
     - -1.731 to 1.293
   * - kept, with the chopper, resistors and ties put back to 2u, 6u and 1u in its netlist
     - -0.674, 0.389, -0.346
     - -1.843 to 1.422

The seeds do not draw the same mismatch on different extractions. With the 4u ties written into the netlist of commit 12e9cb9, seeds 1 and 3 gave -0.499 and 0.071 mV, against -0.629 and -0.371 mV from the kept op-amp's own extraction. The draws most likely follow the order of the devices, which every change of the layout renumbers. The last row replays the kept runs with the old sizes written into the same netlist, so both rows draw the same mismatch, and the kept op-amp is then no worse than the old sizes (0.05 mV at most per seed). The ten-seed offset row is left to the whole sign-off run. One of these replays (the ties at 1u, seed 2) stopped with 'timestep too small' at 5.0 us and gave no figure.
