import subprocess

import numpy as np
import pytest

from corner import CLOCK_PERIOD, FLIGHT_KEPT, PACKAGE_L, PACKAGE_R, DECAP, TONE_TARGET, TAP2_DE_RISE, TAP2_DO_RISE, \
    BenchError, code_sources, data_codes, flight, resonance, single_bit, tap2_pins, tap2_stimulus, threshold, \
    tone_steady_state, transmitter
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


def test_tap2_stimulus_raises_de_before_do():
    text = tap2_stimulus(63, 0, True)
    assert "code_magnitude=63 code_sign=0" in text
    de = next(line for line in text.splitlines() if line.startswith("vde "))
    deb = next(line for line in text.splitlines() if line.startswith("vdeb "))
    assert f"{TAP2_DE_RISE + 5e-12:.4e} {{vdd}}" in de
    assert f"{TAP2_DE_RISE + 5e-12:.4e} 0" in deb
    assert TAP2_DE_RISE < TAP2_DO_RISE
    still = tap2_stimulus(0, 0, False)
    assert "vde de_source 0 0" in still and "vdob dob_source 0 {vdd}" in still
