"""Up/dn ratio of the pump under mismatch, on fixed seeds of our own, with a summary."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cp  # noqa: E402
import draws as runner  # noqa: E402
from spicerun import Sim, SimulationError, own_sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SEEDS = range(201, 231)


# ONE DRAW
def run_one(corner, seed, out):
    """Ratio figures of one bias and one cp4 on mismatch seed `seed`, in a folder of its own."""
    sim = own_sim("pump_draws", corner, Path(out) / corner / f"seed{seed}", seed=seed)
    v, i_up, i_dn = cp.pump_sweep(sim)
    return cp.ratio_figures(v, i_up, i_dn, sim.vdd)


# REPORT
def report(corner, draws, summary):
    """The summary as text, one figure a line, then each draw's figures in a table."""
    lines = [f"corner = {corner}", f"seeds = {min(draws)} to {max(draws)}",
             f"event_charge_fc = {cp.EVENT_CHARGE * 1e15:.4g}", f"charge_per_ps_fc = {cp.CHARGE_PER_PS * 1e15:.4g}"]
    lines += [f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in summary.items()]
    lines += ["", "seed ratio_error_pct mismatch_pct"]
    for seed in sorted(draws):
        lines.append(f"{seed} {draws[seed]['ratio_error_pct']:.4f} {draws[seed]['mismatch_pct']:.4f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="pump up/dn ratio over fixed mismatch seeds of our own")
    runner.seed_arguments(parser, SEEDS, ROOT / "build" / "pump_draws")
    args = parser.parse_args(argv)
    seeds = list(range(args.first, args.first + args.count))

    # The cell netlist is written here, before the runs start in parallel.
    Sim("pump_draws", args.corner)
    draws, failed = runner.run(seeds, lambda seed: run_one(args.corner, seed, args.out), args.jobs,
                               (SimulationError, ValueError, FileNotFoundError))
    summary = runner.summarize("pump draws", cp.ratio_summary, draws, failed)
    if summary is None:
        return 1
    runner.publish(args.out, args.corner, report(args.corner, draws, summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
