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


def test_unreached_case_gives_a_failing_lower_bound():
    text = ("case training starts at 0 ns\n"
            "  check failed: training: no error-free user words within 2000 word clocks of reset\n"
            "  check failed: wake: no error-free user words within 300 word clocks of reset\n")
    assert training.lower_bounds(text) == {"reset_word_clocks": 2001, "wake_word_clocks": 301}


def test_larger_wait_wins_in_either_order():
    first = "  check failed: wake: no error-free user words within 300 word clocks of reset\n"
    second = "  check failed: wake: no error-free user words within 900 word clocks of reset\n"
    assert training.lower_bounds(first + second) == {"wake_word_clocks": 901}
    assert training.lower_bounds(second + first) == {"wake_word_clocks": 901}


def test_other_checks_give_no_bound():
    text = ("  check failed: repair: no error-free user words within 2000 word clocks of reset\n"
            "  check failed: training: 3 wrong user words marked valid after reset\n"
            "case training fail: training: no error-free user words within 2000 word clocks of reset\n")
    assert training.lower_bounds(text) == {}
