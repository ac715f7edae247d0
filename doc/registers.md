# Registers

The logic has one register port on the word clock, in the style of APB with no wait states (pready is always 1). A
write takes effect on the word clock edge that ends its access phase (psel, penable and pwrite high). prdata follows
paddr combinationally, so it is valid in the setup phase as well as the access phase. Addresses are byte addresses of
32-bit registers, paddr[1:0] is ignored, and an address outside the table reads 0. Every register returns to its reset
value while rst is high.

Signed fields are two's complement. The levels L++ and L-+ and the terms h1 and level are held in 10 bits inside the
logic. The byte fields of ADAPT and CODE_ERR show them saturated to -128..127, and LEVELS gives the whole values.
prdata reads 0 while the logic is in reset. Bits above a field's width read 0 and ignore writes.

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0 | [0] start, write 1 to begin training from any state, reads 0<br>[1] override, the six codes come from OVERRIDE_CODES and OVERRIDE_ERR<br>[2] prbs_clear, write 1 to clear ERRORS, reads 0 |
| 0x04 | STATUS | ro | 0 | [0] done<br>[1] cal_fail<br>[2] clip<br>[3] timeout<br>[6:4] state<br>[10:8] state that timed out<br>[12] prbs_lock<br>[13] no_signal, adaptation found L++ below SIGNAL_MIN<br>[14] mirror, the error slicer adapts the levels below zero<br>[20:16] cal_fail by slicer: [20] ep, [19] em, [18] op, [17] om, [16] err |
| 0x08 | TRIMS | ro | 0 | [7:0] trim_ep, [15:8] trim_em, [23:16] trim_op, [31:24] trim_om, signed |
| 0x0C | ADAPT | ro | 0 | [7:0] trim_err, [15:8] h1, [23:16] level, [31:24] L-+, signed |
| 0x10 | CODES | ro | 0x80808080 | [7:0] code_ep, [15:8] code_em, [23:16] code_op, [31:24] code_om, as on the pins |
| 0x14 | CODE_ERR | ro | 0x00000080 | [7:0] code_err as on the pin, [15:8] L++ signed, [22:16] code_tap2 as on the pins |
| 0x18 | OVERRIDE_CODES | rw | 0x80808080 | [7:0] code_ep, [15:8] code_em, [23:16] code_op, [31:24] code_om |
| 0x1C | OVERRIDE_ERR | rw | 0x00000080 | [7:0] code_err, [14:8] code_tap2 |
| 0x20 | DAC_WAIT | rw | 10 | [4:0] words of DAC settling after every code change in calibration and adaptation |
| 0x24 | HOLD_SHIFT | rw | 22 | [4:0] HOLD lasts 2^HOLD_SHIFT words, at most 2^22 (8.4 ms) |
| 0x28 | TIMEOUT_QUIET | rw | 255 | [7:0] units of 256 words allowed in WAIT_QUIET |
| 0x2C | TIMEOUT_CAL | rw | 16 | [7:0] units of 256 words allowed in CAL |
| 0x30 | TIMEOUT_SIGNAL | rw | 128 | [7:0] units of 256 words allowed in WAIT_SIGNAL |
| 0x34 | TIMEOUT_ADAPT | rw | 128 | [7:0] units of 256 words allowed in ADAPT |
| 0x38 | SIGNAL_MIN | rw | 0x00800008 | [7:0] least L++ in codes, [23:16] steps before L++ is checked |
| 0x3C | TRAIN_WORDS | ro | 0 | [15:0] words from the entry into CAL to the entry into RUN |
| 0x40 | ERRORS | ro | 0 | [15:0] PRBS7 bit errors while locked, saturating |
| 0x44 | LEVELS | ro | 0 | [15:0] L++, [31:16] L-+, signed |
| 0x48 | ADAPT_STEPS | ro | 0 | [7:0] adaptation steps of both levels, saturating, [19:16] reversals of L++, [23:20] reversals of L-+, [27:24] reversals of tap 2 |
| 0x4C | BOOST | rw | 0 | [1:0] code_boost, CTLE degeneration as on the pins, 0 for the specification's 14 dB channel |

The state field reads 0 IDLE, 1 HOLD, 2 WAIT_QUIET, 3 CAL, 4 WAIT_SIGNAL, 5 ADAPT, 6 RUN and 7 STOP. Writing start
in any state clears done, cal_fail, clip, timeout, the trims and the levels, and starts again from HOLD. The flags are
otherwise sticky until the next start.

## Codes

Every threshold code is offset binary with 128 at zero threshold and 2 mV a code at the slicer input. Outside CAL the
threshold codes are the sums below, saturated to 0..255, where h1 and level are zero until adaptation moves them.

| pin | sum |
|---|---|
| code_ep, code_op | 128 + trim + h1 |
| code_em, code_om | 128 + trim - h1 |
| code_err, mirror 0 | 128 + trim_err + L++, or + L-+ while adaptation steps L-+ |
| code_err, mirror 1 | 128 + trim_err - L++, or - L-+ while adaptation steps L-+ |

The error slicer's level is placed on the side of mid-scale away from its trim, so that code_err lies no further
from 128 than the larger of the trim and the level. Calibration sets mirror when it ends with trim_err above 0, and
adaptation then counts the data and error decisions inverted. L++ and L-+ are then the magnitudes of the levels of
the patterns -1, -1 and +1, -1 of the previous and current bit, so h1, the level and tap 2 keep their signs and the
data slicers' sums do not change. mirror holds through ADAPT and RUN and is cleared by start and reset.

code_tap2 sets the tap-2 current in sign and magnitude: bit 6 is the sign and bits 5:0 the magnitude, so the tap
subtracts (1 - 2 x bit 6) x magnitude x the tap's step times d[n-2] from every slicer's sample. A positive h2 is
cancelled with bit 6 at 0. The code pins hold the tap's own state rather than a sum. Once adaptation has finished
they take the trained code, the mean of tap 2's window, on every word without an override, so releasing an override
restores it as it restores the threshold codes. Before the first training, and after a training that stopped, they
keep the value written by an override after the override ends. They read zero from the word after start until
calibration ends. With the selects forced during calibration, a live tap 2 would bring each slicer's own
decision back two UI later and make the calibration votes alternate.

In ADAPT and RUN a threshold sum outside 0..255 raises clip and stops training, and so does tap 2 at a magnitude of
63 while its votes keep pointing outward. The code pins, cal_short, sel_force and sel_value are registered, so they change one word after the
logic decides a new value.

code_boost sets the degeneration of the CTLE. Code 0 is the setting for the specification's 14 dB channel, and each
step above it adds degeneration for a longer channel, which raises the boost and lowers the DC gain. The host picks
the code for its channel and writes it once before training. The logic never changes it, because judging the boost
would take an eye monitor, which the slice does not have. The pins come straight from BOOST and change on the word
clock edge that ends the write. Start leaves them as they are, and rst returns them to 0.

## Training

Training begins when start is written. The trims hold at the temperature and supply of calibration, so the host
writes start again after either has moved. HOLD keeps calibration off for 2^HOLD_SHIFT words (8.4 ms at the default),
while the input common mode settles through the coupling capacitors. The sequencer then waits in WAIT_QUIET until
line_quiet is 1, calibrates the slicer offsets in CAL with cal_short on, waits in WAIT_SIGNAL until line_quiet is 0,
and adapts the two error-slicer levels and tap 2 in ADAPT. RUN follows with done high. line_quiet passes through two
flops on the word clock before the sequencer sees it.

After every code change the logic discards the words of DAC_WAIT, the DAC's settling alone, and four words more that
it counts itself for its code pins, the lane's 2:8 demultiplexer and the deserialiser. With the logic bench's line
model, a code step reaches every sample of data_word four words after the model's settling ends. The shortest
DAC_WAIT is therefore the DAC's settling time in words, and the default of 10 words is the 20 ns that the DAC is
allowed to settle to 0.5 LSB.

Calibration runs two passes of eight bisection steps and two checks. The first pass takes ep, op and the error
slicer together with both selects forced to the +h1 slicers, and the second takes em and om with the -h1 slicers
selected. Each step waits DAC_WAIT + 4 words after its code changes and then counts 64 votes a slicer in four words,
so a step takes DAC_WAIT + 9 words and the whole calibration 20 steps (380 words at the default DAC_WAIT).

Adaptation alternates one step of L++ with one of L-+, both starting at SIGNAL_MIN[7:0]. The first step of L++ is a
signal check: if most of its decisions are 0, the line carries no signal and adaptation ends at once with no_signal.
A step waits DAC_WAIT + 4 words after the code pins change, then counts the error decisions of whole words on even
samples whose current and previous bits match the level and whose next bit repeats the current one, until it has at
least 32, and moves the level up when more than half of them are 1. The next bit adds h-1 to the level, where a free
next bit would split the samples into two groups between which the votes balance anywhere. At an eighth of the even
samples per pattern this is about DAC_WAIT + 20 words a step. While
the levels step, h1 and the level are half the difference and half the sum of L++ and L-+, rounded to the nearer code
with ties away from zero.

Tap 2 steps once for each pair of level steps, at the end of the step of L-+. Over the same samples as the two level
steps it counts the error decisions that equal d[n-2], the even data bit two UI earlier, against those that differ,
and moves one code up when the first are more and down when they are fewer. It holds on a tie. Tap 2 starts from
zero once both levels have reversed direction, because while a level climbs every error decision is 1 and the count
follows the data alone. At a magnitude of 63 a count that points outward is carried into the next pair instead of
cleared, and tap 2 raises clip once the carried count reaches 64 votes outward. A count that turns inward steps tap 2
back, and a tie clears it. One outward pair at 63 therefore does not clip, since the dither reaches 63 when the
optimum is 62.

During ADAPT the far end should send a pattern longer than PRBS7 (the logic bench's line sends PRBS15), because
sign-sign adaptation over the 127 samples of PRBS7 settles where that finite set of votes balances. The checker stays
on PRBS7, so the far end returns to it once done is raised.

Once L++, L-+ and tap 2 have each reversed direction, their next 16 values, one a pair of steps, are summed in one
window. The window starts again while any of them has reversed fewer than 8 times. Adaptation ends once all three have
reversed 8 times, the window holds 16 pairs and at least the step count of SIGNAL_MIN[23:16] has been taken. From
that count on, an L++ below SIGNAL_MIN[7:0] ends it with no_signal.

When adaptation ends, L++ and L-+ take their means over the window, rounded half up, and tap 2 its mean rounded to
the nearer code with ties away from zero. h1 and the level are formed from the two sums of 16 values, as (sum of L++ -
sum of L-+) / 32 and (sum of L++ + sum of L-+) / 32, and rounded once to the nearer code with ties away from zero.
Halving the rounded means would round twice. Means of 80.5 and 41.625 codes, for example, give an h1 of 19 (19.44
codes), where the rounded means 81 and 42 would give 20.

## Time limits

Training from the entry into CAL to done may take at most 50,000 words (100 µs). When TRAIN_WORDS reaches 50,000
before RUN, training ends in STOP with timeout set and the state it was in kept in STATUS[10:8], even if adaptation
would have finished in the same word. Each waiting state, CAL and ADAPT also have a limit of their own.

- WAIT_QUIET, CAL, WAIT_SIGNAL and ADAPT end in STOP with timeout set once they have lasted their TIMEOUT register's
  count of 256-word units. The state they timed out in is kept in STATUS[10:8].
- no_signal also ends ADAPT in STOP with timeout set and STATUS[10:8] = 5.
- cal_fail and clip end training in STOP without a timeout.
- A count of 0 in any TIMEOUT register lasts one word.

The defaults allow 131 µs for WAIT_QUIET, 8.2 µs for calibration and 65.5 µs each for WAIT_SIGNAL and adaptation,
always within the limit of 100 µs on the whole training.

## Reset

Only the reset synchronisers, the word clock divider and the registers that drive outputs (the word, the six codes,
code_boost, cal_short, the selects and the five flags) take rst or its synchronised copy asynchronously, so that
every output is known before the word clock runs. The registers of the lanes take no reset, since they load on every
ck1g edge, and every other register is reset synchronously on the word clock while the synchronised reset is held for
two of its edges.
