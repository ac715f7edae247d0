# Time step and read time of the mismatch bench

The first version of bench/mismatch.sp let ngspice choose its own steps up to 5 ps. The thresholds it found were wrong by up to 14.6 mV, and one run in fourteen stopped with a collapsed time step. The local error control does not see this error, because tightening trtol to 1 with the same 5 ps limit still left 2.75 mV.

We found the thresholds of 16 slicers at code 128 by bisection to 0.016 mV with each limit on the step, in a deck of 8 samples at tt (schematic). Against a limit of 0.25 ps they moved as follows.

| step limit (ps) | largest threshold error (mV) |
|---|---|
| 5 | 14.6 |
| 2 | 2.0 |
| 1 | 0.28 |
| 0.5 | 0.06 |

The error grows with the square of the step, as for the trapezoidal rule, and it is largest on slicers whose offset is large. The bench now holds the step to 1 ps. The offset after trim does not depend on this limit to first order, since the trim and the measurement after it run at the same code and almost the same input. The offset before trim and the h1 transfer do, so we keep 1 ps rather than 2 ps, which would have saved about a third of the run time.

Each run ends 55 ps after the clock source starts to rise. At tt the thresholds read at 45 ps and at 55 ps were the same, but at ss the offsets after trim of both data slicers of a 2-sample run moved by 0.13 and 0.19 mV between the two read times. Read at 70 ps, a run of 11 samples at ss gave the same codes as the run read at 55 ps, and thresholds within 0.063 mV after trim and 0.14 mV at trim + h1, one step of the bisection (schematic). At ss about one decision in five is still within a quarter of the supply at 55 ps. The bench takes the sign of op against om, which no longer changes by then, and prints the count of such decisions as unsettled_decisions.
