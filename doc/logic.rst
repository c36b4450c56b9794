Sequencer RTL
=============

rampf_sequencer (rtl/rampf_sequencer.sv) is the logical core of the phase generator rampf_clockgen: the reset release, init, the phase order and the divide-by-two chopper register. It clocks the real-number model, and the clockgen bench holds the transistor generator to it. The delayed phases, the non-overlap gaps and the chopper overlap are analog delays of the generator and are not part of the RTL.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 2 MHz clock
   * - rst_n
     - input
     - active-low reset, asynchronous
   * - phi1
     - output
     - first phase, high while clk is high, and held high in reset
   * - phi2
     - output
     - second phase, high while clk is low
   * - chop1
     - output
     - chopper straight, high in reset
   * - chop2
     - output
     - chopper crossed, the complement of chop1
   * - init
     - output
     - asserted from the assertion of rst_n until the first phi2

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Clock
     - Function
   * - run
     - falling edge
     - set at the first falling clock edge after rst_n rises
   * - rise_parity
     - rising edge
     - toggles on every rising edge
   * - fall_parity
     - falling edge
     - copies rise_parity, so the two differ while clk is high
   * - crossed
     - rising edge
     - the chopper divider, toggles on every rising edge while run is set

rst_n clears all four registers. The generator's arm latch (open while clk is high) and run latch (open while clk is low) act as one register on the falling edge, which run reproduces. The phases are decoded from registers, so no output is a gated copy of the clock net.

Phase order
-----------

.. list-table::
   :header-rows: 1

   * - Interval
     - phi1
     - phi2
     - chop1
     - chop2
     - init
   * - rst_n low, and from the release to the next falling clock edge
     - 1
     - 0
     - 1
     - 0
     - 1
   * - clk low (the first of these is a whole phi2)
     - 0
     - 1
     - held
     - held
     - 0
   * - clk high
     - 1
     - 0
     - toggled at the rising edge
     - toggled at the rising edge
     - 0

A sample period is one phi2 followed by one phi1. The chopper toggles once a sample period, at the rising clock edge where phi2 ends and phi1 begins. In the generator the gate chain orders the same edge so that the chopper moves after phi2d has fallen and before phi1 rises. The first toggle follows the first phi2 after reset.

The release of rst_n is not synchronised, as in the generator. A release inside a register's recovery window only decides which edge sees it. rise_parity and fall_parity realign within one clock period, and crossed cannot toggle until run is set, so the first phase is still a whole phi2. Only a metastable run remains, as in the generator.

Testbench
---------

rtl/tb_rampf.sv drives the sequencer with a 2 MHz clock and lets it clock model/rampf_model.sv. ``python3 benches/logic.py`` (the logic command bench) writes the model's parameter file with the capacitors read from the network netlists and ideal op-amps. Every op-amp gets an input offset of 2 mV whose sign follows chop1. The script computes the expected responses with rampf.transfer from the same capacitors, compiles with ``iverilog -g2012`` and runs vvp in its own folder. It runs under Icarus Verilog 12 (Debian) and 13 alike. A compile error, a missing tool or file, a run over 300 s or a run that ends without exactly one failure count exits non-zero.

The outputs are sampled every 10 ns, 2 ns clear of the clock edges, and edge monitors check the rest:

.. list-table::
   :header-rows: 1

   * - Check
     - Rule
   * - unknown output
     - no output is x or z from the first assertion of rst_n on
   * - phase overlap
     - phi1 and phi2 are never high together
   * - alternation
     - a rising phi1 and a rising phi2 strictly alternate, across resets too
   * - phase width
     - every phase that no reset cuts short lasts exactly 250 ns
   * - reset state
     - phi1, chop1 and init are high and phi2 and chop2 low while rst_n is low and until the first falling clock edge after the release
   * - first phase after reset
     - 1 ns after that edge phi2 is high and phi1 and init are low
   * - phase against clock
     - out of reset, phi1 equals clk and phi2 its complement
   * - chopper complement
     - chop2 is the complement of chop1
   * - chopper toggle point
     - out of reset, chop1 moves only at the instant where phi2 falls and phi1 rises
   * - chopper toggles per period
     - exactly one toggle between a phi2 and the next phi1
   * - model cleared by init
     - the model's output is zero while init is high
   * - filter response
     - zero-input output within 0.2 mV, DC gain and the gain at 100 kHz against 20 kHz each within 0.05 dB of rampf.transfer
   * - coverage
     - at least 300 sample periods checked, and the run ends within 1 ms of simulated time

After the power-up reset the model's output is read once a sample period in the middle of phi1. It is averaged over 20 periods with zero input and with 0.2 V at the input, each after 60 periods of settling. The 20 kHz and 100 kHz tones of 0.2 V are read over whole periods of the tone (100 and 40 samples) and their amplitudes are taken by a single-bin DFT. A 1% error in the sample rate moves the 100 kHz point by 0.054 dB (rampf.transfer), so the 0.05 dB tolerance catches it while the specification's window is ten times wider. A stuck chopper leaves about 8 mV at the output with zero input, so the 0.2 mV limit catches it.

Resets then follow in phi2 with a release while clk is low, in phi1 with the chopper crossed and a release while clk is high, as a 30 ns pulse inside phi1, and with releases 1 ns before and 1 ns after a falling clock edge. Each failure is printed as a FAIL line. Only the first ten failures of each check are printed, because a lasting fault fails at every sample, but every failure is counted. The run ends with ``failures = N``.

Comparison with the transistor generator
----------------------------------------

benches/clockgen.sp writes clk, rst_n and the five outputs to clockgen.raw. Its post script (benches/clockgen.py, with rampf/sequence.py) takes the clock and reset edges from that file and replays them through the RTL in Icarus (rtl/tb_replay.sv). Every half clock period from one clock period before the release to the end of the run is sampled at its middle. A half period counts as a mismatch when any of phi1, phi2, chop1, chop2 and init differs from the RTL, or when a transistor level lies between 0.1 and 0.9 of the supply. The bench prints order_half_periods and order_mismatches.

Stock flow
----------

``python3 flow/flow.py FOLDER`` (the flow command bench, ``make flow``) runs flow/run.sh, which calls the stock OpenROAD flow in $FLOW_HOME with flow/config.mk and flow/constraint.sdc and keeps every result under FOLDER. The platform's ``make lvs`` is not used, because it fails as installed.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Platform
     - ihp-sg13g2
   * - Corners
     - CORNERS = slow fast, with sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C
   * - Derate
     - 0.95 early and 1.05 late, on cells and nets
   * - Clock
     - 500 ns, 0.2 ns uncertainty
   * - Port delays
     - 100 ns on rst_n and every output, sg13g2_buf_4 as driver, 20 fF load
   * - rst_n
     - max delay of one period, no hold check
   * - Die and core
     - 150 um by 150 um, core from 20 um to 130 um, placement density 0.3
   * - Clock tree
     - CTS_CLUSTER_SIZE 8 and CTS_BUF_DISTANCE 100, for the Liberty fanout limit of 8
   * - Repair margins
     - 0.1 ns for setup and hold
   * - Fill
     - sg13g2_fill_1 and sg13g2_fill_2, no decap cells

The die is far larger than the logic because the power ring needs a core of at least 100 um, 20 um inside the die. The script reads the detailed router's report (5_route_drc.rpt) and checks it against the router's own count. It takes the worst setup and hold slack over both corners from the final timing report (6_finish.rpt), checks them against the flow's metrics, and checks that the final SDC carries both derates. A missing report, an unparsed slack line or a disagreement exits non-zero.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
     - Run
   * - logic.failures
     - 0 (452 sample periods)
     - RTL and model
     - ``signoff sim signoff/rampf.toml logic --out build/sim_logic``
   * - model DC gain
     - -0.0000 dB, expected 0.0000 dB
     - RTL and model
     - same run
   * - model gain at 100 kHz against 20 kHz
     - -3.0002 dB, expected -3.0002 dB
     - RTL and model
     - same run
   * - model output with zero input
     - -0.0000 mV
     - RTL and model
     - same run
   * - logic.failures with the divider_reset fault
     - 24147
     - RTL and model
     - the same command in a copy patched with tests/faults/divider_reset.patch, --out build/sim_logic_fault
   * - clockgen.order_mismatches
     - 0 of 16 half periods at tt, slow and fast
     - schematic
     - ``signoff sim signoff/rampf.toml clockgen --corner CORNER --out build/sim_clockgen_CORNER`` (tt into build/sim_clockgen)
   * - flow.route_violations
     - 0
     - routed layout
     - ``signoff sim signoff/rampf.toml flow --out build/sim_flow``
   * - flow.setup_slack_ns
     - 148.69 (slow)
     - routed layout, OpenRCX parasitics
     - same run
   * - flow.hold_slack_ns
     - 0.20 (fast)
     - routed layout, OpenRCX parasitics
     - same run
   * - Cells after routing
     - 25 instances, 396 um2 design area
     - routed layout
     - same run

The setup figure is set by the outputs launched on the falling edge, which have half a period less their 100 ns output delay. The flow inserted a delay cell into each of the two toggle loops (rise_parity and crossed) to meet its hold margin.

CPU time
--------

.. list-table::
   :header-rows: 1

   * - Item
     - CPU time (user and system)
     - Run
   * - logic bench
     - 1.6 s
     - ``signoff sim signoff/rampf.toml logic --out build/sim_logic``
   * - flow bench
     - 77 s (flow_cpu_s 76.7)
     - ``signoff sim signoff/rampf.toml flow --out build/sim_flow``
   * - clockgen post script alone
     - 0.7 s
     - benches/clockgen.py on the tt run folder
   * - clockgen bench, transistor run and post
     - 51 s (tt), 52 s (slow), 63 s (fast)
     - the clockgen runs above
