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
output at the DAC's common mode, 0.817 vdd, so that one DAC volt is one input volt at every corner.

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

The figures below come from one `signoff run signoff/falrake.toml`, the whole of `.ci/run` on a clean clone of
commit cadbe1e: schematic netlists of every cell with junction areas, transistors from the pads to the deserialiser
outputs, the lane model of model/lane.py where the row says model, the logic in Icarus, and the logic's routed
layout from the stock OpenROAD flow. Each lane run simulates 183 bits of PRBS7 and compares 127 of them, so it proves
no low error rate, and ngspice's devices are silent in transient. Error rates come from the model and are estimates
with the noise and jitter named in the row. The lane runs on the codes that the logic found when it trained on the
same corner's model. doc/datasheet.md states the same results for a reader of the IP, with the wire-load table.

| figure | tt | ss | ff | limit or budget |
|---|---|---|---|---|
| PRBS7 bit errors over 127 compared bits, transistors | 0 | 0 | 0 | 0, every corner (row) |
| inner eye at the selected data slicer, transistors (mVppd) | 238 | 251 | 191 | at least 40 at ss (row) |
| voltage margin at the selected slicer, transistors (mV) | 116 | 125 | 92 | stretch |
| supply tone on the die, own current taken out (mVpp) | 23.6 | 24.7 | 24.7 | at least 20 (row) |
| energy per bit, tap 2 at its trained code (pJ/bit) | 0.125 | 0.102 | 0.158 | at most 0.6 at tt (row) |
| CTLE boost at 8 GHz over DC, slicer, tap-2 and wire loads (dB) | 8.73 | 8.07 | 8.21 | at least 6 at ss (row); at least 8 at ss with tap 2 (plan) |
| CTLE DC gain (dB) | -6.2 | -6.1 | -6.5 |  |
| CTLE output common mode (mV) | 571 | 545 | 595 | 0.817 vdd |
| threshold DAC step at the slicer input (mV) | 2.03 | 1.91 | 2.16 | 2 ± 10 % |
| threshold DAC INL over ±100 codes (LSB) | 0.08 | 0.05 | 0.16 | at most 2 |
| DAC settling to 0.5 LSB after a 128-code step (ns) | 12.4 | 16.2 | 9.0 | at most 20 |
| h1 through the error slicer's codes, applied to a data slicer, no mismatch (LSB) | -0.23 | 0.30 | -0.16 | within 1 |
| tap-2 step at the slicer input at code 8, negative sign (mV) | 1.18 | 1.18 | 1.00 | at most 2 (plan) |
| tap-2 range at code 63 (± mV) | 58.9 | 50.5 | 59.2 | at least 40 (plan) |
| tap-2 term settled within 1 mV after the slicer clock edge, code 63 (ps) | 33.0 | 39.5 | 26.5 | at most 45 at ss with doubled wires, where it is 42.8 (plan) |
| tap-2 term's half swing after the slicer clock edge, less the latest opposing step that still turns a 2 mV decision (ps) | 4.0 | 4.4 | 3.7 | above 0 (plan: no change inside the aperture) |
| tap-2 residue at the next sampling instant, code 8 (% of the step, + for an overshoot) | 1.4 | 2.6 | 0.6 |  |
| capacitance tap 2 adds to each CTLE output, code 0 / code 63 (fF) | 0.76 / 1.38 | 0.84 / 1.21 | 0.84 / 1.94 | at most 2 (plan) |
| load of the tap-2 selection on de (fF) | 0.11 | 0.09 | 0.13 | one minimum gate (plan) |
| tap-2 energy, selection turning every bit at code 63, against code 0 still (pJ/bit) | 0.0037 | 0.0044 | 0.0043 | at most 0.02 at tt (plan) |
| trained tap-2 code / swept optimum | 1 / 0 | -3 / -3 | 6 / 4 | within 1 (plan; open at ff) |
| kickback at the sampling instants, PRBS data, clocked against held, left after a fit on the current and previous bits (mV) | 0.08 | 0.13 | 0.04 | at most 3 |
| the kick's part in the current bit, which the clocked pulse holds / the whole kick (mV) | -3.57 / 4.19 | -1.87 / 2.53 | -4.75 / 5.46 |  |
| clock moved from the held pulse's peak to the clocked pulse's (ps) | -3.9 | -3.7 | -2.9 |  |
| quiet-line level at the sampling instants (mV) | -0.12 | -0.20 | -0.11 |  |
| clocked pulse h0 / h1 / h2 at its peak, tap 2 at code 0 (mV) | 136.0 / 12.6 / -0.2 | 143.3 / 22.3 / -3.2 | 114.8 / 11.1 / 4.5 |  |
| h0 / h1 fitted on the lane's own samples, tap 2's term added back (mV) | 135.0 / 10.9 | 141.0 / 17.4 | 113.9 / 10.0 | h1 within 10 % of the pulse (open at tt and ss) |
| lane-fitted h1 against the pulse's (%) | 13.9 | 22.1 | 9.7 | at most 10 (open at tt and ss) |
| clock phase skew, cko against cke (ps) | 0.03 | 0.03 | 0.03 | at most 2 |
| worst 20 to 80 % edge at the slicer clocks (ps) | 6.9 | 8.8 | 6.2 |  |
| clock duty cycle (%) | 50.1 | 50.1 | 50.2 | 50 ± 2 |
| sampling instant after the main cursor's peak in the lane, parabola over ±10 ps (ps) | -3.1 | -5.0 | -0.8 | within ±2 (open at tt and ss) |
| tap-1 loop, clock to the mux output, slowest change (ps) | 27.7 | 34.6 | 22.3 | at most 62.5 |
| tap-1 loop slack, estimated / doubled wires, with tap 2 (ps) | 34.8 / 32.8 | 27.9 / 25.0 | 40.2 / 38.8 | at least 6 at ss with doubled wires; tap 2 may take 1 (plan) |
| mux, decision to d / select after the clock edge to d (ps) | 13.0 / 23.4 | 18.0 / 29.9 | 10.3 / 19.4 | at most 20 from decision to d at ss |
| latest select after the clock edge that the mux's latch still holds (ps) | 46.7 | 43.4 | 49.1 |  |
| slicer memory, half the difference of the inputs that flip a decision after a 1 and after a 0 (mV) | 1.21 | 4.58 | 0.13 | 0.5 (plan; open) |
| model eye on the lane's own bits and sampling instants, with the tap-2 term (mVppd) | 238 | 257 | 193 |  |
| model eye against the transistors (%) | 0.03 | 2.46 | 1.00 | at most 20 (row) |
| model voltage margin against the transistors (%) | 0.84 | 2.16 | 1.40 | at most 20 (row) |
| CTLE gain from the pads at 8 GHz, which carries the input noise to the slicer input (dB) | 2.52 | 1.98 | 1.71 |  |
| model noise at the slicer input for 1 mV rms at the pad (mV rms) | 1.34 | 1.26 | 1.22 |  |
| estimated pre-FEC error rate, log10 (model, 1 mV rms at the pad, 0.02 UI rms, both phases; floor -20) | below -20 | below -20 | below -20 | at most -9 at ss (row) |
| voltage margin at the selected slicers at 1e-12, both phases, memory, kick and tap 2 in (mV, model) | 86.7 | 90.6 | 67.5 |  |
| the same without tap 2 / without the memory / without the kick's residual (mV, model) | 87.1 / 87.9 / 86.8 | 88.6 / 95.2 / 90.7 | 64.4 / 67.6 / 67.5 |  |
| voltage margin at 1e-15 (mV, model) | 83.1 | 86.3 | 64.4 |  |
| timing margin at 1e-12, sampling instant to the nearer edge (ps, model) | 19.5 | 19.1 | 18.3 |  |
| horizontal eye at 1e-12, early and late edge (ps, model) | 39.2 (-19.7, +19.5) | 38.9 (-19.8, +19.1) | 38.8 (-20.5, +18.3) |  |
| rms noise at the pad that brings the rate to 1e-12, 0.02 UI rms (mV, model) | 13.0 | 14.3 | 11.5 |  |
| the same at the slicer input (mV rms, model) | 17.3 | 18.0 | 14.0 |  |
| front-end noise at the CTLE output, 10 MHz to 40 GHz (mV rms, schematic noise analysis) | 0.70 | 0.78 | 0.66 |  |
| front-end and gate-resistor noise at a data slicer's input pairs (mV rms, schematic noise analysis) | 2.73 | 3.20 | 2.46 |  |
| voltage margin at 1e-12 with that noise added to the model's (mV, model) | 81.3 | 83.8 | 62.4 |  |
| estimated pre-FEC error rate with that noise, log10 (model; floor -20) | below -20 | below -20 | below -20 |  |
| slicer clock to q at 1 mV / 10 mV through the lane's clock buffer, alternating decisions (ps) | 23.8 / 21.5 | 27.3 / 26.1 | 19.9 / 16.9 | at most 30 at 1 mV |
| repeated decisions at 1 mV that come out wrong, of 2 / clock to q at 10 mV on repeated decisions (ps) | 1 / 21.9 | 1 / none | 0 / 16.9 | 0 / at most 30 at ss with doubled wires (plan; open) |
| slicer sensitivity, the input that takes 30 ps of clock to q, alternating decisions (mV) | 0.0024 | 0.0053 | 0.00036 | 5 at ss (plan) |
| clocked pulse's largest cursor of its last six, 40 UI past the peak (LSB) | 0.081 | 0.094 | 0.067 | below 0.1 |
| tail beyond the run, continued by its decay (mV, model) | 3.0 | 3.2 | 2.7 |  |
| estimated post-FEC error rate, RS(528,514), log10 (model, from the pre-FEC floor, so a bound) | below -137 | below -137 | below -137 | at most -15 (stretch) |
| training time, offset calibration to done (µs, logic on the model) | 7.6 | 8.6 | 6.6 | at most 100 (row) |
| trained tap-1 code / swept optimum, even phase (codes) | 7 / 6 | 13 / 12 | 6 / 5 | within 1 (row) |
| swept optimum of the odd phase, duty error and skew included (codes) | 6 | 12 | 5 | within 1 of the trained code |
| swept optimum with 0.02 UI rms jitter integrated over the sampling instant (codes) | 6 | 11 | 5 |  |
| trained codes ep / em / op / om / err | 134 / 120 / 134 / 120 / 201 | 140 / 114 / 140 / 114 / 215 | 133 / 121 / 133 / 121 / 186 |  |
| DAC wait left after settling, latency and the sample's way to the word (ns) | 9.6 | 5.8 | 13.0 | above 0 |
| input common mode within 1 mV after power-up (ms) | 6.6 | 7.5 | 5.6 | within the 8.4 ms hold-off |
| worst slicer offset after trim, 32 mismatch samples, transistors (mV) | 2.03 | 1.84 | 2.22 | at most 10 (row) |
| h1 through the error slicer under mismatch, worst sample (LSB) | 1.13 | 0.91 | 1.06 | within 1 (open at tt and ff) |
| error decisions against the input 4 ps before the sampling instant (mismatches) | 0 | 0 | 0 | 0 |
| shift of the error threshold that explains its decisions best, lowest to highest (mV) | -1.5 to 2.5 | -6.7 to -4.8 | 1.1 to 2.7 |  |
| error decisions of 1 on an even data bit of 0 (mismatches) | 0 | 0 | 0 | 0 |
| pad offset over the compared bits (mV) | -0.20 | -0.22 | -0.18 | within ±1 |

The model's rates integrate the jitter over the sampling instant, with the pulse sampled at every timing offset of a
grid that spans 10 sigma, so a rate below 1e-20 is not resolved and is printed at that floor. Its noise is added at
the slicer input, where the specification's 1 mV rms at the pad arrives multiplied by the CTLE's gain at 8 GHz. Every
cursor of the clocked pulse other than h0 and h1 enters by convolution, the burst recursion carries the bits of h-2
to h2 between neighbouring decisions, and both clock phases count with their own codes and sampling instants
(doc/notes/model_deep_rates.md). The slicer's sensitivity in the model is the input whose regeneration takes the 30 ps
of clock to q that the plan allows, taken from decisions that alternate; with clock to q at 1 mV under 30 ps at every
corner it costs the margins less than 0.01 mV. The model also takes each slicer's memory of its last decision at its
worst sign, beside the kick's residual, and tap 2 at its trained code, as the code times the step measured at code 8
with the residue of the step at the next instant. A wrong decision feeds tap 2 as it feeds the lane, so the burst
recursion knows whether d[n-2] was wrong as well as d[n-1] (doc/notes/model_tap2.md).

The logic's own benches carry no corner: the self-checking bench around the lane model (tb/run_logic.py) ran 30
cases with 568 checks and 0 failures, among them tap 2 trained to within a code of the line's zero-forcing optimum on
a 24 dB pulse and on a pulse with no h2, clip on an h2 beyond the tap's range in either sign, and a training that
starts with tap 2 left at a large code, and the reset test in Icarus (tb/run_reset.py) drives a PRBS7 line through
behavioural slicers until training reaches RUN and left 0 outputs unknown in every state from reset to RUN. The case
list is in doc/design_review.rst (R1, R4, R10, T4, T12 to T14, P2). `make rtl` reads and synthesises the RTL in Yosys with no
multiple driver, loop or latch, and counts its registers by reset style (tb/synth_registers.py).

| logic figure | this run | limit or budget |
|---|---|---|
| registers after Yosys's generic synthesis | 597 | at most 600 |
| of them with an asynchronous reset | 92 | at most 100 |
| route and antenna violations of the routed logic | 0 | 0 (row) |
| worst setup / hold slack at the slow corner, 5 % derate (ns) | +0.096 / +0.034 | at least 0 (rows) |
| worst setup / hold slack at the fast corner, 5 % derate (ns) | +0.119 / +0.022 | at least 0 (rows) |
| registers reached by neither ck1g nor word_clk | 0 | 0 |
| registers / instances of the routed logic, fill and taps left out | 597 / 6698 | |
| CPU time of one flow run, one thread (s) | 747 | at most 900 |

The logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform asap7) in every sign-off run,
as the command bench `flow` (flow/run.py), with slow and fast timing corners, a 5 % derate in the SDC and a timing
check of the routed and extracted design one corner at a time. The bench fails on a missing report, an unparsed
figure, or a register that neither clock reaches. The flow's own `make lvs` fails as installed, so it is not called.
One thread, a free site beside each cell, part of M2 and M3 kept from the global router and a power grid without M2
rails brought one run from 60 to 82 CPU-minutes with the earlier logic to 672 CPU-seconds in the run of 98afcbb, 839 in that of 8d25227 and 747 in this one; the tries are
in doc/notes/flow_run_time.md, where runs on a busier machine took up to 976 CPU-seconds. doc/logic_layout.png shows
the routed logic (`make layout_plot`).

Tap 2 is a pair on the CTLE's outputs whose tail is a 6-bit DAC of stacked devices on the CTLE's bias, with a
sign (cells/tap2.sch). Transmission gates on the slicer clocks pick its drive from the retimed decisions: de, still
d[n-2], around an even sampling instant, and do, d[n-1], once the instant has passed. bench/tap2.sp runs the cell
with the CTLE and the whole slicer load at code 63 and at code 8 with the negative sign, its selection turning over at
every clock edge, against a run at code 0, so the slicers' own kick drops out. The step at code 8 is 1.18, 1.18 and
1.00 mV at tt, ss and ff, the range at code 63 is ±59, ±51 and ±59 mV, and the full swing settles within 1 mV 33.0,
39.5 and 26.5 ps after the slicer clock edge, and 42.8 ps at ss with doubled wires, against 45 ps. The term passes
half its swing 3.7 to 5.0 ps after the latest opposing step that still turns a decision 2 mV from threshold
(bench/tap2_aperture.sp), so it does not move while the slicers sample. The tap adds 0.76 to 0.84 fF to each CTLE
output at code 0 and at most 1.94 fF at code 63 (ff, bench/tap2_cap.sp), the CTLE's boost at ss is 8.07 dB, each
retimed decision drives one minimum inverter (0.09 to 0.13 fF with its Miller charge), and the tap and its selection
take 0.004 pJ/bit at code 63 with the selection turning every bit. The tap-1 loop loses 0.3 to 0.6 ps of slack to the
tap's load at every corner and wire load. The trained tap-2 code is 1, -3 and 6 at tt, ss and ff, against the
model's swept optima of 0, -3 and 4. The miss at ff is open: the line model that training closes around sends
PRBS7, whose 127 distinct samples bias the sign-sign loop, and with PRBS15 in a scratch copy the same model trained
to 5 (doc/notes/tap2_training_pattern.md, doc/notes/tap2_selection.md, doc/notes/tap2_dac_headroom.md). With tap 2 at its trained code the model's margin at 1e-12 is 90.6 and 67.5 mV at ss
and ff, against 88.6 and 64.4 mV with tap 2 at zero; at tt, where h2 is -0.2 mV, the trained code of 1 costs 0.4 mV.
On the trace sized for 24 dB (`make stress_blocks`, tt and ss, outside CI) tap 2 trains to its swept optimum of 9 and
adds 9.2 and 9.3 mV to the margin at 1e-12, which stays at -3.5 and -3.2 mV: the stress mode needs the CTLE's boost
setting as well (doc/stress_blocks.md).

With every wire load doubled the lane keeps 0 errors at every corner, and every margin moves by a few percent at
most. The tap-1 loop's slowest change at ss takes 37.5 ps with doubled wires, 25.0 ps of slack against the 62.5 ps of
one UI where 6 ps are asked, and 27.9 ps of slack with the estimated wires; at tt and ff the slack is 32.8 to 40.2 ps.
The dfe_mux takes its select in both polarities from the other phase's mux through one AOI gate for each enable, and
its outputs are the clocked branch nodes themselves, so a select that lands just before the clock edge does not
delay the next decision (doc/notes/dfe_mux_select_path.md). The mux bench (bench/mux_delay.sp, in the blocks bench)
takes 17.9 ps from decision to d at ss and 20.7 ps with doubled wires, and its latch still holds a select that lands
43.3 ps after the clock edge (42.0 ps with doubled wires). The table of every margin at one and two times the wire
loads is in doc/datasheet.md (`make wire_table` prints it from a run).

Clock to q of one slicer at 1 mV at ss is 27.3 ps, and 29.8 ps with doubled wires, through the lane's clock buffer
with q and qb on the lane's mux (bench/slicer_tcq.sp in the blocks bench, and in the lane bench with doubled wires,
schematic), against the 30 ps of the plan, on decisions that alternate. The slicer remembers its last decision: the
input that flips a decision after the opposite one is 1.21, 4.58 and 0.13 mV from the threshold at tt, ss and ff
(0.32 mV at ss with doubled wires; bench/slicer_memory.sp), against a quarter LSB in the plan, and the model carries
it. On decisions that repeat the one before, the same deck finds the 1 mV decision wrong at tt and ss, so it has no
clock to q there, and at 10 mV the output stage is driven 6.7 ps later than on an alternating decision at ss with
doubled wires (35.0 against 28.3 ps). The precharge leaves a few mV of the last decision on the integration and latch
nodes; equalisers across them remove the memory but raise clock to q at 1 mV at ss with doubled wires to 36.5 to
38.4 ps in scratch runs, so none is in the cell (doc/notes/slicer_memory.md).

The slicer's two pairs share one tail, and 4 fF on each integration node lets them integrate past the tail's
turn-on, so a code weighs almost the same at every slicer under mismatch: h1 measured through the error slicer's
levels lands within 1.13, 0.91 and 1.06 LSB at a data slicer of the same sample at tt, ss and ff (32 samples), and
within 1.39 LSB over 200 samples at tt, against 7.4 to 12.2 LSB with a tail for each pair
(doc/notes/slicer_shared_tail.md, doc/mismatch_200.md). The error slicer's level goes to the side of mid-scale away
from its trim, so no error slicer clips in the 32 samples at any corner or in the 200 at tt. The capacitors raise
the kick of all five slicers on the CTLE output to 4.19, 2.53 and 5.46 mV at tt, ss and ff, read at the sampling
instants with a time point every ps near them. Almost all of it is a term in the current bit (-3.57, -1.87 and
-4.75 mV), which the clocked pulse already carries; what is left after a fit on the current and previous bits, 0.08,
0.13 and 0.04 mV, is the kickback figure against the plan's 3 mV and the impairment that the model subtracts, and the
model's margin at 1e-12 without it is at most 0.13 mV larger. The lane's sampling instant, from a parabola through
the main cursor of the lane's data over ±10 ps, lies 3.1 and 5.0 ps before its peak at tt and ss (0.8 ps at ff)
against the plan's ±2 ps; a clock on the held pulse's peak met ±2 ps at tt and ss but not at ff and cost 5 mV of eye
(doc/notes/sampling_instant_placement.md).

The clean-clone run of cadbe1e took 31.4 minutes of wall time on 8 cores with nothing else running, and 133.3
CPU-minutes for the whole of `.ci/run` (7,848 s user and 151 s system time of the run and its children, from
`/usr/bin/time`), with an empty HOME. It ended SIGNOFF PASS: the spec took 1,044 s with 21 of 21 items met, and the
four fault entries 800 s with all four caught. Every one of its 16 blocks, lane and mismatch logs printed 0
singular-matrix warnings. The run before it, of c82aa97, whose figures are the same to the printed digits, took 30.3
minutes and 126.6 CPU-minutes, and that of 732f01f, before tap 2, 30.2 minutes and 115.7. Against 732f01f this run
adds tap 2's cell to the lane and to the CTLE's load, tap 2's own runs (five a blocks bench, 57 to 66 CPU-s, and two
a lane bench, 29 to 38 CPU-s), a second pattern in the clock-to-q bench for repeated decisions (about 30 CPU-s a
place where the model runs), the tap-2 sweep and three more margins in the model, and the logic's tap-2 cases. The
slicer, mux and deserialiser benches take the tap's clock load as a capacitor, which gave the same figures for a
third less CPU than the whole cell. The benches printed these CPU seconds, the sums of their ngspice runs' and the
training's cpu figures; the corner script's own Python, which runs the model, counts in the total only:

| benches | CPU-s |
|---|---|
| six lane runs (three corners at one and two times the wire loads) | 357 to 381 with the estimated wires, 423 to 554 with doubled wires, 2,625 in all |
| six mismatch runs | 280 to 296 with the estimated wires, 81 to 83 with doubled wires, 1,108 in all |
| four blocks runs | 404 to 440 in full, 220 at ss with doubled wires (the CTLE, the DAC's settling, the power-up, the mux, the memory and tap 2) |
| logic bench | 94 |
| flow bench | 747 |
| fault ctle_load_ohms, blocks at ss | 368 |
| fault slicer_threshold_pair_fins, blocks at ss | 278 |
| fault error_code_wraps, logic bench | 99 |
| fault lane_delay_counted_twice, flow | 799 |

A last clean clone, of 40a4163, which adds one reset of a delay in the clock-to-q deck, a comment and notes, ended
SIGNOFF PASS with every figure of the tables the same to the printed digits (21 of 21 items in 1,134 s, 4 of 4 faults
in 991 s, 0 singular-matrix warnings), but took 36.1 minutes and 151.5 CPU-minutes (8,922 s user and 170 s system).
Every bench took 10 to 25 % more CPU seconds than in the run of cadbe1e for the same work (the flow bench 830 against
747, a lane run at tt 407 against 368), with nothing else on the cores, so this machine's speed moves the whole run
across the budget of 150 CPU-minutes. The run must be cut further before the stress configuration joins it.

The release bars were last run on a clean clone of 926804f, before the model's repair and with the flow of the run
before this one: `make all python && signoff run signoff/falrake.toml --release`, alone on 8 cores with an empty
HOME. It took 24.1 minutes and 78.8 CPU-minutes, met 21 of 21 spec items,
caught 4 of 4 faults, and its last line reads:

```
SIGNOFF PASS falrake: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The items still open stand in signoff/pending under the project's own keys, which no check of the sign-off reads:
the h1 transfer under mismatch, the dip of the slicer's output on the latch's plateau, the slicer's memory of its last
decision, clock to q on repeated decisions, the sampling instant at tt and ss, the lane-fitted h1 at tt and ss, the
calibration short's off capacitance, the trained tap-2 code at ff and the stress configuration, which is not built
yet. Each has its figure there and in doc/datasheet.md.

The flow runs on one thread, so the flow bench and its fault each take about a quarter of an hour of wall time, and
the run's wall time follows them: the spec waits for the flow after the analog benches have finished, and the
faults wait for the flow of the layout fault. doc/notes/ci_run_time.md says what was cut to reach these figures.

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
| `make lane` | netlists the schematics, writes the channel, and runs the lane bench at tt with one and two times the wire loads: block runs, then the transistor lane with PRBS7, the channel and the supply tone; prints every figure |
| `make test` | builds everything, runs the unit tests, then `signoff run signoff/falrake.toml` over every corner, and prints signoff/pending |
| `make plots` | draws doc/eye_ss.png, doc/bathtub_ss.png, doc/margin_scan_ss.png, doc/timing_bathtub_ss.png and doc/training_trace.png from the last sign-off run (RUN= names another run's spec folder) |
| `make jitter_check` | compares the model's rate at 0.10 and 0.15 UI rms of jitter with a seeded Monte Carlo on the tt clocked pulse of the last sign-off run (outside CI) |
| `make wire_table` | prints the table of every margin at one and two times the wire loads from the last sign-off run |
| `make rtl` | reads and synthesises the logic in Yosys, prints its registers by reset style, and fails on a multiple driver, a loop, a latch, more than 600 registers or more than 100 with an asynchronous reset |
| `make crossed` | runs each block's shortest bench at the crossed corners and writes doc/crossed_corners.md (outside CI) |
| `make mismatch200` | runs the mismatch bench with 200 samples at tt into build/mismatch200 (outside CI) |
| `make stress_blocks` | runs the blocks bench at tt and ss on the trace sized for 24 dB and gathers the margins with and without tap 2 and the trained codes in build/stress_blocks/result.txt (outside CI; doc/stress_blocks.md) |
| `make flow` | runs the logic through the stock OpenROAD flow into build/flow and prints what the sign-off's flow bench prints: route violations, slacks, register counts and CPU seconds |
| `make layout_plot` | draws doc/logic_layout.png from a routed flow run (FLOW_RUN=, build/flow by default) |

`.ci/run` installs make, then the Python packages (scikit-rf, NumPy, SciPy, matplotlib, pytest, cocotb), runs
`make test`, and prints the CPU time of everything it ran on its last line. The logic's benches need Icarus Verilog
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
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, plots |
| tests/ | unit tests; tests/cases/ holds inputs the project writes, tests/fixtures/ files taken from elsewhere |
