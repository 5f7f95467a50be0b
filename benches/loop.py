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

sys.path.insert(0, str(HERE.parent))

import fit  # noqa: E402
import measure  # noqa: E402
import rtl_release  # noqa: E402
from blocks import cap_side  # noqa: E402
from model.agreement import Start, agreement  # noqa: E402
from model.loop import best_offset  # noqa: E402
import spicerun  # noqa: E402
from spicerun import Sim, control, figure, read_wrdata  # noqa: E402

PERIOD = 10e-9
PHASES = 4
N = 32
F_VCO = 3.2e9
TRIM = 16                      # slave-side trim code, mid-range like the master side
SKEW_LIMIT = 50e-12
CYCLES = 20                    # reference cycles judged for lock

# SETTLING RUN: reference side on transistors, behavioural VCO and dividers
INITIAL_ERROR = 1.08e-9        # feedback behind the reference at the first compare
SETTLE_STOP = 700e-9           # vctrl is still flattening at ss until about 0.6 us after the first compare
SETTLE_STEP = 20e-12
SETTLE_REF = 2e-9              # first reference edge
FB_EDGE = 60e-12               # 10-90 % edge of the behavioural divider
FB_SOURCE = 1e3                # its output resistance, near the TSPC stage's

# TEN CYCLES: the whole deck on transistors, started in lock
LOCKED_ERROR = 200e-12         # feedback behind the reference at the first of the ten compares
LOCKED_CYCLES = 10
LOCKED_STEP = 6.25e-12         # 50 steps a VCO cycle
CM_RUN = 12e-9                 # pump held off: the tank's running common mode
PRE_RUN = 40e-9                # pump held off, tank started on it: frequency and feedback edges
SETTLED = 12e-9                # the VCO swing has built up by then
FIRST_COMPARE = 32e-9          # feedback edge that places the reference, two settled periods on
FB_PERIOD_LIMIT = 1e-12        # feedback period off 10 ns over those two periods, at most
FIRST_REF = 0.2e-9             # earliest first reference edge
PRE_REF_DELAY = 5e-9           # first reference edge of the pre-run
KICK = 0.1                     # tank's differential start (V), about its full energy through the coil
CORRECTION_MIN = 2e-3          # least vctrl rise (V) that counts as a correction
RIPPLE_SPAN = 1e-9             # vctrl read as its mean over this either side of a compare
# The pump's branches sit idle through the cycles before the release, and their first events
# deliver under half their charge (56 of about 133 fC in the first cycle at tt) while the
# branches' inner nodes recover, so the model is held to the ten cycles from the second compare.
AGREEMENT_FROM = 1

LOOP_SUPPLIES = ("bias", "line", "pump", "mon")
CLOCK_SUPPLIES = ("vco", "div", "lane", "tspc")
TAP_PINS = tuple(f"tap_{side}{k}" for side in "rf" for k in range(1, PHASES + 1))
CW_VCTRL = fit.wire_load("cw_vctrl", "ribspur_top")


def subckt_ports(name, folder=HERE.parent / "spice"):
    """Port names of subcircuit NAME in FOLDER/NAME.spice."""
    return spicerun.subckt_ports(Path(folder) / f"{name}.spice", name)


def instance(label, subckt):
    """An instance of a top level with each port on the bench node of its own name (vss on 0)."""
    return f"{label} " + " ".join("0" if port == "vss" else port for port in subckt_ports(subckt)) + f" {subckt}"


def taps(level):
    """Probes of the master and slave taps r1..r4, f1..f4, ports of `ribspur_loop` at `level`."""
    return [f"v({level}r{k})" for k in range(1, 5)] + [f"v({level}f{k})" for k in range(1, 5)]


def pump_nodes(prefix):
    return [f"v({prefix}up{k})" for k in range(1, 5)] + [f"v({prefix}dn{k})" for k in range(1, 5)]


# DECK PIECES
def supplies(names):
    """One source a supply group, each through 0.2 ohm of its own, so power splits by block."""
    lines = ["* SUPPLIES, ONE A BLOCK GROUP"]
    for name in names:
        lines += [f"v_{name} vdd_{name}_pad 0 {{vdd}}", f"r_{name} vdd_{name}_pad vdd_{name} 0.2"]
    return lines + ["vhi hi 0 {vdd}", "vlo lo 0 0"]


def static_controls(band=None):
    trim = [(TRIM >> bit) & 1 for bit in range(5)]
    static = {"en": 1, "force": 0, "dll_rst": 0,
              "mon_sel1": 0, "mon_sel0": 1, "mon_swap": 0, "mon_rst": 1, "mon_strobe": 0}
    if band is not None:
        static["div_rstb"] = 1
        static.update({f"b{bit}": (band >> bit) & 1 for bit in range(4)})
    static.update({f"t{k}_{bit}": trim[bit] for k in range(1, 5) for bit in range(5)})
    return ["* STATIC CONTROLS THROUGH 1k",
            *[f"r_{port} {'hi' if value else 'lo'} {port} 1k" for port, value in static.items()]]


def reference_and_releases(ref_delay, judge_from=None):
    """The reference, and the PFD resets and pump_en from the RTL on the logic's pins, or the
    PFDs held in reset and the pump off through 1k when judge_from is None (pre-runs)."""
    lines = ["* REFERENCE, 50 ohm source with 50 ps edges",
             f"vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 50p 50p 4.95n 10n)",
             "rref ref_src ref 50"]
    if judge_from is None:
        return lines + ["* PFD RESETS HELD, PUMP OFF", *[f"r_pfd_rst{k} hi pfd_rst{k} 1k" for k in range(1, PHASES + 1)],
                        "r_pump_en lo pump_en 1k"]
    nodes = {"ref": "ref", "fb": "fb", "late": "late",
             **{f"{side}{k}": f"tap_{side}{k}" for side in "rf" for k in range(1, PHASES + 1)}}
    return lines + rtl_release.release_lines(nodes, judge_from)


def judge_time(start, ref_delay, period=PERIOD):
    """A quarter period after the first reference edge at or after `start`.

    The judge source's corner must not fall on one of the reference source's, which are a
    rounding error apart there: at ss the whole deck stopped at such a pair with a time step
    too small, in the kit's varactor model.
    """
    return ref_delay + (np.ceil((start - ref_delay) / period - 1e-6) + 0.25) * period


def rtl_releases(data, vdd, level, planned, run):
    """PFD releases read from the run's resets, the first compare, what the RTL drove, and
    the time pump_en rose.

    The first compare must come at the reference edge planned from the package's counts, and
    pump_en must rise at the edge before it, where seq raises it with release_pfd, and before
    any PFD leaves reset.
    """
    releases = rtl_release.read_releases(data, vdd)
    taps = [rising(data, f"v({level}r{k})", vdd) for k in range(1, PHASES + 1)]
    first = rtl_release.first_compare(releases, rising(data, "v(ref)", vdd), taps)
    if abs(first - planned) > PERIOD / 4:
        raise RuntimeError(f"{run}: first compare at {first:.4e} s, planned at {planned:.4e} s")
    pump_on = rtl_release.read_pump_on(data, vdd)
    if abs(pump_on - (planned - PERIOD)) > PERIOD / 4 or pump_on >= releases.min():
        raise RuntimeError(f"{run}: pump enabled at {pump_on:.4e} s, planned at {planned - PERIOD:.4e} s "
                           f"and before the first release at {releases.min():.4e} s")
    offset, late_seen = rtl_release.release_state(data, vdd)
    return releases, first, offset, late_seen, pump_on


def transient(ic, probes, t_stop, step, name, currents):
    """Preset nodes, saved vectors and the transient.

    ngspice cuts trtol from 7 to 1 in a deck with XSPICE devices, which shortens every step;
    xtrtol keeps the truncation-error control of the decks without them. With xtrtol=3 the
    ten cycles started out of lock at tt and ff (docs/notes/loop-rtl-release.md).
    KLU factors the matrix in place of ngspice's default sparse solver (docs/notes/ci-cpu-time.md)."""
    return [".ic " + " ".join(f"v({node})={value:.6f}" for node, value in ic.items()),
            f".save {' '.join(probes)} {' '.join(currents)}",
            ".options klu",
            f".tran 1p {t_stop:.6e} 0 {step:.4e}",
            control("set xtrtol=7", "run", f"wrdata {name}.txt {' '.join(probes)} {' '.join(currents)}",
                    "rusage all")]


def loop_ic(prefix, vctrl, offset, vdl, vdd):
    """Filter, DLL control and the DLL detector's state, below the `ribspur_loop` instance prefix."""
    ic = {"vctrl": vctrl, f"{prefix}cp_out": vctrl, f"{prefix}xlpf.rz": vctrl - offset / 2,
          f"{prefix}vz": vctrl - offset, f"{prefix}vdl": vdl}
    # The DLL detector starts with its tap flop set, as if the last tap's edge for a reference
    # edge before t = 0 had just come. The first reference edge then clears it, and the
    # detector pairs each tap edge with the next reference edge as it does at lock; started
    # idle, it would pair them one period off and run vdl to the fast end.
    ic.update({f"{prefix}xdllpd.yd": 0.0, f"{prefix}xdllpd.xd": vdd, f"{prefix}xdllpd.dn": vdd})
    return ic


def tap_buffers():
    """The tap buffers and the logic's flops on their pins, as on the top level."""
    return [f".include {HERE / 'logic_load.spice'}",
            "* TAP BUFFERS AND THE LOGIC, AS ON THE TOP LEVEL",
            *[f"xtap_{pin[4:]} vdd_line 0 {pin[4:]} {pin} tap_buf" for pin in TAP_PINS],
            *[f"xload_{pin} vdd_line 0 {pin} logic_load" for pin in TAP_PINS]]


def behavioural_closing(presets, fb_phase):
    """The clock side's loads on the reference side, and the behavioural VCO and divide-by-32.

    The VCO is the corner's own fit from the vco bench (band, vctrl at 3.2 GHz and Kvco
    there); its phase in VCO cycles against 3.2 GHz is xe, and fb is its 32nd part.
    """
    vdd = "{vdd}"
    slope = 2.2 / (2 * np.pi * FB_EDGE / PERIOD)
    # the corner's fitted load on vctrl holds the top level's wire, which the deck has apart
    wells = presets["c_vco"] - CW_VCTRL
    return [
        "* LOADS OF THE CLOCK SIDE",
        "* Bias mirror inputs as the VCO and divider have them, and the VCO's varactor wells.",
        "xmb_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        "xcb_vco ib_vco 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "xmb_cml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        f"xcvco vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={cap_side(wells)} l={cap_side(wells)}",
        "cw_fb fb 0 40f", f"cw_vctrl vctrl 0 {CW_VCTRL * 1e15:.0f}f", "cw_ib_vco ib_vco 0 20f", "cw_ib_cml ib_cml 0 20f",
        "* BEHAVIOURAL VCO AND DIVIDE BY 32, BENCH AID",
        "cxe xe 0 1n",
        f"bxe 0 xe i=1n*{presets['kvco']:.6e}*(v(vctrl)-{presets['vctrl']:.6f})",
        f"bfb fb_src 0 v={vdd}/2*(1+tanh({slope:.4f}*sin(2*pi*({1 / PERIOD:.6e}*time+{fb_phase:.9f}+v(xe)/{N}))))",
        f"rfb fb_src fb {FB_SOURCE:g}",
    ]


# SETTLING RUN
def settle_deck(presets, ic, ref_delay, fb_phase, judge_from, t_stop, name, probes):
    """`ribspur_loop` on transistors, closed by a behavioural VCO and divide-by-32."""
    lines = [
        *supplies(LOOP_SUPPLIES),
        *reference_and_releases(ref_delay, judge_from),
        *static_controls(),
        "* DEVICE UNDER TEST",
        instance("xloop", "ribspur_loop"),
        *tap_buffers(),
        *behavioural_closing(presets, fb_phase),
    ]
    ic = dict(ic, xe=0.0)
    currents = [f"i(v_{supply})" for supply in LOOP_SUPPLIES]
    return "\n".join(lines + transient(ic, probes, t_stop, SETTLE_STEP, name, currents))


def fb_phase_for(edge):
    """Phase offset (cycles) that puts the behavioural divider's rising edge at `edge` (s)."""
    return float(-(edge / PERIOD) % 1.0)


def settling_run(sim, presets, offset, log):
    """The settling transient, released by the RTL; returns data, releases and the first compare.

    The behavioural VCO starts at 3.2 GHz, so the feedback comes about INITIAL_ERROR behind
    every reference edge until the first compare, wherever the RTL puts it. The filter relaxes
    from its preset through the hold and adds about 0.1 ns.
    """
    ref_delay = SETTLE_REF
    fb_phase = fb_phase_for(ref_delay + INITIAL_ERROR)
    ic = loop_ic("xloop.", presets["vctrl"], offset, presets["vdl"], sim.vdd)
    probes = (["v(ref)", "v(fb)", "v(vctrl)", "v(xloop.vdl)", "v(xloop.cp_out)", "v(xloop.vz)"]
              + taps("") + pump_nodes("xloop.") + rtl_release.PROBES)
    judge_from = judge_time(SETTLE_STOP - CYCLES * PERIOD, ref_delay)
    start = time.time()
    sim.run("settle_main", "ribspur reference side closed by a behavioural VCO",
            settle_deck(presets, ic, ref_delay, fb_phase, judge_from, SETTLE_STOP, "settle_main", probes), top=True)
    minutes = (time.time() - start) / 60
    data = read_wrdata(sim.path("settle_main.txt"))
    if data["time"][-1] < 0.99 * SETTLE_STOP:
        raise RuntimeError(f"settling run stopped at {data['time'][-1]:.3e} s")
    planned = ref_delay + rtl_release.compare_edge() * PERIOD
    releases, compare, release_offset, late_seen, pump_on = rtl_releases(data, sim.vdd, "", planned, "settling run")
    print(f"settling run: RTL offset {release_offset}, pump on {pump_on * 1e9:.3f} ns, releases "
          f"{np.round(releases * 1e9, 3)} ns, first compare {compare * 1e9:.3f} ns, late seen {late_seen}",
          file=log, flush=True)
    return data, releases, compare, late_seen, minutes


def rising(data, probe, vdd):
    return measure.crossings(data["time"], data[probe], 0.5 * vdd, "rise")


# TEN CYCLES ON THE WHOLE DECK
def whole_deck(presets, ic, ref_delay, judge_from, t_stop, name, probes):
    """Sources, lane loads, presets and the transient of `ribspur_top`."""
    lines = [
        f".include {HERE / 'lane_load.spice'}",
        *supplies(LOOP_SUPPLIES + CLOCK_SUPPLIES + ("load",)),
        *reference_and_releases(ref_delay, judge_from),
        *static_controls(presets["band"]),
        f".include {HERE / 'logic_load.spice'}",
        "* DEVICE UNDER TEST, LANE AND LOGIC LOADS",
        "* The loads draw from a supply of their own, read apart from the IP's.",
        instance("xtop", "ribspur_top"),
        *[f"xload_{lane} vdd_load 0 lane_{lane} lane_load" for lane in ("i", "q", "ib", "qb")],
        *[f"xload_{pin} vdd_load 0 {pin} logic_load" for pin in TAP_PINS],
    ]
    currents = [f"i(v_{supply})" for supply in LOOP_SUPPLIES + CLOCK_SUPPLIES + ("load",)]
    return "\n".join(lines + transient(ic, probes, t_stop, LOCKED_STEP, name, currents))


def whole_ic(sim, vctrl, offset, vdl, tank_cm=None):
    """Node presets: filter and DLL as in the settling run, a kick for the tank, the divider reset.

    The kick sits on the tank's running common mode where it is known. Started elsewhere, the
    common mode jumps as the tank starts, the coupling capacitors carry the jump onto every
    varactor plate, and the plates and their bias ladder take 40 to 50 ns to return.
    """
    cm = 0.5 * sim.vdd if tank_cm is None else tank_cm
    ic = loop_ic("xtop.xloop.", vctrl, offset, vdl, sim.vdd)
    ic.update({"xtop.xclock.outp": cm + KICK / 2, "xtop.xclock.outn": cm - KICK / 2})
    ic.update({f"xtop.xclock.xdiv16.qb{k}": sim.vdd for k in range(1, 5)})
    ic.update({f"xtop.xclock.xdiv16.q{k}": 0.0 for k in range(1, 5)})
    return ic


def tank_mode(sim, presets, log):
    """The tank's common mode while it oscillates at the preset vctrl (V), from a short pre-run."""
    probes = ["v(xtop.xclock.outp)", "v(xtop.xclock.outn)"]
    sim.run("locked_cm", "ribspur whole deck, pump off, tank start",
            whole_deck(presets, whole_ic(sim, presets["vctrl"], 0.0, presets["vdl"]), PRE_REF_DELAY, None,
                       CM_RUN, "locked_cm", probes), top=True)
    data = read_wrdata(sim.path("locked_cm.txt"))
    if data["time"][-1] < 0.99 * CM_RUN:
        raise RuntimeError(f"locked_cm: stopped at {data['time'][-1]:.3e} s")
    cm = measure.common_mode(data["time"], data[probes[0]], data[probes[1]], CM_RUN / 2)
    print(f"locked tank start: common mode {cm:.4f} V while oscillating", file=log, flush=True)
    return cm


def place_reference(sim, presets, tank_cm, log):
    """vctrl, reference delay and first compare that start the whole deck in lock.

    The pre-run starts as the ten cycles will, with the tank kicked about its running common
    mode, and gives the whole deck's VCO frequency at the VCO bench's vctrl (the lane buffers,
    divider and wires pull it from that bench's figure) and the divider's edges. The first
    compare comes where the RTL's release puts it, a whole number of periods after the
    feedback edge that places the reference.
    """
    probes = ["v(ref)", "v(fb)", "v(lane_i)"]
    sim.run("locked_pre", "ribspur whole deck, pump off",
            whole_deck(presets, whole_ic(sim, presets["vctrl"], 0.0, presets["vdl"], tank_cm), PRE_REF_DELAY,
                       None, PRE_RUN, "locked_pre", probes), top=True)
    pre = read_wrdata(sim.path("locked_pre.txt"))
    if pre["time"][-1] < 0.99 * PRE_RUN:
        raise RuntimeError(f"locked_pre: stopped at {pre['time'][-1]:.3e} s")
    f_vco = 2 * measure.frequency(pre["time"], pre["v(lane_i)"], 0.5 * sim.vdd, SETTLED)
    vctrl = presets["vctrl"] + (F_VCO - f_vco) / presets["kvco"]
    ref = rising(pre, "v(ref)", sim.vdd)
    fb = rising(pre, "v(fb)", sim.vdd)
    if ref.size < 3 or fb.size < 2:
        raise RuntimeError("locked_pre: the reference or the divider gave too few edges")
    # Both runs start the divider from the same state, so its phase runs in proportion to the
    # VCO's frequency: at 3.2 GHz an edge comes f_vco / F_VCO as late as in the pre-run.
    fb_pre = fb[np.searchsorted(fb, FIRST_COMPARE)] if fb[-1] >= FIRST_COMPARE else fb[-1] + PERIOD
    fb_edge = fb_pre * f_vco / F_VCO
    ref_delay = fb_edge - LOCKED_ERROR - PERIOD * np.floor((fb_edge - LOCKED_ERROR - FIRST_REF) / PERIOD)
    ref_edge = ref_delay + rtl_release.compare_edge() * PERIOD
    print(f"locked pre-run: VCO {f_vco / 1e9:.5f} GHz at vctrl {presets['vctrl']:.4f} V, preset vctrl "
          f"{vctrl:.4f} V, first compare planned at {ref_edge * 1e9:.3f} ns", file=log, flush=True)
    return vctrl, ref_delay, ref_edge


def locked_run(sim, presets, tank_cm, vctrl, ref_delay, ref_edge, log):
    """Ten reference cycles of the whole deck from lock with feedback LOCKED_ERROR late."""
    t_stop = ref_edge + (LOCKED_CYCLES - 0.5) * PERIOD + 0.5e-9
    probes = (["v(ref)", "v(fb)", "v(vctrl)", "v(late)", "v(xtop.xloop.cp_out)", "v(xtop.xloop.vz)"]
              + taps("xtop.") + pump_nodes("xtop.xloop.") + rtl_release.PROBES)
    start = time.time()
    sim.run("locked_main", "ribspur whole deck, ten cycles from lock",
            whole_deck(presets, whole_ic(sim, vctrl, 0.0, presets["vdl"], tank_cm), ref_delay,
                       judge_time(ref_edge, ref_delay), t_stop, "locked_main", probes), top=True)
    minutes = (time.time() - start) / 60
    data = read_wrdata(sim.path("locked_main.txt"))
    if data["time"][-1] < 0.99 * t_stop:
        raise RuntimeError(f"locked run stopped at {data['time'][-1]:.3e} s")
    releases, _, release_offset, late_seen, pump_on = rtl_releases(data, sim.vdd, "xtop.", ref_edge, "ten cycles")
    print(f"ten cycles: RTL offset {release_offset}, pump on {pump_on * 1e9:.3f} ns, releases "
          f"{np.round(releases * 1e9, 3)} ns, late seen {late_seen}", file=log, flush=True)
    return data, late_seen, minutes


def ten_cycles(data, vdd, first_compare, vctrl_preset, cycles=LOCKED_CYCLES, period=PERIOD):
    """Counts, skews, correction and power by supply over the ten cycles from lock."""
    t = data["time"]
    t0 = first_compare - 0.5 * period
    t1 = t0 + cycles * period
    if t[-1] < t1 - 1e-12:
        raise ValueError(f"data end at {t[-1]:.6g} s, before the last cycle's end {t1:.6g} s")
    ref = rising(data, "v(ref)", vdd)
    fb = rising(data, "v(fb)", vdd)
    ref_count = int(np.count_nonzero((ref >= t0) & (ref < t1)))
    fb_count = int(np.count_nonzero((fb >= t0) & (fb < t1)))
    first, last, pairs = [], [], []
    for k in range(1, PHASES + 1):
        r = rising(data, f"v(xtop.r{k})", vdd)
        f = rising(data, f"v(xtop.f{k})", vdd)
        times, skews = measure.pair_skews(r[(r >= t0) & (r < t1)], f, period)
        if times.size < 2:
            raise ValueError(f"PFD {k}: fewer than two compares in the ten cycles")
        first.append(skews[0])
        last.append(skews[-1])
        pairs.append((times, skews))
    rise = measure.window_mean(t, data["v(vctrl)"], t1 - period, t1) - vctrl_preset
    start_error = float(np.mean(first))
    end_error = float(np.mean(last))
    correct = bool(np.sign(rise) == np.sign(start_error) and abs(rise) >= CORRECTION_MIN
                   and abs(end_error) < abs(start_error))
    power = {}
    for supply in LOOP_SUPPLIES + CLOCK_SUPPLIES + ("load",):
        power[supply] = measure.average_power(t, data[f"i(v_{supply})"], vdd, t0 + 2 * period, t1)
    late = measure.high_time(t, data["v(late)"], 0.5 * vdd, t0 + 2 * period, t1)
    return {"ref_count": ref_count, "fb_count": fb_count, "count_ok": int(ref_count == fb_count == cycles),
            "start_error": start_error, "end_error": end_error, "vctrl_rise": float(rise),
            "correction_ok": int(correct), "power": power, "late_high": late, "skews": pairs}


# SETTLING ANALYSIS
def cycle_errors(skews, first_ref, period=PERIOD):
    """Mean of the four PFD errors (s) for each reference cycle in which all four compared.

    PFD k's compare at r_k belongs to the reference edge k quarter periods and its buffer
    delay before it. Returns (cycle numbers from the edge at first_ref, mean errors).
    """
    if len(skews) != PHASES:
        raise ValueError(f"skews: expected {PHASES} PFDs, got {len(skews)}")
    period = measure._number(period, "period", positive=True)
    by_cycle = {}
    for k, (times, values) in enumerate(skews, start=1):
        times = measure._array(times, f"PFD {k} times", allow_empty=True)
        values = measure._array(values, f"PFD {k} skews", allow_empty=True)
        if times.size != values.size:
            raise ValueError(f"PFD {k}: times and skews differ in length")
        cycles = np.rint((times - k * period / PHASES - first_ref) / period).astype(int)
        if np.unique(cycles).size != cycles.size:
            raise ValueError(f"PFD {k}: two compares in one reference cycle")
        for cycle, value in zip(cycles, values):
            by_cycle.setdefault(int(cycle), {})[k] = float(value)
    whole = sorted(n for n, pfds in by_cycle.items() if len(pfds) == PHASES and n >= 0)
    if not whole:
        raise ValueError("no reference cycle in which all four PFDs compared")
    return np.array(whole), np.array([np.mean(list(by_cycle[n].values())) for n in whole])


def run_start(data, first_ref, vlock, error, pumps="xloop.", f_error_hz=0.0):
    """The run's state at the compare at first_ref, as the model takes it.

    The pump node and the series capacitor are read at the compare; vctrl carries the VCO's
    ripple at twice its frequency, so it is the mean over RIPPLE_SPAN either side, where no pump
    pulse falls.
    """
    t = data["time"]
    v_in, v_c = (np.interp(first_ref, t, data[probe]) - vlock for probe in (f"v({pumps}cp_out)", f"v({pumps}vz)"))
    v_out = measure.window_mean(t, data["v(vctrl)"], first_ref - RIPPLE_SPAN, first_ref + RIPPLE_SPAN) - vlock
    return Start(float(error), (float(v_in), float(v_c), float(v_out)), float(f_error_hz))


def charge_times(data, first_ref, vdd, level=""):
    """Each PFD's charge time after the reference edge at first_ref: its master tap's edge (s)."""
    times = []
    for k in range(1, PHASES + 1):
        r = rising(data, f"v({level}r{k})", vdd)
        later = r[r > first_ref]
        if later.size == 0:
            raise ValueError(f"tap r{k}: no edge after {first_ref:.4g} s")
        # tap k's edge for this reference edge is the one nearest k quarter periods on
        times.append(float(later[np.argmin(np.abs(later - first_ref - k * PERIOD / PHASES))] - first_ref))
    return tuple(times)


def model_agreement(presets, vlock, start, taps, run_errors, damping=True):
    """The z-domain model held to a run from the run's own state and charge times (model.agreement)."""
    params = fit.loop_params(dict(presets, vctrl=vlock), PERIOD, taps)
    return agreement(params, start, run_errors, damping)


def fb_period_error(data, vdd, compare, cycles=2, period=PERIOD):
    """Mean feedback period over the `cycles` whole periods before the compare at `compare`,
    less the reference period (s); the feedback edge of that compare ends the last period."""
    fb = rising(data, "v(fb)", vdd)
    edges = fb[fb < compare + period / 2]
    if edges.size < cycles + 1:
        raise ValueError(f"{edges.size} feedback edges before the compare at {compare:.4g} s; "
                         f"{cycles + 1} are needed")
    return float((edges[-1] - edges[-1 - cycles]) / cycles - period)


def analyse(data, vdd, releases, late_seen, level="", pumps="xloop."):
    """Skews of the four PFDs after their release, lock over the last cycles and settling.

    `releases` are read from the run's own resets, and `late_seen` is what the RTL's late flop
    saw over the last cycles; a run in which it saw late is not locked.
    """
    t = data["time"]
    skews = []
    for k in range(1, PHASES + 1):
        r = rising(data, f"v({level}r{k})", vdd)
        f = rising(data, f"v({level}f{k})", vdd)
        times, values = measure.pair_skews(r[r > releases[k - 1]], f, PERIOD)
        if times.size == 0:
            raise RuntimeError(f"PFD {k} compared no edges after its release")
        skews.append((times, values))
    t_end = t[-1]
    t0 = t_end - CYCLES * PERIOD
    lock = measure.lock_criterion(rising(data, "v(ref)", vdd), rising(data, "v(fb)", vdd), skews,
                                  t, data["v(vctrl)"], t_end, PERIOD, CYCLES, SKEW_LIMIT)
    wrong = [k for k in range(1, PHASES + 1)
             if measure.wrong_cycle(t, data[f"v({pumps}up{k})"], data[f"v({pumps}dn{k})"], 0.5 * vdd, PERIOD, t0, t_end)]
    first = min(range(PHASES), key=lambda k: skews[k][0][0])
    start = skews[first][0][0]
    settles = [measure.settle_time(times, values, SKEW_LIMIT) for times, values in skews]
    settle = None if any(s is None for s in settles) else max(settles) - start
    return {"locked": int(lock["locked"] and not wrong and not late_seen), "wrong_cycle_pfds": len(wrong),
            "init_error_ns": skews[first][1][0] * 1e9,
            "settle_us": (settle * 1e6) if settle is not None else (t_end - start) * 1e6,
            "worst_skew_ps": lock["worst_skew"] * 1e12,
            "vctrl_step_mv": lock["vctrl_step"] * 1e3, "ref_count": lock["ref_count"],
            "fb_count": lock["fb_count"], "wrong": wrong,
            "end_skews_ps": [float(values[-1] * 1e12) for _, values in skews]}, skews


def fitted_loop(run, held, damping=True):
    """Figures of the loop fitted to a run: its bandwidth (MHz), its pump-current factor and,
    where the fit takes damping, its series-resistor factor."""
    gain, zero = held["run_fit"]
    figures = {f"{run}_bw_mhz": held["run_bandwidth_hz"] / 1e6, f"{run}_icp_factor": gain}
    if damping:
        figures[f"{run}_r_factor"] = zero
    return figures


def report_agreement(log, run, start, held):
    gain, zero = held["run_fit"]
    print(f"{run}: model from {start}; fitted to the run: pump current x {gain:.3f}, series R x {zero:.3f}, "
          f"bandwidth {held['run_bandwidth_hz'] / 1e6:.3f} MHz against the model's {held['model_bandwidth_hz'] / 1e6:.3f}; "
          f"gaps: bandwidth {held['bandwidth_gap_pct']:.2f} %, damping {held['damping_gap_pct']:.2f} %, "
          f"whole run {held['whole_gap_pct']:.2f} %", file=log, flush=True)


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
    top.set_title(f"Lock transient at {corner}: reference side on transistors, behavioural VCO "
                  "(schematic, benches/loop.py)", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


# MAIN
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", nargs="?", choices=("model", "loop"), default="loop",
                        help="model: the blocks and the z-domain model only; loop: then the transistor runs")
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    parser.add_argument("--skip-locked", action="store_true", help="settling run only (design runs)")
    args = parser.parse_args()
    sim = Sim(args.bench)
    log = open(sim.path(f"{args.bench}_bench.log"), "w")
    print(f"corner {sim.corner}, vdd {sim.vdd} V, {sim.temp} C", file=log, flush=True)

    if args.bench == "model":
        for name, value in fit.model_figures(sim, log).items():
            figure(name, value)
        return

    # The whole deck's runs need only the VCO's fit and the DLL's lock point, so they start as
    # soon as those are in, and the steps at the lock point run beside them; the settling run
    # waits for both.
    steps = fit.Steps(log)
    first = fit.free_blocks(sim, steps, fit.dll_lock_point(sim))
    whole = fit.whole_deck_presets(first)
    rtl_release.compile_release(sim.dir)
    with ThreadPoolExecutor(max_workers=3) as pool:
        blocks_job = spicerun.submit(pool, fit.block_presets, sim, steps, first)
        tank_cm = tank_mode(sim, whole, log)
        vctrl, ref_delay, ref_edge = place_reference(sim, whole, tank_cm, log)
        locked_job = None if args.skip_locked else pool.submit(
            locked_run, sim, whole, tank_cm, vctrl, ref_delay, ref_edge, log)
        presets = blocks_job.result()
        offset, predicted = best_offset(fit.loop_params(presets, PERIOD), INITIAL_ERROR, SKEW_LIMIT)
        shown = {name: value for name, value in presets.items() if name not in ("pump_curve", "vco_bands")}
        print(f"presets {shown}\nfilter offset {offset * 1e3:.1f} mV, predicted settling {predicted} cycles",
              file=log, flush=True)
        # the behavioural VCO keeps the corner's Kvco and meets 3.2 GHz where the whole deck does
        settle_presets = dict(presets, vctrl=vctrl)
        settle_job = pool.submit(settling_run, sim, settle_presets, offset, log)
        data, settle_releases, first_ref, settle_late_seen, settle_minutes = settle_job.result()
        locked = locked_job.result() if locked_job else None

    result, skews = analyse(data, sim.vdd, settle_releases, settle_late_seen)
    numbers, run_errors = cycle_errors(skews, first_ref)
    if numbers[0] != 0 or np.any(np.diff(numbers) != 1):
        raise RuntimeError(f"settling run: cycles {numbers[:4]}... are not whole from the first compare")
    settle_start = run_start(data, first_ref, vctrl, run_errors[0])
    held = model_agreement(presets, vctrl, settle_start, charge_times(data, first_ref, sim.vdd), run_errors)
    np.savetxt(sim.path("step_compare.txt"), np.column_stack([numbers, run_errors, held["model_errors"]]),
               header="cycle run_error_s model_error_s")
    report_agreement(log, "settling run", settle_start, held)
    print(f"settling run: wrong-cycle PFDs {result['wrong']}, last skews {np.round(result['end_skews_ps'], 1)} ps, "
          f"counts {result['ref_count']} ref, {result['fb_count']} fb, {settle_minutes:.1f} min", file=log, flush=True)
    for name in ("init_error_ns", "settle_us", "worst_skew_ps", "vctrl_step_mv", "wrong_cycle_pfds"):
        figure(name, result[name])
    figure("settle_late_seen", settle_late_seen)
    figure("settle_locked", result["locked"])
    for name in ("agreement", "bandwidth_gap", "damping_gap", "whole_gap"):
        figure(f"step_{name.replace('agreement', 'error')}_settle_pct", held[f"{name}_pct"])
    for name, value in fitted_loop("settle", held).items():
        figure(name, value)
    figure("settle_minutes", round(settle_minutes, 2))
    gaps = [held["agreement_pct"]]
    locked_ok = 1
    if locked:
        cycles_data, cycles_late_seen, minutes = locked
        ten = ten_cycles(cycles_data, sim.vdd, ref_edge, vctrl)
        # the VCO's own frequency at the preset vctrl, from the two feedback periods before the first compare
        period_error = fb_period_error(cycles_data, sim.vdd, ref_edge)
        f_error = -F_VCO * period_error / PERIOD
        numbers, cycle_run = cycle_errors(ten["skews"], ref_edge)
        if numbers[0] != 0 or np.any(np.diff(numbers) != 1):
            raise RuntimeError(f"ten cycles: cycles {numbers[:4]}... are not whole from the first compare")
        held_from = ref_edge + AGREEMENT_FROM * PERIOD
        cycle_start = run_start(cycles_data, held_from, vctrl, cycle_run[AGREEMENT_FROM], "xtop.xloop.", f_error)
        cycle_held = model_agreement(presets, vctrl, cycle_start, charge_times(cycles_data, held_from, sim.vdd, "xtop."),
                                     cycle_run[AGREEMENT_FROM:], damping=False)
        gaps.append(cycle_held["agreement_pct"])
        np.savetxt(sim.path("cycles_compare.txt"),
                   np.column_stack([numbers[AGREEMENT_FROM:], cycle_run[AGREEMENT_FROM:], cycle_held["model_errors"]]),
                   header="cycle run_error_s model_error_s")
        report_agreement(log, "ten cycles", cycle_start, cycle_held)
        shown = {name: value for name, value in ten.items() if name != "skews"}
        print(f"ten cycles: {shown}, feedback period {PERIOD + period_error:.6e} s before the first compare",
              file=log, flush=True)
        figure("cycles_fb_period_error_ps", period_error * 1e12)
        figure("cycles_ref_count", ten["ref_count"])
        figure("cycles_fb_count", ten["fb_count"])
        figure("cycles_start_error_ps", ten["start_error"] * 1e12)
        figure("cycles_end_error_ps", ten["end_error"] * 1e12)
        figure("cycles_vctrl_rise_mv", ten["vctrl_rise"] * 1e3)
        figure("cycles_correction_ok", ten["correction_ok"])
        figure("cycles_late_high_ns", ten["late_high"] * 1e9)
        figure("cycles_late_seen", cycles_late_seen)
        for name in ("agreement", "bandwidth_gap", "whole_gap"):
            figure(f"step_{name.replace('agreement', 'error')}_cycles_pct", cycle_held[f"{name}_pct"])
        for name, value in fitted_loop("cycles", cycle_held, damping=False).items():
            figure(name, value)
        figure("cycles_minutes", round(minutes, 2))
        # the lane loads' and logic loads' own inverters are the samplers' and flops' inputs, outside the IP
        figure("power_mw", sum(watts for supply, watts in ten["power"].items() if supply != "load") * 1e3)
        for supply, watts in ten["power"].items():
            figure(f"power_{supply}_mw", watts * 1e3)
        in_lock = abs(period_error) <= FB_PERIOD_LIMIT
        locked_ok = ten["count_ok"] and ten["correction_ok"] and in_lock and not cycles_late_seen
    figure("step_error_pct", max(gaps))
    figure("locked", int(result["locked"] and locked_ok and locked is not None))
    figure("preset_band", presets["band"])
    figure("preset_vctrl_v", presets["vctrl"])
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
