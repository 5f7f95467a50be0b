"""Delay-line figures: line delay against vdl, the DLL's lock from rst, and the trim LSB."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from spicerun import Sim, control, figure, read_wrdata  # noqa: E402

PERIOD = 10e-9
STAGES = 4
MASTER_CODE = 16
SWEEP_VDL = (0.85, 1.0, 1.15, 1.3)       # first pass of the lock search (V)
REFINE_POINTS = 2                         # second pass, inside the bracket
LOCK_LIMIT = 10e-12                       # line delay within this of its final value counts as locked
LOCK_FLAT = 20                            # the last cycles of the lock run, which must hold still
LOCK_STOP = 1.6e-6                        # length of the lock run from rst (s)
RELEASE_AFTER = 0.3e-9                    # rst falls this long after a ref edge
LOCK_RELEASE = 3 * PERIOD + 1e-9 + RELEASE_AFTER
TRIM_CODES = (16, 14, 15, 16, 17, 18, 0, 31)  # the first hold only settles the buffers' bias
TRIM_SETTLE = 80e-9
TRIM_HOLD = 25e-9


# EDGE ARITHMETIC
def _values(x, name):
    a = np.asarray(x, dtype=float) if x is not None else None
    if a is None or a.ndim != 1 or a.size == 0 or not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: need a 1-D array of finite numbers")
    return a


def _times(x, name, allow_empty=False):
    a = np.asarray(x, dtype=float) if x is not None else None
    if a is None or a.ndim != 1 or (a.size == 0 and not allow_empty) or not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: need a 1-D array of finite times")
    if np.any(np.diff(a) <= 0):
        raise ValueError(f"{name}: not strictly increasing")
    return a


def tap_delays(ref_edges, tap_edges):
    """Delay (s) from each ref edge to every tap, following the chain tap by tap.

    Tap k's edge is the first one after tap k-1's, so a line longer than a period reads as
    such and never as its remainder. Rows are ref edges whose edge reached the last tap.
    """
    ref = _times(ref_edges, "ref_edges")
    taps = [_times(edges, f"tap {k + 1}", allow_empty=True) for k, edges in enumerate(tap_edges)]
    if not taps:
        raise ValueError("tap_edges: no taps")
    rows = []
    for start in ref:
        row, last = [], start
        for edges in taps:
            later = edges[edges > last]
            if later.size == 0:
                break
            last = later[0]
            row.append(last - start)
        if len(row) == len(taps):
            rows.append(row)
    if not rows:
        raise ValueError("no ref edge reached the last tap")
    return np.array(rows)


def crossing(x, y, target):
    """The x (V) at which y falls through target, by linear interpolation along a decreasing y."""
    x = _values(x, "x")
    y = _values(y, "y")
    if x.size != y.size or x.size < 2:
        raise ValueError("x and y need equal lengths of at least 2")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(y) >= 0):
        raise ValueError("y must fall with x")
    if not y[-1] <= target <= y[0]:
        raise ValueError(f"target {target:.6g} outside [{y[-1]:.6g}, {y[0]:.6g}]")
    return float(np.interp(target, y[::-1], x[::-1]))


def lock_time(starts, delays, target, limit, release):
    """Time (s) from release until the line delay stays within limit of target; None if never."""
    starts = _times(starts, "starts")
    delays = _values(delays, "delays")
    if starts.size != delays.size:
        raise ValueError("starts and delays differ in length")
    after = starts > release
    if not np.any(after):
        raise ValueError("no cycle after the release")
    settled = measure.settle_time(starts[after], delays[after] - target, limit)
    return None if settled is None else settled - release


def lock_offset(delay, period=PERIOD):
    """Settled line delay, ref to last tap, minus one period (s); negative for a short line.

    With equal stages and equal master buffers, a line short by d spaces r1 to r4 a quarter of
    d closer than a quarter period and leaves three quarters of d over in the gap to the next r1.
    """
    values = []
    for name, value in (("delay", delay), ("period", period)):
        if value is None or np.ndim(value) != 0 or not np.isfinite(float(value)) or float(value) <= 0:
            raise ValueError(f"{name}: need one positive time, got {value!r}")
        values.append(float(value))
    return values[0] - values[1]


def lsb_steps(codes, delays):
    """Delay steps (s) a code between each pair of adjacent codes, in code order."""
    codes = np.asarray(codes)
    delays = _values(delays, "delays")
    if codes.ndim != 1 or codes.size != delays.size or codes.size < 2:
        raise ValueError("codes and delays need equal lengths of at least 2")
    if np.any(codes != np.round(codes)) or np.unique(codes).size != codes.size:
        raise ValueError("codes must be distinct whole numbers")
    order = np.argsort(codes)
    codes, delays = codes[order], delays[order]
    return np.diff(delays) / np.diff(codes)


# BENCH PIECES
def _bias(sim):
    """ib_pb from the bias block, loaded as in the loop: eight buffers on one node."""
    if ".subckt bias " in Path(sim.netlist).read_text().lower():
        return "\n".join([
            "ren vdd en 1k",
            "xbias vdd 0 en vsearch bcp bvco bcml ib bias",
            "xlcp bcp bcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            "xlvco bvco bvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            "xlcml bcml bcml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        ])
    return "iib vdd ib 80u"


def _clock(name, node, delay):
    """A 100 MHz clock through 50 ohm with 50 ps edges, first rising edge at delay (s)."""
    return (f"v{name} {node}_src 0 pulse(0 {{vdd}} {delay:.6e} 50p 50p 4.95n {PERIOD:.6e})\n"
            f"r{name} {node}_src {node} 50")


def _code(code):
    return [(code >> bit) & 1 for bit in range(5)]


def _lines(vdl_node, slave_code="16", slave=True, pd_load=True, pfds=True):
    """Master line on ref, slave line on fb, eight buffers, four PFDs; a spare dll_pd loads m4.

    The spare detector sits in reset on its own vdl node, so it only loads the tap.
    """
    master = _code(MASTER_CODE)
    lines = ["* LINES", f"xmaster vddl 0 ref {vdl_node} m1 m2 m3 m4 vcdl", "cw_ref ref 0 40f"]
    if pd_load:
        lines.append("xpdload vdd 0 ref m4 vdd vdl_pd dll_pd")
    if slave:
        lines += [f"xslave vdd 0 fb {vdl_node} s1 s2 s3 s4 vcdl", "cw_fb fb 0 40f"]
    lines.append("* BUFFERS AND PFDS")
    for k in range(1, STAGES + 1):
        lines.append(f"xpbr{k} vdd 0 m{k} ib " + " ".join("vdd" if b else "0" for b in master)
                     + f" r{k} phase_buf")
        lines.append(f"cw_r{k} r{k} 0 10f")
        if slave:
            bits = " ".join(f"t{bit}" for bit in range(5)) if slave_code == "swept" else \
                " ".join("vdd" if b else "0" for b in _code(int(slave_code)))
            lines.append(f"xpbf{k} vdd 0 s{k} ib {bits} f{k} phase_buf")
            lines.append(f"cw_f{k} f{k} 0 10f")
            lines.append(f"xpfd{k} vdd 0 r{k} f{k} up{k} upb{k} dn{k} dnb{k} 0 pfd")
        elif pfds:
            lines.append(f"xpbf{k} vdd 0 0 ib 0 0 0 0 vdd f{k} phase_buf")
            lines.append(f"xpfd{k} vdd 0 r{k} 0 up{k} upb{k} dn{k} dnb{k} 0 pfd")
    return lines


def _supplies():
    return ["vdd vdd 0 {vdd}", "vline vddl 0 {vdd}", "vss vss 0 0"]


# LINE DELAY AGAINST VDL
def line_delays(sim, vdl, tag="line"):
    """Tap delays (s) from ref of the master line, loaded as in the loop, at each vdl (V).

    Returns an array with one row of four tap delays for each vdl (NaN where the line is too
    slow to pass an edge to its last tap), and the line's supply power (W) at each vdl.
    """
    values = np.atleast_1d(np.asarray(vdl, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("vdl: need finite values")
    # the second ref edge, at 11 ns, is measured; a line of up to 18 ns still shows
    t_stop = 3 * PERIOD
    probes = "v(ref) " + " ".join(f"v(m{k})" for k in range(1, STAGES + 1)) + " i(vline)"
    files = [sim.path(f"{tag}_{n}.txt") for n in range(values.size)]
    for path in files:
        path.unlink(missing_ok=True)
    commands = []
    for n, value in enumerate(values):
        commands += [f"alter vvdl dc={value:.6f}", f"tran 10p {t_stop:.6e}", f"wrdata {files[n].name} {probes}"]
    # the taps see only the buffers' inputs, so the four buffers' 10 uA each come from the bench
    body = "\n".join(_supplies() + ["iib vdd ib 40u", _clock("ref", "ref", 1e-9), "vvdl vdl 0 1"]
                     + _lines("vdl", slave=False, pfds=False) + [control(*commands)])
    sim.run(tag, "master line delay against vdl", body)

    rows, power = [], []
    for path in files:
        data = read_wrdata(path)
        t = data["time"]
        ref = measure.crossings(t, data["v(ref)"], sim.vdd / 2, "rise")
        taps = [measure.crossings(t, data[f"v(m{k})"], sim.vdd / 2, "rise") for k in range(1, STAGES + 1)]
        try:
            rows.append(tap_delays(ref[ref > PERIOD][:1], taps)[0])
        except ValueError:
            rows.append(np.full(STAGES, np.nan))
        t1 = ref[ref > PERIOD][0]
        power.append(measure.average_power(t, data["i(vline)"], sim.vdd, t1, t1 + PERIOD))
    return np.array(rows), np.array(power)


def locked_vdl(sim):
    """vdl (V) at which the master line with its loads delays exactly one reference period."""
    coarse = np.array(SWEEP_VDL)
    rows, _ = line_delays(sim, coarse, "lock_coarse")
    # a line too slow to pass an edge counts as longer than a period
    longer = ~(rows[:, -1] < PERIOD)
    if longer.all() or not longer[0]:
        raise RuntimeError(f"lock search: one period is not inside the sweep {SWEEP_VDL} V")
    upper = np.flatnonzero(~longer)[0]
    fine = np.linspace(coarse[upper - 1], coarse[upper], REFINE_POINTS + 2)[1:-1]
    rows_fine, _ = line_delays(sim, fine, "lock_fine")
    x = np.concatenate([fine, coarse[upper - 1:upper + 1]])
    y = np.concatenate([rows_fine[:, -1], rows[upper - 1:upper + 1, -1]])
    keep = np.isfinite(y)
    x, y = x[keep], y[keep]
    # the starving current goes as (vdl - Vt)^2, so D^-1/2 is nearly straight in vdl
    guess = crossing(x, -y ** -0.5, -PERIOD ** -0.5)
    rows_last, _ = line_delays(sim, [guess], "lock_last")
    if not np.isfinite(rows_last[0, -1]):
        raise RuntimeError(f"lock search: the line passes no edge at {guess:.4f} V")
    # one secant step through the guess and the nearest earlier point
    near = np.argmin(np.abs(x - guess))
    slope = (y[near] ** -0.5 - rows_last[0, -1] ** -0.5) / (x[near] - guess)
    return float(guess + (PERIOD ** -0.5 - rows_last[0, -1] ** -0.5) / slope)


# LOCK FROM RST
def lock_run(sim, t_stop=LOCK_STOP):
    """The DLL closed on the master line from rst: per-cycle line delay and vdl after release."""
    out = sim.path("dll_lock.txt")
    out.unlink(missing_ok=True)
    probes = "v(ref) " + " ".join(f"v(m{k})" for k in range(1, STAGES + 1)) + " v(vdl) i(vline)"
    body = "\n".join(_supplies() + [
        "iib vdd ib 40u", _clock("ref", "ref", 1e-9),
        f"vrst rst_src 0 pwl(0 {{vdd}} {LOCK_RELEASE:.6e} {{vdd}} {LOCK_RELEASE + 50e-12:.6e} 0)",
        "rrst rst_src rst 1k",
        "xpd vdd 0 ref m4 rst vdl dll_pd",
        "cw_vdl vdl 0 60f",
    ] + _lines("vdl", slave=False, pd_load=False, pfds=False)
        + [control(f"tran 5p {t_stop:.6e} 0 20p", f"wrdata {out.name} {probes}")])
    sim.run("dll_lock", "DLL lock from rst", body)
    return lock_record(read_wrdata(out), sim.vdd)


def lock_record(data, vdd, release=LOCK_RELEASE):
    """Per-cycle line delay and vdl, and the line's power, from a lock run's wrdata columns."""
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    taps = [measure.crossings(t, data[f"v(m{k})"], vdd / 2, "rise") for k in range(1, STAGES + 1)]
    starts, rows = [], []
    for edge in ref:
        try:
            row = tap_delays([edge], taps)[0]
        except ValueError:
            continue
        starts.append(edge)
        rows.append(row)
    if not starts:
        raise ValueError("lock run: no ref edge reached the last tap")
    starts, rows = np.array(starts), np.array(rows)
    # vdl ripples by several mV over a cycle with the pump's pulses and the line's gate kicks;
    # its mean over the cycle ending at each ref edge is what sets the line's delay
    vdl = np.array([measure.window_mean(t, data["v(vdl)"], max(start - PERIOD, t[0]), start) for start in starts])
    t_end = starts[-1]
    power = measure.average_power(t, data["i(vline)"], vdd, t_end - 4 * PERIOD, t_end)
    return {"release": release, "starts": starts, "delays": rows, "vdl": vdl, "line_power": power}


# TRIM STEP
def trim_run(sim, vdl):
    """Slave buffer delays (s), tap to PFD input, at each of TRIM_CODES, lines held at vdl (V)."""
    out = sim.path("dll_trim.txt")
    out.unlink(missing_ok=True)
    t_stop = TRIM_SETTLE + (len(TRIM_CODES) - 1) * TRIM_HOLD + 0.5e-9
    # one PWL a bit; a code is set 0.2 ns after the previous hold ends, between tap edges
    sources = []
    for bit in range(5):
        points, last = [], None
        for n, code in enumerate(TRIM_CODES):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            if n:
                change = TRIM_SETTLE + (n - 1) * TRIM_HOLD + 0.2e-9
                points += [f"{change:.6e} {last}", f"{change + 100e-12:.6e} {level}"]
            else:
                points.append(f"0 {level}")
            last = level
        sources.append(f"vt{bit} t{bit}_src 0 pwl({' '.join(points)})\nrt{bit} t{bit}_src t{bit} 1k")
    probes = " ".join(f"v(s{k}) v(f{k}) v(m{k}) v(r{k})" for k in range(1, STAGES + 1)) + " i(vdd)"
    body = "\n".join(_supplies() + [_bias(sim), _clock("ref", "ref", 1e-9), _clock("fb", "fb", 1e-9),
                                     f"vvdl vdl 0 {vdl:.6f}"] + sources
                     + _lines("vdl", slave_code="swept")
                     + [control(f"tran 5p {t_stop:.6e}", f"wrdata {out.name} {probes}")])
    sim.run("dll_trim", "phase buffer delay against trim code", body)
    data = read_wrdata(out)
    t = data["time"]
    ends = [TRIM_SETTLE + n * TRIM_HOLD for n in range(len(TRIM_CODES))]
    slave, master = [], []
    for end in ends:
        # last tap edges of each hold, well after the code change
        row_s, row_m = [], []
        for k in range(1, STAGES + 1):
            for taps, outs, row in ((f"v(s{k})", f"v(f{k})", row_s), (f"v(m{k})", f"v(r{k})", row_m)):
                edges = measure.crossings(t, data[taps], sim.vdd / 2, "rise")
                edges = edges[(edges < end - 2e-9) & (edges > end - PERIOD - 2e-9)]
                if edges.size != 1:
                    raise RuntimeError(f"trim run: no single {taps} edge in the last cycle before {end:.3g} s")
                after = measure.crossings(t, data[outs], sim.vdd / 2, "rise")
                after = after[after > edges[0]]
                if after.size == 0:
                    raise RuntimeError(f"trim run: {outs} has no edge after its tap")
                row.append(after[0] - edges[0])
        slave.append(row_s)
        master.append(row_m)
    return np.array(TRIM_CODES[1:]), np.array(slave[1:]), np.array(master[1:])


# STAGE MISMATCH
def stage_spread(sim, vdl, lines=8, tag="spread"):
    """Stage delays (s) of several master lines side by side, shape (lines, 4), at vdl (V).

    Each tap carries the buffer's input stage as its load. With a mismatch header, the rows
    differ by the devices' mismatch alone.
    """
    out = sim.path(f"{tag}.txt")
    out.unlink(missing_ok=True)
    body = ["vdd vdd 0 {vdd}", _clock("ref", "ref", 1e-9), f"vvdl vdl 0 {vdl:.6f}",
            ".subckt tap_load vdd vss in",
            "xp y in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
            "xn y in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
            ".ends tap_load"]
    probes = ["v(ref)"]
    for n in range(lines):
        body.append(f"xl{n} vdd 0 ref vdl l{n}p1 l{n}p2 l{n}p3 l{n}p4 vcdl")
        body += [f"xt{n}_{k} vdd 0 l{n}p{k} tap_load" for k in range(1, STAGES + 1)]
        probes += [f"v(l{n}p{k})" for k in range(1, STAGES + 1)]
    body.append(control(f"tran 5p {2 * PERIOD + 2e-9:.6e}", f"wrdata {out.name} {' '.join(probes)}"))
    sim.run(tag, "stage delays of several lines", "\n".join(body))
    data = read_wrdata(out)
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], sim.vdd / 2, "rise")
    rows = []
    for n in range(lines):
        taps = [measure.crossings(t, data[f"v(l{n}p{k})"], sim.vdd / 2, "rise") for k in range(1, STAGES + 1)]
        delays = tap_delays(ref[ref > PERIOD][:1], taps)[0]
        rows.append(np.diff(np.concatenate([[0.0], delays])))
    return np.array(rows)


def spread_pct(stages):
    """Sigma (%) of stage delays about the mean of their own position in the line."""
    stages = np.asarray(stages, dtype=float)
    if stages.ndim != 2 or stages.shape[0] < 2 or not np.all(np.isfinite(stages)):
        raise ValueError("stages: need a finite (lines, stages) array of at least two lines")
    relative = stages / stages.mean(axis=0) - 1.0
    return float(100.0 * np.sqrt(np.sum(relative ** 2) / (relative.size - stages.shape[1])))


# SCRIPT
def mismatch(sim, samples):
    """Stage sigma (%) over several mismatch samples of this corner, outside sign-off."""
    import corners

    vdl = locked_vdl(sim)
    nominal = sim.header
    rows = []
    for seed in range(1, samples + 1):
        header = sim.path(f"mismatch_{seed}.spice")
        header.write_text(corners.header(sim.corner, seed=seed))
        sim.header = header
        rows.append(stage_spread(sim, vdl, tag=f"spread_{seed}"))
    sim.header = nominal
    return spread_pct(np.concatenate(rows)), len(rows) * rows[0].size


def plot_lock(locks, path):
    """Line delay and vdl after rst, one trace a corner, from lock_run records keyed by corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for corner, lock in locks.items():
        after = lock["starts"] > lock["release"]
        t_us = (lock["starts"][after] - lock["release"]) * 1e6
        top.plot(t_us, lock["delays"][after, -1] * 1e9, lw=1, label=corner)
        bottom.plot(t_us, lock["vdl"][after], lw=1, label=corner)
    top.axhline(PERIOD * 1e9, color="0.5", lw=0.8)
    top.set_ylabel("ref to last tap (ns)")
    bottom.set_ylabel("vdl (V)")
    bottom.set_xlabel("time from rst release (us)")
    top.set_title("DLL lock from rst (schematic, benches/dll.py)")
    top.legend()
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plots(out_dir):
    """Tuning curves, lock from rst and trim steps at tt, ss and ff, as PNGs in out_dir (by hand)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    grid = np.arange(0.80, 1.801, 0.05)
    tuning, locks, trims = {}, {}, {}
    for corner in ("tt", "ss", "ff"):
        sim = Sim("dll", corner)
        rows, _ = line_delays(sim, grid, "plot_tuning")
        tuning[corner] = rows[:, -1]
        locks[corner] = lock_run(sim)
        trims[corner] = trim_run(sim, locked_vdl(sim))

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, total in tuning.items():
        ax.plot(grid, total * 1e9, "o-", ms=3, label=corner)
    ax.axhline(PERIOD * 1e9, color="0.5", lw=0.8)
    ax.axvspan(0.5, 1.3, color="0.93", zorder=0)
    ax.set_xlabel("vdl (V)")
    ax.set_ylabel("ref to last tap (ns)")
    ax.set_ylim(0, 16)
    ax.set_title("Master line delay against vdl (schematic, benches/dll.py)")
    ax.legend()
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out_dir / "dll-tuning.png")
    plt.close(fig)

    plot_lock(locks, out_dir / "dll-lock.png")

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, (codes, slave, _) in trims.items():
        order = np.argsort(codes)
        ax.plot(codes[order], slave.mean(axis=1)[order] * 1e12, "o-", ms=3, label=corner)
    ax.set_xlabel("trim code")
    ax.set_ylabel("tap to PFD input (ps)")
    ax.set_title("Phase buffer delay against code (schematic, benches/dll.py)")
    ax.legend()
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out_dir / "dll-trim.png")
    plt.close(fig)


def main():
    import argparse

    parser = argparse.ArgumentParser()
    parser.add_argument("--mismatch", type=int, default=0, metavar="N",
                        help="only the stage sigma, over N mismatch samples (by hand, not in sign-off)")
    parser.add_argument("--plots", metavar="DIR", help="only the PNGs, at all three corners (by hand)")
    args = parser.parse_args()
    if args.plots:
        plots(args.plots)
        return
    sim = Sim("dll")
    if args.mismatch:
        sigma, count = mismatch(sim, args.mismatch)
        figure("stage_sigma_pct", sigma)
        figure("stage_samples", count)
        return
    vdl = locked_vdl(sim)
    rows, power = line_delays(sim, [vdl, sim.vdd], "line_check")
    stages = np.diff(np.concatenate([[0.0], rows[0]]))

    lock = lock_run(sim)
    total = lock["delays"][:, -1]
    after = lock["starts"] > lock["release"]
    # the detector settles a little off one period; lock is judged against where it settles
    tail = total[-LOCK_FLAT:]
    if tail.max() - tail.min() > LOCK_LIMIT:
        raise RuntimeError("the DLL is still moving at the end of the lock run")
    final = float(tail.mean())
    settle = lock_time(lock["starts"], total, final, LOCK_LIMIT, lock["release"])
    if settle is None:
        raise RuntimeError("the DLL did not lock within the run")

    codes, slave, master = trim_run(sim, vdl)
    mean = slave.mean(axis=1)
    near = np.isin(codes, (14, 15, 16, 17, 18))
    steps = lsb_steps(codes[near], mean[near])
    at = dict(zip(codes.tolist(), mean))

    figure("vdl_lock_v", vdl)
    figure("stage_delay_ns", float(np.mean(stages)) * 1e9)
    figure("stage_delay_min_ns", float(np.min(stages)) * 1e9)
    figure("stage_delay_max_ns", float(np.max(stages)) * 1e9)
    figure("line_power_mw", float(power[0]) * 1e3)
    figure("fast_end_delay_ns", float(rows[1][-1]) * 1e9)
    figure("lock_time_us", settle * 1e6)
    figure("lock_start_delay_ns", float(total[after][0]) * 1e9)
    figure("lock_peak_delay_ns", float(np.max(total[after])) * 1e9)
    figure("lock_end_delay_ns", final * 1e9)
    figure("lock_error_ps", lock_offset(final) * 1e12)
    figure("lock_end_vdl_v", float(lock["vdl"][-1]))
    figure("lsb_ps", float(np.mean(steps)) * 1e12)
    figure("lsb_min_ps", float(np.min(steps)) * 1e12)
    figure("lsb_max_ps", float(np.max(steps)) * 1e12)
    figure("trim_range_up_ps", (at[31] - at[16]) * 1e12)
    figure("trim_range_down_ps", (at[16] - at[0]) * 1e12)
    figure("buffer_delay_ps", float(master[list(codes).index(MASTER_CODE)].mean()) * 1e12)


if __name__ == "__main__":
    main()
