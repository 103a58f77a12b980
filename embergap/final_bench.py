"""A clocked transient of the whole macro, with VREF's final value from an operating point.

    python3 -m embergap.final_bench NAME

runs benches/NAME.sp, a transient of the macro that writes NAME.dat, and then
benches/NAME_final.sp, the operating point of the same netlist after READY: PD low, the
clock still, and the sequencer's bridge holding READY and RELEASE high. After READY the
filter's bypass is open and VREF follows the core with the filter's time constant of
about 125 us, so the end of a 20 us run is not VREF's final value (The quiet output:
eg_filter, in the plan).

The operating point needs the sequencer's outputs high, which the sequencer gives only
after 160 clock periods. The final deck therefore gets the macro's netlist with one line
changed: the bridge's low level is the supply, so both outputs read high. The two decks
list the same instances in the same order, which this script checks, so a mismatch
sample draws the same deviations in both runs.

Both decks get the corner's header and the cells' netlist from signoff ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST). The post then times settling against the final value, and prints the
step that VREF takes when the bypass opens and how often GOOD fell before READY.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from embergap import measure
from embergap.measure import MeasureError
from embergap.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BRIDGE = ".model eg_seq_dac dac_bridge out_low=0 out_high={vdd}"
BRIDGE_HELD = ".model eg_seq_dac dac_bridge out_low={vdd} out_high={vdd}"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)


def assemble(deck, header, netlist, held=False):
    """The deck behind the header and the cells' netlist, with the product's netlist inlined."""
    lines = deck.read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}",
           f".include {Path(os.environ['PDK_ROOT']) / KIT_CELLS}"]
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            included = (deck.parent / words[1]).resolve()
            if included.name == "leaves.inc":
                continue  # the cells come from signoff's netlist
            text = included.read_text().replace("$ROOT", str(ROOT))
            if held:
                if text.count(BRIDGE) != 1:
                    raise MeasureError(f"{included} does not hold the line '{BRIDGE}' once")
                text = text.replace(BRIDGE, BRIDGE_HELD)
            out.append(text)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def instances(deck):
    """(name, nodes) of every element line of a deck, values left out."""
    found = []
    control = False
    for line in deck.read_text().splitlines():
        words = line.split()
        if words[:1] in ([".control"], [".endc"]):
            control = words[0] == ".control"
            continue
        if control or not words or words[0][0] in "*.+" or words[0][0].lower() not in "vrcxi":
            continue
        count = {"x": len(words) - 1, "v": 2, "r": 2, "c": 2, "i": 2}[words[0][0].lower()]
        found.append((words[0].lower(), [word.lower() for word in words[1:1 + count]]))
    return found


def run(name, text, run_dir):
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    log = run_dir / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=out, stderr=subprocess.STDOUT)
    log_text = log.read_text(errors="replace")
    if status.returncode != 0 or "Error" in log_text or "error:" in log_text.lower():
        raise MeasureError(f"{deck}: ngspice failed, see {log}")
    figures = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def bypass_step(times, vref, ready, level, before=50e-9, after=0.5e-6):
    """VREF's step when the bypass opens, in millivolts: from just before READY rises to
    0.5 us after, which is 0.4% of the filter's time constant."""
    rise = measure.ready_instant(times, ready, level)
    if rise + after > times[-1]:
        raise MeasureError(f"the record ends {times[-1] - rise:g} s after READY, under {after:g} s")
    return (measure.interpolate(times, vref, rise + after) - measure.interpolate(times, vref, rise - before)) * 1e3


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m embergap.final_bench NAME", file=sys.stderr)
        return 2
    name = arguments[0]
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / name)).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    transient, final = BENCHES / f"{name}.sp", BENCHES / f"{name}_final.sp"

    try:
        if instances(transient) != instances(final):
            raise MeasureError(f"{transient.name} and {final.name} do not list the same instances in the same order")
        figures = run(name, assemble(transient, header, netlist), run_dir)
        vref_final = run(f"{name}_final", assemble(final, header, netlist, held=True), run_dir).get("vref_final_v")
        if vref_final is None:
            raise MeasureError(f"{final.name} printed no vref_final_v")
        table = read_wrdata(run_dir / f"{name}.dat")
        times, vref, ready, pd, good = (table.column(column) for column in ("time", "vref", "ready", "pd", "good"))
        timing, reason = measure.wake_timing(times, vref, ready, pd, final=vref_final)
        step = bypass_step(times, vref, ready, max(pd) / 2)
        drops = measure.good_drops(times, good, ready, max(pd) / 2)
    except MeasureError as error:
        print(f"embergap.final_bench {name}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    figures.update(vref_final_v=vref_final, bypass_step_mv=step, good_drops=drops, **timing)
    if reason:
        print(f"embergap.final_bench {name}: {' '.join(reason.split())}", file=sys.stderr)
    for figure, value in figures.items():
        if math.isinf(value) or math.isnan(value) and not reason:
            print(f"embergap.final_bench {name}: {figure} came out as {value}", file=sys.stderr)
            return 1
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
