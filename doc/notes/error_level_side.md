# Error slicer level on the side away from its trim

The error slicer's code was 128 + trim_err + L++, with L++ near h0 + h1 above zero. Before trim the slicer offsets
have a standard deviation of 34.9 mV and reach 119.5 mV, and 11 of 200 error slicers clip at code 255 before their
level reaches h0 + h1 (mismatch bench with 200 samples at tt, schematic). L++ settles at 85 to 86 codes on the ss
line model (logic bench, Icarus, logic only), so a trim above about 40 codes leaves no room for it. A trim of +60
codes on the ss line model ended training in clip and STOP with no done (case error_level_above_mid run on the logic
before the change, logic bench).

We now place the level on the side of mid-scale away from the trim. offset_cal registers mirror when calibration ends
with the error slicer's code above 128. With mirror set, adapt sees the data and error words inverted, so it steps
the magnitudes of the levels of the patterns -1, -1 and +1, -1 exactly as it stepped those of +1, +1 and -1, +1, and
the error code is 128 + trim_err - L++. h1, the level, the signal check and the data slicers' codes keep their
meaning. code_err then lies no further from 128 than the larger of the trim and the level. The change costs one
register (583 to 584 after Yosys's generic synthesis, `make rtl`).

With the change the same case ends in RUN with mirror 1, trim_err 59, L++ 82, h1 8 and code_err 105, the same h1 and
data slicer codes within 1 LSB as a trim of +2 on the same line (logic bench, Icarus, logic only). The tt and ss line
models of the bench ask for small positive error trims (+2 and +4), so their training cases now run mirrored too.

## The two sides on PRBS7

Sign-sign adaptation settles each level at the median of its samples, and over one PRBS7 period the other cursors do
not spread the samples of -1, -1 as a mirror image of those of +1, +1. On the ss line model the medians give L++ 85.5
and h1 9.0 codes above zero and 82.9 and 7.8 below it (the model's cursors over one noise-free PRBS7 period, model). The
logic bench reads the same: L++ 85 to 86 and h1 9 unmirrored, L++ 82 to 83 and h1 8 mirrored. The swept optimum of h1
is 8 codes.

The first version of the side cases compared the mirrored training with one at a trim near 0, which is unmirrored. h1
read 8 against 10 and the data slicer codes were 2 apart (case error_level_above_mid, logic bench), so the
comparison failed on the pattern rather than on the logic. Each side case now compares with a trim of 2 codes on its
own side, and both sides are held to the swept optimum.

In twelve further unmirrored trainings on the ss line model (noise seeds 101 to 106, trims -1 and -60, logic bench
set-up, not a bench case), h1 read 10 in three of them, 2 LSB from the optimum, against 8 in all twelve mirrored ones
(trims +2 and +60). Part of that was h1 rounded twice from the rounded means. Rounded once from the window sums, the
same twelve read 9 (see the note h1 rounded twice), so the unmirrored side now stays within 1 LSB of the optimum on
those seeds.
