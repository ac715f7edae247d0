# Slicer memory of its last decision

## Failure

The slicer that went into the lane with tap 2 did not reset within the half period at ss. At the end of the
precharge phase dm and dp stood at 0.54 to 0.56 V against a 0.665 V supply and 15 mV apart, and om and op 4 mV
apart the other way (a one-slicer copy of the clock-to-q deck at ss with
doubled wires, schematic). The next decision started from that imbalance. With inputs of ±1 mV that repeat every
other clock, q toggled on every clock, so the memory after a run of alternating decisions exceeded 1 mV.

Most of the precharge charge goes into the tail node. While clk is low the pairs still conduct, so dm and dp charge
the tail up to about 0.43 V through them, and the 4-fin precharge devices bring dm up only 6 mV a ps at the end of the
half period.

## The memory bench was wrong too

The old slicer_memory.sp started its transient from uic. The DAC's 120 fF holding capacitors go to vdd, so they
started with no voltage across them, and the threshold pair's gates sat near vdd and came down towards 0.817 vdd
with a time constant of about 2 ns, over the whole run. The slicer was measured with its threshold pair 110 mV above
the input pair's common mode. Its printed 4.58 mV at ss is not a figure of the lane's slicer, where the DAC sits at
its operating point. The deck now starts the DAC outputs at 0.817 vdd and names vdd in the .ic, so that the holding
capacitors start with the right voltage across them.

The old deck also measured after one history only (four decisions of +10 mV, then one of -10 mV), so it could not see
that the memory depends on the history, as the review of tap 2 found.

## Bench

bench/slicer_memory.sp now runs the lane's slicer cluster: three slicers on cke and three on cko through the lane's
clock buffer, each phase with a data mux (one slicer on its selected input, one on the other) and a forced mux on
both inputs of the third, as the error slicer and its dummy have. Each slicer has the DAC's output network at code
128 (the ladder's 15.45 kΩ and the 120 fF holding capacitor to vdd on each output), since the holding capacitor
integrates the slicer's own kick, and a 180 Ω source for the CTLE. Each slicer runs its own history and probe twice,
once ending in a 1 and once in a 0:

| history | decisions before the probe | input |
|---|---|---|
| opposite | three equal, then one opposite | 10 mV |
| alternating | four alternating | 10 mV |
| repeated | four equal | 10 mV |
| pairs_1mv | each decision repeated once | 1 mV |
| pairs_2mv | each decision repeated once | 2 mV |
| alternating_1mv | four alternating | 1 mV |

All twelve probes are bisected together between ±4 mV in seven passes of one 1.55 ns transient, to 63 µV. A history
decision that comes out wrong on any pass fails the run, and so does a probe that never flips. The memory of a
history is half the difference of its two flips, positive when the slicer leans to the opposite of its last
decision, and slicer_memory_mv is the one of largest size (measure.slicer_memory).

The first pass also times clock to q, which the clock-to-q deck did before and which this deck replaces. On decisions
that change q (the alternating histories at 10 mV and 1 mV) clock to q is the later of q and qb crossing mid-supply
after the clock pin. A repeated decision leaves q still, so its clock to q is that of the changing decisions plus the
difference in drive, the time from the clock to the first of omb and opb crossing mid-supply (the repeated history at
10 mV and pairs_1mv at 1 mV). The run prints the count of wrong repeated decisions at 1 mV and 10 mV and of wrong
history decisions of every kind.

A run takes 88 to 120 CPU-s, against 39 CPU-s for the old memory deck and 87 for the clock-to-q deck it replaces, and
it runs where the model does: the blocks bench at the estimated wires and the lane bench with doubled wires.

## The old slicer on the new bench

At ss with doubled wires the drawn slicer of the tap-2 lane fails the bench: the decisions of pairs_1mv and pairs_2mv
that repeat the one before come out wrong on every pass, so its memory after decisions of 1 and 2 mV exceeds 2 mV.

## Reset and clock to q

Every reset that removes the memory slows the latch, since the memory favoured the alternating input of the old
clock-to-q deck. The figures below are from the new deck at ss with doubled wires (first pass, schematic); the clock
to q is on repeated decisions at 1 mV and 10 mV.

| change | 1 mV (ps) | 10 mV (ps) | decisions wrong |
|---|---|---|---|
| the drawn cell | none | none | 8 of 8 repeated at 1 and 2 mV |
| 4-fin lvt equalisers across dm, dp and om, op | 38.5 | 31.4 | 0 |
| the same, without the 4 fF on dm and dp, 12-fin latch nmos, slvt latch pmos | 33.7 | 26.8 | 0 |
| the same with a tail of 64 and 80 fins | 32.7, 32.0 | 25.8, 25.0 | 0 |
| tail 80, om and op equaliser 2 fins, 12-fin followers, 4-fin pull-downs, 3-fin om and op precharge | 30.6 | 24.3 | 0 |
| the same with 16-fin followers, 5-fin pull-downs and a 96-fin tail | 30.0 | 23.7 | 0 |
| the same with a 112-fin tail and 5/3-fin buffers (the cell) | 29.2 | 22.5 | 0 |
| the cell with 1 fF or 2 fF kept on dm and dp | 30.6, 31.5 | 23.3, 23.8 | 0 |
| the cell with the clock buffer's stages 1.2, 1.4 and 1.8 times wider | 29.5, 29.7, 30.0 | 23.0, 23.3, 23.6 | 0 |

In the one-slicer copy of the old clock-to-q deck, two stages that gave om a pmos straight onto q, in place of the
follower, lost repeated decisions at 1 mV.

A wider clock buffer makes clock to q longer as the deck times it, from the slicer's clock pin at mid-supply. The
112-fin tail loads the clock buffer with twice the gate of the old 48-fin tail, and the slicer clock edge takes 15 ps
from 20 to 80 % at ss against 8.8 ps before, so the tail starts to conduct before its clock pin reaches mid-supply.
Every figure of the lane is timed from the same edges, so the clock buffer is left as it is.

## Cell

The slicer keeps its StrongARM with one tail for both pairs. A 4-fin lvt pmos on the clock joins dm and dp, and a
2-fin one joins om and op, so both node pairs are equal at every rising clock edge whatever the last decision. The 4
fF on dm and dp are gone, since the equalisers make the reset symmetric and 1 fF on each costs 1.4 ps at 1 mV. The
latch nmos are 12 fins, the latch pmos slvt, the tail 112 fins, the followers 16 fins and their pull-downs 5 fins,
with a reason beside each in cells/slicer.sch.

| figure (schematic) | tt | ss | ff | ss, wire x2 |
|---|---|---|---|---|
| memory, worst history (mV) | 0.03 | -0.09 | 0.03 | -0.22 |
| clock to q at 1 mV, repeated decisions (ps) | 20.2 | 27.0 | 15.9 | 29.2 |
| clock to q at 10 mV, repeated decisions (ps) | 16.0 | 20.9 | 12.5 | 22.5 |
| wrong history decisions | 0 | 0 | 0 | 0 |

These come from scratch runs of bench/slicer_memory.sp on the cell's netlist, and at ss from the blocks and lane
benches (signoff sim). At ss the lane bench with doubled wires gave a tap-1 loop slack of 32.1 ps, against 25.0 ps
with the old cell, since decisions of tens of mV now reach q sooner.

## Cost elsewhere

Without the capacitors on dm and dp a code weighs less alike between slicers under mismatch: h1 through the error
slicer lands within 1.39 LSB at tt and 1.62 LSB at ss of a data slicer of the same sample (32 samples, bench/mismatch.py,
schematic), against 1.13 and 0.91 LSB before. The offset after trim stays at 1.97 and 1.91 mV. The row
dac_h1_transfer stays on the pending list with the new figures.
