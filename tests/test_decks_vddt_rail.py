"""Known answers for the termination rail impedance measurement"""

import math
import re
from pathlib import Path

import pytest
from decks import run_text as run_deck, figure

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "vddt_rail_tanks.sp"


def with_params(r_low, r_high):
    text = CASE.read_text()
    return re.sub(r"^\.param .*$", f".param r_low={r_low} r_high={r_high}", text, count=1, flags=re.MULTILINE)


def tank(resistance, inductance, capacitance, frequency):
    omega = 2 * math.pi * frequency
    return 1 / (1 / resistance + 1 / (1j * omega * inductance) + 1j * omega * capacitance)


@pytest.mark.parametrize("r_low, r_high, peak_mohm, peak_mhz", [(80e-3, 40e-3, 80, 100), (40e-3, 80e-3, 80, 1000)])
def test_higher_peak_is_reported_in_either_order(r_low, r_high, peak_mohm, peak_mhz, tmp_path):
    code, output = run_deck(with_params(r_low, r_high), tmp_path, f"rail_{peak_mhz}")
    assert code == 0
    assert figure(output, "vddt_rail_peak_mohm") == pytest.approx(peak_mohm, rel=0.02)
    assert figure(output, "vddt_rail_peak_mhz") == pytest.approx(peak_mhz, rel=0.03)


def test_value_at_1g_is_the_rail_impedance(tmp_path):
    code, output = run_deck(with_params(80e-3, 40e-3), tmp_path, "rail_1g")
    assert code == 0
    expected = abs(tank(80e-3, 15.92e-12, 159.2e-9, 1e9) + tank(40e-3, 1.592e-12, 15.92e-9, 1e9))
    assert figure(output, "vddt_rail_1g_mohm") == pytest.approx(1e3 * expected, rel=0.02)


def test_missing_rail_fails(tmp_path):
    text = CASE.read_text().replace("let rail_response = v(die)", "let rail_response = v(gone)")
    code, output = run_deck(text, tmp_path, "rail_missing")
    assert code != 0
    assert "vddt_rail_peak_mohm =" not in output


def test_short_sweep_fails(tmp_path):
    text = CASE.read_text().replace(".ac dec 200 1meg 3g", ".ac dec 200 1meg 1g")
    code, output = run_deck(text, tmp_path, "rail_short")
    assert code != 0
    assert "vddt_rail_peak_mohm =" not in output
