"""Runs ngspice decks for the command benches, under sign-off or by hand.

Under `signoff run` or `signoff sim` the corner's models come in $SIGNOFF_HEADER, the listed
cells in $SIGNOFF_NETLIST and the run folder in $SIGNOFF_DIR. By hand, the header comes
from build/corners (see corners.py), the cells are every spice/*.spice but the top level, and
the run folder is build/work/BENCH/CORNER.
"""
import contextvars
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

import corners

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVELS = ("ribspur_loop", "ribspur_clock", "ribspur_top")


class SimulationError(RuntimeError):
    """ngspice failed, or printed an error."""


# CPU OF THE RUNS
# Each ngspice run's own CPU seconds, read when it is reaped, are added to the tally of the
# step that its thread's context names, so that steps run at once count only their own runs.
STEP = contextvars.ContextVar("spicerun_step", default=None)
_TALLY = {}
_TALLY_LOCK = threading.Lock()


def count_cpu(seconds):
    """Add one run's CPU seconds to the tally of the step that the context names, if any."""
    tag = STEP.get()
    if tag is not None:
        with _TALLY_LOCK:
            _TALLY[tag] = _TALLY.get(tag, 0.0) + seconds


def take_tally(tag):
    """CPU seconds of every run counted under `tag` so far, and the tally closed."""
    with _TALLY_LOCK:
        return _TALLY.pop(tag, 0.0)


def in_step(tag, function, *args):
    """function(*args) in a copy of the caller's context whose runs count under `tag`."""
    def tagged():
        STEP.set(tag)
        return function(*args)
    return contextvars.copy_context().run(tagged)


def submit(pool, function, *args):
    """pool.submit in a copy of the caller's context, so that runs in the worker count where the caller's do."""
    return pool.submit(contextvars.copy_context().run, function, *args)


def wait_cpu(proc, timeout=None):
    """Reap `proc`: (exit code, its CPU seconds, user and system). Past `timeout` (s) it is killed and
    subprocess.TimeoutExpired raised."""
    deadline = None if timeout is None else time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(proc.pid, 0 if deadline is None else os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            proc.kill()
            os.wait4(proc.pid, 0)
            proc.returncode = -9
            raise subprocess.TimeoutExpired(proc.args, timeout)
        time.sleep(0.1)
    proc.returncode = os.waitstatus_to_exitcode(status)
    return proc.returncode, usage.ru_utime + usage.ru_stime


class Sim:
    def __init__(self, bench, corner=None):
        self.corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", {"tt": 1.8, "ss": 1.71, "ff": 1.89}.get(self.corner, 1.8)))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", {"tt": 27, "ss": 125, "ff": -40}.get(self.corner, 27)))
        self.seed = os.environ.get("SIGNOFF_SEED") or None
        if "SIGNOFF_HEADER" in os.environ:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        else:
            self.dir = ROOT / "build" / "work" / bench / self.corner
            self.dir.mkdir(parents=True, exist_ok=True)
            self.header = ROOT / "build" / "corners" / f"{self.corner}.spice"
            if not self.header.exists():
                subprocess.run([sys.executable, str(ROOT / "benches" / "corners.py"),
                                str(self.header.parent)], check=True)
            self.netlist = self.dir / "cells.spice"
            cells = sorted(p for p in (ROOT / "spice").glob("*.spice") if p.stem not in TOP_LEVELS)
            text = "".join(p.read_text() + "\n" for p in cells)
            # Rewritten only when it changes, so that runs in parallel never read it half written.
            if not self.netlist.exists() or self.netlist.read_text() != text:
                self.netlist.write_text(text)
        self.dir.mkdir(parents=True, exist_ok=True)

    def deck(self, title, body, top=False):
        """A whole deck: title, models, cells (and the top level if asked), then the body."""
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}"]
        if top:
            lines += [f".include {ROOT / 'spice' / name}.spice" for name in TOP_LEVELS]
        return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"

    def run(self, name, title, body, top=False, timeout=None):
        """Write NAME.sp in the run folder, run it in batch mode and return the log text."""
        deck = self.dir / f"{name}.sp"
        log = self.dir / f"{name}.log"
        deck.write_text(self.deck(title, body, top))
        with open(log, "w") as out:
            proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.dir, stdout=out, stderr=subprocess.STDOUT)
            code, cpu = wait_cpu(proc, timeout)
        count_cpu(cpu)
        text = log.read_text(errors="replace")
        bad = failures(text)
        if code != 0 or bad:
            raise SimulationError(f"{deck}: exit {code}; " + "; ".join(bad[:5]))
        return text

    def path(self, name):
        return self.dir / name


def own_sim(bench, corner, folder, seed=None, vdd=None):
    """A Sim of `bench` whose run folder and header are its own: the corner, with mismatch on
    `seed` and the supply at `vdd` (V) where they are given."""
    sim = Sim(bench, corner)
    sim.dir = Path(folder).resolve()
    sim.dir.mkdir(parents=True, exist_ok=True)
    sim.vdd = corners.supply(corner, vdd)
    sim.seed = seed
    sim.header = sim.dir / "header.spice"
    sim.header.write_text(corners.header(corner, seed=seed, vdd=vdd))
    return sim


ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation interrupted|timestep too small|"
                   r"could not find a valid modelname|singular matrix", re.IGNORECASE)


# The kit's legacy varactor model evaluates cosh() and powers in behavioural sources, as do the
# bodies of its poly resistors, and these overflow when the first Newton attempt at the operating point swings a node far out. ngspice says so
# as an error and goes on to gmin or source stepping; where that stepping completes, the
# operating point is sound and the messages before it are not a failure. At 125 C the
# first Newton attempt of the whole deck can also find its matrix singular, with the same
# recovery.
# A deck that runs several analyses, each from its own operating point, repeats the messages
# and the recovery at every one; a message is forgiven there only when its own stepping,
# with nothing but the stepping's notes between, completes.
OP_RANGE = re.compile(r"^Error: [-+.0-9e]+(, [-+.0-9e]+)? out of range for (cosh|sinh|exp|\^)$|^Warning: singular matrix:")
OP_RECOVERED = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)
OP_STEPPING = re.compile(r"^\s+in line \S+$|^Note: Starting (dynamic |true )?(gmin|source) stepping$")


def forgiven(lines, n, first_recovered):
    """Whether line n is an operating-point message that a completed stepping recovered from."""
    if not OP_RANGE.search(lines[n]):
        return False
    if n < first_recovered:
        return True
    for line in lines[n + 1:]:
        if OP_RECOVERED.search(line):
            return True
        if line.strip() and not (OP_STEPPING.search(line) or OP_RANGE.search(line)):
            return False
    return False


def failures(text):
    """The error lines of an ngspice log that no recovered operating point forgives."""
    lines = text.splitlines()
    first_recovered = next((n for n, line in enumerate(lines) if OP_RECOVERED.search(line)), -1)
    return [line for n, line in enumerate(lines) if is_error(line) and not forgiven(lines, n, first_recovered)]


def is_error(line):
    return bool(ERROR.search(line))


def control(*commands):
    """A control block that runs one thread and writes wrdata with one time column and names."""
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=9", *commands, "quit", ".endc"])


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(path)
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise ValueError(f"{path}: no data, or columns do not match the header")
    return {name: data[:, index] for index, name in enumerate(names)}


def subckt_ports(path, name):
    """Port names of subcircuit `name`, from its .subckt line in `path` and the continuations."""
    words = []
    for line in Path(path).read_text().splitlines():
        if words and not line.startswith("+"):
            break
        if line.lower().startswith(f".subckt {name.lower()} ") or (words and line.startswith("+")):
            words += line.lstrip("+").split()
    if not words:
        raise ValueError(f"{path}: no .subckt {name} line")
    return [word for word in words[2:] if "=" not in word]


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def spice_value(text):
    """A SPICE number with its scale suffix (30f, 1.5meg, 2k, 1e-12); anything else raises."""
    match = VALUE.match(str(text).strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def figure(name, value, digits=4):
    """Print one figure for sign-off as 'name = number'."""
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


EXTRACTED_CP4 = ROOT / "build" / "extracted" / "cp4.spice"   # written by make extract


def with_extracted(cells, cell, extracted):
    """The cells' text with subcircuit `cell` taken from the text `extracted`; each must hold it once."""
    block = re.compile(rf"^\.subckt {re.escape(cell)}\s.*?^\.ends\b[^\n]*$", re.MULTILINE | re.DOTALL | re.IGNORECASE)
    ours, theirs = block.findall(cells), block.findall(extracted)
    if len(ours) != 1 or len(theirs) != 1:
        raise ValueError(f"{cell}: {len(ours)} subcircuits in the cells and {len(theirs)} in the extraction, need one each")
    if ours[0].split("\n")[0].split() != theirs[0].split("\n")[0].split():
        raise ValueError(f"{cell}: the extraction's ports differ from the schematic's")
    return block.sub(lambda _: theirs[0], cells)


def with_extracted_file(cells, cell, path):
    """with_extracted on the netlist file at `path`, which `make extract` writes; a missing one fails."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path}: no extracted {cell} (make extract)")
    return with_extracted(cells, cell, Path(path).read_text())


def instance_line(label, path, cell, nets):
    """An instance of `cell` with each port on the net that `nets` names for it, in the .subckt's order.

    A port that `nets` leaves out, or a name in `nets` that is no port, raises.
    """
    ports = subckt_ports(path, cell)
    missing = [port for port in ports if port not in nets]
    unknown = sorted(set(nets) - set(ports))
    if missing or unknown:
        raise ValueError(f"{cell}: ports without a net {missing}, nets for no port {unknown}")
    return f"{label} " + " ".join(nets[port] for port in ports) + f" {cell}"
