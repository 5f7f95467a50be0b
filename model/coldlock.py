import math
import re
from pathlib import Path

import numpy as np

from .loop import ZLoop, settle_cycles

NAMES = ("BIAS_CYCLES", "DLL_CYCLES", "BAND_BITS", "BAND_SETTLE_CYCLES", "BAND_WINDOW_CYCLES",
         "BAND_LAST_WINDOW_CYCLES", "RELEASE_CYCLES", "PULL_IN_CYCLES", "LOCK_WINDOW_CYCLES", "LOCK_WINDOWS",
         "DRIFT_CYCLES", "DRIFT_COUNTS", "PLL_TIMEOUT_CYCLES", "BAND_RETRIES", "TRIM_BITS", "TRIM_SETTLE_CYCLES",
         "TRIM_INTEGRATE_CYCLES")
PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "ribspur_pkg.sv"
LOCK_LIMIT = 50e-12          # the loop bench's lock limit on the PFD error
PHASE_STARTS = 9             # feedback phases tried, -T/2 to T/2
FREQUENCY_STARTS = 5         # VCO offsets tried at vsearch

# CYCLES WITHOUT A NAME IN THE PACKAGE
RESET_SYNC_CYCLES = 2        # rstsync: rst_n released through two reference flops
RESET_STATE_CYCLES = 1       # seq S_RESET
COUNT_START_CYCLES = 1       # fbcount IDLE: run seen and the window opened a cycle after seq raises it
# fbcount PENDING: the closing edge of a window is taken five cycles after it, once the feedback
# side has echoed it through three feedback flops and u_ack has brought both echoes back.
COUNT_ECHO_CYCLES = 5
COUNT_DONE_CYCLES = 1        # seq B_COUNT, P_RUN: done read a cycle after fbcount raises it
HOLD_EXTRA_CYCLES = 2        # seq P_HOLD: HOLD_CYCLES = RELEASE_CYCLES + 2
LATE_DELAY_CYCLES = 2        # lksamp late on r2, then late_q, then seq
STROBE_CYCLES = 1            # seq T_STROBE
SIGN_WAIT_CYCLES = 3         # seq T_SIGN
TRIM_PHASES = 3              # seq S_TRIM: 1 against 2, 3 against 2, 4 against 3

LOCALPARAM = re.compile(r"^\s*localparam\s+(?:int\s+(?:unsigned\s+)?)?(\w+)\s*=\s*([^;]+);", re.MULTILINE)
NUMBER = re.compile(r"^(?:\d+\s*'\s*[sS]?[dD]\s*)?(\d[\d_]*)$")


# PACKAGE
def read_package(path=PACKAGE):
    """The logic's counts by name; a missing file or name, or a value that is not a whole number, raises."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no RTL package")
    found = {name: value.strip() for name, value in LOCALPARAM.findall(path.read_text())}
    counts = {}
    for name in NAMES:
        if name not in found:
            raise KeyError(f"{path}: no localparam {name}")
        match = NUMBER.match(found[name])
        if not match:
            raise ValueError(f"{path}: {name} = {found[name]} is not a whole number")
        counts[name] = int(match.group(1).replace("_", ""))
        if counts[name] < 1:
            raise ValueError(f"{path}: {name} must be at least 1, got {counts[name]}")
    return counts


def drift_windows(counts):
    """Lock windows over which seq judges drift (its DRIFT_WINDOWS)."""
    windows = counts["DRIFT_CYCLES"] // counts["LOCK_WINDOW_CYCLES"]
    if windows < 1:
        raise RuntimeError("DRIFT_CYCLES is shorter than one lock window, so seq has no drift history")
    return windows


# SEQUENCE
def count_cycles(window):
    """One window of fbcount started from idle, to the cycle seq reads its count."""
    return COUNT_START_CYCLES + window + COUNT_ECHO_CYCLES + COUNT_DONE_CYCLES


def first_edge(counts):
    """Cycles from pump on to the opening edge of the first lock window."""
    return counts["PULL_IN_CYCLES"] + COUNT_START_CYCLES


def done_cycle(counts, windows):
    """Cycles from pump on to the edge at which seq judges lock window `windows`."""
    return first_edge(counts) + windows * counts["LOCK_WINDOW_CYCLES"] + COUNT_ECHO_CYCLES + COUNT_DONE_CYCLES


def attempt_cycles(counts, windows):
    """One PLL attempt from P_HOLD to the judgement of lock window `windows`.

    The PFDs are held for RELEASE_CYCLES + 2, the pump comes on RELEASE_CYCLES after
    release_pfd, and the windows run back to back from PULL_IN_CYCLES later.
    """
    return counts["RELEASE_CYCLES"] + HOLD_EXTRA_CYCLES + counts["RELEASE_CYCLES"] + done_cycle(counts, windows)


def sequence_cycles(counts, lock_windows, drift_at=None):
    """Reference cycles of each step from the release of rst_n, as seq spends them.

    lock_windows is the window at which lock is declared after the last release. drift_at, if
    given, adds one retry ahead of the attempt that locks: an attempt in a wrong band until the
    drift check trips at the end of that window, then P_RETRY for BAND_SETTLE_CYCLES.
    """
    band = ((counts["BAND_BITS"] - 1) * (counts["BAND_SETTLE_CYCLES"] + count_cycles(counts["BAND_WINDOW_CYCLES"]))
            + counts["BAND_SETTLE_CYCLES"] + count_cycles(counts["BAND_LAST_WINDOW_CYCLES"]))
    trim_step = counts["TRIM_SETTLE_CYCLES"] + counts["TRIM_INTEGRATE_CYCLES"] + STROBE_CYCLES + SIGN_WAIT_CYCLES
    cycles = {
        "reset": RESET_SYNC_CYCLES + RESET_STATE_CYCLES,
        "bias": counts["BIAS_CYCLES"],
        "dll": counts["DLL_CYCLES"],
        "band": band,
        "pll": attempt_cycles(counts, lock_windows),
        "retry": 0,
        "trim": TRIM_PHASES * counts["TRIM_BITS"] * trim_step,
    }
    if drift_at is not None:
        cycles["retry"] = attempt_cycles(counts, drift_at) + counts["BAND_SETTLE_CYCLES"]
    return cycles


def timeout_retry_cycles(counts):
    """A retry left by the timeout: P_HOLD, PLL_TIMEOUT_CYCLES from release_pfd, then P_RETRY."""
    return counts["RELEASE_CYCLES"] + HOLD_EXTRA_CYCLES + counts["PLL_TIMEOUT_CYCLES"] + counts["BAND_SETTLE_CYCLES"]


# PLL SETTLING
def count_resolution_hz(params, window):
    """VCO frequency of one count in a window: a quarter feedback cycle, from the sampled slave phases."""
    return params.n * params.fref / (4 * window)


def drift_floor_hz(params, counts):
    """VCO error that moves the count by DRIFT_COUNTS over the windows of the drift check."""
    span = drift_windows(counts) * counts["LOCK_WINDOW_CYCLES"]
    return counts["DRIFT_COUNTS"] * params.n * params.fref / (4 * span)


def starts(params, band_step_hz, resolution_hz):
    """(phase error s, VCO offset Hz at vsearch) of every start tried."""
    period = params.period
    phases = np.linspace(-period / 2, period / 2, PHASE_STARTS)
    offsets = np.linspace(-(band_step_hz + resolution_hz), resolution_hz, FREQUENCY_STARTS)
    return [(phase, offset) for offset in offsets for phase in phases]


def lock_wait(params, counts, phase_error_s, offset_hz, limit=LOCK_LIMIT):
    """One start as seq's P_RUN judges it, in cycles from pump on.

    Windows of LOCK_WINDOW_CYCLES open PULL_IN_CYCLES after pump on and run back to back. At
    each window's judgement, in seq's order:

    - pairing fault: `late` high through the window and the count within one of no change
    - drift: the count moved by DRIFT_COUNTS over the last DRIFT_CYCLES // LOCK_WINDOW_CYCLES
      windows, judged once that many windows have ended
    - good window: `late` low throughout and the count within one of where the last bad
      window left it, lock at the LOCK_WINDOWS-th in a row

    Nothing is judged at or after the timeout, PLL_TIMEOUT_CYCLES after release_pfd.

    Returns the cycle of the judgement that declares lock and its window (None if none),
    cycles until the error stays within limit, and the window at which a drift or a pairing
    fault ends the wait (None if none).
    """
    period = params.period
    window = counts["LOCK_WINDOW_CYCLES"]
    span = drift_windows(counts)
    opening = first_edge(counts)
    timeout = counts["PLL_TIMEOUT_CYCLES"] - counts["RELEASE_CYCLES"]
    loop = ZLoop(params)
    loop.reset(phase_error_s, offset_hz / params.kvco)
    errors = np.array([loop.error] + [loop.cycle(True) for _ in range(max(timeout, opening))])

    # count in quarter feedback cycles, fb ahead positive; late as lksamp raises it, seen two cycles on
    quarters = np.floor(-errors / (period / 4))
    late = (errors > period / 4) | (errors < -3 * period / 4)
    result = {"lock": None, "windows": None, "settle": None, "drift": None, "pairing": None}
    settled = settle_cycles(errors, limit)
    if settled < errors.size:
        result["settle"] = settled

    cum = [0]
    base, good = 0, 0
    since = opening
    k = 0
    while done_cycle(counts, k + 1) < timeout:
        k += 1
        done = done_cycle(counts, k)
        seen = late[since - LATE_DELAY_CYCLES:done - LATE_DELAY_CYCLES + 1]
        since = done
        deviation = int(quarters[opening + k * window] - quarters[opening + (k - 1) * window])
        cum.append(cum[-1] + deviation)
        drift = k >= span and abs(cum[k] - cum[k - span]) >= counts["DRIFT_COUNTS"]
        if not drift and seen.all() and abs(deviation) <= 1:
            result["pairing"] = k
            break
        if drift:
            result["drift"] = k
            break
        if not seen.any() and abs(cum[k] - base) <= 1:
            good += 1
        else:
            good, base = 0, cum[k]
        if good == counts["LOCK_WINDOWS"]:
            result["lock"], result["windows"] = done, k
            break
    return result


def slowest(tried, waits):
    """(start, wait) of the slowest start to lock, the first of equals; one that never locks is slowest."""
    if not tried or len(tried) != len(waits):
        raise ValueError("need one lock_wait result for each start tried")
    worst = 0
    for k, wait in enumerate(waits):
        cycles = math.inf if wait["lock"] is None else wait["lock"]
        best = math.inf if waits[worst]["lock"] is None else waits[worst]["lock"]
        if cycles > best:
            worst = k
    return tried[worst], waits[worst]


# COLD LOCK
def cold_lock(params, counts, dll_lock_s, band_step_hz, limit=LOCK_LIMIT):
    """Time of each step of the start-up sequence (s), one band retry included, and their total.

    The PLL step is the slowest of the starts that the band search can leave: the VCO at
    vsearch up to one band step plus one count of the last window below the target (or one
    count above it), and the feedback anywhere within half a period of the reference at the
    first compare. The retry is an attempt in a wrong band caught at the first drift judgement
    and the band step, ahead of the PLL step. A wrong band whose count drifts too slowly for
    the check is left at the timeout instead, which retry_timeout gives.
    """
    period = params.period
    if not dll_lock_s > 0:
        raise ValueError(f"dll_lock_s: must be positive, got {dll_lock_s!r}")
    if not band_step_hz > 0:
        raise ValueError(f"band_step_hz: must be positive, got {band_step_hz!r}")
    if dll_lock_s > counts["DLL_CYCLES"] * period:
        raise RuntimeError(f"the DLL locks in {dll_lock_s * 1e6:.3f} us, after its "
                           f"{counts['DLL_CYCLES']}-cycle window")
    if counts["BAND_RETRIES"] < 1:
        raise RuntimeError("BAND_RETRIES allows no retry, so a wrong band ends in PLL_FAIL")
    span = drift_windows(counts)
    timeout = counts["PLL_TIMEOUT_CYCLES"] - counts["RELEASE_CYCLES"]
    if done_cycle(counts, span) >= timeout:
        raise RuntimeError("PLL_TIMEOUT_CYCLES ends the wait before the first drift judgement")
    if done_cycle(counts, counts["LOCK_WINDOWS"]) >= timeout:
        raise RuntimeError("PLL_TIMEOUT_CYCLES ends the wait before LOCK_WINDOWS windows")

    resolution = count_resolution_hz(params, counts["BAND_LAST_WINDOW_CYCLES"])
    tried = starts(params, band_step_hz, resolution)
    waits = [lock_wait(params, counts, phase, offset, limit) for phase, offset in tried]
    (phase, offset), wait = slowest(tried, waits)
    if wait["lock"] is None:
        reason = (f"drift in a right band at window {wait['drift']}" if wait["drift"] else
                  f"pairing fault at window {wait['pairing']}" if wait["pairing"] else "PLL_TIMEOUT")
        raise RuntimeError(f"no lock from {phase * 1e9:.2f} ns and {offset / 1e6:.1f} MHz: {reason}")

    cycles = sequence_cycles(counts, wait["windows"], span)
    times = {name: value * period for name, value in cycles.items()}
    times["total"] = sum(times.values())
    times["retry_timeout"] = timeout_retry_cycles(counts) * period
    times.update({"cycles": sum(cycles.values()), "lock_cycles": wait["lock"], "lock_windows": wait["windows"],
                  "settle_cycles": wait["settle"], "worst_phase_s": phase, "worst_offset_hz": offset,
                  "resolution_hz": resolution, "drift_floor_hz": drift_floor_hz(params, counts),
                  "false_drift_starts": sum(w["drift"] is not None for w in waits),
                  "pairing_starts": sum(w["pairing"] is not None for w in waits), "starts": len(tried)})
    return times
