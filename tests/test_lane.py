"""Lane bench tests"""

import numpy as np
import pytest

from ottra import lane, measure


def write_table(path, names, rows):
    with open(path, "w") as stream:
        stream.write(" ".join(["time", *names]) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_thermometer_ties_the_low_bits_high():
    assert lane.thermometer("eq", 3, 5) == "hi hi hi lo lo"
    assert lane.thermometer("eq", 0, 2) == "lo lo"
    with pytest.raises(ValueError):
        lane.thermometer("dsk", 129, 128)


def test_bit_wave_moves_only_at_transitions():
    text = lane.bit_wave([1, 1, 0, 1], 1e-9, 500e-12, 20e-12, "1")
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [1, 1, 0, 0, 1]
    assert times[1] == pytest.approx(1e-9 + 2 * 500e-12 - 10e-12)
    assert times[4] == pytest.approx(1e-9 + 3 * 500e-12 + 10e-12)


def test_read_waves_takes_the_named_columns(tmp_path):
    names = ["v(a)", "i(vm)"]
    rows = [[index * 1e-12, index * 0.01, -index * 1e-3] for index in range(200)]
    write_table(tmp_path / "lane.txt", names, rows)
    waves = lane.read_waves(tmp_path / "lane.txt", names)
    assert waves["v(a)"][10] == pytest.approx(0.1)
    assert waves["i(vm)"][10] == pytest.approx(-0.01)


def test_read_waves_refuses_missing_short_and_garbled_files(tmp_path):
    names = ["v(a)", "v(b)"]
    with pytest.raises(measure.MeasurementError):
        lane.read_waves(tmp_path / "lane.txt", names)
    write_table(tmp_path / "lane.txt", names, [[0, 1, 2]] * 10)
    with pytest.raises(measure.MeasurementError):
        lane.read_waves(tmp_path / "lane.txt", names)
    write_table(tmp_path / "lane.txt", ["v(b)", "v(a)"], [[index, 1, 2] for index in range(200)])
    with pytest.raises(measure.MeasurementError):
        lane.read_waves(tmp_path / "lane.txt", names)
    (tmp_path / "lane.txt").write_text("time v(a) v(b)\n0 1 2\n1 1\n")
    with pytest.raises(measure.MeasurementError):
        lane.read_waves(tmp_path / "lane.txt", names)
    write_table(tmp_path / "lane.txt", names, [[index, 1, np.nan] for index in range(200)])
    with pytest.raises(measure.MeasurementError):
        lane.read_waves(tmp_path / "lane.txt", names)


def test_sampled_streams_read_each_word_in_order():
    period = 4e-9
    times = np.arange(0, 40e-9, 5e-12)
    waves = {"time": times, "v(rxclk)": np.where((times % period) < period / 2, 1.2, 0.0)}
    words = np.array([[1, 0, 0, 1, 1, 1, 0, 0], [0, 1, 1, 0, 1, 0, 1, 0]] * 5)
    slots = np.clip((times // period).astype(int), 0, len(words) - 1)
    for bit in range(8):
        waves[f"v(rxd{bit})"] = 1.2 * words[slots, bit]
    streams, edges = lane.sampled_streams(waves, 1.2, 1e-9, times[-1])
    assert np.allclose(edges[:2], [4e-9, 8e-9], atol=1e-11)
    assert list(streams[0][:4]) == [0, 1, 1, 1]
    assert list(streams[1][:4]) == [1, 0, 0, 0]
