# Word clock source in the OpenROAD flow

The word clock is a generated clock on the inverter that follows the divider register, because a generated clock on
the register's own output crashes clock tree synthesis. The first flow runs left that inverter to the flow's repairs,
and three things went wrong in turn:

- Timing-driven global placement aborted on an assertion in OpenSTA's required-time search
  (RequiredCmp::requiredsSave, called from the resizer's slack estimate).
- With timing-driven placement off, buffer_ports had put a timing buffer between the inverter and the word_clk
  port, on the root net of the tree. The tree builder then skipped the whole word clock ("already has clock buffer",
  CTS-0105), which left 882 registers on one unbuffered net.
- repair_clock_inverters, which the CTS step runs first, cloned the inverter next to its loads and removed it. The
  clock lost its source pin, and clock_tree_synthesis crashed (signal 11 in Sta::checkFanoutPreamble).

A hook after synthesis (flow/keep_word_clock.tcl, POST_SYNTH_TCL) now sets dont_touch on the instance that carries
word_clk. repair_clock_inverters skips dont_touch instances and buffer_ports skips a port whose driver is dont_touch,
so the tree is built from the inverter (882 sinks), and timing-driven placement completes, also with the deserialiser
as it was before the change in the note on the word clock as a load select.
