# Kickback at the sampling instant

With five slicers behind 250 Ω, the disturbance that matters arrives at the sampling instant. The clk edge that starts one phase's evaluation is the edge that precharges the other phase, and the rising drains couple into the inputs through the input devices. The first neutralization devices (3 fins, gate on the opposite input, source and drain on dm or dp) left 6.3 mV at the sampling instant with the input at the error slicer's 100 mV threshold, and 3.5 mV at a data threshold of -40 mV (kickback.sp, tt, schematic). The disturbance grows with the input and shrinks the input seen at the sampling instant, so it acts like a gain loss of 5 to 9%.

Raising the neutralization devices to 10 fins cancels most of it: 2.8 mV at tt, 2.7 mV at ss and 2.2 mV at ff at the sampling instant (kickback.sp, schematic). The excursion between sampling instants grows instead, to 16 to 25 mV differential and 34 to 48 mV common mode, and has died out about 15 ps later. Clock to q is not slower.

The cell in the lane now has 14-fin neutralization devices and a 3 kΩ resistor in series with each main input, which keeps each slicer's kick on its own gates. The lane bench reads 2.5 to 3.3 mV of kickback on the CTLE output with all five slicers clocked on a quiet line (kickback_mv, sign-off run, schematic). The resistors also make the input gates follow the slicer's tail during the decision while the threshold gates do not, so one DAC code moves the threshold by 2.7 to 4.2 mV over the corners instead of 2 mV (dac_lsb_mv of the blocks bench). Equal resistors in front of the threshold pair gave 1.9 mV at tt in bench/dac_lsb.sp, but that slicer has not yet passed a whole lane run.
