# Kickback at the sampling instant

With five slicers behind 250 Ω, the disturbance that matters is the one present when a slicer samples. The clk edge that starts one phase's evaluation also precharges the other phase, and the rising drains dm and dp of the precharging slicers couple into the shared inputs through the input devices. The input devices do not couple equally, so part of the common-mode kick turns differential, in proportion to the input.

The first slicer had 3-fin neutralization devices (gate on the opposite input, source and drain on dm or dp) and left 6.3 mV at the clk crossing with the input at the error slicer's 100 mV threshold, and 3.5 mV at a data threshold of -40 mV (kickback.sp, tt, schematic). Enlarging them to 10, 12 and then 14 fins brought the figure at the crossing to 2.2 to 3.4 mV over the corners, but that figure was too kind. The effective sampling instant lies 1 to 3 ps after the clk pin crossing, and there the precharge kick of the other phase is at its steepest. In a window from the crossing to 4 ps later, the 14-fin design showed 10.4 mV at tt and 16.1 mV at ff (kickback.sp, schematic), so kickback.sp now reports the largest excursion in that window.

The fix is a 3 kΩ resistor in series with each input of the slicer, so that each slicer's kick stays mostly on its own gates. With 2 kΩ the window figure was 2.5 mV at tt and 4.2 mV at ff, and with 3 kΩ 2.5 mV at ff. Behind 2 kΩ the neutralization still helped: 6 fins instead of 14 left 25% more at ff. The input network costs 0.1 to 0.3 dB and 2 to 5 ps at 8 GHz (AC analysis of the slicer input, tt, schematic), and that delay is part of the aperture that slicer_aperture.sp measures.

The cell in the lane now has 14-fin neutralization devices and a 3 kΩ resistor in series with each main input, which keeps each slicer's kick on its own gates. The lane bench reads 2.5 to 3.3 mV of kickback on the CTLE output with all five slicers clocked on a quiet line (kickback_mv, sign-off run, schematic). The resistors also make the input gates follow the slicer's tail during the decision while the threshold gates do not, so one DAC code moves the threshold by 2.7 to 4.2 mV over the corners instead of 2 mV (dac_lsb_mv of the blocks bench). Equal resistors in front of the threshold pair gave 1.9 mV at tt in bench/dac_lsb.sp, but that slicer has not yet passed a whole lane run.

The slicer that followed makes both pairs copies of each other, puts 3 kΩ on all four gates and neutralizes with 0.32 fF capacitors instead of MOS devices. The CTLE's output resistance is now 180 Ω. kickback.sp now drives the six slicers of the lane with PRBS data from sources behind that resistance, clocked through the lane's clock buffer, and reports the largest difference at the sampling instants between a run with the slicers clocked and one with them held in precharge, which includes the part of the kick that follows the decisions.

The PRBS bench first put the data's edges on the clock pin's edges, so each sampling instant fell 18 to 24 ps after an ideal 20 ps edge behind 180 Ω. Regressed on the bits, the difference between clocked and held runs was then -2.1 mV times the current bit and +0.8 mV times the previous one at tt: most of the 3.1 mV at tt and 3.9 mV at ff was the clocked slicers' input capacitance slowing the settling of that edge, which the clocked pulse response already carries, and not kick. In the lane the data cross half a bit away from the sampling instants, so the bench now starts its bits at the pulse run's sampling instant less half a bit. The figure is then 1.81 mV at tt (blocks bench, schematic), and 1.66 and 1.90 mV at ss and ff with the same shift applied by hand to that run's stimulus; the part that follows the previous decision is 0.12 to 0.19 mV.
