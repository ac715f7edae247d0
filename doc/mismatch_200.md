# Mismatch bench with 200 samples

`make mismatch200` runs bench/mismatch.py at tt with 200 seeded samples (seeds 0 to 199, 15 mV sigma of threshold mismatch on each of the 116 FinFETs of a slicer with its DAC) and writes its figures to build/mismatch200/result.txt. CI runs the same bench with 32 samples at every corner. The figures below come from one such run of the schematic at tt, 2,216 CPU-s.

| figure | value | limit or budget |
|---|---|---|
| worst slicer offset after trim, over 400 slicers (mV) | 2.91 | at most 10 (row) |
| worst slicer offset before trim (mV) | 119.5 | |
| standard deviation of the offset before trim (mV) | 34.9 | |
| worst h1 through the error slicer's codes, applied to a data slicer (LSB) | 12.2 | within 1 (missed) |
| samples whose h1 transfer is more than 1 LSB out | 145 of 200 | |
| error slicers that clip at code 255 before h0 + h1 | 11 | 0 (missed) |

Every offset after trim is negative (mean -1.07 mV), since the bisection keeps the highest code whose majority says the threshold lies below the input. The two misses come from the threshold pair's gain, which follows the mismatch of its own tail (doc/notes/slicer_threshold_gain_mismatch.md). Both stand in signoff/pending.
