# Operating point of the whole lane

The first lane runs with the final slicer stopped before time zero with "Transient op failed, timestep too small" at tt, after dynamic gmin, true gmin and source stepping had all failed. The same decks had converged with an earlier slicer.

Three things were found, by swapping one cell at a time back to the earlier version in the clock-path deck at tt:
- The slicer's kickback-cancelling devices had drain and source on one node (dm or dp), and ngspice named their internal nodes as singular. They are now ideal capacitors of 0.3 fF, the gate capacitance of those devices at mid swing, from each input to the opposite drain node.
- ckn starts high when ckp starts low, so the two odd slicers were evaluating in the operating point. A StrongARM in evaluation is a latch with its inputs near balance, and no stepping mode found its solution with the new auxiliary pair. The bench's ckn now stays low until its first rising edge, half a period after ckp's first one, so every slicer starts in precharge.
- Floating precharge nodes and the many static ties. The lane decks set `.options rshunt=1e12 gminsteps=20`, and the static code inputs are tied to the die supply or ground through 1 ohm instead of 45 zero-volt sources. The shunt draws under a picoampere at any node. With the shunt alone, the run with the tone off still failed at tt, and so did the run at tt with doubled wire loads.

With these the operating point converges at tt, ss and ff, and the clocks still run from the start of the transient.
