import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import corners  # noqa: E402
import measure  # noqa: E402
from spicerun import Sim, SimulationError, control, figure, read_wrdata  # noqa: E402

BAND = 8                       # mid-band code, b3 high
VCTRL = 0.9                    # mid-range control voltage
T_STOP = 26e-9
T_SETTLE = 12e-9               # lanes judged from here on
STEP = 5e-12                   # 60 steps a VCO cycle; 2 ps moves quad_error_deg by under 0.001 deg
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
    """Port names of ribspur_clock, read from its .subckt line and continuations."""
    text = Path(path).read_text().splitlines()
    for index, line in enumerate(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == "ribspur_clock":
            ports = words[2:]
            for more in text[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            unknown = [port for port in ports if port not in TOP_NETS]
            if unknown or len(ports) != len(TOP_NETS):
                raise ValueError(f"{path}: ports {ports} do not match the bench's nets {list(TOP_NETS)}")
            return ports
    raise ValueError(f"{path}: no .subckt ribspur_clock line")


# DECK
def netlist(out="div.txt", t_stop=T_STOP, step=STEP):
    """The bench around the cells: supplies, bias, VCO at a fixed code and vctrl, loads."""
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
        "* The tank and the divider start from a small kick; a real one starts from noise. The",
        "* divider outputs start near their running mean, so the lane buffers' coupling",
        "* capacitors start charged close to where they settle.",
        ".ic v(xclk.outp)=1.1 v(xclk.outn)=0.7 v(xclk.ip)={vdd-0.32} v(xclk.in)={vdd-0.34}"
        " v(xclk.qp)={vdd-0.33} v(xclk.qn)={vdd-0.33}",
        "* Every stage low, so the first lane edge ripples through to a rising fb.",
        ".ic " + " ".join(f"v(xclk.xdiv16.q{k})=0" for k in range(1, 5)),
        "",
        control(f"tran {step:g} {t_stop:g} 0 {step:g}",
                f"wrdata {out} " + " ".join(PROBES)),
    ]
    return "\n".join(lines)


# FIGURES
def figures(data, vdd, t_from=T_SETTLE):
    """quad_error_deg, the divider's own quadrature, lane delays (ps), fb_mhz and powers (mW)."""
    for name in ["time"] + PROBES:
        if name not in data:
            raise ValueError(f"missing column {name}")
    t = data["time"]
    t_end = t[-1]
    edges = [measure.crossings(t, data[f"v(lane_{lane})"], vdd / 2, "rise") for lane in LANES]
    crossings = [measure.crossings(t, data[f"v(xclk.{plus})"] - data[f"v(xclk.{minus})"], 0.0, "rise")
                 for plus, minus in (LANE_INPUTS[lane] for lane in LANES)]
    result = {"quad_error_deg": measure.quad_error_deg(*edges, t_from=t_from),
              "div_quad_error_deg": measure.quad_error_deg(*crossings, t_from=t_from)}
    for lane, lane_edges, cause in zip(LANES, edges, crossings):
        result[f"lane_delay_{lane}_ps"] = 1e12 * measure.mean_delay(cause, lane_edges, t_from)
    result["fb_mhz"] = measure.frequency(t, data["v(fb)"], vdd / 2) / 1e6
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
    started = time.monotonic()
    sim.run(name, "dividers and lane buffers driven by the VCO", netlist(f"{name}.txt"))
    data = read_wrdata(sim.path(f"{name}.txt"))
    result = figures(data, sim.vdd)
    with open(sim.path(f"{name}_figures.log"), "w") as log:
        log.write(f"corner {sim.corner} seed {seed or sim.seed} run {time.monotonic() - started:.0f} s\n")
        for figure_name, value in result.items():
            log.write(f"{figure_name} = {value:.6g}\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="VCO-driven dividers and lane buffers: quadrature, fb, power")
    parser.add_argument("--corner", help="tt, ss or ff (default: $SIGNOFF_CORNER or tt)")
    parser.add_argument("--seed", type=int, help="mismatch sample for a run by hand")
    args = parser.parse_args(argv)
    try:
        result = run(args.corner, args.seed)
    except (SimulationError, ValueError, FileNotFoundError) as error:
        print(f"div bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
