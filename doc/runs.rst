Runs and CPU time
=================

.ci/run installs the packages, builds and extracts the op-amp layout, runs the Python tests, and then runs ``signoff run`` on signoff/rampf.toml and signoff/opamp.toml. Every ngspice run has one thread, and signoff runs as many at once as the machine has cores.

CPU time
--------

The figures come from the .ci/run of commit f73383b on a clean clone with an empty HOME, on an 8-core machine (``/usr/bin/time -v bash .ci/run``). It took 8552 s of user CPU time (142.5 minutes) and 21.2 minutes of wall time, and ended in SIGNOFF OPEN for rampf and SIGNOFF PASS for opamp. The time of each item is the sum of the wall times of its single-threaded runs, taken from the run folders, which matches the CPU time to within the load of the machine.

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - Time (s)
     - Time a run (s)
   * - filter_offset, extracted op-amp
     - 30
     - 3753
     - 125
   * - filter_tone, extracted op-amp
     - 3
     - 2965
     - 988
   * - opamp_loop
     - 3
     - 886
     - 295
   * - noise
     - 3
     - 475
     - 158
   * - opamp_settle
     - 1
     - 64
     - 64
   * - switch_ron
     - 1
     - 1
     - 1
   * - bias mirror fault (opamp_settle at slow)
     - 1
     - 67
     - 67
   * - drawn op-amp, DC-gain deck
     - 3
     - 320
     - 107
   * - layout, extraction, DRC, LVS, layout fault, Python tests, installation
     -
     - about 20
     -

The whole-filter runs take 78% of the total. The first build's CI took 86 minutes with filter_offset at reltol 5e-4. The fallback to reltol 1e-4 for both whole-filter decks, the wide-pair op-amp and the extraction raised it to 158 minutes in the first CI of this build (commit d0cfbc0, with 14 us offset runs). The KLU solver and a 13 us offset run brought it to 151 minutes (commit 3f2f51f), and the six-sample offset window in a 12 us run to the figure above.

A filter_tone run takes about 16 minutes of CPU time, so the whole-filter budget of 10 CPU minutes a run holds for filter_offset and not for filter_tone. At reltol 5e-4 a tone took 623 s at tt on the extracted op-amp, but tone runs stop there (see Whole-filter runs stop on 'timestep too small').

Extracted runs timed first
--------------------------

Before the benches moved to the extraction of the present layout, one extracted run of each whole-filter bench was timed at tt with ``signoff sim`` (the layout of commit 5037ee8, reduced extraction):

.. list-table::
   :header-rows: 1

   * - Run
     - Setting
     - CPU time (s)
     - Schematic (s)
   * - filter_offset, seeds 1 and 2
     - reltol 1e-4, 14 us
     - 161 a seed
     - 125 a seed
   * - filter_tone
     - reltol 5e-4, 86 us
     - 623
     - 543

The schematic column comes from the schematic stop count of commit 2d1a75d, run the same day.

Stop counts
-----------

Every whole-filter run of one CI (30 filter_offset seeds and three filter_tone corners) was counted for 'timestep too small' with the decks of commit f73383b (reltol 1e-4, KLU).

.. list-table::
   :header-rows: 1

   * - Netlist
     - Run
     - filter_offset
     - filter_tone
   * - Schematic
     - ``signoff sim signoff/rampf.toml filter_offset filter_tone --schematic -j 8``
     - 0 of 30
     - 0 of 3
   * - Extracted op-amp
     - the .ci/run above
     - 0 of 30
     - 0 of 3

The schematic count took 5598 s of CPU time. Earlier settings, for comparison: the schematic count of commit 2d1a75d (filter_offset at reltol 1e-4 in 14 us, filter_tone at 5e-4) gave 0 of 30 offset runs and 1 of 3 tones (fast, 64.5 us). The window check below stopped at 53.0 us at reltol 5e-4 and completed at 1e-4.

Measurement windows
-------------------

filter_tone reads the 100 kHz gain over one period that starts 5 us after start-up and THD over one period of 20 kHz that starts 10 us after the tone switch at 25 us. To see whether either figure is set by the start transient or the switch, the tone was run once outside CI at tt with 20 us of settling before each window (switch at 45 us, run of 116 us, reltol 1e-4), from a scratch configuration with the same cells and the reduced extraction of commit d0cfbc0. The CI figures of the same layout come from the .ci/run of that commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - CI windows
     - 20 us of settling
     - Shift
   * - gain_rel_db
     - -3.0167
     - -2.9944
     - 0.022 dB
   * - thd_db
     - -62.33
     - -69.91
     - -7.6 dB

The gain is not set by the windows. THD is, because the switch transient has not died out 10 us after the switch, so the CI figure is 7.6 dB pessimistic at tt. It still meets the -50 dB row by 12 dB at tt and by 11 dB at fast. Settling for 20 us would add 10 us to each of the three tones, about 6 CPU minutes of CI, so the CI windows were kept.
