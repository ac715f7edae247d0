# Driver resistance in the R-2R ladders

The first ladders had 2-fin rvt inverters driving 200 kΩ legs. Code 256 gave thp - thn = -2.0 mV at tt instead of zero, and the step at the mid-scale carry was -2.7 LSB at tt and far worse at ss (schematic, operating point sweep of the DAC alone). The driver on-resistance of about 2.5 kΩ sits in every leg but in none of the series resistors, so the MSB weighs less than half the scale.

The drivers are now 8-fin lvt inverters, about 0.7 kΩ, and each leg resistor is 2R less 720 Ω, so that a leg with its driver is 2R again. The residual at code 256 is under 0.25 mV referred to the input at every corner, and the worst carry step is -0.3 LSB (dac_lsb.sp, schematic).

With R = 100 kΩ the 30 fF filter settled in 18.1 ns at ss after a 256-code step, too close to the 20 ns limit. R is now 75 kΩ, which gave 13.9 ns at ss. The pull-up, first 203 kΩ for a full scale of 0.73 vdd, became 170 kΩ (0.69 vdd) when the threshold side of the slicer grew, and the settling time at ss is 13.5 ns (dac_lsb.sp, schematic).

The DAC is now an 8-bit ladder with R = 50 kΩ and 28.9 kΩ pull-ups (see thr_dac_common_mode.md), with 120 fF on each output returned to vdd, so that the DAC's common mode follows the supply at the tone frequency as the CTLE's does.
