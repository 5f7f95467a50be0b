"""Runs one bench over mismatch seeds of our own, in parallel, and writes its summary."""
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


def seed_arguments(parser, seeds, out, corner="ss", jobs=2, corners=("tt", "ss", "ff")):
    """The options every draws runner takes: corner, first seed, count, jobs and run folder."""
    parser.add_argument("--corner", default=corner, choices=corners)
    parser.add_argument("--first", type=int, default=seeds.start)
    parser.add_argument("--count", type=int, default=len(seeds))
    parser.add_argument("--jobs", type=int, default=jobs, help="ngspice runs at once, one thread each")
    parser.add_argument("--out", default=str(out))


def run(seeds, one, jobs, errors):
    """one(seed) for every seed, `jobs` at once; (results by seed, a line for each seed that failed).

    Only the exceptions in `errors` count as a failed draw; any other stops the runner.
    """
    if not seeds:
        raise ValueError("no seeds to run")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {seed: pool.submit(one, seed) for seed in seeds}
    results, failed = {}, []
    for seed, future in futures.items():
        try:
            results[seed] = future.result()
        except errors as error:
            failed.append(f"seed {seed}: {error}")
    return results, failed


def summarize(label, summary, results, failed=()):
    """summary(results), or None with the reason on stderr when a seed failed, the summary fails or a figure is not finite."""
    if failed:
        print(f"{label} failed: " + "; ".join(failed), file=sys.stderr)
        return None
    try:
        figures = summary(results)
    except ValueError as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        return None
    numbers = [value for value in figures.values() if isinstance(value, (int, float))]
    if not all(math.isfinite(value) for value in numbers):
        print(f"{label} failed: a summary figure is not finite", file=sys.stderr)
        return None
    return figures


def publish(out, corner, text):
    """The report as CORNER.txt in the run folder, and on stdout."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{corner}.txt").write_text(text)
    print(text, end="")
