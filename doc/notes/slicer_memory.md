# Slicer memory of its last decision

## Finding

bench/slicer_memory.sp bisects the differential input that flips one slicer's decision right after a decision of 1
and right after a decision of 0 (four decisions at +10 mV before the first probe, one at -10 mV before the second),
through the lane's clock buffer, at code 128, with one mux input's load on q and on qb. Half the difference of the
two inputs is the memory; it is positive when the slicer leans towards the opposite of its last decision.

In scratch runs of the deck (schematic, estimated wires) the memory is 1.20 mV at tt, 4.71 mV at ss and 0.13 mV at
ff: after a 1 the input must reach +4.81 mV at ss for another 1, and after a 0 it must fall to -4.62 mV for another
0. With +-50 mV in place of +-10 mV before the probes the two inputs moved by less than 0.02 mV, so the memory follows
the decision and not the input that made it. A scan of the probe after a 1 at ss in 1 mV steps from -6 to +6 mV
gave 0 up to +4 mV and 1 from +5 mV, and after a 0 gave 0 up to -5 mV and 1 from -4 mV, so the decision is
monotonic in the input and the bisection is sound. With doubled wires the memory is 0.59 mV at ss and 1.42 mV at tt
(blocks and lane benches run on the committed deck), so it depends on timing as well as on the corner.

## State

The plan holds the memory to a quarter of an LSB (0.5 mV). The lane's margins are measured on the CTLE output and do
not include it. The corner script passes the measured memory to the model, which counts it at its worst sign beside
the kick's residual and the dead band, and prints the margin without it (margin_1e12_no_memory_mv). It stands in
signoff/pending as slicer_memory.

## Repeated decisions

bench/slicer_tcq.sp now runs a second pattern in which every other decision repeats the one before it. At 1 mV the
repeated decision comes out wrong at tt and ss (slicer_repeat_wrong_1mv), so it has no clock to q. At 10 mV it is
right, and the output stage is driven 0.4 ps later than on an alternating decision at tt and 6.7 ps later at ss with
doubled wires (35.0 against 28.3 ps, slicer_tcq_10mv_repeat_ps, scratch runs of the deck, schematic). q itself does
not move on a repeated decision, so the deck adds the output stage's drive delay to the alternating clock to q.

The memory also depends on the size of the decision before. In a scratch copy of the deck at ss with doubled wires,
inputs of 1.5 mV that repeat every other decision still gave decisions that alternated with every clock, so the
memory after a 1.5 mV decision exceeds 3 mV there, while slicer_memory.sp, whose earlier decisions see 10 mV, gives
0.32 mV at the same place. With 1 mV in place of 10 mV before the probes, slicer_memory.sp's first probe already
fails, since the +1 mV decision before it comes out 0. The model carries the memory after 10 mV decisions. A data
slicer's decision before a sample near its threshold is seldom that small, but the error slicer sits where the
samples are dense. Only a slicer without the memory settles this, which needs the faster latch noted below.

## Cause and the changes tried

Read on the slicer's own nodes in the memory deck at ss (estimated wires, schematic), precharge is incomplete: at
the end of the precharge phase dm and dp stand at 0.54 to 0.55 V against a 0.665 V supply, 7.3 mV apart after a 1
and 7.9 mV the other way after a 0, and om and op 5 to 6 mV apart. The slicer starts its next decision from that
imbalance. The 4-fin lvt precharge devices charge the 4 fF integration capacitors, the pair drains and, through the
pairs, the tail node within the half period.

Changes tried in copies of the cell (scratch runs of slicer_memory.sp and slicer_tcq.sp, schematic); the memory is
at ss, clock to q at 1 mV and 10 mV at ss with doubled wires:

| change | memory (mV) | clock to q 1 mV / 10 mV (ps) |
|---|---|---|
| none (the drawn cell), with doubled wires | 0.59 (4.71 with the estimated wires) | 29.9 / 28.4 |
| 2-fin pmos between dm and dp on clk | -1.77 | not run |
| 4-fin pmos between dm and dp | -5.84 | not run |
| 2-fin between dm and dp and 2-fin between om and op | 0.52 | not run |
| 4-fin between dm and dp and 4-fin between om and op | 0.06 (0.04 to 0.10 at tt, ss and ff, both wire loads) | 37.8 / 31.4 |
| 2-fin between dm and dp and 4-fin between om and op | 0.09 (0.04 to 0.15) | 37.3 / 31.2 |
| dm and dp precharge 4 fins slvt | 2.79 (doubled wires) | 31.3 / 29.5 |
| dm and dp precharge 8 fins lvt | 0.20 (doubled wires) | 37.3 / 32.3 |
| every precharge device 8 fins lvt | 0.33 (doubled wires) | 38.4 / 33.1 |
| every precharge device 4 fins slvt | 4.40 (doubled wires) | 31.4 / 29.6 |
| the same with 2-fin equalisers on both node pairs | 0.33 (doubled wires) | 36.5 / 31.4 |

Each change that removes the memory raises clock to q at 1 mV at ss with doubled wires to 36.5 to 38.4 ps, against
the plan's 30 ps: the clock-to-q bench alternates its input, and the memory favours an alternating decision, so the
29.9 ps that the bench prints on the drawn cell rides on the memory, as the review of the built specification
found. Removing the memory therefore needs a faster latch at the same time (the output stage and the regeneration
of T2), and none of these changes is in the cell.
