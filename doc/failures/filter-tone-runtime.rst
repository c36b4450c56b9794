Whole-filter run too slow for its budget
========================================

The first filter_tone run at the slow corner (schematic, reltol 1e-4, two transients of 72 us and 25 us) had not finished when signoff stopped it at its 30-minute limit. It was far over the 10 CPU-minute budget of a whole-filter run.

A 4 us slice of the same deck, run in a scratch folder, showed where the time went. Looser tolerance (reltol 1e-3) halved the cost, and the KLU solver gained only 8%, since device evaluation took 87% of the time. With ideal phase sources in place of the first generator (a diagnostic only), the slice took 20 s instead of 63 s, with 4.9k instead of 11.7k Newton iterations. The generator's 296 transistors and its chains of long-channel delay cells cost two thirds of the run.

The generator was redrawn with far fewer devices and internal transitions, the deck runs at reltol 1e-3, and the two tones share one transient (100 kHz first, then 20 kHz from a zero crossing at 25 us), which removes the second start-up.

The rewritten cells brought the typical-corner filter_tone run (86 us, gear, reltol 1e-3) to 910 s of CPU time with other runs on the machine, still above the budget. Device evaluation takes 89% of the time, and a 6 us slice at the slow corner needs about 12.8k Newton iterations over 2.8k time points, of which 27% are rejected on truncation error. Three cheaper settings were tried on that slice against a reference at reltol 1e-4. The trapezoidal method saved 30 to 40% but drifted 1.6 mV from the reference in the differential output and 1.2 mV in the common mode, which the offset row cannot afford, so gear stays. A larger maximum step (50 ns) moved the start-up common mode by 1 mV. The KLU solver saved about 10% and stayed within 0.15 mV on the slice, but the next whole runs with it stopped on 'timestep too small' at the clock and reset source nodes (filter_tone at the slow corner at 45 us, filter_offset at the typical corner at 28.5 us), so the decks stay on the default solver. Device bypass and a higher iteration limit changed nothing.

With every later setting a tone run at reltol 1e-4 still took about 850 s at tt, so ngspice's truncation-error factor (trtol, 7 by default) was raised in scratch copies of both whole-filter decks, on the extracted op-amp of commit cf054b9. At trtol 50 a tone took about 530 s, gain_rel_db stayed within 0.008 dB and THD within 1 dB at every corner, and two offset seeds moved by at most 0.03 mV. A stop count at that setting was ended after three of its first 24 offset runs had stopped on 'timestep too small' (tt seed 8 at 6.0 us, slow seeds 8 and 10 at 8.0 and 11.0 us). At trtol 20 a tone took about 670 s, still over budget, and offset seed 3 at tt stopped at 8.5 us among the first five runs of its count. At trtol 100 the tt tone stopped at 0.17 us. Replays of four of these stops from their run folders with a larger iteration limit (itl4 = 100) stopped at the same instants. Every stop fell a few ns after a clock edge and named rst_n, like those in Whole-filter runs stop on 'timestep too small', so both decks keep the default factor and a tone run stays above its 10-minute budget.
