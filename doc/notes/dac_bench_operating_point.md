# Wrong operating points in the DAC bisection

dac_lsb.sp at ff first gave an INL of 1.77 LSB, with code 281 at 58.1 mV against 53.0 mV for code 231 (schematic). The threshold at code 281 was wrong. Each bisection step changes the input sources with alter and starts its transient from an operating point that ngspice begins at the previous solution. In some of those points, after gmin stepping, the first driver inverter of bit 2 sat at 50 mV although its input was low, and thp - thn was 57.6 mV instead of 49.8 mV.

A shunt of 1 GΩ from every node to ground (`.options rshunt=1e9`) removes the false points; the same sweep then gives 49.86 mV at every step. It moves the ladder voltages by about 0.01 mV. dac_lsb.sp and kickback.sp, which both start many transients after an alter, carry the option. A shunt of 1 TΩ still let one false point through.
