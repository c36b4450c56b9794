Whole-filter run too slow for its budget
========================================

The first filter_tone run at the slow corner (schematic, reltol 1e-4, two transients of 72 us and 25 us) had not finished when signoff stopped it at its 30-minute limit. It was far over the 10 CPU-minute budget of a whole-filter run.

A 4 us slice of the same deck, run in a scratch folder, showed where the time went. Looser tolerance (reltol 1e-3) halved the cost, and the KLU solver gained only 8%, since device evaluation took 87% of the time. With ideal phase sources in place of the first generator (a diagnostic only), the slice took 20 s instead of 63 s, with 4.9k instead of 11.7k Newton iterations. The generator's 296 transistors and its chains of long-channel delay cells cost two thirds of the run.

The generator was redrawn with far fewer devices and internal transitions, the deck runs at reltol 1e-3, and the two tones share one transient (100 kHz first, then 20 kHz from a zero crossing at 25 us), which removes the second start-up.

The rewritten cells brought the typical-corner filter_tone run (86 us, gear, reltol 1e-3) to 910 s of CPU time with other runs on the machine, still above the budget. Device evaluation takes 89% of the time, and a 6 us slice at the slow corner needs about 12.8k Newton iterations over 2.8k time points, of which 27% are rejected on truncation error. Three cheaper settings were tried on that slice against a reference at reltol 1e-4. The trapezoidal method saved 30 to 40% but drifted 1.6 mV from the reference in the differential output and 1.2 mV in the common mode, which the offset row cannot afford, so gear stays. A larger maximum step (50 ns) moved the start-up common mode by 1 mV. The KLU solver saved about 10% and stayed within 0.15 mV on the slice, but the next whole runs with it stopped on 'timestep too small' at the clock and reset source nodes (filter_tone at the slow corner at 45 us, filter_offset at the typical corner at 28.5 us), so the decks stay on the default solver. Device bypass and a higher iteration limit changed nothing.

With every later setting a tone run at reltol 1e-4 still took about 850 s at tt, so ngspice's truncation-error factor (trtol, 7 by default) was raised in scratch copies of both whole-filter decks, on the extracted op-amp of commit cf054b9. At trtol 50 a tone took about 530 s, gain_rel_db stayed within 0.008 dB and THD within 1 dB at every corner, and two offset seeds moved by at most 0.03 mV. A stop count at that setting was ended after three of its first 24 offset runs had stopped on 'timestep too small' (tt seed 8 at 6.0 us, slow seeds 8 and 10 at 8.0 and 11.0 us). At trtol 20 a tone took about 670 s, still over budget, and offset seed 3 at tt stopped at 8.5 us among the first five runs of its count. At trtol 100 the tt tone stopped at 0.17 us. Replays of four of these stops from their run folders with a larger iteration limit (itl4 = 100) stopped at the same instants. Every stop fell a few ns after a clock edge and named rst_n, like those in Whole-filter runs stop on 'timestep too small', so both decks keep the default factor and a tone run stays above its 10-minute budget.

Charge tolerance
----------------

A later attempt looked at where the time points of a tone run fall. In the tt tone of the CI run of commit 075de61 (extracted op-amp, 71902 points over 86 us), 380 of the 422 points of a clock period lie within 20 ns after a clock edge, and the quiet rest of each half period is held only by the 20 ns largest step. There, ngspice's truncation estimate for the small charges of the generator's and the switches' devices is bound by the charge tolerance (chgtol, 1e-14 C by default), not by reltol or abstol.

Settings were compared on the first 10 us of that tt tone, in scratch copies of its run folder, seven to eleven runs at a time on the 8-core machine, so that CPU times compare only roughly, against the deck as it is (77.0 s, 7677 points). The largest deviation of the differential output from the deck as it is, read at mid-phase instants from 2.45 to 9.95 us, is given beside each.

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU time (s)
     - Points
     - Deviation (mV)
   * - chgtol 2e-14
     - 73.6
     - 6463
     - 0.035
   * - chgtol 3e-14
     - 67.3
     - 5855
     - 0.028
   * - chgtol 5e-14
     - 59.2
     - 5072
     - 0.079
   * - chgtol 1e-13
     - 49.4
     - 4211
     - 0.114
   * - chgtol 1e-12
     - 25.9
     - 1950
     - 1.148
   * - reltol 2e-4
     - 64.0
     - 6079
     - 0.049
   * - trtol 10
     - 69.2
     - 6805
     - 0.016
   * - abstol 1e-11
     - 76.3
     - 7675
     - 0.002

At chgtol 1e-13 whole tone runs took 467 s (tt), 450 s (slow) and 492 s (fast) with eight to eleven runs on the machine, half their CPU time in CI, and moved gain_rel_db by 0.003 dB and THD by at most 0.7 dB. Offset runs took 52 s in place of about 100 s, and the offsets of seeds 1 to 10 at all three corners moved by at most 0.015 mV. At chgtol 5e-14, with the breakpoints of the first 3 us described below, the tones took 577 to 610 s.

Both settings stop. Offset runs of the extracted op-amp were counted with seeds beyond the ten of the offset row, eight at a time:

.. list-table::
   :header-rows: 1

   * - Setting
     - Runs (complete or stopped)
     - Stops
   * - chgtol 1e-13
     - 103 (tt, slow and fast seeds 1 to 16, tt, slow and fast seeds 17 to 21, slow seeds 1 to 40)
     - 2: slow seeds 18 and 17 at 0.220 and 0.236 us
   * - chgtol 1e-13, supply ramp in ten straight pieces
     - 120 (tt, slow and fast seeds 1 to 40)
     - 5: slow seeds 4, 24 and 32 at 0.238, 0.238 and 0.226 us, slow seed 13 at 2.009 us, fast seed 35 at 1.251 us
   * - chgtol 1e-13, a breakpoint every 5 ns over the first 3 us
     - 48 (slow seeds 1 to 40, fast seeds 1 to 8)
     - 1: slow seed 30 at 4.509 us
   * - chgtol 1e-13, a breakpoint every 5 ns over the first 6 us
     - 40 (slow seeds 41 to 80)
     - 2: slow seeds 50 and 47 at 3.009 and 3.763 us
   * - chgtol 5e-14, a breakpoint every 5 ns over the first 3 us
     - 35 (slow seeds 1 to 35)
     - 1: slow seed 23 at 3.009 us

The breakpoints came from a zero-amplitude pulse source on its own resistor, which holds the step to 5 ns or less while it runs. It removed the stops in the supply ramp but not those at the clock edges of start-up. Against this, none of the 72 whole-filter runs of the CI runs of commits 5aa0b55 and 075de61 stopped with the decks as they are.

Replays of four stops from their run folders, with every node saved up to the failing step, show where they fall. The replayed ramp stop (slow seed 17) came as the generator's next-state latch resolved at a supply of about 0.5 V, which the looser tolerance crossed in steps of 20 ns, while the deck as it is takes steps of at most 6 ns there (slow seed 4 of the CI run of commit 075de61). The edge stops at the slow corner fall 8.8 to 9.1 ns after a rising edge, where the replays (slow seeds 30 and 50) show p2off rising and go_b falling, or 12.8 ns after a falling edge (slow seed 47), as phi2 rises and the next-state latch is written. Before each of these three, a PMOS stack node of the chopper gates (c1m or c2m) floated 0.17 to 0.27 V above the 1.08 V supply at -40 C. Each is the Newton failure described in Whole-filter runs stop on 'timestep too small': once one iterate is nan, no smaller step recovers.

Those floating nodes are not the cause. A diagnostic copy of the generator, never the product, with an ideal 100 Mohm resistor from each of its 16 series-stack nodes to the rail on its side, stopped 2 of the 40 slow runs (among seeds 1 to 48, chgtol 1e-13 with the 6 us of breakpoints) that finished before the count was ended, at 5.763 and 9.009 us.

Two settings were found to do nothing here: itl4 at 4 and at 6 gave the same iteration count (24826) and points as the default on the 10 us slice, so the earlier replays with itl4 = 100 here, and with itl4 = 200 in Whole-filter runs stop on 'timestep too small', may not have tested a larger iteration limit at all, and gshunt at 1e-12 and 1e-10 stopped two replays at the same instants with the same points.

A CI run holds about 23 offset runs' worth of slow-corner simulation (ten offset runs, one tone, one model bench), so a stop rate of one in 20 to 40 slow runs would end about half of all CI runs, so both decks keep the default charge tolerance. With that, a tone run stays at 794 to 950 s of CPU time in CI (CI runs of commits 5aa0b55, 075de61 and 4e916f3), over its 10-minute budget, and the budget stays open with that figure.
