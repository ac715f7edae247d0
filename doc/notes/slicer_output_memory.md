# Slicer memory through its output latch

The first slicer drove its set-reset output directly from the latch nodes: a pmos with its gate on om pulled q up and a pmos with its gate on op pulled qb up. Its threshold moved with the previous decision, by +1.8 mV after a one and -1.8 mV after a zero at tt (schematic, two-cycle bisection deck at tt). The gate capacitance of each pull-up depends on whether its drain sits at vdd or at ground, so the load on om and op, and with it the decision, carried the last output. An rvt pull-up cut the memory to 0.4 mV at tt and 1.0 mV at ss but cost 7 ps of clock to q.

An output stage driven only from buffered latch outputs has no memory, because both buffers are in the same state in every precharge. The first one tried was a pair of NOR gates, which gave 42 to 49 ps of clock to q at ss, since the rising output needs three stages and two series pmos. The stage kept now uses the buffers omb and opb to drive an nmos pull-down on one output and an nmos follower on the other, with a 1-fin keeper that completes the high level. It gives under 0.1 mV of memory and 24.5 ps of clock to q at 1 mV (slicer_tcq.sp, ss, wire=2, schematic).
