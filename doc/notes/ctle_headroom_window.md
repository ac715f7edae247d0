# CTLE headroom over the input swing

The blocks bench now prints the drain-source margin of the CTLE's tails and pair (bench/ctle_headroom.sp, in the blocks bench and the lane bench after the CTLE's AC run). Each margin is Vds less the model's saturation voltage (BSIM-CMG's vdssat), taken from an operating point of the front end with its slicer load at rest and at ±400 mV of differential input, the level that a long run reaches after the 14 dB channel. The pads sit at vtt ± half the input, as the charged coupling capacitors hold them. The run costs about 0.5 CPU-s.

| figure | meaning |
|---|---|
| ctle_tail_margin_mv | worst tail margin at the two extremes |
| ctle_tail_margin_rest_mv | worst tail margin at rest |
| ctle_pair_margin_mv | worst pair margin at the two extremes |
| ctle_pair_margin_rest_mv | worst pair margin at rest |
| ctle_vtt_mv | termination centre tap |

## Present design

With vtt at 0.644 vdd, 50-fin tails and 800 Ω with 150 fF of degeneration (schematic; ss from the lane bench of `signoff sim signoff/falrake.toml lane --corner ss --out build/signoff_ss`, tt and ff from the same deck run alone):

| corner | vtt (mV) | tail, extremes (mV) | tail, rest (mV) | pair, extremes (mV) | pair, rest (mV) |
|---|---|---|---|---|---|
| ss | 428 | -163 | -48 | -4 | 252 |
| tt | 451 | -146 | -10 | 7 | 278 |
| ff | 473 | -131 | 16 | 9 | 285 |

The tails are at or below vdssat even at rest at ss and tt (218 mV at ss, for 171 mV across the device). The pair has room at rest but none at the extremes: the side whose gate is high carries most of the current and its source follows the gate up, while its drain falls by the output swing.

## Why vtt alone does not close it

Raising vtt moves both sources up by the same amount, so it buys tail margin on the low side exactly as it takes pair margin on the high side. The sum of the two is fixed by the output common mode (0.817 vdd), the source swing and the two saturation voltages, and it is negative at every corner. A DC sweep of the same circuit with other dividers and tails (scratch runs, schematic) gives:

| vtt / vdd | tail fins | ss tail / pair (mV) | tt tail / pair (mV) | ff tail / pair (mV) | output common mode at ss (mV) |
|---|---|---|---|---|---|
| 0.644 | 50 | -163 / -4 | -146 / 6 | -131 / 8 | 545 |
| 0.75 | 50 | -106 / -58 | -79 / -48 | -56 / -48 | 542 |
| 0.80 | 50 | -78 / -81 | -47 / -72 | -21 / -73 | 542 |
| 0.70 | 100 | -89 / -43 | -63 / -28 | -41 / -26 | 532 |
| 0.75 | 200 | -41 / -70 | -11 / -57 | 12 / -62 | 522 |

Larger tails lower vdssat (from 218 mV to 126 mV at ss at rest with 200 fins), but their gate falls to 0.33 V and the common-mode loop's reference branch runs out of room, so the output common mode drops 21 mV below 0.817 vdd at ss. No divider gives both a saturated tail at every corner and a saturated pair at ff with the present pair, degeneration and output common mode, so the design was left unchanged.

A front end that keeps both devices saturated at ±400 mV needs less swing at the CTLE's sources or more room under the output common mode, for example an attenuating input setting for short channels, a lower output common mode with the DAC's moved with it, or a pair and degeneration sized for a smaller source swing.
