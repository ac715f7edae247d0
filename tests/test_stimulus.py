import re
import subprocess

import numpy as np
import pytest

from corner import CLOCK_PERIOD, FLIGHT_KEPT, PACKAGE_L, PACKAGE_R, DECAP, ROOT, TONE_TARGET, TAP2_BUFFER, \
    TAP2_CLOCK, TAP2_DECISION_DELAY, TAP2_PATTERN, TAP2_PERIODS, UI, BenchError, code_sources, data_codes, flight, \
    resonance, single_bit, tap2_openings, tap2_phase, tap2_pins, tap2_stimulus, threshold, tone_steady_state, \
    transmitter
from measure import crossings, edges
from measure import phasor


class Typical:
    vdd = 0.7
    cscale = 1.0


def _package(tmp_path, amplitude, phase, die, current, frequency):
    deck = tmp_path / "package.sp"
    deck.write_text(f"""package at its steady state
vsupply supply 0 dc 0.7 sin(0.7 {amplitude} {frequency} 0 0 {phase})
rpackage supply package {PACKAGE_R}
lpackage package vdie {PACKAGE_L}
cdecap vdie 0 {DECAP}
rload vdie 0 {0.7 / current}
.ic v(vdie)={die}
.tran 1p 30n 0 5p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {tmp_path / 'package.txt'} v(vdie)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True)
    data = np.loadtxt(tmp_path / "package.txt", skiprows=1)
    early = phasor(data[:, 0], data[:, 1], frequency, 0.0, 4.1e-9)
    late = phasor(data[:, 0], data[:, 1], frequency, 24e-9, 29e-9)
    return early, late


def test_package_starts_at_steady_state(tmp_path):
    current = 5e-3
    frequency = resonance(Typical)
    amplitude, phase, die = tone_steady_state(Typical, current, frequency)
    early, late = _package(tmp_path, amplitude, phase, die, current, frequency)
    assert abs(late) == pytest.approx(TONE_TARGET, rel=0.05)
    assert abs(early) == pytest.approx(abs(late), rel=0.05)


def test_wrong_phase_rings_up(tmp_path):
    current = 5e-3
    frequency = resonance(Typical)
    amplitude, phase, die = tone_steady_state(Typical, current, frequency)
    early, late = _package(tmp_path, amplitude, phase + 90, die, current, frequency)
    assert abs(early) < 0.8 * abs(late)


def test_resonance_follows_the_decap():
    class Slow(Typical):
        cscale = 1.15
    assert resonance(Typical) == pytest.approx(503.3e6, rel=1e-3)
    assert resonance(Slow) == pytest.approx(469.3e6, rel=1e-3)


def test_transmitter_starts_at_zero_and_swings_400_mv():
    text = transmitter([1, 0, 0, 1], 50e-12)
    positive = [float(word) for word in text.split("\n")[0].split("pwl(")[1].rstrip(")").split()]
    levels = positive[1::2]
    times = positive[0::2]
    assert levels[:2] == [0.0, 0.0] and max(levels) == 0.4 and min(levels) == -0.4
    assert times[2] - times[1] == pytest.approx(20e-12)
    assert "vtxn txn 0 pwl(0.0000e+00 -0.0000" in text
    assert single_bit(50e-12).count(" 0.4000") == 2 and single_bit(50e-12).count("-0.4000") == 2


def test_codes_put_plus_slicer_above_minus():
    codes = np.arange(0, 256, 4)
    transfer = (codes, 0.002 * (codes - 128) + 0.004)
    chosen = data_codes(0.030, 0.120, transfer)
    assert (chosen["ep"], chosen["em"], chosen["err"]) == (141, 111, 186)
    assert threshold(chosen["ep"], transfer) == pytest.approx(0.030)
    assert threshold(chosen["em"], transfer) == pytest.approx(-0.030)
    assert threshold(chosen["err"], transfer) == pytest.approx(0.120)
    assert data_codes(0.5, 2.0, transfer)["ep"] == 252 and data_codes(0.5, 2.0, transfer)["em"] == 0
    assert CLOCK_PERIOD == pytest.approx(125e-12)


def test_flight_keeps_the_clock_phase_and_never_goes_below_the_kept_time():
    cut = 2.631873549e-9 - flight(2.631873549e-9)
    assert cut == pytest.approx(15 * CLOCK_PERIOD)
    assert FLIGHT_KEPT <= flight(2.631873549e-9) < FLIGHT_KEPT + CLOCK_PERIOD
    assert flight(0.5e-9) == 0.5e-9
    assert flight(FLIGHT_KEPT + 2.5 * CLOCK_PERIOD) == pytest.approx(FLIGHT_KEPT + 0.5 * CLOCK_PERIOD)


# TAP-2 CODE AND STIMULUS

def test_tap2_pins_are_sign_and_magnitude():
    assert tap2_pins(0) == (0, 0)
    assert tap2_pins(5) == (5, 0)
    assert tap2_pins(-5) == (5, 1)
    assert tap2_pins(-63) == (63, 1)


def test_tap2_pins_reject_codes_out_of_range_and_garbled():
    for code in (64, -64, 2.5, True, "3", None):
        with pytest.raises(BenchError):
            tap2_pins(code)


def test_code_sources_drive_the_tap2_pins():
    codes = {"ep": 128, "em": 128, "op": 128, "om": 128, "err": 128, "tap2": -6}
    lines = code_sources(codes).splitlines()
    assert "rtap0 tap0 0 1k" in lines
    assert "rtap1 tap1 logic 1k" in lines
    assert "rtap2 tap2 logic 1k" in lines
    assert "rtap5 tap5 0 1k" in lines
    assert "rtap6 tap6 logic 1k" in lines
    codes["tap2"] = 6
    assert "rtap6 tap6 0 1k" in code_sources(codes).splitlines()


def _pwl_points(line):
    words = line.split("pwl(")[1].rstrip(")\n").split()
    return [(float(time), int(level)) for time, level in zip(words[0::2], words[1::2])]


def test_tap2_phase_moves_its_sources_half_a_phase_from_the_delayed_rise():
    decisions = (0, 0, 1, 1, 0) + (0,) * (TAP2_PERIODS - 5)
    held_line, next_line = tap2_phase("even", decisions, 0.0).splitlines()
    assert held_line.startswith("veven_held even_held 0 pwl(") and next_line.startswith("veven_next even_next 0 pwl(")
    rise = lambda period: TAP2_CLOCK + TAP2_BUFFER + TAP2_DECISION_DELAY + period * CLOCK_PERIOD
    held, following = _pwl_points(held_line), _pwl_points(next_line)
    # held takes decision 2 half a phase after the delayed rise of period 2, and drops after that of period 4
    assert [level for _, level in held] == [0, 0, 1, 1, 0]
    assert [time for time, _ in held] == pytest.approx([0.0, rise(2) + UI / 2 - 5e-12, rise(2) + UI / 2 + 5e-12,
                                                        rise(4) + UI / 2 - 5e-12, rise(4) + UI / 2 + 5e-12])
    # next takes each decision half a phase before the rise that passes it
    assert [time for time, _ in following[1::2]] == pytest.approx([rise(2) - UI / 2 - 5e-12, rise(4) - UI / 2 - 5e-12])
    odd = _pwl_points(tap2_phase("odd", decisions, UI).splitlines()[0])
    assert odd[1][0] - held[1][0] == pytest.approx(UI)


def test_tap2_phase_rejects_short_and_garbled_decisions():
    with pytest.raises(BenchError):
        tap2_phase("even", (0, 1), 0.0)
    with pytest.raises(BenchError):
        tap2_phase("even", (2,) + (0,) * (TAP2_PERIODS - 1), 0.0)


def test_tap2_stimulus_sets_the_code_and_the_decision_delay():
    text = tap2_stimulus(63, 0, TAP2_PATTERN[0::2], TAP2_PATTERN[1::2])
    assert "code_magnitude=63 code_sign=0 decision_delay=4.0000e-11" in text
    assert TAP2_DECISION_DELAY == pytest.approx(40e-12)
    assert [line.split()[0] for line in text.splitlines()[1:]] == ["veven_held", "veven_next", "vodd_held", "vodd_next"]
    still = tap2_stimulus(0, 0, (0,) * TAP2_PERIODS, (0,) * TAP2_PERIODS)
    assert still.count("pwl(0.0000e+00 0)") == 4


def test_tap2_pattern_starts_low_ends_high_and_turns_on_changed_decisions():
    assert len(TAP2_PATTERN) == 2 * TAP2_PERIODS
    assert set(TAP2_PATTERN[:10]) == {0} and set(TAP2_PATTERN[26:]) == {1} and len(TAP2_PATTERN) > 26
    changed_flips = [bit for bit in range(10, 26)
                     if TAP2_PATTERN[bit] != TAP2_PATTERN[bit - 1] and TAP2_PATTERN[bit] != TAP2_PATTERN[bit - 2]]
    assert {bit % 2 for bit in changed_flips} == {0, 1}
    assert {TAP2_PATTERN[bit] for bit in changed_flips if bit % 2} == {0, 1}
    assert {TAP2_PATTERN[bit] for bit in changed_flips if bit % 2 == 0} == {0, 1}


def test_tap2_openings_map_bits_to_their_clock_edges():
    times = np.arange(0.0, 1.2e-9, 0.1e-12)
    cke_rise = TAP2_CLOCK + 15e-12
    cke = np.where(((times - cke_rise) % CLOCK_PERIOD) < UI, 0.7, 0.0)
    cko = np.where(((times - cke_rise - UI) % CLOCK_PERIOD) < UI, 0.7, 0.0)
    cke[times < cke_rise] = 0.0
    cko[times < cke_rise + UI] = 0.0
    openings = tap2_openings(times, cke, cko, 0.35, [4, 5, 8])
    # bit 4 opens on cko of period 2, bit 5 on cke of period 3, bit 8 on cko of period 4
    assert openings == pytest.approx([cke_rise + UI + 2 * CLOCK_PERIOD, cke_rise + 3 * CLOCK_PERIOD,
                                      cke_rise + UI + 4 * CLOCK_PERIOD], abs=0.2e-12)
    with pytest.raises(BenchError):
        tap2_openings(times, cke, cko, 0.35, [20])


def test_tap2_deck_passes_each_decision_at_its_delay(tmp_path):
    deck = (ROOT / "bench" / "tap2.sp").read_text()
    block = deck[deck.index("* RETIMED DECISIONS"):deck.index("vsense_de ")]
    block = "\n".join(line for line in block.splitlines() if not line.startswith("*"))
    even = ((0, 1, 1, 0) + (1, 0) * TAP2_PERIODS)[:TAP2_PERIODS]
    odd = ((1, 0, 0, 1) + (0, 1) * TAP2_PERIODS)[:TAP2_PERIODS]
    stimulus = tap2_stimulus(0, 0, even, odd)
    (tmp_path / "generator.sp").write_text(f"""decision generator of tap2.sp
.param vdd=0.7
{stimulus}
vcke cke 0 pulse(0 0.7 {TAP2_CLOCK + 12e-12} 12p 12p 50.5p 125p)
vcko cko 0 pulse(0 0.7 {TAP2_CLOCK + 12e-12 + UI} 12p 12p 50.5p 125p)
{block}
rde de_source 0 1meg
rdo do_source 0 1meg
.tran 0.25p 1.2n 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {tmp_path / 'generator.txt'} v(cke) v(cko) v(de_source) v(do_source) v(deb_source)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(tmp_path / "generator.sp")], check=True, capture_output=True)
    data = np.loadtxt(tmp_path / "generator.txt", skiprows=1)
    times, cke, cko, de, do, deb = (data[:, index] for index in range(6))
    assert de + deb == pytest.approx(np.full(times.size, 0.7), abs=1e-6)
    for clock, data_trace, decisions in ((cke, de, even), (cko, do, odd)):
        rises = edges(times, clock, 0.35)[0]
        changes = crossings(times, data_trace, 0.35)
        expected = [rises[period] + TAP2_DECISION_DELAY for period in range(1, 9) if decisions[period] != decisions[period - 1]]
        assert changes[:len(expected)] == pytest.approx(expected, abs=0.2e-12)
        levels = [data_trace[np.searchsorted(times, rise + 100e-12)] > 0.35 for rise in rises[:8]]
        assert levels == [bool(bit) for bit in decisions[:8]]


def test_tap2_transfer_deck_sets_the_code_bits_sign_and_decision(tmp_path):
    # The pair stands in as a source whose output is 1 mV a code, turned by the sign and by the selected decision
    # pair, so the deck must print every signed code as its own term in mV
    deck = (ROOT / "bench" / "tap2_transfer.sp").read_text()
    sources = deck[deck.index("* HELD CLOCKS AND DECISIONS"):deck.index("* TAP 2 ON THE CTLE OUTPUT")]
    control = deck[deck.index(".options"):]
    weights = " + ".join(f"{1 << bit}*v(t{bit})" for bit in range(6))
    codes = [0, 1, 2, 5, 8, 21, 32, 42, 63, -1, -12, -63]
    (tmp_path / "stimulus.spice").write_text(f".control\nset tap2_codes = ( {' '.join(map(str, codes))} )\n.endc\n")
    (tmp_path / "transfer.sp").write_text(f"""tap-2 transfer loop on a stand-in pair
.param vdd=0.7
.include stimulus.spice
{sources}
bpair outp 0 v=1e-3*({weights})/0.7*(1 - 2*v(tsign)/0.7)*(v(deb) - v(de))/0.7
vhalf outn 0 0
{control}""")
    run = subprocess.run(["ngspice", "-b", "transfer.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    found = [(int(code), float(term)) for code, term in re.findall(r"^tap2_term (-?\d+) (\S+)$", run.stdout, re.M)]
    assert [code for code, _ in found] == codes
    assert [term for _, term in found] == pytest.approx(codes, abs=1e-6)
