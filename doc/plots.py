"""Datasheet curves from a sign-off run: python3 doc/plots.py [RUN_FOLDER], writes doc/wake.png and doc/tc.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from embergap.wrdata import read_wrdata

CORNERS = ("tt", "slow_cold", "fast_hot")
HERE = Path(__file__).resolve().parent


def curves(run, bench, name):
    return {corner: read_wrdata(Path(run) / bench / corner / name) for corner in CORNERS}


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


if __name__ == "__main__":
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/embergap/spec"
    wake(run)
    temperature(run)
