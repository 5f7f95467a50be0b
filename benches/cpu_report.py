import argparse
import re
import sys
from pathlib import Path

# A step the bench timed itself (fit.Steps, div.py): "NAME: 12.3 s ngspice CPU, 14.0 s wall".
STEP = re.compile(r"^(?P<name>[^:]+): (?P<cpu>\S+) s ngspice CPU, (?P<wall>\S+) s wall$")
# ngspice's own count after 'rusage all'. Its elapsed time is the run's wall time, which is its
# CPU time while each run has a core of its own; a CPU line is taken first where there is one.
RUSAGE = re.compile(r"^Total (?P<kind>CPU|elapsed) time \(seconds\) = (?P<seconds>\S+)\s*$")


# ONE RUN FOLDER
def _seconds(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number of seconds") from None
    if not value >= 0 or value == float("inf"):
        raise ValueError(f"{where}: {text!r} is not a number of seconds")
    return value


def logged_cpu(folder):
    """ngspice seconds in the folder's logs: the bench's own step lines plus each deck's rusage."""
    total, found = 0.0, False
    for log in sorted(folder.glob("*.log")):
        cpu, elapsed = None, None
        for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
            where = f"{log}:{number}"
            step = STEP.match(line.strip())
            if step:
                total += _seconds(step["cpu"], where)
                found = True
            usage = RUSAGE.match(line)
            if usage:
                seconds = _seconds(usage["seconds"], where)
                if usage["kind"] == "CPU":
                    cpu = seconds
                else:
                    elapsed = seconds
            elif line.startswith("Total elapsed time") or line.startswith("Total CPU time"):
                raise ValueError(f"{where}: unreadable time line {line!r}")
        if cpu is not None or elapsed is not None:
            total += cpu if cpu is not None else elapsed
            found = True
    return total if found else None


def wall(folder, stem):
    """Seconds from the command record (STEM.log.cmd, written at the start) to its log's last write."""
    record, log = folder / f"{stem}.log.cmd", folder / f"{stem}.log"
    if not log.exists():
        raise ValueError(f"{folder}: {log.name} is missing; the run did not finish")
    seconds = log.stat().st_mtime - record.stat().st_mtime
    if seconds < 0:
        raise ValueError(f"{folder}: {log.name} is older than {record.name}")
    return seconds


# RUN TREE
def runs(root):
    """(bench, folder, stem) of every bench run in a sign-off run folder, faults included."""
    root = Path(root)
    if not root.is_dir():
        raise ValueError(f"{root}: no such run folder")
    found = []
    for record in sorted(root.glob("spec/*/*/command.log.cmd")):
        found.append((record.parent.parent.name, record.parent, "command"))
    for fault in sorted(p for p in root.glob("faults/*") if p.is_dir()):
        nested = sorted(fault.glob("run/spec/*/*/command.log.cmd"))
        stems = [stem for stem in ("run", "command") if (fault / f"{stem}.log.cmd").exists()]
        if nested:
            found += [(f"fault {fault.name}", record.parent, "command") for record in nested]
        elif stems:
            found.append((f"fault {fault.name}", fault, stems[0]))
        else:
            raise ValueError(f"{fault}: neither bench runs nor a command record")
    # a command fault's check on a clean copy
    for record in sorted(root.glob("faults/*.log.cmd")):
        found.append(("fault checks on a clean copy", record.parent, record.name[:-len(".log.cmd")]))
    if not found:
        raise ValueError(f"{root}: no bench runs under spec/ or faults/")
    return found


def report(root):
    """{bench: {runs, cpu, wall, walled}} in seconds; walled counts the runs without a CPU record."""
    table = {}
    for bench, folder, stem in runs(root):
        seconds = wall(folder, stem)
        cpu = logged_cpu(folder)
        row = table.setdefault(bench, {"runs": 0, "cpu": 0.0, "wall": 0.0, "walled": 0})
        row["runs"] += 1
        row["wall"] += seconds
        row["cpu"] += seconds if cpu is None else cpu
        row["walled"] += cpu is None
    return table


def text(table):
    lines = ["| bench | runs | CPU min | wall min | runs timed by wall only |", "|---|---|---|---|---|"]
    for bench, row in table.items():
        lines.append(f"| {bench} | {row['runs']} | {row['cpu'] / 60:.1f} | {row['wall'] / 60:.1f} | {row['walled']} |")
    cpu = sum(row["cpu"] for row in table.values())
    seconds = sum(row["wall"] for row in table.values())
    lines.append(f"| all | {sum(row['runs'] for row in table.values())} | {cpu / 60:.1f} | {seconds / 60:.1f} | "
                 f"{sum(row['walled'] for row in table.values())} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU minutes by bench in a sign-off run folder")
    parser.add_argument("folder", nargs="?", default="build/signoff/ribspur")
    args = parser.parse_args(argv)
    try:
        table = report(args.folder)
    except (ValueError, OSError) as error:
        print(f"cpu report failed: {error}", file=sys.stderr)
        return 1
    print(text(table), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
