"""Layout of cp4, the four-input charge pump, drawn from the sizes in spice/cp4.spice."""
import argparse
import os
import re
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "met3_label": (70, 5), "met3_pin": (70, 16), "met2_label": (69, 5),
}

# DEVICE RULES (um)
SD = 0.29          # source/drain length: licon 0.17 with 0.06 to each gate
CONTACT = 0.17     # licon and mcon
STRIP = 0.29       # met1 over a source/drain column
UNIT_GAP = 0.9     # diffusion to diffusion between units; room for the next unit's gate stub
BAR_LOW = 0.155    # diffusion top to the gate bar's poly
BAR_CONTACT = 0.235  # diffusion top to the gate contacts, 0.235 from P-diffusion
BAR_TOP = 0.485    # diffusion top to the gate bar's top
ENDCAP = 0.13
IMPLANT = 0.125
TAP_WIDTH = 0.5
TAP_PITCH = 22.0   # a tap column at least this often along a row, for 15 um from any diffusion

# ROUTING (um)
TRACK = 0.4
POWER_TRACK = 0.8
TRACK_SPACE = 0.3
ROW_TO_TRACK = 0.4
SPINE = 0.4
POWER_SPINE = 2.0
SPINE_SPACE = 0.4
JUMPER_PITCH = 0.7
LINE_SPACE = 0.6   # either side of a PFD line, on the spine and in the channels
POWER = ("vdd", "vss")
WIDE = ("vdd", "vss", "out")
PULSED = ("upb1", "upb2", "upb3", "upb4", "dn1", "dn2", "dn3", "dn4")
SHIELD = "shield"
SHIELD_SPINE = 1.0  # met3 between two PFD lines; 0.4 um let 3.5 to 5 fF through from one to the next
SHIELD_TRACK = 0.6

# PLACEMENT
# Rows from the bottom up. An "up" row has its sources below and drains and gates above; a
# "down" row is mirrored. Each entry of an order takes the next unit of that device, so the
# branch orders are common-centroid and the bias legs sit among the branches.
BRANCHES = ("1", "2", "3", "4")


def centroid(prefix, middle, repeats=1):
    """Branch units as 1 2 3 4 [middle] 4 3 2 1, repeated."""
    order = []
    for _ in range(repeats):
        order += [prefix + b for b in BRANCHES] + list(middle) + [prefix + b for b in reversed(BRANCHES)]
    return order


ROWS = [
    # force amplifier loads, two rows in ABBA order; the bias resistor beside them
    {"name": "force_n_low", "kind": "n", "dir": "up", "unit": 6,
     "order": ["xfna", "xfnb", "tap", "xfnb", "xfna"]},
    {"name": "force_n_high", "kind": "n", "dir": "down", "unit": 6,
     "order": ["xfnb", "xfna", "tap", "xfna", "xfnb", "xrn"]},
    # switches
    {"name": "n_switch", "kind": "n", "dir": "up", "unit": 5,
     "order": ["xtfn"] + centroid("xnw", ["xnwa", "xnwb"]) + ["tap", "xnwc"] + centroid("xnw", ["xnwb", "xnwa"])},
    # sources, and the force gate to vz
    {"name": "n_source", "kind": "n", "dir": "up", "unit": 5,
     "order": ["xhd1", "xhd2", "xhd3", "xhd4", "xtzn"] + centroid("xns", ["xnsa", "tap", "xnsc", "xnsb"])},
    # cascodes
    {"name": "n_cascode", "kind": "n", "dir": "up", "unit": 5,
     "order": ["xienn", "xifn", "xdu1", "xdu2", "xdu3", "xdu4"] + centroid("xnc", ["xnca", "tap", "xncc", "xncb"])},
    {"name": "p_cascode", "kind": "p", "dir": "down", "unit": 5,
     "order": centroid("xpc", ["xpcb", "tap", "xpk"])},
    {"name": "p_source", "kind": "p", "dir": "down", "unit": 5,
     "order": ["xfst", "xfst"] + centroid("xps", ["xpsb", "tap"]) + ["xfst", "xfst"]},
    {"name": "p_switch", "kind": "p", "dir": "down", "unit": 5,
     "order": ["xienp", "xifp", "xhu1", "xhu2", "xhu3", "xhu4", "xdd1", "xdd2", "xdd3", "xdd4", "xfsw", "xfsw"]
     + centroid("xpw", ["xpwb", "tap"]) + ["xfsw", "xfsw", "xtfp", "xtzp"]},
    # force pair, low-Vt, ABBA ABBA
    {"name": "force_p", "kind": "p", "dir": "down", "unit": 6,
     "order": ["xfia", "xfib", "xfib", "xfia", "tap", "xfib", "xfia", "xfia", "xfib"]},
]

# Wide single devices drawn as fingers of this width (LVS merges the parallel fingers).
FINGER_WIDTH = {"xtzn": 4.0, "xtzp": 4.0}

# Decoupling MIMs, two columns over the rows, each over the region of its bottom plate's supply:
# (device, column, "low" or "high" end of that region).
MIMS = [("xcdn1", 0, "low"), ("xcdn2", 1, "low"), ("xcdi", 0, "high"),
        ("xcdc", 0, "low"), ("xcdp1", 0, "high"), ("xcdp2", 1, "high")]
MIM_GAP = 3.0
MIM_MARGIN = 1.2   # bottom plate beyond the capm on the left, for its vias to the tracks below


def snap(value):
    return round(value / GRID) * GRID


# NETLIST
def read_schematic(path):
    """Ports and devices of the cp4 subcircuit: {name: {"model", "nets", "w", "l", "m"}}."""
    devices, ports = {}, None
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        if not words[0].lower().startswith("x"):
            continue
        params = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        model = next(w for w in words if w.startswith("sky130_fd_pr__"))
        nets = words[1:words.index(model)]
        devices[words[0].lower()] = {
            "model": model, "nets": nets, "w": float(params.get("w", 0)), "l": float(params.get("l", 0)),
            "m": int(params.get("m", 1))}
    if ports is None:
        raise ValueError(f"{path}: no .subckt line")
    return ports, devices


# SHAPES
class Canvas:
    """Boxes per layer in um, drawn through the current row's mirror."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cp4")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.base, self.mirror = 0.0, False

    def at(self, base, mirror):
        self.base, self.mirror = base, mirror

    def y(self, local):
        return self.base - local if self.mirror else self.base + local

    def box(self, layer, x0, y0, x1, y1, local=True):
        if local:
            y0, y1 = self.y(y0), self.y(y1)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def contacts(self, layer, x0, y0, x1, y1, size, space, local=True):
        """An array of square cuts centred in the box."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        cx0 = (x0 + x1) / 2 - (nx - 1) * pitch / 2
        cy0 = (y0 + y1) / 2 - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = cx0 + i * pitch, cy0 + j * pitch
                self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2, local)


# UNITS
class Unit:
    """One island of diffusion with its fingers, or a tap column or the resistor, in row coordinates."""

    def __init__(self, device, name, fingers, width, length, nets):
        self.device, self.name, self.fingers = device, name, fingers
        self.width, self.length, self.nets = width, length, nets
        self.x = 0.0
        # (x, net, side, y_start): side "s" lands below the row (local), "d" above
        self.terminals = []

    @property
    def span(self):
        if self.name == "tap":
            return TAP_WIDTH
        if self.name == "res":
            return 0.69
        return self.fingers * self.length + (self.fingers + 1) * SD

    @property
    def height(self):
        if self.name == "res":
            return 7.66
        return self.width + (0 if self.name == "tap" else BAR_TOP + 0.02)


def mos_unit(canvas, unit, kind, lvt):
    """Fingers along x, sources and drains on met1 columns, gates tied by a poly bar above."""
    x0, w, l, nf = unit.x, unit.width, unit.length, unit.fingers
    drain, gate, source = unit.nets
    span = unit.span
    canvas.box("diff", x0, 0, x0 + span, w)
    canvas.box("nsdm" if kind == "n" else "psdm", x0 - IMPLANT, -IMPLANT, x0 + span + IMPLANT, w + IMPLANT)

    # gates and their bar
    bar_y0, bar_y1 = w + BAR_LOW, w + BAR_TOP
    for i in range(nf):
        gx = x0 + SD + i * (l + SD)
        canvas.box("poly", gx, -ENDCAP, gx + l, bar_y1)
    first = x0 + SD + l / 2
    last = x0 + SD + (nf - 1) * (l + SD) + l / 2
    canvas.box("poly", first - CONTACT / 2 - 0.05, bar_y0, last + CONTACT / 2 + 0.05, bar_y1)
    cy0 = w + BAR_CONTACT
    for i in range(nf):
        cx = x0 + SD + i * (l + SD) + l / 2
        canvas.box("licon", cx - CONTACT / 2, cy0, cx + CONTACT / 2, cy0 + CONTACT)
    canvas.box("npc", first - CONTACT / 2 - 0.1, w + 0.09, last + CONTACT / 2 + 0.1, cy0 + CONTACT + 0.1)
    if lvt:
        canvas.box("lvtn", x0 + SD - 0.18, -ENDCAP - 0.18, x0 + span - SD + 0.18, w + 0.18)

    # gate stub left of the unit, up to the gate's track
    stub = x0 - 0.43
    canvas.box("li", stub - 0.145, cy0, last + CONTACT / 2 + 0.08, cy0 + CONTACT)
    canvas.box("mcon", stub - CONTACT / 2, cy0, stub + CONTACT / 2, cy0 + CONTACT)
    unit.terminals.append((stub, gate, "d", cy0 - 0.06))

    # source and drain columns
    count = max(1, int((w - 0.16 - CONTACT) / 0.34 + 1e-6) + 1)
    lo = w / 2 - ((count - 1) * 0.34 + CONTACT) / 2
    for j in range(nf + 1):
        cx = x0 + SD / 2 + j * (l + SD)
        for k in range(count):
            canvas.box("licon", cx - CONTACT / 2, lo + k * 0.34, cx + CONTACT / 2, lo + k * 0.34 + CONTACT)
        mcount = max(1, int((w - 0.16 - CONTACT) / 0.36 + 1e-6) + 1)
        mlo = w / 2 - ((mcount - 1) * 0.36 + CONTACT) / 2
        canvas.box("li", cx - CONTACT / 2, min(lo, mlo) - 0.08, cx + CONTACT / 2, w - min(lo, mlo) + 0.08)
        for k in range(mcount):
            canvas.box("mcon", cx - CONTACT / 2, mlo + k * 0.36, cx + CONTACT / 2, mlo + k * 0.36 + CONTACT)
        if j % 2 == 0:
            unit.terminals.append((cx, source, "s", mlo + (mcount - 1) * 0.36 + CONTACT + 0.06))
        else:
            unit.terminals.append((cx, drain, "d", mlo - 0.06))


def tap_unit(canvas, unit, kind):
    """A column of substrate or well contacts, tied to the row's supply track below."""
    x0, h = unit.x, unit.width
    canvas.box("tap", x0, 0, x0 + TAP_WIDTH, h)
    canvas.box("psdm" if kind == "n" else "nsdm", x0 - IMPLANT, -IMPLANT, x0 + TAP_WIDTH + IMPLANT, h + IMPLANT)
    cx = x0 + TAP_WIDTH / 2
    canvas.contacts("licon", cx - 0.085, 0.12, cx + 0.085, h - 0.12, CONTACT, 0.17)
    canvas.box("li", cx - 0.085, 0.04, cx + 0.085, h - 0.04)
    canvas.contacts("mcon", cx - 0.085, 0.12, cx + 0.085, h - 0.12, CONTACT, 0.19)
    unit.terminals.append((cx, unit.nets[0], "s", h - 0.06))


def resistor_unit(canvas, unit):
    """res_high_po_0p69 along y: the first net on the lower head, the second on the upper head."""
    x0, half = unit.x, unit.length / 2
    cx, mid = x0 + 0.345, half + 2.45
    head = 2.08  # a 2.0 um contact slot and its 0.08 poly end
    canvas.box("poly", x0, mid - half - head, x0 + 0.69, mid + half + head)
    canvas.box("polyres", x0, mid - half, x0 + 0.69, mid + half)
    canvas.box("rpm", x0 - 0.29, mid - half - head - 0.2, x0 + 0.98, mid + half + head + 0.2)
    canvas.box("psdm", x0 - 0.11, mid - half - head - 0.11, x0 + 0.8, mid + half + head + 0.11)
    canvas.box("npc", x0 - 0.095, mid - half - head - 0.095, x0 + 0.785, mid + half + head + 0.095)
    for sign in (-1, 1):
        inner, outer = mid + sign * half, mid + sign * (half + head)
        lo, hi = sorted((inner, outer))
        slot_lo, slot_hi = (lo + 0.08, hi) if sign < 0 else (lo, hi - 0.08)
        canvas.box("licon", cx - 0.095, slot_lo, cx + 0.095, slot_hi)
        li_lo, li_hi = (lo, hi + 0.08) if sign < 0 else (lo - 0.08, hi)
        canvas.box("li", x0, li_lo, x0 + 0.69, li_hi)
        canvas.contacts("mcon", x0 + 0.01, slot_lo, x0 + 0.68, slot_hi, CONTACT, 0.19)
        canvas.box("met1", x0 + 0.05, slot_lo - 0.055, x0 + 0.64, slot_hi + 0.055)
    unit.terminals.append((cx, unit.nets[0], "s", mid - half - 0.2))
    unit.terminals.append((cx, unit.nets[1], "d", mid + half + 0.2))


# ROWS
def build_rows(devices):
    """Units of every row with their x in the block, from the row orders."""
    left = {name: dev["m"] * round(dev["w"] / FINGER_WIDTH.get(name, dev["w"])) for name, dev in devices.items()
            if dev["model"].startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet"))}
    rows = []
    for spec in ROWS:
        power = "vss" if spec["kind"] == "n" else "vdd"
        units = []
        for name in spec["order"]:
            if name == "tap":
                units.append(Unit(None, "tap", 0, 0.0, 0.0, [power]))
                continue
            dev = devices[name]
            if "res_high_po" in dev["model"]:
                units.append(Unit(name, "res", 1, 0.69, dev["l"], dev["nets"][:2]))
                continue
            if left[name] <= 0:
                raise ValueError(f"{spec['name']}: {name} has no fingers left")
            fingers = left[name] if dev["m"] == 1 else min(spec["unit"], left[name])
            left[name] -= fingers
            d, g, s, b = dev["nets"]
            if b != power:
                raise ValueError(f"{name}: body {b} is not the row's {power}")
            width = FINGER_WIDTH.get(name, dev["w"])
            units.append(Unit(name, dev["model"], fingers, width, dev["l"], [d, g, s]))
        units = with_taps(units, power)
        band = max(u.height for u in units if u.name != "tap")
        for u in units:
            if u.name == "tap":
                u.width = band - BAR_TOP
        rows.append({**spec, "units": units, "band": band})
    missing = {name: n for name, n in left.items() if n}
    if missing:
        raise ValueError(f"fingers not placed: {missing}")
    return rows


def with_taps(units, power):
    """The units with a tap column added wherever the last one is TAP_PITCH behind."""
    out, run = [], 0.0
    for u in units:
        if u.name == "tap":
            run = 0.0
        elif run + u.span > TAP_PITCH:
            out.append(Unit(None, "tap", 0, 0.0, 0.0, [power]))
            run = 0.0
        out.append(u)
        run += u.span + UNIT_GAP
    if out[-1].name != "tap":
        out.append(Unit(None, "tap", 0, 0.0, 0.0, [power]))
    return out


def place_x(rows, x0):
    for row in rows:
        x = x0
        previous = None
        for u in row["units"]:
            gap = 1.5 if "res" in (u.name, previous) else UNIT_GAP
            x += gap if previous else 1.2
            u.x = x
            x += u.span
            previous = u.name
        row["x1"] = x


def draw_units(canvas, rows, bases):
    for row, base in zip(rows, bases):
        canvas.at(base, row["dir"] == "down")
        for u in row["units"]:
            u.terminals = []
            if u.name == "tap":
                tap_unit(canvas, u, row["kind"])
            elif u.name == "res":
                resistor_unit(canvas, u)
            else:
                mos_unit(canvas, u, row["kind"], u.name.endswith("_lvt"))
    canvas.at(0.0, False)


def landing(row_index, row, side):
    """The sub-channel that a terminal on `side` of a row lands in: (channel, "lower" or "upper")."""
    up = (side == "d") == (row["dir"] == "up")
    return (row_index + 1, "lower") if up else (row_index, "upper")


# BLOCK
def shielded(nets):
    """Supplies, the other nets, then every PFD line between two shields.

    A shield is a supply track of its own, named shield1, shield2 and so on, tied to a supply
    where it is drawn. With signal nets as neighbours, a line's edges kicked the bias gates,
    the branches' switched nodes and the other lines, and the monitor read 8 ps at zero skew in
    the closed loop.
    """
    power = [n for n in POWER if n in nets]
    pulsed = sorted(n for n in nets if n in PULSED)
    rest = sorted((n for n in nets if n not in POWER + PULSED), key=lambda n: (n not in WIDE, n))
    order = power + rest
    for k, line in enumerate(pulsed, start=1):
        order += [f"{SHIELD}{k}", line]
    if pulsed:
        order.append(f"{SHIELD}{len(pulsed) + 1}")
    return order


def gap(order, index, space):
    """Space after order[index]: LINE_SPACE beside a PFD line, else `space`."""
    pair = order[index:index + 2]
    return LINE_SPACE if any(net in PULSED for net in pair) else space


def is_shield(net):
    return net.startswith(SHIELD)


def build(schematic):
    ports, devices = read_schematic(schematic)
    rows = build_rows(devices)
    channels = len(rows) + 1
    middle = next(i for i in range(1, len(rows)) if rows[i - 1]["kind"] == "n" and rows[i]["kind"] == "p")

    # dry run for the terminals
    place_x(rows, 0.0)
    draw_units(Canvas(), rows, [0.0] * len(rows))
    subs = {(c, s): set() for c in range(channels) for s in ("lower", "upper")}
    for r, row in enumerate(rows):
        for u in row["units"]:
            for x, net, side, _ in u.terminals:
                subs[landing(r, row, side)].add(net)
    for (c, side), nets in subs.items():
        served = c - 1 if side == "lower" else c
        if 0 <= served < len(rows):
            nets.add("vss" if rows[served]["kind"] == "n" else "vdd")
    mim_nets = {devices[name]["nets"][0] for name, _, _ in MIMS}
    spread = {}
    for (c, _), nets in subs.items():
        for net in nets:
            spread.setdefault(net, set()).add(c)
    spine_nets = shielded(set(ports) | mim_nets | {n for n, cs in spread.items() if len(cs) > 1})

    # x: spine, jumpers, ring, rows
    spine_x, x = {}, 0.0
    for index, net in enumerate(spine_nets):
        width = POWER_SPINE if net in POWER else SHIELD_SPINE if is_shield(net) else SPINE
        spine_x[net] = (x, x + width)
        x += width + gap(spine_nets, index, SPINE_SPACE)
    jumpers = {}
    for c in range(channels):
        both = [n for n in subs[(c, "lower")] if n in subs[(c, "upper")] and n not in spine_x]
        for k, net in enumerate(sorted(both)):
            jumpers[(c, net)] = x + 0.6 + k * JUMPER_PITCH
    x = max(jumpers.values(), default=x) + 1.0
    ring_x = (x, x + TAP_WIDTH)
    rows_x0 = ring_x[1]
    place_x(rows, rows_x0)
    rows_x1 = max(row["x1"] for row in rows) + 1.0
    ring_x1 = (rows_x1, rows_x1 + TAP_WIDTH)

    # y: rings, channels and rows
    def tracks_of(key):
        return shielded(subs[key])

    track_y, bases, y = {}, [], 0.0
    ring_y = {"n_bottom": (0.0, TAP_WIDTH)}
    y = TAP_WIDTH + 0.6
    for c in range(channels):
        for side in ("lower", "upper"):
            order = tracks_of((c, side))
            for index, net in enumerate(order):
                height = POWER_TRACK if net in WIDE else SHIELD_TRACK if is_shield(net) else TRACK
                track_y[(c, side, net)] = (y, y + height)
                y += height + gap(order, index, TRACK_SPACE)
            if side == "lower" and c == middle:
                ring_y["n_top"] = (y + 0.2, y + 0.2 + TAP_WIDTH)
                ring_y["well"] = y + 0.2 + TAP_WIDTH + 0.6
                ring_y["p_bottom"] = (ring_y["well"] + 0.3, ring_y["well"] + 0.3 + TAP_WIDTH)
                y = ring_y["p_bottom"][1] + 0.5
            elif side == "lower":
                y += 0.4
        if c < len(rows):
            row = rows[c]
            y += ROW_TO_TRACK - TRACK_SPACE
            if row["dir"] == "up":
                bases.append(y + 0.13)
            else:
                bases.append(y + row["band"])
            y += row["band"] + 0.13 + ROW_TO_TRACK
    ring_y["p_top"] = (y + 0.3, y + 0.3 + TAP_WIDTH)
    top_y = ring_y["p_top"][1]

    canvas = Canvas()
    draw_units(canvas, rows, bases)
    region = {"n": (ring_y["n_bottom"][0], ring_y["n_top"][1]), "p": (ring_y["p_bottom"][0], ring_y["p_top"][1])}

    # strips and tracks
    reach = {}
    for r, row in enumerate(rows):
        canvas.at(bases[r], row["dir"] == "down")
        for u in row["units"]:
            for x, net, side, start in u.terminals:
                c, sub = landing(r, row, side)
                t0, t1 = track_y[(c, sub, net)]
                ys = canvas.y(start)
                end = t1 if sub == "lower" else t0
                canvas.box("met1", x - STRIP / 2, ys, x + STRIP / 2, end, local=False)
                canvas.contacts("via1", x - 0.075, t0 + 0.1, x + 0.075, t1 - 0.1, 0.15, 0.17, local=False)
                reach.setdefault((c, sub, net), []).append(x)
    canvas.at(0.0, False)
    for (c, sub, net), (t0, t1) in track_y.items():
        if is_shield(net):
            served = c - 1 if sub == "lower" else c
            supply = "vdd" if 0 <= served < len(rows) and rows[served]["kind"] == "p" else "vss"
            s0, s1 = spine_x[supply]
            canvas.box("met2", s0, t0, ring_x1[1] + 0.3, t1, local=False)
            canvas.label("met2_label", supply, ring_x1[1], (t0 + t1) / 2)
            canvas.contacts("via2", s0 + 0.1, t0 + 0.1, s1 - 0.1, t1 - 0.1, 0.2, 0.2, local=False)
            continue
        xs = reach.get((c, sub, net), [])
        if net in spine_x:
            x0 = spine_x[net][0]
        elif (c, net) in jumpers:
            x0 = jumpers[(c, net)] - 0.2
        elif xs:
            x0 = min(xs) - 0.3
        else:
            continue
        x1 = ring_x1[1] + 0.3 if net in POWER else max(xs + [x0 + 0.6]) + 0.3
        canvas.box("met2", x0, t0, x1, t1, local=False)
        canvas.label("met2_label", net, x1 - 0.2, (t0 + t1) / 2)
        if net in spine_x:
            s0, s1 = spine_x[net]
            canvas.contacts("via2", s0 + 0.1, t0 + 0.1, s1 - 0.1, t1 - 0.1, 0.2, 0.2, local=False)

    # jumpers between the two halves of a channel
    for (c, net), x in jumpers.items():
        low, high = track_y[(c, "lower", net)], track_y[(c, "upper", net)]
        canvas.box("met1", x - 0.145, low[0], x + 0.145, high[1], local=False)
        for t0, t1 in (low, high):
            canvas.contacts("via1", x - 0.075, t0 + 0.1, x + 0.075, t1 - 0.1, 0.15, 0.17, local=False)

    # spine
    for net, (s0, s1) in spine_x.items():
        if is_shield(net):
            continue
        ys = [v for (c, sub, n), v in track_y.items() if n == net]
        lo = min(v[0] for v in ys) - 0.3
        hi = max(v[1] for v in ys) + 0.3
        spine_x[net] = (s0, s1, lo, hi)
        canvas.box("met3", s0, lo, s1, hi, local=False)

    # spine shields, as long as the lines beside them, tied to the supply tracks they cross
    for index, net in enumerate(spine_nets):
        if not is_shield(net):
            continue
        s0, s1 = spine_x[net]
        beside = [spine_x[n] for n in spine_nets[max(index - 1, 0):index + 2] if not is_shield(n)]
        lo, hi = min(b[2] for b in beside), max(b[3] for b in beside)
        spine_x[net] = (s0, s1, lo, hi)
        canvas.box("met3", s0, lo, s1, hi, local=False)
        crossing = {supply: [v for (c, sub, n), v in track_y.items() if n == supply and lo < v[0] and v[1] < hi]
                    for supply in POWER}
        supply = "vss" if crossing["vss"] else "vdd"
        if not crossing[supply]:
            raise ValueError(f"{net}: no supply track crosses the spine shield")
        for t0, t1 in crossing[supply]:
            canvas.contacts("via2", s0 + 0.1, t0 + 0.1, s1 - 0.1, t1 - 0.1, 0.2, 0.2, local=False)

    # guard rings
    for kind, (y0, y1) in region.items():
        tap_layer = "psdm" if kind == "n" else "nsdm"
        pieces = [(ring_x[0], y0, ring_x1[1], y0 + TAP_WIDTH), (ring_x[0], y1 - TAP_WIDTH, ring_x1[1], y1),
                  (ring_x[0], y0, ring_x[1], y1), (ring_x1[0], y0, ring_x1[1], y1)]
        for x0, b0, x1, b1 in pieces:
            canvas.box("tap", x0, b0, x1, b1, local=False)
            canvas.box("li", x0, b0, x1, b1, local=False)
            canvas.box(tap_layer, x0 - IMPLANT, b0 - IMPLANT, x1 + IMPLANT, b1 + IMPLANT, local=False)
        for k, (x0, b0, x1, b1) in enumerate(pieces):
            inset = 0.12 if k < 2 else TAP_WIDTH + 0.3
            canvas.contacts("licon", x0 + 0.12, b0 + inset, x1 - 0.12, b1 - inset, CONTACT, 0.4, local=False)
        power = "vss" if kind == "n" else "vdd"
        for (c, sub, net), (t0, t1) in track_y.items():
            if net == power and y0 < t0 and t1 < y1:
                for r0, r1 in (ring_x, ring_x1):
                    canvas.contacts("mcon", r0 + 0.1, t0 + 0.1, r1 - 0.1, t1 - 0.1, CONTACT, 0.19, local=False)
                    canvas.box("met1", r0, t0, r1, t1, local=False)
                    canvas.contacts("via1", r0 + 0.1, t0 + 0.12, r1 - 0.1, t1 - 0.12, 0.15, 0.17, local=False)
    well = ring_y["well"]
    canvas.box("nwell", ring_x[0] - 0.4, well, ring_x1[1] + 0.4, top_y + 0.4, local=False)

    # decoupling MIMs
    draw_mims(canvas, devices, track_y, spine_x, rows_x0 + 1.0, region)

    # ports
    for net in ports:
        s0, s1, lo, hi = spine_x[net]
        canvas.box("met3_pin", s0, hi - 1.0, s1, hi, local=False)
        canvas.label("met3_label", net, (s0 + s1) / 2, hi - 0.5)
        canvas.label("met3_pin", net, (s0 + s1) / 2, hi - 0.5)
    return canvas


def draw_mims(canvas, devices, track_y, spine_x, x0, region):
    side = 30.0
    plate = side + 0.28 + MIM_MARGIN
    for name, column, end in MIMS:
        dev = devices[name]
        top, bottom = dev["nets"][:2]
        if dev["w"] != side or dev["l"] != side:
            raise ValueError(f"{name}: drawn as {side} x {side} um")
        y0, y1 = region["n" if bottom == "vss" else "p"]
        px0 = x0 + column * (plate + 2.5)
        py0 = y0 + 1.0 if end == "low" else y1 - 1.0 - MIM_GAP - side - 0.28
        cx0, cy0 = px0 + MIM_MARGIN + 0.14, py0 + 0.14
        canvas.box("met3", px0, py0, px0 + plate, py0 + side + 0.28, local=False)
        canvas.box("capm", cx0, cy0, cx0 + side, cy0 + side, local=False)
        canvas.box("met4", cx0 + 0.1, cy0 + 0.1, cx0 + side - 0.1, cy0 + side - 0.1, local=False)
        canvas.contacts("via3", cx0 + 0.3, cy0 + 0.3, cx0 + side - 0.3, cy0 + side - 0.3, 0.2, 1.8, local=False)

        # bottom plate down to the supply tracks under its margin
        vias = 0
        for (c, sub, net), (t0, t1) in track_y.items():
            if net == bottom and py0 + 0.3 < t0 and t1 < py0 + side:
                canvas.contacts("via2", px0 + 0.15, t0 + 0.1, cx0 - 0.6, t1 - 0.1, 0.2, 0.2, local=False)
                vias += 1
        if vias < 2:
            raise ValueError(f"{name}: bottom plate reaches {vias} {bottom} tracks")

        # top plate out to its spine track, in the gap above for the right column
        s0, s1, lo, hi = spine_x[top]
        if column == 0:
            ly = cy0 + side / 2
        else:
            ly = py0 + side + 0.28 + MIM_GAP / 2
            canvas.box("met4", cx0 + 2.0, cy0 + side - 1.0, cx0 + 3.0, ly + 0.5, local=False)
        if not lo + 0.5 < ly < hi - 0.5:
            canvas.box("met3", s0, min(lo, ly - 0.6), s1, max(hi, ly + 0.6), local=False)
        x_end = cx0 + 3.0 if column else cx0 + 1.0
        canvas.box("met4", s0, ly - 0.5, x_end, ly + 0.5, local=False)
        canvas.contacts("via3", s0 + 0.1, ly - 0.4, s1 - 0.1, ly + 0.4, 0.2, 0.2, local=False)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", default=str(ROOT / "spice" / "cp4.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "cp4.gds"))
    parser.add_argument("--png", help="also draw the layout to this PNG, in the kit's layer colours")
    args = parser.parse_args()
    canvas = build(args.schematic)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(args.out)
    box = canvas.top.dbbox()
    print(f"cp4: {box.width():.2f} x {box.height():.2f} um, written to {args.out}")
    if args.png:
        picture(args.out, args.png)


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.save_image(png, 540, 960)
    print(f"picture written to {png}")


if __name__ == "__main__":
    main()
