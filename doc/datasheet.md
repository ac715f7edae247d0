# falrake datasheet

falrake is a 16 Gb/s NRZ receiver slice for the host link of an accelerator. It is designed on ASAP7 FinFETs at
0.7 V and is a pre-layout design on the kit's predictive models. Every analog block is a transistor schematic,
simulated with junction areas and an estimated wire load of 0.15 fF on every local net. The logic is SystemVerilog.

The slice contains:

- a termination of 50 Ω a leg to a centre tap vtt, whose level (0.644 vdd) also sets the CTLE input common mode
- a calibration short, a transmission gate across the CTLE inputs that is on during offset calibration
- a one-stage source-degenerated CTLE with a common-mode loop that holds its output at 0.817 vdd
- four StrongARM data slicers at half rate, a +h1 and a -h1 slicer on each clock phase, with tap 1 of the DFE
  loop-unrolled by a 2:1 select on each phase
- an error slicer on the even phase for adaptation, and a dummy error slicer on the odd phase that balances the load
- tap 2 of the DFE fed back directly: a differential pair on the CTLE outputs whose tail is a 6-bit current DAC with a
  sign, steered by a full-rate selection of the two phases' retimed decisions
- an 8-bit R-2R threshold DAC for every slicer, 2 mV a code at the slicer input
- a clock buffer for the 8 GHz clock pair and three dividers to 4, 2 and 1 GHz
- a 2:8 deserialiser in transistors, which delivers eight data lanes and four error lanes at 2 Gb/s with a 1 GHz
  clock
- the logic on the 500 MHz word clock, which finishes the deserialiser to 32 bits and holds offset calibration,
  sign-sign adaptation of tap 1, the data level and tap 2, a PRBS7 checker, the registers and the training sequencer

Each slicer compares its input pair with a threshold pair that is a copy of it (slvt, 16 fins and the same 3 kΩ
gate resistors), and both pairs share one 112-fin clocked tail, so no tail device sets the weight of a code. The DAC
drives the threshold pair at its own common mode, and the CTLE's common-mode loop holds the CTLE output at that same
level, so a step of the DAC moves the threshold by the same step at the input at every corner. While the clock is low,
a pmos joins the integration nodes and another the latch nodes, so every decision starts from the same state whatever
the decisions before it.

## Changes from the classic receiver

We start from the classic backplane receiver, a CTLE ahead of a decision-feedback equaliser, as used in
25.78125 Gb/s NRZ links. Its DFE subtracts the first post-cursor by feeding the last decision back as a current into
a summing node ahead of the slicer. Two things change on a 0.7 V FinFET process at 16 Gb/s.

### Half-rate clocking

The slicers run from an 8 GHz clock pair, and each phase decides every other bit. A StrongARM must regenerate and
then precharge within one clock period, which at full rate would be one UI of 62.5 ps. The slicer's clock to q at
1 mV input, on a decision that repeats the one before, is 27.0 ps at ss, and 29.2 ps with doubled wires, through the
lane's clock buffer (bench/slicer_memory.sp, schematic). That is nearly half the UI before precharge has begun.
Precharge is no easier. Even at half rate, with a whole 62.5 ps half cycle for it, the 4-fin precharge devices leave
the integration nodes about 10 mV short of vdd at ss, and the slicer kept a memory of its last decision until
equalisers joined both node pairs.

At half the frequency the clock wiring and buffers also switch half as often, so a given clock load draws half the
power, and plain CMOS buffers at 0.7 V can drive the slicers with edges well inside a 62.5 ps half cycle.

The cost is a second phase. The even and odd clocks (cke and cko) must match in delay and duty cycle, because a duty
error moves the odd samples against the even ones, and the odd phase then needs a slightly different h1 from the one
the even-phase error slicer measures. We balance the two loads with the dummy error slicer and its mux on cko, and
put the dividers on a third buffer chain. The skew and duty cycle are in the results below.

### Loop-unrolled tap 1

With direct feedback, the decision of the previous bit must switch the tap current and the summing node must settle
before the next bit is sampled. Clock to q and the settling of the summed current must then fit together in one UI
of 62.5 ps. At ss with doubled wires the clock to q alone takes 29.2 ps at 1 mV, which leaves 33 ps for the tap
current to switch and the summing node, loaded by the slicers, to settle to a fraction of a 2 mV step.

We speculate instead. Each phase carries one slicer with its threshold at +h1 and one at -h1, both static, so no
feedback enters the analog path. The previous bit, decided by the other phase one UI earlier, selects one of the two
decisions in a 2:1 mux with a retiming latch (dfe_mux). The loop is then clock to q, mux and latch within 62.5 ps at
ss, a purely digital path. The mux takes the other phase's decision in both polarities, and one AOI gate of that
select and the static force and value drives each branch enable, so a select that lands while the mux's clock is
low has set the enables before the next edge. Its branches are clocked stacks with the slicer's q next to the output,
and the outputs d and db are the branch nodes, held by clocked cross-coupled keepers while the clock is low, with no
inverter after them. The price is a second slicer and DAC on each phase, twice the slicer load and kick on the
CTLE output, and a separate offset trim for each of the four data slicers.

### Direct tap 2

At half rate the decision that tap 2 needs, d[n-2], comes from the same phase one clock period earlier, so a direct
tap has two UI where tap 1 had one. Tap 2 is summed as a current at the CTLE output, where one weight serves all five
slicers, so no slicer mismatch enters h2 and the error slicer sees what the data slicers see. A pair of transmission
gates on each side selects the retimed decisions on the slicer clocks: around an even sampling instant the tap
carries the even mux's output de, still d[n-2], and as the instant passes it turns to do, d[n-1], which the next odd
sample needs. Each of de, deb, do and dob sees one inverter of two fins, two minimum gates. The tail is a binary DAC
of stacked devices on the CTLE's bias, so the step follows the reference current and the CTLE load, and the CTLE's
common-mode loop takes up most of the tap's current. The tap's term must not move while the slicers still sample, and
it must settle before the next instant; tap2_aperture.sp and tap2.sp measure both, tap2.sp with each decision
changing 56.5 ps after its own clock edge, the latest that the tap-1 loop allows.

## Block diagram

```
                    cal_short
                        │
 rxp/rxn ── term ───────┴── ctle ──┬── slicer e+h1 ──┐
             │          (cm loop)  ├── slicer e-h1 ──┴── dfe_mux e ──┐
            vcm                    ├── slicer o+h1 ──┐      ▲ ▼      ├── demux2 @4G ── demux2 @2G ── d[7:0]
                                   ├── slicer o-h1 ──┴── dfe_mux o ──┘
                                   ├── slicer err ──── dfe_mux (forced) ── demux2 @4G ── demux2 @2G ── e[3:0]
                                   ├── slicer dummy ── dfe_mux (forced, unloaded), on cko
                                   └── tap2 ◄── de, do selected on cke, cko; code_tap2
 one thr_dac for every slicer, code_ep, code_em, code_op, code_om, code_err (dummy at code 160)

 ckp/ckn 8 GHz ── ckbuf ──┬── cke (even), cko (odd): slicers and muxes
                          └── ckd: div2 ── div2 ── div2 ── ck4g, ck2g, ck1g

 d[7:0], e[3:0], ck1g ── falrake_logic @ 500 MHz ──┬── data_word[31:0], prbs_lock
                         deser 8:32, offset_cal,    ├── code_* to the five thr_dacs
                         adapt, prbs_check, regs,   └── cal_short, sel_force, sel_value
                         train_seq
```

## Ports of the lane

The lane (netlist/lane.sp, subcircuit lane) holds every transistor from the pads to the deserialiser outputs.

| port | direction | description |
|---|---|---|
| rxp, rxn | in | pad inputs, AC-coupled from the channel |
| ckp, ckn | in | 8 GHz half-rate clock and its complement |
| div_rst | in | asynchronous reset of the dividers, released on a ckp edge, taken from the power-on reset and never from the logic, because ck1g stops while it is held |
| iref | in | 20 µA bias reference, mirrored to every tail and DAC |
| cal_short | in | shorts the CTLE inputs for offset calibration |
| sel_force0, sel_value0 | in | even phase select held to the +h1 slicer (value 1) or the -h1 slicer (value 0) while force is 1 |
| sel_force1, sel_value1 | in | the same for the odd phase |
| code_ep0 to code_ep7 | in | threshold code of the even +h1 slicer, offset binary, bit 0 the LSB |
| code_em0 to code_em7 | in | threshold code of the even -h1 slicer |
| code_op0 to code_op7 | in | threshold code of the odd +h1 slicer |
| code_om0 to code_om7 | in | threshold code of the odd -h1 slicer |
| code_err0 to code_err7 | in | threshold code of the error slicer |
| code_tap2_0 to code_tap2_6 | in | tap-2 current, magnitude in bits 0 to 5, sign in bit 6 (set for a negative tap) |
| code_boost0, code_boost1 | in | CTLE boost setting, 0 to 3 (bit 0 the LSB); 0 for the specification's 14 dB channel, 3 for the 24 dB trace |
| d0 to d7 | out | data lanes at 2 Gb/s, d0 the earliest bit of each group and an even bit |
| e0 to e3 | out | error lanes at 2 Gb/s, e[k] decided on the sample of d[2k] |
| ck1g | out | 1 GHz clock, edges centred in the lanes' 500 ps windows |
| vdd, vss | supply | 0.7 V ± 5 % |

The code pins take static CMOS levels. Every code is offset binary, with code 128 at zero threshold.

## Ports of the logic

The logic's top module is falrake_logic (rtl/). Everything except the first deserialiser stages runs on word_clk.

| port | direction | width | description |
|---|---|---|---|
| rst | in | 1 | asynchronous reset, active high, released through synchronisers on ck1g and word_clk |
| ck1g | in | 1 | 1 GHz clock from the lane, d and e captured on both of its edges |
| d | in | 8 | data lanes from the lane |
| e | in | 4 | error lanes from the lane |
| line_quiet | in | 1 | from the link layer, 1 while the far transmitter holds zero differential, synchronised by two flops on word_clk |
| psel, penable, pwrite | in | 1 each | register port controls, APB style |
| paddr | in | 8 | byte address, bits 1 and 0 ignored |
| pwdata | in | 32 | write data |
| prdata | out | 32 | read data, combinational from paddr |
| pready | out | 1 | always 1 |
| word_clk | out | 1 | 500 MHz word clock, ck1g divided by 2 |
| data_word | out | 32 | received word, bit 0 the earliest |
| code_ep, code_em, code_op, code_om, code_err | out | 8 each | threshold codes to the lane, registered |
| code_tap2 | out | 7 | tap-2 code to the lane, registered, bit 6 the sign; zero from start until calibration ends |
| code_boost | out | 2 | CTLE boost setting to the lane, straight from the BOOST register, untouched by training |
| cal_short | out | 1 | to the lane, 1 in CAL |
| sel_force, sel_value | out | 2 each | to the lane, bit 0 the even phase and bit 1 the odd phase |
| done | out | 1 | training finished, the slice is in RUN |
| cal_fail | out | 1 | offset calibration failed |
| clip | out | 1 | a code sum left 0 to 255 in ADAPT or RUN, or tap 2 stepped past a magnitude of 63 |
| timeout | out | 1 | a state ran out of time, or adaptation found no signal |
| prbs_lock | out | 1 | the PRBS7 checker is locked |

## Registers

The register port follows APB with no wait states. Addresses are byte addresses of 32-bit registers, and an address
outside the table reads 0. Every field, the code sums and the training rules are in doc/registers.md.

| address | name | access | purpose |
|---|---|---|---|
| 0x00 | CTRL | rw | start training, override the codes, clear the error count |
| 0x04 | STATUS | ro | done, cal_fail, clip, timeout, state, the state that timed out, prbs_lock, no_signal, failing slicers, mirror |
| 0x08 | TRIMS | ro | offset trims of the four data slicers |
| 0x0C | ADAPT | ro | error slicer trim, h1, level and L-+ |
| 0x10 | CODES | ro | the four data slicer codes as on the pins |
| 0x14 | CODE_ERR | ro | the error slicer code, L++ and the tap-2 code |
| 0x18 | OVERRIDE_CODES | rw | data slicer codes used while override is set |
| 0x1C | OVERRIDE_ERR | rw | error slicer and tap-2 codes used while override is set |
| 0x20 | DAC_WAIT | rw | words of DAC settling after every code change (10), besides the logic's own latency |
| 0x24 | HOLD_SHIFT | rw | HOLD lasts 2^HOLD_SHIFT words (22) |
| 0x28 | TIMEOUT_QUIET | rw | time-out of WAIT_QUIET, in units of 256 words |
| 0x2C | TIMEOUT_CAL | rw | time-out of CAL, in units of 256 words |
| 0x30 | TIMEOUT_SIGNAL | rw | time-out of WAIT_SIGNAL, in units of 256 words |
| 0x34 | TIMEOUT_ADAPT | rw | time-out of ADAPT, in units of 256 words |
| 0x38 | SIGNAL_MIN | rw | least L++ that counts as a signal, and the steps before it is checked |
| 0x3C | TRAIN_WORDS | ro | words from the entry into CAL to the entry into RUN |
| 0x40 | ERRORS | ro | PRBS7 bit errors while locked |
| 0x44 | LEVELS | ro | L++ and L-+ at full width |
| 0x48 | ADAPT_STEPS | ro | adaptation steps and reversals of both levels and tap 2 |
| 0x4C | BOOST | rw | the CTLE's boost setting (0), written by the host for its channel before training |

## Training

Training starts when start is written to CTRL, from any state. HOLD first keeps calibration off while the input
common mode settles through the 100 nF coupling capacitors. The sequencer then waits for line_quiet, the link
layer's signal that the far transmitter holds zero differential.

In CAL the logic turns cal_short on, forces the selects and trims the offsets. Two passes of eight bisection steps
take the +h1 slicers with the error slicer, then the -h1 slicers, each step from 64 votes a slicer. Calibration
fails for a slicer whose code runs to either end of its range, or whose votes 4 codes below and above the final code
are not under 10 % and over 90 %. After every code change the logic waits DAC_WAIT words for the DAC to settle and
four words more for its own pins and the deserialiser. Calibration takes 380 words (0.76 µs) at the default
DAC_WAIT.

After calibration the sequencer waits for line_quiet to fall, since adaptation needs data on the line. ADAPT steps the
error slicer's two levels, L++ and L-+ (the levels of the patterns +1, +1 and -1, +1 of the previous and current
bit, taken where the next bit is +1 as well, so that each level carries h-1), by sign-sign LMS, each step on 32
votes. While it adapts the far end sends PRBS15, whose votes follow random data where the 127 samples of PRBS7
settle on one finite set; the checker stays on PRBS7 in RUN. Tap 1 is half their difference and the data level half their sum, each formed from the means
of the last 16 values of both levels and rounded once. The first step of L++ also checks for a signal, so a quiet
line ends adaptation at once. Where the error slicer's own trim ends above mid-scale, mirror is set in STATUS and
the logic adapts the mirrored patterns -1, -1 and +1, -1 instead, whose levels lie below zero. The error code is
then trim - level, so it lies no further from mid-scale than the larger of the trim and the level, and a large trim
leaves the level its whole range. Tap 2 adapts in the same steps by sign-sign LMS on the error decision and d[n-2],
from zero once both levels have reversed, and its final code is the mean of its last 16 values. At the end of its
range it raises clip only while its votes keep pointing outward, and releasing an override restores every trained
code, tap 2's among them. Its code stays at
zero from start until calibration ends, because with the selects forced a live tap 2 would bring each slicer's own
decision back two UI later and make the calibration votes alternate. In RUN the codes hold and done is high.
The trims hold at the temperature and supply at which calibration ran. Held while the die moves across the
temperature and supply range, they can leave slicer offsets above 10 mV, so the host starts training again after the
die temperature or the supply has moved.

Training from the entry into CAL to done may take at most 50,000 words (100 µs). At that count training ends in
STOP with timeout set and the state it was in kept in STATUS, even where adaptation would have finished in the same
word. The table gives each state's own time-out at its default, counted in words of 2 ns.

| state | what it does | time-out register | default | at 2 ns a word |
|---|---|---|---|---|
| IDLE (0) | waits for start after reset | none | | |
| HOLD (1) | keeps calibration off while vtt settles | HOLD_SHIFT, a fixed length | 4,194,304 words | 8,389 µs (8.4 ms) |
| WAIT_QUIET (2) | waits until line_quiet is 1 | TIMEOUT_QUIET | 65,280 words | 130.6 µs |
| CAL (3) | trims the five slicer offsets with cal_short on | TIMEOUT_CAL | 4,096 words | 8.2 µs |
| WAIT_SIGNAL (4) | waits until line_quiet is 0 | TIMEOUT_SIGNAL | 32,768 words | 65.5 µs |
| ADAPT (5) | adapts L++, L-+ and tap 2, and from the levels h1 and the data level | TIMEOUT_ADAPT | 32,768 words | 65.5 µs |
| RUN (6) | holds the codes with done high | none | | |
| STOP (7) | holds the flags until the next start | none | | |

A state that reaches its count ends in STOP with timeout set, and STATUS keeps the state that timed out. A missing
signal in ADAPT ends the same way. A failed calibration and a clipped code sum end in STOP without a timeout. Note
that the per-state time-outs bound a link that does not come up, and the limit of 50,000 words bounds the training.
Neither is the training time, which is given below.

### CTLE boost setting

The BOOST register (0x4C) sets the CTLE's degeneration through code_boost, and a register picks it, not the logic.
The host writes it for its channel before start: 0 for the specification's 14 dB channel, 3 for the 24 dB board
trace of the stress mode. The logic holds no measure of the channel's loss: the error slicer gives the levels and
the sign of the residue at the taps, but no eye monitor judges the boost, and a search over the settings would take
a full training at each. Training never changes the register. Each step of the code opens a switched branch beside
the 2 kΩ degeneration resistor, raising the boost and lowering the DC gain (cells/ctle.sch,
doc/notes/ctle_boost_setting.md). The blocks bench prints both at every setting; at the estimated wire loads
(sign-off run of the specification's configuration on dd5c0d8, ctle_ac.sp, schematic):

| code_boost | tt boost / DC (dB) | ss boost / DC (dB) | ff boost / DC (dB) |
|---|---|---|---|
| 0 | 8.72 / -6.21 | 8.12 / -6.13 | 8.18 / -6.47 |
| 1 | 9.71 / -7.11 | 8.91 / -6.87 | 9.29 / -7.50 |
| 2 | 10.88 / -8.20 | 9.83 / -7.74 | 10.64 / -8.75 |
| 3 | 12.32 / -9.54 | 10.95 / -8.79 | 12.35 / -10.34 |

## Results

Every figure below comes from one `signoff run signoff/falrake.toml` on a clean clone of commit 904dfca, the whole
of `.ci/run`. The source column names the bench and what it simulates:

- blocks runs the block schematics at the corner, the lane model built from them, and the logic in Icarus trained on
  that model
- lane goes on to the transistor lane with the codes that training found, and compares it with the model
- mismatch bisects the trim of the slicer with its DAC over 32 seeded samples of 15 mV sigma threshold mismatch.

Schematic means transistors with junction areas and wire loads of 1. Nothing is extracted, since nothing analog is
drawn. The corners are tt (0.7 V, 25 °C), ss (0.665 V, 100 °C, passives +15 %) and ff (0.735 V, 0 °C, passives
-15 %).

A lane run covers 183 bits of PRBS7 through the pads, the channel and the supply tone, of which 127 are compared with
the bits sent. Such a run proves no low error rate, and ngspice's devices are silent in transient. Every error
rate therefore comes from the model and is an estimate, with 1 mV rms input noise at the pad and 0.02 UI rms random
jitter unless the row says otherwise. The model adds the noise at the slicer input, carried there by the CTLE's gain
at 8 GHz, integrates the jitter over the sampling instant, and cannot resolve a rate below its floor of 1e-20. A limit marked row is a binding row of the specification, and stretch is printed but
gates nothing. A row marked open stands in the pending list.

| figure | source | tt | ss | ff | limit or budget |
|---|---|---|---|---|---|
| PRBS7 bit errors over 127 compared bits, transistors | lane, schematic | 0 | 0 | 0 | 0, every corner (row) |
| inner eye at the selected data slicer, transistors (mVppd) | lane, schematic | 240 | 257 | 199 | at least 40 at ss (row) |
| voltage margin at the selected slicer, transistors (mV) | lane, schematic | 117 | 127 | 99 | stretch |
| supply tone on the die, own current taken out (mVpp) | lane, schematic | 23.6 | 24.7 | 24.9 | at least 20 (row) |
| energy per bit, tap 2 at its trained code (pJ/bit) | lane, schematic | 0.125 | 0.102 | 0.162 | at most 0.6 at tt (row) |
| CTLE boost at 8 GHz over DC, slicer, tap-2 and wire loads, tap 2 at code 0 / at the pulse's code (dB) | blocks, schematic | 8.73 / 8.73 | 8.07 / 8.13 | 8.21 / 8.33 | at least 6 at ss (row); at least 8 at ss with tap 2 (plan) |
| CTLE DC gain, tap 2 at code 0 / at the pulse's code (dB) | blocks, schematic | -6.21 / -6.21 | -6.09 / -6.16 | -6.50 / -6.61 |  |
| CTLE output common mode (mV) | blocks, schematic | 571 | 545 | 595 | 0.817 vdd |
| threshold DAC step at the slicer input (mV) | blocks, schematic | 2.03 | 1.91 | 2.17 | 2 ± 10 % |
| threshold DAC INL over ±100 codes (LSB) | blocks, schematic | 0.13 | 0.06 | 0.18 | at most 2 |
| DAC settling to 0.5 LSB after a 128-code step (ns) | blocks, schematic | 12.4 | 16.2 | 9.0 | at most 20 |
| h1 through the error slicer's codes, applied to a data slicer, no mismatch (LSB) | blocks, schematic | 0.45 | -0.44 | -0.11 | within 1 |
| tap-2 step at the slicer input at code 8, negative sign (mV) | blocks, schematic | 1.18 | 1.18 | 1.00 | at most 2 (plan) |
| tap-2 range at code 63 (± mV) | blocks, schematic | 59.0 | 50.6 | 59.3 | at least 40 (plan) |
| tap-2 term at codes 1 / 8 / 16 / 32 / 48 / 63, positive sign, static deck (mV) | blocks, schematic | 1.23 / 9.42 / 18.60 / 35.41 / 49.06 / 58.95 | 1.40 / 9.43 / 18.12 / 32.54 / 43.14 / 50.55 | 1.01 / 7.98 / 15.92 / 31.56 / 46.53 / 59.24 |  |
| tap-2 step at codes 1 / 8 / 16 / 32 / 48 / 63, from the neighbouring codes (mV) | blocks, schematic | 1.19 / 1.17 / 1.12 / 0.96 / 0.75 / 0.65 | 1.21 / 1.13 / 1.03 / 0.77 / 0.56 / 0.51 | 1.00 / 1.00 / 0.99 / 0.96 / 0.90 / 0.81 | at most 2 (plan) |
| tap-2 term at the trained code, measured / the model's spline through the codes above (mV), and their difference (LSB) | blocks, schematic and model | 1.23 / 1.23, 0.00 | 3.79 / 3.92, 0.11 | 4.00 / 4.01, 0.02 | within ±0.5 LSB |
| tap-2 term within 1 mV after the clock edge that opens the selection, code 63, decisions 40 ps after their own edges / a period old (ps) | blocks, schematic | 43.0 / 41.2 | 38.8 / 37.6 | 28.3 / 28.3 | at most 45 at ss with doubled wires, where it is 43.7 / 42.7 (plan) |
| tap-2 term's half swing after the slicer clock edge, less the latest opposing step that still turns a 2 mV decision (ps) | blocks, schematic | 8.6 | 11.4 | 7.5 | above 0 (plan: no change inside the aperture) |
| tap-2 residue at the next sampling instant, code 8 (% of the step, + for an overshoot) | blocks, schematic | -0.2 | 0.9 | -0.4 |  |
| capacitance tap 2 adds to each CTLE output, code 0 / code 63 (fF) | blocks, schematic | 0.76 / 1.44 | 0.84 / 1.29 | 0.84 / 1.98 | at most 2 (plan) |
| load of the tap-2 selection on de (fF) | blocks, schematic | 0.25 | 0.21 | 0.29 | one minimum gate (plan; two now) |
| tap-2 energy, selection turning every bit at code 63, against code 0 still (pJ/bit) | blocks, schematic | 0.0039 | 0.0037 | 0.0046 | at most 0.02 at tt (plan) |
| trained tap-2 code / swept optimum | blocks, logic and model | 1 / 0 | -3 / -3 | 4 / 4 | within 1 (plan) |
| tap-2 code of the clocked pulse and the AC run, from the held pulse / retakes | blocks, schematic and model | 0 / 0 | -2 / 0 | 5 / 0 | within 1 of the trained code |
| kickback at the sampling instants, PRBS data, clocked against held, left after a fit on the current and previous bits (mV) | blocks, schematic | 0.08 | 0.10 | 0.11 | at most 3 |
| the kick's part in the current bit, which the clocked pulse holds / the whole kick (mV) | blocks, schematic | -2.94 / 3.41 | -1.86 / 2.45 | -3.34 / 3.93 |  |
| clocked pulse's instant after the held pulse's peak (ps) | blocks, schematic | -0.6 | 0.3 | -0.8 |  |
| quiet-line level at the sampling instants, tap 2's held term taken out (mV) | blocks, schematic | -0.08 | 0.25 | -0.16 |  |
| clocked pulse h0 / h1 / h2, tap 2 held at the pulse's code (mV) | blocks, schematic | 135.5 / 9.2 / 0.1 | 144.8 / 16.1 / -3.5 | 114.0 / 8.8 / 4.0 |  |
| clocked pulse h0 / h1 with tap 2 at code 0 (mV) | blocks, schematic | 135.5 / 9.2 | 143.7 / 16.8 | 113.9 / 9.7 |  |
| h0 / h1 fitted on the lane's own samples, tap 2's term added back (mV) | lane, schematic | 136.9 / 8.0 | 143.6 / 13.0 | 115.2 / 9.0 |  |
| lane-fitted h1 against the pulse's (%) | lane, schematic | 13.1 | 19.1 | 1.9 | at most 10 (open at tt and ss) |
| clock phase skew, cko against cke (ps) | blocks, schematic | 0.03 | 0.03 | 0.03 | at most 2 |
| worst 20 to 80 % edge at the slicer clocks (ps) | blocks, schematic | 11.8 | 15.1 | 10.4 |  |
| clock duty cycle (%) | blocks, schematic | 51.1 | 50.8 | 51.3 | 50 ± 2 |
| sampling instant after the main cursor's peak in the lane, parabola over ±10 ps (ps) | lane, schematic | 1.1 | 0.4 | 1.8 | within ±2 |
| tap-1 loop, clock to the mux output, slowest change (ps) | lane, schematic | 22.7 | 28.7 | 18.3 | at most 62.5 |
| tap-1 loop slack, estimated / doubled wires, with tap 2 (ps) | lane, schematic | 39.8 / 38.2 | 33.8 / 31.6 | 44.2 / 43.1 | at least 6 at ss with doubled wires |
| what is left of tap 2's 40 ps decision time after the lane's slowest change, estimated / doubled wires (ps) | lane, schematic | 17.3 / 15.7 | 11.3 / 9.1 | 21.7 / 20.6 | above 0 |
| mux, decision to d / select after the clock edge to d (ps) | blocks, schematic | 13.5 / 23.9 | 18.6 / 30.5 | 10.8 / 19.8 | at most 20 from decision to d at ss |
| latest select after the clock edge that the mux's latch still holds (ps) | blocks, schematic | 46.3 | 43.0 | 48.7 |  |
| slicer memory, worst of six decision histories, estimated / doubled wires (mV) | blocks and lane, schematic | -0.03 / -0.03 | -0.09 / -0.22 | 0.03 / 0.03 | within ±0.5 (plan) |
| model eye on the lane's own bits and sampling instants, with the tap-2 term (mVppd) | lane, model | 234 | 257 | 194 |  |
| model eye against the transistors (%) | lane, model and schematic | 2.78 | 0.03 | 2.14 | at most 20 (row) |
| model voltage margin against the transistors (%) | lane, model and schematic | 1.83 | 0.24 | 2.26 | at most 20 (row) |
| CTLE gain from the pads at 8 GHz, which carries the input noise to the slicer input (dB) | blocks, schematic | 2.52 | 1.98 | 1.71 |  |
| model noise at the slicer input for 1 mV rms at the pad (mV rms) | blocks, model | 1.34 | 1.25 | 1.22 |  |
| estimated pre-FEC error rate, log10 (model, 1 mV rms at the pad, 0.02 UI rms, both phases; floor -20) | blocks, model | below -20 | below -20 | below -20 | at most -9 at ss (row) |
| voltage margin at the selected slicers at 1e-12, both phases, memory, kick and tap 2 in (mV, model) | blocks, model | 78.8 | 88.5 | 65.1 |  |
| the same without tap 2 / without the memory / without the kick's residual (mV, model) | blocks, model | 78.6 / 78.8 / 78.9 | 86.8 / 88.6 / 88.6 | 61.3 / 65.1 / 65.2 |  |
| voltage margin at 1e-15 (mV, model) | blocks, model | 73.9 | 82.4 | 61.2 |  |
| timing margin at 1e-12, sampling instant to the nearer edge (ps, model) | blocks, model | 16.1 | 16.4 | 15.9 |  |
| horizontal eye at 1e-12, early and late edge (ps, model) | blocks, model | 38.5 (-22.4, +16.1) | 40.0 (-23.6, +16.4) | 38.1 (-22.2, +15.9) |  |
| rms noise at the pad that brings the rate to 1e-12, 0.02 UI rms (mV, model) | blocks, model | 12.6 | 14.8 | 11.3 |  |
| the same at the slicer input (mV rms, model) | blocks, model | 16.8 | 18.5 | 13.8 |  |
| front-end noise at the CTLE output, 10 MHz to 40 GHz (mV rms, schematic noise analysis) | blocks, schematic noise analysis | 0.70 | 0.78 | 0.66 |  |
| front-end and gate-resistor noise at a data slicer's input pairs (mV rms, schematic noise analysis) | blocks, schematic noise analysis | 2.73 | 3.19 | 2.46 |  |
| voltage margin at 1e-12 with that noise added to the model's (mV, model) | blocks, model | 74.4 | 83.6 | 60.5 |  |
| estimated pre-FEC error rate with that noise, log10 (model; floor -20) | blocks, model | below -20 | below -20 | below -20 |  |
| slicer clock to q at 1 mV / 10 mV, decisions that repeat the one before, through the lane's clock buffer (ps) | blocks, schematic | 20.2 / 16.0 | 27.0 / 20.9 | 15.9 / 12.5 | at most 30 at 1 mV at ss with doubled wires, where it is 29.2 (plan) |
| the same on decisions that change q (ps) | blocks, schematic | 20.3 / 16.0 | 27.2 / 20.9 | 16.0 / 12.5 |  |
| repeated decisions that come out wrong at 1 mV / 10 mV, and history decisions of every kind (of 4 / 12 / 48) | blocks, schematic | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 (plan) |
| slicer sensitivity, the input whose repeated decision reaches the mux with 6 ps of the tap-1 loop left (mV) | blocks, schematic | 3.5e-06 | 0.016 | 1.8e-09 | 5 at ss (plan); 0.12 at ss with doubled wires |
| clocked pulse's largest cursor of its last six, 40 UI past the peak (LSB) | blocks, schematic | 0.080 | 0.096 | 0.065 | below 0.1 |
| tail beyond the run, continued by its decay (mV, model) | blocks, model | 3.0 | 3.1 | 2.7 |  |
| estimated post-FEC error rate, RS(528,514), log10 (model, from the pre-FEC floor, so a bound; the burst recursion overstates bursts where a long tail ties neighbouring bits, so it errs high) | blocks, model | below -137 | below -137 | below -137 | at most -15 (stretch) |
| training time, offset calibration to done (µs, logic on the model) | blocks, logic on the model | 12.0 | 14.0 | 10.2 | at most 100 (row) |
| trained tap-1 code / swept optimum, even phase (codes) | blocks, logic and model | 5 / 5 | 9 / 9 | 4 / 4 | within 1 (row) |
| swept optimum of the odd phase, duty error and skew included (codes) | blocks, model | 4 | 8 | 4 | within 1 of the trained code |
| swept optimum with 0.02 UI rms jitter integrated over the sampling instant (codes) | blocks, model | 3 | 6 | 3 |  |
| trained codes ep / em / op / om / err | blocks, logic on the model | 132 / 122 / 132 / 122 / 202 | 137 / 119 / 137 / 119 / 216 | 131 / 123 / 131 / 123 / 187 |  |
| DAC wait left after settling, latency and the sample's way to the word (ns) | blocks, schematic | 9.6 | 5.8 | 13.0 | above 0 |
| input common mode within 1 mV after power-up (ms) | blocks, schematic | 6.6 | 7.5 | 5.6 | within the 8.4 ms hold-off |
| worst slicer offset after trim, at the temperature and supply of calibration, 32 mismatch samples, transistors (mV) | mismatch, schematic | 1.91 | 1.91 | 2.28 | at most 10 (row) |
| h1 through the error slicer under mismatch, worst sample (LSB) | mismatch, schematic | 1.79 | 1.62 | 1.43 | within 1 (open) |
| error decisions against the input 4 ps before the sampling instant (mismatches) | lane, schematic | 0 | 0 | 0 | 0 |
| shift of the error threshold that explains its decisions best, lowest to highest (mV) | lane, schematic | -1.0 to 8.6 | -5.2 to 0.0 | -1.6 to 3.2 |  |
| error decisions of 1 on an even data bit of 0 (mismatches) | lane, schematic | 0 | 0 | 0 | 0 |
| pad offset over the compared bits (mV) | lane, schematic | -0.20 | -0.22 | -0.18 | within ±1 |

The logic's own benches carry no corner, and the flow times its own slow and fast corners of the kit's libraries
with a 5 % derate. The routed figures are of the extracted layout of the logic.

| figure | source | value | limit |
|---|---|---|---|
| failed checks, 30 cases and 568 checks around the lane model | logic bench, Icarus | 0 | 0 (row) |
| outputs unknown in reset and in every state up to RUN | reset test, Icarus | 0 | 0 (row) |
| multiple drivers, loops and latches | Yosys synthesis (make rtl) | none | none |
| registers, of them with an asynchronous reset | Yosys synthesis (make rtl) | 597, 92 | at most 600, 100 |
| route and antenna violations | flow bench, extracted layout | 0 | 0 (row) |
| worst setup / hold slack at the slow corner (ns) | flow bench, extracted layout | +0.096 / +0.034 | at least 0 (rows) |
| worst setup / hold slack at the fast corner (ns) | flow bench, extracted layout | +0.119 / +0.022 | at least 0 (rows) |
| registers reached by neither ck1g nor word_clk | flow bench, extracted layout | 0 | 0 |
| instances of the routed logic, fill and taps left out | flow bench | 6,698 | |
| CPU time of one flow run at one thread (s) | flow bench | 747 | at most 900 |

The crossed corners (slow and cold, fast and hot at 0.665 V, and typical with passives at ±15 %) were run apart from
CI, and doc/crossed_corners.md has their table. Every block meets its limit there except the calibration short's
off capacitance, which misses at the locked corners too. A run of 200 mismatch samples at tt,
also apart from CI, gives a worst offset after trim of 2.91 mV (doc/mismatch_200.md).

## Stress mode: the 24 dB trace

The stress mode runs the same slice through the project's board trace sized for 24 dB at 8 GHz (model/channel.py,
pads included), with the transmitter, the noise and jitter and the supply tone of the specification, the CTLE at
code_boost 3 and tap 2 trained. Its configuration, signoff/falrake_stress.toml, holds the locked rows of the stress
mode, and its ss corner carries doubled wire loads. Every figure below comes from the clean-clone CI run of ec94f73,
whose stress run ended SIGNOFF PASS with 11 of 11 items met (schematic; model figures with 1 mV rms at the pad and
0.02 UI rms of jitter; 127 compared bits a lane run).

| figure | source | tt | ss (wires ×2) | ff | limit or budget |
|---|---|---|---|---|---|
| PRBS7 bit errors over 127 compared bits | lane | 0 | 0 | 0 | 0, every corner (row) |
| inner eye at the selected data slicer (mVppd) | lane | 96.8 | 107.9 | 74.2 | at least 40, every corner (row) |
| voltage margin at the selected slicer (mV) | lane | 47.4 | 53.9 | 35.8 | stretch |
| supply tone on the die (mVpp) | lane | 24.2 | 25.0 | 24.7 | at least 20 (row) |
| energy per bit (pJ/bit) | lane | 0.126 | 0.105 | 0.162 | at most 0.6 at tt (row) |
| model eye / margin against the transistors (%) | lane | 1.83 / 1.92 | 2.79 / 3.07 | 1.27 / 1.92 | at most 20 (rows) |
| lane-fitted h1 against the pulse's (%) | lane | 0.7 | 4.0 | 4.2 | at most 10 |
| sampling instant after the main cursor's peak in the lane (ps) | lane | 3.6 | 3.0 | 3.9 | within ±2 (plan; open) |
| CTLE boost / DC gain at code 3 (dB) | blocks | 12.32 / -9.54 | 10.91 / -8.79 | 12.35 / -10.34 | |
| clocked pulse h-1 / h0 / h1 / h2 (mV) | blocks | 10.8 / 67.1 / 16.5 / 0.5 | 14.3 / 75.3 / 23.6 / 0.9 | 7.3 / 53.2 / 12.6 / 2.1 | |
| training time (µs, logic on the model) | blocks | 9.1 | 10.0 | 9.1 | at most 100 (row) |
| trained tap-1 code / swept optimum | blocks | 8 / 8 | 12 / 13 | 6 / 6 | within 1 (row) |
| trained tap-2 code / swept optimum | blocks | 1 / 0 | 1 / 1 | 2 / 2 | within 1 (row) |
| estimated pre-FEC error rate, log10 (model; floor -20) | blocks | below -20 | below -20 | below -20 | at most -12 (row) |
| estimated post-FEC error rate, log10 (model, a bound) | blocks | -111.0 | -88.6 | -98.9 | at most -15 (stretch) |
| voltage margin at 1e-12, tap 2 in / without tap 2 (mV, model) | blocks | 17.1 / 17.5 | 22.0 / 22.2 | 9.6 / 8.0 | printed (stretch) |
| voltage margin at 1e-15 (mV, model) | blocks | 13.5 | 17.8 | 6.9 | |
| timing margin at 1e-12 (ps, model) | blocks | 8.6 | 9.4 | 6.9 | |
| rms noise at the pad that brings the rate to 1e-12 (mV, model) | blocks | 4.16 | 5.33 | 3.00 | |

At code 3 the CTLE takes most of h2 itself, so tap 2 trains to codes 1 and 2 and adds 1.7 mV of margin at ff, the
corner with the least; at tt its code lies one step from the swept optimum of 0 and costs 0.4 mV. The lane's
sampling instant lies 3.0 to 3.9 ps after the main cursor's peak, where the plan asks for ±2 ps (0.4 to 1.8 ps on
the 14 dB channel). The clock sits on the held pulse's vertex, and the lane follows the clocked pulse's, which its
slicers' kick pulls 3.6 to 4.2 ps earlier at 24 dB against 1.0 to 2.1 ps at 14 dB
(doc/notes/stress_sampling_instant.md); the item stands in the pending list. The blocks bench of the stress mode runs lean: it leaves out the power-up,
tap 2's full-code, aperture and capacitance runs, the other boost settings and the mux's bisection, which the
specification's runs hold at the same corners.

![Stress-mode eye at ss](stress_eye_ss.png)

The sampled CTLE output in the stress mode's ss lane run (24 dB trace, code_boost 3, doubled wires) with the two
data slicer thresholds (bench/plot_eye.py, schematic, CI run of ec94f73).

![Stress-mode training trace](stress_training_trace.png)

The threshold codes and the tap-2 code against time while the logic in Icarus trains on the stress mode's tt model
(tb/plot_training.py, CI run of ec94f73); tap 2 starts when both levels have reversed and moves between -1 and 2
before the mean of its last 16 values, 1, is taken.

## Wire loads doubled

No analog block is drawn, so we judge the layout's effect by doubling every wire load (0.3 fF on each local net) at
every corner. Each corner has two columns, the estimated load (×1) and twice that (×2), and the change from one to
the other is what the wire estimate costs. The table comes from the clean-clone CI run of ec94f73 (`make wire_table`), with the CTLE at code_boost 0. The CTLE boost, the loop slack and the training time are the lane bench's own, which repeats the block runs at both
loads. The model's margins come from the blocks bench at the estimated wires and from the lane bench with doubled wires,
where the blocks bench holds only the CTLE, the DAC's settling, the power-up, the mux bench, the slicer's memory
and tap 2.
The mux figures come from the blocks bench where one runs and from the lane bench elsewhere (tt and ff with doubled
wires). The offsets come from the mismatch bench.

| figure | tt ×1 | tt ×2 | ss ×1 | ss ×2 | ff ×1 | ff ×2 |
|---|---|---|---|---|---|---|
| inner eye at the selected slicer (mVppd) | 241 | 241 | 256 | 257 | 199 | 199 |
| voltage margin at the selected slicer (mV) | 118 | 119 | 127 | 127 | 99 | 99 |
| bit errors over the compared bits | 0 | 0 | 0 | 0 | 0 | 0 |
| compared bits | 127 | 127 | 127 | 127 | 127 | 127 |
| CTLE boost at 8 GHz over DC (dB) | 8.7 | 8.7 | 8.1 | 8.1 | 8.2 | 8.2 |
| worst slicer offset after trim, at the temperature and supply of calibration, 32 mismatch samples, transistors (mV) | 1.91 | 2.03 | 1.91 | 1.84 | 2.28 | 1.97 |
| tap-1 loop slack, clock to q, mux and latch against 62.5 ps (ps) | 39.8 | 38.2 | 33.8 | 31.6 | 44.2 | 43.1 |
| energy (pJ/bit) | 0.125 | 0.129 | 0.102 | 0.105 | 0.162 | 0.166 |
| training time, logic on the model (µs) | 12.0 | 12.0 | 14.0 | 14.0 | 10.5 | 10.5 |
| trained tap-2 code | 1 | 0 | -3 | -3 | 4 | 4 |
| tap-2 step at code 8 (mV) | 1.18 | 1.18 | 1.18 | 1.18 | 1.00 | 1.00 |
| voltage margin at 1e-12, both phases (mV, model) | 78.9 | 78.7 | 88.7 | 88.4 | 65.2 | 65.4 |
| timing margin at 1e-12 (ps, model) | 16.1 | 15.9 | 16.5 | 16.4 | 15.9 | 15.9 |
| mux, decision to d (ps) | 13.5 | 15.3 | 18.6 | 21.4 | 10.8 | 12.0 |
| latest select after the clock edge that the mux holds (ps) | 46.3 | 44.1 | 43.0 | 41.1 | 48.7 | 47.0 |

The eye, the margins, the boost, the offsets and the energy move by a few percent at most. The model's margin at
1e-12 moves by 0.3 mV at most with doubled wires, and its timing margin by at most 0.2 ps. The trained tap-2 code
moves by one at tt and its step not at all. The tap-1 loop loses 1.1 to 2.2 ps of slack with doubled wires and keeps
31.6 ps at ss, where the plan asks for 6 ps: the mux's select reaches its branch enables through one gate, so a
select that lands just before the clock edge has set them before the slicer decides, and no inverter follows the
branch nodes (doc/notes/dfe_mux_select_path.md). The stress mode's own ss corner runs with doubled wires; its table
is in the section above.

## Plots

![Channel loss](channel_loss.png)

One leg of the board-trace channel model with its 150 fF pads, 14 dB of loss at 8 GHz (model/channel.py).

![Eye at ss](eye_ss.png)

The sampled CTLE output in the ss lane run with the two data slicer thresholds (bench/plot_eye.py, schematic).

![Bathtub at ss](bathtub_ss.png)

The model's voltage bathtub at the two selected slicers at ss, both phases, an estimate with 1 mV rms noise at the pad
(1.26 mV at the slicer input) and 0.02 UI rms jitter integrated over the sampling instant. Rates below the floor of
1e-20 are drawn at the floor.

![Margin against sampling phase at ss](margin_scan_ss.png)

The model's voltage margin at ss over ±20 ps of sampling phase, noise-free and at an estimated 1e-9.

![Timing bathtub at ss](timing_bathtub_ss.png)

The model's error rate at ss against a shift of both phases' sampling instants, at the trained thresholds, with the
same noise and jitter. The eye is 38.9 ps wide at 1e-12.

![Training trace](training_trace.png)

The five threshold codes and, below them, the tap-2 code against time while the logic in Icarus trains on the tt
lane model (tb/plot_training.py).

![Routed logic](logic_layout.png)

The logic after the stock OpenROAD flow, metal layers M1 to M7 (flow/plot_layout.py, from a flow run with the
committed settings).

The eye, bathtubs, margin scan and training trace come from the clean-clone sign-off run of c82aa97 (`make plots`),
whose figures are those of the tables above.

## Open items

The release bars were run after the last change to the circuits and benches, on a clean clone of ff99ecc alone on
8 cores
(`signoff run signoff/falrake.toml --release` and `signoff run signoff/falrake_stress.toml --release`, side by side).
The specification's run met 21 of 21 spec items and caught 4 of 4 faults, the stress mode's met 11 of 11 spec items,
and their last lines read `SIGNOFF PASS falrake: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt,
goals` and `SIGNOFF PASS falrake_stress: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals,
faults`. ff99ecc differs from ec94f73, the clean-clone CI run whose figures the stress-mode and wire-load tables
give, in its documents, the pending list and one retake loop that the lane and clock path runs now share, which
gave the same figures (the clean-clone CI run of ff99ecc printed the same lane figures at ss with doubled wires); the tables of the specification's mode above come
from the earlier run of 904dfca. Each item below stands in the pending list with its figure, under a key of the project's own that
no sign-off check reads. None is waived.

- Under mismatch, h1 measured through the error slicer's levels and applied to a data slicer of the same sample lands
  up to 1.79, 1.62 and 1.43 LSB away at tt, ss and ff (32 samples, schematic), against 1 LSB, since the slicer that
  forgets has no capacitors on its integration nodes (1.13, 0.91 and 1.06 LSB with them). Both pairs of a slicer share one tail, so the weight of a code
  no longer follows a tail, but it still follows the difference between the two pairs' thresholds by about 3 % for
  15 mV, and h1 is rounded to whole codes. No error slicer clips, since its level goes to the side of mid-scale away
  from its trim.
- On a decision at 1 mV that repeats the one before, the slicer's high output dips by up to 108 mV and a low one
  rises by up to 74 mV, because the output stage still conducts on the latch's common-mode plateau; the mux's d stays
  within 25 mV of its rail there (ss with doubled wires).
- When off, the calibration short loads each CTLE input with 6.2 fF at tt, where the plan allows 3 fF. Most of it is
  the source and drain junctions of its two 64-fin devices, since the cell gives 1.4 fF a side without junction areas.
- The h1 fitted on the lane's samples, with tap 2's term added back, lies 19.4 % from the clocked pulse's at ss
  and 13.3 % at tt, where 10 % is allowed (1.5 % at ff; clean-clone CI run of ec94f73). After a long run of equal bits the
  CTLE's tail devices at ss drop out of saturation (-162.6 mV of drain-source margin at -400 mV of input), so h1
  changes with the pattern. None of the ten recorded changes to the CTLE's vtt, tail and degeneration brought all
  three corners within 10 %.
- In the stress mode the lane's sampling instant lies 3.6, 3.0 and 3.9 ps after the main cursor's peak at tt, ss and
  ff, against the plan's ±2 ps (clean-clone CI run of ec94f73); every stress row is met. The clock sits on the held
  pulse's vertex, and the slicers' kick pulls the clocked pulse's, which the lane follows, 3.6 to 4.2 ps earlier at
  24 dB (doc/notes/stress_sampling_instant.md).
- The whole of `.ci/run` with both configurations took 214.6 CPU-minutes in the clean-clone CI run of ec94f73,
  against the 170 of the budget, in 31.7 minutes of wall time on 8 free cores; doc/notes/ci_run_time.md has the
  attempts.

The channel is the project's own board-trace model, and no compliance with any standard is claimed.
