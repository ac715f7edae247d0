import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

from measure import (MeasureError, align_and_compare, clock_pair, crossings, cursor_fit, dac_transfer, edges, energy_per_bit, h1_transfer,
                     kick_at_instants, kick_residual, level_room, loop_delays, phasor, pulse_cursors, pulse_difference, quiet_level,
                     regeneration_sensitivity, sample, sampling_error, saturation_margins, selected_eye, slicer_memory, supply_tone,
                     tap2_edge_settling, tap2_local_step, tap2_settling, tap2_transfer, edge_charge, threshold_fit,
                     word_stream, main_cursor_peak)
from model import lane as model
from model.prbs import prbs7

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
TX_SWING = 0.4
TX_START = 50e-12
SETTLING_BITS = 18
COMPARED_BITS = 127
LATENCY_BITS = 24
PACKAGE_R = 0.5
PACKAGE_L = 1e-9
DECAP = 100e-12
TONE_TARGET = 0.012
SENSITIVITY = 0.003
ERROR_FIT_LSB = 10
ERROR_CHECK_LEAD = 4e-12
CODE_BITS = 8
CODE_CENTRE = 1 << (CODE_BITS - 1)
KICK_BITS = 48
# Flight time left in the transient decks' channel; the receiver is settled 0.25 ns after time zero
FLIGHT_KEPT = 0.75e-9
# The pulse runs' quiet line is taken as settled from here on
QUIET_SETTLED = 1e-9
# The clock path run's currents and edges, from here to its end 16 bits later; the current is within 0.5 % of its
# value 0.5 ns later
CLOCK_SETTLED = 0.8e-9
WORD = 32 * UI
SLICERS = ("ep", "em", "op", "om", "err")
# The DAC's settling bound, for the lane bench, which does not measure it
DAC_SETTLE_BOUND_NS = 20.0
# A 200 ohm short across the 100 ohm termination leaves this much of a sending line at the CTLE
CAL_SHORT_FRACTION = 0.8
TAP1_SPAN = 40
LOG10_HALF = math.log10(0.5)
# Reset values of the sequencer's HOLD_SHIFT and DAC_WAIT registers, the words the logic waits besides DAC_WAIT
# for its own pins and deserialiser, and the RTL deserialiser's way from the ck1g edge that takes a group to its word
HOLD_SHIFT = 22
HOLD_WORDS = 1 << HOLD_SHIFT
DAC_WAIT_WORDS = 10
LOGIC_LATENCY_WORDS = 4
RTL_LATENCY = 5 * 500e-12
# The clocked pulse runs this many UI past its peak, where its tail is below a tenth of an LSB at every corner
PULSE_POST = 40
# Slack that the tap-1 loop keeps: a decision that reaches the mux later than one UI less the mux and this slack is
# counted as lost
TAP1_SLACK = 6e-12
TCQ_INPUTS = (1e-3, 10e-3)
THRESHOLD = re.compile(r"^threshold at code (\d+): ([-+0-9.eE]+) mV$", re.M)
HEADROOM = re.compile(r"^headroom ([-+0-9.eE]+) (\w+) ([-+0-9.eE]+) ([-+0-9.eE]+)$", re.M)
HEADROOM_VTT = re.compile(r"^headroom_vtt ([-+0-9.eE]+) ([-+0-9.eE]+)$", re.M)
# Differential input of ctle_headroom.sp at its extremes and at rest
HEADROOM_INPUTS_MV = (-400.0, 0.0, 400.0)
TAILS = ("tail_p", "tail_n")
PAIRS = ("pair_p", "pair_n")
# Figures of ctle_ac.sp
CTLE_FIGURES = ("ctle_boost_db", "ctle_dc_db", "ctle_vocm_mv", "ctle_gain_8g_db", "ctle_noise_out_mv",
                "slicer_noise_in_mv")
# Figures of mux_delay.sp
MUX_FIGURES = ["mux_delay_ps", "mux_select_ps", "mux_latest_select_ps", "mux_setup_ps"]
# Decision histories and timing figures of slicer_memory.sp
MEMORY_HISTORIES = ("opposite", "alternating", "repeated", "pairs_1mv", "pairs_2mv", "alternating_1mv")
MEMORY_TIMING = ["slicer_repeat_wrong_1mv", "slicer_repeat_wrong_10mv", "slicer_history_wrong", "slicer_tcq_1mv_ps",
                 "slicer_tcq_10mv_ps", "slicer_tcq_1mv_repeat_ps", "slicer_tcq_10mv_repeat_ps"]
# Tap-2 bench: every run gives each phase's decision for each clock period, and a decision changes
# TAP2_DECISION_DELAY after its own slicer clock edge. Runs start with both decisions low and end with both high,
# which gives the term's two levels. The run at code 8 with the negative sign raises de in period 5 and do in period
# 11, so that between them the term turns over at every edge on decisions a period old (step and residue). The run
# at code 63 follows TAP2_PATTERN (settling, turn, range, energy and the load on de), and a still run at code 0
# gives the slicers' own kick, which the others subtract.
TAP2_MAGNITUDE_BITS = 6
TAP2_FULL = (1 << TAP2_MAGNITUDE_BITS) - 1
TAP2_LOW = 8
TAP2_CLOCK = 20e-12
TAP2_PERIODS = 15
TAP2_STOP = TAP2_CLOCK + TAP2_PERIODS * CLOCK_PERIOD
# The lane's slowest tap-1 change with room to spare: the lane bench measures its own slowest change at every corner
# and wire load and prints what is left of this delay (tap2_decision_margin_ps). The latest change that the tap-1
# budget allows, one UI less 6 ps, leaves the CTLE output too little time to settle within 45 ps
# (doc/notes/tap2_selection.md).
TAP2_DECISION_DELAY = 40e-12
# Slicer clock edges come about this long after the clock sources start a period. The pattern sources change half
# a phase away from the delayed edges, so the figure need not be exact.
TAP2_BUFFER = 20e-12
# Bits of the code-63 run in time order, even bits at even places. After ten zeros the term turns over on decisions
# a period old at bits 11 to 14 and on decisions that have just changed at bits 10, 17, 19, 22 and 24, and it holds
# on decisions that have just changed at bits 15, 18, 20, 23 and 25, where the stale bit shows as a glitch.
TAP2_PATTERN = (0,) * 10 + (1, 0, 1, 0, 1, 1, 1, 0, 0, 1, 1, 1, 0, 0, 1, 1) + (1,) * 4
TAP2_TIMED_BITS = range(10, 26)
TAP2_TURNING_BITS = range(11, 15)
TAP2_STEP_EVEN = (0,) * 5 + (1,) * (TAP2_PERIODS - 5)
TAP2_STEP_ODD = (0,) * 11 + (1,) * (TAP2_PERIODS - 11)
TAP2_FIRST_LEVEL = (0.5e-9, TAP2_CLOCK + 5 * CLOCK_PERIOD)
TAP2_TURNING = (TAP2_CLOCK + 6 * CLOCK_PERIOD, TAP2_CLOCK + 11 * CLOCK_PERIOD + UI / 2)
TAP2_LAST_LEVEL = (TAP2_STOP - 150e-12, TAP2_STOP - 20e-12)
TAP2_SOURCE_EDGE = 10e-12
# Window of the charge into de around its first rise, whose edge is the delayed slicer clock's
TAP2_LOAD_WINDOW = (-25e-12, 35e-12)
# Codes at which tap2_transfer.sp gives the term that the model interpolates between, each taken with its two
# neighbours for the step there
TAP2_TRANSFER_CODES = (1, 8, 16, 32, 48, 63)
TAP2_TERM = re.compile(r"^tap2_term (-?\d+) ([-+0-9.eE]+)\s*$", re.M)
LEVELS = ["front_end.sp", "ctle_load.sp", "half_slice.sp", "deser.sp", "lane.sp"]
LIMITS = ROOT / "signoff" / "falrake.limits.toml"
# Settings of the CTLE's boost register; 0 is the setting for the specification's channel
BOOST_SETTINGS = range(4)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SINGULAR = re.compile(r"singular matrix", re.I)
# Source stepping for the lane's operating point, tried in turn: ngspice's own, then fixed step counts. Each has
# failed at one place or another (doc/notes/lane_latch_operating_point.md).
LANE_SOURCE_STEPS = (None, 20, 40, 10)
OPERATING_POINT_FAILED = re.compile(r"operating point could not be simulated", re.I)
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"could not find a valid modelname|unable to open", re.I | re.M)


class BenchError(RuntimeError):
    pass


class Corner:
    def __init__(self, boost=0):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.cscale = float(os.environ["SIGNOFF_CSCALE"])
            self.wire = float(os.environ["SIGNOFF_WIRE"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise BenchError(f"the corner script runs under signoff, and {missing} is not set") from None
        if boost not in BOOST_SETTINGS:
            raise BenchError(f"code_boost is one of {list(BOOST_SETTINGS)}, got {boost!r}")
        self.boost = boost
        self.cpu = {}
        self.singular = 0
        self.processes = []
        self.channel = ROOT / "build" / "channel"
        loss = os.environ.get("SIGNOFF_LOSS_DB")
        if loss is not None:
            self.channel = build_channel(loss, self.folder / "channel")

    # NGSPICE RUNS

    def prepare(self, deck, name, stimulus="", extra=(), boost=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(self.header, folder / "header.spice")
        shutil.copy(self.netlist, folder / "cells.spice")
        levels = [f'.include "{ROOT / "netlist" / level}"' for level in LEVELS]
        levels.append(f'.include "{self.channel / "channel.sp"}"')
        (folder / "levels.spice").write_text("\n".join(levels) + "\n")
        (folder / "stimulus.spice").write_text(stimulus)
        (folder / "boost.spice").write_text(f".param code_boost={self.boost if boost is None else boost}\n")
        for path in extra:
            shutil.copy(path, folder / Path(path).name)
        shutil.copy(ROOT / "bench" / deck, folder / deck)
        shutil.copy(ROOT / "bench" / "lane_start.sp", folder / "lane_start.sp")
        return folder

    def start(self, deck, name, stimulus="", extra=(), boost=None):
        folder = self.prepare(deck, name, stimulus, extra, boost)
        log = open(folder / "run.log", "w")
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        self.processes.append(process)
        return name, folder, process, log

    def finish(self, started):
        name, folder, process, log = started
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        process.wait()
        log.close()
        self.cpu[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        text = (folder / "run.log").read_text(errors="replace")
        self.singular += len(SINGULAR.findall(text))
        problem = FAILURE.search(text)
        if process.returncode != 0 or problem:
            cause = problem[0] if problem else f"exit code {process.returncode}"
            raise BenchError(f"ngspice run {name} failed ({cause}); see {folder / 'run.log'}")
        return folder, text

    def run(self, deck, name, stimulus="", extra=()):
        return self.finish(self.start(deck, name, stimulus, extra))

    def stop(self):
        """Kills the runs still going after a failure, so that none outlives the bench."""
        for process in self.processes:
            if process.poll() is None:
                process.kill()
                process.wait()


def corner_wires(limits=LIMITS):
    """Each corner's own wire load in the limits, before any row's variation."""
    try:
        data = tomllib.loads(Path(limits).read_text())
        return {corner["name"]: float(corner.get("params", {}).get("wire", 1)) for corner in data["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise BenchError(f"cannot read the corners of {limits} ({error!r})") from None


def blocks_places(limits=LIMITS):
    """Corners and wire loads at which the sign-off run holds a blocks bench, from the rows of the limits."""
    wires = corner_wires(limits)
    try:
        data = tomllib.loads(Path(limits).read_text())
        places = set()
        for row in data.get("spec", []):
            if not row["figure"].startswith("blocks."):
                continue
            chosen = row.get("at", {}).get("wire")
            for name in row.get("corners", list(wires)):
                loads = chosen if isinstance(chosen, list) else [wires[name] if chosen is None else chosen]
                places.update((name, float(load)) for load in loads)
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise BenchError(f"cannot tell from {limits} where the blocks bench runs ({error!r})") from None
    return places


def figures(text, wanted):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"a deck printed no {', '.join(missing)}")
    return found


def table(path):
    data = np.loadtxt(path, skiprows=1)
    names = path.read_text().split("\n", 1)[0].split()
    if data.ndim != 2 or len(names) != data.shape[1]:
        raise BenchError(f"{path} is not a table of {len(names)} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


# STIMULUS

def transmitter(bits, start):
    """PWL lines for both legs: zero differential until the first edge, 20 ps edges centred on the bit boundaries."""
    symbols = 2 * np.asarray(bits) - 1
    points = [(0.0, 0.0), (start - 10e-12, 0.0), (start + 10e-12, TX_SWING * symbols[0])]
    for index in range(1, len(symbols)):
        if symbols[index] != symbols[index - 1]:
            edge = start + index * UI
            points += [(edge - 10e-12, TX_SWING * symbols[index - 1]), (edge + 10e-12, TX_SWING * symbols[index])]
    text = " ".join(f"{time:.4e} {volts:.4f}" for time, volts in points)
    negative = " ".join(f"{time:.4e} {-volts:.4f}" for time, volts in points)
    return f"vtxp txp 0 pwl({text})\nvtxn txn 0 pwl({negative})\n"


def single_bit(start):
    """One bit of the full swing on a line at rest, for the pulse response."""
    points = [(0.0, 0.0), (start - 10e-12, 0.0), (start + 10e-12, TX_SWING), (start + UI - 10e-12, TX_SWING),
              (start + UI + 10e-12, 0.0)]
    text = " ".join(f"{time:.4e} {volts:.4f}" for time, volts in points)
    negative = " ".join(f"{time:.4e} {-volts:.4f}" for time, volts in points)
    return f"vtxp txp 0 pwl({text})\nvtxn txn 0 pwl({negative})\n"


def code_sources(codes):
    """Static code levels, tied to the logic's supply or ground through 1 kohm, as its output drivers would hold them.

    With 1 ohm ties the operating point of the whole lane failed at ff, with ngspice naming a code node.
    """
    lines = []
    for name in ("ep", "em", "op", "om", "err"):
        for bit in range(CODE_BITS):
            level = "logic" if (codes[name] >> bit) & 1 else "0"
            lines.append(f"r{name}{bit} {name}{bit} {level} 1k")
    magnitude, sign = tap2_pins(codes.get("tap2", 0))
    for bit in range(TAP2_MAGNITUDE_BITS):
        lines.append(f"rtap{bit} tap{bit} {'logic' if (magnitude >> bit) & 1 else '0'} 1k")
    lines.append(f"rtap{TAP2_MAGNITUDE_BITS} tap{TAP2_MAGNITUDE_BITS} {'logic' if sign else '0'} 1k")
    lines += [f"r{pin} {pin} 0 1k" for pin in ("force_even", "force_odd", "value_even", "value_odd")]
    return "\n".join(lines) + "\n"


def tap2_pins(code):
    """Magnitude and sign bit of a signed tap-2 code; the sign bit is set for a negative code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or abs(code) > TAP2_FULL:
        raise BenchError(f"a tap-2 code is a whole number within +-{TAP2_FULL}, got {code!r}")
    return abs(int(code)), int(code < 0)


def data_codes(h1, level, transfer):
    """Codes whose measured thresholds lie nearest +h1 and -h1 for the data slicers and the level for the error slicer."""
    codes, thresholds = transfer
    code = lambda volts: int(round(float(np.interp(volts, thresholds, codes))))
    return {"ep": code(h1), "em": code(-h1), "op": code(h1), "om": code(-h1), "err": code(level)}


def threshold(code, transfer):
    codes, thresholds = transfer
    return float(np.interp(code, codes, thresholds))


def build_channel(loss_db, folder):
    """The project's board trace sized for loss_db at 8 GHz, built in the run's own folder."""
    try:
        loss = float(loss_db)
    except ValueError:
        raise BenchError(f"SIGNOFF_LOSS_DB is not a number: {loss_db!r}") from None
    folder.mkdir(parents=True, exist_ok=True)
    run = subprocess.run([sys.executable, str(ROOT / "model" / "channel.py"), "--loss-db", f"{loss}", "--out",
                          str(folder)], capture_output=True, text=True)
    if run.returncode != 0 or not (folder / "channel.sp").is_file():
        raise BenchError(f"the channel for {loss} dB could not be built: {run.stderr.strip()[-300:]}")
    return folder


def channel_delay(corner):
    try:
        return 1e-12 * json.loads((corner.channel / "channel.json").read_text())["delay_ps"]
    except (OSError, KeyError, ValueError) as error:
        raise BenchError(f"the channel has not been built: {error}") from None


def flight(delay):
    """Delay of the channel's lossless T line in the transient decks: the trace's own, less whole clock periods.

    No bit reaches the receiver during the flight, so the decks cut it to about FLIGHT_KEPT. Whole periods keep every
    bit on the same clock phase. The far pad's echo then returns 30 bits earlier, and the single-bit pulse changes
    by under 0.15 mV at ss.
    """
    periods = math.floor((delay - FLIGHT_KEPT) / CLOCK_PERIOD)
    return delay - max(periods, 0) * CLOCK_PERIOD


def resonance(corner):
    return 1 / (2 * math.pi * math.sqrt(PACKAGE_L * DECAP * corner.cscale))


def tone_steady_state(corner, current, frequency):
    """Source amplitude and phase, and the die voltage at time zero, for the package at its sinusoidal steady state."""
    omega = 2 * math.pi * frequency
    load = 1 / (1j * omega * DECAP * corner.cscale + current / corner.vdd)
    total = PACKAGE_R + 1j * omega * PACKAGE_L + load
    amplitude = TONE_TARGET * abs(total) / abs(load)
    # Inductor voltage's AC part is zero at time zero, so the forced die voltage and the DC path agree.
    phase = math.pi / 2 + np.angle(total)
    inductor = amplitude * np.exp(1j * phase) / total
    die = corner.vdd - PACKAGE_R * current + (inductor * load).imag
    return amplitude, math.degrees(phase), die


# TAP 2

def _pwl_steps(node, initial, changes):
    """A PWL source in logic levels that starts at initial and steps to each (time, level) with a short edge."""
    points, level = [(0.0, initial)], initial
    for time, new in changes:
        if new != level:
            points += [(time - TAP2_SOURCE_EDGE / 2, level), (time + TAP2_SOURCE_EDGE / 2, new)]
            level = new
    return f"v{node} {node} 0 pwl(" + " ".join(f"{time:.4e} {value}" for time, value in points) + ")\n"


def tap2_phase(name, decisions, clock_offset):
    """Pattern sources of one phase for tap2.sp, whose delayed clock passes decisions[k] in clock period k.

    The held source takes each decision half a phase after the delayed rise that passes it, and the next source takes
    it half a phase before that rise, so neither moves while the delayed clock does.
    """
    if len(decisions) != TAP2_PERIODS or any(bit not in (0, 1) for bit in decisions):
        raise BenchError(f"a tap-2 phase needs {TAP2_PERIODS} decisions of 0 or 1, got {decisions!r}")
    rises = TAP2_CLOCK + TAP2_BUFFER + clock_offset + TAP2_DECISION_DELAY + CLOCK_PERIOD * np.arange(TAP2_PERIODS)
    held = [(rise + UI / 2, bit) for rise, bit in zip(rises, decisions)]
    following = [(rise - UI / 2, bit) for rise, bit in zip(rises[1:], decisions[1:])]
    return (_pwl_steps(f"{name}_held", decisions[0], held) + _pwl_steps(f"{name}_next", decisions[0], following))


def tap2_stimulus(magnitude, sign, even, odd):
    """Code, decision timing and both phases' decisions for tap2.sp."""
    return (f".param clock_delay={TAP2_CLOCK:.4e} stop_time={TAP2_STOP:.4e} code_magnitude={magnitude} "
            f"code_sign={sign} decision_delay={TAP2_DECISION_DELAY:.4e}\n" +
            tap2_phase("even", even, 0.0) + tap2_phase("odd", odd, UI))


def tap2_start(corner, full=True):
    """The tap-2 runs: the low code, the still selection and the transfer always, the full code and the aperture for
    a blocks bench."""
    still = (0,) * TAP2_PERIODS
    runs = {"low": corner.start("tap2.sp", "tap2_low", tap2_stimulus(TAP2_LOW, 1, TAP2_STEP_EVEN, TAP2_STEP_ODD)),
            "still": corner.start("tap2.sp", "tap2_still", tap2_stimulus(0, 0, still, still)),
            "transfer": tap2_transfer_start(corner, tap2_neighbourhood(TAP2_TRANSFER_CODES))}
    if full:
        runs["full"] = corner.start("tap2.sp", "tap2_full",
                                    tap2_stimulus(TAP2_FULL, 0, TAP2_PATTERN[0::2], TAP2_PATTERN[1::2]))
        runs["aperture"] = corner.start("tap2_aperture.sp", "tap2_aperture")
        runs["cap"] = corner.start("tap2_cap.sp", "tap2_cap")
    return runs


def tap2_neighbourhood(codes):
    """The codes with their neighbours, within 0 and the full code."""
    return sorted({near for code in codes for near in (code - 1, code, code + 1) if 0 <= near <= TAP2_FULL})


def tap2_transfer_start(corner, codes, name="tap2_transfer"):
    """tap2_transfer.sp at the given signed codes."""
    codes = tuple(codes)
    for code in codes:
        tap2_pins(code)
    if not codes:
        raise BenchError("tap2_transfer.sp needs a code to run at")
    stimulus = ".control\nset tap2_codes = ( " + " ".join(str(int(code)) for code in codes) + " )\n.endc\n"
    return corner.start("tap2_transfer.sp", name, stimulus), codes


def tap2_transfer_read(corner, started):
    """Term of tap 2 in volts at each code of a tap2_transfer.sp run, positive at a positive code."""
    run, codes = started
    _, text = corner.finish(run)
    found = [(int(code), 1e-3 * float(millivolts)) for code, millivolts in TAP2_TERM.findall(text)]
    terms = dict(found)
    if len(found) != len(codes) or sorted(terms) != sorted(codes):
        raise BenchError(f"tap2_transfer.sp gave terms at codes {[code for code, _ in found]} against {list(codes)}")
    if not all(math.isfinite(term) for term in terms.values()):
        raise BenchError("tap2_transfer.sp gave a term that is not a number")
    return terms


def tap2_transfer_figures(values, terms):
    """Term and step of tap 2 at each code of the transfer.

    The figures are those of the positive sign. The deck's levels at a negative code are those of its magnitude with
    the decision turned, since the sign only swaps which decision turns the pair, so the other sign would repeat them.
    """
    try:
        for code in TAP2_TRANSFER_CODES:
            values[f"tap2_term_{code}_mv"] = 1e3 * terms[code]
            values[f"tap2_step_at_{code}_mv"] = 1e3 * tap2_local_step(terms, code)
    except (KeyError, MeasureError) as error:
        raise BenchError(f"tap2_transfer.sp: {error}") from None
    tap2_measured_transfer(values)


def tap2_measured_transfer(values):
    """The checked transfer of tap 2 from the terms printed at its codes."""
    try:
        codes, terms = tap2_transfer([(code, 1e-3 * values[f"tap2_term_{code}_mv"]) for code in TAP2_TRANSFER_CODES])
    except KeyError as missing:
        raise BenchError(f"the tap-2 bench gave no {missing}") from None
    except MeasureError as error:
        raise BenchError(f"tap2_transfer.sp: {error}") from None
    return codes.tolist(), terms.tolist()


def tap2_trained_start(corner, code, name="tap2_trained"):
    """tap2_transfer.sp at the magnitude of a trained code and its neighbours."""
    magnitude, _ = tap2_pins(code)
    return tap2_transfer_start(corner, tap2_neighbourhood([magnitude]), name)


def tap2_trained_read(corner, values, started, code):
    """Term of tap 2 measured at a trained code against the one interpolated from the transfer, in steps at that code.

    The magnitude stands for both signs, as in tap2_transfer_figures.
    """
    magnitude, _ = tap2_pins(code)
    terms = tap2_transfer_read(corner, started)
    try:
        step = tap2_local_step(terms, magnitude)
        interpolated = float(model.tap2_weights(tap2_measured_transfer(values), [magnitude])[0])
        measured = terms[magnitude]
    except (KeyError, MeasureError) as error:
        raise BenchError(f"tap2_transfer.sp at code {code}: {error}") from None
    values["tap2_term_trained_mv"] = 1e3 * measured
    values["tap2_term_interp_mv"] = 1e3 * interpolated
    values["tap2_step_trained_mv"] = 1e3 * step
    values["tap2_term_interp_error_lsb"] = (interpolated - measured) / step


def _window_mean(times, values, window):
    chosen = (times > window[0]) & (times < window[1])
    if not np.any(chosen):
        raise BenchError("tap2.sp ended before one of its windows")
    return float(np.mean(values[chosen]))


def _tap2_turning(corner, values, trace, term, first, last):
    """Settling, half-swing time and residue of the term over the edges at which the selection turns it over."""
    times = trace["time"]
    half = corner.vdd / 2
    pins = np.sort(np.concatenate([edges(times, trace["v(ckp)"], half)[0], edges(times, trace["v(ckn)"], half)[0]]))
    slicer = np.sort(np.concatenate([edges(times, trace["v(cke)"], half)[0], edges(times, trace["v(cko)"], half)[0]]))
    turning = slicer[(slicer > TAP2_TURNING[0]) & (slicer < TAP2_TURNING[1])]
    buffer = float(np.mean([slicer[slicer > pin][0] - pin for pin in pins if np.any(slicer > pin)]))
    instant_delay = 1e-12 * values["slicer_aperture_ps"] - buffer
    try:
        return tap2_settling(times, term, turning, max(first, last), min(first, last), UI, instant_delay)
    except MeasureError as error:
        raise BenchError(f"tap2.sp: {error}") from None


def tap2_openings(times, even_clock, odd_clock, level, bits):
    """The slicer clock edge that opens the selection to each bit: cko of period k for bit 2k, cke of period k + 1
    for bit 2k + 1."""
    periods = {}
    for clock, offset, name in ((even_clock, 0.0, "cke"), (odd_clock, UI, "cko")):
        rises = edges(times, clock, level)[0]
        index = np.round((rises - TAP2_CLOCK - TAP2_BUFFER - offset) / CLOCK_PERIOD).astype(int)
        if index.size != np.unique(index).size:
            raise BenchError(f"tap2.sp: {name} rises twice in one clock period")
        periods[name] = dict(zip(index.tolist(), rises.tolist()))
    try:
        return np.array([periods["cko"][bit // 2] if bit % 2 == 0 else periods["cke"][bit // 2 + 1] for bit in bits])
    except KeyError:
        raise BenchError("tap2.sp: a clock edge that opens the selection is missing") from None


def tap2_read(corner, values, runs):
    """Transfer, step, range, settling, turn against the aperture, energy and the load on de of tap 2.

    A selected 1 subtracts the term, so the level before de rises is the positive one at a positive code. The
    residue comes from the run at code 8, nearer the codes that training finds, on decisions a period old, as most of
    the lane's are.
    """
    tap2_transfer_figures(values, tap2_transfer_read(corner, runs["transfer"]))

    traces, term = {}, {}
    for name in ("low", "still", "full"):
        if name in runs:
            folder, _ = corner.finish(runs[name])
            traces[name] = table(folder / "tap2.txt")
    still = traces["still"]
    for name in traces:
        trace = traces[name]
        kick = np.interp(trace["time"], still["time"], still["v(outp)"] - still["v(outn)"])
        term[name] = trace["v(outp)"] - trace["v(outn)"] - kick

    # Step at code 8 with the negative sign, and the residue at the next instant
    low = traces["low"]
    low_first = _window_mean(low["time"], term["low"], TAP2_FIRST_LEVEL)
    low_last = _window_mean(low["time"], term["low"], TAP2_LAST_LEVEL)
    values["tap2_step_mv"] = 1e3 * (low_last - low_first) / 2 / TAP2_LOW
    if values["tap2_step_mv"] <= 0:
        raise BenchError("tap 2 adds its term with the wrong sign at a negative code (tap2.sp)")
    _, _, residue = _tap2_turning(corner, values, low, term["low"], low_first, low_last)
    values["tap2_residue_pct"] = 100 * residue
    if "full" not in traces:
        return

    # Range at code 63
    full = traces["full"]
    times = full["time"]
    half = corner.vdd / 2
    first = _window_mean(times, term["full"], TAP2_FIRST_LEVEL)
    last = _window_mean(times, term["full"], TAP2_LAST_LEVEL)
    values["tap2_range_mv"] = 1e3 * (first - last) / 2
    if values["tap2_range_mv"] <= 0:
        raise BenchError("tap 2 adds its term with the wrong sign (tap2.sp)")
    values["tap2_full_step_mv"] = values["tap2_range_mv"] / TAP2_FULL

    # Decisions at their delay after their own clock edges
    try:
        delays = np.concatenate([loop_delays(times, full[clock], full[data], half, TAP2_FIRST_LEVEL[1], TAP2_STOP,
                                             CLOCK_PERIOD)
                                 for clock, data in (("v(cke)", "v(de)"), ("v(cko)", "v(do)"))])
    except MeasureError as error:
        raise BenchError(f"tap2.sp: {error}") from None
    if np.max(np.abs(delays - TAP2_DECISION_DELAY)) > 0.5e-12:
        raise BenchError(f"tap2.sp: a decision changed {1e12 * delays.min():.1f} to {1e12 * delays.max():.1f} ps "
                         f"after its clock edge against {1e12 * TAP2_DECISION_DELAY:.1f}")
    values["tap2_decision_delay_ps"] = 1e12 * delays.min()

    # Settling after every edge of the pattern, and the turn against the slicer's aperture
    # Each edge is watched until the next one starts: the selection's gates begin to conduct as the slicer clock
    # passes a fifth of the supply, some ps before it reaches half, and the slicer clock edge takes 11 to 15 ps.
    openings = tap2_openings(times, full["v(cke)"], full["v(cko)"], half, TAP2_TIMED_BITS)
    starts = tap2_openings(times, full["v(cke)"], full["v(cko)"], corner.vdd / 5, TAP2_TIMED_BITS)
    stops = np.append(starts[1:], starts[-1] + UI)
    bits = TAP2_PATTERN[TAP2_TIMED_BITS[0] - 1:TAP2_TIMED_BITS[-1] + 1]
    try:
        settle, turn = tap2_edge_settling(times, term["full"], openings, bits, (first, last), UI, stops=stops)
    except MeasureError as error:
        raise BenchError(f"tap2.sp: {error}") from None
    unchanged = np.array([TAP2_PATTERN[bit] == TAP2_PATTERN[bit - 2] for bit in TAP2_TIMED_BITS])
    values["tap2_settle_ps"] = 1e12 * settle.max()
    values["tap2_settle_still_ps"] = 1e12 * settle[unchanged].max()
    values["tap2_turn_ps"] = 1e12 * np.nanmin(turn)
    own_figures(corner, values, runs["aperture"], ["slicer_aperture_end_ps"])
    own_figures(corner, values, runs["cap"], ["tap2_output_cap_ff", "tap2_output_cap_full_ff"])
    values["tap2_aperture_margin_ps"] = values["tap2_turn_ps"] - values["slicer_aperture_end_ps"]

    # Energy while the selection turns over at every edge at code 63, against the still run at code 0
    start = tap2_openings(times, full["v(cke)"], full["v(cko)"], half, TAP2_TURNING_BITS)[0]
    drawn = {name: energy_per_bit(traces[name]["time"], np.full(traces[name]["time"].size, corner.vdd),
                                  -traces[name]["i(vsupply)"], start, len(TAP2_TURNING_BITS), UI)
             for name in ("full", "still")}
    values["tap2_energy_pj_per_bit"] = 1e12 * (drawn["full"] - drawn["still"])

    # Load on de, from the charge through its sense over its first rise
    rise = edges(times, full["v(de)"], half)[0]
    if rise.size == 0:
        raise BenchError("tap2.sp: de never rises")
    values["tap2_de_load_ff"] = 1e15 * edge_charge(times, full["i(vsense_de)"], rise[0] + TAP2_LOAD_WINDOW[0],
                                                   rise[0] + TAP2_LOAD_WINDOW[1]) / corner.vdd


# BLOCKS

def pulse_start(corner, name, bits_stimulus, codes, clocked, edge, stop):
    stimulus = (bits_stimulus + code_sources(codes) + f".param flight={flight(channel_delay(corner)):.10e}\n" +
                f".param clocked={clocked} clock_delay={edge:.5e} reset_end=300p stop_time={stop:.5e}\n")
    return corner.start("pulse.sp", name, stimulus)


def pulse_read(corner, started):
    folder, _ = corner.finish(started)
    trace = table(folder / "pulse.txt")
    return trace["time"], trace["v(outp)"] - trace["v(outn)"], trace["v(ckp)"]


def quiet_line():
    return "vtxp txp 0 0\nvtxn txn 0 0\n"


def tap2_zero_forcing(values, h2):
    """Tap-2 code whose term cancels h2 at the measured transfer and residue, within the tap's range."""
    try:
        scale = 1 - tap2_residue(values)
    except KeyError as missing:
        raise BenchError(f"the tap-2 bench gave no {missing}") from None
    if not (math.isfinite(h2) and math.isfinite(scale) and scale > 0):
        raise BenchError(f"no tap-2 code cancels h2 of {h2!r} V with a residue of {1 - scale!r}")
    return int(np.clip(round(model.tap2_code(tap2_measured_transfer(values), h2 / scale)), -TAP2_FULL, TAP2_FULL))


def tap2_weight(values, code):
    """Term of tap 2 at a signed code in volts, from the measured transfer."""
    return float(model.tap2_weights(tap2_measured_transfer(values), [code])[0])


def tap2_held_term(values, code):
    """Term that tap 2 adds to the CTLE output at a code with both decisions held low: a selected 1 subtracts the
    term at a positive code, so a held 0 adds it."""
    return tap2_weight(values, code)


def tap2_figure(name):
    """Name of a CTLE figure taken with tap 2 at the clocked pulse's code: ctle_boost_db gives ctle_boost_tap2_db."""
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_tap2_{unit}"


def clocked_start(corner, codes, code, edge, stop, suffix, ac=True):
    """The clocked pulse's two runs, and the CTLE's response where the code is not 0, with tap 2's tail at the code
    and its decisions held.

    Held decisions make the tap's term a constant that the quiet run carries too, so the pulse keeps the channel's
    h2 while the common-mode loop draws the tap's current from the CTLE's tails as in the lane.
    """
    held = dict(codes, tap2=code)
    runs = {"bit": pulse_start(corner, f"pulse_bit{suffix}", single_bit(TX_START), held, 1, edge, stop),
            "quiet": pulse_start(corner, f"pulse_quiet{suffix}", quiet_line(), held, 1, edge, stop)}
    if ac and code:
        magnitude, sign = tap2_pins(code)
        runs["ctle"] = corner.start("ctle_ac.sp", f"ctle_ac_tap2{suffix}",
                                    f".param code_magnitude={magnitude} code_sign={sign}\n")
    return runs


def clocked_read(corner, values, runs, code, edge, target, to_sample, transfer):
    """Clocked pulse, its figures at the sampling instant, the quiet line's offset and the CTLE's figures at the code.

    The clock of the runs comes from the source's edge, so the instant lands a fraction of a ps from the target;
    the clock moves by that much for everything after these runs, which changes the pulse by far less.
    """
    if "ctle" in runs:
        _, text = corner.finish(runs["ctle"])
        ctle = figures(text, CTLE_FIGURES)
    else:
        ctle = values
    values.update({tap2_figure(name): ctle[name] for name in CTLE_FIGURES})
    times, with_bit, clock = pulse_read(corner, runs["bit"])
    quiet_times, quiet, _ = pulse_read(corner, runs["quiet"])
    response = pulse_difference(times, with_bit, quiet_times, quiet)
    cursors = pulse_cursors(times, response, TX_START, UI)
    instants = sampling_instants(times, clock, corner.vdd / 2, to_sample, 1e-12 * values["ckbuf_skew_ps"])
    instant = float(instants[np.argmin(np.abs(instants - target))])
    late = instant - target
    edge = (edge - late) % CLOCK_PERIOD
    instant -= late

    pulse = model.Pulse(times, response, TX_START, UI)
    h = pulse.cursors(instant, pre=1, post=2)
    values.update({"pulse_h0_mv": 1e3 * h[1], "pulse_h1_mv": 1e3 * h[2], "pulse_pre1_mv": 1e3 * h[0],
                   "pulse_h2_mv": 1e3 * h[3], "pulse_peak_ps": 1e12 * cursors["peak_time"],
                   "pulse_sample_ps": 1e12 * (instant - TX_START)})
    tail = pulse.cursors(instant)[-model.TAIL_FIT:]
    values["pulse_post_cursors"] = pulse.post_count(instant)
    values["pulse_tail_lsb"] = float(np.abs(tail).max()) / (1e-3 * values["dac_lsb_mv"])

    # h1 through the error slicer's codes, applied to the data slicers
    # A level beyond the DAC's reach leaves no h1 transfer to print. The bench goes on, so that training and the
    # rates report the failure instead of a stopped bench.
    # The logic takes its levels on samples whose next bit repeats their own, so each level carries the pre-cursor
    room = level_room(*transfer, h[1] + h[0], h[2])
    values["error_level_room_mv"] = 1e3 * room
    if room >= 0:
        values["h1_transfer_lsb"] = h1_transfer(*transfer, h[1] + h[0], h[2], 1e-3 * values["dac_lsb_mv"], CODE_CENTRE)

    # Quiet-line level at the sampling instants: the CTLE's output offset and the steady part of the kick, which no
    # trim removes until training runs, less the held tap's constant term
    settled = instants[(instants > QUIET_SETTLED) & (instants < quiet_times[-1])]
    offset = quiet_level(quiet_times, quiet, settled) - tap2_held_term(values, code)
    values["quiet_offset_mv"] = 1e3 * offset
    return pulse, instant, edge, offset, (quiet_times, quiet, settled)


def reference_figures(corner, values, runs, instant, quiet_run):
    """h0 and h1 of the clocked pulse at tap-2 code 0 at the same instant, and the held tap's term on the quiet line.

    Without runs the clocked pulse is at code 0 already.
    """
    if runs is None:
        values["pulse_h0_code0_mv"] = values["pulse_h0_mv"]
        values["pulse_h1_code0_mv"] = values["pulse_h1_mv"]
        return
    times, with_bit, _ = pulse_read(corner, runs["bit"])
    quiet_times, quiet, _ = pulse_read(corner, runs["quiet"])
    response = pulse_difference(times, with_bit, quiet_times, quiet)
    values["pulse_h0_code0_mv"] = 1e3 * float(sample(times, response, instant)[0])
    values["pulse_h1_code0_mv"] = 1e3 * float(sample(times, response, instant + UI)[0])
    held_times, held_quiet, settled = quiet_run
    settled = settled[settled < quiet_times[-1]]
    values["tap2_held_term_mv"] = 1e3 * (quiet_level(held_times, held_quiet, settled) -
                                         quiet_level(quiet_times, quiet, settled))


def sampling_instants(times, clock, level, to_sample, skew):
    """Sampling instants of both phases from the ckp pin: rising edges for the even slicers, falling edges (the ckn
    rising edges) for the odd ones, which lag by the clock buffer's phase skew."""
    rising, falling = edges(times, clock, level)
    return np.sort(np.concatenate([rising, falling + skew])) + to_sample


def kickback(corner, values, codes, edge, level, instant):
    """Disturbance of the CTLE output at the sampling instants, slicers clocked against held, on PRBS data.

    As in the lane, the data change half a bit away from the sampling instants: the bits start at the pulse run's
    sampling instant less half a bit (the clock and its buffer are the same), after a clock period and a half.
    """
    skew = 1e-12 * values["ckbuf_skew_ps"]
    bits = prbs7(KICK_BITS, seed=0x35)
    first = edge + 1.5 * CLOCK_PERIOD
    start = first + (instant - UI / 2 - first) % UI
    vcm = 1e-3 * values["ctle_vocm_mv"]
    symbols = 2 * bits - 1
    points = [(0.0, 0.0), (start - 10e-12, 0.0), (start + 10e-12, level * symbols[0])]
    for index in range(1, bits.size):
        if symbols[index] != symbols[index - 1]:
            edge_time = start + index * UI
            points += [(edge_time - 10e-12, level * symbols[index - 1]), (edge_time + 10e-12, level * symbols[index])]
    positive = " ".join(f"{time:.4e} {vcm + volts / 2:.5f}" for time, volts in points)
    negative = " ".join(f"{time:.4e} {vcm - volts / 2:.5f}" for time, volts in points)
    stop = start + bits.size * UI
    # The kick rises by a few mV in the last ps before each instant, so a source of zero volts puts a time point at
    # every ps from 3 ps before to 3 ps after each expected instant: the clock source's edge, the half of its 15 ps
    # rise and the aperture.
    to_sample = 1e-12 * values["slicer_aperture_ps"]
    expected = edge + 7.5e-12 + to_sample + UI * np.arange(int((stop - edge) / UI) + 1)
    marks = sorted({round(1e13 * (moment + 1e-12 * step)) for moment in expected for step in range(-3, 4)})
    stimulus = (f"vip ip 0 pwl({positive})\nvin in 0 pwl({negative})\n" + code_sources(codes) +
                "vmarks marks 0 pwl(0 0 " + " ".join(f"{mark / 1e13:.4e} 0" for mark in marks if mark > 0) + ")\n" +
                "rmarks marks 0 1k\n" + f".param clock_delay={edge:.5e} stop_time={stop:.5e}\n")
    folder, _ = corner.run("kickback.sp", "kickback", stimulus)
    clocked = table(folder / "kickback_clocked.txt")
    held = table(folder / "kickback_held.txt")
    half = corner.vdd / 2
    instants = np.sort(np.concatenate([edges(clocked["time"], clocked["v(ckp)"], half)[0],
                                       edges(clocked["time"], clocked["v(ckn)"], half)[0] + skew])) + to_sample
    instants = instants[(instants > start + 4 * UI) & (instants < stop - UI)]
    clocked_input = clocked["v(inp)"] - clocked["v(inn)"]
    held_input = held["v(inp)"] - held["v(inn)"]
    # The part of the kick in the current bit lies in the clocked pulse already, so the row takes what is left
    # after a fit on the current and previous bits; the whole difference is printed beside it.
    index = np.floor((instants - start) / UI).astype(int)
    residual, current, previous = kick_residual(clocked["time"], clocked_input, held["time"], held_input, instants,
                                                bits[index], bits[index - 1])
    values["kickback_mv"] = 1e3 * residual
    values["kickback_current_bit_mv"] = 1e3 * current
    values["kickback_previous_bit_mv"] = 1e3 * previous
    values["kickback_whole_mv"] = 1e3 * kick_at_instants(clocked["time"], clocked_input, held["time"], held_input,
                                                         instants)
    values["kickback_instants"] = instants.size


def blocks(corner, full=True, modelled=True, lean=False):
    values = {}

    # Runs that need no other run's figures start first, beside the CTLE and the DAC
    stop = TX_START + flight(channel_delay(corner)) + 600e-12  # the held pulse is read as far as h3
    centre = {name: CODE_CENTRE for name in ("ep", "em", "op", "om")}
    aperture = corner.start("slicer_aperture.sp", "slicer_aperture")
    held_run = pulse_start(corner, "pulse_held", single_bit(TX_START), dict(centre, err=CODE_CENTRE), 0, 20e-12, stop)
    power_up = corner.start("vcm_power_up.sp", "vcm_power_up") if full else None
    # The mux bench runs where the model does, which takes the slicer's clock to q from the memory bench and the
    # mux's delay from this one: in the blocks bench at the estimated wires and in the lane bench with doubled wires.
    # The memory bench runs wherever training does, since the line model's slicers carry the memory.
    # The lean blocks bench of the stress mode reads only the decision to d; the latch's holding figures at the same
    # corner and wires come from the specification's runs, whose deck is the same and holds no channel.
    mux_run = corner.start("mux_delay.sp", "mux_delay", f".param bisect={0 if lean else 1}\n") if modelled else None
    memory_run = corner.start("slicer_memory.sp", "slicer_memory")
    tap2_runs = tap2_start(corner, full=full)

    # CTLE, its gain at 8 GHz and the noise of the front end, and in the blocks bench the boost and DC gain at every
    # setting of the boost register
    others = [(setting, corner.start("ctle_ac.sp", f"ctle_ac_boost{setting}", boost=setting))
              for setting in BOOST_SETTINGS if full and setting != corner.boost]
    _, text = corner.run("ctle_ac.sp", "ctle_ac")
    ctle = figures(text, CTLE_FIGURES)
    values.update({name: ctle[name] for name in CTLE_FIGURES})
    values["code_boost"] = corner.boost
    settings = {corner.boost: ctle}
    for setting, started in others:
        settings[setting] = figures(corner.finish(started)[1], CTLE_FIGURES)
    for setting in sorted(settings):
        values[f"ctle_boost{setting}_boost_db"] = settings[setting]["ctle_boost_db"]
        values[f"ctle_boost{setting}_dc_db"] = settings[setting]["ctle_dc_db"]
    ctle_headroom(corner, values)

    # Threshold DAC at the CTLE's output common mode, its settling in a run of its own beside the transfer
    common_mode = f".param vcm={1e-3 * values['ctle_vocm_mv']:.5f}\n"
    settle_run = corner.start("dac_lsb.sp", "dac_settle", common_mode + "vfull full 0 2\n") if full else None
    _, text = corner.run("dac_lsb.sp", "dac_lsb", common_mode + "vfull full 0 0\n")
    values.update(figures(text, ["dac_lsb_mv", "dac_inl_lsb", "slicer_offset_mv"]))
    found = [(int(code), 1e-3 * float(volts)) for code, volts in THRESHOLD.findall(text)]
    if len(found) < 9:
        raise BenchError("dac_lsb.sp printed too few thresholds")
    transfer = dac_transfer([code for code, _ in found], [volts for _, volts in found])

    _, text = corner.finish(aperture)
    values["slicer_aperture_ps"] = figures(text, ["slicer_aperture_ps"])["slicer_aperture_ps"]
    if mux_run:
        own_figures(corner, values, mux_run, MUX_FIGURES[:2] if lean else MUX_FIGURES)
    memory_read(corner, values, memory_run)
    tap2_read(corner, values, tap2_runs)

    # Pulse with the slicers held and tap 2 at code 0, for the clock, the first codes and the tap-2 code of the
    # clocked runs. The clock goes to the vertex of the held pulse's main cursor fitted as the lane's sampling error
    # fits it: the clocked pulse peaks 3 to 4 ps earlier only because the slicers' kick lands at its own instant, and
    # it moves with the clock (doc/notes/sampling_instant_placement.md). Tap 2 goes to the code that cancels h2 there,
    # so that the CTLE runs at about the bias that training will leave.
    times, held, _ = pulse_read(corner, held_run)
    held = held - held[0]
    first = pulse_cursors(times, held, TX_START, UI)
    codes = data_codes(first["h1"], first["h0"] + first["h1"], transfer)
    to_sample = 1e-12 * values["slicer_aperture_ps"]
    try:
        target = TX_START + main_cursor_peak(times, held, TX_START)
    except MeasureError as error:
        raise BenchError(f"pulse_held: {error}") from None
    edge = (target - to_sample - 7.5e-12) % CLOCK_PERIOD
    code = tap2_zero_forcing(values, float(np.interp(target + 2 * UI, times, held)))
    values["tap2_estimate_code"] = code

    # Clocked pulse beside the clock path run, and in the blocks bench the same pulse at code 0 as far as h5
    clock_run = clock_delay_start(corner, codes)
    stop = TX_START + first["peak_time"] + (PULSE_POST + 1) * UI
    runs = clocked_start(corner, codes, code, edge, stop, "")
    reference = None
    if full and code:
        reference = clocked_start(corner, codes, 0, edge, TX_START + first["peak_time"] + 6 * UI, "_code0", ac=False)
    clock_delay_read(corner, values, clock_run)
    if settle_run:
        _, text = corner.finish(settle_run)
        values.update(figures(text, ["dac_settle_ns", "dac_kick_mv"]))
    settle = values.get("dac_settle_ns", DAC_SETTLE_BOUND_NS)

    # Training closed around the model of the clocked pulse. Where it lands more than one code from the code of the
    # pulse, the pulse is taken once more at the trained code and training repeated on it.
    retakes = 0
    while True:
        pulse, instant, edge, offset, quiet_run = clocked_read(corner, values, runs, code, edge, target, to_sample,
                                                               transfer)
        if full and not retakes:
            reference_figures(corner, values, reference, instant, quiet_run)
        name = "train_retake" if retakes else "train"
        codes, trained = train(corner, values, pulse, instant, transfer, offset, settle, name)
        if not trained or abs(codes["tap2"] - code) <= 1 or retakes:
            break
        code = codes["tap2"]
        runs = clocked_start(corner, codes, code, edge, stop, "_retake")
        retakes += 1
    # The transfer measured at the trained code, against the model's interpolation between the transfer's codes
    tap2_trained_read(corner, values, tap2_trained_start(corner, codes["tap2"]), codes["tap2"])
    values["tap2_pulse_code"] = code
    values["tap2_pulse_gap"] = abs(codes["tap2"] - code)
    values["tap2_pulse_retakes"] = retakes
    values["clock_shift_ps"] = 1e12 * (instant - TX_START - first["peak_time"])

    slicers = with_tap2(model.Slicers(threshold(codes["ep"], transfer), threshold(codes["em"], transfer), offset=offset),
                        values, codes.get("tap2", 0))
    odd_slicers = with_tap2(model.Slicers(threshold(codes["op"], transfer), threshold(codes["om"], transfer),
                                          offset=offset), values, codes.get("tap2", 0))
    context = {"transfer": transfer, "codes": codes, "pulse": pulse, "instant": instant, "edge": edge,
               "to_sample": to_sample, "slicers": slicers, "odd_slicers": odd_slicers,
               "odd_instant": instant + odd_shift(values), "trained": trained, "power_up": power_up}
    return values, context


def odd_shift(values):
    """The odd slicers sample later or earlier than the even ones by the duty error and the phase skew."""
    return (1e-2 * values["ckbuf_duty_pct"] - 0.5) * CLOCK_PERIOD + 1e-12 * values["ckbuf_skew_ps"]


def kick_and_model(corner, values, context):
    """Kickback with PRBS data, the power-up run where the blocks bench started it, and the lane model."""
    codes, edge, instant, pulse, slicers, trained = (context[name] for name in ("codes", "edge", "instant", "pulse",
                                                                                 "slicers", "trained"))

    if context["power_up"]:
        power_up_figures(corner, values, context["power_up"])

    # A lane whose training stopped without done carries no data, so its rates are taken as one half and the
    # kickback run and the model are left out
    if not trained:
        values.update({"log10_ber_pre_fec": LOG10_HALF, "log10_ber_post_fec": LOG10_HALF})
        return

    # Kickback with PRBS data at the sampling instants
    kickback(corner, values, codes, edge, 1e-3 * values["pulse_h0_mv"], instant)

    # Slicer sensitivity: the input whose repeated decision still reaches the mux in the time that the tap-1 loop
    # leaves it, one UI less the mux's decision to d and the loop's slack
    allowed = UI - 1e-12 * values["mux_delay_ps"] - TAP1_SLACK
    values["slicer_tcq_allowed_ps"] = 1e12 * allowed
    sensitivity, regeneration = regeneration_sensitivity(1e-12 * values["slicer_tcq_1mv_repeat_ps"],
                                                         1e-12 * values["slicer_tcq_10mv_repeat_ps"], *TCQ_INPUTS, allowed)
    values["slicer_sensitivity_mv"] = 1e3 * sensitivity
    values["slicer_regeneration_ps"] = 1e12 * regeneration

    # Model on both phases
    impairments = {"kickback": 1e-3 * values["kickback_mv"], "sensitivity": sensitivity,
                   "memory": memory_volts(values)}
    phases = [(instant, replace(slicers, **impairments)),
              (context["odd_instant"], replace(context["odd_slicers"], **impairments))]
    noise = slicer_noise(values)
    summary = model.summary(pulse, phases, prbs7(2 * 127 + 20), noise_rms=noise, corner=corner.name)
    (corner.folder / "model_summary.json").write_text(json.dumps(summary, indent=1))

    # A second estimate with the circuit's own noise at the slicer's input pairs added
    circuit = math.hypot(noise, 1e-3 * values["slicer_noise_in_tap2_mv"])
    noisy = model.pulse_eye(pulse, phases, noise_rms=circuit, jitter_rms=model.JITTER_UI * UI)
    values["log10_ber_pre_fec_circuit_noise"] = max(model.ber_pre_fec(noisy), noisy.log10_floor)
    values["model_margin_1e12_circuit_noise_mv"] = 1e3 * model.voltage_margin(noisy, 1e-12)

    # The margin without the kick's residual, without the memory and without tap 2, each left out on its own
    for name, figure in (("kickback", "margin_1e12_no_kick_mv"), ("memory", "margin_1e12_no_memory_mv"),
                         ("tap2", "margin_1e12_no_tap2_mv")):
        bare = [(moment, replace(chosen, **{name: 0.0})) for moment, chosen in phases]
        eye = model.pulse_eye(pulse, bare, noise_rms=noise, jitter_rms=model.JITTER_UI * UI)
        values[figure] = 1e3 * model.voltage_margin(eye, 1e-12)

    values.update({name: summary[name] for name in (
        "log10_ber_pre_fec", "log10_ber_post_fec", "log10_floor", "model_stat_eye_mv", "model_stat_margin_mv",
        "burst_mean_length", "margin_1e12_mv", "margin_1e15_mv", "timing_margin_1e12_ps", "horizontal_eye_1e12_ps",
        "timing_early_1e12_ps", "timing_late_1e12_ps", "model_tail_cursors", "model_tail_sum_mv")})
    values["post_fec_bound"] = int(summary["post_fec_bound"])
    values["model_noise_slicer_mv_rms"] = 1e3 * noise
    values["model_noise_pad_mv_rms"] = 1e3 * model.NOISE_RMS
    values["model_jitter_ui_rms"] = summary["jitter_ui_rms"]
    values["noise_for_1e12_slicer_mv_rms"] = summary["noise_for_1e12_mv_rms"]
    values["noise_for_1e12_pad_mv_rms"] = summary["noise_for_1e12_mv_rms"] * model.NOISE_RMS / noise


def slicer_noise(values):
    """The specification's input noise at the slicer input, carried there by the CTLE's gain at 8 GHz at the lane's
    tap-2 code."""
    return model.NOISE_RMS * 10 ** (values["ctle_gain_8g_tap2_db"] / 20)


def dac_wait_margin_ns(settle_ns):
    """Time left of the logic's wait after a code change once the DAC has settled and the sample reached the word.

    The logic counts its wait from its own code register, one word before the pins change.
    """
    latency_ns = 1e9 * (LATENCY_BITS * UI + RTL_LATENCY)
    waited_ns = 1e9 * (DAC_WAIT_WORDS + LOGIC_LATENCY_WORDS - 1) * WORD
    return waited_ns - latency_ns - settle_ns


def ctle_headroom(corner, values):
    """Vds less Vdsat of the CTLE's tails and pair at rest and at both extremes of the largest input."""
    _, text = corner.run("ctle_headroom.sp", "ctle_headroom")
    try:
        margins = saturation_margins(HEADROOM.findall(text), TAILS + PAIRS, HEADROOM_INPUTS_MV)
    except MeasureError as error:
        raise BenchError(f"ctle_headroom.sp: {error}") from None
    vtt = [float(volts) for _, volts in HEADROOM_VTT.findall(text)]
    if not vtt:
        raise BenchError("ctle_headroom.sp printed no vtt")
    worst = lambda devices, rest: 1e3 * min(margin for (device, level), margin in margins.items()
                                            if device in devices and (level == 0) == rest)
    values["ctle_tail_margin_mv"] = worst(TAILS, False)
    values["ctle_tail_margin_rest_mv"] = worst(TAILS, True)
    values["ctle_pair_margin_mv"] = worst(PAIRS, False)
    values["ctle_pair_margin_rest_mv"] = worst(PAIRS, True)
    values["ctle_vtt_mv"] = vtt[0]


def power_up_figures(corner, values, started):
    """Input common mode at power-up against the sequencer's hold-off."""
    _, text = corner.finish(started)
    values.update(figures(text, ["vcm_settle_ms", "vcm_final_mv"]))
    values["vcm_hold_margin_ms"] = 1e3 * HOLD_WORDS * WORD - values["vcm_settle_ms"]


def memory_read(corner, values, started):
    """Clock to q on changing and repeated decisions, and the memory after each decision history."""
    _, text = corner.finish(started)
    found = figures(text, MEMORY_TIMING + [f"slicer_flip_{history}_{after}_mv" for history in MEMORY_HISTORIES
                                           for after in ("one", "zero")])
    values.update({name: found[name] for name in MEMORY_TIMING})
    flips = {history: (found[f"slicer_flip_{history}_one_mv"], found[f"slicer_flip_{history}_zero_mv"])
             for history in MEMORY_HISTORIES}
    try:
        memory, worst = slicer_memory(flips)
    except MeasureError as error:
        raise BenchError(f"slicer_memory.sp: {error}") from None
    values.update({f"slicer_memory_{history}_mv": memory[history] for history in MEMORY_HISTORIES})
    values["slicer_memory_mv"] = memory[worst]
    values["slicer_memory_worst_history"] = MEMORY_HISTORIES.index(worst)


def own_figures(corner, values, started, names):
    """The named figures of a run that printed them, and none of its other lines."""
    _, text = corner.finish(started)
    found = figures(text, names)
    values.update({name: found[name] for name in names})


def wire_blocks(corner):
    """The CTLE, the DAC's settling, the power-up and tap 2, for a blocks bench beside a lane bench at the same place.

    The lane bench repeats every other block run and carries the training and the model there.
    """
    values = {}
    power_up = corner.start("vcm_power_up.sp", "vcm_power_up")
    tap2_runs = tap2_start(corner, full=True)
    aperture = corner.start("slicer_aperture.sp", "slicer_aperture")
    _, text = corner.run("ctle_ac.sp", "ctle_ac")
    values.update(figures(text, ["ctle_boost_db", "ctle_dc_db", "ctle_vocm_mv"]))
    ctle_headroom(corner, values)
    common_mode = f".param vcm={1e-3 * values['ctle_vocm_mv']:.5f}\n"
    _, text = corner.run("dac_lsb.sp", "dac_settle", common_mode + "vfull full 0 2\n")
    values.update(figures(text, ["dac_settle_ns", "dac_kick_mv"]))
    values["dac_wait_margin_ns"] = dac_wait_margin_ns(values["dac_settle_ns"])
    power_up_figures(corner, values, power_up)
    own_figures(corner, values, aperture, ["slicer_aperture_ps"])
    tap2_read(corner, values, tap2_runs)
    return values


def train(corner, values, pulse, instant, transfer, offset, settle_ns, name="train"):
    """Trains the logic on the corner's model and returns the codes it found.

    The measured transfer already carries each slicer's own offset, and the lane's slicers are copies of one cell
    without mismatch, so every slicer's offset in the model is zero; the quiet line's level is the CTLE's.
    """
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    h = pulse.cursors(instant, pre=model.PRE)
    codes_measured, thresholds = transfer
    description = {
        "corner": corner.name, "cursors_v": [float(value) for value in h], "pre": model.PRE,
        "dac_codes": [int(code) for code in codes_measured], "dac_thresholds_v": [float(v) for v in thresholds],
        "offsets_v": {name: 0.0 for name in SLICERS}, "noise_v_rms": model.NOISE_RMS, "quiet_offset_v": offset,
        "dac_settle_words": int(math.ceil(1e-9 * settle_ns / WORD)), "cal_short_fraction": CAL_SHORT_FRACTION,
        "tap2_residue": tap2_residue(values), "memory_v": memory_volts(values),
        **dict(zip(("tap2_codes", "tap2_terms_v"), tap2_measured_transfer(values))),
        "source": "blocks bench of this corner: clocked pulse at the sampling instant and the measured DAC transfer",
    }
    (folder / "model.json").write_text(json.dumps(description, indent=1))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run = subprocess.run([sys.executable, str(ROOT / "tb" / "train.py"), str(folder / "model.json"),
                          str(folder / "result.json")], cwd=ROOT, capture_output=True, text=True,
                         env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    corner.cpu[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    (folder / "train.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"training could not run (exit code {run.returncode}); see {folder / 'train.log'}")
    result = json.loads((folder / "result.json").read_text())
    flags = {name: int(result["flags"][name]) for name in ("done", "cal_fail", "clip", "timeout")}
    values.update({f"train_{name}": flag for name, flag in flags.items()})
    trained = bool(flags["done"]) and not (flags["cal_fail"] or flags["clip"] or flags["timeout"])
    values["train_failed"] = int(not trained)
    if trained:
        values["training_us"] = 1e6 * WORD * result["train_words"]

    if "dac_settle_ns" in values:
        values["dac_wait_margin_ns"] = dac_wait_margin_ns(values["dac_settle_ns"])

    # Tap-1 code of the largest margin at the selected slicers, against the trained one. The sweep is the vertical
    # eye at the sampling instant with the input noise, as a threshold sweep would measure it. The eye with the
    # jitter integrated over the sampling instant closes unevenly on the two sides of each sub-eye, so its optimum
    # can sit a code or two from the cursor that sign-sign adaptation finds; it is printed beside it.
    trims = result["trims"]
    candidates = np.arange(-TAP1_SPAN, TAP1_SPAN + 1)
    dac = lambda code: threshold(code, transfer)
    tap2 = int(result["tap2"])
    base = with_tap2(model.Slicers(0.0, 0.0, offset=offset), values, tap2)
    noise = slicer_noise(values)
    optimum, margins = model.tap1_sweep(model.statistical_eye(h, model.PRE, base, noise), dac, trims["ep"], trims["em"],
                                        candidates)
    jittered, _ = model.tap1_sweep(model.pulse_eye(pulse, [(instant, base)], noise), dac, trims["ep"], trims["em"],
                                   candidates)
    values["tap1_jitter_optimum_code"] = jittered
    values["tap1_code"] = result["h1"]
    values["tap1_optimum_code"] = optimum
    values["tap1_error_lsb"] = abs(result["h1"] - optimum)
    values["tap1_optimum_margin_mv"] = 1e3 * float(margins.max())

    # The odd slicers with the same trained h1 at their own instant
    odd = instant + odd_shift(values)
    odd_optimum, _ = model.tap1_sweep(model.statistical_eye(pulse.cursors(odd, model.PRE), model.PRE, base, noise),
                                      dac, trims["op"], trims["om"], candidates)
    values["tap1_odd_optimum_code"] = odd_optimum
    values["tap1_odd_error_lsb"] = abs(result["h1"] - odd_optimum)
    values["train_level_code"] = result["level"]
    codes = {name: int(result["codes"][name]) for name in SLICERS}
    values.update({f"code_{name}": code for name, code in codes.items()})

    # Tap-2 code of the largest margin at the trained thresholds, against the trained one
    codes["tap2"] = tap2
    values["tap2_code"] = tap2
    trained_slicers = model.Slicers(threshold(codes["ep"], transfer), threshold(codes["em"], transfer), offset=offset,
                                    memory=memory_volts(values))
    tap2_optimum, tap2_margins = model.tap2_sweep(h, model.PRE, trained_slicers, noise, tap2_measured_transfer(values),
                                                  tap2_residue(values), np.arange(-TAP2_FULL, TAP2_FULL + 1))
    values["tap2_optimum_code"] = tap2_optimum
    values["tap2_error_lsb"] = abs(codes["tap2"] - tap2_optimum)
    values["tap2_optimum_margin_mv"] = 1e3 * float(np.max(tap2_margins))
    return codes, trained


def memory_volts(values):
    """The slicer's memory, signed as the model takes it: positive where it leans to the opposite of its last
    decision."""
    return 1e-3 * values["slicer_memory_mv"]


def tap2_residue(values):
    """Share of the tap's previous value left at the next sampling instant; an overshoot gives a negative share."""
    return -1e-2 * values["tap2_residue_pct"]


def with_tap2(slicers, values, code):
    return replace(slicers, tap2=tap2_weight(values, code), tap2_residue=tap2_residue(values))


def source_stepping(attempt):
    """The stimulus line that sets the source stepping of a whole-lane run's attempt; none for ngspice's own."""
    steps = LANE_SOURCE_STEPS[attempt]
    return f".options srcsteps={steps}\n" if steps else ""


def finish_retaking(corner, started, restart):
    """The folder of a whole-lane run and the started tuple that made it, taken again with the next source stepping
    while its operating point was not found. started holds the run first and its attempt last; restart(attempt)
    starts the run anew at that attempt. Any other failure, or the last attempt's, stops the bench."""
    while True:
        run, attempt = started[0], started[-1]
        try:
            folder, _ = corner.finish(run)
            return folder, started
        except BenchError:
            text = (run[1] / "run.log").read_text(errors="replace")
            if not OPERATING_POINT_FAILED.search(text) or attempt + 1 == len(LANE_SOURCE_STEPS):
                raise
        started = restart(attempt + 1)


def clock_delay_start(corner, codes, attempt=0):
    """The clock path run on a quiet line, with the source stepping of the lane run's attempt."""
    stimulus = code_sources(codes) + ".param clock_delay=20p reset_end=300p stop_time=1.8n\n"
    name = f"clock_delay_{attempt}" if attempt else "clock_delay"
    return corner.start("clock_delay.sp", name, stimulus + source_stepping(attempt)), codes, attempt


def clock_delay_finish(corner, values, started):
    """The clock path run's folder; the deck holds the whole lane, whose latches make its operating point as hard
    to find as the lane run's, so it takes the same retakes."""
    codes = started[1]
    folder, started = finish_retaking(corner, started, lambda attempt: clock_delay_start(corner, codes, attempt))
    values["clock_delay_operating_point_retries"] = started[-1]
    return folder


def clock_delay_read(corner, values, started):
    """Loaded ckbuf delay from the ckp pin to the slicer clock, its phase skew, edges and duty cycle, and the
    lane's mean supply current, on a quiet line."""
    folder = clock_delay_finish(corner, values, started)
    trace = table(folder / "clock_delay.txt")
    half = corner.vdd / 2
    pin = crossings(trace["time"], trace["v(ckp)"], half)
    slicer = crossings(trace["time"], trace["v(xlane.cke)"], half)
    pin_rising = pin[(pin > CLOCK_SETTLED) & (np.interp(pin + 1e-12, trace["time"], trace["v(ckp)"]) > half)]
    delays = [slicer[slicer > edge][0] - edge for edge in pin_rising[:-1]]
    values["ckbuf_delay_ps"] = 1e12 * float(np.mean(delays))

    # Skew, edges and duty
    phases = clock_pair(trace["time"], trace["v(ckp)"], trace["v(xlane.cke)"], trace["v(ckn)"], trace["v(xlane.cko)"],
                        corner.vdd, after=CLOCK_SETTLED)
    values["ckbuf_skew_ps"] = 1e12 * phases["skew"]
    values["ckbuf_edge_ps"] = 1e12 * phases["edge"]
    values["ckbuf_duty_pct"] = 100 * phases["duty"]

    current = energy_per_bit(trace["time"], np.ones_like(trace["time"]), trace["i(vsupply_sense)"], CLOCK_SETTLED, 16,
                             UI) / UI
    values["lane_current_ma"] = 1e3 * current
    settled = trace["time"] > CLOCK_SETTLED
    disturbance = (trace["v(xlane.outp)"] - trace["v(xlane.outn)"])[settled]
    values["quiet_kickback_mv"] = 1e3 * (disturbance.max() - disturbance.min())
    return current


# LANE

def lane_start(corner, values, context, attempt=0):
    if not context["trained"]:
        raise BenchError("training stopped without done, so the lane has no trained codes to run on")
    codes, edge = context["codes"], context["edge"]
    current = 1e-3 * values["lane_current_ma"]
    peak = 1e-12 * values["pulse_sample_ps"]
    total_bits = int(math.ceil(peak / UI)) + SETTLING_BITS + COMPARED_BITS + LATENCY_BITS
    stop = TX_START + total_bits * UI
    bits = prbs7(total_bits)
    frequency = resonance(corner)
    amplitude, phase, die = tone_steady_state(corner, current, frequency)

    common = (transmitter(bits, TX_START) + f".param flight={flight(channel_delay(corner)):.10e}\n" +
              f".param clock_delay={edge:.5e} reset_end=300p stop_time={stop:.5e}\n")
    tone = f".param tone_freq={frequency:.6e} tone_amp={amplitude:.5e} tone_phase={phase:.4f} vdie_start={die:.6f}\n"
    name = f"lane_tone_{attempt}" if attempt else "lane_tone"
    return (corner.start("lane.sp", name, common + code_sources(codes) + tone + source_stepping(attempt)), bits,
            total_bits, frequency, attempt)


def lane_finish(corner, values, context, started):
    """The lane run's folder, taken again with another source stepping where the operating point was not found."""
    folder, started = finish_retaking(corner, started, lambda attempt: lane_start(corner, values, context, attempt))
    values["lane_operating_point_retries"] = started[-1]
    return folder, started


def lane_read(corner, values, context, started):
    """Bits, eye, model agreement, error slicer, tap-1 loop, energy and tone of the lane run."""
    folder, started = lane_finish(corner, values, context, started)
    _, bits, total_bits, frequency, _ = started
    transfer, codes, pulse, to_sample = (context[name] for name in ("transfer", "codes", "pulse", "to_sample"))
    peak = 1e-12 * values["pulse_sample_ps"]
    trace = table(folder / "lane.txt")
    half = corner.vdd / 2

    # Bits against those sent
    received, _ = word_stream(trace["time"], [trace[f"v(d{index})"] for index in range(8)], trace["v(ck1g)"], half, 0.5e-9)
    errors, shift, compared = align_and_compare(received, bits, COMPARED_BITS, first_sent=SETTLING_BITS)
    sent_index = np.arange(received.size) + shift
    positions = np.nonzero((sent_index >= SETTLING_BITS) & (sent_index < total_bits))[0][-COMPARED_BITS:]
    chosen = sent_index[positions]
    values.update({"errors_data": errors, "latency_ui": shift, "d0_parity": shift % 2, "bits": compared,
                   "bits_simulated": total_bits})

    # Sampling instants from the lane's own clock pin
    time = trace["time"]
    clock_edges = sampling_instants(time, trace["v(ckp)"], half, to_sample, 1e-12 * values["ckbuf_skew_ps"])
    wanted = TX_START + chosen * UI + peak
    instants = clock_edges[np.abs(clock_edges[None, :] - wanted[:, None]).argmin(axis=1)]
    differential = trace["v(xlane.outp)"] - trace["v(xlane.outn)"]
    samples = sample(time, differential, instants)
    values["sampling_error_ps"] = 1e12 * sampling_error(time, differential, instants, bits[chosen])

    # Eye at the selected slicer
    slicers = context["slicers"]
    height, margin = selected_eye(samples, bits[chosen], bits[chosen - 1], slicers.threshold_plus,
                                  slicers.threshold_minus)
    values["eye_height_mv"] = 1e3 * height
    values["margin_mv"] = 1e3 * margin
    values["threshold_plus_mv"] = 1e3 * slicers.threshold_plus
    values["threshold_minus_mv"] = 1e3 * slicers.threshold_minus

    # Model on the same bits and thresholds, cursors at the block run's sampling instant
    pre = model.PRE
    h = pulse.cursors(context["instant"], pre=pre)
    predicted, _ = model.noise_free_samples(h, pre, bits, at_rest=True)
    tap2_term = model.tap2_term(bits, slicers.tap2, slicers.tap2_residue)
    predicted = predicted[chosen] + slicers.offset - tap2_term[chosen]
    model_height, model_margin = selected_eye(predicted, bits[chosen], bits[chosen - 1], slicers.threshold_plus,
                                              slicers.threshold_minus)
    values["model_eye_height_mv"] = 1e3 * model_height
    values["model_margin_mv"] = 1e3 * model_margin
    values["eye_error_pct"] = 100 * abs(model_height - height) / abs(height)
    values["margin_error_pct"] = 100 * abs(model_margin - margin) / abs(margin)

    # Cursors fitted on the lane's own waveform against the clocked pulse, whose tap-2 term is held constant and so
    # left out of its cursors, so the tap's known term on the bits sent is added back first
    fitted, _ = cursor_fit(samples + tap2_term[chosen], bits[chosen])
    values["lane_h0_mv"] = 1e3 * fitted[1]
    values["lane_h1_mv"] = 1e3 * fitted[2]
    values["lane_h0_error_pct"] = 100 * abs(fitted[1] - h[pre]) / abs(h[pre])
    values["lane_h1_error_pct"] = 100 * abs(fitted[2] - h[pre + 1]) / abs(h[pre + 1])

    # Error slicer against the sampled input
    # Its threshold sits at the signal level, where the samples are dense, so a few LSB of DAC INL would count
    # as mismatches: the check takes the threshold within 10 LSB of the code that explains the decisions best, and
    # prints the lowest and highest shift that give the least count. The slicers' own kick, about 3 mV times the
    # current bit, reaches the CTLE output in the last few ps before the sampling instant, after the decision is
    # taken, so the check reads the input ERROR_CHECK_LEAD earlier.
    # The count is printed on its own and kept out of lane.errors, since the threshold it takes is fitted.
    error_stream, _ = word_stream(time, [trace[f"v(e{index})"] for index in range(4)], trace["v(ck1g)"], half, 0.5e-9)
    even = positions % 2 == 0
    error_decisions = error_stream[(positions[even] // 8) * 4 + (positions[even] % 8) // 2]
    lsb = 1e-3 * values["dac_lsb_mv"]
    early = sample(time, differential, instants[even] - ERROR_CHECK_LEAD)
    error_misses, offset, lowest, highest = threshold_fit(early, error_decisions, threshold(codes["err"], transfer),
                                                          ERROR_FIT_LSB * lsb, SENSITIVITY)
    values["errors_error_slicer"] = error_misses
    values["error_threshold_offset_mv"] = 1e3 * offset
    values["error_threshold_shift_low_mv"] = 1e3 * lowest
    values["error_threshold_shift_high_mv"] = 1e3 * highest
    values["errors"] = errors

    # Pad offset left by the coupling capacitors
    pad = sample(time, trace["v(rxp)"] - trace["v(rxn)"], instants)
    values["pad_offset_mv"] = 1e3 * cursor_fit(pad, bits[chosen])[1]

    # Energy and supply tone over the compared bits
    start, stop_window = instants[0], instants[0] + COMPARED_BITS * UI
    stored = 0.5 * DECAP * corner.cscale * np.diff(np.interp([start, stop_window], time, trace["v(vdie)"]) ** 2)[0]
    drawn = COMPARED_BITS * energy_per_bit(time, trace["v(vdie)"], trace["i(vsense)"], start, COMPARED_BITS, UI)
    values["energy_pj_per_bit"] = 1e12 * (drawn - stored) / COMPARED_BITS
    tone, own = supply_tone(time, trace["v(vdie)"], trace["i(vsense)"], frequency, start, stop_window, PACKAGE_R,
                            PACKAGE_L, DECAP * corner.cscale)
    values["tone_mvpp"] = 2e3 * abs(tone)
    values["tone_die_mvpp"] = 2e3 * abs(phasor(time, trace["v(vdie)"], frequency, start, stop_window))
    values["tone_own_mvpp"] = 2e3 * abs(own)
    values["tone_mhz"] = frequency / 1e6

    # Tap-1 loop: each phase's decision through its slicer, mux and retiming latch, from its own clock edge
    loops = {}
    for phase, clock, data in (("even", "v(xlane.cke)", "v(xlane.de)"), ("odd", "v(xlane.cko)", "v(xlane.do)")):
        delays = loop_delays(time, trace[clock], trace[data], half, start, stop_window, CLOCK_PERIOD)
        loops[phase] = float(delays.max())
        values[f"tap1_loop_{phase}_ps"] = 1e12 * loops[phase]
        values[f"tap1_loop_{phase}_changes"] = delays.size
    slowest = max(loops.values())
    values["tap1_loop_ps"] = 1e12 * slowest
    values["tap1_slack_ps"] = 1e12 * (UI - slowest)
    values["tap2_decision_margin_ps"] = 1e12 * (TAP2_DECISION_DELAY - slowest)

    # Error lanes carry the samples of the even data lanes
    # The error threshold lies above the +h1 data threshold, so an error decision of 1 on a sample whose even data
    # bit is 0 can only come from lanes out of step.
    data_bits = received[positions[even]]
    values["error_lane_mismatches"] = int(np.count_nonzero((error_decisions == 1) & (data_bits == 0)))


def arguments(argv):
    parser = argparse.ArgumentParser(prog="corner.py")
    parser.add_argument("mode", choices=("blocks", "lane"))
    parser.add_argument("--boost", type=int, default=0, help="CTLE boost register setting")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits of the configuration that runs the bench")
    parser.add_argument("--lean", action="store_true",
                        help="blocks bench with only what training, the model and the lane need: no power-up, no "
                             "tap-2 full code, aperture or capacitance, no other boost setting, no pulse at tap-2 code 0, "
                             "no bisection of the mux latch")
    return parser.parse_args(argv)


def main():
    options = arguments(sys.argv[1:])
    mode = options.mode
    corner = Corner(options.boost)

    # The blocks bench runs in full at the corner's own wire loads. With other wire loads it holds the CTLE, the
    # DAC's settling and the power-up alone, and the lane bench at the same place carries the training, the kickback
    # run and the model. At the corner's own wires the lane's own rows need neither the kickback run nor the model,
    # so the lane leaves them to the blocks bench wherever one runs.
    wires = corner_wires(options.limits)
    if corner.name not in wires:
        raise BenchError(f"corner {corner.name} is not in {options.limits}")
    whole = corner.wire == wires[corner.name]
    modelled = mode == "blocks" or not whole or (corner.name, corner.wire) not in blocks_places(options.limits)
    try:
        if mode == "blocks" and not whole:
            values = wire_blocks(corner)
        else:
            values, context = blocks(corner, full=(mode == "blocks" and not options.lean), modelled=modelled,
                                     lean=options.lean)
            started = lane_start(corner, values, context) if mode == "lane" else None
            if modelled:
                kick_and_model(corner, values, context)
            if started:
                lane_read(corner, values, context, started)
    finally:
        corner.stop()
    for name, seconds in corner.cpu.items():
        values[f"cpu_{name}_s"] = seconds
    # The bench's own CPU time, the script's Python included, for the log's table of benches
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    values[f"cpu_{mode}_s"] = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    values["singular_warnings"] = corner.singular
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"corner script failed: {error}", file=sys.stderr)
        sys.exit(1)
