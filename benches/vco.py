import argparse
import csv
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import Sim, SimulationError, control, figure, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BANDS = 16
POINTS = 5                     # vctrl points a band, 0.4 V to VDD - 0.4 V
MARGIN = 0.4                   # vctrl stays this far from either rail
F_TARGET = 3.2e9
F_LO, F_HI = 3.12e9, 3.28e9    # the range the bands must cover
STEP = 6.25e-12                # trap, 50 steps a cycle at 3.2 GHz
SETTLE = 4e-9                  # start-up and amplitude settling before the window
WINDOW = 1.5e-9                # about five cycles measured
KICK = 0.1                     # initial differential offset (V) that starts the oscillation
OXIDE_BANDS = (0, BANDS - 1)   # bands whose end points also record the oxide probes
SESSIONS = 4                   # the bench's ngspice sessions at once, four bands each
BITS = 4
SLICES = ("xs1", "xs2", "xs3", "xs4", "xs5", "xs6", "xs7", "xs8", "xf")


# OXIDE PROBES
def switch_pairs():
    """Gate and channel-end nodes of every bank switch and plate pull-down, as (gate, node) pairs."""
    pairs = []
    for bit in range(BITS):
        gate = f"xvco.nb{bit}"
        pairs += [(gate, f"xvco.xu{bit}.bp"), (gate, f"xvco.xu{bit}.bn"), (gate, "vss")]
    return pairs


def varactor_pairs():
    """Plate and well nodes of every varactor; the fixed slice's well is vss, the others' vctrl."""
    pairs = []
    for slice_name in SLICES:
        well = "vss" if slice_name == "xf" else "vctrl"
        pairs += [(f"xvco.{slice_name}.gp", well), (f"xvco.{slice_name}.gn", well)]
    return pairs


def probe_vectors():
    nodes = sorted({node for pair in switch_pairs() + varactor_pairs() for node in pair})
    return [f"v({node})" for node in nodes]


def oxide_peak(data, pairs):
    """Largest |v(a) - v(b)| (V) over the recorded window, over all pairs."""
    if "time" not in data or data["time"].size < 2:
        raise ValueError("oxide probes: no time axis")
    peak = None
    for a, b in pairs:
        for node in (a, b):
            if f"v({node})" not in data:
                raise ValueError(f"oxide probe v({node}) missing")
        across = np.abs(data[f"v({a})"] - data[f"v({b})"])
        if not np.all(np.isfinite(across)):
            raise ValueError(f"oxide probe v({a}, {b}) is not a number")
        peak = across.max() if peak is None else max(peak, across.max())
    if peak is None:
        raise ValueError("oxide probes: no pairs")
    return float(peak)


def is_oxide_point(code, vctrl, vdd):
    ends = (MARGIN, vdd - MARGIN)
    return code in OXIDE_BANDS and any(abs(vctrl - end) < 1e-6 for end in ends)


# WIRE LOADS OF THE TOP LEVEL
def wire_loads(path=ROOT / "spice" / "ribspur_clock.spice"):
    """The clock top level's cw_* capacitors on the VCO and divider outputs, as deck lines."""
    lines = [line.split("$")[0].strip() for line in Path(path).read_text().splitlines()]
    loads = [line for line in lines if re.match(r"^cw_\w+\s+(outp|outn|ip|in|qp|qn)\s+vss\s+\S+$", line)]
    nodes = sorted(line.split()[1] for line in loads)
    if nodes != ["in", "ip", "outn", "outp", "qn", "qp"]:
        raise ValueError(f"{path}: expected one wire load on each VCO and divider output, got {nodes}")
    return "\n".join(loads)


# BENCH DECK
def netlist(vdd):
    """VCO fed by `bias`, loaded by `cml_div2` and the top level's wire loads; vctrl and band bits through source resistors."""
    return f"""
.option method=trap
* SUPPLIES
vdd vdd 0 {{vdd}}
vss vss 0 0
vddvco vddv 0 {{vdd}}
ren vdd en 10k

* BIAS
xbias vdd vss en vsearch ib_cp ib_vco ib_cml ib_pb bias
vib ib_vco ibv 0

* CONTROL AND BAND CODE
vctl vc 0 {{vdd/2}}
rctl vc vctrl 1k
vb0 d0 0 0
vb1 d1 0 0
vb2 d2 0 0
vb3 d3 0 0
rb0 d0 b0 1k
rb1 d1 b1 1k
rb2 d2 b2 1k
rb3 d3 b3 1k

* VCO AND ITS LOAD
xvco vddv vss vctrl b0 b1 b2 b3 ibv outp outn vco
xdiv vdd vss outp outn ib_cml ip in qp qn cml_div2
{wire_loads()}

* start-up kick, released at t = 0
.ic v(outp)={vdd / 2 + KICK / 2:.4f} v(outn)={vdd / 2 - KICK / 2:.4f}
"""


def sweep_control(points, vdd, prefix):
    """Control lines: one transient a point, each started from its own operating point."""
    lines = []
    for k, (code, vctrl) in enumerate(points):
        lines += [f"alter vctl dc={vctrl:.6f}"]
        lines += [f"alter vb{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(4)]
        lines += [f"tran {STEP:.4g} {SETTLE + WINDOW:.4g} {SETTLE:.4g} {STEP:.4g}",
                  f"wrdata {prefix}_{k}.txt v(outp) v(outn) i(vddvco) i(vib)"]
        if is_oxide_point(code, vctrl, vdd):
            lines += [f"wrdata {prefix}_{k}_oxide.txt " + " ".join(probe_vectors())]
        lines += ["destroy all"]
    return control(*lines)


def point_figures(data, vdd):
    """Frequency (Hz), differential amplitude (V) and power (W) over the whole cycles of one window."""
    for name in ("time", "v(outp)", "v(outn)", "i(vddvco)", "i(vib)"):
        if name not in data:
            raise ValueError(f"waveform {name} missing")
    t = data["time"]
    vd = data["v(outp)"] - data["v(outn)"]
    f = measure.frequency(t, vd, 0.0, t_from=t[0])
    cycles = measure.crossings(t, vd, 0.0, "rise")
    inside = (t >= cycles[0]) & (t <= cycles[-1])
    swing = 0.5 * (vd[inside].max() - vd[inside].min())
    # the VCO's own supply, and the 100 uA that `bias` sends into its diode
    power = (measure.average_power(t, data["i(vddvco)"], vdd, cycles[0], cycles[-1])
             + measure.average_power(t, -data["i(vib)"], vdd, cycles[0], cycles[-1]))
    return f, swing, power


def sweep(sim, points, name="vco_sweep"):
    """Run the points [(code, vctrl)] in one ngspice session; rows of code, vctrl, f, swing, power."""
    body = netlist(sim.vdd) + sweep_control(points, sim.vdd, name)
    sim.run(name, "vco band and control sweep", body)
    rows = []
    for k, (code, vctrl) in enumerate(points):
        f, swing, power = point_figures(read_wrdata(sim.path(f"{name}_{k}.txt")), sim.vdd)
        row = {"code": code, "vctrl": vctrl, "f": f, "swing": swing, "power": power}
        if is_oxide_point(code, vctrl, sim.vdd):
            probes = read_wrdata(sim.path(f"{name}_{k}_oxide.txt"))
            row["oxide_switch"] = oxide_peak(probes, switch_pairs())
            row["oxide_varactor"] = oxide_peak(probes, varactor_pairs())
        rows.append(row)
    return rows


def sweep_codes(sim, codes, vctrls, name, jobs):
    """Each band code's points at every vctrl, in `jobs` ngspice sessions at once, each on a run
    of neighbouring codes; rows as sweep gives them, in the codes' order.

    Every session parses the same cells under the same header, so a mismatch sample draws one
    die in all of them, as in one session."""
    codes = list(codes)
    if not codes:
        raise ValueError("sweep_codes: no band code")
    jobs = int(jobs)
    if not 1 <= jobs <= len(codes):
        raise ValueError(f"sweep_codes: {jobs} sessions for {len(codes)} codes")
    groups = [list(group) for group in np.array_split(codes, jobs)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [spicerun.submit(pool, sweep, sim, [(int(code), v) for code in group for v in vctrls],
                                f"{name}_code{group[0]}" if len(group) == 1 else f"{name}_codes{group[0]}to{group[-1]}")
                for group in groups]
        return [row for run in runs for row in run.result()]


def vctrl_points(vdd, count=POINTS):
    return np.linspace(MARGIN, vdd - MARGIN, count)


# FIGURES
def curves(rows):
    """Per band code, (vctrl, f) arrays sorted by vctrl, for codes 0 to 15 in order."""
    codes = sorted({row["code"] for row in rows})
    out = []
    for code in codes:
        band = sorted((row for row in rows if row["code"] == code), key=lambda row: row["vctrl"])
        out.append((np.array([row["vctrl"] for row in band]), np.array([row["f"] for row in band])))
    return codes, out


def kvco_at(vctrl, f, f_target=F_TARGET):
    """(vctrl, Kvco) where the curve meets f_target; Kvco in Hz/V."""
    v_at = measure.v_for_frequency(vctrl, f, f_target)
    return v_at, measure.kvco(vctrl, f, v_at)


def figures(rows):
    """The bench's figures from a whole sweep (16 bands)."""
    for row in rows:
        if not all(np.isfinite(row[key]) for key in ("vctrl", "f", "swing", "power")):
            raise ValueError(f"band {row['code']}: a figure is not a number at vctrl {row['vctrl']}")
    codes, bands = curves(rows)
    if codes != list(range(BANDS)):
        raise ValueError(f"expected band codes 0 to {BANDS - 1}, got {codes}")
    slopes = [kvco_at(vctrl, f)[1] for vctrl, f in bands if f.min() <= F_TARGET <= f.max()]
    if not slopes:
        raise ValueError(f"no band reaches {F_TARGET / 1e9:g} GHz")
    return {
        "f_low_ghz": bands[0][1].min() / 1e9,
        "f_high_ghz": bands[-1][1].max() / 1e9,
        "overlap_min_pct": measure.band_overlap_pct(bands, F_LO, F_HI),
        "kvco_min_mhz_per_v": min(slopes) / 1e6,
        "kvco_max_mhz_per_v": max(slopes) / 1e6,
        "swing_min_v": min(row["swing"] for row in rows),
        "power_mw": max(row["power"] for row in rows) * 1e3,
    }


def oxide_figures(rows):
    """Largest voltage (V) across a bank switch's oxide and across a varactor, at bands 0 and 15 at vctrl 0.4 V and VDD - 0.4 V."""
    probed = [row for row in rows if "oxide_switch" in row]
    where = sorted((row["code"], round(row["vctrl"], 6)) for row in probed)
    if len(where) != 2 * len(OXIDE_BANDS) or sorted({code for code, _ in where}) != sorted(OXIDE_BANDS):
        raise ValueError(f"oxide probes expected at bands {OXIDE_BANDS} at vctrl 0.4 V and VDD - 0.4 V, got {where}")
    return {"oxide_switch_v": max(row["oxide_switch"] for row in probed),
            "oxide_varactor_v": max(row["oxide_varactor"] for row in probed)}


# PRESET FOR THE LOOP
def nearest_codes(f_first, f_last, f_target=F_TARGET, count=3):
    """Codes around the target, interpolated between the first and last band at mid-range."""
    if not f_last > f_first:
        raise ValueError("the last band does not lie above the first")
    guess = int(round((BANDS - 1) * (f_target - f_first) / (f_last - f_first)))
    low = min(max(guess - count // 2, 0), BANDS - count)
    return list(range(low, low + count))


def choose_band(codes, bands, mid, f_target=F_TARGET):
    """(code, vctrl, Kvco) of the band that meets f_target nearest vctrl = mid."""
    best = None
    for code, (vctrl, f) in zip(codes, bands):
        if f.min() <= f_target <= f.max():
            v_at, slope = kvco_at(vctrl, f, f_target)
            if best is None or abs(v_at - mid) < abs(best[1] - mid):
                best = (code, v_at, slope)
    if best is None:
        raise ValueError(f"none of bands {codes} reaches {f_target / 1e9:g} GHz")
    return best


# TABLE AND PLOT
def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["code", "vctrl_v", "f_ghz", "swing_v", "power_mw"])
        for row in rows:
            out.writerow([row["code"], f"{row['vctrl']:.4f}", f"{row['f'] / 1e9:.6f}",
                          f"{row['swing']:.4f}", f"{row['power'] * 1e3:.4f}"])


def read_csv(path):
    with open(path) as handle:
        return [{"code": int(r["code"]), "vctrl": float(r["vctrl_v"]), "f": float(r["f_ghz"]) * 1e9,
                 "swing": float(r["swing_v"]), "power": float(r["power_mw"]) / 1e3}
                for r in csv.DictReader(handle)]


def plot(tables, png):
    """Tuning curves of one or more corners, {corner: rows}, into a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    styles = {"tt": "-", "ss": "--", "ff": ":"}
    colours = plt.cm.viridis(np.linspace(0, 0.9, BANDS))
    for corner, rows in tables.items():
        codes, bands = curves(rows)
        for code, (vctrl, f) in zip(codes, bands):
            ax.plot(vctrl, f / 1e9, styles.get(corner, "-"), color=colours[code], lw=1,
                    label=corner if code == 0 else None)
    ax.axhspan(F_LO / 1e9, F_HI / 1e9, color="0.9", zorder=0)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("VCO tuning, 16 bands, grey 3.12 to 3.28 GHz (schematic, benches/vco.py)")
    ax.legend(title="corner", loc="upper left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.canvas.draw()
    from PIL import Image
    # a 256-colour palette keeps the committed PNG small
    image = Image.frombuffer("RGBA", fig.canvas.get_width_height(), fig.canvas.buffer_rgba())
    image.convert("RGB").quantize(colors=256).save(png, optimize=True)
    plt.close(fig)


# MAIN
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", action="store_true",
                        help="write docs/plots/vco_tuning.png from the band_curves.csv of each corner run")
    parser.add_argument("--points", type=int, default=POINTS,
                        help="vctrl points a band; the rows use only each band's two ends")
    parser.add_argument("--cases", metavar="CSV",
                        help="copy this corner's band_curves.csv, from a run by hand, to CSV for the logic bench")
    args = parser.parse_args()

    if args.cases:
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        source = ROOT / "build" / "work" / "vco" / corner / "band_curves.csv"
        if not source.exists():
            sys.exit(f"no {source.relative_to(ROOT)}: run the bench at {corner} first")
        rows = read_csv(source)
        figures(rows)
        write_csv(rows, args.cases)
        table = Path(args.cases).read_text()
        Path(args.cases).write_text(f"# benches/vco.py --cases, corner {corner}, schematic, "
                                    f"from {source.relative_to(ROOT)}\n" + table)
        return

    if args.plot:
        tables = {}
        for corner in ("tt", "ss", "ff"):
            path = ROOT / "build" / "work" / "vco" / corner / "band_curves.csv"
            if path.exists():
                tables[corner] = read_csv(path)
        if not tables:
            sys.exit("no band_curves.csv under build/work/vco: run the bench first")
        out = ROOT / "docs" / "plots" / "vco_tuning.png"
        out.parent.mkdir(parents=True, exist_ok=True)
        plot(tables, out)
        return

    sim = Sim("vco")
    start = time.time()
    if args.points < 2:
        sys.exit("vco bench: --points must be at least 2, the ends of each band")
    vctrls = vctrl_points(sim.vdd, args.points)
    try:
        rows = sweep_codes(sim, range(BANDS), vctrls, "vco_sweep", SESSIONS)
        write_csv(rows, sim.path("band_curves.csv"))
        values = figures(rows)
        values.update(oxide_figures(rows))
    except (SimulationError, ValueError, FileNotFoundError, RuntimeError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(sim.path("vco_bench.log"), "w") as log:
        log.write(f"corner {sim.corner}, {BANDS * len(vctrls)} points in {SESSIONS} ngspice sessions at once\n")
        # in the form of fit.Steps' lines, which benches/cpu_report.py reads
        log.write(f"vco sweep: {usage.ru_utime + usage.ru_stime:.1f} s ngspice CPU, {time.time() - start:.1f} s wall\n")
        for row in rows:
            if "oxide_switch" in row:
                log.write(f"band {row['code']} vctrl {row['vctrl']:.3f} V: switch {row['oxide_switch']:.3f} V, "
                          f"varactor {row['oxide_varactor']:.3f} V, swing {row['swing']:.3f} V\n")
    for name, value in values.items():
        figure(name, float(value))


if __name__ == "__main__":
    main()
