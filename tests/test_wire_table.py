import pytest

import wire_table
from wire_table import CORNERS, ROWS, TableError, read_figures, table

LANE = ["eye_height_mv", "margin_mv", "errors", "bits", "ctle_boost_db", "tap1_slack_ps", "energy_pj_per_bit",
        "training_us", "tap2_code", "tap2_step_mv", "margin_1e12_mv", "timing_margin_1e12_ps"]
# Where the sign-off run holds a whole blocks bench, which prints the model's figures in place of the lane
BLOCKS = ("tt", "ss", "ff")
# Where a blocks bench runs, which prints the mux figures in place of the lane
MUX_IN_BLOCKS = ("tt", "ss", "ff", "ss_wire_2")
MUX = ["mux_delay_ps", "mux_latest_select_ps"]


def write_run(folder, skip=None, garble=None):
    for corner_index, corner in enumerate(CORNERS):
        for wire in (1, 2):
            name = corner if wire == 1 else f"{corner}_wire_{wire}"
            lane = {figure: 10 * corner_index + wire + 0.25 for figure in LANE}
            benches = [("lane", lane), ("mismatch", {"offset_after_trim_mv": 2.5 + wire})]
            mux = {figure: 30 + 10 * corner_index + wire + 0.5 * index for index, figure in enumerate(MUX)}
            blocks = {}
            if name in BLOCKS:
                del lane["margin_1e12_mv"], lane["timing_margin_1e12_ps"]
                blocks.update({"margin_1e12_mv": 100 + 10 * corner_index + wire,
                               "timing_margin_1e12_ps": 20 + corner_index + wire})
            if name in MUX_IN_BLOCKS:
                blocks.update(mux)
            else:
                lane.update({figure: value + 100 for figure, value in mux.items()})
            if blocks:
                benches.append(("blocks", blocks))
            for bench, figures in benches:
                path = folder / bench / name
                path.mkdir(parents=True, exist_ok=True)
                lines = ["ngspice noise", "cpu_lane_s = 12"]
                for figure, value in figures.items():
                    if (bench, name, figure) == skip:
                        continue
                    text = "not-a-number" if (bench, name, figure) == garble else f"{value:.6g}"
                    lines.append(f"{figure} = {text}")
                (path / "command.log").write_text("\n".join(lines) + "\n")


def test_table_puts_each_wire_in_its_own_column(tmp_path):
    write_run(tmp_path)
    lines = table(tmp_path).splitlines()
    assert lines[0] == "| figure | tt ×1 | tt ×2 | ss ×1 | ss ×2 | ff ×1 | ff ×2 |"
    assert len(lines) == 2 + len(ROWS)
    eye = lines[2].split(" | ")
    assert eye[1:] == ["1", "2", "11", "12", "21", "22 |"]
    offset = next(line for line in lines if line.startswith("| worst slicer offset"))
    assert offset.split(" | ")[1:3] == ["3.50", "4.50"]


def test_model_margins_come_from_the_blocks_bench_where_it_runs(tmp_path):
    write_run(tmp_path)
    lines = table(tmp_path).splitlines()
    margin = next(line for line in lines if line.startswith("| voltage margin at 1e-12"))
    assert margin.split(" | ")[1:] == ["101.0", "2.2", "111.0", "12.2", "121.0", "22.2 |"]
    timing = next(line for line in lines if line.startswith("| timing margin at 1e-12"))
    assert timing.split(" | ")[1:] == ["21.0", "2.2", "22.0", "12.2", "23.0", "22.2 |"]


def test_model_margin_missing_from_either_bench_fails(tmp_path):
    write_run(tmp_path, skip=("blocks", "ss", "margin_1e12_mv"))
    with pytest.raises(TableError, match="blocks at ss printed no margin_1e12_mv"):
        table(tmp_path)

    lane = tmp_path / "lane_only"
    write_run(lane, skip=("lane", "ff_wire_2", "timing_margin_1e12_ps"))
    with pytest.raises(TableError, match="lane at ff_wire_2 printed no timing_margin_1e12_ps"):
        table(lane)


def test_missing_log_figure_or_garbled_value_fails(tmp_path):
    write_run(tmp_path, skip=("lane", "ss_wire_2", "tap1_slack_ps"))
    with pytest.raises(TableError, match="ss_wire_2 printed no tap1_slack_ps"):
        table(tmp_path)

    garbled = tmp_path / "garbled"
    write_run(garbled, garble=("mismatch", "ff", "offset_after_trim_mv"))
    with pytest.raises(TableError, match="offset_after_trim_mv"):
        table(garbled)

    with pytest.raises(TableError):
        read_figures(tmp_path / "nowhere" / "command.log")


def test_main_returns_an_error_for_a_missing_run(tmp_path, capsys):
    assert wire_table.main([str(tmp_path)]) == 1
    assert "no log" in capsys.readouterr().err


def test_mux_figures_come_from_the_bench_that_ran_the_mux(tmp_path):
    write_run(tmp_path)
    lines = table(tmp_path).splitlines()
    latest = next(line for line in lines if line.startswith("| latest select"))
    assert latest.split(" | ")[1:] == ["31.5", "132.5", "41.5", "42.5", "51.5", "152.5 |"]


def test_mux_figure_missing_from_every_bench_fails(tmp_path):
    write_run(tmp_path, skip=("blocks", "ss_wire_2", "mux_delay_ps"))
    with pytest.raises(TableError, match="neither blocks nor lane at ss_wire_2 printed mux_delay_ps"):
        table(tmp_path)
    lane = tmp_path / "lane_only"
    write_run(lane, skip=("lane", "tt_wire_2", "mux_latest_select_ps"))
    with pytest.raises(TableError, match="tt_wire_2 printed mux_latest_select_ps"):
        table(lane)
