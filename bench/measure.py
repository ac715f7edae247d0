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


def crossings(times, values, level):
    """Instants at which the trace crosses the level, either way."""
    times, values = _trace(times, values)
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


# DESERIALISER OUTPUT

def word_stream(times, lanes, clock, level, after=0.0):
    """Bits read from the lanes at every edge of the word clock, lane 0 first, as one stream."""
    if len(lanes) == 0:
        raise MeasureError("no data lanes")
    edges = crossings(times, clock, level)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError("the word clock has no edge")
    words = np.array([sample(times, lane, edges) > level for lane in lanes], dtype=np.int8)
    return words.T.reshape(-1), edges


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

    Returns the least count of mismatches outside the sensitivity band and the mean of the shifts that give it.
    """
    shifts = np.linspace(-span, span, steps)
    counts = np.array([decision_mismatches(samples, decisions, threshold + shift, sensitivity)[0] for shift in shifts])
    best = counts.min()
    return int(best), float(shifts[counts == best].mean())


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


def sampling_error(times, values, instants, bits, ui, span=None, steps=41):
    """How far the sampling instants lie from the peak of the main cursor, in seconds (late is positive)."""
    span = ui / 2 if span is None else span
    offsets = np.linspace(-span, span, steps)
    main = []
    for offset in offsets:
        cursors, _ = cursor_fit(sample(times, values, np.asarray(instants) + offset), bits)
        main.append(cursors[1])
    main = np.array(main)
    peak = int(np.argmax(main))
    if peak in (0, steps - 1):
        raise MeasureError("the main cursor peaks at the edge of the searched span")
    left, centre, right = main[peak - 1:peak + 2]
    step = offsets[1] - offsets[0]
    vertex = offsets[peak] + 0.5 * step * (left - right) / (left - 2 * centre + right)
    return -vertex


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
