import bisect
import math
from dataclasses import dataclass

import numpy as np
import control
from scipy.linalg import expm
from scipy.optimize import brentq, minimize_scalar

PHASES = 4
TAPS = np.arange(1, PHASES + 1) / PHASES        # tap k of a line at k/4 of its delay
PUMP_STEP = 20e-12      # longest step over which a pump curve's current is held (s)


@dataclass
class LoopParams:
    icp: float              # pump current, four branches together (A)
    r: float                # series resistor of the zero (ohm)
    c: float                # series capacitor of the zero (F)
    c1: float               # shunt capacitor at the pump node, as drawn (F)
    r2: float               # ripple-pole resistor (ohm)
    c2: float               # ripple-pole capacitor, as drawn (F)
    kvco: float             # VCO gain at the lock point (Hz/V)
    n: int = 32
    fref: float = 100e6
    delay: float = 10e-9    # slave line, input to last tap, at lock (s)
    c_pump: float = 0.0     # pump drains and wire on the pump node, from the corner's fit (F)
    c_vco: float = 0.0      # varactor wells and wire on vctrl, from the corner's fit (F)
    # Charge times of PFDs 1 to 4 after the compare (s); empty: k D/4, the taps of a line of delay D.
    taps: tuple = ()
    # The pump's output curve from its bench: up and dn currents of the four branches (A, both
    # positive) against the pump node (V). Empty: icp at every voltage. v_lock is the pump
    # node's voltage at lock, where the state's deviations start.
    pump_v: tuple = ()
    pump_up: tuple = ()
    pump_dn: tuple = ()
    v_lock: float = 0.0

    def __post_init__(self):
        for name in ("icp", "r", "c", "c1", "r2", "c2", "kvco", "fref"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name}: must be positive and finite, got {value!r}")
        for name in ("delay", "c_pump", "c_vco"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ValueError(f"{name}: must be finite and not negative, got {value!r}")
        if isinstance(self.n, bool) or int(self.n) != self.n or self.n < 1:
            raise ValueError(f"n: must be a positive whole number, got {self.n!r}")
        curve = [tuple(float(x) for x in getattr(self, name)) for name in ("pump_v", "pump_up", "pump_dn")]
        if len({len(points) for points in curve}) != 1 or len(curve[0]) == 1:
            raise ValueError("pump curve: pump_v, pump_up and pump_dn need one length, none or two points and more")
        values = [x for points in curve for x in points] + [float(self.v_lock)]
        if not all(math.isfinite(x) for x in values):
            raise ValueError("pump curve: NaN or infinite value")
        if any(b <= a for a, b in zip(curve[0], curve[0][1:])):
            raise ValueError("pump curve: pump_v must rise")
        if any(i < 0 for i in curve[1] + curve[2]):
            raise ValueError("pump curve: a current flows the wrong way")
        self.pump_v, self.pump_up, self.pump_dn = curve
        taps = tuple(float(x) for x in self.taps)
        if taps and (len(taps) != PHASES or not all(math.isfinite(x) and x >= 0 for x in taps)):
            raise ValueError(f"taps: need {PHASES} finite times, none negative, got {self.taps!r}")
        self.taps = taps

    @property
    def tap_times(self):
        """Charge times of the four PFDs after the compare (s)."""
        return self.taps or tuple(float(x) for x in TAPS * self.delay)

    def pump_currents(self, v_in):
        """Up and dn currents (A) of the four branches with the pump node v_in from lock (V).

        Past an end of the curve (the curve spans the rails) the pump pushes no further out:
        beyond the low end dn is zero and up keeps its end value, and the other way round.
        """
        if not self.pump_v:
            return self.icp, self.icp
        v = self.v_lock + v_in
        points = self.pump_v
        if v < points[0]:
            return self.pump_up[0], 0.0
        if v > points[-1]:
            return 0.0, self.pump_dn[-1]
        k = min(max(bisect.bisect_right(points, v), 1), len(points) - 1)
        share = (v - points[k - 1]) / (points[k] - points[k - 1])
        return tuple(i[k - 1] + share * (i[k] - i[k - 1]) for i in (self.pump_up, self.pump_dn))

    @property
    def period(self):
        return 1 / self.fref


# CONTINUOUS PLANT
def plant(params):
    """A and B of the filter and VCO; inputs are the pump current (A) and the VCO's offset (Hz).

    The state is [v_in, v_c, v_out, y] as deviations from lock: pump node, series capacitor,
    vctrl, and the feedback edge's lateness (s).
    """
    # C1' dv_in/dt  = i - (v_in - v_c)/R - (v_in - v_out)/R2      C1' = C1 + C_pump
    # C   dv_c/dt   = (v_in - v_c)/R
    # C2' dv_out/dt = (v_in - v_out)/R2                          C2' = C2 + C_vco
    #     dy/dt     = -(Kvco v_out + f_error)/(N fref)
    p = params
    c1 = p.c1 + p.c_pump
    c2 = p.c2 + p.c_vco
    gain = 1 / (p.n * p.fref)
    a = np.array([
        [-(1 / p.r + 1 / p.r2) / c1, 1 / (p.r * c1), 1 / (p.r2 * c1), 0],
        [1 / (p.r * p.c), -1 / (p.r * p.c), 0, 0],
        [1 / (p.r2 * c2), 0, -1 / (p.r2 * c2), 0],
        [0, 0, -p.kvco * gain, 0]])
    b = np.array([[1 / c1, 0], [0, 0], [0, 0], [0, -gain]])
    return a, b


def propagate(a, b, dt):
    """State and input matrices over dt with the inputs held: x' = F x + G u."""
    size, inputs = b.shape
    m = np.zeros((size + inputs, size + inputs))
    m[:size, :size] = a
    m[:size, size:] = b
    e = expm(m * dt)
    return e[:size, :size], e[:size, size:]


class Modes:
    """The filter in its own modes, for the many short steps of the time-domain loop.

    The RC network's modes are real and one is zero (its charge), and y integrates vctrl, so each
    step is closed form: w' = exp(l dt) w + dt phi1 beta i and y' = y - g (Kvco gamma (dt phi1 w +
    dt^2 phi2 beta i) + f_error dt), with phi1 = (e^x - 1)/x and phi2 = (e^x - 1 - x)/x^2 at x = l dt.
    This keeps LAPACK out of the loop, which matters on a machine shared with simulators.
    """

    def __init__(self, params):
        a, b = plant(params)
        values, vectors = np.linalg.eig(a[:3, :3])
        if np.max(np.abs(values.imag)) > 1e-9 * np.max(np.abs(values)):
            raise ValueError("filter modes are not real; the network is not a passive RC ladder")
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.rates = [float(rate) for rate in values.real]
        self.beta = [float(beta) for beta in self.inverse[:, 0] * b[0, 0]]
        self.gamma = [float(gamma) for gamma in self.vectors[2, :]]
        self.gain = float(-b[3, 1])
        self.kvco = float(params.kvco)

    def to_modes(self, voltages):
        return [float(w) for w in self.inverse @ np.asarray(voltages, dtype=float)]

    def to_voltages(self, modes):
        return self.vectors @ np.asarray(modes)

    def step(self, modes, y, dt, current, f_error):
        # plain floats: three modes are too few for numpy's per-call cost
        out = []
        drift = 0.0
        for rate, w, beta, gamma in zip(self.rates, modes, self.beta, self.gamma):
            x = rate * dt
            if abs(x) < 1e-3:
                phi1 = 1 + x / 2 + x * x / 6
                phi2 = 0.5 + x / 6 + x * x / 24
            else:
                phi1 = math.expm1(x) / x
                phi2 = (math.expm1(x) - x) / (x * x)
            drift += gamma * (dt * phi1 * w + dt * dt * phi2 * beta * current)
            out.append(math.exp(x) * w + dt * phi1 * beta * current)
        return out, y - self.gain * (self.kvco * drift + f_error * dt)


def impedance(params, freqs):
    """vctrl over pump current of the continuous filter, loads included (ohm)."""
    p = params
    s = 2j * np.pi * np.asarray(freqs, dtype=float)
    c1 = p.c1 + p.c_pump
    c2 = p.c2 + p.c_vco
    admittance = s * c1 + 1 / (p.r + 1 / (s * p.c)) + 1 / (p.r2 + 1 / (s * c2))
    return 1 / admittance / (1 + s * p.r2 * c2)


def _at(system, freqs, period):
    """A discrete system's response at z = exp(j 2 pi f T)."""
    z = np.exp(2j * np.pi * np.asarray(freqs, dtype=float) * period)
    return np.array([complex(system(zk)) for zk in np.atleast_1d(z)]).reshape(np.shape(z))


# LINEAR SAMPLED LOOP
def plant_system(params):
    """The filter and VCO as a continuous system from the pump current (A) to y (s)."""
    a, b = plant(params)
    return control.ss(a, b[:, :1], [[0, 0, 0, 1]], 0, inputs=["i"], outputs=["y"],
                      states=["v_in", "v_c", "v_out", "y"])


def charge_paths(params):
    """(cycles late, state vector at the next compare) for each PFD's charge per second of error.

    Near lock a change of y moves the fb edge of each PFD, so it adds Icp/4 of charge per second
    at that edge, its tap's time after the sample. An impulse-invariant sample of the plant over
    the rest of the period carries that charge to the next compare.
    """
    system = plant_system(params)
    period = params.period
    paths = []
    for at in params.tap_times:
        late = int(math.floor(at / period + 1e-12))
        rest = period - (at - late * period)
        carried = control.sample_system(system, rest, method="impulse").B[:, 0] / rest
        paths.append((late, carried * params.icp / PHASES))
    return paths


def error_loop(params):
    """Discrete system from the PFD error e (s) at each compare to y (s) at the next.

    The state is x at each compare and the errors of the last cycles whose charges are still to
    land.
    """
    f = control.sample_system(plant_system(params), params.period).A
    paths = charge_paths(params)
    depth = max(late for late, _ in paths)
    size = 4 + depth
    a = np.zeros((size, size))
    b = np.zeros((size, 1))
    a[:4, :4] = f
    for late, gain in paths:
        if late == 0:
            b[:4, 0] += gain
        else:
            a[:4, 3 + late] += gain
    if depth:
        b[4, 0] = 1.0
        for j in range(1, depth):
            a[4 + j, 3 + j] = 1.0
    c = np.zeros((1, size))
    c[0, 3] = 1.0
    names = ["v_in", "v_c", "v_out", "y"] + [f"e_{j}" for j in range(1, depth + 1)]
    return control.ss(a, b, c, 0, params.period, inputs=["e"], outputs=["y"], states=names)


def closed_loop(params):
    """The sampled loop from the reference's lateness r to the feedback's y, with e = y - r.

    Its state is error_loop's, so an initial state of the filter, y and pending errors runs as
    it is. Raises when a closed-loop pole lies on or outside the unit circle.
    """
    loop = control.feedback(error_loop(params), 1, sign=1) * -1
    radius = np.max(np.abs(control.poles(loop)))
    if radius >= 1:
        raise ValueError(f"loop unstable: closed-loop pole at radius {radius:.4f}")
    return loop


def closed_loop_response(params, freqs):
    """Jitter transfer: feedback phase over reference phase at z = exp(j 2 pi f T)."""
    return _at(closed_loop(params), freqs, params.period)


def filter_response(params, freqs):
    """vctrl at the compares over the pump's mean current, charges T/4 apart from the compare (ohm).

    The filter's discrete form alone, the VCO left out: below a tenth of fref it is the
    continuous impedance with the half-period lag of sampling.
    """
    system = plant_system(params)
    period = params.period
    f = control.sample_system(system, period).A[:3, :3]
    gain = sum(control.sample_system(system, period - j * period / PHASES, method="impulse").B[:3, 0]
               / (period - j * period / PHASES) * period / PHASES for j in range(PHASES))
    filter_only = control.ss(f, gain.reshape(3, 1), [[0, 0, 1]], 0, period)
    return _at(filter_only, freqs, period)


def _grid(params):
    return np.logspace(math.log10(params.fref) - 6, math.log10(params.fref / 2), 1200)


def bandwidth_hz(params):
    """Closed-loop -3 dB frequency, above the peak.

    control.bandwidth refines a discrete system's crossing at z = j w, not at exp(j w T), so the
    crossing is bracketed on python-control's frequency response and refined here.
    """
    loop = closed_loop(params)
    freqs = _grid(params)
    gain = control.frequency_response(loop, 2 * np.pi * freqs).magnitude.ravel()
    peak = int(np.argmax(gain))
    below = np.flatnonzero(gain[peak:] < 1 / math.sqrt(2))
    if below.size == 0:
        raise ValueError("closed loop does not fall 3 dB below half the reference frequency")
    k = peak + below[0]
    return brentq(lambda f: abs(_at(loop, f, params.period)) - 1 / math.sqrt(2), freqs[k - 1], freqs[k],
                  xtol=1e-6, rtol=1e-12)


def peaking_db(params):
    """Largest gain of the jitter transfer (dB)."""
    loop = closed_loop(params)
    freqs = _grid(params)
    gain = control.frequency_response(loop, 2 * np.pi * freqs).magnitude.ravel()
    peak = int(np.argmax(gain))
    low, high = freqs[max(peak - 1, 0)], freqs[min(peak + 1, freqs.size - 1)]
    best = minimize_scalar(lambda u: -abs(_at(loop, math.exp(u), params.period)),
                           bounds=(math.log(low), math.log(high)), method="bounded", options={"xatol": 1e-9})
    return 20 * math.log10(max(gain[peak], -best.fun))


def linear_errors(params, phase_error_s, cycles, filter_v=(0.0, 0.0, 0.0), f_error_hz=0.0):
    """PFD error (s) at each compare of the linear loop from a state, as ZLoop.cycle gives it.

    filter_v holds the pump node, series capacitor and vctrl as deviations from lock (V); a VCO
    frequency offset enters as a reference that runs away at f_error / (N fref) seconds a second.
    """
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles: must be a positive whole number, got {cycles!r}")
    loop = closed_loop(params)
    start = np.zeros(loop.nstates)
    start[:3] = filter_v
    start[3] = phase_error_s
    steps = np.arange(int(cycles))
    drift = -f_error_hz / (params.n * params.fref) * params.period * steps
    # the offset is the reference slipping ahead: e = y - r with r = drift
    response = control.forced_response(loop, steps * params.period, U=drift, X0=start)
    return np.asarray(response.outputs, dtype=float).ravel() - drift


# TIME-DOMAIN LOOP
class ZLoop:
    """The loop one reference period at a time, with the PFDs' pulses as they are.

    The feedback edge samples y once a period. Both lines sit on the DLL's vdl, so the slave
    hands the feedback to PFD k at k D/4 and the master hands it the reference at k D/4 too:
    all four PFDs see e = y, and each drives Icp/4 between its two edges, or with a pump curve
    a quarter of the curve's up or dn current at the pump node's voltage. Line mismatch is
    left out; it is the trim's to remove.
    """

    def __init__(self, params):
        self.params = params
        self.period = params.period
        self.modes = Modes(params)
        self.taps = params.tap_times
        self.reset(0.0, 0.0)

    def reset(self, phase_error_s, vctrl_v, c_offset_v=0.0):
        """PFD error at the next compare; all three filter nodes at vctrl_v but C, c_offset_v lower."""
        self.w = self.modes.to_modes([vctrl_v, vctrl_v - c_offset_v, vctrl_v])
        self.y = float(phase_error_s)
        self.pulses = []          # (start, end, +1 up or -1 dn), times from this period's reference edge

    @property
    def state(self):
        """[v_in, v_c, v_out, y] as deviations from lock (V, V, V, s); a copy."""
        return np.append(self.modes.to_voltages(self.w), self.y)

    def set_filter(self, v_in, v_c, v_out):
        """Pump node, series capacitor and vctrl as deviations from lock (V); y is kept."""
        voltages = [float(v) for v in (v_in, v_c, v_out)]
        if not all(math.isfinite(v) for v in voltages):
            raise ValueError(f"filter voltages must be finite, got {voltages}")
        self.w = self.modes.to_modes(voltages)

    @property
    def vctrl(self):
        return float(self.state[2])

    @property
    def v_in(self):
        """Pump node from lock (V)."""
        row = self.modes.vectors[0]
        return float(sum(row[j] * self.w[j] for j in range(len(self.w))))

    @property
    def error(self):
        """Error of every PFD at this compare (s), fb late positive."""
        return self.y

    def cycle(self, pump_on=True, f_error_hz=0.0):
        """Advance one reference period; returns the PFD error at the next compare (s)."""
        period = self.period
        if pump_on:
            error = self.y
            # A pulse longer than a period means a PFD held on through the whole of it.
            width = min(abs(error), period)
            for ref_edge in self.taps:
                start = ref_edge if error > 0 else ref_edge + error
                # An fb edge ahead of this period's start can't act before the sample that
                # produced it; the pulse is moved to start here with its charge kept.
                start = max(start, 0.0)
                self.pulses.append((start, start + width, 1 if error > 0 else -1))

        edges = sorted({0.0, period} | {t for pulse in self.pulses for t in pulse[:2] if 0 < t < period})
        for begin, end in zip(edges[:-1], edges[1:]):
            ups = sum(1 for start, stop, sign in self.pulses if start < end and stop > begin and sign > 0)
            dns = sum(1 for start, stop, sign in self.pulses if start < end and stop > begin and sign < 0)
            # with a pump curve, the current follows the pump node in steps of at most PUMP_STEP
            steps = 1 if not (ups or dns) or not self.params.pump_v else math.ceil((end - begin) / PUMP_STEP)
            for _ in range(steps):
                i_up, i_dn = self.params.pump_currents(self.v_in)
                current = (ups * i_up - dns * i_dn) / PHASES
                self.w, self.y = self.modes.step(self.w, self.y, (end - begin) / steps, current, f_error_hz)
        self.pulses = [(start - period, stop - period, sign) for start, stop, sign in self.pulses if stop > period]
        return self.y


# PHASE STEP
def step_response(params, phase_error_s, c_offset_v, cycles, f_error_hz=0.0):
    """PFD error (s) at each compare, from the first, after a phase step (the four PFDs see the same).

    The pump node and vctrl start at the lock voltage and the series capacitor c_offset_v below it.
    """
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles: must be a positive whole number, got {cycles!r}")
    loop = ZLoop(params)
    loop.reset(phase_error_s, 0.0, c_offset_v)
    errors = [loop.error]
    for _ in range(int(cycles) - 1):
        errors.append(loop.cycle(True, f_error_hz))
    return np.array(errors)


def settle_cycles(errors, limit):
    """Index of the first compare after which |error| stays within limit; len(errors) if never."""
    outside = np.flatnonzero(np.abs(np.asarray(errors)) > limit)
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def best_offset(params, phase_error_s, limit=50e-12, cycles=100, candidates=41):
    """(c_offset_v, cycles) of the preset of C that settles a phase step soonest, as step_response counts.

    Searched over three times the charge that the proportional correction leaves on C, then once
    more around the best. That charge, from the averaged loop's fast mode, is
    e N / (T Kvco R C k) with k = (1 + sqrt(1 - 4/(wc R C)))/2 and wc = Icp R Kvco/N.
    """
    p = params
    wc_rc = p.icp * p.r * p.kvco / p.n * p.r * p.c
    k = (1 + math.sqrt(max(0.0, 1 - 4 / wc_rc))) / 2
    span = 3 * abs(phase_error_s) * p.n / (p.period * p.kvco * p.r * p.c * k)
    if span == 0:
        return 0.0, settle_cycles(step_response(p, phase_error_s, 0.0, cycles), limit)
    centre = 0.0
    for _ in range(2):
        offsets = np.linspace(centre - span, centre + span, candidates)
        settles = [settle_cycles(step_response(p, phase_error_s, offset, cycles), limit) for offset in offsets]
        # settling counts whole cycles, so the fastest offsets form a plateau: take its middle
        ties = np.flatnonzero(np.array(settles) == min(settles))
        best = int(ties[ties.size // 2])
        centre, fastest = float(offsets[best]), settles[best]
        span /= candidates / 4
    return centre, fastest
