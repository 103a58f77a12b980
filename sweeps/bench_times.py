"""Wall time of every bench run in a signoff output folder, as a Markdown table in minutes.

python3 sweeps/bench_times.py OUT [OUT ...]

A run starts when signoff writes its deck (run.sp) and ends with its last log (post.log when the
bench has a post, else run.log). Sample runs (CORNER_sample_K) are added up under their corner.
One ngspice run uses one core, so on a machine that is not oversubscribed this is also its CPU time."""

import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")


def run_seconds(folder):
    deck = folder / "run.sp"
    ends = [path for path in (folder / "post.log", folder / "run.log") if path.is_file()]
    if not deck.is_file() or not ends:
        raise SystemExit(f"{folder}: no deck or no log, so the run has no time")
    return max(path.stat().st_mtime for path in ends) - deck.stat().st_mtime


def bench_times(out):
    """{(bench, corner): seconds} over every run folder under OUT/*/BENCH/CORNER."""
    times = defaultdict(float)
    for deck in sorted(Path(out).glob("*/*/*/run.sp")):
        folder = deck.parent
        corner = folder.name.partition("_sample_")[0]
        times[(folder.parent.name, corner)] += run_seconds(folder)
    if not times:
        raise SystemExit(f"{out}: no run folders")
    return times


def main(outs):
    if not outs:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    times = defaultdict(float)
    for out in outs:
        for key, seconds in bench_times(out).items():
            times[key] += seconds
    benches = sorted({bench for bench, _ in times}, key=lambda bench: -sum(times.get((bench, c), 0.0) for c in CORNERS))
    corners = list(CORNERS) + sorted({corner for _, corner in times} - set(CORNERS))
    print("| bench | " + " | ".join(corners) + " | total |")
    print("|---|" + "---|" * (len(corners) + 1))
    for bench in benches:
        cells = [f"{times[(bench, corner)] / 60:.1f}" if (bench, corner) in times else "" for corner in corners]
        total = sum(times.get((bench, corner), 0.0) for corner in corners)
        print(f"| {bench} | " + " | ".join(cells) + f" | {total / 60:.1f} |")
    print(f"\nAll runs: {sum(times.values()) / 60:.1f} minutes.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
