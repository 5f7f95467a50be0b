#!/usr/bin/env python3
"""Pump-on with one PFD a cycle from the others, free-running and with per-PFD reset release."""
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
BENCHES = HERE.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(HERE))

import numpy as np  # noqa: E402

import blocks  # noqa: E402
import measure  # noqa: E402
from blocks import FREF, N, PERIOD, PHASES  # noqa: E402
from spicerun import ROOT, Sim, control, figure, read_wrdata  # noqa: E402

RUNS = ("case", "fix")
DEADBAND = 1e-9  # well beyond untrimmed skew (3 sigma 220 ps), well below T/4
SETTLE_LIMIT = 50e-12


# DECK

def deck(run, kvco, icp, vlock, slow, phase, skew, release_taps, stop, step, name):
    """Deck body: behavioural loop at pump-on, fb `slow` (fraction) below rate and `phase` (s) late."""
    if run not in RUNS:
        raise ValueError(f"run must be one of {RUNS}, got {run!r}")
    if not 0 <= release_taps < PHASES:
        raise ValueError(f"release_taps: 0 to {PHASES - 1}, got {release_taps!r}")
    v0 = vlock - slow * N * FREF / kvco
    x0 = -phase * FREF * N
    if run == "fix":
        # PFD k leaves reset on tap r(k + release_taps), so the four go in tap order, T/4 apart
        release = "\n".join(
            f"arel{k} {'one' if k == 1 else f'go{k - 1}'} r{(k - 1 + release_taps) % PHASES + 1} "
            f"NULL NULL go{k} hold{k} dff" for k in range(1, PHASES + 1))
        note = ("* Tap r(k+2) is half a period from PFD k's own ref edge, so away from fb, which sits\n"
                "* near the ref edges at pump-on.\n" if release_taps == 2 else "")
        release = f"* RESET RELEASE, TAP ORDER, ON TAP r(k+{release_taps})\n{note}{release}"
        clears = [f"hold{k}" for k in range(1, PHASES + 1)]
    else:
        release = "* NO RESET: THE PFDS RUN ON FROM BAND"
        clears = ["zero"] * PHASES
    saved = " ".join(["v(vctrl)", "v(vz)"]
                     + [f"v(vr{k}) v(vf{k}) v(vup{k}) v(vdn{k})" for k in range(1, PHASES + 1)])
    return f"""
.param kvco={kvco} icp={icp} vlock={vlock}

* REFERENCE AND VCO PHASE
* xe is the VCO phase in cycles against an ideal {N * FREF / 1e9:g} GHz; vctrl starts where BAND
* left it, {slow * 100:g} % slow, so fb drifts later until the pump pulls it in.
{blocks.sources()}

* MASTER AND SLAVE LINES, T/4 A STAGE
* The last slave stage is {-skew * 1e12:g} ps short, the untrimmed skew that lets PFD 4 wrap later.
{blocks.lines(skew)}

* PFDS, 150 PS RESET, CLEARED BY THEIR OWN RESET OR BY HOLD
* PFD 4 starts with its up flop set: it has not wrapped yet, its up pulse is nearly T.
{blocks.levels(low=True)}
{blocks.pfds(clears, preset=(PHASES,))}

{release}

* PUMP ON FROM T = 0, {icp / PHASES * 1e6:g} UA A BRANCH
{blocks.pump(icp)}

{blocks.lpf()}

.ic v(xe)={x0:.6g} v(in)={v0:.6g} v(vctrl)={v0:.6g} v(vz)={v0:.6g}
.options reltol=1e-5
{control(f"tran {step:g} {stop:g} 0 {step:g}", f"wrdata {name}.txt {saved}")}
"""


# MEASUREMENTS

def _checked(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise ValueError("time: need a finite, strictly increasing 1-D array of at least 2 points")
    out = []
    for index, v in enumerate(signals):
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise ValueError(f"signal {index}: must be finite and as long as time")
        out.append(v)
    return t, out


def net_pulses(t, up, dn, edges):
    """Time (s) up is high minus time dn is high, in each interval between successive edges.

    up and dn are 0 to 1 V levels; the integral is trapezoidal, interpolated at the edges.
    """
    t, (up, dn) = _checked(t, up, dn)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges: need at least 2 finite, increasing edge times")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("edges: outside the data")
    drive = up - dn
    area = np.concatenate([[0.0], np.cumsum(0.5 * (drive[1:] + drive[:-1]) * np.diff(t))])
    return np.diff(np.interp(edges, t, area))


def disagree(pulses, deadband=DEADBAND):
    """1 when one PFD drives up and another dn, each by more than deadband (s), else 0."""
    deadband = float(deadband)
    if not math.isfinite(deadband) or deadband <= 0:
        raise ValueError(f"deadband: must be positive, got {deadband!r}")
    pulses = np.asarray(pulses, dtype=float)
    if pulses.shape != (PHASES,) or not np.all(np.isfinite(pulses)):
        raise ValueError(f"pulses: expected {PHASES} finite values, got {pulses!r}")
    return int(np.any(pulses > deadband) and np.any(pulses < -deadband))


def held_since(times, flags):
    """(last flag, time (s) from which every flag equals it) over increasing times."""
    times = np.asarray(times, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if times.ndim != 1 or times.size == 0 or times.shape != flags.shape:
        raise ValueError("times and flags: need equal, non-empty 1-D arrays")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError("times: not finite and increasing")
    other = np.flatnonzero(flags != flags[-1])
    start = 0 if other.size == 0 else other[-1] + 1
    return int(flags[-1]), float(times[start])


def sampled(t, up, dn, edges):
    """1 where up or dn is above 0.5 V at an edge (s), else 0: one sampler of lksamp."""
    t, (up, dn) = _checked(t, up, dn)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise ValueError("edges: need finite edge times")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("edges: outside the data")
    return ((np.interp(edges, t, up) > 0.5) | (np.interp(edges, t, dn) > 0.5)).astype(int)


def late_count(t, ups, dns, taps, captures):
    """How many capture edges (s) find `late` high, as lksamp makes it.

    ups, dns and taps (rising edges of r1..r4) hold one array a PFD. PFD k is sampled on the
    next master tap, r1 for PFD 4, and the four samples are ORed and retimed on r2. A capture
    edge takes each sampler's last sample before it, so PFD 1's sample on an r2 edge reaches
    `late` on the next one.
    """
    if not len(ups) == len(dns) == len(taps) == PHASES:
        raise ValueError(f"ups, dns and taps: one each for the {PHASES} PFDs")
    captures = np.asarray(captures, dtype=float)
    if captures.ndim != 1 or captures.size == 0 or not np.all(np.isfinite(captures)) \
            or np.any(np.diff(captures) <= 0):
        raise ValueError("captures: need finite, increasing edge times")
    late = np.zeros(captures.size, dtype=bool)
    for k in range(PHASES):
        clock = np.asarray(taps[(k + 1) % PHASES], dtype=float)
        if clock.ndim != 1 or np.any(np.diff(clock) <= 0):
            raise ValueError(f"tap {(k + 1) % PHASES + 1}: edges must increase")
        clock = clock[clock < captures[-1]]
        last = np.searchsorted(clock, captures, side="left") - 1
        if last[0] < 0:
            raise ValueError(f"PFD {k + 1}: no sample before the first capture edge")
        late |= sampled(t, ups[k], dns[k], clock)[last].astype(bool)
    return int(np.count_nonzero(late))


def figures(data, cycles=20, deadband=DEADBAND, period=PERIOD):
    """Static error, net pulses, disagreement and how long they hold, from the written waveforms."""
    if int(cycles) != cycles or cycles < 2:
        raise ValueError(f"cycles: a whole number of at least 2, got {cycles!r}")
    t = data["time"]
    ref, pulses, skews = [], [], []
    for k in range(1, PHASES + 1):
        r = measure.crossings(t, data[f"v(vr{k})"], 0.5)
        f = measure.crossings(t, data[f"v(vf{k})"], 0.5)
        if r.size < cycles + 1:
            raise ValueError(f"PFD {k}: {r.size} ref edges, fewer than {cycles + 1}")
        ref.append(r)
        pulses.append(net_pulses(t, data[f"v(vup{k})"], data[f"v(vdn{k})"], r))
        times, skew = measure.pair_skews(r, f, period)
        if skew.size < cycles:
            raise ValueError(f"PFD {k}: {skew.size} edge pairs, fewer than {cycles}")
        skews.append((times, skew))

    # per cycle, PFD k's interval starts at its own tap edge, so index i is one reference cycle
    count = min(p.size for p in pulses)
    per_cycle = np.array([p[:count] for p in pulses])
    cycle_times = ref[0][:count]
    flags = [disagree(per_cycle[:, i], deadband) for i in range(count)]
    state, since = held_since(cycle_times, flags)

    pulse = per_cycle[:, -cycles:].mean(axis=1)
    mean_skew = [float(np.mean(s[-cycles:])) for _, s in skews]
    static = float(np.mean(mean_skew))

    # static error per cycle over the four PFDs, for the settling time
    pairs = min(s.size for _, s in skews)
    cycle_error = np.mean([s[-pairs:] for _, s in skews], axis=0)
    settle = measure.settle_time(skews[0][0][-pairs:], cycle_error - static, SETTLE_LIMIT)

    captures = ref[1][-cycles:]
    late = late_count(t, [data[f"v(vup{k})"] for k in range(1, PHASES + 1)],
                      [data[f"v(vdn{k})"] for k in range(1, PHASES + 1)], ref, captures)
    return {"static_error": static, "pfd_disagree": disagree(pulse, deadband), "pulses": pulse,
            "skews": mean_skew, "held": state, "held_since": since,
            "settle": math.inf if settle is None else settle, "late_cycles": late,
            "vctrl_peak": float(np.max(data["v(vctrl)"])), "skew_series": skews}


# RUNS

def simulate(run, args, sim):
    name = f"pfd_wrap_{run}"
    body = deck(run, args.kvco, args.icp, args.vlock, args.slow, args.phase_ps * 1e-12,
                args.skew_ps * 1e-12, args.release_taps, args.stop, args.step, name)
    sim.run(name, f"ribspur pump-on with PFD 4 a cycle away, {run}, behavioural blocks", body)
    return blocks.distinct(read_wrdata(sim.path(f"{name}.txt")))


def plot(results, path, args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(len(results), 1, sharex=True, figsize=(7, 2.6 * len(results) + 0.6))
    axes = np.atleast_1d(axes)
    for axis, (run, result) in zip(axes, results.items()):
        for k, (times, skew) in enumerate(result["skew_series"], 1):
            axis.plot(times * 1e6, skew * 1e9, lw=1, label=f"PFD {k}")
        axis.set_ylabel("fb - ref (ns)")
        axis.set_title(f"{run}: static error {result['static_error'] * 1e9:+.2f} ns, "
                       f"PFDs disagree = {result['pfd_disagree']}", fontsize=9)
        axis.legend(loc="best", ncol=4, fontsize=8)
    axes[-1].set_xlabel("time (us)")
    fig.suptitle(f"behavioural blocks, lpf schematic, tt (benches/behavioural/pfd_wrap.py)\n"
                 f"pump-on, fb {args.slow * 100:g} % slow, {args.skew_ps:g} ps on f4, PFD 4 a cycle away",
                 fontsize=9)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", nargs="+", choices=RUNS, default=list(RUNS))
    parser.add_argument("--kvco", type=float, default=70e6, help="Hz/V")
    parser.add_argument("--icp", type=float, default=1e-3, help="A, four branches together")
    parser.add_argument("--vlock", type=float, default=0.9, help="V")
    parser.add_argument("--slow", type=float, default=0.002, help="fb rate below ref at pump-on (fraction)")
    parser.add_argument("--phase-ps", type=float, default=-165.0,
                        help="fb lag at PFDs 1-3 at pump-on (ps); -165: they wrapped about four cycles ago")
    parser.add_argument("--skew-ps", type=float, default=-150.0, help="skew of slave tap f4 (ps)")
    parser.add_argument("--release-taps", type=int, default=2, help="fix: PFD k leaves reset on tap r(k+n)")
    parser.add_argument("--stop", type=float, default=2e-6)
    parser.add_argument("--step", type=float, default=5e-12)
    parser.add_argument("--cycles", type=int, default=20, help="reference cycles judged at the end")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--run-dir", type=Path, default=None)
    parser.add_argument("--plot", type=Path, default=ROOT / "build" / "pfd_wrap.png")
    args = parser.parse_args(argv)
    if not 0 < args.stop <= 2e-6:
        parser.error("--stop: above 0, at most 2 us")
    if abs(args.phase_ps) * 1e-12 >= 0.25 * PERIOD:
        parser.error("--phase-ps: the first fb edge must come after t = 0, so under a quarter period")

    sim = Sim("pfdwrap")
    if args.run_dir:
        sim.dir = args.run_dir.resolve()
        sim.dir.mkdir(parents=True, exist_ok=True)
    if "SIGNOFF_NETLIST" not in os.environ:
        # the loop needs the filter alone; other cells may be mid-edit
        sim.netlist = ROOT / "spice" / "lpf.spice"

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        data = dict(zip(args.runs, pool.map(lambda run: simulate(run, args, sim), args.runs)))
    results = {run: figures(data[run], args.cycles) for run in args.runs}

    for run, result in results.items():
        figure(f"{run}_static_error_ns", result["static_error"] * 1e9)
        figure(f"{run}_pfd_disagree", result["pfd_disagree"])
        for k, width in enumerate(result["pulses"], 1):
            figure(f"{run}_pulse_ns_{k}", float(width) * 1e9)
        figure(f"{run}_held_state", result["held"])
        figure(f"{run}_held_since_us", result["held_since"] * 1e6)
        figure(f"{run}_settle_us", result["settle"] * 1e6)
        figure(f"{run}_late_cycles", result["late_cycles"])
        figure(f"{run}_vctrl_peak_v", result["vctrl_peak"])
    if args.plot:
        plot(results, args.plot, args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
