#!/usr/bin/env python3
"""Closes the loop on behavioural VCO, divider, lines, PFDs and pump around the kit-device lpf."""
import argparse
import math
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import measure  # noqa: E402
from blocks import FREF, N, PHASES, distinct  # noqa: E402
from lpf_budget import PARTS  # noqa: E402
from spicerun import Sim, control, figure, read_wrdata  # noqa: E402

SKEW_LIMIT = 50e-12


def preset_offset(error, icp, kvco, r, c, n=N, period=1 / FREF):
    """Offset (V) of the integrating capacitor from the lock vctrl that starts the loop on its fast mode.

    error is the initial fb lag (s, > 0 when fb is late), icp the pump current with all
    PFDs together (A), kvco in Hz/V, r and c the filter's series R (ohm) and C (F).
    Averaged over a reference period, the pump gives icp*error/period, so
        d(error)/dt = -wc*error - kvco*period/n * dvz,   d(dvz)/dt = icp*error/(period*c)
    with wc = icp*r*kvco/n. The slow mode is absent when (error, dvz) is the fast eigenvector:
        dvz = -error*n/(period*kvco*r*c*k),   k = (1 + sqrt(1 - 4/(wc*r*c)))/2.
    """
    values = {"error": error, "icp": icp, "kvco": kvco, "r": r, "c": c, "n": n, "period": period}
    for name, value in values.items():
        value = float(value)
        if not math.isfinite(value) or (name != "error" and value <= 0):
            raise ValueError(f"{name}: must be {'finite' if name == 'error' else 'positive'}, got {value!r}")
    spread = icp * r * kvco / n * r * c
    if spread <= 4:
        raise ValueError(f"wc*R*C = {spread:.3g}: the zero must sit below wc/4 for a real fast mode")
    k = (1 + math.sqrt(1 - 4 / spread)) / 2
    return -error * n / (period * kvco * r * c * k)


def deck(kvco, icp, vlock, error, offset, stop, step):
    """Deck body: behavioural blocks around the kit-device lpf, presets by .ic."""
    x0 = -error * FREF * N
    saved = " ".join(["v(vctrl)", "v(in)", "v(vz)", "v(refa)", "v(fba)"]
                     + [f"v(vr{k}) v(vf{k})" for k in range(1, PHASES + 1)])
    return f"""
.param kvco={kvco} icp={icp} vlock={vlock}

* REFERENCE AND VCO PHASE
* xe is the VCO phase in cycles against an ideal {N * FREF / 1e9:g} GHz, so it stays small and
* keeps its precision. The divider is the phase divided by {N}.
* Both start a quarter period before their first rising edge, so neither edge is lost at t = 0.
{blocks.sources()}

* MASTER AND SLAVE LINES, T/4 A STAGE
{blocks.lines()}

* PFDS, 150 PS RESET
{blocks.levels()}
{blocks.pfds()}

* PUMP, {icp / PHASES * 1e6:g} UA A BRANCH
{blocks.pump(icp)}

{blocks.lpf()}

.ic v(xe)={x0:.6g} v(in)={vlock} v(vctrl)={vlock} v(vz)={vlock + offset:.6g}
.options reltol=1e-5
{control(f"tran {step:g} {stop:g} 0 {step:g}", f"wrdata lock.txt {saved}")}
"""


def figures(data, stop):
    """Lock, settle time, initial error and final skews from the written waveforms."""
    t = data["time"]
    ref = measure.crossings(t, data["v(refa)"], 0.9)
    fb = measure.crossings(t, data["v(fba)"], 0.9)
    skews, settle, first = [], 0.0, []
    for k in range(1, PHASES + 1):
        pair = measure.pair_skews(measure.crossings(t, data[f"v(vr{k})"], 0.5),
                                  measure.crossings(t, data[f"v(vf{k})"], 0.5), 1 / FREF)
        if pair[0].size == 0:
            raise ValueError(f"PFD {k}: no edge pairs")
        skews.append(pair)
        first.append(pair[1][0])
        done = measure.settle_time(pair[0], pair[1], SKEW_LIMIT)
        settle = math.inf if done is None else max(settle, done)
    # window ends half a period after a ref edge, so no edge sits on its boundary
    t_end = ref[ref <= stop - 0.5 / FREF][-1] + 0.5 / FREF
    lock = measure.lock_criterion(ref, fb, skews, t, data["v(vctrl)"], t_end)
    return lock, settle, first, skews


def plot(data, skews, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = data["time"] * 1e9
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5))
    top.plot(t, data["v(vctrl)"], label="vctrl")
    top.plot(t, data["v(vz)"], label="vz (integrating C)")
    top.set_ylabel("V")
    top.legend(loc="best")
    for k, (times, skew) in enumerate(skews, 1):
        bottom.plot(times * 1e9, skew * 1e12, ".-", ms=3, label=f"PFD {k}")
    bottom.axhspan(-SKEW_LIMIT * 1e12, SKEW_LIMIT * 1e12, color="0.9")
    bottom.set_ylabel("fb - ref skew (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="best", ncol=2)
    top.set_title(title)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--kvco", type=float, default=70e6, help="Hz/V")
    parser.add_argument("--icp", type=float, default=1e-3, help="A, four branches together")
    parser.add_argument("--vlock", type=float, default=0.9, help="V")
    parser.add_argument("--error-ns", type=float, default=1.0, help="initial fb lag (ns)")
    parser.add_argument("--offset", type=float, default=None,
                        help="preset of vz against vlock (V); default from preset_offset")
    parser.add_argument("--r", type=float, default=PARTS["r"], help="filter R for the preset rule (ohm)")
    parser.add_argument("--c", type=float, default=PARTS["c"], help="filter C for the preset rule (F)")
    parser.add_argument("--stop", type=float, default=1e-6)
    parser.add_argument("--step", type=float, default=5e-12)
    parser.add_argument("--run-dir", type=Path, default=None)
    parser.add_argument("--name", default="loop")
    parser.add_argument("--plot", type=Path, default=BENCHES.parent / "build" / "behavioural_lock.png")
    args = parser.parse_args(argv)
    if args.stop > 1e-6:
        parser.error("--stop: at most 1 us")
    if abs(args.error_ns) * 1e-9 >= 0.25 / FREF:
        parser.error("--error-ns: the first fb edge must come after t = 0, so under a quarter period")

    error = args.error_ns * 1e-9
    offset = args.offset
    if offset is None:
        offset = preset_offset(error, args.icp, args.kvco, args.r, args.c)
    sim = Sim("behavioural", args.corner)
    if args.run_dir:
        sim.dir = args.run_dir.resolve()
        sim.dir.mkdir(parents=True, exist_ok=True)
    body = deck(args.kvco, args.icp, args.vlock, error, offset, args.stop, args.step)
    sim.run(args.name, "ribspur loop on behavioural blocks around the kit lpf", body)
    data = distinct(read_wrdata(sim.path("lock.txt")))
    lock, settle, first, skews = figures(data, args.stop)

    figure("locked", lock["locked"])
    figure("settle_us", settle * 1e6)
    figure("init_error_ns", sum(first) / len(first) * 1e9)
    figure("preset_offset_mv", offset * 1e3)
    figure("worst_skew_ps", lock["worst_skew"] * 1e12)
    figure("vctrl_step_mv", lock["vctrl_step"] * 1e3)
    plot(data, skews, args.plot,
         f"behavioural blocks, lpf schematic, {args.corner} (benches/behavioural/loop.py)\n"
         f"fb {args.error_ns:g} ns late at start, vz preset {offset * 1e3:+.0f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
