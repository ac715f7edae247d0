# Sampling instant on the 24 dB trace

## Failure

In the stress mode the lane's sampling instant lies 3.6, 3.0 and 3.9 ps after the main cursor's peak at tt, ss
(doubled wires) and ff (sampling_error_ps, lane bench of signoff/falrake_stress.toml, clean-clone CI run of ec94f73,
schematic), against the plan's ±2 ps. On the specification's channel the same bench gives 1.1, 0.4 and 1.8 ps. Every
stress row is met, and the model's timing margin at 1e-12 is 8.6, 9.4 and 6.9 ps, on the late side: the horizontal
eye at 1e-12 runs from -22.0 to +8.6 ps about the instant at tt, -22.7 to +9.4 at ss and -19.0 to +6.9 at ff.

## Cause

The bench places the clock on the vertex of the held pulse's main cursor (doc/notes/sampling_instant_placement.md),
and the lane's measure of the sampling error follows the clocked pulse, whose own slicers' kick pulls its vertex
earlier. The vertex found by main_cursor_peak on the pulses of the same lane runs (copies of the run folders read in
Python, no new simulation):

| run | held vertex (ps) | clocked vertex (ps) | held less clocked (ps) | sampling_error_ps |
|---|---|---|---|---|
| 24 dB, tt | 952.66 | 948.51 | 4.15 | 3.56 |
| 24 dB, ss (doubled wires) | 957.55 | 953.93 | 3.62 | 2.99 |
| 24 dB, ff | 948.57 | 944.43 | 4.14 | 3.88 |
| 14 dB, tt | 855.41 | 853.64 | 1.77 | 1.11 |
| 14 dB, ss | 858.25 | 857.25 | 1.00 | 0.40 |
| 14 dB, ff | 853.24 | 851.11 | 2.13 | 1.76 |

The lane's error tracks the gap between the two vertices, about 0.6 ps under it at every place. The kick is not
larger in relation to the pulse at 24 dB: the whole kick is 1.8, 1.3 and 2.0 mV against h0 of 67, 75 and 53 mV at
tt, ss and ff, and 3.4, 2.4 and 3.9 mV against 136, 145 and 114 mV on 14 dB (blocks benches of the same run). The
larger shift therefore comes from the shape of the main cursor at 24 dB with code_boost 3, on which the same kick
moves the vertex further; that shape has not been measured on its own yet.

## Trials

The lane bench of the stress configuration at ff, run with `signoff sim` in scratch copies whose clock target was
moved earlier than the held pulse's vertex by a fixed amount, so that the clocked pulse, training and the lane all
ran at the new clock (schematic, 127 compared bits each):

| clock before the held vertex (ps) | sampling_error_ps | inner eye (mVppd) | margin (mV) | errors | trained tap-1 / tap-2 code | model eye / margin against the transistors (%) |
|---|---|---|---|---|---|---|
| 0 (as built, CI run of ec94f73) | +3.88 | 74.2 | 35.8 | 0 | 6 / 2 | 1.27 / 1.92 |
| 4 | -0.49 | 78.0 | 37.7 | 0 | 7 / 2 | 0.19 / 1.60 |
| 7 | -3.71 | 78.3 | 37.9 | 0 | 8 / 2 | 0.10 / 1.25 |

The lane's instant follows the clock almost one for one (4 ps earlier moved the error by 4.4 ps), and the eye and
the margin grow by 3.7 and 1.9 mV. A clock on the held vertex less the gap between the held and clocked vertices
(4.14 ps at ff) would thus land within the plan's ±2 ps, and on the 14 dB channel, where the gap is 1.0 to 2.1 ps,
the lane's error would move from +0.4 to +1.8 ps to about -0.6 to -0.4 ps.

## What would repair it

The bench would take the clocked pulse, find its vertex, and take the clocked pulse again with the clock moved by
the gap, a second pair of pulse runs at every corner (about 46 CPU-s a bench run, some 9 CPU-minutes a CI run over
twelve runs), or place the clock from the held vertex less a gap found once per corner. Both configurations' figures
would move, so the change waits for a run of both with the release runs after it. The trial above is the first
recorded attempt; the figures of ss and tt have not been taken.
