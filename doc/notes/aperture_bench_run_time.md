# Run time of the aperture bench with the lane's clock load

Clocked through the clock buffer with every clock load of the lane as real cells, slicer_aperture.sp took 546 s at ss (schematic) against 32 s with the bare 50 ohm clock. The blocks bench runs it at every corner.

cko and ckd reach the slicer's clock only through the buffer, so capacitors now stand for their cells, at the charge into those pins over one edge in ckbuf.sp at ss divided by the supply. cke keeps its two other slicers and two muxes as real cells. The bisection takes 11 steps instead of 14, which leaves 0.06 ps of resolution. With the slicer of that time the figure moved from 17.61 to 17.62 ps and the run took 135 s at ss.

The redesigned slicer raised the cko load from 7.3 to 10.6 fF, and the capacitor follows it. The bench then gives 15.95 ps in 155 s at ss (schematic).

Each bisection step used to integrate with a largest step of 0.2 ps, the print step. Allowing 1 ps lets the solver take long steps between the edges: at tt the bench took 59 CPU-s instead of 178 s and gave 12.83 ps against 12.79 ps (slicer_aperture.sp, schematic). With 2 ps it took 49 s and gave 12.92 ps, so we kept 1 ps.
