"""Output noise density at VREF split by schematic device, from a one-frequency .noise run."""

import math
import re
from pathlib import Path

from embergap.measure import MeasureError
from embergap.wrdata import parse_number

PREFIX = "onoise_"


def read_totals(path):
    """{noise generator name: output density in V/rtHz} from ngspice's print of the noise1 plot at one frequency."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text(encoding="ascii").splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    totals = {}
    for line in lines:
        match = re.fullmatch(r"\s*(\S.*?)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}: unreadable line {line.strip()[:60]!r}")
        value = parse_number(match[2])
        if value is None or not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}: {match[1]} = {match[2]} is no noise voltage")
        totals[match[1].lower()] = value
    if "onoise_spectrum" not in totals or not any(name.startswith(PREFIX) for name in totals):
        raise MeasureError(f"{path}: no per-device noise (run .noise with a points-per-summary count)")
    return totals


def device(generator):
    """x1.xloop.xcore.xr3a[5] from n.x1.xloop.xcore.xr3a[5].nrppd: the instance path less the kit's own inner level.
    A testbench element at the top has no path and stands for itself."""
    parts = generator.split(".")
    if len(parts) < 3:
        return generator
    return ".".join(parts[1:-1])


def group(instance):
    """One schematic device, named from its leaf down: bus units such as xr3a[5] or xr3a_5 count as one.

    The testbench's instance of the macro and the loop level inside eg_analog (xloop) name no device."""
    parts = instance.split(".")
    parts[-1] = re.sub(r"(\[\d+\]|_\d+)$", "", parts[-1])
    parts = parts[1:] or parts
    if len(parts) > 1 and parts[0] == "xloop":
        parts = parts[1:]
    return ".".join(part[1:] if part.startswith("x") else part for part in parts)


def contributions(totals):
    """{device group: V/rtHz}, each group the root sum of squares of its generators.

    A device's total sits beside its parts (name_flicker, name_thermal), so a name is kept only
    where no shorter kept name is its prefix."""
    names = sorted(name[len(PREFIX):] for name in totals if name.startswith(PREFIX) and name != "onoise_spectrum")
    kept = []
    for name in names:
        if not any(name.startswith(other + "_") for other in kept):
            kept.append(name)
    power = {}
    for name in kept:
        key = group(device(name))
        power[key] = power.get(key, 0.0) + totals[PREFIX + name] ** 2
    return {key: math.sqrt(value) for key, value in power.items()}


def noise_report(path, count=10):
    totals = read_totals(path)
    parts = contributions(totals)
    total = totals["onoise_spectrum"]
    rss = math.sqrt(sum(value ** 2 for value in parts.values()))
    if abs(rss - total) > 0.02 * total:
        raise MeasureError(f"device contributions add to {rss:.3g} V, the total is {total:.3g} V")
    figures = {"density_10khz_nv": total * 1e9}
    for key, value in sorted(parts.items(), key=lambda item: -item[1])[:count]:
        figures["density_" + re.sub(r"\W+", "_", key).strip("_") + "_nv"] = value * 1e9
    return figures
