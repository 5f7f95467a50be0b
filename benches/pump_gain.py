"""Pump gain as the loop sees it: charge a reference cycle against the skew of the slave taps."""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import cp  # noqa: E402
from spicerun import control, read_wrdata, spice_value, subckt_ports  # noqa: E402

PERIOD = 10e-9
PHASES = 4
FIRST_EDGE = 1e-9              # first master edge after the operating point (s)
EDGE = 40e-12                  # rise and fall of the tap sources (s)
WIDTH = 4.96e-9                # tap high time between the edges (s)
SOURCE_OHMS = 200              # as the PFD bench drives its inputs
# The skews in an order whose sum of skew times place is zero, so that a drift of the charge
# that is linear in time leaves the slope alone.
SKEWS = (-5e-12, 20e-12, -20e-12, 0.0, 5e-12)
# The operating point leaves cp4's decoupled bias gates where no event has kicked them. The
# first 8 cycles run at zero skew and are dropped; with the skews in the order above, the gain
# then reads within 0.1 % of a 40-cycle warm-up at tt, ss and ff (docs/notes/ci-cpu-time.md).
# After a change of skew one cycle is dropped.
WARMUP_CYCLES = 8
SETTLE_CYCLES = 1
MEASURE_CYCLES = 1
# windows open between tap 4's event and tap 1's
WINDOW_START = 0.5e-9
# The gain moved by 0.2 % from 10 to 5 ps and by 4 % from 10 to 20 ps at tt.
MAX_STEP = 10e-12
LOADED = tuple(f"{net}{k}" for net in ("r", "f", "upb", "dn", "up") for k in range(1, PHASES + 1))
LOOP_TOP = HERE.parent / "spice" / "ribspur_loop.spice"


# SCHEDULE
def schedule(skews=SKEWS, warmup=WARMUP_CYCLES, settle=SETTLE_CYCLES, measure=MEASURE_CYCLES):
    """Slave skew of every cycle (s) and the windows (skew, start, end) whose charge is read."""
    skews = [float(s) for s in skews]
    if not skews or not all(np.isfinite(skews)):
        raise ValueError(f"skews: need finite values, got {skews}")
    if min(warmup, settle, measure) < 0 or measure < 1 or warmup + settle < 1:
        raise ValueError("schedule: need a cycle to settle in and one to measure a skew")
    cycles = [0.0] * warmup
    windows = []
    for skew in skews:
        cycles += [skew] * settle
        for _ in range(measure):
            start = len(cycles) * PERIOD + WINDOW_START
            windows.append((skew, start, start + PERIOD))
            cycles.append(skew)
    return cycles, windows


def tap_source(name, node, first, cycle_skews, vdd):
    """A PWL tap with one pulse a cycle, each shifted by that cycle's skew, behind SOURCE_OHMS."""
    points = [(0.0, 0.0)]
    for cycle, skew in enumerate(cycle_skews):
        rise = first + cycle * PERIOD + skew
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + EDGE + WIDTH, vdd), (rise + 2 * EDGE + WIDTH, 0.0)]
    text = " ".join(f"{t:.12g} {v:.6g}" for t, v in points)
    return f"v{name} {node}s 0 pwl({text})\nr{name} {node}s {node} {SOURCE_OHMS}"


# INSTANCES
def instance(label, cell, netlist, nodes):
    """An instance line of `cell` by its port names; a port not in `nodes` gets a node of its own.

    Every name in `nodes` must be a port, so that a renamed port fails here rather than float.
    """
    ports = subckt_ports(netlist, cell)
    unknown = sorted(set(nodes) - set(ports))
    if unknown:
        raise ValueError(f"{cell}: no port {', '.join(unknown)} in {netlist}")
    return f"x{label} " + " ".join(nodes.get(port, f"{label}_{port}") for port in ports) + f" {cell}"


def wire_loads(top=LOOP_TOP, nets=LOADED):
    """The top level's wire capacitors on `nets`, each as its line; a net without one fails."""
    lines, found = [], set()
    for line in Path(top).read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) == 4 and words[0].lower().startswith("cw_") and words[1] in nets and words[2] == "vss":
            spice_value(words[3])
            lines.append(" ".join(words))
            found.add(words[1])
    missing = sorted(set(nets) - found)
    if missing:
        raise ValueError(f"{top}: no wire load on {', '.join(missing)}")
    return "\n".join(lines)


def gain_deck(sim, vctrl, cycles, stop, out_file):
    """One bias, one cp4, four PFDs with the monitor, lksamp and wire loads; out on a source at vctrl."""
    if ".subckt bias " not in Path(sim.netlist).read_text().lower():
        raise RuntimeError(f"{sim.netlist}: no bias cell; the pump gain is measured through the bias block")
    netlist = sim.netlist
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0", cp.bias_lines(sim, "ibcp"), f"vout out 0 dc {vctrl:.6f}",
             "rrst vss prst 1k"]

    lines.append("* TAPS")
    for k in range(1, PHASES + 1):
        first = FIRST_EDGE + (k - 1) * PERIOD / PHASES
        lines.append(tap_source(f"r{k}", f"r{k}", first, [0.0] * len(cycles), sim.vdd))
        lines.append(tap_source(f"f{k}", f"f{k}", first, cycles, sim.vdd))

    lines.append("* BLOCKS")
    for k in range(1, PHASES + 1):
        lines.append(instance(f"pfd{k}", "pfd", netlist, {
            "vdd": "vdd", "vss": "vss", "ref": f"r{k}", "fb": f"f{k}", "up": f"up{k}", "upb": f"upb{k}",
            "dn": f"dn{k}", "dnb": f"dnb{k}", "rst": "prst"}))
    pfd_outputs = {f"{net}{k}": f"{net}{k}" for net in ("up", "dn") for k in range(1, PHASES + 1)}
    lines.append(instance("cp", "cp4", netlist, {
        "vdd": "vdd", "vss": "vss", **{f"upb{k}": f"upb{k}" for k in range(1, PHASES + 1)},
        **{f"dn{k}": f"dn{k}" for k in range(1, PHASES + 1)},
        "ib": "ibcp", "en": "vdd", "force": "vss", "vsearch": "vsearch", "out": "out"}))
    lines.append(instance("lk", "lksamp", netlist, {
        "vdd": "vdd", "vss": "vss", **pfd_outputs, **{f"r{k}": f"r{k}" for k in range(1, PHASES + 1)}}))
    # the monitor held in reset with its clock stopped, its inputs one gate each whatever it does
    lines.append(instance("mon", "monitor", netlist, {
        "vdd": "vdd", "vss": "vss", **pfd_outputs, "sel1": "vss", "sel0": "vss", "swap": "vss", "rst": "vdd",
        "strobe": "vss", "clk": "vss"}))

    lines.append("* WIRE LOADS")
    lines.append(wire_loads())
    lines.append(control(f"tran 2p {stop:.6g} 0 {MAX_STEP:.6g}", f"wrdata {out_file} i(vout)"))
    return "\n".join(lines)


# MEASUREMENT
def window_charges(t, current, windows):
    """Charge (C) of `current` (A) over each (skew, start, end) window, trapezoidal."""
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    if t.ndim != 1 or t.size < 2 or current.shape != t.shape:
        raise ValueError("charge: need time and current as 1-D arrays of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))) or np.any(np.diff(t) <= 0):
        raise ValueError("charge: NaN, infinite value or time not rising")
    charges = []
    for skew, start, end in windows:
        if not t[0] <= start < end <= t[-1]:
            raise ValueError(f"charge: window {start:.4g} to {end:.4g} s lies outside the run")
        inside = (t > start) & (t < end)
        tw = np.concatenate([[start], t[inside], [end]])
        iw = np.concatenate([[np.interp(start, t, current)], current[inside], [np.interp(end, t, current)]])
        charges.append((skew, float(np.trapezoid(iw, tw))))
    return charges


def fit_gain(skews, charges, either_side=2):
    """(gain A, charge at zero skew C) of a line through charge a cycle against skew.

    The skew is the slave edge late (the feedback late), which must pump up: a gain that is not
    positive fails. Two skews or more are needed on either side of zero, and zero itself.
    """
    skews, charges = np.asarray(skews, dtype=float), np.asarray(charges, dtype=float)
    if skews.ndim != 1 or skews.shape != charges.shape:
        raise ValueError("pump gain: skews and charges must be 1-D arrays of one length")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise ValueError("pump gain: NaN or infinite value")
    sides = [np.unique(skews[skews < 0]).size, np.unique(skews[skews > 0]).size]
    if min(sides) < either_side or not np.any(skews == 0):
        raise ValueError(f"pump gain: need zero and {either_side} skews either side of it, got {np.unique(skews)}")
    slope, intercept = np.polyfit(skews, charges, 1)
    if not slope > 0:
        raise ValueError(f"pump gain: {slope * 1e3:.3g} fC/ps; a late feedback edge must charge the filter")
    at_zero = float(np.mean(charges[skews == 0]))
    return float(slope), at_zero


def side_gains(skews, charges):
    """Slopes (A) from zero skew to the largest skew on each side: (dn side, up side)."""
    skews, charges = np.asarray(skews, dtype=float), np.asarray(charges, dtype=float)
    zero = np.mean(charges[skews == 0])
    low, high = skews.min(), skews.max()
    return (float((zero - np.mean(charges[skews == low])) / -low),
            float((np.mean(charges[skews == high]) - zero) / high))


def measure_gain(sim, vctrl, skews=SKEWS):
    """The pump's gain (A) and charge a cycle at zero skew (C) with out at vctrl (V), and the windows.

    One transient with the skew stepped between segments, so that every skew sees the same
    devices and the same mismatch draw.
    """
    cycles, windows = schedule(skews)
    stop = len(cycles) * PERIOD + WINDOW_START + 0.1e-9
    out = sim.path("pump_gain.txt")
    out.unlink(missing_ok=True)
    sim.run("pump_gain", "pump charge a cycle against the slave taps' skew", gain_deck(sim, vctrl, cycles, stop, out.name))
    data = read_wrdata(out)
    charges = window_charges(data["time"], data["i(vout)"], windows)
    gain, at_zero = fit_gain([s for s, _ in charges], [q for _, q in charges])
    return {"gain": gain, "offset": at_zero, "sides": side_gains([s for s, _ in charges], [q for _, q in charges]),
            "charges": tuple(charges)}
