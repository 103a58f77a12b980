"""Model decks with KLU against Sparse: python3 -m embergap.solver_check KLU_RUN SPARSE_RUN (each a spec folder)."""

import sys
from pathlib import Path

from embergap.measure import MeasureError
from embergap.wrdata import read_wrdata

CORNERS = ("tt", "slow_cold", "fast_hot")
LIMIT_UV = 10.0

# A current into the core moves VREF by about R4 times it.
VOLTS_PER_AMPERE = 1.2e5

# deck: its files, and the volts at VREF that one unit of their values stands for
DECKS = {
    "clusters": (("clusters_*.dat", "legs_*.dat"), 1.0),
    "macro": (("macro_*.dat",), 1.0),
    "sources": (("sources_*.dat",), VOLTS_PER_AMPERE),
    "sense": (("sense_*.dat",), VOLTS_PER_AMPERE),
    "mismatch": (("units.dat", "segment_copies.dat"), 1.0),
    "mismatch sources": (("source_copies.dat",), VOLTS_PER_AMPERE),
    "model": (("model.dat",), 1.0),
}


def largest_difference(first, second, scale):
    """Largest difference between two wrdata files with the same columns, in volts at VREF."""
    one, other = read_wrdata(first), read_wrdata(second)
    if set(one.columns) != set(other.columns):
        raise MeasureError(f"{first} and {second} differ in columns")
    worst = 0.0
    for name, values in one.columns.items():
        theirs = other.columns[name]
        if len(values) != len(theirs):
            raise MeasureError(f"{first}: column {name} differs in length from {second}")
        for mine, reference in zip(values, theirs):
            worst = max(worst, abs(mine - reference) * scale)
    return worst


def compare(klu_run, sparse_run, corner):
    results = {}
    for deck, (patterns, scale) in DECKS.items():
        files = sorted(path for pattern in patterns for path in (Path(klu_run) / "model" / corner).glob(pattern))
        if not files:
            raise MeasureError(f"{klu_run}: no files of the {deck} deck at {corner}")
        results[deck] = max(largest_difference(path, Path(sparse_run) / "model" / corner / path.name, scale)
                            for path in files)
    return results


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    failed = False
    print("| corner | " + " | ".join(DECKS) + " |")
    print("|---|" + "---|" * len(DECKS))
    for corner in CORNERS:
        results = compare(sys.argv[1], sys.argv[2], corner)
        failed |= any(value * 1e6 > LIMIT_UV for value in results.values())
        print(f"| {corner} | " + " | ".join(f"{value * 1e6:.2f}" for value in results.values()) + " |")
    print(f"largest difference in uV at VREF; limit {LIMIT_UV:g} uV")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"solver check: {error}", file=sys.stderr)
        sys.exit(1)
