# Operating point of the loaded clock buffer

After the retiming flop was fixed, ckbuf.sp failed at tt before its transient started (schematic). Newton, dynamic gmin stepping, true gmin stepping and source stepping all failed, and the last node voltages were NaN. The same cells had converged in that deck before, and the logs of deser.sp and div_reset.sp showed that they too had needed source stepping to find their points.

The deserialiser, the muxes and the synchroniser hold many stack nodes between two devices that are both off, and many keeper loops with two stable states. Their conductance to the rest of the circuit is only leakage, so the DC matrix is poorly conditioned and the result depends on the starting guess. In ckbuf.sp at tt a shunt of 1 GΩ on every node (rshunt) made the point converge, 10 GΩ failed again and 100 GΩ converged, so a shunt gives no dependable fix.

Every bench of the clocking and deserialiser cells now starts its transient from uic. The clocks are defined from time zero, in ckbuf.sp and deser.sp the dividers are held in reset until div_rst falls, and every node has settled long before the first measurement at 300 ps or later. div_reset.sp gives an initial condition to every divider, synchroniser and clock buffer node that could clock or reset a divider, so each start begins in the state it names.
