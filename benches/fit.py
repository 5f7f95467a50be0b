"""Block figures at one corner and the z-domain model fitted to them; benches/loop.py runs them (bench `model`)."""
import os

# The model steps small matrices thousands of times; threaded BLAS on a machine shared with
# simulators spins far more CPU than the work needs, so it is held to one thread here.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import sys  # noqa: E402
import time  # noqa: E402
from concurrent.futures import ThreadPoolExecutor  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE / "behavioural"))

import cp  # noqa: E402
import dll  # noqa: E402
import pump_gain  # noqa: E402
import vco  # noqa: E402
from model.coldlock import LOCK_LIMIT, PACKAGE, Bands, cold_lock, read_package  # noqa: E402
from model.loop import LoopParams, bandwidth_hz, peaking_db  # noqa: E402
from blocks import cap_side  # noqa: E402
import spicerun  # noqa: E402
from spicerun import control, instance_line, read_wrdata, spice_value  # noqa: E402

PERIOD = 10e-9
# The pump's output curve for the model: every 20 mV from rail to rail. At a rail the current
# that would push the node further out is its switches' leakage, which may read a few nA the
# wrong way; up to LEAKAGE of that is taken as zero, more fails.
PUMP_CURVE_STEP = 0.02
PUMP_CURVE_MARGIN = 0.0
LEAKAGE = 1e-6
LINE_STEP = 0.02               # vdl either side of lock for the line gain (V)
# The DLL locks from rst in 0.19 to 0.64 us over the corners, so one microsecond
# shows it and a flat tail. A DLL slower than that fails here, though its window is longer.
DLL_RUN = 1.0e-6


# RUN LOG
class Steps:
    """Each step's ngspice CPU time and wall time, one line a step in the run folder's log.

    A group of steps run at once logs one line under its steps' names joined by " + ". The CPU
    time is that of the ngspice runs made inside the step or group, in whatever thread.
    """

    def __init__(self, log=None):
        self.log = log
        self.cpu = {}

    def run(self, name, function, *args):
        return self.run_all({name: (function, *args)})[name]

    def run_all(self, jobs):
        """Independent steps {name: (function, *args)} at once, a thread each; their results by name.

        The CPU logged is that of the ngspice runs made in the steps (spicerun's tally), so
        other work of the bench going on beside them is not counted here.
        """
        if not jobs:
            raise ValueError("steps: nothing to run")
        tag = object()
        start = time.time()
        try:
            if len(jobs) == 1:
                (name, (function, *args)), = jobs.items()
                results = {name: spicerun.in_step(tag, function, *args)}
            else:
                with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
                    futures = {name: pool.submit(spicerun.in_step, tag, function, *args)
                               for name, (function, *args) in jobs.items()}
                    results = {name: future.result() for name, future in futures.items()}
        finally:
            cpu = spicerun.take_tally(tag)
        name = " + ".join(jobs)
        self.cpu[name] = cpu
        if self.log:
            print(f"{name}: {cpu:.1f} s ngspice CPU, {time.time() - start:.1f} s wall", file=self.log, flush=True)
        return results


# FILTER VALUES
def filter_values(sim):
    """R, C, C1, R2, C2 of `lpf` at this corner, fitted to its simulated impedances."""
    from scipy.optimize import least_squares

    body = "iin 0 in dc 0 ac 1\nxlpf in out vz 0 lpf\n.ac dec 20 1k 1g\n" + control(
        "run", "wrdata lpf_ac.txt vr(in) vi(in) vr(out) vi(out)")
    sim.run("lpf_ac", "loop filter impedance", body)
    data = read_wrdata(sim.path("lpf_ac.txt"))
    s = 2j * np.pi * data["frequency"]
    z_in = data["vr(in)"] + 1j * data["vi(in)"]
    h_out = (data["vr(out)"] + 1j * data["vi(out)"]) / z_in

    def residual(p):
        r, c, c1, r2, c2 = np.exp(p)
        z_out = r2 + 1 / (s * c2)
        z = 1 / (s * c1 + 1 / (r + 1 / (s * c)) + 1 / z_out)
        h = (1 / (s * c2)) / z_out
        return np.concatenate([np.log(np.abs(z / z_in)), np.angle(z / z_in),
                               np.log(np.abs(h / h_out)), np.angle(h / h_out)])

    fit = least_squares(residual, np.log([6e3, 80e-12, 0.5e-12, 3e3, 0.7e-12]))
    if np.max(np.abs(fit.fun)) > 0.05:
        raise RuntimeError(f"lpf: the fitted network misses the simulated one by {np.max(np.abs(fit.fun)):.3f}")
    return dict(zip(("r", "c", "c1", "r2", "c2"), np.exp(fit.x)))


# LOADS ON THE FILTER
LOAD_FREQUENCY = 1e6           # inside the loop's band, far below every pole of the loads
SPICE = HERE.parent / "spice"


def wire_load(name, cell):
    """Capacitance (F) of the wire load `name` in spice/CELL.spice."""
    for line in (SPICE / f"{cell}.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] == name:
            if len(words) != 4:
                raise ValueError(f"spice/{cell}.spice: {name} is not a plain capacitor line")
            return spice_value(words[3])
    raise ValueError(f"spice/{cell}.spice: no {name}")


def load_deck(sim, band, vctrl):
    """The idle pump's output and the VCO's control input, each on an AC source at vctrl."""
    pump = "\n".join([
        cp.bias_lines(sim, "ibp", "p"),
        "* pump between events: up and dn switches off, enabled",
        f"vcp cp_out 0 dc {vctrl:.6f} ac 1",
        f"vvz vzp 0 dc {vctrl:.6f}",
        "xcp vdd vss vdd vdd vdd vdd vss vss vss vss ibp vdd vss vsearchp cp_out vzp cp4",
    ])
    clock = vco.netlist(sim.vdd).replace("vctl vc 0 {vdd/2}\nrctl vc vctrl 1k\n", f"vctl vctrl 0 dc {vctrl:.6f} ac 1\n")
    if "vctl vctrl 0" not in clock:
        raise RuntimeError("vco bench deck: no vctl source line to replace")
    for bit in range(4):
        level = "{vdd}" if (band >> bit) & 1 else "0"
        clock = clock.replace(f"vb{bit} d{bit} 0 0\n", f"vb{bit} d{bit} 0 {level}\n")
    frequency = f"{LOAD_FREQUENCY:.6g}"
    return "\n".join([
        clock, pump,
        f".ac lin 1 {frequency} {frequency}",
        control("run", f"let c_pump = -imag(i(vcp)) / (2 * pi * {frequency})",
                f"let c_vco = -imag(i(vctl)) / (2 * pi * {frequency})", "wrdata loads.txt c_pump c_vco"),
    ])


def filter_loads(sim, band, vctrl):
    """Capacitance (F) on the pump node and on vctrl besides the filter, at this corner.

    The idle pump's drains and the varactor wells at the lock point, each with the wire that the
    top level puts on its net.
    """
    sim.path("loads.txt").unlink(missing_ok=True)
    sim.run("loads_ac", "pump output and VCO control input capacitance", load_deck(sim, band, vctrl))
    data = read_wrdata(sim.path("loads.txt"))
    c_pump = float(data["c_pump"][0]) + wire_load("cw_cp_out", "ribspur_loop")
    c_vco = float(data["c_vco"][0]) + wire_load("cw_vctrl", "ribspur_top")
    for name, value in (("pump", c_pump), ("vco", c_vco)):
        if not 0 < value < 20e-12:
            raise RuntimeError(f"load on the filter from the {name}: {value * 1e12:.3f} pF is not a capacitor's")
    return c_pump, c_vco


# VCO BANDS
def vco_bands(sim):
    """The bands either side of the target: (chosen band, its vctrl and Kvco, codes, curves).

    Both end bands at mid-range in one run, then the three codes nearest the target in one
    more; every code's curve is kept so that the band step can be read from them. The three
    codes stay in one session: a point's frequency moves by up to 0.03 % with the point run
    before it in the session (docs/notes/ci-cpu-time.md), and split a session a code, the fit's
    Kvco at tt moved from 71.85 to 71.42 MHz/V.
    """
    mid = 0.5 * sim.vdd
    ends = vco.sweep(sim, [(0, mid), (vco.BANDS - 1, mid)], "vco_preset_ends")
    near = vco.nearest_codes(ends[0]["f"], ends[1]["f"])
    rows = vco.sweep(sim, [(code, v) for code in near for v in vco.vctrl_points(sim.vdd)], "vco_preset")
    codes, curves = vco.curves(rows)
    band, vctrl, kvco = vco.choose_band(codes, curves, mid)
    return band, vctrl, kvco, codes, curves


def band_step(codes, curves, vctrl):
    """Largest frequency step (Hz) between neighbouring bands at vctrl (V)."""
    codes = list(codes)
    if len(codes) < 2 or len(curves) != len(codes) or np.any(np.diff(codes) != 1):
        raise ValueError(f"band step: need two or more neighbouring codes with a curve each, got {codes}")
    f = []
    for v, freq in curves:
        v, freq = np.asarray(v, dtype=float), np.asarray(freq, dtype=float)
        if v.size < 2 or not v.min() <= vctrl <= v.max():
            raise ValueError(f"band step: {vctrl:.3f} V lies outside a curve")
        f.append(np.interp(vctrl, v, freq))
    steps = np.diff(f)
    if np.any(steps <= 0):
        raise ValueError("band step: a higher code does not run faster")
    return float(steps.max())


def search_voltage(sim):
    """vsearch (V) of the bias block, its other outputs into diodes as in cp's bench."""
    body = "\n".join(["vdd vdd 0 {vdd}", "vss vss 0 0", cp.bias_lines(sim, "ibs"),
                      "xlcp ibs ibs vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                      control("op", "wrdata vsearch.txt v(vsearch)")])
    sim.path("vsearch.txt").unlink(missing_ok=True)
    sim.run("vsearch", "bias search voltage", body)
    data = read_wrdata(sim.path("vsearch.txt"))
    return float(data["v(vsearch)"][0])


# BLOCK PRESETS
def pump_curve(v, i_up, i_dn, leakage=LEAKAGE):
    """(v, up, dn) as tuples for the model, a rail's leakage the wrong way taken as zero (V, A)."""
    v, i_up, i_dn = (np.asarray(x, dtype=float) for x in (v, i_up, i_dn))
    if v.ndim != 1 or v.size < 2 or i_up.shape != v.shape or i_dn.shape != v.shape:
        raise ValueError("pump curve: v, up and dn must be 1-D arrays of one length, two points or more")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i_up)) and np.all(np.isfinite(i_dn))):
        raise ValueError("pump curve: NaN or infinite value")
    for name, current in (("up", i_up), ("dn", i_dn)):
        if current.min() < -leakage:
            raise ValueError(f"pump curve: {name} flows {-current.min() * 1e6:.2f} uA the wrong way")
    return tuple(v.tolist()), tuple(np.maximum(i_up, 0.0).tolist()), tuple(np.maximum(i_dn, 0.0).tolist())


def scaled_curve(curve, v_lock, icp):
    """The pump curve times one factor, so that the mean of up and dn at v_lock is icp (V, A)."""
    v, up, dn = (np.asarray(x, dtype=float) for x in curve)
    if v.size < 2 or up.shape != v.shape or dn.shape != v.shape:
        raise ValueError("scaled curve: need v, up and dn of one length, two points or more")
    if not v[0] <= v_lock <= v[-1]:
        raise ValueError(f"scaled curve: the lock point {v_lock:.3f} V lies outside the curve")
    at_lock = 0.5 * (np.interp(v_lock, v, up) + np.interp(v_lock, v, dn))
    if not (np.isfinite(icp) and icp > 0 and at_lock > 0):
        raise ValueError(f"scaled curve: need positive currents, got icp {icp!r} and {at_lock!r} A at lock")
    factor = icp / at_lock
    return tuple(v.tolist()), tuple((up * factor).tolist()), tuple((dn * factor).tolist())


def model_blocks(sim, steps):
    """Band, vctrl, Kvco, pump gain and filter values, the search voltage and the band step there.

    The model's Icp is the pump's charge a cycle per second of skew (pump_gain), and the DC
    curve is scaled to it at the lock point; the DC current of the four branches is kept beside it.
    The steps run in two groups, each at once: those that need no lock point, then those at the
    VCO's lock point.
    """
    return lock_point_blocks(sim, steps, free_blocks(sim, steps))


def free_blocks(sim, steps, also=None):
    """The first group of model_blocks, whose steps need no lock point, with the steps in `also`
    ({name: (function, *args)}) beside them; every result by its step's name."""
    return steps.run_all({"vco bands": (vco_bands, sim), "lpf fit": (filter_values, sim),
                          "pump curve": (cp.pump_sweep, sim, PUMP_CURVE_STEP, PUMP_CURVE_MARGIN),
                          "vsearch": (search_voltage, sim), **(also or {})})


def lock_point_blocks(sim, steps, first):
    """The second group of model_blocks, at the VCO's lock point, and the blocks of both."""
    band, vctrl, kvco, codes, curves = first["vco bands"]
    lpf = first["lpf fit"]
    sweep = pump_curve(*first["pump curve"])
    vsearch = first["vsearch"]
    second = steps.run_all({"pump current": (cp.pump_current, sim, vctrl),
                            "pump gain": (pump_gain.measure_gain, sim, vctrl),
                            "filter loads": (filter_loads, sim, band, vctrl)})
    i_up, i_dn = second["pump current"]
    pump = second["pump gain"]
    c_pump, c_vco = second["filter loads"]
    icp_dc = 0.5 * (abs(i_up) + abs(i_dn))
    if steps.log:
        charges = ", ".join(f"{skew * 1e12:+.0f} ps {charge * 1e15:.3f} fC" for skew, charge in pump["charges"])
        print(f"pump gain {pump['gain'] * 1e6:.2f} uA (dn side {pump['sides'][0] * 1e6:.2f}, up side "
              f"{pump['sides'][1] * 1e6:.2f}) against {icp_dc * 1e6:.2f} uA DC; charge a cycle: {charges}",
              file=steps.log, flush=True)
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "icp": pump["gain"], "icp_dc": icp_dc,
            "pump_offset": pump["offset"], **lpf, "c_pump": c_pump, "c_vco": c_vco,
            "pump_curve": scaled_curve(sweep, vctrl, pump["gain"]),
            "vsearch": vsearch, "band_step": band_step(codes, curves, vsearch), "vco_bands": (codes, curves)}


def whole_deck_presets(first):
    """From free_blocks run with the DLL's lock point: what the whole deck's runs preset (band,
    vctrl and Kvco at 3.2 GHz, vdl), which needs no step at the lock point."""
    band, vctrl, kvco, _, _ = first["vco bands"]
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "vdl": first[DLL_LOCK_POINT]}


def block_presets(sim, steps, first):
    """Band, vctrl, Kvco, DLL control, pump current and filter values at this corner, from
    free_blocks run with the DLL's lock point (`first`) and the steps at the lock point.

    Also the search voltage and the largest band step there, from the same VCO runs.
    """
    presets = lock_point_blocks(sim, steps, first)
    presets["vdl"] = first[DLL_LOCK_POINT]
    return presets


DLL_LOCK_POINT = "dll lock point"


def dll_lock_point(sim):
    """The step that finds the DLL's lock point, for free_blocks' `also`."""
    return {DLL_LOCK_POINT: (dll.locked_vdl, sim)}


# DELAY LINES
def dll_lock(sim):
    """The DLL closed from rst: (lock time s, settled line delay s, settled vdl V).

    The detector settles a little off one period, so lock is judged against where it settles.
    """
    lock = dll.lock_run(sim, DLL_RUN)
    total = lock["delays"][:, -1]
    tail = total[-dll.LOCK_FLAT:]
    if tail.size < dll.LOCK_FLAT or tail.max() - tail.min() > dll.LOCK_LIMIT:
        raise RuntimeError(f"DLL still moving at the end of its {DLL_RUN * 1e6:.1f} us run")
    final = float(tail.mean())
    settled = dll.lock_time(lock["starts"], total, final, dll.LOCK_LIMIT, lock["release"])
    if settled is None:
        raise RuntimeError(f"DLL not locked {(lock['starts'][-1] - lock['release']) * 1e6:.2f} us after rst")
    return settled, final, float(np.mean(lock["vdl"][-dll.LOCK_FLAT:]))


def dll_figures(sim):
    """The DLL's lock run, then the line gain at its settled vdl: (lock time s, delay s, vdl V, gain s/V)."""
    lock_time, delay, vdl = dll_lock(sim)
    return lock_time, delay, vdl, line_gain(sim, vdl)


def line_gain(sim, vdl):
    """Line delay against vdl (s/V) at vdl, the last tap of the master line loaded as in the loop."""
    points = [vdl - LINE_STEP, vdl + LINE_STEP]
    rows, _ = dll.line_delays(sim, points, "fit_line")
    delays = rows[:, -1]
    if not np.all(np.isfinite(delays)):
        raise RuntimeError(f"line: no edge reached the last tap at one of {np.round(points, 4)} V")
    return float((delays[1] - delays[0]) / (2 * LINE_STEP))


# FORCED FILTER
FORCE_BAND = 5e-3            # forced filter settled within this of vsearch (V)
FORCE_STARTS = (0.0, 1.6)    # every filter node here before force rises (V)
FORCE_AT = 20e-9             # force rises this long after the operating point
FORCE_HOLD = 1.0e-6          # force stays high this long, past any wait the logic takes
FORCE_AFTER = 300e-9         # run on after force falls, for the gates' charge and the idle supply
FORCE_EDGE = 100e-12
FORCE_STEP = 1e-9
FORCE_SPAN = 20e-9           # averaging span of the supply and of the held nodes


def force_deck(sim, start, c_vco, name):
    """bias, cp4 (pump disabled, PFD inputs idle) and lpf, every filter node at `start` (V),
    force stepped high and low again through 1k. The VCO's control input is a kit MIM of c_vco
    less the top level's wire, which the deck has apart."""
    wire = wire_load("cw_vctrl", "ribspur_top")
    side = cap_side(c_vco - wire)
    rise, fall = FORCE_AT, FORCE_AT + FORCE_HOLD
    force = (f"pwl(0 0 {rise:.6e} 0 {rise + FORCE_EDGE:.6e} {sim.vdd:g} "
             f"{fall:.6e} {sim.vdd:g} {fall + FORCE_EDGE:.6e} 0)")
    pump = {"vdd": "vdd", "vss": "vss", "ib": "ibf", "en": "en", "force": "force", "vsearch": "vsearchf",
            "out": "cp_out", "vz": "vz", **{f"upb{k}": "hi" for k in range(1, 5)},
            **{f"dn{k}": "lo" for k in range(1, 5)}}
    nodes = ("cp_out", "vz", "vctrl", "xlpf.rz")
    return "\n".join([
        "vdd vdd 0 {vdd}", "vss vss 0 0",
        cp.bias_lines(sim, "ibf", "f"),
        "* LOGIC SIDE: force stepped, pump disabled, PFDs idle, all through 1k",
        f"vforce force_src 0 {force}",
        "rforce force_src force 1k",
        "ren vss en 1k", "rhi vdd hi 1k", "rlo vss lo 1k",
        instance_line("xcp", sim.netlist, "cp4", pump),
        instance_line("xlpf", sim.netlist, "lpf", {"in": "cp_out", "out": "vctrl", "vz": "vz", "vss": "vss"}),
        "* LOADS: the top level's wires and the VCO's varactor wells",
        f"cw_cp_out cp_out vss {wire_load('cw_cp_out', 'ribspur_loop') * 1e15:.0f}f",
        f"cw_vctrl vctrl vss {wire * 1e15:.0f}f",
        f"xcvco vctrl vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side}",
        ".ic " + " ".join(f"v({node})={start:.4f}" for node in nodes),
        control(f"tran {FORCE_STEP:g} {fall + FORCE_AFTER:.6e} 0 {FORCE_STEP:g}",
                f"wrdata {name}.txt v(vctrl) v(vz) v(cp_out) v(vsearchf) i(vdd)"),
    ])


def force_settling(t, nodes, reference, t_force, wait, band=FORCE_BAND):
    """(error V, settling s) of forced nodes against a reference.

    The error is the largest |v - reference| of the nodes `wait` after t_force; the settling is the
    latest time after t_force at which one of them is still outside `band`. A node still outside it
    at the end, or data that is not one finite, rising time base with a wave a node, raises.
    """
    t = np.asarray(t, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if not nodes:
        raise ValueError("force settling: no node to judge")
    waves = {name: np.asarray(v, dtype=float) for name, v in nodes.items()}
    if t.ndim != 1 or t.size < 2 or reference.shape != t.shape or any(v.shape != t.shape for v in waves.values()):
        raise ValueError("force settling: time, reference and nodes must be 1-D arrays of one length")
    if not all(np.all(np.isfinite(v)) for v in (t, reference, *waves.values())):
        raise ValueError("force settling: NaN or infinite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("force settling: time does not rise")
    if not (band > 0 and wait >= 0 and t[0] <= t_force and t_force + wait <= t[-1]):
        raise ValueError(f"force settling: force at {t_force:.4g} s and the wait {wait:.4g} s must lie within the data")
    deviation = np.max([np.abs(v - reference) for v in waves.values()], axis=0)
    judged = t >= t_force
    if deviation[-1] > band:
        raise ValueError(f"force settling: still {deviation[-1] * 1e3:.2f} mV off at the end of the data")
    outside = np.flatnonzero(judged & (deviation > band))
    if outside.size == 0:
        settle = 0.0
    else:
        k = outside[-1]
        cross = t[k] + (deviation[k] - band) / (deviation[k] - deviation[k + 1]) * (t[k + 1] - t[k])
        settle = float(cross - t_force)
    at = t_force + wait
    error = max(abs(np.interp(at, t, v) - np.interp(at, t, reference)) for v in waves.values())
    return float(error), settle


def window_mean(t, values, start, stop):
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise ValueError(f"no sample within {start:.4g} to {stop:.4g} s")
    return float(np.mean(values[inside]))


def force_run(sim, start, c_vco, wait):
    """One start of the forced filter: error at the wait, settling, the buffer's power and the gates' kick."""
    name = f"force_from_{start * 1e3:.0f}mv"
    out = sim.path(f"{name}.txt")
    out.unlink(missing_ok=True)
    sim.run(name, "forced filter: bias, cp4 and lpf", force_deck(sim, start, c_vco, name))
    data = read_wrdata(out)
    t = data["time"]
    fall = FORCE_AT + FORCE_HOLD
    held = t <= fall
    error, settle = force_settling(t[held], {"vctrl": data["v(vctrl)"][held], "vz": data["v(vz)"][held]},
                                   data["v(vsearchf)"][held], FORCE_AT, wait)
    supply = -sim.vdd * data["i(vdd)"]
    idle = window_mean(t, supply, 0.0, FORCE_AT - FORCE_EDGE)
    before_fall = (fall - FORCE_EDGE - FORCE_SPAN, fall - FORCE_EDGE)
    forcing = window_mean(t, supply, *before_fall)
    after = window_mean(t, supply, t[-1] - FORCE_SPAN, t[-1])
    kick = max(abs(data[probe][-1] - window_mean(t, data[probe], *before_fall)) for probe in ("v(vctrl)", "v(vz)"))
    return {"error": error, "settle": settle, "power": forcing - idle, "idle_power": after - idle, "kick": kick}


def force_figures(sim, c_vco, wait):
    """The forced filter from every start: the worst of each figure, and each start's own."""
    with ThreadPoolExecutor(max_workers=len(FORCE_STARTS)) as pool:
        jobs = {start: spicerun.submit(pool, force_run, sim, start, c_vco, wait) for start in FORCE_STARTS}
        runs = {start: job.result() for start, job in jobs.items()}
    worst = {name: max(run[name] for run in runs.values()) for name in ("error", "settle", "power", "kick")}
    return {**worst, "wait": wait, "runs": runs}


def force_rows(force):
    """The forced filter's figures in the units of their rows."""
    return {"force_error_mv": force["error"] * 1e3, "force_settle_ns": force["settle"] * 1e9,
            "force_power_mw": force["power"] * 1e3, "force_kick_mv": force["kick"] * 1e3}


def log_force(log, force):
    for start, run in force["runs"].items():
        print(f"force from {start:.2f} V: {run['error'] * 1e3:.3f} mV off vsearch after {force['wait'] * 1e9:.0f} ns, "
              f"settled within {FORCE_BAND * 1e3:g} mV after {run['settle'] * 1e9:.1f} ns; buffer "
              f"{run['power'] * 1e3:.3f} mW while forcing, {run['idle_power'] * 1e6:+.2f} uW after; "
              f"{run['kick'] * 1e3:.3f} mV moved as force falls", file=log, flush=True)


# MODEL
def loop_params(blocks, delay, taps=()):
    """The model's parameters; the pump's output curve too when the blocks carry one."""
    v, up, dn = blocks.get("pump_curve", ((), (), ()))
    return LoopParams(icp=blocks["icp"], r=blocks["r"], c=blocks["c"], c1=blocks["c1"], r2=blocks["r2"],
                      c2=blocks["c2"], kvco=blocks["kvco"], delay=delay, c_pump=blocks["c_pump"],
                      c_vco=blocks["c_vco"], taps=taps,
                      pump_v=v, pump_up=up, pump_dn=dn, v_lock=blocks["vctrl"] if v else 0.0)


def swing_ends(v, i_up, i_dn, icp):
    """vctrl (V) at which the pump's dn and up currents fall to half of icp, the ends of its swing."""
    v, i_up, i_dn = (np.asarray(x, dtype=float) for x in (v, i_up, i_dn))
    if v.size < 2 or i_up.shape != v.shape or i_dn.shape != v.shape or not icp > 0:
        raise ValueError("swing: need a pump curve of two or more points and a positive icp")
    half = 0.5 * icp
    low = np.flatnonzero(i_dn >= half)
    high = np.flatnonzero(i_up >= half)
    if low.size == 0 or high.size == 0 or low[0] == 0 or high[-1] == v.size - 1:
        raise ValueError("swing: the pump's current does not fall to half of icp inside the curve at both ends")
    k, j = low[0], high[-1]
    ends = (float(np.interp(half, [i_dn[k - 1], i_dn[k]], [v[k - 1], v[k]])),
            float(np.interp(half, [i_up[j + 1], i_up[j]], [v[j + 1], v[j]])))
    if not ends[0] < ends[1]:
        raise ValueError(f"swing: the ends {ends} do not bound a range")
    return ends


def wrong_band_inputs(blocks, params):
    """Band curves, vsearch, swing and the loop's reference voltage for cold_lock's wrong bands; none without curves."""
    if "vco_bands" not in blocks:
        return {}
    if not params.pump_v:
        raise ValueError("wrong bands: the blocks carry VCO curves but no pump curve for the swing")
    codes, curves = blocks["vco_bands"]
    return {"bands": Bands(codes, curves), "vsearch": blocks["vsearch"],
            "swing": swing_ends(params.pump_v, params.pump_up, params.pump_dn, params.icp), "v_ref": blocks["vctrl"]}


def model_figures(sim, log=None, package=PACKAGE, presets=None):
    """Bandwidth, peaking and cold lock of the sampled loop, with the block figures it was fitted to.

    presets, from block_presets at this corner, saves running the VCO, pump and filter again.
    The RTL package is read first, so that a missing one fails before any simulation. The slave
    line's delay in the loop is the DLL's own settled delay, since both lines sit on its vdl.
    """
    counts = read_package(package)
    steps = Steps(log)
    # the delay lines need nothing from the other blocks, so they run beside all of them
    with ThreadPoolExecutor(max_workers=1) as pool:
        lines = spicerun.submit(pool, steps.run, "dll lock run, line gain", dll_figures, sim)
        blocks = presets if presets is not None else model_blocks(sim, steps)
        force = steps.run("forced filter", force_figures, sim, blocks["c_vco"], counts["FORCE_SETTLE_CYCLES"] * PERIOD)
        lock_time, delay, vdl, gain = lines.result()
    params = loop_params(blocks, delay)

    start = time.process_time()
    wrong = wrong_band_inputs(blocks, params)
    lock = cold_lock(params, counts, lock_time, blocks["band_step"], **wrong)
    figures = {
        "bw_mhz": bandwidth_hz(params) / 1e6,
        "peaking_db": peaking_db(params),
        "cold_lock_us": lock["total"] * 1e6,
        "pll_lock_us": lock["lock_cycles"] * PERIOD * 1e6,
        "false_drift_starts": lock["false_drift_starts"],
        "wrong_band_unsettled": lock["wrong_unsettled"],
        "wrong_band_failed": lock["wrong_failed"],
        "icp_ua": blocks["icp"] * 1e6,
        "icp_dc_ua": blocks["icp_dc"] * 1e6,
        "pump_offset_fc": blocks["pump_offset"] * 1e15,
        "kvco_mhz_per_v": blocks["kvco"] / 1e6,
        "r_kohm": blocks["r"] / 1e3,
        "c_pf": blocks["c"] * 1e12,
        "c1_pf": blocks["c1"] * 1e12,
        "r2_kohm": blocks["r2"] / 1e3,
        "c2_pf": blocks["c2"] * 1e12,
        "c_pump_pf": blocks["c_pump"] * 1e12,
        "c_vco_pf": blocks["c_vco"] * 1e12,
        "line_delay_ns": delay * 1e9,
        "dll_offset_ps": abs(dll.lock_offset(delay)) * 1e12,
        "line_gain_ns_per_v": gain * 1e9,
        "dll_vdl_v": vdl,
        "dll_lock_us": lock_time * 1e6,
        "band_step_mhz": blocks["band_step"] / 1e6,
        "vsearch_v": blocks["vsearch"],
        "lock_vctrl_v": blocks["vctrl"],
        "band": blocks["band"],
        **force_rows(force),
    }
    if log:
        print(f"model: {time.process_time() - start:.1f} s CPU; ngspice {sum(steps.cpu.values()):.1f} s CPU in all",
              file=log, flush=True)
        path = lock["path"]
        print(f"cold lock: worst path {path.name}, {path.cycles} cycles ({lock['total'] * 1e6:.2f} us): "
              f"{path.text()}", file=log, flush=True)
        print(f"right band: worst start {lock['worst_phase_s'] * 1e9:.2f} ns, {lock['worst_offset_hz'] / 1e6:.1f} MHz, "
              f"locked after {lock['lock_cycles']} cycles, within {LOCK_LIMIT * 1e12:.0f} ps after "
              f"{lock['settle_cycles']}; {lock['false_drift_starts']} of {lock['starts']} starts trip the drift check",
              file=log, flush=True)
        if wrong:
            print(f"wrong bands (swing {wrong['swing'][0]:.3f} to {wrong['swing'][1]:.3f} V): "
                  f"{lock['wrong_followed']} ways locked and settled, {lock['wrong_unsettled']} declared lock "
                  f"without settling, {lock['wrong_failed']} ended in PLL_FAIL", file=log, flush=True)
        else:
            print("wrong bands not followed: the blocks carry no VCO band curves", file=log, flush=True)
        for one in sorted(lock["paths"], key=lambda one: -one.cycles):
            print(f"  {one.cycles:5d} {one.name}: {one.text()}", file=log, flush=True)
        print(f"blocks { {name: value for name, value in blocks.items() if name not in ('pump_curve', 'vco_bands')} }",
              file=log, flush=True)
        log_force(log, force)
    return figures

