# Tap 2 in the reset test's line

## Failure

After the level steps went to 32 votes, the reset test (tb/run_reset.py) stopped in STOP with clip set before RUN.
Its behavioural line left code_tap2 out, so tap 2 had no term to cancel. Its votes then followed whichever d[n−2]
the PRBS7 bits put among each step's samples, tap 2 wandered to the end of its range, and the outward balance carried
there raised clip. With 16 votes a step the walk had happened to turn back in time.

## Fix

The line takes tap 2's term from each sample on its own d[n−2], half a DAC code a code, as the lane does (the step
is 1.0 to 1.2 mV against the DAC's 1.9 to 2.0 mV). Tap 2 now has h2 = 0 to find, and the test reached RUN with 0
unknown outputs.
