"""Offset of the monitor's comparator referred to vmon - vmb, over mismatch seeds of our own."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import corners  # noqa: E402
import draws as runner  # noqa: E402
import monitor as monitor_deck  # noqa: E402
from model import coldlock  # noqa: E402
from spicerun import Sim, SimulationError, control, instance_line, own_sim, subckt_ports  # noqa: E402

ROOT = HERE.parent
MONITOR = ROOT / "spice" / "monitor.spice"
SEEDS = range(301, 317)
PERIOD = 10e-9
EDGE = 50e-12                  # control edges, as the logic's flops give them
SOURCE_OHMS = 1e3
RAMP = 200e-12                 # preset step
PRESET_CAP = (2, 2)            # MIM w, l (um): 8 fF onto vmon, about 40 mV a volt of step
# The round before the one measured releases rst, presets PRE_VOLTS with the sign of the
# side being measured, strobes and resets, so the stages come out of the strobe overdriven
# and the latch holds that side's sign when the measured round starts.
PRE_RELEASE = 5e-9
PRE_SWAP = 15e-9
PRE_PRESET = 20e-9
PRE_STROBE = 25e-9
PRE_VOLTS = 0.6
SPAN_VOLTS = 0.9               # bisection from -SPAN to +SPAN of preset source
TRIALS = 14
SETTLE_AFTER_RELEASE = 2e-9    # preset after rst has fallen
SAMPLE_BEFORE_STROBE = 0.2e-9
SIGN_AFTER_STROBE = 9.5e-9
MAX_STEP = 100e-12
# At 1e-4 the caps' charge followed the time steps: at ff, trials whose presets differed by
# 4 uV on vmon read vmon - vmb up to 0.4 mV apart, and a draw's threshold moved by 0.07 mV.
RELTOL = 1e-5
TRIAL_LINE = re.compile(r"^trial\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")

# REFERENCE CLOCK
# 100 MHz from a 200 ohm source with 40 ps edges into the ref net's 60 fF of wire, as the other
# monitor benches drive clk. In the loop tapctl moves the controls on r3, about 8.5 ns after
# a ref edge, so ref rises 1.5 ns after each control change here.
CLOCK_FIRST = 6.5e-9
CLOCK_EDGE = 40e-12
CLOCK_OHMS = 200
CLOCK_WIRE = 60e-15


# SCHEDULE
def schedule(counts, reset_cycles=None):
    """Control times (s) of one measurement, from the logic's counts.

    `counts` holds TRIM_SETTLE_CYCLES and TRIM_INTEGRATE_CYCLES; rst stays high for the sign
    wait plus the settle cycles after a strobe, unless `reset_cycles` says otherwise.
    """
    integrate = int(counts["TRIM_INTEGRATE_CYCLES"])
    if integrate < 2 or integrate % 2:
        raise ValueError(f"TRIM_INTEGRATE_CYCLES must be even and at least 2, got {integrate}")
    if reset_cycles is None:
        reset_cycles = coldlock.SIGN_WAIT_CYCLES + int(counts["TRIM_SETTLE_CYCLES"])
    if reset_cycles < 1:
        raise ValueError(f"rst must be high for a cycle at least, got {reset_cycles}")
    strobe_time = coldlock.STROBE_CYCLES * PERIOD
    pre_end = PRE_STROBE + strobe_time
    release = pre_end + reset_cycles * PERIOD
    strobe = release + integrate * PERIOD
    return {
        "pre_release": PRE_RELEASE, "pre_swap": PRE_SWAP, "pre_preset": PRE_PRESET,
        "pre_strobe": PRE_STROBE, "pre_end": pre_end, "preset_back": pre_end + 1e-9,
        "release": release, "preset": release + SETTLE_AFTER_RELEASE,
        "swap": release + integrate // 2 * PERIOD, "strobe": strobe,
        "sample": strobe - SAMPLE_BEFORE_STROBE, "read": strobe + min(SIGN_AFTER_STROBE, strobe_time - 0.1e-9),
        "stop": strobe + strobe_time,
    }


def pwl(points):
    """A PWL source's values from (time, value) pairs; values may be parameter expressions."""
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def step_points(start_high, edges):
    """A logic control from its first level, toggled at each of `edges` (s, in order)."""
    if list(edges) != sorted(edges):
        raise ValueError(f"edges out of order: {edges}")
    levels = ("0", "{vdd}")
    high = bool(start_high)
    points = [(0.0, levels[high])]
    for edge in edges:
        points += [(edge, levels[high]), (edge + EDGE, levels[not high])]
        high = not high
    return points


# DECK
def monitor_nets(monitor):
    """The monitor's ports on the deck's nets of the same names, clk on ref, and the probe of vmb.

    A cell without vmb or clk, as the monitor before its pump reference, leaves them out and
    is read at its inner vmb.
    """
    ports = subckt_ports(monitor, "monitor")
    nets = {name: name for name in ("vdd", "vss", "sel1", "sel0", "swap", "rst", "strobe", "sign", "vmon")}
    nets.update({f"{kind}{k}": f"{kind}{k}" for kind in ("up", "dn") for k in range(1, 5)})
    if "clk" in ports:
        nets["clk"] = "ref"
    if "vmb" not in ports:
        return nets, "v(xmon.vmb)"
    nets["vmb"] = "vmb"
    return nets, "v(vmb)"


def deck_body(times, vdd, monitor=MONITOR, trials=TRIALS, span=SPAN_VOLTS, reltol=RELTOL):
    """The monitor alone, its PFD inputs low, its clock running, controls and preset behind real
    impedances, and a bisection over the preset for each latch side in the control block."""
    ramp = RAMP
    preset = [(0.0, "0"), (times["pre_preset"], "0"), (times["pre_preset"] + ramp, "{vpre}"),
              (times["preset_back"], "{vpre}"), (times["preset_back"] + ramp, "0"),
              (times["preset"], "0"), (times["preset"] + ramp, "{vtrial}")]
    nets, vmb = monitor_nets(monitor)
    lines = [
        ".param vtrial=0 vpre=0",
        f".option reltol={reltol:g}",
        "",
        "* SUPPLY",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        "* PFD OUTPUTS IDLE",
    ]
    lines += [f"r{kind}{k} vss {kind}{k} {SOURCE_OHMS:g}" for kind in ("up", "dn") for k in range(1, 5)]
    lines += [
        "",
        "* PAIR (2, 1) AND CONTROLS",
        "vsel sels 0 {vdd}",
        f"rsel1 vss sel1 {SOURCE_OHMS:g}",
        f"rsel0 sels sel0 {SOURCE_OHMS:g}",
        "vrst rsts 0 " + pwl(step_points(True, [times["pre_release"], times["pre_end"], times["release"]])),
        "vswap swaps 0 " + pwl(step_points(False, [times["pre_swap"], times["pre_end"], times["swap"]])),
        "vstb stbs 0 " + pwl(step_points(False, [times["pre_strobe"], times["pre_end"], times["strobe"]])),
        f"rrst rsts rst {SOURCE_OHMS:g}",
        f"rswap swaps swap {SOURCE_OHMS:g}",
        f"rstb stbs strobe {SOURCE_OHMS:g}",
        "",
        "* REFERENCE CLOCK",
        f"vref refs 0 pulse(0 {{vdd}} {CLOCK_FIRST:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} "
        f"{PERIOD / 2 - CLOCK_EDGE:.6g} {PERIOD:.6g})",
        f"rref refs ref {CLOCK_OHMS:g}",
        f"cw_ref ref vss {CLOCK_WIRE * 1e15:g}f",
        "",
        "* PRESET ONTO VMON",
        "vpre pres 0 " + pwl(preset),
        f"rpre pres pre {SOURCE_OHMS:g}",
        f"xcpre pre vmon sky130_fd_pr__cap_mim_m3_1 w={PRESET_CAP[0]} l={PRESET_CAP[1]}",
        "",
        "* MONITOR",
        instance_line("xmon", monitor, "monitor", nets),
        "",
        "* SIGN INTO THE LOGIC'S SYNCHRONISER, over 150 um of route, clocked by ref in place of tap_r1",
        "* Its own supply, so that the power read is the monitor's alone.",
        "vlogic logic 0 {vdd}",
        monitor_deck.flop_subckt(),
        f"xsync ref sign vss vss logic logic sync1 {monitor_deck.FLOP}",
        "cw_sign sign vss 30f",
        "",
    ]
    sweep = [
        f"let trials = {int(trials)}",
        "foreach side 1 -1",
        f"  let lo = {-span:.6g}",
        f"  let hi = {span:.6g}",
        f"  let pre = $side * {PRE_VOLTS}",
        "  alterparam vpre=$&pre",
        "  let n = 0",
        "  while n < trials",
        "    let mid = 0.5 * (lo + hi)",
        "    alterparam vtrial=$&mid",
        "    reset",
        f"    tran 20p {times['stop']:.6g} 0 {MAX_STEP:.6g}",
        f"    meas tran va find v(vmon) at={times['sample']:.6g}",
        f"    meas tran vb find {vmb} at={times['sample']:.6g}",
        f"    meas tran sg find v(sign) at={times['read']:.6g}",
        f"    meas tran idd avg i(vdd) from={times['preset'] + 1e-9:.6g} to={times['swap']:.6g}",
        "    let dmv = 1000 * (va - vb)",
        "    echo trial $side $&mid $&dmv $&sg $&idd",
        f"    if sg > {vdd / 2:.6g}",
        "      let hi = mid",
        "    else",
        "      let lo = mid",
        "    end",
        "    let n = n + 1",
        "  end",
        "end",
    ]
    return "\n".join(lines) + "\n" + control(*sweep)


# READING
def parse_trials(text, vdd):
    """Trials of the log as {side: [(vmon - vmb at the strobe in mV, sign high)]} and the supply
    current of the first trial (A, drawn positive). A garbled trial line raises."""
    sides, currents = {}, []
    for line in text.splitlines():
        if not line.startswith("trial"):
            continue
        match = TRIAL_LINE.match(line.strip())
        if not match:
            raise ValueError(f"garbled trial line: {line!r}")
        side, _, d_mv, sign, current = match.groups()
        try:
            values = float(side), float(d_mv), float(sign), float(current)
        except ValueError as error:
            raise ValueError(f"garbled trial line: {line!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"trial line not finite: {line!r}")
        sides.setdefault(int(values[0]), []).append((values[1], values[2] > vdd / 2))
        currents.append(-values[3])
    if not currents:
        raise ValueError("no trial lines in the log")
    return sides, currents[0]


def threshold(trials):
    """vmon - vmb (mV) at which sign turns high: midway between the highest input read low and
    the lowest read high, with the gap between them. Raises unless both are there and ordered."""
    low = [d for d, high in trials if not high]
    high = [d for d, high in trials if high]
    if not low or not high:
        raise ValueError("the trials do not bracket the threshold: sign never " + ("low" if not low else "high"))
    top_low, bottom_high = max(low), min(high)
    if top_low >= bottom_high:
        raise ValueError(f"sign high at {bottom_high:.4g} mV but low at {top_low:.4g} mV: not monotone")
    return 0.5 * (top_low + bottom_high), bottom_high - top_low


def draw_figures(sides, current, vdd):
    """Offset of one draw (mean of the two latch sides), the difference between the sides and the power."""
    if set(sides) != {1, -1}:
        raise ValueError(f"need trials from both latch sides, got {sorted(sides)}")
    after_high, gap_high = threshold(sides[1])
    after_low, gap_low = threshold(sides[-1])
    return {"offset_mv": 0.5 * (after_high + after_low), "side_mv": after_high - after_low,
            "gap_mv": max(gap_high, gap_low), "power_uw": 1e6 * current * vdd}


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def summary(draws):
    """Mean, sigma and worst of the offsets of several draws, the worst side difference and the mean power."""
    if len(draws) < 2:
        raise ValueError("need two draws or more for a sigma")
    offsets = np.array([draw["offset_mv"] for draw in draws.values()])
    return {"draws": len(draws), "offset_mean_mv": float(offsets.mean()),
            "offset_sigma_mv": float(offsets.std(ddof=1)),
            "offset_worst_mv": float(signed_worst(offsets)),
            "side_worst_mv": float(signed_worst(draw["side_mv"] for draw in draws.values())),
            "gap_max_mv": float(max(draw["gap_mv"] for draw in draws.values())),
            "power_mean_uw": float(np.mean([draw["power_uw"] for draw in draws.values()]))}


# ONE DRAW
def run_one(corner, seed, out, monitor, reset_cycles, trials, span, reltol=RELTOL):
    sim = own_sim("monitor_offset", corner, out / corner / f"seed{seed}", seed=seed)
    sim.netlist = Path(monitor).resolve()
    times = schedule(coldlock.read_package(), reset_cycles)
    text = sim.run("offset", f"monitor comparator offset, {corner}, seed {seed}",
                   deck_body(times, sim.vdd, sim.netlist, trials, span, reltol))
    sides, current = parse_trials(text, sim.vdd)
    for side, found in sides.items():
        if len(found) != trials:
            raise ValueError(f"side {side}: {len(found)} trials of {trials}")
    return draw_figures(sides, current, sim.vdd)


# REPORT
def report(corner, monitor, reset_cycles, reltol, draws, totals):
    lines = [f"corner = {corner}", f"monitor = {monitor}", f"reset_cycles = {reset_cycles}", f"reltol = {reltol:g}",
             f"seeds = {min(draws)} to {max(draws)}"]
    lines += [f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in totals.items()]
    lines += ["", "seed offset_mv side_mv gap_mv power_uw"]
    for seed in sorted(draws):
        draw = draws[seed]
        lines.append(f"{seed} {draw['offset_mv']:.4f} {draw['side_mv']:.4f} {draw['gap_mv']:.4f} {draw['power_uw']:.2f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="monitor comparator offset over mismatch seeds of our own")
    runner.seed_arguments(parser, SEEDS, ROOT / "build" / "monitor_offset", corner="tt", corners=tuple(corners.CORNERS))
    parser.add_argument("--monitor", default=str(MONITOR), help="monitor netlist to measure")
    parser.add_argument("--reset-cycles", type=int, default=None, help="rst high after a strobe (the logic's by default)")
    parser.add_argument("--trials", type=int, default=TRIALS, help="bisection steps a latch side")
    parser.add_argument("--span", type=float, default=SPAN_VOLTS, help="preset source bisected over +-SPAN (V)")
    parser.add_argument("--reltol", type=float, default=RELTOL, help="ngspice's relative tolerance")
    args = parser.parse_args(argv)
    seeds = list(range(args.first, args.first + args.count))
    out = Path(args.out).resolve()
    reset_cycles = args.reset_cycles or (coldlock.SIGN_WAIT_CYCLES + coldlock.read_package()["TRIM_SETTLE_CYCLES"])

    # The cell netlist of the work folder is written here, before the runs start in parallel.
    Sim("monitor_offset", args.corner)
    draws, failed = runner.run(
        seeds, lambda seed: run_one(args.corner, seed, out, args.monitor, reset_cycles, args.trials, args.span,
                                    args.reltol),
        args.jobs, (SimulationError, ValueError, KeyError, FileNotFoundError))
    totals = runner.summarize("monitor offset", summary, draws, failed)
    if totals is None:
        return 1
    runner.publish(out, args.corner, report(args.corner, args.monitor, reset_cycles, args.reltol, draws, totals))
    return 0


if __name__ == "__main__":
    sys.exit(main())
