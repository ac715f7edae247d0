# Tap-1 loop with doubled wires at ss

The lane bench reads the tap-1 loop off its own waveform: for every clock edge of a phase in the compared bits, the time from the slicer clock (cke or cko at the slicers) to the next change of that phase's mux output (de or do), which is also the other phase's select. Where the decision does not change there is nothing to time. Each phase gives 31 to 33 changes a run.

In the sign-off run the slowest change took 31.2 ps at tt, 43.6 ps at ss and 25.5 ps at ff, and 68.9 ps at ss with doubled wires, against the 62.5 ps of one UI (schematic). The median at ss with doubled wires is 43 ps, 4 ps above the estimated wires. Only the tail grows: the six slowest changes of each phase take 53 to 69 ps.

The slow changes are not slicer decisions on small inputs, because their samples lie 105 to 170 mV from zero. In each of them the other phase's output, the select of this mux, changed 0 to 15 ps before this phase's clock edge, against about 20 ps at ss with the estimated wires. The mux output then waits for the select, and its own change reaches the other phase late in turn, so the delay carries from bit to bit on runs of alternating decisions. The lane still decides all 127 compared bits right, since the retiming latch is transparent while its clock is high, but the loop no longer closes in one UI and a longer run could lose a bit.

The fix is in the dfe_mux (doc/notes/dfe_mux_select_path.md): the select reaches the branches through one AOI, and the
outputs are the branch nodes with no inverter after them. In a lane run at ss with doubled wires on that cell the
slowest change takes 36.9 ps (25.6 ps of slack), and tap1_loop_wire2 has left the pending list.
