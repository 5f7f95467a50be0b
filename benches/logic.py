import argparse
import ast
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
# the runner hands this process's path to the simulator's Python, which imports the cases
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from spicerun import figure  # noqa: E402

TOP = "ribspur_logic"
CASES = ROOT / "tests" / "logic" / "cases.py"
RESET_BENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
TOOLS = ("iverilog", "vvp")
JOBS = 4                       # Icarus runs at once
TIMESCALE = ("1ps", "1ps")
CHECK_FAILED = "CheckFailed"   # the exception a case raises for its failed checks (tests/logic/harness.py)
PENDING = ROOT / "signoff" / "pending"
MISS = "logic_miss_"            # a pending key that lists a failing case, with its reason


class BenchError(RuntimeError):
    """A tool is missing, a case crashed, or a result could not be read."""


def sources():
    """The RTL, its package first."""
    package = ROOT / "rtl" / "ribspur_pkg.sv"
    rest = sorted(p for p in (ROOT / "rtl").glob("*.sv") if p != package)
    if not package.exists() or not rest:
        raise BenchError("rtl/ is missing its package or its modules")
    return [package] + rest


def case_names(path=CASES):
    """Names of the cocotb tests in the cases module, in file order."""
    tree = ast.parse(Path(path).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise BenchError(f"{path}: no cocotb test found")
    return names


# RESULTS
def read_case(path, name):
    """True if case `name` passed in a cocotb results file, False if it failed its checks.

    A missing or unreadable file, and a case that is absent, skipped, or stopped by anything
    but its own failed checks (the simulator or the bench crashed) raise BenchError.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no results file")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: not a results file ({error})") from error
    found = [case for case in tree.iter("testcase") if case.get("name") == name]
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} results for case {name}")
    case = found[0]
    for tag in ("error", "skipped"):
        if case.find(tag) is not None:
            raise BenchError(f"{path}: case {name} {tag}: {case.find(tag).get('message', '')}")
    failure = case.find("failure")
    if failure is None:
        return True
    # a check that failed says so; any other exception is the bench or the simulator breaking
    if failure.get("type") != CHECK_FAILED:
        raise BenchError(f"{path}: case {name} crashed: {failure.get('type')}: {failure.get('message', '')}")
    return False


RESET_LINE = re.compile(r"^reset_unknowns = (\d+)$")


def read_reset(path):
    """Unknown output bits counted by the reset test; its log must hold exactly one count."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no reset test log")
    counts = [int(m.group(1)) for m in map(RESET_LINE.match, path.read_text(errors="replace").splitlines()) if m]
    if len(counts) != 1:
        raise BenchError(f"{path}: expected one reset_unknowns line, found {len(counts)}")
    return counts[0]


# RUNS
def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError("missing tool: " + ", ".join(missing))
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError as error:
        raise BenchError(f"cocotb is not installed ({error})") from error


def build(folder):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim_build", always=True,
                 timescale=TIMESCALE, build_args=["-g2012"], log_file=folder / "build.log")
    if not (folder / "sim_build" / "sim.vvp").is_file():
        raise BenchError(f"Icarus did not build the logic, see {folder / 'build.log'}")


def run_case(folder, name):
    from cocotb_tools.runner import get_runner

    case_dir = folder / "cases" / name
    case_dir.mkdir(parents=True, exist_ok=True)
    results = case_dir / "results.xml"
    runner = get_runner("icarus")
    runner.test(test_module="cases", hdl_toplevel=TOP, hdl_toplevel_lang="verilog", testcase=name, build_dir=folder / "sim_build",
                test_dir=case_dir, results_xml=str(results), log_file=case_dir / "sim.log", seed=1)
    return read_case(results, name)


def run_reset(folder):
    reset_dir = folder / "reset"
    reset_dir.mkdir(parents=True, exist_ok=True)
    image = reset_dir / "reset.vvp"
    log = reset_dir / "reset.log"
    with open(log, "w") as out:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb"]
                                  + [str(p) for p in sources()] + [str(RESET_BENCH)],
                                  stdout=out, stderr=subprocess.STDOUT)
    if compiled.returncode != 0:
        raise BenchError(f"the reset test did not compile, see {log}")
    run_log = reset_dir / "run.log"
    with open(run_log, "w") as out:
        ran = subprocess.run(["vvp", "-n", str(image)], cwd=reset_dir, stdout=out, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise BenchError(f"the reset test crashed, see {run_log}")
    return read_reset(run_log)


# LISTED MISSES
def listed_misses(path=PENDING, prefix=MISS):
    """Cases that signoff/pending lists as known misses under `prefix` ({case: reason})."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no pending list")
    misses = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(prefix):
            if len(words) < 2:
                raise BenchError(f"{path}: {words[0]} gives no reason")
            misses[words[0][len(prefix):]] = words[1].strip()
    return misses


def judge(names, passed, misses):
    """(failures, listed misses that failed, listed cases that passed); a listed name that is no case raises."""
    unknown = sorted(set(misses) - set(names))
    if unknown:
        raise BenchError("pending lists a miss of no such case: " + ", ".join(unknown))
    failed = [name for name in names if not passed[name]]
    return ([name for name in failed if name not in misses], [name for name in failed if name in misses],
            [name for name in names if name in misses and passed[name]])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "work" / "logic"
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        check_tools()
        names = case_names()
        misses = listed_misses()
        if args.case:
            unknown = set(args.case) - set(names)
            if unknown:
                raise BenchError("no such case: " + ", ".join(sorted(unknown)))
            names = [name for name in names if name in args.case]
        build(folder)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            passed = dict(zip(names, pool.map(lambda name: run_case(folder, name), names)))
        unknowns = run_reset(folder)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    try:
        failed, missed, mended = judge(names, passed, {name: reason for name, reason in misses.items()
                                                       if not args.case or name in names})
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    with open(folder / "summary.txt", "w") as out:
        for name in names:
            state = "pass" if passed[name] else "listed miss" if name in missed else "FAIL"
            out.write(f"{name} {state}\n")
        out.write(f"reset_unknowns {unknowns}\n")
    if failed:
        print("failed cases: " + ", ".join(failed), file=sys.stderr)
    for name in missed:
        print(f"listed miss: {name}: {misses[name]}", file=sys.stderr)
    for name in mended:
        print(f"listed as a miss but passed: {name}; take it off signoff/pending", file=sys.stderr)
    figure("cases", len(names))
    figure("failures", len(failed))
    figure("listed_misses", len(missed))
    figure("listed_passing", len(mended))
    figure("reset_unknowns", unknowns)


if __name__ == "__main__":
    main()
