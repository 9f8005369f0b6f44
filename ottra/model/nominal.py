"""Nominal banks from recorded values"""

import argparse
import sys

import numpy as np
import scipy.optimize

from .. import channel
from . import bank

UI = 500e-12
SAMPLES_PER_UI = 32
SPAN_UI = 16
EDGE = 30e-12
POINTS = 64 * SAMPLES_PER_UI


def paths(driver_ohm, zero, pole, delay, samples_per_ui=SAMPLES_PER_UI, span_ui=SPAN_UI):
    """Responses at the combiner to a lone bit of 1 V open-circuit swing, through the channel
    and a combiner pole, of the direct path and of a high-pass path with its zero at `zero`."""
    step = UI / samples_per_ui
    frequencies = np.fft.rfftfreq(POINTS, step)
    through, _ = channel.transfer(np.maximum(frequencies, 1e3), source_resistance=driver_ohm,
                                  load_resistance=channel.IMPEDANCE)
    bit = channel.trapezoid_spectrum(frequencies, UI, EDGE, 0.0)
    combiner = np.exp(-2j * np.pi * frequencies * delay) / (1 + 1j * frequencies / pole)
    direct = np.fft.irfft(bit * through * combiner, POINTS) / step
    high_pass = np.fft.irfft(bit * through * combiner * (1j * frequencies / zero)
                             / (1 + 1j * frequencies / zero), POINTS) / step
    count = samples_per_ui * span_ui
    return direct[:count], high_pass[:count]


def pulses(record):
    """The 16 single-bit responses of a record: each code's weights on the two paths."""
    direct, high_pass = paths(record["driver_ohm"], record["zero_hz"], record["pole_hz"], record["delay_s"])
    return np.array([a * direct + b * high_pass for a, b in zip(record["direct"], record["high_pass"])])


def fit(found):
    """A record's pulse fields fitted to a characterisation: the zero, pole and delay common
    to every code, and each code's two weights by least squares. Returns (fields, rms error)."""
    measured = np.asarray(found.pulses)

    def weights(zero, pole, delay):
        direct, high_pass = paths(found.driver_ohm, zero, pole, delay)
        basis = np.stack([direct, high_pass], axis=1)
        solved, *_ = np.linalg.lstsq(basis, measured.T, rcond=None)
        return solved, basis @ solved - measured.T

    def residual(parameters):
        zero, pole, delay = 10 ** parameters[0], 10 ** parameters[1], parameters[2] * 1e-12
        return weights(zero, pole, delay)[1].ravel()

    start = np.array([np.log10(800e6), np.log10(3e9), 100.0])
    result = scipy.optimize.least_squares(residual, start, bounds=([7, 8, -200], [10.5, 11, 800]))
    zero, pole, delay = 10 ** result.x[0], 10 ** result.x[1], result.x[2] * 1e-12
    solved, error = weights(zero, pole, delay)
    fields = {"zero_hz": zero, "pole_hz": pole, "delay_s": delay,
              "direct": solved[0].tolist(), "high_pass": solved[1].tolist()}
    return fields, float(np.sqrt(np.mean(error ** 2)))


def record_of(found):
    """Everything a nominal bank needs from a characterisation, as plain numbers. Codes at
    which a line lost the clock are left out, and the lines then run straight through
    the codes that remain."""
    fields, error = fit(found)
    noise = bank.supply_noise(found.pad_noise, found.pulses, found.pad_swing, SAMPLES_PER_UI)
    delays = np.asarray(found.delays, dtype=float)
    passed = np.all(np.isfinite(delays), axis=1)
    if passed.sum() < 2:
        raise ValueError("fewer than two codes passed the clock, so the lines cannot be recorded")
    return {
        "temp_c": found.temp_c, "driver_ohm": found.driver_ohm, **fields,
        "bases": list(found.bases), "delay_codes": [code for code, kept in zip(found.delay_codes, passed) if kept],
        "dsk": list(delays[passed, 0]), "qd": list(delays[passed, 1]), "replica": list(delays[passed, 2]),
        "clock_arrival": found.clock_arrival, "flop_instant": found.flop_instant,
        "detector_instant": found.detector_instant,
        "detector_delay": found.detector_delay,
        "slicer_instant": found.slicer_instant, "slicer_offset": found.slicer_offset,
        "slicer_hysteresis": found.slicer_hysteresis,
        "supply_noise": noise, "tempco_ppm_per_k": found.tempco_ppm_per_k,
    }, error


def from_record(corner, record):
    return bank.Bank(
        corner=corner, temp_c=record["temp_c"], samples_per_ui=SAMPLES_PER_UI,
        bases=np.array(record["bases"]), pulses=pulses(record), driver_ohm=record["driver_ohm"],
        dsk=bank.delay_table(record["delay_codes"], record["dsk"]),
        qd=bank.delay_table(record["delay_codes"], record["qd"]),
        replica=bank.delay_table(record["delay_codes"], np.array(record["replica"]) + record["detector_instant"]
                                 - record["detector_delay"]),
        clock_arrival=record["clock_arrival"], tempco_ppm_per_k=record["tempco_ppm_per_k"],
        flop_instant=record["flop_instant"], slicer_instant=record["slicer_instant"],
        slicer_hysteresis=record["slicer_hysteresis"],
        lanes=bank.make_lanes(record["slicer_offset"], record["supply_noise"]))


def tables(corner):
    if corner not in RECORDS:
        raise KeyError(f"no recorded values for the {corner} corner")
    return from_record(corner, RECORDS[corner]).tables()


def _format(record):
    def number(value):
        return f"{value:.6g}"

    lines = ["{"]
    for key, value in record.items():
        if isinstance(value, list):
            text = ", ".join(number(item) if isinstance(item, float) else str(item) for item in value)
            lines.append(f"        {key!r}: [{text}],")
        else:
            lines.append(f"        {key!r}: {number(value) if isinstance(value, float) else value},")
    lines.append("    }")
    return "\n".join(lines)


def main(argv=None):
    from .characterise import Characterisation

    parser = argparse.ArgumentParser(prog="python -m ottra.model.nominal",
                                     description="Print a corner's record from a characterisation.")
    parser.add_argument("characterisation", help="characterisation.json of a run of bench model")
    arguments = parser.parse_args(argv)
    found = Characterisation.load(arguments.characterisation)
    print(f"nominal: fitting the {found.corner} pulses", file=sys.stderr)
    record, error = record_of(found)
    peak = float(np.max(np.abs(found.pulses)))
    print(f"nominal: rms error of the fitted pulses {error * 1e3:.2f} mV against a largest "
          f"sample of {peak * 1e3:.1f} mV", file=sys.stderr)
    print(f"    {found.corner!r}: {_format(record)},")
    return 0


# Recorded values, printed by python -m ottra.model.nominal from the characterisation.json
# of a run of bench lane or model at each corner, on the schematic netlists. The typical
# and slow records have the slicers on the combiner and the detector's rising-input
# instant. The fast record comes from the run before rx_clkrx took its tail current
# from rx_bias, because the delay sweep's operating point was not found at fast then,
# and its detector instant from the sampler deck alone.
RECORDS = {
    'typical': {
        'temp_c': 27,
        'driver_ohm': 50.8181,
        'zero_hz': 7.26193e+08,
        'pole_hz': 7.26153e+08,
        'delay_s': 2.36168e-10,
        'direct': [2.11154, 2.02201, 1.90754, 1.79023, 1.67238, 1.55468, 1.43743, 1.32078, 1.20482, 1.08959, 0.975041, 0.861055, 0.747272, 0.63195, 0.522537, 0.419137],
        'high_pass': [0.23207, 0.297533, 0.379347, 0.466538, 0.555879, 0.646192, 0.736888, 0.827627, 0.918207, 1.00852, 1.09857, 1.18847, 1.27868, 1.37159, 1.45877, 1.53905],
        'bases': [-0.467658, -0.441066, -0.415209, -0.389649, -0.364257, -0.338999, -0.313873, -0.288883, -0.264032, -0.239328, -0.214773, -0.190371, -0.166125, -0.142038, -0.11811, -0.0950771],
        'delay_codes': [0, 64, 128],
        'dsk': [1.07342e-09, 1.55534e-09, 2.05561e-09],
        'qd': [7.60668e-10, 1.2317e-09, 1.74212e-09],
        'replica': [7.6459e-10, 1.23644e-09, 1.74647e-09],
        'clock_arrival': 4.89573e-10,
        'flop_instant': 2.00588e-11,
        'detector_instant': 5.4022e-11,
        'detector_delay': 7.64187e-11,
        'slicer_instant': 5.96801e-11,
        'slicer_offset': 0.0,
        'slicer_hysteresis': -0.001,
        'supply_noise': 0.0035331,
        'tempco_ppm_per_k': 309.464,
    },
    'slow': {
        'temp_c': 105,
        'driver_ohm': 58.1017,
        'zero_hz': 6.15161e+08,
        'pole_hz': 6.15198e+08,
        'delay_s': 3.20524e-10,
        'direct': [2.02587, 1.94393, 1.83142, 1.71656, 1.60104, 1.48562, 1.37058, 1.25602, 1.14179, 1.02748, 0.911314, 0.796415, 0.696301, 0.593217, 0.489573, 0.386319],
        'high_pass': [0.388175, 0.456181, 0.545796, 0.63613, 0.72688, 0.817618, 0.908178, 0.998548, 1.08891, 1.17985, 1.27377, 1.36813, 1.44604, 1.52627, 1.60693, 1.68731],
        'bases': [-0.418018, -0.392979, -0.36903, -0.345719, -0.322781, -0.300094, -0.277605, -0.255294, -0.233154, -0.211185, -0.189386, -0.167759, -0.146306, -0.125027, -0.103926, -0.0847371],
        'delay_codes': [0, 64, 128],
        'dsk': [1.52506e-09, 2.27814e-09, 3.07492e-09],
        'qd': [1.08142e-09, 1.82792e-09, 2.63766e-09],
        'replica': [1.08199e-09, 1.83288e-09, 2.64968e-09],
        'clock_arrival': 5.72091e-10,
        'flop_instant': 3.23039e-11,
        'detector_instant': 7.14795e-11,
        'detector_delay': 1.09379e-10,
        'slicer_instant': 5.16034e-11,
        'slicer_offset': -9.1073e-18,
        'slicer_hysteresis': 0.007,
        'supply_noise': 0.00244849,
        'tempco_ppm_per_k': 67.5105,
    },
    'fast': {
        'temp_c': -20.0,
        'driver_ohm': 45.0956,
        'zero_hz': 7.80619e+08,
        'pole_hz': 1.69588e+09,
        'delay_s': 1.73806e-10,
        'direct': [2.05001, 1.96229, 1.85297, 1.74016, 1.62647, 1.51276, 1.3994, 1.2866, 1.17448, 1.0631, 0.952522, 0.842752, 0.733789, 0.625594, 0.518049, 0.410522],
        'high_pass': [0.0138673, 0.0584531, 0.129929, 0.20903, 0.291612, 0.376004, 0.461344, 0.547134, 0.633069, 0.718959, 0.804684, 0.890172, 0.975394, 1.06037, 1.14523, 1.23076],
        'bases': [-0.483044, -0.456683, -0.4304, -0.404113, -0.37784, -0.351621, -0.325488, -0.299465, -0.273566, -0.247802, -0.222181, -0.196709, -0.171389, -0.146224, -0.121217, -0.0983484],
        'delay_codes': [0, 64, 128],
        'dsk': [8.34492e-10, 1.09884e-09, 1.40226e-09],
        'qd': [5.52414e-10, 8.52322e-10, 1.17385e-09],
        'replica': [5.53303e-10, 8.56252e-10, 1.17972e-09],
        'clock_arrival': 4.32089e-10,
        'flop_instant': 9.47003e-12,
        'detector_instant': 3.84162e-11,
        'detector_delay': 5.48978e-11,
        'slicer_instant': 4.65908e-11,
        'slicer_offset': 0.0,
        'slicer_hysteresis': -0.002,
        'supply_noise': 0.00454594,
        'tempco_ppm_per_k': 372.154,
    },
}


if __name__ == "__main__":
    sys.exit(main())
