"""Datasheet plots from a model bench run: python -m hipsi.plots RUN_FOLDER OUTPUT_FOLDER"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import model, parameters
from .figures import read_table

LENGTHS = (64, 256, 1024, 4096)
SIZE = (6.0, 3.6)


def noise_plot(blocks, output):
    """Input-referred density of the unchopped CCIA at gain 64."""
    frequency, density = parameters.noise_density(blocks / "ccia_noise")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, 1e9 * density)
    axes.axvline(30.72e3, color="grey", linestyle="--", linewidth=0.8)
    axes.annotate("chopper, 30.72 kHz", (30.72e3, 1e9 * density.max()), fontsize=8, ha="left", va="top")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("CCIA input-referred noise, gain 64, chopper held")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def settling_plot(blocks, output):
    """CCIA output across one DST window at gain 64 and +9 mV, and its error against the final value."""
    table = read_table(blocks / "ccia_step" / "ccia_window.dat", ["time", "output"])
    time, value = np.array(table["time"]), np.array(table["output"])
    final = np.interp(72.2e-6, time, value)
    inside = (time > 14.01e-6) & (time <= 28.24e-6)
    window = 1e6 * (time[inside] - 14e-6)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 1.4 * SIZE[1]), sharex=True)
    upper.plot(window, 1e3 * value[inside])
    upper.set_ylabel("output (mV)")
    upper.set_title("CCIA into CS1 across one DST window, gain 64, +9.0 mV")
    lower.semilogy(window, np.maximum(100 * np.abs(value[inside] / final - 1), 1e-5))
    lower.axhline(0.1, color="grey", linestyle="--", linewidth=0.8)
    lower.set_ylabel("error (%)")
    lower.set_xlabel("time from the window's start (us)")
    for axes in (upper, lower):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def resolution_plot(values, output):
    """Effective resolution from the model against N, at both gains."""
    figure, axes = plt.subplots(figsize=SIZE)
    for gain in (64, 16):
        bits = [model.effective_resolution(values, length=length, gain=gain) for length in LENGTHS]
        print(f"plots: gain {gain}: " + ", ".join(f"N = {n}: {b:.2f} bits" for n, b in zip(LENGTHS, bits)), flush=True)
        axes.semilogx(LENGTHS, bits, marker="o", label=f"gain {gain}", base=2)
    axes.axhline(14.5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks(LENGTHS, [str(length) for length in LENGTHS])
    axes.set_xlabel("integrations a conversion, N")
    axes.set_ylabel("effective resolution (bits)")
    axes.set_title("Model at the typical corner")
    axes.legend()
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python -m hipsi.plots RUN_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    run, target = Path(arguments[0]), Path(arguments[1])
    blocks = run / "blocks"
    temperature, supply = parameters.corner_of((run / "header.spice").read_text())
    values = parameters.read(blocks, (run / "cells.spice").read_text(), temperature, None, supply)

    # draw each plot from the run's own files
    print(f"plots: from {run}", flush=True)
    noise_plot(blocks, target / "ccia_noise.png")
    settling_plot(blocks, target / "ccia_settling.png")
    resolution_plot(values, target / "model_resolution.png")
    print(f"plots: wrote three plots to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
