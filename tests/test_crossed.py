import json
import math

import pytest

import crossed
from corner import BenchError


# LIMITS

def test_limit_at_least_and_at_most():
    boost = crossed.Limit("at least 6", low=6)
    assert boost.met(6.0) and boost.met(12.0)
    assert not boost.met(3.0)
    delay = crossed.Limit("at most 20", high=20)
    assert delay.met(20.0) and delay.met(10.0)
    assert not delay.met(40.0)


def test_limit_band_catches_either_sign_and_a_factor_of_two():
    skew = crossed.Limit("within ±2", -2, 2)
    assert skew.met(1.5) and skew.met(-1.5)
    assert not skew.met(2.5) and not skew.met(-2.5)
    lsb = crossed.Limit("2 ± 10 %", 1.8, 2.2)
    assert lsb.met(2.0)
    assert not lsb.met(1.0) and not lsb.met(4.0)


def test_strict_limit_excludes_its_edge():
    short = crossed.Limit("below 200", high=200, strict=True)
    assert short.met(199.0)
    assert not short.met(200.0)


def test_limit_rejects_a_value_that_is_not_a_number():
    assert not crossed.Limit("at most 20", high=20).met(math.nan)
    assert not crossed.Limit("at least 6", low=6).met(math.inf)


# FIGURES FROM A LOG

def test_read_figures_takes_the_listed_figures():
    text = "noise\nckbuf_delay_ps = 14.7\nckbuf_divider_delay_ps = 9\nckbuf_skew_ps = -0.03\nckbuf_edge_ps = 8.7\n" \
           "ckbuf_duty_pct = 49.9\n"
    values = crossed.read_figures("ckbuf", text)
    assert values == {"ckbuf_skew_ps": -0.03, "ckbuf_duty_pct": 49.9, "ckbuf_edge_ps": 8.7, "ckbuf_delay_ps": 14.7}


def test_read_figures_fails_on_a_missing_figure():
    with pytest.raises(BenchError, match="mux_setup_ps"):
        crossed.read_figures("mux_delay", "mux_delay_ps = 12.0\nmux_select_ps = 30.0\nmux_latest_select_ps = 40.0\n")


def test_read_figures_fails_on_a_garbled_figure():
    with pytest.raises(BenchError):
        crossed.read_figures("mux_delay", "mux_delay_ps = 12.0\nmux_select_ps = 30.0\nmux_latest_select_ps = 40.0\n"
                                          "mux_setup_ps = nan\n")


def test_read_figures_gives_the_deck_message_as_cause():
    with pytest.raises(BenchError, match="did not flip inside the bracket"):
        crossed.read_figures("slicer_aperture", "slicer_aperture: the decision did not flip inside the bracket\n")


def test_read_figures_fails_for_an_unknown_bench():
    with pytest.raises(BenchError):
        crossed.read_figures("lane", "errors = 0\n")


# TABLE AND SUMMARY

def _values(bench, **changes):
    values = {figure.name: 0.0 for figure in crossed.FIGURES if figure.bench == bench}
    values.update(changes)
    return values


def _results(skews):
    good = {"ctle_ac": _values("ctle_ac", ctle_boost_db=8.0),
            "dac_lsb": _values("dac_lsb", dac_lsb_mv=2.0, dac_monotonic=1.0),
            "slicer_aperture": _values("slicer_aperture"), "slicer_memory": _values("slicer_memory", slicer_tcq_1mv_repeat_ps=25.0),
            "ckbuf": None, "mux_delay": _values("mux_delay", mux_delay_ps=12.0), "div_reset": _values("div_reset"),
            "deser": _values("deser", deser_bits=192.0),
            "front_end_op": _values("front_end_op", vtt_mv=450.0, cal_short_ohm=100.0, cal_short_off_ff=2.0)}
    results = {}
    for crossing, skew in zip(crossed.CROSSINGS, skews):
        results[crossing.name] = {bench: crossed.Outcome(values=dict(values)) for bench, values in good.items()
                                  if values is not None}
        results[crossing.name]["ckbuf"] = crossed.Outcome(values=_values("ckbuf", ckbuf_skew_ps=skew, ckbuf_duty_pct=50.0))
    return results


def test_summary_names_the_corner_that_missed_in_either_order():
    for skews, corner in (([0.1, 3.0, 0.1, 0.1], "ff_hot_low"), ([0.1, 0.1, 0.1, -3.0], "tt_passives_low")):
        missed = crossed.misses(_results(skews))
        assert [(name, figure.name) for name, figure, _ in missed] == [(corner, "ckbuf_skew_ps")]


def test_summary_says_so_when_everything_is_met():
    results = _results([0.1, -0.1, 0.2, -0.2])
    assert crossed.misses(results) == [] and crossed.failures(results) == []
    assert "every figure with a limit was met" in crossed.summary(results)[0]


def test_failed_run_is_written_down_with_its_cause():
    results = _results([0.1, 0.1, 0.1, 0.1])
    results["ss_cold"]["deser"] = crossed.Outcome(cause="ngspice run deser failed (timestep too small)")
    assert crossed.failures(results) == [("ss_cold", "deser", "ngspice run deser failed (timestep too small)")]
    text = crossed.report(results, "/tmp/runs", "commit 0000000")
    assert "deser.sp at ss_cold: ngspice run deser failed (timestep too small)" in text
    assert text.count("run failed") == 2


def test_report_marks_met_and_missed():
    text = crossed.report(_results([0.5, 2.5, 0.5, 0.5]), "/tmp/runs", "commit 0000000")
    row = next(line for line in text.splitlines() if line.startswith("| ckbuf | clock phase skew"))
    assert row.split(" | ")[-4:] == ["0.500, met", "2.50, missed", "0.500, met", "0.500, met |"]
    assert "- clock phase skew, cko against cke at ff_hot_low is 2.50 ps (limit within ±2)" in text
    assert text.startswith("# Crossed corners\n\nbench/crossed.py generated this file from the run in /tmp/runs")


def test_cell_refuses_a_missing_outcome():
    with pytest.raises(BenchError):
        crossed.cell(crossed.FIGURES[0], None)


# STORED RUN

def test_stored_run_reads_back(tmp_path):
    results = _results([0.1, 0.1, 0.1, 0.1])
    stored = {"commit": "commit 0000000",
              "results": {name: {bench: outcome.stored() for bench, outcome in benches.items()}
                          for name, benches in results.items()}}
    (tmp_path / "results.json").write_text(json.dumps(stored))
    loaded, source = crossed.load(tmp_path)
    assert source == "commit 0000000"
    assert loaded["ff_hot_low"]["ckbuf"].values["ckbuf_skew_ps"] == 0.1


def test_stored_run_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError):
        crossed.load(tmp_path)
    (tmp_path / "results.json").write_text("{not json")
    with pytest.raises(BenchError):
        crossed.load(tmp_path)
    results = _results([0.1, 0.1, 0.1, 0.1])
    del results["ss_cold"]["deser"]
    stored = {"commit": "c", "results": {name: {bench: outcome.stored() for bench, outcome in benches.items()}
                                         for name, benches in results.items()}}
    (tmp_path / "results.json").write_text(json.dumps(stored))
    with pytest.raises(BenchError, match="deser at ss_cold"):
        crossed.load(tmp_path)


def test_known_cause_is_given_once_and_only_with_a_miss():
    results = _results([0.1, 0.1, 0.1, 0.1])
    assert crossed.KNOWN_CAUSES["cal_short_off_ff"] not in crossed.report(results, "/tmp/runs", "c")
    for name in results:
        results[name]["front_end_op"].values["cal_short_off_ff"] = 6.0
    text = crossed.report(results, "/tmp/runs", "c")
    assert text.count(crossed.KNOWN_CAUSES["cal_short_off_ff"]) == 1
    assert text.count("calibration short, off, a side at") == 4


def test_numbers_keep_three_figures_and_whole_counts():
    assert [crossed.number(value) for value in (192.0, 0.0, 13.0386, -5.4969, 0.0386856, 1303.12)] == \
        ["192", "0", "13.0", "-5.50", "0.0387", "1303"]
