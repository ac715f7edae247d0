from pathlib import Path

import pytest

from flow.run import ROOT, FlowError, antenna_violations, drc_violations, run_folder, time_unit_ns, worst_slacks_ns

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# SLACKS

def test_met_slacks_come_out_in_ns():
    setup, hold = worst_slacks_ns(case("slack_met.log"))
    assert setup == pytest.approx(0.11153, abs=1e-9)
    assert hold == pytest.approx(0.02526, abs=1e-9)


def test_worst_path_is_found_in_either_order():
    forward = worst_slacks_ns(case("slack_met.log"))
    reversed_order = worst_slacks_ns(case("slack_met_reversed.log"))
    assert reversed_order == pytest.approx(forward, abs=1e-9)
    assert reversed_order[0] == pytest.approx(0.11153, abs=1e-9)


def test_negative_slack_stays_negative():
    setup, hold = worst_slacks_ns(case("slack_violated.log"))
    assert setup == pytest.approx(-0.0374, abs=1e-9)
    assert hold == pytest.approx(0.0088, abs=1e-9)


@pytest.mark.parametrize("line, nanoseconds", [(" time 1ps", 1e-3), (" time 1ns", 1.0), (" time 10ps", 1e-2)])
def test_time_unit(line, nanoseconds):
    assert time_unit_ns(f" capacitance 1fF\n{line}\n distance 1um\n") == pytest.approx(nanoseconds)


def test_time_unit_scales_the_figures():
    setup, _ = worst_slacks_ns(case("slack_met.log").replace(" time 1ps", " time 1ns"))
    assert setup == pytest.approx(111.53)


@pytest.mark.parametrize("marker", ["== setup\n", "== hold\n", "== worst\n"])
def test_missing_section_fails(marker):
    with pytest.raises(FlowError):
        worst_slacks_ns(case("slack_met.log").replace(marker, ""))


@pytest.mark.parametrize("old, new", [
    ("111.53   slack (MET)", "-111.53   slack (MET)"),
    ("-37.40   slack (VIOLATED)", "37.40   slack (VIOLATED)"),
    ("25.26   slack (MET)", "25.2x   slack (MET)"),
    ("worst slack max 111.53", "worst slack max INF"),
    ("worst slack max 111.53", "worst slack max 90.00"),
    ("worst slack min 25.26\n", ""),
    (" time 1ps\n", ""),
    (" time 1ps", " time 1parsec"),
])
def test_garbled_report_fails(old, new):
    name = "slack_violated.log" if "VIOLATED" in old else "slack_met.log"
    text = case(name)
    assert old in text
    with pytest.raises(FlowError):
        worst_slacks_ns(text.replace(old, new))


def test_section_with_no_path_fails():
    text = case("slack_violated.log")
    hold = text.index("== hold\n")
    worst = text.index("== worst\n")
    with pytest.raises(FlowError):
        worst_slacks_ns(text[:hold] + "== hold\nNo paths found.\n\n" + text[worst:])


def test_empty_log_fails():
    with pytest.raises(FlowError):
        worst_slacks_ns("")


# ROUTING

def test_clean_route():
    log = case("route_clean.log")
    assert drc_violations("", log) == 0
    assert antenna_violations(log) == 0


def test_route_with_violations():
    log = case("route_dirty.log")
    assert drc_violations(case("route_dirty_drc.rpt"), log) == 2
    assert antenna_violations(log) == 1


def test_report_and_log_must_agree():
    with pytest.raises(FlowError):
        drc_violations(case("route_dirty_drc.rpt"), case("route_clean.log"))
    with pytest.raises(FlowError):
        drc_violations("", case("route_dirty.log"))


def test_route_log_without_counts_fails():
    with pytest.raises(FlowError):
        drc_violations("", "[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(FlowError):
        antenna_violations(case("route_clean.log").replace("ANT-0002", "ANT-0000"))


# RUN FOLDER

def test_run_folder_is_never_among_the_sources(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(FlowError):
        run_folder(["run.py", str(ROOT / "flow")])
    with pytest.raises(FlowError):
        run_folder(["run.py"])
    assert run_folder(["run.py", str(ROOT / "build" / "flow")]) == ROOT / "build" / "flow"
