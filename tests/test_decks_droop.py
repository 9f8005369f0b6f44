"""Known answers for the rail droop measurement"""

import re
from pathlib import Path

import pytest
from decks import run_file as run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(droop\w*_mv) = (\S+)$", output, re.MULTILINE)}


def test_worst_pattern_last_with_vss_against_vdd(tmp_path):
    code, output = run_deck(CASES / "droop_rising.sp", tmp_path)
    assert code == 0
    found = figures(output)
    assert found["droop_step_mv"] == pytest.approx(20, abs=0.2)
    assert found["droop_period5_mv"] == pytest.approx(30, abs=0.2)
    assert found["droop_period7_mv"] == pytest.approx(40, abs=0.2)
    assert found["droop_prbs_mv"] == pytest.approx(56, abs=0.2)
    assert found["droop_mv"] == pytest.approx(56, abs=0.2)


def test_worst_pattern_first(tmp_path):
    code, output = run_deck(CASES / "droop_falling.sp", tmp_path)
    assert code == 0
    found = figures(output)
    assert found["droop_step_mv"] == pytest.approx(50, abs=0.2)
    assert found["droop_prbs_mv"] == pytest.approx(20, abs=0.2)
    assert found["droop_mv"] == pytest.approx(50, abs=0.2)


def test_run_stopped_inside_a_pattern_gives_no_droop(tmp_path):
    code, output = run_deck(CASES / "droop_short.sp", tmp_path)
    assert code != 0
    assert "droop_mv =" not in output
