Operating point lost when a common-mode control node was grounded
=================================================================

The common-mode loops of opamp_loop were first read by switching a 1 mOhm resistor from each CMFB control node to a 1 F capacitor, which holds the node at AC ground. Every AC analysis solves the held operating point again, and each such switch changed the matrix that it solves. At tt the case with A3 in the frozen phi2 and chop1 state then lost its operating point after the first-stage control node was grounded. Dynamic gmin, true gmin and source stepping all failed, the AC analysis stopped on node ibias1, and the twelve cases took 544 s of CPU time.

The control nodes now keep their topology. A current source drives each control node in a run of its own, and the impedance with the node held is formed from the two runs by superposition (the port impedance less the product of the two transfer impedances over the control node's own impedance). On the tt raw files of A1 and A2 this gives the same margins as the grounded node to 0.01 degree. The deck also sets noopiter, because the default first spends 100 plain Newton iterations that never converge on this circuit before gmin stepping finds the point. An operating point then takes about 0.25 s at tt instead of 0.7 to 0.9 s.

With both changes every AC analysis found its operating point at tt, slow and fast with no ngspice error, and the bench took 191 s of CPU time at tt (schematic, ten clocked periods).

Later, the clocked lead-ins of opamp_loop, opamp_gain and noise were given a largest step of 10 ns in place of 2 ns to save CPU time. opamp_loop and noise printed the same figures to 0.01 at every corner, and opamp_gain did at the fast corner. In the CI run of commit f355338, though, the held operating point of opamp_gain at the slow corner failed every gmin and source stepping method and then the transient operating point (timestep too small, trouble with node iref), so the drawn op-amp's configuration ended in SIGNOFF FAIL. The only change was the coarser lead-in, which moves the last point from which the holds are taken, and no further cause was sought. opamp_gain went back to its 2 ns step, with which it gave 66.77 dB at the slow corner with no ngspice error (``signoff sim signoff/opamp.toml opamp_loop --corner slow,tt,fast``, extracted op-amp).
