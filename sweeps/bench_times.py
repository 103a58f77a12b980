"""Wall time of every bench run in a signoff output folder, as a Markdown table in minutes.

python3 sweeps/bench_times.py OUT [OUT ...]

A deck's run starts when signoff writes its deck (run.sp) and ends with its last log (post.log when
the bench has a post, else run.log); a command bench's run starts with command.log.cmd and ends with
command.log. Sample runs (CORNER_sample_K) are added up under their corner, and a fault's reruns
(OUT/faults/NAME/run/spec) are listed as "NAME: BENCH". One ngspice run uses one core, so on a
machine that is not oversubscribed this is also its CPU time."""

import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")


RUNS = {"run.sp": ("post.log", "run.log"), "command.log.cmd": ("command.log",)}


def run_seconds(folder):
    for start, logs in RUNS.items():
        if (folder / start).is_file():
            ends = [folder / log for log in logs if (folder / log).is_file()]
            if not ends:
                raise SystemExit(f"{folder}: no log, so the run has no time")
            return max(path.stat().st_mtime for path in ends) - (folder / start).stat().st_mtime
    raise SystemExit(f"{folder}: neither a deck nor a command")


def bench_times(out):
    """{(bench, corner): seconds} over every run folder under OUT/spec and OUT/faults/NAME/run/spec."""
    times = defaultdict(float)
    for folder in sorted(path for path in Path(out).glob("**/spec/*/*") if path.is_dir()):
        fault = folder.parent.parent.parent.parent
        bench = folder.parent.name
        if fault.parent.name == "faults":
            bench = f"{fault.name}: {bench}"
        corner = folder.name.partition("_sample_")[0]
        times[(bench, corner)] += run_seconds(folder)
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
