"""Bank, crosstalk and delay table tests"""

import dataclasses

import numpy as np
import pytest

from ottra import channel
from ottra.model import bank, eye, lanes

UI = 500e-12
SAMPLES = 32


def test_every_lane_has_its_neighbours_and_the_clock_sits_mid_bank():
    assert lanes.neighbours(0) == (1,)
    assert lanes.neighbours(16) == (15,)
    assert lanes.neighbours(8) == (7, "clock")
    assert lanes.neighbours(9) == ("clock", 10)
    assert all(len(lanes.neighbours(index)) == 2 for index in range(1, 16))


def test_skews_are_seeded_and_bounded():
    first, second = lanes.skews(), lanes.skews()
    assert first == pytest.approx(second)
    assert np.abs(first).max() <= lanes.SKEW_LIMIT
    assert np.std(first) > 5e-12


def victim_pulse():
    times = np.arange(16 * SAMPLES) * UI / SAMPLES
    return 0.3 * np.exp(-((times - 0.8e-9) / 0.2e-9) ** 2)


def test_crosstalk_is_small_and_moves_with_the_delay():
    print("lanes: far-end crosstalk of a neighbour, and its shift by the skew")
    pulse = victim_pulse()
    crosstalk = lanes.crosstalk_pulse(pulse, SAMPLES, 50.0)
    peak = np.abs(crosstalk).max()
    assert 0.001 * pulse.max() < peak < 0.2 * pulse.max()
    later = lanes.crosstalk_pulse(pulse, SAMPLES, 50.0, delay=UI)
    assert later == pytest.approx(np.roll(crosstalk, SAMPLES), abs=1e-6 * pulse.max())


def test_crosstalk_ratio_is_the_channel_own():
    frequencies = np.array([100e6, 1e9])
    through, crosstalk = channel.transfer(frequencies, source_resistance=50.0, load_resistance=50.0)
    ratio = lanes.crosstalk_ratio(frequencies, 50.0)
    assert ratio == pytest.approx(crosstalk / through)
    assert abs(lanes.crosstalk_ratio([20e9], 50.0)[0]) == 0.0


def test_delay_table_is_exact_on_a_parabola_and_refuses_a_falling_line():
    codes = [0, 64, 128]
    table = bank.delay_table(codes, [1.0e-9, 1.5e-9, 2.1e-9])
    assert table[0] == pytest.approx(1.0e-9)
    assert table[64] == pytest.approx(1.5e-9)
    assert table[128] == pytest.approx(2.1e-9)
    assert len(table) == 129
    assert bank.delay_table([0, 128], [1e-9, 2e-9])[64] == pytest.approx(1.5e-9)
    with pytest.raises(ValueError):
        bank.delay_table(codes, [2e-9, 1.5e-9, 1e-9])


def test_lock_code_and_pairing_margin_worked_by_hand():
    """With qd + replica rising 10 ps a code from 1304 ps, the sum passes 1500 ps (an odd
    UI) at code 20 and 2500 ps at code 120. Code 20 lies 44 codes from mid-range and code
    120 lies 56, so the loop takes code 20."""
    codes = np.arange(129)
    qd = 0.652e-9 + 5e-12 * codes
    replica = 0.652e-9 + 5e-12 * codes
    assert bank.lock_code(qd, replica) == 20
    margin = bank.pairing_margin(qd, replica, 14e-12)
    moment = qd[20] + 14e-12
    assert margin == pytest.approx(abs(moment - 2 * UI))
    with pytest.raises(ValueError):
        bank.lock_code(np.full(129, 0.1e-9), np.full(129, 0.1e-9) + 1e-15 * codes)


def small_bank(offsets_by_lane):
    pulse = np.zeros(8 * SAMPLES)
    index = np.arange(pulse.size)
    pulse[:] = 0.2 * np.clip(1 - np.abs(index - 2 * SAMPLES) / SAMPLES, 0, None)
    lanes_list = [lanes.Lane(index=lane, skew=0.0, offsets=offsets, noise=0.0, neighbours=())
                  for lane, offsets in enumerate(offsets_by_lane)]
    return bank.Bank(corner="typical", temp_c=27.0, samples_per_ui=SAMPLES, bases=np.full(16, -0.1),
                     pulses=np.tile(pulse, (16, 1)), driver_ohm=50.0, dsk=np.zeros(129), qd=np.zeros(129),
                     replica=np.zeros(129), clock_arrival=0.5e-9, tempco_ppm_per_k=300.0,
                     flop_instant=0.0, slicer_instant=0.0, lanes=lanes_list)


def test_timing_margin_takes_the_worse_data_slicer_in_either_order(monkeypatch):
    print("bank: the worst lane and slicer, whichever order they come in")
    monkeypatch.setattr(lanes, "LANES", 2)
    offsets = [(0.0, 0.0, 0.0, 0.0), (0.03, -0.005, 0.0, 0.0)]
    forward = bank.timing_margin(small_bank(offsets), [0, 0], samples_per_ui=SAMPLES * 4)
    swapped = [(0.0, 0.0, 0.0, 0.0), (-0.005, 0.03, 0.0, 0.0)]
    backward = bank.timing_margin(small_bank(swapped), [0, 0], samples_per_ui=SAMPLES * 4)
    assert forward.lane == backward.lane == 1
    assert forward.width_ui == pytest.approx(backward.width_ui)
    assert (forward.slicer, backward.slicer) == ("d0", "d1")
    lanes_swapped = bank.timing_margin(small_bank(offsets[::-1]), [0, 0], samples_per_ui=SAMPLES * 4)
    assert lanes_swapped.lane == 0
    assert lanes_swapped.width_ui == pytest.approx(forward.width_ui)
    clean = bank.timing_margin(small_bank([offsets[0]] * 2), [0, 0], samples_per_ui=SAMPLES * 4)
    assert clean.width_ui > forward.width_ui + 0.05


def test_supply_noise_scales_with_the_low_frequency_gain():
    pulses = np.zeros((16, 64))
    pulses[:, 10] = 0.1 * np.arange(1, 17)
    noise = bank.supply_noise(0.002, pulses, 0.5, 32)
    assert noise == pytest.approx(0.002 / 4 * 1.6 / 32 / 0.5)


def test_model_eye_is_taken_at_the_centre_of_its_open_span(tmp_path):
    """A pulse that ramps from 0.30 to 0.65 V over its main UI (8 samples a UI) on a base of
    -0.25 V is open at zero from 7.83 to 15.62 samples. On the lane's grid of 64 phases the
    span runs from phase 63 to 124, so its centre lies at 11.75 samples, where the ramp is
    0.4875 V, well below its 0.65 V peak."""
    from ottra.model import tables
    from test_model_tables import example

    print("bank: the model's eye is measured as the transistors' is, at the centre of its span")
    written = example(samples_per_ui=8, span_ui=3)
    written.pulses[5] = 0.0
    written.pulses[5, 8:16] = 0.30 + 0.05 * np.arange(8)
    tables.write(written, tmp_path)
    bits = np.random.default_rng(4).integers(0, 2, 160)
    found = bank.combiner_eye(tmp_path, 5, bits, 20, 100)
    assert found.height == pytest.approx(0.4875, abs=2e-3)
    assert found.width_ui == pytest.approx(62 / 64)
    assert found.latency == 20

    # The same wave through the lane's own measure gives the same eye
    from ottra import measure
    times, values = bank.combiner_wave(tables.read(tmp_path).pulses[5], 8, bits, -0.25)
    direct = measure.eye(times, values, UI, 21 * UI, 100, bits, range(5, 22))
    assert direct.height == pytest.approx(found.height, abs=1e-9)


def test_model_eye_rejects_bits_it_cannot_use(tmp_path):
    from ottra.model import tables
    from test_model_tables import example

    tables.write(example(samples_per_ui=8, span_ui=3), tmp_path)
    bits = np.random.default_rng(4).integers(0, 2, 60)
    with pytest.raises(eye.EyeError):
        bank.combiner_eye(tmp_path, 5, bits, 20, 100)
    with pytest.raises(eye.EyeError):
        bank.combiner_eye(tmp_path, 5, np.full(60, 2), 5, 40)
    with pytest.raises(tables.TableError):
        bank.combiner_eye(tmp_path / "missing", 5, bits, 5, 40)
