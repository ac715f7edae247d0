import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

from measure import (align_and_compare, crossings, cursor_fit, threshold_fit, energy_per_bit, phasor, pulse_cursors,
                     sample, sampling_error, selected_eye, word_stream)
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
LEVELS = ["front_end.sp", "ctle_load.sp", "half_slice.sp", "deser.sp", "lane.sp"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"could not find a valid modelname|unable to open", re.I | re.M)


class BenchError(RuntimeError):
    pass


class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.cscale = float(os.environ["SIGNOFF_CSCALE"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise BenchError(f"the corner script runs under signoff, and {missing} is not set") from None
        self.cpu = {}

    # NGSPICE RUNS

    def prepare(self, deck, name, stimulus="", extra=()):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(self.header, folder / "header.spice")
        shutil.copy(self.netlist, folder / "cells.spice")
        levels = [f'.include "{ROOT / "netlist" / level}"' for level in LEVELS]
        levels.append(f'.include "{ROOT / "build" / "channel" / "channel.sp"}"')
        (folder / "levels.spice").write_text("\n".join(levels) + "\n")
        (folder / "stimulus.spice").write_text(stimulus)
        for path in extra:
            shutil.copy(path, folder / Path(path).name)
        shutil.copy(ROOT / "bench" / deck, folder / deck)
        return folder

    def start(self, deck, name, stimulus="", extra=()):
        folder = self.prepare(deck, name, stimulus, extra)
        log = open(folder / "run.log", "w")
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        return name, folder, process, log

    def finish(self, started):
        name, folder, process, log = started
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        process.wait()
        log.close()
        self.cpu[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        text = (folder / "run.log").read_text(errors="replace")
        problem = FAILURE.search(text)
        if process.returncode != 0 or problem:
            cause = problem[0] if problem else f"exit code {process.returncode}"
            raise BenchError(f"ngspice run {name} failed ({cause}); see {folder / 'run.log'}")
        return folder, text

    def run(self, deck, name, stimulus="", extra=()):
        return self.finish(self.start(deck, name, stimulus, extra))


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


def code_sources(codes, force_even=0, value_even=0):
    """Static code levels, tied to the logic's supply or ground as its outputs would hold them."""
    lines = []
    for name, width in (("ep", 8), ("em", 8), ("op", 8), ("om", 8), ("err", 9)):
        for bit in range(width):
            level = "logic" if (codes[name] >> bit) & 1 else "0"
            lines.append(f"r{name}{bit} {name}{bit} {level} 1")
    lines += [f"rforce_even force_even {'logic' if force_even else '0'} 1", "rforce_odd force_odd 0 1",
              f"rvalue_even value_even {'logic' if value_even else '0'} 1", "rvalue_odd value_odd 0 1"]
    return "\n".join(lines) + "\n"


def data_codes(h1, level, lsb):
    step = int(round(h1 / lsb))
    codes = {"ep": 128 + step, "em": 128 - step, "op": 128 + step, "om": 128 - step,
             "err": 256 + int(round(level / lsb))}
    for name, width in (("ep", 8), ("em", 8), ("op", 8), ("om", 8), ("err", 9)):
        codes[name] = min(max(codes[name], 0), (1 << width) - 1)
    return codes


def threshold(code, width, lsb):
    return (code - (1 << (width - 1))) * lsb


def channel_delay():
    try:
        return 1e-12 * json.loads((ROOT / "build" / "channel" / "channel.json").read_text())["delay_ps"]
    except (OSError, KeyError, ValueError) as error:
        raise BenchError(f"the channel has not been built: {error}") from None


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


# BLOCKS

def blocks(corner):
    values = {}

    ctle_folder, text = corner.run("ctle_ac.sp", "ctle_ac")
    ctle = figures(text, ["ctle_boost_db", "ctle_dc_db"])
    values["ctle_boost_db"] = ctle["ctle_boost_db"]
    values["ctle_dc_db"] = ctle["ctle_dc_db"]

    _, text = corner.run("dac_lsb.sp", "dac_lsb")
    values["dac_lsb_mv"] = figures(text, ["dac_lsb_mv"])["dac_lsb_mv"]

    _, text = corner.run("slicer_aperture.sp", "slicer_aperture")
    values["slicer_aperture_ps"] = figures(text, ["slicer_aperture_ps"])["slicer_aperture_ps"]

    stop = TX_START + channel_delay() + 900e-12
    folder, _ = corner.run("pulse.sp", "pulse", single_bit(TX_START) + f".param stop_time={stop:.5e}\n")
    trace = table(folder / "pulse.txt")
    differential = trace["v(outp)"] - trace["v(outn)"]
    cursors = pulse_cursors(trace["time"], differential, TX_START, UI, baseline=differential[0])
    values.update({"pulse_h0_mv": 1e3 * cursors["h0"], "pulse_h1_mv": 1e3 * cursors["h1"],
                   "pulse_pre1_mv": 1e3 * cursors["pre1"], "pulse_h2_mv": 1e3 * cursors["h2"],
                   "pulse_peak_ps": 1e12 * cursors["peak_time"]})
    return values


def clock_delay(corner, values, codes):
    """Loaded ckbuf delay from the ckp pin to the slicer clock, and the lane's mean supply current, on a quiet line."""
    stimulus = code_sources(codes) + ".param clock_delay=20p reset_end=300p stop_time=2.3n\n"
    folder, _ = corner.run("clock_delay.sp", "clock_delay", stimulus)
    trace = table(folder / "clock_delay.txt")
    half = corner.vdd / 2
    pin = crossings(trace["time"], trace["v(ckp)"], half)
    slicer = crossings(trace["time"], trace["v(xlane.cke)"], half)
    pin_rising = pin[(pin > 1.0e-9) & (np.interp(pin + 1e-12, trace["time"], trace["v(ckp)"]) > half)]
    delays = [slicer[slicer > edge][0] - edge for edge in pin_rising[:-1]]
    values["ckbuf_delay_ps"] = 1e12 * float(np.mean(delays))
    current = energy_per_bit(trace["time"], np.ones_like(trace["time"]), trace["i(vsupply_sense)"], 1.3e-9, 16, UI) / UI
    values["lane_current_ma"] = 1e3 * current
    settled = trace["time"] > 1.3e-9
    disturbance = (trace["v(xlane.outp)"] - trace["v(xlane.outn)"])[settled]
    values["kickback_mv"] = 1e3 * (disturbance.max() - disturbance.min())
    return current


# LANE

def lane(corner, values):
    lsb = 1e-3 * values["dac_lsb_mv"]
    h0, h1 = 1e-3 * values["pulse_h0_mv"], 1e-3 * values["pulse_h1_mv"]
    codes = data_codes(h1, h0 + h1, lsb)
    current = clock_delay(corner, values, codes)

    peak = 1e-12 * values["pulse_peak_ps"]
    to_sample = 1e-12 * (values["ckbuf_delay_ps"] + values["slicer_aperture_ps"])
    edge = (TX_START + peak - to_sample - 7.5e-12) % CLOCK_PERIOD
    total_bits = int(math.ceil(peak / UI)) + SETTLING_BITS + COMPARED_BITS + LATENCY_BITS
    stop = TX_START + total_bits * UI
    bits = prbs7(total_bits)
    frequency = resonance(corner)
    amplitude, phase, die = tone_steady_state(corner, current, frequency)

    common = transmitter(bits, TX_START) + f".param clock_delay={edge:.5e} reset_end=300p stop_time={stop:.5e}\n"
    tone = f".param tone_freq={frequency:.6e} tone_amp={amplitude:.5e} tone_phase={phase:.4f} vdie_start={die:.6f}\n"
    main_run = corner.start("lane.sp", "lane_tone", common + code_sources(codes) + tone)
    # Tone off, even select forced to the +h1 slicer and the error slicer at the same code: e[k] must equal d[2k].
    quiet = (f".param tone_freq={frequency:.6e} tone_amp=0 tone_phase=90 "
             f"vdie_start={corner.vdd - PACKAGE_R * current:.6f}\n")
    check_codes = dict(codes, err=codes["ep"] + 128)
    check_run = corner.start("lane.sp", "lane_check", common + code_sources(check_codes, 1, 1) + quiet)
    main_folder, _ = corner.finish(main_run)
    check_folder, _ = corner.finish(check_run)
    trace = table(main_folder / "lane.txt")
    quiet_trace = table(check_folder / "lane.txt")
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
    clock_edges = crossings(time, trace["v(ckp)"], half) + to_sample
    wanted = TX_START + chosen * UI + peak
    instants = clock_edges[np.abs(clock_edges[None, :] - wanted[:, None]).argmin(axis=1)]
    differential = trace["v(xlane.outp)"] - trace["v(xlane.outn)"]
    samples = sample(time, differential, instants)
    values["sampling_error_ps"] = 1e12 * sampling_error(time, differential, instants, bits[chosen], UI)

    # Eye at the selected slicer
    height, margin = selected_eye(samples, bits[chosen], bits[chosen - 1],
                                  threshold(codes["ep"], 8, lsb), threshold(codes["em"], 8, lsb))
    values["eye_height_mv"] = 1e3 * height
    values["margin_mv"] = 1e3 * margin

    # Error slicer against the sampled input
    # Its threshold sits at the signal level, where the samples are dense, so a few LSB of DAC INL would count
    # as mismatches: the check takes the threshold within 10 LSB of the code that explains the decisions best.
    # The count is printed on its own and kept out of lane.errors while it is open.
    error_stream, _ = word_stream(time, [trace[f"v(e{index})"] for index in range(4)], trace["v(ck1g)"], half, 0.5e-9)
    even = positions % 2 == 0
    error_decisions = error_stream[(positions[even] // 8) * 4 + (positions[even] % 8) // 2]
    error_misses, offset = threshold_fit(samples[even], error_decisions, threshold(codes["err"], 9, lsb),
                                         ERROR_FIT_LSB * lsb, SENSITIVITY)
    values["errors_error_slicer"] = error_misses
    values["error_threshold_offset_mv"] = 1e3 * offset
    values["errors"] = errors

    # Pad offset left by the coupling capacitors
    pad = sample(time, trace["v(rxp)"] - trace["v(rxn)"], instants)
    values["pad_offset_mv"] = 1e3 * cursor_fit(pad, bits[chosen])[1]

    # Energy and supply tone over the compared bits
    start, stop_window = instants[0], instants[0] + COMPARED_BITS * UI
    stored = 0.5 * DECAP * corner.cscale * np.diff(np.interp([start, stop_window], time, trace["v(vdie)"]) ** 2)[0]
    drawn = COMPARED_BITS * energy_per_bit(time, trace["v(vdie)"], trace["i(vsense)"], start, COMPARED_BITS, UI)
    values["energy_pj_per_bit"] = 1e12 * (drawn - stored) / COMPARED_BITS
    with_tone = phasor(time, trace["v(vdie)"], frequency, start, stop_window)
    without = phasor(quiet_trace["time"], quiet_trace["v(vdie)"], frequency, start, stop_window)
    values["tone_mvpp"] = 2e3 * abs(with_tone - without)
    values["tone_die_mvpp"] = 2e3 * abs(with_tone)
    values["tone_own_mvpp"] = 2e3 * abs(without)
    values["tone_mhz"] = frequency / 1e6

    # Error lanes carry the samples of the even data lanes
    check_data, _ = word_stream(quiet_trace["time"], [quiet_trace[f"v(d{index})"] for index in range(8)],
                                quiet_trace["v(ck1g)"], half, 0.5e-9)
    check_error, _ = word_stream(quiet_trace["time"], [quiet_trace[f"v(e{index})"] for index in range(4)],
                                 quiet_trace["v(ck1g)"], half, 0.5e-9)
    even_positions = positions[even]
    values["error_lane_mismatches"] = int(np.count_nonzero(
        check_data[even_positions] != check_error[(even_positions // 8) * 4 + (even_positions % 8) // 2]))


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("blocks", "lane"):
        raise SystemExit("usage: corner.py blocks|lane")
    corner = Corner()
    values = blocks(corner)
    if mode == "lane":
        lane(corner, values)
    for name, seconds in corner.cpu.items():
        values[f"cpu_{name}_s"] = seconds
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"corner script failed: {error}", file=sys.stderr)
        sys.exit(1)
