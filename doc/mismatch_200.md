# Mismatch bench with 200 samples

`make mismatch200` runs bench/mismatch.py at tt with 200 seeded samples (seeds 0 to 199, 15 mV sigma of threshold mismatch on each of the 114 FinFETs of a slicer with its DAC) and writes its figures to build/mismatch200/result.txt. CI runs the same bench with 32 samples at every corner. The figures below come from one such run of the schematic at tt on 41f927e (the slicer with one tail and 4 fF on its integration nodes, the error level on the side away from its trim), 2,345 CPU-s and 15 minutes on three threads.

| figure | value | limit or budget |
|---|---|---|
| worst slicer offset after trim, over 400 slicers (mV) | 2.09 | at most 10 (row) |
| worst slicer offset before trim (mV) | 128.9 | |
| standard deviation of the offset before trim (mV) | 35.2 | |
| trims, data and error slicers (codes from mid-scale) | -65 to +46 | |
| error slicers on the mirrored side | 99 of 200 | |
| worst h1 through the error slicer's levels, applied to a data slicer (LSB) | 1.39 | within 1 (missed) |
| samples whose h1 transfer is more than 1 LSB out | 22 of 200 | |
| error slicers that clip before their level | 0 | 0 |

Every offset after trim is negative, since the bisection keeps the highest code whose majority says the threshold lies below the input. No error slicer clips, since a trim above mid-scale takes the level below it (doc/notes/error_level_side.md). The h1 transfer misses on 22 samples. On 21 of them the difference of the two levels lies between 14.0 and 15.0 codes or between 17.0 and 17.3 codes, so h1 rounds to 7 or 9 codes where 8 give 16 mV, and the remaining spread of the code weight between the two slicers carries the error past 1 LSB (doc/notes/slicer_shared_tail.md). It stands in signoff/pending as dac_h1_transfer.

The run before these changes, with separate tails for the two pairs, gave 12.2 LSB at worst with 145 of 200 samples out, and 11 error slicers clipping.
