"""Demultiplexer outputs against their clocks"""

import os
import sys
from pathlib import Path

import numpy as np

from . import channel, measure

RUN = 18e-9
RUNS = 4
SETTLE = 6e-9
EVEN = [f"rxd{bit}" for bit in range(0, 8, 2)]
BITS = [*(f"rxd{bit}" for bit in range(8)), *(f"rxe{bit}" for bit in range(8))]
COLUMNS = ["v(vdd)", "v(rxclk)", "v(rxclkx)", *(f"v({name})" for name in BITS)]


def crossings(times, values, level):
    """Times at which `values` crosses `level` either way."""
    rising = measure.rising_crossings(times, values, level)
    falling = measure.rising_crossings(times, -np.asarray(values), -level)
    return np.sort(np.concatenate([rising, falling]))


def edges(times, values, level):
    """First rising and falling edge of a clock and its period."""
    rises = measure.rising_crossings(times, values, level)
    falls = measure.rising_crossings(times, -np.asarray(values), -level)
    if rises.size < 2 or falls.size < 1:
        raise measure.MeasurementError("a clock does not run in the window")
    return rises[0], falls[0], float(np.median(np.diff(rises)))


def margins(changes, clock):
    """Least setup and hold of the changes to the falling edges of a periodic clock."""
    rise, fall, period = clock
    change_phase = (changes - rise) % period
    fall_phase = (fall - rise) % period
    return float(((fall_phase - change_phase) % period).min()), float(((change_phase - fall_phase) % period).min())


def run_timing(times, waves, level, start, stop):
    """Timing of one run: where each bit changes after rxclk rises, and the setup and hold that
    the bits leave to the falling edge of the clock that takes them (rxclk for the even data bits,
    rxclkx for the rest) and to the falling edge of rxclk alone."""
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 100:
        raise measure.MeasurementError(f"the waveform holds too few points from {start:.3e} to {stop:.3e} s")
    times = times[inside]
    own = edges(times, waves["v(rxclk)"][inside], level)
    other = edges(times, waves["v(rxclkx)"][inside], level)
    found = {"lag": (other[0] - own[0]) % own[2], "bits": {}, "setup": np.inf, "hold": np.inf,
             "rxclk_setup": np.inf, "rxclk_hold": np.inf}
    for name in BITS:
        changes = crossings(times, waves[f"v({name})"][inside], level)
        if changes.size == 0:
            raise measure.MeasurementError(f"{name} never changes from {start:.3e} to {stop:.3e} s")
        after = (changes - own[0]) % own[2]
        found["bits"][name] = (float(after.min()), float(after.max()))
        setup, hold = margins(changes, own if name in EVEN else other)
        found["setup"], found["hold"] = min(found["setup"], setup), min(found["hold"], hold)
        setup, hold = margins(changes, own)
        found["rxclk_setup"], found["rxclk_hold"] = min(found["rxclk_setup"], setup), min(found["rxclk_hold"], hold)
    return found


def figures(times, waves):
    level = float(np.median(waves["v(vdd)"])) / 2
    results = {}
    for run in range(RUNS):
        found = run_timing(times, waves, level, run * RUN + SETTLE, (run + 1) * RUN - 0.1e-9)
        index = run + 1
        changes = ", ".join(f"{name} {early * 1e12:.0f}" + (f" to {late * 1e12:.0f}" if late - early > 5e-12 else "")
                            for name, (early, late) in found["bits"].items())
        print(f"demux_phase: run {index}, rxclkx rises {found['lag'] * 1e12:.0f} ps after rxclk; "
              f"bits change after rxclk rises (ps): {changes}", flush=True)
        for key in ("lag", "setup", "hold", "rxclk_setup", "rxclk_hold"):
            results[f"demux_phase{index}_{key}_ps"] = found[key] * 1e12
    for key in ("setup", "hold", "rxclk_setup", "rxclk_hold"):
        results[f"demux_phase_{key}_ps"] = min(results[f"demux_phase{index}_{key}_ps"] for index in range(1, RUNS + 1))
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        times, waves = channel.read_table(folder / "phase.txt", COLUMNS, last=RUNS * RUN)
        results = figures(times, waves)
    except (channel.ChannelError, measure.MeasurementError) as error:
        print(f"demux_phase: {error}")
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
