import math
from dataclasses import dataclass, field, replace
from itertools import product
from typing import NamedTuple

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
from scipy.interpolate import CubicSpline
from scipy.special import log_ndtr, logsumexp

# lane and link
UI = 62.5e-12
NOISE_RMS = 1e-3
JITTER_UI = 0.02
RATE = 1e-9
DEEP_RATES = (1e-12, 1e-15)
PRE = 2
BURST_POST = 2
SCAN_PS = 20
TAP2_CODES = 63
TIMING_STEP_PS = 2
CODE_N = 528
CODE_K = 514
SYMBOL_BITS = 10

# numerics
LN10 = math.log(10.0)
LN_HALF = math.log(0.5)
LOG10_FLOOR = -300.0
# Timing offsets span the Gaussian to 10 sigma in steps of sigma / 8. The weight left outside, 1.5e-23, is
# three decades below the floor that the rates of a jittered eye are printed with.
JITTER_SPAN = 10.0
JITTER_STEP = 0.125
JITTER_FLOOR = -20.0
VOLT_STEP = 0.05e-3
MOST_ENUMERATED = 16
MOST_SPLIT_ENUMERATED = 8
# A tap that overshoots its new value leaves a negative share of the old one at the instant
TAP2_RESIDUE_LEAST = -0.5
TAIL_FIT = 6
TAIL_RATIO = 0.99
TAIL_END = 1e-6
MOST_TAIL = 1000
EDGE_STEPS = 60
EDGE_VOLTS = 1e-12
NOISE_STEPS = 60
SIMULATION_CHUNK = 1 << 20
JITTER_CHUNK = 1 << 16


class ModelError(ValueError):
    pass


# INPUT CHECKS

def _array(name, values, least=1):
    if values is None:
        raise ModelError(f"{name} is missing")
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not an array of numbers") from None
    if array.ndim != 1 or array.size < least:
        raise ModelError(f"{name} needs {least} or more values in one dimension, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not a number")
    return array


def _number(name, value, positive=False, nonnegative=False):
    if value is None or isinstance(value, (bool, np.bool_)):
        raise ModelError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not a finite number: {value!r}")
    if positive and number <= 0:
        raise ModelError(f"{name} must be positive, got {number}")
    if nonnegative and number < 0:
        raise ModelError(f"{name} must not be negative, got {number}")
    return number


def _count(name, value, least=0):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or value < least:
        raise ModelError(f"{name} must be a whole number of at least {least}, got {value!r}")
    return int(value)


def _bits(bits, least):
    array = _array("bits", bits, least=least)
    if not np.isin(array, (0, 1)).all():
        raise ModelError("bits must be 0 or 1")
    return array.astype(np.int8)


def _cursors(h, pre):
    h = _array("cursors", h)
    pre = _count("pre", pre)
    if pre >= h.size:
        raise ModelError(f"the main cursor at index {pre} lies outside {h.size} cursors")
    return h, pre


def _slicers(slicers):
    if not isinstance(slicers, Slicers):
        raise ModelError(f"slicers must be a Slicers, got {type(slicers).__name__}")
    return slicers


def _eye(eye):
    if not isinstance(eye, StatisticalEye):
        raise ModelError(f"expected a StatisticalEye, got {type(eye).__name__}")
    return eye


def _pulse(pulse):
    if not isinstance(pulse, Pulse):
        raise ModelError(f"pulse must be a Pulse, got {type(pulse).__name__}")
    return pulse


def _rate(rate):
    rate = _number("error rate", rate)
    if not 1e-300 <= rate < 0.25:
        raise ModelError(f"an eye edge needs a rate between 1e-300 and 0.25, got {rate}")
    return rate


def _phases(phases):
    """(instant, Slicers) for each clock phase, one or two of them."""
    try:
        phases = [(_number("sampling instant", instant), _slicers(slicers)) for instant, slicers in phases]
    except (TypeError, ValueError):
        raise ModelError("phases must be pairs of a sampling instant and its Slicers") from None
    if not 1 <= len(phases) <= 2:
        raise ModelError(f"a lane has one or two clock phases, got {len(phases)}")
    return phases


# PULSE AND SLICERS

@dataclass
class Pulse:
    times: np.ndarray
    volts: np.ndarray
    start: float
    ui: float = UI

    def __post_init__(self):
        self.times = _array("pulse times", self.times, least=2)
        self.volts = _array("pulse volts", self.volts, least=2)
        if self.volts.shape != self.times.shape:
            raise ModelError(f"{self.times.size} pulse times against {self.volts.size} values")
        if np.any(np.diff(self.times) <= 0):
            raise ModelError("pulse times must rise strictly")
        self.start = _number("pulse start", self.start)
        self.ui = _number("unit interval", self.ui, positive=True)
        after = self.times >= self.start
        if not after.any() or self.volts[after].max() <= 0:
            raise ModelError("the pulse has no positive peak after its start")

    def post_count(self, instant, latest=0.0):
        """Cursors after the main one that the trace holds when every instant may move up to latest later."""
        instant = _number("sampling instant", instant)
        count = math.floor((self.times[-1] - instant - latest) / self.ui)
        if instant + latest + count * self.ui > self.times[-1]:
            count -= 1
        if count < 1:
            raise ModelError("the trace ends before the first post-cursor")
        return count

    def table(self, instant, offsets, pre=PRE, post=None):
        """Cursors h[-pre] .. h[post] at instant + offset + k UI, a row for each timing offset."""
        instant = _number("sampling instant", instant)
        offsets = _array("timing offsets", offsets)
        pre = _count("pre", pre)
        post = self.post_count(instant, max(offsets.max(), 0.0)) if post is None else _count("post", post)
        at = instant + offsets[:, None] + self.ui * np.arange(-pre, post + 1)[None, :]
        # The line rests before the bit is sent, so cursors before both the trace and the start are zero.
        early = at < self.times[0]
        if np.any(at[early] >= self.start):
            raise ModelError("a cursor lies after the pulse starts but before its trace begins")
        if at.max() > self.times[-1]:
            raise ModelError(f"cursor {post} lies {1e12 * (at.max() - self.times[-1]):.1f} ps after the trace ends")
        return np.where(early, 0.0, np.interp(at, self.times, self.volts))

    def cursors(self, instant, pre=PRE, post=None):
        """h[-pre] .. h[post] at instant + k UI, main cursor at index pre; post defaults to every one the trace holds."""
        return self.table(instant, [0.0], pre, post)[0]

    def peak_time(self):
        after = np.nonzero(self.times >= self.start)[0]
        return float(self.times[after[np.argmax(self.volts[after])]])


def tail_extension(h, fit=TAIL_FIT):
    """Cursors beyond the last one, continuing the geometric decay of the last `fit` cursors.

    The extension is taken only where those cursors share one sign and fall steadily, and it runs until a
    cursor is below TAIL_END. A tail that falls by less than 1 % a UI is refused, since no run could hold it.
    """
    h = _array("cursors", h)
    last = h[-fit:]
    if h.size < fit + 1 or np.any(last == 0) or not (np.all(last > 0) or np.all(last < 0)):
        return np.zeros(0)
    magnitudes = np.abs(last)
    if np.any(np.diff(magnitudes) >= 0):
        return np.zeros(0)
    ratio = (magnitudes[-1] / magnitudes[0]) ** (1.0 / (fit - 1))
    if ratio > TAIL_RATIO:
        raise ModelError(f"the pulse tail falls by only {100 * (1 - ratio):.2f} % a UI; run the pulse longer")
    count = min(MOST_TAIL, max(0, math.ceil(math.log(TAIL_END / magnitudes[-1]) / math.log(ratio))))
    return last[-1] * ratio ** np.arange(1, count + 1)


@dataclass
class Slicers:
    threshold_plus: float
    threshold_minus: float
    offset: float = 0.0
    kickback: float = 0.0
    sensitivity: float = 0.0
    tap2: float = 0.0          # c2, volts taken from a sample per unit of d[n-2]
    tap2_residue: float = 0.0  # share of the tap's previous value left at the instant
    memory: float = 0.0        # threshold shift towards each slicer's own last decision, signed

    def __post_init__(self):
        self.threshold_plus = _number("threshold_plus", self.threshold_plus)
        self.threshold_minus = _number("threshold_minus", self.threshold_minus)
        self.offset = _number("offset", self.offset)
        self.kickback = _number("kickback", self.kickback)
        self.sensitivity = _number("sensitivity", self.sensitivity, nonnegative=True)
        self.tap2 = _number("tap2", self.tap2)
        self.tap2_residue = _number("tap2_residue", self.tap2_residue)
        if not TAP2_RESIDUE_LEAST <= self.tap2_residue <= 1.0:
            raise ModelError(f"tap2_residue must lie between {TAP2_RESIDUE_LEAST} and 1, got {self.tap2_residue}")
        self.memory = _number("memory", self.memory)

    def threshold(self, previous):
        return self.threshold_plus if previous == 1 else self.threshold_minus

    @property
    def loss(self):
        """Room that offset, kickback and the dead band take from every sample, each at its worst sign.

        The memory is not in it: the statistical eye places it on the slicer's own decision two UI earlier.
        """
        return abs(self.offset) + abs(self.kickback) + self.sensitivity

    @property
    def tap2_cursors(self):
        """What the tap takes from h2 and from h3 while every decision it is fed is right."""
        return (1.0 - self.tap2_residue) * self.tap2, self.tap2_residue * self.tap2


def _tapped(table, pre, slicers, wrong=0):
    """Cursor rows with the direct tap 2 applied, padded as far as h3 where the tap reaches it.

    wrong is 0 while the decisions n-2 and n-3 are right, 1 when d[n-2] alone is wrong and 2 when both are,
    which turns the sign of that part of the tap. The tap is a constant of the instant, so every timing offset
    (row) loses the same.
    """
    h2_part, h3_part = slicers.tap2_cursors
    if h2_part == 0 and h3_part == 0:
        return table
    reach = pre + (3 if h3_part else 2)
    if table.shape[1] <= reach:
        table = np.hstack([table, np.zeros((table.shape[0], reach + 1 - table.shape[1]))])
    else:
        table = table.copy()
    table[:, pre + 2] -= h2_part if wrong < 1 else -h2_part
    if h3_part:
        table[:, pre + 3] -= h3_part if wrong < 2 else -h3_part
    return table


# NOISE-FREE EYE ON A BIT SEQUENCE

def noise_free_samples(h, pre, bits, at_rest=False):
    """y[n] = sum_k h[k] s[n-k] for each n whose bits n-post .. n+pre exist, with those n.

    With at_rest the line carries no symbol before the first bit, as a transmitter that starts from a quiet line,
    and every n from 0 whose bits up to n+pre exist is given.
    """
    h, pre = _cursors(h, pre)
    bits = _bits(bits, least=h.size + 1)
    post = h.size - pre - 1
    symbols = 2.0 * bits - 1.0
    if at_rest:
        y = np.convolve(np.concatenate([np.zeros(post), symbols]), h, mode="valid")
        return y, np.arange(bits.size - pre)
    y = np.convolve(symbols, h, mode="valid")
    index = np.arange(post, bits.size - pre)
    if post == 0:
        y, index = y[1:], index[1:]
    return y, index


def tap2_term(decisions, c2, residue=0.0):
    """c2 ((1 - r) s[n-2] + r s[n-3]) for every bit n of a sequence of decisions, s = 2 d - 1, volts.

    Element n belongs to bit n, as in noise_free_samples with at_rest, and the decisions before the first are
    taken as the quiet line's zero symbol. A sample of the lane loses this term, so it is taken from the model's
    noise-free samples and added back to the lane's samples before their cursors are fitted.
    """
    symbols = 2.0 * _bits(decisions, least=1) - 1.0
    c2 = _number("tap-2 weight", c2)
    residue = _number("tap-2 residue", residue)
    if not TAP2_RESIDUE_LEAST <= residue <= 1.0:
        raise ModelError(f"the tap-2 residue must lie between {TAP2_RESIDUE_LEAST} and 1, got {residue}")
    earlier = np.concatenate([np.zeros(3), symbols])
    return c2 * ((1.0 - residue) * earlier[1:-2] + residue * earlier[:-3])


def prbs_eye(h, pre, bits, slicers):
    """Height and voltage margin of the noise-free eye at the slicer that each previous bit selects.

    Height is the lowest one above its threshold less the highest zero, margin the nearer of the two edges,
    as on the transistor samples. Offset, kickback, sensitivity and memory enter only the statistical eye.
    Tap 2 takes its part from h2 and h3, every decision being right.
    """
    slicers = _slicers(slicers)
    h, pre = _cursors(h, pre)
    y, index = noise_free_samples(_tapped(h[None, :], pre, slicers)[0], pre, bits)
    bits = np.asarray(bits, dtype=np.int8)
    threshold = np.where(bits[index - 1] == 1, slicers.threshold_plus, slicers.threshold_minus)
    distance = y - threshold
    ones, zeros = distance[bits[index] == 1], distance[bits[index] == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ModelError("the eye needs both ones and zeros")
    upper, lower = ones.min(), zeros.max()
    return float(upper - lower), float(min(upper, -lower))


# STATISTICAL EYE

class Atoms(NamedTuple):
    """A distribution of noise-free samples: values in volts and natural-log weights that sum to one."""
    values: np.ndarray
    log_weights: np.ndarray


def timing_offsets(jitter_rms):
    """Offsets of the sampling instant and their log weights: the Gaussian on a grid to JITTER_SPAN sigma.

    The weights are the density at each point, normalised, which is the trapezoid rule; on a smooth integrand
    it converges far faster than the step size suggests.
    """
    jitter_rms = _number("jitter rms", jitter_rms, nonnegative=True)
    if jitter_rms == 0:
        return np.zeros(1), np.zeros(1)
    steps = int(round(JITTER_SPAN / JITTER_STEP))
    x = JITTER_STEP * np.arange(-steps, steps + 1)
    log_weights = -0.5 * x ** 2
    return jitter_rms * x, log_weights - logsumexp(log_weights)


def _spread(h, step):
    """Distribution of sum h[k] s[k] over independent, equally likely s[k] = +-1, on a grid of the step.

    Returns the probabilities and the index of zero. The running sum of |h| is rounded to the grid (error
    diffusion), so the extremes +-sum |h| land within half a step of their true place.
    """
    magnitudes = np.sort(np.abs(h))[::-1]
    totals = np.rint(np.cumsum(magnitudes) / step).astype(np.int64)
    shifts = np.diff(np.concatenate([[0], totals]))
    probabilities = np.ones(1)
    for shift in shifts[shifts > 0]:
        wider = np.zeros(probabilities.size + 2 * shift)
        wider[:probabilities.size] = 0.5 * probabilities
        wider[2 * shift:] += 0.5 * probabilities
        probabilities = wider
    return probabilities, (probabilities.size - 1) // 2


def _distribution(means, spread_rows, log_weights, tail, step, spreads, most=MOST_ENUMERATED):
    """Samples that are mean + sum h[k] s[k], with a row of means and cursors for each timing offset.

    With one offset and few cursors every pattern is kept at its exact value. Otherwise each offset's
    spread is placed at its mean on a common grid (the mean split between its two neighbouring grid points),
    weighted, and the tail beyond the run, the same at every offset, is folded in by one convolution. spreads holds
    the rows' spreads and the tail's from _spreads, which several means share.
    """
    if means.size == 1 and spread_rows.shape[1] <= most and tail.size == 0:
        count = spread_rows.shape[1]
        patterns = np.array(list(product((-1.0, 1.0), repeat=count))).reshape(2 ** count, count)
        values = means[0] + patterns @ spread_rows[0]
        return Atoms(values, np.full(values.size, -count * math.log(2.0)))

    rows, folded = spreads
    positions = means / step
    bases = np.floor(positions).astype(np.int64)
    fractions = positions - bases
    lowest = min(base - zero for base, (_, zero) in zip(bases, rows))
    highest = max(base - zero + probabilities.size for base, (probabilities, zero) in zip(bases, rows))
    grid = np.zeros(highest - lowest + 1)
    weights = np.exp(log_weights)
    for base, fraction, weight, (probabilities, zero) in zip(bases, fractions, weights, rows):
        first = base - zero - lowest
        grid[first:first + probabilities.size] += (1 - fraction) * weight * probabilities
        grid[first + 1:first + 1 + probabilities.size] += fraction * weight * probabilities
    if folded:
        grid = np.convolve(grid, folded[0])
        lowest -= folded[1]
    kept = np.nonzero(grid > 0)[0]
    log_grid = np.log(grid[kept])
    return Atoms(step * (kept + lowest), log_grid - logsumexp(log_grid))


def _spreads(spread_rows, tail, step):
    return [_spread(row, step) for row in spread_rows], (_spread(tail, step) if tail.size else None)


@dataclass
class EyePhase:
    """One clock phase: its slicer pair and its cursors at every timing offset (rows), main cursor at pre."""

    slicers: Slicers
    table: np.ndarray
    log_weights: np.ndarray
    pre: int
    tail: np.ndarray
    step: float
    _classes: dict = field(default=None, repr=False)
    _split: dict = field(default=None, repr=False)
    _windows: dict = field(default=None, repr=False)

    @property
    def post(self):
        return self.cursor_table().shape[1] - self.pre - 1

    def cursor_table(self, wrong=0):
        """The rows that the samples meet once tap 2 has taken its part; wrong as in _tapped."""
        return _tapped(self.table, self.pre, self.slicers, wrong)

    def classes(self, noise_rms=0.0):
        """Samples for each (previous bit, bit), every other cursor spread over its patterns, every decision right.

        The selected slicer's memory moves its threshold by m (2 q - 1), q being its own decision on bit n-2, which
        is the lane's own, and right, where b[n-3] selected it then. Where the other previous bit did, q is the
        slicer's unselected decision on a sample with the other h1, which can be wrong: the two signs of the memory
        are then weighted by the chance that this decision was right or wrong, taken from the samples of bit n-2
        that share b[n] .. b[n-3] with bit n, the memory counted there at its worst sign.
        """
        if self._classes is None:
            self._classes = {}
        slicers = self.slicers
        key = (noise_rms, slicers.threshold_plus, slicers.threshold_minus, slicers.loss, slicers.memory
               ) if slicers.memory else None
        if key not in self._classes:
            self._classes[key] = self._remembered(noise_rms) if slicers.memory else self._plain()
        return self._classes[key]

    def _plain(self):
        table = self.cursor_table()
        main, first = table[:, self.pre], table[:, self.pre + 1]
        others = np.delete(table, [self.pre, self.pre + 1], axis=1)
        spreads = _spreads(others, self.tail, self.step)
        return {(previous, bit): _distribution(main * (2 * bit - 1) + first * (2 * previous - 1), others,
                                               self.log_weights, self.tail, self.step, spreads)
                for previous in (1, 0) for bit in (1, 0)}

    def _parts(self):
        """Samples of bit n and of bit n-2 with b[n], b[n-1], b[n-2] and b[n-3] fixed, the rest spread.

        Keyed by (previous, bit, b2, b3): "now" holds the samples of bit n, "earlier" those of bit n-2 where the
        other previous bit selected the slicer then.
        """
        if self._split is None:
            table = self.cursor_table()
            if table.shape[1] < self.pre + 4:
                table = np.hstack([table, np.zeros((table.shape[0], self.pre + 4 - table.shape[1]))])
            pre = self.pre
            now_fixed = [pre, pre + 1, pre + 2, pre + 3]
            earlier_fixed = [column for column in (pre - 2, pre - 1, pre, pre + 1) if column >= 0]
            now_rest = np.delete(table, now_fixed, axis=1)
            earlier_rest = np.delete(table, earlier_fixed, axis=1)
            now_spreads = _spreads(now_rest, self.tail, self.step)
            earlier_spreads = _spreads(earlier_rest, self.tail, self.step)
            self._split = {"now": {}, "earlier": {}}
            for previous, bit, b2, b3 in product((1, 0), repeat=4):
                signs = {pre - 2: bit, pre - 1: previous, pre: b2, pre + 1: b3}
                mean = sum(table[:, pre + k] * (2 * value - 1) for k, value in enumerate((bit, previous, b2, b3)))
                self._split["now"][previous, bit, b2, b3] = _distribution(
                    mean, now_rest, self.log_weights, self.tail, self.step, now_spreads, MOST_SPLIT_ENUMERATED)
                if b3 == previous:
                    continue
                mean = sum(table[:, column] * (2 * signs[column] - 1) for column in earlier_fixed)
                self._split["earlier"][previous, bit, b2, b3] = _distribution(
                    mean, earlier_rest, self.log_weights, self.tail, self.step, earlier_spreads, MOST_SPLIT_ENUMERATED)
        return self._split

    def _remembered(self, noise_rms):
        parts = self._parts()
        slicers = self.slicers
        memory, quarter = slicers.memory, math.log(0.25)
        classes = {}
        for previous, bit in product((1, 0), repeat=2):
            # The samples that lose m and those that gain it, each gathered on one set of values
            shifted = {1: ([], []), -1: ([], [])}
            for b2, b3 in product((1, 0), repeat=2):
                atoms = parts["now"][previous, bit, b2, b3]
                own = 2 * b2 - 1
                log_right = quarter
                if b3 != previous:
                    earlier = parts["earlier"][previous, bit, b2, b3]
                    log_wrong = _log_errors(earlier, b2, [slicers.threshold(previous)], slicers.loss + abs(memory),
                                            noise_rms)[0]
                    shifted[-own][0].append(atoms.values)
                    shifted[-own][1].append(atoms.log_weights + quarter + log_wrong)
                    log_right = quarter + math.log(-math.expm1(min(log_wrong, -1e-300)))
                shifted[own][0].append(atoms.values)
                shifted[own][1].append(atoms.log_weights + log_right)
            values, log_weights = [], []
            for own, (held, weights) in shifted.items():
                merged, where = np.unique(np.concatenate(held), return_inverse=True)
                gathered = np.full(merged.size, -np.inf)
                np.logaddexp.at(gathered, where, np.concatenate(weights))
                values.append(merged - memory * own)
                log_weights.append(gathered)
            classes[previous, bit] = Atoms(np.concatenate(values), np.concatenate(log_weights))
        return classes

    def window_span(self):
        """Cursors -pre .. last whose bits the burst model carries: the pre-cursors, h0, h1 and h2."""
        return min(BURST_POST, self.post)

    def windows(self, wrong=0):
        """Samples for each window of bits, bit k of the window multiplying h[k - pre], the rest spread.

        wrong counts the decisions that tap 2 takes, n-2 and then n-3, that are wrong (0, 1 or 2).
        """
        h2_part, h3_part = self.slicers.tap2_cursors
        if h2_part == 0 and h3_part == 0:
            wrong = 0
        elif h3_part == 0:
            wrong = min(wrong, 1)
        if self._windows is None:
            self._windows = {}
        if wrong not in self._windows:
            table = self.cursor_table(wrong)
            last = self.pre + self.window_span()
            explicit, rest = table[:, :last + 1], table[:, last + 1:]
            count = last + 1
            spreads = _spreads(rest, self.tail, self.step)
            windows = {}
            for window in range(2 ** count):
                symbols = 2.0 * ((window >> np.arange(count)) & 1) - 1.0
                windows[window] = _distribution(explicit @ symbols, rest, self.log_weights, self.tail, self.step,
                                                spreads)
            self._windows[wrong] = windows
        return self._windows[wrong]


@dataclass
class StatisticalEye:
    phases: list      # EyePhase for each clock phase; bits alternate between them
    noise_rms: float  # at the slicer input, added to every sample
    jitter_rms: float

    @property
    def log10_floor(self):
        """Rates below this are not resolved: the timing grid leaves out a weight three decades below it."""
        return JITTER_FLOOR if self.jitter_rms > 0 else LOG10_FLOOR

    @property
    def slicers(self):
        return self.phases[0].slicers

    def with_noise(self, noise_rms):
        return replace(self, noise_rms=_number("noise rms", noise_rms, nonnegative=True))

    def with_slicers(self, slicers):
        """The same samples judged at other thresholds, one Slicers for each phase."""
        if len(slicers) != len(self.phases):
            raise ModelError(f"{len(slicers)} slicer pairs for {len(self.phases)} phases")
        phases = []
        for phase, chosen in zip(self.phases, slicers):
            chosen = _slicers(chosen)
            # The cached samples hold tap 2, so they are dropped when the tap weight changes.
            if chosen.tap2_cursors == phase.slicers.tap2_cursors:
                phases.append(replace(phase, slicers=chosen))
            else:
                phases.append(replace(phase, slicers=chosen, _classes=None, _split=None, _windows=None))
        return replace(self, phases=phases)


def _one_phase(table, log_weights, pre, slicers, tail, step):
    if table.shape[1] == pre + 1:
        table = np.hstack([table, np.zeros((table.shape[0], 1))])
    return EyePhase(_slicers(slicers), table, log_weights, pre, tail, _number("grid step", step, positive=True))


def statistical_eye(h, pre, slicers, noise_rms=NOISE_RMS, step=VOLT_STEP, tail=()):
    """One phase from its cursors at the sampling instant, with no jitter.

    Each sample is y = h0 s_c + h1 s_p + sum h[k] s[k] + n, the bits equally likely and independent and the noise
    Gaussian. The cursors beyond h1 are spread over their patterns; tail holds more cursors to fold in. Tap 2
    of the slicers takes its part from h2 and h3 with every decision right.
    """
    h, pre = _cursors(h, pre)
    noise_rms = _number("noise rms", noise_rms, nonnegative=True)
    tail = np.abs(_array("tail", tail, least=0)) if len(tail) else np.zeros(0)
    return StatisticalEye([_one_phase(h[None, :], np.zeros(1), pre, slicers, tail, step)], noise_rms, 0.0)


def pulse_eye(pulse, phases, noise_rms=NOISE_RMS, jitter_rms=JITTER_UI * UI, pre=PRE, post=None, step=VOLT_STEP):
    """The eye of each clock phase from the pulse, with the jitter integrated over the sampling instant.

    For each timing offset on the grid the pulse is sampled at instant + offset + k UI, so every cursor moves
    with the clock as one, and the samples at that offset carry the offset's Gaussian weight. The cursors run
    to the end of the trace and the tail beyond it continues their decay (tail_extension). Tap 2 of each phase's
    slicers takes the same from h2 and h3 at every offset, since the tap's output does not move with the clock.
    """
    pulse = _pulse(pulse)
    phases = _phases(phases)
    noise_rms = _number("noise rms", noise_rms, nonnegative=True)
    offsets, log_weights = timing_offsets(jitter_rms)
    eye_phases = []
    for instant, slicers in phases:
        table = pulse.table(instant, offsets, pre, post)
        tail = tail_extension(pulse.cursors(instant, pre, table.shape[1] - pre - 1))
        eye_phases.append(_one_phase(table, log_weights, pre, slicers, tail, step))
    return StatisticalEye(eye_phases, noise_rms, _number("jitter rms", jitter_rms, nonnegative=True))


def _log_errors(atoms, bit, thresholds, loss, noise_rms):
    """ln P(error) of samples with this bit at each threshold.

    A one errs at or below threshold + loss and a zero at or above threshold - loss, the loss being the room that
    the slicer's impairments take. A noise-free sample exactly at the edge errs half the time.
    """
    thresholds = np.atleast_1d(np.asarray(thresholds, dtype=float))[:, None]
    room = (atoms.values - thresholds if bit == 1 else thresholds - atoms.values) - loss
    if noise_rms > 0:
        log_q = log_ndtr(-room / noise_rms)
    else:
        log_q = np.where(room > 0, -np.inf, np.where(room < 0, 0.0, LN_HALF))
    return logsumexp(atoms.log_weights + log_q, axis=1)


def _class_errors(eye, phase, previous, bit, thresholds):
    return _log_errors(phase.classes(eye.noise_rms)[previous, bit], bit, thresholds, phase.slicers.loss,
                       eye.noise_rms)


def _log_selected(eye, phase, previous, shifts):
    """ln of the error rate at the slicer of one previous bit, ones and zeros equally likely."""
    thresholds = phase.slicers.threshold(previous) + shifts
    return np.logaddexp(_class_errors(eye, phase, previous, 1, thresholds),
                        _class_errors(eye, phase, previous, 0, thresholds)) + LN_HALF


def bathtub(eye, shifts, slicer="combined"):
    """log10 error rate against a shift of the thresholds, volts, averaged over the clock phases.

    slicer is "plus" or "minus" for the rate at that slicer given its previous bit, or "combined" for
    the mean of the two, the rate of the lane when every previous decision is right.
    """
    eye = _eye(eye)
    shifts = _array("threshold shifts", shifts)
    if slicer not in ("plus", "minus", "combined"):
        raise ModelError(f"slicer must be plus, minus or combined, got {slicer!r}")
    chosen = {"plus": (1,), "minus": (0,), "combined": (1, 0)}[slicer]
    rates = [_log_selected(eye, phase, previous, shifts) for phase in eye.phases for previous in chosen]
    return (logsumexp(np.array(rates), axis=0) - math.log(len(rates))) / LN10


def ber_pre_fec(eye):
    """log10 error rate at the nominal thresholds, every previous decision right, averaged over the phases."""
    return float(bathtub(eye, [0.0])[0])


def _edge(eye, phase, previous, bit, log_rate):
    """Threshold shift at which this class's errors at its slicer reach the rate, by bisection."""
    atoms = phase.classes(eye.noise_rms)[previous, bit]
    loss = phase.slicers.loss if bit == 1 else -phase.slicers.loss
    threshold = phase.slicers.threshold(previous)
    zero_room = atoms.values - threshold - loss
    reach = 40 * eye.noise_rms + 1e-9
    if bit == 1:
        open_shift, closed_shift = zero_room.min() - reach, zero_room.max() + 1e-9
    else:
        open_shift, closed_shift = zero_room.max() + reach, zero_room.min() - 1e-9
    for _ in range(EDGE_STEPS):
        if abs(closed_shift - open_shift) < EDGE_VOLTS:
            break
        middle = 0.5 * (open_shift + closed_shift)
        if _class_errors(eye, phase, previous, bit, threshold + middle)[0] + LN_HALF >= log_rate:
            closed_shift = middle
        else:
            open_shift = middle
    return 0.5 * (open_shift + closed_shift)


def eye_edges(eye, rate=RATE):
    """Upper and lower edges of each selected slicer's eye at the rate, as threshold shifts in volts.

    Each edge is where the errors on its own side reach the rate, so that a closed eye gets a negative
    height as on the noise-free samples. Where the eye is open, the other side adds nothing measurable there.
    Returns, for each phase, {previous bit: (upper, lower)}.
    """
    eye = _eye(eye)
    log_rate = math.log(_rate(rate))
    return [{previous: (_edge(eye, phase, previous, 1, log_rate), _edge(eye, phase, previous, 0, log_rate))
             for previous in (1, 0)} for phase in eye.phases]


def statistical_opening(eye, rate=RATE):
    """Height and margin of the statistical eye at the rate, the worst over the selected slicers and phases."""
    edges = [pair for phase in eye_edges(eye, rate) for pair in phase.values()]
    upper = min(pair[0] for pair in edges)
    lower = max(pair[1] for pair in edges)
    return float(upper - lower), float(min(upper, -lower))


def voltage_margin(eye, rate):
    """Distance from the selected slicers' thresholds to the nearest eye edge at the rate, volts."""
    return statistical_opening(eye, rate)[1]


def noise_for_rate(eye, rate):
    """rms noise at the slicer input that brings the rate at the nominal thresholds to the given rate.

    Returns 0 where the noise-free eye already reaches it.
    """
    eye = _eye(eye)
    target = math.log10(_rate(rate))
    if ber_pre_fec(eye.with_noise(0.0)) >= target:
        return 0.0
    low, high = 1e-6, 1e-3
    while ber_pre_fec(eye.with_noise(high)) < target:
        low, high = high, 2 * high
        if high > 10.0:
            raise ModelError("no noise below 10 V rms reaches the rate")
    for _ in range(NOISE_STEPS):
        middle = math.sqrt(low * high)
        if ber_pre_fec(eye.with_noise(middle)) >= target:
            high = middle
        else:
            low = middle
        if high / low < 1 + 1e-6:
            break
    return math.sqrt(low * high)


# DFE BURSTS

@dataclass
class Bursts:
    """Lengths of the bursts that a first error starts, as logs so that long bursts keep their odds."""

    log10_probabilities: np.ndarray   # P(L) for L = 1 .. max_length
    log10_remainder: float            # P(L > max_length)
    log10_remainder_bits: float       # sum of L P(L) over L > max_length
    mean_length: float

    @property
    def max_length(self):
        return self.log10_probabilities.size

    @property
    def probabilities(self):
        return 10.0 ** self.log10_probabilities


def _window_errors(eye, phase, wrong_taps=0):
    """ln P(error) of each window's sample with the previous decision right and wrong, as two arrays.

    Bit pre of a window is the bit decided and bit pre + 1 the bit before it, whose decision picks the slicer.
    wrong_taps counts the wrong decisions among those that tap 2 takes, as in EyePhase.windows. The memory is taken
    at its worst sign on every window, since inside a burst the slicers' own earlier decisions are not followed.
    """
    right, wrong = [], []
    loss = phase.slicers.loss + abs(phase.slicers.memory)
    for window, atoms in phase.windows(wrong_taps).items():
        bit, previous = (window >> phase.pre) & 1, (window >> (phase.pre + 1)) & 1
        thresholds = [phase.slicers.threshold(previous), phase.slicers.threshold(1 - previous)]
        errors = _log_errors(atoms, bit, thresholds, loss, eye.noise_rms)
        right.append(errors[0])
        wrong.append(errors[1])
    return np.array(right), np.array(wrong)


def burst_model(eye, max_length=20):
    """Burst-length probabilities of the loop-unrolled tap 1 and the direct tap 2.

    This is the recursive model of Dong, Huang and Zhang, "Improved Engineering Analysis in FEC System Gain for
    56G PAM4 Applications", DesignCon 2018, section 3.1, for one tap, with the bits that the pre-cursors, h1 and
    h2 share between neighbouring samples carried in the state. The state of bit n is its phase and its window
    w_n, the bits that multiply h[-pre] .. h2 in its sample. A burst starts on an error with the previous
    decision right; while it lasts, each decision was wrong, so the next bit meets the other slicer:
        a_1(w) = P(w) e_right(w),  a_L+1(w') = sum over w -> w' of a_L(w) P(new bit) e_wrong,g(w'),
        P(L) = sum_w a_L(w) (1 - sum over w -> w' of P(new bit) e_wrong,g(w')) / sum_w a_1(w),
    where e(w) is the chance that the sample with window w errs, over the noise, the jitter and the cursors
    beyond h2, and the phase alternates from bit to bit. Tap 2 is fed from the decisions n-2 and n-3, which
    inside a burst are known: the bit after a burst of L errors has g = min(L - 1, 2) of them wrong, each
    turning the sign of its part of the tap (h2 gains 2 (1 - r) c2 and h3 gains 2 r c2 against the channel).
    The length of the burst so far, up to three, is thus part of the state, and e_wrong,g takes its cursors.

    What it still assumes: the cursors beyond h2 draw their bits afresh for each sample, the noise and the timing
    offsets are independent from bit to bit, and the bits before a burst were decided right, so a burst starts
    from equally likely windows with tap 2 fed right. The slicer memory is counted at its worst sign on every
    sample, where the rates place it on the slicer's own decision, which lengthens the bursts. Logs throughout.
    """
    eye = _eye(eye)
    max_length = _count("max_length", max_length, least=1)
    spans = {(phase.pre, phase.window_span()) for phase in eye.phases}
    if len(spans) != 1:
        raise ModelError("the phases carry different windows")
    pre, span = spans.pop()
    count = pre + span + 1
    states = 2 ** count
    phases = len(eye.phases)
    ages = 3
    right = np.array([_window_errors(eye, phase)[0] for phase in eye.phases])
    wrong = [np.array([_window_errors(eye, phase, age)[1] for phase in eye.phases]) for age in range(ages)]

    # Window moves: the new bit enters at h[-pre], every other bit moves one cursor on
    windows = np.arange(states)
    successors = ((windows[:, None] << 1) & (states - 1)) | np.array([0, 1])[None, :]
    predecessors = (windows[:, None] >> 1) | (np.array([0, 1])[None, :] << (count - 1))
    following = [(phase + 1) % phases for phase in range(phases)]
    earlier = [(phase - 1) % phases for phase in range(phases)]

    log_start = right - math.log(phases) - count * math.log(2.0)
    total = logsumexp(log_start)
    if not np.isfinite(total):
        raise ModelError("no error ever starts a burst: the eye is open with no noise")
    log_a = log_start - total
    log_end = []
    with np.errstate(divide="ignore"):
        for age in range(ages):
            log_on = np.array([logsumexp(wrong[age][following[phase]][successors], axis=1) + LN_HALF
                               for phase in range(phases)])
            log_end.append(np.log(-np.expm1(np.minimum(log_on, -1e-300))))

    log_probabilities = np.empty(max_length)
    for length in range(max_length):
        age = min(length, ages - 1)
        log_probabilities[length] = logsumexp(log_a + log_end[age])
        log_a = np.array([logsumexp(log_a[earlier[phase]][predecessors], axis=1) + LN_HALF + wrong[age][phase]
                          for phase in range(phases)])

    # Mean length and the tail's bits from sum over L > M of P(length >= L), the bits still to come from each
    # state: to_end = 1 + C_g to_end of the next age, with (I - C_2)^-1 1 once the age stops growing
    go_on = []
    for age in range(ages):
        chain = np.zeros((phases * states, phases * states))
        for phase in range(phases):
            nxt = following[phase]
            for bit in (0, 1):
                chain[phase * states + windows, nxt * states + successors[:, bit]] += \
                    0.5 * np.exp(wrong[age][nxt][successors[:, bit]])
        go_on.append(chain)
    steady = np.eye(phases * states) - go_on[-1]
    if np.linalg.cond(steady) > 1e12:
        raise ModelError("bursts never end: every decision after a wrong one fails")
    to_end = [None] * ages
    to_end[-1] = np.linalg.solve(steady, np.ones(phases * states))
    for age in range(ages - 2, -1, -1):
        to_end[age] = 1.0 + go_on[age] @ to_end[age + 1]
    start = np.exp(log_start - total).ravel()
    remainder = logsumexp(log_a)
    with np.errstate(divide="ignore"):
        tail = logsumexp(log_a.ravel() + np.log(np.maximum(to_end[min(max_length, ages - 1)], 1e-300)))
        remainder_bits = np.logaddexp(math.log(max_length) + remainder, tail)
    return Bursts(log_probabilities / LN10, float(remainder / LN10), float(remainder_bits / LN10),
                  float(start @ to_end[0]))


def burst_probabilities(eye, max_length=20):
    """P(L) of a burst of length L = 1 .. max_length; burst_model gives the remainder and the mean."""
    return burst_model(eye, max_length).probabilities


# RS FEC

class PostFec(NamedTuple):
    log10_ber: float
    clamped: bool


def _as_bursts(source, max_length):
    if isinstance(source, StatisticalEye):
        return burst_model(source, max_length)
    if isinstance(source, Bursts):
        return source
    probabilities = _array("burst probabilities", source)
    if np.any(probabilities < 0) or probabilities.sum() > 1 + 1e-9:
        raise ModelError("burst probabilities must be positive and sum to 1 or less")
    lengths = np.arange(1, probabilities.size + 1)
    remainder = max(0.0, 1.0 - probabilities.sum())
    with np.errstate(divide="ignore"):
        return Bursts(np.log10(probabilities), math.log10(remainder) if remainder else -math.inf,
                      math.log10((probabilities.size + 1) * remainder) if remainder else -math.inf,
                      float(lengths @ probabilities + (probabilities.size + 1) * remainder))


def _code(n, k, symbol_bits):
    n, k = _count("n", n, least=2), _count("k", k, least=1)
    symbol_bits = _count("symbol_bits", symbol_bits, least=1)
    if k >= n:
        raise ModelError(f"RS({n},{k}) has no parity")
    return n, (n - k) // 2, symbol_bits


def _codeword(source, log10_ber_pre_fec, n, k, symbol_bits):
    """Symbol errors per codeword and erred bits in failed codewords, as natural logs.

    This follows section 3.3 of the paper named in burst_model. Bursts start at a rate of lambda = p / (1 + p mean) per bit, p being the rate after right decisions,
    independently, so a codeword of N bits holds Binomial(N, lambda) of them. A burst of length L that
    starts at bit a of a symbol touches floor((a + L - 1) / B) + 1 symbols, each alignment equally likely.
    The symbols of separate bursts add, which counts two bursts in one symbol twice. A burst longer than
    the table counts as failing the codeword alone, which is exact when the table holds t B bits.
    """
    n, t, symbol_bits = _code(n, k, symbol_bits)
    bursts = _as_bursts(source, t * symbol_bits)
    log10_ber = _number("log10 pre-FEC rate", log10_ber_pre_fec) if log10_ber_pre_fec != -math.inf else -math.inf
    if log10_ber > 0:
        raise ModelError(f"give the pre-FEC rate as its log10, got {log10_ber_pre_fec}")

    # Symbols touched by one burst, the last bin holding t + 1 and more
    lengths = np.arange(1, bursts.max_length + 1)[:, None]
    touched = np.minimum((np.arange(symbol_bits)[None, :] + lengths - 1) // symbol_bits + 1, t + 1)
    log_length = np.broadcast_to(bursts.log10_probabilities[:, None] * LN10 - math.log(symbol_bits), touched.shape)
    log_bits = log_length + np.log(lengths)
    log_symbols = np.full(t + 2, -math.inf)
    log_symbol_bits = np.full(t + 2, -math.inf)
    for count in range(1, t + 2):
        chosen = touched == count
        if chosen.any():
            log_symbols[count] = np.logaddexp.reduce(log_length[chosen])
            log_symbol_bits[count] = np.logaddexp.reduce(log_bits[chosen])
    log_symbols[t + 1] = np.logaddexp(log_symbols[t + 1], bursts.log10_remainder * LN10)
    log_symbol_bits[t + 1] = np.logaddexp(log_symbol_bits[t + 1], bursts.log10_remainder_bits * LN10)

    # Bursts per codeword
    bits = n * symbol_bits
    p = 10.0 ** log10_ber
    log_lambda = log10_ber * LN10 - math.log1p(p * bursts.mean_length)
    count = np.arange(bits + 1)
    with np.errstate(divide="ignore", invalid="ignore"):
        log_choose = np.concatenate([[0.0], np.cumsum(np.log(bits - count[1:] + 1.0) - np.log(count[1:]))])
        log_bursts = log_choose + count * log_lambda + (bits - count) * math.log1p(-math.exp(log_lambda))
    log_bursts[0] = bits * math.log1p(-math.exp(log_lambda))

    # Symbol errors of b bursts, b = 0 .. t, by repeated convolution
    sums = [np.concatenate([[0.0], np.full(t + 1, -math.inf)])]
    for _ in range(t):
        previous, total = sums[-1], np.full(t + 2, -math.inf)
        for held in range(t + 2):
            for added in range(1, t + 2):
                total[min(held + added, t + 1)] = np.logaddexp(total[min(held + added, t + 1)],
                                                               previous[held] + log_symbols[added])
        sums.append(total)
    sums = np.array(sums)
    log_distribution = np.logaddexp.reduce(log_bursts[:t + 1, None] + sums, axis=0)
    log_distribution[t + 1] = np.logaddexp(log_distribution[t + 1], np.logaddexp.reduce(log_bursts[t + 1:]))

    # Erred bits in failed codewords: sum_b P(b) b sum_j m(j) P(S_b-1 >= t + 1 - j)
    tails = np.logaddexp.accumulate(sums[:, ::-1], axis=1)[:, ::-1]
    log_failed_bits = -math.inf
    for held in range(1, t + 1):
        reach = np.array([tails[held - 1][max(t + 1 - added, 0)] for added in range(1, t + 2)])
        term = np.logaddexp.reduce(log_symbol_bits[1:] + reach)
        log_failed_bits = np.logaddexp(log_failed_bits, log_bursts[held] + math.log(held) + term)
    log_many = np.logaddexp.reduce(log_bursts[t + 1:] + np.log(count[t + 1:]))
    log_failed_bits = np.logaddexp(log_failed_bits, log_many + np.logaddexp.reduce(log_symbol_bits))
    return log_distribution, log_failed_bits - math.log(bits)


def codeword_symbol_errors(source, log10_ber_pre_fec, n=CODE_N, k=CODE_K, symbol_bits=SYMBOL_BITS):
    """log10 P(S = s) of s symbol errors in one codeword, s = 0 .. t, and last P(S > t)."""
    return _codeword(source, log10_ber_pre_fec, n, k, symbol_bits)[0] / LN10


def ber_post_fec(source, log10_ber_pre_fec, n=CODE_N, k=CODE_K, symbol_bits=SYMBOL_BITS):
    """log10 bit error rate after RS(n, k) of B-bit symbols, which corrects t = (n - k) / 2 symbols.

    source is a StatisticalEye, a Bursts or an array of P(L). A codeword with more than t symbol errors
    is passed on as received, so its bit errors are the erred bits of its bursts; a corrected one has none.
    A rate below 1e-300, or one that underflows, is returned as -300 with clamped set.
    """
    log_ber = _codeword(source, log10_ber_pre_fec, n, k, symbol_bits)[1] / LN10
    if not log_ber >= LOG10_FLOOR:
        return PostFec(LOG10_FLOOR, True)
    return PostFec(float(log_ber), False)




# MARGIN SCAN AND TIMING

def margin_scan(pulse, instant, bits, slicers, phases, pre=PRE, noise_rms=NOISE_RMS, jitter_ui=JITTER_UI, rate=RATE):
    """Noise-free and statistical eye height and margin against the sampling phase (seconds from instant)."""
    pulse = _pulse(pulse)
    phases = _array("phases", phases)
    jitter_rms = _number("jitter", jitter_ui, nonnegative=True) * pulse.ui
    scan = {name: np.empty(phases.size) for name in ("eye_height", "margin", "stat_eye_height", "stat_margin")}
    for index, phase in enumerate(phases):
        h = pulse.cursors(instant + phase, pre)
        scan["eye_height"][index], scan["margin"][index] = prbs_eye(h, pre, bits, slicers)
        eye = pulse_eye(pulse, [(instant + phase, slicers)], noise_rms, jitter_rms, pre)
        scan["stat_eye_height"][index], scan["stat_margin"][index] = statistical_opening(eye, rate)
    scan["phases"] = phases
    return scan


def timing_bathtub(pulse, phases, shifts, noise_rms=NOISE_RMS, jitter_rms=JITTER_UI * UI, pre=PRE):
    """log10 error rate at the nominal thresholds against a shift of every sampling instant, seconds."""
    pulse = _pulse(pulse)
    phases = _phases(phases)
    shifts = _array("timing shifts", shifts)
    return np.array([ber_pre_fec(pulse_eye(pulse, [(instant + shift, slicers) for instant, slicers in phases],
                                           noise_rms, jitter_rms, pre)) for shift in shifts])


def timing_edges(shifts, log10_rates, rate):
    """Earliest and latest shift of the sampling instant at which the rate is still below the given one.

    Crossings are interpolated in log10 rate between scan points. An edge that the scan does not reach is
    returned as the end of the scan, and an eye already above the rate at zero shift gives (0, 0).
    """
    shifts = _array("timing shifts", shifts, least=3)
    log10_rates = _array("log10 rates", log10_rates, least=3)
    if shifts.size != log10_rates.size or np.any(np.diff(shifts) <= 0):
        raise ModelError("timing shifts must rise and match the rates one to one")
    if not shifts[0] < 0 < shifts[-1]:
        raise ModelError("the timing scan must span zero shift")
    target = math.log10(_rate(rate))
    level = float(np.interp(0.0, shifts, log10_rates))
    if level >= target:
        return 0.0, 0.0

    def crossing(side):
        order = np.nonzero(shifts > 0)[0] if side > 0 else np.nonzero(shifts < 0)[0][::-1]
        inner_shift, inner_level = 0.0, level
        for index in order:
            if log10_rates[index] >= target:
                fraction = (target - inner_level) / (log10_rates[index] - inner_level)
                return inner_shift + fraction * (shifts[index] - inner_shift)
            inner_shift, inner_level = shifts[index], log10_rates[index]
        return float(shifts[order[-1]])

    return float(crossing(-1)), float(crossing(1))


# TAP-1 SWEEP

def tap1_sweep(eye, threshold, trim_plus, trim_minus, codes, rate=RATE, centre=128, full_scale=255):
    """Statistical margin of a one-phase eye at its selected slicers for each tap-1 code, and the code of the largest.

    Code c puts the +h1 slicer at threshold(centre + trim_plus + c) and the -h1 slicer at
    threshold(centre + trim_minus - c), each keeping the eye's offset, kickback and sensitivity; a code whose sums
    leave 0 .. full_scale gets no margin.
    """
    eye = _eye(eye)
    if len(eye.phases) != 1:
        raise ModelError("the tap-1 sweep judges one phase with its own trims")
    codes = np.asarray(_array("tap-1 codes", codes), dtype=int)
    if not callable(threshold):
        raise ModelError("threshold must map a DAC code to volts")
    base = eye.slicers
    margins = np.full(codes.size, -np.inf)
    for index, code in enumerate(codes):
        plus, minus = centre + trim_plus + code, centre + trim_minus - code
        if not (0 <= plus <= full_scale and 0 <= minus <= full_scale):
            continue
        chosen = replace(base, threshold_plus=_number("threshold", threshold(plus)),
                         threshold_minus=_number("threshold", threshold(minus)))
        margins[index] = statistical_opening(eye.with_slicers([chosen]), rate)[1]
    if not np.any(np.isfinite(margins)):
        raise ModelError("no tap-1 code keeps its sums inside the DAC range")
    return int(codes[int(np.argmax(margins))]), margins


# TAP-2 SWEEP

def tap2_weights(transfer, codes):
    """The tap-2 term c2 in volts at each signed code.

    transfer is either a step in volts a code, for a DAC taken as linear, or a pair (magnitudes, terms) measured at
    whole codes from 1 up to TAP2_CODES, rising, the term at code 0 being zero. Between measured codes the term
    follows a not-a-knot cubic spline through them and zero, since the DAC's step falls steadily with the code and
    straight lines between five codes miss by up to 2.5 steps. A negative code takes the term of its magnitude with
    its sign.
    """
    codes = _array("tap-2 codes", codes)
    if np.any(codes != np.round(codes)) or np.any(np.abs(codes) > TAP2_CODES):
        raise ModelError(f"tap-2 codes must be whole numbers within +-{TAP2_CODES}")
    if isinstance(transfer, (tuple, list)) and len(transfer) == 2:
        magnitudes, terms = _array("tap-2 codes measured", transfer[0]), _array("tap-2 terms", transfer[1])
        if magnitudes.shape != terms.shape or magnitudes.size < 2:
            raise ModelError("a tap-2 transfer needs two or more codes, each with its term")
        if (np.any(magnitudes != np.round(magnitudes)) or magnitudes[0] < 1 or magnitudes[-1] != TAP2_CODES
                or np.any(np.diff(magnitudes) <= 0)):
            raise ModelError(f"the tap-2 transfer's codes must rise from 1 or more to {TAP2_CODES}")
        if terms[0] <= 0 or np.any(np.diff(terms) <= 0):
            raise ModelError("the tap-2 terms must be positive and rise with the code")
        spline = CubicSpline(np.concatenate([[0.0], magnitudes]), np.concatenate([[0.0], terms]))
        if np.any(np.diff(spline(np.arange(TAP2_CODES + 1))) <= 0):
            raise ModelError("the spline through the tap-2 terms falls between two codes")
        return np.sign(codes) * spline(np.abs(codes))
    return codes * _number("tap-2 step", transfer, positive=True)


def tap2_code(transfer, weight):
    """The signed code, not rounded, whose term is the weight, within the tap's range."""
    weight = _number("tap-2 term", weight)
    magnitudes = np.arange(TAP2_CODES + 1)
    terms = tap2_weights(transfer, magnitudes)
    return math.copysign(float(np.interp(abs(weight), terms, magnitudes)), weight)


def _tap2_margins(eye, transfer, residue, codes, rate):
    residue = _number("tap-2 residue", residue)
    if not TAP2_RESIDUE_LEAST <= residue <= 1.0:
        raise ModelError(f"the tap-2 residue must lie between {TAP2_RESIDUE_LEAST} and 1, got {residue}")
    codes = _array("tap-2 codes", codes)
    if np.any(codes != np.round(codes)):
        raise ModelError("tap-2 codes must be whole numbers")
    codes = codes.astype(int)
    margins = np.full(codes.size, -np.inf)
    inside = np.abs(codes) <= TAP2_CODES
    if not np.any(inside):
        raise ModelError(f"no tap-2 code lies within +-{TAP2_CODES}")
    weights = np.zeros(codes.size)
    weights[inside] = tap2_weights(transfer, codes[inside])
    for index in np.flatnonzero(inside):
        chosen = [replace(phase.slicers, tap2=float(weights[index]), tap2_residue=residue) for phase in eye.phases]
        margins[index] = statistical_opening(eye.with_slicers(chosen), rate)[1]
    return int(codes[int(np.argmax(margins))]), margins


def tap2_sweep(h, pre, slicers, noise_rms, transfer, residue, codes, rate=RATE):
    """Statistical margin at the selected slicers for each tap-2 code, and the code of the largest.

    Code c feeds back the term of the transfer at c (tap2_weights) with the given residue, the slicers keeping their
    thresholds and impairments. The eye is that of the cursors at the sampling instant with no jitter; a code beyond
    +-TAP2_CODES gets no margin.
    """
    eye = statistical_eye(h, pre, _slicers(slicers), noise_rms)
    return _tap2_margins(eye, transfer, residue, codes, rate)


def tap2_pulse_sweep(pulse, phases, transfer, residue, codes, noise_rms=NOISE_RMS, jitter_rms=JITTER_UI * UI, pre=PRE,
                     rate=RATE):
    """tap2_sweep on the eye of the pulse with the jitter integrated, every phase taking the same code."""
    eye = pulse_eye(pulse, phases, noise_rms, jitter_rms, pre)
    return _tap2_margins(eye, transfer, residue, codes, rate)


# BIT-BY-BIT SIMULATION

def _decide(samples, threshold, truth, sensitivity):
    decisions = samples > threshold
    return np.where(np.abs(samples - threshold) < sensitivity, ~truth, decisions)


def _chain(plus, minus, last):
    """Decisions of the unrolled pair, d[n] = plus[n] if d[n-1] else minus[n], without a loop.

    Where both slicers agree the decision is known. Elsewhere (1, 0) repeats the previous decision and
    (0, 1) inverts it, so a decision is the last known one inverted once for each inversion since.
    """
    known = plus == minus
    inversions = np.cumsum(~known & minus)
    index = np.arange(plus.size)
    anchor = np.maximum.accumulate(np.where(known, index, -1))
    found = anchor >= 0
    anchor = np.maximum(anchor, 0)
    base = np.where(found, plus[anchor], bool(last))
    since = inversions - np.where(found, inversions[anchor], 0)
    return base ^ (since % 2 == 1)


class _Held(NamedTuple):
    """The last three selected decisions and the last three of each data slicer of the pair, oldest first."""
    decided: np.ndarray
    plus: np.ndarray
    minus: np.ndarray


def _held(bits, first):
    """Right decisions before bit first, the quiet line's zeros before bit 0."""
    index = np.arange(first - 3, first)
    right = np.where(index >= 0, bits[np.maximum(index, 0)], 0).astype(bool)
    return _Held(right, right.copy(), right.copy())


def _own_memory(samples, threshold, truth, slicers, held):
    """One data slicer's decisions on both phases, its threshold moved towards its own decision two UI earlier."""
    after_one = _decide(samples, threshold + slicers.memory, truth, slicers.sensitivity)
    if slicers.memory == 0:
        return after_one
    after_zero = _decide(samples, threshold - slicers.memory, truth, slicers.sensitivity)
    decisions = np.empty(samples.size, dtype=bool)
    decisions[0::2] = _chain(after_one[0::2], after_zero[0::2], held[1])
    decisions[1::2] = _chain(after_one[1::2], after_zero[1::2], held[2])
    return decisions


def _slicer_run(samples, bits, begin, slicers, held, by_truth=False):
    """Selected decisions on the samples of bits begin, begin + 1, ..., and what the next run needs to hold.

    samples carry the channel, the noise and the kick; tap 2 is taken here from the decisions n-2 and n-3. The
    previous decision picks the slicer, or the true previous bit with by_truth. The run first takes every
    decision fed to tap 2 as right, which is vectorised and exact up to two bits after the first error, and then
    decides one bit at a time from there until the tap, the selection and each slicer's memory are back on
    that track.
    """
    count = samples.size
    index = np.arange(begin - 3, begin + count)
    truth = np.where(index >= 0, bits[np.maximum(index, 0)], 0).astype(bool)
    symbols = 2.0 * truth - 1.0
    h2_part, h3_part = slicers.tap2_cursors
    tapped = samples - h2_part * symbols[1:-2] - h3_part * symbols[:-3]
    plus = _own_memory(tapped, slicers.threshold_plus + slicers.offset, truth[3:], slicers, held.plus)
    minus = _own_memory(tapped, slicers.threshold_minus + slicers.offset, truth[3:], slicers, held.minus)
    if by_truth:
        decided = np.where(truth[2:-1], plus, minus)
    else:
        decided = _chain(plus, minus, held.decided[2])
    decided = np.concatenate([held.decided, decided])
    plus = np.concatenate([held.plus, plus])
    minus = np.concatenate([held.minus, minus])

    # Bit by bit after each wrong decision that feeds tap 2
    if slicers.tap2 != 0:
        plus_threshold = slicers.threshold_plus + slicers.offset
        minus_threshold = slicers.threshold_minus + slicers.offset
        memory, sensitivity = slicers.memory, slicers.sensitivity

        def decide(sample, threshold, bit):
            if abs(sample - threshold) < sensitivity:
                return not bit
            return sample > threshold

        done = -1
        for wrong in np.flatnonzero(decided != truth):
            if wrong <= done:
                continue
            at = max(wrong + 2, 3)
            matched_before = True
            while at < count + 3:
                sample = (samples[at - 3] - h2_part * (2.0 * decided[at - 2] - 1.0)
                          - h3_part * (2.0 * decided[at - 3] - 1.0))
                bit = truth[at]
                plus_now = decide(sample, plus_threshold + memory * (2.0 * plus[at - 2] - 1.0), bit)
                minus_now = decide(sample, minus_threshold + memory * (2.0 * minus[at - 2] - 1.0), bit)
                selects = truth[at - 1] if by_truth else decided[at - 1]
                now = plus_now if selects else minus_now
                matched = plus_now == plus[at] and minus_now == minus[at] and now == decided[at]
                plus[at], minus[at], decided[at] = plus_now, minus_now, now
                if (matched and matched_before and now == bit and decided[at - 1] == truth[at - 1]
                        and (h3_part == 0 or decided[at - 2] == truth[at - 2])):
                    break
                matched_before = matched
                at += 1
            done = at
    return decided[3:], _Held(decided[-3:], plus[-3:], minus[-3:])


def simulate_decisions(h, pre, slicers, noise_rms, bits_count, seed, n=CODE_N, k=CODE_K, symbol_bits=SYMBOL_BITS):
    """Seeded bit-by-bit run of the loop-unrolled decisions on random bits with Gaussian noise.

    The previous decision picks the threshold. The offset shifts both thresholds with its sign, the
    kickback pushes each sample towards the wrong side, and a sample within the sensitivity of its
    threshold is decided wrong. Tap 2 takes c2 ((1 - r) d[n-2] + r d[n-3]) from each sample with the run's own
    decisions, right or wrong. Each of the four data slicers moves its threshold by the memory towards its own
    last decision, two UI earlier on its phase, whether or not that decision was selected; this is the exact
    memory, where the statistical eye counts it at its worst sign. Returns error positions, the burst-length
    histogram (index 0 is L = 1) and the histogram of symbol errors per codeword.
    """
    h, pre = _cursors(h, pre)
    slicers = _slicers(slicers)
    noise_rms = _number("noise rms", noise_rms, nonnegative=True)
    bits_count = _count("bits_count", bits_count, least=h.size + 1)
    n, t, symbol_bits = _code(n, k, symbol_bits)
    post = h.size - pre - 1
    rng = np.random.default_rng(_count("seed", seed))
    bits = rng.integers(0, 2, bits_count, dtype=np.int8)
    symbols = 2.0 * bits - 1.0

    # Decisions, chunk by chunk
    first, stop = max(post, 3 if slicers.tap2 else 1), bits_count - pre
    if stop <= first:
        raise ModelError(f"{bits_count} bits leave no bit to decide")
    errors = np.zeros(stop - first, dtype=bool)
    held = _held(bits, first)
    for begin in range(first, stop, SIMULATION_CHUNK):
        end = min(begin + SIMULATION_CHUNK, stop)
        samples = np.convolve(symbols[begin - post:end + pre], h, mode="valid")
        samples = samples + rng.normal(0.0, noise_rms, end - begin) - symbols[begin:end] * abs(slicers.kickback)
        decisions, held = _slicer_run(samples, bits, begin, slicers, held)
        errors[begin - first:end - first] = decisions != (bits[begin:end] == 1)

    # Bursts
    edges = np.diff(np.concatenate([[0], errors.astype(np.int8), [0]]))
    lengths = np.nonzero(edges == -1)[0] - np.nonzero(edges == 1)[0]
    burst_lengths = np.bincount(lengths)[1:] if lengths.size else np.zeros(0, dtype=int)

    # Codewords
    block = n * symbol_bits
    codewords = errors.size // block
    per_symbol = errors[:codewords * block].reshape(codewords, n, symbol_bits)
    symbol_errors = per_symbol.any(axis=2).sum(axis=1)
    failed = symbol_errors > t
    return {
        "bits": int(errors.size),
        "errors": int(errors.sum()),
        "error_positions": np.nonzero(errors)[0] + first,
        "bursts": int(lengths.size),
        "burst_lengths": burst_lengths,
        "codewords": int(codewords),
        "symbol_errors": np.bincount(symbol_errors, minlength=t + 2),
        "failed_codewords": int(failed.sum()),
        "failed_bits": int(per_symbol[failed].sum()),
    }


def simulate_jitter(pulse, instant, slicers, noise_rms, jitter_rms, bits_count, seed, pre=PRE, post=None):
    """Seeded run of samples with a Gaussian timing offset and Gaussian noise on each, on random bits.

    Every bit's sample takes its own offset, which moves all of its cursors together; the tap-2 term stays
    where it is. The slicer is the one that the true previous bit selects, as in ber_pre_fec, while tap 2 takes
    the run's own decisions, so its errors feed back. Offset, kickback, sensitivity and memory act as in
    simulate_decisions. Returns the bits judged and the errors among them, and the same for the bits whose
    decisions n-2 and n-3 were right, which is what ber_pre_fec estimates.
    """
    pulse = _pulse(pulse)
    slicers = _slicers(slicers)
    noise_rms = _number("noise rms", noise_rms, nonnegative=True)
    jitter_rms = _number("jitter rms", jitter_rms, nonnegative=True)
    bits_count = _count("bits_count", bits_count, least=2)
    rng = np.random.default_rng(_count("seed", seed))
    bits = rng.integers(0, 2, bits_count, dtype=np.int8)
    offsets = rng.normal(0.0, jitter_rms, bits_count)
    noise = rng.normal(0.0, noise_rms, bits_count)
    post = pulse.post_count(instant, max(offsets.max(), 0.0)) if post is None else _count("post", post)
    span = pre + post + 1
    if bits_count < span + 1:
        raise ModelError(f"{bits_count} bits are too few for {span} cursors")
    symbols = 2.0 * bits - 1.0
    windows = sliding_window_view(symbols, span)[:, ::-1]

    judged = np.arange(max(post, 3 if slicers.tap2 else 1), bits_count - pre)
    if judged.size == 0:
        raise ModelError(f"{bits_count} bits leave no bit to judge")
    errors = np.zeros(judged.size, dtype=bool)
    held = _held(bits, judged[0])
    for begin in range(0, judged.size, JITTER_CHUNK):
        chosen = judged[begin:begin + JITTER_CHUNK]
        cursors = pulse.table(instant, offsets[chosen], pre, post) if jitter_rms > 0 else None
        if cursors is None:
            cursors = np.broadcast_to(pulse.cursors(instant, pre, post), (chosen.size, span))
        samples = np.einsum("ij,ij->i", cursors, windows[chosen - post])
        samples = samples + noise[chosen] - symbols[chosen] * abs(slicers.kickback)
        decisions, held = _slicer_run(samples, bits, chosen[0], slicers, held, by_truth=True)
        errors[begin:begin + chosen.size] = decisions != (bits[chosen] == 1)

    # Bits whose tap-2 decisions were right
    wrong = np.concatenate([np.zeros(3, dtype=bool), errors])
    fed_right = ~wrong[1:-2] & ~wrong[:-3]
    return {"bits": int(judged.size), "errors": int(errors.sum()), "bits_fed_right": int(fed_right.sum()),
            "errors_fed_right": int(np.count_nonzero(errors & fed_right))}


# SUMMARY

def _floored(values, floor):
    values = np.asarray(values, dtype=float)
    return [round(float(value), 4) for value in np.maximum(values, floor)], bool(np.any(~(values >= floor)))


def summary(pulse, phases, bits, noise_rms=NOISE_RMS, jitter_ui=JITTER_UI, pre=PRE, rate=RATE, max_length=20,
            corner=None):
    """Figures of the lane model at one corner, as plain numbers for JSON.

    phases holds (instant, Slicers) for the even and then the odd phase, each with its own tap 2 and memory. Noise
    is at the slicer input. Logs of rates are floored at the eye's floor, which is printed beside them. The
    cursors printed are the pulse's, which holds no tap 2; h2 is printed with the even phase's tap taken off too.
    """
    pulse = _pulse(pulse)
    phases = _phases(phases)
    jitter_rms = _number("jitter", jitter_ui, nonnegative=True) * pulse.ui
    instant, slicers = phases[0]
    h = pulse.cursors(instant, pre)
    h2 = float(h[pre + 2]) if h.size > pre + 2 else 0.0
    tail = tail_extension(h)
    eye = pulse_eye(pulse, phases, noise_rms, jitter_rms, pre)
    floor = eye.log10_floor
    height, margin = prbs_eye(h, pre, bits, slicers)
    stat_height, stat_margin = statistical_opening(eye, rate)
    log10_pre = ber_pre_fec(eye)
    printed_pre = max(log10_pre, floor)
    bursts = burst_model(eye, max_length)
    # The FEC estimate takes bursts up to t B bits, beyond which one burst fails a codeword alone. Below the floor
    # it starts from the floor, so it bounds the rate from above.
    code_bursts = burst_model(eye, (CODE_N - CODE_K) // 2 * SYMBOL_BITS)
    post_fec = ber_post_fec(code_bursts, printed_pre)
    log10_failure = codeword_symbol_errors(code_bursts, printed_pre)[-1]

    # Margins at deep rates, the timing eye and the noise that reaches 1e-12
    deep = {f"{rate_deep:.0e}": 1e3 * voltage_margin(eye, rate_deep) for rate_deep in DEEP_RATES}
    shifts = 1e-12 * np.arange(-30, 31, TIMING_STEP_PS)
    timing = timing_bathtub(pulse, phases, shifts, noise_rms, jitter_rms, pre)
    early, late = timing_edges(shifts, timing, DEEP_RATES[0])
    noise_deep = noise_for_rate(eye, DEEP_RATES[0])

    # Voltage bathtub over the eye's span
    span = 1.5 * (abs(h[pre]) + abs(h[pre + 1]))
    span = 5e-3 * math.ceil(span / 5e-3)
    volts = np.linspace(-span, span, 201)
    rates = {name: _floored(bathtub(eye, volts, name), floor) for name in ("plus", "minus", "combined")}
    timing_rates = _floored(timing, floor)

    phase_scan = 1e-12 * np.arange(-SCAN_PS, SCAN_PS + 1)
    scan = margin_scan(pulse, instant, bits, slicers, phase_scan, pre, noise_rms, jitter_ui, rate)
    probabilities, probabilities_floored = _floored(bursts.log10_probabilities, LOG10_FLOOR)
    return {
        "corner": corner,
        "sampling_delay_ps": 1e12 * (instant - pulse.start),
        "phase_instants_ps": [1e12 * (chosen - pulse.start) for chosen, _ in phases],
        "phase_thresholds_mv": [[1e3 * chosen.threshold_plus, 1e3 * chosen.threshold_minus] for _, chosen in phases],
        "model_h0_mv": 1e3 * h[pre],
        "model_h1_mv": 1e3 * h[pre + 1],
        "model_h2_mv": 1e3 * h2,
        "model_h2_after_tap2_mv": 1e3 * (h2 - slicers.tap2_cursors[0]),
        "phase_tap2_mv": [1e3 * chosen.tap2 for _, chosen in phases],
        "phase_tap2_residue": [chosen.tap2_residue for _, chosen in phases],
        "phase_memory_mv": [1e3 * chosen.memory for _, chosen in phases],
        "model_cursors_mv": [1e3 * value for value in h],
        "model_post_cursors": int(h.size - pre - 1),
        "model_tail_cursors": int(tail.size),
        "model_tail_sum_mv": 1e3 * float(np.abs(tail).sum()),
        "model_eye_height_mv": 1e3 * height,
        "model_margin_mv": 1e3 * margin,
        "model_stat_eye_mv": 1e3 * stat_height,
        "model_stat_margin_mv": 1e3 * stat_margin,
        "stat_rate": rate,
        "noise_mv_rms": 1e3 * noise_rms,
        "noise_place": "slicer input",
        "jitter_ui_rms": jitter_ui,
        "log10_floor": floor,
        "log10_ber_pre_fec": printed_pre,
        "ber_pre_fec_floored": bool(log10_pre < floor),
        "log10_ber_post_fec": post_fec.log10_ber,
        "post_fec_bound": bool(log10_pre < floor),
        "post_fec_clamped": post_fec.clamped,
        "log10_codeword_failure": max(float(log10_failure), LOG10_FLOOR),
        "margin_1e12_mv": deep["1e-12"],
        "margin_1e15_mv": deep["1e-15"],
        "timing_early_1e12_ps": 1e12 * early,
        "timing_late_1e12_ps": 1e12 * late,
        "timing_margin_1e12_ps": 1e12 * min(-early, late),
        "horizontal_eye_1e12_ps": 1e12 * (late - early),
        "noise_for_1e12_mv_rms": 1e3 * noise_deep,
        "burst_mean_length": bursts.mean_length,
        "burst_probabilities": [float(10.0 ** value) for value in probabilities],
        "log10_burst_probabilities": probabilities,
        "log10_burst_remainder": max(bursts.log10_remainder, LOG10_FLOOR),
        "bathtub": {
            "shifts_mv": [round(1e3 * value, 4) for value in volts],
            "log10_rate_plus": rates["plus"][0],
            "log10_rate_minus": rates["minus"][0],
            "log10_rate": rates["combined"][0],
        },
        "timing_bathtub": {
            "shifts_ps": [round(1e12 * value, 3) for value in shifts],
            "log10_rate": timing_rates[0],
        },
        "margin_scan": {
            "phases_ps": [round(1e12 * value, 3) for value in scan["phases"]],
            "eye_height_mv": [1e3 * value for value in scan["eye_height"]],
            "margin_mv": [1e3 * value for value in scan["margin"]],
            "stat_eye_height_mv": [1e3 * value for value in scan["stat_eye_height"]],
            "stat_margin_mv": [1e3 * value for value in scan["stat_margin"]],
        },
    }
