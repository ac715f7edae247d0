import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
CORNERS = ("tt", "ss", "ff")

# bench at the estimated wires and with doubled wires, figure, label, digits
# The blocks bench runs in full at the estimated wires only, and the lane leaves the kickback run and the model to
# it there, so the model's figures are read from the blocks bench at the estimated wires and from the lane with
# doubled wires. The mux bench runs once at each place, in the blocks bench where one runs and in the lane bench
# elsewhere, so a pair of benches in a column is read in turn from the first that printed the figure.
ROWS = [
    (("lane", "lane"), "eye_height_mv", "inner eye at the selected slicer (mVppd)", 0),
    (("lane", "lane"), "margin_mv", "voltage margin at the selected slicer (mV)", 0),
    (("lane", "lane"), "errors", "bit errors over the compared bits", 0),
    (("lane", "lane"), "bits", "compared bits", 0),
    (("lane", "lane"), "ctle_boost_db", "CTLE boost at 8 GHz over DC (dB)", 1),
    (("mismatch", "mismatch"), "offset_after_trim_mv",
     "worst slicer offset after trim, at the temperature and supply of calibration, 32 mismatch samples, transistors"
     " (mV)", 2),
    (("lane", "lane"), "tap1_slack_ps", "tap-1 loop slack, clock to q, mux and latch against 62.5 ps (ps)", 1),
    (("lane", "lane"), "energy_pj_per_bit", "energy (pJ/bit)", 3),
    (("lane", "lane"), "training_us", "training time, logic on the model (µs)", 1),
    (("lane", "lane"), "tap2_code", "trained tap-2 code", 0),
    (("lane", "lane"), "tap2_step_mv", "tap-2 step at code 8 (mV)", 2),
    (("blocks", "lane"), "margin_1e12_mv", "voltage margin at 1e-12, both phases (mV, model)", 1),
    (("blocks", "lane"), "timing_margin_1e12_ps", "timing margin at 1e-12 (ps, model)", 1),
    (("blocks", ("blocks", "lane")), "mux_delay_ps", "mux, decision to d (ps)", 1),
    (("blocks", ("blocks", "lane")), "mux_latest_select_ps", "latest select after the clock edge that the mux holds (ps)",
     1),
]


class TableError(RuntimeError):
    pass


def read_figures(path):
    """Figures a command bench printed, from its log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"no log at {path}: {error}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def cell(run, benches, corner, wire, name, digits):
    folder = corner if wire == 1 else f"{corner}_wire_{wire}"
    chosen = benches[0] if wire == 1 else benches[1]
    if isinstance(chosen, str):
        figures = read_figures(Path(run) / chosen / folder / "command.log")
        if name not in figures:
            raise TableError(f"{chosen} at {folder} printed no {name}")
        value = figures[name]
    else:
        value = None
        for bench in chosen:
            log = Path(run) / bench / folder / "command.log"
            figures = read_figures(log) if log.exists() else {}
            if name in figures:
                value = figures[name]
                break
        if value is None:
            raise TableError(f"neither {' nor '.join(chosen)} at {folder} printed {name}")
    return f"{value:.{digits}f}" if digits else f"{value:.0f}"


def table(run):
    head = "| figure | " + " | ".join(f"{corner} ×1 | {corner} ×2" for corner in CORNERS) + " |"
    lines = [head, "|---|" + "---|" * (2 * len(CORNERS))]
    for benches, name, label, digits in ROWS:
        cells = [cell(run, benches, corner, wire, name, digits) for corner in CORNERS for wire in (1, 2)]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="margins at one and two times the wire loads, from a sign-off run")
    parser.add_argument("run", type=Path, help="the run's spec folder, build/signoff/falrake/spec")
    options = parser.parse_args(argv)
    try:
        sys.stdout.write(table(options.run))
    except TableError as error:
        print(f"wire table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
