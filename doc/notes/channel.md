# Channel leg

The first fit took the delay out of the through terms only, with tau set to the phase delay at 50 GHz. S11 of the trace still held the echo of its far end after a round trip of 5.3 ns, which is a ripple every 187 MHz. Vector fitting spent its poles on that ripple, placing complex pairs about 190 MHz apart below 3 GHz. With 4 real poles and 16 complex pairs the S21 error stayed at 1.8e-2, and one fit took 6 to 12 s. The fix was to take the flight time out of the trace's propagation constant instead, so that the trace's own far-end echo loses it too, and to keep the two pads out of the fit as lumped capacitors. Their echoes then keep the real round trip through the T line. Two real poles and eight complex pairs now fit the trace to about 1e-4 in 0.2 s.

The same first attempt showed that a tau taken from the phase delay at the top of the band is too long. The dielectric's phase velocity still rises there, so the residual phase climbed back to zero between 20 and 50 GHz, a negative group delay that no causal fit can follow. tau now comes from the optical permittivity of the wideband Debye model, which is the front delay of the trace, and the residual keeps a positive delay at every frequency.

With a fit grid that started at 1 MHz, the ngspice operating point and AC run of the subcircuit gave 0.247 dB of DC loss against 0.275 dB from the copper resistance. The rational fit was extrapolating below its lowest sample. The grid now starts at 10 kHz on a logarithmic scale, and the DC transmission of the fit is within 5e-4 of the model's.
