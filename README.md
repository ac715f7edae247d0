# falrake

falrake is a 16 Gb/s NRZ receiver slice for the host link of an accelerator, designed on ASAP7 FinFETs at 0.7 V.
It is a pre-layout design on predictive models. The pad signal is terminated, equalised by a one-stage CTLE and
sampled at half rate by four StrongARM data slicers. Each phase has a slicer at +h1 and one at -h1, and the previous
bit, taken from the other phase, selects between them, so tap 1 of the DFE is loop-unrolled. An error slicer on the
even phase serves adaptation. The decisions are deserialised 2:8 in transistors, to eight lanes at 2 Gb/s and a 1 GHz
clock. Tap 2 of the DFE is fed back directly: a differential pair on the CTLE outputs, whose tail is a current DAC
with a sign, is steered by a full-rate selection of the two phases' retimed decisions. The logic, in SystemVerilog on
the 500 MHz word clock, finishes the deserialiser to a 32-bit word, calibrates each slicer's offset with the CTLE
inputs shorted, adapts tap 1, the data level and tap 2 by sign-sign LMS on the error slicer, and checks PRBS7.

Each slicer compares its input pair against a threshold pair that is a copy of it, behind the same 3 kΩ gate
resistors, and an 8-bit R-2R DAC drives the threshold pair at 2 mV a code. The CTLE's common-mode loop holds its
output at the DAC's common mode, 0.817 vdd, so that one DAC volt is one input volt at every corner. Equalisers join
the slicer's integration nodes and its latch nodes while the clock is low, so each decision starts from the same
state whatever the decisions before it.

```
 rxp/rxn ─ term ─ ctle (cm loop) ─┬─ slicer e+h1 ─┐
          (vcm)   │               ├─ slicer e-h1 ─┴ dfe_mux e ─┐
         cal_short                ├─ slicer o+h1 ─┐   ▲ ▼      ├─ demux2 @4G ─ demux2 @2G ─ d[7:0], e[3:0], ck1g
                                  ├─ slicer o-h1 ─┴ dfe_mux o ─┘
                                  ├─ slicer err ── dfe_mux (forced) ─ demux2 @4G ─ demux2 @2G
                                  ├─ slicer dummy (on cko) ── dfe_mux (forced, unloaded)
                                  └─ tap2 ◄─ de, do selected on cke, cko; code_tap2
 each slicer has its own 8-bit thr_dac
 ckp/ckn 8 GHz ─ ckbuf ─ cke, cko: slicers, muxes;  ckd: div2 ─ div2 ─ div2 ─ ck4g, ck2g, ck1g
```

## Results

The slice has two modes, each signed off by its own configuration in every CI run: the specification's, on the
project's 14 dB channel with the CTLE at code_boost 0 (signoff/falrake.toml), and the stress mode, on the project's
board trace sized for 24 dB at 8 GHz with the CTLE at code_boost 3 and the ss corner at doubled wire loads
(signoff/falrake_stress.toml). The table gives both modes' locked rows side by side from the clean-clone CI run of
ec94f73 (`.ci/run` alone on 8 cores with an empty HOME, schematic netlists, 127 compared bits of PRBS7 a lane run;
rates from the model with 1 mV rms at the pad and 0.02 UI rms of jitter, estimates). Both runs ended SIGNOFF PASS:
21 of 21 spec items and 4 of 4 faults for the specification, 11 of 11 spec items for the stress mode.

| figure | source | 14 dB tt | 14 dB ss | 14 dB ff | 24 dB tt | 24 dB ss (wires ×2) | 24 dB ff | limit |
|---|---|---|---|---|---|---|---|---|
| PRBS7 bit errors over 127 compared bits | transistors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| inner eye at the selected data slicer (mVppd) | transistors | 240.6 | 256.5 | 199.0 | 96.8 | 107.9 | 74.2 | at least 40 (at ss for 14 dB, every corner for 24 dB) |
| voltage margin at the selected slicer (mV) | transistors | 117.5 | 127.0 | 99.0 | 47.4 | 53.9 | 35.8 | stretch |
| supply tone on the die (mVpp) | transistors | 23.6 | 24.7 | 24.9 | 24.2 | 25.0 | 24.7 | at least 20 |
| energy per bit (pJ/bit) | transistors | 0.125 | 0.102 | 0.162 | 0.126 | 0.105 | 0.162 | at most 0.6 at tt |
| model eye / margin against the transistors (%) | model and transistors | 2.80 / 1.83 | 0.12 / 0.55 | 2.21 / 2.20 | 1.83 / 1.92 | 2.79 / 3.07 | 1.27 / 1.92 | at most 20 |
| CTLE boost at 8 GHz over DC (dB) | schematic AC | 8.72 | 8.12 | 8.18 | 12.32 | 10.91 | 12.35 | at least 6 at ss (14 dB) |
| training time (µs) | logic on the model | 12.0 | 14.0 | 10.5 | 9.1 | 10.0 | 9.1 | at most 100 |
| trained tap-1 code / swept optimum | logic on the model | 5 / 5 | 9 / 8 | 4 / 4 | 8 / 8 | 12 / 13 | 6 / 6 | within 1 |
| trained tap-2 code / swept optimum | logic on the model | 1 / 0 | -3 / -3 | 4 / 4 | 1 / 0 | 1 / 1 | 2 / 2 | within 1 (24 dB row) |
| pre-FEC error rate, log10 (floor -20) | model | below -20 | below -20 | below -20 | below -20 | below -20 | below -20 | at most -9 at ss (14 dB), -12 every corner (24 dB) |
| post-FEC error rate, RS(528,514), log10 (a bound) | model | below -137 | below -137 | below -137 | -111.0 | -88.6 | -98.9 | at most -15 (stretch) |
| voltage margin at 1e-12 (mV) | model | 78.9 | 88.7 | 65.2 | 17.1 | 22.0 | 9.6 | printed (24 dB stretch) |
| worst slicer offset after trim, at the temperature and supply of calibration, 32 mismatch samples, transistors (mV) | transistors | 1.91 | 1.91 | 2.28 | | | | at most 10 (14 dB) |
| sampling instant after the main cursor's peak in the lane (ps) | transistors | 1.1 | 0.4 | 1.8 | 3.6 | 3.0 | 3.9 | within ±2 (plan; open at 24 dB) |

The 14 dB figures at tt, ss and ff of the rows and the logic's figures are those of this run; the long tables below
come from the earlier clean-clone run of 904dfca, before the boost register, whose degeneration code_boost 0
replaces with its two branches; its figures lie close to this run's (CTLE boost at ss 8.07 against 8.12 dB, the
model's margin at 1e-12 at ss 88.5 against 88.7 mV, training at ff 10.2 against 10.5 µs, trained tap-1 code at ss 9
against 9 with the swept optimum at 9 against 8). doc/datasheet.md has the stress mode's full table, its eye at ss and its training trace with tap 2.

The clean-clone CI run of ec94f73 took 31.7 minutes of wall time on 8 free cores and 214.6 CPU-minutes for the
whole of `.ci/run` (12,672.6 s user and 202.1 s system time of the run and its children, printed by `times` on its
last line), against the 170 CPU-minutes of the budget with both configurations (pending row ci_cpu_minutes; the
attempts are in doc/notes/ci_run_time.md). The specification's run took 1,502 s for its spec and 332 s for its four
faults, and the stress mode's 1,276 s, side by side. A second clean-clone CI run, of beb9d81, which changes only
documents and the pending list, ended green with both verdicts SIGNOFF PASS in 30.4 minutes and 205.1 CPU-minutes
(12,110.5 s user and 196.5 s system time), so runs of the same code spread by some 10 CPU-minutes on this machine. Each bench run printed its CPU seconds (make bench_cpu):

| bench runs | CPU-s |
|---|---|
| specification: lane runs, estimated wires / doubled wires | 550 to 589 / 654 to 685 |
| specification: blocks runs in full / at ss with doubled wires | 565 to 601 / 118 |
| specification: mismatch runs, estimated wires / doubled wires | 355 to 386 / 97 to 101 |
| specification: logic bench / reset test / flow bench (four threads) | 164.3 / 4.9 / 874.8 |
| faults: ctle_load_ohms and slicer_threshold_pair_fins (blocks at ss) | 487.0 and 376.9 |
| faults: error_code_wraps (logic) / lane_delay_counted_twice (flow) | 130.9 / 801.0 |
| stress mode: lane runs | 542 to 577 |
| stress mode: lean blocks runs | 388 to 406 |

The earlier figures of the specification's mode follow. They come from one `signoff run signoff/falrake.toml`, the
whole of `.ci/run` on a clean clone of commit 904dfca: schematic netlists of every cell with junction areas, transistors from the pads to the deserialiser
outputs, the lane model of model/lane.py where the row says model, the logic in Icarus, and the logic's routed
layout from the stock OpenROAD flow. Each lane run simulates 183 bits of PRBS7 and compares 127 of them, so it proves
no low error rate, and ngspice's devices are silent in transient. Error rates come from the model and are estimates
with the noise and jitter named in the row. The lane runs on the codes that the logic found when it trained on the
same corner's model. doc/datasheet.md states the same results for a reader of the IP, with the wire-load table.

| figure | tt | ss | ff | limit or budget |
|---|---|---|---|---|
| PRBS7 bit errors over 127 compared bits, transistors | 0 | 0 | 0 | 0, every corner (row) |
| inner eye at the selected data slicer, transistors (mVppd) | 240 | 257 | 199 | at least 40 at ss (row) |
| voltage margin at the selected slicer, transistors (mV) | 117 | 127 | 99 | stretch |
| supply tone on the die, own current taken out (mVpp) | 23.6 | 24.7 | 24.9 | at least 20 (row) |
| energy per bit, tap 2 at its trained code (pJ/bit) | 0.125 | 0.102 | 0.162 | at most 0.6 at tt (row) |
| CTLE boost at 8 GHz over DC, slicer, tap-2 and wire loads, tap 2 at code 0 / at the pulse's code (dB) | 8.73 / 8.73 | 8.07 / 8.13 | 8.21 / 8.33 | at least 6 at ss (row); at least 8 at ss with tap 2 (plan) |
| CTLE DC gain, tap 2 at code 0 / at the pulse's code (dB) | -6.21 / -6.21 | -6.09 / -6.16 | -6.50 / -6.61 |  |
| CTLE output common mode (mV) | 571 | 545 | 595 | 0.817 vdd |
| threshold DAC step at the slicer input (mV) | 2.03 | 1.91 | 2.17 | 2 ± 10 % |
| threshold DAC INL over ±100 codes (LSB) | 0.13 | 0.06 | 0.18 | at most 2 |
| DAC settling to 0.5 LSB after a 128-code step (ns) | 12.4 | 16.2 | 9.0 | at most 20 |
| h1 through the error slicer's codes, applied to a data slicer, no mismatch (LSB) | 0.45 | -0.44 | -0.11 | within 1 |
| tap-2 step at the slicer input at code 8, negative sign (mV) | 1.18 | 1.18 | 1.00 | at most 2 (plan) |
| tap-2 range at code 63 (± mV) | 59.0 | 50.6 | 59.3 | at least 40 (plan) |
| tap-2 term at codes 1 / 8 / 16 / 32 / 48 / 63, positive sign, static deck (mV) | 1.23 / 9.42 / 18.60 / 35.41 / 49.06 / 58.95 | 1.40 / 9.43 / 18.12 / 32.54 / 43.14 / 50.55 | 1.01 / 7.98 / 15.92 / 31.56 / 46.53 / 59.24 |  |
| tap-2 step at codes 1 / 8 / 16 / 32 / 48 / 63, from the neighbouring codes (mV) | 1.19 / 1.17 / 1.12 / 0.96 / 0.75 / 0.65 | 1.21 / 1.13 / 1.03 / 0.77 / 0.56 / 0.51 | 1.00 / 1.00 / 0.99 / 0.96 / 0.90 / 0.81 | at most 2 (plan) |
| tap-2 term at the trained code, measured / the model's spline through the codes above (mV), and their difference (LSB) | 1.23 / 1.23, 0.00 | 3.79 / 3.92, 0.11 | 4.00 / 4.01, 0.02 | within ±0.5 LSB |
| tap-2 term within 1 mV after the clock edge that opens the selection, code 63, decisions 40 ps after their own edges / a period old (ps) | 43.0 / 41.2 | 38.8 / 37.6 | 28.3 / 28.3 | at most 45 at ss with doubled wires, where it is 43.7 / 42.7 (plan) |
| tap-2 term's half swing after the slicer clock edge, less the latest opposing step that still turns a 2 mV decision (ps) | 8.6 | 11.4 | 7.5 | above 0 (plan: no change inside the aperture) |
| tap-2 residue at the next sampling instant, code 8 (% of the step, + for an overshoot) | -0.2 | 0.9 | -0.4 |  |
| capacitance tap 2 adds to each CTLE output, code 0 / code 63 (fF) | 0.76 / 1.44 | 0.84 / 1.29 | 0.84 / 1.98 | at most 2 (plan) |
| load of the tap-2 selection on de (fF) | 0.25 | 0.21 | 0.29 | one minimum gate (plan; two now) |
| tap-2 energy, selection turning every bit at code 63, against code 0 still (pJ/bit) | 0.0039 | 0.0037 | 0.0046 | at most 0.02 at tt (plan) |
| trained tap-2 code / swept optimum | 1 / 0 | -3 / -3 | 4 / 4 | within 1 (plan) |
| tap-2 code of the clocked pulse and the AC run, from the held pulse / retakes | 0 / 0 | -2 / 0 | 5 / 0 | within 1 of the trained code |
| kickback at the sampling instants, PRBS data, clocked against held, left after a fit on the current and previous bits (mV) | 0.08 | 0.10 | 0.11 | at most 3 |
| the kick's part in the current bit, which the clocked pulse holds / the whole kick (mV) | -2.94 / 3.41 | -1.86 / 2.45 | -3.34 / 3.93 |  |
| clocked pulse's instant after the held pulse's peak (ps) | -0.6 | 0.3 | -0.8 |  |
| quiet-line level at the sampling instants, tap 2's held term taken out (mV) | -0.08 | 0.25 | -0.16 |  |
| clocked pulse h0 / h1 / h2, tap 2 held at the pulse's code (mV) | 135.5 / 9.2 / 0.1 | 144.8 / 16.1 / -3.5 | 114.0 / 8.8 / 4.0 |  |
| clocked pulse h0 / h1 with tap 2 at code 0 (mV) | 135.5 / 9.2 | 143.7 / 16.8 | 113.9 / 9.7 |  |
| h0 / h1 fitted on the lane's own samples, tap 2's term added back (mV) | 136.9 / 8.0 | 143.6 / 13.0 | 115.2 / 9.0 |  |
| lane-fitted h1 against the pulse's (%) | 13.1 | 19.1 | 1.9 | at most 10 (open at tt and ss) |
| clock phase skew, cko against cke (ps) | 0.03 | 0.03 | 0.03 | at most 2 |
| worst 20 to 80 % edge at the slicer clocks (ps) | 11.8 | 15.1 | 10.4 |  |
| clock duty cycle (%) | 51.1 | 50.8 | 51.3 | 50 ± 2 |
| sampling instant after the main cursor's peak in the lane, parabola over ±10 ps (ps) | 1.1 | 0.4 | 1.8 | within ±2 |
| tap-1 loop, clock to the mux output, slowest change (ps) | 22.7 | 28.7 | 18.3 | at most 62.5 |
| tap-1 loop slack, estimated / doubled wires, with tap 2 (ps) | 39.8 / 38.2 | 33.8 / 31.6 | 44.2 / 43.1 | at least 6 at ss with doubled wires |
| what is left of tap 2's 40 ps decision time after the lane's slowest change, estimated / doubled wires (ps) | 17.3 / 15.7 | 11.3 / 9.1 | 21.7 / 20.6 | above 0 |
| mux, decision to d / select after the clock edge to d (ps) | 13.5 / 23.9 | 18.6 / 30.5 | 10.8 / 19.8 | at most 20 from decision to d at ss |
| latest select after the clock edge that the mux's latch still holds (ps) | 46.3 | 43.0 | 48.7 |  |
| slicer memory, worst of six decision histories, estimated / doubled wires (mV) | -0.03 / -0.03 | -0.09 / -0.22 | 0.03 / 0.03 | within ±0.5 (plan) |
| model eye on the lane's own bits and sampling instants, with the tap-2 term (mVppd) | 234 | 257 | 194 |  |
| model eye against the transistors (%) | 2.78 | 0.03 | 2.14 | at most 20 (row) |
| model voltage margin against the transistors (%) | 1.83 | 0.24 | 2.26 | at most 20 (row) |
| CTLE gain from the pads at 8 GHz, which carries the input noise to the slicer input (dB) | 2.52 | 1.98 | 1.71 |  |
| model noise at the slicer input for 1 mV rms at the pad (mV rms) | 1.34 | 1.25 | 1.22 |  |
| estimated pre-FEC error rate, log10 (model, 1 mV rms at the pad, 0.02 UI rms, both phases; floor -20) | below -20 | below -20 | below -20 | at most -9 at ss (row) |
| voltage margin at the selected slicers at 1e-12, both phases, memory, kick and tap 2 in (mV, model) | 78.8 | 88.5 | 65.1 |  |
| the same without tap 2 / without the memory / without the kick's residual (mV, model) | 78.6 / 78.8 / 78.9 | 86.8 / 88.6 / 88.6 | 61.3 / 65.1 / 65.2 |  |
| voltage margin at 1e-15 (mV, model) | 73.9 | 82.4 | 61.2 |  |
| timing margin at 1e-12, sampling instant to the nearer edge (ps, model) | 16.1 | 16.4 | 15.9 |  |
| horizontal eye at 1e-12, early and late edge (ps, model) | 38.5 (-22.4, +16.1) | 40.0 (-23.6, +16.4) | 38.1 (-22.2, +15.9) |  |
| rms noise at the pad that brings the rate to 1e-12, 0.02 UI rms (mV, model) | 12.6 | 14.8 | 11.3 |  |
| the same at the slicer input (mV rms, model) | 16.8 | 18.5 | 13.8 |  |
| front-end noise at the CTLE output, 10 MHz to 40 GHz (mV rms, schematic noise analysis) | 0.70 | 0.78 | 0.66 |  |
| front-end and gate-resistor noise at a data slicer's input pairs (mV rms, schematic noise analysis) | 2.73 | 3.19 | 2.46 |  |
| voltage margin at 1e-12 with that noise added to the model's (mV, model) | 74.4 | 83.6 | 60.5 |  |
| estimated pre-FEC error rate with that noise, log10 (model; floor -20) | below -20 | below -20 | below -20 |  |
| slicer clock to q at 1 mV / 10 mV, decisions that repeat the one before, through the lane's clock buffer (ps) | 20.2 / 16.0 | 27.0 / 20.9 | 15.9 / 12.5 | at most 30 at 1 mV at ss with doubled wires, where it is 29.2 (plan) |
| the same on decisions that change q (ps) | 20.3 / 16.0 | 27.2 / 20.9 | 16.0 / 12.5 |  |
| repeated decisions that come out wrong at 1 mV / 10 mV, and history decisions of every kind (of 4 / 12 / 48) | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 (plan) |
| slicer sensitivity, the input whose repeated decision reaches the mux with 6 ps of the tap-1 loop left (mV) | 3.5e-06 | 0.016 | 1.8e-09 | 5 at ss (plan); 0.12 at ss with doubled wires |
| clocked pulse's largest cursor of its last six, 40 UI past the peak (LSB) | 0.080 | 0.096 | 0.065 | below 0.1 |
| tail beyond the run, continued by its decay (mV, model) | 3.0 | 3.1 | 2.7 |  |
| estimated post-FEC error rate, RS(528,514), log10 (model, from the pre-FEC floor, so a bound; the burst recursion overstates bursts where a long tail ties neighbouring bits, so it errs high) | below -137 | below -137 | below -137 | at most -15 (stretch) |
| training time, offset calibration to done (µs, logic on the model) | 12.0 | 14.0 | 10.2 | at most 100 (row) |
| trained tap-1 code / swept optimum, even phase (codes) | 5 / 5 | 9 / 9 | 4 / 4 | within 1 (row) |
| swept optimum of the odd phase, duty error and skew included (codes) | 4 | 8 | 4 | within 1 of the trained code |
| swept optimum with 0.02 UI rms jitter integrated over the sampling instant (codes) | 3 | 6 | 3 |  |
| trained codes ep / em / op / om / err | 132 / 122 / 132 / 122 / 202 | 137 / 119 / 137 / 119 / 216 | 131 / 123 / 131 / 123 / 187 |  |
| DAC wait left after settling, latency and the sample's way to the word (ns) | 9.6 | 5.8 | 13.0 | above 0 |
| input common mode within 1 mV after power-up (ms) | 6.6 | 7.5 | 5.6 | within the 8.4 ms hold-off |
| worst slicer offset after trim, at the temperature and supply of calibration, 32 mismatch samples, transistors (mV) | 1.91 | 1.91 | 2.28 | at most 10 (row) |
| h1 through the error slicer under mismatch, worst sample (LSB) | 1.79 | 1.62 | 1.43 | within 1 (open) |
| error decisions against the input 4 ps before the sampling instant (mismatches) | 0 | 0 | 0 | 0 |
| shift of the error threshold that explains its decisions best, lowest to highest (mV) | -1.0 to 8.6 | -5.2 to 0.0 | -1.6 to 3.2 |  |
| error decisions of 1 on an even data bit of 0 (mismatches) | 0 | 0 | 0 | 0 |
| pad offset over the compared bits (mV) | -0.20 | -0.22 | -0.18 | within ±1 |

The model's rates integrate the jitter over the sampling instant, with the pulse sampled at every timing offset of a
grid that spans 10 sigma, so a rate below 1e-20 is not resolved and is printed at that floor. Its noise is added at
the slicer input, where the specification's 1 mV rms at the pad arrives multiplied by the CTLE's gain at 8 GHz. Every
cursor of the clocked pulse other than h0 and h1 enters by convolution, the burst recursion carries the bits of h-2
to h2 between neighbouring decisions, and both clock phases count with their own codes and sampling instants
(doc/notes/model_deep_rates.md). The slicer's sensitivity in the model is the input whose decision, repeating the one
before, still reaches the mux in the time that the tap-1 loop leaves it: one UI less the mux's decision to d and 6 ps
of slack, 37.9 ps at ss. It is 0.016 mV at ss and 0.125 mV at ss with doubled wires, where 35.1 ps
are left. The model also takes each slicer's memory, the worst of six decision histories with its sign, as a term
on the slicer's own decision two UI earlier, with its two signs weighted by the chance that this decision was wrong
where it is the unselected slicer's (doc/notes/memory_in_the_eye.md), the kick's residual at its worst sign, and tap 2
at its trained code, with the term taken from a spline through the transfer measured at codes 1, 8, 16, 32, 48 and 63
(doc/notes/tap2_transfer.md) and the residue of the step at the next instant. A wrong decision feeds tap 2 as it feeds the lane, so the burst
recursion knows whether d[n-2] was wrong as well as d[n-1] (doc/notes/model_tap2.md).

The logic's own benches carry no corner: the self-checking bench around the lane model (tb/run_logic.py) ran 33
cases with 638 checks and 0 failures in the run of ec94f73, among them tap 2 trained to within a code of the line's zero-forcing optimum on
a 24 dB pulse and on a pulse with no h2, clip on an h2 beyond the tap's range in either sign, done without clip where
the zero-forcing code is 62.4, every trained code read back after an override is released, and a training that
starts with tap 2 left at a large code, and the reset test in Icarus (tb/run_reset.py) drives a PRBS7 line through
behavioural slicers until training reaches RUN and left 0 outputs unknown in every state from reset to RUN. While
the logic adapts, the line model's far end sends PRBS15, and the checker stays on PRBS7 in RUN; one case adapts on
PRBS7 throughout. The line's five slicers carry the measured memory and tap 2's measured transfer. The case list is
in doc/design_review.rst (R1, R4, R10, T4, T12 to T14, P2, W6, W7). `make rtl` reads and synthesises the RTL in Yosys with no
multiple driver, loop or latch, and counts its registers by reset style (tb/synth_registers.py).

| logic figure | clean-clone CI run of ec94f73 | limit or budget |
|---|---|---|
| registers after Yosys's generic synthesis | 600 | at most 600 |
| of them with an asynchronous reset | 94 | at most 100 |
| route and antenna violations of the routed logic | 0 | 0 (row) |
| worst setup / hold slack at the slow corner, 5 % derate (ns) | +0.096 / +0.038 | at least 0 (rows) |
| worst setup / hold slack at the fast corner, 5 % derate (ns) | +0.120 / +0.020 | at least 0 (rows) |
| registers reached by neither ck1g nor word_clk | 0 | 0 |
| registers / instances of the routed logic, fill and taps left out | 600 / 6568 | |
| CPU time of one flow run, four threads (s) | 874.8 | at most 900 |

The logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform asap7) in every sign-off run,
as the command bench `flow` (flow/run.py), with slow and fast timing corners, a 5 % derate in the SDC and a timing
check of the routed and extracted design one corner at a time. The bench fails on a missing report, an unparsed
figure, or a register that neither clock reaches. The flow's own `make lvs` fails as installed, so it is not called.
One thread, a free site beside each cell, part of M2 and M3 kept from the global router and a power grid without M2
rails brought one run from 60 to 82 CPU-minutes with the earlier logic to 672 CPU-seconds in the run of 98afcbb, 839 in that of 8d25227, 747 in that of 904dfca and 874.8 on four threads in that of ec94f73; the tries are
in doc/notes/flow_run_time.md, where runs on a busier machine took up to 976 CPU-seconds. doc/logic_layout.png shows
the routed logic (`make layout_plot`).

Tap 2 is a pair on the CTLE's outputs whose tail is a 6-bit DAC of stacked devices on the CTLE's bias, with a
sign (cells/tap2.sch). Transmission gates on the slicer clocks pick its drive from the retimed decisions: de, still
d[n-2], around an even sampling instant, and do, d[n-1], once the instant has passed. bench/tap2.sp runs the cell
with the CTLE and the whole slicer load, and changes each decision 40 ps after its own slicer clock edge, later than
the lane's slowest tap-1 change at every corner and wire load (the lane bench prints what is left, at least
9.1 ps). A run at code 63 turns the term over on decisions a period old and on decisions that have just
changed, and holds it on just-changed ones, against a run at code 0, so the slicers' own kick drops out; a run at
code 8 with the negative sign gives the step. The step at code 8 is 1.18, 1.18 and 1.00 mV at tt, ss and ff, the range at
code 63 is ±59, ±51 and ±59 mV, and the full swing settles within 1 mV 43.0, 38.8 and 28.3 ps after the clock
edge that opens the selection, and 43.7 ps at ss with doubled wires, against 45 ps. The term passes half its
swing 7.5 to 11.4 ps after the latest opposing step that still turns a decision 2 mV from threshold
(bench/tap2_aperture.sp), so it does not move while the slicers sample. The tap adds 0.76 to 0.84 fF to each CTLE
output at code 0 and at most 1.98 fF at code 63 (ff, bench/tap2_cap.sp), and the tap and its selection take
0.0046 pJ/bit at most at code 63 with the selection turning every bit. Each retimed decision drives a 2-fin
inverter (0.21 to 0.29 fF with its Miller charge), two minimum gates where the plan asks for one, since a
1-fin inverter left the term unsettled at the next edge (doc/notes/tap2_selection.md). The trained tap-2 code is
0, -3 and 5 at tt, ss and ff, against the model's swept optima of 0, -3 and 4; the line model that training
closes around still sends PRBS7, whose 127 distinct samples bias the sign-sign loop (doc/notes/tap2_training_pattern.md).
The clocked pulse and the CTLE's AC run are taken with tap 2's tail at the code that cancels the held pulse's h2 and
its decisions held, so the CTLE runs at about the bias that training leaves, and again at the trained code if training
lands more than a code away; no retake was needed in this run (doc/notes/tap2_ctle_bias.md). With tap 2 at its
trained code the model's margin at 1e-12 is 88.9 and 62.6 mV at ss and ff, against 86.8 and 59.1 mV with tap 2 at
zero. On the trace sized for 24 dB (`make stress_blocks`, tt and ss, outside CI, with the slicer before the present
one) tap 2 trained to its swept optimum of 9 and added 9.2 and 9.3 mV to the margin at 1e-12, which stayed at -3.5 and
-3.2 mV: the stress mode needs the CTLE's boost setting as well (doc/stress_blocks.md). The CTLE now has a boost
register with four settings (doc/notes/ctle_boost_setting.md), and at code_boost 3 the stress mode meets every row at
every corner, with the model's margin at 1e-12 at 17.1, 22.0 and 9.6 mV (table above).

With every wire load doubled the lane keeps 0 errors at every corner, and every margin moves by a few percent at
most. The tap-1 loop's slowest change at ss takes 30.9 ps with doubled wires, 31.6 ps of slack against the 62.5 ps
of one UI where 6 ps are asked, and 33.8 ps of slack with the estimated wires; at tt and ff the slack is
38.2 to 44.2 ps. The dfe_mux takes its select in both polarities from the other phase's mux through one AOI gate
for each enable, and its outputs are the clocked branch nodes themselves, so a select that lands just before the
clock edge does not delay the next decision (doc/notes/dfe_mux_select_path.md). The mux bench (bench/mux_delay.sp,
wherever the model runs) takes 18.6 ps from decision to d at ss and 21.4 ps with doubled wires, and its latch still
holds a select that lands 43.0 ps after the clock edge (41.1 ps with doubled wires). The table of every margin
at one and two times the wire loads is in doc/datasheet.md (`make wire_table` prints it from a run).

The slicer resets within the half period: a 4-fin pmos on the clock joins its integration nodes dm and dp and a
2-fin one its latch nodes om and op, so both pairs are equal at every rising clock edge whatever the decisions before
(cells/slicer.sch, doc/notes/slicer_memory.md). bench/slicer_memory.sp runs the lane's slicer cluster, three slicers
a phase with their muxes through the lane's clock buffer, and bisects the input that flips a decision after six
histories: one opposite decision after a run of equal ones, alternating and repeated runs at 10 mV, decisions of 1 and
2 mV that each repeat once, and alternating decisions at 1 mV. The worst memory is -0.03, -0.09 and 0.03 mV at tt, ss
and ff and -0.22 mV at ss with doubled wires, against a quarter LSB (0.5 mV), with the deck's bisection resolving
63 µV, and no history decision comes out wrong at any corner or wire load. The same deck times clock to q through the
lane's clock buffer with q and qb on the lane's muxes: on decisions that repeat the one before, 20.2, 27.0 and 15.9 ps at 1 mV at
tt, ss and ff and 29.2 ps at ss with doubled wires, against the plan's 30 ps, and 22.5 ps at 10 mV there. The old
clock-to-q deck is gone, since its alternating input rode on the memory of the slicer before this one.

The slicer's two pairs share one tail of 112 fins, so no tail sets a code's weight, but without the 4 fF that the
integration nodes carried before, a code weighs less alike between slicers under mismatch: h1 measured through the
error slicer's levels lands within 1.79, 1.62 and 1.43 LSB at a data slicer of the same sample at tt, ss and ff (32 samples),
against 1.13, 0.91 and 1.06 LSB with the capacitors, which cost 1.4 ps of clock to q a fF (doc/notes/slicer_memory.md,
doc/notes/slicer_shared_tail.md). The error slicer's level goes to the side of mid-scale away from its trim, so no
error slicer clips in the 32 samples at any corner. The kick of all five slicers on the CTLE output is 3.41, 2.44 and 3.93 mV
at tt, ss and ff, read at the sampling instants with a time point every ps near them. Almost all of it is a term in the
current bit (-2.94, -1.86 and -3.34 mV), which the clocked pulse already carries; what is left after a fit on the current and
previous bits, 0.08, 0.09 and 0.11 mV, is the kickback figure against the plan's 3 mV and the impairment that the model subtracts, and the
model's margin at 1e-12 without it is at most 0.11 mV larger. The lane's sampling instant, from a parabola through
the main cursor of the lane's data over ±10 ps, lies 1.1, 0.4 and 1.8 ps after its peak at tt, ss and ff, within the plan's ±2 ps:
the clock goes to the vertex of the same fit on the held pulse, and the clocked pulse is taken there
(doc/notes/sampling_instant_placement.md).

In the clean-clone run of 904dfca every lane run found its operating point on its first try
(lane_operating_point_retries 0 at all six places), so the stretch rows at ff with doubled wires were measured.

The clean-clone run of 904dfca took 42.2 minutes of wall time on 8 cores with nothing else running, and 176.9
CPU-minutes for the whole of `.ci/run` (10,496 s user and 115 s system time of the run and its children, from
`/usr/bin/time`), with an empty HOME, over the 150 CPU-minutes of the budget (pending row ci_cpu_minutes). It ended
SIGNOFF PASS: the spec took 1,390 s with 21 of 21 items met, and the four fault entries 1,072 s with all four caught.
Its blocks and lane logs printed 1 singular-matrix warning each at ss (the clock-path deck). Against the run of
a27f6de (127.9 CPU-minutes) the memory deck now runs in every lane run, since training carries the slicer's memory
(about 88 CPU-s a run), the model's memory term takes some 12 s more a summary, and the logic bench 76 s more; the
flow bench, whose logic gained one register, took 1,037 CPU-s against 790, and the mismatch runs some 20 % more with
two more search steps, so part of the rise is the machine's. The benches printed these CPU seconds, the sums of their
ngspice runs' and the training's cpu figures; the corner script's own Python counts in the total only:

| benches | CPU-s |
|---|---|
| lane runs (tt, ss, ff; each also with doubled wires) | 497 to 526 with the estimated wires, 612 to 641 with doubled wires |
| six mismatch runs | 344 to 360 with the estimated wires, 104 to 106 with doubled wires |
| four blocks runs | 471 to 495 in full, 122 at ss with doubled wires (the CTLE, the DAC's settling, the power-up and tap 2) |
| logic bench | 169 |
| flow bench | 1,037 |

The release bars were run after the last change to the circuits and benches, on a clean clone of ff99ecc (whose
clean-clone CI run was also green, both SIGNOFF PASS, in 30.2 minutes and 199.6 CPU-minutes), alone on 8 cores with
an empty HOME: `make all python rtl`, then `signoff run signoff/falrake.toml --release` and
`signoff run signoff/falrake_stress.toml --release` side by side. The specification's run met 21 of 21 spec items
and caught 4 of 4 faults in 27.9 minutes and 149.6 CPU-minutes; the stress mode's met 11 of 11 spec items in 18.0
minutes and 40.0 CPU-minutes. An earlier pair on d75dfd0, before the retake loop was shared between the lane and
clock path runs, ended the same way. Their last lines read:

```
SIGNOFF PASS falrake: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS falrake_stress: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
```

The items still open stand in signoff/pending under the project's own keys, which no check of the sign-off reads:
the h1 transfer under mismatch, the dip of the slicer's output on the latch's plateau, the lane-fitted h1 at tt and
ss, the calibration short's off capacitance, the CPU time of the whole CI run (214.6 against 170 CPU-minutes in the
clean-clone run of ec94f73) and the stress mode's sampling instant (3.0 to 3.9 ps after the main cursor's peak
against the plan's ±2 ps). Each has its figure there, and all but the CPU time in doc/datasheet.md.

The flow now runs on four threads, which gave the same figures as one thread in 6.1 minutes of wall time against
about a quarter of an hour, for some 50 CPU-seconds more (doc/notes/flow_run_time.md); on one thread the flow bench
and its layout fault set the run's wall time. doc/notes/ci_run_time.md says what was cut to reach these figures.

Every FinFET instance carries a source and drain junction of 6.5 nm by 34 nm a fin with an 81 nm perimeter, halved
where two stacked devices of a drawn cell would share the diffusion. The kit's model cards leave the junction
parameters at BSIM-CMG's defaults (0.5 fF/µm² and 0.5 fF/µm), so a fin's drain gets about 0.04 fF at zero bias; a
10-fin lvt drain at 0.35 V goes from 0.11 fF without the areas to 0.48 fF with them (ngspice AC, tt).

The crossed corners (slow and cold, fast and hot at 0.665 V, typical with passives at ±15 %) were run outside CI with
`make crossed`; doc/crossed_corners.md has the table. Every block works there, and the calibration short's off
capacitance misses its budget as it does at the locked corners. The 200-sample mismatch run (`make mismatch200`) is
recorded in doc/mismatch_200.md.

Every open figure above stands in signoff/pending with the reason. doc/eye_ss.png shows the sampled CTLE output at
ss (bench/plot_eye.py), doc/bathtub_ss.png, doc/margin_scan_ss.png and doc/timing_bathtub_ss.png the model's voltage
bathtub, sampling-phase scan and timing bathtub at ss (model/plots.py), doc/training_trace.png the codes against time while the logic trains on the tt model
(tb/plot_training.py), all from the same run, and doc/channel_loss.png the channel (model/channel.py).

## Using it

Two commands do all the set-up and the work on a fresh machine of this kind (ASAP7 kit under PDK_ROOT, ngspice 45,
xschem and the sign-off tool installed). Each installs the Python packages it imports first (`make python`, which
runs pip only when an import fails).

| command | what it does |
|---|---|
| `make lane` | netlists the schematics, writes the channel, and runs the lane bench at tt: block runs, then the transistor lane with PRBS7, the channel and the supply tone; prints every figure and ends with the rows as a table (spec/table.md) |
| `make test` | builds everything, runs the unit tests, then `signoff run signoff/falrake.toml` and `signoff run signoff/falrake_stress.toml` side by side over every corner, and prints both logs, each bench run's CPU seconds, both verdicts and signoff/pending; fails if either run fails |
| `make plots` | draws doc/eye_ss.png, doc/bathtub_ss.png, doc/margin_scan_ss.png, doc/timing_bathtub_ss.png and doc/training_trace.png from the last sign-off run (RUN= names another run's spec folder) |
| `make jitter_check` | compares the model's rate at 0.10 and 0.15 UI rms of jitter with a seeded Monte Carlo on the tt clocked pulse of the last sign-off run (outside CI) |
| `make wire_table` | prints the table of every margin at one and two times the wire loads from the last sign-off run |
| `make rtl` | reads and synthesises the logic in Yosys, prints its registers by reset style, and fails on a multiple driver, a loop, a latch, more than 600 registers or more than 100 with an asynchronous reset |
| `make crossed` | runs each block's shortest bench at the crossed corners and writes doc/crossed_corners.md (outside CI) |
| `make mismatch200` | runs the mismatch bench with 200 samples at tt into build/mismatch200 (outside CI) |
| `make stress_blocks` | runs the blocks bench at tt and ss on the trace sized for 24 dB, with the CTLE at STRESS_BOOST (0 by default), and gathers the margins with and without tap 2 and the trained codes in build/stress_blocks/result.txt (outside CI; doc/stress_blocks.md) |
| `make plots_stress` | draws doc/stress_eye_ss.png and doc/stress_training_trace.png from the last stress sign-off run (STRESS_RUN= names another run's spec folder) |
| `make bench_cpu` | lists the CPU seconds that each bench run of the last sign-off runs printed, faults included |
| `make flow` | runs the logic through the stock OpenROAD flow into build/flow and prints what the sign-off's flow bench prints: route violations, slacks, register counts and CPU seconds |
| `make layout_plot` | draws doc/logic_layout.png from a routed flow run (FLOW_RUN=, build/flow by default) |

`.ci/run` installs make, then the Python packages (scikit-rf, NumPy, SciPy, matplotlib, pytest, cocotb), runs
`make test`, and prints the CPU time of everything it ran on its last line (the user and system time of the run
and its children). The logic's benches need Icarus Verilog
13 and cocotb 2.1, `make rtl` needs Yosys with read_slang, and the flow bench needs OpenROAD-flow-scripts under
FLOW_HOME (/opt/orfs/flow by default).

The project needs `signoff`, the sign-off tool installed on these machines. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending,
which CI prints after each run.

## Layout of the sources

| folder | contents |
|---|---|
| cells/ | xschem leaf schematics, one block a file, and the FinFET symbols |
| netlist/ | hand-written SPICE above the leaf cells: front end, half slice, the CTLE's slicer load, deserialiser, lane |
| bench/ | ngspice decks, the corner script bench/corner.py and its measurements |
| model/ | the channel model, the PRBS source, the statistical lane model (model/lane.py) and its plots |
| rtl/ | the logic in SystemVerilog, one module a file; doc/registers.md has its registers and training sequence |
| flow/ | the OpenROAD flow of the logic: configuration, SDC, hooks, the run script and the layout picture |
| tb/ | the logic's cocotb bench around the lane model (tb/line.py), the training runner, the reset test |
| signoff/ | the two sign-off configurations (the specification's and the stress mode's), their locked limits and the pending list |
| doc/ | design review, design notes, plots |
| tests/ | unit tests; tests/cases/ holds inputs the project writes, tests/fixtures/ files taken from elsewhere |
