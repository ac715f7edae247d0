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
     - Logic bench (tb/run_logic.py, the logic in Icarus around the lane model): case cal_with_data ends in
       cal_fail by the vote rule, and case adapt_on_quiet_line ends in a time-out in ADAPT with no done. The first
       adaptation step of L++ sits at SIGNAL_MIN, so a quiet line fails it at once.
   * - R2
     - Clock edge placed at the pulse peak plus the aperture delay samples about 25 ps late and closes the eye.
     - high
     - The bench edge is placed at the corner's pulse peak less the delay from the ckp pin to the slicer's effective
       sampling instant, both from that corner's block runs.
     - lane bench prints sampling_error_ps, the distance from the lane's own sampling instants to the peak of the main
       cursor fitted on the lane's PRBS waveform. Once the clock sat on the clocked pulse's peak it read 0.5, -1.9
       and 1.4 ps at tt, ss and ff, inside the 2 ps asked (clean-clone run of 3450df3).
   * - R3
     - A lane run of 167 bits compares too few, and a transmitter that starts at a bit level leaves the pad 400 mV off
       through the coupling capacitors.
     - high
     - 220 bits a run with 127 compared; the transmitter stays at zero differential until its first edge. The
       transient decks later cut the channel's lossless flight by whole clock periods to 0.757 ns, since no bit
       arrives during it, so a run now simulates 183 bits (doc/notes/ci_run_time.md).
     - Rows prbs_bits and prbs_typical_bits; lane bench prints pad_offset_mv, the fitted offset of the pad
       differential over the compared bits.
   * - R4
     - The error slicer's code trim + level overflows an 8-bit DAC and wraps.
     - high
     - Code sums saturate in the logic and a clip fails training. The DACs became 8 bits at ±256 mV with the
       review of the changed plan (C2), so the case is held by saturation and the flag. The error level now lies on
       the side of mid-scale away from the trim (T4), so only a level beyond reach on both sides clips.
     - Logic bench cases error_code_clip and error_code_clip_trim_below: the tt pulse scaled by 3 puts L++ near 215
       codes, out of reach on either side; with an error slicer offset of -80 mV (mirrored) code_err is held at 0,
       with +80 mV at 255, clip is raised and there is no done. The fault entry error_code_wraps (a wrapping sum)
       fails both cases.
   * - R5
     - The mismatch bench with 64 votes a bisection step takes most of CI's time.
     - high
     - One decision a step in simulation, since transient devices are silent.
     - bench/mismatch.py bisects each trim with one decision a step, with the 32 samples in three decks so that one
       operating point and one short transient serve about 11 samples. It takes 368 to 400 CPU-s a corner with
       the nominal wire loads and 195 to 201 CPU-s with doubled wires, where it finds the offsets after trim alone
       (cpu_mismatch_s, clean-clone run of 3450df3), above the 150 s we aimed at.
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
     - lane bench at every corner, error_lane_mismatches: the error threshold lies above the +h1 data threshold,
       so an error decision of 1 on a sample whose even data bit is 0 can only come from lanes out of step. A slip
       also shows in errors_error_slicer. The second lane run that forced the even select was dropped to save 48
       CPU-minutes a sign-off run.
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
     - blocks bench: kickback_mv on the CTLE output with five clocked slicers, and the model's bathtub at ss with
       0.02 UI rms jitter (doc/bathtub_ss.png), from which log10_ber_pre_fec is read; log10_ber_pre_fec_noise3 takes
       3 mV rms of noise.
   * - R10
     - A self-synchronising PRBS7 checker passes an all-zero stream and counts one error three times.
     - medium
     - Local LFSR seeded from seven bits, then free-running; one count a mismatch; no lock on a zero state or word.
     - Logic bench case prbs_checker: an all-zero stream never locks, one flipped bit after lock counts exactly 1,
       and a bit-reversed word order never locks.
   * - S1
     - The input common mode settles in milliseconds through the 100 nF coupling capacitors, and training does not
       wait for it.
     - medium
     - train_seq must hold calibration until vcm has settled; vcm gets a fast-charge mode with a stated settling time.
     - train_seq holds calibration for 2^HOLD_SHIFT words after start (4,194,304 words, 8.4 ms). bench/vcm_power_up.sp
       ramps the supply with the coupling capacitors discharged, and the blocks bench prints vcm_settle_ms (vtt
       within 1 mV) and vcm_hold_margin_ms at every corner. The fast-charge mode was not built, since the hold-off
       covers the settling.
   * - S2
     - Tap 1 measured in the error DAC's LSBs is applied through data DACs whose full scales come from separately
       mirrored currents.
     - medium
     - All five DACs are one cell whose full scale comes from one shared reference; the data slicers use it through
       sign extension, so every LSB is the same by construction.
     - bench/mismatch.py carries h1 from the error slicer's codes to a data slicer of the same sample
       (dac_h1_transfer_lsb). The fix does not hold under mismatch: each slicer's threshold gain follows the
       mismatch of its own clocked tail, and the transfer misses by up to 7.8 LSB at ss. Open in signoff/pending.
   * - S3
     - Nothing checks the transistor error lanes, so an error lane one cycle early or inverted passes every row.
     - medium
     - The lane run compares every error decision with the sign of the sampled CTLE output less the error threshold,
       outside the slicer's sensitivity.
     - lane bench, errors_error_slicer. It finds 2 mismatches at tt and none at ss and ff (clean-clone run of
       3450df3), so the check is open, stands in signoff/pending, and is kept out of lane.errors until its cause is
       found.
   * - S4
     - A filtered DAC settles slower than offset_cal changes codes and votes.
     - medium
     - thr_dac must settle to 0.5 LSB within 20 ns; the logic discards votes for that time and the deserialiser
       latency after each code change.
     - DAC settling printed by bench/dac_lsb.sp. offset_cal and adapt discard DAC_WAIT words (10, 20 ns) and four
       words of their own latency after each code change (see T12), the logic bench's lane model applies each code
       only after the DAC's settling, and the blocks bench prints dac_wait_margin_ns (the wait less the settling
       and the way from sample to word).
   * - S5
     - The lane's own supply current rings the package at the tone frequency and can be read as tone.
     - medium
     - The tone is taken as the die supply's phasor at the tone frequency with the die's own current taken out
       through the package and decap impedances, over the compared bits; the package also starts with the lane's
       mean current.
     - lane bench, tone_mvpp (the supply_tone row), with tone_die_mvpp and tone_own_mvpp beside it;
       tests/test_measure.py checks the separation on a synthetic die supply.

Review of the first lane
------------------------

The first transistor lane was read as a design review: netlists, the sign-off run's logs and waveforms, and a re-fit
of the ss lane waveform with doubled wires. The findings and their repairs follow. Each test or run named here is part
of the sign-off run unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The slicers' kick follows their own decisions. Fitted on the ss lane waveform, h1 at the sampling instant was
       29 mV against 63 mV in the single-bit pulse, and the kickback figure was taken on a quiet line with the pulse
       deck's slicers unclocked.
     - high
     - Every slicer gate, input and threshold alike, sits behind 3 kΩ, so each slicer's kick stays on its own gates,
       and the CTLE output resistance is lower (180 Ω). The pulse response is now taken through the whole lane with
       every slicer and mux clocked, as a run with one bit less a run on a quiet line.
     - blocks bench: kickback_mv from bench/kickback.sp, the CTLE output with PRBS data at every sampling instant,
       slicers clocked against slicers held in precharge, with the data crossing half a bit from the instants as in
       the lane. lane bench: lane_h0_mv and lane_h1_mv fitted on the lane's own samples beside pulse_h0_mv and
       pulse_h1_mv, with lane_h0_error_pct and lane_h1_error_pct, and sampling_error_ps. The h1 fit at ss stays
       open: the rest of the gap is the CTLE's pattern-dependent h1 (doc/notes/lane_h1_fit.md), not kick.
   * - L2
     - The threshold DAC's transfer at the slicer input was expansive (INL 7.5 to 11 LSB) because the two pairs
       differed in device and sat at different common modes.
     - high
     - The two pairs are copies (slvt, 16 fins, each with its own 24-fin tail, 3 kΩ on each gate). The CTLE's output
       common mode is held by a common-mode loop at the DAC's own common mode, 0.817 vdd. The DAC step is a
       resistor ratio of the supply, 2 mV at 0.7 V.
     - blocks bench: dac_lsb_mv and dac_inl_lsb from bench/dac_lsb.sp at each corner's own CTLE common mode
       (ctle_vocm_mv), over ±100 codes.
   * - L3
     - Training arithmetic broke on that transfer, and the level h0 + h1 at ss needed a code the DAC could not reach.
     - high
     - The CTLE level was cut (h0 about 120 to 150 mV) and its zero raised so that tap 1 takes the first post-cursor.
       All five DACs are 8 bits with ±256 mV, which the slicer follows linearly.
     - blocks bench: h1_transfer_lsb (h1 through the error slicer's codes, applied to a data slicer, against the pulse's
       h1). lane bench: errors_error_slicer.
   * - L4
     - Devices with drain and source on one net made the matrix singular, and lane runs lost their operating point.
     - high
     - The neutralisers are capacitors, cross-coupled from each drain node to the opposite gate of each pair. The
       deserialiser's clocked keepers still held balanced states at the operating point, where gmin stepping failed
       and at ff source stepping too. Every demux and retiming latch is now cleared by the divider reset, the lane
       decks start the keepers from .nodeset guesses (bench/lane_start.sp) with a shunt of 1 to 10 GΩ on every node,
       and source stepping settles every run.
     - Every lane run of the sign-off run converges; each bench log is read for singular-matrix warnings
       (singular_warnings).
   * - L5
     - cke drove 145 gate fins and cko 91, 3.7 ps of skew at ss, with 20.6 ps edges at the slicers while their
       benches clocked with 9 ps edges.
     - medium
     - A dummy error slicer with its own DAC and a dummy forced mux on cko, the dividers and rst_sync on a third
       buffer chain, and last stages sized for the load. The slicer benches are clocked through the real ckbuf.
     - lane and blocks benches: ckbuf_skew_ps, ckbuf_edge_ps and ckbuf_duty_pct from the lane's clock path on a
       quiet line.

Review of the changed plan
--------------------------

The repairs above changed the CTLE level, the DAC range and the slicer, so the changed plan went to one more reviewer
who had only the specification and that plan. The reviewer worked by reading and arithmetic. Two of the findings
changed the design again: the DACs went from a 9-bit to an 8-bit range, which lets their common mode, and with it the
CTLE's, rise from 0.634 vdd to 0.817 vdd.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1
     - With the CTLE output at 0.634 vdd (0.42 V at ss) and its input at 0.45 V, a long run drives the input pair
       into triode, so the PRBS waveform is compressed against the pulse.
     - high
     - Output common mode raised to 0.817 vdd (0.54 V at ss), as C2 allows.
     - lane_h0_error_pct and lane_h1_error_pct at every corner.
   * - C2
     - A linear ratiometric 9-bit DAC of 2 mV cannot have its common mode above vdd − 0.256 V, while the slicer is
       linear only to about ±260 mV and training needs about 225 mV.
     - medium
     - All five DACs are 8-bit R-2R ladders (±256 mV), common mode vdd − 0.128 V.
     - dac_lsb_mv, dac_inl_lsb and ctle_vocm_mv at every corner.
   * - C3
     - The stated CTLE DC gain could not be reached with the centre-tapped 270 Ω load.
     - medium
     - The gain cut by centre-tapped resistors was dropped with the 0.817 vdd common mode; the load is 180 Ω and the
       centre tap is 2 × 10 kΩ for sensing only.
     - ctle_dc_db, ctle_boost_db and the pulse cursors at every corner.
   * - C4
     - The 3 kΩ gate resistors add thermal noise at the slicer input, estimated at 2 to 3 mV rms, beyond the 1 mV rms
       that the error-rate estimate assumes.
     - medium
     - Not removed: the eye at ss is about five times the 40 mVppd row, so the margin at 1e-9 survives it. The
       estimate is also run with 3 mV rms.
     - blocks bench: log10_ber_pre_fec_noise3 (model, 3 mV rms) beside log10_ber_pre_fec (1 mV rms).
   * - C5
     - At the tone frequency the CTLE's common mode follows the supply while a DAC filtered to ground does not, so
       the two pairs' common modes split by about 9 mV.
     - medium
     - The DAC hold capacitors return to vdd.
     - supply_tone row and the lane's error count with the tone on at every corner.
   * - C6
     - A lane transient started with uic would leave the common-mode loop and the DACs unsettled for longer than the
       run.
     - high
     - Not held: the lane transient starts from a computed operating point (only the die voltage carries an initial
       condition), so the loop and the DACs start settled.
     - pad_offset_mv and tone_own_mvpp in the lane bench.
   * - C7
     - A pulse taken with thresholds at mid code leaves slicers at balance on a quiet line, whose kick matches neither
       decision.
     - medium
     - The clocked pulse runs use the codes found from a first pulse with the slicers held: data slicers at ±h1,
       error slicer at the level. The dummy error slicer sits at code 160.
     - lane_h0_error_pct and lane_h1_error_pct.
   * - C8
     - The logic could vote on codes before the DAC has settled.
     - low
     - Carried to the logic: offset_cal and adapt must wait dac_settle_ns plus the deserialiser latency.
     - dac_settle_ns and dac_wait_margin_ns in the blocks bench; the logic waits DAC_WAIT words (see S4).
   * - C9
     - A duty error of 2 % moves the odd sample by 2.5 ps, so the odd phase can need an h1 up to 1.5 LSB from the
       even phase's, which the error slicer measures.
     - low
     - Carried to training: the duty cycle is printed, and the odd phase's optimum is to be checked against the
       trained h1.
     - ckbuf_duty_pct in the lane bench. The blocks bench sweeps tap 1 in the model at the odd phase's instant
       (the even instant moved by the duty error and the skew) and prints tap1_odd_error_lsb against the trained h1.
   * - C10
     - The CI time budget left out the lane bench's own block runs and the new pulse and kickback runs.
     - low
     - Every ngspice run prints its CPU seconds, and CI's total is recorded in the README. The run was later cut to
       fit (doc/notes/ci_run_time.md).
     - cpu_*_s figures of each bench.

Review of the trained lane
--------------------------

The lane after training was read as a design review: the netlisted cells, the mux and slicer with doubled wires in
short decks of their own, the model against an independent statistical check and a seeded Monte Carlo on the clocked
pulses of the sign-off run, and the RTL through Yosys with the kit's slow library. T10 to T14 concern the logic and
its flow and T6 to T9 the model, and they are repaired. T2 to T4 concern the slicer and the error level, and their
repair changed the plan, which went to a fresh reviewer (P1 to P6 below). T1 concerns the tap-1 loop and is
repaired; T5 concerns the CTLE and is open, and its figure stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The mux select path is longer than one UI at ss with doubled wires: the tap-1 loop's slowest change takes
       68.9 ps against 62.5 ps.
     - high
     - The dfe_mux takes sel and selb from the other phase's d and db; one AOI22 of the select and the static force
       and value drives each enable net, which closes one branch and opens the other through complementary devices.
       The branches are clocked stacks with q next to the output, and d and db are their nodes, held by clocked
       cross-coupled keepers, so no inverter follows the branches (doc/notes/dfe_mux_select_path.md).
     - tap1_slack_ps of the lane bench at every corner and wire load, at least 6 ps at ss with doubled wires (25.6 ps
       in the clean-clone sign-off run of 99a8eb0, 25.6 to 40.5 ps at every corner and wire load); the mux bench (bench/mux_delay.sp)
       in the blocks bench at every place, and in the lane bench where no blocks bench runs: decision to d, select
       to d and the latest select after the clock edge that the latch still holds (mux_latest_select_ps, bisected
       for a rising and a falling select).
   * - T2
     - The slicer's clock to q at 1 mV is 33.7 ps at ss with doubled wires; its output inverters switch on the
       latch's common mode.
     - medium-high
     - 4 fF on each of the slicer's integration nodes gives more gain before the latch fires, and slicer_tcq.sp loads
       q with the lane's mux input in place of 1 fF. Clock to q at 1 mV is 29.5 ps at ss with doubled wires (28.2 ps
       at 10 mV). The output stage is unchanged: every stage tried was latch-limited, and a stage with lvt pull-downs
       that halves the dip of q on the latch's plateau is not yet through the benches (signoff/pending row
       slicer_output_stage, doc/notes/slicer_output_stage.md). The capacitors raise the kickback at tt and ff above
       3 mV (row kickback_integration). The slicer of W1 later took the capacitors out again, and its clock to q
       is timed on repeated decisions by bench/slicer_memory.sp, which replaced slicer_tcq.sp.
     - slicer_tcq_1mv_ps and slicer_tcq_10mv_ps through the lane's clock buffer, in the blocks bench at every corner
       and in the lane bench with doubled wires: 29.5 ps at ss with doubled wires in the sign-off run of 2b5316a;
       now slicer_tcq_1mv_repeat_ps as for W1.
   * - T3
     - The threshold pair's own clocked tail makes each slicer's code weight follow its tails under mismatch, so h1
       through the error slicer misses by up to 7.8 LSB at a data slicer.
     - high
     - One 48-fin tail for both pairs, so no tail device sets the weight, and 4 fF on each integration node, so the
       pairs integrate past the tail's turn-on and the weight follows their mismatch less (about 3 % for 15 mV on a
       pair). The mismatch bench takes each error level where the logic's mean lands (P2). The transfer falls from 7.4,
       7.8 and 6.8 LSB to 1.13, 0.91 and 1.06 LSB at tt, ss and ff, still above 1 LSB at tt and ff, and stands in
       signoff/pending as dac_h1_transfer with its attempts (doc/notes/slicer_shared_tail.md). Reviewed afresh as
       P1 to P6. The slicer of W1 keeps the one tail, now of 112 fins, without the capacitors, and the transfer
       widens again (pending row dac_h1_transfer).
     - Mismatch bench, 32 samples at every corner (dac_h1_transfer_lsb), and `make mismatch200` at tt (1.39 LSB at
       worst, 22 of 200 samples beyond 1 LSB, doc/mismatch_200.md).
   * - T4
     - The error slicer's DAC leaves 41 codes for trim and gain spread above the level at ss.
     - medium-high
     - The error level lies on the side of mid-scale away from the error slicer's trim: where the trim ends above
       mid-scale, the logic adapts the mirrored patterns (-1, -1) and (+1, -1) and sets the code to trim - level, so
       the code lies no further from mid-scale than the larger of the two (doc/notes/error_level_side.md). The error
       levels reach at most 89 codes above or below their trims over the three corners.
     - Mismatch bench, 32 samples at every corner: level_clips 0 at tt, ss and ff in the sign-off run of 2b5316a;
       `make mismatch200` at tt: 0 of 200 (11 before). Logic bench cases error_level_above_mid,
       error_level_below_mid and mirror_threshold.
   * - T5
     - The CTLE's tail leaves saturation at ss after long runs, so h1 depends on the pattern.
     - medium
     - Open. A higher input common mode trades the tail's margin for the pair's: at ±400 mV of input the low tail's
       and the high pair's margins sum below zero at every vtt, and none of ten recorded vtt, tail and degeneration
       variants held h1 within 10 % at all three corners (doc/notes/lane_h1_fit.md,
       doc/notes/ctle_headroom_window.md). A smaller swing at the pair's sources, or a lower output common mode
       with the DAC's moved with it, is what is left.
     - ctle_tail_margin_mv and ctle_pair_margin_mv at ±400 mV and at rest, from bench/ctle_headroom.sp in the
       blocks bench at every corner; lane_h1_error_pct of the lane bench; signoff/pending row lane_h1_fit.
   * - T6
     - The model adds jitter through the pulse's slope at the nominal instant, so its deep rates are far too low.
     - high
     - The jitter is integrated over the sampling instant: a grid of sigma / 8 out to 10 sigma, the pulse sampled at
       each offset with every cursor moved together, Gaussian weights. Rates below 1e-20, the floor that the weight
       left outside the grid sets, are printed at the floor with the floor beside them
       (doc/notes/model_deep_rates.md).
     - tests/test_model.py: a raised-cosine pulse with zero slope at its peak against seeded Monte Carlo runs at 0.10,
       0.12 and 0.15 UI rms (rates of 3e-5 to 2e-3, within 4 standard errors), and the ramp test.
       `make jitter_check` on the tt clocked pulse of the clean-clone run of 98afcbb, as in the review: see the
       note for its figures.
   * - T7
     - The burst recursion loses the tie that the pre-cursor and h2 make between neighbouring errors.
     - medium
     - The recursion's state holds the clock phase and the window of bits that multiply h-2 to h2 in one sample.
       It still draws the bits beyond h2, the noise and the timing offset afresh for each bit, and starts a burst
       from equally likely windows.
     - tests/test_model.py against 40 million seeded bits: with h-1 = 25, h0 = 100 and h1 = 30 mV at 25 mV rms,
       P(L=2) is 0.120 in the model and 0.122 in the run; with h2 = 20 mV added, P(L=3) is 0.0064 and 0.0066.
       The earlier burst and codeword tests still pass.
   * - T8
     - The pulse tail is cut at 10 UI while it still carries about 1 mV a cursor.
     - medium
     - The clocked pulse runs 40 UI past its peak, and the tail beyond it continues the decay of the last six
       cursors until a cursor is below 1 uV. Every cursor other than h0 and h1 enters by convolution.
     - The blocks bench prints pulse_tail_lsb, the largest of the run's last six cursors in LSB: 0.081, 0.093 and
       0.067 at tt, ss and ff in the clean-clone run of 98afcbb (schematic), and the continued tail adds 3.0, 3.2
       and 2.7 mV. tests/test_model.py: a synthetic pulse with 44 tail cursors gives its exact worst case within
       0.1 mV, where the same cursors cut at h10 miss 11.3 mV.
   * - T9
     - The printed rates carry no margin a designer can read.
     - medium
     - The blocks bench prints the voltage margins at 1e-12 and 1e-15, the timing margin and horizontal eye at
       1e-12, and the rms noise for 1e-12 at the slicer input and referred to the pad through the CTLE's gain at
       8 GHz, all on both phases with their own codes and instants. The noise is added at the slicer input and
       named there. The second estimate takes the circuit's own noise at the slicer's input pairs from a noise
       analysis in ctle_ac.sp, and the slicer's sensitivity comes from its clock to q at 1 mV and 10 mV.
     - Figures of the blocks bench, in the README and the datasheet. In the clean-clone run of 98afcbb (model):
       margins of 87, 92 and 65 mV at 1e-12 and 83, 87 and 61 mV at 1e-15 at tt, ss and ff, 18.3, 18.3 and
       16.7 ps of timing margin, and 13.1, 14.5 and 11.2 mV rms at the pad for 1e-12.
   * - T10
     - Every one of the logic's 970 registers had an asynchronous reset and mapped to DFFASRHQNx1 with a tie cell of
       its own, and detailed routing took about an hour, so the flow stayed out of the sign-off run.
     - high
     - An asynchronous reset only on the reset synchronisers, the word clock divider and the registers that drive
       outputs; a synchronous reset or none elsewhere; counters sized to their limits; running sums in adaptation
       (doc/notes/logic_register_budget.md). The flow's own settings were tried as well
       (doc/notes/flow_run_time.md).
     - `make rtl` (tb/synth_registers.py) prints 583 registers, 85 of them with an asynchronous reset, and fails
       above 600 or 100. The flow bench runs in every sign-off run and prints the five flow rows and its CPU
       seconds. Runs U, final and final2 of doc/notes/flow_run_time.md took 891 to 976 CPU-s
       with 0 violations and slacks of +0.095, +0.036, +0.119 and +0.023 ns (extracted layout of the logic), and
       the flow bench of the clean-clone sign-off run of 354594a gave the same figures in 883 CPU-s.
   * - T11
     - The word clock is created on the first inverter behind the divider, and nothing read whether every register
       is clocked, so a slip there could leave most registers untimed while every slack row passes.
     - medium-high
     - The flow's timing script names every register that neither ck1g nor word_clk reaches, at each corner, and
       flow/run.py fails the run when there is one.
     - Flow bench figure unclocked_registers (0 in every completed flow run); tests/test_flow.py reads a timing log with an
       unclocked register, which counts 1 and fails.
   * - T12
     - Votes were discarded for DAC_WAIT + 1 words from the code change, about three of which are the latency of
       the pins and the deserialiser, so at a DAC_WAIT equal to the settling most votes came from the previous code.
     - medium
     - The logic waits four words of its own latency besides DAC_WAIT, which is now the DAC's settling alone
       (default 10 words, 20 ns).
     - Logic bench cases code_step_latency (a code step reaches every sample of data_word 13 words after the code
       register changes, with 9 words of settling in the line model) and dac_wait_shortest (the trims at DAC_WAIT
       9 lie within 1 LSB of those at the default and of the offsets). With the latency cut to one word, as it
       was, both failed.
   * - T13
     - The time-outs allowed 164 µs from calibration to done with no flag, and every limit was a 32-bit register.
     - medium
     - One limit of 50,000 words from the entry into CAL to done raises timeout; the per-state limits are 8-bit
       counts of 256 words and the hold-off a power of two.
     - Logic bench case training_limit: the far end sends 97 µs after the entry into CAL, and training ends in
       STOP with timeout, the state ADAPT and TRAIN_WORDS at 50,000, with no done. The four per-state time-out
       cases and the registers case cover the narrower fields.
   * - T14
     - No bench case read which slicer failed calibration, and the reset test ended in the calibration failure
       without seeing ADAPT or RUN.
     - low-medium
     - The failing calibration cases check the fail bits of STATUS, and the reset test drives a line that lets
       training reach RUN.
     - Logic bench cases cal_offset_out_of_range (om alone) and cal_with_data (all five). tb/reset_test.sv drives a
       PRBS7 line through behavioural slicers, runs until RUN and checks every output a quarter period after every ck1g edge in
       every state from reset to RUN (reset.unknown_outputs, 0).

Review of the changed slicer plan
---------------------------------

The repairs of T2 to T4 changed the slicer's threshold path and the logic's error level, so the changed plan went to
one more reviewer who had only the specification and that plan, and who worked by reading and arithmetic. The plan
then gave one shared tail for both pairs, a new output stage, the error level on the side of mid-scale away from the
trim, and h1 from the two levels.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A shared tail leaves the code weight to the ratio of the two pairs' transconductances, which carries every
       pair device's threshold: 1.5 to 5 % a slicer at ss, so an h1 of 20 codes may land 0.6 to 2 codes off.
     - medium-high
     - Accepted. The DACs are ladders from the supply with no mirror of their own, so the reviewer's second term
       does not arise. 4 fF on each integration node makes the weight follow the pairs less (doc/notes/
       slicer_shared_tail.md); the rest stands in signoff/pending as dac_h1_transfer.
     - Mismatch bench, 32 samples at every corner: dac_h1_transfer_lsb, the data slicer's threshold at trim + h1
       measured on the same sample.
   * - P2
     - Both levels are rounded to codes and h1 is rounded again, so rounding alone reaches one code.
     - medium
     - h1 and the data level are formed from the two 16-value means and rounded once (doc/notes/h1_rounding.md).
       The mismatch bench takes each level where the logic's mean lands on a line with noise, between the two codes
       that bracket it.
     - Logic bench cases h1_rounded_once, h1_rounded_once_swapped, h1_tie and its swap (tb/test_adapt.py), which
       the previous adapt fails; tests/test_mismatch.py for the fractional levels.
   * - P3
     - The mismatch bench cannot see P1 and P2: it applies level codes rather than finding them on the die, measures
       no data slicer at trim + h1, and leaves out the CTLE's offset.
     - medium
     - Partly accepted. The bench already finds both level codes on each sample's error slicer and measures that
       sample's data slicer at trim + h1. The CTLE's own offset shifts every trim by the same amount and is not in
       the bench. The trims reach -45 to +43 codes over the 32 samples at ss (-65 to +46 over 200 at tt), and since
       the level goes to the side away from the trim, a common shift of the trims by a few tens of codes leaves the
       error code inside the DAC's range.
     - Mismatch bench as above; trim_min_codes and trim_max_codes.
   * - P4
     - The mirror bounds the trim, not the level: with the trim at mid-scale h0 + h1 must stay within 127 codes,
       and an estimate of the launch and CTLE gain puts it at 114 to 136 codes.
     - medium
     - Not a fault of this design: h0 + h1 is 164 mV at ss (86 codes), and the blocks bench prints the room left
       above both levels inside the measured transfer at every corner.
     - error_level_room_mv of the blocks bench; logic bench case error_code_clip, whose level lies out of reach on
       both sides.
   * - P5
     - The DAC's top code sits at vdd, and a ratiometric step moves each threshold with the supply tone; the
       transfer is measured only over trim ± h1 and trim + level, not over the mirrored codes.
     - low-medium
     - The INL is measured over codes 28 to 228 at every corner, both halves, and monotonicity over 0 to 255. Since
       the mirror keeps the error code within the level of mid-scale, and the level is at most 89 codes, every error
       code lies in the measured span. The tone's effect on the thresholds is in every lane run, which carries the
       tone.
     - dac_lsb.sp in the blocks bench (dac_inl_lsb, dac_monotonic); the lane bench with its supply tone.
   * - P6
     - The error slicer's kick follows its decisions, which lean to one side in training and to the other side on
       mirrored dies, so offset calibration does not trim it.
     - low
     - Accepted as a small term: the kickback with all five slicers firing on PRBS data is measured at the
       sampling instant on the trained codes, and the lane decides its bits with it.
     - kickback_mv of the blocks and lane benches (at most 3 mV); the lane bench's errors at every corner.

Review of the built specification
---------------------------------

The slice with the lean logic, the model's repair and the slicer's shared tail was read again as a design review:
the netlisted cells, the waveforms of a clean-clone sign-off run re-fitted in Python, short decks of the aperture and
clock-to-q benches, and the model's noise against a rate integrated over the clocked pulse. U3 and U4 are repaired,
U2 in its measure and then in the placement of the clock, U1 by the slicer of W1, and U5 by the release runs of
both configurations after the stress mode's last change.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The slicer remembers its last decision, which favours the opposite one; the clock-to-q bench's alternating
       input rides on that memory, so clock to q at 1 mV and the sensitivity taken from it are flattered.
     - high
     - Repaired with W1 below: equalisers across dm, dp and om, op reset the slicer within the half period, the
       memory is measured after six decision histories, and clock to q and the sensitivity come from decisions that
       repeat the one before (doc/notes/slicer_memory.md).
     - As for W1.
   * - U2
     - The lane's sampling instant lies 4.8 and 5.0 ps before the main cursor's peak at tt and ss, measured by a
       parabola through three points of a flat main cursor.
     - medium
     - The measure fits one parabola to the main cursor at 21 offsets over ±10 ps. A clock left on the held
       pulse's peak brought the error within ±2 ps at tt and ss but not at ff (+2.4 ps) and cost 5 mV of inner eye
       at tt and ss. The clock now goes to the instant where the same fit on the held pulse has its vertex, and the
       clocked pulse is taken there, since the clocked pulse peaks early only because of its own slicers' kick. The
       error is then +0.5, -0.2 and +1.3 ps at tt, ss and ff (+0.5, -0.1 and +1.2 ps with doubled wires), and the
       eye and the margin grow at every place (doc/notes/sampling_instant_placement.md).
     - sampling_error_ps of the lane bench at every corner and wire load; tests/test_measure.py (sampling error on a
       known waveform, early and late, and no peak in the span; main_cursor_peak on a skewed pulse, where data built
       from it read zero error, with the skew mirrored and the pulse moved).
   * - U3
     - The kickback row counts the kick twice: almost all of it is a linear term in the current bit, which the
       clocked pulse already holds, and the figure is read on an edge sampled at 2 ps steps.
     - medium
     - kickback_mv is what is left after a fit of the clocked-less-held difference on the current and previous
       bits; the model takes that residual as its impairment, and the whole difference and both terms are printed
       beside it. The kick deck gets a time point every ps within 3 ps of each expected instant.
     - kickback_mv, kickback_current_bit_mv, kickback_previous_bit_mv and kickback_whole_mv of the blocks bench,
       and of the lane bench where no blocks bench runs; margin_1e12_mv against margin_1e12_no_kick_mv, the model's
       margin with and without the kick term; tests/test_measure.py (kick_residual on a known kick in either order
       of the two terms, and on missing bits).
   * - U4
     - The error slicer check reads the kick, which lands after the decision, and reports the mean of separate
       best windows.
     - low
     - The check reads the CTLE output 4 ps before the sampling instants and prints the lowest and highest shift
       of the threshold that give the least count.
     - errors_error_slicer, error_threshold_shift_low_mv and error_threshold_shift_high_mv of the lane bench at
       every corner and wire load; tests/test_measure.py (threshold_fit with two separate best windows).
   * - U5
     - The README's release line predates the later work.
     - medium
     - Both configurations' release runs follow the stress mode's last change, on a clean clone alone on the
       cores, and the README and doc/datasheet.md carry both last lines and the open items.
     - `signoff run signoff/falrake.toml --release` and `signoff run signoff/falrake_stress.toml --release` on
       that clean clone; their last lines in the README and doc/datasheet.md.

Review of the tap-2 and stress-mode plan
----------------------------------------

The plan's section on tap 2 and the stress mode went to one reviewer who had only the specification and the plan
with its draft of the stress mode's locked rows. Tap 2 and the stress mode are built: V1, V2, V4 and V5 are
repaired, and V3 is repaired in its wall time and open in its CPU time, which stands in signoff/pending under
ci_cpu_minutes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - At 24 dB the margin at 1e-12 with tap 1 alone is below zero at every corner, and cancelling h2 leaves about
       -2, +2 and -6 mV at tt, ss and ff.
     - high
     - make stress_blocks with the trained tap 2 gave -3.5 and -3.2 mV at tt and ss against -12.7 and -12.5 mV
       without it (doc/stress_blocks.md), so the CTLE got a boost register: two switched branches beside the
       degeneration, codes 0 to 3, 0 for the specification's channel and 3 for the 24 dB trace, written by the
       host (doc/notes/ctle_boost_setting.md, doc/registers.md). At code 3 the model's margin at 1e-12 is 17.1,
       22.0 and 9.6 mV at tt, ss and ff.
     - blocks.margin_1e12_mv and blocks.log10_ber_pre_fec of signoff/falrake_stress.toml at every corner, in every
       CI run; the blocks bench's ctle_boost0 to ctle_boost3 boost and DC figures; every row of
       signoff/falrake.toml at code 0.
   * - V2
     - With the tap running, the lane's fitted cursors return h2 - c2 while a pulse taken with the tap running
       already holds -c2, so one of the model's checks fails whenever the tap-2 code is not zero.
     - medium
     - The clocked pulse runs with tap 2's tail at the held pulse's zero-forcing code and both its decisions held,
       so its term is a constant that the quiet run takes out, while the CTLE runs at about the lane's bias (it is
       taken again at the trained code where training lands more than one code away; doc/notes/tap2_ctle_bias.md).
       The model takes c2 as the trained code times the step at code 8 with the measured residue, and the lane bench
       adds the tap's known term on the bits sent back to the lane's samples before the cursor fit and subtracts it
       from the model's noise-free samples.
     - eye_error_pct, margin_error_pct and lane_h1_error_pct of the lane bench with the trained tap-2 code at
       every corner and wire load; tests/test_model.py (tap2_term on a bit sequence and its alignment with the
       noise-free samples).
   * - V3
     - Three more lane runs and three blocks runs for the stress mode exceed the CPU budget.
     - high
     - The budget is 170 CPU-minutes with both configurations. The stress mode's blocks bench runs lean (no
       power-up, tap-2 full-code, aperture or capacitance runs, no other boost setting, no mux bisection), both
       configurations run side by side, and the flow runs on four threads, so the wall time stays within the
       hour; the CPU time is still over the budget (signoff/pending, doc/notes/ci_run_time.md).
     - CI's printed CPU time, each bench run's CPU seconds in the log (make bench_cpu) and the README's table.
   * - V4
     - No stress corner carries doubled wires, so tap 2's settling is never held where it is slowest.
     - medium
     - Tap 2's settling, range and turn against the aperture are measured in the blocks bench at ss with doubled
       wires as well as at every corner, and the stress configuration's ss corner carries doubled wires.
     - tap2_settle_ps of the blocks bench at ss with doubled wires (at most 45 ps); every row of
       signoff/falrake_stress.toml at ss, whose corner has wire = 2.
   * - V5
     - Offset calibration with tap 2 live ties the votes for any offset within ±c2.
     - medium
     - code_tap2 reads zero from start until calibration ends, whatever an earlier training or an override left.
     - The logic bench's case tap2_retrain, which retrains from a non-zero tap-2 code; with the hold taken out in a
       scratch copy, the case ends in cal_fail.


Review of tap 2 as built
------------------------

The slice with tap 2 was read as a design review by one circuit reviewer and one reviewer of the logic and the model,
each with only the specification, the plan and the earlier findings, who reran copies of the committed decks and the
model's sweeps. W1, W2 and W4 are repaired in the circuits and benches, W3 and W5 in the model and the benches, and
W6 and W7 in the logic. W8 is recorded with its figures and stated where the post-FEC figure is printed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The slicer does not forget: at ss a pattern whose decisions repeat every other clock at ±1 mV gives a q that
       alternates with every clock, so its memory after alternating decisions is far above the 4.58 mV that the
       memory deck printed after one history, and the clock-to-q figures rest on it.
     - high
     - Equalisers on the clock across dm and dp (4 fins) and across om and op (2 fins) make both node pairs equal at
       every rising edge, whatever the last decision; the 4 fF on dm and dp are gone; a 112-fin tail, 12-fin latch
       nmos, slvt latch pmos and a stronger output stage bring clock to q at 1 mV on repeated decisions to 29.2 ps
       at ss with doubled wires. The memory deck now runs the lane's slicer cluster (three slicers a phase with their
       muxes and the lane's clock buffer), bisects the flip after six histories (one opposite decision, alternating,
       repeated, decisions of 1 mV repeated once, of 2 mV, alternating at 1 mV) and times clock to q on changing and
       repeated decisions; it replaces the clock-to-q deck. The old deck started its DAC outputs near vdd from uic,
       which is also corrected. The h1 transfer under mismatch loses the capacitors' help (pending row
       dac_h1_transfer).
     - slicer_memory_mv and its six slicer_memory_*_mv, slicer_repeat_wrong_1mv, slicer_repeat_wrong_10mv,
       slicer_history_wrong, slicer_tcq_1mv_repeat_ps and slicer_tcq_10mv_repeat_ps of the blocks bench at every
       corner and of the lane bench with doubled wires (bench/slicer_memory.sp); tap1_slack_ps of the lane bench;
       the mismatch bench; tests/test_measure.py (slicer_memory on a known pair of flips, the worst in either order,
       garbled flips).
   * - W2
     - The tap-2 settling is timed on decisions that have been still for many cycles, so the decision's own path
       into the selection is left out; at the lane's timing the term settled in 46.8 ps at ss with doubled wires.
     - medium
     - 2-fin slvt input inverters and swap gates, 5-fin buffers and 5p/3n drivers in the tap2 cell, with the
       corrected comment on the inverter's time. tap2.sp changes each decision 40 ps after its own slicer clock
       edge, the lane's slowest tap-1 change with room, and times every edge of a pattern that turns the term on
       old and on just-changed decisions and holds it on just-changed ones, each until the next edge starts. At the
       latest change that the tap-1 budget allows (56.5 ps) no sizing of this path settles within 45 ps, since the
       CTLE output alone takes 27 ps (doc/notes/tap2_selection.md).
     - tap2_settle_ps and tap2_settle_still_ps of the blocks bench at every corner and at ss with doubled wires;
       tap2_decision_margin_ps of the lane bench (40 ps less the lane's own slowest change) at every corner and
       wire load; tests/test_measure.py (tap2_edge_settling on flips, holds with a glitch, early next edges) and
       tests/test_stimulus.py (the deck's decisions land at the delay).
   * - W3
     - The model carries the slicer's memory as a loss at its worst sign, while in the lane it is a term on the
       slicer's own decision 2 UI earlier; on the 24 dB ss cursors this moves tap 2's optimum by 4 codes.
     - medium
     - The statistical eye places each data slicer's memory on its own decision on bit n-2: the lane's decision
       where b[n-3] selected that slicer then, and otherwise its unselected decision, whose chance of being wrong
       weights the two signs of the memory (taking the worst sign wherever it can be wrong overstated the errors
       threefold, doc/notes/memory_in_the_eye.md). The line model's five slicers carry the measured memory on their
       own last decisions, so the logic trains on it, and the blocks bench's tap-2 sweep carries it too. The burst
       recursion keeps the memory at its worst sign.
     - tests/test_model.py: on the review's 24 dB case the sweep's optimum is code 5, as is the code with the fewest
       errors in 4 million seeded bits, and the expected errors at codes 2 to 12 lie within 20 % of the run's
       counts (test_memory_moves_the_tap2_optimum_as_the_bits_do); the memory as a term of either sign on a known
       eye; tests/test_line.py for the line model's slicers.
   * - W4
     - The CTLE's gain follows the tap-2 code through its common-mode loop, while the clocked pulse and the AC
       response that feed the model are taken at code 0.
     - low-medium
     - The clocked pulse and the CTLE's AC are taken with tap 2's tail at the held pulse's zero-forcing code and its
       decisions held, and again at the trained code if training lands more than one code away; the held term is a
       constant that drops out of the pulse (doc/notes/tap2_ctle_bias.md).
     - pulse_h0_mv, pulse_h1_mv against pulse_h0_code0_mv, pulse_h1_code0_mv, and ctle_boost_tap2_db against
       ctle_boost_db, with tap2_pulse_code, tap2_pulse_gap and tap2_pulse_retakes, in the blocks bench at every
       corner; tests/test_corner_pulse.py.
   * - W5
     - The tap-2 DAC compresses, while the model applies the code times the step at code 8.
     - low-medium
     - bench/tap2_transfer.sp reads the term from operating points with the clocks and decisions held, within 0.1
       step of tap2.sp's transient figures at codes 8 and 63 (doc/notes/tap2_transfer.md). The blocks bench runs it at
       codes 1, 8, 16, 32, 48 and 63 with their neighbours wherever the tap-2 runs run; the model (tap2_weights) and
       the line model take the term from a not-a-knot spline through those terms, which straight lines would miss by
       up to 2.5 steps. The zero-forcing code of the clocked pulse, the held term on the quiet line, the tap weight of
       the model and the tap-2 sweep all use it. After training the deck runs again at the trained code and its
       neighbours.
     - tap2_term_C_mv and tap2_step_at_C_mv at each code, tap2_term_trained_mv and tap2_term_interp_error_lsb
       (within 0.5 LSB) in the blocks bench at every corner; tests/test_model.py (the spline on a known quadratic, the
       sweep on a compressed transfer, garbled transfers), tests/test_corner_pulse.py and tests/test_measure.py.
   * - W6
     - Tap 2 clips one code inside its range, since one outward vote at code 63 raises clip.
     - low
     - At magnitude 63 an outward balance of votes is carried from pair to pair, and tap 2 clips once it reaches 64
       votes outward; an inward balance steps it back (doc/notes/tap2_clip_near_end.md).
     - Logic bench cases tap2_near_end (zero-forcing code 62.4, done at 62 or 63 without clip) and tap2_clip_above,
       tap2_clip_below (70 codes, clip).
   * - W7
     - Releasing an override leaves code_tap2 at the overridden value.
     - low
     - Once adaptation has finished, the pins take tap 2's window mean on every word without an override
       (doc/notes/tap2_override_release.md).
     - Logic bench case tap2_override_release (error-slicer scan with tap 2 at zero in RUN, every code read back at
       its trained value after the release).
   * - W8
     - The burst recursion overstates P(L=2) at 24 dB five to eight times, since the tail beyond h2 is drawn afresh
       for every bit.
     - low
     - Recorded, not repaired: the post-FEC estimate errs on the pessimistic side, and the README and the datasheet
       say so where they print it. On the 24 dB case of W3 at tap-2 code 5 (13 mV rms) the recursion gives P(L=1)
       0.547, P(L=2) 0.388 and a mean length of 1.53 against 0.938, 0.046 and 1.08 in 4 million seeded bits
       (195 bursts); at code 9 0.547, 0.405 and 1.51 against 0.888, 0.094 and 1.13.
     - tests/test_model.py, test_bursts_on_a_long_tail_are_overstated: the recursion's P(L=2) at least four times the
       run's and its mean length at least 0.3 longer, so the bias stays on the pessimistic side.
