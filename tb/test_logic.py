import json
import os
import re
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer

from tb.line import (CHECKED_PATTERN, MID_CODE, SLICERS, TAP2_MAGNITUDE, TAP2_SIGN, TOP_CODE, TRAINING_PATTERN, Line,
                     LineModel, load_model, prbs_words, tap2_signed)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# REGISTERS
CTRL = 0x00
STATUS = 0x04
TRIMS = 0x08
ADAPT = 0x0C
CODES = 0x10
CODE_ERR = 0x14
OVERRIDE_CODES = 0x18
OVERRIDE_ERR = 0x1C
DAC_WAIT = 0x20
HOLD_SHIFT = 0x24
TIMEOUT_QUIET = 0x28
TIMEOUT_CAL = 0x2C
TIMEOUT_SIGNAL = 0x30
TIMEOUT_ADAPT = 0x34
SIGNAL_MIN = 0x38
TRAIN_WORDS = 0x3C
ERRORS = 0x40
BOOST = 0x4C

START = 1
OVERRIDE = 2
PRBS_CLEAR = 4

IDLE, HOLD, WAIT_QUIET, CAL, WAIT_SIGNAL, ADAPTING, RUN, STOP = range(8)
STATE_NAMES = ("IDLE", "HOLD", "WAIT_QUIET", "CAL", "WAIT_SIGNAL", "ADAPT", "RUN", "STOP")

DEFAULTS = {DAC_WAIT: 10, HOLD_SHIFT: 22, TIMEOUT_QUIET: 255, TIMEOUT_CAL: 16, TIMEOUT_SIGNAL: 128, TIMEOUT_ADAPT: 128,
            SIGNAL_MIN: 128 << 16 | 8}
STATUS_NO_SIGNAL = 13
STATUS_MIRROR = 14
STATUS_CAL_FAIL = 16
CODE_TAP2_FIELD = 16
OVERRIDE_TAP2_FIELD = 8
CAL_FAIL_BITS = {"ep": 1 << 4, "em": 1 << 3, "op": 1 << 2, "om": 1 << 1, "err": 1 << 0}
TIMEOUT_UNIT = 256
TRAIN_LIMIT_WORDS = 50_000
# Words the logic waits for its pins, the lane and the deserialiser besides DAC_WAIT, as the RTL states it
LOGIC_LATENCY = int(re.search(r"localparam int LATENCY = (\d+);", (ROOT / "rtl" / "falrake_logic.sv").read_text())[1])

# BENCH TIMING
CK1G_PS = 1000
GROUP_PS = 500
WORD_NS = 2
RESET_NS = 20
FLAGS = ("done", "cal_fail", "clip", "timeout")

# The default hold-off of 8.4 ms is four million words, so every case writes a short HOLD_SHIFT before CTRL.start.
SHORT_HOLD_SHIFT = 5
SHORT_HOLD = 1 << SHORT_HOLD_SHIFT
LINK_DELAY_WORDS = 2
TRAINING_LIMIT_US = 100.0
TRAIN_BOUND_WORDS = 55_000
CAL_BOUND_WORDS = 4_000
ADAPT_BOUND_WORDS = 10_000
LOCK_BOUND_WORDS = 200
RUN_WORDS = 2_000
FLAG_SLACK_WORDS = 12
TRACE_WORDS = 16
VOTES = 64

# Cases on the sequence rather than the loops use a DAC that settles in 2 words and a DAC_WAIT of 8 to run faster.
FAST_SETTLE_WORDS = 2
FAST_DAC_WAIT = 8
DROP_WORDS = 16
NEVER_WORDS = 500
SHORT_TIMEOUTS = {TIMEOUT_QUIET: 1, TIMEOUT_CAL: 1, TIMEOUT_SIGNAL: 1, TIMEOUT_ADAPT: 1}
# The far end starts sending this many words after the entry into CAL, too late for adaptation to end in time.
LATE_SIGNAL_WORDS = 48_500


# CHECKS

class Checks:
    def __init__(self, case):
        self.case = case
        self.results = []
        self.prefix = ""               # names the training when a case trains more than once

    def check(self, name, passed, detail=""):
        name = self.prefix + name
        passed = bool(passed)
        self.results.append((name, passed, str(detail)))
        cocotb.log.info("%s %s: %s %s", self.case, name, "pass" if passed else "FAIL", detail)
        return passed

    def near(self, name, value, expected, tolerance):
        return self.check(name, value is not None and abs(value - expected) <= tolerance,
                          f"{value} against {expected:.2f} +- {tolerance:.2f}")

    def equal(self, name, value, expected):
        return self.check(name, value == expected, f"{value} against {expected}")

    def finish(self):
        failed = [name for name, passed, _ in self.results if not passed]
        path = os.environ.get("FALRAKE_LOGIC_RESULTS")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps({"case": self.case, "checks": len(self.results), "failed": failed}) + "\n")
        assert not failed, f"{self.case}: {', '.join(failed)}"


def case(function):
    async def run(dut):
        checks = Checks(function.__name__)
        bench = None
        try:
            bench = await function(dut, checks)
        except Exception as error:
            checks.check("runs to its end", False, repr(error))
        if bench is not None:
            checks.check("outputs known", bench.fault is None, bench.fault or "")
        checks.finish()
    run.__module__ = function.__module__
    run.__qualname__ = function.__qualname__
    return cocotb.test(name=function.__name__)(run)


def signed8(value):
    value &= 0xFF
    return value - 256 if value & 0x80 else value


def field(value, low, width=8):
    return (value >> low) & ((1 << width) - 1)


# BENCH

class WordStream:
    """Words straight onto d, in a loop, with one bit flipped on request."""

    def __init__(self, words):
        self.words = words
        self.index = 0
        self.flip = 0

    def __call__(self):
        word = self.words[self.index % len(self.words)] ^ self.flip
        self.flip = 0
        self.index += 1
        return word


class Bench:
    """Drives ck1g and the lane's d/e groups from the line model, and the APB port on the word clock.

    As the link layer, it has the far end send its training pattern from each start and PRBS7 from LINK_DELAY_WORDS
    after the logic raises done.
    """

    def __init__(self, dut, model, seed, training_pattern=TRAINING_PATTERN):
        self.dut = dut
        self.line = Line(model, seed=seed, training_pattern=training_pattern)
        self.codes_in = (dut.code_ep, dut.code_em, dut.code_op, dut.code_om, dut.code_err)
        self.source = None
        self.words = 0
        self.code_log = []
        self.tap2_log = []
        self.short_log = []
        self.raised = {}
        self.fault = None

    async def begin(self):
        dut = self.dut
        dut.rst.value = 1
        dut.d.value = 0
        dut.e.value = 0
        dut.line_quiet.value = 1
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        Clock(dut.ck1g, CK1G_PS, unit="ps", impl="gpi").start()
        cocotb.start_soon(self._drive())
        for name in FLAGS:
            cocotb.start_soon(self._watch(name))
        cocotb.start_soon(self._far_end())
        await Timer(RESET_NS, unit="ns")
        dut.rst.value = 0
        await ClockCycles(dut.word_clk, 8)
        return self

    # LANE
    def _read(self, signal, name):
        try:
            return int(signal.value)
        except ValueError:
            if self.fault is None:
                self.fault = f"{name} reads {signal.value} at word {self.words}"
            return 0

    def _next_word(self):
        if self.source is not None:
            word = self.source()
            return [((word >> (8 * group)) & 0xFF, 0) for group in range(4)]
        dut = self.dut
        codes = tuple(self._read(signal, name) for signal, name in zip(self.codes_in, SLICERS))
        tap2 = self._read(dut.code_tap2, "code_tap2")
        short = self._read(dut.cal_short, "cal_short")
        self.code_log.append(codes)
        self.tap2_log.append(tap2)
        self.short_log.append(short)
        return self.line.word(codes, self._read(dut.sel_force, "sel_force"), self._read(dut.sel_value, "sel_value"),
                              short, tap2)

    async def _drive(self):
        # Groups change midway between ck1g edges, so each edge sits in the middle of its group.
        data, errors = self.dut.d, self.dut.e
        group = Timer(GROUP_PS, unit="ps")
        await Timer(GROUP_PS // 2, unit="ps")
        while True:
            for d, e in self._next_word():
                data.value = d
                errors.value = e
                await group
            self.words += 1

    async def _watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await RisingEdge(signal)
            self.raised[name] = self.words

    async def _far_end(self):
        while True:
            await RisingEdge(self.dut.done)
            await ClockCycles(self.dut.word_clk, LINK_DELAY_WORDS)
            self.line.training = False

    def link(self, sending, quiet):
        self.line.sending = sending
        self.dut.line_quiet.value = quiet

    # APB
    async def write(self, address, value):
        dut = self.dut
        await RisingEdge(dut.word_clk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.penable.value = 0
        dut.paddr.value = address
        dut.pwdata.value = value
        await RisingEdge(dut.word_clk)
        dut.penable.value = 1
        await RisingEdge(dut.word_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.word_clk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.penable.value = 0
        dut.paddr.value = address
        await RisingEdge(dut.word_clk)
        dut.penable.value = 1
        await FallingEdge(dut.word_clk)
        value = int(dut.prdata.value)
        await RisingEdge(dut.word_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        return value

    async def state(self):
        return field(await self.read(STATUS), 4, 4)

    async def wait_state(self, wanted, bound):
        """First state in wanted seen by polling STATUS, and the word it was seen at; None after bound polls."""
        for _ in range(bound):
            state = await self.state()
            if state in wanted:
                return state, self.words
        return None, self.words

    # FLAGS
    def flags(self):
        return {name: self._read(getattr(self.dut, name), name) for name in FLAGS}

    def level(self, name):
        return self._read(getattr(self.dut, name), name)

    async def wait_for(self, bound, names=FLAGS, level=1):
        """Words until one of the named outputs is at level, or None after bound words."""
        start = self.words
        if not any(self.level(name) == level for name in names):
            edge = RisingEdge if level else FallingEdge
            await First(*(edge(getattr(self.dut, name)) for name in names), ClockCycles(self.dut.word_clk, bound))
        reached = any(self.level(name) == level for name in names)
        return self.words - start if reached else None

    async def words_pass(self, count):
        await ClockCycles(self.dut.word_clk, count)


# SEQUENCES

async def start(bench, registers=()):
    for address, value in ((HOLD_SHIFT, SHORT_HOLD_SHIFT), *registers):
        await bench.write(address, value)
    bench.line.training = True
    await bench.write(CTRL, START)
    return bench.words


async def link_after_calibration(bench, sending=True, quiet=0):
    """The link layer keeps the line quiet until the logic waits for a signal, then the far end sends."""
    state, _ = await bench.wait_state({WAIT_SIGNAL, STOP}, CAL_BOUND_WORDS // 4)
    if state == WAIT_SIGNAL:
        bench.line.sending = sending
        await bench.words_pass(LINK_DELAY_WORDS)
        bench.dut.line_quiet.value = quiet
    return state


async def results(bench):
    status = await bench.read(STATUS)
    trims = await bench.read(TRIMS)
    adapt = await bench.read(ADAPT)
    code_err = await bench.read(CODE_ERR)
    return {
        "mirror": field(status, STATUS_MIRROR, 1),
        "trims": {name: signed8(field(trims, 8 * index)) for index, name in enumerate(SLICERS[:4])}
        | {"err": signed8(field(adapt, 0))},
        "h1": signed8(field(adapt, 8)),
        "level": signed8(field(adapt, 16)),
        "l_minus_plus": signed8(field(adapt, 24)),
        "l_plus_plus": signed8(field(code_err, 8)),
        "code_tap2": field(code_err, CODE_TAP2_FIELD, 7),
        "tap2": tap2_signed(field(code_err, CODE_TAP2_FIELD, 7)),
        "codes": dict(zip(SLICERS, bench.code_log[-1] if bench.code_log else (None,) * 5)),
        "train_words": await bench.read(TRAIN_WORDS),
    }


async def stop_checks(bench, checks, flag, timed_out=None):
    """The sequencer stops in STOP with only the expected flag, and stays there."""
    flags = bench.flags()
    for name in FLAGS:
        checks.equal(f"{name} at the end", flags[name], int(name == flag))
    status = await bench.read(STATUS)
    checks.equal("stops in STOP", STATE_NAMES[field(status, 4, 4)], "STOP")
    if timed_out is not None:
        checks.equal("state that timed out", STATE_NAMES[field(status, 8, 4)], STATE_NAMES[timed_out])
    await bench.words_pass(64)
    checks.equal("still in STOP 64 words on", STATE_NAMES[await bench.state()], "STOP")
    checks.equal("no done 64 words on", bench.flags()["done"], 0)


def trim_tolerance(model):
    """1 LSB, plus three sigma of the input at which a 64-vote majority still turns either way.

    Bisection keeps the highest code whose majority says the threshold is below the input, so noise-free it ends
    up to 1 LSB below the ideal trim. Noise blurs that edge by about 3 sqrt(2 pi) sigma / (2 sqrt(64)), a quarter
    LSB at 1 mV rms, and a trim 1.02 LSB away is then as right as one 0.98 away.
    """
    edge = 3.0 * np.sqrt(2.0 * np.pi) * model.noise_rms / (2.0 * np.sqrt(VOTES))
    return 1.0 + edge / model.lsb


def model_with(corner, **changes):
    fields = json.loads((CASES / f"model_{corner}.json").read_text())
    for name, value in changes.items():
        if name in fields["offsets_v"]:
            fields["offsets_v"][name] = value
        else:
            fields[name] = value
    return LineModel.from_dict(fields)


# TRAINING

async def traced_training(bench, trace):
    """The link layer's sequence with a trace row every TRACE_WORDS words; the state seen at the link, and the words."""
    seen = None
    for _ in range(TRAIN_BOUND_WORDS // TRACE_WORDS):
        mark = bench.words
        state = await bench.state()
        adapt = await bench.read(ADAPT)
        code_err = await bench.read(CODE_ERR)
        trace.append([mark, STATE_NAMES[state], *bench.code_log[-1], signed8(field(adapt, 8)),
                      signed8(field(code_err, 8)), signed8(field(adapt, 24)),
                      tap2_signed(field(code_err, CODE_TAP2_FIELD, 7))])
        if seen is None and state in (WAIT_SIGNAL, STOP):
            seen = state
            bench.line.sending = state == WAIT_SIGNAL
            await bench.words_pass(LINK_DELAY_WORDS)
            bench.dut.line_quiet.value = int(state != WAIT_SIGNAL)
        if await bench.wait_for(max(1, TRACE_WORDS - (bench.words - mark))) is not None:
            return seen, bench.words
    return seen, None


async def train(bench, checks, trace=None):
    """Trains with the link sequenced as in the field, checks the outcome, and returns what the registers read."""
    model = bench.line.model
    started = await start(bench)
    bench.link(sending=False, quiet=1)
    status = await bench.read(STATUS)
    checks.equal("HOLD after start", STATE_NAMES[field(status, 4, 4)], "HOLD")
    checks.equal("mirror cleared by start", field(status, STATUS_MIRROR, 1), 0)
    if trace is None:
        state = await link_after_calibration(bench)
        waited = await bench.wait_for(TRAIN_BOUND_WORDS)
    else:
        state, waited = await traced_training(bench, trace)
    checks.equal("calibration reaches WAIT_SIGNAL", STATE_NAMES[state] if state is not None else None, "WAIT_SIGNAL")
    finished = bench.raised.get("done", bench.words)
    flags = bench.flags()
    checks.check("training ends within bound", waited is not None, f"{finished - started} words")
    checks.equal("done", flags["done"], 1)
    checks.equal("no flag", [name for name in FLAGS[1:] if flags[name]], [])
    checks.equal("state RUN", STATE_NAMES[await bench.state()], "RUN")

    found = await results(bench)
    for name in SLICERS:
        checks.near(f"trim_{name} against its offset", found["trims"][name], model.expected_trim(name),
                    trim_tolerance(model))
    optimum, margin = model.optimum_h1()
    checks.near("h1 within 1 LSB of the swept optimum", found["h1"], optimum, 1)
    checks.near("tap 2 within 1 code of the zero-forcing optimum", found["tap2"], model.optimum_tap2(), 1)
    checks.equal("code_tap2 pins against CODE_ERR", bench.tap2_log[-1] if bench.tap2_log else None,
                 found["code_tap2"])

    # error slicer side
    trim_err = found["trims"]["err"]
    checks.equal("mirror set exactly where trim_err is above 0", found["mirror"], int(trim_err > 0))
    side = -1 if found["mirror"] else 1
    checks.equal("code_err on the side away from the trim", found["codes"]["err"],
                 MID_CODE + trim_err + side * found["l_plus_plus"])
    train_words = found["train_words"]
    checks.check("training within 100 us", 0 < train_words * WORD_NS * 1e-3 <= TRAINING_LIMIT_US,
                 f"{train_words} words")
    checks.near("TRAIN_WORDS against the words counted", train_words, finished - started - SHORT_HOLD,
                FLAG_SLACK_WORDS)
    found.update(done=flags["done"], flags=flags, optimum_h1=optimum, optimum_margin_v=margin,
                 optimum_tap2=model.optimum_tap2(), training_us=train_words * WORD_NS * 1e-3)
    return found


async def run_checks(bench, checks):
    """In RUN the PRBS checker locks and counts no error over RUN_WORDS words."""
    checks.check("PRBS lock after done", await bench.wait_for(LOCK_BOUND_WORDS, ("prbs_lock",)) is not None)
    before = await bench.read(ERRORS)
    dropped = await bench.wait_for(RUN_WORDS, ("prbs_lock",), level=0)
    checks.check(f"lock held over {RUN_WORDS} words", dropped is None, f"dropped after {dropped} words")
    checks.equal(f"errors over {RUN_WORDS} words", await bench.read(ERRORS) - before, 0)


async def training_case(dut, checks, corner, seed, training_pattern=TRAINING_PATTERN):
    bench = await Bench(dut, load_model(CASES / f"model_{corner}.json"), seed, training_pattern).begin()
    await train(bench, checks)
    await run_checks(bench, checks)
    return bench


@case
async def training_tt(dut, checks):
    # A far end that sends PRBS7 throughout, as the logic must still train on one
    return await training_case(dut, checks, "tt", 11, CHECKED_PATTERN)


@case
async def training_ss(dut, checks):
    return await training_case(dut, checks, "ss", 12)


@case
async def training_ff(dut, checks):
    return await training_case(dut, checks, "ff", 13)


# TAP 2

MODEL_24DB = CASES / "model_tt_24db.json"
# h2 of 60 mV needs 70 codes of 0.9 mV with a residue of 0.05. The eye of the tt pulse stays open with tap 2 anywhere
# from 0 to 63 codes.
OUT_OF_RANGE_H2_V = 0.060
# A code of 40 left on the pins is 36 mV of tap 2, far beyond the 4-code checks of calibration.
LEFT_TAP2 = 40
# h2 whose zero-forcing code lies within the range but so near its end that the dither reaches code 63
INSIDE_ZERO_FORCING = 62.4
# An error-slicer scan in RUN overrides the error code and holds tap 2 at zero.
SCAN_ERROR_CODE = 200


@case
async def tap2_24db(dut, checks):
    # The optimum is 12 codes (h2 10.5 mV).
    bench = await Bench(dut, load_model(MODEL_24DB), 14).begin()
    await train(bench, checks)
    await run_checks(bench, checks)
    return bench


@case
async def tap2_without_h2(dut, checks):
    model = load_model(MODEL_24DB)
    cursors = model.cursors.copy()
    cursors[model.pre + 2] = 0.0
    bench = await Bench(dut, model_with("tt_24db", cursors_v=list(cursors)), 15).begin()
    checks.equal("zero-forcing optimum", bench.line.model.optimum_tap2(), 0)
    await train(bench, checks)
    await run_checks(bench, checks)
    return bench


async def tap2_clip_case(dut, checks, h2, seed):
    model = load_model(CASES / "model_tt.json")
    cursors = model.cursors.copy()
    cursors[model.pre + 2] = h2
    model = model_with("tt", cursors_v=list(cursors), dac_settle_words=FAST_SETTLE_WORDS)
    checks.check("h2 needs more than 63 codes", abs(model.tap2_zero_forcing()) > TAP2_MAGNITUDE + 0.5,
                 f"{model.tap2_zero_forcing():.1f} codes")
    bench = await Bench(dut, model, seed).begin()
    await start(bench, ((DAC_WAIT, FAST_DAC_WAIT),))
    state = await link_after_calibration(bench)
    checks.equal("calibration reaches WAIT_SIGNAL", STATE_NAMES[state] if state is not None else None, "WAIT_SIGNAL")
    adapting = len(bench.tap2_log)
    waited = await bench.wait_for(ADAPT_BOUND_WORDS)
    clipped = len(bench.tap2_log)
    checks.check("clip within bound", waited is not None and bench.flags()["clip"], f"{waited} words")
    checks.check("never done", "done" not in bench.raised, f"done at word {bench.raised.get('done')}")
    await stop_checks(bench, checks, "clip")

    # The clip comes from tap 2 at its end, with every threshold code inside its range.
    end = (TAP2_SIGN if h2 < 0 else 0) | TAP2_MAGNITUDE
    codes = [tap2_signed(pins) for pins in bench.tap2_log[adapting:]]
    checks.equal("code_tap2 at the end it clips at", hex(bench.tap2_log[-1]), hex(end))
    jumps = [later - earlier for earlier, later in zip(codes, codes[1:]) if abs(later - earlier) > 1]
    checks.check("tap 2 moves one code at a time", not jumps, f"{jumps[:4]}")
    checks.check("threshold codes inside 0 to 255", all(0 < code < TOP_CODE for code in bench.code_log[clipped - 1]),
                 f"{bench.code_log[clipped - 1]}")
    held = set(bench.tap2_log[clipped + 2:])
    checks.check("code_tap2 stays after clip", held == {end}, f"{sorted(held)}")
    return bench


@case
async def tap2_clip_above(dut, checks):
    return await tap2_clip_case(dut, checks, OUT_OF_RANGE_H2_V, 17)


@case
async def tap2_clip_below(dut, checks):
    return await tap2_clip_case(dut, checks, -OUT_OF_RANGE_H2_V, 18)


async def tap2_near_end_case(dut, checks, seed):
    model = load_model(CASES / "model_tt.json")
    cursors = model.cursors.copy()
    magnitudes = np.concatenate([[0], model.tap2_codes])
    terms = np.concatenate([[0.0], model.tap2_terms])
    cursors[model.pre + 2] = (1.0 - model.tap2_residue) * np.interp(INSIDE_ZERO_FORCING, magnitudes, terms)
    bench = await Bench(dut, model_with("tt", cursors_v=list(cursors)), seed).begin()
    checks.near("zero-forcing code", bench.line.model.tap2_zero_forcing(), INSIDE_ZERO_FORCING, 0.01)
    found = await train(bench, checks)
    checks.check("tap 2 ends at 62 or 63", found["tap2"] in (TAP2_MAGNITUDE - 1, TAP2_MAGNITUDE), f"{found['tap2']}")
    checks.check("never clip", "clip" not in bench.raised, f"clip at word {bench.raised.get('clip')}")
    return bench


@case
async def tap2_near_end(dut, checks):
    return await tap2_near_end_case(dut, checks, 19)


@case
async def tap2_override_release(dut, checks):
    # An error-slicer scan in RUN: the thresholds stay, the error code moves and tap 2 is held at zero. Releasing the
    # override must bring back every trained code, tap 2's among them.
    bench = await Bench(dut, load_model(MODEL_24DB), 20).begin()
    found = await train(bench, checks)
    checks.check("tap 2 trained away from zero", found["tap2"] != 0, f"{found['tap2']}")
    trained = {name: bench.level(f"code_{name}") for name in (*SLICERS, "tap2")}

    await bench.write(OVERRIDE_CODES, await bench.read(CODES))
    await bench.write(OVERRIDE_ERR, SCAN_ERROR_CODE)
    await bench.write(CTRL, OVERRIDE)
    await bench.words_pass(2)
    checks.equal("code_err under the override", bench.level("code_err"), SCAN_ERROR_CODE)
    checks.equal("code_tap2 under the override", bench.level("code_tap2"), 0)
    checks.equal("CODE_ERR's tap-2 field under the override", field(await bench.read(CODE_ERR), CODE_TAP2_FIELD, 7), 0)

    await bench.write(CTRL, 0)
    await bench.words_pass(2)
    released = {name: bench.level(f"code_{name}") for name in (*SLICERS, "tap2")}
    checks.equal("codes after the release", released, trained)
    checks.equal("CODE_ERR's tap-2 field after the release", field(await bench.read(CODE_ERR), CODE_TAP2_FIELD, 7),
                 found["code_tap2"])
    checks.equal("still RUN", STATE_NAMES[await bench.state()], "RUN")
    checks.equal("flags after the release", bench.flags(), {"done": 1, "cal_fail": 0, "clip": 0, "timeout": 0})
    return bench


@case
async def tap2_retrain(dut, checks):
    # An override leaves a large tap-2 code on the pins, and the start that begins training also ends the override.
    # The code must read zero on every word of calibration, which then finds the trims as on a plain start.
    bench = await Bench(dut, load_model(CASES / "model_tt.json"), 16).begin()
    await bench.write(OVERRIDE_ERR, LEFT_TAP2 << OVERRIDE_TAP2_FIELD | MID_CODE)
    await bench.write(CTRL, OVERRIDE)
    await bench.words_pass(2)
    checks.equal("code_tap2 left by the override", bench.level("code_tap2"), LEFT_TAP2)
    await bench.write(CTRL, 0)
    await bench.words_pass(2)
    checks.equal("code_tap2 kept after the override", bench.level("code_tap2"), LEFT_TAP2)
    marked = len(bench.tap2_log)
    await train(bench, checks)
    calibration = [tap2 for tap2, short in zip(bench.tap2_log[marked:], bench.short_log[marked:]) if short]
    checks.check("calibration seen", len(calibration) > 0, f"{len(calibration)} words")
    checks.check("code_tap2 zero through calibration", set(calibration) == {0}, f"{sorted(set(calibration))}")
    await run_checks(bench, checks)
    return bench


# CALIBRATION THAT CANNOT SUCCEED

async def calibration_fails(dut, checks, model, seed, sending, failed):
    bench = await Bench(dut, model, seed).begin()
    bench.link(sending=sending, quiet=1)
    await start(bench)
    waited = await bench.wait_for(CAL_BOUND_WORDS)
    checks.check("cal_fail within bound", waited is not None and bench.flags()["cal_fail"], f"{waited} words")
    bits = field(await bench.read(STATUS), STATUS_CAL_FAIL, len(SLICERS))
    expected = sum(CAL_FAIL_BITS[name] for name in failed)
    checks.equal("slicers that failed", [name for name in SLICERS if bits & CAL_FAIL_BITS[name]], list(failed))
    checks.equal("STATUS fail bits", bin(bits), bin(expected))
    await stop_checks(bench, checks, "cal_fail")
    return bench


@case
async def cal_offset_out_of_range(dut, checks):
    # The offset adds to the threshold in the model, so +300 mV on om asks for a trim of -148 codes.
    return await calibration_fails(dut, checks, model_with("tt", om=0.300), 21, sending=False, failed=("om",))


@case
async def cal_with_data(dut, checks):
    # The link reports a quiet line while the far end sends, and the short leaves 80 % of the swing at the slicers.
    # Every slicer then sees votes near one half at and around its final code.
    return await calibration_fails(dut, checks, model_with("tt"), 22, sending=True, failed=SLICERS)


# ADAPTATION WITHOUT A SIGNAL

async def quiet_line_case(dut, checks, model, mirror, seed):
    bench = await Bench(dut, model, seed).begin()
    await start(bench, ((DAC_WAIT, FAST_DAC_WAIT),))
    state = await link_after_calibration(bench, sending=False, quiet=0)
    checks.equal("calibration reaches WAIT_SIGNAL", STATE_NAMES[state] if state is not None else None, "WAIT_SIGNAL")
    waited = await bench.wait_for(ADAPT_BOUND_WORDS)
    checks.check("timeout long before the ADAPT time-out", waited is not None and bench.flags()["timeout"],
                 f"{waited} words")
    status = await bench.read(STATUS)
    checks.equal("no_signal", field(status, STATUS_NO_SIGNAL, 1), 1)
    checks.equal("mirror", field(status, STATUS_MIRROR, 1), mirror)
    await stop_checks(bench, checks, "timeout", ADAPTING)
    return bench


@case
async def adapt_on_quiet_line(dut, checks):
    # The tt line model's error slicer asks for a trim of +2 codes.
    return await quiet_line_case(dut, checks, model_with("tt", dac_settle_words=FAST_SETTLE_WORDS), 1, 23)


@case
async def adapt_on_quiet_line_trim_below(dut, checks):
    model = model_with("tt", err=0.010, dac_settle_words=FAST_SETTLE_WORDS)
    return await quiet_line_case(dut, checks, model, 0, 30)


# ERROR CODE SATURATION

# With the tt pulse scaled by 3, L++ would settle near 215 codes. An error slicer trim of 39 codes then leaves it out
# of reach on either side of mid-scale (128 + 39 - 215 and 128 - 39 + 215), so the mirrored patterns clip as well.
CLIP_PULSE_SCALE = 3.0


async def clip_case(dut, checks, offset, mirror, seed):
    cursors = load_model(CASES / "model_tt.json").cursors
    model = model_with("tt", err=offset, cursors_v=list(CLIP_PULSE_SCALE * cursors),
                       dac_settle_words=FAST_SETTLE_WORDS)
    bench = await Bench(dut, model, seed).begin()
    await start(bench, ((DAC_WAIT, FAST_DAC_WAIT),))
    state = await link_after_calibration(bench)
    checks.equal("calibration reaches WAIT_SIGNAL", STATE_NAMES[state] if state is not None else None, "WAIT_SIGNAL")
    adapting = len(bench.code_log)
    waited = await bench.wait_for(ADAPT_BOUND_WORDS)
    clipped = len(bench.code_log)
    checks.check("clip within bound", waited is not None and bench.flags()["clip"], f"{waited} words")
    trim = signed8(field(await bench.read(ADAPT), 0))
    checks.near("trim_err against its offset", trim, model.expected_trim("err"), trim_tolerance(model))
    checks.equal("mirror", field(await bench.read(STATUS), STATUS_MIRROR, 1), mirror)
    await stop_checks(bench, checks, "clip")

    # Before adaptation code_err sits at 128 + trim, and from there it may only move towards the end it clips at.
    error_codes = [codes[4] for codes in bench.code_log[adapting:]]
    entry = MID_CODE + trim
    end = 0 if mirror else TOP_CODE
    reached = min(error_codes) if mirror else max(error_codes)
    checks.equal(f"code_err reaches {end}", reached, end)
    if mirror:
        checks.check("code_err never wraps", max(error_codes) <= entry, f"highest {max(error_codes)}, entry {entry}")
    else:
        checks.check("code_err never wraps", min(error_codes) >= entry, f"lowest {min(error_codes)}, entry {entry}")
    held = [codes[4] for codes in bench.code_log[clipped + 2:]]
    checks.check(f"code_err stays {end} after clip", held and set(held) == {end}, f"{sorted(set(held))}")
    return bench


@case
async def error_code_clip(dut, checks):
    # The offset adds to the threshold in the model, so -80 mV on the error slicer asks for a trim of +39 codes.
    return await clip_case(dut, checks, -0.080, mirror=1, seed=24)


@case
async def error_code_clip_trim_below(dut, checks):
    return await clip_case(dut, checks, 0.080, mirror=0, seed=26)


# ERROR LEVEL SIDE

# The ss pulse puts L++ near 85 codes, so an error slicer trimmed 60 codes from mid-scale passes code 255 or code 0
# where its level lies on the same side as the trim. Each case compares with a trim of 2 codes on the same side of
# mid-scale. On PRBS7 the two sides' pattern medians differ (h1 near 9 codes against 8 at ss), so a reference on
# the other side would not agree to 1 LSB.
SIDE_TRIM_CODES = 60
NEAR_TRIM_CODES = 2


def error_offset(model, trim):
    """Error slicer offset that asks for the given trim on the model's line."""
    return model.quiet_offset - float(model.threshold(MID_CODE + trim))


async def error_level_side(dut, checks, trim, seed):
    sign = 1 if trim > 0 else -1
    near = model_with("ss", err=error_offset(model_with("ss"), sign * NEAR_TRIM_CODES))
    bench = await Bench(dut, near, seed).begin()
    checks.prefix = f"trim {sign * NEAR_TRIM_CODES:+d}: "
    reference = await train(bench, checks)

    bench.line.model = model_with("ss", err=error_offset(near, trim))
    bench.raised.clear()
    checks.prefix = f"trim {trim:+d}: "
    found = await train(bench, checks)
    await run_checks(bench, checks)
    checks.prefix = ""

    mirror = int(trim > 0)
    checks.equal(f"mirror at trim {sign * NEAR_TRIM_CODES:+d}", reference["mirror"], mirror)
    checks.equal(f"mirror at trim {trim:+d}", found["mirror"], mirror)
    side = -1 if mirror else 1
    level = found["l_plus_plus"]
    other = MID_CODE + found["trims"]["err"] - side * level
    checks.check("the other side leaves 0 to 255", not 0 <= other <= TOP_CODE, f"{other}")
    checks.near("code_err against 128 + trim with the level near mid-scale", found["codes"]["err"],
                MID_CODE + found["trims"]["err"] + side * reference["l_plus_plus"], 1)
    checks.near("L++ against the one near mid-scale", level, reference["l_plus_plus"], 1)
    checks.near("h1 against the one near mid-scale", found["h1"], reference["h1"], 1)
    for name in SLICERS[:4]:
        checks.near(f"code_{name} against the one near mid-scale", found["codes"][name], reference["codes"][name], 1)
    return bench


@case
async def error_level_above_mid(dut, checks):
    return await error_level_side(dut, checks, SIDE_TRIM_CODES, 27)


@case
async def error_level_below_mid(dut, checks):
    return await error_level_side(dut, checks, -SIDE_TRIM_CODES, 28)


@case
async def mirror_threshold(dut, checks):
    # Without noise, bisection ends at the highest code below the input, so an ideal trim half a code above a whole
    # one ends on that whole code. Trims of -1, 0 and +1 then straddle the point where mirror turns on.
    model = model_with("tt", noise_v_rms=0.0, dac_settle_words=FAST_SETTLE_WORDS)
    bench = await Bench(dut, model, 29).begin()
    bench.link(sending=False, quiet=1)
    for trim, mirror in ((1, 1), (0, 0), (-1, 0)):
        bench.line.model = model_with("tt", noise_v_rms=0.0, dac_settle_words=FAST_SETTLE_WORDS,
                                      err=error_offset(model, trim + 0.5))
        state, trims = await calibrated_trims(bench, FAST_DAC_WAIT)
        checks.equal(f"calibration for trim {trim:+d} reaches WAIT_SIGNAL", state, "WAIT_SIGNAL")
        checks.equal(f"trim_err for trim {trim:+d}", trims["err"], trim)
        checks.equal(f"mirror for trim {trim:+d}", field(await bench.read(STATUS), STATUS_MIRROR, 1), mirror)
    return bench


# PRBS CHECKER

@case
async def prbs_checker(dut, checks):
    # The checks are on words fed straight to d once the logic runs.
    bench = await Bench(dut, model_with("tt", dac_settle_words=FAST_SETTLE_WORDS), 25).begin()
    await start(bench, ((DAC_WAIT, FAST_DAC_WAIT),))
    await link_after_calibration(bench)
    await bench.wait_for(TRAIN_BOUND_WORDS)
    checks.equal("done", bench.flags()["done"], 1)
    checks.check("lock on the line", await bench.wait_for(LOCK_BOUND_WORDS, ("prbs_lock",)) is not None)

    # all-zero stream
    bench.source = WordStream([0])
    dropped = await bench.wait_for(DROP_WORDS, ("prbs_lock",), level=0)
    checks.check("zero words drop the lock", dropped is not None, f"{dropped} words")
    relocked = await bench.wait_for(NEVER_WORDS, ("prbs_lock",))
    checks.check(f"zero words never lock in {NEVER_WORDS} words", relocked is None, f"locked after {relocked} words")

    # one flipped bit
    stream = WordStream(prbs_words(127, seed=0x35))
    bench.source = stream
    locked = await bench.wait_for(LOCK_BOUND_WORDS, ("prbs_lock",))
    checks.check("PRBS words lock", locked is not None, f"{locked} words")
    await bench.write(CTRL, PRBS_CLEAR)
    checks.equal("prbs_clear zeroes ERRORS", await bench.read(ERRORS), 0)
    await bench.words_pass(64)
    checks.equal("no error on clean words", await bench.read(ERRORS), 0)
    stream.flip = 1 << 13
    dropped = await bench.wait_for(64, ("prbs_lock",), level=0)
    checks.check("lock kept through one flipped bit", dropped is None, f"dropped after {dropped} words")
    checks.equal("one flipped bit counts once", await bench.read(ERRORS), 1)

    # bit-reversed words
    bench.source = WordStream(prbs_words(127, seed=0x35, reverse=True))
    dropped = await bench.wait_for(DROP_WORDS, ("prbs_lock",), level=0)
    checks.check("reversed words drop the lock", dropped is not None, f"{dropped} words")
    relocked = await bench.wait_for(NEVER_WORDS, ("prbs_lock",))
    checks.check(f"reversed words never lock in {NEVER_WORDS} words", relocked is None,
                 f"locked after {relocked} words")
    return bench


# TIME-OUTS

async def timeout_case(dut, checks, register, state, seed):
    units = SHORT_TIMEOUTS[register]
    limit = units * TIMEOUT_UNIT
    bench = await Bench(dut, model_with("tt"), seed).begin()
    bench.link(sending=state == WAIT_QUIET, quiet=int(state != WAIT_QUIET))
    started = await start(bench, ((register, units),))
    if state in (WAIT_QUIET, CAL):
        entered = started + SHORT_HOLD
    else:
        # A quiet line holds the sequencer in WAIT_SIGNAL; the link starts the far end for ADAPT.
        if state == WAIT_SIGNAL:
            seen, entered = await bench.wait_state({WAIT_SIGNAL, STOP}, CAL_BOUND_WORDS // 4)
        else:
            seen = await link_after_calibration(bench)
            entered = bench.words
        checks.equal("calibration reaches WAIT_SIGNAL", STATE_NAMES[seen] if seen is not None else None, "WAIT_SIGNAL")
    waited = await bench.wait_for(limit + CAL_BOUND_WORDS)
    checks.check("timeout within bound", waited is not None and bench.flags()["timeout"], f"{waited} words")
    checks.near(f"time-out after {limit} words in the state", bench.words - entered, limit, FLAG_SLACK_WORDS)
    await stop_checks(bench, checks, "timeout", state)
    return bench


@case
async def timeout_wait_quiet(dut, checks):
    return await timeout_case(dut, checks, TIMEOUT_QUIET, WAIT_QUIET, 41)


@case
async def timeout_cal(dut, checks):
    return await timeout_case(dut, checks, TIMEOUT_CAL, CAL, 42)


@case
async def timeout_wait_signal(dut, checks):
    return await timeout_case(dut, checks, TIMEOUT_SIGNAL, WAIT_SIGNAL, 43)


@case
async def timeout_adapt(dut, checks):
    return await timeout_case(dut, checks, TIMEOUT_ADAPT, ADAPTING, 44)


@case
async def training_limit(dut, checks):
    # The far end starts sending 97 us after the entry into CAL. Adaptation then needs more than the 1.5k words left,
    # so the limit of 50,000 words ends training in ADAPT with a time-out and no done. The waiting state's own
    # time-out is set past the limit.
    bench = await Bench(dut, model_with("tt"), 45).begin()
    bench.link(sending=False, quiet=1)
    await start(bench, ((TIMEOUT_SIGNAL, 255), (TIMEOUT_ADAPT, 255)))
    state, entered = await bench.wait_state({WAIT_SIGNAL, STOP}, CAL_BOUND_WORDS // 4)
    checks.equal("calibration reaches WAIT_SIGNAL", STATE_NAMES[state] if state is not None else None, "WAIT_SIGNAL")
    calibration_words = await bench.read(TRAIN_WORDS)
    await bench.words_pass(LATE_SIGNAL_WORDS - calibration_words - (bench.words - entered))
    bench.link(sending=True, quiet=0)
    waited = await bench.wait_for(TRAIN_LIMIT_WORDS - LATE_SIGNAL_WORDS + CAL_BOUND_WORDS)
    checks.check("timeout within bound", waited is not None and bench.flags()["timeout"], f"{waited} words")
    checks.check("never done", "done" not in bench.raised, f"done at word {bench.raised.get('done')}")
    status = await bench.read(STATUS)
    checks.equal("adaptation was still running", field(status, STATUS_NO_SIGNAL, 1), 0)
    checks.near("TRAIN_WORDS at the limit", await bench.read(TRAIN_WORDS), TRAIN_LIMIT_WORDS, 1)
    await stop_checks(bench, checks, "timeout", ADAPTING)
    return bench


# DAC WAIT

async def calibrated_trims(bench, dac_wait):
    """Trims of one calibration on a quiet line at the given DAC_WAIT, read in WAIT_SIGNAL."""
    await start(bench, ((DAC_WAIT, dac_wait),))
    state, _ = await bench.wait_state({WAIT_SIGNAL, STOP}, CAL_BOUND_WORDS // 4)
    trims = await bench.read(TRIMS)
    adapt = await bench.read(ADAPT)
    found = {name: signed8(field(trims, 8 * index)) for index, name in enumerate(SLICERS[:4])}
    found["err"] = signed8(field(adapt, 0))
    return STATE_NAMES[state] if state is not None else None, found


@case
async def code_step_latency(dut, checks):
    # Codes from far below to far above a quiet line turn every decision from 1 to 0. The logic's wait after a
    # change of its code register, DAC_WAIT + LOGIC_LATENCY words, must end where the first word of the new code
    # alone reaches data_word: one word for the pins, then the settling, then the lane and the deserialiser.
    settle = 9
    model = model_with("tt", dac_settle_words=settle, noise_v_rms=0.0, **dict.fromkeys(SLICERS, 0.0))
    bench = await Bench(dut, model, 47).begin()
    await bench.write(OVERRIDE_CODES, 0)
    await bench.write(OVERRIDE_ERR, 0)
    await bench.write(CTRL, OVERRIDE)
    await bench.words_pass(2 * (settle + LOGIC_LATENCY))
    cocotb.start_soon(bench.write(OVERRIDE_CODES, 0xFFFFFFFF))
    log = []
    for _ in range(3 * (settle + LOGIC_LATENCY)):
        await RisingEdge(dut.word_clk)
        await FallingEdge(dut.word_clk)
        log.append((bench.level("code_ep"), bench.level("data_word")))
    pins = next((index for index, (code, _) in enumerate(log) if code == TOP_CODE), None)
    cleared = next((index for index, (_, word) in enumerate(log) if all(later == 0 for _, later in log[index:])), None)
    checks.check("the code pins change", pins is not None)
    checks.check("every decision turns to 0", cleared is not None and log[0][1] == 0xFFFFFFFF, f"{log[0][1]:#x}")
    if pins is not None and cleared is not None:
        checks.equal("words from the code register to the first word of the new code", cleared - pins + 1,
                     settle + LOGIC_LATENCY)
    return bench


@case
async def dac_wait_shortest(dut, checks):
    # The logic counts the latency of its pins and the deserialiser itself, so a DAC_WAIT equal to the model's
    # settling leaves every vote on the new code, and the trims agree with those at the default.
    model = model_with("tt")
    bench = await Bench(dut, model, 46).begin()
    bench.link(sending=False, quiet=1)
    default_state, default_trims = await calibrated_trims(bench, DEFAULTS[DAC_WAIT])
    short_state, short_trims = await calibrated_trims(bench, model.dac_settle_words)
    checks.equal("calibration at the default reaches WAIT_SIGNAL", default_state, "WAIT_SIGNAL")
    checks.equal(f"calibration at DAC_WAIT {model.dac_settle_words} reaches WAIT_SIGNAL", short_state, "WAIT_SIGNAL")
    for name in SLICERS:
        checks.near(f"trim_{name} at the shortest DAC_WAIT against the default", short_trims[name],
                    default_trims[name], 1)
        checks.near(f"trim_{name} at the shortest DAC_WAIT against its offset", short_trims[name],
                    model.expected_trim(name), trim_tolerance(model))
    return bench


# REGISTERS

REGISTER_NAMES = {CTRL: "CTRL", STATUS: "STATUS", TRIMS: "TRIMS", ADAPT: "ADAPT", CODES: "CODES",
                  CODE_ERR: "CODE_ERR", OVERRIDE_CODES: "OVERRIDE_CODES", OVERRIDE_ERR: "OVERRIDE_ERR",
                  DAC_WAIT: "DAC_WAIT", HOLD_SHIFT: "HOLD_SHIFT", TIMEOUT_QUIET: "TIMEOUT_QUIET",
                  TIMEOUT_CAL: "TIMEOUT_CAL", TIMEOUT_SIGNAL: "TIMEOUT_SIGNAL", TIMEOUT_ADAPT: "TIMEOUT_ADAPT",
                  SIGNAL_MIN: "SIGNAL_MIN", TRAIN_WORDS: "TRAIN_WORDS", ERRORS: "ERRORS"}
READ_BACK = {DAC_WAIT: 23, HOLD_SHIFT: 18, TIMEOUT_QUIET: 0x5A, TIMEOUT_CAL: 0xA5, TIMEOUT_SIGNAL: 0x3C, TIMEOUT_ADAPT: 0xC3,
             SIGNAL_MIN: 0x00420013, OVERRIDE_CODES: 0x11223344, OVERRIDE_ERR: 0x2A5A}
FIELD_MASKS = {DAC_WAIT: 0x1F, HOLD_SHIFT: 0x1F, TIMEOUT_QUIET: 0xFF, TIMEOUT_CAL: 0xFF, TIMEOUT_SIGNAL: 0xFF,
               TIMEOUT_ADAPT: 0xFF, SIGNAL_MIN: 0x00FF00FF, OVERRIDE_ERR: 0x7FFF}


@case
async def registers(dut, checks):
    bench = await Bench(dut, model_with("tt"), 31).begin()

    # reset values
    reset = {CTRL: 0, STATUS: IDLE << 4, TRIMS: 0, ADAPT: 0, CODES: 0x80808080, OVERRIDE_CODES: 0x80808080,
             OVERRIDE_ERR: MID_CODE, TRAIN_WORDS: 0, ERRORS: 0, **DEFAULTS}
    for address, value in reset.items():
        read = await bench.read(address)
        checks.equal(f"{REGISTER_NAMES[address]} after reset", hex(read), hex(value))
    checks.equal("CODE_ERR after reset", hex(await bench.read(CODE_ERR)), hex(MID_CODE))
    checks.equal("codes after reset", [bench.level(f"code_{name}") for name in SLICERS], [MID_CODE] * 5)
    checks.equal("code_tap2 after reset", bench.level("code_tap2"), 0)
    checks.equal("flags after reset", bench.flags(), dict.fromkeys(FLAGS, 0))
    checks.equal("pready", bench.level("pready"), 1)

    # read-back
    for address, value in READ_BACK.items():
        await bench.write(address, value)
    for address, value in READ_BACK.items():
        checks.equal(f"{REGISTER_NAMES[address]} read-back", hex(await bench.read(address)), hex(value))
    for address in (TRIMS, TRAIN_WORDS, ERRORS):
        await bench.write(address, 0xFFFFFFFF)
        checks.equal(f"{REGISTER_NAMES[address]} ignores writes", await bench.read(address), 0)
    for address, mask in FIELD_MASKS.items():
        await bench.write(address, 0xFFFFFFFF)
        checks.equal(f"{REGISTER_NAMES[address]} keeps its field width", hex(await bench.read(address)), hex(mask))
    for address, value in READ_BACK.items():
        await bench.write(address, value)

    # override
    await bench.write(CTRL, OVERRIDE)
    checks.equal("CTRL override read-back", await bench.read(CTRL), OVERRIDE)
    await bench.words_pass(2)
    codes = [bench.level(f"code_{name}") for name in SLICERS]
    checks.equal("override codes on the outputs", [hex(code) for code in codes],
                 [hex(code) for code in (0x44, 0x33, 0x22, 0x11, 0x5A)])
    checks.equal("CODES under override", hex(await bench.read(CODES)), hex(0x11223344))
    checks.equal("code_tap2 under override", hex(bench.level("code_tap2")), hex(0x2A))
    checks.equal("CODE_ERR under override", hex(field(await bench.read(CODE_ERR), 0, 23)), hex(0x2A005A))
    await bench.write(CTRL, 0)
    await bench.words_pass(2)
    checks.equal("codes after override", [bench.level(f"code_{name}") for name in SLICERS], [MID_CODE] * 5)
    checks.equal("code_tap2 kept after override", hex(bench.level("code_tap2")), hex(0x2A))

    # start
    await bench.write(CTRL, START)
    checks.equal("CTRL.start clears itself", await bench.read(CTRL), 0)
    checks.equal("start leaves IDLE for HOLD", STATE_NAMES[await bench.state()], "HOLD")
    checks.equal("code_tap2 zero in HOLD", bench.level("code_tap2"), 0)
    return bench


@case
async def boost_register(dut, checks):
    bench = await Bench(dut, model_with("tt"), 32).begin()
    checks.equal("BOOST after reset", await bench.read(BOOST), 0)
    checks.equal("code_boost after reset", bench.level("code_boost"), 0)

    # pins one edge after the access
    for value in (3, 2):
        before = bench.level("code_boost")
        cocotb.start_soon(bench.write(BOOST, value))
        log = []
        for _ in range(4):
            await FallingEdge(dut.word_clk)
            log.append((bench.level("psel") and bench.level("penable"), bench.level("code_boost")))
        access = next((index for index, (phase, _) in enumerate(log) if phase), None)
        checks.check(f"access phase of the write of {value}", access is not None and access + 1 < len(log))
        if access is not None and access + 1 < len(log):
            checks.equal(f"code_boost through the access of {value}", log[access][1], before)
            checks.equal(f"code_boost one edge after the access of {value}", log[access + 1][1], value)
        checks.equal(f"BOOST read-back {value}", await bench.read(BOOST), value)

    await bench.write(BOOST, 0xFFFFFFFE)
    checks.equal("BOOST keeps its field width", hex(await bench.read(BOOST)), hex(2))
    checks.equal("code_boost after a write of the other bits", bench.level("code_boost"), 2)

    # start
    await bench.write(CTRL, START)
    checks.equal("start leaves IDLE for HOLD", STATE_NAMES[await bench.state()], "HOLD")
    checks.equal("BOOST kept by start", await bench.read(BOOST), 2)
    checks.equal("code_boost kept by start", bench.level("code_boost"), 2)

    # The word clock stops while rst is high, so the pins are looked at on a timer.
    dut.rst.value = 1
    await Timer(RESET_NS, unit="ns")
    checks.equal("code_boost during reset", bench.level("code_boost"), 0)
    dut.rst.value = 0
    await bench.words_pass(8)
    checks.equal("BOOST after rst", await bench.read(BOOST), 0)
    checks.equal("code_boost after rst", bench.level("code_boost"), 0)
    return bench


# TRAINING RUNNER

TRAIN_MODEL = os.environ.get("FALRAKE_TRAIN_MODEL")


@cocotb.test(skip=TRAIN_MODEL is None)
async def train_model(dut):
    model = load_model(TRAIN_MODEL)
    bench = await Bench(dut, model, 7).begin()
    checks = Checks("train_model")
    trace = []
    found = await train(bench, checks, trace=trace)
    found.update(corner=model.corner, model=str(TRAIN_MODEL), checks_failed=[name for name, passed, _ in checks.results
                                                                              if not passed],
                 trace_columns=["word", "state", *(f"code_{name}" for name in SLICERS), "h1", "l_plus_plus",
                                "l_minus_plus", "tap2"],
                 trace=trace)
    Path(os.environ["FALRAKE_TRAIN_RESULT"]).write_text(json.dumps(found, indent=1) + "\n")
