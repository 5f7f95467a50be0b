import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import draws as runner  # noqa: E402
import monitor  # noqa: E402
from spicerun import Sim, SimulationError, own_sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SEEDS = range(301, 331)
CASES = ("plus", "minus")
CODE_MAX = 2 ** monitor.CODE_BITS - 1
# Twice the deck's step, for half its CPU: at tt it moved vmon - vmb by +0.12 and +0.42 mV
# (docs/notes/monitor-deck.md).
DRAW_STEP = 20e-12


# ONE DRAW
def trimmed_code(skew, lsb, anchor=monitor.ANCHOR_CODE):
    """Code of phase k - 1 that brings a pair skew of `skew` (s) nearest zero; a longer code delays f_(k-1)."""
    if not lsb > 0:
        raise ValueError(f"LSB must be positive, got {lsb!r}")
    return int(min(max(anchor + round(skew / lsb), 0), CODE_MAX))


def run_one(corner, seed, out):
    """Both cases on one mismatch draw, after the draw's own skew is trimmed out.

    A short run reads the pair's skew at the PFDs' outputs at the anchor codes; the code of
    phase k - 1 takes out whole LSBs of it, and the MIMs set what is left, as a second short
    run at that code reads it, to +5 and -5 ps. The PFDs' own mismatch is part of that skew, since the monitor and
    the pump see only their pulses. Each case is judged against the skew its own run measures,
    at the taps and at the PFDs.
    """
    sim = own_sim("monitor_draws", corner, Path(out) / corner / f"seed{seed}", seed=seed)
    taps, pulses = monitor.calibrate(sim, "taps_anchor", {})
    lsb = monitor.TRIM_LSB[corner]
    code = trimmed_code(pulses, lsb)
    residual = pulses - (code - monitor.ANCHOR_CODE) * lsb
    results = monitor.size_by_lsb(monitor.run_pair(sim, {monitor.other(monitor.PAIR): code}, None, jobs=1))
    draw = {"untrimmed_taps_ps": taps * 1e12, "untrimmed_ps": pulses * 1e12, "code": code,
            "predicted_residual_ps": residual * 1e12, **results}
    (sim.dir / "draw.json").write_text(json.dumps(draw, indent=1) + "\n")
    return draw


# SUMMARY
def summary(draws):
    """Share of right signs and the spread of the reported size, each case and both."""
    if len(draws) < 2:
        raise ValueError(f"need at least two draws, got {len(draws)}")
    figures = {}
    for case in CASES:
        rows = [draws[seed][case] for seed in sorted(draws)]
        for judge, suffix in (("", ""), ("pulse_", "_pulses")):
            skews = np.array([row[f"{judge}skew_ps"] for row in rows])
            errors = np.array([row[f"size_error{suffix}_pct"] for row in rows])
            figures[f"{case}_right_sign{suffix}_pct"] = 100.0 * np.mean([row[f"right_sign{suffix}"] for row in rows])
            figures[f"{case}_size_within{suffix}_pct"] = 100.0 * np.mean([row[f"size_within{suffix}"] for row in rows])
            figures[f"{case}_{judge}skew_min_ps"] = float(skews.min())
            figures[f"{case}_{judge}skew_max_ps"] = float(skews.max())
            figures[f"{case}_size_error{suffix}_mean_pct"] = float(errors.mean())
            figures[f"{case}_size_error{suffix}_sigma_pct"] = float(errors.std(ddof=1))
            figures[f"{case}_size_error{suffix}_worst_pct"] = float(errors[np.argmax(np.abs(errors))])
        sizes = np.array([row["size_ps"] for row in rows])
        figures[f"{case}_size_mean_ps"] = float(sizes.mean())
        figures[f"{case}_size_sigma_ps"] = float(sizes.std(ddof=1))
    gains = np.array([draws[seed]["lsb_gain_mv_per_ps"] for seed in sorted(draws)])
    figures["lsb_gain_mean_mv_per_ps"] = float(gains.mean())
    figures["lsb_gain_sigma_mv_per_ps"] = float(gains.std(ddof=1))
    for suffix in ("", "_pulses"):
        both = [draws[seed]["plus"][f"right_sign{suffix}"] and draws[seed]["minus"][f"right_sign{suffix}"]
                for seed in draws]
        figures[f"both_right_sign{suffix}_pct"] = 100.0 * float(np.mean(both))
    return figures


def report(corner, draws, figures):
    """The summary, one figure a line, then each draw in a table."""
    lines = [f"corner = {corner}", f"seeds = {min(draws)} to {max(draws)}", f"draws = {len(draws)}",
             f"step_ps = {monitor.STEP * 1e12:.4g}",
             f"gain_mv_per_ps = {monitor.GAIN_V_PER_S * 1e-9:.4g}"]
    lines += [f"{name} = {value:.4g}" for name, value in figures.items()]
    columns = ("skew_ps", "pulse_skew_ps", "vdiff_mv", "size_ps", "sign", "right_sign", "right_sign_pulses")
    lines += ["", "seed untrimmed_taps_ps untrimmed_ps code predicted_residual_ps residual_ps lsb_skew_ps lsb_gain_mv_per_ps "
              + " ".join(f"{case}_{name}" for case in CASES for name in columns)]
    for seed in sorted(draws):
        row = draws[seed]
        values = [f"{row['untrimmed_taps_ps']:.2f}", f"{row['untrimmed_ps']:.2f}", str(row["code"]),
                  f"{row['predicted_residual_ps']:.2f}", f"{row['residual_ps']:.2f}", f"{row['lsb']['skew_ps']:.2f}", f"{row['lsb_gain_mv_per_ps']:.4f}"]
        values += [f"{row[case][name]:.3f}" if isinstance(row[case][name], float) else str(row[case][name])
                   for case in CASES for name in columns]
        lines.append(f"{seed} " + " ".join(values))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="monitor deck over mismatch draws of our own seeds")
    runner.seed_arguments(parser, SEEDS, ROOT / "build" / "monitor_draws")
    parser.add_argument("--step", type=float, default=DRAW_STEP, help="largest time step (s)")
    args = parser.parse_args(argv)
    monitor.STEP = args.step
    seeds = list(range(args.first, args.first + args.count))

    # The cell netlist is written here, before the runs start in parallel.
    Sim("monitor_draws", args.corner)
    results, failed = runner.run(seeds, lambda seed: run_one(args.corner, seed, args.out), args.jobs,
                                (SimulationError, ValueError, FileNotFoundError))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{args.corner}_failed.txt").unlink(missing_ok=True)
    if failed:
        (out / f"{args.corner}_failed.txt").write_text("\n".join(failed) + "\n")
        print("monitor draws failed: " + "; ".join(failed), file=sys.stderr)
    figures = runner.summarize("monitor draws", summary, results)
    if figures is None:
        return 1
    runner.publish(out, args.corner, report(args.corner, results, figures) + "".join(f"failed {line}\n" for line in failed))
    if failed:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
