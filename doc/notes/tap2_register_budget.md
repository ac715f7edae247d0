# Register budget with tap 2

Before tap 2 the logic had 584 registers after Yosys's generic synthesis (`make rtl` at e9c6479), 85 of them with an
asynchronous reset, against limits of 600 and 100. Tap 2 as first laid out needed 40 more, counted from the RTL:

- code_tap2 on the pins, 7 with an asynchronous reset, and its override field, 7
- the direction, a first-move flag and a 4-bit reversal count, 6
- the sum of 16 values of a 7-bit code, 11
- the balance of the votes for and against a step over a pair of level steps, 8
- bit 30 of the word before, the d[n-2] of sample 0, 1

With a separate register for the tap's value besides the pins that would have been 631 registers. We made room as
follows:

- The code pins hold tap 2's state. adapt reads the pins and hands back the next value, so no copy is kept inside.
  This also gives the hold at zero its meaning, because nothing but the hold clears a code left by an earlier
  training or an override.
- The difference and sum registers of L++ and L-+ (11 bits each) are gone. h1 and the level are formed from the two
  levels while they step, and from the two window sums once adaptation has finished, which the sums hold until the
  next start. They equal what the two registers held.
- One window counter of 16 pairs of steps serves L++, L-+ and tap 2, where each level had its own.
- The tap-2 votes are added as each word arrives, with no pipeline register.

The logic now has 597 registers, 92 of them with an asynchronous reset, 408 with a synchronous one and 97 with none.

## Depth of the code path

Without the difference register, the window sums reach the code registers and clip through a subtractor and a
rounding adder. Yosys's longest path after generic synthesis (ltp) grew from 44 to 63 gates, from sum_pp through h1,
the code sums and clip to the sequencer's timer. Timed by OpenSTA on the flow's synthesised netlist at the slow corner
before placement, that path keeps 778 ps of slack on the 2 ns word clock.

The flow bench on a clean clone of 4507667 (one thread, 761.6 CPU-s) routed the logic with no violation. The worst
setup slack is still on the lane inputs into the deserialiser, +0.096 ns at the slow corner and +0.119 ns at the fast
one, and the worst hold slacks are +0.034 and +0.022 ns. The level's readout, now added from the two window sums on
its way to prdata, is the worst path of the word clock at +0.113 ns (slow corner).

## Simulation time

The first version counted the matches and the agreeing samples of each word in continuous assignments. Icarus then
evaluated the counts again for every bit of the 16-bit vectors that changed, and the logic bench took 102.7 CPU-s.
The counts are now taken inside the clocked block, once a word, and the bench took 95.0 CPU-s with the same results.
