import math

import numpy as np
import pytest

from measure import (MeasureError, edge_charge, loop_delays, align_and_compare, clock_pair, crossings, cursor_fit, decision_mismatches, energy_per_bit,
                     h1_transfer, kick_at_instants, kick_residual, level_room, main_cursor_peak, phasor, pulse_cursors, pulse_difference, quiet_level, regeneration_sensitivity, sample, sampling_error, saturation_margins,
                     slicer_memory, selected_eye, supply_tone, tap2_edge_settling, tap2_local_step, tap2_settling,
                     tap2_transfer, threshold_fit, word_stream)
from model.prbs import prbs7

UI = 62.5e-12


# BIT COMPARISON

def test_compare_finds_shift_and_counts_one_error():
    sent = prbs7(220)
    received = sent[30:].copy()
    received[150] ^= 1
    errors, shift, count = align_and_compare(received, sent, 127, first_sent=8)
    assert (errors, shift, count) == (1, 30, 127)


def test_compare_inverted_stream_is_not_a_match():
    sent = prbs7(220)
    errors, _, _ = align_and_compare(1 - sent[10:], sent, 127, first_sent=8)
    assert errors > 30


def test_compare_rejects_short_and_garbled_input():
    sent = prbs7(220)
    with pytest.raises(MeasureError):
        align_and_compare(sent[:50], sent, 127)
    with pytest.raises(MeasureError):
        align_and_compare(np.array([], dtype=int), sent, 127)
    with pytest.raises(MeasureError):
        align_and_compare(np.full(200, 2), sent, 127)


def test_word_stream_reads_lanes_in_order_on_both_edges():
    times = np.linspace(0, 4e-9, 4001)
    clock = np.where((times // 1e-9) % 2 == 0, 0.0, 0.7)
    clock[0] = 0.0
    words = [[1, 0, 1, 1, 0, 0, 0, 1], [0, 1, 1, 0, 1, 0, 1, 0], [1, 1, 0, 0, 0, 1, 0, 0]]
    # lane k holds bit k of the word that ends at each clock edge
    lanes = []
    for lane in range(8):
        level = np.zeros_like(times)
        for index, word in enumerate(words):
            window = (times >= 0.5e-9 + index * 1e-9) & (times < 1.5e-9 + index * 1e-9)
            level[window] = 0.7 * word[lane]
        lanes.append(level)
    stream, edges = word_stream(times, lanes, clock, 0.35)
    assert np.allclose(edges[:3], [1e-9, 2e-9, 3e-9], atol=2e-12)
    assert list(stream[:24]) == words[0] + words[1] + words[2]


def test_crossings_both_directions():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    assert np.allclose(crossings(times, [0.0, 1.0, 0.0, 1.0], 0.25), [0.25, 1.75, 2.25])


# EYE

def test_selected_eye_known_answer():
    samples = np.array([0.12, 0.08, -0.05, -0.11, 0.02])
    bits = np.array([1, 1, 0, 0, 1])
    previous = np.array([1, 0, 1, 0, 0])
    height, margin = selected_eye(samples, bits, previous, 0.03, -0.03)
    # distances: 0.09, 0.11, -0.08, -0.08, 0.05
    assert height == pytest.approx(0.05 + 0.08)
    assert margin == pytest.approx(0.05)


def test_selected_eye_uses_plus_slicer_after_a_one():
    samples = np.array([0.05, -0.05])
    bits = np.array([1, 0])
    previous = np.array([1, 0])
    assert selected_eye(samples, bits, previous, 0.04, -0.04)[0] == pytest.approx(0.02)
    assert selected_eye(samples, bits, previous, -0.04, 0.04)[0] == pytest.approx(0.18)


def test_selected_eye_margin_takes_the_nearer_edge_in_both_orders():
    bits = np.array([1, 0])
    previous = np.array([0, 0])
    assert selected_eye([0.02, -0.07], bits, previous, 0.0, 0.0)[1] == pytest.approx(0.02)
    assert selected_eye([0.07, -0.02], bits, previous, 0.0, 0.0)[1] == pytest.approx(0.02)


def test_selected_eye_closed_eye_is_negative_and_bad_input_fails():
    height, margin = selected_eye([0.01, 0.03], [1, 0], [0, 0], 0.0, 0.0)
    assert height == pytest.approx(-0.02) and margin == pytest.approx(-0.03)
    with pytest.raises(MeasureError):
        selected_eye([0.1, 0.2], [1, 1], [0, 1], 0.0, 0.0)
    with pytest.raises(MeasureError):
        selected_eye([np.nan, 0.2], [1, 0], [0, 1], 0.0, 0.0)


def test_decision_mismatches_skip_the_sensitivity_band():
    samples = np.array([0.10, 0.051, 0.049, -0.2])
    decisions = np.array([1, 0, 0, 1])
    assert decision_mismatches(samples, decisions, 0.05, 0.002) == (1, 2)
    assert decision_mismatches(samples, decisions, 0.05, 0.0005) == (2, 4)


# CURSORS AND SAMPLING INSTANT

def _received(bits, peak, width=40e-12, pre=0.25):
    times = np.arange(0, (len(bits) + 4) * UI, 0.25e-12)
    symbols = 2.0 * bits - 1.0
    values = np.zeros_like(times)
    for index, symbol in enumerate(symbols):
        centre = index * UI + peak
        values += symbol * 0.1 * np.exp(-0.5 * ((times - centre) / width) ** 2)
    return times, values


def test_cursor_fit_recovers_offset_and_main_cursor():
    bits = prbs7(200)
    cursors = np.array([0.01, 0.2, 0.05, -0.01, 0.003])
    symbols = 2.0 * bits - 1.0
    samples = np.array([sum(cursors[j + 1] * symbols[k - j] for j in range(-1, 4) if 0 <= k - j < 200) for k in range(200)]) + 0.004
    found, offset = cursor_fit(samples, bits)
    assert np.allclose(found, cursors, atol=1e-9)
    assert offset == pytest.approx(0.004, abs=1e-9)


def test_sampling_error_sign_and_size():
    bits = prbs7(200)
    times, values = _received(bits, peak=30e-12)
    early = np.arange(8, 190) * UI + 27e-12
    late = np.arange(8, 190) * UI + 34e-12
    assert sampling_error(times, values, early, bits[8:190]) == pytest.approx(-3e-12, abs=0.3e-12)
    assert sampling_error(times, values, late, bits[8:190]) == pytest.approx(4e-12, abs=0.3e-12)


def test_sampling_error_fails_without_a_peak_in_the_span():
    bits = prbs7(200)
    times, values = _received(bits, peak=30e-12)
    far = np.arange(8, 190) * UI + 55e-12
    with pytest.raises(MeasureError):
        sampling_error(times, values, far, bits[8:190])


def _skewed(times, peak, rise=25e-12, fall=60e-12):
    width = np.where(times < peak, rise, fall)
    return 0.1 * np.exp(-0.5 * ((times - peak) / width) ** 2)


def test_main_cursor_peak_is_where_the_lane_fit_reads_zero():
    times = np.arange(0, 1e-9, 0.25e-12)
    start = 100e-12
    found = main_cursor_peak(times, _skewed(times, start + 150e-12), start)
    assert found - 150e-12 == pytest.approx(3.30e-12, abs=0.05e-12)

    bits = prbs7(200)
    data_times = np.arange(0, 204 * UI, 0.25e-12)
    data = sum((2.0 * bit - 1.0) * _skewed(data_times, index * UI + 30e-12) for index, bit in enumerate(bits))
    highest = np.arange(8, 190) * UI + 30e-12
    assert sampling_error(data_times, data, highest + found - 150e-12, bits[8:190]) == pytest.approx(0, abs=0.05e-12)
    assert sampling_error(data_times, data, highest, bits[8:190]) < -2e-12


def test_main_cursor_peak_follows_the_skew_and_the_pulse():
    times = np.arange(0, 1e-9, 0.25e-12)
    start = 100e-12
    slow_fall = main_cursor_peak(times, _skewed(times, start + 150e-12), start)
    slow_rise = main_cursor_peak(times, _skewed(times, start + 150e-12, rise=60e-12, fall=25e-12), start)
    assert slow_rise - 150e-12 == pytest.approx(150e-12 - slow_fall, abs=0.02e-12)
    later = main_cursor_peak(times, _skewed(times, start + 157e-12), start)
    assert later - slow_fall == pytest.approx(7e-12, abs=0.02e-12)
    assert main_cursor_peak(times, _skewed(times, start + 150e-12), start + 20e-12) == pytest.approx(slow_fall - 20e-12)


def test_main_cursor_peak_rejects_missing_or_garbled_pulses():
    times = np.arange(0, 1e-9, 0.25e-12)
    pulse = _skewed(times, 250e-12)
    with pytest.raises(MeasureError):
        main_cursor_peak(times, -pulse, 100e-12)
    with pytest.raises(MeasureError):
        main_cursor_peak(times, pulse, 1.1e-9)
    with pytest.raises(MeasureError):
        main_cursor_peak(times[:1000], pulse[:1000], 100e-12)
    with pytest.raises(MeasureError):
        main_cursor_peak(times, np.where(times > 0.5e-9, np.nan, pulse), 100e-12)
    with pytest.raises(MeasureError):
        main_cursor_peak(times, times, 100e-12)


def test_pulse_cursors_known_pulse():
    times = np.arange(0, 1e-9, 0.1e-12)
    start = 100e-12
    values = 0.2 * np.exp(-0.5 * ((times - start - 150e-12) / 50e-12) ** 2)
    found = pulse_cursors(times, values, start, UI)
    assert found["peak_time"] == pytest.approx(150e-12, abs=0.2e-12)
    assert found["h0"] == pytest.approx(0.2, rel=1e-4)
    assert found["h1"] == pytest.approx(0.2 * np.exp(-0.5 * (62.5 / 50) ** 2), rel=1e-3)
    assert found["pre1"] == pytest.approx(found["h1"], rel=1e-3)
    with pytest.raises(MeasureError):
        pulse_cursors(times, -values, start, UI)


# SUPPLY

def test_energy_per_bit_of_constant_power():
    times = np.linspace(0, 20e-9, 2001)
    volts = np.full_like(times, 0.7)
    amps = np.full_like(times, 5e-3)
    assert energy_per_bit(times, volts, amps, 2e-9, 127, UI) == pytest.approx(0.7 * 5e-3 * UI, rel=1e-9)
    assert energy_per_bit(times, volts, 2 * amps, 2e-9, 127, UI) == pytest.approx(2 * 0.7 * 5e-3 * UI, rel=1e-9)
    with pytest.raises(MeasureError):
        energy_per_bit(times, volts, amps, 15e-9, 127, UI)


def test_phasor_of_tone_beside_dc_and_clock():
    times = np.linspace(0, 20e-9, 40001)
    frequency = 503e6
    values = 0.7 + 0.010 * np.cos(2 * np.pi * frequency * times + 0.3) + 0.004 * np.sin(2 * np.pi * 8e9 * times)
    found = phasor(times, values, frequency, 4e-9, 18e-9)
    assert abs(found) == pytest.approx(0.010, rel=0.02)
    assert np.angle(found) == pytest.approx(0.3, abs=0.05)
    with pytest.raises(MeasureError):
        phasor(times, values, frequency, 4e-9, 25e-9)


def test_sample_outside_trace_fails():
    with pytest.raises(MeasureError):
        sample([0.0, 1.0], [0.0, 1.0], [1.5])
    with pytest.raises(MeasureError):
        sample([0.0], [0.0], [0.0])


def test_threshold_fit_finds_the_slicer_threshold_in_both_directions():
    samples = np.linspace(0.08, 0.12, 41)
    for offset in (0.004, -0.003):
        decisions = (samples > 0.1 + offset).astype(int)
        misses, found, lowest, highest = threshold_fit(samples, decisions, 0.1, 0.01, 0.0)
        assert misses == 0
        assert found == pytest.approx(offset, abs=0.0007)
        assert lowest <= offset <= highest
        assert highest - lowest < 0.0015


def test_threshold_fit_gives_the_range_of_separate_best_windows():
    # Two decisions that no single threshold explains: each best shift leaves one, on either side of a gap
    samples = np.array([0.090, 0.095, 0.100, 0.105, 0.110])
    decisions = np.array([0, 1, 0, 1, 1])
    misses, found, lowest, highest = threshold_fit(samples, decisions, 0.1, 0.01, 0.0, steps=201)
    assert misses == 1
    assert lowest == pytest.approx(-0.010, abs=0.0002)
    assert highest == pytest.approx(0.005, abs=0.0002)
    assert lowest < found < highest


def test_threshold_fit_counts_inverted_decisions():
    samples = np.linspace(0.08, 0.12, 41)
    decisions = (samples > 0.1).astype(int)
    assert threshold_fit(samples, 1 - decisions, 0.1, 0.01, 0.001)[0] > 15
    with pytest.raises(MeasureError):
        threshold_fit(samples[:5], decisions, 0.1, 0.01, 0.001)


# CLOCK PAIR

PERIOD = 125e-12
SUPPLY = 0.7
CLOCK_TIMES = np.arange(0, 1.2e-9, 0.05e-12)


def _clock(first, rise, fall, high=0.5):
    """Trapezoid clock whose mid-supply crossings rise at first + k periods; rise and fall are full-swing ramps."""
    corners = [(0.0, 0.0)]
    for start in first - PERIOD + PERIOD * np.arange(12):
        stop = start + high * PERIOD
        corners += [(start - rise / 2, 0.0), (start + rise / 2, SUPPLY), (stop - fall / 2, SUPPLY), (stop + fall / 2, 0.0)]
    corners = [(time, volts) for time, volts in corners if time >= 0]
    corners.sort()
    return np.interp(CLOCK_TIMES, [time for time, _ in corners], [volts for _, volts in corners])


def _pins():
    return _clock(100e-12, 15e-12, 15e-12), _clock(100e-12 + PERIOD / 2, 15e-12, 15e-12)


def test_clock_pair_known_delays_edges_and_duty():
    even_pin, odd_pin = _pins()
    even = _clock(120e-12, 10e-12, 12e-12)
    # The odd output's fall comes 2 ps earlier than its rise delay alone would place it.
    odd = _clock(100e-12 + PERIOD / 2 + 23e-12, 15e-12, 11e-12, high=0.5 - 2e-12 / PERIOD)
    found = clock_pair(CLOCK_TIMES, even_pin, even, odd_pin, odd, SUPPLY, after=200e-12)
    assert found["delay_even_rising"] == pytest.approx(20e-12, abs=0.02e-12)
    assert found["skew_rising"] == pytest.approx(3e-12, abs=0.02e-12)
    assert found["skew_falling"] == pytest.approx(1e-12, abs=0.02e-12)
    assert found["skew"] == pytest.approx(3e-12, abs=0.02e-12)
    assert found["rise_even"] == pytest.approx(6e-12, abs=0.02e-12)
    assert found["fall_even"] == pytest.approx(7.2e-12, abs=0.02e-12)
    assert found["rise_odd"] == pytest.approx(9e-12, abs=0.02e-12)
    assert found["fall_odd"] == pytest.approx(6.6e-12, abs=0.02e-12)
    assert found["edge"] == pytest.approx(9e-12, abs=0.02e-12)
    assert found["duty_even"] == pytest.approx(0.5, abs=1e-4)
    assert found["duty_odd"] == pytest.approx(0.484, abs=1e-4)
    assert found["duty"] == pytest.approx(0.484, abs=1e-4)


def test_clock_pair_swapped_phases_give_the_opposite_skew():
    even_pin, odd_pin = _pins()
    even = _clock(120e-12, 10e-12, 10e-12)
    odd = _clock(100e-12 + PERIOD / 2 + 23e-12, 10e-12, 10e-12)
    forward = clock_pair(CLOCK_TIMES, even_pin, even, odd_pin, odd, SUPPLY, after=200e-12)["skew"]
    backward = clock_pair(CLOCK_TIMES, odd_pin, odd, even_pin, even, SUPPLY, after=200e-12)["skew"]
    assert forward == pytest.approx(3e-12, abs=0.02e-12)
    assert backward == pytest.approx(-3e-12, abs=0.02e-12)


def test_clock_pair_picks_the_worst_in_both_orders():
    even_pin, odd_pin = _pins()
    even = _clock(120e-12, 10e-12, 10e-12)
    # Rising skew +1 ps, falling skew -4 ps, then the even phase late by the same amounts.
    odd = _clock(100e-12 + PERIOD / 2 + 21e-12, 16e-12, 10e-12, high=0.5 - 5e-12 / PERIOD)
    found = clock_pair(CLOCK_TIMES, even_pin, even, odd_pin, odd, SUPPLY, after=200e-12)
    assert found["skew"] == pytest.approx(-4e-12, abs=0.02e-12)
    assert found["edge"] == pytest.approx(9.6e-12, abs=0.02e-12)
    assert found["duty"] == pytest.approx(0.46, abs=1e-4)
    found = clock_pair(CLOCK_TIMES, odd_pin, odd, even_pin, even, SUPPLY, after=200e-12)
    assert found["skew"] == pytest.approx(4e-12, abs=0.02e-12)
    late = _clock(120e-12, 16e-12, 10e-12, high=0.5 + 3e-12 / PERIOD)
    found = clock_pair(CLOCK_TIMES, even_pin, late, odd_pin, _clock(100e-12 + PERIOD / 2 + 20e-12, 10e-12, 10e-12),
                       SUPPLY, after=200e-12)
    assert found["skew_falling"] == pytest.approx(-3e-12, abs=0.02e-12)
    assert found["duty"] == pytest.approx(0.524, abs=1e-4)
    assert found["edge"] == pytest.approx(9.6e-12, abs=0.02e-12)


def test_clock_pair_fails_without_edges_or_on_bad_input():
    even_pin, odd_pin = _pins()
    even = _clock(120e-12, 10e-12, 10e-12)
    odd = _clock(100e-12 + PERIOD / 2 + 20e-12, 10e-12, 10e-12)
    stuck = np.full_like(CLOCK_TIMES, SUPPLY)
    with pytest.raises(MeasureError):
        clock_pair(CLOCK_TIMES, even_pin, even, odd_pin, stuck, SUPPLY)
    with pytest.raises(MeasureError):
        clock_pair(CLOCK_TIMES, stuck, even, odd_pin, odd, SUPPLY)
    short = 0.5 * odd
    with pytest.raises(MeasureError):
        clock_pair(CLOCK_TIMES, even_pin, even, odd_pin, short, SUPPLY)
    inverted = SUPPLY - even
    with pytest.raises(MeasureError):
        clock_pair(CLOCK_TIMES, even_pin, inverted, odd_pin, odd, SUPPLY)
    garbled = even.copy()
    garbled[500] = np.nan
    with pytest.raises(MeasureError):
        clock_pair(CLOCK_TIMES, even_pin, garbled, odd_pin, odd, SUPPLY)
    with pytest.raises(MeasureError):
        clock_pair(CLOCK_TIMES, even_pin, even[:-1], odd_pin, odd, SUPPLY)
    with pytest.raises(MeasureError):
        clock_pair(CLOCK_TIMES, even_pin, even, odd_pin, odd, SUPPLY, after=2e-9)


# KICKBACK AND PULSE DIFFERENCE

def test_kick_at_instants_finds_the_larger_difference_either_way():
    times = np.linspace(0, 1e-9, 1001)
    held = np.zeros_like(times)
    clocked = np.where(np.abs(times - 0.3e-9) < 5e-12, 2e-3, 0.0) + np.where(np.abs(times - 0.6e-9) < 5e-12, -3e-3, 0.0)
    instants = np.array([0.3e-9, 0.6e-9, 0.9e-9])
    assert kick_at_instants(times, clocked, times, held, instants) == pytest.approx(3e-3)
    assert kick_at_instants(times, held, times, clocked, instants) == pytest.approx(3e-3)
    assert kick_at_instants(times, clocked, times, held, instants[:1]) == pytest.approx(2e-3)


def test_kick_residual_takes_out_the_current_and_previous_bit():
    times = np.linspace(0, 4e-9, 40001)
    bits = prbs7(60)
    instants = (np.arange(1, 60) + 0.5) * UI
    current, before = bits[1:], bits[:-1]
    residue = np.where(np.arange(59) == 17, 0.4e-3, 0.0)
    for current_mv, previous_mv in ((-3.0, 0.2), (0.2, -3.0)):
        kick = 1e-3 * (current_mv * (2.0 * current - 1) + previous_mv * (2.0 * before - 1) + 0.5) + residue
        clocked = np.interp(times, instants, kick)
        left, a, b = kick_residual(times, clocked, times, np.zeros_like(times), instants, current, before)
        assert a == pytest.approx(1e-3 * current_mv, abs=0.02e-3)
        assert b == pytest.approx(1e-3 * previous_mv, abs=0.02e-3)
        assert left == pytest.approx(0.4e-3, abs=0.05e-3)
        # The whole kick is what kick_at_instants reads
        assert kick_at_instants(times, clocked, times, np.zeros_like(times), instants) > 3e-3


def test_kick_residual_rejects_missing_or_mismatched_bits():
    times = np.linspace(0, 1e-9, 1001)
    instants = (np.arange(10) + 0.5) * UI
    bits = prbs7(10)
    with pytest.raises(MeasureError):
        kick_residual(times, np.zeros_like(times), times, np.zeros_like(times), instants, bits[:9], bits)
    with pytest.raises(MeasureError):
        kick_residual(times, np.zeros_like(times), times, np.zeros_like(times), instants[:5], bits[:5], bits[:5])
    with pytest.raises(MeasureError):
        kick_residual(times, np.zeros_like(times), times, np.zeros_like(times), instants + 1e-9, bits, bits)


def test_kick_at_instants_rejects_missing_input():
    times = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        kick_at_instants(times, np.zeros(11), times, np.zeros(11), np.array([]))
    with pytest.raises(MeasureError):
        kick_at_instants(times, np.zeros(11), times, np.zeros(11), np.array([2e-9]))


def test_quiet_level_is_the_mean_at_the_instants():
    times = np.linspace(0, 1e-9, 1001)
    # 3 mV of offset with a 125 ps square wave of 10 mV: the instants fall on both halves alike
    values = 3e-3 + np.where((times % 125e-12) < 62.5e-12, 10e-3, -10e-3)
    instants = 31.25e-12 + 62.5e-12 * np.arange(12)
    assert quiet_level(times, values, instants) == pytest.approx(3e-3, abs=1e-5)
    assert quiet_level(times, -values, instants) == pytest.approx(-3e-3, abs=1e-5)
    assert quiet_level(times, values, instants[::2]) == pytest.approx(13e-3, abs=1e-5)


def test_quiet_level_rejects_missing_input():
    times = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        quiet_level(times, np.zeros(11), [])
    with pytest.raises(MeasureError):
        quiet_level(times, np.zeros(11), [2e-9])
    with pytest.raises(MeasureError):
        quiet_level(times, np.full(11, np.nan), [0.5e-9])


def test_pulse_difference_removes_the_quiet_run():
    times = np.linspace(0, 1e-9, 101)
    quiet = 1e-3 * np.sin(2e10 * times)
    bit = quiet + np.exp(-((times - 0.5e-9) / 50e-12) ** 2)
    difference = pulse_difference(times, bit, times[::-1][::-1], quiet)
    assert difference.max() == pytest.approx(1.0, abs=1e-6)
    assert abs(difference[0]) < 1e-9
    with pytest.raises(MeasureError):
        pulse_difference(times, bit, times[10:], quiet[10:])


# THRESHOLD DAC

def test_h1_transfer_is_zero_on_a_linear_dac_and_sees_a_bent_one():
    codes = np.arange(0, 256, 8)
    linear = 2e-3 * (codes - 128)
    assert abs(h1_transfer(codes, linear, 0.12, 0.02, 2e-3, 128)) < 1e-9
    # A DAC that is steeper at large codes makes the error slicer's h1 too few codes
    bent = linear + 4e-6 * (codes - 128) ** 2 * np.sign(codes - 128)
    error = h1_transfer(codes, bent, 0.12, 0.04, 2e-3, 128)
    assert error < -1
    # A negative h1 is measured as such
    assert h1_transfer(codes, linear, 0.12, -0.02, 2e-3, 128) == pytest.approx(0.0, abs=1e-9)


def test_h1_transfer_rejects_garbled_transfer():
    codes = np.arange(0, 256, 8)
    with pytest.raises(MeasureError):
        h1_transfer(codes, 2e-3 * (128 - codes), 0.12, 0.02, 2e-3, 128)
    with pytest.raises(MeasureError):
        h1_transfer(codes[:2], 2e-3 * codes[:2], 0.12, 0.02, 2e-3, 128)
    with pytest.raises(MeasureError):
        h1_transfer(codes, 2e-3 * (codes - 128), 0.5, 0.02, 2e-3, 128)


def test_level_room_is_the_nearer_edge_and_goes_negative_out_of_reach():
    codes = np.arange(0, 256, 8)
    linear = 2e-3 * (codes - 128)
    top, bottom = linear[-1], linear[0]
    assert level_room(codes, linear, 0.12, 0.02) == pytest.approx(top - 0.14)
    assert level_room(codes, linear, 0.12, -0.02) == pytest.approx(top - 0.14)
    assert level_room(codes, linear, -0.20, 0.02) == pytest.approx(-0.22 - bottom)
    # A DAC of a tenth of the swing leaves the upper level 116 mV out of reach
    assert level_room(codes, 0.1 * linear, 0.12, 0.02) == pytest.approx(0.1 * top - 0.14)
    with pytest.raises(MeasureError):
        level_room(codes, 2e-3 * (128 - codes), 0.12, 0.02)


# SUPPLY TONE

def _die_trace(tone, own_current, frequency=500e6, ohms=0.5, henry=1e-9, farad=100e-12):
    times = np.linspace(0, 20e-9, 20001)
    omega = 2 * np.pi * frequency
    package = ohms + 1j * omega * henry
    decap = 1 / (1j * omega * farad)
    source = tone * (package + decap) / decap
    die = tone - own_current * package * decap / (package + decap)
    package_current = (source - die) / package
    wave = lambda value: np.real(value * np.exp(1j * omega * times))
    return times, 0.7 + wave(die), 5e-3 + wave(package_current)


def test_supply_tone_separates_source_and_own_current():
    times, die, current = _die_trace(10e-3 * np.exp(0.3j), 2e-3 * np.exp(-1.1j))
    tone, own = supply_tone(times, die, current, 500e6, 2e-9, 18e-9, 0.5, 1e-9, 100e-12)
    assert abs(tone) == pytest.approx(10e-3, rel=1e-3)
    assert np.angle(tone) == pytest.approx(0.3, abs=1e-3)
    omega = 2 * np.pi * 500e6
    package, decap = 0.5 + 1j * omega * 1e-9, 1 / (1j * omega * 100e-12)
    assert abs(own) == pytest.approx(2e-3 * abs(package * decap / (package + decap)), rel=1e-3)


def test_supply_tone_without_own_current_is_the_die_ripple():
    times, die, current = _die_trace(10e-3, 0.0)
    tone, own = supply_tone(times, die, current, 500e6, 2e-9, 18e-9, 0.5, 1e-9, 100e-12)
    assert abs(own) < 1e-6
    assert abs(tone) == pytest.approx(10e-3, rel=1e-3)
    # The same current counted with the wrong sign does not give the tone back
    wrong, _ = supply_tone(times, die, -current, 500e6, 2e-9, 18e-9, 0.5, 1e-9, 100e-12)
    assert abs(abs(wrong) - 10e-3) > 1e-3


def test_supply_tone_rejects_a_missing_package():
    times, die, current = _die_trace(10e-3, 0.0)
    with pytest.raises(MeasureError):
        supply_tone(times, die, current, 500e6, 2e-9, 18e-9, 0.5, 0.0, 100e-12)
    with pytest.raises(MeasureError):
        supply_tone(times[:1], die[:1], current[:1], 500e6, 2e-9, 18e-9, 0.5, 1e-9, 100e-12)



def square(times, starts, width, vdd=0.7, edge=10e-12):
    """A trace that rises at each start and falls width later, with linear edges."""
    values = np.zeros_like(times)
    for start in starts:
        ramp = np.minimum((times - start) / edge + 0.5, (start + width - times) / edge + 0.5)
        values = np.maximum(values, np.clip(ramp, 0, 1))
    return vdd * values


def test_loop_delays_known_answer_and_worst_in_both_orders():
    times = np.arange(0, 1.2e-9, 0.1e-12)
    clock_rises = np.arange(100e-12, 1.1e-9, 125e-12)
    clock = square(times, clock_rises, 62.5e-12)
    for first, second in ((47e-12, 52e-12), (52e-12, 47e-12)):
        # data toggles after edges 0, 2, 3 and 5; edges 1 and 4 carry no change
        toggles = [clock_rises[0] + first, clock_rises[2] + second, clock_rises[3] + first, clock_rises[5] + first]
        data = (square(times, toggles[0:1], toggles[1] - toggles[0]) +
                square(times, toggles[2:3], toggles[3] - toggles[2]))
        delays = loop_delays(times, clock, data, 0.35, 0, 1e-9, 125e-12)
        assert delays.size == 4
        assert delays.max() == pytest.approx(52e-12, abs=0.2e-12)
        assert delays.min() == pytest.approx(47e-12, abs=0.2e-12)


def test_loop_delays_count_from_the_rising_edge():
    times = np.arange(0, 1.2e-9, 0.1e-12)
    clock_rises = np.arange(100e-12, 1.1e-9, 125e-12)
    data = square(times, [clock_rises[1] + 50e-12], 250e-12)
    rising = loop_delays(times, square(times, clock_rises, 62.5e-12), data, 0.35, 0, 1e-9, 125e-12)
    inverted = loop_delays(times, 0.7 - square(times, clock_rises, 62.5e-12), data, 0.35, 0, 1e-9, 125e-12)
    assert rising.max() == pytest.approx(50e-12, abs=0.2e-12)
    assert inverted.max() == pytest.approx(112.5e-12, abs=0.2e-12)


def test_loop_delays_fail_without_changes_or_on_garbled_traces():
    times = np.arange(0, 1.2e-9, 0.1e-12)
    clock = square(times, np.arange(100e-12, 1.1e-9, 125e-12), 62.5e-12)
    with pytest.raises(MeasureError):
        loop_delays(times, clock, np.zeros_like(times), 0.35, 0, 1e-9, 125e-12)
    broken = clock.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        loop_delays(times, broken, clock, 0.35, 0, 1e-9, 125e-12)


# SLICER REGENERATION

def test_regeneration_sensitivity_from_two_inputs():
    # tau = 3 ps: 1 mV takes 32.6 ps and 10 mV 3 ln 10 = 6.91 ps less; 30 ps is reached at 1 mV e^(2.6/3)
    tau = 3e-12
    sensitivity, found = regeneration_sensitivity(32.6e-12, 32.6e-12 - tau * math.log(10), 1e-3, 10e-3, 30e-12)
    assert found == pytest.approx(tau, rel=1e-9)
    assert sensitivity == pytest.approx(1e-3 * math.exp(2.6 / 3), rel=1e-9)
    # A faster slicer resolves far less than 1 mV in the time allowed
    sensitivity, _ = regeneration_sensitivity(23.7e-12, 20.0e-12, 1e-3, 10e-3, 30e-12)
    assert sensitivity == pytest.approx(1e-3 * math.exp(-6.3 / (3.7 / math.log(10))), rel=1e-9)
    assert sensitivity < 2e-5


def test_regeneration_sensitivity_rejects_swapped_or_missing_figures():
    with pytest.raises(MeasureError):
        regeneration_sensitivity(25e-12, 32e-12, 1e-3, 10e-3, 30e-12)
    with pytest.raises(MeasureError):
        regeneration_sensitivity(32e-12, 25e-12, 10e-3, 1e-3, 30e-12)
    for bad in (None, float("nan"), -1e-12, "32p"):
        with pytest.raises(MeasureError):
            regeneration_sensitivity(bad, 25e-12, 1e-3, 10e-3, 30e-12)


# CTLE HEADROOM

HEADROOM_RECORDS = [(-400, "tail_p", 0.071, 0.234), (-400, "tail_n", 0.302, 0.234), (0, "tail_p", 0.171, 0.218),
                    (0, "tail_n", 0.171, 0.218), (400, "tail_p", 0.302, 0.234), (400, "tail_n", 0.071, 0.234)]


def test_saturation_margins_known_answer():
    margins = saturation_margins(HEADROOM_RECORDS, ("tail_p", "tail_n"), (-400, 0, 400))
    assert margins[("tail_p", -400.0)] == pytest.approx(-0.163)
    assert margins[("tail_n", -400.0)] == pytest.approx(0.068)
    assert margins[("tail_p", 0.0)] == pytest.approx(-0.047)
    assert min(margins.values()) == pytest.approx(-0.163)


def test_saturation_margins_ignore_record_order():
    forward = saturation_margins(HEADROOM_RECORDS, ("tail_p", "tail_n"), (-400, 0, 400))
    backward = saturation_margins(HEADROOM_RECORDS[::-1], ("tail_n", "tail_p"), (400, 0, -400))
    assert forward == backward


def test_saturation_margins_reject_missing_and_garbled_records():
    with pytest.raises(MeasureError):
        saturation_margins(HEADROOM_RECORDS[:-1], ("tail_p", "tail_n"), (-400, 0, 400))
    with pytest.raises(MeasureError):
        saturation_margins(HEADROOM_RECORDS + [(400, "tail_n", 0.08, 0.234)], ("tail_p", "tail_n"), (-400, 0, 400))
    with pytest.raises(MeasureError):
        saturation_margins(HEADROOM_RECORDS[:-1] + [(400, "tail_n", "nan", 0.234)], ("tail_p", "tail_n"),
                           (-400, 0, 400))
    with pytest.raises(MeasureError):
        saturation_margins(HEADROOM_RECORDS[:-1] + [(400, "tail_n", 0.071)], ("tail_p", "tail_n"), (-400, 0, 400))


# TAP 2

def _tap2_trace(tau, delay=8e-12, swing=0.1, period=UI, edges=6, jump=0.0):
    times = np.arange(0.0, (edges + 2) * period, 0.1e-12)
    edge_times = period * (1 + np.arange(edges))
    values = np.full(times.size, swing / 2)
    level = swing / 2
    for index, edge in enumerate(edge_times):
        target = -level if index % 2 == 0 else level
        after = times >= edge + delay
        values[after] = target + (-target - target) * np.exp(-(times[after] - edge - delay) / tau)
    values[times >= edge_times[-1] + period] += jump
    return times, values, edge_times


def test_tap2_settling_of_an_exponential():
    times, values, edge_times = _tap2_trace(5e-12)
    settle, half, residue = tap2_settling(times, values, edge_times[:-1], 0.05, -0.05, UI, 2e-12)
    # 1 mV from a 100 mV step: ln(100) time constants after the delay; half way at ln(2)
    assert settle == pytest.approx(8e-12 + 5e-12 * math.log(100), abs=0.2e-12)
    assert half == pytest.approx(8e-12 + 5e-12 * math.log(2), abs=0.2e-12)
    assert residue == pytest.approx(-math.exp(-(UI + 2e-12 - 8e-12) / 5e-12), abs=1e-4)


def test_tap2_settling_takes_the_slowest_edge():
    fast = _tap2_trace(4e-12)
    slow = _tap2_trace(6e-12)
    times, values, edge_times = fast
    mixed = values.copy()
    second = (times >= edge_times[2]) & (times < edge_times[3])
    mixed[second] = slow[1][second]
    settle, _, _ = tap2_settling(times, mixed, edge_times[:-1], 0.05, -0.05, UI, 2e-12)
    assert settle == pytest.approx(8e-12 + 6e-12 * math.log(100), abs=0.2e-12)
    mixed = slow[1].copy()
    mixed[second] = values[second]
    settle, _, _ = tap2_settling(times, mixed, edge_times[:-1], 0.05, -0.05, UI, 2e-12)
    assert settle == pytest.approx(8e-12 + 6e-12 * math.log(100), abs=0.2e-12)


def test_tap2_settling_rejects_unsettled_flat_and_missing_input():
    times, values, edge_times = _tap2_trace(20e-12)
    with pytest.raises(MeasureError):
        tap2_settling(times, values, edge_times[:-1], 0.05, -0.05, UI, 2e-12)
    times, values, edge_times = _tap2_trace(5e-12)
    with pytest.raises(MeasureError):
        tap2_settling(times, np.zeros_like(values), edge_times[:-1], 0.05, -0.05, UI, 2e-12)
    with pytest.raises(MeasureError):
        tap2_settling(times, values, [], 0.05, -0.05, UI, 2e-12)
    with pytest.raises(MeasureError):
        tap2_settling(times, values, edge_times[:-1], 0.0005, -0.0005, UI, 2e-12)
    short = times < edge_times[-1] + UI / 2
    with pytest.raises(MeasureError):
        tap2_settling(times[short], values[short], edge_times, 0.05, -0.05, UI, 2e-12)


LEVELS = (0.05, -0.05)


def _pattern_trace(bits, tau, delay=8e-12, glitches=(), period=UI):
    """The term for a decision pattern: after each edge it moves from where it is towards the level of its new bit
    with one time constant, and at an edge listed in glitches it first jumps back by the given amount."""
    edge_times = period * (1 + np.arange(len(bits) - 1))
    times = np.arange(0.0, (len(bits) + 1) * period, 0.1e-12)
    values = np.full(times.size, LEVELS[bits[0]])
    glitches = dict(glitches)
    for index, edge in enumerate(edge_times):
        after = times >= edge + delay
        start = float(np.interp(edge + delay, times, values)) + glitches.get(index, 0.0)
        target = LEVELS[bits[index + 1]]
        values[after] = target + (start - target) * np.exp(-(times[after] - edge - delay) / tau)
    return times, values, edge_times


def test_tap2_edge_settling_of_flips_and_holds():
    bits = [0, 1, 1, 0, 0, 0]
    times, values, edge_times = _pattern_trace(bits, 5e-12)
    settle, half = tap2_edge_settling(times, values, edge_times, bits, LEVELS, UI)
    # 1 mV from a 100 mV step: ln(100) time constants after the delay; half way at ln(2)
    assert settle[0] == pytest.approx(8e-12 + 5e-12 * math.log(100), abs=0.2e-12)
    assert settle[2] == pytest.approx(settle[0], abs=0.2e-12)
    assert settle[1] == settle[3] == settle[4] == 0.0
    assert half[0] == pytest.approx(8e-12 + 5e-12 * math.log(2), abs=0.2e-12)
    assert half[2] == pytest.approx(half[0], abs=0.2e-12)
    assert np.isnan(half[[1, 3, 4]]).all()


def test_tap2_edge_settling_times_a_glitch_on_a_hold():
    bits = [0, 1, 1, 1, 0]
    # a glitch of 20 mV towards the stale bit at the second edge, which holds
    times, values, edge_times = _pattern_trace(bits, 5e-12, glitches={1: 0.02})
    settle, half = tap2_edge_settling(times, values, edge_times, bits, LEVELS, UI)
    assert settle[1] == pytest.approx(8e-12 + 5e-12 * math.log(20), abs=0.2e-12)
    assert np.isnan(half[1])
    assert settle[2] == 0.0


def test_tap2_edge_settling_keeps_each_edge_in_its_place():
    bits = [0, 1, 0, 1]
    fast = _pattern_trace(bits, 4e-12)
    slow = _pattern_trace(bits, 6e-12)
    times, values, edge_times = fast
    for slow_edge in (0, 2):
        mixed = values.copy()
        chosen = (times >= edge_times[slow_edge]) & (times < edge_times[slow_edge] + UI)
        mixed[chosen] = slow[1][chosen]
        settle, _ = tap2_edge_settling(times, mixed, edge_times, bits, LEVELS, UI)
        assert np.argmax(settle) == slow_edge
        assert settle.max() == pytest.approx(8e-12 + 6e-12 * math.log(100), abs=0.3e-12)


def test_tap2_edge_settling_rejects_swapped_levels_and_bits():
    bits = [0, 1, 1, 0]
    times, values, edge_times = _pattern_trace(bits, 5e-12)
    with pytest.raises(MeasureError):
        tap2_edge_settling(times, values, edge_times, bits, LEVELS[::-1], UI)
    with pytest.raises(MeasureError):
        tap2_edge_settling(times, values, edge_times, [1, 0, 0, 1], LEVELS, UI)


def test_tap2_edge_settling_rejects_unsettled_missing_and_garbled_input():
    bits = [0, 1, 0, 1]
    times, values, edge_times = _pattern_trace(bits, 20e-12)
    with pytest.raises(MeasureError):
        tap2_edge_settling(times, values, edge_times, bits, LEVELS, UI)
    times, values, edge_times = _pattern_trace(bits, 5e-12)
    with pytest.raises(MeasureError):
        tap2_edge_settling(times, values, [], [0], LEVELS, UI)
    with pytest.raises(MeasureError):
        tap2_edge_settling(times, values, edge_times, bits[:-1], LEVELS, UI)
    with pytest.raises(MeasureError):
        tap2_edge_settling(times, values, edge_times, [0, 1, 2, 1], LEVELS, UI)
    with pytest.raises(MeasureError):
        tap2_edge_settling(times, values, edge_times, bits, (0.0005, -0.0005), UI)
    with pytest.raises(MeasureError):
        tap2_edge_settling(times, np.full(times.size, np.nan), edge_times, bits, LEVELS, UI)
    short = times < edge_times[-1] + UI / 2
    with pytest.raises(MeasureError):
        tap2_edge_settling(times[short], values[short], edge_times, bits, LEVELS, UI)


def test_edge_charge_of_a_known_pulse():
    times = np.linspace(0.0, 100e-12, 1001)
    amps = np.where((times > 20e-12) & (times < 30e-12), 1e-3, 0.0)
    assert edge_charge(times, amps, 10e-12, 50e-12) == pytest.approx(1e-14, rel=0.02)
    assert edge_charge(times, -amps, 10e-12, 50e-12) == pytest.approx(-1e-14, rel=0.02)
    assert edge_charge(times, amps, 25e-12, 50e-12) == pytest.approx(0.5e-14, rel=0.05)


def test_edge_charge_rejects_windows_outside_and_garbled_traces():
    times = np.linspace(0.0, 100e-12, 101)
    with pytest.raises(MeasureError):
        edge_charge(times, np.zeros(101), 50e-12, 150e-12)
    with pytest.raises(MeasureError):
        edge_charge(times, np.zeros(101), 50e-12, 40e-12)
    with pytest.raises(MeasureError):
        edge_charge(times, np.full(101, np.nan), 10e-12, 40e-12)


# SLICER MEMORY

def test_slicer_memory_is_half_the_gap_with_its_sign():
    # After a 1 the input must reach +0.3 mV and after a 0 fall to -0.1 mV: 0.2 mV towards the opposite decision,
    # and the offset of +0.1 mV drops out
    memory, worst = slicer_memory({"opposite": (0.3, -0.1)})
    assert memory["opposite"] == pytest.approx(0.2, abs=1e-12)
    assert worst == "opposite"
    memory, _ = slicer_memory({"opposite": (-0.1, 0.3)})
    assert memory["opposite"] == pytest.approx(-0.2, abs=1e-12)


def test_slicer_memory_worst_is_the_largest_in_size_in_either_order():
    histories = {"alternating": (0.2, -0.2), "pairs_1mv": (-0.5, 0.1), "repeated": (0.05, 0.0)}
    for order in (list(histories), list(reversed(histories))):
        memory, worst = slicer_memory({name: histories[name] for name in order})
        assert worst == "pairs_1mv"
        assert memory[worst] == pytest.approx(-0.3, abs=1e-12)


def test_slicer_memory_rejects_missing_or_garbled_flips():
    for bad in ({}, {"opposite": (0.1,)}, {"opposite": ("a", 0.1)}, {"opposite": (float("nan"), 0.1)}, {"opposite": None}):
        with pytest.raises(MeasureError):
            slicer_memory(bad)


def test_tap2_edge_settling_stops_where_the_next_edge_starts():
    # A term that settles 30 ps after each edge but starts towards the next level 2 ps before the next edge: watched
    # for a whole period it is outside the band at the end, watched until the next edge's start it settles at 30 ps
    edges_at = np.array([100e-12, 162.5e-12])
    times = np.arange(0, 300e-12, 0.25e-12)
    values = np.full(times.size, -0.050)
    values[(times >= 130e-12)] = 0.050
    values[(times >= 160.5e-12)] = 0.040
    values[(times >= 192.5e-12)] = -0.050
    bits = (0, 1, 0)
    with pytest.raises(MeasureError):
        tap2_edge_settling(times, values, edges_at, bits, (-0.050, 0.050), UI)
    settle, _ = tap2_edge_settling(times, values, edges_at, bits, (-0.050, 0.050), UI,
                                   stops=[160e-12, 222.5e-12])
    assert settle[0] == pytest.approx(29.75e-12, abs=0.3e-12)
    assert settle[1] == pytest.approx(29.75e-12, abs=0.3e-12)
    for bad in ([90e-12, 222.5e-12], [160e-12], [160e-12, 300e-12]):
        with pytest.raises(MeasureError):
            tap2_edge_settling(times, values, edges_at, bits, (-0.050, 0.050), UI, stops=bad)


# TAP-2 DAC

TAP2_CODES = (1, 8, 16, 32, 63)


def compressed(code):
    """A DAC whose step falls from 1.4 mV at code 0 to 0.14 mV at code 63."""
    return 1.4e-3 * code - 1.0e-5 * code ** 2


def test_tap2_transfer_sorts_and_keeps_the_pairs():
    pairs = [(code, compressed(code)) for code in TAP2_CODES]
    for order in (pairs, pairs[::-1]):
        codes, terms = tap2_transfer(order)
        assert codes.tolist() == list(TAP2_CODES)
        assert terms == pytest.approx([compressed(code) for code in TAP2_CODES], abs=1e-12)


def test_tap2_transfer_rejects_a_swapped_sign_or_a_falling_term():
    with pytest.raises(MeasureError):
        tap2_transfer([(code, -compressed(code)) for code in TAP2_CODES])
    falling = [(code, compressed(code)) for code in TAP2_CODES]
    falling[2] = (16, compressed(7))
    with pytest.raises(MeasureError):
        tap2_transfer(falling)


def test_tap2_transfer_rejects_missing_or_garbled_pairs():
    good = [(code, compressed(code)) for code in TAP2_CODES]
    for bad in ([], good[:-1], good[1:], good + [(8, compressed(8))], good[:-1] + [(64, compressed(64))],
                good[:2] + [(16.5, compressed(16.5))] + good[3:], good[:2] + [(16, float("nan"))] + good[3:],
                good[:2] + [("16", "x")] + good[3:], good[:2] + [(16,)] + good[3:], None):
        with pytest.raises(MeasureError):
            tap2_transfer(bad)


def test_tap2_local_step_is_the_slope_between_neighbours():
    terms = {0: 0.0, 1: 1.4e-3, 7: 8.3e-3, 8: 9.4e-3, 9: 10.6e-3, 62: 50.0e-3, 63: 50.5e-3}
    assert tap2_local_step(terms, 8) == pytest.approx(1.15e-3, abs=1e-12)
    assert tap2_local_step(terms, 0) == pytest.approx(1.4e-3, abs=1e-12)
    assert tap2_local_step(terms, 63) == pytest.approx(0.5e-3, abs=1e-12)


def test_tap2_local_step_rejects_a_missing_neighbour_or_a_swapped_sign():
    terms = {7: 8.3e-3, 8: 9.4e-3, 9: 10.6e-3}
    for code in (7, 9, 64, -1, 8.0, True):
        with pytest.raises(MeasureError):
            tap2_local_step(terms, code)
    for bad in ({7: -8.3e-3, 8: -9.4e-3, 9: -10.6e-3}, {7: 8.3e-3, 9: float("nan")}, {7: "a", 9: 10.6e-3}):
        with pytest.raises(MeasureError):
            tap2_local_step(bad, 8)
