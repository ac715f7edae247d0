# Word clock as a load select

The first deser used word_clk itself to choose between loading first_d and held_d on each ck1g edge. In the
synthesised netlist the inverter behind the divider therefore drove gates of the load select logic along with the
882 clock pins of the word clock domain. The tree builder takes every input on the root net as a sink, and
the ck1g paths into the selects would have run through the divider, the inverter and the word clock tree, about 340 ps
at the slow corner once the tree is built.

deser now has word_phase, a second register that toggles with word_clk on the same ck1g edge and reset, and the load
selects take it. Yosys keeps the two registers apart, since each feeds back its own output. The divider now drives
only the inverter, whose output reaches clock pins and the word_clk port alone. The logic bench (13 cases, 192
checks, 0 failures), the reset test (0 unknown outputs) and `make rtl` pass with the change.
