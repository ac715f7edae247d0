# Votes a step and tap 2's spread

## Failure

With the levels taken on samples whose next bit repeats their own (doc/notes/level_pre_cursor.md), each level sees
a quarter of the even samples. The logic bench's case tap2_24db then trained tap 2 to 10 against a zero-forcing
optimum of 12.3 codes, on its own noise seed (14). The same case on seeds 15 to 20 ended at 12, 12, 11, 11, 13 and 11
(logic bench, 24 dB tt line model, PRBS15 while adapting). The trainings were right on average but spread over
three codes, since tap 2 steps once a pair on the balance of some 32 to 40 votes, and its window of 16 pairs averages
a dither that wanders with that balance.

## Fix

Each level step now takes 32 votes instead of 16, so a tap-2 step weighs some 64 to 80. The balance went from 8 to
9 bits, the logic's only added register (598, 92 of them with an asynchronous reset, `make rtl`). On seeds 14, 16, 17
and 18 tap 2 ended at 12 every time, and the whole logic bench passed its 32 cases. Training took some 5,100 words
instead of 4,000 (10 µs at 16 Gb/s against the 100 µs allowed), and the logic bench about 24 CPU-s more.
