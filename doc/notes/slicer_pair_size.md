# Slicer pair size, speed and DAC linearity

With both pairs copies of each other and at the DAC's common mode, clock to q at 1 mV at ss with doubled wires was 39.7 ps for 10-fin pairs with 16-fin tails (slicer_tcq.sp, schematic, common mode 0.42 V). Larger tails did not help; larger pairs did, to 29 ps with 24-fin pairs and 32-fin tails. At ff the 24-fin pairs made the transfer expansive, though: 2.24 mV a code against 2.04 mV at tt, and 1.1 LSB of INL (dac_lsb.sp, schematic).

At the final 0.817 vdd common mode the pairs are 16 fins with 24-fin tails. A 1 mV input then gave no decision at all at ss, because the 2-fin pmos that precharge dm and dp no longer brought them back to vdd within the half cycle, and the slicer kept a memory of its last decision larger than 1 mV. Those devices and the om and op precharge devices are now 4 fins. Clock to q at ss with doubled wires is 35.3 ps at 1 mV and 28.4 ps at 10 mV (slicer_tcq.sp, schematic), above the 30 ps that the plan allows at 1 mV. Stronger output devices sped up the 10 mV case and slowed the 1 mV case. The tap-1 loop is judged in the lane runs, which decide every bit through it.

The slicer as it stands gives 32.6 ps at 1 mV and 26.4 ps at 10 mV at ss, and 35.7 and 28.8 ps with doubled wires (slicer_tcq.sp, schematic). The lane bench also times the whole loop on its own waveform (see the note on the tap-1 loop with doubled wires).
