"""Known answers for the clock receiver's duty-cycle measurement"""

from pathlib import Path

import pytest
from decks import run_text as run_deck, figure

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "clkrx_duty_known.sp"


def with_high(high):
    return CASE.read_text().replace(".param vdd=1.2 high=520p", f".param vdd=1.2 high={high}")


@pytest.mark.parametrize("high, expected", [("520p", 20.0), ("480p", -20.0)])
def test_duty_of_a_known_clock(high, expected, tmp_path):
    code, output = run_deck(with_high(high), tmp_path, f"clkrx_duty_{high}")
    assert code == 0
    assert figure(output, "clkrx_mismatch_duty_ps") == pytest.approx(expected, abs=1.0)


def test_delay_and_swing_of_a_known_clock(tmp_path):
    code, output = run_deck(CASE.read_text(), tmp_path, "clkrx_duty_delay")
    assert code == 0
    assert figure(output, "clkrx_mismatch_delay_ps") == pytest.approx(285.0, abs=2.0)
    assert figure(output, "clkrx_mismatch_pad_mv") == pytest.approx(300.0, abs=1.0)


def test_stopped_clock_fails(tmp_path):
    text = CASE.read_text().replace("Vck ck 0 pulse(0 {vdd} 0.6n", "Vck ck 0 pulse(0 {vdd} 20n")
    code, output = run_deck(text, tmp_path, "clkrx_duty_stopped")
    assert code != 0
    assert "clkrx_mismatch_duty_ps =" not in output


def test_run_ending_inside_the_window_fails(tmp_path):
    text = CASE.read_text().replace("tran 2p 24n 0 4p", "tran 2p 22n 0 4p")
    code, output = run_deck(text, tmp_path, "clkrx_duty_short")
    assert code != 0
    assert "clkrx_mismatch_duty_ps =" not in output


def test_missing_clock_fails(tmp_path):
    text = CASE.read_text().replace("Vck ck 0", "Vck ck_gone 0")
    code, output = run_deck(text, tmp_path, "clkrx_duty_missing")
    assert code != 0
    assert "clkrx_mismatch_duty_ps =" not in output
