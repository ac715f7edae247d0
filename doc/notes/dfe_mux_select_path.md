# dfe_mux select path

## Failure

The tap-1 loop at ss with doubled wires took 71.1 ps against one UI (tap1_slack_ps -8.6 ps, lane bench, schematic),
because the select passed four gates before it reached the branches: an AOI of 1-fin stacks for force and value, an
inverter, a NAND with the clock and its inverter. In the lane the other phase's select landed 0 to 15 ps before the
clock edge, the enables then settled after the slicer's decision, and the delay carried from bit to bit on runs of
alternating decisions.

## Structures tried

Figures from a mux bench at ss with doubled wires (schematic): decision to d with the select settled, select to d
with the select about 20 ps after the cke edge, and the latest select edge after cke that still leaves the right bit
on d, bisected. The first cell gave 25.4 ps from decision to d.

| structure | internal wire loads | decision to d (ps) | select to d (ps) | latest select (ps) |
|---|---|---|---|---|
| clock in the branches (shared footer and header), OAI and AOI enables, output inverter | none | 20.3 to 26.6 | 33.5 to 38.5 | not run |
| select latch open while ck is high, unclocked two-high branches | none | 20.2 | 45.3 | 39.9 |
| the same, drawn with 0.15 fF on every net | every net | 17.9 to 22.8 | 61.7 to 65.2 | 19.7 |
| clock in the enable gates, two-high branches | every net | 21.2 to 25.3 | 47.9 to 53.4 | 29.8 |
| clock in the branches, outputs taken at the branch nodes (the cell now drawn) | every net | 13.4 to 20.2 | 31.5 to 38.6 | 42.2 |

The select latch failed in the lane: the select landed about 14 ps before the clock edge and waited for the latch to
open, so the enables settled about 40 ps after the edge, later than the slicer's decision. A bench that times the
decision with a settled select misses this.

## Fix

The cell now drawn (cells/dfe_mux.sch) takes sel and selb from the other phase's d and db. Each enable is one AOI22
from sel (or selb) and the static force and value, so a select that lands in the low phase has settled its enables
long before the clock edge. The branches are clocked stacks with q next to the output, the enable below it and one
clocked footer and one clocked header shared by all four branches; d and db are the branch nodes themselves, held by
clocked cross-coupled keepers while ck is low, so no output inverter sits in the loop. q drives db's branches and qb
d's, so q and qb of each slicer carry the same load.

A select edge moves one enable net that closes one branch and opens the other through complementary devices, so
both branches of one output conduct only while that net is between the rails. Skew between sel and selb leaves for a
moment either both pull-ups or both pull-downs enabled, never a pull-up against a pull-down.

With 4-fin nmos and 6-fin pmos data devices the decision took 13.3 to 17.9 ps to d, but the slicer's clock to q at
1 mV at ss with doubled wires rose from 29.5 to 30.3 ps (slicer_tcq.sp), since qb now carries a mux input too. 3 and 4
fins give 29.9 ps there and 13.4 to 20.2 ps from decision to d; 3 and 5 gave 30.0 ps and 14.6 to 18.0 ps.

In the lane bench (schematic, run on the drawn cell before it was committed) the tap-1 loop's slowest change takes
22.0 to 36.9 ps at tt, ss and ff with the estimated and the doubled wires, with 0 errors over 127 bits at all six:
slack 35.2, 28.4 and 40.5 ps at tt, ss and ff, and 33.2, 25.6 and 39.1 ps with doubled wires, against 6 ps at ss
with doubled wires. In the runs at ss and tt with doubled wires and at ff with the estimated wires, read with a short script, d crosses
mid-supply at most once within a clock period of each edge, so
the first change that the loop measure takes is not a glitch to the stale decision of the newly selected slicer.
