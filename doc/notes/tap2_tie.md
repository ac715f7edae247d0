# Tap 2 stepped down on a tie

A step of tap 2 weighs the error decisions that equal d[n-2] against those that differ, over the two level steps of a
pair, 32 to 40 votes. The first tap 2 stepped down on a tie, as a level does. Once h2 is cancelled the votes split
evenly, and a tie comes often enough to pull the code down.

We trained the logic 10 times on the 24 dB pulse with h2 set to zero (noise seeds 101 to 110, the logic bench's
set-up, not bench cases). Tap 2 ended at -1, -1, 0, 0, 0, 0, -1, -2, 0 and -1, so one training was two codes from the
optimum of 0. Tap 2 now holds on a tie, as sign-sign adaptation does for a zero sign, and the same trainings ended at
-1, -1, 0, 0, 0, 0, -1, -1, -1 and -1.

On the 24 dB pulse itself (zero-forcing optimum 12.3 codes, nearest code 12) the same seeds gave 11, 12, 11, 11, 11,
11, 12, 13, 12 and 12 before the change and 11, 12, 11, 12, 11, 11, 12, 13, 12 and 12 after it. Both sets lie about
half a code below the zero-forcing codes, and every training is within one code.
