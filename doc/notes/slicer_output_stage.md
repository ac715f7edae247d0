# Slicer output stage and clock to q

For a small input the latch outputs om and op both fall to a common-mode plateau near 0.3 V at ss and stay there while the imbalance regenerates, about 18 ps at 1 mV with doubled wires. The output inverters trip near that plateau, so a design review asked for a stage that does not switch on the latch's common mode.

## Lower trip points

We lowered the trip point of the inverters that drive the followers by weakening their pmos and widening their nmos, on the slicer with one tail and 4 fF on dm and dp (slicer_tcq.sp at ss with doubled wires, schematic, q loaded by 1 fF):

| inverter pmos | inverter nmos | clock to q at 1 mV (ps) | at 10 mV (ps) |
|---|---|---|---|
| 4-fin slvt (the design) | 2-fin slvt | 32.1 | 30.7 |
| 3-fin lvt | 4-fin slvt | 35.3 | 33.6 |
| 2-fin lvt | 4-fin slvt | 38.0 | 36.3 |
| 2-fin slvt | 6-fin slvt | 37.7 | 35.6 |
| 2-fin rvt | 4-fin slvt | 41.2 | 39.4 |

Every lower trip point was slower. The regenerating side falls through the plateau in a few picoseconds, so a lower trip point saves little there, while the weaker pmos makes omb and opb rise late. The stage stays as it was.

## What the time goes into

In a transient of the shared-tail slicer at 1 mV, ss with doubled wires (slicer_tcq.sp, schematic), om and op reach the plateau 14 ps after the clock pin crosses half the supply, the imbalance takes until 32 ps to bring the falling side to 0.1 V, and q crosses half the supply about 2 ps later. Most of the time is integration and regeneration in the latch, not the output stage. The 4 fF on dm and dp (see the note on one tail for the input and threshold pairs) gives more gain before the latch fires, which shortens the regeneration at 1 mV.

## The load of the bench

slicer_tcq.sp first loaded q and qb with 1 fF each. In the lane q drives one data input of a dfe_mux and qb carries only its wire, so the bench now loads q with the lane's mux, its input held selected. That is less than 1 fF. With the mux load the slicer gives 29.5 ps at 1 mV and 28.2 ps at 10 mV at ss with doubled wires, against 33.1 and 26.2 ps without the capacitors on dm and dp (slicer_tcq.sp, schematic).

The capacitors slow the larger decisions, and the tap-1 loop decides on large ones: in the lane at ss with doubled wires its slowest change takes 71.1 ps against 68.9 ps before (lane bench at ss, schematic). That loop is the mux's work (see the note on the tap-1 loop with doubled wires).
