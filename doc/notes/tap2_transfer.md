# The tap-2 transfer from operating points

## Failure

The tap-2 DAC compresses. At ss the step from code 0 to 1 is 1.40 mV and the step from 62 to 63 is 0.51 mV, and the
term at code 63 is 50.5 mV where the code times the step at code 8 gives 74.2 mV. The model took the term as the
code times that step, which is 46 steps too large at code 63.

## Fix

tap2_transfer.sp holds the clocks and decisions still and reads the term from operating points: cke low and cko high
pass de to the pair, and for each code half the fall of the differential CTLE output as de rises is the term. The
codes come from the stimulus, so one deck serves the transfer and any later check. The blocks bench runs it at codes
1, 8, 16, 32, 48 and 63, each with its two neighbours (17 codes with code 0), wherever it runs the tap-2 runs, and
prints the term and the step at each of those codes. The step at a code is the slope between its two neighbours, and
at code 63 the slope from code 62. The model (tap2_weights) interpolates with a not-a-knot cubic spline through the
terms and a zero term at code 0, and the blocks bench measures the term again at the trained code and its neighbours
after training.

| figure | meaning |
|---|---|
| tap2_term_C_mv | term at code C (1, 8, 16, 32, 48, 63), positive sign |
| tap2_step_at_C_mv | step at code C from its neighbours |
| tap2_term_trained_mv | term measured at a trained code (tap2_trained_start and tap2_trained_read) |
| tap2_term_interp_mv | term at that code from the spline |
| tap2_step_trained_mv | step at that code from its neighbours |
| tap2_term_interp_error_lsb | spline less measured term, in steps at that code |

Three choices keep the deck cheap.

- The slicers and threshold DACs of ctle_load are left out. Their gates draw no current from the CTLE output at DC,
  and at tt the terms at codes 8 and 63 were the same to six figures with them in, at seven times the cost.
- Each operating point goes straight to gmin stepping (noopiter), since Newton from the start failed at every code.
  That took a third off the run with the same terms to six figures.
- Only the positive sign is run. The sign swaps which decision turns the pair, so a negative code holds exactly the
  levels of its magnitude with the decision turned. The deck gave the same terms at both signs to six figures at tt,
  and it cannot show the asymmetry that the transient runs show.

## Static against transient

The transient figures are those of tap2.sp (tap2_step_mv times 8 and tap2_range_mv, window means less the still
run). Both decks ran on their own at each corner with the estimated wires (schematic). The static term lies a little
below the transient one at every corner, by less than a tenth of a step.

| corner | code 8, transient / static (mV) | difference (steps) | code 63, transient / static (mV) | difference (steps) |
|---|---|---|---|---|
| tt | 9.442 / 9.424 | -0.015 | 59.004 / 58.945 | -0.091 |
| ss | 9.452 / 9.427 | -0.022 | 50.581 / 50.548 | -0.065 |
| ff | 7.994 / 7.982 | -0.012 | 59.298 / 59.236 | -0.076 |

## Transfer at each corner

tap2_transfer.sp as the blocks bench runs it, on its own (schematic, estimated wires).

| corner | term at 1 / 8 / 16 / 32 / 63 (mV) | step at 1 / 8 / 16 / 32 / 63 (mV) |
|---|---|---|
| tt | 1.226 / 9.424 / 18.600 / 35.410 / 58.945 | 1.187 / 1.166 / 1.125 / 0.961 / 0.645 |
| ss | 1.396 / 9.427 / 18.116 / 32.541 / 50.548 | 1.207 / 1.134 / 1.028 / 0.771 / 0.510 |
| ff | 1.011 / 7.982 / 15.923 / 31.564 / 59.236 | 0.999 / 0.996 / 0.989 / 0.962 / 0.811 |

Bit 0 is heavier than half of bit 1. Every step into an odd code is about 0.17 mV above a smooth fit of the steps at
ss (0.05 at tt, 0.01 at ff), and every step into an even code as much below it. The centred step averages one of
each.

## Interpolation

tap2_trained_read at four codes (spline less measured, in steps):

| corner | code 5 | code 12 | code 24 | code 45 |
|---|---|---|---|---|
| tt | +0.008 | -0.014 | -0.008 | +0.133 |
| ss | +0.048 | -0.079 | +0.060 | -0.320 |
| ff | +0.004 | -0.007 | +0.012 | -0.099 |

The same deck run at every code from 0 to 63 gives the largest error over codes 1 to 63. The spline holds within
0.5 steps on the five codes, but with little room at tt, and the choice of interpolation matters as much as the
codes.

| interpolation | tt | ss | ff |
|---|---|---|---|
| spline, codes 1, 8, 16, 32, 63 | 0.40 (code 54) | 0.33 (code 49) | 0.14 (code 53) |
| spline with code 48 added | 0.12 | 0.25 | 0.03 |
| straight lines, the five codes | 2.1 | 2.5 | 0.8 |
| straight lines with code 48 added | 0.6 | 0.8 | 0.3 |
| natural spline, the five codes | 0.78 | 0.76 | 0.47 |

Code 48 is therefore measured as well. It costs three more codes, about 0.4 CPU-s, and leaves room for the
difference from the transient figures.

## Run time

In the blocks bench at tt (`signoff sim signoff/falrake.toml blocks --corner tt`, schematic) the transfer run took
3.1 CPU-s at the estimated wires and 2.8 CPU-s at doubled wires, beside the bench's other runs, and printed the
figures above to the last digit at both loads, since the wire loads are capacitors. On its own it took 2.0 CPU-s at
tt, 2.1 at ss and 3.4 at ff on a shared machine, about 0.07 CPU-s for each of its 28 operating points. A run at a
trained code and its neighbours took 0.3 to 1.1 CPU-s.
