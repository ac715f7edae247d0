# Threshold gain of the slicer under mismatch

The mismatch bench trims every slicer to within 3.1 mV, but the threshold that one DAC code buys differs from slicer to slicer. Over the 32 seeded samples at tt, the data slicers trimmed by 10 codes or more moved by 1.64 to 3.10 mV a code between mid-scale and their trim code (mean 2.08 mV, standard deviation 0.41 mV), and the error slicers by 1.07 to 2.91 mV a code between their two levels (schematic).

h1 is measured in the error slicer's codes and applied in the data slicer's, so the two gains must agree. Under this mismatch they do not. With h0 = 140 mV and h1 = 16 mV, the h1 code came out between 5 and 15, and the data slicer's threshold moved by 10.7 to 30.8 mV for the 16 mV it needs. The transfer error is 7.4 LSB at tt, 7.8 at ss and 6.8 at ff, and 24 of the 32 samples at tt are more than 1 LSB out (dac_h1_transfer_lsb, schematic). The specification's trim step is 2 mV and the plan allows 1 LSB. The run of 200 samples at tt gives the same picture: 145 samples more than 1 LSB out, the worst by 12.2 LSB, and data-slicer steps from 1.44 to 3.11 mV a code (schematic).

## Cause

The gain follows the two tail devices, and nothing else in the slicer or the DAC moves it much. We shifted single groups of devices by 15 mV in a run of its own at tt (schematic) and measured the threshold at codes 128, 160 and 192.

| devices shifted by 15 mV | step at mid-scale (mV a code) |
|---|---|
| none | 2.02 |
| both threshold-pair devices, either sign | 1.99 to 2.06 |
| both input-pair devices, either sign | 1.99 to 2.06 |
| threshold-pair tail | 1.76 to 2.36 |
| input-pair tail | 1.75 to 2.35 |
| the 32 DAC devices, seeded at random | 2.02 |

Each pair has its own tail, driven by the clock, and we take the cause to be that the pairs integrate while the tails are still turning on. A tail offset then changes the share of current that the threshold pair carries, and with it the weight of every code. The trim cancels the offset at one code but leaves the gain. Two independent tails of 15 mV sigma give a gain spread of about 20 %, as the bench found.

## Consequence

- The row on the slicer offset after trim holds at every corner, since the trim works on each slicer's own gain.
- h1 through the error slicer does not land within 1 LSB of the h1 that the data slicers need. The lane's training would set the ±h1 slicers by up to 7.8 LSB (15.6 mV) off at ss.
- The error slicer's reach also varies. At tt and ss two of the 32 error slicers clipped at code 255 before reaching h0 + h1 (level_clips), and 11 of 200 at tt, which would raise clip and fail training.

The figures above are those of the slicer with separate tails. The slicer now has one tail for both pairs, which the CTLE's common-mode loop allows, since it holds the input pairs at the DAC's common mode (see the note on one tail for the input and threshold pairs). The h1 transfer is smaller but still misses 1 LSB, and the error slicer's level now lies on the side of mid-scale away from its trim, so that it no longer clips (see the note on the side of the error level).
