"""Demultiplexer windows passed to the logic bench"""

import pytest

from ottra.model import training
from ottra.model.spice import SimulationError


def test_recorded_windows_are_read_per_corner():
    assert training.output_window("typical") == "236,283"
    assert training.output_window("slow") == "343,405"
    assert training.output_window("fast") == "169,200"


def test_window_of_each_corner_is_its_own(tmp_path):
    path = tmp_path / "windows.tab"
    path.write_text("# corner early late\nslow 400 300\nfast 100 200\n")
    assert training.output_window("slow", path) == "400,300"
    assert training.output_window("fast", path) == "100,200"


def test_unknown_corner_fails():
    with pytest.raises(SimulationError, match="slow_cold"):
        training.output_window("slow_cold")


@pytest.mark.parametrize("text", ["typical 236\n", "typical 236 2x3\n", "typical -236 283\n"])
def test_garbled_window_fails(tmp_path, text):
    path = tmp_path / "windows.tab"
    path.write_text(text)
    with pytest.raises(SimulationError):
        training.output_window("typical", path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        training.output_window("typical", tmp_path / "absent.tab")
