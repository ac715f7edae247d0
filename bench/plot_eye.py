import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

from corner import TX_START, UI, table
from measure import crossings


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_eye.py LANE_RUN_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    figures = {name: float(value) for name, value in
               re.findall(r"(?m)^(\w+) = (\S+)$", (folder / "command.log").read_text())}
    vdd = float(re.search(r"\.param vdd=(\S+)", (folder / "header.spice").read_text())[1])
    trace = table(folder / "lane_tone" / "lane.txt")
    time = trace["time"]
    differential = 1e3 * (trace["v(xlane.outp)"] - trace["v(xlane.outn)"])
    to_sample = 1e-12 * figures["slicer_aperture_ps"]
    instants = crossings(time, trace["v(ckp)"], vdd / 2) + to_sample
    first = TX_START + 1e-12 * figures["pulse_sample_ps"] + 18 * UI
    instants = instants[(instants > first) & (instants < time[-1] - UI)]

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    window = np.linspace(-UI, UI, 161)
    for instant in instants:
        axes.plot(1e12 * window, np.interp(instant + window, time, differential), color="tab:blue", lw=0.4, alpha=0.5)
    for name, style in (("plus", "--"), ("minus", ":")):
        axes.axhline(figures[f"threshold_{name}_mv"], color="tab:red", ls=style, lw=1,
                     label=f"{'+' if name == 'plus' else '-'}h1 slicer threshold")
    axes.axvline(0, color="black", lw=0.8)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("CTLE output (mV differential)")
    axes.set_title(f"{folder.name}: {len(instants)} samples, schematic")
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
