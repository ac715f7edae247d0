# Wrong operating points in the DAC bisection

dac_lsb.sp at ff first gave an INL of 1.77 LSB, with code 281 at 58.1 mV against 53.0 mV for code 231 (schematic). The threshold at code 281 was wrong. Each bisection step changed the input sources with alter and started its transient from an operating point that ngspice begins at the previous solution. In some of those points, after gmin stepping, the first driver inverter of bit 2 sat at 50 mV although its input was low, and thp - thn was 57.6 mV instead of 49.8 mV.

A shunt of 1 GΩ from every node to ground (`.options rshunt=1e9`) removed those false points at first; 1 TΩ still let one through. Once the slicer had its input resistors, false points came back at ff with the shunt in place (code 331 at 187.5 mV, against -162.9 mV at the mirror code 181), and neither noopiter nor a larger gmin helped. Starting every run cold with alterparam and reset made them rare but not absent: 2 of 247 runs at ff still started with thp - thn off by 30 mV. They disappear when the four MOS capacitors of the slicer (source and drain on one net) are taken out, and ngspice reports singular internal nodes of exactly those devices, so the capacitors leave the matrix ill conditioned.

The capacitors stay, because the kickback and INL results rest on them. dac_lsb.sp now takes, for each code, the median of three operating points at slightly different inputs as the reference thp - thn, checks the first sample of every run against it, and repeats a run that is more than 20 µV off with the input moved by 1 µV, which was enough in every case seen. A run that stays off, or references that do not lie on one line within 0.25 LSB, fail the bench. kickback.sp starts each of its runs cold as well.

With the slicer's neutralizers as capacitors the false operating points are gone, and the reference and retry logic was taken out of dac_lsb.sp. Each run still starts cold. One singular-matrix warning remained in a gmin step at tt; the deck now sets a shunt of 1 TΩ on every node, and the sign-off run counts such warnings in every bench (singular_warnings).
