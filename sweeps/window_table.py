"""GOOD's supply thresholds over mismatch from a run of make supervisor-mismatch, as an RST table.

python3 sweeps/window_table.py RUN
"""

import re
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
    """{(row, corner): [volts]} and {corner: [failed samples]} from each sample's run.log.

    signoff leaves a row's values out of values.csv once any sample fails, so the
    thresholds are read from the logs, and a sample without both, or with an error line, is listed as failed."""
    folder = Path(run) / "spec" / "window"
    if not folder.is_dir():
        raise SystemExit(f"{folder}: no such folder")
    found, failed = {}, {}
    for log in sorted(folder.glob("*_sample_*/run.log")):
        corner, _, sample = log.parent.name.partition("_sample_")
        text = log.read_text(errors="replace")
        figures = dict(re.findall(r"^(good_rise_v|good_fall_v)\s*=\s*(\S+)", text, re.M))
        if set(figures) != {"good_rise_v", "good_fall_v"} or re.search(r"^Error:", text, re.M):
            failed.setdefault(corner, []).append(int(sample))
            continue
        found.setdefault(("good_rise_samples", corner), []).append(float(figures["good_rise_v"]))
        found.setdefault(("good_fall_samples", corner), []).append(float(figures["good_fall_v"]))
    return found, failed


def main(run):
    found, failed = samples(run)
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
    for corner, numbers in failed.items():
        print(f"\nAt {corner}, {len(numbers)} samples gave no threshold (samples {', '.join(map(str, sorted(numbers)))}).")
    print(f"\nWith the largest rising sigma, {rise_sigma * 1e3:.2f} mV, the window rows take "
          f"{RANGE_LOW + 3 * rise_sigma:.3f} V and {RANGE_HIGH - 3 * rise_sigma:.3f} V.")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1])
