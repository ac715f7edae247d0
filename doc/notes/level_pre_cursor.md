# The data level and the pre-cursor

## Failure

Once the far end trained on PRBS15, the logic bench's case error_level_above_mid failed on the ss line model: the
level L++ came out at 82 codes with the error slicer's trim at +2 and at 84 with it at +60, two codes apart against
the bench's one. Both trainings ended done, with h1 and tap 2 within a code of their optima.

The levels were adapted on every even sample whose own bit and previous bit fit the level (1 and 1 for L++), so the
next bit was free. Through h−1 (6.7 mV at ss) it splits those samples into two humps 13.5 mV apart, each about 1 mV
wide, at 81.3 and 88.3 codes. Sign-sign votes balance at any level between the humps, so the level wandered over
some 4 codes and stopped wherever the last dither left it. On PRBS7 the case passed because the 127-bit period gives
one fixed set of votes; the same dead band was there.

## Fix

The level's votes now take only samples whose next bit repeats their own (pattern 1, 1, 1 for L++ and its mirror).
The pre-cursor then adds to the level instead of splitting the samples, and L++ is h0 + h1 + h−1. h1 is half the
difference of the two levels, so h−1 drops out of it, and the tap-2 votes use the same samples. The error slicer's
level lies h−1 higher, so the blocks bench's level room and h1 transfer and the mismatch bench's levels take h0 + h−1
(150 mV at ss in the mismatch bench, against 140 before).

Each level now sees a quarter of the even samples instead of half, which did not lengthen training beyond its bound.
On the same model the case gave L++ of 87 codes at both trims, against (145.8 + 16.2 + 6.7) mV / 1.91 mV = 88.3 codes
(logic bench, error_level_above_mid and training_ss).
