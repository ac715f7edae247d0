import json
import math
from dataclasses import replace
from itertools import product

import matplotlib.image
import numpy as np
import pytest

from measure import selected_eye
from model import plots
from model.lane import (ModelError, Pulse, Slicers, StatisticalEye, bathtub, tap1_sweep, tap2_code, tap2_pulse_sweep,
                        tap2_sweep, tap2_term, tap2_weights, ber_post_fec, ber_pre_fec, burst_model,
                        burst_probabilities, codeword_symbol_errors, margin_scan, noise_free_samples, noise_for_rate,
                        prbs_eye, pulse_eye, simulate_decisions, simulate_jitter, statistical_eye, statistical_opening,
                        summary, tail_extension, timing_edges)
from model.prbs import prbs7

UI = 62.5e-12
BITS = prbs7(127 + 16)


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def log10_q(x):
    return math.log10(q(x))


def ramp_pulse(instant, rise, fall, peak, start=50e-12):
    """Zero, a straight rise to the peak at the instant, a straight fall, then zero again."""
    times = np.arange(0.0, instant + 13 * UI, 0.25e-12)
    volts = np.interp(times, [instant - rise, instant, instant + fall], [0.0, peak, 0.0], left=0.0, right=0.0)
    return Pulse(times, volts, start)


def smooth_pulse():
    times = np.arange(0.0, 1.3e-9, 0.5e-12)
    x = np.clip((times - 100e-12) / 18e-12, 0.0, None)
    return Pulse(times, 0.0595 * x ** 3 * np.exp(-x), 100e-12)


# NOISE-FREE EYE

def test_main_cursor_alone_gives_twice_h0():
    h0 = 0.037
    slicers = Slicers(0.0, 0.0)
    assert prbs_eye([0.0, 0.0, h0, 0.0, 0.0], 2, BITS, slicers) == (2 * h0, h0)
    eye = statistical_eye([0.0, 0.0, h0, 0.0, 0.0], 2, slicers, noise_rms=0.0)
    height, margin = statistical_opening(eye)
    assert height == pytest.approx(2 * h0, abs=1e-11)
    assert margin == pytest.approx(h0, abs=1e-11)


def test_prbs_eye_is_the_bench_definition():
    h = np.array([0.004, -0.006, 0.061, 0.019, -0.007, 0.003])
    slicers = Slicers(0.021, -0.015)
    samples, index = noise_free_samples(h, 2, BITS)
    expected = selected_eye(samples, BITS[index], BITS[index - 1], 0.021, -0.015)
    assert prbs_eye(h, 2, BITS, slicers) == pytest.approx(expected, abs=1e-15)
    assert samples[0] == pytest.approx(h @ (2.0 * BITS[index[0] - 3:index[0] + 3][::-1] - 1))


@pytest.mark.parametrize("plus, minus, height, margin", [
    (0.015 + 0.005, -0.015, 0.055, 0.025),    # +h1 slicer set high: ones after a one lose 5 mV
    (0.015, -0.015 - 0.005, 0.055, 0.025),    # -h1 slicer set low: zeros after a zero lose 5 mV
    (0.015, -0.015 + 0.004, 0.056, 0.026),    # -h1 slicer set high: ones after a zero lose 4 mV
])
def test_worst_slicer_and_edge_in_either_order(plus, minus, height, margin):
    h = [0.030, 0.015]
    slicers = Slicers(plus, minus)
    assert prbs_eye(h, 0, BITS, slicers) == pytest.approx((height, margin), abs=1e-12)
    eye = statistical_eye(h, 0, slicers, noise_rms=0.0)
    assert statistical_opening(eye) == pytest.approx((height, margin), abs=1e-11)


def test_impairments_take_room_from_both_edges():
    h0 = 0.040
    slicers = Slicers(0.0, 0.0, offset=-0.002, kickback=0.003, sensitivity=0.005)
    eye = statistical_eye([h0, 0.0], 0, slicers, noise_rms=0.0)
    assert statistical_opening(eye) == pytest.approx((2 * (h0 - 0.010), h0 - 0.010), abs=1e-11)


def test_swapped_h1_is_caught():
    h0, h1, sigma = 0.030, 0.008, 0.008
    slicers = Slicers(h1, -h1)
    right, wrong = [h0, h1], [h0, -h1]
    assert prbs_eye(right, 0, BITS, slicers)[0] == pytest.approx(2 * h0)
    assert prbs_eye(wrong, 0, BITS, slicers)[0] == pytest.approx(2 * h0 - 4 * h1)

    right_eye = statistical_eye(right, 0, slicers, noise_rms=sigma)
    wrong_eye = statistical_eye(wrong, 0, slicers, noise_rms=sigma)
    assert ber_pre_fec(wrong_eye) > ber_pre_fec(right_eye) + 1.5
    # After a wrong decision the other slicer is 2 h1 away on the right channel, but helps on the wrong one.
    right_bursts, wrong_bursts = burst_probabilities(right_eye, 4), burst_probabilities(wrong_eye, 4)
    onward, wrong_onward = 0.5 * q((h0 - 2 * h1) / sigma), q(h0 / sigma)
    assert right_bursts[1] == pytest.approx(onward * (1 - onward), rel=1e-5)
    assert wrong_bursts[1] == pytest.approx(wrong_onward * (1 - wrong_onward), rel=1e-5)
    assert right_bursts[1] > 100 * wrong_bursts[1]


# TAP 2 AND THE SLICER MEMORY

TAP_CURSORS = [0.004, 0.060, 0.015, 0.010, -0.003]   # h-1 .. h3, main cursor at index 1


def test_tap2_equal_to_h2_gives_the_eye_without_h2():
    # Thresholds at +-h1 leave h0 less |h-1|, |h2| and |h3|: 43 mV as sent, 53 mV with h2 cancelled, 33 mV with
    # the tap's sign swapped, which doubles h2, and 43 mV again with twice the tap.
    h = np.array(TAP_CURSORS)
    for tap, margin in ((0.0, 0.043), (0.010, 0.053), (-0.010, 0.033), (0.020, 0.043)):
        slicers = Slicers(0.015, -0.015, tap2=tap)
        assert prbs_eye(h, 1, BITS, slicers) == pytest.approx((2 * margin, margin), abs=1e-12)
        eye = statistical_eye(h, 1, slicers, noise_rms=0.0)
        assert statistical_opening(eye, 1e-6) == pytest.approx((2 * margin, margin), abs=1e-11)
    cancelled = np.where(np.arange(h.size) == 3, 0.0, h)
    assert prbs_eye(h, 1, BITS, Slicers(0.015, -0.015, tap2=0.010)) == prbs_eye(cancelled, 1, BITS,
                                                                                Slicers(0.015, -0.015))

    # An eye already judged takes a new tap weight through with_slicers, its samples and windows redrawn
    eye = statistical_eye(h, 1, Slicers(0.015, -0.015), noise_rms=0.004)
    assert statistical_opening(eye, 1e-6)[1] < 0.043
    burst_model(eye, 4)
    retapped = eye.with_slicers([Slicers(0.015, -0.015, tap2=0.010)])
    fresh = statistical_eye(h, 1, Slicers(0.015, -0.015, tap2=0.010), noise_rms=0.004)
    assert statistical_opening(retapped, 1e-6) == statistical_opening(fresh, 1e-6)
    assert np.array_equal(burst_model(retapped, 4).log10_probabilities, burst_model(fresh, 4).log10_probabilities)


@pytest.mark.parametrize("residue", [0.0, 0.25, 1.0])
def test_tap2_residue_moves_its_share_onto_h3(residue):
    h = np.array(TAP_CURSORS)
    c2 = 0.008
    folded = h.copy()
    folded[3] -= (1 - residue) * c2
    folded[4] -= residue * c2
    slicers = Slicers(0.015, -0.015, tap2=c2, tap2_residue=residue)
    plain = Slicers(0.015, -0.015)
    assert prbs_eye(h, 1, BITS, slicers) == pytest.approx(prbs_eye(folded, 1, BITS, plain), abs=1e-15)
    for noise in (0.0, 0.004):
        tapped = statistical_eye(h, 1, slicers, noise_rms=noise)
        expected = statistical_eye(folded, 1, plain, noise_rms=noise)
        assert statistical_opening(tapped, 1e-6) == pytest.approx(statistical_opening(expected, 1e-6), abs=1e-11)
        assert ber_pre_fec(tapped) == pytest.approx(ber_pre_fec(expected), abs=1e-9)
    # With the whole tap on h3 the worst case is 60 - 4 - 10 - 11 mV
    if residue == 1.0:
        assert prbs_eye(h, 1, BITS, slicers)[1] == pytest.approx(0.035, abs=1e-12)


def test_tap2_reaches_past_the_cursors_given():
    # Only h0 and h1 are given: the tap alone makes an h2 of -c2
    slicers = Slicers(0.012, -0.012, tap2=0.005)
    eye = statistical_eye([0.040, 0.012], 0, slicers, noise_rms=0.0)
    assert statistical_opening(eye, 1e-6)[1] == pytest.approx(0.035, abs=1e-11)
    assert prbs_eye([0.040, 0.012], 0, BITS, slicers)[1] == pytest.approx(0.035, abs=1e-12)


def test_tap2_stays_put_while_the_jitter_moves_h2():
    # h0 sits on a flat top and h2 on a straight slope of 1 mV/ps through 30 mV at the instant, with nothing
    # else within 10 sigma. With tap 2 at 30 mV what is left of h2 is the slope times the timing offset, so the
    # rate is Q(h0 / (slope jitter)) once the noise of slope * jitter is added in quadrature; a tap that moved
    # with the clock would leave nothing, and a swapped one 60 mV.
    instant, ui, h0, h2, jitter = 400e-12, 250e-12, 0.040, 0.030, 5e-12
    slope = 1e-3 / 1e-12
    times = np.arange(0.0, instant + 8 * ui, 0.25e-12)
    x = times - instant
    main = np.interp(x, [-100e-12, -60e-12, 60e-12, 100e-12], [0.0, h0, h0, 0.0], left=0.0, right=0.0)
    second = x - 2 * ui
    ramp = np.where(np.abs(second) <= 60e-12, h2 + slope * second, 0.0)
    edges = (np.abs(second) > 60e-12) & (np.abs(second) < 100e-12)
    ramp = np.where(edges, (h2 + slope * 60e-12 * np.sign(second)) * (100e-12 - np.abs(second)) / 40e-12, ramp)
    pulse = Pulse(times, main + ramp, instant - 100e-12, ui)
    assert pulse.cursors(instant, 2, 4) == pytest.approx([0, 0, h0, 0, h2, 0, 0], abs=1e-12)

    noise = slope * jitter
    phases = [(instant, Slicers(0.0, 0.0, tap2=h2))]
    eye = pulse_eye(pulse, phases, noise_rms=noise, jitter_rms=jitter)
    # The grid of 0.05 mV places what is left of h2 within half a step, which moves the rate by under 0.01 decades.
    assert ber_pre_fec(eye) == pytest.approx(log10_q(h0 / (math.sqrt(2) * noise)), abs=0.01)
    swapped = pulse_eye(pulse, [(instant, Slicers(0.0, 0.0, tap2=-h2))], noise_rms=noise, jitter_rms=jitter)
    assert ber_pre_fec(swapped) > ber_pre_fec(eye) + 5


def test_worse_tap2_phase_sets_the_margin_in_either_order():
    h = np.array(TAP_CURSORS)
    cancelled, left = Slicers(0.015, -0.015, tap2=0.010), Slicers(0.015, -0.015)
    for first, second in ((cancelled, left), (left, cancelled)):
        phases = [statistical_eye(h, 1, chosen, noise_rms=0.0).phases[0] for chosen in (first, second)]
        assert statistical_opening(StatisticalEye(phases, 0.0, 0.0), 1e-6)[1] == pytest.approx(0.043, abs=1e-11)


def test_tap2_term_on_a_bit_sequence():
    bits = [1, 0, 0, 1, 1, 0]
    # s = +1 -1 -1 +1 +1 -1, the line quiet before the first bit
    expected = 0.01 * np.array([0.0, 0.0, 0.75, -0.75 + 0.25, -0.75 - 0.25, 0.75 - 0.25])
    assert tap2_term(bits, 0.01, 0.25) == pytest.approx(expected, abs=1e-15)
    assert tap2_term(bits, -0.01, 1.0) == pytest.approx(-0.01 * np.array([0, 0, 0, 1, -1, -1]), abs=1e-15)

    # Taken from the noise-free samples it cancels h2, aligned bit for bit
    h = np.array(TAP_CURSORS)
    samples, index = noise_free_samples(h, 1, BITS, at_rest=True)
    cancelled, _ = noise_free_samples(np.where(np.arange(h.size) == 3, 0.0, h), 1, BITS, at_rest=True)
    assert samples - tap2_term(BITS, 0.010)[index] == pytest.approx(cancelled, abs=1e-15)

    for bad in ((bits, 0.01, 1.5), (bits, None, 0.0), ([0, 1, 2], 0.01, 0.0), ([], 0.01, 0.0), (bits, 0.01, -0.51)):
        with pytest.raises(ModelError):
            tap2_term(*bad)


def test_memory_takes_room_where_the_own_decision_matches_the_bit():
    # 40 mV less offset 2, kickback 3 and dead band 1 mV, and the memory of 4 mV wherever bit n-2 equals bit n
    slicers = Slicers(0.0, 0.0, offset=-0.002, kickback=0.003, sensitivity=0.001, memory=0.004)
    eye = statistical_eye([0.040, 0.0], 0, slicers, noise_rms=0.0)
    assert statistical_opening(eye) == pytest.approx((2 * 0.030, 0.030), abs=1e-11)
    for first, second in ((0.003, 0.0), (0.0, 0.003)):
        phases = [statistical_eye([0.020, 0.0], 0, Slicers(0.0, 0.0, memory=memory), noise_rms=0.0).phases[0]
                  for memory in (first, second)]
        assert statistical_opening(StatisticalEye(phases, 0.0, 0.0))[1] == pytest.approx(0.017, abs=1e-11)


@pytest.mark.parametrize("memory, margin", [(0.005, 0.040), (-0.005, 0.030), (0.010, 0.035)])
def test_memory_is_a_term_on_the_own_decision_two_ui_back(memory, margin):
    # h2 of 5 mV: a memory of +5 mV cancels it on the slicer's own right decision, one of -5 mV doubles it and
    # one of +10 mV turns it over
    eye = statistical_eye([0.040, 0.0, 0.005], 0, Slicers(0.0, 0.0, memory=memory), noise_rms=0.0)
    assert statistical_opening(eye)[1] == pytest.approx(margin, abs=1e-11)


def test_memory_moves_the_tap2_optimum_as_the_bits_do():
    # Cursors of the board trace at 24 dB at ss (h-1 to h2 11.2, 79.3, 36.0 and 11.0 mV, a tail falling by 0.8 a UI
    # assumed), tap-2 step 1.18 mV, memory 4.6 mV, 13 mV rms. The unselected slicer's own decision is wrong about
    # one time in five, which the eye weights; the sweep must land within a code of the code with the fewest errors
    # bit by bit, and its rates must follow the counts.
    h = np.array([0.0, 0.0112, 0.0793, 0.036, 0.011] + [0.011 * 0.8 ** k for k in range(1, 16)])
    step, noise, bits = 0.00118, 0.013, 4_000_000
    slicers = Slicers(0.036, -0.036, memory=0.0046)
    codes = np.arange(2, 13)
    counts = np.array([simulate_decisions(h, 2, replace(slicers, tap2=code * step), noise, bits, seed=21)["errors"]
                       for code in codes])
    optimum, _ = tap2_sweep(h, 2, slicers, noise, step, 0.0, np.arange(0, 20))
    assert abs(optimum - codes[np.argmin(counts)]) <= 1, (optimum, dict(zip(codes.tolist(), counts.tolist())))
    eye = statistical_eye(h, 2, slicers, noise)
    for code, count in zip(codes, counts):
        expected = bits * 10 ** ber_pre_fec(eye.with_slicers([replace(slicers, tap2=code * step)]))
        assert abs(expected - count) <= 0.2 * count, (code, expected, count)
    assert tap2_sweep(h, 2, replace(slicers, memory=0.0), noise, step, 0.0, np.arange(0, 20))[0] >= optimum + 3


def test_memory_in_the_simulation_acts_on_the_own_decision_two_ui_back():
    # h2 = 5 mV and a memory of 5 mV: the slicer's threshold follows its own decision two UI earlier, which is
    # mostly the bit that h2 carries, so the two cancel and 30 mV meets 10 mV rms, Q(3). A memory of the
    # other sign would double h2 (Q(2) and Q(4) averaged) and one of twice the size would turn it over.
    slicers = Slicers(0.0, 0.0, memory=0.005)
    run = simulate_decisions([0.030, 0.0, 0.005], 0, slicers, 0.010, 400_000, seed=9)
    expected = run["bits"] * q(3.0)
    assert abs(run["errors"] - expected) <= 4 * math.sqrt(expected), (run["errors"], expected)
    assert run["bits"] * 0.5 * (q(2.0) + q(4.0)) > expected + 8 * math.sqrt(expected)
    assert run["bits"] * 0.5 * (q(2.5) + q(3.5)) > expected + 8 * math.sqrt(expected)


def plain_run(h, pre, slicers, noise_rms, bits_count, seed):
    """Error positions of the lane bit by bit, every slicer and tap written out, as simulate_decisions draws them."""
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, bits_count, dtype=np.int8)
    post = len(h) - pre - 1
    first, stop = max(post, 3), bits_count - pre
    noise = rng.normal(0.0, noise_rms, stop - first)
    symbols = 2 * bits.astype(int) - 1
    decided = {n: symbols[n] for n in range(first - 3, first)}
    own = {(n, plus): symbols[n] for n in range(first - 3, first) for plus in (True, False)}
    errors = []
    for n in range(first, stop):
        sample = sum(h[k] * symbols[n + pre - k] for k in range(len(h))) + noise[n - first]
        sample -= symbols[n] * abs(slicers.kickback)
        sample -= slicers.tap2 * ((1 - slicers.tap2_residue) * decided[n - 2] + slicers.tap2_residue * decided[n - 3])
        for plus, threshold in ((True, slicers.threshold_plus), (False, slicers.threshold_minus)):
            threshold += slicers.offset + slicers.memory * own[n - 2, plus]
            if abs(sample - threshold) < slicers.sensitivity:
                own[n, plus] = -symbols[n]
            else:
                own[n, plus] = 1 if sample > threshold else -1
        decided[n] = own[n, decided[n - 1] == 1]
        if decided[n] != symbols[n]:
            errors.append(n)
    return np.array(errors, dtype=int)


@pytest.mark.parametrize("h, pre, slicers, noise", [
    ([0.025, 0.100, 0.030, 0.020], 1, Slicers(0.030, -0.030, tap2=0.020), 0.035),
    ([0.010, 0.100, 0.030, 0.020, 0.004], 1, Slicers(0.031, -0.028, offset=0.002, kickback=0.002, sensitivity=0.002,
                                                      tap2=0.020, tap2_residue=0.3, memory=0.006), 0.040),
    ([0.100, 0.030, -0.015], 0, Slicers(0.030, -0.030, tap2=-0.015, tap2_residue=1.0, memory=0.010), 0.045),
])
def test_simulation_follows_the_decisions_fed_back(h, pre, slicers, noise):
    # Tap 2 takes the run's own decisions and each slicer its own last decision, so every error must land
    # exactly where a loop over the bits puts it.
    run = simulate_decisions(h, pre, slicers, noise, 30_000, seed=4)
    expected = plain_run(h, pre, slicers, noise, 30_000, seed=4)
    assert run["errors"] > 250
    assert np.array_equal(run["error_positions"], expected)
    assert np.isin(expected + 2, expected).sum() > 5


# NOISE AND JITTER

def test_noise_alone_gives_the_q_function():
    sigma = 1e-3
    eye = statistical_eye([6 * sigma, 0.0], 0, Slicers(0.0, 0.0), noise_rms=sigma)
    assert ber_pre_fec(eye) == pytest.approx(log10_q(6), abs=1e-6)
    shifted = bathtub(eye, [2 * sigma, -3 * sigma], "plus")
    assert shifted[0] == pytest.approx(math.log10(0.5 * q(4) + 0.5 * q(8)), abs=1e-6)
    assert shifted[1] == pytest.approx(math.log10(0.5 * q(9) + 0.5 * q(3)), abs=1e-6)


def test_eye_edge_sits_where_one_side_reaches_the_rate():
    sigma = 1e-3
    eye = statistical_eye([8 * sigma, 0.0], 0, Slicers(0.0, 0.0), noise_rms=sigma)
    height, margin = statistical_opening(eye, 0.5 * q(5))
    assert height == pytest.approx(6 * sigma, abs=1e-9)
    assert margin == pytest.approx(3 * sigma, abs=1e-9)


def test_worse_slicer_sets_the_statistical_margin_in_either_order():
    sigma = 1e-3
    for first, second in ((0.002, 0.0), (0.0, 0.002)):
        phases = [statistical_eye([0.020, 0.0], 0, Slicers(0.0, 0.0, offset=offset), noise_rms=sigma).phases[0]
                  for offset in (first, second)]
        eye = StatisticalEye(phases, sigma, 0.0)
        height, margin = statistical_opening(eye, 0.5 * q(4))
        assert margin == pytest.approx(0.020 - 0.002 - 4 * sigma, abs=1e-9)
        assert height == pytest.approx(2 * (0.020 - 0.002 - 4 * sigma), abs=1e-9)


def test_jitter_on_a_ramp_acts_through_the_slope():
    # On a straight rise every timing offset moves the sample along the slope, so the grid over the sampling
    # instant must give Q(h0 / (slope jitter)). The trapezoid rule at sigma / 8 is within 3 % on the step of the
    # noise-free case and within 1e-6 decades once noise smooths it.
    # The ramp runs on below zero, and a long UI keeps the other cursors off it over the 10 sigma of the grid.
    instant, h0, jitter, ui = 300e-12, 0.040, 5e-12, 250e-12
    slope = h0 / 20e-12
    times = np.arange(0.0, instant + 8 * ui, 0.25e-12)
    volts = np.interp(times, [instant - 100e-12, instant + 20e-12, instant + 40e-12], [-4 * h0, 2 * h0, 0.0],
                      left=0.0, right=0.0)
    pulse = Pulse(times, volts, 50e-12, ui)
    assert pulse.cursors(instant, 2, 4) == pytest.approx([0, 0, h0, 0, 0, 0, 0], abs=1e-12)
    assert pulse.cursors(instant - 30e-12, 2, 4)[2] == pytest.approx(h0 - 30e-12 * slope, rel=1e-9)

    phases = [(instant, Slicers(0.0, 0.0))]
    eye = pulse_eye(pulse, phases, noise_rms=0.0, jitter_rms=jitter)
    assert ber_pre_fec(eye) == pytest.approx(log10_q(h0 / (slope * jitter)), abs=0.013)
    both = pulse_eye(pulse, phases, noise_rms=slope * jitter, jitter_rms=jitter)
    assert ber_pre_fec(both) == pytest.approx(log10_q(h0 / (math.sqrt(2) * slope * jitter)), abs=1e-6)


def test_margin_scan_follows_the_phase_the_right_way():
    instant, peak = 300e-12, 0.040
    pulse = ramp_pulse(instant, 40e-12, 20e-12, peak)
    phases = np.array([-10e-12, 0.0, 10e-12])
    scan = margin_scan(pulse, instant, BITS, Slicers(0.0, 0.0), phases, noise_rms=1e-3, jitter_ui=0.0)
    assert scan["margin"] == pytest.approx([0.75 * peak, peak, 0.5 * peak], abs=1e-9)
    assert scan["eye_height"] == pytest.approx(2 * scan["margin"], abs=1e-9)
    # Q(x) = 2e-9 at x = 5.8842
    assert scan["stat_margin"] == pytest.approx(scan["margin"] - 5.8842e-3, abs=2e-6)


def raised_cosine(peak, width, instant):
    """A pulse of one raised-cosine lobe, width from its peak to each zero; its slope at the peak is zero."""
    times = np.arange(0.0, instant + 12 * UI, 0.25e-12)
    x = (times - instant) / width
    return Pulse(times, np.where(np.abs(x) < 1, 0.5 * peak * (1 + np.cos(np.pi * x)), 0.0), instant - width)


@pytest.mark.parametrize("jitter_ui, noise, bits", [(0.10, 0.004, 4_000_000), (0.12, 0.008, 2_000_000),
                                                    (0.15, 0.004, 1_000_000)])
def test_jitter_over_the_sampling_instant_matches_a_monte_carlo(jitter_ui, noise, bits):
    # h-1 = h1 = 25 mV and h0 = 100 mV at the peak, where the slope is zero, so only the samples off the peak
    # close the eye. The seeded run draws a timing offset for every bit. The error count must lie within
    # 4 standard errors of the model's rate, about 10 % at 1e-3 and 50 % at 3e-5, and the cases span 3e-5 to 2e-3.
    instant = 400e-12
    pulse = raised_cosine(0.100, 1.5 * UI, instant)
    h = pulse.cursors(instant, 2)
    assert h[1:4] == pytest.approx([0.025, 0.100, 0.025], abs=1e-9)
    slicers = Slicers(h[3], -h[3])
    expected = bits * 10 ** ber_pre_fec(pulse_eye(pulse, [(instant, slicers)], noise, jitter_ui * UI))
    assert 3e-5 * bits < expected < 3e-3 * bits
    run = simulate_jitter(pulse, instant, slicers, noise, jitter_ui * UI, bits, seed=5)
    assert abs(run["errors"] - expected) <= 4 * math.sqrt(expected), (run["errors"], expected)


def test_timing_edges_interpolate_either_side():
    shifts = np.arange(-6.0, 7.0)
    steeper_late = -20 + np.where(shifts < 0, -2 * shifts, 4 * shifts)
    assert timing_edges(shifts, steeper_late, 1e-12) == pytest.approx((-4.0, 2.0))
    assert timing_edges(shifts, steeper_late[::-1], 1e-12) == pytest.approx((-2.0, 4.0))
    assert timing_edges(shifts, steeper_late, 1e-8) == pytest.approx((-6.0, 3.0))
    assert timing_edges(shifts, np.full(shifts.size, -5.0), 1e-12) == (0.0, 0.0)
    for bad in (steeper_late[:-1], np.append(steeper_late[:-1], np.nan)):
        with pytest.raises(ModelError):
            timing_edges(shifts, bad, 1e-12)
    with pytest.raises(ModelError):
        timing_edges(shifts + 7.0, steeper_late, 1e-12)


def test_noise_for_the_rate_inverts_the_q_function():
    # Q(7.0345) = 1e-12; a 2 mV offset leaves 8 of the 10 mV
    eye = statistical_eye([0.010, 0.0], 0, Slicers(0.0, 0.0), noise_rms=1e-3)
    assert noise_for_rate(eye, 1e-12) == pytest.approx(0.010 / 7.0345, rel=1e-4)
    shifted = statistical_eye([0.010, 0.0], 0, Slicers(0.0, 0.0, offset=0.002), noise_rms=1e-3)
    assert noise_for_rate(shifted, 1e-12) == pytest.approx(0.008 / 7.0345, rel=1e-4)
    closed = statistical_eye([0.010, 0.0], 0, Slicers(0.0, 0.0, offset=0.011), noise_rms=1e-3)
    assert noise_for_rate(closed, 1e-12) == 0.0
    with pytest.raises(ModelError):
        noise_for_rate(eye, 2.0)


# BURSTS AGAINST THE BIT-BY-BIT SIMULATION

CASES = {
    "weak h1": ([0.030, 0.003], Slicers(0.003, -0.003), 0.015),
    "strong h1, uneven thresholds": ([0.030, 0.012], Slicers(0.014, -0.011), 0.010),
}


@pytest.mark.parametrize("name", list(CASES))
def test_burst_lengths_match_the_simulation(name):
    h, slicers, sigma = CASES[name]
    eye = statistical_eye(h, 0, slicers, noise_rms=sigma)
    model = burst_model(eye, 6)
    longer = burst_model(eye, 60)
    assert model.probabilities.sum() + 10 ** model.log10_remainder == pytest.approx(1.0, abs=1e-12)
    assert 10 ** model.log10_remainder == pytest.approx(longer.probabilities[6:].sum(), rel=1e-9)
    assert 10 ** model.log10_remainder_bits == pytest.approx(np.arange(7, 61) @ longer.probabilities[6:], rel=1e-9)
    assert model.mean_length == pytest.approx(np.arange(1, 61) @ longer.probabilities, rel=1e-12)
    run = simulate_decisions(h, 0, slicers, sigma, 2_000_000, seed=7)
    bursts = run["bursts"]
    assert bursts > 2000

    # Each count within 4 standard errors of its binomial count
    counts = np.zeros(4)
    found = run["burst_lengths"]
    counts[:min(3, found.size)] = found[:3]
    counts[3] = found[3:].sum()
    expected = bursts * np.append(model.probabilities[:3], 1 - model.probabilities[:3].sum())
    spread = np.sqrt(bursts * (expected / bursts) * (1 - expected / bursts))
    assert np.all(np.abs(counts - expected) <= 4 * spread + 1), (counts, expected)
    assert counts[1] > 50

    p = 10 ** ber_pre_fec(eye)
    starts = run["bits"] * p / (1 + p * model.mean_length)
    assert abs(bursts - starts) <= 4 * math.sqrt(starts)
    square_length = np.arange(1, 7) ** 2 @ model.probabilities
    assert abs(run["errors"] - starts * model.mean_length) <= 4 * math.sqrt(starts * square_length)


@pytest.mark.parametrize("h, length", [([0.025, 0.100, 0.030], 2), ([0.025, 0.100, 0.030, 0.020], 3)])
def test_bursts_carry_the_pre_cursor_and_h2(h, length):
    # The pre-cursor ties the bit after an error to the error, and h2 the bit two after. At 25 mV rms with the
    # slicers at +-30 mV, 40 million seeded bits give some 27,000 and 140,000 bursts; P(L) must lie within
    # 4 standard errors of the run for L = 1 .. 3.
    slicers = Slicers(0.030, -0.030)
    model = burst_model(statistical_eye(h, 1, slicers, 0.025), 6)
    run = simulate_decisions(h, 1, slicers, 0.025, 40_000_000, seed=21)
    bursts = run["bursts"]
    found = run["burst_lengths"][:3] / bursts
    spread = np.sqrt(model.probabilities[:3] * (1 - model.probabilities[:3]) / bursts)
    assert np.all(np.abs(found - model.probabilities[:3]) <= 4 * spread), (found, model.probabilities[:3])
    assert found[length - 1] > 0.005


def test_bursts_on_a_long_tail_are_overstated():
    # The 24 dB case of the memory test at tap-2 code 5. Its tail falls by 0.8 a UI, so the tail that caused an error
    # is still there, smaller, at the next bit, where a sample of the other sign meets it as help; the recursion
    # draws it afresh. P(L = 2) comes out some 8 times the run's and the mean length 1.53 against 1.08, which errs
    # on the pessimistic side, as the post-FEC figure must.
    h = np.array([0.0, 0.0112, 0.0793, 0.036, 0.011] + [0.011 * 0.8 ** k for k in range(1, 16)])
    slicers = Slicers(0.036, -0.036, tap2=5 * 0.00118, memory=0.0046)
    model = burst_model(statistical_eye(h, 2, slicers, 0.013), 6)
    run = simulate_decisions(h, 2, slicers, 0.013, 4_000_000, seed=21)
    found = run["burst_lengths"][:2] / run["bursts"]
    assert run["bursts"] > 150
    assert model.probabilities[1] > 4 * found[1] and model.probabilities[0] < found[0]
    assert model.mean_length > run["errors"] / run["bursts"] + 0.3


def enumerated_bursts(h0, h1, h2, c2, sigma):
    """P(L = 1), P(L = 2) and P(L = 3) of a burst on h0, h1 and h2 with slicers at +-h1 and tap 2 fed from the
    decisions, over every pattern of the six bits from two before the burst to its fourth bit."""
    reach = np.zeros(5)
    for pattern in product((-1, 1), repeat=6):
        s = dict(zip(range(-2, 4), pattern))
        d = {-2: s[-2], -1: s[-1]}
        weight = 1.0
        for k in range(4):
            sample = h0 * s[k] + h1 * s[k - 1] + h2 * s[k - 2] - c2 * d[k - 2]
            weight *= q(s[k] * (sample - h1 * d[k - 1]) / sigma)
            reach[k + 1] += weight / 64
            d[k] = -s[k]
    return (reach[1:4] - reach[2:5]) / reach[1]


@pytest.mark.parametrize("c2", [0.020, -0.020, 0.0])
def test_bursts_follow_the_wrong_decisions_fed_to_tap2(c2):
    # In a burst of two, d[n-2] is wrong as well as d[n-1], so the third bit meets h2 + c2 rather than h2 - c2.
    h, sigma = [0.100, 0.030, 0.020], 0.025
    model = burst_model(statistical_eye(h, 0, Slicers(0.030, -0.030, tap2=c2), sigma), 6)
    assert model.probabilities[:3] == pytest.approx(enumerated_bursts(*h, c2, sigma), rel=1e-9)


BURST_TAP2_CASES = {
    "h0 100, h1 30, h2 20 mV": ([0.100, 0.030, 0.020], 0),
    "with h-1 25 mV": ([0.025, 0.100, 0.030, 0.020], 1),
}


@pytest.mark.parametrize("name", list(BURST_TAP2_CASES))
def test_bursts_with_a_direct_tap2_match_the_simulation(name):
    # Tap 2 at h2 with no residue, fed from the run's own decisions, at 25 mV rms with the slicers at +-30 mV and
    # the 40 million seeded bits of the case with h2 above; P(L) must lie within 4 standard errors of the run for
    # L = 1 .. 3. Without h-1 the run holds some 1,300 bursts and none of length 3. With h-1 it holds some 27,000,
    # enough to tell the recursion from one that takes tap 2 as fed right (h2 simply removed), which puts P(L = 3)
    # near 0.016 where the run finds under 0.001: in a burst the bits alternate, so a wrong d[n-2] adds 2 c2 on
    # the side of the bit.
    h, pre = BURST_TAP2_CASES[name]
    slicers = Slicers(0.030, -0.030, tap2=h[-1])
    model = burst_model(statistical_eye(h, pre, slicers, 0.025), 6)
    run = simulate_decisions(h, pre, slicers, 0.025, 40_000_000, seed=21)
    bursts = run["bursts"]
    found = np.zeros(3)
    found[:min(3, run["burst_lengths"].size)] = run["burst_lengths"][:3]
    found /= bursts
    spread = np.sqrt(model.probabilities[:3] * (1 - model.probabilities[:3]) / bursts)
    assert np.all(np.abs(found - model.probabilities[:3]) <= 4 * spread), (found, model.probabilities[:3], bursts)
    assert bursts > 1000
    if pre:
        removed = burst_model(statistical_eye(h[:-1] + [0.0], pre, Slicers(0.030, -0.030), 0.025), 6)
        removed_spread = math.sqrt(removed.probabilities[2] * (1 - removed.probabilities[2]) / bursts)
        assert abs(found[2] - removed.probabilities[2]) > 8 * removed_spread


def test_simulation_applies_the_slicer_impairments():
    # Kickback 3 mV and a 2 mV dead band take 5 mV from either side; a +4 mV offset moves both thresholds up.
    slicers = Slicers(0.0, 0.0, offset=0.004, kickback=0.003, sensitivity=0.002)
    run = simulate_decisions([0.030, 0.0], 0, slicers, 0.010, 400_000, seed=3)
    expected = run["bits"] * 0.5 * (q(2.1) + q(2.9))
    assert abs(run["errors"] - expected) <= 4 * math.sqrt(expected)

    eye = statistical_eye([0.030, 0.0], 0, Slicers(0.0, 0.0, kickback=0.003, sensitivity=0.002), 0.010)
    assert ber_pre_fec(eye) == pytest.approx(log10_q(2.5), abs=1e-6)
    run = simulate_decisions([0.030, 0.0], 0, eye.slicers, 0.010, 400_000, seed=3)
    expected = run["bits"] * q(2.5)
    assert abs(run["errors"] - expected) <= 4 * math.sqrt(expected)


def test_uneven_thresholds_change_the_bursts():
    # A burst goes on while the bit flips: after an error on a one the -h1 slicer (-11 mV) meets -18 mV,
    # after an error on a zero the +h1 slicer (14 mV) meets 18 mV.
    h, slicers, sigma = CASES["strong h1, uneven thresholds"]
    uneven = burst_model(statistical_eye(h, 0, slicers, sigma), 4)
    even = burst_model(statistical_eye(h, 0, Slicers(0.012, -0.012), sigma), 4)
    on_one, on_zero = q(2.8) + q(2.9), q(3.2) + q(3.1)
    after_one, after_zero = 0.5 * q(0.7), 0.5 * q(0.4)
    second = (on_one * after_one * (1 - after_zero) + on_zero * after_zero * (1 - after_one)) / (on_one + on_zero)
    assert uneven.probabilities[1] == pytest.approx(second, rel=1e-5)
    assert even.probabilities[1] == pytest.approx(0.5 * q(0.6) * (1 - 0.5 * q(0.6)), rel=1e-5)


def test_symbol_errors_per_codeword_match_the_simulation():
    # Strong h1 at about one burst per codeword. The estimate counts two bursts in one symbol twice and
    # the simulation once, which touches about 3 codewords in 1000 here, so 3 counts are added to the tolerance.
    h, slicers, sigma = [0.030, 0.012], Slicers(0.012, -0.012), 0.0085
    eye = statistical_eye(h, 0, slicers, noise_rms=sigma)
    run = simulate_decisions(h, 0, slicers, sigma, 1000 * 5280 + 2, seed=11)
    assert run["codewords"] == 1000
    found = np.zeros(6)
    found[:5] = run["symbol_errors"][:5]
    found[5] = run["symbol_errors"][5:].sum()
    share = 10 ** codeword_symbol_errors(eye, ber_pre_fec(eye))
    assert share.sum() == pytest.approx(1.0, abs=1e-9)
    expected = 1000 * np.append(share[:5], share[5:].sum())
    spread = np.sqrt(expected * (1 - expected / 1000))
    assert np.all(np.abs(found - expected) <= 4 * spread + 3), (found, expected)
    assert found[2] > 30


# THE TAIL

def geometric_pulse(cursors, instant, ui=UI):
    """A pulse through the given cursors at instant + k UI, main cursor at index 1, straight lines between them."""
    times = instant + ui * np.arange(-2, len(cursors))
    grid = np.arange(instant - 4 * ui, times[-1] + 6 * ui, 0.5e-12)
    return Pulse(grid, np.interp(grid, times, np.concatenate([[0.0], cursors, [0.0]])), instant - 2 * ui, ui)


def test_long_tail_gives_the_exact_worst_case_eye():
    # h-1 = 5, h0 = 100, h1 = 20 mV, then 44 cursors of 3 mV falling by 0.9 a UI and nothing after. With no
    # noise and a rate below the chance of the worst pattern (2^-45 of a class) the margin is the worst case,
    # h0 less every other cursor, 65.29 mV. Cursors cut at h10 would find 11.3 mV more; a run cut there has its
    # decay continued instead, which overshoots by the 0.29 mV that the continuation adds beyond h45.
    instant = 500e-12
    tail = 0.003 * 0.9 ** np.arange(44)
    pulse = geometric_pulse(np.concatenate([[0.005, 0.100, 0.020], tail]), instant)
    worst = 0.100 - 0.005 - tail.sum()
    assert worst == pytest.approx(0.06529, abs=1e-5)
    slicers = Slicers(0.020, -0.020)
    eye = pulse_eye(pulse, [(instant, slicers)], noise_rms=0.0, jitter_rms=0.0, pre=1)
    assert eye.phases[0].post >= 45 and eye.phases[0].tail.size == 0
    assert statistical_opening(eye, 1e-16)[1] == pytest.approx(worst, abs=0.1e-3)
    cut = statistical_eye(pulse.cursors(instant, 1, 10), 1, slicers, noise_rms=0.0)
    assert statistical_opening(cut, 1e-16)[1] - worst == pytest.approx(tail[9:].sum(), abs=0.1e-3)
    continued = pulse_eye(pulse, [(instant, slicers)], noise_rms=0.0, jitter_rms=0.0, pre=1, post=10)
    beyond = 0.003 * 0.9 ** 44 / 0.1
    assert statistical_opening(continued, 1e-300)[1] == pytest.approx(worst - beyond, abs=0.1e-3)


def test_tail_beyond_the_run_continues_its_decay():
    # The cursors stop 20 UI into a tail that falls by 0.8 a UI; the rest, 4 times the last cursor less what falls
    # below 1 uV, is folded in.
    instant = 500e-12
    tail = 0.004 * 0.8 ** np.arange(25)
    pulse = geometric_pulse(np.concatenate([[0.0, 0.100, 0.0], tail]), instant)
    h = pulse.cursors(instant, 1, 21)
    extension = tail_extension(h)
    assert extension[:4] == pytest.approx(tail[20:24], rel=1e-9)
    assert extension.sum() == pytest.approx(4 * h[-1], abs=5e-6)
    eye = pulse_eye(pulse, [(instant, Slicers(0.0, 0.0))], noise_rms=0.0, jitter_rms=0.0, pre=1, post=21)
    assert statistical_opening(eye, 1e-300)[1] == pytest.approx(0.100 - 0.004 / 0.2, abs=0.1e-3)

    assert tail_extension([0.1, 0.004, 0.003, -0.002, 0.002, 0.0015, 0.001, 0.0008]).size == 0
    assert tail_extension([0.1, 0.004, 0.003, 0.0031, 0.002, 0.0015, 0.001, 0.0008]).size == 0
    with pytest.raises(ModelError):
        tail_extension(0.1 * 0.995 ** np.arange(10))


# POST-FEC ESTIMATE

@pytest.mark.parametrize("rate", [1e-5, 1e-4])
def test_single_bit_errors_give_the_independent_symbol_estimate(rate):
    # Bursts of one bit: symbol errors are nearly Binomial(528, 1 - (1 - p)^10). Two errors in one symbol
    # count twice in the estimate, which raises the failure rate by under 5 % (0.02 decades).
    symbol = 1 - (1 - rate) ** 10
    failing = range(8, 200)
    failure = sum(math.comb(528, i) * symbol ** i * (1 - symbol) ** (528 - i) for i in failing)
    bits = sum(i * math.comb(528, i) * symbol ** i * (1 - symbol) ** (528 - i) for i in failing) / 5280
    shares = codeword_symbol_errors([1.0], math.log10(rate))
    assert shares[-1] == pytest.approx(math.log10(failure), abs=0.03)
    result = ber_post_fec([1.0], math.log10(rate))
    assert not result.clamped
    assert result.log10_ber == pytest.approx(math.log10(bits), abs=0.03)


def test_bursts_touch_symbols_by_length_and_alignment():
    # At 1e-9 a codeword holds 5.28e-6 bursts. Twelve bits reach a third symbol from one start in ten;
    # 31 bits always touch four symbols, so two fail a codeword with 62 bits; 71 bits fail one alone.
    starts = 5280 * 1e-9 / (1 + 1e-9 * 12)
    twelve = 10 ** codeword_symbol_errors(np.eye(12)[11], -9.0)
    assert twelve[2] == pytest.approx(0.9 * starts, rel=1e-4)
    assert twelve[3] == pytest.approx(0.1 * starts, rel=1e-4)
    assert twelve[1] == 0

    starts = 5280 * 1e-9 / (1 + 1e-9 * 31)
    pairs = 5280 * 5279 / 2 * (starts / 5280) ** 2
    assert ber_post_fec(np.eye(31)[30], -9.0).log10_ber == pytest.approx(math.log10(pairs * 62 / 5280), abs=1e-4)

    long = np.eye(71)[70]
    starts = 5280 * 1e-9 / (1 + 1e-9 * 71)
    assert codeword_symbol_errors(long, -9.0)[-1] == pytest.approx(math.log10(starts), abs=1e-4)
    assert ber_post_fec(long, -9.0).log10_ber == pytest.approx(math.log10(starts * 71 / 5280), abs=1e-4)

    # Bursts beyond a short table count as failing alone
    starts = 5280 * 1e-9 / (1 + 1e-9 * 1.5)
    assert codeword_symbol_errors([0.5], -9.0)[-1] == pytest.approx(math.log10(0.5 * starts), abs=1e-4)


def test_low_rates_stay_in_logs_and_underflow_is_flagged():
    eye = statistical_eye([0.030, 0.008], 0, Slicers(0.008, -0.008), noise_rms=0.0045)
    pre = ber_pre_fec(eye)
    assert -12 < pre < -9
    deep = ber_post_fec(eye, pre)
    assert not deep.clamped
    assert -90 < deep.log10_ber < -30
    # Failing takes four bursts or more, each of one or two symbols
    assert ber_post_fec(eye, pre - 1).log10_ber < deep.log10_ber - 3.9
    assert ber_post_fec(eye, -math.inf) == (-300.0, True)
    assert ber_post_fec(eye, -200.0) == (-300.0, True)


# INPUTS

def test_bad_pulse_fails():
    times = np.linspace(0, 1e-9, 101)
    volts = np.exp(-((times - 3e-10) / 5e-11) ** 2)
    with pytest.raises(ModelError):
        Pulse(None, volts, 0.0)
    with pytest.raises(ModelError):
        Pulse([], [], 0.0)
    with pytest.raises(ModelError):
        Pulse(times, np.where(times > 5e-10, np.nan, volts), 0.0)
    with pytest.raises(ModelError):
        Pulse(times, volts[:-1], 0.0)
    with pytest.raises(ModelError):
        Pulse(times[::-1], volts, 0.0)
    with pytest.raises(ModelError):
        Pulse(times, -volts, 0.0)
    with pytest.raises(ModelError):
        Pulse(times, volts, None)
    with pytest.raises(ModelError):
        Pulse(times, volts, 0.0).cursors(3e-10, 2, 12)


def test_bad_thresholds_fail():
    with pytest.raises(ModelError):
        Slicers(None, -0.01)
    with pytest.raises(ModelError):
        Slicers(0.01, float("nan"))
    with pytest.raises(ModelError):
        Slicers(0.01, -0.01, sensitivity=-0.001)
    with pytest.raises(ModelError):
        prbs_eye([0.03, 0.01], 0, BITS, None)


def test_bad_bits_and_cursors_fail():
    slicers = Slicers(0.01, -0.01)
    for bits in (None, [], [0, 1, float("nan"), 1, 0], [0, 1, 2, 1, 0, 1], np.ones(50)):
        with pytest.raises(ModelError):
            prbs_eye([0.03, 0.01], 0, bits, slicers)
    with pytest.raises(ModelError):
        prbs_eye([0.03, np.nan], 0, BITS, slicers)
    with pytest.raises(ModelError):
        prbs_eye([0.03, 0.01], 2, BITS, slicers)
    with pytest.raises(ModelError):
        pulse_eye([0.03, 0.01], [(1e-10, slicers)])
    with pytest.raises(ModelError):
        pulse_eye(smooth_pulse(), [(2e-10, slicers)] * 3)
    with pytest.raises(ModelError):
        pulse_eye(smooth_pulse(), [(2e-10, None)])
    with pytest.raises(ModelError):
        ber_post_fec([1.0], 1e-9)


# SUMMARY AND PLOTS

@pytest.fixture(scope="module")
def lane_summary():
    pulse = smooth_pulse()
    instant = pulse.peak_time()
    h = pulse.cursors(instant)
    slicers = Slicers(h[3], -h[3], offset=0.002, kickback=0.003, sensitivity=0.005)
    return summary(pulse, [(instant, slicers)], BITS, corner="ss"), pulse, instant, slicers


def test_summary_holds_the_figures(lane_summary):
    figures, pulse, instant, slicers = lane_summary
    figures = json.loads(json.dumps(figures, allow_nan=False))
    h = pulse.cursors(instant)
    assert figures["model_h0_mv"] == pytest.approx(1e3 * h[2])
    assert figures["model_h1_mv"] == pytest.approx(1e3 * h[3])
    height, margin = prbs_eye(h, 2, BITS, slicers)
    assert figures["model_eye_height_mv"] == pytest.approx(1e3 * height)
    assert figures["model_margin_mv"] == pytest.approx(1e3 * margin)
    assert 0 < figures["model_stat_eye_mv"] < figures["model_eye_height_mv"] - 20
    assert len(figures["burst_probabilities"]) == 20
    assert len(figures["margin_scan"]["phases_ps"]) == 41
    assert figures["margin_scan"]["margin_mv"][20] == pytest.approx(figures["model_margin_mv"])
    assert figures["noise_mv_rms"] == 1.0 and figures["jitter_ui_rms"] == 0.02
    assert figures["noise_place"] == "slicer input" and figures["log10_floor"] == -20

    # Deeper rates give smaller margins, and the timing eye holds the sampling instant
    assert 0 < figures["margin_1e15_mv"] < figures["margin_1e12_mv"] < figures["model_stat_margin_mv"]
    assert figures["timing_early_1e12_ps"] < 0 < figures["timing_late_1e12_ps"]
    assert figures["horizontal_eye_1e12_ps"] == pytest.approx(figures["timing_late_1e12_ps"]
                                                             - figures["timing_early_1e12_ps"])
    assert figures["noise_for_1e12_mv_rms"] > figures["noise_mv_rms"]
    timing = figures["timing_bathtub"]
    assert len(timing["shifts_ps"]) == len(timing["log10_rate"]) == 31
    assert min(timing["log10_rate"]) >= figures["log10_floor"]


def test_plots_write_three_small_pngs(lane_summary, tmp_path):
    source = tmp_path / "summary.json"
    source.write_text(json.dumps(lane_summary[0]))
    pngs = [tmp_path / f"{name}_ss.png" for name in ("bathtub", "margin_scan", "timing_bathtub")]
    assert plots.main([str(source), "--bathtub", str(pngs[0]), "--scan", str(pngs[1]), "--timing", str(pngs[2])]) == 0
    for path in pngs:
        assert path.stat().st_size < 60_000
        assert matplotlib.image.imread(path).shape[:2] == (400, 600)

    broken = dict(lane_summary[0])
    del broken["bathtub"]
    source.write_text(json.dumps(broken))
    assert plots.main([str(source), "--bathtub", str(tmp_path / "none.png")]) == 1
    assert not (tmp_path / "none.png").exists()


# TAP-1 SWEEP

def test_tap1_sweep_finds_h1_in_codes():
    lsb = 2e-3
    threshold = lambda code: lsb * (code - 128)
    h = np.array([0.1, 0.012, 0.0])
    best, margins = tap1_sweep(statistical_eye(h, 0, Slicers(0.0, 0.0)), threshold, 0, 0, range(0, 15))
    assert best == 6
    # 1 mV rms at 1e-9 takes about six sigma off the 100 mV half eye
    assert margins[6] == pytest.approx(0.1 - 6.0e-3, abs=0.3e-3)
    assert margins[5] == pytest.approx(margins[6] - 2e-3, abs=1e-6)
    # A negative h1 needs the +h1 slicer below the -h1 slicer
    best, _ = tap1_sweep(statistical_eye([0.1, -0.012, 0.0], 0, Slicers(0.0, 0.0)), threshold, 0, 0, range(-15, 15))
    assert best == -6


def test_tap1_sweep_follows_the_trims_and_the_range():
    threshold = lambda code: 2e-3 * (code - 128)
    h = np.array([0.1, 0.012, 0.0])
    # Trims that spread the two thresholds by 10 codes leave 5 codes less of h1 to apply, and the other way round
    best, _ = tap1_sweep(statistical_eye(h, 0, Slicers(0.0, 0.0)), threshold, 5, -5, range(0, 15))
    assert best == 1
    best, _ = tap1_sweep(statistical_eye(h, 0, Slicers(0.0, 0.0)), threshold, -5, 5, range(0, 15))
    assert best == 11
    _, margins = tap1_sweep(statistical_eye(h, 0, Slicers(0.0, 0.0)), threshold, 125, 0, [0, 1, 2, 3])
    assert np.isfinite(margins[2]) and np.isinf(margins[3])


def test_tap1_sweep_rejects_bad_input():
    threshold = lambda code: 2e-3 * (code - 128)
    h = np.array([0.1, 0.012, 0.0])
    with pytest.raises(ModelError):
        tap1_sweep(statistical_eye(h, 0, Slicers(0.0, 0.0)), threshold, 200, 0, [100])
    with pytest.raises(ModelError):
        tap1_sweep(h, None, 0, "not a transfer", 0, 0, [1])
    with pytest.raises(ModelError):
        tap1_sweep(statistical_eye(h, 0, Slicers(0.0, 0.0)), threshold, 0, 0, [])
    with pytest.raises(ModelError):
        tap1_sweep(h, threshold, 0, 0, [1])


# TAP-2 SWEEP

def mixture_margin(h0, others, sigma, rate=1e-9):
    """Half-eye at the rate when h0 meets every pattern of the other cursors and the noise, by bisection."""
    patterns = [sum(pattern) for pattern in product(*[(-value, value) for value in others])]
    low, high = 0.0, h0
    for _ in range(100):
        middle = 0.5 * (low + high)
        errors = 0.5 * sum(q((h0 - middle + value) / sigma) for value in patterns) / len(patterns)
        low, high = (middle, high) if errors < rate else (low, middle)
    return 0.5 * (low + high)


def test_tap2_sweep_finds_h2_in_codes():
    # h2 = 18 mV in steps of 1.5 mV is code 12, where 1 mV rms at 1e-9 takes 5.88 sigma off the 100 mV half eye
    h = np.array([0.1, 0.0, 0.018])
    best, margins = tap2_sweep(h, 0, Slicers(0.0, 0.0), 1e-3, 1.5e-3, 0.0, range(0, 20))
    assert best == 12
    assert margins[12] == pytest.approx(0.1 - 5.8842e-3, abs=1e-6)
    for code in (0, 6, 11, 13, 19):
        assert margins[code] == pytest.approx(mixture_margin(0.1, [0.018 - 1.5e-3 * code], 1e-3), abs=1e-6)
    # A negative h2 needs a negative code, whichever way the codes run
    for codes in (range(-20, 1), range(0, -21, -1)):
        best, _ = tap2_sweep(h * [1, 1, -1], 0, Slicers(0.0, 0.0), 1e-3, 1.5e-3, 0.0, codes)
        assert best == -12


def compressed(code):
    """A DAC whose step falls from 1.4 mV at code 0 to 0.14 mV at code 63."""
    return 1.4e-3 * code - 1.0e-5 * code ** 2


COMPRESSED = ([1, 8, 16, 32, 63], [compressed(code) for code in (1, 8, 16, 32, 63)])


def test_tap2_weights_follow_the_measured_transfer():
    # The spline holds a quadratic through zero exactly: 42.75 mV at code 45, where the line from 32 to 63 gives
    # 41.4 mV and the code times the step at code 8 about 56 mV
    weights = tap2_weights(COMPRESSED, [0, 1, 5, 45, 63, -5, -45])
    assert weights == pytest.approx([0.0, 1.39e-3, 6.75e-3, 42.75e-3, compressed(63), -6.75e-3, -42.75e-3], abs=1e-12)
    assert tap2_weights(1.2e-3, [-3, 0, 10]) == pytest.approx([-3.6e-3, 0.0, 12e-3], abs=1e-15)
    assert tap2_code(COMPRESSED, 42.75e-3) == pytest.approx(45.0, abs=1e-9)
    assert tap2_code(COMPRESSED, -6.75e-3) == pytest.approx(-5.0, abs=1e-9)
    for transfer in (([1, 8, 63], [1e-3, 0.5e-3, 40e-3]), ([1, 8, 62], [1e-3, 8e-3, 40e-3]), ([0, 8, 63], [0, 8e-3, 40e-3]),
                     ([1, 63], [1e-3]), ([1, 63], [-1e-3, 40e-3]), ([1, 63], ["a", 40e-3]), 0.0, None,
                     ([1, 2, 3, 63], [1e-3, 40e-3, 40.1e-3, 40.2e-3])):
        with pytest.raises(ModelError):
            tap2_weights(transfer, [5])
    with pytest.raises(ModelError):
        tap2_weights(COMPRESSED, [64])


def test_tap2_sweep_takes_the_measured_term():
    # h2 = 42.75 mV is code 45 of the compressed transfer, where the mean step up to code 8 would put it at 32
    h = np.array([0.1, 0.0, compressed(45)])
    best, _ = tap2_sweep(h, 0, Slicers(0.0, 0.0), 1e-3, COMPRESSED, 0.0, range(0, 64))
    assert best == 45
    assert tap2_sweep(h, 0, Slicers(0.0, 0.0), 1e-3, compressed(8) / 8, 0.0, range(0, 64))[0] == 32


def test_tap2_sweep_carries_the_residue():
    # With a quarter left on h3 the worst case is h0 - |h2 - 0.75 c2| - 0.25 |c2|, largest at c2 = h2 / 0.75
    # = 24 mV (code 16)
    h = np.array([0.1, 0.0, 0.018, 0.0])
    best, margins = tap2_sweep(h, 0, Slicers(0.0, 0.0), 1e-3, 1.5e-3, 0.25, range(0, 25))
    assert best == 16
    for code in (0, 12, 16, 20):
        c2 = 1.5e-3 * code
        assert margins[code] == pytest.approx(mixture_margin(0.1, [0.018 - 0.75 * c2, 0.25 * c2], 1e-3), abs=1e-6)
    # Codes beyond the tap's range get no margin
    _, margins = tap2_sweep(h, 0, Slicers(0.0, 0.0), 1e-3, 1.5e-3, 0.25, [62, 63, 64, -64])
    assert np.all(np.isfinite(margins[:2])) and np.all(np.isinf(margins[2:]))


def test_tap2_sweep_on_a_pulse_agrees_without_jitter():
    instant = 500e-12
    pulse = geometric_pulse([0.005, 0.100, 0.025, 0.012, -0.004], instant)
    slicers = Slicers(0.025, -0.025)
    codes = range(0, 25)
    best, margins = tap2_sweep(pulse.cursors(instant, 1), 1, slicers, 1e-3, 1e-3, 0.05, codes)
    on_pulse, pulse_margins = tap2_pulse_sweep(pulse, [(instant, slicers)], 1e-3, 0.05, codes, noise_rms=1e-3,
                                               jitter_rms=0.0, pre=1)
    assert best == on_pulse == 13
    assert pulse_margins == pytest.approx(margins, abs=1e-9)
    # Two phases take the same code, and the later one loses more of its eye
    late = pulse_eye(pulse, [(instant + 10e-12, slicers)], noise_rms=1e-3, jitter_rms=0.0, pre=1)
    _, both = tap2_pulse_sweep(pulse, [(instant, slicers), (instant + 10e-12, slicers)], 1e-3, 0.05, [13],
                               noise_rms=1e-3, jitter_rms=0.0, pre=1)
    assert both[0] < pulse_margins[13]
    assert both[0] == pytest.approx(statistical_opening(late.with_slicers([replace(slicers, tap2=0.013,
                                                                                     tap2_residue=0.05)]))[1])


def test_tap2_sweep_rejects_bad_input():
    h = np.array([0.1, 0.0, 0.018])
    slicers = Slicers(0.0, 0.0)
    for bad in ((h, 0, slicers, 1e-3, 0.0, 0.0, [1]), (h, 0, slicers, 1e-3, 1e-3, 1.2, [1]),
                (h, 0, slicers, 1e-3, 1e-3, 0.0, []), (h, 0, slicers, 1e-3, 1e-3, 0.0, [1.5]),
                (h, 0, None, 1e-3, 1e-3, 0.0, [1]), (h, 0, slicers, 1e-3, 1e-3, 0.0, [64, -70]),
                (None, 0, slicers, 1e-3, 1e-3, 0.0, [1]), (h, 0, slicers, 1e-3, None, 0.0, [1])):
        with pytest.raises(ModelError):
            tap2_sweep(*bad)


def test_bad_tap2_and_memory_fail():
    for fields in ({"tap2": None}, {"tap2": float("nan")}, {"tap2_residue": -0.51}, {"tap2_residue": 1.01},
                   {"tap2_residue": "a"}, {"memory": "a"}, {"memory": float("inf")}):
        with pytest.raises(ModelError):
            Slicers(0.01, -0.01, **fields)


# TAP 2 IN THE SUMMARY AND THE JITTER RUN

def test_summary_carries_tap2_and_memory():
    pulse = smooth_pulse()
    instant = pulse.peak_time()
    h = pulse.cursors(instant)
    slicers = Slicers(h[3], -h[3], offset=0.002, tap2=h[4], tap2_residue=0.05, memory=0.0005)
    figures = summary(pulse, [(instant, slicers), (instant + 2e-12, replace(slicers, tap2=0.5 * h[4]))], BITS)
    assert figures["phase_tap2_mv"] == pytest.approx([1e3 * h[4], 0.5e3 * h[4]])
    assert figures["phase_tap2_residue"] == [0.05, 0.05] and figures["phase_memory_mv"] == [0.5, 0.5]
    assert figures["model_h2_mv"] == pytest.approx(1e3 * h[4])
    assert figures["model_h2_after_tap2_mv"] == pytest.approx(0.05e3 * h[4])
    assert figures["model_margin_mv"] == pytest.approx(1e3 * prbs_eye(h, 2, BITS, slicers)[1])
    folded = h.copy()
    folded[4] *= 0.05
    folded[5] -= 0.05 * h[4]
    assert figures["model_margin_mv"] == pytest.approx(1e3 * prbs_eye(folded, 2, BITS, Slicers(h[3], -h[3]))[1])


def test_jitter_run_feeds_tap2_from_its_decisions():
    # The raised cosine has no h2, so a tap of 10 mV makes one of -10 mV; the bits whose decisions n-2 and n-3
    # were right must err at the rate of that eye, and the errors fed back through the tap come on top.
    instant, noise, jitter_ui, bits = 400e-12, 0.008, 0.12, 2_000_000
    pulse = raised_cosine(0.100, 1.5 * UI, instant)
    h = pulse.cursors(instant, 2)
    slicers = Slicers(h[3], -h[3], tap2=0.010)
    rate = 10 ** ber_pre_fec(pulse_eye(pulse, [(instant, slicers)], noise, jitter_ui * UI))
    plain = 10 ** ber_pre_fec(pulse_eye(pulse, [(instant, replace(slicers, tap2=0.0))], noise, jitter_ui * UI))
    run = simulate_jitter(pulse, instant, slicers, noise, jitter_ui * UI, bits, seed=5)
    expected = run["bits_fed_right"] * rate
    assert abs(run["errors_fed_right"] - expected) <= 4 * math.sqrt(expected), (run["errors_fed_right"], expected)
    assert run["bits_fed_right"] * plain < expected - 8 * math.sqrt(expected)
    assert run["errors"] > run["errors_fed_right"]


def test_tap2_term_with_an_overshoot():
    # An overshoot leaves a negative share of the old value: 1.2 of s[n-2] less 0.2 of s[n-3]
    term = tap2_term([1, 1, 0, 1], 0.010, residue=-0.2)
    assert term == pytest.approx([0.0, 0.0, 0.012, 0.010])
    with pytest.raises(ModelError):
        tap2_term([1, 1, 0, 1], 0.010, residue=-0.6)
