import pytest

import corner
from corner import BenchError, Corner, arguments, corner_wires

STRESS = corner.ROOT / "signoff" / "falrake_stress.limits.toml"


def set_corner(monkeypatch, folder):
    for name, value in (("CORNER", "tt"), ("VDD", "0.7"), ("CSCALE", "1.0"), ("WIRE", "1"),
                        ("HEADER", folder / "h.spice"), ("NETLIST", folder / "n.spice"), ("DIR", folder)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.delenv("SIGNOFF_LOSS_DB", raising=False)
    (folder / "h.spice").write_text("* header\n")
    (folder / "n.spice").write_text("* cells\n")


def test_each_run_folder_gets_its_own_boost_setting(monkeypatch, tmp_path):
    set_corner(monkeypatch, tmp_path)
    lane = Corner(3)
    assert lane.prepare("ctle_ac.sp", "own").joinpath("boost.spice").read_text() == ".param code_boost=3\n"
    assert lane.prepare("ctle_ac.sp", "other", boost=1).joinpath("boost.spice").read_text() == ".param code_boost=1\n"
    assert Corner().prepare("ctle_ac.sp", "spec").joinpath("boost.spice").read_text() == ".param code_boost=0\n"


@pytest.mark.parametrize("setting", [-1, 4, 1.5, "3"])
def test_a_boost_setting_outside_the_register_fails(monkeypatch, tmp_path, setting):
    set_corner(monkeypatch, tmp_path)
    with pytest.raises(BenchError):
        Corner(setting)


def test_arguments_take_the_boost_the_limits_and_the_lean_blocks():
    options = arguments(["blocks", "--boost", "3", "--limits", str(STRESS), "--lean"])
    assert (options.mode, options.boost, options.limits, options.lean) == ("blocks", 3, STRESS, True)
    plain = arguments(["lane"])
    assert (plain.boost, plain.limits, plain.lean) == (0, corner.LIMITS, False)
    with pytest.raises(SystemExit):
        arguments(["blocks", "--boost", "three"])
    with pytest.raises(SystemExit):
        arguments(["eye"])


def test_the_stress_limits_double_the_wires_at_ss_alone():
    assert corner_wires(STRESS) == {"tt": 1.0, "ss": 2.0, "ff": 1.0}
    assert corner_wires(corner.LIMITS) == {"tt": 1.0, "ss": 1.0, "ff": 1.0}


def test_missing_limits_fail(tmp_path):
    with pytest.raises(BenchError):
        corner_wires(tmp_path / "nowhere.toml")
