# Blocks bench on the 24 dB trace

`make stress_blocks` runs the blocks bench at tt and ss on the project's board trace sized for 24 dB at 8 GHz
(model/channel.py --loss-db 24, a leg of 720 mm with its pads), each corner in its own run folder with its own
channel, and the estimated wire loads. Everything else is as in the sign-off's blocks bench: the clocked pulse with
tap 2 at code zero, the logic in Icarus trained on that corner's model with tap 2, and the model's rates with the
specification's noise (1 mV rms at the pad) and jitter (0.02 UI rms). The margins are estimates of the model on the
schematic's pulse. The figures below come from one run of the target on commit c70b985, with the CTLE at its
14 dB setting, since no boost setting is built yet.

| figure | tt | ss |
|---|---|---|
| clocked pulse h-1 / h0 / h1 / h2 (mV) | 10.2 / 72.9 / 29.5 / 10.7 | 11.2 / 79.3 / 36.0 / 11.0 |
| tap-2 step at code 8 (mV) | 1.18 | 1.18 |
| trained tap-2 code / swept optimum | 9 / 9 | 9 / 9 |
| trained tap-1 code / swept optimum | 16 / 15 | 21 / 19 |
| training time (µs, logic on the model) | 6.2 | 7.0 |
| voltage margin at 1e-12 with tap 2 (mV, model) | -3.5 | -3.2 |
| the same without tap 2 (mV, model) | -12.7 | -12.5 |
| the same with tap 2 and without the slicer's memory (mV, model) | -2.3 | +1.4 |
| estimated pre-FEC error rate with tap 2, log10 (model) | -10.2 | -10.4 |

Tap 2 at its trained code adds 9.2 and 9.3 mV to the margin at 1e-12, close to h2, as the plan expected. The margin
stays below zero at both corners, so the stress mode needs the CTLE's boost setting as well. At ss the slicer's
memory (4.6 mV, carried at its worst sign) takes 4.6 mV of margin, which is the difference between a closed and an
open eye there. The trained tap-1 code lies 2 codes from the swept optimum at ss on this channel, against 1 at 14 dB.

Both runs printed 13 singular-matrix warnings, all in tap2_aperture.sp's operating points, which gmin stepping then
resolved; that deck now starts with gmin stepping.

## With the boost setting

The CTLE now has a boost register (doc/notes/ctle_boost_setting.md), and the stress configuration
(signoff/falrake_stress.toml) runs the blocks and lane benches on this trace at code_boost 3 in every CI run, at tt,
ss with doubled wires, and ff. `make stress_blocks STRESS_BOOST=3` repeats the blocks bench at tt and ss with the
estimated wires. In the clean-clone CI run of ec94f73 the stress mode's blocks bench gave these figures (schematic,
model with the specification's noise and jitter):

| figure | tt | ss (doubled wires) | ff |
|---|---|---|---|
| clocked pulse h-1 / h0 / h1 / h2 (mV) | 10.8 / 67.1 / 16.5 / 0.5 | 14.3 / 75.3 / 23.6 / 0.9 | 7.3 / 53.2 / 12.6 / 2.1 |
| trained tap-2 code / swept optimum | 1 / 0 | 1 / 1 | 2 / 2 |
| trained tap-1 code / swept optimum | 8 / 8 | 12 / 13 | 6 / 6 |
| training time (µs, logic on the model) | 9.1 | 10.0 | 9.1 |
| voltage margin at 1e-12 with tap 2 (mV, model) | 17.1 | 22.0 | 9.6 |
| the same without tap 2 (mV, model) | 17.5 | 22.2 | 8.0 |
| estimated pre-FEC error rate, log10 (model, floor -20) | below -20 | below -20 | below -20 |

At code 3 the CTLE takes most of h2, so tap 2 adds 1.7 mV at ff and nothing at tt and ss.
