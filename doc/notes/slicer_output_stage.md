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

## A stage with lvt pull-downs

On the slicer before its integration capacitors, with the mux load, a stage with 14-fin slvt followers and 5-fin lvt pull-downs (sharing the q and qb diffusions) gave 32.1 ps at 1 mV at ss with doubled wires against 33.1 ps for the present stage. An lvt pull-down passes about 8 µA a fin at the 0.4 V that both buffers reach on the plateau, against 13 µA for slvt, while a full opb still pulls hard, so a high q dips far less on a repeated decision (a copy of slicer_tcq.sp with the pattern + + - + - - + + + - - + at 1 mV, schematic):

| corner | present stage, dip of a high q | lvt stage, dip of a high q |
|---|---|---|
| ss, wire x2 | 184 mV | 70 mV |
| ss | 246 mV | 123 mV |
| tt | 176 mV | 63 mV |
| ff | 242 mV | 101 mV |

With the integration capacitors the lvt stage gives 29.5 ps at 1 mV at ss with doubled wires, the same as the present stage, and 3.49 mV of kickback at ff against 3.49 mV (blocks bench at ff in a copy, schematic). It has not been through the mismatch and lane benches, so the design keeps the present stage, and the dip stands in signoff/pending.

## Why 27 ps is not reached

The latch sets the time. With the output stage replaced by behavioural sources that put no load on om and op, |om − op| reaches 0.1, 0.2 and 0.3 V 22.5, 25.5 and 27.5 ps after the clock pin at 1 mV, ss with doubled wires (slicer_tcq.sp, cycle 3, schematic). With the lvt stage below the same points come at 26.5, 29.8 and 32.0 ps, and q crosses mid-supply near the 0.3 V point. The split doubles about every 3 ps. A stage with no load that switched q at a 0.2 V split with no delay would give 25.5 ps, which leaves 1.5 ps for everything a real stage adds before 27 ps. The om and op wires alone cost 1.7 ps (the same run with wire=1 on those two caps gives 31.4 ps for the present stage). Reaching 27 ps at ss with doubled wires needs a faster latch, and 30 ps needs either that or a smaller load on om and op.

## Stages that failed

All figures are at 1 mV, ss with doubled wires, from slicer_tcq.sp with the mux load (schematic).

- Buffers that trip below the plateau (2-fin lvt or rvt pmos against a 4-fin slvt nmos, trips of 0.25 and 0.23 V at ss) show no glitch (41 mV at ss with doubled wires, 55 mV at ff) but give 43.9 and 47.9 ps. The winner leaves the plateau slowly (op takes 12 ps from 0.3 to 0.2 V at 1 mV), and the weak pmos then charges the q stage slowly.
- Buffers whose pmos source sits on the opposite latch node switch only on the difference, but need om − op beyond the pmos threshold, which comes at about a 0.3 V split, and gave 53.6 to 56.7 ps.
- A cross-coupled nmos pair between omb and opb gave 33.3 to 41.4 ps. With its reset nmos made rvt the pair regenerated on its own and lost 1 mV decisions.
- nmos set and reset with cross-coupled pmos pull-ups, without followers, take three stages to raise an output and gave 41.1 to 58.7 ps.
- A third inverter driving pmos pull-ups on q and qb gave 34.2 to 46.7 ps, with excursions of 142 mV.
- The set-reset stage of the improved sense-amplifier flip-flop (Nikolić et al., IEEE JSSC 35(6), 2000), with a 3-fin slvt pmos from om straight onto q, gave 31.2 ps. Its gate capacitance depends on the state of q, which gives a threshold memory of −0.44, −0.53 and −0.65 mV at ss with doubled wires, tt and ff, and its pmos conducts on the plateau. A low q rises by 149 and 176 mV and a high one dips by 164 and 218 mV at ss with doubled wires and at ff. Part of its gain comes from that memory, which favours alternation and so adds to the 1 mV of the alternating bench input. An sram-flavoured pmos kept the memory near 0.1 mV but gave 31.7 ps.
- A pmos pair on om and op sharing a source fed by a pmos with its gate at ground limits the common-mode current of the buffers. With an 8-fin feed the excursions fall to 36 and 47 mV at ss with doubled wires and at ff, but the stage gave 34.2 to 40.8 ps, because the buffers rise less on the plateau and the q stage starts from lower.
- Pull-downs with their sources on the opposite buffer switch only on the difference, but the charge of q lands on the buffer node and holds it up, and they gave 42.7 to 46.3 ps.
- nmos from the buffers back onto om and op cut the latch's integration short and lost 1 mV decisions, or gave no gain (32.9 to 37.1 ps).
- Resistors of 1 to 4 kΩ between the latch nodes and the buffer gates lost the 1 mV decisions.
- Capacitors of 0.05 to 0.3 fF from each buffer to the opposite latch node, against the buffers' Miller load, gave 33.4 to 34.5 ps.
- Resizing the present stage (buffers from 2:1 to 6:3 fins, followers 4 to 12 fins, pull-downs 2 to 4 fins, lvt or rvt keepers) gave 32.5 to 38.7 ps.
