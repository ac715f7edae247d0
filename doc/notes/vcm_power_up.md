# vcm output resistance and power-up

vcm is a plain divider from the lane supply, 8.3 kΩ over 15 kΩ (both scaled by rscale), so vtt sits at 0.644 vdd and the divider draws 30 µA at tt. Because the resistor spread cancels in the ratio, vtt only follows the supply. front_end_op.sp (schematic) gives vtt = 450.6 mV at tt, 428.1 mV at ss and 473.2 mV at ff, inside the ±30 mV window. The CTLE gates draw no measurable current, so the divider is not loaded.

The price of a resistive divider is its Thevenin resistance: 5.3 kΩ at tt, 6.2 kΩ at ss and 4.5 kΩ at ff. At power-up vtt must charge the on-die 3 pF and, through the two 50 Ω legs of the termination, both 100 nF coupling capacitors in parallel. The time constant is therefore set almost entirely by the off-chip capacitors:

| corner | time constant | vtt within 1 mV of its final value |
|---|---|---|
| tt | 1.07 ms | 6.6 ms |
| ss | 1.23 ms | 7.5 ms |
| ff | 0.91 ms | 5.6 ms |

These figures come from a transient of term and vcm alone (schematic), with the supply ramped in 1 µs and each coupling capacitor returned to ground through the transmitter's 50 Ω.

What this means for the lane:
- The power-on reset must hold training for about 8 ms after the supply is up. Offset calibration run earlier would trim the slicers while the CTLE input common mode, and with it the tail current and the output common mode, is still moving.
- Cutting the time constant to 100 µs by lowering the divider would need about 320 µA from the supply, ten times the budget. A start-up switch that bypasses the top resistor during reset is the cheaper fix if a shorter wait is ever needed.
- The lane bench starts from its operating point, where the coupling capacitors are already charged, so it does not exercise this ramp.

The same resistance works in our favour against the supply tone. With the 3 pF on vtt the divider is a low-pass at about 10 MHz, so a 20 mVpp tone at 503 MHz is estimated to reach vtt at about 0.25 mVpp, and only in common mode.
