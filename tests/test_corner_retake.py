import pytest

from corner import LANE_SOURCE_STEPS, BenchError, finish_retaking, source_stepping

LOST_POINT = "Error: The operating point could not be simulated successfully.\n"


class Runs:
    """Stands in for the corner: run k of a folder fails with the log text given for it, or finishes."""

    def __init__(self, folder, logs):
        self.folder, self.logs, self.finished, self.started = folder, logs, [], []

    def start(self, attempt):
        run_folder = self.folder / f"run{attempt}"
        run_folder.mkdir()
        (run_folder / "run.log").write_text(self.logs[attempt] if attempt < len(self.logs) else "ok\n")
        self.started.append(attempt)
        return ("run", run_folder, None, None), "codes", attempt

    def finish(self, run):
        self.finished.append(run[1].name)
        text = (run[1] / "run.log").read_text()
        if text != "ok\n":
            raise BenchError(f"failed in {run[1].name}")
        return run[1], text


def test_a_lost_operating_point_is_taken_again_until_one_is_found(tmp_path):
    runs = Runs(tmp_path, [LOST_POINT, LOST_POINT])
    folder, started = finish_retaking(runs, runs.start(0), runs.start)
    assert folder.name == "run2" and started[-1] == 2
    assert runs.started == [0, 1, 2] and runs.finished == ["run0", "run1", "run2"]


def test_a_run_that_finds_its_point_is_not_taken_again(tmp_path):
    runs = Runs(tmp_path, [])
    folder, started = finish_retaking(runs, runs.start(0), runs.start)
    assert (folder.name, started[-1], runs.started) == ("run0", 0, [0])


def test_another_failure_stops_at_once(tmp_path):
    runs = Runs(tmp_path, ["Error: timestep too small\n"])
    with pytest.raises(BenchError, match="run0"):
        finish_retaking(runs, runs.start(0), runs.start)
    assert runs.started == [0]


def test_the_last_attempt_that_loses_its_point_stops_the_bench(tmp_path):
    runs = Runs(tmp_path, [LOST_POINT] * len(LANE_SOURCE_STEPS))
    with pytest.raises(BenchError, match=f"run{len(LANE_SOURCE_STEPS) - 1}"):
        finish_retaking(runs, runs.start(0), runs.start)
    assert runs.started == list(range(len(LANE_SOURCE_STEPS)))


def test_source_stepping_is_ngspice_own_first_then_the_fixed_counts():
    assert source_stepping(0) == ""
    assert [source_stepping(attempt) for attempt in range(1, len(LANE_SOURCE_STEPS))] == [
        f".options srcsteps={steps}\n" for steps in LANE_SOURCE_STEPS[1:]]
    with pytest.raises(IndexError):
        source_stepping(len(LANE_SOURCE_STEPS))
