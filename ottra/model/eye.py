"""Statistical eye, bathtub and timing margin"""

import dataclasses

import numpy as np
from scipy.special import erfc

UI = 500e-12
TARGET_BER = 1e-12

# The ISI and crosstalk distribution is held on a voltage grid of this step.
# A cursor that falls between two bins is split between them, so the mean of
# the distribution is exact however coarse the grid.
VOLTAGE_STEP = 0.25e-3


class EyeError(ValueError):
    """A pulse or a bit sequence that can't give the figure asked of it."""


@dataclasses.dataclass
class Interferer:
    """The response at the victim's combiner to one bit of another lane, on the victim's grid.

    A random interferer sends independent equiprobable bits. A clock interferer
    sends 1010..., whose phase against the victim's bits is unknown.
    """

    pulse: np.ndarray
    kind: str = "random"


@dataclasses.dataclass
class Link:
    """What the eye of one lane is made of, in volts and seconds.

    `hysteresis` is how far the slicer's threshold falls after it decided 1 below
    where it lies after a 0. Each slicer decides every other bit, so it acts as a
    cursor of that size two UI after the main one, about a threshold half of it
    lower.
    """

    pulse: np.ndarray
    samples_per_ui: int
    base: float = 0.0
    offset: float = 0.0
    noise: float = 0.0
    interferers: tuple = ()
    hysteresis: float = 0.0

    def __post_init__(self):
        self.pulse = np.asarray(self.pulse, dtype=float)
        if self.pulse.ndim != 1 or self.pulse.size < 2 * self.samples_per_ui:
            raise EyeError("a pulse must span at least two UI")
        if not np.all(np.isfinite(self.pulse)):
            raise EyeError("the pulse holds a value that is not finite")
        for interferer in self.interferers:
            if interferer.kind not in ("random", "clock"):
                raise EyeError(f"unknown interferer kind {interferer.kind}")


def q_function(x):
    """Probability that a unit Gaussian exceeds x."""
    return 0.5 * erfc(np.asarray(x, dtype=float) / np.sqrt(2))


def cursors(pulse, samples_per_ui, phase):
    """Samples of `pulse` one UI apart from sample `phase`."""
    return np.asarray(pulse)[phase::samples_per_ui]


def main_cursor_index(pulse, samples_per_ui, phase):
    return int(np.argmax(np.abs(cursors(pulse, samples_per_ui, phase))))


class Distribution:
    """A discrete distribution of voltage on a uniform grid."""

    def __init__(self, low, high, step=VOLTAGE_STEP):
        self.step = step
        self.zero = int(np.ceil(-low / step)) + 1
        count = self.zero + int(np.ceil(high / step)) + 3
        self.origin = -self.zero * step
        self.density = np.zeros(count)
        self.density[self.zero] = 1.0

    @property
    def levels(self):
        return self.origin + self.step * np.arange(self.density.size)

    def add(self, values, weights):
        """Add an independent variable taking `values` with `weights`."""
        result = np.zeros_like(self.density)
        for value, weight in zip(values, weights):
            position = value / self.step
            lower = int(np.floor(position))
            fraction = position - lower
            shifted = np.roll(self.density, lower)
            result += weight * (1 - fraction) * shifted
            result += weight * fraction * np.roll(shifted, 1)
        self.density = result


def distribution(isi, interferers):
    """Voltage distribution of the ISI cursors (each 0 or its value) and the interferers."""
    variables = [((0.0, value), (0.5, 0.5)) for value in isi]
    variables += interferers
    low = sum(min(values) for values, _ in variables)
    high = sum(max(values) for values, _ in variables)
    result = Distribution(min(low, 0.0), max(high, 0.0))
    for values, weights in variables:
        if max(abs(value) for value in values) >= result.step / 10:
            result.add(values, weights)
    return result


def phase_distribution(link, phase):
    """(main cursor, distribution of everything else) at one sampling phase."""
    samples = cursors(link.pulse, link.samples_per_ui, phase).copy()
    main = main_cursor_index(link.pulse, link.samples_per_ui, phase)
    if link.hysteresis:
        if main + 2 >= samples.size:
            samples = np.concatenate([samples, np.zeros(main + 3 - samples.size)])
        samples[main + 2] += link.hysteresis
    isi = np.delete(samples, main)
    others = []
    for interferer in link.interferers:
        taps = cursors(interferer.pulse, link.samples_per_ui, phase)
        if interferer.kind == "random":
            others += [((0.0, value), (0.5, 0.5)) for value in taps]
        else:
            even = float(np.sum(taps[0::2]))
            odd = float(np.sum(taps[1::2]))
            others.append(((even, odd), (0.5, 0.5)))
    return samples[main], distribution(isi, others)


def error_probability(link, phase, thresholds, noise=None):
    """Bit error rate at one phase for each threshold (decide 1 above it), equal ones and zeros."""
    sigma = link.noise if noise is None else noise
    main, spread = phase_distribution(link, phase)
    thresholds = np.atleast_1d(np.asarray(thresholds, dtype=float))
    levels = link.base - link.hysteresis / 2 + spread.levels
    keep = spread.density > 0
    levels, weights = levels[keep], spread.density[keep]
    ones = levels[:, None] + main - thresholds[None, :]
    zeros = thresholds[None, :] - levels[:, None]
    if sigma > 0:
        wrong_one = weights @ q_function(ones / sigma)
        wrong_zero = weights @ q_function(zeros / sigma)
    else:
        wrong_one = weights @ (ones < 0).astype(float)
        wrong_zero = weights @ (zeros < 0).astype(float)
    return 0.5 * (wrong_one + wrong_zero)


def with_jitter(rates, samples_per_ui, jitter):
    """Average error rates over a Gaussian sampling jitter of `jitter` seconds rms.

    `rates` runs over phase along its first axis and covers whole UI, so the
    average wraps around the end.
    """
    if jitter <= 0:
        return rates
    step = UI / samples_per_ui
    reach = int(np.ceil(6 * jitter / step))
    offsets = np.arange(-reach, reach + 1)
    weights = np.exp(-0.5 * (offsets * step / jitter) ** 2)
    weights /= weights.sum()
    return sum(weight * np.roll(rates, -offset, axis=0) for offset, weight in zip(offsets, weights))


def fine(link, samples_per_ui):
    """The link on a finer time grid, every pulse interpolated linearly."""
    if samples_per_ui % link.samples_per_ui:
        raise EyeError("the finer grid must hold the coarse one")
    factor = samples_per_ui // link.samples_per_ui

    def resample(pulse):
        coarse = np.arange(pulse.size)
        return np.interp(np.arange(pulse.size * factor) / factor, coarse, pulse)

    return dataclasses.replace(
        link, pulse=resample(link.pulse), samples_per_ui=samples_per_ui,
        interferers=tuple(dataclasses.replace(item, pulse=resample(np.asarray(item.pulse)))
                          for item in link.interferers))


@dataclasses.dataclass
class Bathtub:
    phases_ui: np.ndarray
    rates: np.ndarray
    centre_ui: float
    width_ui: float


def bathtub(link, jitter=0.0, target=TARGET_BER, samples_per_ui=256):
    """Error rate against sampling phase at the slicer's threshold (its offset), and the
    width of the opening in which it stays at or below `target`."""
    dense = fine(link, samples_per_ui) if samples_per_ui != link.samples_per_ui else link
    rates = np.array([error_probability(dense, phase, [dense.offset])[0]
                      for phase in range(samples_per_ui)])
    rates = with_jitter(rates, samples_per_ui, jitter)
    phases = np.arange(samples_per_ui) / samples_per_ui
    return Bathtub(phases, rates, *opening(rates, target))


def opening(rates, target):
    """(centre, width) in UI of the widest run of phases at or below `target`, wrapping
    around the UI, with its edges interpolated in log rate."""
    count = rates.size
    good = rates <= target
    if not good.any():
        return float("nan"), 0.0
    if good.all():
        return 0.5, 1.0
    start = int(np.argmin(good))
    best, best_start, run = 0, 0, 0
    for step in range(1, count + 1):
        index = (start + step) % count
        if good[index]:
            run += 1
            if run > best:
                best, best_start = run, (index - run + 1) % count
        else:
            run = 0
    logs = np.log10(np.maximum(rates, 1e-300))
    goal = np.log10(target)

    def edge(inside, outside):
        a, b = logs[inside % count], logs[outside % count]
        return (goal - a) / (b - a) if b != a else 0.0

    first, last = best_start, best_start + best - 1
    left = edge(first, first - 1)
    right = edge(last, last + 1)
    width = (best - 1 + left + right) / count
    centre = ((first - left + last + right) / 2 / count) % 1.0
    return centre, width


@dataclasses.dataclass
class Contours:
    phases_ui: np.ndarray
    thresholds: np.ndarray
    rates: np.ndarray


def statistical_eye(link, jitter=0.0, span=0.4, points=161, samples_per_ui=64):
    """Error rate over phase and threshold (thresholds within `span` volts of the offset)."""
    dense = fine(link, samples_per_ui) if samples_per_ui != link.samples_per_ui else link
    thresholds = dense.offset + np.linspace(-span, span, points)
    rates = np.array([error_probability(dense, phase, thresholds) for phase in range(samples_per_ui)])
    rates = with_jitter(rates, samples_per_ui, jitter)
    return Contours(np.arange(samples_per_ui) / samples_per_ui, thresholds, rates)


def eye_height(pulse, samples_per_ui, bits, base=0.0, skip=None):
    """Vertical opening of the eye that `bits` make through `pulse`, noise off.

    The waveform is base + sum of bit n times pulse(t - n UI). Bits from `skip`
    on (the pulse's span by default, so that every compared bit has its full
    history) are compared, and the best phase is taken. Returns (height, phase
    in UI).
    """
    pulse = np.asarray(pulse, dtype=float)
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise EyeError("bits must be a sequence of 0 and 1")
    span = int(np.ceil(pulse.size / samples_per_ui))
    skip = span if skip is None else skip
    if bits.size < skip + 2 or bits[skip:].min() == bits[skip:].max():
        raise EyeError("too few bits, or only one value, to form an eye")
    padded = np.concatenate([pulse, np.zeros(span * samples_per_ui - pulse.size)])
    taps = padded.reshape(span, samples_per_ui)
    best = (-np.inf, 0.0)
    for phase in range(samples_per_ui):
        wave = base + np.convolve(bits, taps[:, phase])[:bits.size]
        main = int(np.argmax(np.abs(taps[:, phase])))
        compared = np.arange(skip, bits.size)
        values = wave[compared]
        sent = bits[compared - main]
        if sent.min() == sent.max():
            continue
        height = values[sent == 1].min() - values[sent == 0].max()
        if height > best[0]:
            best = (height, phase / samples_per_ui)
    return best
