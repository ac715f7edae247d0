# One tail for the input and threshold pairs

The slicer's threshold pair is a copy of its input pair, and both pairs now sit on one 48-fin clocked tail in place of two 24-fin tails. With separate tails the weight of a DAC code followed the two tail devices (see the note on the threshold gain under mismatch). A shared tail removes the tail from the weight, so the weight now follows only the difference between the two pairs.

We measured the weight by shifting one group of devices by 15 mV at a time, in decks of the mismatch bench at tt (schematic). The table gives the data slicer's step between its trim and trim + h1, and the codes that the error slicer needs above its trim to reach 156 mV, which is 78 at exactly 2 mV a code.

| slicer | shifted by 15 mV | step (mV a code) | codes to 156 mV |
|---|---|---|---|
| separate 24-fin tails | none | 2.03 | 78 |
| separate 24-fin tails | input pair's tail, either sign | 1.82 to 2.26 | 68 to 90 |
| separate 24-fin tails | both devices of either pair | 2.01 to 2.04 | 76 to 79 |
| one 48-fin tail | tail | 2.02 | 77 |
| one 48-fin tail | both devices of either pair, either sign | 1.93 to 2.14 | 73 to 82 |

The shared tail drops out of the weight, as intended. What is left comes from the pairs: a pair whose two devices both sit 15 mV lower in threshold takes a larger part of the shared current, so its transconductance and the weight move by about 5 %. Within one pair the shift only moves the offset, which the trim takes out.

## Other tails we tried

- Two tails of 96 or 192 fins in place of 48 gave the same thresholds to within 0.01 mV, and the 192-fin version lost decisions in slicer_tcq.sp at ss with doubled wires.
- Each pair on its own resistor (300, 700 or 1500 Ω) to one shared clocked switch. The pair shifts moved the weight as much as with the shared tail (73 to 83 codes to 156 mV at every resistance), since a few hundred millivolts across the resistor still let the current follow the pair.
- Each pair on its own tail with its gate at vdd, stacked on one shared clocked switch of 24 or 48 fins. The tail shifts moved the weight by less (74 to 80 codes) but the pair shifts by more (71 to 83 codes), because the stacked tails no longer hold their current against the pair.

None of them beat the plain shared tail, which also keeps clock to q at 1 mV at ss with doubled wires where it was (35.6 ps with the old output stage, slicer_tcq.sp, schematic).

## Capacitors on the integration nodes

A transient of the shared-tail slicer at 1 mV, ss with doubled wires, shows where the weight is set. The tail's node falls from 0.47 V to 0.09 V within 5 ps of the clock edge, and dm and dp reach 0.17 V only 8 ps after it, so the pairs integrate much of their difference while the tail is still turning on and their gate-source voltage passes up from weak inversion. There a pair's current, and with it its share of the weight, depends strongly on its threshold voltage. A 4 fF capacitor on each of dm and dp makes the integration outlast the clock's rise:

| capacitor on dm and dp | step, pair shifts (mV a code) | codes to 156 mV | clock to q at 1 mV, ss, wire x2 (ps) | slicer power (µW) |
|---|---|---|---|---|
| none | 1.91 to 2.14 | 73 to 82 | 35.6 | 62.6 |
| 2 fF | 1.95 to 2.12 | 74 to 81 | 33.2 | 71.2 |
| 4 fF | 1.97 to 2.08 | 75 to 80 | 32.1 | 78.7 |
| 8 fF | 1.97 to 2.06 | 76 to 80 | decision missing | |

The longer integration also gives more gain before the latch fires, so clock to q at 1 mV falls, while at 10 mV it rises from 28.7 to 30.7 ps (slicer_tcq.sp with the old output stage, schematic). With 8 fF a decision went missing in slicer_tcq.sp at ss with doubled wires, and we did not pursue it, since the weight gained little more. The slicer takes 4 fF.

## Under the mismatch bench

With one tail and no capacitors, the mismatch bench (32 samples, schematic) gave an h1 transfer of 2.15 LSB at tt and 1.62 LSB at ss, against 7.4 and 7.8 LSB with separate tails. The 4 fF capacitors brought tt to 1.39 LSB and ff to 1.06 LSB.

Part of what remained was the bench's own rounding. It took each error level as the integer code that bisection finds, so the difference of the two levels carried up to one code of error before h1 was halved. The logic takes each level as the mean of its last 16 values, which on a line with noise lands between the two codes that bracket the level, and it now forms h1 from those means (see the note on rounding h1 once). The bench now does the same: it finds the thresholds of the two codes around each level and interpolates the code where the threshold equals the level. At tt the h1 transfer is then 1.13 LSB (mismatch bench, 32 samples, schematic, 294 CPU-s against 189 before). Six of the 32 samples lie beyond 1 LSB, all where the fractional difference of the levels lies between 14.6 and 15.0 codes, so h1 rounds to 7 codes, which the data slicer turns into 14.7 mV against 16 mV.

A weight that holds to 1 LSB under 15 mV on every device needs a ratio of passives. The ways of injecting a threshold through resistors at the gates that we worked through at 0.7 V either halve the signal at the gates or load the CTLE's 180 Ω outputs with the other slicers' thresholds. The figure stays in signoff/pending as dac_h1_transfer.
