"""Lane measurement tests"""

import numpy as np
import pytest

from ottra import measure
from ottra.prbs import prbs


def nrz(bits, ui, amplitude, edge, step=1e-12, offset=0.0, jitter=0.0):
    """A waveform of the bits with linear edges of `edge` seconds, centred on each UI boundary,
    and every other boundary moved early or late by `jitter` seconds."""
    times = np.arange(0, len(bits) * ui, step)
    levels = np.where(np.asarray(bits) == 1, amplitude, -amplitude).astype(float)
    boundaries = np.arange(1, len(bits)) * ui + jitter * np.where(np.arange(1, len(bits)) % 2, 1, -1)
    values = np.full(times.shape, levels[0])
    for index, boundary in enumerate(boundaries):
        ramp = np.clip((times - (boundary - edge / 2)) / edge, 0, 1)
        values += ramp * (levels[index + 1] - levels[index])
    return times, values + offset


def test_prbs7_period_and_balance():
    bits = prbs(7, 254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert not np.array_equal(bits[:127], np.roll(bits[:127], 1))


def test_prbs15_balance_and_unknown_order():
    bits = prbs(15, 32767)
    assert bits.sum() == 16384
    with pytest.raises(ValueError):
        prbs(8, 10)
    with pytest.raises(ValueError):
        prbs(7, 10, seed=0)


def test_compare_counts_errors_at_the_right_offset():
    sent = prbs(7, 300)
    received = sent[37:200].copy()
    received[[3, 90]] ^= 1
    found = measure.compare(received, sent, range(0, 127))
    assert (found.errors, found.bits, found.offset) == (2, 163, 37)


def test_compare_refuses_empty_and_unfitting_input():
    sent = prbs(7, 50)
    with pytest.raises(measure.MeasurementError):
        measure.compare([], sent, range(10))
    with pytest.raises(measure.MeasurementError):
        measure.compare(np.ones(60), sent, range(10))


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("skip", [0, 1, 3])
def test_frame_finds_streams_in_either_order(swap, skip):
    sent = prbs(7, 400)
    even, odd = sent[10 + 2 * skip::2][:120], sent[11::2][:120]
    streams = (odd, even) if swap else (even, odd)
    found = measure.frame(streams, sent, range(0, 127))
    assert found.errors == 0
    assert found.bits >= 230


@pytest.mark.parametrize("even_start, odd_start, order, slips", [
    (10, 11, 0, (0, 0)),
    (12, 11, 0, (0, 1)),
    (10, 15, 0, (2, 0)),
    (17, 10, 1, (0, 3)),
])
def test_frame_reports_the_order_and_slips_it_used(even_start, odd_start, order, slips):
    sent = prbs(7, 400)
    streams = (sent[even_start::2][:120], sent[odd_start::2][:120])
    found = measure.frame(streams, sent, range(0, 127))
    assert found.errors == 0
    assert (found.order, found.slips) == (order, slips)


def test_frame_gives_up_beyond_its_slips():
    sent = prbs(7, 400)
    even, odd = sent[10::2][:120], sent[21::2][:120]
    assert measure.frame((even, odd), sent, range(0, 127)).errors > 20


def test_frame_counts_a_flipped_bit():
    sent = prbs(7, 400)
    even, odd = sent[10::2][:120].copy(), sent[11::2][:120].copy()
    odd[50] ^= 1
    assert measure.frame((even, odd), sent, range(0, 127)).errors == 1


def test_eye_of_a_known_waveform():
    ui = 500e-12
    bits = prbs(7, 140)
    times, values = nrz(bits, ui, 0.2, 20e-12, jitter=50e-12)
    found = measure.eye(times, values, ui, 5 * ui, 120, bits, range(0, 10))
    assert found.latency == 5
    assert found.height == pytest.approx(0.4, abs=0.005)
    assert found.width_ui == pytest.approx(0.8, abs=0.04)


def test_eye_width_is_taken_at_the_threshold():
    ui = 500e-12
    bits = prbs(7, 140)
    times, values = nrz(bits, ui, 0.2, 200e-12)
    centred = measure.eye(times, values, ui, 0, 120, bits, range(0, 1))
    shifted = measure.eye(times, values, ui, 0, 120, bits, range(0, 1), threshold=0.1)
    assert centred.width_ui == pytest.approx(1.0, abs=0.04)
    assert shifted.width_ui == pytest.approx(0.8, abs=0.04)
    assert shifted.height == pytest.approx(centred.height)


def test_eye_height_tracks_amplitude_and_offset():
    ui = 500e-12
    bits = prbs(7, 140)
    times, values = nrz(bits, ui, 0.1, 50e-12, offset=0.9)
    found = measure.eye(times, values, ui, 0, 130, bits, range(0, 3), threshold=0.9)
    assert found.height == pytest.approx(0.2, abs=0.003)
    assert found.width_ui > 0.9
    assert found.latency == 0


@pytest.mark.parametrize("order", [(0.15, -0.05), (-0.05, 0.15)])
def test_eye_takes_the_worst_one_and_zero_in_either_order(order):
    ui = 500e-12
    bits = prbs(7, 140)
    times, values = nrz(bits, ui, 0.2, 50e-12)
    ones = np.nonzero(bits[10:120] == 1)[0] + 10
    zeros = np.nonzero(bits[10:120] == 0)[0] + 10
    low_one, high_zero = (ones[3], zeros[40]) if order[0] > 0 else (ones[40], zeros[3])
    for index, level in ((low_one, 0.15), (high_zero, -0.05)):
        window = (times >= index * ui) & (times < (index + 1) * ui)
        values[window] = level
    found = measure.eye(times, values, ui, 10 * ui, 100, bits[10:], range(0, 2))
    assert found.height == pytest.approx(0.2, abs=0.003)


def test_closed_eye_has_no_width():
    ui = 500e-12
    bits = prbs(7, 140)
    times, values = nrz(bits, ui, 0.2, 50e-12)
    values = -values
    found = measure.eye(times, values, ui, 0, 120, bits, range(0, 1))
    assert found.height < 0
    assert found.width_ui == 0


def test_energy_and_mean_of_a_constant():
    times = np.linspace(0, 20e-9, 2001)
    power = np.full_like(times, 1e-3)
    assert measure.energy(times, power, 5e-9, 15e-9) == pytest.approx(10e-12, rel=1e-9)
    assert measure.mean(times, 2 * power, 1e-9, 3e-9) == pytest.approx(2e-3, rel=1e-9)


def test_energy_of_a_ramp_is_not_its_end_value():
    times = np.linspace(0, 10e-9, 11)
    power = times / 10e-9 * 2e-3
    assert measure.energy(times, power, 0, 10e-9) == pytest.approx(10e-12, rel=1e-9)


def test_rising_crossings_find_each_rising_edge_only():
    times = np.linspace(0, 3.5e-9, 3501)
    values = 0.6 + 0.6 * np.sin(2 * np.pi * 1e9 * times)
    edges = measure.rising_crossings(times, values, 0.6)
    assert np.allclose(edges, [1e-9, 2e-9, 3e-9], atol=2e-12)


@pytest.mark.parametrize("times, values", [
    ([0, 1, 2], [0, 1]),
    ([0, 1, 1], [0, 1, 2]),
    ([0, 1, 2], [0, np.nan, 2]),
    ([0], [0]),
])
def test_garbled_waveforms_fail(times, values):
    with pytest.raises(measure.MeasurementError):
        measure.energy(times, values, 0, 1)


def test_window_outside_waveform_fails():
    with pytest.raises(measure.MeasurementError):
        measure.energy([0, 1, 2], [1, 1, 1], 1, 3)
    with pytest.raises(measure.MeasurementError):
        measure.sample([0, 1, 2], [1, 1, 1], [2.5])


def test_eye_centre_is_the_middle_of_its_open_span():
    ui = 500e-12
    bits = prbs(7, 140)
    times, values = nrz(bits, ui, 0.2, 20e-12)
    late = np.interp(times - 150e-12, times, values, left=values[0])
    found = measure.eye(times, late, ui, 5 * ui, 120, bits, range(3, 8))
    assert found.phase_ui == pytest.approx(0.8, abs=0.04)
    assert found.height == pytest.approx(0.4, abs=0.01)
