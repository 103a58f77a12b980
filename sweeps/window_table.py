"""GOOD's supply thresholds over mismatch from a run of make supervisor-mismatch, as an RST table.

python3 sweeps/window_table.py RUN
"""

import csv
import statistics
import sys
from pathlib import Path

THRESHOLDS = [
    ("good_rise_samples", "rising"),
    ("good_fall_samples", "falling"),
]
RANGE_LOW = 0.95
RANGE_HIGH = 1.08


def samples(run):
    """{(row, corner): [volts]} from the run's values.csv, one value a sample."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    found = {}
    with open(path, newline="") as table:
        for entry in csv.DictReader(table):
            corner, _, sample = entry["where"].partition(" sample ")
            if entry["row"] in dict(THRESHOLDS) and sample:
                found.setdefault((entry["row"], corner), []).append(float(entry["value"]))
    return found


def main(run):
    found = samples(run)
    for row, _ in THRESHOLDS:
        if not any(key[0] == row for key in found):
            raise SystemExit(f"{run}: no sample values of {row}; the row failed to run, see spec/table.md")
    corners = list(dict.fromkeys(corner for _, corner in found))

    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Threshold",
        "     - Samples",
        "     - Mean (V)",
        "     - Sigma (mV)",
        "     - Least (V)",
        "     - Greatest (V)",
    ]
    rise_sigma = 0.0
    for corner in corners:
        for row, threshold in THRESHOLDS:
            volts = found.get((row, corner))
            if not volts or len(volts) < 2:
                raise SystemExit(f"{run}: {row} has {len(volts or [])} samples at {corner}, needs 2 or more")
            mean, sigma = statistics.fmean(volts), statistics.stdev(volts)
            if threshold == "rising":
                rise_sigma = max(rise_sigma, sigma)
            lines += [f"   * - {corner}", f"     - {threshold}", f"     - {len(volts)}", f"     - {mean:.4f}",
                      f"     - {sigma * 1e3:.2f}", f"     - {min(volts):.4f}", f"     - {max(volts):.4f}"]

    print(f"Fixed seeds, one run a sample, from {run}.\n")
    print("\n".join(lines))
    print(f"\nWith the largest rising sigma, {rise_sigma * 1e3:.2f} mV, the window rows take "
          f"{RANGE_LOW + 3 * rise_sigma:.3f} V and {RANGE_HIGH - 3 * rise_sigma:.3f} V.")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1])
