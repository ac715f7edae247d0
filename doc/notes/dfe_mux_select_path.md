# dfe_mux select path: three structures tried

The tap-1 loop at ss with doubled wires takes 71.1 ps against one UI, because the select passes four gates
(force and value, an inverter, the clocked enable and its inverter) and a late select carries from bit to bit. We
tried three structures that take the select in both polarities (d and db of the other phase's mux) and reach the
branches in one gate. None is in the design yet, and tap1_loop_wire2 stays open.

All figures below are from a mux bench at ss with doubled wires (schematic): the decision to d with the select
settled, the select to d with the select 19.6 ps after the cke edge, and the latest select edge after cke that
still leaves the right bit on d in the low phase, bisected over four select changes. The old cell gave 25.4 ps
from decision to d in the same clock and load set-up.

| structure | internal wire loads | decision to d (ps) | select to d (ps) | latest select (ps) |
|---|---|---|---|---|
| clock in the branches (shared footer and header), OAI and AOI enables | none | 20.3 to 26.6 | 33.5 to 38.5 | not run |
| select latch open while ck is high, unclocked two-high branches | none | 20.2 | 45.3 | 39.9 |
| the same, drawn with 0.15 fF on every net | every net | 17.9 to 22.8 | 61.7 to 65.2 | 19.7 |
| clock in the enable gates, two-high branches | every net | 21.2 to 25.3 | 47.9 to 53.4 | 29.8 |

## Why the select latch fails

The select latch holds the other phase's decision while this phase's clock is low, so the data branches need no
clock. In the lane, however, the select lands about 14 ps before the clock edge, and the latch passes it only
when ck rises. The enables then settle about 40 ps after the edge at ss, later than the slicer's decision at about
28 ps, so the loop grows by the latch and the enable gate. A bench that times the decision with a settled select
misses this, so a mux bench must also place a select change just before the edge of a decision.

## Overlap of the branches

With the clock in the enable gates, both pmos branches were on together for 33.5 ps over four late select changes,
because the same select edge opens one branch and closes the other. Sizing the gates that close a branch stronger
than those that open it took the overlap to zero in the select-latch structure at every corner, at the cost of
about 3 ps of select to d.

## Next step

The structure with the clock in the branches keeps the enables settled during the low phase, which is where the
lane's select lands, and its overlap only matters for a select later than the edge. It must be drawn with every
internal wire load, timed with the select just before the edge, and run in the lane at ss with doubled wires.
