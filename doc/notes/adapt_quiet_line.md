# Adaptation on a quiet line

The first adaptation started both levels at 0 and declared no signal when L++ was still below SIGNAL_MIN (8 codes) after 128 steps. On a quiet line every step is a coin toss, so L++ walks at random and after 128 steps it lies beyond ±8 codes about as often as not. The logic bench's quiet-line case passed on one seed and failed on another (tb/run_logic.py, case adapt_on_quiet_line, tt model): the sequencer stayed in ADAPT with no time-out, and a walk that had ended above 8 codes when the reversals were counted would have finished with done.

Both levels now start at SIGNAL_MIN, and the first step of L++ is a signal check. With a signal, L++ lies near h0 + h1 (57 to 86 codes on the three corner models), so all 16 decisions at SIGNAL_MIN are 1 and the level climbs. On a quiet line the error slicer sits 16 mV above noise of 1 mV rms, every decision is 0, and adapt stops at once with no_signal, which the sequencer reports as a time-out in ADAPT. The check after 128 steps stays for a signal that goes away later.

Halving L++ - L-+ also rounded toward zero, which turned a difference of 7 codes into an h1 of 3 where the tt model's optimum is 4. h1 and the level now round to the nearer code, ties away from zero.

A first version started only L++ at SIGNAL_MIN. h1 then began at 4 codes, the data slicers on a quiet line alternated 1, 0, 1, 0 through the unrolled selection, no sample had a previous 1 and a current 1, and the first step of L++ never closed (same case, 10,000 words without a time-out). Both levels start at SIGNAL_MIN now, so h1 starts at 0.
