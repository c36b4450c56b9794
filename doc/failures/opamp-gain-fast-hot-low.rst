Op-amp DC gain below the row at fast, hot and low supply
=========================================================

The first op-amp gave 61.2 dB of DC gain at the fast corner and 59.5 dB at ff, 1.08 V, 85 C, below the specification's 60 dB and well short of the 63 dB design target (opamp_loop, schematic, before the change).

Cause
-----

Both stages are limited by the lv NMOS. At ff and 85 C a load finger of 2u by 4u at 18 uA and 0.34 V of drain voltage has a gm/gds of only 30, and a 24u by 8u device still reaches only 41. The second-stage NMOS reaches 32 at its 0.44 V. At 1.08 V the output sits at 0.36 V, so the second stage loses another 0.9 dB. Longer NMOS devices help little, while the PMOS input pair and the PMOS output source have gm/gds of 130 and 220.

Any gain taken from the loads or the second stage also raises the positive common-mode loop of the slow corner (output common mode, integrating capacitors, summing nodes, tail, first-stage drains), which was 0.63 with cm1 held. The pair's own gm and output conductance are outside that loop.

Fix
---

Each row is one attempt, read in replays of opamp_loop reduced to the phi1 and phi2 states of chop1 (schematic). The positive loop is taken from the held impedance of the second-stage gates with and without the summing nodes grounded.

.. list-table::
   :header-rows: 1

   * - Change
     - DC gain at ff, 1.08 V, 85 C
     - Slow corner
   * - Self-cascode loads, a 32u by 1u device above each load on the same gate
     - 63.4 dB, phase margin 62.5 degrees
     - cm1 return ratio inverted in 8 of 12 cases, positive loop 1.64
   * - Input pair 128u by 0.8u instead of 32u by 0.8u
     - 62.7 dB, phase margin of A1 at fast 66.2 degrees instead of 73.0
     - positive loop 0.30
   * - As above, loads 16u by 8u, Miller capacitors 2.5 pF
     - 63.8 dB
     - worst cm1 margin 89.6 degrees
   * - Pair of the second row with a 30u by 3u second-stage NMOS
     - 63.5 dB, phase margin 59.1 degrees
     - common modes 24 to 59 mV off after reset
   * - Loads 12u by 6u
     - 63.3 dB
     - worst cm1 margin 90.6 degrees, positive loop 0.33
   * - Output sources 80u by 2u
     - 63.8 dB
     - positive loop 0.74, worst cmo margin 100.5 degrees
   * - Output sources 60u by 1.5u (kept)
     - 63.6 dB
     - worst cm1 margin 90.0 degrees, positive loop 0.52

The kept set is the 128u by 0.8u pair with its 32u by 0.8u quarter copy in the load reference, 12u by 6u loads with a 3u by 6u reference finger, 60u by 1.5u output sources with a 6u by 1.5u servo replica source, and 2.5 pF Miller capacitors per side. The wide pair works deep in weak inversion, so its gm/id rises by half, and its source-gate voltage falls by 60 mV at the slow corner, which gives the tail the headroom that keeps the positive loop small. The Miller capacitors grow with the pair's gm to hold the crossover of A3's hold phase. The gate area of the loads on cm1 was held to at most 2.25 times that of the earlier 8u by 4u loads, and 12u by 6u was the best of the sizes tried within that bound at the fast corner. Its figures at the corners and crossings are given in Crossings.
