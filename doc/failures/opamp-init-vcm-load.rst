Init current into the common-mode divider
=========================================

While init ties every op-amp output to vcm, any difference between the second-stage currents flows into vcm, whose source resistance is about 27 kOhm. In opamp_loop at tt the first cut (second-stage gate from a diode replica) put 0.57 uA per output into vcm and pulled it to 0.31 V, and a later cut with a 40 uA tail found an operating point with vcm at 0.70 V and the input pairs starved. Two causes were found. The first-stage load reference used a 2 um finger against the loads' 4 um fingers, which made the loads sink 7% more than the pair gave, and the diode replica of the second stage sits at its own gate voltage rather than at vcm. The loads and their reference now use equal 2 um fingers, and a small servo sets the replica gate so that the replica output stage balances with its drain at vcm. A diode copy would sit at the gate level that its own current needs, and in opamp_loop that level lies 4 mV, 93 mV and 97 mV from vdd/3 at tt, slow and fast (gate_level_v of 0.396 V, 0.453 V and 0.343 V, ``signoff sim signoff/rampf.toml opamp_loop --corner NAME`` at commit 4cad323, extracted op-amp). The output stage would then need another current at vcm, and init would push the difference into vcm. With vcm forced to vdd/3 the three op-amps then draw 2.3 uA from it in total, and in the clocked run vcm sags to 0.34 V during reset instead of 0.31 V or 0.70 V.
