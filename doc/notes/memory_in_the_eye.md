# The slicer's memory in the statistical eye

## Failure

The statistical eye took the slicer's memory as a loss at its worst sign on every sample, while in the lane it is a
term on the slicer's own decision two UI earlier on its phase. On the board trace at 24 dB at ss (h−1 to h2 of
11.2, 79.3, 36.0 and 11.0 mV, a tail falling by 0.8 a UI assumed, tap-2 step 1.18 mV, memory 4.6 mV, 13 mV rms) the
tap-2 sweep put the optimum at code 9, where the model's bit-by-bit run (4 million bits, seed 21) counts its fewest
errors at code 5 (259, 210, 221, 314 and 516 errors at codes 3, 5, 7, 9 and 11).

The first change placed the memory on the slicer's own decision and, as the plan had it, at its worst sign only
where that decision can be wrong. The selected slicer's own decision on bit n−2 is the lane's decision where b[n−3]
selected it then, and the unselected decision of a slicer that expects the other h1 elsewhere. In this case that
unselected decision sits 7 to 18 mV from its threshold and is wrong about one time in five, so a quarter of the
samples took the memory at its worst sign. The expected errors at codes 3 to 11 came out 945, 660, 523, 515 and 637
against the run's 259 to 516, and the optimum stayed at 9.

## Fix

Where the slicer's own earlier decision can be wrong, the eye weights the two signs of the memory by the chance that
it was right or wrong. That chance comes from the samples of bit n−2 that share b[n], b[n−1], b[n−2] and b[n−3] with
bit n, at the unselected threshold, with the memory there at its worst sign. The expected errors at codes 3, 5, 7, 9
and 11 are now 285, 228, 239, 320 and 485 against the run's 259, 210, 221, 314 and 516, and the sweep's optimum is
code 5 (model, tests/test_model.py, test_memory_moves_the_tap2_optimum_as_the_bits_do).

The burst recursion still takes the memory at its worst sign on every window, since inside a burst the slicers' own
earlier decisions are not followed, which lengthens its bursts.

## Cost

Splitting each class by b[n−2] and b[n−3] and taking the samples of bit n−2 made one model summary at ss (the
clean-clone run's clocked pulse, memory 0.22 mV) take 22 s against 10 s with no memory.
