"""Lane measurements: bit comparison, eye and energy"""

import dataclasses

import numpy as np


class MeasurementError(ValueError):
    """A waveform that can't give the figure asked of it."""


@dataclasses.dataclass
class Comparison:
    errors: int
    bits: int
    offset: int
    order: int = 0
    slips: tuple = (0, 0)


@dataclasses.dataclass
class Eye:
    height: float
    width_ui: float
    phase_ui: float
    latency: int


def rising_crossings(times, values, level):
    """Times at which `values` rises through `level`, by linear interpolation."""
    times, values = _checked(times, values)
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def sample(times, values, at):
    """Values at the times `at`, which must lie inside the waveform."""
    times, values = _checked(times, values)
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < times[0] or at.max() > times[-1]):
        raise MeasurementError("a sample time lies outside the waveform")
    return np.interp(at, times, values)


def compare(received, sent, offsets):
    """Fewest errors of `received` against `sent[offset:]` over the candidate offsets."""
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    if received.size == 0:
        raise MeasurementError("no bits were received")
    best = None
    for offset in offsets:
        if offset < 0 or offset + received.size > sent.size:
            continue
        errors = int(np.count_nonzero(received != sent[offset:offset + received.size]))
        if best is None or errors < best.errors:
            best = Comparison(errors, int(received.size), int(offset))
    if best is None:
        raise MeasurementError("no candidate offset fits the bits sent")
    return best


def interleave(first, second):
    """One serial stream from two half-rate streams, `first` taking the even places."""
    count = min(len(first), len(second))
    merged = np.empty(2 * count, dtype=np.int8)
    merged[0::2] = first[:count]
    merged[1::2] = second[:count]
    return merged


def frame(streams, sent, offsets, slips=4):
    """The best framing of two half-rate streams against the bits sent, tried in both orders and
    with either stream up to `slips` - 1 bits ahead, as the receive gearbox would slip them.

    The result's order is 0 when the first stream takes the even places and 1 when the second
    does, and its slips are the bits dropped from the head of each stream, first stream first."""
    best = None
    shifts = [(slip, 0) for slip in range(slips)] + [(0, slip) for slip in range(1, slips)]
    for order in (0, 1):
        leading, trailing = (streams[0], streams[1]) if order == 0 else (streams[1], streams[0])
        for skip_leading, skip_trailing in shifts:
            merged = interleave(leading[skip_leading:], trailing[skip_trailing:])
            if merged.size == 0:
                continue
            found = compare(merged, sent, offsets)
            if best is None or found.errors < best.errors:
                found.order = order
                found.slips = (skip_leading, skip_trailing) if order == 0 else (skip_trailing, skip_leading)
                best = found
    if best is None:
        raise MeasurementError("the streams hold too few bits to frame")
    return best


def eye(times, values, ui, start, bits, sent, latencies, threshold=0.0, phases=64):
    """Inner eye of a waveform carrying `bits` UIs from `start`, labelled by the bits sent.

    The latency (in UIs) is the candidate that opens the eye most. Width is the contiguous span
    of phases, around the widest opening, in which every 1 lies above the threshold and every 0
    below it; the span may run into the neighbouring UIs, whose bits are those of the next
    latencies. The eye's centre is the middle of that span, and its height the opening there
    (lowest 1 less highest 0)."""
    steps = np.arange(phases) / phases
    grid = start + (np.arange(bits)[:, None] + steps[None, :]) * ui
    folded = sample(times, values, grid.ravel()).reshape(bits, phases)
    sent = np.asarray(sent, dtype=np.int8)
    openings, clears = {}, {}
    for latency in latencies:
        if latency < 0 or latency + bits > sent.size:
            continue
        labels = sent[latency:latency + bits]
        if labels.all() or not labels.any():
            raise MeasurementError("the bits sent hold only one level")
        lowest_one = folded[labels == 1].min(axis=0)
        highest_zero = folded[labels == 0].max(axis=0)
        openings[latency] = lowest_one - highest_zero
        clears[latency] = (lowest_one > threshold) & (highest_zero < threshold)
    if not openings:
        raise MeasurementError("no candidate latency fits the bits sent")
    latency = max(openings, key=lambda key: openings[key].max())
    peak = int(np.argmax(openings[latency]))
    if not (openings[latency][peak] > 0 and clears[latency][peak]):
        return Eye(float(openings[latency][peak]), 0.0, peak / phases, int(latency))

    # Extend over the UIs either side, then centre the eye in its open span
    closed = np.zeros(phases, dtype=bool)
    clear = np.concatenate([clears.get(latency + 1, closed), clears[latency], clears.get(latency - 1, closed)])
    opening = np.concatenate([openings.get(latency + 1, closed - 1.0), openings[latency], openings.get(latency - 1, closed - 1.0)])
    first = last = peak + phases
    while first > 0 and clear[first - 1] and last - first + 1 < phases:
        first -= 1
    while last < 3 * phases - 1 and clear[last + 1] and last - first + 1 < phases:
        last += 1
    centre = first + (last - first + 1) // 2
    return Eye(float(opening[centre]), (last - first + 1) / phases, (centre % phases) / phases, int(latency))


def energy(times, power, start, stop):
    """Energy in joules of a power waveform between two times."""
    times, power = _checked(times, power)
    if start < times[0] or stop > times[-1] or stop <= start:
        raise MeasurementError("the energy window lies outside the waveform")
    inside = (times > start) & (times < stop)
    span = np.concatenate(([start], times[inside], [stop]))
    return float(np.trapezoid(np.interp(span, times, power), span))


def mean(times, values, start, stop):
    """Time average of a waveform between two times."""
    return energy(times, values, start, stop) / (stop - start)


def _checked(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise MeasurementError("a waveform needs equal time and value columns of two points or more")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise MeasurementError("a waveform holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("a waveform's time does not increase")
    return times, values
