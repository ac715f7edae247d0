# falrake

falrake is a 16 Gb/s NRZ receiver slice for the host link of an accelerator, designed on ASAP7 FinFETs at 0.7 V.
It is a pre-layout design on predictive models. The pad signal is terminated, equalised by a one-stage CTLE and
sampled at half rate by four StrongARM data slicers. Each phase has a slicer at +h1 and one at -h1, and the previous
bit, taken from the other phase, selects between them, so tap 1 of the DFE is loop-unrolled. An error slicer on the
even phase serves adaptation. The decisions are deserialised 2:8 in transistors, to eight lanes at 2 Gb/s and a 1 GHz
clock. The logic, in SystemVerilog on the 500 MHz word clock, finishes the deserialiser to a 32-bit word, calibrates
each slicer's offset with the CTLE inputs shorted, adapts tap 1 and the data level by sign-sign LMS on the error
slicer, and checks PRBS7.

Each slicer compares its input pair against a threshold pair that is a copy of it, behind the same 3 kΩ gate
resistors, and an 8-bit R-2R DAC drives the threshold pair at 2 mV a code. The CTLE's common-mode loop holds its
output at the DAC's common mode, 0.817 vdd, so that one DAC volt is one input volt at every corner.

```
 rxp/rxn ─ term ─ ctle (cm loop) ─┬─ slicer e+h1 ─┐
          (vcm)   │               ├─ slicer e-h1 ─┴ dfe_mux e ─┐
         cal_short                ├─ slicer o+h1 ─┐   ▲ ▼      ├─ demux2 @4G ─ demux2 @2G ─ d[7:0], e[3:0], ck1g
                                  ├─ slicer o-h1 ─┴ dfe_mux o ─┘
                                  ├─ slicer err ── dfe_mux (forced) ─ demux2 @4G ─ demux2 @2G
                                  └─ slicer dummy (on cko) ── dfe_mux (forced, unloaded)
 each slicer has its own 8-bit thr_dac
 ckp/ckn 8 GHz ─ ckbuf ─ cke, cko: slicers, muxes;  ckd: div2 ─ div2 ─ div2 ─ ck4g, ck2g, ck1g
```

## Results

The figures below come from one `signoff run signoff/falrake.toml`, the whole of `.ci/run` on a clean clone of
commit 8d25227: schematic netlists of every cell with junction areas, transistors from the pads to the deserialiser
outputs, the lane model of model/lane.py where the row says model, the logic in Icarus, and the logic's routed
layout from the stock OpenROAD flow. Each lane run simulates 183 bits of PRBS7 and compares 127 of them, so it proves
no low error rate, and ngspice's devices are silent in transient. Error rates come from the model and are estimates
with the noise and jitter named in the row. The lane runs on the codes that the logic found when it trained on the
same corner's model. doc/datasheet.md states the same results for a reader of the IP, with the wire-load table.

| figure | tt | ss | ff | limit or budget |
|---|---|---|---|---|
| PRBS7 bit errors over 127 compared bits, transistors | 0 | 0 | 0 | 0, every corner (row) |
| inner eye at the selected data slicer, transistors (mVppd) | 245 | 254 | 189 | at least 40 at ss (row) |
| voltage margin at the selected slicer, transistors (mV) | 122 | 127 | 93 | stretch |
| supply tone on the die, own current taken out (mVpp) | 23.7 | 24.8 | 24.6 | at least 20 (row) |
| energy per bit (pJ/bit) | 0.124 | 0.101 | 0.155 | at most 0.6 at tt (row) |
| CTLE boost at 8 GHz over DC, slicer and wire loads (dB) | 8.8 | 8.1 | 8.3 | at least 6 at ss (row) |
| CTLE DC gain (dB) | -6.2 | -6.1 | -6.5 |  |
| CTLE output common mode (mV) | 571 | 545 | 595 | 0.817 vdd |
| threshold DAC step at the slicer input (mV) | 2.03 | 1.91 | 2.16 | 2 ± 10 % |
| threshold DAC INL over ±100 codes (LSB) | 0.08 | 0.05 | 0.16 | at most 2 |
| DAC settling to 0.5 LSB after a 128-code step (ns) | 12.4 | 16.2 | 9.0 | at most 20 |
| h1 through the error slicer's codes, applied to a data slicer, no mismatch (LSB) | 0.19 | -0.04 | 0.14 | within 1 |
| kickback at the sampling instants, PRBS data, clocked against held (mV) | 3.36 | 2.22 | 3.49 | at most 3 (open at tt and ff) |
| clock moved from the held pulse's peak to the clocked pulse's (ps) | -3.7 | -3.4 | -2.8 |  |
| quiet-line level at the sampling instants (mV) | -0.08 | -0.14 | -0.04 |  |
| clocked pulse h0 / h1 at its peak (mV) | 137.7 / 11.8 | 145.4 / 21.1 | 116.1 / 10.5 | |
| h0 / h1 fitted on the lane's own samples (mV) | 135.9 / 10.5 | 142.7 / 17.0 | 115.1 / 10.2 | within 10 % of the pulse (open at tt and ss) |
| clock phase skew, cko against cke (ps) | 0.03 | 0.03 | 0.03 | at most 2 |
| worst 20 to 80 % edge at the slicer clocks (ps) | 6.6 | 8.4 | 5.9 |  |
| clock duty cycle (%) | 50.0 | 49.9 | 50.1 | 50 ± 2 |
| sampling instant after the main cursor's peak in the lane (ps) | -4.8 | -5.0 | 1.9 | within ±2 (open at tt and ss) |
| tap-1 loop, clock to the mux output, slowest change (ps) | 34.2 | 46.6 | 27.7 | at most 62.5 |
| model eye on the lane's own bits and sampling instants (mVppd) | 244 | 257 | 192 |  |
| model eye against the transistors (%) | 0.42 | 1.15 | 1.43 | at most 20 (row) |
| model voltage margin against the transistors (%) | 0.76 | 0.42 | 1.58 | at most 20 (row) |
| CTLE gain from the pads at 8 GHz, which carries the input noise to the slicer input (dB) | 2.56 | 2.04 | 1.76 |  |
| model noise at the slicer input for 1 mV rms at the pad (mV rms) | 1.34 | 1.27 | 1.23 |  |
| estimated pre-FEC error rate, log10 (model, 1 mV rms at the pad, 0.02 UI rms, both phases; floor -20) | below -20 | below -20 | below -20 | at most -9 at ss (row) |
| voltage margin at the selected slicers at 1e-12, both phases (mV, model) | 88.7 | 95.9 | 64.4 |  |
| voltage margin at 1e-15 (mV, model) | 85.0 | 91.3 | 61.3 |  |
| timing margin at 1e-12, sampling instant to the nearer edge (ps, model) | 19.4 | 19.8 | 17.4 |  |
| horizontal eye at 1e-12, early and late edge (ps, model) | 38.9 (-19.5, +19.4) | 39.7 (-19.8, +19.9) | 37.1 (-19.8, +17.4) |  |
| rms noise at the pad that brings the rate to 1e-12, 0.02 UI rms (mV, model) | 13.0 | 14.7 | 11.0 |  |
| the same at the slicer input (mV rms, model) | 17.5 | 18.7 | 13.5 |  |
| front-end noise at the CTLE output, 10 MHz to 40 GHz (mV rms, schematic noise analysis) | 0.71 | 0.78 | 0.66 |  |
| front-end and gate-resistor noise at a data slicer's input pairs (mV rms, schematic noise analysis) | 2.73 | 3.20 | 2.46 |  |
| voltage margin at 1e-12 with that noise added to the model's (mV, model) | 83.2 | 88.9 | 59.4 |  |
| estimated pre-FEC error rate with that noise, log10 (model; floor -20) | below -20 | below -20 | below -20 |  |
| slicer clock to q at 1 mV / 10 mV through the lane's clock buffer (ps) | 23.7 / 21.4 | 27.2 / 26.0 | 19.6 / 16.9 | at most 30 at 1 mV |
| slicer sensitivity, the input that takes the 30 ps of clock to q (mV) | 0.002 | 0.003 | 0.0002 | 5 at ss (plan) |
| clocked pulse's largest cursor of its last six, 40 UI past the peak (LSB) | 0.081 | 0.094 | 0.067 | below 0.1 |
| tail beyond the run, continued by its decay (mV, model) | 3.0 | 3.2 | 2.7 |  |
| estimated post-FEC error rate, RS(528,514), log10 (model, from the pre-FEC floor, so a bound) | below -137 | below -137 | below -137 | at most -15 (stretch) |
| training time, offset calibration to done (µs, logic on the model) | 7.3 | 8.4 | 6.1 | at most 100 (row) |
| trained tap-1 code / swept optimum, even phase (codes) | 6 / 6 | 11 / 12 | 5 / 5 | within 1 (row) |
| swept optimum of the odd phase, duty error and skew included (codes) | 6 | 11 | 5 | within 1 of the trained code |
| swept optimum with 0.02 UI rms jitter integrated over the sampling instant (codes) | 6 | 11 | 4 |  |
| trained codes ep / em / op / om / err | 133 / 122 / 133 / 121 / 202 | 138 / 117 / 138 / 116 / 215 | 132 / 122 / 132 / 122 / 186 | |
| DAC wait left after settling, latency and the sample's way to the word (ns) | 9.6 | 5.8 | 13.0 | above 0 |
| input common mode within 1 mV after power-up (ms) | 6.6 | 7.5 | 5.6 | within the 8.4 ms hold-off |
| worst slicer offset after trim, 32 mismatch samples, transistors (mV) | 2.03 | 1.84 | 2.22 | at most 10 (row) |
| h1 through the error slicer under mismatch, worst sample (LSB) | 1.13 | 0.91 | 1.06 | within 1 (open at tt and ff) |
| error slicers clipping before h0 + h1 under mismatch (of 32) | 0 | 0 | 0 | 0 |
| error decisions against the sampled input (mismatches) | 0 | 1 | 0 | 0 (open at ss) |
| error decisions of 1 on an even data bit of 0 (mismatches) | 0 | 0 | 0 | 0 |
| pad offset over the compared bits (mV) | -0.20 | -0.22 | -0.18 | within ±1 |
| singular-matrix warnings in the lane bench logs | 3 | 0 | 12 | 0 (0 at every bench and corner in the clean-clone run of 4b6514d, after the DAC and aperture decks got starting guesses) |

The model's rates integrate the jitter over the sampling instant, with the pulse sampled at every timing offset of a
grid that spans 10 sigma, so a rate below 1e-20 is not resolved and is printed at that floor. Its noise is added at
the slicer input, where the specification's 1 mV rms at the pad arrives multiplied by the CTLE's gain at 8 GHz. Every
cursor of the clocked pulse other than h0 and h1 enters by convolution, the burst recursion carries the bits of h-2
to h2 between neighbouring decisions, and both clock phases count with their own codes and sampling instants
(doc/notes/model_deep_rates.md). The slicer's sensitivity in the model is the input whose regeneration takes the 30 ps
of clock to q that the plan allows; with clock to q at 1 mV under 30 ps at every corner it costs the margins less
than 0.01 mV.

The logic's own benches carry no corner: the self-checking bench around the lane model (tb/run_logic.py) ran 25
cases with 432 checks and 0 failures, and the reset test in Icarus (tb/run_reset.py) drives a PRBS7 line through
behavioural slicers until training reaches RUN and left 0 outputs unknown in every state from reset to RUN. The case
list is in doc/design_review.rst (R1, R4, R10, T4, T12 to T14, P2). `make rtl` reads and synthesises the RTL in Yosys with no
multiple driver, loop or latch, and counts its registers by reset style (tb/synth_registers.py).

| logic figure | this run | limit or budget |
|---|---|---|
| registers after Yosys's generic synthesis | 584 | at most 600 |
| of them with an asynchronous reset | 85 | at most 100 |
| route and antenna violations of the routed logic | 0 | 0 (row) |
| worst setup / hold slack at the slow corner, 5 % derate (ns) | +0.093 / +0.028 | at least 0 (rows) |
| worst setup / hold slack at the fast corner, 5 % derate (ns) | +0.117 / +0.020 | at least 0 (rows) |
| registers reached by neither ck1g nor word_clk | 0 | 0 |
| registers / instances of the routed logic, fill and taps left out | 584 / 6169 | |
| CPU time of one flow run, one thread (s) | 839 | at most 900 |

The logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform asap7) in every sign-off run,
as the command bench `flow` (flow/run.py), with slow and fast timing corners, a 5 % derate in the SDC and a timing
check of the routed and extracted design one corner at a time. The bench fails on a missing report, an unparsed
figure, or a register that neither clock reaches. The flow's own `make lvs` fails as installed, so it is not called.
One thread, a free site beside each cell, part of M2 and M3 kept from the global router and a power grid without M2
rails brought one run from 60 to 82 CPU-minutes with the earlier logic to 672 CPU-seconds in the run of 98afcbb and 839 in this one; the tries are
in doc/notes/flow_run_time.md, where runs on a busier machine took up to 976 CPU-seconds. doc/logic_layout.png shows
the routed logic (`make layout_plot`).

With every wire load doubled the lane keeps 0 errors at every corner, and every margin moves by a few percent at
most except the tap-1 loop's: at ss its slowest change takes 71.1 ps against the 62.5 ps of one UI (-8.6 ps of
slack). The other phase's select then lands just before the clock edge, and the delay carries from bit to bit on runs
of alternating decisions (doc/notes/tap1_loop_wire2.md). The table of every margin at one and two times the wire loads
is in doc/datasheet.md (`make wire_table` prints it from a run). Clock to q of one slicer at 1 mV at ss is 27.2 ps,
and 29.5 ps with doubled wires, through the lane's clock buffer with q on the lane's mux (bench/slicer_tcq.sp in the
blocks bench, and in the lane bench with doubled wires, schematic), against the 30 ps of the plan. The slicer's
sensitivity there is 0.003 mV, and 0.46 mV with doubled wires, against the 5 mV of the plan's half-eye budget at ss.

The slicer's two pairs share one tail, and 4 fF on each integration node lets them integrate past the tail's
turn-on, so a code weighs almost the same at every slicer under mismatch: h1 measured through the error slicer's
levels lands within 1.13, 0.91 and 1.06 LSB at a data slicer of the same sample at tt, ss and ff (32 samples), and
within 1.39 LSB over 200 samples at tt, against 7.4 to 12.2 LSB with a tail for each pair
(doc/notes/slicer_shared_tail.md, doc/mismatch_200.md). The error slicer's level goes to the side of mid-scale away
from its trim, so no error slicer clips in the 32 samples at any corner or in the 200 at tt. The capacitors cost
kickback (3.36 mV at tt and 3.49 mV at ff against the 3 mV of the plan) and about 2 ps of the tap-1 loop at ss with
doubled wires. With the new slicer the lane's sampling instant lies 4.8 and 5.0 ps before the pulse's peak at tt and
ss, against the ±2 ps of the plan (0.5 and -1.9 ps before); the cause has not been traced yet.

The clean-clone run of 8d25227 took 33.4 minutes of wall time on 8 cores with nothing else running, and 122.1
CPU-minutes for the whole of `.ci/run` (7,173 s user and 150 s system time of the run and its children, from
`/usr/bin/time`), with an empty HOME. It ended SIGNOFF PASS: the spec took 1,164 s with 21 of 21 items met, and the
four fault entries 816 s with all four caught. The run before these changes, of 98afcbb, took 26.2 minutes and 90.8
CPU-minutes. Most of the growth is the mismatch bench, which now finds the thresholds around both error levels, and
the rest is spread over every bench, the flow's unchanged netlist included (839 CPU-s against 672). The benches of
the 8d25227 run printed these CPU seconds, the sums of their ngspice runs' and the training's cpu figures; the corner
script's own Python, which runs the model, counts in the total only:

| benches | CPU-s |
|---|---|
| six lane runs (three corners at one and two times the wire loads) | 376 to 436 each, 2,432 in all |
| six mismatch runs | 411 to 436 with the estimated wires, 99 to 102 with doubled wires, 1,572 in all |
| four blocks runs | 228 to 272 in full, 30 at ss with doubled wires (the CTLE, the DAC's settling and the power-up) |
| logic bench | 79 |
| flow bench | 839 |
| fault ctle_load_ohms, blocks at ss | 197 |
| fault slicer_threshold_pair_fins, blocks at ss | 168 |
| fault error_code_wraps, logic bench | 81 |
| fault lane_delay_counted_twice, flow | 816 |

The release bars were last run on a clean clone of 926804f, before the model's repair and with the flow of the run
before this one: `make all python && signoff run signoff/falrake.toml --release`, alone on 8 cores with an empty
HOME. It took 24.1 minutes and 78.8 CPU-minutes, met 21 of 21 spec items,
caught 4 of 4 faults, and its last line reads:

```
SIGNOFF PASS falrake: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The items still open stand in signoff/pending under the project's own keys, which no check of the sign-off reads:
the h1 transfer under mismatch, the kickback at tt and ff, the dip of the slicer's output on the latch's plateau, the
sampling instant at tt and ss, the tap-1 loop with doubled wires at ss, the lane-fitted h1 at tt and ss, the error
slicer check at ss, the singular-matrix warnings and the calibration short's off capacitance. Each has its figure
there and in doc/datasheet.md.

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
