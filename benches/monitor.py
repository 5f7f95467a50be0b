import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import fit  # noqa: E402
import measure  # noqa: E402
from model.coldlock import read_package  # noqa: E402
from spicerun import Sim, SimulationError, control, figure, instance_line, read_wrdata, subckt_ports  # noqa: E402

PERIOD = 10e-9
PHASES = 4
PAIR = 2                       # pair (2, 1): trim1 against the anchor phase 2, sel = 01
ANCHOR_CODE = 16
CODE_BITS = 5
SKEW = 5e-12

# Monitor gain over 16 integrating cycles at tt, from the block bench of four PFDs and cp4
# (docs/notes/pump-monitor.md, What was run): 0.48 mV/ps.
GAIN_V_PER_S = 0.48e-3 / 1e-12
SIZE_TOLERANCE = 0.30

# SOURCES AND DRIVES
SOURCE_OHMS = 200
EDGE = 40e-12
FIRST_REF = 1e-9
STATIC_OHMS = 1e3
RESET_OHMS = 1.5e3             # sky130_fd_sc_hd__inv_2 pull-down, as the loop bench's PFD resets
RESET_EDGE = 30e-12

# START IN LOCK
VDL_LOCK = {"tt": 0.943, "ss": 1.015, "ff": 0.897}   # DLL lock point, docs/notes/dll-design.md
VCTRL = 0.9                    # filter preset, inside every corner's lock range
BUFFER_DELAY = 0.7e-9          # phase_buf at code 16, 0.67 to 0.84 ns over corners
STEP = 10e-12
SIGN_WAIT = 5e-9               # sign settles 1 to 2 ns after the strobe on its route
# The pump's reference starts within 90 ns at every corner (docs/notes/monitor-gain-reference.md);
# the logic holds mon_rst from reset to the first pass, microseconds, and the deck 100 ns more
# than TRIM_SETTLE_CYCLES.
WARMUP_CYCLES = 10
SETTLED_AHEAD = 0.6e-9         # before the control tap's PFD pulses, 0.3 to 0.45 ns ahead of the strobe

# SKEW INJECTION
# A kit MIM on phase k's tap of each delay line. Its own phase buffer squares the tap's edge
# again, so the skew is the same at any threshold; on a phase buffer's output the same MIM
# slowed the edge, and a 20 ps injection read 12 to 29 ps between 0.3 and 1.5 V. One on the
# slave tap delays f_k (+), one on the master tap delays r_k (-). Both are always there, and
# the injection is the difference of their sizes, so a sample draws the same mismatch for
# every size: they are the deck's last devices.
BASE_LOAD = 2.65e-15           # a 1 um square MIM, the smallest drawn
# Delay of a line tap's rising edge per fF of MIM on it, from the nominal runs
# (docs/notes/monitor-deck.md).
SKEW_PER_FARAD = {"tt": 1.6e-12 / 1e-15, "ss": 2.15e-12 / 1e-15, "ff": 1.2e-12 / 1e-15}
TRIM_LSB = {"tt": 14.6e-12, "ss": 15.9e-12, "ff": 15.9e-12}   # docs/notes/dll-design.md
# The size is read against one trim LSB of the same run, taken as 15 ps at every corner, as
# the logic would know it: the monitor's gain moves -38 % and +41 % from tt to ss and ff, the
# LSB -4 % and +9 % (docs/notes/monitor-gain-pump-delivery.md).
LSB_READ = 15e-12

KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
FLOP = "sky130_fd_sc_hd__dfxtp_1"


def mim_side(farads):
    """Side (um) of a square cap_mim_m3_1 of this value at tt: 2 fF/um^2 on (side + 0.15 um)^2."""
    return float(np.sqrt(farads / 2e-15) - 0.15)


def other(k):
    """The phase that PFD k is compared with, k - 1 (4 for k = 1)."""
    return (k - 2) % PHASES + 1


# SEQUENCE
def trim_events(package=None, warmup=None):
    """Reference edges, counted from the first, at which seq changes the monitor controls.

    T_SETTLE holds rst for TRIM_SETTLE_CYCLES edges, and `warmup` more (WARMUP_CYCLES unless
    given); rst falls at the last, swap rises half way through TRIM_INTEGRATE_CYCLES, strobe
    rises at the end and falls an edge later.
    """
    warmup = WARMUP_CYCLES if warmup is None else warmup
    if int(warmup) != warmup or warmup < 0:
        raise ValueError(f"warm-up of {warmup!r} cycles: need a whole number, 0 or more")
    counts = read_package(package) if package else read_package()
    settle = counts["TRIM_SETTLE_CYCLES"] + int(warmup)
    integrate = counts["TRIM_INTEGRATE_CYCLES"]
    if integrate % 2:
        raise ValueError(f"TRIM_INTEGRATE_CYCLES = {integrate} is odd: the chopper halves differ")
    return {"rst_fall": settle, "swap_rise": settle + integrate // 2, "strobe_rise": settle + integrate,
            "strobe_fall": settle + integrate + 1, "integrate": integrate}


def tap_time(k, edge):
    """Expected rising edge (s) of master tap r_k for reference edge `edge`."""
    return FIRST_REF + edge * PERIOD + k * PERIOD / PHASES + BUFFER_DELAY


def control_tap(k):
    """tapctl retimes the controls on r3 for pairs 1 and 2 and on r1 for pairs 3 and 4."""
    return 3 if k in (1, 2) else 1


def pwl(points, vdd):
    """A PWL of logic levels: [(time, level)], each change taking EDGE."""
    values = [f"0 {vdd * points[0][1]:.4g}"]
    for when, level in points[1:]:
        values.append(f"{when:.6e} {vdd * (1 - level):.4g} {when + EDGE:.6e} {vdd * level:.4g}")
    return "pwl(" + " ".join(values) + ")"


def flop_subckt():
    """The kit's dfxtp_1 standard cell, read from the PDK."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no standard-cell netlist")
    lines, inside = [], False
    for line in path.read_text().splitlines():
        if line.lower().startswith(f".subckt {FLOP} "):
            inside = True
        if inside:
            lines.append(line)
            if line.lower().startswith(".ends"):
                return "\n".join(lines)
    raise ValueError(f"{path}: no complete .subckt {FLOP}")


# DECK
def pfd_releases():
    """Each PFD's reset, released half a period after its first master edge behind an inverter's pull-down."""
    lines = ["* PFD RESETS, released half a period after each PFD's first master edge"]
    for phase in range(1, PHASES + 1):
        release = tap_time(phase, 0) + PERIOD / 2
        lines += [f"vpfd_rst{phase} pfd_rst{phase}_drive 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} "
                  f"{release + RESET_EDGE:.6e} 0)", f"r_pfd_rst{phase} pfd_rst{phase}_drive pfd_rst{phase} {RESET_OHMS:g}"]
    return lines


def control_flops(tap, changes, vdd, supply):
    """The monitor's controls through kit flops on tap_r`tap`; changes maps each pin to [(edge, level)]."""
    lines = ["* MONITOR CONTROLS",
             f"* seq's outputs reach the last tapctl stage a quarter period ahead of tap_r{tap}, which",
             "* clocks them into the monitor through kit flops.", flop_subckt()]
    for pin, steps in changes.items():
        points = [(0, steps[0][1])] + [(tap_time(tap, edge) - PERIOD / PHASES, level) for edge, level in steps[1:]]
        lines += [f"v{pin}_d {pin}_src 0 {pwl(points, vdd)}", f"r{pin}_d {pin}_src {pin}_d {STATIC_OHMS:g}",
                  f"x{pin} tap_r{tap} {pin}_d 0 0 {supply} {supply} {pin} {FLOP}"]
    return lines


def wire_loads(nets):
    """The cw_* lines of ribspur_loop, on the deck's nets of the same names."""
    lines = []
    for line in (HERE.parent / "spice" / "ribspur_loop.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("cw_"):
            continue
        if len(words) != 4 or words[2] != "vss" or words[1] not in nets:
            raise ValueError(f"ribspur_loop: {line.strip()!r} is not a wire load on a net of the deck")
        lines.append(f"{words[0]} {words[1]} 0 {words[3]}")
    if not lines:
        raise ValueError("ribspur_loop: no cw_* wire loads")
    return lines


def monitor_nets(netlist):
    """The monitor's ports on deck nets, by name; (nets, the probe of vmb)."""
    nets = {"vdd": "vdd", "vss": "0", **{f"{side}{k}": f"{side}{k}" for side in ("up", "dn") for k in range(1, 5)},
            "sel1": "mon_sel1", "sel0": "mon_sel0", "swap": "mon_swap", "rst": "mon_rst", "strobe": "mon_strobe",
            "sign": "sign", "vmon": "vmon"}
    ports = subckt_ports(netlist, "monitor")
    if "clk" in ports:
        nets["clk"] = "ref"
    if "vmb" in ports:
        nets["vmb"] = "vmb"
        return nets, "v(vmb)"
    return nets, "v(xmon.vmb)"


def probes(k, vmb):
    j = other(k)
    return ["v(ref)", f"v(r{k})", f"v(f{k})", f"v(r{j})", f"v(f{j})", f"v(up{k})", f"v(dn{k})", f"v(up{j})",
            f"v(dn{j})", "v(vmon)", vmb, "v(mon_rst)", "v(mon_swap)", "v(mon_strobe)", "v(sign)", "v(vdl)"]


def deck(sim, codes, loads, sign_preset, t_stop, out_name, k=PAIR, fb_delay=0.0, warmup=None):
    """The monitor in the loop's wiring, started in lock, driven through one trim pass.

    codes maps each slave phase to its trim code (16 where absent); loads maps "master" and
    "slave" to the MIM (F) on phase k's tap of that line; sign_preset is where the sign latch
    starts; fb_delay (s) moves fb's source against ref's; warmup is the cycles of reset ahead
    of the pass beyond TRIM_SETTLE_CYCLES (WARMUP_CYCLES unless given).
    """
    vdd = sim.vdd
    netlist = sim.netlist
    if not -FIRST_REF / 2 < fb_delay < FIRST_REF / 2:
        raise ValueError(f"fb delay {fb_delay:.3g} s is not within half of the first edge's time")
    if set(loads) != {"master", "slave"} or min(loads.values()) < BASE_LOAD * 0.99:
        raise ValueError(f"loads on the master and slave taps, each at least {BASE_LOAD:.3g} F, got {loads}")
    events = trim_events(warmup=warmup)
    tap = control_tap(k)
    sel = k - 1
    line = {"vdd": "vdd", "vss": "0"}

    def block(label, cell, nets):
        return instance_line(label, netlist, cell, {**line, **nets})

    body = ["* SUPPLY", "vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0"]

    body += ["* REFERENCE AND FEEDBACK, 200 ohm sources with 40 ps edges, fb where the loop locks it"]
    for name, first in (("ref", FIRST_REF), ("fb", FIRST_REF + fb_delay)):
        body += [f"v{name} {name}_src 0 pulse(0 {{vdd}} {first:.6e} {EDGE:.3e} {EDGE:.3e} "
                 f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})", f"r{name} {name}_src {name} {SOURCE_OHMS}"]
    body += ["cw_fb fb 0 40f"]

    body += ["* STATIC CONTROLS THROUGH 1k"]
    static = {"en": 1, "pump_en": 1, "force": 0, "dll_rst": 0, "mon_sel1": sel >> 1, "mon_sel0": sel & 1}
    for phase in range(1, PHASES + 1):
        code = codes.get(phase, ANCHOR_CODE)
        if not 0 <= code < 2 ** CODE_BITS:
            raise ValueError(f"trim code {code} of phase {phase} outside 0 to {2 ** CODE_BITS - 1}")
        static.update({f"t{phase}_{bit}": (code >> bit) & 1 for bit in range(CODE_BITS)})
    body += [f"r_{node} {'hi' if value else 'lo'} {node} {STATIC_OHMS:g}" for node, value in static.items()]

    body += pfd_releases()
    changes = {"mon_rst": [(0, 1), (events["rst_fall"], 0), (events["strobe_fall"], 1)],
               "mon_swap": [(0, 0), (events["swap_rise"], 1), (events["strobe_fall"], 0)],
               "mon_strobe": [(0, 0), (events["strobe_rise"], 1), (events["strobe_fall"], 0)]}
    body += control_flops(tap, changes, vdd, "vdd")

    body += ["* BIAS, with the clock side's mirror inputs as loads",
             block("xbias", "bias", {"en": "en", "vsearch": "vsearch", "ib_cp": "ib_cp", "ib_vco": "ib_vco",
                                     "ib_cml": "ib_cml", "ib_pb": "ib_pb"}),
             "xmb_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58",
             "xcb_vco ib_vco 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
             "xmb_cml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58",
             "cw_ib_vco ib_vco 0 20f", "cw_ib_cml ib_cml 0 20f"]

    body += ["* DELAY LINES ON THE DLL",
             block("xmaster", "vcdl", {"in": "ref", "vdl": "vdl", **{f"p{n}": f"m{n}" for n in range(1, 5)}}),
             block("xslave", "vcdl", {"in": "fb", "vdl": "vdl", **{f"p{n}": f"s{n}" for n in range(1, 5)}}),
             block("xdllpd", "dll_pd", {"ref": "ref", "p4": "m4", "rst": "dll_rst", "vdl": "vdl"}),
             block("xdllpd_dummy", "dll_pd_dummy", {"p4": "s4"})]

    body += ["* PHASE BUFFERS, master at code 16"]
    master = {f"t{bit}": "vdd" if (ANCHOR_CODE >> bit) & 1 else "0" for bit in range(CODE_BITS)}
    for phase in range(1, PHASES + 1):
        body.append(block(f"xpbr{phase}", "phase_buf", {"in": f"m{phase}", "ib": "ib_pb", **master, "out": f"r{phase}"}))
    for phase in range(1, PHASES + 1):
        trim = {f"t{bit}": f"t{phase}_{bit}" for bit in range(CODE_BITS)}
        body.append(block(f"xpbf{phase}", "phase_buf", {"in": f"s{phase}", "ib": "ib_pb", **trim, "out": f"f{phase}"}))

    body += ["* PHASE DETECTORS, LOCK SAMPLERS, PUMP AND FILTER"]
    for phase in range(1, PHASES + 1):
        body.append(block(f"xpfd{phase}", "pfd", {"ref": f"r{phase}", "fb": f"f{phase}", "up": f"up{phase}",
                                                  "upb": f"upb{phase}", "dn": f"dn{phase}", "dnb": f"dnb{phase}",
                                                  "rst": f"pfd_rst{phase}"}))
    pfd_outputs = {f"{side}{n}": f"{side}{n}" for side in ("up", "dn") for n in range(1, 5)}
    body += [block("xlksamp", "lksamp", {**pfd_outputs, **{f"r{n}": f"r{n}" for n in range(1, 5)}, "late": "late"}),
             block("xcp", "cp4", {**{f"upb{n}": f"upb{n}" for n in range(1, 5)}, **{f"dn{n}": f"dn{n}" for n in range(1, 5)},
                                  "ib": "ib_cp", "en": "pump_en", "force": "force", "vsearch": "vsearch",
                                  "out": "cp_out", "vz": "vz"}),
             instance_line("xlpf", netlist, "lpf", {"in": "cp_out", "out": "vctrl", "vz": "vz", "vss": "0"}),
             f"cw_vctrl vctrl 0 {fit.wire_load('cw_vctrl', 'ribspur_top') * 1e15:.0f}f"]

    nets, vmb = monitor_nets(netlist)
    body += ["* MONITOR", instance_line("xmon", netlist, "monitor", nets)]

    body += ["* TAP BUFFERS AND THE LOGIC, AS ON THE TOP LEVEL"]
    for side in ("r", "f"):
        for phase in range(1, PHASES + 1):
            body += [block(f"xtap_{side}{phase}", "tap_buf", {"in": f"{side}{phase}", "out": f"tap_{side}{phase}"}),
                     f"xload_{side}{phase} vdd 0 tap_{side}{phase} logic_load"]
    body += [f".include {HERE / 'logic_load.spice'}",
             "* sign into the logic's synchroniser, its first flop on a tap pin, over 150 um of route",
             f"xsync tap_r1 sign 0 0 vdd vdd sync1 {FLOP}", "cw_sign sign 0 30f"]

    loop_nets = {"ref", "vdl", "cp_out", *[f"{side}{n}" for side in ("r", "f", "upb", "dn", "up") for n in range(1, 5)]}
    body += ["* WIRE LOADS OF THE LOOP", *wire_loads(loop_nets)]

    body += injection_lines(loads, k)

    ic = start_presets(VDL_LOCK[sim.corner], vdd)
    ic.update({"mon_rst": vdd, "mon_swap": 0.0, "mon_strobe": 0.0, "sign": vdd * sign_preset})
    saved = probes(k, vmb)
    body += [".ic " + " ".join(f"v({node})={value:.6f}" for node, value in ic.items()),
             f".save {' '.join(saved)}",
             control(f"tran 5p {t_stop:.6e} 0 {STEP:.3e}", f"wrdata {out_name} {' '.join(saved)}", "rusage all")]
    return "\n".join(body), vmb


def start_presets(vdl, vdd):
    """Filter and DLL presets as the loop bench's loop_ic sets them, with no filter offset.

    The DLL detector starts with its tap flop set, as if the last tap's edge for a reference
    edge before t = 0 had just come, so that it pairs each tap edge with the next reference
    edge as it does at lock.
    """
    return {"vctrl": VCTRL, "cp_out": VCTRL, "xlpf.rz": VCTRL, "vz": VCTRL, "vdl": vdl,
            "xdllpd.yd": 0.0, "xdllpd.xd": vdd, "xdllpd.dn": vdd}


def strobe_time(events=None, warmup=None):
    """Expected strobe edge (s) at the monitor, for the run's stop time."""
    events = events or trim_events(warmup=warmup)
    return tap_time(control_tap(PAIR), events["strobe_rise"])


# READING
def _waveform(data, name):
    if name not in data:
        raise ValueError(f"{name}: not in the run's data")
    return np.asarray(data[name], dtype=float)


def integration_window(t, rst, strobe, vdd, cycles, period=PERIOD):
    """(start, stop) of the integration at the monitor's pins: rst's last fall before strobe
    rises, and that rise.

    strobe must start low and rise once, and the span must be `cycles` periods, as the logic
    makes it. The kit flops power up in either state until the first tap edge, so rst can
    fall once before it is set.
    """
    if strobe[0] > 0.5 * vdd:
        raise ValueError("strobe is high at the start")
    rises = measure.crossings(t, strobe, 0.5 * vdd, "rise")
    if rises.size != 1:
        raise ValueError(f"strobe rises {rises.size} times, the logic strobes once")
    stop = float(rises[0])
    falls = measure.crossings(t, rst, 0.5 * vdd, "fall")
    falls = falls[falls < stop]
    if falls.size == 0:
        raise ValueError("rst never falls before the strobe")
    start = float(falls[-1])
    if abs((stop - start) / period - cycles) > 0.1:
        raise ValueError(f"integration of {(stop - start) / period:.2f} periods, the logic makes {cycles}")
    return start, stop


def tap_delays(t, master, slave, vdd, start, stop, period=PERIOD):
    """Slave minus master rising edge (s) for each master edge in start..stop."""
    master_edges = measure.crossings(t, master, 0.5 * vdd, "rise")
    master_edges = master_edges[(master_edges >= start) & (master_edges <= stop)]
    if master_edges.size == 0:
        raise ValueError(f"no master edge within {start:.4g} to {stop:.4g} s")
    slave_edges = measure.crossings(t, slave, 0.5 * vdd, "rise")
    times, delays = measure.pair_skews(master_edges, slave_edges, period)
    if times.size != master_edges.size or np.any(np.abs(delays) > period / PHASES):
        raise ValueError("a slave tap has no edge within a quarter period of its master tap")
    return delays


def pair_skew(t, taps, vdd, start, stop, period=PERIOD):
    """Skew (s) of pair (k, k - 1) from the taps: mean of (f_k - r_k) - (f_j - r_j) over the window.

    taps is (r_k, f_k, r_j, f_j); positive when f_k is late against f_j, which the monitor
    reads as PFD k's extra up.
    """
    r_k, f_k, r_j, f_j = taps
    late_k = tap_delays(t, r_k, f_k, vdd, start, stop, period)
    late_j = tap_delays(t, r_j, f_j, vdd, start, stop, period)
    if late_k.size != late_j.size:
        raise ValueError(f"{late_k.size} edges of phase k against {late_j.size} of phase k - 1 in the window")
    return float(late_k.mean() - late_j.mean())


def slave_lead(t, taps, vdd, start, stop, period=PERIOD):
    """Mean of f_j - r_j (s) over every phase j; taps is [(r_j, f_j)], negative when the slave side leads."""
    if not taps:
        raise ValueError("no taps to read the slave side's lead from")
    delays = [tap_delays(t, r_j, f_j, vdd, start, stop, period) for r_j, f_j in taps]
    if len({d.size for d in delays}) != 1:
        raise ValueError("the phases have unequal edge counts in the window")
    return float(np.mean([d.mean() for d in delays]))


def pulse_skew(t, pulses, vdd, start, stop, period=PERIOD):
    """The same skew (s) from the PFD outputs: (up_k - dn_k) - (up_j - dn_j) high time a period."""
    up_k, dn_k, up_j, dn_j = (measure.high_time(t, v, 0.5 * vdd, start, stop) for v in pulses)
    return ((up_k - dn_k) - (up_j - dn_j)) / round((stop - start) / period)


def monitor_reading(t, vmon, vmb, strobe, vdd, gain=GAIN_V_PER_S):
    """(vmon - vmb) (V) where strobe first rises through 10 % of VDD, and the size (s) it reports."""
    if not gain > 0:
        raise ValueError(f"gain must be positive, got {gain!r}")
    rises = measure.crossings(t, strobe, 0.1 * vdd, "rise")
    if rises.size == 0:
        raise ValueError("strobe never rises")
    t, vmon = measure._series(t, vmon, ("t", "vmon"))
    _, vmb = measure._series(t, vmb, ("t", "vmb"))
    difference = float(np.interp(rises[0], t, vmon - vmb))
    return difference, difference / gain


def settled_difference(t, vmon, vmb, strobe, vdd, ahead=SETTLED_AHEAD):
    """(vmon - vmb) (V) `ahead` (s) before strobe first rises through 10 % of VDD, ahead of the
    reset pulse of the PFD whose tap clocks the controls."""
    rises = measure.crossings(t, strobe, 0.1 * vdd, "rise")
    if rises.size == 0:
        raise ValueError("strobe never rises")
    t, vmon = measure._series(t, vmon, ("t", "vmon"))
    _, vmb = measure._series(t, vmb, ("t", "vmb"))
    at = rises[0] - ahead
    if at < t[0]:
        raise ValueError(f"strobe at {rises[0]:.4g} s leaves no time {ahead:.3g} s before it")
    return float(np.interp(at, t, vmon - vmb))


def sign_level(t, sign, vdd, at):
    """The sign output (0 or 1) at time `at`; a level within 10 % of neither rail fails."""
    t, sign = measure._series(t, sign, ("t", "sign"))
    if not t[0] <= at <= t[-1]:
        raise ValueError(f"sign read at {at:.4g} s, outside the run")
    level = float(np.interp(at, t, sign))
    if level < 0.1 * vdd:
        return 0
    if level > 0.9 * vdd:
        return 1
    raise ValueError(f"sign at {level:.3f} V is not a logic level")


def judge(skew, sign, size, tolerance=SIZE_TOLERANCE):
    """(right sign, size error as a share of the skew, size within tolerance)."""
    if not np.isfinite(skew) or skew == 0:
        raise ValueError(f"no skew to judge against: {skew!r}")
    if sign not in (0, 1):
        raise ValueError(f"sign must be 0 or 1, got {sign!r}")
    error = (size - skew) / skew
    return (sign == 1) == (skew > 0), float(error), bool(abs(error) <= tolerance)


def read_case(data, vdd, vmb, k=PAIR, cycles=None, sign="v(sign)", pfd=""):
    """Skew from the taps and the PFDs, the monitor's difference, size and sign, and the verdicts.

    vmb and sign name their probes; pfd is the instance prefix of the PFD outputs' probes.
    """
    cycles = cycles or trim_events()["integrate"]
    j = other(k)
    t = _waveform(data, "time")
    get = lambda name: _waveform(data, name)  # noqa: E731
    start, stop = integration_window(t, get("v(mon_rst)"), get("v(mon_strobe)"), vdd, cycles)
    taps = [get(f"v({name})") for name in (f"r{k}", f"f{k}", f"r{j}", f"f{j}")]
    skew = pair_skew(t, taps, vdd, start, stop)
    pulses = pulse_skew(t, [get(f"v({pfd}{name})") for name in (f"up{k}", f"dn{k}", f"up{j}", f"dn{j}")],
                        vdd, start, stop)
    difference, size = monitor_reading(t, get("v(vmon)"), get(vmb), get("v(mon_strobe)"), vdd)
    settled = settled_difference(t, get("v(vmon)"), get(vmb), get("v(mon_strobe)"), vdd)
    sign = sign_level(t, get(sign), vdd, t[-1])
    right, error, within = judge(skew, sign, size)
    right_pulses, error_pulses, within_pulses = judge(pulses, sign, size)
    return {"skew_ps": skew * 1e12, "pulse_skew_ps": pulses * 1e12, "vdiff_mv": difference * 1e3,
            "vdiff_settled_mv": settled * 1e3, "size_ps": size * 1e12, "sign": sign, "right_sign": int(right),
            "size_error_pct": 100 * error, "size_within": int(within), "right_sign_pulses": int(right_pulses),
            "size_error_pulses_pct": 100 * error_pulses, "size_within_pulses": int(within_pulses)}


# RUNS
def injection(target, residual, corner):
    """MIMs (F) on phase k's master and slave taps that move a pair skew of `residual` (s) to `target` (s)."""
    extra = (target - residual) / SKEW_PER_FARAD[corner]
    return {"master": BASE_LOAD + max(-extra, 0.0), "slave": BASE_LOAD + max(extra, 0.0)}


def injection_lines(loads, k=PAIR, prefix=""):
    """The MIMs of `loads` on phase k's master and slave line taps, below instance `prefix`."""
    lines = ["* SKEW INJECTION, the deck's last devices"]
    for line, tap in (("master", f"m{k}"), ("slave", f"s{k}")):
        side = mim_side(loads[line])
        lines.append(f"xinj_{line} {prefix}{tap} 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}")
    return lines


def run_case(sim, name, codes, loads, expected_sign, fb_delay=0.0, warmup=None):
    """One trim pass with these codes and loads; the sign latch starts opposite the expected sign."""
    out = sim.path(f"{name}.txt")
    out.unlink(missing_ok=True)
    t_stop = strobe_time(warmup=warmup) + SIGN_WAIT
    body, vmb = deck(sim, codes, loads, 1 - expected_sign, t_stop, out.name, fb_delay=fb_delay, warmup=warmup)
    sim.run(name, "monitor in the loop's wiring, one trim pass", body)
    return read_case(read_wrdata(out), sim.vdd, vmb)


def read_taps(sim, name, codes, k=PAIR, warmup=None):
    """(pair skew at the taps, at the PFDs' outputs, slave lead) in s with base loads on both taps,
    ref and fb in step and the monitor held in reset, over cycles 2 to 4."""
    out = sim.path(f"{name}.txt")
    out.unlink(missing_ok=True)
    t_stop = tap_time(k, 4) + 1e-9
    body, vmb = deck(sim, codes, {"master": BASE_LOAD, "slave": BASE_LOAD}, 0, t_stop, out.name, warmup=warmup)
    taps = [f"v({side}{n})" for n in range(1, PHASES + 1) for side in ("r", "f")
            if f"v({side}{n})" not in probes(k, vmb)]
    body = body.replace(f"wrdata {out.name} ", f"wrdata {out.name} {' '.join(taps)} ")
    body = re.sub(r"^\.save ", f".save {' '.join(taps)} ", body, flags=re.MULTILINE)
    sim.run(name, "monitor in the loop's wiring, taps only", body)
    data = read_wrdata(out)
    t = _waveform(data, "time")
    j = other(k)
    start = tap_time(k, 2) - PERIOD / 2
    taps = [_waveform(data, f"v({tap})") for tap in (f"r{k}", f"f{k}", f"r{j}", f"f{j}")]
    pulses = [_waveform(data, f"v({node})") for node in (f"up{k}", f"dn{k}", f"up{j}", f"dn{j}")]
    whole = (tap_time(1, 2) - PERIOD / 8, tap_time(1, 4) - PERIOD / 8)    # two edges of every phase
    lead = slave_lead(t, [(_waveform(data, f"v(r{n})"), _waveform(data, f"v(f{n})")) for n in range(1, PHASES + 1)],
                      sim.vdd, *whole)
    return pair_skew(t, taps, sim.vdd, start, t_stop), pulse_skew(t, pulses, sim.vdd, start, t_stop), lead


def calibrate(sim, name, codes, k=PAIR, warmup=None):
    """Pair skew (s) at the taps and at the PFDs' outputs, base loads on both taps, monitor in reset."""
    return read_taps(sim, name, codes, k, warmup)[:2]


def run_pair(sim, codes=None, residual=0.0, jobs=3, k=PAIR, warmup=None):
    """The +5 ps, -5 ps and one-LSB cases, `jobs` runs at once; {"plus": ..., "minus": ..., "lsb": ..., "fb_delay_ps": ...}.

    In the loop the pump holds the mean of f_j - r_j over the four PFDs near zero, but sources
    in step put the slave taps 35 ps ahead at tt (ref and fb carry different loads). Every PFD
    then pulses dn about 60 ps longer than up, which the monitor does not fully reject, so a
    short run first reads that lead with these codes and fb's source is moved to take it out.
    `residual` (s) is the pair's skew with base loads, which the MIMs take out; None takes the
    skew at the PFDs' outputs that the short run reads with these codes. The LSB case takes
    phase k's code one step up with the residual taken out by the MIMs;
    size_by_lsb sizes the plus and minus cases by the gain it reads.
    """
    codes = codes or {}
    _, pulses, lead = read_taps(sim, "monitor_taps", codes, warmup=warmup)
    if residual is None:
        residual = pulses
    step_up = {**codes, k: codes.get(k, ANCHOR_CODE) + 1}
    cases = {"plus": (codes, SKEW), "minus": (codes, -SKEW), "lsb": (step_up, 0.0)}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {case: pool.submit(run_case, sim, f"monitor_{case}", case_codes,
                                     injection(target, residual, sim.corner), int(case != "minus"), -lead, warmup=warmup)
                   for case, (case_codes, target) in cases.items()}
    results = {case: future.result() for case, future in futures.items()}
    return {**results, "fb_delay_ps": -lead * 1e12, "residual_ps": residual * 1e12}


def size_by_lsb(results):
    """The pair's results with the plus and minus cases sized by the gain that the LSB case reads."""
    gain = lsb_gain(results["lsb"])
    sized_cases = {case: {**results[case], **sized(results[case], gain)} for case in ("plus", "minus")}
    return {**results, **sized_cases, "lsb_gain_mv_per_ps": gain * 1e-9}


def lsb_gain(lsb, step=LSB_READ):
    """Gain (V/s) that the LSB case reads: its vmon - vmb over one trim LSB taken as `step`."""
    if not step > 0:
        raise ValueError(f"LSB must be positive, got {step!r}")
    difference = lsb["vdiff_mv"] * 1e-3
    if not difference > 0:
        raise ValueError(f"one trim LSB up read {lsb['vdiff_mv']:.3f} mV: no gain to size by")
    return difference / step


def sized(case, gain):
    """Size and verdicts of a case at `gain` (V/s); the size at the tt design gain is kept beside it."""
    size = case["vdiff_mv"] * 1e-3 / gain
    _, error, within = judge(case["skew_ps"] * 1e-12, case["sign"], size)
    _, error_pulses, within_pulses = judge(case["pulse_skew_ps"] * 1e-12, case["sign"], size)
    return {"size_design_gain_ps": case["size_ps"], "size_error_design_gain_pct": case["size_error_pct"],
            "size_ps": size * 1e12, "size_error_pct": 100 * error, "size_within": int(within),
            "size_error_pulses_pct": 100 * error_pulses, "size_within_pulses": int(within_pulses)}


def measured_gain(results):
    """Gain (V/s) between the two cases: difference of vmon - vmb over difference of skew."""
    plus, minus = results["plus"], results["minus"]
    span = plus["skew_ps"] - minus["skew_ps"]
    if span <= 0:
        raise ValueError(f"the plus case's skew {plus['skew_ps']:.3f} ps is not above the minus case's")
    return (plus["vdiff_mv"] - minus["vdiff_mv"]) * 1e-3 / (span * 1e-12)


def report(results):
    for case in ("plus", "minus", "lsb"):
        for name, value in results[case].items():
            figure(f"{case}_{name}", value)
    figure("fb_delay_ps", results["fb_delay_ps"])
    figure("residual_ps", results["residual_ps"])
    figure("lsb_gain_mv_per_ps", results["lsb_gain_mv_per_ps"])
    figure("gain_mv_per_ps", GAIN_V_PER_S * 1e-9)
    figure("measured_gain_mv_per_ps", measured_gain(results) * 1e-9)


def main(argv=None):
    parser = argparse.ArgumentParser(description="monitor deck: +5 and -5 ps on one slave phase")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=("tt", "ss", "ff"))
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, one thread each")
    parser.add_argument("--warmup-cycles", type=int, default=WARMUP_CYCLES,
                        help="reference cycles of reset ahead of the pass, beyond TRIM_SETTLE_CYCLES")
    args = parser.parse_args(argv)
    sim = Sim("monitor", args.corner)
    try:
        results = size_by_lsb(run_pair(sim, jobs=args.jobs, warmup=args.warmup_cycles))
        report(results)
    except (SimulationError, ValueError, FileNotFoundError) as error:
        print(f"monitor deck failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
