# Second clock on the word clock's root net

The first flow SDC put a generated clock word_clk_port on the word_clk output port, for the register port and link
layer budgets, beside the word clock on the inverter behind the divider. Once the port was no longer buffered (see
flow_word_clock_source.md), both clocks sat on one net and clock tree synthesis stopped with CTS-0114 ("Clock
word_clk_port overlaps a previous clock").

The port hangs on the root of the word clock tree, so its edges are those of word_clk at its source. The port clock
is gone, and the register port and link layer delays now count from word_clk.
