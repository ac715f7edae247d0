import json
import math
from pathlib import Path

import numpy as np
import pytest

from tb.line import (CHECKED_PATTERN, FIELDS, Line, LineModel, LineModelError, load_model, longest_prbs_run, pack,
                     prbs_words, tap2_signed, unpack)

ROOT = Path(__file__).resolve().parents[1]

ALWAYS_ZERO = 255
ALWAYS_ONE = 0


def fields(**changes):
    """A lane with a 100 mV main cursor, a 2 mV DAC step about code 128, a tap-2 term of 1 mV a code with a residue
    of 0.1, no offsets, no memory and no noise."""
    base = {
        "corner": "test",
        "cursors_v": [0.0, 0.0, 0.1, 0.0, 0.0],
        "pre": 2,
        "dac_codes": [0, 255],
        "dac_thresholds_v": [-0.256, 0.254],
        "offsets_v": {"ep": 0.0, "em": 0.0, "op": 0.0, "om": 0.0, "err": 0.0},
        "noise_v_rms": 0.0,
        "quiet_offset_v": 0.0,
        "dac_settle_words": 0,
        "cal_short_fraction": 0.8,
        "tap2_codes": [1, 63],
        "tap2_terms_v": [0.001, 0.063],
        "tap2_residue": 0.1,
        "memory_v": 0.0,
    }
    base.update(changes)
    return base


def line(latency=0, seed=1, **changes):
    return Line(LineModel.from_dict(fields(**changes)), seed=seed, lane_latency_groups=latency)


def bits_of(words):
    return np.concatenate([unpack(word, 32) for word in words])


def codes(ep=128, em=128, op=128, om=128, err=128):
    return (ep, em, op, om, err)


def word_of(groups):
    return sum(d << (8 * index) for index, (d, _) in enumerate(groups))


def errors_of(groups):
    return sum(e << (4 * index) for index, (_, e) in enumerate(groups))


# THRESHOLDS AND OFFSETS

def test_slicer_decides_one_only_above_its_threshold():
    quiet = line(quiet_offset_v=0.011)
    assert quiet.word(codes(ep=133, op=133, err=134), sel_force=3, sel_value=3) == [(0xFF, 0)] * 4
    assert quiet.word(codes(ep=134, op=134, err=133), sel_force=3, sel_value=3) == [(0, 0xF)] * 4


def test_offset_adds_to_the_threshold():
    offsets = {"ep": 0.002, "em": 0.0, "op": -0.002, "om": 0.0, "err": 0.0}
    quiet = line(quiet_offset_v=0.011, offsets_v=offsets)
    assert quiet.word(codes(ep=133, op=134, err=ALWAYS_ZERO), sel_force=3, sel_value=3) == [(0xAA, 0)] * 4
    assert quiet.word(codes(ep=132, op=135, err=ALWAYS_ZERO), sel_force=3, sel_value=3) == [(0x55, 0)] * 4


def test_expected_trim_cancels_the_offset():
    offsets = {"ep": 0.010, "em": -0.006, "op": 0.0, "om": 0.0, "err": 0.0}
    model = LineModel.from_dict(fields(offsets_v=offsets))
    assert model.expected_trim("ep") == pytest.approx(-5.0)
    assert model.expected_trim("em") == pytest.approx(3.0)
    assert model.lsb == pytest.approx(0.002)


def test_error_lane_carries_the_even_samples():
    sending = line(dac_settle_words=0)
    sending.sending = True
    for _ in range(8):
        groups = sending.word(codes(err=128))
        data, errors = word_of(groups), errors_of(groups)
        assert errors == pack(unpack(data, 32)[0::2])
    assert unpack(data, 32).sum() not in (0, 32)


# UNROLLED TAP 1

@pytest.mark.parametrize("sel_force, sel_value, groups", [
    (0b00, 0b00, [0x33] * 4),
    (0b01, 0b01, [0x00] * 4),
    (0b10, 0b10, [0xAB] + [0xAA] * 3),
    (0b11, 0b00, [0x55] * 4),
])
def test_previous_bit_or_the_forced_value_picks_the_slicer(sel_force, sel_value, groups):
    quiet = line()
    seen = quiet.word(codes(ep=ALWAYS_ZERO, em=ALWAYS_ONE, op=ALWAYS_ONE, om=ALWAYS_ZERO), sel_force, sel_value)
    assert [d for d, _ in seen] == groups


def test_previous_bit_carries_across_words():
    quiet = line()
    present = codes(ep=ALWAYS_ZERO, em=ALWAYS_ONE, op=ALWAYS_ONE, om=ALWAYS_ONE)
    assert [d for d, _ in quiet.word(present)] == [0xAB] + [0xAA] * 3
    assert [d for d, _ in quiet.word(present)] == [0xAA] * 4


def test_prbs_through_the_selected_slicers():
    model = load_model(ROOT / "tests/cases/model_tt.json")
    lane = Line(model, seed=3, lane_latency_groups=0)
    lane.sending = True
    lane.training = False
    trims = {name: round(model.expected_trim(name)) for name in ("ep", "em", "op", "om", "err")}
    h1, _ = model.optimum_h1()
    present = codes(128 + trims["ep"] + h1, 128 + trims["em"] - h1, 128 + trims["op"] + h1, 128 + trims["om"] - h1)
    words = [word_of(lane.word(present)) for _ in range(40)]
    assert longest_prbs_run(words[20:]) == 20 * 32 - 7


# DELAYS AND THE SHORT

def test_code_takes_effect_after_the_settling_words():
    settling = line(dac_settle_words=5, quiet_offset_v=0.001)
    seen = [word_of(settling.word(codes(ep=ALWAYS_ZERO, op=ALWAYS_ZERO), 3, 3)) for _ in range(8)]
    assert seen == [0xFFFFFFFF] * 5 + [0] * 3


def test_lane_latency_in_groups():
    lane = line(latency=3, quiet_offset_v=0.001)
    assert lane.word(codes(), 3, 3) == [(0, 0)] * 3 + [(0xFF, 0xF)]
    assert lane.word(codes(), 3, 3) == [(0xFF, 0xF)] * 4


def test_cal_short_scales_the_signal():
    for cal_short, code, expect_data in ((1, 167, True), (1, 169, False), (0, 169, True), (0, 179, False)):
        lane = line(seed=5)
        lane.sending = True
        lane.training = False
        words = [word_of(lane.word(codes(ep=code, op=code), 3, 3, cal_short)) for _ in range(12)]
        if expect_data:
            assert longest_prbs_run(words[1:]) == 11 * 32 - 7
        else:
            assert words[1:] == [0] * 11


def test_quiet_transmitter_sends_zero_differential():
    lane = line(quiet_offset_v=-0.001)
    assert word_of(lane.word(codes(ep=128, op=128), 3, 3)) == 0
    lane.sending = True
    assert word_of(lane.word(codes(ep=128, op=128), 3, 3)) != 0


# TAP 2

@pytest.mark.parametrize("pins, code", [(0, 0), (10, 10), (0x4A, -10), (0x40, 0), (0x3F, 63), (0x7F, -63)])
def test_tap2_pins_as_a_signed_code(pins, code):
    assert tap2_signed(pins) == code


@pytest.mark.parametrize("pins", [128, -1, 2.0, True])
def test_tap2_pins_out_of_range_fail(pins):
    with pytest.raises(LineModelError):
        tap2_signed(pins)


def tap2_pattern(term, residue, count=32):
    """Decisions of a quiet line 1 mV below a threshold of 8 mV, with d[n-1] to d[n-3] starting at -1."""
    decisions = [-1.0] * 3
    bits = []
    for _ in range(count):
        sample = -0.001 - term * ((1 - residue) * decisions[-2] + residue * decisions[-3])
        bit = int(sample > 0.008)
        bits.append(bit)
        decisions.append(2.0 * bit - 1.0)
    return bits


def test_tap2_known_answer():
    # c2 = 10 mV takes 9 mV on d[n-2] and 1 mV on d[n-3], so the samples run 9, 9, -9, -11, 7 mV against 8 mV.
    quiet = line(quiet_offset_v=-0.001)
    groups = quiet.word(codes(ep=132, op=132, err=132), 3, 3, code_tap2=10)
    expected = ([1, 1, 0, 0, 0] * 7)[:32]
    assert expected == tap2_pattern(0.010, 0.1)
    assert word_of(groups) == pack(expected)
    assert errors_of(groups) == pack(expected[0::2])
    later = quiet.word(codes(ep=132, op=132, err=132), 3, 3, code_tap2=10)
    assert word_of(later) == pack(([1, 1, 0, 0, 0] * 14)[32:64])


@pytest.mark.parametrize("change, pins", [({"tap2_terms_v": [0.002, 0.126]}, 10), ({"tap2_residue": 0.0}, 10),
                                          ({}, 0x4A), ({}, 0)])
def test_tap2_term_residue_and_sign_change_the_answer(change, pins):
    quiet = line(quiet_offset_v=-0.001, **change)
    seen = word_of(quiet.word(codes(ep=132, op=132, err=132), 3, 3, code_tap2=pins))
    model = quiet.model
    assert seen == pack(tap2_pattern(model.tap2_term(tap2_signed(pins)), model.tap2_residue))
    assert seen != pack(([1, 1, 0, 0, 0] * 7)[:32])


def compressed(code):
    """A transfer whose step falls from 1.3 mV near code 0 to 0.51 mV at code 63, 10 mV at code 8."""
    return math.copysign(1.3e-3 * abs(code) - 6.25e-6 * code ** 2, code)


# The spline through the measured codes holds a quadratic exactly
COMPRESSED = {"tap2_codes": [1, 8, 32, 63], "tap2_terms_v": [compressed(code) for code in (1, 8, 32, 63)]}
LAST_STEP = (compressed(63) - compressed(32)) / 31


@pytest.mark.parametrize("code", [0, 1, -1, 4, 8, 35, -35, 63, -63])
def test_tap2_term_interpolated_in_the_transfer(code):
    model = LineModel.from_dict(fields(**COMPRESSED))
    assert model.tap2_term(code) == pytest.approx(compressed(code), abs=1e-12)


@pytest.mark.parametrize("code", [64, -64])
def test_tap2_term_out_of_range_fails(code):
    with pytest.raises(LineModelError):
        LineModel.from_dict(fields(**COMPRESSED)).tap2_term(code)


def test_tap2_transfer_in_the_line():
    # The compressed transfer gives at code 8 the 10 mV that the linear one gives at code 10.
    quiet = line(quiet_offset_v=-0.001, **COMPRESSED)
    groups = quiet.word(codes(ep=132, op=132, err=132), 3, 3, code_tap2=8)
    assert word_of(groups) == pack(([1, 1, 0, 0, 0] * 7)[:32])


@pytest.mark.parametrize("h2, code", [(0.95 * compressed(4), 4.0), (-0.95 * compressed(4), -4.0),
                                      (0.95 * compressed(0.5), 0.5), (0.95 * compressed(63), 63.0),
                                      (0.95 * (compressed(63) + LAST_STEP), 64.0),
                                      (-0.95 * (compressed(63) + 2 * LAST_STEP), -65.0), (0.0, 0.0)])
def test_tap2_zero_forcing_inverts_the_transfer(h2, code):
    model = LineModel.from_dict(fields(cursors_v=[0.0, 0.0, 0.1, 0.02, h2], tap2_residue=0.05, **COMPRESSED))
    assert model.tap2_zero_forcing() == pytest.approx(code, abs=2e-3)
    assert model.optimum_tap2() == int(math.copysign(min(63, math.floor(abs(code) + 0.5)), code))


def test_tap2_code_settles_as_the_threshold_codes():
    quiet = line(quiet_offset_v=-0.001, dac_settle_words=2)
    seen = [word_of(quiet.word(codes(ep=132, op=132, err=132), 3, 3, code_tap2=10)) for _ in range(3)]
    assert seen == [0, 0, pack(([1, 1, 0, 0, 0] * 7)[:32])]


@pytest.mark.parametrize("h2, residue, optimum", [(0.0099, 0.05, 12), (-0.0099, 0.05, -12), (0.0099, 0.0, 11),
                                                  (0.0105, 0.5, 23), (0.0, 0.05, 0), (0.1, 0.05, 63),
                                                  (-0.1, 0.05, -63)])
def test_tap2_zero_forcing_optimum(h2, residue, optimum):
    model = LineModel.from_dict(fields(cursors_v=[0.0, 0.0, 0.1, 0.02, h2], tap2_terms_v=[0.0009, 0.0567],
                                       tap2_residue=residue))
    assert model.optimum_tap2() == optimum
    assert model.tap2_zero_forcing() == pytest.approx(h2 / ((1 - residue) * 0.0009))


def test_tap2_optimum_without_h2_in_the_cursors():
    model = LineModel.from_dict(fields(cursors_v=[0.0, 0.0, 0.1, 0.02]))
    assert model.h2 == 0.0
    assert model.optimum_tap2() == 0


# SLICER MEMORY
# A quiet line 0.5 mV above threshold code 128, with a memory of 1 mV. Every slicer starts as if its last decision
# were 0.

def test_memory_turns_each_slicer_against_its_own_last_decision():
    # Threshold -1 mV after a 0 and +1 mV after a 1, so each phase decides 1, 0, 1, 0 and the even error slicer too.
    quiet = line(quiet_offset_v=0.0005, memory_v=0.001)
    assert quiet.word(codes(), 3, 3) == [(0x33, 0x5)] * 4
    assert quiet.word(codes(), 3, 3) == [(0x33, 0x5)] * 4


@pytest.mark.parametrize("memory, groups", [(0.0, (0xFF, 0xF)), (-0.001, (0x00, 0x0)), (0.0004, (0xFF, 0xF))])
def test_memory_sign_and_size(memory, groups):
    # A negative memory holds a slicer on its last decision; one smaller than the 0.5 mV leaves every decision 1.
    quiet = line(quiet_offset_v=0.0005, memory_v=memory)
    assert quiet.word(codes(), 3, 3) == [groups] * 4


def test_memory_follows_the_slicers_own_decisions_when_not_selected():
    # While the +h1 slicers are selected and decide 1, the -h1 slicers decide 1, 0, 1, 0 on their own, ending on 0.
    # Selected next, they go on with 1, not with the 0 that the selected 1s would have given them.
    quiet = line(quiet_offset_v=0.0005, memory_v=0.001)
    assert word_of(quiet.word(codes(ep=ALWAYS_ONE, op=ALWAYS_ONE), 3, 3)) == 0xFFFFFFFF
    assert word_of(quiet.word(codes(ep=ALWAYS_ONE, op=ALWAYS_ONE), 3, 0)) == 0x33333333


# FAR-END PATTERN

def far_end_bits(words=40, **arguments):
    """Decisions on a line with only a main cursor, so that they are the bits sent."""
    lane = Line(LineModel.from_dict(fields()), seed=9, lane_latency_groups=0, **arguments)
    lane.sending = True
    return lane, lambda: bits_of([word_of(lane.word(codes())) for _ in range(words)])[32:]


def obey(bits, order, tap):
    """Whether every bit is the sum of the bits order and tap places before it."""
    return bool(np.all(bits[order:] == bits[order - tap:-tap] ^ bits[:-order]))


def test_far_end_trains_on_prbs15_then_sends_prbs7():
    lane, sent = far_end_bits()
    assert lane.training and lane.pattern == "prbs15"
    bits = sent()
    assert obey(bits, 15, 14) and not obey(bits, 7, 6)
    lane.training = False
    assert lane.pattern == CHECKED_PATTERN
    bits = sent()[32:]
    assert obey(bits, 7, 6) and not obey(bits, 15, 14)


def test_far_end_may_train_on_prbs7():
    lane, sent = far_end_bits(training_pattern="prbs7")
    assert obey(sent(), 7, 6)


def test_unknown_training_pattern_fails():
    with pytest.raises(LineModelError):
        Line(LineModel.from_dict(fields()), training_pattern="prbs31")


# SWEPT OPTIMUM

@pytest.mark.parametrize("h1, best", [(0.02, 10), (-0.02, -10)])
def test_optimum_h1_on_a_simple_pulse(h1, best):
    model = LineModel.from_dict(fields(cursors_v=[0.0, 0.0, 0.1, h1, 0.005]))
    assert model.optimum_h1() == (best, pytest.approx(0.095))
    assert model.h1_margin(0) == pytest.approx(0.075)


def test_optimum_h1_follows_the_transfer():
    model = LineModel.from_dict(fields(cursors_v=[0.0, 0.0, 0.1, 0.02, 0.005], dac_codes=[0, 128, 140, 255],
                                       dac_thresholds_v=[-0.256, 0.0, 0.030, 0.260]))
    assert model.optimum_h1() == (9, pytest.approx(0.0925))


def test_training_models_load():
    optimum = {}
    for corner in ("tt", "ss", "ff"):
        model = load_model(ROOT / f"tests/cases/model_{corner}.json")
        assert model.corner == corner
        optimum[corner] = model.optimum_h1()[0], model.optimum_tap2()
    assert optimum == {"tt": (4, 0), "ss": (8, -3), "ff": (4, 5)}


def test_model_at_24_db_loads():
    model = load_model(ROOT / "tests/cases/model_tt_24db.json")
    assert model.cursors[model.pre - 1:model.pre + 3] * 1e3 == pytest.approx([10, 73, 29, 10.5])
    assert model.cursors[model.pre + 3:].sum() == pytest.approx(0.040, abs=0.001)
    assert model.optimum_tap2() == 12


# STIMULUS WORDS

def test_prbs_words_in_order_and_reversed():
    assert longest_prbs_run(prbs_words(20)) == 20 * 32 - 7
    assert longest_prbs_run(prbs_words(20, reverse=True)) < 64
    assert prbs_words(1, reverse=True)[0] == int(f"{prbs_words(1)[0]:032b}"[::-1], 2)


# BAD INPUT

@pytest.mark.parametrize("name", FIELDS)
def test_missing_field_fails(name):
    broken = fields()
    del broken[name]
    with pytest.raises(LineModelError, match=name):
        LineModel.from_dict(broken)


@pytest.mark.parametrize("change", [
    {"cursors_v": [0.0, 0.0, math.nan, 0.0]},
    {"noise_v_rms": math.inf},
    {"offsets_v": {"ep": 0.0, "em": 0.0, "op": 0.0, "om": 0.0}},
    {"offsets_v": {"ep": 0.0, "em": 0.0, "op": 0.0, "om": 0.0, "err": None}},
    {"dac_thresholds_v": [0.254, -0.256]},
    {"dac_codes": [0, 200], "dac_thresholds_v": [-0.256, 0.144]},
    {"pre": 4},
    {"dac_settle_words": 2.5},
    {"cal_short_fraction": 1.5},
    {"tap2_codes": [0, 63]},
    {"tap2_codes": [1, 62]},
    {"tap2_codes": [1, 64]},
    {"tap2_codes": [63, 1]},
    {"tap2_codes": [1.0, 63]},
    {"tap2_codes": [True, 63]},
    {"tap2_codes": "1, 63"},
    {"tap2_codes": [63], "tap2_terms_v": [0.0567]},
    {"tap2_codes": [1, 30, 30, 63], "tap2_terms_v": [0.001, 0.02, 0.021, 0.05]},
    {"tap2_codes": [1, 30, 63]},
    {"tap2_terms_v": [0.0, 0.0567]},
    {"tap2_terms_v": [-0.001, 0.0567]},
    {"tap2_terms_v": [0.0567, 0.0009]},
    {"tap2_terms_v": [0.001, 0.001]},
    {"tap2_terms_v": [0.001, math.nan]},
    {"tap2_terms_v": ["0.9 mV", 0.0567]},
    {"tap2_terms_v": None},
    {"memory_v": None},
    {"memory_v": "0.5 mV"},
    {"memory_v": math.inf},
    {"tap2_residue": -0.51},
    {"tap2_residue": 1.0},
    {"tap2_residue": 1.5},
    {"tap2_residue": [0.05]},
])
def test_garbled_field_fails(change):
    with pytest.raises(LineModelError):
        LineModel.from_dict(fields(**change))


def test_nan_in_a_model_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(fields(quiet_offset_v=math.nan)))
    with pytest.raises(LineModelError, match="quiet_offset_v"):
        load_model(path)
    path.write_text("{\"corner\": ")
    with pytest.raises(LineModelError):
        load_model(path)


def test_codes_out_of_range_fail():
    with pytest.raises(LineModelError):
        line().word(codes(ep=256))
    with pytest.raises(LineModelError):
        line().word((128, 128, 128, 128))
