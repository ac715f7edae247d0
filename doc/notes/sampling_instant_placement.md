# Sampling instant: measure and placement

## Failure

The lane's sampling instant lay 4.8 and 5.0 ps before the main cursor's peak at tt and ss (sampling_error_ps), against
the plan's ±2 ps. That figure came from a parabola through the three highest of 41 main-cursor fits over ±31 ps,
and the main cursor of data is flat within about 1 mV over several ps near its peak, so three points follow its
ripple.

## Measure

sampling_error now fits one parabola to the main cursor at 21 offsets over ±10 ps of the instants. In lane runs on
the differential mux (schematic, estimated wires, clock on the clocked pulse's peak as before) it gives -2.8, -4.5 and
-0.7 ps at tt, ss and ff.

## Placement tried

The clock was left where the held pulse's peak puts it, 3.8, 3.5 and 2.9 ps later than the clocked pulse's peak at
tt, ss and ff (lane runs, schematic, estimated wires). The error then was +1.4, -0.3 and +2.4 ps, so ff still
missed ±2 ps, and the inner eye at the selected slicer fell from 244.9 to 239.6 mVppd at tt and from 254.6 to
249.4 mVppd at ss (189.0 at ff, unchanged), since the later instant carries more of the cursors past h1. The lane's
fitted h1 came within 10 % of the pulse's at tt (8.5 %) but not at ss (18.9 %). The clock stays on the clocked
pulse's peak, and sampling_instant stays on the pending list with the new figures.
