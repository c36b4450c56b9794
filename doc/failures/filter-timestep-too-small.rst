Whole-filter runs stop on 'timestep too small'
==============================================

Some whole-filter transients stopped with ngspice's 'Timestep too small', timestep 2.5e-20 s, naming rst_n (or clk, with voltage-source drive) as the trouble node. A stop is deterministic for one deck, seed and tolerance, and moves or vanishes with any small change of the deck, the tolerance or the mismatch draw. In the CI run of the first build, four of 30 filter_offset runs at reltol 5e-4 stopped (tt seeds 2, 6 and 8, fast seed 10). With the same decks on the same schematic, tt seeds 2, 6 and 8 stopped again at 2.505, 1.2506 and 7.505 us, and a nominal tt run (no mismatch) at reltol 8e-4 stopped at 3.0051 us, while seven other tolerances from 4.5e-4 to 1e-3 completed it.

Cause
-----

With ngspice's debug output switched on (``set ngdebug``), the nominal stop at 3.0051 us reports every node as nan before the step is cut to its minimum. After a Newton failure the transient loop of ngspice 45 cuts the step and starts again from the last iterate, and the kit's MOS and poly resistor models, all compiled Verilog-A under OSDI, evaluate at that iterate with no prediction from the last accepted point. Once one diverging iteration has produced nan, no smaller step recovers, so a single failed Newton step ends the run. The trouble node is only the first node in the netlist's order, which is why it is always a source node. A larger iteration limit (itl4 = 200) stops at the same instant. Later, itl4 at 4 and at 6 left the iteration count of a 10 us slice unchanged, so the option may not reach these runs (Whole-filter run too slow for its budget).

The stops fall at one event. With the generator's poly delays, three of the four replayed stops lie 5.0 to 5.3 ns after a rising clock edge, where phi1 rises just after the chopper toggle and every op-amp's summing nodes, chopped nets and CMFB capacitors switch at once. With slower delays (attempt 1 below) the stops moved with that event to 7.5 to 8.1 ns after the edge.

Attempts at the circuit
-----------------------

Each attempt replaced kit poly resistors that sit on fast edges, because failed iterations drive the internal nodes of rppd devices past their 9.9e9 V check. Each was judged by ten mismatch seeds of filter_offset (20 us, reltol 5e-4, schematic), against three stops in ten at tt for the unchanged circuit.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Stops
   * - 1
     - The generator's six rppd delay resistors replaced by always-on complementary MOS pairs (every generator budget still met at tt, slow, fast and ff at -40 C)
     - 5 of 10 at tt, so not the cause
   * - 2
     - The op-amp's two nulling rppd replaced by NMOS triode devices (w=1u l=0.5u, gate at vdd)
     - 0 of 10 at tt, 0 of 10 at slow, 1 of 10 at fast (seed 4, 1.504 us), with the fast-corner phase margin down from 63.1 to 61.9 degrees
   * - 3
     - As 2, and the load-reference rppd replaced by an NMOS (w=0.5u l=1u, gate at vdd)
     - 1 of 10 at fast (seed 7, 2.004 us)

No circuit change removed the stops, and attempt 2 cost phase margin, so the circuit keeps its poly resistors.

Fix
---

filter_offset runs at reltol 1e-4, the fallback that completed all 30 offset runs of the first build. To pay for it, the offset window now opens once the output has settled to 0.2 mV (a tenth of the offset limit), and its six samples (three chopper periods) let the run end at 12 us instead of 20 us. Read from the 30 runs of one sign-off run on the extracted op-amp, the window of eight samples in a 13 us run and that of six samples cut at 12 us differ by at most 0.025 mV.

filter_tone first stayed at 5e-4, where a run costs about two thirds of the CPU time at 1e-4, but tone runs then stopped too. The fast-corner tone of the schematic stop count stopped at 64.5 us (trouble with node rst_n), and the tt tone of the window check on the extracted op-amp stopped at 53.0 us. A replay of the fast stop from its run folder at 1e-4 completed the whole 86 us in 889 s of CPU time (835 s with the KLU solver), so filter_tone runs at 1e-4 as well. Both whole-filter decks use the KLU solver, which gave the same offset to 0.1 uV and the same gain and THD in these replays at about 6% less CPU time. A tone at 1e-4 is then over the 10-minute budget of a whole-filter run, which stays recorded against that budget.

The stop counts over the whole-filter runs of one complete sign-off run are kept in Runs and CPU time.
