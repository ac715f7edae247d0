# Adaptation mean taken over the climb

The first adapt ended a level as soon as it had reversed direction 8 times and took the mean of its last 16 values.
On a behavioural lane of h0 = 68 and h1 = 4 codes with 0.5 code rms of noise (Icarus, logic only, no corner applies)
L-+ reversed at every step while L++ reached its eighth reversal 9 steps after the top of its climb. Seven of the 16
values in its mean still came from the climb, so L++ ended at 71 instead of dithering at 72 and 73, and h1 came out
3 instead of 4.

A level now also needs 16 steps since its first reversal before adaptation can end, so the mean covers the dither
alone. The same lane now ends at L++ = 73, L-+ = 65 and h1 = 4, and with h0 = 73 and h1 = 8 at h1 = 8. The extra
steps cost about 400 words.
