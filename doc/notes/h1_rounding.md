# h1 rounded twice

When adaptation ends, each level takes the mean of its last 16 values rounded half up, and h1 was then half of
L++ - L-+ rounded again to the nearer code. The two roundings of up to half a code each add up to a whole code before
adaptation itself makes any error. With window means of 80.5 and 41.625 codes the levels end at 81 and 42, and h1 came
out 20 against 19.44 codes. The level, half of L++ + L-+, came out 62 against 61.06 (case h1_rounded_once run on the
previous adapt, logic bench, Icarus, logic only).

We now form h1 and the level from the two window sums, which keep four fractional bits, and round once to the nearer
code with ties away from zero, as before:

- h1 = (sum of L++ - sum of L-+) / 32
- level = (sum of L++ + sum of L-+) / 32

At the end of adaptation the difference and sum registers take twice these values, so the halving that follows them
passes them unchanged and no register is added. `make rtl` counts 584 registers, 85 of them with an asynchronous
reset, before and after the change. L++ and L-+ keep the rounded means, because they set the error slicer's code.

## What the tests can show

A level moves one code a step, so a window sum is always even and a mean lies on an eighth of a code. Means such as
41.5625 cannot occur, and the cases use 41.625. Both roundings also take halves upward for positive values, so for a
positive h1 or level the single rounding is never the larger result. It is larger only where h1 is negative, which
the cases reach by swapping the two levels (h1 -19 against -20).

The line model cannot place the window means where we want them, so the logic bench drives adapt alone
(tb/test_adapt.py). Its error decisions step each level along a scripted climb and cycle whose 16-value windows hold
known sums. The four cases are:

| case | means of L++ and L-+ | h1 | level | rounded twice |
|---|---|---|---|---|
| h1_rounded_once | 80.5, 41.625 | 19 | 61 | 20, 62 |
| h1_rounded_once_swapped | 41.625, 80.5 | -19 | 61 | -20, 62 |
| h1_tie | 80.5, 41.5 | 20 | 61 | 20, 62 |
| h1_tie_swapped | 41.5, 80.5 | -20 | 61 | -20, 62 |

On the previous adapt these cases failed 6 of their 48 checks, and with the change all pass (logic bench, Icarus,
logic only). In copies of adapt with the difference's sign swapped, with a division by 16, and with ties taken
upward, they failed 4, 8 and 1 checks.

## Effect on training

Every training case of the logic bench reads the same h1 as before. In 24 further trainings on the ss line model
(noise seeds 101 to 106, error trims -1, -60, +2 and +60, logic bench set-up, not bench cases) L++ and L-+ were the
same with both roundings. The unmirrored h1 read 10 in 3 of 12 with the old rounding and 9 in all 12 with the new,
against a swept optimum of 8. The mirrored h1 read 8 in all 12 with both. The level came out one code lower in 11
of the 24.
