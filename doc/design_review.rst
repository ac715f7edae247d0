Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the locked rows and the plan.
They worked cases through it by hand and reported faults they could show. A second reading of the plan added the cases
S1 to S5. Each case below was accepted, and the plan carries its fix. Where the part that shows a case is not built
yet, the row says so and the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Offset calibration on a line that carries data splits the votes near 50 % for any code inside the eye, so
       bisection stops anywhere with no flag. Adaptation on a quiet line trains tap 1 to zero and reports done.
     - high
     - line_quiet handshake in train_seq; offset_cal fails unless the votes 4 LSB either side of the final code are
       below 10 % and above 90 %; adaptation needs a signal or times out.
     - Logic bench cases for calibration with data and adaptation on a quiet line. Not built yet.
   * - R2
     - Clock edge placed at the pulse peak plus the aperture delay samples about 25 ps late and closes the eye.
     - high
     - The bench edge is placed at the corner's pulse peak less the delay from the ckp pin to the slicer's effective
       sampling instant, both from that corner's block runs.
     - lane bench prints sampling_error_ps, the distance from the lane's own sampling instants to the peak of the main
       cursor fitted on the lane's PRBS waveform. It reads 1.6 to 3.4 ps, partly outside the 2 ps asked, and stands in
       signoff/pending.
   * - R3
     - A lane run of 167 bits compares too few, and a transmitter that starts at a bit level leaves the pad 400 mV off
       through the coupling capacitors.
     - high
     - 220 bits a run with 127 compared; the transmitter stays at zero differential until its first edge.
     - Rows prbs_bits and prbs_typical_bits; lane bench prints pad_offset_mv, the fitted offset of the pad
       differential over the compared bits.
   * - R4
     - The error slicer's code trim + level overflows an 8-bit DAC and wraps.
     - high
     - Every DAC is 9 bits wide; the data slicers use it through sign extension; code sums saturate in the logic and a
       clip fails training.
     - thr_dac is 9 bits. The logic case with a large trim and level is not built yet.
   * - R5
     - The mismatch bench with 64 votes a bisection step takes most of CI's time.
     - high
     - One decision a step in simulation, since transient devices are silent.
     - Mismatch bench not built yet. The lane bench prints the CPU seconds of each ngspice run.
   * - R6
     - A tone tuned at the typical resonance and still building up gives 12 to 17 mVpp at the other corners.
     - medium-high
     - The tone is tuned to each corner's resonance (decap times cscale) and the package starts at its sinusoidal
       steady state, with the lane's mean current in the inductor.
     - Row supply_tone at every corner; tests/test_stimulus.py checks the steady start of the package alone.
   * - R7
     - A one-bit slip between the error lanes and the data lanes trains h1 to h0 while every model row passes.
     - medium-high
     - e[k] is defined on the sample of d[2k]; the error decision passes a forced copy of dfe_mux so that it
       reaches the deserialiser with the even data's timing.
     - Second lane run at every corner with the even select forced to the +h1 slicer and the error code equal to it:
       error_lane_mismatches must be zero.
   * - R8
     - Synchronous resets cannot stop a ripple divider chain, so the word boundary moves between resets.
     - medium
     - Asynchronous reset on every divider, released on a ckp edge; div_rst from the power-on reset only.
     - bench/div_reset.sp starts stages 2 and 3 in each state and checks all eight lanes. It was run at tt, ss, ff
       and ss with doubled wire loads, with no failing start (schematic). It takes about 15 minutes a corner and is
       not part of CI.
   * - R9
     - The half-eye budget left out jitter and kickback, so the 1e-9 row needs a wider eye than the 40 mVppd row.
     - medium
     - Jitter and kickback are in the budget; the eye target at ss is 90 mVppd; kickback at most 3 mV.
     - Kickback bench on the CTLE output with five slicers. The model's bathtub is not built yet.
   * - R10
     - A self-synchronising PRBS7 checker passes an all-zero stream and counts one error three times.
     - medium
     - Local LFSR seeded from seven bits, then free-running; one count a mismatch; no lock on a zero state or word.
     - Logic bench cases. Not built yet.
   * - S1
     - The input common mode settles in milliseconds through the 100 nF coupling capacitors, and training does not
       wait for it.
     - medium
     - train_seq must hold calibration until vcm has settled; vcm gets a fast-charge mode with a stated settling time.
     - Not built yet: power-up run with discharged coupling capacitors.
   * - S2
     - Tap 1 measured in the error DAC's LSBs is applied through data DACs whose full scales come from separately
       mirrored currents.
     - medium
     - All five DACs are one cell whose full scale comes from one shared reference; the data slicers use it through
       sign extension, so every LSB is the same by construction.
     - Mismatch bench with h1 carried from the error slicer to the data slicers. Not built yet.
   * - S3
     - Nothing checks the transistor error lanes, so an error lane one cycle early or inverted passes every row.
     - medium
     - The lane run compares every error decision with the sign of the sampled CTLE output less the error threshold,
       outside the slicer's sensitivity.
     - lane bench, errors_error_slicer. With the error code at h0 + h1 it finds 1 to 6 mismatches a run, so the
       check is open, stands in signoff/pending, and is kept out of lane.errors until its cause is found.
   * - S4
     - A filtered DAC settles slower than offset_cal changes codes and votes.
     - medium
     - thr_dac must settle to 0.5 LSB within 20 ns; the logic discards votes for that time and the deserialiser
       latency after each code change.
     - DAC settling printed by bench/dac_lsb.sp. The logic's wait is not built yet.
   * - S5
     - The lane's own supply current rings the package at the tone frequency and can be read as tone.
     - medium
     - The tone is taken as the die supply's phasor at the tone frequency less the same phasor from a second lane run
       with the tone off, over the compared bits; the package also starts with the lane's mean current.
     - lane bench, tone_mvpp (the supply_tone row), with tone_die_mvpp and tone_own_mvpp beside it.
