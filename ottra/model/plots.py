"""Bathtub and statistical eye plots of the model"""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

from . import bank, eye, nominal


def plot(corner, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    print(f"plots: building the nominal {corner} bank", flush=True)
    model = nominal.from_record(corner, nominal.RECORDS[corner])
    code, _ = bank.best_code(model)
    print(f"plots: eq code {code}, the widest lone bathtub", flush=True)
    margin = bank.timing_margin(model, code)
    lane = model.lanes[margin.lane]
    link = model.links(code)[margin.lane]
    offset = lane.offsets[0] if margin.slicer == "d0" else lane.offsets[1]
    noise = float(np.hypot(bank.NOISE, lane.noise))
    link = dataclasses.replace(link, offset=offset, noise=noise)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    centre = margin.centre_ui
    caption = (f"{corner}, eq code {code}, lane {margin.lane} slicer {margin.slicer}; "
               f"{bank.JITTER * 1e12:g} ps rms RJ, {noise * 1e3:.2f} mV rms noise")

    # Draw the bathtub about the eye's centre
    tub = margin.bathtub
    shifted = np.mod(tub.phases_ui - centre + 0.5, 1.0) - 0.5
    order = np.argsort(shifted)
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.semilogy(shifted[order], np.maximum(tub.rates[order], 1e-30), color="tab:blue")
    axes.axhline(eye.TARGET_BER, color="tab:red", linestyle="--", linewidth=0.8)
    axes.set_ylim(1e-30, 1)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("bit error rate (estimate)")
    axes.set_title(f"Bathtub: {margin.width_ui:.3f} UI open at 1e-12\n{caption}", fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    bathtub_path = folder / f"model_bathtub_{corner}.png"
    figure.savefig(bathtub_path, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {bathtub_path}", flush=True)

    # Draw the BER contours over phase and threshold
    print("plots: working out the statistical eye", flush=True)
    contours = eye.statistical_eye(link, bank.JITTER, span=0.3, points=121, samples_per_ui=64)
    phases = np.mod(contours.phases_ui - centre + 0.5, 1.0) - 0.5
    order = np.argsort(phases)
    levels = np.log10(np.maximum(contours.rates[order].T, 1e-30))
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    filled = axes.contourf(phases[order], contours.thresholds * 1e3, levels, levels=np.arange(-30, 1, 3),
                           cmap="viridis")
    lines = axes.contour(phases[order], contours.thresholds * 1e3, levels, levels=[-12, -9, -6],
                         colors="white", linewidths=0.8)
    axes.clabel(lines, fmt=lambda value: f"1e{value:.0f}", fontsize=7)
    axes.axhline(offset * 1e3, color="tab:red", linestyle="--", linewidth=0.8)
    figure.colorbar(filled, ax=axes, label="log10 bit error rate")
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("slicer threshold (mV, combiner output)")
    axes.set_title(f"Statistical eye\n{caption}", fontsize=8)
    figure.tight_layout()
    eye_path = folder / f"model_eye_{corner}.png"
    figure.savefig(eye_path, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {eye_path}", flush=True)
    return bathtub_path, eye_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ottra.model.plots",
                                     description="Plot the model's bathtub and statistical eye.")
    parser.add_argument("--corner", default="slow", choices=sorted(nominal.RECORDS))
    parser.add_argument("folder", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    plot(arguments.corner, arguments.folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
