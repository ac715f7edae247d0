# Tap-2 code at ff and the training pattern

In the clean-clone run of c82aa97 the logic trained tap 2 to 6 at ff, where the model's swept optimum is 4 and the
line model's own zero-forcing code is 4 (h2 = 4.48 mV, a step of 1.00 mV at code 8, a residue of +0.6 %). At tt and
ss the trained code lies within one code of both. The ff pulse has large cursors past h2 (4.7, 3.7 and 2.9 mV at h3
to h5).

The line model sends PRBS7, so the error slicer sees only 127 distinct noise-free samples, and the 1 mV rms of noise
at the pad hardly blurs them. Sign-sign adaptation on the sign of e[n] d[n-2] settles where the count of agreeing and
disagreeing decisions balances over that finite set, which need not be the code that cancels h2. In a scratch copy
of the line model that sends PRBS15 in place of PRBS7, the same ff model (the clean-clone run's model.json) trained
tap 2 to 5, within one code of 4, and the ss model to -3, as with PRBS7. That is one seed at each corner.

The logic bench's cases, its PRBS checker and the lane all use PRBS7, so the line model keeps it, and the miss stands
in signoff/pending as tap2_optimum. A longer training pattern from the far end, or a random pattern in the line model
during ADAPT, is the fix to try.

With the clock on the held pulse's fitted main-cursor peak and the clocked pulse taken with tap 2 at its
zero-forcing code (doc/notes/sampling_instant_placement.md, doc/notes/tap2_ctle_bias.md), the ff model trains tap 2
to 5 against a swept optimum of 4 (blocks bench, schematic, and the lane benches at both wire loads), within one
code, and tt and ss train to their optima (0 and -3). The sampling instant at ff moved 1.9 ps later, where h2 is
4.0 mV instead of 4.5 mV. The bias of training on PRBS7 is still there, so tap2_optimum left signoff/pending on a
smaller h2 rather than on a cure.

## PRBS15 during adaptation

The far end of the logic bench's line now trains on PRBS15 and goes back to PRBS7 two words after the logic raises
done, as a link layer would tell it to; the bench sets it back to PRBS15 on every start. One period of PRBS15 holds
every 15-bit pattern but the all-zero one, so the tap-2 votes see the bit patterns of the cursors that the line models
carry as random data would. PRBS31 adds nothing for cursors within 15 UI and would have to run bit by bit in the line
model. The case training_tt keeps the far end on PRBS7 throughout, since a far end that cannot send a longer pattern
must still train. With PRBS15 the ff line model trains tap 2 to 5 (zero-forcing 5.1), ss to -4 (-2.9 with the typed
transfer of the tap-2 DAC) and the 24 dB model to 11 and 13 on two seeds (12.3).
