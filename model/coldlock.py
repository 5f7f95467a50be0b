import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .loop import ZLoop, settle_cycles

NAMES = ("BIAS_CYCLES", "DLL_CYCLES", "BAND_BITS", "BAND_SETTLE_CYCLES", "FORCE_SETTLE_CYCLES", "BAND_WINDOW_CYCLES",
         "BAND_LAST_WINDOW_CYCLES", "RELEASE_CYCLES", "PULL_IN_CYCLES", "LOCK_WINDOW_CYCLES", "LOCK_WINDOWS",
         "DRIFT_CYCLES", "DRIFT_COUNTS", "PLL_TIMEOUT_CYCLES", "BAND_RETRIES", "PAIRING_RETRIES", "TRIM_BITS",
         "TRIM_SETTLE_CYCLES", "TRIM_INTEGRATE_CYCLES")
PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "ribspur_pkg.sv"
LOCK_LIMIT = 50e-12          # the loop bench's lock limit on the PFD error
PHASE_STARTS = 9             # feedback phases tried, -T/2 to T/2
FREQUENCY_STARTS = 5         # VCO offsets tried at vsearch
# A wrong band misses the target at the end of the pump's swing by these fractions of the band
# step there; below the drift floor it can only be left at the timeout.
WRONG_FRACTIONS = (0.125, 0.25, 0.5)
RETRY_PHASES = 3             # feedback phases tried at a release after a band step, -T/2 to T/4
SWING_TOLERANCE = 1e-6      # vctrl within this of an end of the swing is at it (V)
SETTLE_TAIL = 1000           # cycles run past a wrong band's timeout to find where it settles

# CYCLES WITHOUT A NAME IN THE PACKAGE
RESET_SYNC_CYCLES = 2        # rstsync: rst_n released through two reference flops
RESET_STATE_CYCLES = 1       # seq S_RESET
COUNT_START_CYCLES = 1       # fbcount IDLE: run seen and the window opened a cycle after seq raises it
# fbcount PENDING: the closing edge of a window is taken five or six cycles after it, with the
# feedback's phase, once the feedback side has echoed it through three feedback flops and u_ack
# has brought both echoes back. The later is counted.
COUNT_ECHO_CYCLES = 6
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


def timeout_cycles(counts):
    """Cycles from pump on to the timeout, PLL_TIMEOUT_CYCLES after release_pfd."""
    return counts["PLL_TIMEOUT_CYCLES"] - counts["RELEASE_CYCLES"]


def timeout_retry_cycles(counts):
    """A retry left by the timeout: P_HOLD, PLL_TIMEOUT_CYCLES from release_pfd, then P_RETRY."""
    return counts["RELEASE_CYCLES"] + HOLD_EXTRA_CYCLES + counts["PLL_TIMEOUT_CYCLES"] + counts["FORCE_SETTLE_CYCLES"]


def search_cycles(counts, probe_zero=False):
    """The band search from S_BAND to S_PLL; probe_zero adds band 0's own probe over the last window."""
    probe = counts["BAND_SETTLE_CYCLES"] + count_cycles(counts["BAND_LAST_WINDOW_CYCLES"])
    cycles = ((counts["BAND_BITS"] - 1) * (counts["BAND_SETTLE_CYCLES"] + count_cycles(counts["BAND_WINDOW_CYCLES"]))
              + probe)
    return cycles + probe if probe_zero else cycles


def trim_cycles(counts):
    step = counts["TRIM_SETTLE_CYCLES"] + counts["TRIM_INTEGRATE_CYCLES"] + STROBE_CYCLES + SIGN_WAIT_CYCLES
    return TRIM_PHASES * counts["TRIM_BITS"] * step


def sequence_cycles(counts, lock_windows, drift_at=None):
    """Reference cycles of each step from the release of rst_n, as seq spends them.

    lock_windows is the window at which lock is declared after the last release. drift_at, if
    given, adds one retry ahead of the attempt that locks: an attempt in a wrong band until the
    drift check trips at the end of that window, then P_RETRY for FORCE_SETTLE_CYCLES.
    """
    cycles = {
        "reset": RESET_SYNC_CYCLES + RESET_STATE_CYCLES,
        "bias": counts["BIAS_CYCLES"],
        "dll": counts["DLL_CYCLES"],
        "band": search_cycles(counts),
        "pll": attempt_cycles(counts, lock_windows),
        "retry": 0,
        "trim": trim_cycles(counts),
    }
    if drift_at is not None:
        cycles["retry"] = attempt_cycles(counts, drift_at) + counts["FORCE_SETTLE_CYCLES"]
    return cycles


# VCO BANDS
class Bands:
    """VCO frequency (Hz) against vctrl (V) of neighbouring band codes, straight beyond each curve's ends."""

    def __init__(self, codes, curves):
        codes = [int(code) for code in codes]
        if len(codes) < 3 or len(curves) != len(codes) or any(b - a != 1 for a, b in zip(codes, codes[1:])):
            raise ValueError(f"bands: need three or more neighbouring codes with a curve each, got {codes}")
        self.curves = {}
        for code, (v, f) in zip(codes, curves):
            v, f = np.asarray(v, dtype=float), np.asarray(f, dtype=float)
            if v.ndim != 1 or v.size < 2 or f.shape != v.shape or not np.all(np.isfinite(v) & np.isfinite(f)):
                raise ValueError(f"band {code}: curve needs two or more finite points")
            order = np.argsort(v)
            v, f = v[order], f[order]
            if np.any(np.diff(v) <= 0) or np.any(np.diff(f) <= 0):
                raise ValueError(f"band {code}: frequency must rise with vctrl")
            self.curves[code] = (v, f)
        for low, high in zip(codes, codes[1:]):
            if self.frequency(high, self.curves[low][0][0]) <= self.frequency(low, self.curves[low][0][0]):
                raise ValueError(f"band {high} does not run faster than band {low}")
        self.codes = codes

    def frequency(self, code, vctrl):
        v, f = self.curves[code]
        if vctrl < v[0]:
            return float(f[0] + (f[1] - f[0]) / (v[1] - v[0]) * (vctrl - v[0]))
        if vctrl > v[-1]:
            return float(f[-1] + (f[-1] - f[-2]) / (v[-1] - v[-2]) * (vctrl - v[-1]))
        return float(np.interp(vctrl, v, f))


# ONE ATTEMPT
@dataclass
class Wait:
    """How one attempt ends, as seq's P_RUN judges it; cycles from pump on."""
    kind: str                   # lock, drift, late (late held through a window), timeout
    window: int = None          # window judged at the end, none for the timeout
    cycle: int = 0
    settle: int = None          # cycles until the error stays within the limit, None if never
    recent: int = 0             # count moved over the last windows, seq's `recent`
    error: float = 0.0          # PFD error at the end (s)
    vctrl: float = 0.0          # vctrl at the end (V from the loop's reference)


def lock_wait(params, counts, phase_error_s, offset_hz, limit=LOCK_LIMIT):
    """One start at a fixed VCO offset as P_RUN judges it (see wait); the old dict form."""
    end = wait(params, counts, phase_error_s, offset_hz / params.kvco, limit=limit)
    return {"lock": end.cycle if end.kind == "lock" else None,
            "windows": end.window if end.kind == "lock" else None,
            "settle": end.settle,
            "drift": end.window if end.kind == "drift" else None,
            "pairing": end.window if end.kind == "late" else None}


def wait(params, counts, phase_error_s, vctrl_v, vco=None, swing=None, limit=LOCK_LIMIT, tail=0):
    """One attempt from pump on, until lock, a step of the band or the timeout.

    vctrl_v is the start from the loop's reference voltage. Without `vco` the VCO is linear,
    Kvco times that deviation; with it, vco(vctrl) is its frequency error (Hz) at the deviation
    and swing (low, high) bounds the deviation, as the pump's current does at its ends.

    Windows of LOCK_WINDOW_CYCLES open PULL_IN_CYCLES after pump on and run back to back. At
    each window's judgement, in seq's order:

    - late held: `late` high through the window and the count within one of no change (a
      pairing fault while PAIRING_RETRIES allow, otherwise a band step)
    - drift: the count moved by DRIFT_COUNTS over the last DRIFT_CYCLES // LOCK_WINDOW_CYCLES
      windows, judged once that many windows have ended
    - good window: `late` low throughout and the count within one of where the last bad
      window left it, lock at the LOCK_WINDOWS-th in a row

    Nothing is judged after the timeout, PLL_TIMEOUT_CYCLES after release_pfd; at the timeout
    `recent` spans one window fewer than at a judgement, as seq's history register holds it.
    The loop runs `tail` cycles past the timeout for the settling alone.
    """
    period = params.period
    window = counts["LOCK_WINDOW_CYCLES"]
    span = drift_windows(counts)
    opening = first_edge(counts)
    timeout = timeout_cycles(counts)
    loop = ZLoop(params)
    loop.reset(phase_error_s, vctrl_v)
    errors = [loop.error]
    voltages = [loop.vctrl]
    pump_on = True
    for _ in range(max(timeout, opening) + tail):
        f_error = 0.0 if vco is None else vco(loop.vctrl) - params.kvco * loop.vctrl
        if swing is not None:
            # at an end of its swing the pump pushes no further that way
            pump_on = not ((loop.vctrl <= swing[0] + SWING_TOLERANCE and loop.error < 0)
                           or (loop.vctrl >= swing[1] - SWING_TOLERANCE and loop.error > 0))
        errors.append(loop.cycle(pump_on, f_error))
        if swing is not None and not swing[0] <= loop.vctrl <= swing[1]:
            clamped = min(max(loop.vctrl, swing[0]), swing[1])
            loop.set_filter(clamped, clamped, clamped)
        voltages.append(loop.vctrl)
    errors = np.array(errors)

    # count in quarter feedback cycles, fb ahead positive; late as lksamp raises it, seen two cycles on
    quarters = np.floor(-errors / (period / 4))
    late = (errors > period / 4) | (errors < -3 * period / 4)
    settled = settle_cycles(errors, limit)
    settle = settled if settled < errors.size else None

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
        moved = cum[k] - cum[max(k - span, 0)]
        drift = k >= span and abs(moved) >= counts["DRIFT_COUNTS"]
        end = dict(window=k, cycle=done, settle=settle, recent=moved, error=float(errors[done]),
                   vctrl=voltages[done])
        if not drift and seen.all() and abs(deviation) <= 1:
            return Wait("late", **end)
        if drift:
            return Wait("drift", **end)
        if not seen.any() and abs(cum[k] - base) <= 1:
            good += 1
        else:
            good, base = 0, cum[k]
        if good == counts["LOCK_WINDOWS"]:
            return Wait("lock", **end)
    return Wait("timeout", window=None, cycle=timeout, settle=settle,
                recent=cum[k] - cum[max(k - span + 1, 0)], error=float(errors[timeout]), vctrl=voltages[timeout])


def starts(params, band_step_hz, resolution_hz):
    """(phase error s, VCO offset Hz at vsearch) of every start tried."""
    period = params.period
    phases = np.linspace(-period / 2, period / 2, PHASE_STARTS)
    offsets = np.linspace(-(band_step_hz + resolution_hz), resolution_hz, FREQUENCY_STARTS)
    return [(phase, offset) for offset in offsets for phase in phases]


def count_resolution_hz(params, window):
    """VCO frequency of one count in a window: a quarter feedback cycle, from the sampled slave phases."""
    return params.n * params.fref / (4 * window)


def drift_floor_hz(params, counts):
    """VCO error that moves the count by DRIFT_COUNTS over the windows of the drift check."""
    span = drift_windows(counts) * counts["LOCK_WINDOW_CYCLES"]
    return counts["DRIFT_COUNTS"] * params.n * params.fref / (4 * span)


def lock_time(wait_end):
    """Cycles from pump on until lock is declared and the error has settled, None if it never settles."""
    if wait_end.kind != "lock" or wait_end.settle is None:
        return None
    return max(wait_end.cycle, wait_end.settle)


def slowest(tried, waits):
    """(start, wait) of the slowest start to lock, the first of equals; one that never locks is slowest."""
    if not tried or len(tried) != len(waits):
        raise ValueError("need one lock_wait result for each start tried")
    worst = 0
    for k, one in enumerate(waits):
        cycles = math.inf if one["lock"] is None else one["lock"]
        best = math.inf if waits[worst]["lock"] is None else waits[worst]["lock"]
        if cycles > best:
            worst = k
    return tried[worst], waits[worst]


# PATHS
@dataclass
class Route:
    """One way through seq from the release of rst_n to LOCKED: named steps of reference cycles."""
    name: str
    steps: list = field(default_factory=list)       # (step, cycles)

    @property
    def cycles(self):
        return sum(cycles for _, cycles in self.steps)

    def text(self):
        return ", ".join(f"{step} {cycles}" for step, cycles in self.steps)


def worst_path(paths):
    """The path of most cycles, the first of equals; an empty list raises."""
    if not paths:
        raise ValueError("no path to compare")
    worst = paths[0]
    for path in paths[1:]:
        if path.cycles > worst.cycles:
            worst = path
    return worst


def fixed_steps(counts, probe_zero):
    return [("reset", RESET_SYNC_CYCLES + RESET_STATE_CYCLES), ("bias", counts["BIAS_CYCLES"]),
            ("dll", counts["DLL_CYCLES"]), ("band search" + (" and band 0 probe" if probe_zero else ""),
                                            search_cycles(counts, probe_zero))]


def failed_cycles(counts, kind, window=None):
    """One attempt that ends in a band step (drift, late held, timeout) or a pairing re-release, P_HOLD on."""
    if kind == "timeout":
        return timeout_retry_cycles(counts)
    if kind == "pairing":
        return attempt_cycles(counts, window)
    if kind in ("drift", "late"):
        return attempt_cycles(counts, window) + counts["FORCE_SETTLE_CYCLES"]
    raise ValueError(f"unknown attempt end {kind!r}")


def path_cycles(counts, attempts, lock_cycles, probe_zero=False):
    """A whole path: the search, the attempts [(kind, window)] that fail, the attempt that locks
    (lock_cycles from pump on, settling included) and the trim."""
    steps = fixed_steps(counts, probe_zero)
    for kind, window in attempts:
        steps.append((kind if window is None else f"{kind} at window {window}", failed_cycles(counts, kind, window)))
    hold = counts["RELEASE_CYCLES"] + HOLD_EXTRA_CYCLES + counts["RELEASE_CYCLES"]
    steps.append(("lock", hold + lock_cycles))
    steps.append(("trim", trim_cycles(counts)))
    return steps


def wrap(error, period):
    """PFD error after a release by seq's rule: the nearer feedback edge, within half a period."""
    return (error + period / 2) % period - period / 2


def follow(params, counts, bands, code, target_hz, phase, vctrl, vsearch, v_ref, swing, limit, retries=0,
           pairings=0, attempts=()):
    """Every way seq can go from a release in band `code`, as [(attempts, Wait of the end, band)].

    `late` held through one of the windows ahead of the first drift judgement is a pairing
    fault while PAIRING_RETRIES (counted over the whole lock) allow; the re-release keeps vctrl
    and takes the error to the nearer edge. Any other `late` held, a drift or the timeout steps
    the band by `recent`, or keeps it when that is zero, and P_RETRY takes vctrl back to
    vsearch. The release after a band step is tried at RETRY_PHASES phases, since the
    feedback's phase there is not known.
    """
    def vco(deviation):
        return bands.frequency(code, v_ref + deviation) - target_hz

    end = wait(params, counts, phase, vctrl - v_ref, vco, (swing[0] - v_ref, swing[1] - v_ref), limit, SETTLE_TAIL)
    if end.kind == "lock":
        return [(list(attempts), end, code)]
    if end.kind == "late" and end.window < drift_windows(counts) and pairings < counts["PAIRING_RETRIES"]:
        return follow(params, counts, bands, code, target_hz, wrap(end.error, params.period), v_ref + end.vctrl,
                      vsearch, v_ref, swing, limit, retries, pairings + 1, list(attempts) + [("pairing", end.window)])
    attempts = list(attempts) + [(end.kind, end.window)]
    step = -1 if end.recent > 0 else 1 if end.recent < 0 else 0
    if retries == counts["BAND_RETRIES"] or code + step not in bands.curves:
        return [(attempts, end, code)]
    ways = []
    for start in np.linspace(-params.period / 2, params.period / 4, RETRY_PHASES):
        ways += follow(params, counts, bands, code + step, target_hz, start, vsearch, vsearch, v_ref, swing, limit,
                       retries + 1, pairings, attempts)
    return ways


# COLD LOCK
def cold_lock(params, counts, dll_lock_s, band_step_hz, bands=None, vsearch=None, swing=None, v_ref=None,
              limit=LOCK_LIMIT):
    """The worst path that seq can take from the release of rst_n to LOCKED, and every path tried.

    A right band: the slowest of the starts that the band search can leave (the VCO at vsearch
    up to one band step plus one count of the last window below the target, or one count above
    it, the feedback anywhere within half a period), with and without band 0's probe.

    A wrong band: the target lies beyond the middle band's reach at an end of the pump's swing
    by WRONG_FRACTIONS of the band step there, either way. seq is followed from its release
    through every drift, late or timeout step, pairing re-release and retry up to BAND_RETRIES,
    and the attempt after a band step is tried at RETRY_PHASES phases. The time of lock counts
    until the error has settled within `limit` if that comes later than the declaration.

    Every sequence of steps that the counts allow is spelt out from them alone too, since a
    wrong band that drifts more slowly than the smallest fraction tried leaves at the timeout
    or by a held `late`: up to PAIRING_RETRIES re-releases at the last window ahead of the
    first drift judgement, then up to BAND_RETRIES steps of one kind (drift at its first
    judgement, `late` held at the last window before the timeout, or the timeout), then the
    slowest right-band lock, all with band 0's probe.

    Ways that end in PLL_FAIL, or in a lock declared that never settles within `limit`, are
    counted (wrong_failed, wrong_unsettled) and bound no path.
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
    if counts["DLL_CYCLES"] < counts["FORCE_SETTLE_CYCLES"]:
        raise RuntimeError("the first probe comes before the force from reset has settled: "
                           "DLL_CYCLES is shorter than FORCE_SETTLE_CYCLES")
    span = drift_windows(counts)
    timeout = timeout_cycles(counts)
    if done_cycle(counts, span) >= timeout:
        raise RuntimeError("PLL_TIMEOUT_CYCLES ends the wait before the first drift judgement")
    if done_cycle(counts, counts["LOCK_WINDOWS"]) >= timeout:
        raise RuntimeError("PLL_TIMEOUT_CYCLES ends the wait before LOCK_WINDOWS windows")

    # right band
    resolution = count_resolution_hz(params, counts["BAND_LAST_WINDOW_CYCLES"])
    tried = starts(params, band_step_hz, resolution)
    ends = [wait(params, counts, phase, offset / params.kvco, limit=limit) for phase, offset in tried]
    waits = [{"lock": lock_time(end)} for end in ends]
    (phase, offset), worst = slowest(tried, waits)
    end = ends[tried.index((phase, offset))]
    if worst["lock"] is None:
        reason = ("lock declared but never settled within the limit" if end.kind == "lock" else
                  f"{end.kind} in a right band" + (f" at window {end.window}" if end.window else ""))
        raise RuntimeError(f"no lock from {phase * 1e9:.2f} ns and {offset / 1e6:.1f} MHz: {reason}")
    right = worst["lock"]

    paths = []
    for probe_zero in (False, True):
        paths.append(Route("right band" + (", band 0 probed" if probe_zero else ""),
                          path_cycles(counts, [], right, probe_zero)))
    # every sequence of steps that the counts allow, spelt out from them alone
    last = max(k for k in range(1, timeout) if done_cycle(counts, k) < timeout)
    for pairings in range(counts["PAIRING_RETRIES"] + 1):
        for kind, window in (("drift", span), ("late", last), ("timeout", None)):
            for retries in range(counts["BAND_RETRIES"] + 1):
                if retries == 0 and kind != "drift":
                    continue
                attempts = [("pairing", span - 1)] * pairings + [(kind, window)] * retries
                name = f"{pairings} pairing re-releases, {retries} {kind} steps" if retries else \
                    f"{pairings} pairing re-releases"
                paths.append(Route(f"{name}, band 0 probed", path_cycles(counts, attempts, right, True)))

    # wrong bands followed through seq
    followed = []
    unsettled = failed = 0
    if bands is not None:
        if vsearch is None or swing is None or v_ref is None:
            raise ValueError("wrong bands need vsearch, the pump's swing and the loop's reference voltage")
        # the pump's current is taken as full up to the swing's ends and none past them
        flat = replace(params, pump_v=(), pump_up=(), pump_dn=(), v_lock=0.0)
        middle = bands.codes[len(bands.codes) // 2]
        step_at = {end: bands.frequency(middle + 1, end) - bands.frequency(middle, end) for end in swing}
        for fraction in WRONG_FRACTIONS:
            for end_v, sign in ((swing[0], 1), (swing[1], -1)):
                # sign 1: the band runs fast at the low end and the target lies below it
                target = bands.frequency(middle, end_v) - sign * fraction * step_at[end_v]
                for attempts, end_wait, code in follow(flat, counts, bands, middle, target, 0.0, vsearch, vsearch,
                                                       v_ref, swing, limit):
                    name = (f"wrong band {middle} {'above' if sign > 0 else 'below'} the target by "
                            f"{fraction:g} band step at {end_v:.2f} V")
                    cycles = lock_time(end_wait)
                    if end_wait.kind != "lock":
                        failed += 1
                        continue
                    if cycles is None:
                        unsettled += 1
                        continue
                    path = Route(f"{name}, locked in band {code}", path_cycles(counts, attempts, cycles, True))
                    followed.append(path)
    paths += followed

    worst_one = worst_path(paths)
    times = {name: cycles * period for name, cycles in
             (("reset", RESET_SYNC_CYCLES + RESET_STATE_CYCLES), ("bias", counts["BIAS_CYCLES"]),
              ("dll", counts["DLL_CYCLES"]), ("trim", trim_cycles(counts)))}
    times.update({"total": worst_one.cycles * period, "cycles": worst_one.cycles, "path": worst_one,
                  "paths": paths, "lock_cycles": end.cycle, "lock_windows": end.window,
                  "settle_cycles": end.settle, "right_cycles": right,
                  "worst_phase_s": phase, "worst_offset_hz": offset, "resolution_hz": resolution,
                  "drift_floor_hz": drift_floor_hz(params, counts),
                  "false_drift_starts": sum(e.kind == "drift" for e in ends),
                  "pairing_starts": sum(e.kind == "late" for e in ends), "starts": len(tried),
                  "wrong_followed": len(followed), "wrong_unsettled": unsettled, "wrong_failed": failed})
    return times
