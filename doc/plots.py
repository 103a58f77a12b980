"""Datasheet curves from a sign-off run: python3 doc/plots.py [RUN_FOLDER], writes its PNGs into doc/."""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FuncFormatter, NullFormatter

from embergap.measure import MeasureError
from embergap.wrdata import parse_number, read_wrdata

CORNERS = ("tt", "slow_cold", "fast_hot")
HERE = Path(__file__).resolve().parent


def curves(run, bench, name):
    return {corner: read_wrdata(Path(run) / bench / corner / name) for corner in CORNERS}


def read_columns(path, count):
    """Rows of a wrdata file written without wr_vecnames, count numbers a row."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        values = [parse_number(field) for field in fields]
        if len(values) != count or any(value is None or not math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} is not {count} finite numbers")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return list(zip(*rows))


def bare_curves(run, bench, name, count):
    return {corner: read_columns(Path(run) / bench / corner / name, count) for corner in CORNERS}


def wake(run):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), height_ratios=(3, 1))
    for corner, table in curves(run, "wake", "wake.dat").items():
        time_us = [time * 1e6 for time in table.column("time")]
        top.plot(time_us, table.column("vref"), label=corner)
        bottom.plot(time_us, table.column("ready"), label=corner)
    top.set_ylabel("VREF (V)")
    top.set_ylim(0.47, 0.53)
    top.legend()
    top.grid(True)
    bottom.set_ylabel("READY (V)")
    bottom.set_xlabel("time (us), PD falls at 2 us")
    bottom.grid(True)
    figure.tight_layout()
    figure.savefig(HERE / "wake.png", dpi=90)


def temperature(run):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner, table in curves(run, "tc", "tc.dat").items():
        axes.plot(table.column("temp", "temp-sweep"), [vref * 1e3 for vref in table.column("vref")], label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.legend()
    axes.grid(True)
    figure.tight_layout()
    figure.savefig(HERE / "tc.png", dpi=90)


def supply(run):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner, table in curves(run, "supply", "supply.dat").items():
        axes.plot(table.column("vdd"), [vref * 1e3 for vref in table.column("vref")], marker=".", label=corner)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("VREF (mV)")
    axes.legend()
    axes.grid(True)
    figure.tight_layout()
    figure.savefig(HERE / "supply.png", dpi=90)


def rejection(run):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner, (frequency, real, imaginary) in bare_curves(run, "supply", "supply_ac.dat", 3).items():
        gain = [math.hypot(re, im) for re, im in zip(real, imaginary)]
        axes.semilogx(frequency, [-20 * math.log10(value) for value in gain], label=corner)
    axes.axhline(25, color="grey", linestyle="--", linewidth=1)
    axes.axvline(1e6, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.legend()
    axes.grid(True, which="both", alpha=0.4)
    figure.tight_layout()
    figure.savefig(HERE / "psrr.png", dpi=90)


def noise(run):
    """VREF's density after READY (bypass open, solid) and before it (bypass closed, dashed)."""
    figure, axes = plt.subplots(figsize=(6, 3.5))
    after = bare_curves(run, "noise", "noise_density.dat", 2)
    before = bare_curves(run, "noise", "noise_density_closed.dat", 2)
    for corner in CORNERS:
        frequency, density = after[corner]
        line, = axes.loglog(frequency, [value * 1e9 for value in density], label=f"{corner}, after READY")
        frequency, density = before[corner]
        axes.loglog(frequency, [value * 1e9 for value in density], linestyle="--", color=line.get_color(),
                    label=f"{corner}, before READY")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VREF noise (nV/rtHz)")
    axes.set_yticks([10, 30, 100, 300, 1000, 3000])
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.legend(fontsize=7)
    axes.grid(True, which="both", alpha=0.4)
    figure.tight_layout()
    figure.savefig(HERE / "noise.png", dpi=90)


PLOTS = {"wake": (wake,), "tc": (temperature,), "supply": (supply, rejection), "noise": (noise,)}

if __name__ == "__main__":
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/embergap/spec"

    # A run of a few benches (signoff sim) leaves the other benches' curves as they are.
    for bench, draws in PLOTS.items():
        if not (Path(run) / bench).is_dir():
            print(f"no {bench} runs in {run}, its curves are left as they are", file=sys.stderr)
            continue
        for draw in draws:
            draw(run)
