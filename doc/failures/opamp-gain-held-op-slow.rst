Held operating point lost on the extraction at the slow corner
==============================================================

The first sign-off run of the drawn op-amp with the wide input pair gave no DC gain at the slow corner. The clocked transient of the DC-gain deck completed, but the held operating point after it failed in dynamic gmin stepping, true gmin stepping and source stepping, and the AC stopped on 'timestep too small' at node iref. The typical and fast corners gave their gain, and the schematic gave it at every corner.

Cause
-----

The deck set noopiter, which skips ngspice's plain Newton iterations and starts gmin stepping from zero. With the extracted capacitances the stepping no longer reached the held state at ss, 1.08 V and -40 C. Replays from the run folder with the kit's .spiceinit and one thread gave:

.. list-table::
   :header-rows: 1

   * - Change
     - Result at slow
     - CPU time
   * - none
     - no operating point
     - (sign-off run)
   * - noopiter removed
     - plain iterations fail, dynamic gmin stepping completes, 66.74 dB
     - 95 s
   * - rshunt of 1 TOhm on every node
     - 66.74 dB
     - 92 s
   * - gminsteps and srcsteps of 100
     - no operating point
     - 383 s

Fix
---

noopiter is removed from the DC-gain deck, which changes only the solver's order of attempts and leaves the circuit alone.
