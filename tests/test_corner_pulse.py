import re
from pathlib import Path

import pytest

from corner import (TAP2_TRANSFER_CODES, BenchError, tap2_figure, tap2_held_term, tap2_neighbourhood, tap2_trained_read,
                    tap2_trained_start, tap2_transfer_figures, tap2_transfer_read, tap2_transfer_start, tap2_zero_forcing)

BENCH = Path(__file__).resolve().parents[1] / "bench"


def transfer_values(step_mv=None, residue_pct=0.0, term=None):
    """Figures of a tap-2 bench whose terms are the code times a step, or a given function of the code."""
    term = term or (lambda code: step_mv * code)
    return dict({f"tap2_term_{code}_mv": term(code) for code in TAP2_TRANSFER_CODES}, tap2_residue_pct=residue_pct)


def test_zero_forcing_code_known_answer_and_sign():
    values = transfer_values(1.0)
    assert tap2_zero_forcing(values, 4.6e-3) == 5
    assert tap2_zero_forcing(values, -4.6e-3) == -5
    assert tap2_zero_forcing(transfer_values(2.0), 4.6e-3) == 2
    assert tap2_zero_forcing(transfer_values(1.18, 2.6), -3.0e-3) == -2
    # A compressed DAC: 42.75 mV is code 45, where the mean step up to code 8 would give 32
    assert tap2_zero_forcing(transfer_values(term=compressed_mv), 42.75e-3) == 45


def test_zero_forcing_code_takes_the_residue_with_its_sign():
    assert tap2_zero_forcing(transfer_values(1.0, 50.0), 3e-3) == 2
    assert tap2_zero_forcing(transfer_values(1.0, -50.0), 3e-3) == 6


def test_zero_forcing_code_stays_in_range():
    values = transfer_values(1.0)
    assert tap2_zero_forcing(values, 0.2) == 63
    assert tap2_zero_forcing(values, -0.2) == -63


def test_zero_forcing_code_rejects_missing_or_garbled_figures():
    with pytest.raises(BenchError):
        tap2_zero_forcing({"tap2_residue_pct": 0.0}, 3e-3)
    with pytest.raises(BenchError):
        tap2_zero_forcing(transfer_values(0.0), 3e-3)
    with pytest.raises(BenchError):
        tap2_zero_forcing(transfer_values(1.0), float("nan"))


def test_held_term_follows_the_code_and_its_sign():
    values = transfer_values(1.2)
    assert tap2_held_term(values, 5) == pytest.approx(6e-3)
    assert tap2_held_term(values, -5) == pytest.approx(-6e-3)
    assert tap2_held_term(values, 0) == 0
    assert tap2_held_term(transfer_values(term=compressed_mv), -45) == pytest.approx(-42.75e-3)


def test_ctle_figures_at_the_tap2_code_keep_their_unit():
    assert tap2_figure("ctle_boost_db") == "ctle_boost_tap2_db"
    assert tap2_figure("slicer_noise_in_mv") == "slicer_noise_in_tap2_mv"


def test_pulse_and_ac_decks_bias_tap2_from_the_code_and_hold_its_decisions():
    pulse = re.search(r"^xload .*?ctle_load$", (BENCH / "pulse.sp").read_text(), re.M | re.S)[0]
    assert pulse.split()[-15:] == ["0", "vdd", "0", "vdd", "tap0", "tap1", "tap2", "tap3", "tap4", "tap5", "tap6",
                                   "vbn", "vdd", "0", "ctle_load"]
    ac = (BENCH / "ctle_ac.sp").read_text()
    load = re.search(r"^xload .*?ctle_load$", ac, re.M | re.S)[0]
    assert load.split()[-15:] == ["0", "vdd", "0", "vdd", "t0", "t1", "t2", "t3", "t4", "t5", "tsign", "vbn", "vdd",
                                  "0", "ctle_load"]
    assert ac.index(".param code_magnitude=0 code_sign=0") < ac.index(".include stimulus.spice")


class Printed:
    """Stands for a corner whose tap2_transfer.sp run printed the given text."""

    def __init__(self, text=""):
        self.text = text
        self.stimulus = None

    def start(self, deck, name, stimulus=""):
        self.stimulus = stimulus
        return name

    def finish(self, started):
        return None, self.text


def compressed_mv(code):
    return 1.4 * code - 1.0e-2 * code ** 2


def printed_terms(codes, term=compressed_mv):
    return "".join(f"tap2_term {code} {term(code):.6g}\n" for code in codes)


def test_transfer_codes_take_their_neighbours_within_the_range():
    assert tap2_neighbourhood(TAP2_TRANSFER_CODES) == [0, 1, 2, 7, 8, 9, 15, 16, 17, 31, 32, 33, 47, 48, 49, 62, 63]
    assert tap2_neighbourhood([0]) == [0, 1]


def test_transfer_run_lists_its_codes_and_rejects_a_bad_one():
    corner = Printed()
    _, codes = tap2_transfer_start(corner, [1, 8, -12])
    assert codes == (1, 8, -12)
    assert "set tap2_codes = ( 1 8 -12 )" in corner.stimulus
    for bad in ([64], [2.5], []):
        with pytest.raises(BenchError):
            tap2_transfer_start(corner, bad)


def test_transfer_figures_are_terms_and_steps_at_each_code():
    codes = tap2_neighbourhood(TAP2_TRANSFER_CODES)
    values = {}
    tap2_transfer_figures(values, tap2_transfer_read(Printed(printed_terms(codes)), ("tap2_transfer", codes)))
    assert values["tap2_term_8_mv"] == pytest.approx(10.56)
    assert values["tap2_term_63_mv"] == pytest.approx(48.51)
    assert values["tap2_step_at_8_mv"] == pytest.approx(1.24)
    assert values["tap2_step_at_1_mv"] == pytest.approx(1.38)
    assert values["tap2_step_at_63_mv"] == pytest.approx(0.15)


def test_transfer_read_rejects_missing_repeated_or_garbled_terms():
    codes = tap2_neighbourhood(TAP2_TRANSFER_CODES)
    text = printed_terms(codes)
    for bad in (text.replace("tap2_term 16 ", "tap2_term 18 "), text + "tap2_term 8 10.56\n",
                text.replace("tap2_term 32 ", "tap2_term 32 nan\ntap2_term 99 "), ""):
        with pytest.raises(BenchError):
            tap2_transfer_read(Printed(bad), ("tap2_transfer", codes))
    swapped = printed_terms(codes, lambda code: -compressed_mv(code))
    with pytest.raises(BenchError):
        tap2_transfer_figures({}, tap2_transfer_read(Printed(swapped), ("tap2_transfer", codes)))


def test_trained_code_against_the_interpolated_term():
    # The terms at the trained code lie 0.2 mV above the transfer, whose spline holds the quadratic, and the step
    # there is 0.5 mV, so the interpolation lies 0.4 steps low; a negative code is read at its magnitude
    values = {f"tap2_term_{code}_mv": compressed_mv(code) for code in TAP2_TRANSFER_CODES}
    corner = Printed()
    started = tap2_trained_start(corner, -45)
    assert started[1] == (44, 45, 46)
    corner.text = "tap2_term 44 40.0\ntap2_term 45 42.95\ntap2_term 46 41.0\n"
    tap2_trained_read(corner, values, started, -45)
    assert values["tap2_term_trained_mv"] == pytest.approx(42.95)
    assert values["tap2_term_interp_mv"] == pytest.approx(42.75)
    assert values["tap2_step_trained_mv"] == pytest.approx(0.5)
    assert values["tap2_term_interp_error_lsb"] == pytest.approx(-0.4)
    with pytest.raises(BenchError):
        tap2_trained_read(corner, {}, started, -45)
