import math

import numpy as np


class MeasureError(ValueError):
    pass


def _trace(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.size < 2 or values.shape != times.shape:
        raise MeasureError("a trace needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("a trace holds a value that is not a number")
    if np.any(np.diff(times) < 0):
        raise MeasureError("trace times go backwards")
    return times, values


def sample(times, values, at):
    """Values of a trace at the given instants, by linear interpolation."""
    times, values = _trace(times, values)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < times[0] or at.max() > times[-1]):
        raise MeasureError("a sampling instant lies outside the trace")
    return np.interp(at, times, values)


def _crossing_points(times, values, level):
    times, values = _trace(times, values)
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index]), above[index + 1]


def crossings(times, values, level):
    """Instants at which the trace crosses the level, either way."""
    return _crossing_points(times, values, level)[0]


def edges(times, values, level):
    """Rising and falling crossings of a level."""
    instants, rising = _crossing_points(times, values, level)
    return instants[rising], instants[~rising]


# DESERIALISER OUTPUT

def word_stream(times, lanes, clock, level, after=0.0):
    """Bits read from the lanes at every edge of the word clock, lane 0 first, as one stream."""
    if len(lanes) == 0:
        raise MeasureError("no data lanes")
    ticks = crossings(times, clock, level)
    ticks = ticks[ticks > after]
    if ticks.size == 0:
        raise MeasureError("the word clock has no edge")
    words = np.array([sample(times, lane, ticks) > level for lane in lanes], dtype=np.int8)
    return words.T.reshape(-1), ticks


def align_and_compare(received, sent, count, first_sent=0):
    """Errors over count bits at the alignment with the fewest errors.

    Received bit i is taken as sent bit i + shift. The compared bits are the last count received bits whose
    sent bit exists and is at or after first_sent. Returns errors, shift and the number compared.
    """
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    if received.size < count or sent.size < count or count <= 0:
        raise MeasureError(f"{received.size} received and {sent.size} sent bits cannot give {count} compared bits")
    if not (np.isin(received, (0, 1)).all() and np.isin(sent, (0, 1)).all()):
        raise MeasureError("bits must be 0 or 1")
    best = None
    for shift in range(first_sent - received.size + 1, sent.size):
        index = np.arange(received.size)
        sent_index = index + shift
        usable = (sent_index >= first_sent) & (sent_index < sent.size)
        if usable.sum() < count:
            continue
        chosen = index[usable][-count:]
        errors = int(np.count_nonzero(received[chosen] != sent[chosen + shift]))
        if best is None or errors < best[0]:
            best = (errors, shift)
    if best is None:
        raise MeasureError(f"no alignment leaves {count} bits to compare")
    return best[0], best[1], count


# EYE AT THE SELECTED SLICER

def selected_eye(samples, bits, previous, threshold_plus, threshold_minus):
    """Inner eye height and voltage margin at the data slicer chosen by the previous bit.

    The +h1 slicer (threshold_plus) decides when the previous bit is 1, the -h1 slicer otherwise.
    Height is the lowest one above its threshold less the highest zero; margin is the nearer of the two edges.
    """
    samples = np.asarray(samples, dtype=float)
    bits = np.asarray(bits)
    previous = np.asarray(previous)
    if samples.size == 0 or samples.shape != bits.shape or bits.shape != previous.shape:
        raise MeasureError("samples, bits and previous bits must be equal, nonempty arrays")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a sample is not a number")
    threshold = np.where(previous == 1, threshold_plus, threshold_minus)
    distance = samples - threshold
    ones, zeros = distance[bits == 1], distance[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("the eye needs both ones and zeros")
    upper, lower = ones.min(), zeros.max()
    return upper - lower, min(upper, -lower)


def decision_mismatches(samples, decisions, threshold, sensitivity):
    """Decisions that disagree with the sign of sample - threshold, skipping samples within the sensitivity."""
    samples = np.asarray(samples, dtype=float)
    decisions = np.asarray(decisions)
    if samples.size == 0 or samples.shape != decisions.shape:
        raise MeasureError("samples and decisions must be equal, nonempty arrays")
    clear = np.abs(samples - threshold) > sensitivity
    expected = (samples > threshold).astype(int)
    return int(np.count_nonzero(expected[clear] != decisions[clear])), int(clear.sum())


def threshold_fit(samples, decisions, threshold, span, sensitivity, steps=81):
    """Threshold shift within +-span that best explains a slicer's decisions, and the mismatches left there.

    Returns the least count of mismatches outside the sensitivity band, and the mean, the lowest and the highest of
    the shifts that give it, which need not lie in one window.
    """
    shifts = np.linspace(-span, span, steps)
    counts = np.array([decision_mismatches(samples, decisions, threshold + shift, sensitivity)[0] for shift in shifts])
    best = shifts[counts == counts.min()]
    return int(counts.min()), float(best.mean()), float(best.min()), float(best.max())


# FITS ON THE RECEIVED WAVEFORM

def _cursor_matrix(bits, pre, post):
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    rows = []
    for index in range(post, symbols.size - pre):
        rows.append(np.concatenate([symbols[index - post:index + pre + 1][::-1], [1.0]]))
    return np.array(rows), np.arange(post, symbols.size - pre)


def cursor_fit(samples, bits, pre=1, post=3):
    """Least-squares cursors and offset of samples taken one a bit: sample k = sum h[j] s[k - j] + offset.

    Returns (cursors from h[-pre] to h[post], offset), with s = +-1.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.shape != np.asarray(bits).shape or samples.size < 4 * (pre + post + 2):
        raise MeasureError("too few samples for a cursor fit")
    matrix, index = _cursor_matrix(bits, pre, post)
    solution, *_ = np.linalg.lstsq(matrix, samples[index], rcond=None)
    return solution[:-1], solution[-1]


def sampling_error(times, values, instants, bits, span=10e-12, steps=21):
    """How far the sampling instants lie from the peak of the main cursor, in seconds (late is positive).

    The main cursor is fitted on the samples at every offset within +-span of the instants, and the peak is the
    vertex of a parabola fitted to all of those points, since the main cursor of data is flat near its peak and a
    parabola through three points follows its ripple.
    """
    offsets = np.linspace(-span, span, steps)
    main = np.array([cursor_fit(sample(times, values, np.asarray(instants) + offset), bits)[0][1]
                     for offset in offsets])
    return -_parabola_vertex(offsets, main, span)


def _parabola_vertex(offsets, main, span):
    curve, slope, _ = np.polyfit(offsets / span, main, 2)
    if curve >= 0:
        raise MeasureError("the main cursor has no peak within the searched span")
    vertex = -slope / (2 * curve) * span
    if abs(vertex) > span:
        raise MeasureError("the main cursor peaks beyond the searched span")
    return vertex


def main_cursor_peak(times, values, start, span=10e-12, steps=21, tolerance=0.01e-12, rounds=20):
    """Time after start at which sampling_error, on data made of this single-bit response, would read zero.

    sampling_error takes the vertex of a parabola through the main cursor at offsets within +-span of the instants,
    so the same fit is moved from the highest sample onto its own vertex. On a flat, skewed top the two lie a few ps
    apart.
    """
    times, values = _trace(times, values)
    after = np.nonzero(times >= start)[0]
    if after.size == 0:
        raise MeasureError("the pulse starts after the trace ends")
    highest = after[np.argmax(values[after])]
    if values[highest] <= 0:
        raise MeasureError("the pulse has no positive peak")
    offsets = np.linspace(-span, span, steps)
    centre = times[highest]
    for _ in range(rounds):
        if centre - span < times[0] or centre + span > times[-1]:
            raise MeasureError("the main cursor's fit runs past the trace")
        step = _parabola_vertex(offsets, np.interp(centre + offsets, times, values), span)
        centre += step
        if abs(step) < tolerance:
            return centre - start
    raise MeasureError(f"the main cursor's fit did not settle within {rounds} rounds")


def pulse_cursors(times, values, start, ui, baseline=0.0):
    """Peak of a single-bit response and its cursors one UI either side. start is the bit's leading edge."""
    times, values = _trace(times, values)
    response = values - baseline
    after = times >= start
    if not after.any():
        raise MeasureError("the pulse starts after the trace ends")
    peak_index = np.nonzero(after)[0][np.argmax(response[after])]
    peak_time = times[peak_index]
    h0 = response[peak_index]
    if h0 <= 0:
        raise MeasureError("the pulse has no positive peak")
    at = peak_time + ui * np.arange(-1, 4)
    cursors = sample(times, response, at)
    return {"h0": h0, "peak_time": peak_time - start, "pre1": cursors[0], "h1": cursors[2], "h2": cursors[3], "h3": cursors[4]}


# SUPPLY

def energy_per_bit(times, volts, amps, start, bits, ui):
    """Supply energy over a whole number of bits, divided by the bits."""
    times, volts = _trace(times, volts)
    _, amps = _trace(times, amps)
    stop = start + bits * ui
    if bits <= 0 or start < times[0] or stop > times[-1]:
        raise MeasureError("the energy window lies outside the trace")
    grid = np.linspace(start, stop, 20 * bits + 1)
    power = np.interp(grid, times, volts) * np.interp(grid, times, amps)
    return np.trapezoid(power, grid) / bits


def edge_charge(times, amps, start, stop):
    """Charge that a current carries between two instants, by the trapezoid rule on the trace's own points."""
    times, amps = _trace(times, amps)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError("the charge window lies outside the trace")
    grid = np.union1d(times[(times > start) & (times < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, times, amps), grid))


def phasor(times, values, frequency, start, stop):
    """Complex amplitude of one frequency over the whole periods that fit in the window (peak, not rms)."""
    times, values = _trace(times, values)
    if frequency <= 0 or stop <= start or start < times[0] or stop > times[-1]:
        raise MeasureError("the phasor window lies outside the trace")
    periods = int(np.floor((stop - start) * frequency))
    if periods < 1:
        raise MeasureError("the window holds no whole period")
    stop = start + periods / frequency
    grid = np.linspace(start, stop, 64 * periods + 1)
    wave = np.interp(grid, times, values)
    wave = wave - np.trapezoid(wave, grid) / (stop - start)
    return 2 * np.trapezoid(wave * np.exp(-2j * np.pi * frequency * grid), grid) / (stop - start)


# CLOCK PAIR



def _delays(sources, outputs, name):
    """Delay from every source edge but the last to the first output edge after it, within half a period.

    An output edge later than half a period belongs to an inverted or missing output, which fails.
    """
    if sources.size < 2:
        raise MeasureError(f"{name}: the source pin has fewer than two edges")
    delays = []
    for edge, following in zip(sources[:-1], sources[1:]):
        later = outputs[outputs > edge]
        if later.size == 0 or later[0] - edge >= (following - edge) / 2:
            raise MeasureError(f"{name}: a source edge at {edge:.4e} s has no output edge within half a period")
        delays.append(later[0] - edge)
    return np.array(delays)


def loop_delays(times, clock, data, level, start, stop, period):
    """Delay from each rising clock edge in start to stop to the data's next crossing, where the data change.

    A crossing more than one clock period after its edge belongs to a later edge, so that edge carried no change.
    """
    rising, _ = edges(times, clock, level)
    rising = rising[(rising >= start) & (rising <= stop)]
    changes = crossings(times, data, level)
    delays = []
    for edge in rising:
        later = changes[changes > edge]
        if later.size and later[0] - edge < period:
            delays.append(later[0] - edge)
    if not delays:
        raise MeasureError("no data change follows a clock edge within one period")
    return np.array(delays)


def _transitions(times, values, low, high, name):
    """Slowest low-to-high and high-to-low transit times between two levels."""
    low_rising, low_falling = edges(times, values, low)
    high_rising, high_falling = edges(times, values, high)
    rise = [end - low_rising[low_rising < end][-1] for end in high_rising if (low_rising < end).any()]
    fall = [end - high_falling[high_falling < end][-1] for end in low_falling if (high_falling < end).any()]
    if not rise or not fall:
        raise MeasureError(f"{name}: the clock has no complete rising and falling edge")
    return max(rise), max(fall)


def _duty(times, values, level, name):
    """Mean high time over the whole periods of a clock, as a fraction."""
    rising, falling = edges(times, values, level)
    highs = []
    for start, stop in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > start) & (falling < stop)]
        if fall.size != 1:
            raise MeasureError(f"{name}: a period does not hold exactly one falling edge")
        highs.append((fall[0] - start) / (stop - start))
    if not highs:
        raise MeasureError(f"{name}: the clock has no whole period")
    return float(np.mean(highs))


def clock_pair(times, even_pin, even, odd_pin, odd, supply, after=0.0):
    """Phase skew, edge times and duty cycles of a clock pair, each phase timed from its own source pin.

    Delays are taken at mid-supply, edges from 20 to 80 % of the supply, both on the trace after `after`.
    skew is the odd delay less the even one (odd late is positive), on the rising or the falling edge,
    whichever is larger; edge is the slowest of the four transitions; duty is the cycle farther from 50 %.
    """
    times, even_pin = _trace(times, even_pin)
    traces = {"even pin": even_pin, "even": even, "odd pin": odd_pin, "odd": odd}
    if not supply > 0:
        raise MeasureError("the supply must be positive")
    kept = times >= after
    if kept.sum() < 2:
        raise MeasureError("the trace ends before the measurement starts")
    window = times[kept]
    for name in traces:
        traces[name] = _trace(times, traces[name])[1][kept]
    half = supply / 2
    crossed = {name: edges(window, values, half) for name, values in traces.items()}

    result = {}
    for index, direction in enumerate(("rising", "falling")):
        even_delay = _delays(crossed["even pin"][index], crossed["even"][index], f"even {direction}")
        odd_delay = _delays(crossed["odd pin"][index], crossed["odd"][index], f"odd {direction}")
        result[f"delay_even_{direction}"] = float(even_delay.mean())
        result[f"delay_odd_{direction}"] = float(odd_delay.mean())
        result[f"skew_{direction}"] = float(odd_delay.mean() - even_delay.mean())
    rising, falling = result["skew_rising"], result["skew_falling"]
    result["skew"] = rising if abs(rising) >= abs(falling) else falling

    for name in ("even", "odd"):
        rise, fall = _transitions(window, traces[name], 0.2 * supply, 0.8 * supply, name)
        result[f"rise_{name}"], result[f"fall_{name}"] = float(rise), float(fall)
        result[f"duty_{name}"] = _duty(window, traces[name], half, name)
    result["edge"] = max(result["rise_even"], result["fall_even"], result["rise_odd"], result["fall_odd"])
    duties = (result["duty_even"], result["duty_odd"])
    result["duty"] = max(duties, key=lambda duty: abs(duty - 0.5))
    return result


# CTLE HEADROOM

def saturation_margins(records, devices, inputs):
    """Drain-source voltage less the saturation voltage of every device at every input.

    records holds (input, device, vds, vdsat) in any order, and each device must appear once at each input.
    Returns {(device, input): margin}.
    """
    margins = {}
    for record in records:
        try:
            level, device, vds, vdsat = record
            level, vds, vdsat = float(level), float(vds), float(vdsat)
        except (TypeError, ValueError):
            raise MeasureError(f"a headroom record is not (input, device, vds, vdsat): {record!r}") from None
        if not (math.isfinite(level) and math.isfinite(vds) and math.isfinite(vdsat)):
            raise MeasureError(f"a headroom record holds a value that is not a number: {record!r}")
        key = (device, level)
        if key in margins:
            raise MeasureError(f"{device} appears twice at {level:g}")
        margins[key] = vds - vdsat
    wanted = {(device, float(level)) for device in devices for level in inputs}
    missing = sorted(wanted - set(margins))
    if missing:
        raise MeasureError("no headroom record for " + ", ".join(f"{device} at {level:g}" for device, level in missing))
    return {key: margins[key] for key in sorted(wanted)}


# KICKBACK

def kick_at_instants(clocked_times, clocked, held_times, held, instants):
    """Largest difference, at the sampling instants, between the input with the slicers clocked and held."""
    clocked_values = sample(clocked_times, clocked, instants)
    held_values = sample(held_times, held, instants)
    if clocked_values.size == 0:
        raise MeasureError("no sampling instant")
    return float(np.max(np.abs(clocked_values - held_values)))


def kick_residual(clocked_times, clocked, held_times, held, instants, bits, previous):
    """The kick at the sampling instants less its linear part in the current and the previous bit.

    The difference between the clocked and the held input at each instant is fitted as a * s + b * p + c, with s and p
    the current and previous bits as +-1. The part in s lies in the clocked pulse already. Returns the largest
    residual, a and b.
    """
    bits = np.asarray(bits)
    previous = np.asarray(previous)
    instants = np.asarray(instants, dtype=float)
    if bits.shape != instants.shape or previous.shape != instants.shape:
        raise MeasureError("one current and one previous bit are needed at each instant")
    if instants.size < 8:
        raise MeasureError("too few sampling instants for a kick fit")
    difference = sample(clocked_times, clocked, instants) - sample(held_times, held, instants)
    matrix = np.column_stack([2.0 * bits - 1.0, 2.0 * previous - 1.0, np.ones(instants.size)])
    solution, *_ = np.linalg.lstsq(matrix, difference, rcond=None)
    left = difference - matrix @ solution
    return float(np.max(np.abs(left))), float(solution[0]), float(solution[1])


def quiet_level(times, values, instants):
    """Mean of a quiet-line trace at the sampling instants: the offset that every sample of the lane carries."""
    at = np.atleast_1d(np.asarray(instants, dtype=float))
    if at.size == 0:
        raise MeasureError("no sampling instant")
    return float(np.mean(sample(times, values, at)))


def pulse_difference(times, with_bit, quiet_times, quiet):
    """Single-bit response as a run with the bit less a run on a quiet line, on the first run's time points."""
    times, with_bit = _trace(times, with_bit)
    quiet_times, quiet = _trace(quiet_times, quiet)
    if quiet_times[0] > times[0] or quiet_times[-1] < times[-1]:
        raise MeasureError("the quiet run does not cover the run with the bit")
    return with_bit - np.interp(times, quiet_times, quiet)


# SLICER REGENERATION

def regeneration_sensitivity(tcq_small, tcq_large, small, large, allowed):
    """Input at which the slicer's clock to q reaches the allowed time, and the regeneration time constant.

    The latch grows its input exponentially, so clock to q falls by tau ln(large / small) from the smaller input to
    the larger, and the input that takes exactly the allowed time is small exp((tcq_small - allowed) / tau).
    """
    values = [tcq_small, tcq_large, small, large, allowed]
    if not all(isinstance(value, (int, float)) and np.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"clock to q, inputs and the allowed time must be positive numbers, got {values}")
    if large <= small:
        raise MeasureError(f"the larger input {large} is not above the smaller {small}")
    if tcq_small <= tcq_large:
        raise MeasureError(f"clock to q at the smaller input ({tcq_small}) is not longer than at the larger ({tcq_large})")
    tau = (tcq_small - tcq_large) / math.log(large / small)
    return small * math.exp((tcq_small - allowed) / tau), tau


# SLICER MEMORY

def slicer_memory(flips):
    """Memory of the slicer after each decision history, and the history of the worst.

    flips maps each history to the inputs that flip a decision after a 1 and after a 0. The memory is half their
    difference, positive when the slicer leans to the opposite of its last decision. The worst is the history whose
    memory is largest in size, whatever its sign.
    """
    if not flips:
        raise MeasureError("no decision history to take the memory from")
    memory = {}
    for history, pair in flips.items():
        try:
            after_one, after_zero = (float(value) for value in pair)
        except (TypeError, ValueError):
            raise MeasureError(f"the flips after history {history!r} are not two numbers: {pair!r}") from None
        if not (math.isfinite(after_one) and math.isfinite(after_zero)):
            raise MeasureError(f"the flips after history {history!r} are not finite: {pair!r}")
        memory[history] = (after_one - after_zero) / 2
    worst = max(memory, key=lambda history: abs(memory[history]))
    return memory, worst


# THRESHOLD DAC

def dac_transfer(codes, thresholds):
    """Measured thresholds sorted by code, checked for a usable, monotonic transfer."""
    codes = np.asarray(codes, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if codes.size < 3 or codes.shape != thresholds.shape or not np.all(np.isfinite(thresholds)):
        raise MeasureError("a DAC transfer needs three or more codes with finite thresholds")
    order = np.argsort(codes)
    codes, thresholds = codes[order], thresholds[order]
    if np.any(np.diff(codes) == 0) or np.any(np.diff(thresholds) < 0):
        raise MeasureError("the DAC transfer repeats a code or is not monotonic")
    return codes, thresholds


def level_room(codes, thresholds, h0, h1):
    """Distance by which both error-slicer levels, h0 + h1 and h0 - h1, lie inside the measured transfer.

    Negative when a level lies beyond the DAC's reach, by as much as it lies outside.
    """
    codes, thresholds = dac_transfer(codes, thresholds)
    levels = (h0 + h1, h0 - h1)
    return float(min(thresholds[-1] - max(levels), min(levels) - thresholds[0]))


def h1_transfer(codes, thresholds, h0, h1, lsb, centre):
    """Error, in LSB, of h1 measured through the error slicer's codes and applied to a data slicer.

    The error slicer finds the codes of the levels h0 + h1 and h0 - h1, h1 in codes is half their difference, and a
    data slicer set that many codes from the centre gets the threshold it must have to cancel h1.
    """
    codes, thresholds = dac_transfer(codes, thresholds)
    if lsb <= 0:
        raise MeasureError("the LSB must be positive")
    for level in (h0 + h1, h0 - h1):
        if not thresholds[0] <= level <= thresholds[-1]:
            raise MeasureError(f"the level {level * 1e3:.1f} mV lies outside the measured transfer")
    level_pp = np.interp(h0 + h1, thresholds, codes)
    level_mp = np.interp(h0 - h1, thresholds, codes)
    step = int(np.round((level_pp - level_mp) / 2))
    applied = np.interp(centre + step, codes, thresholds) - np.interp(centre, codes, thresholds)
    return float((applied - h1) / lsb)


def supply_tone(times, die, package_current, frequency, start, stop, package_ohms, package_henry, decap_farad):
    """Tone that the supply source puts on the die, with the die's own current taken out, as a peak phasor.

    The package (R + jwL) feeds the die node, which holds the decap and draws the circuit current. The source's
    part of the die voltage is V_die + I_circuit (Z_package || Z_decap), with I_circuit the package current less
    the decap's. Returns (tone, own), the phasors of the source's part and of the circuit current's part.
    """
    if min(package_ohms, package_henry, decap_farad) < 0 or package_henry == 0 or decap_farad == 0:
        raise MeasureError("the package needs a positive inductance and decap")
    omega = 2 * np.pi * frequency
    die_phasor = phasor(times, die, frequency, start, stop)
    current_phasor = phasor(times, package_current, frequency, start, stop)
    package = package_ohms + 1j * omega * package_henry
    decap = 1 / (1j * omega * decap_farad)
    circuit = current_phasor - die_phasor / decap
    own = -circuit * package * decap / (package + decap)
    return die_phasor - own, own


# TAP 2

def tap2_settling(times, values, clock_edges, high, low, period, instant_delay, band=1e-3):
    """Settling of the tap-2 term after each clock edge at which the selection turns it over.

    values is the tap's part of the slicer input, turning between high and low at each edge. For each edge the
    target is the level opposite the one held at the edge. Returns the latest time after an edge at which the term
    lies outside the band around its target, the earliest time after an edge at which it passes half the swing,
    and the mean residue at the next sampling instant, instant_delay after the next edge, as a fraction of the step.
    A term still outside the band at the next edge counts as unsettled and fails.
    """
    times, values = _trace(times, values)
    clock_edges = np.atleast_1d(np.asarray(clock_edges, dtype=float))
    swing = high - low
    if swing <= 2 * band:
        raise MeasureError("the tap-2 levels are too close to measure a step")
    if clock_edges.size == 0:
        raise MeasureError("no clock edge to measure the tap-2 step from")
    settle, half, residue = [], [], []
    for edge in clock_edges:
        stop = edge + period
        if edge < times[0] or stop + instant_delay > times[-1]:
            raise MeasureError("a clock edge lies too near the end of the trace")
        start = float(np.interp(edge, times, values))
        if abs(start - high) > 0.25 * swing and abs(start - low) > 0.25 * swing:
            raise MeasureError(f"the tap-2 term sits between its levels at the edge at {edge:.4e} s")
        target = low if abs(start - high) < abs(start - low) else high
        window = (times >= edge) & (times < stop)
        outside = times[window][np.abs(values[window] - target) > band]
        if outside.size and outside[-1] >= times[window][-1]:
            raise MeasureError(f"the tap-2 term has not settled at the edge after {edge:.4e} s")
        settle.append(outside[-1] - edge if outside.size else 0.0)
        middle = 0.5 * (start + target)
        passed = np.nonzero((values[window] - middle) * (target - start) > 0)[0]
        if passed.size == 0:
            raise MeasureError(f"the tap-2 term never turns over after the edge at {edge:.4e} s")
        half.append(times[window][passed[0]] - edge)
        residue.append((np.interp(stop + instant_delay, times, values) - target) / (target - start))
    return float(max(settle)), float(min(half)), float(np.mean(residue))


def tap2_edge_settling(times, values, clock_edges, bits, levels, period, band=1e-3, stops=None):
    """Settling of the tap-2 term after each clock edge of a decision pattern, whether or not the term turns there.

    bits holds the selected decision before the first edge and after each edge, so one more than the edges, and
    levels the term's level for a selected 0 and for a selected 1. For each edge returns the time after it at which
    the term last lies outside the band around the level of its new bit, and the time at which it first passes half
    way between the two levels where the bit changes (nan where it holds). A late decision shows at an edge that
    holds as a glitch towards the stale bit, so such an edge can settle late too. Each edge is watched for one period
    or, where stops are given, until its own stop, where the next edge starts to act. A term outside the band there
    counts as unsettled and fails.
    """
    times, values = _trace(times, values)
    clock_edges = np.atleast_1d(np.asarray(clock_edges, dtype=float))
    bits = np.asarray(bits)
    if clock_edges.size == 0:
        raise MeasureError("no clock edge to measure the tap-2 term from")
    if bits.shape != (clock_edges.size + 1,) or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("the tap-2 pattern needs one bit of 0 or 1 before the first edge and after each edge")
    swing = levels[1] - levels[0]
    if abs(swing) <= 2 * band:
        raise MeasureError("the tap-2 levels are too close to measure a step")
    stops = clock_edges + period if stops is None else np.atleast_1d(np.asarray(stops, dtype=float))
    if stops.shape != clock_edges.shape or not np.all((stops > clock_edges) & (stops <= clock_edges + period)):
        raise MeasureError("each edge's stop must lie after it and within one period")
    settle, half = [], []
    for edge, stop, before, after in zip(clock_edges, stops, bits[:-1], bits[1:]):
        if edge < times[0] or stop > times[-1]:
            raise MeasureError("a clock edge lies too near the end of the trace")
        start = float(np.interp(edge, times, values))
        if abs(start - levels[before]) > 0.25 * abs(swing):
            raise MeasureError(f"the tap-2 term is away from the level of its bit at the edge at {edge:.4e} s")
        target = levels[after]
        window = (times >= edge) & (times < stop)
        outside = times[window][np.abs(values[window] - target) > band]
        if outside.size and outside[-1] >= times[window][-1]:
            raise MeasureError(f"the tap-2 term has not settled at the edge after {edge:.4e} s")
        settle.append(outside[-1] - edge if outside.size else 0.0)
        if before == after:
            half.append(np.nan)
            continue
        middle = 0.5 * (levels[0] + levels[1])
        passed = np.nonzero((values[window] - middle) * (target - start) > 0)[0]
        if passed.size == 0:
            raise MeasureError(f"the tap-2 term never turns over after the edge at {edge:.4e} s")
        half.append(times[window][passed[0]] - edge)
    return np.array(settle), np.array(half)


# TAP-2 DAC

TAP2_FULL_CODE = 63


def tap2_transfer(pairs):
    """Measured tap-2 terms as (codes, terms) sorted by code, checked for a usable transfer.

    The codes are whole numbers that run from 1 to 63, each once, and the terms are finite, positive and rise with
    the code, as a positive code gives them.
    """
    try:
        pairs = [(float(code), float(term)) for code, term in pairs]
    except (TypeError, ValueError):
        raise MeasureError(f"a tap-2 transfer needs (code, term) pairs of numbers, got {pairs!r}") from None
    if len(pairs) < 2:
        raise MeasureError("a tap-2 transfer needs two codes or more")
    codes, terms = (np.array(column) for column in zip(*sorted(pairs)))
    if not np.all(np.isfinite(terms)) or np.any(codes != np.round(codes)):
        raise MeasureError("a tap-2 transfer holds a code that is not whole or a term that is not finite")
    if codes[0] != 1 or codes[-1] != TAP2_FULL_CODE or np.any(np.diff(codes) == 0):
        raise MeasureError(f"the tap-2 codes must run from 1 to {TAP2_FULL_CODE}, each once, got {codes.tolist()}")
    if terms[0] <= 0 or np.any(np.diff(terms) <= 0):
        raise MeasureError(f"the tap-2 terms must be positive and rise with the code, got {terms.tolist()}")
    return codes.astype(int), terms


def tap2_local_step(terms, code):
    """Step of tap 2 at a code: the slope between its two neighbours, or between the code and its one neighbour at
    either end of the range.

    terms maps each measured code to its term.
    """
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= TAP2_FULL_CODE:
        raise MeasureError(f"a tap-2 step is taken at a code from 0 to {TAP2_FULL_CODE}, got {code!r}")
    low, high = max(code - 1, 0), min(code + 1, TAP2_FULL_CODE)
    try:
        step = (float(terms[high]) - float(terms[low])) / (high - low)
    except KeyError as missing:
        raise MeasureError(f"the tap-2 term at code {missing} is needed for the step at code {code}") from None
    except (TypeError, ValueError):
        raise MeasureError(f"the tap-2 terms around code {code} are not numbers") from None
    if not (math.isfinite(step) and step > 0):
        raise MeasureError(f"the tap-2 step at code {code} is not positive: {step!r}")
    return step
