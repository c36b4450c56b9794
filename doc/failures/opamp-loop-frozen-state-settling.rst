Frozen state not settled at the slow and fast corners
=====================================================

With ten clocked periods and 1.3 us in the frozen phase, opamp_loop found its operating points at the slow and fast corners but refused most figures, because the common modes missed the 5 mV check (schematic).

At the slow corner the clocked transient had not recovered from reset. While init is asserted each output is tied to vcm, and the first stage pushes about 0.12 uA through the init switch that ties its second-stage gate to vrep. The gate then sits about 3 mV above vrep, each output stage sinks about 1 uA more than it sources, and the six outputs pull vcm from 0.36 V down to 0.136 V through the divider. After reset vcm needs about 3 us to return, and A2's summing nodes were still 14 to 22 mV above vcm when the clocks stopped. With fourteen clocked periods every common mode at slow ends within 2.5 mV of vcm (A1, A2 and A3 in both phases, measured in a scratch deck at slow).

At the fast corner the frozen nodes drift by leakage through the open CMFB and summing-node switches. The output common mode fell from -4.8 mV at the last phase edge to -7.8 mV after 1.3 us. The holds are now sampled 0.2 us after the last phase edge, which is more than the op-amp's own settling time at the slow corner.

The reset current into vcm was a property of the op-amp's init scheme and also lengthened the whole filter's start-up at the slow corner. It went away when the output init ties were moved from vcm to the servo's replica drain (see Start-up longer than budgeted at the slow corner).
