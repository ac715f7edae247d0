# Run time of the sign-off run

The sign-off run on a clean clone took 37 minutes on 8 cores and 211 CPU-minutes for the whole of `.ci/run`, against 30 minutes and about 150 CPU-minutes. A later run of `signoff run` alone took 12,443 CPU-s. Six lane runs at about 880 CPU-s each were the largest part, then nine mismatch runs (six in the spec, three under the slicer fault) at about 400 s and five blocks runs at about 510 s. Each lane run repeats the block runs it needs (about 340 s) because benches share no results.

These changes cut the work without touching a design or a limit:

- The channel's lossless T line is cut to 0.757 ns in the transient decks, from the trace's own 2.632 ns, by whole clock periods so that every bit keeps its clock phase. No bit reaches the receiver during the flight, and the receiver is settled 0.25 ns after time zero. The far pad's echo (0.22 mV on a 167 mV pulse) then returns 30 bits earlier, and the single-bit pulse moves by at most 0.14 mV, 1.6 ns after its peak (channel leg alone, ngspice). A lane run now simulates 183 bits instead of 213, and a pulse run 1.7 ns instead of 3.6 ns (18 CPU-s instead of 35 at tt).
- The DAC bench bisects its first two codes over ±0.4 V and every later code over ±8 mV around the line through the thresholds found so far, going back to ±0.4 V when a search ends at an edge of that window. Its settling run takes steps of up to 2 ps instead of 1 ps. At tt the figures moved by less than 0.03 mV and the settling time not at all, and the run took 119 CPU-s instead of 185 (blocks bench, schematic).
- The clock path run stops at 1.8 ns and reads its current from 0.8 ns, where it is within 0.5 % of its value from 1.3 ns (tt, ss and ff).
- With doubled wire loads the mismatch bench finds only the trims and the offsets after trim, the figure of the wire-load table: 15 steps instead of 32, 170 CPU-s at tt. At nominal loads the error slicer's lower level is searched over the 32 codes below its upper level, and the offset before trim is left to the 200-sample run (`--before`). The searches then end after 28 steps instead of 32.
- Runs of one bench that do not wait for each other's figures run side by side, which shortens the wall time of a bench but not its CPU time.

The lane bench now also runs the kickback deck and the model, so that the pre-FEC estimate stands beside every lane figure at both wire loads, and the lane reads the tap-1 loop's delay off its own waveform.

We also tried a larger time step in the lane deck, and kept 2 ps:

- With 3 ps the lane run at tt took 442 CPU-s instead of 543, but the error slicer's misses went from 2 to 1 and the eye moved by 0.9 mV. A StrongARM's threshold moves with the square of the step (see the note on the time step of the mismatch bench), so a coarser step changes the decisions that the lane is there to judge.
- With 4 ps the lane run stopped at 2.47 ns with exit code 0 and no error in its log, and the clock path run with 8 ps stopped at 0.11 ns the same way.
