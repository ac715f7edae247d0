import math
from dataclasses import dataclass
from itertools import product
from typing import NamedTuple

import numpy as np
from scipy.special import log_ndtr

# lane and link
UI = 62.5e-12
NOISE_RMS = 1e-3
JITTER_UI = 0.02
RATE = 1e-9
PRE = 2
POST = 10
SCAN_PS = 20
CODE_N = 528
CODE_K = 514
SYMBOL_BITS = 10

# numerics
LN10 = math.log(10.0)
LN_HALF = math.log(0.5)
LOG10_FLOOR = -300.0
MOST_ENUMERATED = 16
EDGE_STEPS = 60
EDGE_VOLTS = 1e-12
SIMULATION_CHUNK = 1 << 20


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


def _rate(rate):
    rate = _number("error rate", rate)
    if not 1e-300 <= rate < 0.25:
        raise ModelError(f"an eye edge needs a rate between 1e-300 and 0.25, got {rate}")
    return rate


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
        self._slopes = np.gradient(self.volts, self.times)

    def _sample(self, trace, instant, pre, post):
        instant = _number("sampling instant", instant)
        pre, post = _count("pre", pre), _count("post", post)
        at = instant + self.ui * np.arange(-pre, post + 1)
        # The line rests before the bit is sent, so cursors before both the trace and the start are zero.
        early = at < self.times[0]
        if np.any(at[early] >= self.start):
            raise ModelError("a cursor lies after the pulse starts but before its trace begins")
        if at[-1] > self.times[-1]:
            raise ModelError(f"cursor {post} lies {1e12 * (at[-1] - self.times[-1]):.1f} ps after the trace ends")
        return np.where(early, 0.0, np.interp(at, self.times, trace))

    def cursors(self, instant, pre=PRE, post=POST):
        """h[-pre] .. h[post] at instant + k UI, main cursor at index pre."""
        return self._sample(self.volts, instant, pre, post)

    def slopes(self, instant, pre=PRE, post=POST):
        """dV/dt of the pulse at the cursor instants, V/s."""
        return self._sample(self._slopes, instant, pre, post)

    def peak_time(self):
        after = np.nonzero(self.times >= self.start)[0]
        return float(self.times[after[np.argmax(self.volts[after])]])


@dataclass
class Slicers:
    threshold_plus: float
    threshold_minus: float
    offset: float = 0.0
    kickback: float = 0.0
    sensitivity: float = 0.0

    def __post_init__(self):
        self.threshold_plus = _number("threshold_plus", self.threshold_plus)
        self.threshold_minus = _number("threshold_minus", self.threshold_minus)
        self.offset = _number("offset", self.offset)
        self.kickback = _number("kickback", self.kickback)
        self.sensitivity = _number("sensitivity", self.sensitivity, nonnegative=True)

    def threshold(self, previous):
        return self.threshold_plus if previous == 1 else self.threshold_minus

    @property
    def loss(self):
        """Room that offset, kickback and the dead band take from every sample, each at its worst sign."""
        return abs(self.offset) + abs(self.kickback) + self.sensitivity


# NOISE-FREE EYE ON A BIT SEQUENCE

def noise_free_samples(h, pre, bits):
    """y[n] = sum_k h[k] s[n-k] for each n whose bits n-post .. n+pre exist, with those n."""
    h, pre = _cursors(h, pre)
    bits = _bits(bits, least=h.size + 1)
    post = h.size - pre - 1
    y = np.convolve(2.0 * bits - 1.0, h, mode="valid")
    index = np.arange(post, bits.size - pre)
    if post == 0:
        y, index = y[1:], index[1:]
    return y, index


def prbs_eye(h, pre, bits, slicers):
    """Height and voltage margin of the noise-free eye at the slicer that each previous bit selects.

    Height is the lowest one above its threshold less the highest zero, margin the nearer of the two edges,
    as on the transistor samples. Offset, kickback and sensitivity enter only the statistical eye.
    """
    slicers = _slicers(slicers)
    y, index = noise_free_samples(h, pre, bits)
    bits = np.asarray(bits, dtype=np.int8)
    threshold = np.where(bits[index - 1] == 1, slicers.threshold_plus, slicers.threshold_minus)
    distance = y - threshold
    ones, zeros = distance[bits[index] == 1], distance[bits[index] == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ModelError("the eye needs both ones and zeros")
    upper, lower = ones.min(), zeros.max()
    return float(upper - lower), float(min(upper, -lower))


# STATISTICAL EYE

@dataclass
class StatisticalEye:
    means: dict      # (previous bit, bit): noise-free sample for every pattern of the other cursors
    sigmas: dict     # same keys: noise and jitter through the slope, in quadrature
    slicers: Slicers
    noise_rms: float
    jitter_rms: float


def statistical_eye(h, slopes, pre, slicers, noise_rms=NOISE_RMS, jitter_rms=JITTER_UI * UI):
    """Samples at the selected slicers over every pattern of the cursors other than h0 and h1.

    The patterns are enumerated, equally likely. For previous bit p and bit c the sample is
        y = h0 s_c + h1 s_p + sum h[k] s[k]
    and its spread is
        sigma = sqrt(noise^2 + (jitter * |h0' s_c + h1' s_p + sum h'[k] s[k]|)^2).
    """
    h, pre = _cursors(h, pre)
    slicers = _slicers(slicers)
    noise_rms = _number("noise rms", noise_rms, nonnegative=True)
    jitter_rms = _number("jitter rms", jitter_rms, nonnegative=True)
    if slopes is None:
        if jitter_rms > 0:
            raise ModelError("jitter needs the slopes of the pulse")
        slopes = np.zeros_like(h)
    slopes = _array("slopes", slopes)
    if slopes.shape != h.shape:
        raise ModelError(f"{slopes.size} slopes against {h.size} cursors")

    main, first = pre, pre + 1
    h1 = h[first] if first < h.size else 0.0
    slope1 = slopes[first] if first < h.size else 0.0
    others = [k for k in range(h.size) if k not in (main, first)]
    if len(others) > MOST_ENUMERATED:
        raise ModelError(f"{len(others)} other cursors are too many to enumerate; keep {MOST_ENUMERATED} or fewer")
    patterns = np.array(list(product((-1.0, 1.0), repeat=len(others))), dtype=float)
    patterns = patterns.reshape(2 ** len(others), len(others))
    isi = patterns @ h[others]
    isi_slope = patterns @ slopes[others]

    means, sigmas = {}, {}
    for previous in (1, 0):
        for bit in (1, 0):
            s_c, s_p = 2 * bit - 1, 2 * previous - 1
            means[previous, bit] = h[main] * s_c + h1 * s_p + isi
            slope = slopes[main] * s_c + slope1 * s_p + isi_slope
            sigmas[previous, bit] = np.hypot(noise_rms, jitter_rms * np.abs(slope))
    return StatisticalEye(means, sigmas, slicers, noise_rms, jitter_rms)


def _log_mean_exp(values, axis=-1):
    top = np.max(values, axis=axis, keepdims=True)
    top = np.where(np.isfinite(top), top, 0.0)
    with np.errstate(divide="ignore"):
        return np.log(np.mean(np.exp(values - top), axis=axis)) + np.squeeze(top, axis)


def _log_errors(eye, previous, bit, thresholds):
    """ln of the mean over patterns of Q(room / sigma) for one class, at each threshold.

    The room is the distance from the threshold to the sample on the bit's side, less the slicer's loss.
    A sample with no spread errs when it has no room.
    """
    means, sigmas = eye.means[previous, bit], eye.sigmas[previous, bit]
    thresholds = np.atleast_1d(np.asarray(thresholds, dtype=float))[:, None]
    room = (means - thresholds if bit == 1 else thresholds - means) - eye.slicers.loss
    z = np.divide(room, sigmas, out=np.where(room > 0, np.inf, -np.inf), where=sigmas > 0)
    return _log_mean_exp(log_ndtr(-z), axis=1)


def _log_selected(eye, previous, thresholds):
    """ln of the error rate at the slicer of one previous bit, ones and zeros equally likely."""
    return np.logaddexp(_log_errors(eye, previous, 1, thresholds), _log_errors(eye, previous, 0, thresholds)) + LN_HALF


def bathtub(eye, shifts, slicer="combined"):
    """log10 error rate against a shift of the thresholds, volts.

    slicer is "plus" or "minus" for the rate at that slicer given its previous bit, or "combined" for
    the mean of the two, the rate of the lane when every previous decision is right.
    """
    eye = _eye(eye)
    shifts = _array("threshold shifts", shifts)
    rates = {previous: _log_selected(eye, previous, eye.slicers.threshold(previous) + shifts) for previous in (1, 0)}
    if slicer == "plus":
        return rates[1] / LN10
    if slicer == "minus":
        return rates[0] / LN10
    if slicer == "combined":
        return (np.logaddexp(rates[1], rates[0]) + LN_HALF) / LN10
    raise ModelError(f"slicer must be plus, minus or combined, got {slicer!r}")


def ber_pre_fec(eye):
    """log10 error rate at the nominal thresholds, every previous decision right."""
    return float(bathtub(eye, [0.0])[0])


def _edge(eye, previous, bit, log_rate):
    """Threshold shift at which this class's errors at its slicer reach the rate, by bisection."""
    means, sigmas = eye.means[previous, bit], eye.sigmas[previous, bit]
    loss = eye.slicers.loss if bit == 1 else -eye.slicers.loss
    zero_room = means - eye.slicers.threshold(previous) - loss
    reach = 40 * sigmas.max() + 1e-9
    if bit == 1:
        open_shift, closed_shift = zero_room.min() - reach, zero_room.max() + 1e-9
    else:
        open_shift, closed_shift = zero_room.max() + reach, zero_room.min() - 1e-9
    threshold = eye.slicers.threshold(previous)
    for _ in range(EDGE_STEPS):
        if abs(closed_shift - open_shift) < EDGE_VOLTS:
            break
        middle = 0.5 * (open_shift + closed_shift)
        if _log_errors(eye, previous, bit, threshold + middle)[0] + LN_HALF >= log_rate:
            closed_shift = middle
        else:
            open_shift = middle
    return 0.5 * (open_shift + closed_shift)


def eye_edges(eye, rate=RATE):
    """Upper and lower edges of each selected slicer's eye at the rate, as threshold shifts in volts.

    Each edge is where the errors on its own side reach the rate, so that a closed eye gets a negative
    height as on the noise-free samples. Where the eye is open, the other side adds nothing measurable there.
    Returns {previous bit: (upper, lower)}.
    """
    eye = _eye(eye)
    log_rate = math.log(_rate(rate))
    return {previous: (_edge(eye, previous, 1, log_rate), _edge(eye, previous, 0, log_rate)) for previous in (1, 0)}


def statistical_opening(eye, rate=RATE):
    """Height and margin of the statistical eye at the rate, over both selected slicers."""
    edges = eye_edges(eye, rate)
    upper = min(edges[1][0], edges[0][0])
    lower = max(edges[1][1], edges[0][1])
    return float(upper - lower), float(min(upper, -lower))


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


def burst_model(eye, max_length=20):
    """Burst-length probabilities of the loop-unrolled tap 1.

    This is the recursive model of Dong, Huang and Zhang, "Improved Engineering Analysis in FEC System Gain
    for 56G PAM4 Applications", DesignCon 2018, section 3.1, for one tap. A burst starts with an error on the right slicer. A wrong decision selects the other slicer for the
    next bit, whose error is then read off the bathtub of its true previous bit at the shift between the
    two thresholds (2 h1 when they sit at +h1 and -h1). With one tap, the register holds the last decision
    alone, so the recursion runs over the true value of the last erred bit:
        u_1(c) = P(first error on a bit c),  u_L+1(c) = sum_p u_L(p) E(p, c),
        P(L) = sum_p u_L(p) (1 - E(p, 0) - E(p, 1)),
    with E(p, c) = P(next bit is c and errs | error on a bit p). Logs throughout, so that no term underflows.
    """
    eye = _eye(eye)
    max_length = _count("max_length", max_length, least=1)
    slicers = eye.slicers
    first = np.array([np.logaddexp(_log_errors(eye, 1, bit, slicers.threshold(1))[0],
                                   _log_errors(eye, 0, bit, slicers.threshold(0))[0]) for bit in (0, 1)])
    if not np.isfinite(first).any():
        raise ModelError("no error ever starts a burst: the eye is open with no noise")
    log_u = first - np.logaddexp(first[0], first[1])
    step = np.array([[_log_errors(eye, previous, bit, slicers.threshold(1 - previous))[0] + LN_HALF
                      for bit in (0, 1)] for previous in (0, 1)])
    with np.errstate(divide="ignore"):
        log_end = np.log(-np.expm1(np.logaddexp(step[:, 0], step[:, 1])))

    log_probabilities = np.empty(max_length)
    for length in range(max_length):
        log_probabilities[length] = np.logaddexp.reduce(log_u + log_end)
        log_u = np.logaddexp.reduce(log_u[:, None] + step, axis=0)

    # Mean length and the tail's bits from sum over L > M of P(length >= L) = u_M+1 (I - E)^-1 1
    chain = np.eye(2) - np.exp(step)
    if abs(np.linalg.det(chain)) < 1e-12:
        raise ModelError("bursts never end: every decision after a wrong one fails")
    to_end = np.linalg.solve(chain, np.ones(2))
    start = np.exp(first - np.logaddexp(first[0], first[1]))
    remainder = np.logaddexp.reduce(log_u)
    with np.errstate(divide="ignore"):
        tail = np.logaddexp.reduce(log_u + np.log(to_end))
        remainder_bits = np.logaddexp(math.log(max_length) + remainder, tail)
    return Bursts(log_probabilities / LN10, float(remainder / LN10), float(remainder_bits / LN10),
                  float(start @ to_end))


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


# MARGIN SCAN

def margin_scan(pulse, instant, bits, slicers, phases, pre=PRE, post=POST, noise_rms=NOISE_RMS, jitter_ui=JITTER_UI,
                rate=RATE):
    """Noise-free and statistical eye height and margin against the sampling phase (seconds from instant)."""
    if not isinstance(pulse, Pulse):
        raise ModelError(f"pulse must be a Pulse, got {type(pulse).__name__}")
    phases = _array("phases", phases)
    jitter_rms = _number("jitter", jitter_ui, nonnegative=True) * pulse.ui
    scan = {name: np.empty(phases.size) for name in ("eye_height", "margin", "stat_eye_height", "stat_margin")}
    for index, phase in enumerate(phases):
        h = pulse.cursors(instant + phase, pre, post)
        scan["eye_height"][index], scan["margin"][index] = prbs_eye(h, pre, bits, slicers)
        eye = statistical_eye(h, pulse.slopes(instant + phase, pre, post), pre, slicers, noise_rms, jitter_rms)
        scan["stat_eye_height"][index], scan["stat_margin"][index] = statistical_opening(eye, rate)
    scan["phases"] = phases
    return scan


# TAP-1 SWEEP

def tap1_sweep(h, slopes, pre, threshold, trim_plus, trim_minus, codes, offset=0.0, kickback=0.0,
               noise_rms=NOISE_RMS, jitter_rms=JITTER_UI * UI, rate=RATE, centre=128, full_scale=255):
    """Statistical margin at the selected slicers for each tap-1 code, and the code of the largest.

    Code c puts the +h1 slicer at threshold(centre + trim_plus + c) and the -h1 slicer at
    threshold(centre + trim_minus - c); a code whose sums leave 0 .. full_scale gets no margin.
    """
    h, pre = _cursors(h, pre)
    codes = np.asarray(_array("tap-1 codes", codes), dtype=int)
    if not callable(threshold):
        raise ModelError("threshold must map a DAC code to volts")
    margins = np.full(codes.size, -np.inf)
    for index, code in enumerate(codes):
        plus, minus = centre + trim_plus + code, centre + trim_minus - code
        if not (0 <= plus <= full_scale and 0 <= minus <= full_scale):
            continue
        slicers = Slicers(threshold(plus), threshold(minus), offset=offset, kickback=kickback)
        eye = statistical_eye(h, slopes, pre, slicers, noise_rms, jitter_rms)
        margins[index] = statistical_opening(eye, rate)[1]
    if not np.any(np.isfinite(margins)):
        raise ModelError("no tap-1 code keeps its sums inside the DAC range")
    return int(codes[int(np.argmax(margins))]), margins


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


def simulate_decisions(h, pre, slicers, noise_rms, bits_count, seed, n=CODE_N, k=CODE_K, symbol_bits=SYMBOL_BITS):
    """Seeded bit-by-bit run of the loop-unrolled decisions on random bits with Gaussian noise.

    The previous decision picks the threshold. The offset shifts both thresholds with its sign, the
    kickback pushes each sample towards the wrong side, and a sample within the sensitivity of its
    threshold is decided wrong. Returns error positions, the burst-length histogram (index 0 is L = 1)
    and the histogram of symbol errors per codeword.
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
    first, stop = max(post, 1), bits_count - pre
    errors = np.zeros(stop - first, dtype=bool)
    last = bits[first - 1]
    for begin in range(first, stop, SIMULATION_CHUNK):
        end = min(begin + SIMULATION_CHUNK, stop)
        truth = bits[begin:end] == 1
        samples = np.convolve(symbols[begin - post:end + pre], h, mode="valid")
        samples = samples + rng.normal(0.0, noise_rms, end - begin) - symbols[begin:end] * abs(slicers.kickback)
        plus = _decide(samples, slicers.threshold_plus + slicers.offset, truth, slicers.sensitivity)
        minus = _decide(samples, slicers.threshold_minus + slicers.offset, truth, slicers.sensitivity)
        decisions = _chain(plus, minus, last)
        errors[begin - first:end - first] = decisions != truth
        last = decisions[-1]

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


# SUMMARY

def _finite(values):
    values = np.asarray(values, dtype=float)
    clamped = bool(np.any(~(values >= LOG10_FLOOR)))
    return [round(float(value), 4) for value in np.where(values >= LOG10_FLOOR, values, LOG10_FLOOR)], clamped


def summary(pulse, instant, slicers, bits, noise_rms=NOISE_RMS, jitter_ui=JITTER_UI, pre=PRE, post=POST, rate=RATE,
            max_length=20, corner=None):
    """Figures of the lane model at one corner, as plain numbers for JSON. Logs of rates are clamped at -300."""
    if not isinstance(pulse, Pulse):
        raise ModelError(f"pulse must be a Pulse, got {type(pulse).__name__}")
    jitter_rms = _number("jitter", jitter_ui, nonnegative=True) * pulse.ui
    h = pulse.cursors(instant, pre, post)
    eye = statistical_eye(h, pulse.slopes(instant, pre, post), pre, slicers, noise_rms, jitter_rms)
    height, margin = prbs_eye(h, pre, bits, slicers)
    stat_height, stat_margin = statistical_opening(eye, rate)
    log10_pre = ber_pre_fec(eye)
    bursts = burst_model(eye, max_length)
    # The FEC estimate takes bursts up to t B bits, beyond which one burst fails a codeword alone
    code_bursts = burst_model(eye, (CODE_N - CODE_K) // 2 * SYMBOL_BITS)
    post_fec = ber_post_fec(code_bursts, log10_pre)
    log10_failure = codeword_symbol_errors(code_bursts, log10_pre)[-1]

    # Bathtub over the eye's span
    span = 1.5 * (abs(h[pre]) + abs(h[pre + 1] if pre + 1 < h.size else 0.0))
    span = 5e-3 * math.ceil(span / 5e-3)
    shifts = np.linspace(-span, span, 201)
    rates = {name: _finite(bathtub(eye, shifts, name)) for name in ("plus", "minus", "combined")}

    phases = 1e-12 * np.arange(-SCAN_PS, SCAN_PS + 1)
    scan = margin_scan(pulse, instant, bits, slicers, phases, pre, post, noise_rms, jitter_ui, rate)
    probabilities, probabilities_clamped = _finite(bursts.log10_probabilities)
    return {
        "corner": corner,
        "sampling_delay_ps": 1e12 * (instant - pulse.start),
        "model_h0_mv": 1e3 * h[pre],
        "model_h1_mv": 1e3 * (h[pre + 1] if pre + 1 < h.size else 0.0),
        "model_cursors_mv": [1e3 * value for value in h],
        "model_eye_height_mv": 1e3 * height,
        "model_margin_mv": 1e3 * margin,
        "model_stat_eye_mv": 1e3 * stat_height,
        "model_stat_margin_mv": 1e3 * stat_margin,
        "stat_rate": rate,
        "noise_mv_rms": 1e3 * noise_rms,
        "jitter_ui_rms": jitter_ui,
        "log10_ber_pre_fec": max(log10_pre, LOG10_FLOOR),
        "log10_ber_post_fec": post_fec.log10_ber,
        "post_fec_clamped": post_fec.clamped,
        "log10_codeword_failure": max(float(log10_failure), LOG10_FLOOR),
        "burst_mean_length": bursts.mean_length,
        "burst_probabilities": [float(10.0 ** value) for value in probabilities],
        "log10_burst_probabilities": probabilities,
        "log10_burst_remainder": max(bursts.log10_remainder, LOG10_FLOOR),
        "log10_floor": LOG10_FLOOR,
        "log10_clamped": (probabilities_clamped or any(clamped for _, clamped in rates.values())
                          or not min(log10_pre, log10_failure, bursts.log10_remainder) >= LOG10_FLOOR),
        "bathtub": {
            "shifts_mv": [round(1e3 * value, 4) for value in shifts],
            "log10_rate_plus": rates["plus"][0],
            "log10_rate_minus": rates["minus"][0],
            "log10_rate": rates["combined"][0],
        },
        "margin_scan": {
            "phases_ps": [round(1e12 * value, 3) for value in scan["phases"]],
            "eye_height_mv": [1e3 * value for value in scan["eye_height"]],
            "margin_mv": [1e3 * value for value in scan["margin"]],
            "stat_eye_height_mv": [1e3 * value for value in scan["stat_eye_height"]],
            "stat_margin_mv": [1e3 * value for value in scan["stat_margin"]],
        },
    }
