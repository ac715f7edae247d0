# Tap 2 clipped one code inside its range

Tap 2 raised clip on the first pair of steps at magnitude 63 whose votes pointed outward. With h2 set on the tt line
model so that the zero-forcing code is 62.4 (h2 = 53.4 mV at 0.9 mV a code, residue 0.05), the dither between 62 and
63 meets such a pair sooner or later, and training ended in clip without done on three of four noise seeds (101, 103
and 104, far end on PRBS15; Icarus, logic only, the logic bench's set-up).

At magnitude 63 the balance of a pair that points outward is now carried into the next pair instead of cleared, and
tap 2 clips only once the carried balance reaches 64 votes outward, about two pairs of unanimous votes. A balance that
turns inward steps tap 2 back as before, and a tie clears it. A pair then added at most 62 votes, so the balance kept its
8 bits and the change cost no register (597 before and after, `make rtl`). Steps of 32 votes later took the balance to
9 bits (598 registers).

With the change the same case ended in done without clip on every seed we ran:

| far end | seeds | tap 2 at the end |
|---|---|---|
| PRBS15 | 101 to 112 | 63 twice, 62 eight times, 61 twice (105, 106) |
| PRBS7 | 101 to 108 | 63 four times, 62 four times |

The two trainings that ended at 61 did not clip. They show the spread of about half a code below the zero-forcing
code that doc/notes/tap2_tie.md records on the 24 dB pulse, within one code of the optimum of 62, but outside the 62
or 63 that the bench case tap2_near_end asks for. The committed case runs on seed 19, where tap 2 ends at 62. The
cases with h2 of +60 and -60 mV (70 codes) still clip at 63 and -63 on seeds 17 and 18 and on 201 to 203, 3,900 to
4,100 words after the far end starts sending.
