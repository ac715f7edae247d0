import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (6, 4)
DPI = 100


class PlotError(ValueError):
    pass


def _field(summary, *names):
    value = summary
    for name in names:
        if not isinstance(value, dict) or name not in value:
            raise PlotError(f"the summary has no {'.'.join(names)}")
        value = value[name]
    return value


def _title(summary, corner, what):
    corner = corner or summary.get("corner")
    if not corner:
        raise PlotError("the summary names no corner; give --corner")
    noise = _field(summary, "noise_mv_rms")
    jitter = _field(summary, "jitter_ui_rms")
    place = _field(summary, "noise_place")
    return f"{what}, {corner} corner\nmodel estimate, {noise:.2g} mV rms noise at the {place}, {jitter:g} UI rms jitter"


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_bathtub(summary, path, corner=None):
    shifts = _field(summary, "bathtub", "shifts_mv")
    figure, axes = plt.subplots(figsize=SIZE)
    for key, label in (("log10_rate_plus", "+h1 slicer, previous bit 1"),
                       ("log10_rate_minus", "-h1 slicer, previous bit 0")):
        values = _field(summary, "bathtub", key)
        if len(values) != len(shifts):
            raise PlotError(f"{len(values)} rates against {len(shifts)} shifts in {key}")
        axes.plot(shifts, values, label=label)
    _finish_rates(figure, axes, path, summary, corner, "Voltage bathtub at the selected slicers", "threshold shift (mV)")


def _finish_rates(figure, axes, path, summary, corner, what, label):
    """Lines at the rate the rows judge, at 1e-12 and at the floor below which nothing is resolved, then the file."""
    floor = _field(summary, "log10_floor")
    rate = _field(summary, "stat_rate")
    axes.axhline(math.log10(rate), color="k", linestyle="--", linewidth=0.8, label=f"{rate:g}")
    axes.axhline(-12, color="k", linestyle=":", linewidth=0.8, label="1e-12")
    axes.axhline(floor, color="0.5", linewidth=0.8, label=f"floor 1e{floor:g}")
    axes.set_ylim(floor - 1, 0)
    axes.set_xlabel(label)
    axes.set_ylabel("log10 error rate")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="center")
    axes.set_title(_title(summary, corner, what), fontsize=9)
    _save(figure, path)


def plot_timing(summary, path, corner=None):
    shifts = _field(summary, "timing_bathtub", "shifts_ps")
    values = _field(summary, "timing_bathtub", "log10_rate")
    if len(values) != len(shifts):
        raise PlotError(f"{len(values)} rates against {len(shifts)} shifts in the timing bathtub")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(shifts, values, marker=".", label="both phases, trained thresholds")
    _finish_rates(figure, axes, path, summary, corner, "Timing bathtub", "shift of the sampling instant (ps)")


def plot_scan(summary, path, corner=None):
    phases = _field(summary, "margin_scan", "phases_ps")
    rate = _field(summary, "stat_rate")
    figure, axes = plt.subplots(figsize=SIZE)
    for key, label in (("margin_mv", "noise-free, PRBS7"), ("stat_margin_mv", f"statistical, {rate:g}")):
        values = _field(summary, "margin_scan", key)
        if len(values) != len(phases):
            raise PlotError(f"{len(values)} margins against {len(phases)} phases in {key}")
        axes.plot(phases, values, marker=".", label=label)
    axes.axhline(0.0, color="k", linewidth=0.6)
    axes.set_xlabel("sampling phase from the nominal instant (ps)")
    axes.set_ylabel("voltage margin (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(_title(summary, corner, "Margin against sampling phase"), fontsize=9)
    _save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bathtub and margin scan from a lane model summary.")
    parser.add_argument("summary", help="JSON written from model.lane.summary()")
    parser.add_argument("--bathtub", help="PNG of the voltage bathtub")
    parser.add_argument("--scan", help="PNG of the margin against sampling phase")
    parser.add_argument("--timing", help="PNG of the timing bathtub")
    parser.add_argument("--corner", help="corner name, when the summary holds none")
    arguments = parser.parse_args(argv)
    if not (arguments.bathtub or arguments.scan or arguments.timing):
        parser.error("give one or more of --bathtub, --scan and --timing")

    try:
        summary = json.loads(Path(arguments.summary).read_text())
        if arguments.bathtub:
            plot_bathtub(summary, arguments.bathtub, arguments.corner)
        if arguments.scan:
            plot_scan(summary, arguments.scan, arguments.corner)
        if arguments.timing:
            plot_timing(summary, arguments.timing, arguments.corner)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
