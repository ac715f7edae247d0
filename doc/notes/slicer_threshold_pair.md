# Threshold pair and the input common mode

The threshold pair first shared the tail of the input pair. The threshold then depended on how the common tail current split between the two pairs, so it followed the difference of their common modes. With the DAC at a common mode of 0.51 V, one code moved the threshold by 2.92 mV with the input at 0.45 V and by 1.41 mV with the input at 0.55 V (schematic, DAC bisection deck at tt). A 40-fin slvt tail did not help (1.91 to 1.09 mV).

With a separate tail for each pair the threshold gain varied by only 6% over the same input range. A threshold pair larger than the input pair was tried next, to reach 2 mV with a smaller DAC swing. With 1.3 times the fins and tail of the input pair it ran away: its largest imbalance exceeded that of the input pair, and every code more than 100 mV from zero forced the decision for any input. A plain copy of the input pair in slvt, whose threshold sits 63 mV below lvt at every corner, matched the lower common mode of the DAC and gave 2.01 mV at tt, 1.93 mV at ss and 2.07 mV at ff. It folded back at the end codes, though: at ff the threshold was -302 mV at code 64 and only -274 mV at code 0.

The neutralization devices that were added against kickback (see slicer_kickback_sample.md) bend the input side of the comparison, and the INL rose to 1.1 LSB at tt with the LSB down to 1.90 mV. A larger DAC swing brought the LSB back but left 1.5 to 1.6 LSB of INL, because the threshold pair then ran at a lower common mode than the input pair. The cure was to give the threshold side the same devices: two slvt capacitors on dm and dp with their gates on thp and thn. With the 16-fin threshold tail the ff transfer then bent upward (1.8 to 2.1 LSB of INL at ff), so the threshold tail went to 15 fins and the threshold pair to 11 fins. The end codes no longer fold back.

The 3 kΩ input resistors against kickback upset that balance again, since the input gates then follow the tail during the decision and the threshold gates did not. The threshold gates now sit behind 3 kΩ as well, and the threshold side copies the input side except for its flavour: 11 fins, 14-fin capacitors and a 13-fin tail. A 14-fin tail gave 0.07 LSB of INL at tt but 1.73 LSB at ff. With 13 fins dac_lsb.sp gives 1.89 mV and 1.04 LSB at tt, 1.67 mV and 1.59 LSB at ss, and 2.16 mV and 0.44 LSB at ff (schematic). The LSB now spreads by 13% over the corners, against 8% before the resistors.

The review's fix then gave both pairs slvt with 16 fins, each with its own 24-fin tail, the same 3 kΩ gate resistor, and the DAC held at the CTLE's output common mode by the CTLE's common-mode loop (see thr_dac_common_mode.md). Once that loop held both pairs at the same common mode, the objection to a shared tail no longer applied, and the two tails became one of 48 fins (see the note on one tail for the input and threshold pairs). The remaining LSB spread over the corners comes from the DAC's ratio to the supply.
