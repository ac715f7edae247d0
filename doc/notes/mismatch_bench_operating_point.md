# Operating point of the mismatch bench

Every decision of the mismatch bench starts from an operating point with the slicers in precharge, since the DAC codes change between runs and the DACs take nanoseconds to settle. From a cold start Newton's method does not converge on these FinFET cells, even on one DAC alone with 1000 iterations, and ngspice falls back to gmin stepping. In the first 2-sample version at tt, 21 of 30 runs needed gmin stepping, the logs held 7 singular-matrix warnings at internal drain nodes, and the bench took 52.9 CPU-s (schematic).

We now give starting guesses (.nodeset) to the nodes that Newton cannot find on its own. These are the precharged slicer outputs om and op, both tail nodes, the clock buffer's internal nodes and outputs, and both inverter outputs of every DAC bit. The DAC guesses follow the code through parameters, so they are right after every alterparam and reset. Guessing only the first inverter of each bit was not enough, since a run with codes far from 128 still fell back to gmin stepping. With all of them each operating point takes 11 to 14 iterations, no run needs gmin stepping, no singular-matrix warning is left, and the same bench takes 26.5 CPU-s (tt, schematic).

At ff one group of 11 samples still fell back to gmin stepping in every run, because the operating point left most output latches balanced between their two states (schematic). Every output latch now starts holding a zero (q low, qb high, omb and opb low), and the runs at all three corners need no gmin stepping. A decision of one near the threshold can then leave q low at the end of a slow run at ss, so the bench reads each decision from om and op and fails only on a latch that has switched to one against a decision of zero.

Two further traps set the size of a deck:

- ngspice spends time on each node with a starting guess in proportion to the size of the whole matrix, in every iteration of the operating point. One deck of 32 samples needed 4.5 s for an operating point of 11 iterations, against 0.3 s for 8 samples, so the bench splits the samples into groups of at most 11, one ngspice process each.
- `reset` restores the options of the deck, so an interactive `option klu` does not survive it. The sparse solver then ran for 12 CPU-minutes on a deck of 32 samples without finishing three runs. The deck sets `.options klu` itself.
