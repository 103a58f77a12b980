"""VREF sigma by device group from the runs of make mismatch-split, as an RST table.

python3 sweeps/mismatch_table.py RUNS SAMPLES SEED
"""

import csv
import math
import sys
from pathlib import Path

# the plan's budget, mV at VREF (the amplifier's line covers the pair and its loads)
GROUPS = [
    ("npn", "Q1 and Q2 clusters", 2.2),
    ("sources", "M1, M2 and M3", 1.0),
    ("pair", "input pair MN1, MN2", None),
    ("load", "load pair MP1, MP2", None),
    ("resistors", "R1, R3A, R3B and R4", 0.4),
]
AMPLIFIER_BUDGET = 1.4
TOTAL_BUDGET = 2.8


def sigma_mv(runs, group):
    path = Path(runs) / group / "spec" / "values.csv"
    with open(path, newline="") as table:
        rows = [row for row in csv.DictReader(table) if row["row"] == "vref_sigma"]
    if len(rows) != 1:
        raise SystemExit(f"{path}: expected one vref_sigma row, found {len(rows)}")
    return float(rows[0]["value"]) * 1e3


def main(runs, samples, seed):
    total = sigma_mv(runs, "all")
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Device group",
        "     - Sigma with the group off (mV)",
        "     - Share of the sigma (mV)",
        "     - Budget (mV)",
        "   * - none (all mismatch on)",
        f"     - {total:.3f}",
        "     -",
        f"     - {TOTAL_BUDGET}",
    ]
    shares = {}
    for group, what, budget in GROUPS:
        without = sigma_mv(runs, group)
        share = math.sqrt(max(total ** 2 - without ** 2, 0.0))
        shares[group] = share
        lines += [f"   * - {what}", f"     - {without:.3f}", f"     - {share:.3f}",
                  f"     - {budget if budget is not None else ''}"]
    amplifier = math.hypot(shares["pair"], shares["load"])
    together = math.sqrt(sum(value ** 2 for value in shares.values()))
    lines += ["   * - input and load pairs together", "     -", f"     - {amplifier:.3f}",
              f"     - {AMPLIFIER_BUDGET}",
              "   * - root sum of squares of the shares", "     -", f"     - {together:.3f}",
              f"     - {TOTAL_BUDGET}"]
    print(f"{samples} samples at tt from seed {seed}, one run a group.\n")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
