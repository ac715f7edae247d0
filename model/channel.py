import argparse
import json
import math
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
import skrf
from scipy.constants import epsilon_0, mu_0, speed_of_light
from scipy.optimize import brentq

PORT_OHMS = 50.0
FREE_SPACE_OHMS = math.sqrt(mu_0 / epsilon_0)

# wideband Debye dielectric
DEBYE_LOW_HZ = 1e3
DEBYE_HIGH_HZ = 1e12
MATERIAL_HZ = 1e9

# sizing and fit
LOSS_DB = 14.0
LOSS_HZ = 8e9
LONGEST_M = 1.0
FIT_TOP_HZ = 50e9
FIT_TOLERANCE = 1e-3
STATE_FARAD = 1e-12

# pulse
BIT_S = 62.5e-12
EDGE_S = 20e-12
PULSE_START_S = 100e-12


def _check_positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")


def _frequency(f):
    return skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="hz")


@dataclass(frozen=True)
class Leg:
    """One leg of the board trace, FR4-like stripline with a pad at each end."""

    length: float                # m
    permittivity: float = 3.8    # at MATERIAL_HZ
    loss_tangent: float = 0.012  # at MATERIAL_HZ
    impedance: float = 50.0      # lossless, ohm
    width: float = 127e-6        # 5 mil
    thickness: float = 17.5e-6   # half-ounce copper
    resistivity: float = 1.72e-8
    pad: float = 150e-15

    def __post_init__(self):
        for field in fields(self):
            _check_positive(field.name, getattr(self, field.name))
        if self.optical_permittivity <= 1.0:
            raise ValueError(
                f"loss tangent {self.loss_tangent} is too large for a permittivity of {self.permittivity}")

    # DIELECTRIC
    @staticmethod
    def _debye(f):
        f = np.asarray(f, dtype=float)
        return np.log10((DEBYE_HIGH_HZ + 1j * f) / (DEBYE_LOW_HZ + 1j * f))

    @property
    def _debye_spread(self):
        return -self.permittivity * self.loss_tangent / self._debye(MATERIAL_HZ).imag

    @property
    def optical_permittivity(self):
        return self.permittivity - self._debye_spread * self._debye(MATERIAL_HZ).real

    def complex_permittivity(self, f):
        return self.optical_permittivity + self._debye_spread * self._debye(f)

    # PER-UNIT-LENGTH LINE
    def propagation(self, f):
        omega = 2 * np.pi * np.asarray(f, dtype=float)
        shape = self.impedance * math.sqrt(self.permittivity) / FREE_SPACE_OHMS
        resistance = self.dc_ohms / self.length

        # Rdc*sqrt(1 + jw/wc) is causal and tends to the sqrt(f) skin loss with its internal inductance.
        # Its limit Rs/w counts both faces of the strip and as much again in the planes.
        skin_corner = self.resistivity / (mu_0 * self.thickness ** 2)
        series = 1j * omega * mu_0 * shape + resistance * np.sqrt(1 + 1j * omega / skin_corner)
        shunt = 1j * omega * epsilon_0 * self.complex_permittivity(f) / shape
        return np.sqrt(series * shunt), np.sqrt(series / shunt)

    @property
    def delay(self):
        return self.length * math.sqrt(self.optical_permittivity) / speed_of_light

    @property
    def dc_ohms(self):
        return self.length * self.resistivity / (self.width * self.thickness)

    @property
    def dc_s21(self):
        return 2 * PORT_OHMS / (2 * PORT_OHMS + self.dc_ohms)

    # NETWORKS
    def media(self, f, delay_removed=False):
        gamma, characteristic = self.propagation(f)
        if delay_removed:
            gamma = gamma - 2j * np.pi * np.asarray(f, dtype=float) * self.delay / self.length
        return skrf.media.DefinedGammaZ0(_frequency(f), z0_port=PORT_OHMS, z0=characteristic, gamma=gamma)

    def trace(self, f, delay_removed=False):
        return self.media(f, delay_removed).line(self.length, "m")

    def network(self, f):
        media = self.media(f)
        pad = media.shunt_capacitor(self.pad)
        return pad ** media.line(self.length, "m") ** pad

    def insertion_loss_db(self, f=LOSS_HZ):
        s21 = self.network(np.atleast_1d(f)).s[:, 1, 0]
        return -20 * np.log10(np.abs(s21))

    @property
    def dc_loss_db(self):
        return -20 * math.log10(self.dc_s21)


def sized_leg(loss_db=LOSS_DB, frequency=LOSS_HZ, longest=LONGEST_M, **material):
    """Leg whose length gives loss_db at frequency, pads included."""
    _check_positive("loss_db", loss_db)
    _check_positive("frequency", frequency)
    _check_positive("longest", longest)

    def excess(length):
        return Leg(length, **material).insertion_loss_db(frequency)[0] - loss_db

    shortest = 1e-6
    if excess(shortest) >= 0:
        raise ValueError(f"the pads alone lose more than {loss_db} dB at {frequency:g} Hz")
    if excess(longest) <= 0:
        raise ValueError(f"{loss_db} dB at {frequency:g} Hz needs a trace longer than {longest} m")
    return Leg(brentq(excess, shortest, longest, xtol=1e-9), **material)


# RATIONAL FIT
@dataclass(frozen=True)
class Fit:
    poles: np.ndarray       # one of each conjugate pair, rad/s
    residues: np.ndarray    # rows s11, s12, s21, s22
    constants: np.ndarray

    def response(self, row, column, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        index = 2 * row + column
        total = np.full(s.shape, self.constants[index], dtype=complex)
        for pole, residue in zip(self.poles, self.residues[index]):
            total += residue / (s - pole)
            if pole.imag != 0:
                total += np.conj(residue) / (s - np.conj(pole))
        return total

    def network(self, f):
        s = np.empty((len(f), 2, 2), dtype=complex)
        for row in range(2):
            for column in range(2):
                s[:, row, column] = self.response(row, column, f)
        return skrf.Network(frequency=_frequency(f), s=s, z0=PORT_OHMS)

    def worst_error(self, target):
        return float(np.max(np.abs(self.network(target.f).s - target.s)))


def fit_grid():
    return np.unique(np.concatenate([np.geomspace(1e4, 1e9, 50), np.linspace(1e9, FIT_TOP_HZ, 300)]))


def fit_trace(leg):
    f = fit_grid()
    trace = leg.trace(f, delay_removed=True)
    fitter = skrf.vectorFitting.VectorFitting(trace)

    fitter.vector_fit(n_poles_real=2, n_poles_cmplx=8, init_pole_spacing="lin")
    if not fitter.is_passive():
        fitter.passivity_enforce()
    if not fitter.is_passive():
        raise RuntimeError("the vector fit of the trace is not passive")

    fit = Fit(np.array(fitter.poles), np.array(fitter.residues), np.array(fitter.constant_coeff))
    worst = fit.worst_error(trace)
    if worst > FIT_TOLERANCE:
        raise RuntimeError(f"vector fit error {worst:.2e} exceeds {FIT_TOLERANCE:.0e}")
    return fit


def subcircuit_network(leg, fit, f):
    """What the written subcircuit should do: pad, fit, lossless delay, pad."""
    media = skrf.media.DefinedGammaZ0(_frequency(f), z0_port=PORT_OHMS, z0=PORT_OHMS,
                                      gamma=2j * np.pi * np.asarray(f, dtype=float) * leg.delay)
    pad = media.shunt_capacitor(leg.pad)
    return pad ** fit.network(f) ** media.line(1.0, "m") ** pad


# SPICE WRITER
def _number(value):
    return f"{value:.10g}"


def spice_lines(leg, fit):
    lines = [
        "* Generated by model/channel.py, do not edit",
        f"* {leg.length * 1e3:.1f} mm stripline, er {leg.permittivity}, tan d {leg.loss_tangent}, "
        f"{leg.pad * 1e15:.0f} fF pads, {leg.insertion_loss_db()[0]:.2f} dB at {LOSS_HZ / 1e9:g} GHz",
        "*",
        "* The fit holds the trace with its lossless flight time taken out of the propagation",
        "* constant, and the T line behind it puts that time back. The pads stay outside the fit,",
        "* so the far pad's echo returns after the full round trip. Only the trace's own small",
        "* mismatch to 50 ohm returns early, which moves a reflected bit by under 1 % of its peak.",
        "* flight sets the T line's delay and defaults to the trace's own.",
        f".subckt channel in out flight={_number(leg.delay)}",
        "",
        "* PADS",
        f"Cpad_in in 0 {_number(leg.pad)}",
        f"Cpad_out out 0 {_number(leg.pad)}",
    ]

    ports = ["in", "fit_out"]
    for row, node in enumerate(ports, start=1):
        # V(src) = 2b and V(inc) = a, for voltage waves in 50 ohm
        lines += [
            "",
            f"* PORT {row}",
            f"Rport{row} {node} src{row} {_number(PORT_OHMS)}",
            f"Esrc{row} src{row} 0 ref{row} 0 2",
            f"Einc{row} inc{row} 0 {node} ref{row} 1",
            f"Rref{row} ref{row} 0 1",
        ]
        for column in (1, 2):
            constant = fit.constants[2 * (row - 1) + column - 1]
            lines.append(f"Gd{row}{column} 0 ref{row} inc{column} 0 {_number(constant)}")

    # States are scaled by |p| so that their nodes swing like the waves, not by 1e-10 V.
    states = {1: [], 2: []}
    for column in (1, 2):
        lines += ["", f"* STATES DRIVEN BY PORT {column}"]
        for k, pole in enumerate(fit.poles, start=1):
            scale = abs(pole)
            leak = _number(-1 / (STATE_FARAD * pole.real))
            drive = _number(STATE_FARAD * scale)
            if pole.imag == 0:
                node = f"x{column}_{k}"
                lines += [
                    f"Cx{column}_{k} {node} 0 {_number(STATE_FARAD)}",
                    f"Rx{column}_{k} {node} 0 {leak}",
                    f"Gx{column}_{k} 0 {node} inc{column} 0 {drive}",
                ]
                states[column].append((k, [(node, 1.0)], scale))
            else:
                real, imag = f"x{column}_{k}r", f"x{column}_{k}i"
                turn = _number(STATE_FARAD * pole.imag)
                lines += [
                    f"Cx{column}_{k}r {real} 0 {_number(STATE_FARAD)}",
                    f"Rx{column}_{k}r {real} 0 {leak}",
                    f"Gx{column}_{k}r 0 {real} inc{column} 0 {drive}",
                    f"Gy{column}_{k}r {real} 0 {imag} 0 {turn}",
                    f"Cx{column}_{k}i {imag} 0 {_number(STATE_FARAD)}",
                    f"Rx{column}_{k}i {imag} 0 {leak}",
                    f"Gy{column}_{k}i 0 {imag} {real} 0 {turn}",
                ]
                states[column].append((k, [(real, 2.0), (imag, 2.0j)], scale))

    for row in (1, 2):
        lines += ["", f"* REFLECTED WAVE AT PORT {row}"]
        for column in (1, 2):
            residues = fit.residues[2 * (row - 1) + column - 1]
            for k, parts, scale in states[column]:
                residue = residues[k - 1]
                for node, weight in parts:
                    gain = (weight * residue).real / scale
                    lines.append(f"Gr{row}{column}_{node} 0 ref{row} {node} 0 {_number(gain)}")

    lines += [
        "",
        "* FLIGHT TIME",
        f"Tflight fit_out 0 out 0 z0={_number(PORT_OHMS)} td={{flight}} rel=10",
        "",
        ".ends channel",
    ]
    return lines


def write_channel(leg, fit, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "channel.sp").write_text("\n".join(spice_lines(leg, fit)) + "\n")
    figures = {
        "delay_ps": round(leg.delay * 1e12, 3),
        "loss_db_8ghz": round(float(leg.insertion_loss_db(8e9)[0]), 4),
        "dc_loss_db": round(leg.dc_loss_db, 4),
        "length_mm": round(leg.length * 1e3, 3),
    }
    (folder / "channel.json").write_text(json.dumps(figures, indent=2) + "\n")
    return figures


# PULSE RESPONSE
def pulse(transfer, f, bit=BIT_S, edge=EDGE_S, start=PULSE_START_S, step=0.5e-12):
    """Load voltage for a 1 V incident trapezoid, from a transfer sampled at f = 0, df, 2 df, ..."""
    f = np.asarray(f, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if f.ndim != 1 or len(f) < 3 or f[0] != 0 or transfer.shape != f.shape:
        raise ValueError("pulse needs a transfer on a uniform grid that starts at 0 Hz")
    spacing = f[1]
    if not np.allclose(np.diff(f), spacing, rtol=1e-9, atol=0):
        raise ValueError("pulse needs a uniform frequency grid")

    centre = start + edge / 2 + bit / 2
    spectrum = bit * np.sinc(f * bit) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)
    count = int(round(1 / (spacing * step)))
    if count < 2 * len(f):
        raise ValueError("time step too coarse for the frequency grid")
    voltage = np.fft.irfft(spectrum * transfer, n=count) / step
    return np.arange(count) * step, voltage


def leg_pulse(leg, spacing=10e6, top=100e9, **options):
    f = np.arange(0, top + spacing / 2, spacing)
    s21 = np.empty(len(f), dtype=complex)
    s21[0] = leg.dc_s21
    s21[1:] = leg.network(f[1:]).s[:, 1, 0]
    return pulse(s21, f, **options)


def cursors(time, voltage, spacing=BIT_S):
    peak = int(np.argmax(voltage))
    post = np.interp(time[peak] + spacing, time, voltage)
    return time[peak], voltage[peak], post / voltage[peak]


# LOSS PLOT
def plot_loss(leg, fit, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(10e6, 40e9, 4000)
    model = leg.network(f)
    fitted = subcircuit_network(leg, fit, f)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(f / 1e9, -model.s_db[:, 1, 0], label="insertion loss, model")
    axes.plot(f / 1e9, -fitted.s_db[:, 1, 0], "--", label="insertion loss, fit and delay line")
    axes.plot(f / 1e9, -model.s_db[:, 0, 0], linewidth=0.6, label="return loss, model")
    loss = leg.insertion_loss_db(LOSS_HZ)[0]
    axes.plot([LOSS_HZ / 1e9], [loss], "ko")
    axes.annotate(f"{loss:.2f} dB at {LOSS_HZ / 1e9:g} GHz", (LOSS_HZ / 1e9, loss),
                  xytext=(10, -14), textcoords="offset points")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("loss (dB)")
    axes.set_xlim(0, 40)
    axes.set_ylim(0, 80)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Channel leg, {leg.length * 1e3:.0f} mm stripline with {leg.pad * 1e15:.0f} fF pads", fontsize=9)
    figure.text(0.99, 0.01, "model/channel.py, scikit-rf model and its vector fit, no simulation",
                fontsize=6, ha="right", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Board-trace channel leg and its SPICE subcircuit.")
    parser.add_argument("--out", help="folder for channel.sp and channel.json")
    parser.add_argument("--plot", help="PNG of the leg's loss")
    parser.add_argument("--loss-db", type=float, default=LOSS_DB)
    arguments = parser.parse_args(argv)
    if not arguments.out and not arguments.plot:
        parser.error("give --out, --plot or both")

    leg = sized_leg(arguments.loss_db)
    fit = fit_trace(leg)
    if arguments.out:
        for name, value in write_channel(leg, fit, arguments.out).items():
            print(f"channel_{name} = {value}")
    if arguments.plot:
        plot_loss(leg, fit, arguments.plot)


if __name__ == "__main__":
    sys.exit(main())
