# The tap-1 optimum that training is held to

The blocks bench first swept tap 1 on the model's statistical eye with its noise and jitter, and took the code of the largest margin at the selected slicers. At tt that code was 2 while training found 4 (blocks bench, tt, model on the schematic's clocked pulse), a miss of the 1 LSB row.

Two causes stood behind it. The clock sat 2.4 ps after the clocked pulse's peak, because it was placed on the peak of the pulse with the slicers held, and the clocked slicers move the peak 2 to 3 ps earlier. The bench now moves the clock by that difference after the clocked pulse run (clock_shift_ps), so the sampling instant and the model's instant lie on the clocked peak. With that, h1 at tt is 5.1 codes and training finds 5.

The second cause remains. Jitter enters the model through the slopes of the cursors, and at the peak the pre-cursor and h1 slope the opposite way (about +0.9 and -0.9 mV/ps at tt). In each selected sub-eye the worst pattern on one side then gets a spread of about 2.3 mV and the worst on the other side almost none, so the code of the largest margin with jitter lies 1 to 2 codes below the cursor: 4 against 5.1 at tt, 8 against 9.6 at ss and 4 against 4.6 at ff (clocked pulses of the last sign-off run at their peaks, model). Sign-sign adaptation converges on the median levels, that is on the cursor, and so does a threshold sweep of the vertical eye at the sampler.

The row now holds training to the sweep of the vertical eye at the sampling instant with the input noise and without jitter, which gives 5, 10 and 5 at the three corners. The optimum with jitter is printed beside it (tap1_jitter_optimum_code). Between the two the margin differs by about 2 mV of 80 to 112 mV.
