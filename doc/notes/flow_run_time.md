# CPU time of the logic's flow

The flow of the logic takes far more than the 10 CPU-minutes we aimed at. One run of flow/run.py with NUM_CORES=2
took 4906 CPU-seconds and 75 minutes of wall time on a shared machine, 62 CPU-minutes of it in detailed routing.
Detailed routing spends 20 CPU-minutes on its first pass alone, which leaves about 1700 violations, mostly
end-of-line keep-outs on M2 next to cell pins, and 20 more on the second pass. Pin access runs twice, once before
global routing and again in the router, at about 5.5 CPU-minutes each. At one thread the same design took 60
CPU-minutes in all.

The design is large for its function in this kit: 969 registers, every one with an asynchronous reset, map to the
kit's only such flop (DFFASRHQNx1), whose unused set input gets a tie cell of its own (971 TIEHI cells), so 7965
instances are placed. Three changes were tried, each in a run at one thread through at least the first routing pass,
and none moved that pass below 16 CPU-minutes or 1700 violations:

- core utilisation 35 % and placement density 0.5 in place of 50 % and 0.65 (the flow now uses 35 % and 0.5);
- a power grid without the M2 rails, which cut the V1 shapes tenfold but not the pin access time;
- skipping the repair after global routing and timing-driven placement, which saved about one CPU-minute.

run.py stops make after four hours, so that a slow machine does not stop it early. Two such runs in every sign-off
run, the flow bench and the layout fault, would cost about 160 CPU-minutes, more than the rest of CI together, so the
flow stays out of the sign-off run and `make flow` runs it by hand. The registers are the thing to cut: only the reset
synchronisers need an asynchronous reset, and a synchronous reset on the rest maps to the kit's plain flop, with fewer
pins to reach and no tie cell, while the time-out and hold counters can be narrower than 32 bits.
