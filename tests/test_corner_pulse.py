import re
from pathlib import Path

import pytest

from corner import BenchError, tap2_figure, tap2_held_term, tap2_zero_forcing

BENCH = Path(__file__).resolve().parents[1] / "bench"


def test_zero_forcing_code_known_answer_and_sign():
    values = {"tap2_step_mv": 1.0, "tap2_residue_pct": 0.0}
    assert tap2_zero_forcing(values, 4.6e-3) == 5
    assert tap2_zero_forcing(values, -4.6e-3) == -5
    assert tap2_zero_forcing(dict(values, tap2_step_mv=2.0), 4.6e-3) == 2
    assert tap2_zero_forcing({"tap2_step_mv": 1.18, "tap2_residue_pct": 2.6}, -3.0e-3) == -2


def test_zero_forcing_code_takes_the_residue_with_its_sign():
    overshoot = {"tap2_step_mv": 1.0, "tap2_residue_pct": 50.0}
    undershoot = {"tap2_step_mv": 1.0, "tap2_residue_pct": -50.0}
    assert tap2_zero_forcing(overshoot, 3e-3) == 2
    assert tap2_zero_forcing(undershoot, 3e-3) == 6


def test_zero_forcing_code_stays_in_range():
    values = {"tap2_step_mv": 1.0, "tap2_residue_pct": 0.0}
    assert tap2_zero_forcing(values, 0.2) == 63
    assert tap2_zero_forcing(values, -0.2) == -63


def test_zero_forcing_code_rejects_missing_or_garbled_figures():
    with pytest.raises(BenchError):
        tap2_zero_forcing({"tap2_residue_pct": 0.0}, 3e-3)
    with pytest.raises(BenchError):
        tap2_zero_forcing({"tap2_step_mv": 0.0, "tap2_residue_pct": 0.0}, 3e-3)
    with pytest.raises(BenchError):
        tap2_zero_forcing({"tap2_step_mv": 1.0, "tap2_residue_pct": 0.0}, float("nan"))


def test_held_term_follows_the_code_and_its_sign():
    values = {"tap2_step_mv": 1.2}
    assert tap2_held_term(values, 5) == pytest.approx(6e-3)
    assert tap2_held_term(values, -5) == pytest.approx(-6e-3)
    assert tap2_held_term(values, 0) == 0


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
