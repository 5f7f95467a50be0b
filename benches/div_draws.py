"""Mismatch draws of the divider bench on fixed seeds of our own, with a summary."""
import argparse
import math
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import draws as runner  # noqa: E402
from spicerun import Sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LANES = ("i", "q", "ib", "qb")
SEEDS = range(101, 131)


# FIGURES OF ONE RUN
def parse_figures(text):
    """The 'name = number' lines of one bench run, as a dict; anything else on a line fails."""
    result = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, sep, value = line.partition(" = ")
        if not sep or not name or " " in name.strip():
            raise ValueError(f"not a figure line: {line!r}")
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{name}: not finite")
        result[name.strip()] = number
    if "quad_error_deg" not in result:
        raise ValueError("no quad_error_deg in the run's figures")
    return result


# SUMMARY
def _mean_sigma(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma


def summarize(draws):
    """Mean, sigma, worst and mean + 3 sigma of quad_error_deg, and per-lane delay spread (ps).

    draws maps each seed to its figures. The lane delay sigma is the rms over the four lanes
    of each lane's sigma over the draws, and the lane skew sigma that of each lane's delay
    less the mean of its draw's four. Both are left out when no draw has the lane delays.
    """
    if len(draws) < 2:
        raise ValueError(f"need at least two draws, got {len(draws)}")
    summary = {"draws": len(draws)}
    for figure in ("quad_error_deg", "div_quad_error_deg"):
        values = [figures[figure] for figures in draws.values() if figure in figures]
        if not values:
            continue
        if len(values) != len(draws):
            raise ValueError(f"{figure}: missing in some draws")
        mean, sigma = _mean_sigma(values)
        worst_seed = max(draws, key=lambda seed: draws[seed][figure])
        summary[f"{figure}_mean"] = mean
        summary[f"{figure}_sigma"] = sigma
        summary[f"{figure}_worst"] = draws[worst_seed][figure]
        summary[f"{figure}_worst_seed"] = worst_seed
        summary[f"{figure}_mean_3sigma"] = mean + 3 * sigma
    names = [f"lane_delay_{lane}_ps" for lane in LANES]
    if all(name in figures for figures in draws.values() for name in names):
        sigmas = []
        for lane, name in zip(LANES, names):
            mean, sigma = _mean_sigma([figures[name] for figures in draws.values()])
            summary[f"lane_delay_{lane}_mean_ps"] = mean
            summary[f"lane_delay_{lane}_sigma_ps"] = sigma
            sigmas.append(sigma)
        summary["lane_delay_sigma_ps"] = math.sqrt(sum(s * s for s in sigmas) / len(sigmas))
        # Each lane against the mean of the four in its own draw: what moves the lanes
        # together leaves the quadrature alone. Three degrees of freedom a draw.
        squares = 0.0
        for figures in draws.values():
            delays = [figures[name] for name in names]
            mean = sum(delays) / len(delays)
            squares += sum((d - mean) ** 2 for d in delays)
        summary["lane_skew_sigma_ps"] = math.sqrt(squares / (len(draws) * (len(names) - 1)))
    elif any(name in figures for figures in draws.values() for name in names):
        raise ValueError("lane delays missing in some draws")
    return summary


def report(corner, draws, summary):
    """The summary as text: one figure a line, then each draw's figures in a table."""
    lines = [f"corner = {corner}", f"seeds = {min(draws)} to {max(draws)}"]
    lines += [f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in summary.items()]
    columns = sorted({name for figures in draws.values() for name in figures})
    lines += ["", "seed " + " ".join(columns)]
    for seed in sorted(draws):
        lines.append(f"{seed} " + " ".join(f"{draws[seed].get(name, math.nan):.5g}" for name in columns))
    return "\n".join(lines) + "\n"


# RUNS
def run_one(corner, seed):
    command = [sys.executable, str(ROOT / "benches" / "div.py"), "--corner", corner, "--seed", str(seed)]
    proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if proc.returncode != 0:
        raise RuntimeError(proc.stderr.strip())
    return parse_figures(proc.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="div bench over fixed mismatch seeds of our own")
    runner.seed_arguments(parser, SEEDS, ROOT / "build" / "div_draws", corner="tt", jobs=3)
    args = parser.parse_args(argv)
    seeds = list(range(args.first, args.first + args.count))

    # The header and the cell netlist are written here, before the runs start in parallel.
    Sim("div", args.corner)
    draws, failed = runner.run(seeds, lambda seed: run_one(args.corner, seed), args.jobs, (RuntimeError, ValueError))
    summary = runner.summarize("div draws", summarize, draws, failed)
    if summary is None:
        return 1
    runner.publish(args.out, args.corner, report(args.corner, draws, summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
