import json
import os
import resource
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cocotb_tools.runner import get_runner  # noqa: E402

FILE_LIST = ROOT / "rtl" / "files.f"
TOP = "falrake_logic"
SEED = 20_240_917
# Top level and cocotb module of each part of the bench
PARTS = {"falrake_logic": "tb.test_logic", "adapt": "tb.test_adapt"}


class BenchError(RuntimeError):
    pass


def sources():
    if not FILE_LIST.is_file():
        raise BenchError(f"no file list at {FILE_LIST.relative_to(ROOT)}")
    paths = []
    for line in FILE_LIST.read_text().splitlines():
        for name in line.split("//")[0].split("#")[0].split():
            path = Path(name) if Path(name).is_absolute() else ROOT / name
            if not path.is_file():
                raise BenchError(f"{name} in the file list does not exist")
            paths.append(path)
    if not paths:
        raise BenchError("the file list names no source")
    return paths


def work_folder(name):
    """A folder under $SIGNOFF_DIR when set, else a new temporary one; never among the sources.

    The sign-off's folders lie under build/, which holds nothing committed.
    """
    base = os.environ.get("SIGNOFF_DIR")
    if base:
        folder = Path(base).resolve() / name
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = Path(tempfile.mkdtemp(prefix=f"falrake_{name}_"))
    if (folder == ROOT or ROOT in folder.parents) and ROOT / "build" not in folder.parents:
        raise BenchError(f"work folder {folder} lies inside the repository")
    return folder


def names(top):
    """Build folder, log and results names of one top level; the whole logic keeps the plain ones."""
    suffix = "" if top == TOP else f"_{top}"
    return f"build{suffix}", f"sim{suffix}.log", f"results{suffix}.xml"


def build(folder, top=TOP):
    build_dir, _, _ = names(top)
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=top, build_args=["-g2012"], build_dir=folder / build_dir,
                 timescale=("1ns", "1ps"), always=True, log_file=folder / f"{build_dir}.log")
    return runner


def simulate(runner, folder, testcase=None, extra_env=None, top=TOP):
    """Runs the cocotb module of the top level; raises BenchError when the simulator gives no results."""
    build_dir, log, results_name = names(top)
    try:
        results = runner.test(test_module=PARTS[top], hdl_toplevel=top, testcase=testcase, seed=SEED,
                              build_dir=folder / build_dir, test_dir=folder, extra_env=extra_env or {},
                              results_xml=str(folder / results_name), log_file=folder / log)
    except SystemExit as stop:
        raise BenchError(f"the simulator stopped with code {stop.code}; see {folder / log}") from None
    if not Path(results).is_file():
        raise BenchError(f"the simulation left no results; see {folder / log}")
    return Path(results)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report(results_xmls, results_lines):
    """One line a case, the failed checks over all cases; a case that stopped early counts one failure."""
    found = {}
    for line in results_lines.read_text().splitlines() if results_lines.is_file() else []:
        entry = json.loads(line)
        found[entry["case"]] = entry
    testcases = []
    for results_xml in results_xmls:
        own = list(ElementTree.parse(results_xml).getroot().iter("testcase"))
        if not own:
            raise BenchError(f"{results_xml.name} holds no case")
        testcases += own
    failures = checks = 0
    for testcase in testcases:
        name = testcase.get("name")
        if testcase.find("skipped") is not None:
            continue
        entry = found.get(name)
        if entry is None:
            print(f"case {name}: FAIL (stopped before its checks)")
            failures += 1
            continue
        checks += entry["checks"]
        failures += len(entry["failed"])
        print(f"case {name}: " + (f"FAIL ({', '.join(entry['failed'])})" if entry["failed"] else "pass"))
    if not found:
        raise BenchError("no case reported its checks")
    return checks, failures


def main():
    try:
        folder = work_folder("logic_bench")
        results_lines = folder / "cases.jsonl"
        results_lines.unlink(missing_ok=True)
        results_xmls = [simulate(build(folder, top), folder, extra_env={"FALRAKE_LOGIC_RESULTS": str(results_lines)},
                                 top=top) for top in PARTS]
        checks, failures = report(results_xmls, results_lines)
    except Exception as error:
        print(f"logic bench could not run: {error}")
        print(f"cpu_logic_s = {cpu_seconds():.1f}")
        return 1
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"cpu_logic_s = {cpu_seconds():.1f}")
    if failures:
        print("logs = " + ", ".join(str(folder / names(top)[1]) for top in PARTS))
    elif not os.environ.get("SIGNOFF_DIR"):
        shutil.rmtree(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
