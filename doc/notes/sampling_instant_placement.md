# Sampling instant: measure and placement

## Placement

The bench edge is placed from the pulse taken with the slicers held, at the instant where the lane's own measure of
the sampling error would read zero on data built from that pulse. The measure fits a parabola to the main cursor at
21 offsets over ±10 ps of the instants, so main_cursor_peak (bench/measure.py) fits the same parabola to the held
pulse and moves its centre onto the vertex until the two agree. The clocked pulse is then taken with the clock
there, so that the slicers' kick lands at the same instant in the pulse as in the lane, and the clock stays there
for the lane and the model.

## Failure

The lane's sampling instant lay 3.1, 5.0 and 0.8 ps before the main cursor's peak at tt, ss and ff
(sampling_error_ps, lane bench, schematic, estimated wires), against the plan's ±2 ps. The clock sat on the clocked
pulse's highest sample, 3.7, 3.6 and 2.8 ps before the held pulse's.

## Cause

The clocked pulse peaks early because of the kick of its own slicers. Held minus clocked is under 1 mV until 2 to 5 ps
before the clocked run's instant and reaches 3.1 to 3.5 mV within 3 ps after it, so the clocked pulse's
highest sample lies just before the instant of the run that took it. The notch moves with the clock, and in the lane
it sits at the lane's instant, on both sides of which the ±10 ps fit of the main cursor still sees the held pulse's
shape. In the lane runs below the lane's main cursor peaked 1.2 ps before the held pulse's highest sample at tt, 0.5 ps
after it at ss and 2.2 ps before it at ff, where the held pulse's own ±10 ps fit puts its vertex 0.7 ps before,
0.3 ps after and 0.9 ps before it.

## Measure

sampling_error fits one parabola to the main cursor at 21 offsets over ±10 ps of the instants. The earlier measure,
a parabola through the three highest of 41 main-cursor fits over ±31 ps, followed the ripple of a main cursor that
is flat within about 1 mV over several ps, and gave -4.8 and -5.0 ps at tt and ss where the present one gave -2.8
and -4.5 ps on the same kind of run.

## Attempts

1. The clock left on the held pulse's highest sample, 3.8, 3.5 and 2.9 ps later than the clocked pulse's (lane runs
   of an earlier design, schematic, estimated wires). The error was +1.4, -0.3 and +2.4 ps, so ff still missed, and
   the inner eye at the selected slicer fell from 244.9 to 239.6 mVppd at tt and from 254.6 to 249.4 mVppd at ss
   (189.0 at ff, unchanged).
2. The placement above, with the clocked pulse and the CTLE's AC taken with tap 2 at the held pulse's zero-forcing
   code (doc/notes/tap2_ctle_bias.md). Lane benches at each corner and wire load (`signoff sim signoff/falrake.toml
   lane --corner C --at wire=W`, schematic):

| figure | tt ×1 | tt ×2 | ss ×1 | ss ×2 | ff ×1 | ff ×2 |
|---|---|---|---|---|---|---|
| sampling error, before / after (ps) | -3.1 / +0.5 | - / +0.5 | -5.0 / -0.2 | - / -0.1 | -0.8 / +1.3 | - / +1.2 |
| inner eye, before / after (mVppd) | 238.3 / 238.7 | 238 / 239.2 | 250.5 / 258.0 | 252 / 258.7 | 191.1 / 193.2 | 192 / 195.9 |
| voltage margin, before / after (mV) | 116.0 / 118.1 | 118 / 118.2 | 124.9 / 128.6 | 126 / 128.9 | 92.3 / 95.0 | 93 / 97.4 |
| model eye against the lane, before / after (%) | 0.03 / 2.13 | - / 2.04 | 2.46 / 0.54 | - / 0.92 | 1.00 / 1.69 | - / 2.25 |
| model margin against the lane, before / after (%) | 0.84 / 2.05 | - / 1.88 | 2.16 / 0.40 | - / 0.93 | 1.40 / 2.39 | - / 2.23 |
| lane-fitted h1 against the pulse's, before / after (%) | 13.9 / 13.2 | - / 12.9 | 22.1 / 19.1 | - / 19.2 | 9.7 / 1.5 | - / 1.2 |
| trained tap-1 code, before / after | 7 / 5 | - / 5 | 13 / 9 | - / 9 | 6 / 5 | - / 4 |

The figures before at the estimated wires come from lane runs of e284635 on the same machine; those before with
doubled wires are the clean-clone run of cadbe1e in the datasheet's wire-load table, which printed no sampling
error there. The error is now within ±2 ps at every corner and wire load, and the eye and the margin grew at every
place. The sampling instant moved 2.0 to 3.9 ps later, where the pulse's h1 is smaller, and the data slicers'
thresholds, which training takes from the pulse's h1, now lie nearer the lane's own h1 (at ss 15.9 against 12.9 mV,
where they were 22.3 against 17.4 mV). The error at ff, +1.3 ps, is the largest, since there the lane's main cursor
peaks 1.3 ps before the held pulse's fitted vertex.

The model's margins at 1e-12 fell, since the main cursor's peak lies later than the middle of the eye's width. The
blocks benches before and after (`signoff sim signoff/falrake.toml blocks --corner C --at wire=1`, e284635 and this
change, schematic pulses, model):

| figure | tt | ss | ff |
|---|---|---|---|
| voltage margin at 1e-12, both phases, before / after (mV) | 86.7 / 83.7 | 90.6 / 87.8 | 67.5 / 66.8 |
| voltage margin at 1e-15, before / after (mV) | 83.1 / 78.5 | 86.3 / 81.8 | 64.4 / 63.1 |
| early and late edge of the eye at 1e-12 from the instant, before (ps) | -19.7, +19.5 | -19.8, +19.1 | -20.5, +18.3 |
| the same after (ps) | -22.2, +17.0 | -22.7, +16.5 | -22.3, +16.8 |
| noise at the pad that brings the rate to 1e-12, before / after (mV rms) | 12.96 / 12.68 | 14.33 / 14.33 | 11.53 / 11.30 |

The width of the eye at 1e-12 stays at 38.8 to 39.3 ps, and the clock on the clocked pulse's highest sample sat within
1.1 ps of its middle. The instant that the plan asks for, the main cursor's peak, lies 2.6 to 3.1 ps after that middle, which
costs 0.7 to 3.0 mV of the margin at 1e-12 and 1.5 to 2.6 ps of the timing margin. The pre-FEC estimate stays at the
model's floor of 1e-20 at every corner.
