# Deep rates of the lane model

The first model added the jitter as a voltage, through the pulse's slope at the nominal sampling instant. At the peak of the clocked pulse the slope is near zero, so the jitter added almost nothing, while the eye closes sideways some 30 ps off the peak. The printed rates were then hundreds of decades too low: 10^-458 at tt where an integration over the timing offsets gives 10^-103, and at 0.15 UI rms 10^-13.3 where a seeded Monte Carlo on the same pulse gives 10^-3.4. The pulse also stopped at 10 UI while its tail still carried about 1 mV a cursor, and the burst recursion drew a fresh bit for every decision, so it lost the tie that h-1 and h2 make between neighbouring errors.

## What the model does now

- The jitter is integrated over the sampling instant. The Gaussian is sampled on a grid of sigma / 8 out to 10 sigma (161 offsets at 0.02 UI), and at each offset the pulse is sampled with every cursor moved together. The weights are the Gaussian's density at the grid points, which is the trapezoid rule. The weight left outside the grid is 1.5e-23, so rates below 1e-20 are not resolved, and a jittered eye prints its rates floored at -20 with the floor beside them.
- The clocked pulse runs 40 UI past its peak. The largest of its last six cursors is 0.081, 0.093 and 0.067 LSB at tt, ss and ff (pulse_tail_lsb, blocks bench of the clean-clone run of 98afcbb, schematic). Beyond the run, the last six cursors' geometric decay is continued until a cursor falls below 1 uV. At ss that adds 114 cursors and 3.2 mV in all. The run's echo from the far pad, which the shortened flight brings back some 24 UI after the main cursor, stays in the pulse at about 0.2 mV, as a stand-in for the real echo that arrives later.
- Every cursor other than h0 and h1 goes into the eye by convolution of its two-point distribution, on a grid of 0.05 mV. The running sum of the cursors' magnitudes is rounded to the grid, so the worst-case pattern lands within half a step of its true place. A cursor set with one offset and at most 16 other cursors is enumerated exactly, as in the tests on short pulses.
- The burst recursion carries a window of bits in its state, the bits that multiply h-2 to h2 in one sample, and alternates between the two clock phases. The cursors beyond h2, the noise and the timing offsets are still drawn afresh for each bit.
- Both phases enter the rate, each with its own trained codes and its own sampling instant. The odd phase moves by the duty error and the skew of the clock buffer.

## Tests and checks

- A raised-cosine pulse (h-1 = h1 = 25 mV, h0 = 100 mV, zero slope at the peak) against seeded Monte Carlo runs at 0.10, 0.12 and 0.15 UI rms, with rates of 3e-5 to 2e-3. The error counts lie within 4 standard errors (tests/test_model.py).
- Bursts with h-1 = 25, h0 = 100 and h1 = 30 mV at 25 mV rms, with the slicers at ±30 mV, against 40 million seeded bits. The model gives P(L=2) = 0.120 where the run gives 0.122, about 27,000 bursts. With h2 = 20 mV added, P(L=3) is 0.0064 against 0.0066 in the run, about 139,000 bursts.
- A long synthetic pulse (h-1 = 5, h0 = 100, h1 = 20 mV and 44 tail cursors from 3 mV falling by 0.9 a UI). With no noise, its margin is the exact worst case of 65.29 mV within 0.1 mV. The same cursors cut at h10 would find 11.3 mV more.
- The repeat of the review's check on a clocked pulse, bench/jitter_check.py (make jitter_check), with the even phase at its trained thresholds and the model's noise at the slicer input. On the tt pulse of the clean-clone sign-off run of 98afcbb (1.34 mV rms, 4 million bits a case, schematic pulse) it gave a model rate of 10^-3.39 against 10^-3.38 from the Monte Carlo (1,652 errors) at 0.15 UI, and 10^-6.26 against 6 errors (10^-5.82) at 0.10 UI, which lies within 4 standard errors of the 2.2 errors expected. An earlier try on an ss pulse of a blocks bench gave 10^-3.43 against 10^-3.41 at 0.15 UI.
- With the specification's 0.02 UI rms the eye keeps 18.3 ps of timing margin at 1e-12 at tt and ss and 16.7 ps at ff, so every rate at the nominal instant lies below the floor of 1e-20 (blocks bench, same run).

## Where the noise is added

The model adds its noise at the slicer input, which is the CTLE output. The specification's 1 mV rms of input noise is carried there by the CTLE's gain at 8 GHz (ctle_gain_8g_db from ctle_ac.sp), which is the largest gain in the Nyquist band, so the figure errs on the safe side. The noise that brings the rate to 1e-12 is printed at the slicer input and referred to the pad through the same gain. A second estimate adds the circuit's own noise at the slicer's input pairs, taken from a noise analysis in ctle_ac.sp (slicer_noise_in_mv, see the note on the front end's noise), in quadrature.

## Slicer sensitivity

The slicer's sensitivity is the input at which its regeneration takes the 30 ps of clock to q that the plan's tap-1 budget gives it. It comes from clock to q at 1 mV and at 10 mV (slicer_tcq.sp, now in the blocks bench), whose difference gives the regeneration time constant. At ss that is 2.69 ps and 2.6 mV, because clock to q at 1 mV is 32.6 ps, and with doubled wires 3.0 ps and 6.7 mV; at tt and ff it is below 0.1 mV (same run). The model takes the sensitivity from every sample's room, as it does the offset and the kickback.
