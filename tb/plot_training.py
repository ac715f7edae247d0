import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

WORD_NS = 2.0
CODES = ("code_ep", "code_em", "code_op", "code_om", "code_err")


class PlotError(ValueError):
    pass


def trace_columns(result):
    columns = result.get("trace_columns")
    rows = result.get("trace")
    if not columns or not rows:
        raise PlotError("the result holds no training trace")
    missing = [name for name in ("word", *CODES) if name not in columns]
    if missing:
        raise PlotError(f"the trace lacks {', '.join(missing)}")
    if any(len(row) != len(columns) for row in rows):
        raise PlotError("a trace row does not match the columns")
    return {name: [row[index] for row in rows] for index, name in enumerate(columns)}


def plot_training(result, path):
    trace = trace_columns(result)
    microseconds = [WORD_NS * 1e-3 * word for word in trace["word"]]
    with_tap2 = "tap2" in trace
    if with_tap2:
        figure, (axes, tap2_axes) = plt.subplots(2, 1, figsize=(6, 4), sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 1]})
    else:
        figure, axes = plt.subplots(figsize=(6, 4))
    for name in CODES:
        axes.step(microseconds, trace[name], where="post", label=name.removeprefix("code_"))
    axes.set_ylabel("DAC code")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=5, loc="lower right")
    bottom = axes
    if with_tap2:
        tap2_axes.step(microseconds, trace["tap2"], where="post", color="black")
        tap2_axes.set_ylabel("tap-2 code", fontsize=8)
        tap2_axes.grid(alpha=0.3)
        bottom = tap2_axes
    bottom.set_xlabel("time from start (µs)")
    corner = result.get("corner", "?")
    adapted = "tap-1, level and tap-2" if with_tap2 else "tap-1 and level"
    axes.set_title(f"Training on the {corner} lane model: calibration, then {adapted} adaptation\n"
                   f"logic in Icarus, done after {result['training_us']:.1f} µs", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Codes against time from a training result.")
    parser.add_argument("result", help="JSON written by tb/train.py")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)
    try:
        plot_training(json.loads(Path(arguments.result).read_text()), arguments.png)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
