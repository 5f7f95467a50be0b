"""Charge pump and PFD figures: pump currents and mismatch, PFD skew and reset pulse."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from spicerun import Sim, control, figure, read_wrdata, subckt_ports  # noqa: E402

HEADROOM = 0.4  # the pump's out range is HEADROOM to VDD - HEADROOM
PERIOD = 10e-9
IB_BENCH = "125u"  # the bias block's ib_cp, for a netlist without one

# One PFD event of one branch at lock (tt, schematic, pump-static-error.md): 55 fC within the
# pulse and 62 fC after it a side, and 0.92 fC/ps of the four branches' charge gain.
EVENT_CHARGE = 117e-15
CHARGE_PER_PS = 0.23e-15


# BIAS
def bias_lines(sim, node="ib", tag=""):
    """Feed `node` from a bias block when the netlist has one, else from a 125 uA bench source.

    The other bias outputs go into diodes like their own blocks' so that the shared mirror
    sits where it does in the loop; vsearch{tag} is the bias block's search voltage.
    """
    if ".subckt bias " in Path(sim.netlist).read_text().lower():
        return "\n".join([
            f"xbias{tag} vdd vss vdd vsearch{tag} {node} bvco{tag} bcml{tag} bpb{tag} bias",
            f"xlvco{tag} bvco{tag} bvco{tag} vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            f"xlcml{tag} bcml{tag} bcml{tag} vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            f"xlpb{tag} bpb{tag} bpb{tag} vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ])
    return f"iib{tag} vdd {node} {IB_BENCH}\nvvs{tag} vsearch{tag} 0 0.65"


def cp4_line(sim, name, nodes):
    """A cp4 instance with its ports taken by name from the netlist's .subckt line.

    A port missing from `nodes` gets a node of its own, NAME_PORT, which nothing else touches.
    """
    ports = subckt_ports(sim.netlist, "cp4")
    unknown = set(nodes) - set(ports)
    if unknown:
        raise ValueError(f"cp4 has no port {', '.join(sorted(unknown))}")
    return " ".join([name] + [nodes.get(port, f"{name}_{port}") for port in ports] + ["cp4"])


# PUMP CURRENTS
def _pump_deck(sim, analysis, out_file):
    # One bias and one cp4, as in the loop. The same sweep runs twice in one ngspice run, all
    # four up switches on and then all four dn, so both read the same mismatch draw.
    gates = {f"upb{k}": "upb" for k in range(1, 5)} | {f"dn{k}": "dn" for k in range(1, 5)}
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        bias_lines(sim),
        "vupb upb 0 0",
        "vdn dn 0 0",
        "vo o 0 {vdd/2}",
        "vmo o out 0",
        cp4_line(sim, "xcp", {"vdd": "vdd", "vss": "vss", **gates, "ib": "ib", "en": "vdd", "force": "vss",
                              "vsearch": "vsearch", "out": "out", "vz": "out"}),
        control(analysis, "let iup = -i(vmo)",
                f"alter vupb dc={sim.vdd:.6g}", f"alter vdn dc={sim.vdd:.6g}",
                analysis, "let idn = i(vmo)", "let iup = dc1.iup",
                f"wrdata {out_file} iup idn"),
    ])


def pump_current(sim, vout):
    """Up and dn currents (A, both positive when they flow the right way) of all four branches at vout (V)."""
    vout = float(vout)
    out = sim.path("pump_current.txt")
    out.unlink(missing_ok=True)
    sim.run("pump_current", "cp4 currents at one out voltage",
            _pump_deck(sim, f"dc vo {vout:.6f} {vout:.6f} 0.01", out.name))
    data = read_wrdata(out)
    return float(data["iup"][0]), float(data["idn"][0])


def pump_sweep(sim, step=0.01, margin=0.2):
    """Up and dn currents (A) over out from margin to VDD - margin (V)."""
    out = sim.path("pump_sweep.txt")
    out.unlink(missing_ok=True)
    sim.run("pump_sweep", "cp4 currents over out",
            _pump_deck(sim, f"dc vo {margin:.4f} {sim.vdd - margin:.4f} {step}", out.name))
    data = read_wrdata(out)
    return data["v-sweep"], data["iup"], data["idn"]


def mismatch_pct(v, i_up, i_dn, v_lo, v_hi):
    """Worst (largest magnitude) up/dn mismatch (%) over v_lo..v_hi (V), relative to the mean current."""
    v = np.asarray(v, dtype=float)
    i_up = np.asarray(i_up, dtype=float)
    i_dn = np.asarray(i_dn, dtype=float)
    if v.ndim != 1 or v.size == 0 or i_up.shape != v.shape or i_dn.shape != v.shape:
        raise ValueError("v, i_up and i_dn must be 1-D arrays of one length")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i_up)) and np.all(np.isfinite(i_dn))):
        raise ValueError("NaN or infinite current")
    inside = (v >= v_lo - 1e-9) & (v <= v_hi + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points within {v_lo:.3g}..{v_hi:.3g} V")
    if v[inside].min() > v_lo + 0.02 or v[inside].max() < v_hi - 0.02:
        raise ValueError(f"the sweep does not reach both ends of {v_lo:.3g}..{v_hi:.3g} V")
    up, dn = i_up[inside], i_dn[inside]
    if np.any(up <= 0) or np.any(dn <= 0):
        raise ValueError("an up or dn current is zero or flows the wrong way")
    pct = 100.0 * (up - dn) / (0.5 * (up + dn))
    return float(pct[np.argmax(np.abs(pct))])


# ENABLE
ENABLE_AT = 1e-6
ENABLE_PROBES = (20e-9, 100e-9, 1e-6)


def _enable_deck(sim, out_file, held=True):
    # en rises through 1k after 1 us low. With held, upb sits high while en is low, as from
    # PFDs held in reset, and falls with en; otherwise upb is driven low throughout.
    vdd = sim.vdd
    upb_low = f"{vdd:.6g} {ENABLE_AT:.6g} {vdd:.6g} {ENABLE_AT + 50e-12:.6g} 0" if held else "0"
    gates = {f"upb{k}": f"upb{k}" for k in range(1, 5)} | {f"dn{k}": "dn" for k in range(1, 5)}
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        bias_lines(sim),
        f"ven ens 0 pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + 50e-12:.6g} {vdd:.6g})",
        "ren ens en 1k",
        f"vup ups 0 pwl(0 {upb_low})",
        *[f"rup{k} ups upb{k} 200" for k in range(1, 5)],
        "rdn vss dn 200",
        "vo o 0 0.9",
        "vmo o out 0",
        cp4_line(sim, "xcp", {"vdd": "vdd", "vss": "vss", **gates, "ib": "ib", "en": "en", "force": "vss",
                              "vsearch": "vsearch", "out": "out", "vz": "out"}),
        control(f"tran 1n {ENABLE_AT + ENABLE_PROBES[-1] + 0.2e-6:.6g} 0 1n", "let iup = -i(vmo)",
                f"wrdata {out_file} iup"),
    ])


def enable_currents(t, i_up, t_edge=ENABLE_AT, probes=ENABLE_PROBES):
    """Up current (A) just before the en edge and at each probe time after it."""
    t = np.asarray(t, dtype=float)
    i_up = np.asarray(i_up, dtype=float)
    if t.ndim != 1 or t.size < 2 or i_up.shape != t.shape or not np.all(np.isfinite(i_up)):
        raise ValueError("t and i_up must be finite 1-D arrays of one length")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise")
    times = [t_edge - 100e-9] + [t_edge + probe for probe in probes]
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("the run does not cover the probe times")
    values = np.interp(times, t, i_up)
    return {"before": float(values[0]), **{probe: float(value) for probe, value in zip(probes, values[1:])}}


def pump_enable(sim, held=True):
    """Up current (A) of all four branches before en rises and 20 ns, 100 ns and 1 us after."""
    name = "pump_enable" if held else "pump_enable_driven"
    out = sim.path(f"{name}.txt")
    out.unlink(missing_ok=True)
    sim.run(name, "cp4 up current after en rises", _enable_deck(sim, out.name, held))
    data = read_wrdata(out)
    return enable_currents(data["time"], data["iup"])


# UP/DN RATIO UNDER MISMATCH
def ratio_figures(v, i_up, i_dn, vdd, headroom=HEADROOM):
    """Up over dn less one (%) at out = VDD/2, and the worst mismatch (%) over the out range."""
    v = np.asarray(v, dtype=float)
    worst = mismatch_pct(v, i_up, i_dn, headroom, vdd - headroom)
    mid = 0.5 * float(vdd)
    if not v.min() <= mid <= v.max() or np.any(np.diff(v) <= 0):
        raise ValueError(f"the sweep must rise through VDD/2 = {mid:.3g} V")
    up = np.interp(mid, v, np.asarray(i_up, dtype=float))
    dn = np.interp(mid, v, np.asarray(i_dn, dtype=float))
    return {"ratio_error_pct": 100.0 * (up / dn - 1.0), "mismatch_pct": worst}


def _signed_worst(values):
    seeds = list(values)
    return seeds[int(np.argmax([abs(values[seed]) for seed in seeds]))]


def ratio_summary(draws, event_charge=EVENT_CHARGE, charge_per_ps=CHARGE_PER_PS):
    """Mean, sigma and worst of the up/dn ratio error over the draws, and the static error they imply.

    draws maps each seed to its ratio_figures. A ratio error e leaves e times one event's charge
    on the filter each event, which the loop cancels with a skew of that charge over the charge
    per ps; it is the same on every PFD, since the bias legs set every branch. A positive
    static error is fb leading the reference: a stronger up side needs a longer dn pulse.
    """
    if len(draws) < 2:
        raise ValueError(f"need at least two draws, got {len(draws)}")
    if not (event_charge > 0 and charge_per_ps > 0):
        raise ValueError("event charge and charge per ps must be positive")
    columns = {}
    for name in ("ratio_error_pct", "mismatch_pct"):
        values = {}
        for seed, figures in draws.items():
            value = float(figures[name]) if name in figures else float("nan")
            if not np.isfinite(value):
                raise ValueError(f"seed {seed}: no {name}")
            values[seed] = value
        columns[name] = values
    ratio = columns["ratio_error_pct"]
    values = np.array(list(ratio.values()))
    worst_seed = _signed_worst(ratio)
    scale = event_charge / charge_per_ps / 100.0
    mismatch_seed = _signed_worst(columns["mismatch_pct"])
    return {
        "draws": len(draws),
        "ratio_error_mean_pct": float(values.mean()),
        "ratio_error_sigma_pct": float(values.std(ddof=1)),
        "ratio_error_worst_pct": ratio[worst_seed],
        "ratio_error_worst_seed": worst_seed,
        "mismatch_worst_pct": columns["mismatch_pct"][mismatch_seed],
        "mismatch_worst_seed": mismatch_seed,
        "static_error_mean_ps": float(values.mean()) * scale,
        "static_error_sigma_ps": float(values.std(ddof=1)) * scale,
        "static_error_worst_ps": ratio[worst_seed] * scale,
    }


# PFD TIMING
def _first_after(edges, t0, t1):
    inside = edges[(edges >= t0) & (edges < t1)]
    if inside.size == 0:
        raise ValueError(f"no edge in [{t0:.6g}, {t1:.6g}] s")
    return inside[0]


def pfd_timing(t, ref, fb, up, upb, dn, dnb, vdd, t_from=0.0, period=PERIOD):
    """Delays, pulse widths and the worst up/dn skew (s) of a PFD over the cycles after t_from.

    ref and fb rise together in the bench. The skew is the worse of upb against dn at the two
    ends of the pulse, the edges that the pump switches see. up and dn drive different loads
    in the loop, so their own delays are returned but not held to the skew.
    """
    level = 0.5 * float(vdd)
    if not np.isfinite(level) or level <= 0:
        raise ValueError(f"vdd must be positive, got {vdd!r}")
    ref_r = measure.crossings(t, ref, level, "rise")
    fb_r = measure.crossings(t, fb, level, "rise")
    edges = {name: (measure.crossings(t, wave, level, "rise"), measure.crossings(t, wave, level, "fall"))
             for name, wave in (("up", up), ("upb", upb), ("dn", dn), ("dnb", dnb))}
    starts = ref_r[(ref_r >= t_from) & (ref_r + period <= t[-1])]
    if starts.size == 0:
        raise ValueError(f"no whole reference cycle after {t_from:.6g} s")
    rows = []
    for t_ref in starts:
        t_fb = _first_after(fb_r, t_ref - period / 2, t_ref + period / 2)
        stop = t_ref + period
        up_on = _first_after(edges["up"][0], t_ref, stop)
        up_off = _first_after(edges["up"][1], up_on, stop)
        upb_on = _first_after(edges["upb"][1], t_ref, stop)
        upb_off = _first_after(edges["upb"][0], upb_on, stop)
        dn_on = _first_after(edges["dn"][0], t_fb, stop)
        dn_off = _first_after(edges["dn"][1], dn_on, stop)
        dnb_on = _first_after(edges["dnb"][1], t_fb, stop)
        rows.append([up_on - t_ref, upb_on - t_ref, dn_on - t_fb, dnb_on - t_fb,
                     up_off - up_on, dn_off - dn_on, upb_on - dn_on, upb_off - dn_off])
    mean = np.mean(np.array(rows), axis=0)
    d_up, d_upb, d_dn, d_dnb, w_up, w_dn, lead, trail = (float(x) for x in mean)
    skews = [lead, trail]
    return {"delay_up": d_up, "delay_upb": d_upb, "delay_dn": d_dn, "delay_dnb": d_dnb,
            "width_up": w_up, "width_dn": w_dn, "skew_lead": lead, "skew_trail": trail,
            "skew": float(skews[int(np.argmax(np.abs(skews)))]), "reset": min(w_up, w_dn),
            "cycles": len(rows)}


def pfd_run(sim, skew=0.0, cycles=3):
    """PFD driven through 200 ohm with 40 ps edges, loaded by a pump branch, the monitor and lksamp."""
    stop = cycles * PERIOD + 1e-9
    out = sim.path("pump_pfd.txt")
    out.unlink(missing_ok=True)
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vref refs 0 pulse(0 {vdd} 1n 40p 40p 4.96n 10n)",
        f"vfb fbs 0 pulse(0 {{vdd}} {1e-9 + skew:.6g} 40p 40p 4.96n 10n)",
        "rref refs ref 200",
        "rfb fbs fb 200",
        "rrst vss rst 1k",
        "xpfd vdd vss ref fb up upb dn dnb rst pfd",
        "cwu upb vss 20f",
        "cwd dn vss 20f",
        "cwm up vss 16f",
        bias_lines(sim),
        "vo o 0 {vdd/2}",
        cp4_line(sim, "xcp", {"vdd": "vdd", "vss": "vss", "upb1": "upb", "upb2": "vdd", "upb3": "vdd",
                              "upb4": "vdd", "dn1": "dn", "dn2": "vss", "dn3": "vss", "dn4": "vss", "ib": "ib",
                              "en": "vdd", "force": "vss", "vsearch": "vsearch", "out": "o", "vz": "o"}),
        "xmon vdd vss up vss vss vss dn vss vss vss vss vss vss vdd vss sign vmon vmb vss monitor",
        "xlk vdd vss up vss vss vss dn vss vss vss vss vss vss vss late lksamp",
        control(f"tran 2p {stop:.6g} 0 10p", f"wrdata {out.name} v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)"),
    ])
    sim.run("pump_pfd", "pfd with its loads", body)
    return read_wrdata(out)


# FIGURES
def pump_figures(sim):
    """Print the up and dn currents at VDD/2 and the worst mismatch over the out range."""
    # The extracted pump takes gmin stepping at every point at ff, so only the judged range is swept
    v, i_up, i_dn = pump_sweep(sim, margin=HEADROOM)
    mid = np.argmin(np.abs(v - sim.vdd / 2))
    figure("icp_up_ua", float(i_up[mid] * 1e6))
    figure("icp_dn_ua", float(i_dn[mid] * 1e6))
    figure("mismatch_pct", mismatch_pct(v, i_up, i_dn, HEADROOM, sim.vdd - HEADROOM))


def parse_args(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, allow_abbrev=False)
    parser.add_argument("--pump-only", action="store_true",
                        help="only the sweep of out on cp4 and its bias block; no enable or PFD deck")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    sim = Sim("pump")
    pump_figures(sim)
    if args.pump_only:
        return
    enable = pump_enable(sim)
    figure("enable_off_ua", enable["before"] * 1e6)
    figure("enable_20ns_ua", enable[ENABLE_PROBES[0]] * 1e6)
    figure("enable_100ns_ua", enable[ENABLE_PROBES[1]] * 1e6)
    w = pfd_run(sim)
    timing = pfd_timing(w["time"], w["v(ref)"], w["v(fb)"], w["v(up)"], w["v(upb)"], w["v(dn)"],
                        w["v(dnb)"], sim.vdd, t_from=PERIOD)
    figure("pfd_delay_mismatch_ps", timing["skew"] * 1e12)
    figure("pfd_reset_ps", timing["reset"] * 1e12)


if __name__ == "__main__":
    main()
