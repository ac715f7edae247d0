# Common mode of the threshold DAC

A threshold path that tracks the input path needs both pairs of the slicer at the same common mode, so the DAC's output common mode has to equal the CTLE's. The ladder DAC is ratiometric to the supply, and its top code drives thp to vdd at most. A linear DAC of 2 mV a code therefore cannot put its common mode above vdd less half its single-ended span. With the 9-bit range of the plan (±512 mV differential) that is vdd − 0.256 V, 0.634 vdd, and the CTLE's output had to come down to it.

That first version worked as a DAC: 2.03 mV, 1.93 mV and 2.24 mV a code at tt, ss and ff, with 0.6, 0.3 and 1.1 LSB of INL (dac_lsb.sp, schematic, 24-fin pairs). It cost elsewhere. The slicer at a 0.42 V common mode needed 29 to 40 ps from clock to q at 1 mV at ss with doubled wires (slicer_tcq.sp, schematic), and a review of the changed plan showed that at ss a long run drives the CTLE's input pair into triode, since its drains then sit only 30 to 60 mV below its gates. The 9-bit range was also partly fictitious, because the slicer follows its threshold linearly only to about ±260 mV.

All five DACs are now 8-bit R-2R ladders with a span of ±256 mV, which holds the error slicer's level with room for trim. The common mode rises to vdd − 0.128 V, 0.817 vdd (572 mV at tt, 543 mV at ss, 600 mV at ff), and the CTLE's common-mode loop holds its output there.
