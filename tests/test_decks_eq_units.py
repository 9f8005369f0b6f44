"""Known answers for the equaliser unit spread measurement"""

import math
import re
from pathlib import Path

import pytest
from decks import run_text as run_deck, figure

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "eq_units_drops.sp"


def with_params(first, last):
    text = CASE.read_text()
    return text.replace("let drops_peak[0] = first", f"let drops_peak[0] = {first}").replace(
        "let drops_peak[14] = last", f"let drops_peak[14] = {last}")


def expected(first, last):
    drops = [first] + [0.15] * 13 + [last]
    average = sum(drops) / 15
    sigma = math.sqrt(sum((d - average) ** 2 for d in drops) / 15)
    return average, (max(drops) - min(drops)) / average * 100, sigma / average * 100


@pytest.mark.parametrize("first, last", [(0.18, 0.15), (0.15, 0.18)])
def test_spread_and_sigma_of_one_high_unit(first, last, tmp_path):
    code, output = run_deck(with_params(first, last), tmp_path, f"units_{first}")
    assert code == 0
    average, spread, sigma = expected(first, last)
    assert figure(output, "unit_drop_peak_mv") == pytest.approx(1e3 * average, rel=1e-3)
    assert figure(output, "unit_spread_peak_pct") == pytest.approx(spread, rel=1e-3)
    assert figure(output, "unit_sigma_peak_pct") == pytest.approx(sigma, rel=1e-3)
    assert figure(output, "unit_sigma_direct_pct") == pytest.approx(0, abs=1e-6)
    assert figure(output, "unit_sigma_pct") == pytest.approx(sigma, rel=1e-3)


def test_worst_is_taken_from_either_path(tmp_path):
    text = with_params(0.15, 0.15).replace("let drops_direct[0] = 0.15", "let drops_direct[0] = 0.21")
    code, output = run_deck(text, tmp_path, "units_direct")
    assert code == 0
    drops = [0.21] + [0.15] * 14
    average = sum(drops) / 15
    sigma = math.sqrt(sum((d - average) ** 2 for d in drops) / 15) / average * 100
    assert figure(output, "unit_sigma_direct_pct") == pytest.approx(sigma, rel=1e-3)
    assert figure(output, "unit_sigma_pct") == pytest.approx(sigma, rel=1e-3)


def test_missing_path_fails(tmp_path):
    text = re.sub(r"^let drops_peak = .*$", "let drops_peak = vector(14) * 0 + 0.15", CASE.read_text(),
                  flags=re.MULTILINE)
    text = text.replace("let drops_peak[14] = last\n", "")
    code, output = run_deck(text, tmp_path, "units_short")
    assert code != 0
    assert "unit_sigma_pct =" not in output


def test_dead_unit_fails(tmp_path):
    code, output = run_deck(with_params(0.0, 0.15), tmp_path, "units_dead")
    assert code != 0
    assert "unit_sigma_pct =" not in output
