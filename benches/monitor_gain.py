"""Monitor gain: vmon - vmb after sixteen chopped cycles against the skew of one slave phase."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import corners  # noqa: E402
import cp  # noqa: E402
from spicerun import EXTRACTED_CP4, ROOT, control, figure, instance_line, own_sim, subckt_ports, with_extracted_file  # noqa: E402

PERIOD = 10e-9
PHASES = 4
FIRST_EDGE = 1e-9              # r1's first rising edge (s)
EDGE = 40e-12                  # tap and clock edges (s)
WIDTH = 4.96e-9                # high time between the edges (s)
SOURCE_OHMS = 200
# ref rises one phase buffer ahead of r4, as the master line's input does at lock
CLOCK_LEAD = 0.2e-9
# tapctl's flops change the controls about 0.3 ns after r3, inside PFD 3's reset pulse
CONTROL_DELAY = 0.3e-9
SETTLED_AHEAD = 0.6e-9         # ahead of PFD 3's pulse, as the deck's settled reading
PAIR = 2                       # pair (2, 1): slave phase 2 is moved, sel = 01
HALF_CYCLES = 8
SKEWS = (-5e-12, 5e-12, -20e-12, 20e-12)
MAX_STEP = 5e-12
RESULT = re.compile(r"^monitor_result((?:[ \t]+\w+[ \t]+\S+)+)[ \t]*$", re.MULTILINE)
FIELDS = ("diff_mv", "settled_mv", "half_a_mv", "half_b_mv", "sign", "supply_ua", "reset_supply_ua")


# SCHEDULE
def schedule(segments, reset_cycles, between_cycles=2):
    """Per segment, the times (s) at which rst falls, swap rises and strobe rises, on edges of tap r3.

    The controls move between the pulses of pair (2, 1). The first reset lasts `reset_cycles`
    and covers at least one reference cycle, so that every PFD has pulsed once in reset (one
    cycle gives the block deck's 16 ns); after each strobe rst goes high again for
    `between_cycles` and swap returns low.
    """
    for name, cycles in (("reset", reset_cycles), ("between", between_cycles)):
        if int(cycles) != cycles or cycles < 1:
            raise ValueError(f"{name}: need one whole cycle or more, got {cycles}")
    if int(segments) != segments or segments < 1:
        raise ValueError(f"segments: need one or more, got {segments}")
    release = FIRST_EDGE + 2 * PERIOD / PHASES + reset_cycles * PERIOD
    times = []
    for _ in range(int(segments)):
        swap = release + HALF_CYCLES * PERIOD
        strobe = swap + HALF_CYCLES * PERIOD
        times.append((release, swap, strobe))
        release = strobe + (1 + between_cycles) * PERIOD
    return times


def cycle_skews(skews, times, cycles):
    """Skew (s) of f2 in each reference cycle: a segment's skew from the strobe before it on."""
    edges = [FIRST_EDGE + PERIOD / PHASES + c * PERIOD for c in range(cycles)]
    starts = [0.0] + [strobe + 1e-9 for _, _, strobe in times[:-1]]
    return [skews[max(k for k, start in enumerate(starts) if edge >= start)] for edge in edges]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.12g} {v}" for t, v in points) + ")"


def tap_source(name, first, skews, vdd="{vdd}"):
    """A PWL tap with one pulse a cycle, each moved by that cycle's skew, behind SOURCE_OHMS."""
    points = [(0.0, 0)]
    for cycle, skew in enumerate(skews):
        rise = first + cycle * PERIOD + skew
        points += [(rise, 0), (rise + EDGE, vdd), (rise + EDGE + WIDTH, vdd), (rise + 2 * EDGE + WIDTH, 0)]
    return f"v{name} {name}s 0 {pwl(points)}\nr{name} {name}s {name} {SOURCE_OHMS}"


# DECK
def monitor_line(netlist, nodes):
    """The monitor by port names; a cell without vmb or clk (the earlier one) leaves those out."""
    ports = subckt_ports(netlist, "monitor")
    nets = {port: net for port, net in nodes.items() if port in ports or port not in ("vmb", "clk")}
    return instance_line("xmon", netlist, "monitor", nets)


def gain_deck(sim, skews, reset_cycles, between_cycles=2, probes=(), control_delay=CONTROL_DELAY,
              max_step=MAX_STEP, lead=0.0):
    """Four PFDs with their pump and the monitor, pair (2, 1), one segment a skew of f2 (s), one chop each way.

    The controls change `control_delay` (s) after r3's edges, as tapctl's flops move them. Every
    fb tap comes `lead` (s) after its ref tap, as a static phase error of the loop would place it.
    """
    if not skews or not all(np.isfinite(skews)):
        raise ValueError(f"skews: need finite values, got {skews}")
    if not np.isfinite(lead) or abs(lead) >= PERIOD / PHASES / 2:
        raise ValueError(f"lead {lead!r} s is not within an eighth of the period")
    if not 0 <= control_delay < PERIOD / PHASES:
        raise ValueError(f"control delay {control_delay!r} s is not within a quarter period")
    times = [tuple(t + control_delay for t in events) for events in schedule(len(skews), reset_cycles, between_cycles)]
    stop = times[-1][2] + 3e-9
    cycles = int(np.ceil(stop / PERIOD)) + 1
    per_cycle = cycle_skews(list(skews), times, cycles)
    ports = subckt_ports(sim.netlist, "monitor")
    vmb = "v(vmb)" if "vmb" in ports else "v(xmon.vmb)"
    high = "{vdd}"
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0", "vsupply vdd_mon 0 {vdd}", cp.bias_lines(sim, "ib"),
             "vo o 0 {vdd/2}", "rpfd vss prst 1k"]

    lines.append("* TAPS AND REFERENCE")
    for k in range(1, PHASES + 1):
        first = FIRST_EDGE + (k - 1) * PERIOD / PHASES
        lines.append(tap_source(f"r{k}", first, [0.0] * cycles))
        lines.append(tap_source(f"f{k}", first + lead, per_cycle if k == PAIR else [0.0] * cycles))
    ref = FIRST_EDGE + 3 * PERIOD / PHASES - CLOCK_LEAD
    lines.append(f"vref refs 0 pulse(0 {high} {ref:.6g} {EDGE:.6g} {EDGE:.6g} {WIDTH:.6g} {PERIOD:.6g})")
    lines.append(f"rref refs ref {SOURCE_OHMS}")
    lines.append("cw_ref ref vss 60f")

    lines.append("* CONTROLS")
    step = 50e-12
    rst, swap, strobe = [(0.0, high)], [(0.0, 0)], [(0.0, 0)]
    for release, swap_time, strobe_time in times:
        back = strobe_time + PERIOD
        rst += [(release, high), (release + step, 0), (back, 0), (back + step, high)]
        swap += [(swap_time, 0), (swap_time + step, high), (back, high), (back + step, 0)]
        strobe += [(strobe_time, 0), (strobe_time + step, high), (back, high), (back + step, 0)]
    lines += ["vsel1 sel1s 0 0", f"vsel0 sel0s 0 {high}", f"vswap swaps 0 {pwl(swap)}", f"vrst rsts 0 {pwl(rst)}",
              f"vstb stbs 0 {pwl(strobe)}"]
    for name in ("sel1", "sel0", "swap", "rst"):
        lines.append(f"r{name} {name}s {name} 1k")
    lines.append("rstb stbs strobe 1k")

    lines.append("* BLOCKS AND LOADS")
    for k in range(1, PHASES + 1):
        lines.append(f"xpfd{k} vdd vss r{k} f{k} up{k} upb{k} dn{k} dnb{k} prst pfd")
    lines.append(cp.cp4_line(sim, "xcp", {
        "vdd": "vdd", "vss": "vss", **{f"upb{k}": f"upb{k}" for k in range(1, PHASES + 1)},
        **{f"dn{k}": f"dn{k}" for k in range(1, PHASES + 1)}, "ib": "ib", "en": "vdd", "force": "vss",
        "vsearch": "vsearch", "out": "o", "vz": "o"}))
    lines.append(monitor_line(sim.netlist, {
        "vdd": "vdd_mon", "vss": "vss", **{f"{n}{k}": f"{n}{k}" for n in ("up", "dn") for k in range(1, PHASES + 1)},
        "sel1": "sel1", "sel0": "sel0", "swap": "swap", "rst": "rst", "strobe": "strobe", "sign": "sign",
        "vmon": "vmon", "vmb": "vmb", "clk": "ref"}))
    lines.append("csign sign vss 5f")
    for k in range(1, PHASES + 1):
        lines += [f"cw_upb{k} upb{k} vss 20f", f"cw_dn{k} dn{k} vss 20f", f"cw_up{k} up{k} vss 16f"]

    before = 0.1e-9
    commands = [f"tran 5p {stop:.6g} 0 {max_step:.6g}"]
    for index, (release, swap_time, strobe_time) in enumerate(times):
        commands += [
            f"meas tran va0 find v(vmon) at={release - before:.6g}",
            f"meas tran va1 find v(vmon) at={swap_time - before:.6g}",
            f"meas tran vb1 find {vmb} at={swap_time - before:.6g}",
            f"meas tran va2 find v(vmon) at={strobe_time - before:.6g}",
            f"meas tran vb2 find {vmb} at={strobe_time - before:.6g}",
            f"meas tran va3 find v(vmon) at={strobe_time - SETTLED_AHEAD:.6g}",
            f"meas tran vb3 find {vmb} at={strobe_time - SETTLED_AHEAD:.6g}",
            f"meas tran sgn find v(sign) at={strobe_time + 2.5e-9:.6g}",
            f"meas tran isup avg i(vsupply) from={release:.6g} to={strobe_time:.6g}",
            f"meas tran irst avg i(vsupply) from={release - PERIOD:.6g} to={release:.6g}",
            "let diff_mv = 1000*(va2-vb2)",
            "let settled_mv = 1000*(va3-vb3)",
            "let half_a_mv = 1000*(va1-va0)",
            "let half_b_mv = 1000*(vb2-vb1)",
            "let supply_ua = -1e6*isup",
            "let reset_supply_ua = -1e6*irst",
            f"echo monitor_result segment {index} diff_mv $&diff_mv settled_mv $&settled_mv half_a_mv $&half_a_mv half_b_mv $&half_b_mv "
            "sign $&sgn supply_ua $&supply_ua reset_supply_ua $&reset_supply_ua",
        ]
    if probes:
        commands.append(f"wrdata probes.txt {' '.join(probes)}")
    return "\n".join(lines) + "\n" + control(*commands)


# RESULTS
def parse_results(log, segments):
    """The figures of each segment's result line in an ngspice log, in order; a missing or garbled one raises."""
    found = RESULT.findall(log)
    if len(found) != segments:
        raise ValueError(f"monitor: need {segments} result lines in the log, found {len(found)}")
    results = []
    for index, line in enumerate(found):
        words = line.split()
        values = dict(zip(words[0::2], words[1::2]))
        if values.pop("segment", None) != str(index) or sorted(values) != sorted(FIELDS):
            raise ValueError(f"monitor: result line {index} has fields {sorted(values)}")
        result = {}
        for name, text in values.items():
            try:
                result[name] = float(text)
            except ValueError:
                raise ValueError(f"monitor: {name} is {text!r}") from None
            if not np.isfinite(result[name]):
                raise ValueError(f"monitor: {name} is {text!r}")
        results.append(result)
    return results


def two_each_side(skews):
    """Whether `skews` hold two distinct values or more on either side of zero, as a line fit needs."""
    skews = np.asarray(skews, dtype=float)
    return min(np.unique(skews[skews < 0]).size, np.unique(skews[skews > 0]).size) >= 2


def fit_gain(skews, diffs):
    """(gain mV/ps, offset ps) of a line through vmon - vmb (mV) against the skew of f2 (ps).

    f2 late gives PFD 2 more up than PFD 1, which must raise vmon over vmb: a gain that is not
    positive fails. Two skews or more are needed on either side of zero.
    """
    skews, diffs = np.asarray(skews, dtype=float), np.asarray(diffs, dtype=float)
    if skews.ndim != 1 or skews.shape != diffs.shape:
        raise ValueError("monitor gain: skews and results must be 1-D arrays of one length")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(diffs))):
        raise ValueError("monitor gain: NaN or infinite value")
    if not two_each_side(skews):
        raise ValueError(f"monitor gain: need two skews either side of zero, got {np.unique(skews)}")
    slope, intercept = np.polyfit(skews, diffs, 1)
    if not slope > 0:
        raise ValueError(f"monitor gain: {slope:.3g} mV/ps; f2 late must raise vmon over vmb")
    return float(slope), float(-intercept / slope)


def size_error(skew, diff, gain):
    """Error (fraction) of the skew read back from vmon - vmb (mV) at a gain (mV/ps) against the true skew (ps)."""
    if not (np.isfinite(skew) and np.isfinite(diff) and np.isfinite(gain)) or skew == 0 or gain <= 0:
        raise ValueError(f"size: need a nonzero skew and a positive gain, got {skew}, {gain}")
    return float(diff / gain / skew - 1)


# RUNS
def prepare(corner, vdd, folder, monitor=None, extracted=None):
    """A Sim whose run folder, header (the corner at `vdd`) and cells are its own; `monitor` replaces the cell,
    and `extracted`, a netlist extracted from cp4's layout, replaces cp4."""
    sim = own_sim("monitor_gain", corner, folder, vdd=vdd)
    text = Path(sim.netlist).read_text()
    if monitor:
        own = Path(monitor).read_text()
        text = re.sub(r"^\.subckt monitor .*?^\.ends monitor\n", lambda _: own.rstrip() + "\n", text,
                      count=1, flags=re.MULTILINE | re.DOTALL)
        if own.strip() not in text:
            raise RuntimeError(f"{monitor}: the cells have no monitor to replace")
    if extracted:
        text = with_extracted_file(text, "cp4", extracted)
    sim.netlist = sim.dir / "cells.spice"
    sim.netlist.write_text(text)
    return sim


def run_segments(sim, skews, reset_cycles, probes=(), control_delay=CONTROL_DELAY, lead=0.0):
    """One transient with a segment a skew, so that every skew sees the same settled bias."""
    deck = gain_deck(sim, skews, reset_cycles, probes=probes, control_delay=control_delay, lead=lead)
    log = sim.run("monitor_gain", "monitor gain, f2 moved segment by segment", deck)
    return dict(zip(skews, parse_results(log, len(skews))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's (V)")
    parser.add_argument("--reset-cycles", type=int, default=20,
                        help="reference cycles in reset before the first half; the pump current settles in 15")
    parser.add_argument("--monitor", help="a monitor cell file in place of spice/monitor.spice")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--gain", type=float, help="gain (mV/ps) at which to read back the sizes of the skews")
    parser.add_argument("--control-delay", type=float, default=CONTROL_DELAY * 1e12,
                        help="controls behind r3's edges (ps)")
    parser.add_argument("--skews", default=",".join(f"{s * 1e12:g}" for s in SKEWS), help="skews of f2 (ps)")
    parser.add_argument("--lead", type=float, default=0.0, help="every fb tap this late on its ref tap (ps)")
    parser.add_argument("--extracted", nargs="?", const=str(EXTRACTED_CP4),
                        help=f"cp4 from its extracted netlist (default {EXTRACTED_CP4.relative_to(ROOT)})")
    args = parser.parse_args(argv)

    skews = [float(s) * 1e-12 for s in args.skews.split(",")]
    sim = prepare(args.corner, args.vdd, ROOT / args.out, args.monitor, args.extracted)
    results = run_segments(sim, skews, args.reset_cycles, control_delay=args.control_delay * 1e-12,
                           lead=args.lead * 1e-12)
    for skew, result in results.items():
        tag = f"{skew * 1e12:+g}ps".replace("+", "p").replace("-", "m")
        for name in ("diff_mv", "settled_mv", "half_a_mv", "half_b_mv", "sign"):
            figure(f"{name}_{tag}", result[name])
        if args.gain and skew != 0:
            figure(f"size_error_pct_{tag}", 100 * size_error(skew * 1e12, result["diff_mv"], args.gain))
    if not two_each_side(skews):
        print("gain and offset not fitted: they need two skews either side of zero")
        return
    gain, offset = fit_gain([s * 1e12 for s in results], [r["diff_mv"] for r in results.values()])
    settled_gain, settled_offset = fit_gain([s * 1e12 for s in results], [r["settled_mv"] for r in results.values()])
    figure("gain_mv_per_ps", gain)
    figure("settled_gain_mv_per_ps", settled_gain)
    figure("settled_offset_ps", settled_offset)
    figure("offset_ps", offset)
    figure("supply_uw", float(np.mean([r["supply_ua"] for r in results.values()])) * sim.vdd)
    figure("reset_supply_uw", float(np.mean([r["reset_supply_ua"] for r in results.values()])) * sim.vdd)


if __name__ == "__main__":
    main()
