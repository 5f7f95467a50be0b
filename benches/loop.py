import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
sys.path.insert(0, str(HERE / "behavioural"))

import cp  # noqa: E402
import dll  # noqa: E402
import measure  # noqa: E402
import vco  # noqa: E402
from lpf_budget import C_PUMP, C_VCO  # noqa: E402
from settle import Loop, best_offset  # noqa: E402
from spicerun import Sim, control, figure, read_wrdata  # noqa: E402

PERIOD = 10e-9
PHASES = 4
F_VCO = 3.2e9
INITIAL_ERROR = 1.08e-9        # feedback behind the reference at the first compare
TRIM = 16                      # slave-side trim code, mid-range like the master side
STEP_MAX = 6.25e-12            # 50 steps a VCO cycle
CYCLES = 20                    # reference cycles judged for lock
SKEW_LIMIT = 50e-12
PRE_RUN = 64e-9                # pump held off: frequency and feedback edges
SETTLED = 12e-9                # the swing has built up by then
FIRST_COMPARE = 15e-9          # earliest reference edge that the PFDs are released for
FIRST_REF = 0.2e-9             # earliest first reference edge
PRE_REF_DELAY = 5e-9           # first reference edge of the first pre-run
TOP_PORTS = ("ref en pump_en force dll_rst pfd_rst1 pfd_rst2 pfd_rst3 pfd_rst4 div_rstb b0 b1 b2 b3 "
             + " ".join(f"t{k}_{bit}" for k in range(1, 5) for bit in range(5))
             + " mon_sel1 mon_sel0 mon_swap mon_rst mon_strobe lane_i lane_q lane_ib lane_qb"
             + " fb late mon_sign vmon vctrl")
TAPS = [f"v(xtop.r{k})" for k in range(1, 5)] + [f"v(xtop.f{k})" for k in range(1, 5)]
PUMP = [f"v(xtop.up{k})" for k in range(1, 5)] + [f"v(xtop.dn{k})" for k in range(1, 5)]
PROBES = ["v(ref)", "v(fb)", "v(vctrl)", "v(xtop.vdl)"] + TAPS + PUMP


# FILTER VALUES
def filter_values(sim):
    """R, C, C1, R2, C2 of `lpf` at this corner, fitted to its simulated impedances."""
    from scipy.optimize import least_squares

    body = "iin 0 in dc 0 ac 1\nxlpf in out 0 lpf\n.ac dec 20 1k 1g\n" + control(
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


def block_presets(sim):
    """Band, vctrl, Kvco, DLL control, pump current and filter values at this corner."""
    with ThreadPoolExecutor(max_workers=3) as pool:
        vco_job = pool.submit(vco.preset, sim)
        dll_job = pool.submit(dll.locked_vdl, sim)
        lpf_job = pool.submit(filter_values, sim)
        band, vctrl, kvco = vco_job.result()
        vdl = dll_job.result()
        lpf = lpf_job.result()
    i_up, i_dn = cp.pump_current(sim, vctrl)
    icp = 0.5 * (abs(i_up) + abs(i_dn))
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "vdl": vdl, "icp": icp, **lpf}


# WHOLE DECK
def deck(presets, ic, ref_delay, releases, pump_on, t_stop, name, probes=PROBES):
    """Sources, lane loads, presets and the transient of `ribspur_top`."""
    band = [(presets["band"] >> bit) & 1 for bit in range(4)]
    trim = [(TRIM >> bit) & 1 for bit in range(5)]
    static = {"en": 1, "pump_en": int(pump_on), "force": 0, "dll_rst": 0, "div_rstb": 1,
              "mon_sel1": 0, "mon_sel0": 1, "mon_swap": 0, "mon_rst": 1, "mon_strobe": 0}
    static.update({f"b{bit}": band[bit] for bit in range(4)})
    static.update({f"t{k}_{bit}": trim[bit] for k in range(1, 5) for bit in range(5)})
    lines = [
        f".include {HERE / 'lane_load.spice'}",
        "* SUPPLY",
        "vsupply vdd_pad 0 {vdd}",
        "rsupply vdd_pad vdd 0.2",
        "vhi hi 0 {vdd}",
        "vlo lo 0 0",
        "* REFERENCE, 50 ohm source with 50 ps edges",
        f"vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 50p 50p 4.95n 10n)",
        "rref ref_src ref 50",
        "* STATIC CONTROLS THROUGH 1k",
        *[f"r_{port} {'hi' if value else 'lo'} {port} 1k" for port, value in static.items()],
        "* PFD RESETS, RELEASED IN TAP ORDER",
        *[f"v_pfd_rst{k} pfd_rst{k} 0 pwl(0 {{vdd}} {t:.12e} {{vdd}} {t + 50e-12:.12e} 0)"
          for k, t in enumerate(releases, start=1)],
        "* DEVICE UNDER TEST AND LANE LOADS",
        f"xtop vdd 0 {TOP_PORTS} ribspur_top",
        *[f"xload_{lane} vdd 0 lane_{lane} lane_load" for lane in ("i", "q", "ib", "qb")],
        "* PRESETS",
        ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in ic.items()),
        f".save {' '.join(probes)} i(vsupply)",
        f".tran 1p {t_stop:.6e} 0 {STEP_MAX:.4e}",
        control("run", f"wrdata {name}.txt {' '.join(probes)} i(vsupply)", "rusage all"),
    ]
    return "\n".join(lines)


def initial_conditions(sim, presets, vctrl, offset, vdl):
    """Node presets: filter, DLL control, a kick for the tank, the divider in its reset state."""
    ic = {"vctrl": vctrl, "xtop.cp_out": vctrl, "xtop.xlpf.rz": vctrl - offset / 2, "xtop.xlpf.vz": vctrl - offset,
          "xtop.vdl": vdl, "xtop.outp": 0.5 * sim.vdd + 0.05, "xtop.outn": 0.5 * sim.vdd - 0.05}
    # The DLL detector starts with its tap flop set, as if the last tap's edge for a reference
    # edge before t = 0 had just come. The first reference edge then clears it, and the
    # detector pairs each tap edge with the next reference edge as it does at lock; started
    # idle, it would pair them one period off and run vdl to the fast end.
    ic.update({"xtop.xdllpd.yd": 0.0, "xtop.xdllpd.xd": sim.vdd, "xtop.xdllpd.dn": sim.vdd})
    ic.update({f"xtop.xdiv16.qb{k}": sim.vdd for k in range(1, 5)})
    ic.update({f"xtop.xdiv16.q{k}": 0.0 for k in range(1, 5)})
    return ic


def rising(data, probe, vdd):
    return measure.crossings(data["time"], data[probe], 0.5 * vdd, "rise")


def release_times(r_first, f_first, period=PERIOD):
    """Release of each PFD, half-way between the earlier edge of its first compared pair and the
    later edge of the pair before, so at least a quarter period from both of its inputs' edges.

    A PFD whose flop precharges only while its input is low misses an edge that comes soon
    after its release and takes the next one as its first, a cycle away.
    """
    r = np.asarray(r_first, dtype=float)
    f = np.asarray(f_first, dtype=float)
    if r.shape != f.shape or r.size == 0:
        raise ValueError("r_first and f_first: expected equal, non-empty lists")
    error = f - r
    if np.any(np.abs(error) >= period / 2):
        raise ValueError(f"first compare errors {error} s reach half a period; no instant is a "
                         "quarter period from both edges")
    return (r + f - period) / 2           # (T - |e|)/2 from both edges


def pre_run(sim, presets, ic, ref_delay, t_stop, name, probes):
    """Pump off and every PFD held in reset: the deck's own frequency, lines and divider edges."""
    never = [1.0] * PHASES
    sim.run(name, "ribspur loop, pump off", deck(presets, ic, ref_delay, never, False, t_stop, name, probes), top=True)
    data = read_wrdata(sim.path(f"{name}.txt"))
    if data["time"][-1] < 0.99 * t_stop:
        raise RuntimeError(f"{name}: stopped at {data['time'][-1]:.3e} s")
    return data


def place_reference(sim, presets, offset, log):
    """vctrl, vdl, reference delay and PFD releases for the main run.

    The first pre-run gives the whole deck's VCO frequency at the VCO bench's vctrl (the lane
    buffers, divider and wires pull it from that bench's figure), the divider's edges and the
    droop of vdl before the first reference edge. The second starts exactly as the main
    run will, so the taps it shows are the taps the PFDs will see.
    """
    # no filter offset here: C would pull vctrl down by it within a few R C1, before the
    # frequency is read
    first = pre_run(sim, presets, initial_conditions(sim, presets, presets["vctrl"], 0.0, presets["vdl"]),
                    PRE_REF_DELAY, PRE_RUN, "loop_pre", ["v(ref)", "v(fb)", "v(xtop.vdl)", "v(lane_i)"])
    t = first["time"]
    # The frequency is still rising at the end of the pre-run, with a time constant of 40 to
    # 60 ns after start-up, so the settled value is extrapolated from a fit.
    lane = rising(first, "v(lane_i)", sim.vdd)
    f_vco = 2 * measure.frequency(t, first["v(lane_i)"], 0.5 * sim.vdd, SETTLED)
    f_settled, tau = measure.settled_frequency(lane[lane >= SETTLED])
    f_settled *= 2
    vctrl = presets["vctrl"] + (F_VCO - f_settled) / presets["kvco"]
    ref = rising(first, "v(ref)", sim.vdd)
    fb = rising(first, "v(fb)", sim.vdd)
    if ref.size < 1 or fb.size < 2:
        raise RuntimeError("pre-run: the reference or the divider gave too few edges")
    fb_edge = fb[np.searchsorted(fb, FIRST_COMPARE)] if fb[-1] >= FIRST_COMPARE else fb[-1] + PERIOD
    ref_edge = fb_edge - INITIAL_ERROR
    ref_delay = ref_edge - PERIOD * np.floor((ref_edge - FIRST_REF) / PERIOD)
    # the detector's preset dn pulse lowers vdl until the first reference edge; start vdl that
    # much higher, at the rate the pre-run shows
    droop = presets["vdl"] - np.interp(ref[0], t, first["v(xtop.vdl)"])
    vdl = presets["vdl"] + droop / PRE_REF_DELAY * ref_delay
    print(f"pre-run: VCO {f_vco / 1e9:.5f} GHz at vctrl {presets['vctrl']:.4f} V, settling to {f_settled / 1e9:.5f} GHz "
          f"with tau {tau * 1e9:.1f} ns, preset vctrl {vctrl:.4f} V, "
          f"reference delay {ref_delay * 1e9:.3f} ns, vdl lifted {(vdl - presets['vdl']) * 1e3:.1f} mV",
          file=log, flush=True)

    ic = initial_conditions(sim, presets, vctrl, offset, vdl)
    second = pre_run(sim, presets, ic, ref_delay, ref_edge + PERIOD + 3e-9, "loop_start", ["v(ref)", "v(fb)"] + TAPS)
    r_first, f_first = [], []
    for k in range(1, PHASES + 1):
        r = rising(second, f"v(xtop.r{k})", sim.vdd)
        f = rising(second, f"v(xtop.f{k})", sim.vdd)
        r = r[r > ref_edge]
        if r.size < 1 or f.size < 1:
            raise RuntimeError(f"start run: tap {k} of a line gave no edge after the first compare")
        r_first.append(r[0])
        f_first.append(f[np.argmin(np.abs(f - r[0] - INITIAL_ERROR))])
    releases = release_times(r_first, f_first)
    print(f"start run: r_k {np.round(np.array(r_first) * 1e9, 3)} ns, f_k {np.round(np.array(f_first) * 1e9, 3)} ns, "
          f"releases {np.round(releases * 1e9, 3)} ns", file=log, flush=True)
    return ic, ref_delay, releases, vctrl


def analyse(data, vdd, releases):
    """Skews of the four PFDs after their release, lock over the last cycles, settling and power."""
    t = data["time"]
    skews = []
    for k in range(1, PHASES + 1):
        r = rising(data, f"v(xtop.r{k})", vdd)
        f = rising(data, f"v(xtop.f{k})", vdd)
        times, values = measure.pair_skews(r[r > releases[k - 1]], f, PERIOD)
        if times.size == 0:
            raise RuntimeError(f"PFD {k} compared no edges after its release")
        skews.append((times, values))
    t_end = t[-1]
    t0 = t_end - CYCLES * PERIOD
    lock = measure.lock_criterion(rising(data, "v(ref)", vdd), rising(data, "v(fb)", vdd), skews,
                                  t, data["v(vctrl)"], t_end, PERIOD, CYCLES, SKEW_LIMIT)
    wrong = [k for k in range(1, PHASES + 1)
             if measure.wrong_cycle(t, data[f"v(xtop.up{k})"], data[f"v(xtop.dn{k})"], 0.5 * vdd, PERIOD, t0, t_end)]
    first = min(range(PHASES), key=lambda k: skews[k][0][0])
    start = skews[first][0][0]
    settles = [measure.settle_time(times, values, SKEW_LIMIT) for times, values in skews]
    settle = None if any(s is None for s in settles) else max(settles) - start
    power = measure.average_power(t, data["i(vsupply)"], vdd, t0, t_end)
    return {"locked": int(lock["locked"] and not wrong), "wrong_cycle_pfds": len(wrong),
            "init_error_ns": skews[first][1][0] * 1e9,
            "settle_us": (settle * 1e6) if settle is not None else (t_end - start) * 1e6,
            "power_mw": power * 1e3, "worst_skew_ps": lock["worst_skew"] * 1e12,
            "vctrl_step_mv": lock["vctrl_step"] * 1e3, "ref_count": lock["ref_count"],
            "fb_count": lock["fb_count"], "wrong": wrong,
            "end_skews_ps": [float(values[-1] * 1e12) for _, values in skews]}, skews


# LOCK TRANSIENT PLOT
def plot(data, skews, vctrl, png, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5.5), dpi=100, sharex=True)
    for k, (times, values) in enumerate(skews, start=1):
        top.plot(times * 1e9, values * 1e12, ".-", ms=3, lw=0.8, label=f"PFD {k}")
    top.axhspan(-SKEW_LIMIT * 1e12, SKEW_LIMIT * 1e12, color="0.9", zorder=0)
    top.set_ylabel("f_k - r_k (ps)")
    top.legend(ncol=4, fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(data["time"] * 1e9, data["v(vctrl)"] * 1e3 - vctrl * 1e3, lw=0.6)
    bottom.set_ylabel("vctrl - preset (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Lock transient, transistor loop at {corner} (schematic, benches/loop.py)")
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


# MAIN
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stop", type=float, default=460e-9, help="simulated time of the whole deck (s)")
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    args = parser.parse_args()
    sim = Sim("loop")
    log = open(sim.path("loop_bench.log"), "w")

    presets = block_presets(sim)
    # the pump's drains and the VCO's varactor wells load the filter's two ends
    loop = Loop(presets["r"], presets["c"], presets["c1"] + C_PUMP, presets["r2"], presets["c2"] + C_VCO,
                presets["icp"], presets["kvco"])
    offset, predicted = best_offset(loop, INITIAL_ERROR, SKEW_LIMIT)
    print(f"presets {presets}\nfilter offset {offset * 1e3:.1f} mV, predicted settling {predicted * 1e9:.0f} ns",
          file=log, flush=True)
    ic, ref_delay, releases, vctrl = place_reference(sim, presets, offset, log)

    start = time.time()
    text = sim.run("loop_main", "ribspur closed loop",
                   deck(presets, ic, ref_delay, releases, True, args.stop, "loop_main"), top=True)
    minutes = (time.time() - start) / 60
    data = read_wrdata(sim.path("loop_main.txt"))
    result, skews = analyse(data, sim.vdd, releases)
    print(f"wrong-cycle PFDs {result['wrong']}, last skews {np.round(result['end_skews_ps'], 1)} ps, "
          f"counts {result['ref_count']} ref, {result['fb_count']} fb", file=log, flush=True)
    accepted = [line for line in text.splitlines() if line.strip().startswith("Accepted timepoints")]
    steps = int(accepted[-1].split("=")[1]) if accepted else data["time"].size

    for name in ("locked", "init_error_ns", "settle_us", "power_mw"):
        figure(name, result[name])
    figure("steps", steps)
    figure("sim_minutes", round(minutes, 2))
    for name in ("worst_skew_ps", "vctrl_step_mv", "wrong_cycle_pfds"):
        figure(name, result[name])
    figure("preset_band", presets["band"])
    figure("preset_vctrl_v", vctrl)
    figure("preset_vdl_v", presets["vdl"])
    figure("kvco_mhz_per_v", presets["kvco"] / 1e6)
    figure("icp_ua", presets["icp"] * 1e6)
    if args.plot:
        plot(data, skews, vctrl, args.plot, sim.corner)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # a bench that can't finish must fail sign-off, not print a figure
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
