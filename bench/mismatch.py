import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

SIGMA = 0.015
SAMPLES = 32
CODE_BITS = 8
CODE_CENTRE = 1 << (CODE_BITS - 1)
LSB = 2e-3
# Error-slicer levels near the clocked pulse at ss in the sign-off run (h0 145.8, h1 16.2 and h-1 6.7 mV), the corner
# that needs the highest level code; the logic takes its levels where the next bit repeats the sample's, so they
# carry h-1
H0 = 0.150
H1 = 0.016
GROUP_SIZE = 11
WORKERS = 3
SLICERS_PER_BUFFER = 3
# Each clock buffer drives three slicers on cke, as in the lane. Capacitors stand for the rest of its load: the two
# muxes on cke (0.53 fF a clock pin), the three slicers and two muxes on cko as in the aperture bench, and the
# dividers on ckd, each the charge into those pins over one edge at ss divided by the supply.
MUX_PINS_FARAD = 1.06e-15
ODD_CELLS_FARAD = 10.6e-15
DIVIDER_FARAD = 0.3e-15
OUTPUT_FARAD = 0.5e-15
INPUT_OHMS = 180
CLOCK_OHMS = 50

# SEARCH WINDOWS
# The trim leaves the threshold within one step below the input, and one code moves it by 1 to 4 mV under this
# mismatch, so the window after trim is -6 to +2 mV. A threshold outside a window is searched again out to
# SEARCH_LIMIT on that side.
AFTER_WINDOW = (-6e-3, 2e-3)
AFTER_RESOLUTION = 0.0625e-3
BEFORE_WINDOW = (-128e-3, 128e-3)
BEFORE_RESOLUTION = 1e-3
H1_STEP_MAX = 4.5e-3
H1_MARGIN = 2e-3
H1_RESOLUTION = 0.25e-3
# Each error level lies between the thresholds of two neighbouring codes, 1 to 4 mV apart under this mismatch
LEVEL_WINDOW = 4e-3
LEVEL_RESOLUTION = 0.25e-3
# 32 codes hold 2 h1 down to 1 mV a code, which the threshold pair reaches under this mismatch
H1_WINDOW_BITS = 5
SEARCH_LIMIT = 0.4

# A run ends 55 ps after the clock source starts to rise, since at ss a threshold read at 45 ps still moved by up to
# 0.2 mV. The step is held at 1 ps because the thresholds move with it far more than the local error control
# shows. The second command is the retry after a time step collapses.
STOP_TIME = 55e-12
TRAN_COMMANDS = ("tran 0.5p 55p 0 1p", "tran 0.2p 55p 0 1p")
STEP_LIMIT = 120
DEVICE_SHIFT_TOLERANCE = 0.5e-3

FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"unable to open|could not find|unknown parameter|unknown subckt|undefined parameter|"
                     r"too (few|many) parameters", re.I | re.M)
COLLAPSE = re.compile(r"timestep too small", re.I)
SINGULAR = re.compile(r"singular matrix", re.I)
VALUE = re.compile(r"^(\S+)\[last\] = (\S+)\s*$", re.M)
SHIFT = re.compile(r"^shift (\w+) = (\S+)\s*$", re.M)
WIRE = re.compile(r"^\s*\.param\s+wire\s*=\s*(\S+)", re.I | re.M)


class MismatchError(RuntimeError):
    pass


# NETLIST

def subcircuit(netlist, name):
    """Text of one subcircuit, from its .subckt line to its .ends."""
    found = re.findall(rf"^\.subckt {name} .*?^\.ends\b.*?$", netlist, re.M | re.S | re.I)
    if len(found) != 1:
        raise MismatchError(f"the netlist holds {len(found)} subcircuits named {name}")
    return found[0]


def devices(text):
    """FinFET instance lines of a subcircuit (ASAP7 device names start with N)."""
    return [line for line in text.splitlines() if line[:1] in "Nn"]


def with_mismatch(text, name, offsets):
    """A copy of a subcircuit under a new name, each FinFET with its own delvtrand in volts."""
    lines = text.splitlines()
    header = lines[0].split()
    count = len(devices(text))
    if count == 0 or len(offsets) != count:
        raise MismatchError(f"{header[1]} has {count} devices for {len(offsets)} offsets")
    if re.search(r"delvtrand", text, re.I):
        raise MismatchError(f"{header[1]} already carries delvtrand")
    header[1] = name
    out = [" ".join(header)]
    values = iter(offsets)
    for line in lines[1:]:
        out.append(f"{line} delvtrand={next(values):.6e}" if line[:1] in "Nn" else line)
    return "\n".join(out)


def nets(text):
    """Every net named in the device and element lines of a subcircuit."""
    names = set()
    for line in text.splitlines()[1:]:
        if line[:1].isalpha():
            names.update(line.split()[1:5])
    return names


def sample_offsets(index, count):
    """Threshold offsets of one sample's devices, from a generator seeded with the sample index."""
    return np.random.default_rng(index).normal(0.0, SIGMA, count)


# SEARCHES

class CodeSearch:
    """Bisection of a DAC code over its bits from mid-scale, as offset calibration runs it.

    A decision of 1 means the threshold lies below the input, so the bit is kept and the code rises.
    """

    def __init__(self, bits=CODE_BITS):
        self.bits = bits
        self.code = 0
        self.bit = bits - 1

    @property
    def done(self):
        return self.bit < 0

    @property
    def trial(self):
        if self.done:
            raise MismatchError("the code search has ended")
        return self.code + (1 << self.bit)

    def record(self, decision):
        if decision not in (0, 1):
            raise MismatchError(f"a decision must be 0 or 1, not {decision!r}")
        if decision:
            self.code = self.trial
        self.bit -= 1

    @property
    def result(self):
        if not self.done:
            raise MismatchError("the code search has not ended")
        return self.code

    @property
    def clipped(self):
        return self.result in (0, (1 << self.bits) - 1)


class Bisection:
    """Bisection of an input voltage for the threshold at which the decision turns to 1."""

    def __init__(self, low, high, resolution):
        if not high > low or resolution <= 0:
            raise MismatchError("a bisection needs low < high and a positive resolution")
        self.low, self.high = low, high
        self.steps = max(1, math.ceil(math.log2((high - low) / resolution)))
        self.decisions = []

    @property
    def done(self):
        return len(self.decisions) == self.steps

    @property
    def trial(self):
        if self.done:
            raise MismatchError("the bisection has ended")
        return (self.low + self.high) / 2

    def record(self, decision):
        if decision not in (0, 1):
            raise MismatchError(f"a decision must be 0 or 1, not {decision!r}")
        if decision:
            self.high = self.trial
        else:
            self.low = self.trial
        self.decisions.append(decision)

    @property
    def result(self):
        if not self.done:
            raise MismatchError("the bisection has not ended")
        return (self.low + self.high) / 2

    @property
    def outside(self):
        """-1 or +1 when every decision went one way, so that the threshold may lie below or above the window."""
        if all(self.decisions):
            return -1
        if not any(self.decisions):
            return 1
        return 0


class Trial:
    def __init__(self, code, volts):
        self.code = int(code)
        self.volts = float(volts)


WAIT = "wait"


def find_code(volts):
    search = CodeSearch()
    while not search.done:
        search.record((yield Trial(search.trial, volts)))
    return search


class WindowSearch(CodeSearch):
    """The same bisection over the low bits of a window of codes that starts at base."""

    def __init__(self, base, bits):
        super().__init__(bits)
        if not 0 <= base <= (1 << CODE_BITS) - (1 << bits):
            raise MismatchError(f"a window of {bits} bits can't start at code {base}")
        self.base = base

    @property
    def trial(self):
        return self.base + super().trial

    def record(self, decision):
        if decision not in (0, 1):
            raise MismatchError(f"a decision must be 0 or 1, not {decision!r}")
        if decision:
            self.code += 1 << self.bit
        self.bit -= 1

    @property
    def result(self):
        return self.base + super().result

    @property
    def clipped(self):
        return self.result in (0, (1 << CODE_BITS) - 1)

    @property
    def at_edge(self):
        """Every decision went one way, so the code may lie outside the window."""
        return super().result in (0, (1 << self.bits) - 1)


def find_code_beyond(volts, upward=True):
    """Code search for a level that lies well away from the threshold at mid-scale, one step shorter than the full one.

    The full search tries mid-scale first, and such a level passes it (upward) or fails it, so this search starts in
    the half where the level lies. Where it ends next to mid-scale it tries mid-scale after all and goes on in the
    other half if that disagrees, so it finds what the full search finds.
    """
    first = WindowSearch(CODE_CENTRE if upward else 0, CODE_BITS - 1)
    while not first.done:
        first.record((yield Trial(first.trial, volts)))
    if upward and first.result > CODE_CENTRE:
        return first
    if not upward and first.result < CODE_CENTRE - 1:
        return first
    centre = yield Trial(CODE_CENTRE, volts)
    if upward == bool(centre):
        return first
    second = WindowSearch(0 if upward else CODE_CENTRE, CODE_BITS - 1)
    while not second.done:
        second.record((yield Trial(second.trial, volts)))
    return second


def find_code_near(volts, guess, bits=H1_WINDOW_BITS):
    """Code search over a window of codes around guess, and over the whole range if it ends at an edge."""
    base = min(max(guess - (1 << (bits - 1)), 0), (1 << CODE_BITS) - (1 << bits))
    search = WindowSearch(base, bits)
    while not search.done:
        search.record((yield Trial(search.trial, volts)))
    if not search.at_edge:
        return search
    return (yield from find_code(volts))


def find_threshold(code, low, high, resolution):
    """Threshold by bisection over low to high, searched again out to SEARCH_LIMIT on the side where it was pinned.

    Returns the threshold and whether it still lay outside the wider window.
    """
    search = Bisection(low, high, resolution)
    while not search.done:
        search.record((yield Trial(code, search.trial)))
    if not search.outside:
        return search.result, False
    cell = search.high - search.low
    if search.outside > 0:
        wide = Bisection(high - cell, max(SEARCH_LIMIT, high), resolution)
    else:
        wide = Bisection(min(-SEARCH_LIMIT, low), low + cell, resolution)
    while not wide.done:
        wide.record((yield Trial(code, wide.trial)))
    return wide.result, wide.outside != 0


def fractional_level(code, volts):
    """The fractional code at which the threshold equals volts, from the thresholds of code and the code above it.

    The logic takes each level as the mean of its last 16 values. On a line with noise that mean lands between the
    two codes that bracket the level, where the threshold crosses it, so the bench interpolates there. Returns the
    fraction and whether a threshold lay outside its search.
    """
    if code >= (1 << CODE_BITS) - 1:
        return float(code), False
    low, high = volts - LEVEL_WINDOW, volts + LEVEL_WINDOW
    below, outside_below = yield from find_threshold(code, low, high, LEVEL_RESOLUTION)
    above, outside_above = yield from find_threshold(code + 1, low, high, LEVEL_RESOLUTION)
    if not above > below:
        raise MismatchError(f"the threshold at code {code + 1} does not lie above the one at code {code}")
    return code + (volts - below) / (above - below), outside_below or outside_above


def half_rounded(value):
    """Half of a code difference, ties away from zero, as the logic takes h1 from its two levels."""
    return int(math.copysign(math.floor(abs(value) / 2 + 0.5), value))


def saturate(code):
    return min(max(code, 0), (1 << CODE_BITS) - 1)


class Sample:
    def __init__(self, index):
        self.index = index
        self.trim_code = None
        self.after = None
        self.before = None
        self.error_trim_code = None
        self.error_after = None
        self.level_plus = None
        self.level_minus = None
        self.mirrored = None
        self.level_difference = None
        self.h1_codes = None
        self.h1_threshold = None
        self.outside = 0
        self.clips = {"trim": 0, "level": 0, "h1": 0}

    @property
    def transfer_lsb(self):
        """Threshold moved by the h1 codes on the trimmed data slicer, against h1, in LSB."""
        return (self.h1_threshold - self.after - H1) / LSB

    @property
    def h1_error_lsb(self):
        """The data slicer's threshold at trim + h1 against h1, the offset left by the trim included, in LSB."""
        return (self.h1_threshold - H1) / LSB


def h1_window(after, codes):
    """Where the data slicer's threshold at trim + h1 can lie, for 0 to H1_STEP_MAX a code."""
    reach = codes * H1_STEP_MAX
    return after + min(0.0, reach) - H1_MARGIN, after + max(0.0, reach) + H1_MARGIN


def data_plan(sample, full=True, before=False):
    trim = yield from find_code(0.0)
    sample.trim_code = trim.result
    sample.clips["trim"] += trim.clipped

    sample.after, outside = yield from find_threshold(sample.trim_code, *AFTER_WINDOW, AFTER_RESOLUTION)
    sample.outside += outside
    if not full:
        return

    while sample.h1_codes is None:
        yield WAIT
    code = saturate(sample.trim_code + sample.h1_codes)
    sample.clips["h1"] += code != sample.trim_code + sample.h1_codes
    low, high = h1_window(sample.after, sample.h1_codes)
    sample.h1_threshold, outside = yield from find_threshold(code, low, high, H1_RESOLUTION)
    sample.outside += outside

    if before:
        sample.before, outside = yield from find_threshold(CODE_CENTRE, *BEFORE_WINDOW, BEFORE_RESOLUTION)
        sample.outside += outside


def error_plan(sample, full=True):
    if not full:
        trim = yield from find_code(0.0)
        sample.error_trim_code = trim.result
        sample.clips["trim"] += trim.clipped
        sample.error_after, outside = yield from find_threshold(trim.result, *AFTER_WINDOW, AFTER_RESOLUTION)
        sample.outside += outside
        return

    trim = yield from find_code(0.0)
    sample.error_trim_code = trim.result
    sample.clips["trim"] += trim.clipped

    # A trim above mid-scale takes the mirrored levels below zero, as the logic does. The inner level lies 2 h1
    # inside the outer one, 16 codes at 2 mV a code.
    side = -1 if trim.result > CODE_CENTRE else 1
    outer = yield from find_code_beyond(side * (H0 + H1), side > 0)
    inner = yield from find_code_near(side * (H0 - H1), outer.result - side * round(2 * H1 / LSB))
    sample.clips["level"] += outer.clipped + inner.clipped
    sample.mirrored = side < 0
    outer_level, outside_outer = yield from fractional_level(outer.result, side * (H0 + H1))
    inner_level, outside_inner = yield from fractional_level(inner.result, side * (H0 - H1))
    sample.outside += outside_outer + outside_inner
    sample.level_difference = side * (outer_level - inner_level)
    sample.h1_codes = half_rounded(sample.level_difference)
    sample.level_plus = side * (outer.result - trim.result)
    sample.level_minus = side * (inner.result - trim.result)

    sample.error_after, outside = yield from find_threshold(trim.result, *AFTER_WINDOW, AFTER_RESOLUTION)
    sample.outside += outside


def run_plans(plans, simulate, limit=STEP_LIMIT):
    """Steps every plan together: one simulation a step gives each slicer one decision.

    plans maps a slicer name to its generator, which yields a Trial, or WAIT to keep its last settings and ignore
    the decision. simulate maps slicer names to (code, volts) and returns their decisions. Returns the step count.
    """
    settings = {name: (CODE_CENTRE, 0.0) for name in plans}
    requests = {}
    for name, plan in plans.items():
        requests[name] = next(plan, None)
    for step in range(limit):
        live = {name: request for name, request in requests.items() if request is not None}
        if not live:
            return step
        if all(request is WAIT for request in live.values()):
            raise MismatchError("every unfinished slicer waits for another")
        for name, request in live.items():
            if isinstance(request, Trial):
                settings[name] = (request.code, request.volts)
        decisions = simulate(settings)
        for name, request in live.items():
            try:
                requests[name] = plans[name].send(decisions[name] if isinstance(request, Trial) else None)
            except StopIteration:
                requests[name] = None
    raise MismatchError(f"the searches did not end within {limit} steps")


# DECISIONS

def decide(op, om, q, qb, vdd):
    """A slicer's decision from its regenerating nodes: 1 when op stays above om, as q follows op.

    Fails when neither side discharged (no evaluation), or when the output latch, which starts every run holding a
    zero, has switched to a one against a decision of zero. A latch still at zero may only lag a slow decision.
    """
    if min(op, om) > vdd / 2:
        raise MismatchError("the slicer did not evaluate")
    decision = int(op > om)
    if q - qb > vdd / 2 and not decision:
        raise MismatchError("the output latch switched against the slicer")
    return decision


def read_decisions(text, names, stop=STOP_TIME):
    """Decisions of the named slicers from the end values that a run printed, and the names of those whose two
    sides were still within a quarter of the supply of each other."""
    values = {}
    for vector, number in VALUE.findall(text):
        try:
            values[vector.lower()] = float(number)
        except ValueError:
            raise MismatchError(f"{vector} printed {number!r}") from None
    if "time" not in values or "v(vdd)" not in values:
        raise MismatchError("the run printed no end time or supply")
    if not math.isclose(values["time"], stop, rel_tol=1e-6):
        raise MismatchError(f"the run ended at {values['time']:.4e} s, not at {stop:.4e} s")
    decisions, unsettled = {}, []
    for name in names:
        keys = [f"v(xs_{name}.op)", f"v(xs_{name}.om)", f"v(q_{name})", f"v(qb_{name})"]
        missing = [key for key in keys if key not in values]
        if missing:
            raise MismatchError(f"the run printed no {', '.join(missing)}")
        op, om, q, qb = (values[key] for key in keys)
        try:
            decisions[name] = decide(op, om, q, qb, values["v(vdd)"])
        except MismatchError as error:
            raise MismatchError(f"slicer {name}: {error}") from None
        if abs(op - om) < values["v(vdd)"] / 4:
            unsettled.append(name)
    return decisions, unsettled


def read_shifts(text):
    shifts = {name: float(value) * 1e-3 for name, value in SHIFT.findall(text)}
    expected = {"nmos_slvt": -1, "nmos_lvt": -1, "pmos_slvt": 1, "pmos_lvt": 1}
    if set(shifts) != set(expected):
        raise MismatchError(f"the device check printed {sorted(shifts)}")
    # A positive delvtrand lowers the threshold's magnitude, so the nmos gate falls and the pmos gate rises.
    for name, sign in expected.items():
        if abs(shifts[name] - sign * SIGMA) > DEVICE_SHIFT_TOLERANCE:
            raise MismatchError(f"delvtrand of {SIGMA * 1e3:.1f} mV moved the {name} gate by {shifts[name] * 1e3:.2f} mV")
    return shifts


# DECK

def slicer_nodesets(instance, cell_nets, outputs):
    """Starting guesses for a slicer in precharge, its output latch holding a zero.

    Without them the operating point needs gmin stepping, and at ff it finds most output latches balanced.
    """
    guesses = {"om": "{vdd}", "op": "{vdd}", "omb": "0", "opb": "0", "tail": "{vcm}", "tail_th": "{vcm}"}
    found = [f"v({instance}.{net})={value}" for net, value in guesses.items() if net in cell_nets]
    return found + [f"v({outputs[0]})=0", f"v({outputs[1]})={{vdd}}"]


def samples_deck(netlist, indices):
    """samples.spice for a group of samples, and the names of its slicers."""
    slicer = subcircuit(netlist, "slicer")
    dac = subcircuit(netlist, "thr_dac")
    buffer = subcircuit(netlist, "ckbuf")
    slicer_count, dac_count = len(devices(slicer)), len(devices(dac))
    slicer_nets, dac_nets, buffer_nets = nets(slicer), nets(dac), nets(buffer)
    lines, nodesets, saves, names = [], [], ["time", "v(vdd)"], []

    for index in indices:
        offsets = sample_offsets(index, 2 * (slicer_count + dac_count))
        lines.append(f"\n* SAMPLE {index}")
        for role, part in (("d", offsets[:slicer_count + dac_count]), ("e", offsets[slicer_count + dac_count:])):
            name = f"{role}{index}"
            slot = len(names)
            names.append(name)
            lines.append(with_mismatch(slicer, f"slicer_{name}", part[:slicer_count]))
            lines.append(with_mismatch(dac, f"thr_dac_{name}", part[slicer_count:]))
            bits = " ".join(f"cb{bit}_{name}={int(bit == CODE_BITS - 1)}" for bit in range(CODE_BITS))
            lines.append(f".param vd_{name}=0 {bits}")
            lines.append(f"vip_{name} ip_{name} 0 {{vcm+vd_{name}/2}}")
            lines.append(f"vin_{name} in_{name} 0 {{vcm-vd_{name}/2}}")
            lines.append(f"rip_{name} ip_{name} inp_{name} {INPUT_OHMS}")
            lines.append(f"rin_{name} in_{name} inn_{name} {INPUT_OHMS}")
            for bit in range(CODE_BITS):
                lines.append(f"vc{bit}_{name} c{bit}_{name} 0 {{vdd*cb{bit}_{name}}}")
                if f"bit{bit}_n" in dac_nets:
                    nodesets.append(f"v(xdac_{name}.bit{bit}_n)={{vdd*(1-cb{bit}_{name})}}")
                if f"bit{bit}_p" in dac_nets:
                    nodesets.append(f"v(xdac_{name}.bit{bit}_p)={{vdd*cb{bit}_{name}}}")
            codes = " ".join(f"c{bit}_{name}" for bit in range(CODE_BITS))
            lines.append(f"xdac_{name} {codes} thp_{name} thn_{name} vdd 0 thr_dac_{name}")
            lines.append(f"xs_{name} inp_{name} inn_{name} thp_{name} thn_{name} cke{slot // SLICERS_PER_BUFFER} "
                         f"q_{name} qb_{name} vdd 0 slicer_{name}")
            lines.append(f"cq_{name} q_{name} 0 {OUTPUT_FARAD}")
            lines.append(f"cqb_{name} qb_{name} 0 {OUTPUT_FARAD}")
            for net in ("inp", "inn", "thp", "thn", "q", "qb"):
                lines.append(f"cw_{net}_{name} {net}_{name} 0 {{0.15f*wire}}")
            nodesets += slicer_nodesets(f"xs_{name}", slicer_nets, (f"q_{name}", f"qb_{name}"))
            saves += [f"v(xs_{name}.op)", f"v(xs_{name}.om)", f"v(q_{name})", f"v(qb_{name})"]

    # CLOCK BUFFERS
    buffers = -(-len(names) // SLICERS_PER_BUFFER)
    lines.append("\n* CLOCK BUFFERS")
    for slot in range(len(names), buffers * SLICERS_PER_BUFFER):
        lines.append(f"xfill{slot} fill_p fill_n fill_th fill_th cke{slot // SLICERS_PER_BUFFER} "
                     f"qfill{slot} qbfill{slot} vdd 0 slicer")
        nodesets += slicer_nodesets(f"xfill{slot}", slicer_nets, (f"qfill{slot}", f"qbfill{slot}"))
    guesses = {"ckeb": "{vdd}", "ckob": "0", "ckdb": "{vdd}", "ckyb": "0"}
    for number in range(buffers):
        lines.append(f"rckp{number} ckp_source ckp{number} {CLOCK_OHMS}")
        lines.append(f"rckn{number} ckn_source ckn{number} {CLOCK_OHMS}")
        lines.append(f"xbuf{number} ckp{number} ckn{number} cke{number} cko{number} ckd{number} vdd 0 ckbuf")
        lines.append(f"cmux{number} cke{number} 0 {MUX_PINS_FARAD}")
        lines.append(f"codd{number} cko{number} 0 {ODD_CELLS_FARAD}")
        lines.append(f"cdiv{number} ckd{number} 0 {DIVIDER_FARAD}")
        for net in ("cke", "cko", "ckd"):
            lines.append(f"cw_{net}{number} {net}{number} 0 {{0.15f*wire}}")
        nodesets += [f"v(cke{number})=0", f"v(cko{number})={{vdd}}"]
        nodesets += [f"v(xbuf{number}.{net})={value}" for net, value in guesses.items() if net in buffer_nets]

    lines.append("\n* STARTING GUESSES AND SAVED VECTORS")
    lines += [".nodeset " + " ".join(nodesets[start:start + 8]) for start in range(0, len(nodesets), 8)]
    lines += [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    return "\n".join(lines) + "\n", names, slicer_count + dac_count


# NGSPICE SESSION

def environment():
    """ngspice finds its start-up file through signoff. A standalone run takes the one that `make spice` writes."""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        folder = ROOT / "build" / "spice"
        if not (folder / ".spiceinit").is_file():
            raise MismatchError("no ngspice start-up file: run `make spice` or run under signoff")
        env["SPICE_USERINIT_DIR"] = str(folder)
    return env


class Session:
    """One ngspice process in pipe mode, holding one group's deck."""

    def __init__(self, folder, deck):
        self.folder = folder
        self.log = open(folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        env=environment())
        self.marker = 0
        self.singular = 0
        self.retries = 0
        self.unsettled = 0
        self.values = {}
        try:
            text = self.command([])
            problem = FAILURE.search(text)
            if problem:
                raise MismatchError(f"ngspice could not load the deck in {folder} ({problem[0].strip()})")
        except MismatchError:
            self.process.kill()
            self.close()
            raise

    def command(self, lines):
        self.marker += 1
        marker = f"@@ batch {self.marker}"
        self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        out = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(out))
                self.log.flush()
                raise MismatchError(f"ngspice stopped; see {self.folder / 'run.log'}")
            if line.strip() == marker:
                break
            out.append(line)
        text = "".join(out)
        self.log.write(text)
        self.singular += len(SINGULAR.findall(text))
        return text

    def simulate(self, settings):
        changes = []
        for name, (code, volts) in settings.items():
            wanted = {f"vd_{name}": f"{volts:.7e}"}
            wanted.update({f"cb{bit}_{name}": str((code >> bit) & 1) for bit in range(CODE_BITS)})
            for parameter, value in wanted.items():
                if self.values.get(parameter) != value:
                    changes.append(f"alterparam {parameter}={value}")
                    self.values[parameter] = value
        reads = ["let last = length(time) - 1", "print time[last] v(vdd)[last]"]
        for name in settings:
            reads.append(f"print v(xs_{name}.op)[last] v(xs_{name}.om)[last] v(q_{name})[last] v(qb_{name})[last]")

        for tran in TRAN_COMMANDS:
            text = self.command(changes + ["reset", tran] + reads + ["destroy all"])
            changes = []
            if not COLLAPSE.search(text):
                break
            self.retries += 1
        problem = FAILURE.search(text)
        if problem:
            raise MismatchError(f"an ngspice run failed ({problem[0].strip()}); see {self.folder / 'run.log'}")
        decisions, unsettled = read_decisions(text, list(settings))
        self.unsettled += len(unsettled)
        return decisions

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
        try:
            self.process.wait(timeout=60)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
        self.log.close()


# BENCH

class Bench:
    def __init__(self, header, netlist, folder, full=True, before=False):
        self.header = header
        self.netlist = netlist
        self.folder = folder
        self.full = full
        self.before = before
        self.sessions = []
        self.lock = threading.Lock()
        self.stopping = False

    def device_check(self):
        folder = self.folder / "device"
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(self.header, folder / "header.spice")
        (folder / "shift.spice").write_text(f".param shift={SIGMA}\n")
        shutil.copy(ROOT / "bench" / "mismatch_device.sp", folder / "mismatch_device.sp")
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "mismatch_device.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, env=environment())
        text = (folder / "run.log").read_text(errors="replace")
        problem = FAILURE.search(text)
        if done.returncode != 0 or problem:
            cause = problem[0].strip() if problem else f"exit code {done.returncode}"
            raise MismatchError(f"the device check failed ({cause}); see {folder / 'run.log'}")
        return read_shifts(text)

    def group(self, number, indices):
        folder = self.folder / f"group{number}"
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(self.header, folder / "header.spice")
        (folder / "cells.spice").write_text(self.netlist)
        text, names, count = samples_deck(self.netlist, indices)
        (folder / "samples.spice").write_text(text)
        shutil.copy(ROOT / "bench" / "mismatch.sp", folder / "mismatch.sp")

        with self.lock:
            if self.stopping:
                raise MismatchError("stopped after a failure in another group")
            session = Session(folder, "mismatch.sp")
            self.sessions.append(session)
        try:
            samples = [Sample(index) for index in indices]
            plans = {}
            for sample in samples:
                plans[f"d{sample.index}"] = data_plan(sample, self.full, self.before)
                plans[f"e{sample.index}"] = error_plan(sample, self.full)
            steps = run_plans(plans, session.simulate)
        finally:
            session.close()
        return samples, steps, session, count

    def run(self, count):
        shifts = self.device_check()
        groups = np.array_split(np.arange(count), max(1, -(-count // GROUP_SIZE)))
        results = []
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = [pool.submit(self.group, number, [int(index) for index in indices])
                       for number, indices in enumerate(groups)]
            try:
                results = [future.result() for future in futures]
            except BaseException:
                with self.lock:
                    self.stopping = True
                    for session in self.sessions:
                        if session.process.poll() is None:
                            session.process.kill()
                raise
        return shifts, results


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MismatchError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def summary(samples, devices_per_sample, steps, sessions, shifts, cpu, full=True):
    after = [sample.after for sample in samples] + [sample.error_after for sample in samples]
    offsets = {
        "samples": len(samples),
        "devices_per_sample": devices_per_sample,
        "offset_after_trim_mv": 1e3 * abs(worst(after)),
        "offset_after_trim_signed_mv": 1e3 * worst(after),
        "trim_min_codes": min(min(sample.trim_code, sample.error_trim_code) for sample in samples) - CODE_CENTRE,
        "trim_max_codes": max(max(sample.trim_code, sample.error_trim_code) for sample in samples) - CODE_CENTRE,
        "trim_clips": sum(sample.clips["trim"] for sample in samples),
        "thresholds_outside_search": sum(sample.outside for sample in samples),
        "delvtrand_shift_mv": 1e3 * min(abs(value) for value in shifts.values()),
        "mismatch_steps": max(steps),
        "unsettled_decisions": sum(session.unsettled for session in sessions),
        "step_retries": sum(session.retries for session in sessions),
        "singular_warnings": sum(session.singular for session in sessions),
        "cpu_mismatch_s": cpu,
    }
    if not full:
        return offsets
    before = [sample.before for sample in samples if sample.before is not None]
    if before:
        offsets["offset_before_trim_mv"] = 1e3 * abs(worst(before))
        offsets["offset_before_trim_sigma_mv"] = 1e3 * float(np.std(before))
    return {
        **offsets,
        "dac_h1_transfer_lsb": abs(worst([sample.transfer_lsb for sample in samples])),
        "h1_threshold_error_lsb": abs(worst([sample.h1_error_lsb for sample in samples])),
        "level_plus_max_codes": max(sample.level_plus for sample in samples),
        "h1_codes_min": min(sample.h1_codes for sample in samples),
        "h1_codes_max": max(sample.h1_codes for sample in samples),
        "level_clips": sum(sample.clips["level"] for sample in samples),
        "h1_clips": sum(sample.clips["h1"] for sample in samples),
    }


def sample_table(samples):
    lines = ["sample trim before_mv after_mv error_trim error_after_mv mirrored level_plus level_minus level_difference "
             "h1_codes h1_threshold_mv transfer_lsb"]
    millivolts = lambda value, digits: "-" if value is None else f"{1e3 * value:.{digits}f}"
    for sample in sorted(samples, key=lambda item: item.index):
        transfer = "-" if sample.h1_threshold is None else f"{sample.transfer_lsb:.3f}"
        lines.append(f"{sample.index} {sample.trim_code - CODE_CENTRE} {millivolts(sample.before, 3)} "
                     f"{millivolts(sample.after, 4)} {sample.error_trim_code - CODE_CENTRE} "
                     f"{millivolts(sample.error_after, 4)} {'-' if sample.mirrored is None else int(sample.mirrored)} "
                     f"{'-' if sample.level_plus is None else sample.level_plus} "
                     f"{'-' if sample.level_minus is None else sample.level_minus} "
                     f"{'-' if sample.level_difference is None else f'{sample.level_difference:.3f}'} "
                     f"{'-' if sample.h1_codes is None else sample.h1_codes} {millivolts(sample.h1_threshold, 4)} "
                     f"{transfer}")
    return "\n".join(lines) + "\n"


def wire_loads(header_text):
    """The wire-load multiplier that a corner header sets."""
    found = WIRE.findall(header_text)
    if len(found) != 1:
        raise MismatchError("the corner header must set the wire parameter exactly once")
    try:
        return float(found[0])
    except ValueError:
        raise MismatchError(f"the corner header sets wire to {found[0]!r}") from None


def arguments(argv):
    parser = argparse.ArgumentParser(description="slicer offset after trim over seeded threshold mismatch")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--header", type=Path, help="SPICE header of one corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", type=Path, nargs="+", help="cell netlists (default $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", type=Path, help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--before", action="store_true", help="also find each data slicer's offset before trim")
    options = parser.parse_args(argv)
    if options.samples < 1:
        parser.error("--samples must be at least 1")
    try:
        header = options.header or Path(os.environ["SIGNOFF_HEADER"])
        netlists = options.netlist or [Path(os.environ["SIGNOFF_NETLIST"])]
        folder = options.folder or Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        parser.error(f"{missing} is not set; give --header, --netlist and --folder for a standalone run")
    for path in [header, *netlists]:
        if not path.is_file():
            parser.error(f"{path} is not a file")
    netlist = "\n".join(path.read_text() for path in netlists)
    return options.samples, header.resolve(), netlist, folder.resolve(), options.before


def main(argv=None):
    count, header, netlist, folder, with_before = arguments(sys.argv[1:] if argv is None else argv)
    folder.mkdir(parents=True, exist_ok=True)

    # With doubled wire loads only the offsets after trim are found, the figure that the wire-load table carries;
    # the error levels and the h1 transfer are taken at the nominal loads.
    full = wire_loads(header.read_text()) == 1
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    shifts, results = Bench(header, netlist, folder, full, with_before).run(count)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    samples = [sample for group in results for sample in group[0]]
    counts = {group[3] for group in results}
    if len(counts) != 1:
        raise MismatchError("the groups carry different device counts")
    figures = summary(samples, 2 * counts.pop(), [group[1] for group in results], [group[2] for group in results],
                      shifts, cpu, full)
    (folder / "mismatch_samples.txt").write_text(sample_table(samples))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MismatchError as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
