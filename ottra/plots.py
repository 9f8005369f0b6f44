"""Plots of a lane run"""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import lane, measure


def eye_plot(folder, output, corner, start_bits=lane.STARTUP_BITS):
    """Fold the combiner output of a lane run over two UIs and save it as a small PNG."""
    waves = lane.read_waves(Path(folder) / "lane.txt", lane.VECTORS)
    time = waves["time"]
    combined = (waves["v(xrx.cmbp)"] - waves["v(xrx.cmbn)"]) * 1e3
    first = start_bits * lane.UI
    inside = time >= first
    phase = ((time[inside] - first) % (2 * lane.UI)) / lane.UI

    # Break the trace at each fold
    folds = np.nonzero(np.diff(phase) < 0)[0] + 1
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=90)
    for piece_phase, piece_value in zip(np.split(phase, folds), np.split(combined[inside], folds)):
        axes.plot(piece_phase, piece_value, color="tab:blue", linewidth=0.4, alpha=0.5)

    # Mark the data clock
    sampling = measure.rising_crossings(time, waves["v(xrx.ckd)"], float(waves["v(xrx.ckd)"].max()) / 2)
    sampling = sampling[sampling > first]
    for moment in np.unique(np.round(((sampling - first) % lane.UI) / lane.UI, 2)):
        for shift in (0, 1):
            axes.axvline(moment + shift, color="tab:red", linewidth=0.6, linestyle="--")
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"Combiner output, transistor lane, {corner}, extracted equaliser", fontsize=9)
    axes.set_xlim(0, 2)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="Plot a lane run")
    parser.add_argument("folder", help="run folder of bench lane, holding lane.txt")
    parser.add_argument("output")
    parser.add_argument("--corner", default="typical")
    arguments = parser.parse_args()
    eye_plot(arguments.folder, arguments.output, arguments.corner)


if __name__ == "__main__":
    main()
