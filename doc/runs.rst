Runs and CPU time
=================

.ci/run installs the packages, runs the Python tests, builds and extracts the op-amp layout, runs the generator check (``make clockgen-check``), and then runs ``signoff run`` on signoff/rampf.toml and signoff/opamp.toml. Every ngspice run has one thread, and signoff runs as many at once as the machine has cores.

CPU time
--------

The figures come from the .ci/run of commit 247faff on a clean clone with an empty HOME, on an 8-core machine (``/usr/bin/time -v bash .ci/run``). It took 8274 s of user CPU time (137.9 minutes) and 23.9 minutes of wall time, and ended in SIGNOFF PASS for rampf and for opamp. The time of each item is the sum of the wall times of its single-threaded runs, taken from the run folders, which matches the CPU time to within the load of the machine.

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - Time (s)
     - Time a run (s)
   * - filter_offset, extracted op-amp
     - 30
     - 3111
     - 92 to 127
   * - filter_tone, extracted op-amp
     - 3
     - 2703
     - 892 to 915
   * - model bench (networks run, op-amp run, step run, 20 us transistor filter, Verilator model)
     - 3
     - 874
     - 286 to 296
   * - opamp_loop
     - 3
     - 252
     - 75 to 93
   * - noise
     - 3
     - 172
     - 52 to 61
   * - opamp_settle
     - 1
     - 114
     - 114
   * - drawn op-amp, DC-gain deck
     - 3
     - 346
     - 111 to 120
   * - generator check (clockgen bench with its RTL replay)
     - 3
     - 141
     - 46 to 48
   * - stock flow of the sequencer
     - 1
     - 53
     - 53
   * - sequencer testbench
     - 1
     - 1
     - 1
   * - faults of the filter's configuration (opamp_settle at slow, opamp_loop at three corners, the sequencer testbench, the model against the prototype on a clean and a slipped copy)
     -
     - 165 of wall time
     -
   * - layout, extraction, DRC, LVS, layout fault, Python tests, installation
     -
     - the rest
     -

The whole-filter runs (offsets, tones and the model bench's transistor runs) take 77% of the total. Against the .ci/run of commit fc1a13a (131.0 CPU minutes, same machine kind), this build adds the generator check (141 s), the model bench's networks run and step run (about 45 s a corner), the hold checks' record and the planted holding decks in the Python tests (about 45 s), the model's fault entry, and A1 with section 1 in opamp_settle's frame (about 30 s a run). The model bench's transistor run was cut from 25 us to 20 us, which still holds one 100 kHz period from start-up plus 5 us while start-up keeps its 5 us budget, and saves about 48 s a corner.

The same decks on the same machine spread by about 10% from one run to the next: the .ci/run of commit 075de61 took 137.9 minutes and that of 4e916f3, with the same figures, 119.4. So the margin to the 150-minute budget is about 12 minutes in this run and may shrink to a few minutes in a slow one.

A filter_tone run takes 892 to 915 s of CPU time in this run (794 to 950 s over the earlier CI runs), so the whole-filter budget of 10 CPU minutes a run holds for filter_offset and the model bench's transistor run and not for filter_tone, which stays in signoff/pending as a 'tool:' row. At reltol 5e-4 a tone took 623 s at tt on the extracted op-amp, but tone runs stop there, and a larger truncation-error factor or charge tolerance stops them as well (Whole-filter run too slow for its budget).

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

Every whole-filter run of one CI (30 filter_offset seeds, three filter_tone corners and the model bench's three 20 us transistor runs and three step runs of the sections with the generator) was counted for 'timestep too small'. All run at reltol 1e-4 with KLU.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Run
     - filter_offset
     - filter_tone
     - model bench
   * - Extracted op-amp
     - the .ci/run above (commit 247faff)
     - 0 of 30
     - 0 of 3
     - 0 of 6
   * - Schematic
     - ``signoff sim signoff/rampf.toml filter_offset filter_tone --schematic -j 8`` at commit f73383b (12 us offset runs)
     - 0 of 30
     - 0 of 3
     -

The schematic count has not been rerun since commit f73383b, so it does not cover the present op-amp, the 10.5 us offset runs or the model bench. It took 5598 s of CPU time. Earlier settings, for comparison: the schematic count of commit 2d1a75d (filter_offset at reltol 1e-4 in 14 us, filter_tone at 5e-4) gave 0 of 30 offset runs and 1 of 3 tones (fast, 64.5 us). The window check below stopped at 53.0 us at reltol 5e-4 and completed at 1e-4.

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
