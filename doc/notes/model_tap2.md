# Tap 2 and the slicer memory in the lane model

Tap 2 is summed as a current at the CTLE output, so the model takes it from every sample at the slicer input:
the sample of bit n loses c2 ((1 - r) d[n-2] + r d[n-3]), where c2 is the trained code times the measured step and
r is the residue of the tap's previous value at the sampling instant. While every decision is right this is
h2 - (1 - r) c2 and h3 - r c2. The clocked pulse is taken with tap 2's tail at about the trained code and both its
decisions held, so that the CTLE runs at the lane's bias while the tap's term is a constant that the pulse's quiet
run takes out (doc/notes/tap2_ctle_bias.md). The pulse therefore holds the channel's h2 alone, and the model applies
the tap itself, so h2 is never counted twice. With jitter the tap stays the same at every timing offset while the
pulse's cursors move.

The slicer memory favours the opposite of a slicer's own last decision. The input that flips a decision lies the
memory above the threshold after a 1 and the memory below it after a 0.

| path | tap 2 | memory |
|---|---|---|
| prbs_eye, statistical_eye, pulse_eye and everything built on them | decisions right | worst sign, in the loss beside offset, kickback and sensitivity |
| burst_model | decisions n-2 and n-3 wrong once the burst has run two and three bits | worst sign |
| simulate_decisions | the run's own decisions | exact, each of the four data slicers on its own decision two UI earlier |
| simulate_jitter | the run's own decisions, the slicer picked by the true previous bit | exact |

## Bursts with a direct tap 2

A wrong d[n-2] turns the sign of the tap, so the sample meets h2 + c2 where the channel alone would give h2 and a
right decision would give h2 - c2. The recursion therefore carries the length of the burst so far, up to three, beside
the window of bits, and takes the cursors of each sample from it. A burst of loop-unrolled decisions goes on
mainly where the bits alternate, so in a burst bit n has the same sign as bit n-2. The wrong d[n-2] then adds
2 c2 on the side of the bit, and bursts of three become rarer, not more common.

We checked this with h0 = 100, h1 = 30 and h2 = 20 mV at 25 mV rms, the slicers at ±30 mV and c2 = h2 with no
residue, against 40 million seeded bits of simulate_decisions (seed 21, model only, no circuit):

| case | bursts in the run | P(L = 2) model / run | P(L = 3) model / run | P(L = 3) with h2 simply removed |
|---|---|---|---|---|
| no pre-cursor | 1,318 | 0.0274 / 0.0319 | 9.4e-6 / 0 | 7.3e-4 |
| h-1 = 25 mV | 27,633 | 0.1385 / 0.1413 | 9.5e-4 / 6.5e-4 (18 bursts) | 0.0165 |

Every figure lies within 4 standard errors of the run. Without the pre-cursor the run holds too few bursts to tell
the two models apart, but with it the model that takes the tap as always fed right is 20 standard errors off at
L = 3. An enumeration of every bit pattern on h0, h1 and h2 alone agrees with the recursion to 1e-9 for c2 of
+20, -20 and 0 mV (tests/test_model.py).

## Bit-by-bit runs

A run with tap 2 cannot be vectorised as it stands, because each sample depends on decisions two and three bits
earlier. The runs first decide every bit with tap 2 fed from the true bits, where the memory and the tap-1
selection are exact without a loop. From two bits after each wrong decision they then decide one bit at a time,
until the tap, the selection and every slicer's memory are back on the first pass's track. On three cases with
250 to 1,000 errors in 30,000 bits the error positions equal those of a plain loop over the bits. The memory case
(h2 = 5 mV and a memory of 5 mV, which cancel) gives Q(3) within 4 standard errors over 400,000 bits.

## Run time

model.summary on a pulse of h-1, h0, h1 and h2 with a 45-cursor tail, two phases and 1.3 mV rms at the slicer took
7.03 s of CPU before tap 2 and 7.21 s after with tap 2 at zero, the best of several runs on one core of a shared
machine whose runs spread by some 15 %. With c2 = 11 mV, r = 0.05 and a memory of 0.6 mV it took 7.26 s, since the
burst recursion draws its windows for each of the three burst lengths. tap2_sweep over 127 codes took 4.3 s, and
tap2_pulse_sweep over 25 codes on both phases with the jitter took 3.7 s.
