Crossings
=========

The sign-off corners pair slow transistors with low supply, cold and slow passives (slow), and fast transistors with high supply, heat and fast passives (fast). The five crossings below take the other combinations of the specification's ranges that load the op-amp, its bias and its switches hardest. They are design checks of combinations that the ranges allow, which the specification asks to be run once outside CI before the corners count as closed. They are run by hand, because CI's CPU budget holds the three sign-off corners and no more, so no crossing figure gates CI.

The crossings run from the configuration benches/crossings.toml. It holds the shortest bench of each block (opamp_loop, opamp_settle, switch_ron, clockgen, and filter_offset for the filter's start-up), the five leaf cells of the sign-off configuration and only these five corners. Like signoff/rampf.toml, it simulates the drawn op-amp from its reduced extraction. A crossing is run with ``signoff sim benches/crossings.toml BENCH --corner NAME --samples 0``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
     - Risk
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
     - input pair headroom, DC gain, settling
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - second-stage gate level, DC gain, PMOS switch, start-up
   * - fast_cold_high
     - ff
     - 1.32 V
     - -40 C
     - bcs
     - non-overlap and chopper overlap of the generator
   * - slow_fast_passives
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - compensation zero, common-mode loops
   * - fast_slow_passives
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - compensation zero

Present op-amp
--------------

Since the output chopper was widened and the nulling resistors lengthened, only the slow_hot crossing has been run again, and only with opamp_settle and opamp_loop, on the extraction. opamp_settle gives the worse chopper state and opamp_loop the worst of its twelve cases.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Commit
   * - opamp_settle
     - settle_ns
     - 128.51
     - 4cad323
   * - opamp_loop
     - dc_gain_db
     - 64.28
     - 12e9cb9
   * - opamp_loop
     - phase_margin_deg
     - 78.7
     - 12e9cb9
   * - opamp_loop
     - cm_phase_margin_deg
     - 96.5
     - 12e9cb9

The op-amp of commit 4cad323 is the present one. That of commit 12e9cb9 differs from it only in its second-stage init ties (1u in place of 4u), which are open outside reset. Settling at slow_hot keeps more than 40 ns of margin to the 200 ns row, which applies at the slow corner alone. The servo margin and the gate level at slow_hot, and every figure of the other four crossings, have not been run on the present op-amp.

Earlier op-amp
--------------

The rows below come from the schematic with no mismatch, before the op-amp was drawn. The fast_cold_high rows were run from commit 2d1a75d and the others from commit b0e812f, which have the same op-amp. Its output chopper devices were 2u/0.13u in place of 6u/0.13u in two fingers, its Miller nulling resistors 6u long in place of 8.5u, and its second-stage init ties 1u in place of 4u. The op-amp and filter figures of these rows therefore predate the present op-amp. rampf_tgate, rampf_refswitch and the switch_ron deck have not changed since commit b0e812f, so the ron_max_kohm figures still hold for the present switches (schematic).

.. list-table::
   :header-rows: 1

   * - Crossing
     - dc_gain_db
     - phase_margin_deg
     - cm_phase_margin_deg
     - servo_pm_deg
     - gate_level_v
     - settle_ns
     - ron_max_kohm
     - offset_startup_us
   * - slow_hot
     - 64.32
     - 72.02
     - 94.95
     - 82.35
     - 0.428
     - 181.6
     - 2.11
     - 2.25
   * - fast_hot_low
     - 63.63
     - 67.56
     - 96.19
     - 79.44
     - 0.343
     - 142.9
     - 1.05
     - 2.75
   * - fast_cold_high
     - 67.92
     - 74.24
     - 96.71
     - 78.91
     - 0.369
     - 70.7
     - 0.54
     - 3.25
   * - slow_fast_passives
     - 66.66
     - 73.78
     - 88.49
     - 86.41
     - 0.454
     - 169.0
     - 3.48
     - 4.25
   * - fast_slow_passives
     - 65.52
     - 72.52
     - 97.80
     - 78.70
     - 0.343
     - 127.6
     - 0.72
     - 3.75

opamp_loop gives the worst of its twelve cases (the servo margin is the worst of the six chop1 cases), opamp_settle the worse chopper state, and filter_offset the nominal start-up from the supply ramp. Each bench ran on its own with ``signoff sim benches/crossings.toml BENCH --corner NAME --samples 0 -j 1 --out build/runs/x_BENCH_NAME``. The four fast_cold_high benches ran in one command, ``signoff sim benches/crossings.toml opamp_loop opamp_settle switch_ron filter_offset --corner fast_cold_high --samples 0 -j 2 --out build/x_fast_cold_high``. The start-up at fast_slow_passives comes from a replay, described below.

With that op-amp every figure met its row at every crossing, and the DC gain, the loop phase margin and the start-up met their design targets (at least 63 dB, at least 63 degrees, within 5 us). At fast_hot_low the DC gain was 59.5 dB before the op-amp change described in Op-amp DC gain below the row at fast, hot and low supply, below the specification's 60 dB. The second-stage gate level is 0.343 V there, as at the fast corner. The lowest common-mode margin is 88.5 degrees at slow_fast_passives, far above the 60 degree row. Settling took 181.6 ns at slow_hot and 169.0 ns at slow_fast_passives, inside the 200 ns row but short of the 40 ns margin of the design target. The present output chopper and nulling resistors were sized to restore that margin (A3's step slewing through the output chopper). The tgate's largest on-resistance is 3.48 kOhm at slow_fast_passives, below the 5 kOhm of the switch budget.

The filter_offset run at fast_slow_passives stopped at 3.256 us on 'timestep too small' (trouble with node rst_n) at the deck's reltol of 5e-4, the known whole-filter stop. Its run folder was copied, the deck's reltol changed to 1e-4, and the deck replayed with ``ngspice -b run.sp`` and the kit's .spiceinit with ``set num_threads=1``. The post script of the bench then read the start-up from that replay (``SIGNOFF_DIR=build/scratch/fsp SIGNOFF_VDD=1.32 python3 benches/filter_offset.py``), which completed without a stop in 274 s of CPU time.

Generator
---------

The clockgen bench ran the generator alone with its real loads at all five crossings, from commit 2d1a75d with ``signoff sim benches/crossings.toml clockgen --corner slow_hot,fast_hot_low,fast_cold_high,slow_fast_passives,fast_slow_passives -j 2 --out build/x_clockgen`` (schematic). The generator's netlist has not changed since, but the bench's loads have followed the wider output chopper and the init ties, and the crossings have not been run again with them. With the present loads the bench runs in CI at tt, slow and fast only, where the generator check of the .ci/run of commit 247faff passed its 18 budgets at each corner. Delays and overlaps are in ns.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Early to delayed phase, least
     - Delayed to other early phase, least
     - Dead time, worst
     - Chopper overlap, least
     - Overlap difference
   * - slow_hot
     - 3.085
     - 4.404
     - 8.914
     - 1.421
     - 0.001
   * - fast_hot_low
     - 1.972
     - 2.686
     - 5.412
     - 0.835
     - 0.004
   * - fast_cold_high
     - 1.692
     - 2.469
     - 4.556
     - 0.674
     - 0.000
   * - slow_fast_passives
     - 2.552
     - 3.752
     - 7.676
     - 1.231
     - 0.003
   * - fast_slow_passives
     - 2.380
     - 3.538
     - 6.270
     - 0.864
     - 0.001

Every crossing met the generator's budgets: at least 1 ns from an early phase to its delayed phase, at least 2 ns from a delayed phase to the other early phase, at most 25 ns of dead time, and a chopper overlap between 0.3 and 5 ns with the two directions within 0.2 ns. The tightest case is fast_cold_high, with 1.692 ns from phi2 to phi2d and 2.469 ns from phi1d to phi2.

Mends
-----

Two crossings needed a mend. At fast_hot_low the op-amp's DC gain was 59.5 dB, which the wide input pair and the longer loads and output sources raised to 63.6 dB (see Op-amp DC gain below the row at fast, hot and low supply). At fast_slow_passives the nominal filter_offset run stopped on 'timestep too small' at the deck's former reltol of 5e-4, which the fallback setting of 1e-4 removed (see Whole-filter runs stop on 'timestep too small'). No crossing case was added to the sign-off configuration, because every figure above met its row with the mended circuit.
