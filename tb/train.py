import argparse
import json
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tb.line import load_model  # noqa: E402
from tb.run_logic import build, cpu_seconds, simulate, work_folder  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Train the logic once on a line model and write what it found.")
    parser.add_argument("model", type=Path, help="line model, JSON")
    parser.add_argument("result", type=Path, help="result file to write, JSON")
    arguments = parser.parse_args()

    try:
        model = load_model(arguments.model)
        result = arguments.result.resolve()
        result.unlink(missing_ok=True)
        folder = work_folder(f"train_{model.corner}")
        runner = build(folder)
        simulate(runner, folder, testcase="train_model",
                 extra_env={"FALRAKE_TRAIN_MODEL": str(arguments.model.resolve()), "FALRAKE_TRAIN_RESULT": str(result)})
        if not result.is_file():
            raise RuntimeError(f"the training run wrote no result; see {folder / 'sim.log'}")
        found = json.loads(result.read_text())
    except Exception as error:
        print(f"training could not run: {error}")
        return 1
    if not os.environ.get("SIGNOFF_DIR"):
        shutil.rmtree(folder)

    trims = " ".join(f"{name} {value:+d}" for name, value in found["trims"].items())
    print(f"corner {found['corner']}: done {found['done']}, "
          f"flags {' '.join(name for name, value in found['flags'].items() if value and name != 'done') or 'none'}")
    print(f"trims {trims}, mirror {found['mirror']}; h1 {found['h1']} (swept optimum {found['optimum_h1']}), "
          f"level {found['level']}, L++ {found['l_plus_plus']}, L-+ {found['l_minus_plus']}")
    print(f"tap 2 {found['tap2']} (zero-forcing optimum {found['optimum_tap2']}), code_tap2 {found['code_tap2']:#04x}")
    print(f"train_words = {found['train_words']}, training_us = {found['training_us']:.2f}")
    print(f"cpu_train_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
