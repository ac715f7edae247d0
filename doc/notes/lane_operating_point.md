# Operating point of the whole lane

The first lane runs with the final slicer stopped before time zero with "Transient op failed, timestep too small" at tt, after dynamic gmin, true gmin and source stepping had all failed. The same decks had converged with an earlier slicer.

Swapping one cell at a time back to the earlier version in the clock-path deck at tt found three causes:
- The slicer's kickback-cancelling devices have drain and source on one node (dm or dp), and ngspice named their internal nodes as singular. Replacing them by ideal capacitors of the same gate capacitance let that deck converge. The cell still holds the devices, because the kickback and DAC figures of the slicer were tuned with them.
- ckn starts high when ckp starts low, so the two odd slicers were evaluating in the operating point. A StrongARM in evaluation is a latch with its inputs near balance. The bench's ckn now stays low until its first rising edge, half a period after ckp's first one, so every slicer starts in precharge.
- Floating precharge nodes and the many static ties. The lane decks set `.options rshunt=1e12 gminsteps=20`, and the static code inputs are tied to a separate logic supply or ground through 1 ohm instead of 45 zero-volt sources tied to the die supply. The shunt draws under a picoampere at any node.

With these, eleven of the twelve lane runs of a whole sign-off run converge. The run at tt with doubled wire loads and the tone off still fails its operating point, so the stretch rows at tt with doubled wire loads are not measured. The shorted neutralization devices are the next thing to change.

The neutralizers are now capacitors, and the slicer's matrix is no longer singular. Gmin stepping still failed in every lane deck with the new cells, also with the earlier slicer swapped back in, with no junction areas and with the CTLE's common-mode loop opened. Without the deserialiser the same deck converged by dynamic gmin stepping, which points at its clocked keepers, balanced latches that hold at the operating point. The lane decks now give the keepers' storage nodes starting guesses (bench/lane_start.sp) and set a shunt of 1 GΩ on every node. Source stepping then settles each run, including the clocked pulse runs with the data codes that failed before.

At ff that was not enough: the lane decks stopped at the operating point in every stepping mode, and ngspice named a code input node. Three changes brought every corner and wire setting back. Every demux and retiming latch of the deserialiser now has a 1-fin nmos that clears its store while the dividers are reset, so no latch sits balanced at the operating point. The static codes are tied to the logic's supply or ground through 1 kΩ, as a driver would hold them, instead of 1 Ω. In lane.sp, whose package of 0.5 Ω and 1 nH stopped source stepping at ff with the 1 GΩ shunt, the shunt is 10 GΩ with the finer spice3 gmin ramp (gminsteps=20); clock_delay.sp and the pulse decks keep 1 GΩ and the dynamic ramp. With these, all six lane runs of the sign-off run (three corners, one and two times the wire loads) converge by source stepping.

Every lane-level operating point still needed source stepping, but it came only after dynamic and spice3 gmin stepping had failed, which took about 80 CPU-s of each 85 s operating point (clock_delay.sp, tt, schematic). With gminsteps=-1 and noopiter, ngspice goes straight to source stepping: the operating points of lane.sp and clock_delay.sp at tt, ss and ff with one and two times the wire loads took 3 to 10 CPU-s and the node voltages agree with the old ones to five decimals (tt, clock_delay.sp). clock_delay.sp needed the lane deck's 1e10 ohm shunt for it at ff, where 1e9 ohm left source stepping without a solution.
