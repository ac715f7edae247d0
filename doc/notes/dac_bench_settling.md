# Settling measure of dac_lsb.sp

The first settling run stopped the slicer clock to save time. The transient then aborted at the code step with "timestep too small" at tt (dac_lsb.sp, schematic): with clk held low the output keeper started at its balanced point, where q and qb both sat at 0.33 V, and the step pushed it off. The run now keeps the slicer clocked.

With the clock running, the limit of half an LSB was first checked against thp - thn at every time step. At code 384 the kickback ripple inside each cycle reaches 3 mV peak to peak at tt and 5 mV at ff, larger than the 1 mV bound, so the result was the length of the window (24.9 ns). The bench now reads thp - thn once a cycle, at the clk pin crossing, which is the value that the slicer uses, and reports the ripple apart as dac_kick_mv.
