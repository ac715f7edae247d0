import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from corner import BenchError, Corner, figures

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PARALLEL_RUNS = 3
SINGULAR = re.compile(r"singular matrix", re.I)


class Crossing:
    def __init__(self, name, process, temperature, vdd, passives):
        self.name = name
        self.process = process
        self.temperature = temperature
        self.vdd = vdd
        self.passives = passives

    def header(self):
        return (f"* {self.name}\n"
                f".include {PDK_ROOT / 'asap7' / 'models' / 'ngspice' / f'7nm_{self.process}.pm'}\n"
                f".temp {self.temperature}\n"
                f".param vdd={self.vdd}\n"
                f".param rscale={self.passives}\n"
                f".param cscale={self.passives}\n"
                ".param wire=1\n")


CROSSINGS = [
    Crossing("ss_cold", "SS", 0, 0.665, 1.15),
    Crossing("ff_hot_low", "FF", 100, 0.665, 0.85),
    Crossing("tt_passives_high", "TT", 25, 0.7, 1.15),
    Crossing("tt_passives_low", "TT", 25, 0.7, 0.85),
]


class Limit:
    def __init__(self, text, low=-math.inf, high=math.inf, strict=False):
        self.text = text
        self.low = low
        self.high = high
        self.strict = strict

    def met(self, value):
        if not math.isfinite(value):
            return False
        if self.strict:
            return self.low < value < self.high
        return self.low <= value <= self.high


class Figure:
    def __init__(self, bench, name, about, unit, limit=None):
        self.bench = bench
        self.name = name
        self.about = about
        self.unit = unit
        self.limit = limit


FIGURES = [
    Figure("ctle_ac", "ctle_boost_db", "CTLE boost at 8 GHz over DC", "dB", Limit("at least 6", low=6)),
    Figure("ctle_ac", "ctle_dc_db", "CTLE DC gain", "dB"),
    Figure("ctle_ac", "ctle_vocm_mv", "CTLE output common mode", "mV"),
    Figure("ctle_ac", "ctle_current_ua", "CTLE supply current", "µA"),
    Figure("dac_lsb", "dac_lsb_mv", "threshold DAC step at the slicer input", "mV", Limit("2 ± 10 %", 1.8, 2.2)),
    Figure("dac_lsb", "dac_inl_lsb", "threshold DAC INL over ±100 codes", "LSB", Limit("at most 2", high=2)),
    Figure("dac_lsb", "dac_monotonic", "threshold DAC monotonic (1 is yes)", "", Limit("1", 1, 1)),
    Figure("dac_lsb", "slicer_offset_mv", "slicer threshold at code 128", "mV"),
    Figure("slicer_aperture", "slicer_aperture_ps", "sampling instant after the ckp pin", "ps"),
    Figure("slicer_memory", "slicer_tcq_1mv_repeat_ps", "slicer clock to q at 1 mV, repeated decisions", "ps",
           Limit("at most 30", high=30)),
    Figure("slicer_memory", "slicer_tcq_10mv_repeat_ps", "slicer clock to q at 10 mV, repeated decisions", "ps"),
    Figure("slicer_memory", "slicer_history_wrong", "slicer decisions of the memory histories that came out wrong", "",
           Limit("0", high=0)),
    Figure("ckbuf", "ckbuf_skew_ps", "clock phase skew, cko against cke", "ps", Limit("within ±2", -2, 2)),
    Figure("ckbuf", "ckbuf_duty_pct", "clock duty cycle", "%", Limit("50 ± 2", 48, 52)),
    Figure("ckbuf", "ckbuf_edge_ps", "slowest 20 to 80 % slicer clock edge", "ps"),
    Figure("ckbuf", "ckbuf_delay_ps", "clock buffer delay from the ckp pin", "ps"),
    Figure("mux_delay", "mux_delay_ps", "mux and retiming latch, decision to d", "ps", Limit("at most 20", high=20)),
    Figure("mux_delay", "mux_select_ps", "mux and retiming latch, select after the clock edge to d", "ps"),
    Figure("mux_delay", "mux_latest_select_ps", "latest select after the clock edge that the latch still holds", "ps"),
    Figure("mux_delay", "mux_setup_ps", "retiming latch setup", "ps"),
    Figure("div_reset", "div_reset_fails", "divider starts that moved the word boundary", "of 4", Limit("0", high=0)),
    Figure("deser", "deser_errors", "deserialiser decisions read wrong", "", Limit("0", high=0)),
    Figure("deser", "deser_bits", "deserialiser decisions compared", "", Limit("at least 192", low=192)),
    Figure("front_end_op", "vtt_mv", "termination centre tap from vcm", "mV", Limit("450 ± 30", 420, 480)),
    Figure("front_end_op", "vocm_mv", "CTLE output common mode in the front end", "mV"),
    Figure("front_end_op", "front_end_current_ua", "front end supply current", "µA"),
    Figure("front_end_op", "cal_short_ohm", "calibration short, on", "Ω", Limit("below 200", high=200, strict=True)),
    Figure("front_end_op", "cal_short_off_ff", "calibration short, off, a side", "fF",
           Limit("below 3", high=3, strict=True)),
]

# Causes established apart from the crossed runs, given with a figure that misses
KNOWN_CAUSES = {
    "cal_short_off_ff": "The calibration short misses its off-capacitance limit at the locked corners as well, and "
                        "it stands on the pending list. The source and drain junctions of its two 64-fin devices set "
                        "it, since the cell without junction areas gives 1.4 fF a side against 6.2 fF with them (tt, "
                        "schematic).",
}

# Longest first, so that the three workers finish together
BENCHES = ["slicer_aperture", "div_reset", "deser", "ctle_ac", "ckbuf", "slicer_memory", "mux_delay", "front_end_op"]


class Outcome:
    def __init__(self, values=None, cause=None, seconds=0.0, singular=0):
        self.values = values
        self.cause = cause
        self.seconds = seconds
        self.singular = singular

    @property
    def failed(self):
        return self.values is None

    def stored(self):
        return {"values": self.values, "cause": self.cause, "seconds": self.seconds, "singular": self.singular}


def read_figures(bench, text):
    """The figures a deck printed, or its own failure message as the cause."""
    wanted = [figure.name for figure in FIGURES if figure.bench == bench]
    if not wanted:
        raise BenchError(f"no figure is listed for {bench}")
    try:
        found = figures(text, wanted)
    except BenchError as error:
        own = re.search(rf"^{re.escape(bench)}: (.+)$", text, re.M)
        raise BenchError(f"{bench}.sp: {own[1] if own else error}") from None
    return {name: found[name] for name in wanted}


def run_deck(corner, bench, stimulus=""):
    started = time.monotonic()
    try:
        _, text = corner.run(f"{bench}.sp", bench, stimulus, extra=[corner.folder / ".spiceinit"])
        outcome = Outcome(values=read_figures(bench, text))
    except BenchError as error:
        outcome = Outcome(cause=str(error))
    log = corner.folder / bench / "run.log"
    if log.exists():
        outcome.singular = len(SINGULAR.findall(log.read_text(errors="replace")))
    outcome.seconds = time.monotonic() - started
    return outcome


def ctle_then_dac(corner):
    """dac_lsb.sp runs at the CTLE's output common mode of the same corner, without its settling part."""
    ctle = run_deck(corner, "ctle_ac")
    if ctle.failed:
        skipped = Outcome(cause="dac_lsb.sp was not run, since ctle_ac.sp gave no common mode")
        return {"ctle_ac": ctle, "dac_lsb": skipped}
    stimulus = f".param vcm={1e-3 * ctle.values['ctle_vocm_mv']:.5f}\nvfull full 0 0\n"
    return {"ctle_ac": ctle, "dac_lsb": run_deck(corner, "dac_lsb", stimulus)}


def job(corner, bench):
    if bench == "ctle_ac":
        return ctle_then_dac(corner)
    return {bench: run_deck(corner, bench)}


def make_corner(crossing, runs, netlist):
    folder = runs / crossing.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(crossing.header())
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {PDK_ROOT / 'asap7' / 'models' / 'osdi' / 'bsimcmg.osdi'}\n")
    # Corner reads its settings from the environment once, here in the main thread.
    os.environ.update(SIGNOFF_CORNER=crossing.name, SIGNOFF_VDD=str(crossing.vdd),
                      SIGNOFF_CSCALE=str(crossing.passives), SIGNOFF_WIRE="1",
                      SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder))
    return Corner()


def netlist_of_cells(runs):
    cells = sorted((ROOT / "build" / "cells").glob("*.spice"))
    if not cells:
        raise BenchError("build/cells holds no netlist; run make cells channel first")
    if not (ROOT / "build" / "channel" / "channel.sp").exists():
        raise BenchError("build/channel/channel.sp is missing; run make cells channel first")
    path = runs / "cells.spice"
    path.write_text("".join(cell.read_text() for cell in cells))
    return path


def run_all(runs):
    runs.mkdir(parents=True, exist_ok=True)
    netlist = netlist_of_cells(runs)
    corners = {crossing.name: make_corner(crossing, runs, netlist) for crossing in CROSSINGS}
    results = {name: {} for name in corners}
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        started = [(name, pool.submit(job, corner, bench)) for bench in BENCHES for name, corner in corners.items()]
        for name, future in started:
            for bench, outcome in future.result().items():
                results[name][bench] = outcome
                state = f"failed: {outcome.cause}" if outcome.failed else "done"
                print(f"{name} {bench}: {state} ({outcome.seconds:.0f} s)", flush=True)
    return results


# REPORT

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:#.3g}"


def quantity(value, unit):
    return f"{number(value)} {unit}" if unit else number(value)


def cell(figure, outcome):
    if outcome is None:
        raise BenchError(f"no outcome for {figure.bench}")
    if outcome.failed:
        return "run failed"
    value = outcome.values[figure.name]
    if figure.limit is None:
        return number(value)
    return f"{number(value)}, {'met' if figure.limit.met(value) else 'missed'}"


def misses(results):
    found = []
    for crossing in CROSSINGS:
        for figure in FIGURES:
            outcome = results[crossing.name][figure.bench]
            if figure.limit is not None and not outcome.failed and not figure.limit.met(outcome.values[figure.name]):
                found.append((crossing.name, figure, outcome.values[figure.name]))
    return found


def failures(results):
    return [(crossing.name, bench, results[crossing.name][bench].cause) for crossing in CROSSINGS
            for bench in sorted(results[crossing.name]) if results[crossing.name][bench].failed]


def summary(results):
    missed, failed = misses(results), failures(results)
    if not missed and not failed:
        return ["Every bench ran to its figures at every crossing, and every figure with a limit was met."]
    lines = []
    if failed:
        lines.append("These benches ran to no figure:")
        lines.append("")
        lines += [f"- {bench}.sp at {name}: {cause}" for name, bench, cause in failed]
        lines.append("")
    if missed:
        lines.append("These figures missed their limits:")
        lines.append("")
        lines += [f"- {figure.about} at {name} is {quantity(value, figure.unit)} (limit {figure.limit.text})"
                  for name, figure, value in missed]
        lines.append("")
        causes = dict.fromkeys(KNOWN_CAUSES[figure.name] for _, figure, _ in missed if figure.name in KNOWN_CAUSES)
        if causes:
            lines += [" ".join(causes), ""]
    return lines


def commit():
    """The commit of the decks and cells that the runs read, and whether any of them differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown commit"
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "cells", "netlist",
                              "bench"], cwd=ROOT, capture_output=True, text=True)
    return f"commit {head.stdout.strip()}" + (" with local changes in the benches or cells" if changes.stdout.strip()
                                              else "")


def save(results, runs, source):
    stored = {"commit": source, "results": {name: {bench: outcome.stored() for bench, outcome in benches.items()}
                                              for name, benches in results.items()}}
    (runs / "results.json").write_text(json.dumps(stored, indent=1))


def load(runs):
    path = runs / "results.json"
    try:
        stored = json.loads(path.read_text())
        results = {name: {bench: Outcome(**outcome) for bench, outcome in benches.items()}
                   for name, benches in stored["results"].items()}
        source = stored["commit"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path} holds no run: {error}") from None
    missing = [(crossing.name, bench) for crossing in CROSSINGS for bench in BENCHES + ["dac_lsb"]
               if bench not in results.get(crossing.name, {})]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(f'{bench} at {name}' for name, bench in missing)}")
    for name, benches in results.items():
        for bench, outcome in benches.items():
            if not outcome.failed:
                read_figures(bench, "\n".join(f"{key} = {value}" for key, value in outcome.values.items()))
    return results, source


def report(results, runs, source):
    names = [crossing.name for crossing in CROSSINGS]
    lines = ["# Crossed corners", "",
             f"bench/crossed.py generated this file from the run in {runs} at {source}.", "",
             "The locked corners pair slow devices with the hot end, the low supply and high passives, fast devices "
             "with the cold end, the high supply and low passives, and typical devices with nominal passives. We run "
             "each block's shortest bench once at four crossings that they leave out. CI does not run these benches.",
             "",
             "Every figure comes from the transistor schematics with wire loads of 1 (schematic). The limits are the "
             "specification's rows and the block budgets of the plan, held here at every crossing. The clock buffer, "
             "mux, divider and deserialiser cells hold no resistor or capacitor, so the two tt crossings differ there "
             "only through the slicers that load them.", "",
             "| corner | devices | temperature (°C) | supply (V) | passives |", "|---|---|---|---|---|"]
    lines += [f"| {c.name} | {c.process} | {c.temperature} | {c.vdd} | ×{c.passives} |" for c in CROSSINGS]
    lines += ["", "## Results", ""]
    lines += summary(results)
    lines += ["dac_lsb.sp runs at each corner's CTLE output common mode from ctle_ac.sp, without its settling part. "
              "front_end_op.sp prints no termination resistance, so the termination's 100 Ω ± 15 % is not checked.",
              ""]
    lines += ["| block | figure | unit | limit | " + " | ".join(names) + " |",
              "|---|---|---|---|" + "---|" * len(names)]
    for figure in FIGURES:
        values = [cell(figure, results[name].get(figure.bench)) for name in names]
        limit = figure.limit.text if figure.limit else ""
        lines.append(f"| {figure.bench} | {figure.about} | {figure.unit} | {limit} | " + " | ".join(values) + " |")
    singular = {name: sum(outcome.singular for outcome in results[name].values()) for name in names}
    seconds = sum(outcome.seconds for name in names for outcome in results[name].values())
    lines += ["", "Singular-matrix warnings in the logs: " +
              ", ".join(f"{singular[name]} at {name}" for name in names) + ".",
              f"The {sum(len(results[name]) for name in names)} runs took {seconds / 60:.0f} minutes added run by "
              f"run, at most {PARALLEL_RUNS} at a time.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=Path("/tmp/crossed"), help="folder for the run folders")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "crossed_corners.md")
    parser.add_argument("--report-only", action="store_true", help="write the file from the last run in --runs")
    arguments = parser.parse_args()
    runs = arguments.runs.resolve()
    if arguments.report_only:
        results, source = load(runs)
    else:
        source = commit()
        results = run_all(runs)
        save(results, runs, source)
    arguments.out.write_text(report(results, runs, source))
    print(f"wrote {arguments.out}")
    if failures(results) or misses(results):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"crossed corners failed: {error}", file=sys.stderr)
        sys.exit(1)
