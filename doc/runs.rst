Runs and CPU time
=================

.ci/run installs the packages, builds and extracts the op-amp layout, runs the Python tests, and then runs ``signoff run`` on signoff/rampf.toml and signoff/opamp.toml. Every ngspice run has one thread, and signoff runs as many at once as the machine has cores.

CPU time
--------

The figures come from the .ci/run of commit 5aa0b55 on a clean clone with an empty HOME, on an 8-core machine (``/usr/bin/time bash .ci/run``). It took 7592 s of user CPU time (126.5 minutes) and 20.6 minutes of wall time, and ended in SIGNOFF PASS for rampf and for opamp. The time of each item is the sum of the wall times of its single-threaded runs, taken from the run folders, which matches the CPU time to within the load of the machine.

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - Time (s)
     - Time a run (s)
   * - filter_offset, extracted op-amp
     - 30
     - 2898
     - 97
   * - filter_tone, extracted op-amp
     - 3
     - 2592
     - 838 to 880
   * - model bench (op-amp figures, 25 us transistor filter, Verilator model)
     - 3
     - 883
     - 284 to 301
   * - opamp_loop
     - 3
     - 261
     - 87
   * - noise
     - 3
     - 195
     - 65
   * - opamp_settle
     - 1
     - 57
     - 57
   * - drawn op-amp, DC-gain deck
     - 3
     - 299
     - 100
   * - stock flow of the sequencer
     - 1
     - 50
     - 50
   * - sequencer testbench
     - 1
     - 1
     - 1
   * - faults of the filter's configuration (opamp_settle at slow, opamp_loop at three corners, the sequencer testbench)
     - 5
     - 159 of wall time
     -
   * - layout, extraction, DRC, LVS, layout fault, Python tests, installation
     -
     - the rest
     -

The .ci/run of commit 075de61, which only moves the frozen-phase frame of three op-amp decks into one include, printed the same figures to the last digit and 0 stops. It took 8276 s of user CPU time (137.9 minutes) and 22.4 minutes of wall time, and each item ran 8 to 10% slower than above (a filter_tone run 915 to 950 s, an offset run 106 s on average, the model bench 336 s). The same decks on the same machine thus spread by about 10% from one run to the next, which leaves 12 minutes of margin to the 150-minute budget in the slower run.

The whole-filter runs take 84% of the total. Over this build the total went from 142.5 minutes (commit f73383b, without the model, the flow and two faults) to the figure above, through these changes:

- opamp_loop takes its four frozen cases from one clocked lead-in in place of four, and noise its two phases from one. Each case's holds are read where its phase would end, which is the same waveform as the frozen phase up to that instant, so every figure moved by at most 0.01.
- The clocked lead-ins of opamp_loop and noise use a largest step of 10 ns in place of 2 ns. The DC-gain deck of the drawn op-amp keeps 2 ns, because its held operating point failed at the slow corner with 10 ns (Operating point lost when a common-mode control node was grounded).
- filter_offset averages four samples (two chopper periods) and ends at 10.5 us in place of six samples in 12 us. Cut to those settings, the offset runs of the CI of commit cf054b9 move every corner's bounds by at most 0.07 mV, and the last window ends by 9.26 us.

The .ci/run of commit 4e916f3, whose only change to what runs is one Icarus helper shared by the logic bench and the clockgen bench's RTL replay, again printed the same figures to the last digit and 0 stops in 36 whole-filter runs. It took 7166 s of user CPU time (119.4 minutes) and 20.1 minutes of wall time, with a filter_tone run at 794 to 803 s and the 30 offset runs at 2659 s, so the machine ran about 13% faster than in the run of commit 075de61.

A filter_tone run takes 13.2 to 15.8 minutes of CPU time over these three runs, so the whole-filter budget of 10 CPU minutes a run holds for filter_offset and the model bench's transistor run and not for filter_tone, which stays in signoff/pending. At reltol 5e-4 a tone took 623 s at tt on the extracted op-amp, but tone runs stop there, and a larger truncation-error factor or charge tolerance stops them as well (Whole-filter run too slow for its budget).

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

Every whole-filter run of one CI (30 filter_offset seeds, three filter_tone corners and the model bench's three 25 us transistor runs) was counted for 'timestep too small'. All run at reltol 1e-4 with KLU.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Run
     - filter_offset
     - filter_tone
     - model bench
   * - Extracted op-amp
     - the .ci/run above (commit 5aa0b55)
     - 0 of 30
     - 0 of 3
     - 0 of 3
   * - Schematic
     - ``signoff sim signoff/rampf.toml filter_offset filter_tone --schematic -j 8`` at commit f73383b (12 us offset runs)
     - 0 of 30
     - 0 of 3
     -

The CI run of commit f355338 ran the same decks and gave the same count. Its runs are the same deterministic runs, not a second sample. The 10.5 us offset runs and the model bench have not been counted on the schematic. The schematic count of commit f73383b took 5598 s of CPU time. Earlier settings, for comparison: the schematic count of commit 2d1a75d (filter_offset at reltol 1e-4 in 14 us, filter_tone at 5e-4) gave 0 of 30 offset runs and 1 of 3 tones (fast, 64.5 us). The window check below stopped at 53.0 us at reltol 5e-4 and completed at 1e-4.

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
