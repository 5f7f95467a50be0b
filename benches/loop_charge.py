"""Charge a reference cycle against skew, read off the loop bench's settling run.

Every filter node holds its charge on a capacitor to ground, so the charge that the pump
delivers between two reference edges is the sum of C dV over the nodes:

    dQ = C dV(vz) + (C1 + C_pump) dV(cp_out) + (C2 + C_vco + C_wire) dV(vctrl)

The skew of a cycle is the sum over the four PFDs of (f_k - r_k), each slave tap paired with
the master tap of the same cycle. A straight line through dQ against that sum gives the pump's
charge a picosecond of common skew (four times its slope), the figure the model takes as Icp.

    python benches/loop_charge.py RUN_FOLDER --vdd 1.8 --c 80e-12 --c1 0.354e-12 \
        --c2 0.704e-12 --c-pump 0.555e-12 --c-vco 0.594e-12
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from spicerun import read_wrdata  # noqa: E402

PHASES = 4
CW_VCTRL = 10e-15          # the top level's wire on vctrl, a capacitor of the settling deck
NODES = ("v(xloop.vz)", "v(xloop.cp_out)", "v(vctrl)")


def cycle_charges(data, vdd, c, c1, c2, c_pump, c_vco, cw_vctrl=CW_VCTRL):
    """Rows (reference edge, summed skew, charge) of each whole cycle: s, s, C."""
    for name in ("time", "v(ref)", *NODES, *[f"v({s}{k})" for s in "rf" for k in range(1, PHASES + 1)]):
        if name not in data:
            raise ValueError(f"waveform {name} missing")
    for name, value in (("c", c), ("c1", c1), ("c2", c2), ("c_pump", c_pump), ("c_vco", c_vco)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive capacitance, got {value!r}")
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], 0.5 * vdd, "rise")
    if ref.size < 3:
        raise ValueError("fewer than three reference edges")
    r_edges = [measure.crossings(t, data[f"v(r{k})"], 0.5 * vdd, "rise") for k in range(1, PHASES + 1)]
    f_edges = [measure.crossings(t, data[f"v(f{k})"], 0.5 * vdd, "rise") for k in range(1, PHASES + 1)]
    caps = (c, c1 + c_pump, c2 + c_vco + cw_vctrl)

    def charge(at):
        return sum(cap * np.interp(at, t, data[node]) for cap, node in zip(caps, NODES))

    period = float(np.median(np.diff(ref)))
    pairs = [measure.pair_skews(r, f, period) for r, f in zip(r_edges, f_edges)]
    rows = []
    for a, b in zip(ref[:-1], ref[1:]):
        skew = 0.0
        for r, (paired, skews) in zip(r_edges, pairs):
            mine = skews[(paired >= a) & (paired < b)]
            if np.count_nonzero((r >= a) & (r < b)) != 1 or mine.size != 1:
                break
            skew += mine[0]
        else:
            rows.append((a, skew, charge(b) - charge(a)))
    if not rows:
        raise ValueError("no cycle has one edge of every tap")
    return np.array(rows)


def gain(rows, t_from=0.0, t_to=np.inf):
    """(charge per second of common skew, A; offset a cycle, C) of the rows in [t_from, t_to)."""
    rows = np.asarray(rows, dtype=float)
    sel = rows[(rows[:, 0] >= t_from) & (rows[:, 0] < t_to)]
    if sel.shape[0] < 3:
        raise ValueError(f"fewer than three cycles from {t_from:.3g} s to {t_to:.3g} s")
    if np.ptp(sel[:, 1]) < 1e-13:
        raise ValueError("the skew moves by less than 0.1 ps over the cycles")
    slope, offset = np.polyfit(sel[:, 1], sel[:, 2], 1)
    return float(PHASES * slope), float(offset)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="the loop bench's run folder (holds settle_main.txt)")
    parser.add_argument("--vdd", type=float, required=True)
    for name in ("c", "c1", "c2", "c-pump", "c-vco"):
        parser.add_argument(f"--{name}", type=float, required=True)
    parser.add_argument("--small-from", type=float, default=230e-9,
                        help="start of the small-signal fit (s), once every PFD is under 60 ps")
    args = parser.parse_args(argv)
    data = read_wrdata(args.run / "settle_main.txt")
    rows = cycle_charges(data, args.vdd, args.c, args.c1, args.c2, args.c_pump, args.c_vco)
    for at, skew, dq in rows:
        each = dq / skew * PHASES * 1e6 if skew else float("nan")
        print(f"{at * 1e9:8.2f} ns  skew a PFD {skew / PHASES * 1e12:9.2f} ps  charge {dq * 1e15:9.2f} fC"
              f"  charge over skew {each:8.1f} uA")
    small, offset = gain(rows, args.small_from)
    print(f"small_signal_gain_ua = {small * 1e6:.1f}")
    print(f"offset_fc = {offset * 1e15:.2f}")


if __name__ == "__main__":
    main()
