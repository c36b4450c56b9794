Start-up longer than budgeted at the slow corner
================================================

The plan budgets 5 us of start-up. The filter_tone run at the typical corner settled every op-amp output common mode in 4.25 us, but at the slow corner it took 8.25 us, inside the 10 us row and well over the budget.

The cause lies in reset. While reset is held, init ties every op-amp output and input to vcm, and vcm is only a divider with decoupling. At the slow corner vcm fell to 0.10 V by the end of reset instead of 0.36 V, and every common mode starts from there once reset is released. A 6 us slice with the divider legs cut from 40 kOhm to 10 kOhm still read 0.11 V at the end of reset, though vcm then recovered within 0.5 us. The divider's impedance is therefore not the cause. A current drawn through the init ties pulls vcm down, most likely the second stages, whose gates sit at the replica level before its servo has settled.

No fix is in place yet. The divider was left at 40 kOhm per leg, and the start-up row is met at every corner run so far. The fix belongs in the op-amp's init, so that no output stage draws current through the vcm ties while reset is held.

Most of the current went away with the load-reference fix for the fast corner (see the note on the output common mode at the fast corner). The plain diode xm3r had set cm1 a few millivolts away from the loads' need, so while init held cm1 at vbn1 the first stage pushed its excess current through xig6p and xig6n, the second-stage gates sat above vrep and the output stages pulled on the vcm ties. With the resistor in the reference, the reset of a scratch copy of opamp_loop (init held for 1 us from t = 0, no supply ramp, schematic) gave these levels of vcm at the end of reset:

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd/3
     - Plain diode reference
     - Reference with resistor
   * - tt
     - 0.400 V
     - 0.330 V
     - 0.405 V
   * - slow
     - 0.360 V
     - 0.135 V
     - 0.339 V

With this change filter_tone starts up in 7.76 us at the slow corner (schematic, reltol 5e-4), 4.25 us at the typical corner and 3.75 us at the fast corner. The slow corner still missed the 5 us budget.

Latched reset state
-------------------

A nominal filter_offset run at the slow corner (no mismatch, schematic) still gave 5.26 us, with every common mode 230 mV below its final value when reset ended. A replay of its first 4 us showed why. Just after the supply ramp the loads' gate level lags, the first stage drives the second-stage gates about 20 mV above vrep, and the six output stages pull vcm from 0.29 V down to 0.12 V through their init ties. With vcm that low the replica balances at 0.12 V, vrep rises to match, and the first stage keeps the gates about 10 mV above it, so vcm stays down until reset ends and then needs about 3 us to return. Any output-stage current error is multiplied by the divider's 27 kOhm, so no size of the init switches can hold vcm while the outputs are tied to it.

The output init switches now tie the outputs to the servo's replica drain rx instead of vcm. During reset the output stages then join the replica, the servo holds their common drain at vcm by moving vrep, and no current reaches the divider. In the same replay vcm stood at 0.356 V at the end of reset (vdd/3 is 0.36 V), and the nominal slow-corner start-up fell to 2.76 us with the first op-amp. The first stage still drives a few microamperes into vrep through the gate ties, which limits how fast vrep can fall, so the outputs are released at about 0.25 V after the supply ramp has pulled them down, and the output CMFB removes the rest within about two microseconds.

With the op-amp as changed for DC gain, filter_offset gives these start-up times (nominal, no mismatch, schematic, ``signoff sim signoff/rampf.toml filter_offset --corner NAME --samples 0``):

.. list-table::
   :header-rows: 1

   * - Corner
     - offset_startup_us
   * - tt
     - 3.25
   * - slow
     - 3.76
   * - fast
     - 2.75

Common-mode ripple read as start-up
-----------------------------------

filter_tone still read 7.26 us at the slow corner, while filter_offset started up within 4.76 us at every corner and seed. The tone run of the CI of commit f355338 showed why. With the tone at the input, every op-amp output common mode ripples with the signal, by up to 4 mV at the slow corner, and the post script took each common mode's final value from the last read instant alone, which fell near a peak of that ripple. A1's common mode sat 4.5 to 5.9 mV above that instant between 6 and 8 us, but at most 4.6 mV above its mean over the last 20 kHz period. The start-up measure now takes each final value as the mean over the tone's last whole period (20 kHz in filter_tone, 100 kHz in the model bench's 25 us run), and keeps the 5 mV band. Rerun on the raw files of that CI run, the post script gives start-up times of 3.25 us (tt), 3.76 us (slow) and 2.75 us (fast), inside the 5 us budget. The 100 kHz window, which opens 5 us after start-up, then moves earlier at the slow corner, and gain_rel_db there goes from -2.981 to -2.995 dB.
