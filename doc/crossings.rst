Crossings
=========

The sign-off corners pair slow transistors with low supply, cold and slow passives (slow), and fast transistors with high supply, heat and fast passives (fast). The five crossings below take the other combinations of the specification's ranges that load the op-amp, its bias and its switches hardest. They are run by hand outside CI from the configuration benches/crossings.toml, which holds the same benches and cells as the sign-off configuration and only these corners.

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

Results
-------

Every figure comes from the schematic with no mismatch. The fast_cold_high rows were run from commit 2d1a75d and the others from commit b0e812f, with the same op-amp. opamp_loop prints the worst of its twelve cases (the servo margin is the worst of the six chop1 cases), opamp_settle the worse chopper state, and filter_offset the nominal start-up from the supply ramp.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Value
     - Command
   * - slow_hot
     - opamp_loop
     - dc_gain_db
     - 64.32
     - ``signoff sim benches/crossings.toml opamp_loop --corner slow_hot --samples 0 -j 1 --out build/runs/x_opamp_loop_slow_hot``
   * - slow_hot
     - opamp_loop
     - phase_margin_deg
     - 72.02
     - ``signoff sim benches/crossings.toml opamp_loop --corner slow_hot --samples 0 -j 1 --out build/runs/x_opamp_loop_slow_hot``
   * - slow_hot
     - opamp_loop
     - cm_phase_margin_deg
     - 94.95
     - ``signoff sim benches/crossings.toml opamp_loop --corner slow_hot --samples 0 -j 1 --out build/runs/x_opamp_loop_slow_hot``
   * - slow_hot
     - opamp_loop
     - servo_pm_deg
     - 82.35
     - ``signoff sim benches/crossings.toml opamp_loop --corner slow_hot --samples 0 -j 1 --out build/runs/x_opamp_loop_slow_hot``
   * - slow_hot
     - opamp_loop
     - gate_level_v
     - 0.428
     - ``signoff sim benches/crossings.toml opamp_loop --corner slow_hot --samples 0 -j 1 --out build/runs/x_opamp_loop_slow_hot``
   * - slow_hot
     - opamp_settle
     - settle_ns
     - 181.6
     - ``signoff sim benches/crossings.toml opamp_settle --corner slow_hot --samples 0 -j 1 --out build/runs/x_opamp_settle_slow_hot``
   * - slow_hot
     - switch_ron
     - ron_max_kohm
     - 2.11
     - ``signoff sim benches/crossings.toml switch_ron --corner slow_hot --samples 0 -j 1 --out build/runs/x_switch_ron_slow_hot``
   * - slow_hot
     - filter_offset
     - offset_startup_us
     - 2.25
     - ``signoff sim benches/crossings.toml filter_offset --corner slow_hot --samples 0 -j 1 --out build/runs/x_filter_offset_slow_hot``
   * - fast_hot_low
     - opamp_loop
     - dc_gain_db
     - 63.63
     - ``signoff sim benches/crossings.toml opamp_loop --corner fast_hot_low --samples 0 -j 1 --out build/runs/x_opamp_loop_fast_hot_low``
   * - fast_hot_low
     - opamp_loop
     - phase_margin_deg
     - 67.56
     - ``signoff sim benches/crossings.toml opamp_loop --corner fast_hot_low --samples 0 -j 1 --out build/runs/x_opamp_loop_fast_hot_low``
   * - fast_hot_low
     - opamp_loop
     - cm_phase_margin_deg
     - 96.19
     - ``signoff sim benches/crossings.toml opamp_loop --corner fast_hot_low --samples 0 -j 1 --out build/runs/x_opamp_loop_fast_hot_low``
   * - fast_hot_low
     - opamp_loop
     - servo_pm_deg
     - 79.44
     - ``signoff sim benches/crossings.toml opamp_loop --corner fast_hot_low --samples 0 -j 1 --out build/runs/x_opamp_loop_fast_hot_low``
   * - fast_hot_low
     - opamp_loop
     - gate_level_v
     - 0.343
     - ``signoff sim benches/crossings.toml opamp_loop --corner fast_hot_low --samples 0 -j 1 --out build/runs/x_opamp_loop_fast_hot_low``
   * - fast_hot_low
     - opamp_settle
     - settle_ns
     - 142.9
     - ``signoff sim benches/crossings.toml opamp_settle --corner fast_hot_low --samples 0 -j 1 --out build/runs/x_opamp_settle_fast_hot_low``
   * - fast_hot_low
     - switch_ron
     - ron_max_kohm
     - 1.05
     - ``signoff sim benches/crossings.toml switch_ron --corner fast_hot_low --samples 0 -j 1 --out build/runs/x_switch_ron_fast_hot_low``
   * - fast_hot_low
     - filter_offset
     - offset_startup_us
     - 2.75
     - ``signoff sim benches/crossings.toml filter_offset --corner fast_hot_low --samples 0 -j 1 --out build/runs/x_filter_offset_fast_hot_low``
   * - fast_cold_high
     - opamp_loop
     - dc_gain_db
     - 67.92
     - ``signoff sim benches/crossings.toml opamp_loop opamp_settle switch_ron filter_offset --corner fast_cold_high --samples 0 -j 2 --out build/x_fast_cold_high``
   * - fast_cold_high
     - opamp_loop
     - phase_margin_deg
     - 74.24
     - ``signoff sim benches/crossings.toml opamp_loop opamp_settle switch_ron filter_offset --corner fast_cold_high --samples 0 -j 2 --out build/x_fast_cold_high``
   * - fast_cold_high
     - opamp_loop
     - cm_phase_margin_deg
     - 96.71
     - ``signoff sim benches/crossings.toml opamp_loop opamp_settle switch_ron filter_offset --corner fast_cold_high --samples 0 -j 2 --out build/x_fast_cold_high``
   * - fast_cold_high
     - opamp_loop
     - servo_pm_deg
     - 78.91
     - ``signoff sim benches/crossings.toml opamp_loop opamp_settle switch_ron filter_offset --corner fast_cold_high --samples 0 -j 2 --out build/x_fast_cold_high``
   * - fast_cold_high
     - opamp_loop
     - gate_level_v
     - 0.369
     - ``signoff sim benches/crossings.toml opamp_loop opamp_settle switch_ron filter_offset --corner fast_cold_high --samples 0 -j 2 --out build/x_fast_cold_high``
   * - fast_cold_high
     - opamp_settle
     - settle_ns
     - 70.7
     - ``signoff sim benches/crossings.toml opamp_loop opamp_settle switch_ron filter_offset --corner fast_cold_high --samples 0 -j 2 --out build/x_fast_cold_high``
   * - fast_cold_high
     - switch_ron
     - ron_max_kohm
     - 0.54
     - ``signoff sim benches/crossings.toml opamp_loop opamp_settle switch_ron filter_offset --corner fast_cold_high --samples 0 -j 2 --out build/x_fast_cold_high``
   * - fast_cold_high
     - filter_offset
     - offset_startup_us
     - 3.25
     - ``signoff sim benches/crossings.toml opamp_loop opamp_settle switch_ron filter_offset --corner fast_cold_high --samples 0 -j 2 --out build/x_fast_cold_high``
   * - slow_fast_passives
     - opamp_loop
     - dc_gain_db
     - 66.66
     - ``signoff sim benches/crossings.toml opamp_loop --corner slow_fast_passives --samples 0 -j 1 --out build/runs/x_opamp_loop_slow_fast_passives``
   * - slow_fast_passives
     - opamp_loop
     - phase_margin_deg
     - 73.78
     - ``signoff sim benches/crossings.toml opamp_loop --corner slow_fast_passives --samples 0 -j 1 --out build/runs/x_opamp_loop_slow_fast_passives``
   * - slow_fast_passives
     - opamp_loop
     - cm_phase_margin_deg
     - 88.49
     - ``signoff sim benches/crossings.toml opamp_loop --corner slow_fast_passives --samples 0 -j 1 --out build/runs/x_opamp_loop_slow_fast_passives``
   * - slow_fast_passives
     - opamp_loop
     - servo_pm_deg
     - 86.41
     - ``signoff sim benches/crossings.toml opamp_loop --corner slow_fast_passives --samples 0 -j 1 --out build/runs/x_opamp_loop_slow_fast_passives``
   * - slow_fast_passives
     - opamp_loop
     - gate_level_v
     - 0.454
     - ``signoff sim benches/crossings.toml opamp_loop --corner slow_fast_passives --samples 0 -j 1 --out build/runs/x_opamp_loop_slow_fast_passives``
   * - slow_fast_passives
     - opamp_settle
     - settle_ns
     - 169.0
     - ``signoff sim benches/crossings.toml opamp_settle --corner slow_fast_passives --samples 0 -j 1 --out build/runs/x_opamp_settle_slow_fast_passives``
   * - slow_fast_passives
     - switch_ron
     - ron_max_kohm
     - 3.48
     - ``signoff sim benches/crossings.toml switch_ron --corner slow_fast_passives --samples 0 -j 1 --out build/runs/x_switch_ron_slow_fast_passives``
   * - slow_fast_passives
     - filter_offset
     - offset_startup_us
     - 4.25
     - ``signoff sim benches/crossings.toml filter_offset --corner slow_fast_passives --samples 0 -j 1 --out build/runs/x_filter_offset_slow_fast_passives``
   * - fast_slow_passives
     - opamp_loop
     - dc_gain_db
     - 65.52
     - ``signoff sim benches/crossings.toml opamp_loop --corner fast_slow_passives --samples 0 -j 1 --out build/runs/x_opamp_loop_fast_slow_passives``
   * - fast_slow_passives
     - opamp_loop
     - phase_margin_deg
     - 72.52
     - ``signoff sim benches/crossings.toml opamp_loop --corner fast_slow_passives --samples 0 -j 1 --out build/runs/x_opamp_loop_fast_slow_passives``
   * - fast_slow_passives
     - opamp_loop
     - cm_phase_margin_deg
     - 97.80
     - ``signoff sim benches/crossings.toml opamp_loop --corner fast_slow_passives --samples 0 -j 1 --out build/runs/x_opamp_loop_fast_slow_passives``
   * - fast_slow_passives
     - opamp_loop
     - servo_pm_deg
     - 78.70
     - ``signoff sim benches/crossings.toml opamp_loop --corner fast_slow_passives --samples 0 -j 1 --out build/runs/x_opamp_loop_fast_slow_passives``
   * - fast_slow_passives
     - opamp_loop
     - gate_level_v
     - 0.343
     - ``signoff sim benches/crossings.toml opamp_loop --corner fast_slow_passives --samples 0 -j 1 --out build/runs/x_opamp_loop_fast_slow_passives``
   * - fast_slow_passives
     - opamp_settle
     - settle_ns
     - 127.6
     - ``signoff sim benches/crossings.toml opamp_settle --corner fast_slow_passives --samples 0 -j 1 --out build/runs/x_opamp_settle_fast_slow_passives``
   * - fast_slow_passives
     - switch_ron
     - ron_max_kohm
     - 0.72
     - ``signoff sim benches/crossings.toml switch_ron --corner fast_slow_passives --samples 0 -j 1 --out build/runs/x_switch_ron_fast_slow_passives``
   * - fast_slow_passives
     - filter_offset
     - offset_startup_us
     - 3.75
     - replay of the stopped run at reltol 1e-4, see below

Every op-amp figure meets its row and the design targets at every crossing: DC gain at least 63 dB, loop phase margin at least 63 degrees, and start-up within 5 us. At fast_hot_low the DC gain was 59.5 dB before the op-amp change described in Op-amp DC gain below the row at fast, hot and low supply, below the specification's 60 dB. The second-stage gate level is 0.343 V there, as at the fast corner.

The common-mode margin at slow_fast_passives is 88.5 degrees, below the slow corner's 90.0 degrees. The same crossing gave 86.9 degrees with the first op-amp, so it was always the lowest case, and it is far above the 60 degree row. Settling at slow_hot takes 181.6 ns, longer than the 160.4 ns of the slow corner, because the GBW of A3 falls to 8.2 MHz at 85 C. The 200 ns row applies at the slow corner alone, and the crossing stays inside it. The tgate's largest on-resistance is 3.48 kOhm at slow_fast_passives, below the 5 kOhm of the architecture's switch budget.

The op-amp figures above predate the wider output chopper and the longer nulling resistors (A3's step slewing through the output chopper). With those, the slow_hot crossing was run again on the extracted op-amp. opamp_settle gives 128.51 ns at commit 4cad323, and opamp_loop gives 64.28 dB of DC gain, 78.7 degrees of phase margin and 96.5 degrees of common-mode margin at commit 12e9cb9, whose op-amp differs only in its init ties (``signoff sim benches/crossings.toml opamp_settle --corner slow_hot --samples 0`` and the same for opamp_loop). The other crossings were not run again.

The filter_offset run at fast_slow_passives stopped at 3.256 us on 'timestep too small' (trouble with node rst_n) at the deck's reltol of 5e-4, the known whole-filter stop. Its run folder was copied, the deck's reltol changed to 1e-4, and the deck replayed with ``ngspice -b run.sp`` and the kit's .spiceinit with ``set num_threads=1``. The post script of the bench then read the start-up from that replay (``SIGNOFF_DIR=build/scratch/fsp SIGNOFF_VDD=1.32 python3 benches/filter_offset.py``), which completed without a stop in 274 s of CPU time.

Generator
---------

The clockgen bench runs the generator alone with its real loads at all five crossings, from commit 2d1a75d with ``signoff sim benches/crossings.toml clockgen --corner slow_hot,fast_hot_low,fast_cold_high,slow_fast_passives,fast_slow_passives -j 2 --out build/x_clockgen`` (schematic). Delays and overlaps are in ns.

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

Every crossing meets the generator's budgets: at least 1 ns from an early phase to its delayed phase, at least 2 ns from a delayed phase to the other early phase, at most 25 ns of dead time, and a chopper overlap between 0.3 and 5 ns with the two directions within 0.2 ns. The tightest case is fast_cold_high, with 1.692 ns from phi2 to phi2d and 2.469 ns from phi1d to phi2.

Mends
-----

Two crossings needed a mend. At fast_hot_low the op-amp's DC gain was 59.5 dB, which the wide input pair and the longer loads and output sources raised to 63.6 dB (see Op-amp DC gain below the row at fast, hot and low supply). At fast_slow_passives the nominal filter_offset run stopped on 'timestep too small' at the deck's former reltol of 5e-4, which the fallback setting of 1e-4 removed (see Whole-filter runs stop on 'timestep too small'). No crossing case was added to the sign-off configuration, because every figure above meets its row with the mended circuit.
