"""The 17-lane bank: per-lane figures, delay tables and the logic bench's tables"""

import dataclasses

import numpy as np

from . import eye, lanes, tables

UI = 500e-12
DELAY_CODES = 129

# Untrimmed slicer offset sigma over 30 mismatch samples (bench slicer, typical),
# which spreads the four slicers of every lane about the nominal offset
SLICER_MISMATCH = 5.61e-3
OFFSET_SEED = 4077

# The specification's noise and jitter for the timing margin
NOISE = 4e-3
JITTER = 1.5e-12


@dataclasses.dataclass
class Bank:
    """What the model holds for one corner; volts and seconds."""

    corner: str
    temp_c: float
    samples_per_ui: int
    bases: np.ndarray
    pulses: np.ndarray
    driver_ohm: float
    dsk: np.ndarray
    qd: np.ndarray
    replica: np.ndarray
    clock_arrival: float
    tempco_ppm_per_k: float
    flop_instant: float
    slicer_instant: float
    lanes: list
    slicer_hysteresis: float = 0.0

    @property
    def pairing_margin(self):
        return pairing_margin(self.qd, self.replica, self.flop_instant)

    def links(self, code):
        """The statistical eye's links of every lane at one eq code, noise included."""
        return [dataclasses.replace(link, hysteresis=self.slicer_hysteresis)
                for link in lanes.build(self.pulses[code], self.samples_per_ui, self.driver_ohm, self.lanes,
                                        base=self.bases[code])]

    def tables(self):
        if self.dsk is None:
            raise tables.TableError("the lines' delays were not found, so no tables can be written")
        skews = np.array([lane.skew for lane in self.lanes])
        return tables.Tables(
            samples_per_ui=self.samples_per_ui, span_ui=self.pulses.shape[1] // self.samples_per_ui,
            bases=self.bases, pulses=self.pulses, dsk=self.dsk, qd=self.qd, replica=self.replica,
            clock_arrival=self.clock_arrival, tempco_ppm_per_k=self.tempco_ppm_per_k,
            temp_c=self.temp_c, pairing_margin=self.pairing_margin, noise=NOISE, skews=skews,
            offsets=np.array([lane.offsets for lane in self.lanes]),
            lane_noise=np.array([lane.noise for lane in self.lanes]))


def delay_table(codes, values, count=DELAY_CODES):
    """Delay at every code 0..count-1 from the swept codes, on the lowest-order polynomial
    (at most a parabola) through them."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.size != values.size or codes.size < 2:
        raise ValueError("a delay table needs at least two swept codes")
    order = min(2, codes.size - 1)
    fitted = np.polyval(np.polyfit(codes, values, order), np.arange(count))
    if np.any(np.diff(fitted) <= 0):
        raise ValueError("the delay does not rise with code")
    return fitted


def lock_code(qd, replica, ui=UI):
    """The DLL's lock point nearest mid-range: the code at which the quadrature line and
    its replica together pass an odd number of UI, rising."""
    total = np.asarray(qd) + np.asarray(replica)
    phase = np.mod(total, 2 * ui)
    crossings = [code for code in range(1, total.size) if phase[code - 1] < ui <= phase[code]]
    if not crossings:
        raise ValueError("the quadrature line holds no lock point")
    middle = (total.size - 1) / 2
    return min(crossings, key=lambda code: abs(code - middle))


def pairing_margin(qd, replica, flop_instant, ui=UI):
    """Distance from the pairing flop's sampling instant to the nearest CKE edge at DLL lock.

    CKE changes every UI, and the flop takes CKE at CKD plus its own instant.
    """
    code = lock_code(qd, replica, ui)
    moment = qd[code] + flop_instant
    return float(abs(moment - ui * np.round(moment / ui)))


def make_lanes(nominal_offset, noise, seed=OFFSET_SEED):
    """The 17 lanes: a package skew each, four slicer offsets spread by mismatch about the
    nominal offset, and the supply noise."""
    skews = lanes.skews()
    generator = np.random.default_rng(seed)
    offsets = nominal_offset + generator.normal(0, SLICER_MISMATCH, (lanes.LANES, 4))
    return [lanes.Lane(index=index, skew=float(skews[index]), offsets=tuple(offsets[index]),
                       noise=noise, neighbours=lanes.neighbours(index))
            for index in range(lanes.LANES)]


# The rail run switches the bank's sixteen drivers in phase. Their data are
# independent in use, so the noise they make together is a quarter of that.
IN_PHASE_DRIVERS = 16


def supply_noise(pad_noise, pulses, pad_swing, samples_per_ui):
    """Supply noise at the combiner: the quiet pad's noise with the drivers in phase, scaled
    to independent data, times the largest low-frequency gain over the codes."""
    gains = np.sum(pulses, axis=1) / samples_per_ui / pad_swing
    return float(pad_noise / np.sqrt(IN_PHASE_DRIVERS) * np.max(np.abs(gains)))


def from_characterisation(found):
    """The bank of a characterised corner, without delay tables when a line lost the clock."""
    from .characterise import SAMPLES_PER_UI

    dsk = qd = replica = None
    if not found.delay_failures:
        dsk = delay_table(found.delay_codes, found.delays[:, 0])
        qd = delay_table(found.delay_codes, found.delays[:, 1])
        replica = delay_table(found.delay_codes, found.delays[:, 2] + found.detector_instant - found.detector_delay)
    noise = supply_noise(found.pad_noise, found.pulses, found.pad_swing, SAMPLES_PER_UI)
    return Bank(corner=found.corner, temp_c=found.temp_c, samples_per_ui=SAMPLES_PER_UI,
                bases=found.bases, pulses=found.pulses, driver_ohm=found.driver_ohm, dsk=dsk, qd=qd,
                replica=replica, clock_arrival=found.clock_arrival,
                tempco_ppm_per_k=found.tempco_ppm_per_k, flop_instant=found.flop_instant,
                slicer_instant=found.slicer_instant, slicer_hysteresis=found.slicer_hysteresis,
                lanes=make_lanes(found.slicer_offset, noise))


@dataclasses.dataclass
class Margin:
    lane: int
    slicer: str
    width_ui: float
    centre_ui: float
    bathtub: eye.Bathtub


def timing_margin(bank, codes, jitter=JITTER, noise=NOISE, target=eye.TARGET_BER, samples_per_ui=256):
    """The worst lane's and data slicer's bathtub opening at `target`, each lane at its own
    eq code, with Gaussian noise of `noise` rms beside each lane's supply noise and random
    jitter of `jitter` rms."""
    codes = np.broadcast_to(np.asarray(codes, dtype=int), (lanes.LANES,))
    worst = None
    links = {code: bank.links(code) for code in set(codes.tolist())}
    for lane, code in zip(bank.lanes, codes):
        link = links[code][lane.index]
        total = float(np.hypot(noise, lane.noise))
        for slicer, offset in (("d0", lane.offsets[0]), ("d1", lane.offsets[1])):
            trial = dataclasses.replace(link, offset=offset, noise=total)
            found = eye.bathtub(trial, jitter, target, samples_per_ui)
            margin = Margin(lane.index, slicer, found.width_ui, found.centre_ui, found)
            if worst is None or margin.width_ui < worst.width_ui:
                worst = margin
    return worst


def eye_heights(bank):
    """Eye height at the combiner, noise off, of a lone victim on PRBS7 at every eq code."""
    return [eye.eye_height(bank.pulses[code], bank.samples_per_ui, PATTERN, bank.bases[code])[0]
            for code in range(len(bank.pulses))]


def best_code(bank, jitter=JITTER, noise=NOISE):
    """The eq code whose lone victim, with the nominal offset and the noise, has the widest
    bathtub at the slicer's threshold. Returns (code, width of each code in UI)."""
    widths = []
    for code in range(len(bank.pulses)):
        link = eye.Link(bank.pulses[code], bank.samples_per_ui, base=bank.bases[code],
                        offset=float(np.mean([lane.offsets[0] for lane in bank.lanes])),
                        noise=float(np.hypot(noise, bank.lanes[0].noise)), hysteresis=bank.slicer_hysteresis)
        widths.append(eye.bathtub(link, jitter, samples_per_ui=4 * bank.samples_per_ui).width_ui)
    return int(np.argmax(widths)), widths


def combiner_wave(pulse, samples_per_ui, bits, base=0.0):
    """(times, volts) of the combiner output, noise off, with bit n launched at n UI."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise eye.EyeError("bits must be a sequence of 0 and 1")
    spaced = np.zeros(bits.size * samples_per_ui)
    spaced[::samples_per_ui] = bits
    values = base + np.convolve(spaced, np.asarray(pulse, dtype=float))[:spaced.size]
    return np.arange(spaced.size) * UI / samples_per_ui, values


def combiner_eye(folder, code, bits, first, count):
    """The model's eye at the combiner output, noise off, for `bits` sent through the
    single-bit response of eq `code` in the tables in `folder`, measured as the lane
    measures the transistors' (measure.eye): `count` UI from bit `first` on, centred in
    the span that is open at the zero threshold. Returns measure.Eye."""
    from .. import measure

    found = tables.read(folder)
    pulse = found.pulses[code]
    main = int(np.argmax(np.abs(pulse))) // found.samples_per_ui
    start = first + main
    if first < 0 or start + count + 2 > len(bits):
        raise eye.EyeError(f"bits {first} to {start + count} do not lie inside the {len(bits)} bits sent")
    times, values = combiner_wave(pulse, found.samples_per_ui, bits, found.bases[code])
    span = found.span_ui
    return measure.eye(times, values, UI, start * UI, count, np.asarray(bits, dtype=np.int8),
                       range(max(0, start - span), start + 1))


def _pattern():
    from ..prbs import prbs
    return prbs(7, 127 + 127 + 32, seed=0x5A)


PATTERN = _pattern()
