#!/usr/bin/env python3
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
FILE_LIST = ROOT / "rtl" / "files.f"
DESIGN_FILES = ("config.mk", "falrake_logic.sdc", "keep_word_clock.tcl", "slack.tcl", "pdn.tcl", "fastroute.tcl")
PLATFORM_PATH = Path("asap7") / "falrake_logic" / "base"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
FLOW_FOLDERS = ("design", "logs", "objects", "reports", "results")

# Four threads gave the same layout and figures as one, digit for digit, in 6.1 minutes of wall time against about
# 15, for 896 CPU-seconds against 849 (doc/notes/flow_run_time.md). The flow bench and the layout fault set the
# sign-off run's wall time, so the flow takes the cores that the analog benches leave free.
FLOW_THREADS = 4
MAKE_LIMIT_S = 2 * 3600
STA_LIMIT_S = 600
QUERY_LIMIT_S = 120

TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
# Both slack reports round to two decimals.
SLACK_AGREEMENT = 0.011
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# REPORT READING

def time_unit_ns(text):
    """Nanoseconds in one time unit of an OpenSTA report, from the time line of report_units."""
    found = re.findall(r"^\s*time\s+(" + NUMBER + r")?\s*([a-z]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one time line from report_units, found {len(found)}")
    scale, unit = found[0]
    if unit not in TIME_UNITS:
        raise FlowError(f"unknown time unit {unit!r}")
    return float(scale or 1) * TIME_UNITS[unit]


def sections(text, required=("setup", "hold", "worst")):
    """Lines of the timing log under each '== name' marker that slack.tcl prints."""
    parts = {}
    name = None
    for line in text.splitlines():
        marker = re.match(r"^== (\w+)\s*$", line)
        if marker:
            name = marker.group(1)
            if name in parts:
                raise FlowError(f"section {name} appears twice in the timing log")
            parts[name] = []
        elif name:
            parts[name].append(line)
    for name in required:
        if name not in parts:
            raise FlowError(f"no {name} section in the timing log")
    return parts


def path_slacks(lines):
    """Slack of every path in a report_checks section; the sign must agree with MET or VIOLATED."""
    slacks = []
    for line in lines:
        if "slack (" not in line:
            continue
        match = re.match(r"^\s*(" + NUMBER + r")\s+slack \((MET|VIOLATED)\)\s*$", line)
        if not match:
            raise FlowError(f"unreadable slack line: {line.strip()!r}")
        value = float(match.group(1))
        if (match.group(2) == "MET") != (value >= 0):
            raise FlowError(f"slack sign disagrees with its verdict: {line.strip()!r}")
        slacks.append(value)
    return slacks


def worst(values):
    return min(values)


def worst_slacks_ns(text):
    """Worst setup and hold slack in ns from the log of slack.tcl.

    The worst path of each report_checks section must agree with report_worst_slack, which covers every endpoint.
    """
    parts = sections(text)
    unit = time_unit_ns("\n".join(parts["worst"]))
    totals = {}
    for line in parts["worst"]:
        match = re.match(r"^\s*worst slack (max|min)\s+(\S+)\s*$", line)
        if match:
            if match.group(1) in totals:
                raise FlowError(f"worst slack {match.group(1)} is reported twice")
            if not re.fullmatch(NUMBER, match.group(2)):
                raise FlowError(f"worst slack {match.group(1)} is not a number: {match.group(2)!r}")
            totals[match.group(1)] = float(match.group(2))
    figures = []
    for section, kind in (("setup", "max"), ("hold", "min")):
        slacks = path_slacks(parts[section])
        if not slacks:
            raise FlowError(f"no {section} path in the timing log")
        if kind not in totals:
            raise FlowError(f"no worst slack {kind} in the timing log")
        if abs(worst(slacks) - totals[kind]) > SLACK_AGREEMENT:
            raise FlowError(f"worst {section} path {worst(slacks)} disagrees with worst slack {kind} {totals[kind]}")
        figures.append(worst(slacks) * unit)
    return tuple(figures)


def register_counts(text):
    """Register and instance counts of the routed design, and the names of registers that no clock reaches."""
    counts = {}
    unclocked = []
    for line in sections(text, ("registers",))["registers"]:
        if not line.strip():
            continue
        count = re.match(r"^(registers|clocked|instances) (\d+)$", line.strip())
        name = re.match(r"^unclocked (\S+)$", line.strip())
        if count:
            if count.group(1) in counts:
                raise FlowError(f"{count.group(1)} is counted twice in the timing log")
            counts[count.group(1)] = int(count.group(2))
        elif name:
            unclocked.append(name.group(1))
        else:
            raise FlowError(f"unreadable line among the registers: {line.strip()!r}")
    for name in ("registers", "clocked", "instances"):
        if name not in counts:
            raise FlowError(f"no {name} count in the timing log")
    if counts["registers"] == 0 or counts["instances"] < counts["registers"]:
        raise FlowError(f"{counts['registers']} registers among {counts['instances']} instances")
    if counts["registers"] - counts["clocked"] != len(unclocked):
        raise FlowError(f"{counts['registers']} registers, {counts['clocked']} clocked and {len(unclocked)} named "
                        "unclocked do not add up")
    figures = {"unclocked_registers": len(unclocked), "registers": counts["registers"],
               "instances": counts["instances"]}
    return figures, unclocked


def drc_violations(report, log):
    """Violations in the detailed router's DRC report, which must match the last count in its log."""
    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("no violation count in the detailed routing log")
    if entries != int(counts[-1]):
        raise FlowError(f"the DRC report lists {entries} violations and the routing log {counts[-1]}")
    return entries


def antenna_violations(log):
    """Net violations of the last check_antennas in a log."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    if not found:
        raise FlowError("no antenna check result in the routing log")
    return int(found[-1])


def timing_figures(figures, logs):
    """Adds the slacks of each corner's timing log and the register counts to figures.

    Both corners must count alike, and a register that neither clock reaches fails the run once its count is in.
    """
    counts = {}
    for corner, text in logs.items():
        figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = worst_slacks_ns(text)
        counts[corner], unclocked = register_counts(text)
    first, *others = counts.values()
    if any(other != first for other in others):
        raise FlowError(f"the corners count differently: {counts}")
    figures.update(first)
    if unclocked:
        raise FlowError(f"{len(unclocked)} registers have no clock of ck1g or word_clk, among them "
                        f"{', '.join(unclocked[:5])}")


# FLOW

def run_folder(argv):
    if len(argv) > 2:
        raise FlowError("usage: run.py [RUN_FOLDER]")
    chosen = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not chosen:
        raise FlowError("give a run folder on the command line or in $SIGNOFF_DIR")
    folder = Path(chosen).resolve()
    if (folder == ROOT or ROOT in folder.parents) and ROOT / "build" not in folder.parents:
        raise FlowError(f"run folder {folder} lies among the sources")
    return folder


def stage(folder):
    """Copies the configuration, constraints, hooks and RTL into folder/design."""
    design = folder / "design"
    if design.exists():
        shutil.rmtree(design)
    (design / "rtl").mkdir(parents=True)
    for name in DESIGN_FILES:
        shutil.copy2(FLOW / name, design / name)
    if not FILE_LIST.is_file():
        raise FlowError("no rtl/files.f")
    names = FILE_LIST.read_text().split()
    if not names:
        raise FlowError("rtl/files.f names no source")
    for name in names:
        source = ROOT / name
        if source.parent != ROOT / "rtl" or not source.is_file():
            raise FlowError(f"{name} in rtl/files.f is not a file in rtl/")
        shutil.copy2(source, design / "rtl" / source.name)
    shutil.copy2(FILE_LIST, design / "rtl" / "files.f")
    return design / "config.mk"


def flow_environment(folder):
    environment = dict(os.environ)
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    # Yosys's abc hangs where TMPDIR is long.
    environment["TMPDIR"] = "/tmp"
    environment["WORK_HOME"] = str(folder)
    return environment


def run_logged(command, environment, log, limit, what):
    """Runs a command with its output in log; on a time-out its whole process group is stopped."""
    with open(log, "w") as output:
        process = subprocess.Popen(command, env=environment, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{what} ran past {limit} s; see {log}") from None
    if code != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"{what} failed with code {code}; see {log}\n{tail}")


def make(config, environment, targets, log, limit):
    command = ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={config}",
               f"WORK_HOME={environment['WORK_HOME']}", f"NUM_CORES={environment['NUM_CORES']}", *targets]
    run_logged(command, environment, log, limit, f"make {' '.join(targets) or 'all'}")


def flow_variable(config, environment, name, log):
    make(config, environment, [f"print-{name}"], log, QUERY_LIMIT_S)
    found = re.findall(rf"^{name}: (.*)$", log.read_text(), re.MULTILINE)
    if len(found) != 1 or not found[0].split():
        raise FlowError(f"the flow gives no value for {name}")
    return found[0].split()


def corner_timing(folder, config, environment, corner):
    libraries = flow_variable(config, environment, CORNERS[corner], folder / f"libraries_{corner}.log")
    results = folder / "results" / PLATFORM_PATH
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    log = folder / f"slack_{corner}.log"
    environment = dict(environment, SLACK_LIBRARIES=" ".join(libraries), SLACK_RESULTS=str(results))
    command = [environment.get("OPENROAD_EXE", "openroad"), "-no_init", "-no_splash", "-threads", "1", "-exit",
               str(folder / "design" / "slack.tcl")]
    run_logged(command, environment, log, STA_LIMIT_S, f"timing at {corner}")
    return log.read_text(errors="replace")


def route_violations(folder):
    drc = folder / "reports" / PLATFORM_PATH / "5_route_drc.rpt"
    route_log = folder / "logs" / PLATFORM_PATH / "5_2_route.log"
    for path in (drc, route_log):
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name}")
    log = route_log.read_text(errors="replace")
    return drc_violations(drc.read_text(errors="replace"), log) + antenna_violations(log)


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_flow_s = {cpu_seconds():.1f}", flush=True)


def main(argv):
    figures = {}
    try:
        folder = run_folder(argv)
        folder.mkdir(parents=True, exist_ok=True)
        for name in FLOW_FOLDERS:
            shutil.rmtree(folder / name, ignore_errors=True)
        config = stage(folder)
        environment = flow_environment(folder)
        environment["NUM_CORES"] = str(FLOW_THREADS)
        make(config, environment, [], folder / "flow.log", MAKE_LIMIT_S)
        figures["route_violations"] = route_violations(folder)
        logs = {corner: corner_timing(folder, config, environment, corner) for corner in CORNERS}
        timing_figures(figures, logs)
    except FlowError as error:
        print_figures(figures)
        print(f"flow failed: {error}")
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
