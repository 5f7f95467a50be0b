"""Monitor start-up: the pump current, cycle by cycle, from a supply ramp with the reference clock running."""
import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import corners  # noqa: E402
import measure  # noqa: E402
from spicerun import ROOT, control, figure, instance_line, own_sim, read_wrdata  # noqa: E402

PERIOD = 10e-9
RAMP = 10e-9                   # supply from 0 V to VDD (s); time zero is the start of the ramp
FIRST_CLOCK = 0.5e-9
EDGE = 40e-12
SOURCE_OHMS = 200
STATIC_OHMS = 1e3
SUPPLY_OHMS = 1.0
STOP = 400e-9
FINAL_CYCLES = 5               # the last cycles, averaged, give the final value
TOLERANCE = 0.03
LIMIT = 150e-9
MAX_STEP = 50e-12

# The pump source, and the leg into the NMOS diode that the sink copies. The sink itself idles
# against its clamp with 0.15 V across it, so its own current reads the clamp, not the bias.
CURRENTS = {
    "source": "@m.xmon.xpsrc.msky130_fd_pr__pfet_01v8[id]",
    "sink_reference": "@m.xmon.xpmr.msky130_fd_pr__pfet_01v8[id]",
}


# MEASURE
def cycle_means(t, x, period, start=0.0):
    """(ends, means): x averaged over each whole period from `start` (s) to the end of the data."""
    t, x = measure._series(t, x, ("t", "current"))
    period = measure._number(period, "period", positive=True)
    ends = np.arange(start + period, t[-1] + 1e-6 * period, period)
    if ends.size == 0:
        raise ValueError(f"no whole period of {period:.3g} s in the data")
    return ends, np.array([measure.window_mean(t, x, end - period, end) for end in ends])


def startup_time(t, x, period=PERIOD, tolerance=TOLERANCE, final_cycles=FINAL_CYCLES):
    """(time, final): the end (s) of the first cycle from which every cycle's mean of x stays
    within `tolerance` of the final value, the mean of the last `final_cycles` cycles.

    A run whose cycles before the final ones never come within the tolerance, one that is too
    short to show a settled stretch, or a final value of zero raises.
    """
    tolerance = measure._number(tolerance, "tolerance", positive=True)
    if int(final_cycles) != final_cycles or final_cycles < 1:
        raise ValueError(f"final cycles: need one or more, got {final_cycles}")
    final_cycles = int(final_cycles)
    ends, means = cycle_means(t, x, period)
    if ends.size < 2 * final_cycles + 1:
        raise ValueError(f"{ends.size} cycles: need {2 * final_cycles + 1} or more to tell a settled end")
    final = float(np.mean(means[-final_cycles:]))
    if final == 0:
        raise ValueError("final value is zero")
    error = np.abs(means / final - 1)
    outside = np.flatnonzero(error > tolerance)
    if outside.size and outside[-1] >= ends.size - 2 * final_cycles:
        raise ValueError(f"not settled: cycle ending at {ends[outside[-1]]:.4g} s is "
                         f"{100 * error[outside[-1]]:.2f} % off the final value")
    settled = ends[0] - period if outside.size == 0 else ends[outside[-1]]
    return float(settled), final


def worst(times):
    """(name, time) of the latest start-up among named times (s)."""
    if not times:
        raise ValueError("no start-up times")
    for name, value in times.items():
        measure._number(value, name)
    name = max(times, key=lambda key: times[key])
    return name, float(times[name])


# DECK
def startup_deck(sim, stop=STOP):
    """The monitor alone in reset, pair (2, 1), its supply ramped from 0 V with clk running."""
    high = "{vdd}"
    lines = [f"vsupply supplys 0 pwl(0 0 {RAMP:.6g} {high})", f"rsupply supplys vdd_mon {SUPPLY_OHMS:g}",
             "vhi hi 0 {vdd}", "vlo lo 0 0",
             f"vref refs 0 pulse(0 {high} {FIRST_CLOCK:.6g} {EDGE:.6g} {EDGE:.6g} "
             f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
             f"rref refs ref {SOURCE_OHMS}", "cw_ref ref 0 60f"]
    static = {**{f"{side}{k}": "lo" for side in ("up", "dn") for k in range(1, 5)},
              "sel1": "lo", "sel0": "hi", "swap": "lo", "rst": "hi", "strobe": "lo"}
    lines += [f"r_{node} {level} {node} {STATIC_OHMS:g}" for node, level in static.items()]
    lines.append(instance_line("xmon", sim.netlist, "monitor", {
        "vdd": "vdd_mon", "vss": "0", **{node: node for node in static}, "sign": "sign", "vmon": "vmon",
        "vmb": "vmb", "clk": "ref"}))
    lines.append("csign sign 0 5f")
    saved = " ".join(CURRENTS.values())
    lines.append(f".save {saved} i(vsupply)")
    commands = [f"tran 20p {stop:.6g} 0 {MAX_STEP:.6g}", f"wrdata startup.txt {saved} i(vsupply)"]
    return "\n".join(lines) + "\n" + control(*commands)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's (V)")
    parser.add_argument("--out", default="build/monitor_startup", help="run folder, under the worktree")
    args = parser.parse_args(argv)

    sim = own_sim("monitor_startup", args.corner, ROOT / args.out / args.corner, vdd=args.vdd)
    sim.run("monitor_startup", "monitor start-up from a supply ramp", startup_deck(sim))
    data = read_wrdata(sim.path("startup.txt"))
    times = {}
    for name, vector in CURRENTS.items():
        if vector not in data:
            raise ValueError(f"startup.txt: no column {vector}")
        times[name], final = startup_time(data["time"], np.abs(data[vector]))
        figure(f"{name}_ua", 1e6 * final)
        figure(f"{name}_startup_ns", 1e9 * times[name])
    name, time = worst(times)
    figure("startup_ns", 1e9 * time)
    t = data["time"]
    figure("supply_uw", 1e6 * measure.average_power(t, data["i(vsupply)"], sim.vdd, t[-1] - FINAL_CYCLES * PERIOD,
                                                     t[-1]))
    if time > LIMIT:
        print(f"{name}: start-up {1e9 * time:.0f} ns, over {1e9 * LIMIT:.0f} ns", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
