import numpy as np
import pytest

from mismatch import (CODE_CENTRE, H1, LSB, SIGMA, Bisection, CodeSearch, MismatchError, Sample, Trial, WAIT,
                      WindowSearch, data_plan, decide, error_plan, find_code, find_code_beyond, find_code_near, fractional_level, find_threshold,
                      half_rounded, read_decisions, read_shifts,
                      run_plans, sample_offsets, sample_table, samples_deck, subcircuit, summary, wire_loads,
                      with_mismatch, worst)

SLICER = """.subckt slicer inp inn thp thn clk q qb vdd vss
N1 om clk vdd vdd pmos_lvt l=20n nfin=4
N2 op clk vdd vdd pmos_lvt l=20n nfin=4
R1 inp inp_gate 3000
N9 om inp_gate tail vss nmos_slvt l=20n nfin=16
N10 op inn tail vss nmos_slvt l=20n nfin=16
N15 tail clk vss vss nmos_slvt l=20n nfin=24
.ends
"""
DAC = """.subckt thr_dac c0 c1 c2 c3 c4 c5 c6 c7 thp thn vdd vss
Nu0n_p bit0_n c0 vdd vdd pmos_lvt l=20n nfin=8
Nu0n_n bit0_n c0 vss vss nmos_lvt l=20n nfin=8
Rppull thp vdd 28864
Rnpull thn vdd 28864
.ends
"""
BUFFER = """.subckt ckbuf ckp ckn cke cko ckd vdd vss
Nue1p ckeb ckp vdd vdd pmos_slvt l=20n nfin=22
Nue1n ckeb ckp vss vss nmos_slvt l=20n nfin=11
.ends
"""
NETLIST = SLICER + DAC + BUFFER


def linear_threshold(offset, step):
    """Input-referred threshold of an ideal slicer and DAC, in volts, against the code."""
    return lambda code: offset + step * (code - CODE_CENTRE)


def run_code_search(threshold, volts=0.0):
    search = CodeSearch()
    trials = []
    while not search.done:
        trials.append(search.trial)
        search.record(int(volts > threshold(search.trial)))
    return search, trials


def drive(plan, threshold):
    """Runs a search generator against a slicer whose threshold depends on the code only."""
    try:
        request = next(plan)
        while True:
            request = plan.send(int(request.volts > threshold(request.code)))
    except StopIteration as end:
        return end.value


# CODE SEARCH

def run_generator(plan, threshold):
    """Runs a code search generator against one slicer and returns its search and the codes it tried."""
    codes = []
    try:
        request = next(plan)
        while True:
            codes.append(request.code)
            request = plan.send(int(request.volts > threshold(request.code)))
    except StopIteration as end:
        return end.value, codes


@pytest.mark.parametrize("step", [1.3e-3, 2e-3, 4e-3])
def test_window_search_finds_what_the_full_search_finds(step):
    threshold = linear_threshold(-5e-3, step)
    full, _ = run_generator(find_code(0.1), threshold)
    near, codes = run_generator(find_code_near(0.1, full.result + 3), threshold)
    assert near.result == full.result
    assert len(codes) == 5 and all(full.result - 13 <= code <= full.result + 18 for code in codes)


def test_window_search_falls_back_on_a_window_edge_either_side():
    threshold = linear_threshold(0.0, LSB)
    right, _ = run_generator(find_code(0.05), threshold)
    for guess in (right.result + 40, right.result - 40):
        near, codes = run_generator(find_code_near(0.05, guess), threshold)
        assert near.result == right.result
        assert len(codes) == 13


@pytest.mark.parametrize("offset, expected, steps", [(-0.049, 202, 7), (0.099, 128, 8), (0.109, 123, 15),
                                                     (-0.2, 255, 7), (0.5, 0, 15)])
def test_search_above_mid_scale_finds_what_the_full_search_finds(offset, expected, steps):
    threshold = linear_threshold(offset, LSB)
    full, full_codes = run_generator(find_code(0.1), threshold)
    above, codes = run_generator(find_code_beyond(0.1), threshold)
    assert above.result == full.result == expected
    assert above.clipped == full.clipped
    assert len(full_codes) == 8 and len(codes) == steps
    assert codes[0] == 192 and CODE_CENTRE not in codes[:7]
    if steps > 7:
        assert codes[7] == CODE_CENTRE
    if steps > 8:
        assert codes[8] == 64


@pytest.mark.parametrize("offset, expected, steps", [(0.049, 53, 7), (-0.099, 127, 8), (-0.109, 132, 15),
                                                     (0.2, 0, 7), (-0.5, 255, 15)])
def test_search_below_mid_scale_finds_what_the_full_search_finds(offset, expected, steps):
    threshold = linear_threshold(offset, LSB)
    full, full_codes = run_generator(find_code(-0.1), threshold)
    below, codes = run_generator(find_code_beyond(-0.1, upward=False), threshold)
    assert below.result == full.result == expected
    assert below.clipped == full.clipped
    assert len(full_codes) == 8 and len(codes) == steps
    assert codes[0] == 64 and CODE_CENTRE not in codes[:7]
    if steps > 7:
        assert codes[7] == CODE_CENTRE
    if steps > 8:
        assert codes[8] == 192


def test_window_search_stays_inside_the_code_range():
    assert WindowSearch(0, 4).trial == 8
    assert WindowSearch(240, 4).trial == 248
    for base in (-1, 241):
        with pytest.raises(MismatchError):
            WindowSearch(base, 4)
    low, _ = run_generator(find_code_near(-0.4, 3), linear_threshold(0.0, LSB))
    assert low.result == 0 and low.clipped

def test_code_search_starts_at_mid_scale_and_rises_on_ones():
    _, trials = run_code_search(linear_threshold(-21e-3, LSB))
    assert trials[:2] == [128, 192]
    _, trials = run_code_search(linear_threshold(21e-3, LSB))
    assert trials[:2] == [128, 64]


def test_code_search_ends_one_step_below_the_input():
    # threshold(code) < 0 for code < 128 - 10.5, so 117 is the last code below the quiet input
    search, _ = run_code_search(linear_threshold(21e-3, LSB))
    assert search.result == 117
    search, _ = run_code_search(linear_threshold(-21e-3, LSB))
    assert search.result == 138
    search, _ = run_code_search(linear_threshold(21e-3, 2 * LSB))
    assert search.result == 122


def test_code_search_clips_at_either_end():
    high, _ = run_code_search(linear_threshold(-1.0, LSB))
    low, _ = run_code_search(linear_threshold(1.0, LSB))
    middle, _ = run_code_search(linear_threshold(0.0, LSB))
    assert (high.result, high.clipped) == (255, True)
    assert (low.result, low.clipped) == (0, True)
    assert not middle.clipped


def test_code_search_rejects_garbled_decisions_and_extra_steps():
    search = CodeSearch()
    with pytest.raises(MismatchError):
        search.record(2)
    with pytest.raises(MismatchError):
        search.record(None)
    with pytest.raises(MismatchError):
        _ = search.result
    for _ in range(8):
        search.record(1)
    with pytest.raises(MismatchError):
        _ = search.trial


# VOLTAGE BISECTION

def test_bisection_finds_a_known_threshold():
    search = Bisection(-6e-3, 2e-3, 0.0625e-3)
    assert search.steps == 7
    while not search.done:
        search.record(int(search.trial > -1.234e-3))
    assert search.result == pytest.approx(-1.234e-3, abs=0.0625e-3 / 2)
    assert search.outside == 0


def test_bisection_reports_the_side_it_was_pinned_on():
    for threshold, side in ((-10e-3, -1), (10e-3, 1)):
        search = Bisection(-6e-3, 2e-3, 0.0625e-3)
        while not search.done:
            search.record(int(search.trial > threshold))
        assert search.outside == side


def test_bisection_rejects_an_empty_window():
    with pytest.raises(MismatchError):
        Bisection(2e-3, -6e-3, 0.1e-3)
    with pytest.raises(MismatchError):
        Bisection(-6e-3, 2e-3, 0.0)


def test_threshold_outside_the_window_is_searched_again():
    found, outside = drive(find_threshold(140, -6e-3, 2e-3, 0.0625e-3), lambda code: 37e-3)
    assert found == pytest.approx(37e-3, abs=0.0625e-3)
    assert not outside
    found, outside = drive(find_threshold(140, -6e-3, 2e-3, 0.0625e-3), lambda code: -55e-3)
    assert found == pytest.approx(-55e-3, abs=0.0625e-3)
    assert not outside
    _, outside = drive(find_threshold(140, -6e-3, 2e-3, 0.0625e-3), lambda code: 0.9)
    assert outside


# PLANS

def fake_simulator(thresholds, log):
    def simulate(settings):
        log.append(dict(settings))
        return {name: int(volts > thresholds[name](code)) for name, (code, volts) in settings.items()}
    return simulate


def run_sample(data_step, error_step, data_offset=13e-3, error_offset=-27e-3, full=True, before=False):
    sample = Sample(5)
    thresholds = {"d5": linear_threshold(data_offset, data_step), "e5": linear_threshold(error_offset, error_step)}
    log = []
    steps = run_plans({"d5": data_plan(sample, full, before), "e5": error_plan(sample, full)},
                      fake_simulator(thresholds, log))
    return sample, steps, log


def test_plans_on_matched_slicers():
    sample, steps, log = run_sample(LSB, LSB)
    assert sample.trim_code == 121 and sample.error_trim_code == 141
    assert -LSB < sample.after <= 0 and -LSB < sample.error_after <= 0
    assert sample.before is None
    # The error trim lies above mid-scale, so the levels lie (150 + 16) / 2 = 83 and (150 - 16) / 2 = 67 codes below it
    assert sample.mirrored
    assert (sample.level_plus, sample.level_minus, sample.h1_codes) == (83, 67, 8)
    assert sample.transfer_lsb == pytest.approx(0.0, abs=0.2)
    # The data slicer waits for h1 until the error slicer's trim, both level codes and the thresholds of the codes
    # around both levels are found
    assert steps == 53
    assert (141 - 83, pytest.approx(-0.166)) in [entry["e5"] for entry in log]

    upper, steps, log = run_sample(LSB, LSB, error_offset=27e-3)
    assert upper.error_trim_code == 114 and not upper.mirrored
    assert (upper.level_plus, upper.level_minus, upper.h1_codes) == (83, 67, 8)
    assert steps == 53
    assert (114 + 83, pytest.approx(0.166)) in [entry["e5"] for entry in log]

    with_before, steps, _ = run_sample(LSB, LSB, before=True)
    assert with_before.before == pytest.approx(13e-3, abs=0.5e-3)
    assert (with_before.level_plus, with_before.level_minus, with_before.after) == (83, 67, sample.after)
    assert steps == 61


def test_offset_plans_find_the_same_trims_in_half_the_steps():
    sample, steps, _ = run_sample(LSB, LSB, full=False)
    assert sample.trim_code == 121 and sample.error_trim_code == 141
    assert -LSB < sample.after <= 0 and -LSB < sample.error_after <= 0
    assert sample.before is None and sample.h1_codes is None and sample.level_plus is None
    assert steps == 15

    flipped, _, _ = run_sample(LSB, LSB, data_offset=-27e-3, error_offset=13e-3, full=False)
    assert flipped.trim_code == 141 and flipped.error_trim_code == 121


class Session:
    unsettled = retries = singular = 0


def test_summary_of_offsets_only_takes_the_worst_of_both_slicers():
    samples = []
    for data_offset, error_offset in ((13e-3, -27e-3), (-27e-3, 13e-3)):
        sample, _, _ = run_sample(LSB, 1.5 * LSB, data_offset, error_offset, full=False)
        samples.append(sample)
    samples[0].after, samples[0].error_after, samples[1].after, samples[1].error_after = -0.5e-3, -1e-3, -2e-3, -2.5e-3
    figures = summary(samples, 116, [15, 15], [Session()], {"n": SIGMA}, 1.0, full=False)
    assert figures["offset_after_trim_mv"] == pytest.approx(2.5)
    assert figures["offset_after_trim_signed_mv"] == pytest.approx(-2.5)
    assert "dac_h1_transfer_lsb" not in figures and "offset_before_trim_mv" not in figures
    assert (figures["trim_min_codes"], figures["trim_max_codes"]) == (121 - CODE_CENTRE, 141 - CODE_CENTRE)
    assert sample_table(samples).splitlines()[1].split()[2] == "-"


def test_wire_loads_from_the_corner_header():
    assert wire_loads("* tt\n.param vdd=0.7\n.param wire=2\n") == 2
    assert wire_loads(".param wire=1\n") == 1
    for text in ("* no wire\n.param vdd=0.7\n", ".param wire=1\n.param wire=2\n", ".param wire=two\n"):
        with pytest.raises(MismatchError):
            wire_loads(text)


def test_plans_show_a_data_slicer_steeper_than_the_error_slicer():
    sample, _, _ = run_sample(1.5 * LSB, LSB)
    assert sample.h1_codes == 8
    assert sample.transfer_lsb == pytest.approx((8 * 1.5 * LSB - H1) / LSB, abs=0.2)
    flipped, _, _ = run_sample(LSB, 1.5 * LSB)
    # 10.67 codes between the levels at 3 mV a code, 5.33 halved, rounded as the logic rounds
    assert flipped.level_difference == pytest.approx(32 / 3, abs=0.15)
    assert flipped.h1_codes == 5
    assert flipped.transfer_lsb == pytest.approx((5 * LSB - H1) / LSB, abs=0.2)


def test_a_waiting_slicer_keeps_its_settings():
    shared = {}

    def leader():
        for volts in (0.1, 0.2, 0.3):
            yield Trial(140, volts)
        shared["ready"] = True

    def follower():
        yield Trial(100, -0.1)
        while "ready" not in shared:
            yield WAIT
        yield Trial(110, 0.05)

    log = []
    simulate = fake_simulator({"a": linear_threshold(0.0, LSB), "b": linear_threshold(0.0, LSB)}, log)
    assert run_plans({"a": leader(), "b": follower()}, simulate) == 4
    assert [settings["b"] for settings in log] == [(100, -0.1), (100, -0.1), (100, -0.1), (110, 0.05)]


def test_run_plans_fails_on_a_deadlock_and_on_too_many_steps():
    def stuck():
        while True:
            yield WAIT

    def endless():
        while True:
            yield Trial(CODE_CENTRE, 0.0)

    simulate = fake_simulator({"a": linear_threshold(0.0, LSB)}, [])
    with pytest.raises(MismatchError):
        run_plans({"a": stuck()}, simulate)
    with pytest.raises(MismatchError):
        run_plans({"a": endless()}, simulate, limit=10)


@pytest.mark.parametrize("offset, step, volts, expected", [(-1.3e-3, LSB, 0.156, 206.65), (0.4e-3, 1.5 * LSB, 0.156, 179.87),
                                                           (-1.3e-3, LSB, -0.156, 50.65), (0.4e-3, 3 * LSB, -0.124, 107.27)])
def test_fractional_level_between_two_codes(offset, step, volts, expected):
    threshold = linear_threshold(offset, step)
    code = int(np.floor(CODE_CENTRE + (volts - offset) / step))
    assert threshold(code) < volts < threshold(code + 1)
    level, outside = drive(fractional_level(code, volts), threshold)
    assert level == pytest.approx(expected, abs=0.13) and not outside


def test_fractional_level_fails_on_a_falling_threshold_and_stops_at_the_top_code():
    with pytest.raises(MismatchError):
        drive(fractional_level(140, 0.02), lambda code: 0.02 - 1e-3 * (code - 140))
    assert drive(fractional_level(255, 0.3), linear_threshold(0.0, LSB)) == (255.0, False)


def test_half_rounded_takes_ties_away_from_zero():
    assert [half_rounded(value) for value in (15, -15, 16, 14, 1, -1, 0)] == [8, -8, 8, 7, 1, -1, 0]
    assert [half_rounded(value) for value in (16.99, 17.0, -16.99, 0.99)] == [8, 9, -8, 0]


# DECISIONS

def test_decision_follows_the_higher_side():
    assert decide(0.60, 0.05, 0.65, 0.02, 0.7) == 1
    assert decide(0.05, 0.60, 0.02, 0.65, 0.7) == 0
    # a slow decision whose latch still holds the zero it started with
    assert decide(0.2857, 0.2839, 0.086, 0.59, 0.7) == 1


def test_decision_fails_without_evaluation_or_with_a_contrary_latch():
    with pytest.raises(MismatchError):
        decide(0.70, 0.69, 0.0, 0.7, 0.7)
    with pytest.raises(MismatchError):
        decide(0.05, 0.60, 0.65, 0.02, 0.7)


RUN = """ngspice 12 -> print time[last] v(vdd)[last]
time[last] = 5.500000e-11
v(vdd)[last] = 7.000000e-01
v(xs_d3.op)[last] = 6.100000e-01
v(xs_d3.om)[last] = 2.000000e-02
v(q_d3)[last] = 6.900000e-01
v(qb_d3)[last] = 1.000000e-02
v(xs_e3.op)[last] = 3.000000e-01
v(xs_e3.om)[last] = 3.500000e-01
v(q_e3)[last] = 3.300000e-01
v(qb_e3)[last] = 3.300000e-01
"""


def test_read_decisions_known_answer():
    decisions, unsettled = read_decisions(RUN, ["d3", "e3"], stop=55e-12)
    assert decisions == {"d3": 1, "e3": 0}
    assert unsettled == ["e3"]


def test_read_decisions_fails_on_missing_or_garbled_values():
    with pytest.raises(MismatchError):
        read_decisions(RUN, ["d3", "d4"], stop=55e-12)
    with pytest.raises(MismatchError):
        read_decisions(RUN, ["d3"], stop=45e-12)
    with pytest.raises(MismatchError):
        read_decisions(RUN.replace("6.100000e-01", "6.1x"), ["d3"], stop=55e-12)
    with pytest.raises(MismatchError):
        read_decisions(RUN.replace("v(vdd)", "v(vss)"), ["d3"], stop=55e-12)
    with pytest.raises(MismatchError):
        read_decisions("", ["d3"], stop=55e-12)


def test_device_check_needs_the_shift_in_size_and_sign():
    good = "shift nmos_slvt = -15\nshift nmos_lvt = -15.02\nshift pmos_slvt = 15\nshift pmos_lvt = 14.99\n"
    assert read_shifts(good)["pmos_lvt"] == pytest.approx(14.99e-3)
    with pytest.raises(MismatchError):
        read_shifts(good.replace("nmos_lvt = -15.02", "nmos_lvt = 15.02"))
    with pytest.raises(MismatchError):
        read_shifts(good.replace("pmos_slvt = 15", "pmos_slvt = 30"))
    with pytest.raises(MismatchError):
        read_shifts(good.replace("shift pmos_lvt = 14.99\n", ""))


def test_worst_keeps_the_sign_in_either_order():
    assert worst([1.0, -3.0, 2.0]) == -3.0
    assert worst([2.0, -3.0, 1.0]) == -3.0
    assert worst([-1.0, 4.0]) == 4.0
    assert worst([4.0, -1.0]) == 4.0
    with pytest.raises(MismatchError):
        worst([])
    with pytest.raises(MismatchError):
        worst([1.0, float("nan")])


# NETLIST

def test_every_device_gets_its_own_offset():
    copy = with_mismatch(subcircuit(NETLIST, "slicer"), "slicer_d0", [0.001, -0.002, 0.003, 0.004, -0.005])
    assert copy.splitlines()[0] == ".subckt slicer_d0 inp inn thp thn clk q qb vdd vss"
    values = [float(line.split("delvtrand=")[1]) for line in copy.splitlines() if line.startswith("N")]
    assert values == [0.001, -0.002, 0.003, 0.004, -0.005]
    assert "delvtrand" not in [line for line in copy.splitlines() if line.startswith("R")][0]


def test_mismatch_copy_rejects_wrong_counts_and_double_offsets():
    slicer = subcircuit(NETLIST, "slicer")
    with pytest.raises(MismatchError):
        with_mismatch(slicer, "slicer_d0", [0.001] * 4)
    with pytest.raises(MismatchError):
        with_mismatch(slicer.replace("nfin=24", "nfin=24 delvtrand=0.01"), "slicer_d0", [0.0] * 5)
    with pytest.raises(MismatchError):
        subcircuit(NETLIST, "ctle")
    with pytest.raises(MismatchError):
        subcircuit(NETLIST + SLICER, "slicer")


def test_offsets_are_seeded_by_the_sample_index():
    assert np.array_equal(sample_offsets(7, 58), sample_offsets(7, 58))
    assert not np.array_equal(sample_offsets(7, 58), sample_offsets(8, 58))
    assert np.std(sample_offsets(0, 20000)) == pytest.approx(SIGMA, rel=0.02)


def test_samples_deck_holds_every_slicer_with_its_dac_and_fillers():
    text, names, count = samples_deck(NETLIST, [3, 4])
    assert names == ["d3", "e3", "d4", "e4"]
    assert count == 7
    assert text.count(".subckt slicer_") == 4 and text.count(".subckt thr_dac_") == 4
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == 4 * 7 and all("delvtrand=" in line for line in devices)
    # four slicers take two buffers, so two fillers complete them
    assert text.count(" ckbuf\n") == 2
    assert len([line for line in text.splitlines() if line.startswith("xfill")]) == 2
    assert "v(xdac_e4.bit0_n)={vdd*(1-cb0_e4)}" in text and "bit1_n" not in text
