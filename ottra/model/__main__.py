"""Model bench"""

import os
import sys
from pathlib import Path

import numpy as np

from . import bank, tables
from .spice import SimulationError
from .training import say, train


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        run = train(folder, os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                    float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except SimulationError as error:
        say(f"characterisation failed: {error}")
        return 1
    found, model, failure = run.found, run.model, run.failure
    seconds = sum(found.cpu_seconds.values())
    for name, value in run.figures.items():
        print(f"{name} = {value}", flush=True)

    if run.trained is not None:
        codes = run.trained.eq
    else:
        code, _ = bank.best_code(model)
        codes = [code] * tables.LANES
        say(f"the margin is taken at eq code {code}, the widest lone bathtub, for want of trained codes")

    # Estimate the timing margin
    say("working out the bathtub of every lane")
    margin = bank.timing_margin(model, codes)
    say(f"timing margin at 1e-12 is an estimate with {bank.JITTER * 1e12:g} ps rms random jitter, "
        f"{bank.NOISE * 1e3:g} mV rms noise and the bank's supply noise; worst lane {margin.lane}, "
        f"slicer {margin.slicer}")
    heights = bank.eye_heights(model)
    print(f"timing_margin_ui = {margin.width_ui:.4f}")
    print(f"timing_margin_lane = {margin.lane}")
    print(f"eye_height_best_mv = {max(heights) * 1e3:.2f}")
    print(f"eye_best_code = {int(np.argmax(heights))}")
    print(f"slicer_offset_mv = {found.slicer_offset * 1e3:.2f}")
    print(f"slicer_hysteresis_mv = {found.slicer_hysteresis * 1e3:.2f}")
    print(f"supply_noise_mv = {model.lanes[0].noise * 1e3:.3f}")
    print(f"driver_ohm = {found.driver_ohm:.2f}")
    if model.qd is not None:
        print(f"pairing_margin_ps = {model.pairing_margin * 1e12:.1f}")
        print(f"dll_lock_code = {bank.lock_code(model.qd, model.replica)}")
    print(f"characterisation_cpu_s = {seconds:.1f}")
    usage = os.times()
    print(f"bench_cpu_s = {usage.user + usage.system + usage.children_user + usage.children_system:.1f}", flush=True)
    if failure is not None:
        say(failure)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
