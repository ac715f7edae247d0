# CTLE boost setting for the 24 dB trace

## Failure

On the project's board trace sized for 24 dB at 8 GHz, with the CTLE at its one setting (800 Ω of degeneration),
tap 2 trained to its swept optimum and the model's margin at 1e-12 stayed below zero: -3.5 and -3.2 mV at tt and
ss (`make stress_blocks`, doc/stress_blocks.md) and -9.3 mV at ff (blocks bench at ff on the same trace, -18.9 mV
without tap 2, pre-FEC estimate 10^-6.8). The CTLE left too much of the first post-cursor and of the long tail for
two taps.

## Cause

The degeneration was sized for the specification's 14 dB. On the 24 dB trace its 8 to 9 dB of boost left h1 at 45 %
of h0 and h2 at 11 mV at ss (clocked pulse h0 / h1 / h2 of 79.3 / 36.0 / 11.0 mV, doc/stress_blocks.md), and with the pre-cursor
and the tail past h2, which no tap takes, the margin stayed below zero with both taps trained. An estimate made apart from the project's benches,
an ideal shelf with its zero at 3 GHz applied to the ff clocked pulse at the same gain at 8 GHz and h2 cancelled,
put the rms noise at the slicer that still gives 1e-12 at 0.78 mV with the old setting and at 2.51, 2.82 and
3.02 mV with 2, 3 and 4 dB more boost, against the 1.2 to 1.4 mV that the specification's 1 mV at the pad becomes
there. A step of a few dB of boost, with the DC gain it costs, was the size of the fix.

## Fix

The degeneration is now a 2 kΩ resistor across the sources with two switched branches beside it (cells/ctle.sch):
branch a of 2 × 1750 Ω with a 12-fin slvt switch, and branch b of 2 × 875 Ω with a 24-fin switch. Each switch is a
tenth of its branch when on (about 0.37 kΩ for a), and b's switch is twice a's so that both keep the same share of
on-resistance over the corners. The switches sit between the two halves of each branch, at the sources' common
mode, so each sees the same gate drive. code_boost 0 turns both branches on, which gives about 0.78 kΩ, the old
degeneration; code 1 leaves a off, code 2 b off, and code 3 both off, the 2 kΩ alone. The 150 fF capacitor is
unchanged, so the zero stays near 1.3 GHz at code 3 and moves down as the resistance rises.

Boost and DC gain at each setting (ctle_ac.sp in the blocks bench of the specification's configuration, schematic,
estimated wire loads, the run of dd5c0d8 on this machine):

| code_boost | tt boost / DC (dB) | ss boost / DC (dB) | ff boost / DC (dB) |
|---|---|---|---|
| 0 | 8.72 / -6.21 | 8.12 / -6.13 | 8.18 / -6.47 |
| 1 | 9.71 / -7.11 | 8.91 / -6.87 | 9.29 / -7.50 |
| 2 | 10.88 / -8.20 | 9.83 / -7.74 | 10.64 / -8.75 |
| 3 | 12.32 / -9.54 | 10.95 / -8.79 | 12.35 / -10.34 |

Code 0 gives the figures of the old 800 Ω degeneration to within 0.1 dB, and every row of the specification held
at it (sign-off run of the specification's configuration on dd5c0d8, 21 of 21 items passed).

## Why code 3

At ff, the corner with the least margin at 24 dB, the blocks bench (full, schematic) gave +2.82 mV at 1e-12 and a
pre-FEC estimate of 10^-15.6 at code 2, and +9.64 mV and 10^-20 (the model's floor) at code 3, with tap 1 and
tap 2 trained to their swept optima. Code 2 leaves about one tap-1 LSB and a half of room for a trained code's
error, code 3 about five, so the stress configuration runs at code 3.

The stress configuration's sign-off run on dd5c0d8 at code 3 (schematic; model figures with the specification's
1 mV rms at the pad and 0.02 UI rms of jitter):

| figure | tt | ss (doubled wires) | ff |
|---|---|---|---|
| CTLE boost / DC gain (dB) | 12.32 / -9.54 | 10.91 / -8.79 | 12.35 / -10.34 |
| clocked pulse h-1 / h0 / h1 / h2 (mV) | 10.8 / 67.1 / 16.5 / 0.5 | 14.3 / 75.3 / 23.6 / 0.9 | 7.3 / 53.2 / 12.6 / 2.1 |
| margin at 1e-12 with tap 2 (mV, model) | 17.1 | 22.0 | 9.6 |
| the same without tap 2 (mV, model) | 17.5 | 22.2 | 8.0 |
| noise at the slicer for 1e-12 (mV rms, model) | 5.73 | 6.80 | 3.79 |

At code 3 the CTLE itself takes most of h2, so tap 2 trains to codes 1 and 2 and adds 1.7 mV at ff only; at tt it
costs 0.4 mV, since its trained code lies one step from the swept optimum of 0.

## The host picks the setting

code_boost comes from the BOOST register (doc/registers.md), which the host writes before training. The logic
holds no measure of the channel's loss: the error slicer gives the levels and the sign of the residue at the taps,
but no eye monitor judges the boost, and a search over the four settings would need a full training at each. The
host knows its channel, and the settings are few.
