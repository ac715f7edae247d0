import matplotlib.image
import pytest

from plot_training import PlotError, plot_training

COLUMNS = ["word", "state", "code_ep", "code_em", "code_op", "code_om", "code_err", "h1"]


def test_trace_draws_a_picture(tmp_path):
    result = {"corner": "tt", "training_us": 9.3, "trace_columns": COLUMNS,
              "trace": [[16 * k, 2, 128 + k, 128 - k, 128, 128, 128 + 2 * k, 0] for k in range(20)]}
    path = tmp_path / "trace.png"
    plot_training(result, path)
    assert matplotlib.image.imread(path).shape[:2] == (400, 600)


def test_trace_with_tap2_draws_a_second_panel(tmp_path):
    columns = COLUMNS + ["tap2"]
    result = {"corner": "ss", "training_us": 9.8, "trace_columns": columns,
              "trace": [[16 * k, 5, 128 + k, 128 - k, 128, 128, 128 + 2 * k, 0, -(k // 4)] for k in range(20)]}
    path = tmp_path / "trace.png"
    plot_training(result, path)
    assert matplotlib.image.imread(path).shape[:2] == (400, 600)


def test_missing_or_ragged_trace_fails(tmp_path):
    with pytest.raises(PlotError):
        plot_training({"corner": "tt", "training_us": 1.0}, tmp_path / "a.png")
    with pytest.raises(PlotError):
        plot_training({"training_us": 1.0, "trace_columns": COLUMNS[:3], "trace": [[0, 1, 2]]}, tmp_path / "b.png")
    with pytest.raises(PlotError):
        plot_training({"training_us": 1.0, "trace_columns": COLUMNS, "trace": [[0, 1]]}, tmp_path / "c.png")
