"""Pulse responses of the 17 lanes with crosstalk, supply noise and skew"""

import dataclasses

import numpy as np

from .. import channel
from . import eye

UI = 500e-12
LANES = 17

# The forwarded clock runs between physical lanes 8 and 9, so those two lanes
# have the clock as one neighbour. Lanes 0 and 16 have one neighbour each.
CLOCK_AFTER = 8

# Crosstalk is worked out over this many UI, so that its tail does not wrap.
CROSSTALK_SPAN_UI = 64

# Above this the victim's spectrum is numerical residue, and the ratio of
# crosstalk to through grows without bound, so the ratio is rolled off to zero.
ROLL_OFF_START = 8e9
ROLL_OFF_STOP = 16e9

# Package skew of each lane, seeded so that every run gets the same lanes
SKEW_SIGMA = 15e-12
SKEW_LIMIT = 45e-12
SKEW_SEED = 1717


@dataclasses.dataclass
class Lane:
    """One physical lane's part of the model; voltages in volts, times in seconds."""

    index: int
    skew: float
    offsets: tuple
    noise: float
    neighbours: tuple


def physical_order():
    """Lanes from one edge of the bank to the other, with the forwarded clock in place."""
    order = list(range(LANES))
    order.insert(CLOCK_AFTER + 1, "clock")
    return order


def neighbours(index):
    """The lanes (or "clock") that lie beside physical lane `index`."""
    order = physical_order()
    place = order.index(index)
    return tuple(order[place + step] for step in (-1, 1) if 0 <= place + step < len(order))


def skews(seed=SKEW_SEED):
    generator = np.random.default_rng(seed)
    return np.clip(generator.normal(0, SKEW_SIGMA, LANES), -SKEW_LIMIT, SKEW_LIMIT)


def crosstalk_ratio(frequencies, source_ohm, line=None):
    """Far-end crosstalk from a neighbour over the victim's own through response, at the
    victim's pad, both driven from `source_ohm` into 50 ohm; rolled off at high frequency."""
    evaluated = np.maximum(np.asarray(frequencies, dtype=float), 1e3)
    through, crosstalk = channel.transfer(evaluated, line, source_resistance=source_ohm,
                                          load_resistance=channel.IMPEDANCE)
    ratio = crosstalk / through
    position = np.clip((evaluated - ROLL_OFF_START) / (ROLL_OFF_STOP - ROLL_OFF_START), 0, 1)
    return ratio * 0.5 * (1 + np.cos(np.pi * position))


def crosstalk_pulse(pulse, samples_per_ui, source_ohm, delay=0.0, line=None):
    """The victim's response at its combiner to one bit of a neighbour launched `delay`
    seconds after the victim's bit, from the victim's own single-bit response `pulse`.

    The neighbour's bit reaches the victim's pad through the coupled line, and from
    there takes the victim's own path, so its response is the victim's response
    filtered by the ratio of crosstalk to through. The result covers
    CROSSTALK_SPAN_UI and is circular: its end holds the times before launch.
    """
    step = UI / samples_per_ui
    points = CROSSTALK_SPAN_UI * samples_per_ui
    pulse = np.asarray(pulse, dtype=float)
    if pulse.size > points:
        raise eye.EyeError("the pulse is longer than the crosstalk span")
    padded = np.concatenate([pulse, np.zeros(points - pulse.size)])
    frequencies = np.fft.rfftfreq(points, step)
    spectrum = np.fft.rfft(padded) * crosstalk_ratio(frequencies, source_ohm, line)
    spectrum *= np.exp(-2j * np.pi * frequencies * delay)
    return np.fft.irfft(spectrum, points)


def build(pulse, samples_per_ui, source_ohm, lanes, base=0.0, line=None):
    """One eye.Link for each lane: its own pulse, its neighbours' crosstalk (each
    shifted by the difference of skews), the offset of its slicer d0 and its noise."""
    line = line or channel.line_parameters()
    links = []
    for lane in lanes:
        interferers = []
        for neighbour in lane.neighbours:
            if neighbour == "clock":
                # the clock's rising edges leave with the even bits and carry no skew
                interferers.append(eye.Interferer(
                    crosstalk_pulse(pulse, samples_per_ui, source_ohm, -lane.skew, line), "clock"))
            else:
                delay = lanes[neighbour].skew - lane.skew
                interferers.append(eye.Interferer(
                    crosstalk_pulse(pulse, samples_per_ui, source_ohm, delay, line)))
        links.append(eye.Link(pulse=np.asarray(pulse, dtype=float), samples_per_ui=samples_per_ui,
                              base=base, offset=lane.offsets[0], noise=lane.noise,
                              interferers=tuple(interferers)))
    return links
