import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

from measure import MeasureError, pulse_difference
from model import lane as model

TX_START = 50e-12


def clocked_pulse(folder):
    """The clocked pulse of a blocks run, as the bench builds it: the run with the bit less the quiet run, taken again
    at the trained tap-2 code where the bench did so."""
    suffix = "_retake" if (folder / "pulse_bit_retake").is_dir() else ""
    traces = []
    for name in ("pulse_bit", "pulse_quiet"):
        path = folder / f"{name}{suffix}" / "pulse.txt"
        data = np.loadtxt(path, skiprows=1)
        names = path.read_text().split("\n", 1)[0].split()
        traces.append((data[:, names.index("time")], data[:, names.index("v(outp)")] - data[:, names.index("v(outn)")]))
    (times, with_bit), (quiet_times, quiet) = traces
    return model.Pulse(times, pulse_difference(times, with_bit, quiet_times, quiet), TX_START)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model rate against a seeded Monte Carlo on a blocks run's pulse.")
    parser.add_argument("folder", help="a blocks bench's run folder, with pulse_bit, pulse_quiet and model_summary.json")
    parser.add_argument("--jitter-ui", type=float, nargs="+", default=[0.10, 0.15])
    parser.add_argument("--noise-mv", type=float, default=None, help="default: the noise of the run's model")
    parser.add_argument("--bits", type=int, default=2_000_000)
    parser.add_argument("--seed", type=int, default=3)
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder)
    try:
        summary = json.loads((folder / "model_summary.json").read_text())
        pulse = clocked_pulse(folder)
        instant = TX_START + 1e-12 * summary["phase_instants_ps"][0]
        plus, minus = (1e-3 * value for value in summary["phase_thresholds_mv"][0])
        noise = 1e-3 * (arguments.noise_mv if arguments.noise_mv is not None else summary["noise_mv_rms"])
    except (OSError, KeyError, IndexError, ValueError, MeasureError) as error:
        print(f"jitter_check: {error}", file=sys.stderr)
        return 1
    slicers = model.Slicers(plus, minus)

    print(f"{summary['corner']} even phase, thresholds {1e3 * plus:.2f} and {1e3 * minus:.2f} mV, "
          f"{1e3 * noise:.3f} mV rms at the slicer input, {arguments.bits} bits a case, seed {arguments.seed}")
    for jitter_ui in arguments.jitter_ui:
        jitter = jitter_ui * model.UI
        rate = model.ber_pre_fec(model.pulse_eye(pulse, [(instant, slicers)], noise, jitter))
        run = model.simulate_jitter(pulse, instant, slicers, noise, jitter, arguments.bits, arguments.seed)
        found = math.log10(run["errors"] / run["bits"]) if run["errors"] else -math.inf
        print(f"jitter {jitter_ui:.3f} UI: model log10 rate {rate:.3f}, Monte Carlo {found:.3f} "
              f"({run['errors']} errors in {run['bits']} bits)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
