# CPU time of the lane bench

The first pulse-response deck simulated the whole lane with its clocks stopped, 5 ns in 160 s of CPU at tt, mostly in the 180 devices of the five static threshold DACs and the deserialiser. The CTLE only sees the input pairs of the five slicers, so the deck now holds the front end and netlist/ctle_load.sp (five slicers in precharge and one DAC for their threshold pairs). It gives the same main cursor within 0.1 mV and takes 8 s.

With a largest step of 1 ps a transient of the lane cost about 40 s of CPU a nanosecond. ngspice's own step control already shortens the step at every clock and data edge, so a trial with a largest step of 2.5 ps on the clock-path deck at tt cut the transient part of a 1 ns run from about 40 s to 12 s. The lane decks use 2 ps.
