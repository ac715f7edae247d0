# The slicer fault on the blocks bench

The circuit fault on the slicer is a slip in the tail of its threshold pair. It was caught by the mismatch bench on slicer_offset, a row at every corner, so each sign-off run spent three 32-sample mismatch runs on it (about 25 CPU-minutes in the clean-clone run of c612877). The blocks bench at ss judges ber_pre_fec in a single run, so we moved the fault there.

## The first slip stopped the bench

With the tail typed with 2 fins for 24, the blocks bench at ss stopped before training (signoff sim in a patched copy, schematic). The DAC bench found thresholds within ±1.8 mV that fall and rise again over the codes (dac_lsb_mv -0.004, dac_monotonic 0), and the corner script refused the transfer. A stopped bench is no catch. The model of the logic needs thresholds that rise with the code, so no training can run on such a DAC, and we kept the bench's refusal.

The DAC bench at ss gave these transfers for other tail sizes (dac_lsb.sp alone, schematic):

| threshold tail | LSB (mV) | threshold at code 255 (mV) | monotonic |
|---|---|---|---|
| 24 fins (design) | 1.91 | 243.5 | yes |
| 12 fins | 1.06 | 116.7 | yes |
| 8 fins | 0.69 | 72.5 | yes |
| 4 fins | 0.24 | 23.5 | yes |
| 2 fins | -0.004 | -1.8 | no |

The fault entry now types the tail with 4 fins for 24, a slip of one digit as before.

## A level out of reach stopped it next

With 4 fins the bench stopped one step later. h0 + h1 at ss is 164 mV, far above the top of the measured transfer, and the h1 transfer refuses a level that it cannot place. That figure judges no row, so the bench now prints error_level_room_mv, the distance by which both error-slicer levels lie inside the measured transfer, and prints h1_transfer_lsb only where that room is not negative. On the sound design the room is 79 mV at ss and h1_transfer_lsb stays at 0.399 LSB (blocks bench at ss, schematic).

## What the blocks bench gives with the slip

The bench then runs to its end at ss (signoff sim in a patched copy, schematic):

| figure | sound design | 4 fins for 24 |
|---|---|---|
| dac_lsb_mv | 1.91 | 0.24 |
| error_level_room_mv | 79.0 | -140.9 |
| training | done in 8.27 µs | cal_fail after 362 words |
| log10_ber_pre_fec | -300 | -0.30 |
| tap1_error_lsb | 0 | 40 |

The trims stay within one code of mid-scale, where no code reaches an end. Four codes either side move the threshold by 0.95 mV against the model's 1 mV rms of input noise, which leaves about 17 and 83 % of the votes there where calibration asks for 10 and 90 %, so offset calibration raises cal_fail. The rates of an untrained lane are taken as one half, so ber_pre_fec fails on its figure. The whole bench took 200 CPU-s. The fault check of signoff, run in a copy of the project that held this entry alone, planted the patch, rebuilt the cells and failed ber_pre_fec at ss on the same -0.30. Its clean half runs the whole spec, and we stopped it before the end.

An untrained lane gets rates of one half whatever the model finds, so the blocks bench now skips the kickback run and the model after a failed training. The slicer fault ends training that way, as did the CTLE load fault when it was last run (see the note on a circuit slip that fails the model's row), and the kickback run costs 28 CPU-s at ss.

## The slip on the shared tail

The threshold pair's own tail is gone since both pairs share one tail, so the fault entry now types both devices of the threshold pair with 4 fins for 16, one digit short on a device and on its copy. One code then moves the threshold by 0.57 mV at ss (dac_lsb_mv), and both error-slicer levels lie out of reach (error_level_room_mv -92.5). Adaptation drives the error code to its end, training ends in clip, and the blocks bench at ss gives log10_ber_pre_fec -0.30 against -9 (signoff sim of the blocks bench at ss in a patched copy, schematic, 159 CPU-s).
