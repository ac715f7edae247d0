import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tb" / "reset_test.sv"
FILE_LIST = ROOT / "rtl" / "files.f"
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.M)


class ResetTestError(RuntimeError):
    pass


def sources():
    if not FILE_LIST.is_file():
        raise ResetTestError(f"the file list {FILE_LIST} is missing")
    names = FILE_LIST.read_text().split()
    if not names:
        raise ResetTestError(f"the file list {FILE_LIST} is empty")
    paths = [ROOT / name for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ResetTestError("sources in the file list are missing: " + ", ".join(missing))
    return paths


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise ResetTestError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_test.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH), *map(str, sources())], folder)
    output = run(["vvp", "-n", str(image)], folder)

    # One figure, printed last, or the run did not finish
    figures = FIGURE.findall(output)
    if len(figures) != 1:
        raise ResetTestError(f"expected one unknown_outputs line, found {len(figures)}")
    return int(figures[0])


def main():
    try:
        if "SIGNOFF_DIR" in os.environ:
            reset_test(Path(os.environ["SIGNOFF_DIR"]) / "reset")
        else:
            with tempfile.TemporaryDirectory(prefix="reset_test_") as folder:
                reset_test(Path(folder))
    except (ResetTestError, OSError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_reset_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
