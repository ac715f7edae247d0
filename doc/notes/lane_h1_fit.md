# h1 fitted on the lane against the clocked pulse at ss

The lane bench fits the cursors on the lane's own samples and compares h1 with the clocked single-bit pulse. In the clean-clone sign-off run of the slicer, DAC and clock repairs, the fit gave 13.2 mV at ss against 16.2 mV in the pulse, 18.9 % apart against the 10 % allowed (6.6 % at tt, 3.4 % at ff); h0 agreed within 1.1 % (lane_h1_error_pct, schematic).

## Cause

Kickback is not the cause. The pulse taken with the slicers held and the one taken with them clocked agree within 0.2 mV in every cursor at ss and tt (pulse_held against pulse_bit less pulse_quiet in that run), and the kick that follows the previous decision is 0.1 to 0.2 mV (kickback.sp, regression of the kick on the current and the last two bits).

The CTLE is not linear over the levels that PRBS data visits. The single-bit pulse starts from a line at rest, while in PRBS data an isolated bit follows a run during which the CTLE output has settled to about 195 mV. To see the pulse from that point, bench/pulse.sp was run with the slicers held and each coupling capacitor replaced by a source at its resting voltage (0.641 vdd, the pad's common mode), so that the line rests at -400 mV and one bit goes to +400 mV; half the response is the pulse at that operating point. A DC sweep of the CTLE with its slicer load shows why: at ss the pair's source node sits at 171 mV at rest and falls to 71 mV on the side whose gate is low at -400 mV of input, so that side's tail device leaves saturation and the pair's high-frequency gain drops.

| corner | h1 from rest (mV) | h1 after a run (mV) | pre-cursor from rest (mV) | pre-cursor after a run (mV) |
|---|---|---|---|---|
| ss | 16.5 | 11.4 | 6.7 | 2.9 |
| tt | 8.1 | 11.1 | 5.5 | 3.1 |
| ff | 8.8 | 14.5 | 3.9 | 2.8 |

The least-squares fit on the lane averages the patterns, and the pulse from rest is the one the model uses. At ss the isolated-bit h1 falls, at tt and ff it rises.

## Attempts

Each was a change in a copy of the CTLE cell, judged on the same pair of pulses (from rest, after a run) at each corner; none was kept, and the lane was not rerun with any of them.

1. More degeneration with the zero held: 1000 Ω with 120 fF, and 1200 Ω with 100 fF, for 800 Ω with 150 fF. At ss the two h1 came to 11.2 and 9.5 mV, then 10.5 and 10.5 mV, but at tt 6.3 against 13.8 mV and at ff 8.6 against 17.5 mV: the extra boost shrinks the h1 from rest at the fast corners while the one after a run stays.
2. Loads of 150 Ω for 180 Ω, which raises the current under the same output common mode: at ss 17.1 against 11.5 mV, no better than before.
3. Output common mode at 0.75 vdd for 0.817 vdd (the loop's reference divider), for more headroom at the same loads: at ss 24.8 against 15.5 mV, at tt 24.4 against 23.0 mV, at ff 23.8 against 27.8 mV. The gain rises with the current and the ss ratio stays at 0.63; it would also move the DAC's and the slicers' common mode.
4. Tail devices of 100 and 160 fins for 50, so that the low side keeps its current: at ss 11.4 against 12.1 mV and 8.8 against 12.8 mV, but at tt 3.8 against 12.5 mV and 1.4 against 12.4 mV, since the tail's drain capacitance adds boost.

5. vtt raised by the divider, alone and with the degeneration retuned to give back the DC gain that the tails' output conductance had been adding. Same pair of pulses with the slicers held, each sampled at its own peak, scratch runs (schematic); the ratios are of vdd, the resistors are 23.3 kΩ in all.

| change | ss h1 from rest / after a run (mV) | tt (mV) | ff (mV) |
|---|---|---|---|
| none (0.644 vdd) | 16.8 / 9.2 | 8.2 / 10.8 | 8.8 / 14.2 |
| 0.70 vdd | 10.3 / 6.4 | 1.3 / 5.7 | 4.5 / 7.9 |
| 0.75 vdd | 6.8 / 3.8 | -0.1 / 1.4 | 2.0 / 4.3 |
| 0.75 vdd, 200-fin tails | 1.7 / 3.4 | -3.6 / -3.2 | 0.2 / 0.3 |
| 0.75 vdd, 560 Ω with 214 fF | 19.9 / 10.0 | 7.2 / 6.1 | 7.3 / 5.8 |
| 0.80 vdd, 560 Ω with 214 fF | 19.0 / 8.4 | 6.4 / 3.4 | 6.5 / 2.9 |
| 0.70 vdd, 100-fin tails, 600 Ω with 200 fF | 15.2 / 10.7 | 5.8 / 5.9 | 5.0 / 7.2 |
| 0.644 vdd, 500 Ω with 240 fF | 29.6 / 13.3 | 19.1 / 11.8 | 14.8 / 15.0 |

A higher vtt saturates the tail on the low side and pushes the pair on the high side into triode, so the pulse after a run loses h1 at every corner instead of gaining it at tt and ff. With 200-fin tails the pattern dependence shrinks to under 2 mV, but h1 falls to a few mV (tap 1 has nothing left to take) and the output common mode drops 21 mV below the DAC's. The DC margins behind these runs are in doc/notes/ctle_headroom_window.md: the low tail's and the high pair's margins sum to between -100 and -170 mV at every divider, so no vtt saturates both.

The lane bench at ss was rerun on the unchanged design with the headroom figures added (`signoff sim signoff/falrake.toml lane --corner ss --out build/signoff_ss`, schematic). It gives lane_h1_mv 17.0 against pulse_h1_mv 21.1 (lane_h1_error_pct 19.4, and 19.0 with doubled wires), lane_h0_error_pct 1.8, 0 errors, eye_height_mv 254.3, margin_mv 126.6, eye_error_pct 1.15, margin_error_pct 0.42, energy_pj_per_bit 0.101 and tap1_slack_ps 15.9, with ctle_tail_margin_mv -162.6 and ctle_pair_margin_mv -4.3.

No single change holds h1 within 10 % over the patterns at all three corners. The CTLE's input range is used up by the 800 mVppd launch on a channel with 0.3 dB of DC loss; a front end that keeps this row would attenuate at the input for short channels (a gain setting in the termination or a variable-gain first stage), which is work beyond the present specification. The row stays open in signoff/pending with its figure. The model's eye and margin still agree with the lane within 3.2 % at every corner, and training measures h1 through the error slicer on the lane's own data, so the trained codes follow the lane rather than the pulse.
