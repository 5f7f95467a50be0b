#!/usr/bin/env python3
"""Continuous-time loop budget for the lpf: crossover, phase margin, -3 dB bandwidth, peaking."""
import argparse
import math
import sys

import numpy as np
from scipy.optimize import brentq

N = 32
DELAY = 11e-9  # slave line mean 6.25 ns plus sampling

# LPF AS DRAWN, AND THE LOADS AT ITS ENDS (tt, AC at the operating point, schematic):
# the pump's idle output with cw_cp_out on the pump node, the VCO's varactor wells with
# cw_vctrl on vctrl
PARTS = {"r": 6.6e3, "c": 80e-12, "c1": 0.35e-12, "r2": 2.5e3, "c2": 0.7e-12}
C_PUMP = 1.27e-12
C_VCO = 0.63e-12

# CORNER FACTORS, SCHEMATIC RUNS: Icp from bias_*.sp, R and MIM from the kit devices alone
CORNERS = {"tt": (1.0, 1.0, 1.0), "ss": (0.795, 1.193, 1.122), "ff": (1.257, 0.838, 0.884)}


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: must be positive and finite, got {value!r}")
    return value


def impedance(f, r, c, c1, r2, c2):
    """vctrl over pump current (ohm) of the filter: C1 and R+C at the pump node, R2 into C2."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    admittance = s * c1 + 1 / (r + 1 / (s * c)) + 1 / (r2 + 1 / (s * c2))
    return 1 / admittance / (1 + s * r2 * c2)


def open_loop(f, icp, kvco, parts, delay=DELAY, n=N):
    """Loop gain: Icp/(2 pi) * Z * 2 pi Kvco/(s N) * exp(-s delay); icp in A, kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp / (2 * np.pi) * impedance(f, **parts) * 2 * np.pi * kvco / (s * n) * np.exp(-s * delay)


def figures(icp, kvco, parts, delay=DELAY, n=N):
    """(fc, phase margin in degrees, closed-loop -3 dB frequency, peaking in dB) for a type-II loop."""
    icp, kvco = _positive("icp", icp), _positive("kvco", kvco)
    for name in ("r", "c", "c1", "r2", "c2"):
        _positive(name, parts[name])
    if not math.isfinite(delay) or delay < 0:
        raise ValueError(f"delay: must be finite and not negative, got {delay!r}")

    def excess(f):
        return abs(open_loop(f, icp, kvco, parts, delay, n)) - 1

    if excess(1.0) <= 0 or excess(1e11) >= 0:
        raise ValueError("no gain crossover between 1 Hz and 100 GHz")
    fc = brentq(excess, 1.0, 1e11, xtol=1e-3, rtol=1e-10)
    margin = 180 + math.degrees(np.angle(open_loop(fc, icp, kvco, parts, delay, n)))

    f = np.logspace(math.log10(fc) - 3, math.log10(fc) + 2, 20001)
    loop = open_loop(f, icp, kvco, parts, delay, n)
    closed = np.abs(loop / (1 + loop))
    peak = int(np.argmax(closed))
    below = np.flatnonzero(closed[peak:] < 1 / math.sqrt(2))
    if below.size == 0:
        raise ValueError("closed loop does not fall 3 dB within two decades above fc")
    k = peak + below[0]
    # interpolate the -3 dB point in log frequency
    a, b = 20 * np.log10(closed[k - 1]), 20 * np.log10(closed[k])
    x = (-10 * math.log10(2) - a) / (b - a)
    f3db = 10 ** (math.log10(f[k - 1]) + x * (math.log10(f[k]) - math.log10(f[k - 1])))
    return fc, margin, f3db, 20 * math.log10(closed[peak])


def corner_parts(corner, c_pump=C_PUMP, c_vco=C_VCO):
    """Icp factor and the network at a corner, with the pump and VCO loads added unscaled."""
    icp_factor, r_factor, c_factor = CORNERS[corner]
    parts = {name: value * (r_factor if name.startswith("r") else c_factor) for name, value in PARTS.items()}
    parts["c1"] += c_pump
    parts["c2"] += c_vco
    return icp_factor, parts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--icp", type=float, default=1e-3, help="A at tt, four branches together")
    parser.add_argument("--kvco", type=float, default=70e6, help="Hz/V at tt")
    parser.add_argument("--kvco-ss", type=float, default=None, help="Hz/V at ss (default: tt value)")
    parser.add_argument("--kvco-ff", type=float, default=None, help="Hz/V at ff (default: tt value)")
    args = parser.parse_args(argv)
    kvco = {"tt": args.kvco, "ss": args.kvco_ss or args.kvco, "ff": args.kvco_ff or args.kvco}
    for corner in CORNERS:
        icp_factor, parts = corner_parts(corner)
        fc, margin, f3db, peak = figures(args.icp * icp_factor, kvco[corner], parts)
        zero = 1 / (2 * math.pi * parts["r"] * parts["c"])
        print(f"{corner}: fc {fc / 1e6:.2f} MHz, PM {margin:.1f} deg, f3dB {f3db / 1e6:.2f} MHz, "
              f"peaking {peak:.2f} dB, zero {zero / 1e6:.3f} MHz, Kvco {kvco[corner] / 1e6:.0f} MHz/V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
