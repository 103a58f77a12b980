"""Yield of the untrimmed VREF from the model: python3 -m embergap.yield_run RUN_FOLDER [SAMPLES [PNG]]."""

import math
import random
import sys
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
CENTRE, WINDOW = 0.5, 0.015
SEED = 2026


def read_sigma(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    return values


def draw(values, samples, seed):
    """VREF of each sample: the model's VREF plus every part's share times a normal draw."""
    generator = random.Random(seed)
    parts = [value for name, value in values.items() if name not in ("temp", "vref")]
    return [values["vref"] + sum(part * generator.gauss(0, 1) for part in parts) for _ in range(samples)]


def main():
    run = Path(sys.argv[1])
    samples = int(sys.argv[2]) if len(sys.argv) > 2 else 2000
    low, high = CENTRE * (1 - WINDOW), CENTRE * (1 + WINDOW)
    drawn = {}
    print("| corner | model VREF (V) | model sigma (mV) | samples | inside 0.4925 to 0.5075 V | yield |")
    print("|---|---|---|---|---|---|")
    for index, corner in enumerate(CORNERS):
        values = read_sigma(run / "model" / corner / "sigma.dat")
        sigma = math.sqrt(sum(value ** 2 for name, value in values.items() if name not in ("temp", "vref")))
        vrefs = draw(values, samples, SEED + index)
        inside = sum(low <= vref <= high for vref in vrefs)
        drawn[corner] = vrefs
        print(f"| {corner} | {values['vref']:.5f} | {sigma * 1e3:.3f} | {samples} | {inside} | {100 * inside / samples:.2f}% |")

    if len(sys.argv) > 3:
        histogram(drawn, low, high, sys.argv[3])


def histogram(drawn, low, high, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner, vrefs in drawn.items():
        axes.hist([vref * 1e3 for vref in vrefs], bins=50, histtype="step", label=corner)
    for edge in (low, high):
        axes.axvline(edge * 1e3, color="black", linestyle="--")
    axes.set_xlabel("untrimmed VREF (mV), model samples")
    axes.set_ylabel("samples")
    axes.legend()
    figure.tight_layout()
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    main()
