# Lane operating point after the clock buffer resize

With the resized clock buffer and the committed cells, clock_delay.sp and lane.sp at tt with wire = 1 (schematic) stopped before the transient. Gmin stepping failed as in every lane run, source stepping failed as well, and every node came out NaN. The committed lane with the same cells and codes converged.

In clock_delay.sp at tt the last stage of the buffer and the deserialiser mattered most. A last stage of 8 fins converged and one of 28 and 18 fins did not. Without the deserialiser the larger buffer converged too, which points at its latch keepers, whose DC state is set by leakage only. In lane.sp more source steps (srcsteps of 20 and 100) did not help.

A shunt of 1e10 ohm on every node lets source stepping finish. lane.sp converged at tt with 1e10 ohm at wire = 1 and wire = 2 and with 1e9 ohm at wire = 1, and failed with 1e11 ohm. Both lane decks now set rshunt=1e9 and start the deserialiser's keepers from guessed states.

With the redesigned slicer and DAC, clock_delay.sp at ff with wire = 1 (schematic) still fails its operating point, with the drawn buffer and with one of the committed sizes alike, so that failure does not come from the buffer.
