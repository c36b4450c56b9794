* rampf_summing_wire: wire from a capacitor array to its op-amp's summing nodes
.subckt rampf_summing_wire sump sumn vss
* about 150 um of metal each, array edge to the pair's chopper
cwp sump vss 25f
cwn sumn vss 25f
.ends rampf_summing_wire
