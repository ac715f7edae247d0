# Run time of the sign-off run

`.ci/run` builds the cells and the channel, runs the unit tests and then `signoff run` with every bench and fault. The sign-off run holds six lane benches (three corners at one and two times the wire loads), six mismatch benches, four blocks benches (every corner at the estimated wires, and ss with doubled wires), the logic bench and the reset test. Each fault reruns its row's bench at every corner that the row names.

A clean clone of c612877 on 8 free cores took 27.2 minutes and 155 CPU-minutes for the whole of `.ci/run`. The spec part took 1,133 s and the three faults 436 s of wall time. Its benches took:

| benches | CPU-s |
|---|---|
| six lane runs | 3,790 |
| six mismatch runs | 1,584 |
| four blocks runs | 1,488 |
| logic bench | about 90 |
| slicer fault, three mismatch runs | about 1,500 |

We aim at 120 CPU-minutes without the logic's flow, so that the flow bench and its layout fault (up to about 12 CPU-minutes each) keep the run within 150.

## Where the time goes

Every bench prints the CPU seconds of each of its ngspice runs. The lane bench at tt with the estimated wires spent them as follows (signoff sim on a quiet machine, schematic, logic of c612877), 428 CPU-s in 6.0 minutes:

| run | CPU-s |
|---|---|
| lane_tone, 183 bits of the whole lane | 273.2 |
| clock_delay | 38.2 |
| dac_lsb | 28.9 |
| kickback | 28.2 |
| slicer_aperture | 26.4 |
| pulse_held, pulse_bit, pulse_quiet | 7.3, 8.8, 8.8 |
| train | 7.7 |
| ctle_ac | 0.9 |

Every run but kickback feeds the lane run or its comparison: the DAC transfer, the sampling instant, the clock edge, the clocked pulse, the lane's current for the tone's steady state and the trained codes. The kickback run and the model only give the pre-FEC estimate, which no lane row reads.

The blocks bench at ss took 225 CPU-s in 1.9 minutes (signoff sim, schematic, lean logic). Beside the same runs it holds the DAC's settling run (51.0 CPU-s) and the power-up run (0.7 CPU-s). The mismatch bench at tt took 291.6 CPU-s for 28 steps (three groups, standalone with the header of `make spice`, schematic).

## Cuts

- The slicer fault now fails ber_pre_fec on the blocks bench at ss, one run of 200 CPU-s in a patched copy (signoff sim, schematic), in place of three mismatch runs of about 25 CPU-minutes together. The note on the slicer fault on the blocks bench has the slip and the figures.
- The lane bench leaves the kickback run and the model to the blocks bench wherever one runs at the same corner and wire load, which the corner script reads from the rows of the limits (tt, ss and ff at the estimated wires). The wire-load table takes the pre-FEC estimate from the blocks bench there and from the lane with doubled wires. This saves the kickback run (28.2 CPU-s at tt) in three lane runs. At tt the lane bench printed the same figures before and after, digit for digit, apart from the kickback and model figures it no longer prints (signoff sim, schematic, lean logic, both on a busy machine).
- The DAC's settling run takes steps of up to 2 ps instead of 1 ps, since it reads thp - thn and no decision. Run alone side by side, it took 26.1 instead of 58.9 CPU-s at ss (dac_lsb.sp, schematic). The figures of both steps are in the table below. In the blocks bench at ss every other figure stayed the same.
- After a failed training the blocks bench skips the kickback run and the model, since an untrained lane's rates are taken as one half anyway. Only the fault runs train without success.
- The mismatch bench's search for the error slicer's upper level starts in the upper half of the codes, where the full search's first trial at mid-scale always sends it, and goes back to mid-scale only if it ends there. The searches end after 27 steps instead of 28. At tt every printed figure stayed the same (offset after trim 2.53 mV, h1 transfer 7.42 LSB). Two samples' data slicers moved by one bisection step (0.0625 mV) after trim, because the shared runs carry the other slicers' new settings. The run took 246.7 CPU-s against 291.6, but the machine's load changed between the two, and one step is worth about 10 CPU-s.

| corner | settling 1 ps (ns) | settling 2 ps (ns) | ripple 1 ps (mV) | ripple 2 ps (mV) |
|---|---|---|---|---|
| tt | 12.375 | 12.375 | 0.7318 | 0.7325 |
| ss | 16.25 | 16.25 | 0.4756 | 0.4757 |
| ff | 9.0 | 9.0 | 1.2029 | 1.2021 |

- The blocks bench with doubled wires, which only the CTLE boost row reads there, holds the CTLE, the DAC's settling and the power-up run, and the lane bench at the same place carries the training, the kickback run and the model. At ss with doubled wires it took 42 CPU-s (signoff sim, schematic) against about 225 for the whole bench, and gave the same CTLE boost (8.10 dB) and settling (16.25 ns).

A clean clone of 354594a, with the logic's flow bench and its layout fault inside, then took 32.6 minutes on 8 free cores and 105.5 CPU-minutes for the whole of `.ci/run` (from `/usr/bin/time`), against 155 CPU-minutes for c612877 without the flow. Its lane runs took 386 to 422 CPU-s each, against 580 to 690 in the run of c612877, and the flow bench 883 CPU-s. The README has the table of that run.

The model's repair added the slicer's clock-to-q deck to every blocks bench and to the lane benches with doubled wires, ran the clocked pulses 40 UI past their peak instead of 13, and added some 25 CPU-s of model in Python to each of those six benches. A clean clone of 98afcbb then took 26.2 minutes and 90.8 CPU-minutes for the whole of `.ci/run`, alone on 8 cores. The flow bench took 672 CPU-s in that run against 883 before, and its layout fault 707 against 836, with the same settings, so runs of the same flow spread by some 200 CPU-s.

Tap 2 first took the whole run to 150.3 CPU-minutes (clean clone of 6c97478, 33.0 minutes), against 115.7 for
732f01f. The tap2 cell, 72 devices, sat as a clock load in the slicer, mux, memory, aperture and deserialiser decks,
and the mux deck's bisection repeats its transient many times. The tap's clock pins take 0.44 fF each over an edge
(a transient of the cell alone, tt), so those decks now carry that capacitance and, in the mux deck, a copy of the
cell's input inverter on d and db. Their figures stayed the same to 0.01 ps, and the mux deck fell from 112 to 76
CPU-s, the clock-to-q deck from 80 to 63 and the memory deck from 56 to 36 at tt. The lane bench also leaves the
tap's full-code and aperture runs to the blocks bench. The clean clone of cadbe1e then took 133.3 CPU-minutes. The
clock bench keeps the whole cell, with its selection following the muxes.

## Earlier cuts

- The channel's lossless T line is cut to 0.757 ns in the transient decks, from the trace's own 2.632 ns, by whole clock periods so that every bit keeps its clock phase. No bit reaches the receiver during the flight, and the receiver is settled 0.25 ns after time zero. The far pad's echo (0.22 mV on a 167 mV pulse) then returns 30 bits earlier, and the single-bit pulse moves by at most 0.14 mV, 1.6 ns after its peak (channel leg alone, ngspice). A lane run simulates 183 bits instead of 213, and a pulse run 1.7 ns instead of 3.6 ns (18 CPU-s instead of 35 at tt).
- The DAC bench bisects its first two codes over ±0.4 V and every later code over ±8 mV around the line through the thresholds found so far, going back to ±0.4 V when a search ends at an edge of that window. At tt the figures moved by less than 0.03 mV (blocks bench, schematic).
- The clock path run stops at 1.8 ns and reads its current from 0.8 ns, where it is within 0.5 % of its value from 1.3 ns (tt, ss and ff).
- With doubled wire loads the mismatch bench finds only the trims and the offsets after trim, the figure of the wire-load table, in 15 steps. At the estimated loads the error slicer's lower level is searched over the 32 codes below its upper level, and the offset before trim is left to the 200-sample run (`--before`).
- Runs of one bench that do not wait for each other's figures run side by side, which shortens the wall time of a bench but not its CPU time.

## Tried and refused

- A lane deck step of 3 ps took 442 CPU-s instead of 543 at tt, but the error slicer's misses went from 2 to 1 and the eye moved by 0.9 mV. A StrongARM's threshold moves with the square of the step (see the note on the time step of the mismatch bench), so a coarser step changes the decisions that the lane is there to judge. With 4 ps the lane run stopped at 2.47 ns with exit code 0 and no error in its log, and the clock path run with 8 ps stopped at 0.11 ns the same way.
- KLU in place of ngspice's default sparse solver, run side by side at tt (schematic): the clocked pulse run took 11.0 CPU-s instead of 13.4, the lane run 293 instead of 307, and the clock path run 96 instead of 53. Its round-off changes the step sequence (1,034 time points against 1,041 in the pulse run), so every figure would move for a gain of a few percent.

## Both configurations

The stress configuration adds three blocks runs and three lane runs on the 24 dB trace. Run beside the
specification's configuration on dd5c0d8 (both `signoff run` at once on 8 cores, user time from `/usr/bin/time`),
the specification's took 9,583 CPU-s in 38.4 minutes and the stress mode's 3,163 CPU-s in 20.7 minutes, 213
CPU-minutes together before the unit tests and the builds, against the 170 of the budget. The stress mode's benches
took (ngspice runs' sums as printed, schematic):

| bench | tt | ss (doubled wires) | ff |
|---|---|---|---|
| blocks, lean | 466 | 431 | 458 |
| lane | 548 | 530 | 555 |

Each of them derives the DAC transfer, the slicer's memory and clock to q, tap 2's transfer, the clocked pulse and
the training on its own corner, about 300 CPU-s a run, since no run shares a result with another; the lane run adds
the transistor lane (about 250 CPU-s) and the blocks run the kickback run, the mux deck and the model.

Attempts at the budget:

1. The stress mode's blocks bench runs lean: no power-up run, no tap-2 full-code, aperture or capacitance run, no
   other boost setting and no clocked pulse at tap-2 code 0, since no stress row reads them; the same decks run at
   the same corners at code_boost 0 in the specification's configuration, and the channel enters none of them. The lean runs
   took 431 to 466 CPU-s against 495 to 521 for the full runs of the specification's configuration at the same
   corners, some 60 CPU-s a run.
2. In that lean bench the mux deck stops after the decision to d, the only figure the model reads; the bisection of
   the latest select and decision that the latch holds runs in the specification's runs at the same corners and
   wires. A copy of the tt run's folder gave the same mux_delay_ps and mux_select_ps (13.4983 and 23.9 ps) in 11.8
   CPU-s against 85.7 with the bisection, 74 CPU-s a run.
3. The flow on four threads. It gave the same figures and 896 CPU-s against 849 on one thread (the flow's own
   note), so it costs some CPU and saves about 9 minutes of wall time for each of the flow bench and the layout
   fault; it is kept for the wall time of V3.

What would close the gap loses figures: the lane runs with doubled wires in the specification's configuration
(about 600 CPU-s each) hold its locked stretch rows, and their kickback run, mux deck and model (about 175 CPU-s a
run) give the wire-load table's pre-FEC column; the full blocks runs at tt and ff give the datasheet's tap-2, DAC
settling and power-up figures at those corners. The CPU time stays pending with its figure.

The clean-clone CI run of ec94f73, with all three attempts in, took 214.6 CPU-minutes for the whole of `.ci/run`
(12,672.6 s user and 202.1 s system time, printed by `times`) and 31.7 minutes of wall time, alone on 8 cores with
an empty HOME; the specification's run spent 1,502 s on its spec and 332 s on its faults, the stress mode's 1,276 s
beside them, and both ended SIGNOFF PASS. The stress mode's lean blocks runs took 388 to 406 CPU-s and its lane runs
542 to 577 (the benches' own figures, Python included), 2,888 CPU-s together; the flow bench took 874.8 CPU-s on four
threads and the layout fault's flow 801.0.
