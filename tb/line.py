import json
import math
from collections import deque
from dataclasses import dataclass

import numpy as np

from model.lane import ModelError, tap2_code, tap2_weights
from model.prbs import prbs7, prbs15

SLICERS = ("ep", "em", "op", "om", "err")
FIELDS = ("corner", "cursors_v", "pre", "dac_codes", "dac_thresholds_v", "offsets_v", "noise_v_rms",
          "quiet_offset_v", "dac_settle_words", "cal_short_fraction", "tap2_codes", "tap2_terms_v", "tap2_residue",
          "memory_v")
MID_CODE = 128
TOP_CODE = 255
WORD_BITS = 32
GROUP_BITS = 8
GROUPS = WORD_BITS // GROUP_BITS
LANE_LATENCY_GROUPS = 3
NOISE_BLOCK_WORDS = 256                # noise drawn for this many words at a time
TAP2_RESIDUE_LEAST = -0.5
TAP2_MAGNITUDE = 63
TAP2_SIGN = 1 << 6

# FAR-END PATTERNS
# Generator and period of each pattern. The far end trains on PRBS15: one period holds every 15-bit pattern but the
# all-zero one exactly once, so over the cursors that the line models carry (13 UI, and 20 at 24 dB with a tail below
# 1.2 mV past the 15th) the votes see the bit patterns as random data would, where PRBS7's 127 samples settle sign-sign
# adaptation on the balance of a finite set. A period of 32,767 bits is held whole; PRBS31 would have to run bit by
# bit, at a cost in the bench's CPU time, and adds nothing for cursors within 15 UI.
PATTERNS = {"prbs7": (prbs7, 127), "prbs15": (prbs15, 32_767)}
CHECKED_PATTERN = "prbs7"
TRAINING_PATTERN = "prbs15"


class LineModelError(ValueError):
    pass


# INPUT CHECKS

def _number(name, value, least=None):
    if value is None or isinstance(value, bool):
        raise LineModelError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LineModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise LineModelError(f"{name} is not a finite number: {value!r}")
    if least is not None and number < least:
        raise LineModelError(f"{name} must be at least {least}, got {number}")
    return number


def _whole(name, value, least=0):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise LineModelError(f"{name} must be a whole number of at least {least}, got {value!r}")
    return int(value)


def _array(name, values, least=1):
    if not isinstance(values, (list, tuple, np.ndarray)):
        raise LineModelError(f"{name} must be a list of numbers, got {values!r}")
    array = np.array([_number(f"{name}[{index}]", value) for index, value in enumerate(values)])
    if array.size < least:
        raise LineModelError(f"{name} needs {least} or more values, got {array.size}")
    return array


# MODEL

@dataclass
class LineModel:
    corner: str
    cursors: np.ndarray
    pre: int
    dac_codes: np.ndarray
    dac_thresholds: np.ndarray
    offsets: dict
    noise_rms: float
    quiet_offset: float
    dac_settle_words: int
    cal_short_fraction: float
    tap2_codes: np.ndarray
    tap2_terms: np.ndarray
    tap2_residue: float
    memory: float

    @classmethod
    def from_dict(cls, fields):
        if not isinstance(fields, dict):
            raise LineModelError(f"a line model is a JSON object, got {type(fields).__name__}")
        missing = [name for name in FIELDS if name not in fields]
        if missing:
            raise LineModelError(f"the line model lacks {', '.join(missing)}")
        corner = fields["corner"]
        if not isinstance(corner, str) or not corner:
            raise LineModelError(f"corner must be a name, got {corner!r}")

        cursors = _array("cursors_v", fields["cursors_v"], least=2)
        pre = _whole("pre", fields["pre"])
        if pre + 1 >= cursors.size:
            raise LineModelError(f"h0 at index {pre} leaves no h1 among {cursors.size} cursors")

        codes = _array("dac_codes", fields["dac_codes"], least=2)
        thresholds = _array("dac_thresholds_v", fields["dac_thresholds_v"], least=2)
        if codes.size != thresholds.size:
            raise LineModelError(f"{codes.size} DAC codes against {thresholds.size} thresholds")
        if np.any(np.diff(codes) <= 0) or np.any(np.diff(thresholds) <= 0):
            raise LineModelError("DAC codes and thresholds must both rise strictly")
        if codes[0] > 0 or codes[-1] < TOP_CODE:
            raise LineModelError(f"the DAC transfer must span codes 0 to {TOP_CODE}")

        offsets = fields["offsets_v"]
        if not isinstance(offsets, dict):
            raise LineModelError(f"offsets_v must map each slicer to volts, got {offsets!r}")
        missing = [name for name in SLICERS if name not in offsets]
        if missing:
            raise LineModelError(f"offsets_v lacks {', '.join(missing)}")
        offsets = {name: _number(f"offsets_v.{name}", offsets[name]) for name in SLICERS}

        fraction = _number("cal_short_fraction", fields["cal_short_fraction"], least=0.0)
        if fraction > 1.0:
            raise LineModelError(f"cal_short_fraction must lie between 0 and 1, got {fraction}")

        tap2_codes, tap2_terms = _tap2_transfer(fields["tap2_codes"], fields["tap2_terms_v"])
        # A residue of 1 would leave nothing of the tap on d[n-2], so the zero-forcing code has no value there. A tap
        # that overshoots its new value leaves a negative residue.
        residue = _number("tap2_residue", fields["tap2_residue"], least=TAP2_RESIDUE_LEAST)
        if residue >= 1.0:
            raise LineModelError(f"tap2_residue must lie from {TAP2_RESIDUE_LEAST} up to but not including 1, "
                                 f"got {residue}")
        return cls(corner, cursors, pre, codes, thresholds, offsets,
                   _number("noise_v_rms", fields["noise_v_rms"], least=0.0),
                   _number("quiet_offset_v", fields["quiet_offset_v"]),
                   _whole("dac_settle_words", fields["dac_settle_words"]),
                   fraction, tap2_codes, tap2_terms, residue, _number("memory_v", fields["memory_v"]))

    def threshold(self, code):
        """Threshold in volts at the slicer input for a DAC code, interpolated in the measured transfer."""
        return np.interp(code, self.dac_codes, self.dac_thresholds)

    @property
    def lsb(self):
        return (self.dac_thresholds[-1] - self.dac_thresholds[0]) / (self.dac_codes[-1] - self.dac_codes[0])

    def expected_trim(self, slicer):
        """Trim that brings the slicer's threshold to the quiet line, in codes (not rounded).

        The offset adds to the threshold, so the trim that cancels it has the opposite sign.
        """
        code = np.interp(self.quiet_offset - self.offsets[slicer], self.dac_thresholds, self.dac_codes)
        return float(code) - MID_CODE

    def h1_margin(self, h1_code):
        """Worst-case margin at the selected slicer with thresholds at codes 128 +- h1_code and no offsets.

        Each slicer is judged on the bits whose previous bit selects it, against every pattern of the other cursors.
        """
        h0 = self.cursors[self.pre]
        h1 = self.cursors[self.pre + 1]
        others = np.delete(self.cursors, [self.pre, self.pre + 1])
        isi = np.abs(others).sum()
        margins = []
        for previous, code in ((1.0, MID_CODE + h1_code), (-1.0, MID_CODE - h1_code)):
            threshold = float(self.threshold(code))
            lowest_one = h0 + previous * h1 - isi
            highest_zero = -h0 + previous * h1 + isi
            margins.append(min(lowest_one - threshold, threshold - highest_zero))
        return min(margins)

    def optimum_h1(self):
        """The h1 code with the largest margin at the selected slicer, and that margin in volts."""
        candidates = np.arange(-MID_CODE + 1, MID_CODE)
        margins = np.array([self.h1_margin(code) for code in candidates])
        best = int(np.argmax(margins))
        return int(candidates[best]), float(margins[best])


    @property
    def h2(self):
        index = self.pre + 2
        return float(self.cursors[index]) if index < self.cursors.size else 0.0

    def tap2_term(self, code):
        """Tap-2 term in volts at a signed code, interpolated in the measured transfer as the model does."""
        code = int(code)
        if abs(code) > TAP2_MAGNITUDE:
            raise LineModelError(f"a tap-2 code lies from -{TAP2_MAGNITUDE} to {TAP2_MAGNITUDE}, got {code}")
        return float(tap2_weights((self.tap2_codes, self.tap2_terms), [code])[0])

    def tap2_zero_forcing(self):
        """Tap-2 code, not rounded, that cancels h2 on d[n-2]; the residue moves the rest onto d[n-3].

        The code comes from the transfer inverted, and beyond code 63 from its last measured step, so that an h2 out
        of the tap's reach gives a code past 63.
        """
        wanted = abs(self.h2) / (1.0 - self.tap2_residue)
        codes = np.concatenate([[0], self.tap2_codes])
        terms = np.concatenate([[0.0], self.tap2_terms])
        if wanted <= terms[-1]:
            code = abs(tap2_code((self.tap2_codes, self.tap2_terms), wanted))
        else:
            code = codes[-1] + (wanted - terms[-1]) * (codes[-1] - codes[-2]) / (terms[-1] - terms[-2])
        return math.copysign(code, self.h2)

    def optimum_tap2(self):
        """Signed tap-2 code nearest the zero-forcing one, ties away from zero, within the tap's range."""
        code = self.tap2_zero_forcing()
        nearest = math.copysign(math.floor(abs(code) + 0.5), code)
        return int(min(TAP2_MAGNITUDE, max(-TAP2_MAGNITUDE, nearest)))


def _tap2_transfer(codes, terms):
    """Measured tap-2 magnitudes, whole and rising from 1 to 63, and their terms in volts, positive and rising."""
    if not isinstance(codes, (list, tuple)) or not all(isinstance(code, int) and not isinstance(code, bool)
                                                        for code in codes):
        raise LineModelError(f"tap2_codes must be a list of whole numbers, got {codes!r}")
    codes = np.array(codes, dtype=np.int64)
    terms = _array("tap2_terms_v", terms, least=2)
    if codes.size < 2 or codes.size != terms.size:
        raise LineModelError(f"the tap-2 transfer needs two or more codes, each with a term: {codes.size} codes "
                             f"against {terms.size} terms")
    if codes[0] < 1 or codes[-1] != TAP2_MAGNITUDE or np.any(np.diff(codes) <= 0):
        raise LineModelError(f"tap2_codes must rise strictly from 1 or more to {TAP2_MAGNITUDE}, got {codes.tolist()}")
    if terms[0] <= 0.0 or np.any(np.diff(terms) <= 0.0):
        raise LineModelError(f"tap2_terms_v must be above 0 V and rise strictly, got {terms.tolist()}")
    try:
        tap2_weights((codes, terms), [TAP2_MAGNITUDE])
    except ModelError as error:
        raise LineModelError(f"the tap-2 transfer: {error}") from None
    return codes, terms


def tap2_signed(pins):
    """Signed tap-2 code from the code_tap2 pins, bit 6 the sign and bits 5:0 the magnitude."""
    pins = _whole("code_tap2", pins)
    if pins > TAP2_SIGN | TAP2_MAGNITUDE:
        raise LineModelError(f"code_tap2 has 7 bits, got {pins}")
    magnitude = pins & TAP2_MAGNITUDE
    return -magnitude if pins & TAP2_SIGN else magnitude


def load_model(path):
    try:
        with open(path) as handle:
            fields = json.load(handle)
    except json.JSONDecodeError as error:
        raise LineModelError(f"{path} is not JSON: {error}") from None
    return LineModel.from_dict(fields)


# LANE

def pack(bits):
    return int(np.dot(np.asarray(bits, dtype=np.int64), 1 << np.arange(len(bits), dtype=np.int64)))


def unpack(value, count):
    return (int(value) >> np.arange(count)) & 1


class Line:
    """The far transmitter, the channel and the lane's five slicers, a 500 ps group of d and e at a time.

    The far end sends its training pattern while training is set and PRBS7, which the logic checks, once the bench
    clears it. Each slicer keeps its own last decision on its phase, whether or not the selection took it.
    """

    def __init__(self, model, seed=1, lane_latency_groups=LANE_LATENCY_GROUPS, training_pattern=TRAINING_PATTERN):
        if training_pattern not in PATTERNS:
            raise LineModelError(f"the far end sends {', '.join(PATTERNS)}, not {training_pattern!r}")
        self.model = model
        self.rng = np.random.default_rng(seed)
        self.noise = np.empty((0, WORD_BITS))
        self.noise_row = 0
        self.patterns = {}
        for name in {training_pattern, CHECKED_PATTERN}:
            generator, period = PATTERNS[name]
            self.patterns[name] = 2.0 * generator(period, seed=1 + seed % period) - 1.0
        self.positions = dict.fromkeys(self.patterns, 0)
        self.training_pattern = training_pattern
        self.training = True
        self.sending = False
        self.symbols = np.zeros(model.cursors.size - 1)
        self.previous_bit = 0
        self.codes = deque([((MID_CODE,) * len(SLICERS), 0)] * (model.dac_settle_words + 1),
                           maxlen=model.dac_settle_words + 1)
        self.decisions = [-1.0, -1.0, -1.0]            # d[n-3], d[n-2], d[n-1] as +1 and -1
        self.own = [False] * len(SLICERS)              # each slicer's own last decision
        self.lane = deque([(0, 0)] * _whole("lane_latency_groups", lane_latency_groups))
        self.bits = 0

    @property
    def model(self):
        return self._model

    @model.setter
    def model(self, model):
        if not isinstance(model, LineModel):
            raise LineModelError(f"Line needs a LineModel, got {type(model).__name__}")
        self._model = model
        self.thresholds = [float(level) for level in model.threshold(np.arange(TOP_CODE + 1))]
        self.tap2_terms = {code: model.tap2_term(code) for code in range(-TAP2_MAGNITUDE, TAP2_MAGNITUDE + 1)}

    @property
    def pattern(self):
        """Name of the pattern that the far end sends now."""
        return self.training_pattern if self.training else CHECKED_PATTERN

    def _transmit(self, count):
        if not self.sending:
            return np.zeros(count)
        name = self.pattern
        pattern = self.patterns[name]
        index = (self.positions[name] + np.arange(count)) % pattern.size
        self.positions[name] = (self.positions[name] + count) % pattern.size
        return pattern[index]

    def samples(self, cal_short):
        """Slicer input for the next word: sum_k h[k] s[n-k] + quiet offset + noise."""
        model = self.model
        window = np.concatenate([self.symbols, self._transmit(WORD_BITS)])
        self.symbols = window[WORD_BITS:]
        signal = np.convolve(window, model.cursors, mode="valid")
        if cal_short:
            signal = model.cal_short_fraction * signal
        if self.noise_row == len(self.noise):
            self.noise = self.rng.standard_normal((NOISE_BLOCK_WORDS, WORD_BITS))
            self.noise_row = 0
        noise = self.noise[self.noise_row]
        self.noise_row += 1
        return signal + model.quiet_offset + model.noise_rms * noise

    def word(self, codes, sel_force=0, sel_value=0, cal_short=0, code_tap2=0):
        """Four groups (d, e) for the logic's present codes (ep, em, op, om, err) and tap-2 pins, after the lane's
        latency.

        Every slicer's sample loses c2 ((1 - r) d[n-2] + r d[n-3]), where d are the lane's own decisions and c2 the
        tap-2 term at the code. The tap's code settles as the threshold codes do. A slicer's threshold moves by
        m (2 q - 1), m the memory and q the slicer's own decision 2 UI earlier as 0 or 1.
        """
        codes = tuple(int(code) for code in codes)
        if len(codes) != len(SLICERS) or not all(0 <= code <= TOP_CODE for code in codes):
            raise LineModelError(f"five codes from 0 to {TOP_CODE} expected, got {codes}")
        tap2 = tap2_signed(code_tap2)
        self.codes.append((codes, tap2))
        settled, settled_tap2 = self.codes[0]
        model = self.model
        levels = [self.thresholds[code] + model.offsets[name] for code, name in zip(settled, SLICERS)]
        weight = self.tap2_terms[settled_tap2]
        near = weight * (1.0 - model.tap2_residue)
        far = weight * model.tap2_residue
        memory = model.memory

        y = self.samples(cal_short).tolist()
        data = errors = 0
        own = self.own
        previous = self.previous_bit
        d3, d2, d1 = self.decisions
        for index in range(WORD_BITS):
            phase = index & 1
            sample = y[index] - near * d2 - far * d3

            # both data slicers of the phase, then tap 1 unrolled
            plus, minus = 2 * phase, 2 * phase + 1
            high = sample > levels[plus] + (memory if own[plus] else -memory)
            low = sample > levels[minus] + (memory if own[minus] else -memory)
            own[plus], own[minus] = high, low
            pick = (sel_value >> phase) & 1 if (sel_force >> phase) & 1 else previous
            previous = int(high if pick else low)
            data |= previous << index
            if not phase:
                error = sample > levels[4] + (memory if own[4] else -memory)
                own[4] = error
                errors |= error << (index >> 1)
            d3, d2, d1 = d2, d1, 2.0 * previous - 1.0
        self.previous_bit = previous
        self.decisions = [d3, d2, d1]
        self.bits += WORD_BITS

        self.lane.extend(((data >> GROUP_BITS * group) & 0xFF, (errors >> GROUP_BITS // 2 * group) & 0xF)
                         for group in range(GROUPS))
        return [self.lane.popleft() for _ in range(GROUPS)]


# STIMULUS WORDS

def prbs_words(count, seed=0x7F, reverse=False):
    """PRBS7 cut into 32-bit words, bit 0 the earliest, or with each word's bit order reversed."""
    bits = prbs7(WORD_BITS * count, seed=seed).reshape(count, WORD_BITS)
    if reverse:
        bits = bits[:, ::-1]
    return [pack(row) for row in bits]


def longest_prbs_run(words):
    """Longest run of bits that obey x^7 + x^6 + 1 in a word stream read in time order."""
    bits = np.concatenate([unpack(word, WORD_BITS) for word in words])
    obeys = bits[7:] == bits[1:-6] ^ bits[:-7]
    longest = run = 0
    for good in obeys:
        run = run + 1 if good else 0
        longest = max(longest, run)
    return longest
