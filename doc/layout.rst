Op-amp layout
=============

rampf_opamp is drawn by a klayout.db script that places the SG13G2 PCells and draws every wire itself. ``make layout`` writes the GDS into the build folder and ``make plot`` renders the picture below. The cell is 160 um wide and 151 um tall (24101 um2 in signoff's report), and is symmetric about a vertical axis, with the p side of every differential pair on the left.

.. image:: rampf_opamp_layout.png

Floorplan
---------

The core is a stack of device rows, read from the top:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - Pins
     - every port on metal2 along the top edge, in the schematic's port order, with inp and inn on the axis
   * - Input chopper
     - two mirrored two-finger chains (gp, inp, gn and gp, inn, gn), the summing-node init switches outside them
   * - Pair, two rows
     - xm1 and xm2 common-centroid, ABBA four times over BAAB four times (32 fingers a device) with a shorted dummy finger at each end, in a ts well with its own tap ring, and the self-cascode tail (xmtc and xmt) split into quarters, one of each beside the pair in every row and on either side, in vdd wells with rings
   * - Loads
     - xm3 and xm4 as ABBA with shorted dummies, centred on the axis, xm3r beside them
   * - Output chopper
     - two mirrored chains of two-finger devices (d1a, g6p, d1a, g6n, d1a and the same with d1b) facing the load drains, the servo diodes and the reference resistor xrr beside them
   * - Second stage
     - xm6p and xm6n mirrored, the nulling resistors xrzp and xrzn at the outer ends
   * - Switches, two rows
     - the CMFB and init switches, each NMOS under its PMOS, p side left, n side right, xm7p and xm7n at the ends of the PMOS row in a ringed vdd well
   * - Bias
     - the bias mirrors, the servo pair and the load reference feed, in three ringed wells (vdd, rt, tr)

The chopper gates face the pair gates and the output chopper faces the load drains across a single channel, so gp, gn, d1a and d1b stay short. The input pair is centred under the input chopper, and the tail halves and loads sit symmetric about the same axis. A substrate ring surrounds the core, with two more substrate strips across it between the NMOS rows.

Each side carries a capacitor array of 0.25 pF units. The ten Miller units of that side fill the outer column of eight and the top two places of the inner column, with one bottom plate across both. The CMFB sense and refresh units of the side (xcso, xcro, xcs1, xcr1) and half of the servo capacitor face the core in the rest of the inner column. The two arrays, and with them the Miller capacitors and the CMFB capacitor pairs, are mirror images about the axis.

Wiring
------

Source, drain and gate contacts leave each row on metal2 towards a channel of metal3 tracks between rows. Metal4 spines join a net's tracks in different channels, and metal5 feeders bring the capacitor plates to the spines. The spines of every differential pair are mirrored about the axis, and the two tracks of a pair in one channel get mirrored spans, so the p and n nets see the same wire. Every clock and supply gets a spine on the axis or a mirrored twin on each side, and its tracks span symmetrically, so each side of a pair has the same clock and shield neighbours (see Filter offset from one-sided clock spines). The other nets keep one spine near their terminals.

Clock wiring is kept apart from analog wiring, because a clock edge coupled into a node that a CMFB samples moves the common mode (see the note on the output common mode shifted by clock wiring). gp, gn, inp, inn, d1a, d1b, g6p and g6n have an empty track on each side and 2 um of clearance to any other spine. The refresh plates have 1.5 um, clock spines keep 2 um from analog spines, and two empty tracks separate clock and analog tracks.

The device sizes stand in one table at the top of the script, in the schematic's terms. Rows, channels and spines are placed from the device geometry, so a change of width, length or finger count is one edit of that table. The common-centroid devices need a finger count that fills two fingers a letter, and the script stops with a message otherwise.

Sign-off checks
---------------

signoff/opamp.toml (kind analog) checks the drawn cell on its own. The figures below come from its run in the .ci/run of commit 247faff on a clean clone (``signoff run signoff/opamp.toml``, run folder build/signoff/opamp), which ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - What runs
     - Result
   * - DRC
     - the kit's KLayout deck ihp-sg13g2.drc twice, once for the front end and once for the back end, and the kit's extra rules in sg13g2_maximal.drc, each on one thread
     - no violation in any of the three runs
   * - LVS
     - netgen, layout against spice/rampf_opamp.spice
     - 108 devices and 18 ports match uniquely
   * - Extraction
     - capacitance only, no wire resistance
     - 1289 fF of wiring capacitance
   * - DC gain
     - the DC-gain deck on the extraction at tt, slow and fast (below)
     - 65.59 dB at worst, against the specification's 60 dB

DRC does not check the antenna rules, and the density rules are not run, because they apply to a finished tile rather than to one cell. Both are left for the top level, which is not drawn yet. The DC-gain deck simulates no mismatch.

Extracted capacitance
---------------------

The figures below are the wiring capacitance of the capacitance-only extraction, summed over every coupling of the net, read from the extracted netlist of the same run (build/signoff/opamp/netlists/rampf_opamp.spice, before the fingers are merged). The extraction that ``make extract`` wrote in the same .ci/run is the same file. The schematic carries no wire estimate inside the op-amp. The wire from each capacitor array to the op-amp's summing nodes is outside the cell, and is estimated at 25 fF on each summing node by the cell rampf_summing_wire.

.. list-table::
   :header-rows: 1

   * - Net
     - Schematic estimate (fF)
     - Extracted (fF)
     - Largest couplings (fF)
   * - d1a
     - none
     - 34.2
     - ts 10.4, d1b 6.7, vss 4.6
   * - d1b
     - none
     - 33.1
     - ts 12.3, d1a 6.7, gn 4.3
   * - gp
     - none
     - 55.7
     - ts 26.8, gn 13.3, d1a 4.4
   * - gn
     - none
     - 55.8
     - ts 25.3, gp 13.3, vss 5.4
   * - g6p
     - none
     - 33.3
     - vss 14.2, r1ap 2.3, outp 2.0
   * - g6n
     - none
     - 32.0
     - vss 14.0, r1an 2.3, outn 2.0
   * - inp
     - none (25 in rampf_summing_wire)
     - 3.6
     - vss 1.1, gp 0.7, gn 0.6
   * - inn
     - none (25 in rampf_summing_wire)
     - 4.1
     - vss 1.1, gn 1.0, gp 0.7
   * - outp
     - none (2 pF load on A3)
     - 92.3
     - vss 35.4, zp 22.4, vdd 14.8
   * - outn
     - none (2 pF load on A3)
     - 92.2
     - vss 33.4, zn 22.4, vdd 12.8

Among the nets above, the outputs carry the most, mainly to vss and the Miller plates. gp and gn carry 56 fF each, less than the gate capacitance of the wide input pair itself.

DC gain
-------

The configuration of the drawn op-amp runs the DC-gain deck (benches/opamp_gain.sp) under the bench name opamp_loop. It places A1, A2 and A3 with both networks, the summing-node wire cells and the real bias block, and runs a clocked transient through fourteen periods after reset and 0.2 us into the next phi1, with chop1 high and a largest step of 2 ns. That instant is A3's hold phase. Every capacitor-only node then gets a hold at the level it reached there, and the phase and chopper sources are set to the dc levels of that state, which the operating point and the AC run see. The gain of A3 is read from one AC run at the held operating point. The post script prints the gain only when every held node lies within 0.5 mV of its clocked value and every phase and chopper line sits at its frozen level, and it prints the common modes and saturation margins of each op-amp for the record.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (dB)
     - Extracted (dB)
     - Largest hold error, extracted (mV)
     - Input / output common mode of A3, extracted (mV)
   * - tt
     - 66.32
     - 66.39
     - 0.13
     - 3.84 / 4.11
   * - slow
     - 66.71
     - 66.77
     - 0.09
     - 4.56 / 4.71
   * - fast
     - 65.52
     - 65.59
     - 0.23
     - 2.79 / 2.80

The extracted columns come from the sign-off run named above. The schematic column comes from ``signoff sim signoff/opamp.toml opamp_loop --schematic --corner tt,slow,fast`` at commit c3c6d90, whose op-amp, layout and benches are those of commit 247faff. The common modes sit further from vcm than on the schematic (1.8 to 2.0 mV at slow in that schematic run), because the clock wiring still couples into the bias and CMFB reference nets (see Filter offset from one-sided clock spines). They withhold no figure.

Planted fault
-------------

A test patch draws the first xm1 finger of the upper pair row on gn. The sign-off run rebuilds the layout with it and LVS of rampf_opamp fails, with one PMOS more in the layout than in the schematic after parallel devices are merged (33 against 32 in the run named above).
