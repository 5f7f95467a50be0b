import csv
import heapq
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from loop import LoopParams, ZLoop  # noqa: E402

PERIOD_PS = 10000
N = 32
F_REF = 100e6
F_TARGET = N * F_REF
VSEARCH = 0.65               # bias block's vsearch (V)
SWING = (0.2, 1.6)           # vctrl where the pump current collapses, an estimate; its linear range is 0.4 to 1.4 V
SWING_TOLERANCE = 1e-6       # vctrl within this of an end is at it (V)
D_PB = 200                   # phase buffer delay, both lines (ps)
RESET_PULSE = 150            # PFD reset pulse, added to every pulse (ps)
RELEASE_MISS = 150           # an input edge this soon after the reset falls is missed (ps)
TRIM_LSB = 15                # phase_buf LSB (ps)
TRIM_MID = 16

# LOOP FILTER AND PUMP AS DRAWN, tt; the loads on the filter's ends from the model bench's
# AC run at tt (benches/fit.py filter_loads)
FILTER = {"icp": 0.999e-3, "r": 6.6e3, "c": 80e-12, "c1": 0.35e-12, "r2": 2.5e3, "c2": 0.7e-12,
          "c_pump": 0.56e-12, "c_vco": 0.59e-12}

# FORCED FILTER
# cp4's force buffer slews the integrating node and then settles exponentially. The two
# figures are fitted at ss to the model bench's forced filter (benches/fit.py force_run), so
# that both starts, 0 V and 1.6 V, settle here no sooner than on transistors.
FORCE_SLEW = 3.3e6           # V/s
FORCE_TAU = 46e-9            # s
FORCE_LIMIT = 5e-3           # the logic relies on the forced filter within this of vsearch (V)


def forced(deviation, dt, slew=FORCE_SLEW, tau=FORCE_TAU):
    """A filter node's distance from vsearch (V) after dt (s) of force: slewing down to
    slew * tau, where the two laws meet, and exponential below it."""
    linear = slew * tau
    size = abs(deviation)
    if size > linear:
        slewing = min(dt, (size - linear) / slew)
        size -= slew * slewing
        dt -= slewing
    return math.copysign(size * math.exp(-dt / tau), deviation)


# VCO TABLE
class VcoTable:
    """Frequency against vctrl for each band from a `vco` bench table, straight beyond its ends."""

    def __init__(self, path):
        path = Path(path)
        with open(path) as handle:
            lines = [line for line in handle if not line.startswith("#")]
        rows = list(csv.DictReader(lines))
        if not rows:
            raise ValueError(f"{path}: no rows")
        bands = {}
        for row in rows:
            bands.setdefault(int(row["code"]), []).append((float(row["vctrl_v"]), float(row["f_ghz"]) * 1e9))
        if sorted(bands) != list(range(16)):
            raise ValueError(f"{path}: expected bands 0 to 15, got {sorted(bands)}")
        self.curves = [np.array(sorted(bands[code])) for code in range(16)]
        self.v_low = max(curve[0, 0] for curve in self.curves)
        self.v_high = min(curve[-1, 0] for curve in self.curves)
        self.shift_hz = 0.0

    def frequency(self, band, vctrl):
        curve = self.curves[band]
        k = 0 if vctrl < curve[0, 0] else len(curve) - 2 if vctrl > curve[-1, 0] else None
        if k is None:
            return float(np.interp(vctrl, curve[:, 0], curve[:, 1])) + self.shift_hz
        return float(curve[k, 1] + self.slope(band, vctrl) * (vctrl - curve[k, 0])) + self.shift_hz

    def slope(self, band, vctrl):
        curve = self.curves[band]
        k = int(np.clip(np.searchsorted(curve[:, 0], vctrl) - 1, 0, len(curve) - 2))
        return (curve[k + 1, 1] - curve[k, 1]) / (curve[k + 1, 0] - curve[k, 0])


# ANALOG SIDE
@dataclass
class Options:
    skews_ps: tuple = (0, 0, 0, 0)        # untrimmed slave-side skew of f_k against r_k
    crossing_ps: int = 300               # fb at the logic against the slave line's input edge
    initial_phase_ps: int = 0            # feedback lateness when the divider starts
    monitor_offset_ps: float = 3.0       # unchopped monitor offset a cycle
    wrong_pairing: tuple = None          # (PFD 1..4, +1 or -1) at the first release
    release_residual: float = None       # fb frequency error at vsearch from the first release
    late_glitches: set = field(default_factory=set)   # reference cycles with a glitch at the edge
    filter_start_v: float = VSEARCH       # every filter node before the force acts (V)


class Plant:
    """The analog side seen by the logic, one reference cycle at a time, with its edges in ps."""

    def __init__(self, table, options=None, start_cycle=0):
        self.table = table
        self.options = options or Options()
        # The loop model is linear about vsearch with this gain; the table's own curve comes
        # back through the frequency error handed to it each cycle.
        self.kvco = table.slope(7, VSEARCH)
        self.v0 = VSEARCH
        self.loop = ZLoop(LoopParams(kvco=self.kvco, n=N, fref=F_REF, delay=PERIOD_PS * 1e-12, **FILTER))
        # The loop sees the mean error of the four PFDs; the plant keeps each PFD's own offset.
        self.mean_error = self.options.initial_phase_ps * 1e-12
        self.loop_offset = 0.0
        self.loop.reset(self.mean_error, self.options.filter_start_v - self.v0)
        self.events = []
        self.serial = 0
        self.cycle_index = start_cycle - 1
        self.fb_running = False
        self.fb_stopped = False
        self.late_stuck_low = False
        self.taps_running = False
        self.lateness = {}                # ref cycle -> fb lateness at its start (ps)
        self.pairing = [0, 0, 0, 0]       # whole periods between the loop's lateness and PFD k's
        self.released = [False] * 4
        self.release_log = []             # (cycle, PFD, time, distance to r_k, distance to f_k, error)
        self.first_release_done = False
        self.late_1_previous = False
        self.monitor = 0.0
        self.sign = 0
        self.outputs = {}
        self.residual_applied = False
        self.injected = False

    # PFD ERRORS
    def trims_ps(self):
        codes = [self.outputs.get(f"trim{k}", TRIM_MID) for k in range(1, 5)]
        return np.array([(code - TRIM_MID) * TRIM_LSB for code in codes], dtype=float)

    def offsets_ps(self):
        """Each PFD's error less the loop's lateness (ps): skew, trim and pairing."""
        return (np.array(self.options.skews_ps, dtype=float) + self.trims_ps()
                - np.array(self.pairing) * PERIOD_PS)

    def lateness_ps(self):
        """Feedback lateness at the end of the last planned cycle (ps)."""
        return self.mean_error * 1e12 - self.loop_offset

    def sync_loop(self, vctrl=None):
        """Restart the loop where it is, after a PFD's offset or the filter was moved from outside."""
        offset = float(np.mean(self.offsets_ps()))
        lateness = self.lateness_ps()
        vctrl = self.loop.vctrl if vctrl is None else vctrl
        self.loop_offset = offset
        self.mean_error = (lateness + offset) * 1e-12
        self.loop.reset(self.mean_error, vctrl)

    def lateness_at(self, time):
        """Feedback lateness at `time` (ps), between the values at the planned cycles' edges."""
        n = int(time // PERIOD_PS)
        if n not in self.lateness or n + 1 not in self.lateness:
            raise KeyError(f"no lateness planned around {time} ps")
        local = (time - n * PERIOD_PS) / PERIOD_PS
        return self.lateness[n] + (self.lateness[n + 1] - self.lateness[n]) * local

    def errors_ps(self, time):
        return self.lateness_at(time) + self.offsets_ps()

    # EVENTS
    def push(self, time, signal, value):
        heapq.heappush(self.events, (int(round(time)), self.serial, signal, value))
        self.serial += 1

    def pop_until(self, time):
        out = []
        while self.events and self.events[0][0] < time:
            out.append(heapq.heappop(self.events))
        return out

    # ONE REFERENCE CYCLE
    def plan_cycle(self, outputs):
        """Advance the loop over the cycle after the last one planned and queue its edges.

        The driver keeps one cycle planned ahead of the simulator, so that a feedback edge
        that reaches the logic ahead of its slave-line reference is still in the future.
        """
        self.outputs = outputs
        n = self.cycle_index + 1
        start = n * PERIOD_PS

        self.push(start, "ref", 1)
        self.push(start + PERIOD_PS // 2, "ref", 0)
        if outputs["en"]:
            self.taps_running = True
        if self.taps_running:
            for k in range(1, 5):
                self.push(start + k * PERIOD_PS // 4 + D_PB, f"r{k}", 1)
                self.push(start + k * PERIOD_PS // 4 + D_PB + PERIOD_PS // 2, f"r{k}", 0)

        y_start = self.lateness_ps()
        self.advance_loop(outputs)
        y_end = self.lateness_ps()
        self.lateness[n] = y_start
        self.lateness[n + 1] = y_end
        self.lateness.pop(n - 1000, None)

        if self.fb_running and not self.fb_stopped:
            slope = (y_end - y_start) / PERIOD_PS
            first = math.floor((0 - y_start) / PERIOD_PS * 2) - 1
            for half in range(first, first + 6):
                # edge where (t - y(t)) / T = half / 2, with y linear over the cycle
                offset = (half * PERIOD_PS / 2 + y_start) / (1 - slope)
                if 0 <= offset < PERIOD_PS:
                    t = start + offset
                    value = 1 if half % 2 == 0 else 0
                    self.push(t + self.options.crossing_ps, "fb", value)
                    delays = self.offsets_ps() + np.array(self.pairing) * PERIOD_PS
                    for k in range(1, 5):
                        self.push(t + k * PERIOD_PS / 4 + D_PB + delays[k - 1], f"f{k}", value)

        self.plan_late(n)
        self.cycle_index = n

    def advance_loop(self, outputs):
        if outputs["div_rstb"] and outputs["en"]:
            self.fb_running = True
        released = all(self.released)
        pump_on = bool(outputs["pump_en"]) and released
        # the force buffer runs on the pump's bias, which runs with en
        forcing = bool(outputs["force_vc"])
        if forcing and outputs["en"]:
            self.sync_loop(forced(self.loop.state[1], PERIOD_PS * 1e-12))
        elif float(np.mean(self.offsets_ps())) != self.loop_offset:
            self.sync_loop()
        if (self.options.release_residual is not None and released and not self.residual_applied):
            vctrl = self.v0 + self.loop.vctrl
            self.table.shift_hz += (F_TARGET * (1 + self.options.release_residual)
                                    - self.table.frequency(outputs["band"], vctrl))
            self.residual_applied = True
        vctrl = self.v0 + self.loop.vctrl
        # A pump at the end of its range can push no further that way. The clamp below puts vctrl
        # on the end through the filter's modes, which returns it within rounding, so the ends
        # are judged with a microvolt's tolerance.
        if ((vctrl <= SWING[0] + SWING_TOLERANCE and self.mean_error < 0)
                or (vctrl >= SWING[1] - SWING_TOLERANCE and self.mean_error > 0)):
            pump_on = False
        f_error = (self.table.frequency(outputs["band"], vctrl) - F_TARGET) - self.kvco * self.loop.vctrl
        self.mean_error = self.loop.cycle(pump_on, f_error)

        # the pump saturates at the ends of its swing
        low, high = SWING[0] - self.v0, SWING[1] - self.v0
        if not forcing and not low <= self.loop.vctrl <= high:
            self.sync_loop(min(max(self.loop.vctrl, low), high))
        self.wrap_pairings()

    def wrap_pairings(self):
        """A tri-state PFD slips a cycle when its error passes a whole period either way."""
        for k in range(4):
            if not self.released[k]:
                continue
            error = self.lateness_ps() + self.offsets_ps()[k]
            if error >= PERIOD_PS:
                self.pairing[k] += 1
            elif error <= -PERIOD_PS:
                self.pairing[k] -= 1

    # LOCK SAMPLERS
    def plan_late(self, n):
        """`late` for cycle n, as lksamp makes it, set at r2 of that cycle."""
        errors = self.errors_ps(n * PERIOD_PS)
        late = []
        for k in range(4):
            if not self.released[k]:
                late.append(False)
            elif not self.fb_running or self.fb_stopped:
                late.append(True)
            else:
                e = errors[k]
                late.append(e + RESET_PULSE > PERIOD_PS / 4 or e < -3 * PERIOD_PS / 4)
        value = (any(late[1:]) or self.late_1_previous) and not self.late_stuck_low
        self.late_1_previous = late[0]
        self.push(n * PERIOD_PS + PERIOD_PS // 2 + D_PB + 20, "late", int(value))
        if n in self.options.late_glitches:
            self.push(n * PERIOD_PS - 100, "late_glitch", 1)
            self.push(n * PERIOD_PS + 100, "late_restore", 0)

    # OBSERVATIONS FROM THE LOGIC
    def observe_release(self, k, time):
        """PFD k leaves reset at `time` (ps): its first edges decide which cycle it pairs."""
        if self.released[k - 1]:
            return
        self.released[k - 1] = True
        r_first = self.first_edge_after(time + RELEASE_MISS, (k * PERIOD_PS // 4 + D_PB) % PERIOD_PS)
        lateness = self.lateness_at(time) + self.options.skews_ps[k - 1] + self.trims_ps()[k - 1]
        f_phase = (k * PERIOD_PS / 4 + D_PB + lateness) % PERIOD_PS
        f_first = self.first_edge_after(time + RELEASE_MISS, f_phase)
        error = f_first - r_first
        self.pairing[k - 1] = int(round((lateness - error) / PERIOD_PS))
        wrong = self.options.wrong_pairing
        if not self.first_release_done and wrong and wrong[0] == k:
            # a tri-state PFD holds an error within a period, so only one side is possible
            if abs(error - wrong[1] * PERIOD_PS) < PERIOD_PS:
                self.pairing[k - 1] += wrong[1]
                self.injected = True
        r_distance = self.distance(time, (k * PERIOD_PS // 4 + D_PB) % PERIOD_PS)
        f_distance = self.distance(time, f_phase)
        self.release_log.append((self.cycle_index, k, time, r_distance, f_distance,
                                 lateness - self.pairing[k - 1] * PERIOD_PS))
        if all(self.released):
            self.first_release_done = True

    def observe_reset(self, k):
        self.released[k - 1] = False

    @staticmethod
    def first_edge_after(time, phase):
        base = math.floor((time - phase) / PERIOD_PS) * PERIOD_PS + phase
        return base if base > time else base + PERIOD_PS

    @staticmethod
    def distance(time, phase):
        d = (time - phase) % PERIOD_PS
        return min(d, PERIOD_PS - d)

    def observe_monitor(self, k, controls, time):
        """Integrate the selected pair at its later reference edge r_k; fire on strobe."""
        if controls["mon_rst"]:
            self.monitor = 0.0
            return
        pair = 2 * controls["mon_sel1"] + controls["mon_sel0"] + 1
        if k != pair:
            return
        errors = self.errors_ps(time)
        difference = errors[pair - 1] - errors[pair - 2]
        offset = self.options.monitor_offset_ps
        self.monitor += difference + (-offset if controls["mon_swap"] else offset)

    def observe_strobe(self, time):
        self.sign = 1 if self.monitor > 0 else 0
        self.push(time + 1000, "mon_sign", self.sign)

    # CHECKS
    def fb_phase(self, time):
        """Feedback cycles at `time`, whole and fraction, on the slave phases' reference."""
        return (time - D_PB - self.lateness_at(time - D_PB)) / PERIOD_PS

    def forced_error(self):
        """Largest distance of the three filter nodes from vsearch (V)."""
        return float(np.max(np.abs(self.loop.state[:3])))

    def frequency_error(self, band):
        return self.table.frequency(band, self.v0 + self.loop.vctrl) - F_TARGET

    def stop_feedback(self):
        self.fb_stopped = True
