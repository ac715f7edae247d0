# Tap 2's tail and the CTLE's bias in the clocked pulse

## Failure

The CTLE's common-mode loop takes tap 2's tail current out of the CTLE's own tails, so the CTLE's gain follows the
tap-2 code. At ss ctle_ac.sp gives a boost of 8.07, 8.31 and 8.93 dB and a DC gain of -6.09, -6.42 and -7.54 dB at
codes 0, 10 and 63 (scratch runs of the deck with the tap's code and bias as below, schematic). The clocked pulse and the CTLE's AC response that feed the
model were taken with the tap's tail off, at code 0, while the lane runs at the trained code.

## Fix

The clocked pulse's two runs and a second ctle_ac.sp run now carry tap 2 at the code that training is expected to
find, with its bias from the front end and both retimed decisions held low. Held decisions steer the whole tail to
one side, so the tap's term is a constant. The run with the bit and the quiet run carry the same constant, so their
difference keeps the channel's own h2, the model still applies c2 itself, and the lane's fitted cursors are still
compared after the tap's known term is added back. The quiet run's level carries the held term as well, and the
bench takes it out as the code times the step at code 8 (the model's own c2) before that level becomes the slicers'
offset.

Training needs the model of the clocked pulse, so the code comes first, from the pulse with the slicers held: the
code that cancels the held pulse's h2 at the sampling instant, h2 / ((1 - r) step), with the step and the residue r
of the tap-2 bench. Training then runs on the clocked pulse taken at that code. Where it lands more than one code
away, the bench takes the pulse and the AC once more at the trained code and trains again on them. The bench prints:

| figure | meaning |
|---|---|
| tap2_estimate_code | zero-forcing code from the held pulse |
| tap2_pulse_code | code of the clocked pulse and the AC that the model uses |
| tap2_pulse_gap | trained code less that code, in codes, unsigned |
| tap2_pulse_retakes | 1 where the pulse was taken again at the trained code |
| ctle_boost_tap2_db, ctle_dc_tap2_db, ctle_gain_8g_tap2_db | the AC at tap2_pulse_code; the model's noise at the slicer input follows ctle_gain_8g_tap2_db |
| pulse_h0_code0_mv, pulse_h1_code0_mv | the clocked pulse at code 0, same instant (blocks bench) |
| tap2_held_term_mv | quiet-line level at the code less that at code 0 (blocks bench) |

ctle_boost_db and ctle_dc_db stay at code 0, where the boost is lowest, so the boost row reads the worst case over the
tap's codes at both wire loads.

We took the held pulse's zero-forcing code rather than a first training pass on a model of the held pulse. It needs
no run, and on the 14 dB channel it lies within one code of the trained code at every corner. A training pass costs
4 to 8 CPU-s at every one of the nine places where the bench trains, and a retake about 40 CPU-s where it happens.
The code can differ by one from the trained one, since sign-sign adaptation on PRBS7 data settles one or two codes
from the zero-forcing code (doc/notes/tap2_training_pattern.md). At ss one code moves the DC gain by about 0.03 dB
(0.33 dB from code 0 to code 10).

## Figures

Blocks benches after the change (`signoff sim signoff/falrake.toml blocks --corner C`, schematic, estimated wires).
The figures at code 0 are the clocked pulse of the same bench at code 0 and the same instant; the tt pulse is at
code 0 already. The lane benches at both wire loads trained to the same codes.

| figure | tt | ss | ff |
|---|---|---|---|
| zero-forcing code from the held pulse / trained code / gap | 0 / 0 / 0 | -2 / -3 / 1 | 5 / 5 / 0 |
| CTLE boost at code 0 / at the pulse's code (dB) | 8.73 / 8.73 | 8.07 / 8.13 | 8.21 / 8.32 |
| CTLE DC gain at code 0 / at the pulse's code (dB) | -6.21 / -6.21 | -6.09 / -6.16 | -6.50 / -6.61 |
| clocked pulse h0 at code 0 / at the pulse's code (mV) | 134.4 / 134.4 | 142.8 / 144.0 | 113.1 / 113.3 |
| clocked pulse h1 at code 0 / at the pulse's code (mV) | 9.2 / 9.2 | 16.7 / 15.9 | 9.7 / 8.8 |
| held term on the quiet line, measured / code times the step (mV) | - | -2.25 / -2.36 | 4.91 / 5.00 |

No retake happened at any corner. To run the retake, a scratch copy of the blocks bench at ss took the pulse again
at every gap: at code -3 it gave h0 143.7 against 144.0 mV at -2, h1 15.8 against 15.9 mV and a boost of 8.16
against 8.13 dB, training found -3 again, and the retake took 41 CPU-s (pulse runs, AC and training). So one code
moves the pulse by about 0.2 % in h0, and the rule of one code is kept. The held term has the sign and about the size that the offset correction
assumes. h1 moves by more than the change of gain would suggest (0.8 mV at ff). At the h1 instant the single-bit
pulse lies near the odd data slicers' thresholds, where the held term also moves their decisions and so their kick;
we did not separate the two parts. The lane-fitted h1 lies within 1.5 % of the pulse's at ff (lane bench,
schematic).

## Run time

Where the pulse's code is not 0, every bench that takes the clocked pulse runs ctle_ac.sp once more (4.7 to
6.3 CPU-s in the runs above), and the blocks bench runs the clocked pulse at code 0 as far as h5 (9.1 and 9.6 CPU-s
at ss, 11.3 and 9.8 CPU-s at ff). At tt, where the code is 0, nothing is added. On the 14 dB channel that is about
24 and 27 CPU-s in the blocks benches at ss and ff and 5 to 6 CPU-s in each of the four lane benches at ss and ff. The held pulse now stops 0.6 ns after the flight instead of 0.9 ns, since
nothing reads it past h3; at tt its run took 9.9 CPU-s instead of 11.9 with the same figures to the last digit
(scratch runs of the lane bench's deck).
