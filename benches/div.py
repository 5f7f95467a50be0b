import argparse
import csv
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import corners  # noqa: E402
import measure  # noqa: E402
from spicerun import Sim, SimulationError, control, figure, read_wrdata, subckt_ports  # noqa: E402

BAND = 8                       # mid-band code, b3 high
VCTRL = 0.9                    # mid-range control voltage
T_SETTLE = 6e-9                # lanes judged from here on
JUDGED_CYCLES = 12             # lane I cycles judged
T_STOP = 14.3e-9               # 12 cycles of 625 ps and the other lanes' edges in the last
STEP = 5e-12                   # 60 steps a VCO cycle; 2 ps moves quad_error_deg by under 0.001 deg
KICK = 0.1                     # tank's differential at the start (V), about its running energy through the coil
# Rewrite the start (div.py --write-start, one corner a run) after any change on the clock
# side: a stale start leaves the lanes settling into the judged cycles.
START_FILE = Path(__file__).resolve().parent / "div_start.csv"
# the cold start's run and the window its running state is read from
START_RUN = 24e-9
START_WINDOW = 21e-9
LANES = ("i", "q", "ib", "qb")
SUPPLIES = ("cml", "lanes", "tspc", "load")
IP_SUPPLIES = ("cml", "lanes", "tspc")  # the lane samplers (load) are outside the IP
CLOCK_TOP = Path(__file__).resolve().parent.parent / "spice" / "ribspur_clock.spice"
# bench net for each port of ribspur_clock
TOP_NETS = {"vdd_vco": "vdd", "vdd_div": "vdd_cml", "vdd_lane": "vdd_lanes", "vdd_tspc": "vdd_tspc",
            "vss": "0", "vctrl": "vctrl", "b0": "b0", "b1": "b1", "b2": "b2", "b3": "b3",
            "ib_vco": "ib_vco", "ib_cml": "ib_cml", "div_rstb": "rstb",
            "lane_i": "lane_i", "lane_q": "lane_q", "lane_ib": "lane_ib", "lane_qb": "lane_qb", "fb": "fb"}
# the divider outputs whose differential rising crossing each lane's rising edge follows
LANE_INPUTS = {"i": ("ip", "in"), "q": ("qp", "qn"), "ib": ("in", "ip"), "qb": ("qn", "qp")}
PROBES = ([f"v(lane_{lane})" for lane in LANES] + ["v(fb)"]
          + [f"v(xclk.{node})" for node in ("outp", "outn", "ip", "in", "qp", "qn")]
          + [f"i(vdd_{name})" for name in SUPPLIES])


def top_ports(path=CLOCK_TOP):
    """Port names of ribspur_clock, each of which must be one of the bench's nets."""
    ports = subckt_ports(path, "ribspur_clock")
    if sorted(ports) != sorted(TOP_NETS):
        raise ValueError(f"{path}: ports {ports} do not match the bench's nets {list(TOP_NETS)}")
    return ports


# DECK
def netlist(start, out="div.txt", t_stop=T_STOP, step=STEP, t_from=0.0, probes=None):
    """The bench around the cells: supplies, bias, VCO at a fixed code and vctrl, loads.

    start maps nodes to their voltage at t = 0 (V), as from read_start or cold_start.
    """
    bits = [(BAND >> bit) & 1 for bit in range(4)]
    lines = [
        ".include " + str(Path(__file__).resolve().parent / "lane_load.spice"),
        "",
        "* SUPPLIES",
        "* The dividers, lane buffers, TSPC and lane samplers each have their own source so their",
        "* power is read apart from the VCO's and the bias's.",
        "vdd_core vdd 0 {vdd}",
        "vdd_cml vdd_cml 0 {vdd}",
        "vdd_lanes vdd_lanes 0 {vdd}",
        "vdd_tspc vdd_tspc 0 {vdd}",
        "vdd_load vdd_load 0 {vdd}",
        "",
        "* STATIC CONTROLS, 1k source resistance",
        "vhi hi 0 {vdd}",
        "ren hi en 1k",
        "rrstb hi rstb 1k",
    ]
    lines += [f"rb{bit} {'hi' if value else '0'} b{bit} 1k" for bit, value in enumerate(bits)]
    lines += [
        "vctl vctl_src 0 " + f"{VCTRL}",
        "rctl vctl_src vctrl 5k $ about the loop filter's series R",
        "",
        "* BIAS, unused outputs into diode loads like their own blocks'",
        "xbias vdd 0 en vsearch ib_cp ib_vco ib_cml ib_pb bias",
    ]
    for name in ("cp", "pb"):
        lines.append(f"xd_{name} ib_{name} ib_{name} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 "
                     f"ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stand-in diode")
    ports = " ".join(TOP_NETS[port] for port in top_ports())
    lines += [
        "",
        "* CLOCK SIDE AS IN THE TOP LEVEL",
        f".include {CLOCK_TOP}",
        f"xclk {ports} ribspur_clock",
        "",
        "* LOADS",
    ]
    lines += [f"xload_{lane} vdd_load 0 lane_{lane} lane_load" for lane in LANES]
    lines += [
        "xfb_load fb 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, slave line input and counter",
        "",
        "* START",
        "* Every node of the clock side starts where it was at one instant of a settled run at",
        "* this corner (div_start.csv). From a cold start the lane buffers' AC-coupled inputs",
        "* take about 12 ns to settle.",
    ]
    lines += ic_lines(start)
    lines += [
        "",
        control(f"tran {step:g} {t_stop:g} {t_from:g} {step:g}",
                f"wrdata {out} " + " ".join(PROBES if probes is None else probes)),
    ]
    return "\n".join(lines)


# START
def cold_start(vdd):
    """A tank kick and the divider near its running mean; the first lane edge ripples to a rising fb."""
    start = {"xclk.outp": 1.1, "xclk.outn": 0.7, "xclk.ip": vdd - 0.32, "xclk.in": vdd - 0.34,
             "xclk.qp": vdd - 0.33, "xclk.qn": vdd - 0.33}
    start.update({f"xclk.xdiv16.q{k}": 0.0 for k in range(1, 5)})
    return start


def ic_lines(start, per_line=6):
    items = [f"v({node})={value:.5f}" for node, value in start.items()]
    return [".ic " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]


def kept_node(name):
    """A node of the clock side, its loads or vctrl that the start sets.

    Left out: the bench's fixed nets and the bias (their operating point is their running
    value), nodes inside kit devices, and the coil's inner nodes, so that the coil's current
    at the operating point is the tank's differential over its series resistance.
    """
    if "#" in name or ".x0." in name or name.endswith((".cg_int1", ".p2")):
        return False
    if name in ("xclk.xvco.xl.na", "xclk.xvco.xl.nb"):
        return False
    return name.startswith(("xclk.", "xload_", "lane_")) or name in ("fb", "vctrl", "ib_cml", "ib_vco")


def snapshot(data, kick=KICK):
    """Every kept node at the tank differential's falling crossing of kick nearest the window's middle.

    There the coil carries about its peak current, which a kick of that size gives it at the
    operating point, so the start holds the tank's running energy.
    """
    t = data["time"]
    diff = data["xclk.outp"] - data["xclk.outn"]
    falls = np.flatnonzero((diff[:-1] >= kick) & (diff[1:] < kick))
    if falls.size == 0:
        raise ValueError("the tank never crosses the kick level")
    k = falls[np.argmin(np.abs(t[falls] - 0.5 * (t[0] + t[-1])))]
    share = (diff[k] - kick) / (diff[k] - diff[k + 1])
    nodes = [name for name in data if name != "time" and kept_node(name)]
    if "xclk.xbuf_i.a" not in nodes or "xclk.xdiv16.q4" not in nodes:
        raise ValueError("the run holds no lane buffer or divider nodes")
    return {name: float(data[name][k] + share * (data[name][k + 1] - data[name][k])) for name in nodes}


def read_start(corner, path=START_FILE):
    """The start of a corner from its column of div_start.csv."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or corner not in rows[0]:
        raise ValueError(f"{path}: no start for corner {corner!r}")
    start = {}
    for row in rows:
        try:
            value = float(row[corner])
        except (TypeError, ValueError):
            value = np.nan
        if not np.isfinite(value) or abs(value) > 5:
            raise ValueError(f"{path}: {row['node']} at {corner} reads {row[corner]!r}")
        start[row["node"]] = value
    for node in ("xclk.outp", "xclk.outn", "xclk.ip", "xclk.in", "xclk.xdiv16.q1"):
        if node not in start:
            raise ValueError(f"{path}: no start for {node}")
    return start


def write_start(corner, path=START_FILE):
    """Run the cold start without mismatch and write the corner's column of div_start.csv."""
    sim = Sim("div", corner)
    name = "div_start"
    sim.run(name, "dividers and lane buffers from a cold start",
            netlist(cold_start(sim.vdd), f"{name}.txt", START_RUN, t_from=START_WINDOW, probes=["all"]))
    start = snapshot(read_wrdata(sim.path(f"{name}.txt")))
    columns = {}
    if Path(path).exists():
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                columns[row["node"]] = {key: value for key, value in row.items() if key != "node"}
    for node in list(columns):
        if node not in start:
            columns[node].pop(corner, None)
    for node, value in start.items():
        columns.setdefault(node, {})[corner] = f"{value:.5f}"
    order = [c for c in corners.CORNERS if any(c in row for row in columns.values())]
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle, lineterminator="\n")
        out.writerow(["node"] + order)
        for node in sorted(columns):
            out.writerow([node] + [columns[node].get(c, "nan") for c in order])
    return start


# FIGURES
def judged(edges, t_from, cycles=JUDGED_CYCLES):
    """The first cycles + 1 edges at or after t_from; fewer fail."""
    edges = edges[edges >= t_from][:cycles + 1]
    if edges.size < cycles + 1:
        raise ValueError(f"fewer than {cycles} whole cycles of lane I after {t_from:.6g} s")
    return edges


def fb_frequency(t, v, vdd):
    """Frequency (Hz) of fb from its whole periods, rising edge to rising edge and falling to falling."""
    periods = []
    for edge in ("rise", "fall"):
        periods += list(np.diff(measure.crossings(t, v, vdd / 2, edge)))
    if not periods:
        raise ValueError("fb: no whole period in the run")
    return 1 / float(np.mean(periods))


def figures(data, vdd, t_from=T_SETTLE):
    """quad_error_deg, the divider's own quadrature, lane delays (ps), fb_mhz and powers (mW).

    Both quadratures are judged over JUDGED_CYCLES cycles of lane I from t_from.
    """
    for name in ["time"] + PROBES:
        if name not in data:
            raise ValueError(f"missing column {name}")
    t = data["time"]
    t_end = t[-1]
    edges = [measure.crossings(t, data[f"v(lane_{lane})"], vdd / 2, "rise") for lane in LANES]
    crossings = [measure.crossings(t, data[f"v(xclk.{plus})"] - data[f"v(xclk.{minus})"], 0.0, "rise")
                 for plus, minus in (LANE_INPUTS[lane] for lane in LANES)]
    result = {"quad_error_deg": measure.quad_error_deg(judged(edges[0], t_from), *edges[1:], t_from=t_from),
              "div_quad_error_deg": measure.quad_error_deg(judged(crossings[0], t_from), *crossings[1:],
                                                           t_from=t_from)}
    for lane, lane_edges, cause in zip(LANES, edges, crossings):
        result[f"lane_delay_{lane}_ps"] = 1e12 * measure.mean_delay(cause, lane_edges, t_from)
    result["fb_mhz"] = fb_frequency(t, data["v(fb)"], vdd) / 1e6
    total = 0.0
    for name in SUPPLIES:
        power = 1e3 * measure.average_power(t, data[f"i(vdd_{name})"], vdd, t_from, t_end)
        result[f"power_{name}_mw"] = power
        total += power if name in IP_SUPPLIES else 0.0
    result["power_mw"] = total
    return result


def run(corner=None, seed=None):
    sim = Sim("div", corner)
    if seed is not None and sim.seed is None:
        # a hand run of one mismatch sample; under sign-off the header already has it
        header = sim.path(f"header_seed{seed}.spice")
        header.write_text(corners.header(sim.corner, seed=seed))
        sim.header = header
    name = "div" if seed is None else f"div_seed{seed}"
    start = read_start(sim.corner)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    sim.run(name, "dividers and lane buffers driven by the VCO", netlist(start, f"{name}.txt"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    data = read_wrdata(sim.path(f"{name}.txt"))
    result = figures(data, sim.vdd)
    with open(sim.path(f"{name}_figures.log"), "w") as log:
        log.write(f"corner {sim.corner} seed {seed or sim.seed}\n")
        log.write(f"div: {cpu:.1f} s ngspice CPU, {time.monotonic() - started:.1f} s wall\n")
        for figure_name, value in result.items():
            log.write(f"{figure_name} = {value:.6g}\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="VCO-driven dividers and lane buffers: quadrature, fb, power")
    parser.add_argument("--corner", help="tt, ss or ff (default: $SIGNOFF_CORNER or tt)")
    parser.add_argument("--seed", type=int, help="mismatch sample for a run by hand")
    parser.add_argument("--write-start", action="store_true",
                        help="run the cold start at the corner and write its column of div_start.csv")
    args = parser.parse_args(argv)
    try:
        if args.write_start:
            start = write_start(args.corner or "tt")
            print(f"div start: {len(start)} nodes written to {START_FILE.name}", file=sys.stderr)
            return 0
        result = run(args.corner, args.seed)
    except (SimulationError, ValueError, FileNotFoundError) as error:
        print(f"div bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
