# Mux delay measured from a closed latch

The first mux prototype deck gave 44 ps from qp to d at tt and 56 ps at ss (schematic). qp moved 20 ps before the cke edge, while the retiming latch was still closed, so the figure was the wait for the latch to open plus its clock-to-output delay.

The decisions in mux_delay.sp now move 25 ps after the cke edge, as a slicer output does, and the same cell gives 9.9 ps at tt (schematic, mux_delay.sp).
