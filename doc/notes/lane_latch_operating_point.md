# Lane operating point with the differential mux

## Failure

With the dfe_mux that takes qp, qpb, qm and qmb and keeps d and db on cross-coupled keepers, source stepping failed
for the lane's operating point: in lane.sp at ff with doubled wires, and in clock_delay.sp at tt, while the same
decks passed at other corners and with other fin counts in the mux. Every clock is low at the operating point, so
every slicer's output latch and every mux holds. q and qb now carry the same load, and d and db nearly so, so each of
these latches starts balanced and source stepping stays on the balanced state.

## Attempts

Starting guesses (.nodeset) for d, db, q and qb of every slicer and mux, alone or together: clock_delay.sp at tt
still failed each time (four variants, runs on the same decks).

## Fix

bench/lane_start.sp holds those nodes with .ic while the operating point is found; the transient then lets them go.
Both failing decks and the ff clock_delay.sp found their operating points with it, and all six lane runs (tt, ss and
ff at one and two times the wire loads) ended with 0 errors and no singular-matrix warning. The aperture bench at ff
gave 12 singular-matrix warnings with the new mux until its muxes and slicers got starting guesses for the same
nodes (bench/slicer_aperture.sp); it then gave none.

## The slicer with equalisers

With the slicer that forgets, whose equalisers join dm to dp and om to op while the clock is low, source stepping
for the lane at ff with doubled wires failed again (timestep too small at the operating point, clean-clone run of
the commit that brought the slicer in), while the other five lane runs passed. lane_start.sp now also gives every
slicer's dm, dp, om and op a starting guess of vdd and omb and opb one of zero, their precharge levels. With it the
operating points of the six lane decks of that run (stopped after 30 ps) were found by source stepping with no
failure and no singular-matrix warning.

Even with those guesses, source stepping at ff with doubled wires failed again once tap 2's buffers became 4 fins
(clean-clone run of a27f6de), and fixed step counts each failed somewhere: 40 steps found the ff point but lost ss with
doubled wires, 20 found ff but not ss, 10 found ss but not ff (copies of the lane decks stopped after 30 ps). The lane
bench therefore retakes a run whose operating point was not found, with 20, 40 and then 10 steps, and prints
lane_operating_point_retries. A lane bench at ff of e46f599 needed one retake at doubled wires and gave 0 errors.

## The clock path run with the boost switches

With the CTLE's boost branches in the lane, the clock path run (clock_delay.sp, the whole lane on a quiet line)
failed its operating point in the lane bench at ss with doubled wires at code_boost 0: source stepping stopped on a
singular matrix at a node of the even -h1 slicer and qmb, and the transient's own operating point then failed too
(sign-off run of the specification's configuration on dd5c0d8). The bench stopped, and the wire-load rows at ss
were left without a figure. The same deck at the same codes found its point with 40 source steps, and failed with
20 and with 10 (copies of that run's folder). The clock path run now takes the lane run's retakes, with 20, 40 and
then 10 steps, and prints clock_delay_operating_point_retries. The lane bench at ss with doubled wires then needed
two retakes and gave 0 errors, a 257.0 mVppd eye and 127.3 mV of margin (signoff sim, schematic).

Still open: in that run (and in the clean-clone CI run of ec94f73 at the same place) the lane run's own source
stepping completed, but printed a singular-matrix warning at a node of the odd -h1 slicer and qm
(singular_warnings 2 in the lane bench's log, together with the failed clock path run's). The lane run then gave
0 errors; the balanced latch at the operating point is the same fault as above and is not mended. No other lane or
blocks bench of that run printed such a warning.
