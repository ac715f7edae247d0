# One word too many in every timed state

The first train_seq cleared its state timer on entry and left the state once the timer reached the register's value.
With HOLD_WORDS = 50 and TIMEOUT_QUIET = 100, HOLD lasted 51 words and WAIT_QUIET timed out after 101 (Icarus, logic
only). The timer now starts at 1 on entry, so it counts the present word, and each state lasts exactly its register's
count of words, HOLD 50 and WAIT_QUIET 100 in the same run.
