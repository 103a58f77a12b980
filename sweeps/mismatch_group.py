"""Copy the leaf netlists with one device group's mismatch switched off (mm_ok=0).

python3 sweeps/mismatch_group.py GROUP OUTDIR
"""

import re
import sys
from pathlib import Path

NETLISTS = Path("build/xschem")

# instance names of each group, as exported from the schematics
GROUPS = {
    "all": {},
    "npn": {"eg_core": r"XQ[12]\["},
    "sources": {"eg_core": r"XM[123] "},
    "pair": {"eg_amp": r"XMN[12] "},
    "load": {"eg_amp": r"XMP[12] "},
    "resistors": {"eg_core": r"XR(1|3A|3B|4)\["},
}


def switch_off(text, pattern):
    lines = text.splitlines()
    hits = 0
    for index, line in enumerate(lines):
        if re.match(pattern, line):
            lines[index] = line + " mm_ok=0"
            hits += 1
    return "\n".join(lines) + "\n", hits


def main(group, outdir):
    if group not in GROUPS:
        print(f"unknown group {group}; groups: {' '.join(GROUPS)}", file=sys.stderr)
        return 2
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for netlist in sorted(NETLISTS.glob("eg_*.spice")):
        text = netlist.read_text()
        pattern = GROUPS[group].get(netlist.stem)
        if pattern:
            text, hits = switch_off(text, pattern)
            if not hits:
                print(f"{netlist}: no instance matches {pattern}", file=sys.stderr)
                return 1
            print(f"{group}: mismatch off on {hits} instances of {netlist.stem}")
        (outdir / netlist.name).write_text(text)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
