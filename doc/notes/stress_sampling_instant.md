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

## What would repair it

Placing the clock on the clocked pulse's vertex instead would take a second clocked pulse run at every corner
(about 46 CPU-s a bench run, bit and quiet runs), and the placement that the earlier note chose on the 14 dB channel,
for its larger inner eye there, would move with it. Both configurations' figures would move, so the change waits
for a run of both; no attempt has been made yet.
