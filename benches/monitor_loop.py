import argparse
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import monitor  # noqa: E402
import pump  # noqa: E402
from monitor import ANCHOR_CODE, PAIR, PERIOD, SKEW  # noqa: E402
from spicerun import EXTRACTED_CP4, SimulationError, figure, own_sim, read_wrdata, with_extracted_file  # noqa: E402

ROOT = HERE.parent
EXTRACTED = EXTRACTED_CP4
CORNERS = ("tt", "ss", "ff")
CASES = {"plus": SKEW, "minus": -SKEW, "lsb": 0.0}
# rst falls 200 ns after the first reference edge, so that the loop has settled on its own
# static error from the preset before the monitor counts
WARMUP = 16


# NETLIST
def loop_sim(corner, folder, extracted=EXTRACTED):
    """A run folder of its own at `corner` whose cells hold cp4 as extracted from its layout."""
    sim = own_sim("monitor_loop", corner, folder)
    cells = sim.dir / "cells.spice"
    cells.write_text(with_extracted_file(Path(sim.netlist).read_text(), "cp4", extracted))
    sim.netlist = cells
    return sim


# RUNS
def case_codes(case):
    """Trim codes of a case: phase 2 one code up for the LSB, every phase at the anchor otherwise."""
    if case not in CASES:
        raise ValueError(f"no case {case!r}")
    return {PAIR: ANCHOR_CODE + 1} if case == "lsb" else {}


def run_case(sim, presets, case, step=pump.STEP):
    """One trim pass of the monitor on pair 2 in the closed loop, with the case's skew on phase 2's taps."""
    name = f"monitor_loop_{case}"
    out = sim.path(f"{name}.txt")
    out.unlink(missing_ok=True)
    passes = pump.schedule(WARMUP)[:1]
    codes = case_codes(case)
    expected = int(case != "minus")
    injected = monitor.injection_lines(monitor.injection(CASES[case], 0.0, sim.corner), PAIR, "xloop.")
    text, t_stop = pump.deck(sim, presets, PAIR, codes, codes, passes, name, pump.probes(), step,
                             extra=injected, sign_preset=1 - expected)
    sim.run(name, f"ribspur reference side closed by a behavioural VCO, {case} case on pair {PAIR}", text, top=True)
    data = read_wrdata(out)
    if data["time"][-1] < t_stop - 1e-12:
        raise SimulationError(f"{name}: stopped at {data['time'][-1]:.4g} s, before {t_stop:.4g} s")
    cycles = passes[0]["strobe_rise"] - passes[0]["rst_fall"]
    result = monitor.read_case(data, sim.vdd, "v(xloop.mon_vmb)", PAIR, cycles, sign="v(mon_sign)", pfd="xloop.")
    start, stop = monitor.integration_window(data["time"], data["v(mon_rst)"], data["v(mon_strobe)"], sim.vdd, cycles)
    result["static_error_ps"] = float(np.mean(pump.pfd_skews(data, sim.vdd, start, stop))) * 1e12
    return result


def offset_ps(results):
    """Zero-skew reading (ps) from the plus and minus cases, by the gain between them."""
    plus, minus = results["plus"], results["minus"]
    gain = monitor.measured_gain(results)
    return ((plus["vdiff_mv"] + minus["vdiff_mv"]) / 2 * 1e-3 / gain
            - (plus["skew_ps"] + minus["skew_ps"]) / 2 * 1e-12) * 1e12


def run_corner(corner, folder, jobs=len(CASES), extracted=EXTRACTED, step=pump.STEP):
    """Presets from the corner's VCO, then the three cases at once, sized by the LSB case's gain."""
    sim = loop_sim(corner, folder, extracted)
    start = time.time()
    with open(sim.path("monitor_loop.log"), "w") as log:
        presets = pump.bench_presets(sim, log)
        print(f"presets {presets}", file=log, flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {case: pool.submit(run_case, sim, presets, case, step) for case in CASES}
        results = {case: future.result() for case, future in futures.items()}
    results = monitor.size_by_lsb(results)
    results["offset_ps"] = offset_ps(results)
    results["minutes"] = (time.time() - start) / 60
    return results


def report(corner, results):
    for case in CASES:
        for name in ("skew_ps", "pulse_skew_ps", "vdiff_mv", "sign", "right_sign", "size_ps", "size_error_pct",
                     "size_within", "static_error_ps"):
            figure(f"{corner}_{case}_{name}", results[case][name])
    figure(f"{corner}_lsb_gain_mv_per_ps", results["lsb_gain_mv_per_ps"])
    figure(f"{corner}_offset_ps", results["offset_ps"])
    figure(f"{corner}_minutes", round(results["minutes"], 2))


def main(argv=None):
    parser = argparse.ArgumentParser(description="the monitor in the closed loop with cp4 extracted: +5 and -5 ps on slave phase 2")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="a corner (repeatable); all three unless given")
    parser.add_argument("--jobs", type=int, default=len(CASES), help="ngspice runs at once a corner, one thread each")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="cp4's extracted netlist")
    parser.add_argument("--out", default=str(ROOT / "build" / "work" / "monitor_loop"), help="run folders, one a corner")
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    try:
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            futures = {corner: pool.submit(run_corner, corner, Path(args.out) / corner, args.jobs, args.extracted)
                       for corner in corners}
            results = {corner: future.result() for corner, future in futures.items()}
    except (SimulationError, ValueError, KeyError, FileNotFoundError, RuntimeError) as error:
        print(f"monitor loop bench failed: {error}", file=sys.stderr)
        return 1
    for corner in corners:
        report(corner, results[corner])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_minutes", round((usage.ru_utime + usage.ru_stime) / 60, 2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
