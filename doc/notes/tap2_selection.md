# Tap-2 selection and settling

## First version

The first tap2 cell selected the retimed decisions with two AOI22 gates, de with cko and do with cke, each with
1-fin data inputs so that de and do carried one minimum gate each. Static transmission gates behind the AOIs took
the sign, and 2-fin inverters drove 6-fin pair devices. In tap2.sp at tt (schematic, estimated wires) the term moved
25 to 33 ps after the slicer clock edge and settled within 1 mV of its level 47 to 52 ps after it, against 45 ps at
ss with doubled wires.

With 3-fin AOIs fed from a minimum inverter on each decision (that inverter has about 30 ps before the selection
reads it, so it leaves the clock path), the term moved 8 ps after the edge, but it still settled in 45.5 ps on one
edge and 26.9 ps on the other. The waveforms of the pair gates showed why. An AOI22 pulls its output up through two
pmos in series, one of them on the clock that is falling, so one output rose 10 to 40 ps slower than the other fell.
Both pair devices were then half off for a few ps, the tail fell from 0.23 to 0.14 V, and the DAC's stacks took tens
of ps to give their current again. The term crept over its last 2 mV. Weaker AOI pull-ups made it worse (51.5 ps).

## Fix

- The selection is now a pair of transmission gates on each side, opened by cke and cko, fed by buffers. Rise and
  fall follow the same clock edge.
- The drivers have a stronger pmos than nmos, so a pair device turns on before the other turns off and the tail keeps
  a path.
- A capacitor on the tail holds it while the pair turns over. 20 fF took the settling at ss with doubled wires from
  46.5 to 39 ps, but through the conducting device it loads the CTLE output: 2.0 fF at code 63 at tt with a 16-fin
  pair and 2.3 fF at ff with 14 fins and 14 fF, against the 2 fF of the plan (tap2_cap.sp). With 14 fins and 7 fF the
  output carried at most 1.94 fF (ff, code 63) and the settling was 42.8 ps.

## Decisions at the lane's timing

Until now tap2.sp timed the settling on decisions that had been still for a period or more, so a decision's own way
through the input inverter, the sign swap and the buffer was left out. In the lane a decision reaches de or do as
late as 56.5 ps after its own clock edge (one UI less the 6 ps of slack that the tap-1 loop keeps at ss with doubled
wires), which is only 6 ps before the opposite clock opens the selection to it. tap2.sp now changes each decision
that long after its edge, through a delayed copy of the slicer clock, and times every edge of a pattern from the edge
that opens the selection. The pattern turns the term over on decisions a period old, turns it over on decisions that
have just changed, and holds it on decisions that have just changed, where the stale decision shows as a glitch.
The run at code 8 for the step and the residue keeps its decisions a period old, as most of the lane's are.

### What we saw

With the cell as it was (1-fin lvt input inverters and swap gates, 3-fin buffers, 8p/4n drivers), scratch copies of
the new tap2.sp at ss with doubled wires (schematic) gave:

| decisions after their clock edge | term turns on a changed decision | term turns on an old decision | holds on a changed decision |
|---|---|---|---|
| 37.5 ps (the lane's slowest change in its last run) | 50.8 ps | 42.8 ps | 27.6 ps |
| 56.5 ps | 6.3 to 7.3 mV off its level at the next edge | 42.8 ps | 1.8 to 2.7 mV off at the next edge |

The cause is the input inverter. One lvt fin drove the diffusion of two swap gates and, through a 1-fin gate, the
buffer, so with decisions at 37.5 ps de_n crossed 13.5 ps after de, ea 24.2 ps and ea_b 42.0 ps (review W2). The
earlier note that this inverter has about 30 ps before the selection reads it was wrong: at the lane's timing it has
6 to 25 ps.

### Fix

- Input inverters of 2 slvt fins, swap gates of 2 slvt fins, buffers of 5 fins (4 since, see below) and drivers of 5p/3n fins. The
  selection gates keep 3 fins, so the clock load of 0.44 fF that the other benches take stays as it was.
- A 1-fin slvt input inverter with the other sizes left the term more than 1 mV off its level at the next edge with
  decisions at 56.5 ps (scratch copy of tap2.sp at ss with doubled wires), so each decision now sees two minimum
  gates (tap2_de_load_ff 0.21 fF at ss with doubled wires, against 0.09 fF with the 1-fin lvt inverter). The mux
  bench carries a copy of the input inverter; its decision to d at ss with doubled wires went from 20.7 to 21.4 ps,
  so the tap takes 0.7 ps of the tap-1 loop's slack.
- The smaller drivers let the gate of the conducting pair device follow the CTLE output a little, which adds to its
  capacitance: at ff and code 63 tap2_cap.sp gives 1.98 fF with 5-fin pmos drivers, 1.96 fF with 6 and 1.94 fF with
  8. With 6-fin pmos drivers the settling at ss with doubled wires was 57.8 ps.

Figures of the blocks bench with the new cell and bench (signoff sim blocks at each corner, schematic; tap2.sp with
decisions 56.5 ps after their edges, code 63):

| place | settling, ps | on decisions a period old, ps | half swing, ps | aperture margin, ps | load on de, fF | CTLE output at code 63, fF | energy, pJ/bit |
|---|---|---|---|---|---|---|---|
| tt | 40.3 | 33.3 | 12.0 | 2.0 | 0.25 | 1.44 | 0.0033 |
| tt, doubled wires | 46.3 | 33.1 | 13.8 | 3.8 | 0.24 | 1.45 | 0.0035 |
| ss | 50.0 | 35.5 | 15.5 | 2.4 | 0.21 | 1.29 | 0.0038 |
| ss, doubled wires | 52.8 | 38.3 | 17.3 | 4.0 | 0.21 | 1.29 | 0.0037 |
| ff | 32.3 | 26.7 | 10.5 | 2.7 | 0.29 | 1.98 | 0.0040 |
| ff, doubled wires | 36.7 | 26.6 | 11.4 | 3.6 | 0.29 | 1.99 | 0.0041 |

Step (1.18 mV at ss), range (50.5 mV at ss) and residue (2.4 to 2.7 % at ss, with either wire load) are those of the
old cell within the runs' scatter.

### The settling that remains

The term settles within 1 mV 52.8 ps after the edge at ss with doubled wires, against 45 ps in the plan. We have not
met the plan there, and no sizing of this path can. In a scratch copy of tap2.sp whose pair gates switched at once
when the selection node crossed half the supply, the term still took 27 ps from the switch to come within 1 mV of its
level, which is the CTLE output's own time. In another, whose selection nodes followed de and do at once, the term
settled 34.5 ps after the edge with decisions at 56.5 ps. That leaves about 10 ps from de to the selection node,
while the input inverter and the buffer alone take about 20 ps at ss with doubled wires. With the new cell, scratch
runs of the committed tap2.sp at ss with doubled wires settle in 39.6, 41.8, 43.8 and 46.8 ps with decisions 37.5,
44, 47 and 50 ps after their edges, so the plan holds for every decision that reaches the mux output up to about 48
ps after its clock edge. The lane's slowest change in its last run at ss with doubled wires was 37.5 ps
(tap1_loop_odd_ps, lane bench). A decision between 48 and 56.5 ps comes from a slicer input of about a millivolt or
less (clock to q at 1 mV is about 30 ps at ss with doubled wires, doc/notes/slicer_memory.md, and the mux's decision
to d 21.4 ps), and the term for the bit two UI later is then settled at the next sampling instant (62.5 ps and the
slicer's sampling delay after the edge) but not within 45 ps.

### The bench's decision time and the slicer that forgets

The slicer that forgets (doc/notes/slicer_memory.md) has a 112-fin tail, which doubles the slicer clock load and
slows the slicer clock edge at ss from 8.8 to 15 ps from 20 to 80 %, and its decisions of tens of mV reach the mux
sooner: the lane's slowest tap-1 change is 28.2 ps at ss and 30.4 ps at ss with doubled wires (lane bench,
schematic), against 37.5 ps before. With that slicer and decisions at 56.5 ps, the term at ss with doubled wires was
not settled at the next edge and the bench stopped.

tap2.sp now changes its decisions 40 ps after their clock edges, the lane's slowest change with room, and the lane
bench prints what is left of those 40 ps after its own slowest change (tap2_decision_margin_ps). At 40 ps the term
was still more than 1 mV off in the last picosecond before the next opening, because the selection's gates begin to
conduct once the slow slicer clock passes a fifth of the supply, some ps before it reaches half. Each edge is now
watched until the next edge starts, where its slicer clock crosses a fifth of the supply. A scratch run of the three
tap2.sp runs through the corner script at ss with doubled wires (schematic) gave 42.7 ps, and 41.7 ps on decisions a
period old.

With 5-fin buffers and 5p/3n drivers, the clocked pulse runs at tt, where tap 2 sits at code 0 with its decisions
held, took 20 Newton iterations a time point and 150 CPU-s each in the clean-clone run, against 3 iterations and 23
CPU-s with the cell before, and 44 CPU-s at ss. 8p/4n drivers or 3-fin buffers each brought the iterations back to
3 a point (1.2 ns copies of the tt pulse deck), but the drivers cost 9 ps of settling and the 3-fin buffers 2 ps.
The buffers are now 4 fins: 3 iterations a point at tt and 43.7 ps at ss with doubled wires (the same scratch runs).

## Timing against the aperture

tap2_aperture.sp bisects the latest opposing step of 120 mV, with an 8 ps edge, that still turns a decision taken
2 mV above threshold. Its midpoint lies 9.96 ps after the slicer clock edge at tt, 13.3 ps at ss with doubled wires
and 7.8 ps at ff. The tap's term passes half its swing 2.0, 4.0 and 2.7 ps after those with the new cell, against
4.0, 5.0 and 3.7 ps with the old one (tap2_aperture_margin_ps, blocks bench, schematic). The lighter selection node
took 1 to 2 ps off each.
