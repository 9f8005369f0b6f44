"""Known answers for the reference settling, ripple and peak-to-peak measurements"""

import math
import re
from pathlib import Path

import pytest
from decks import run_text as run_deck, figure

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "vref_rc.sp"
DATA_CASE = ROOT / "tests" / "cases" / "vref_data_known.sp"
DATA_BENCH = ROOT / "bench" / "vref_data.sp"


def with_params(**values):
    text = CASE.read_text()
    line = ".param " + " ".join(f"{key}={value}" for key, value in values.items())
    return re.sub(r"^\.param .*$", line, text, count=1, flags=re.MULTILINE)


def settling(tau):
    """Time for a single pole to come within 2 mV from 0.6 V away."""
    return tau * math.log(0.6 / 2e-3) * 1e9


def test_settling_of_a_known_pole(tmp_path):
    code, output = run_deck(CASE.read_text(), tmp_path, "vref_rc")
    assert code == 0
    assert figure(output, "settle_ns") == pytest.approx(settling(5e-9), abs=0.2)
    assert abs(figure(output, "ripple_mv")) < 0.01
    assert abs(figure(output, "error_mv")) < 0.05


@pytest.mark.parametrize("high, low", [("5n", "7n"), ("7n", "5n")])
def test_slower_start_is_reported_in_either_order(high, low, tmp_path):
    code, output = run_deck(with_params(tau_high=high, tau_low=low, ripple=0, leak="1e12"), tmp_path, f"vref_{high}_{low}")
    assert code == 0
    assert figure(output, "settle_ns") == pytest.approx(settling(7e-9), abs=0.2)


def test_ripple_of_a_known_sine(tmp_path):
    code, output = run_deck(with_params(tau_high="5n", tau_low="5n", ripple="10m", leak="1e12"), tmp_path, "vref_ripple")
    assert code == 0
    expected = 2 * 10 / math.hypot(1, 2 * math.pi * 1e9 * 5e-9)
    assert figure(output, "ripple_mv") == pytest.approx(expected, rel=0.03)


def test_error_keeps_its_sign(tmp_path):
    code, output = run_deck(with_params(tau_high="5n", tau_low="5n", ripple=0, leak="99k"), tmp_path, "vref_leak")
    assert code == 0
    assert figure(output, "error_mv") == pytest.approx(-6.0, abs=0.1)


def test_missing_output_fails(tmp_path):
    text = CASE.read_text().replace("let output_low = v(vref_low)", "let output_low = v(vref_gone)")
    code, output = run_deck(text, tmp_path, "vref_missing")
    assert code != 0
    assert "settle_ns =" not in output


def test_run_shorter_than_the_settling_fails(tmp_path):
    text = CASE.read_text().replace("tran 2p 80n 0 5p uic", "tran 2p 30n 0 5p uic")
    code, output = run_deck(text, tmp_path, "vref_short")
    assert code != 0
    assert "settle_ns =" not in output


def data_deck(case=None, control=None):
    """The stand-in circuit under the control block of bench vref_data."""
    bench = DATA_BENCH.read_text()
    block = bench[bench.index(".control"):bench.index(".endc") + len(".endc")]
    return (case or DATA_CASE.read_text()) + "\n" + (control or block) + "\n\n.end\n"


def test_data_window_of_a_known_rail_and_ripple(tmp_path):
    code, output = run_deck(data_deck(), tmp_path, "vref_data_known")
    assert code == 0
    assert figure(output, "vref_pp_mv") == pytest.approx(3.0, abs=0.02)
    assert figure(output, "vref_beside_rail_pp_mv") == pytest.approx(1.0, abs=0.02)
    assert figure(output, "vddt_pp_mv") == pytest.approx(4.0, abs=0.02)
    assert figure(output, "vref_eq_pp_mv") == pytest.approx(2.0, abs=0.02)
    assert abs(figure(output, "vref_eq_beside_rail_pp_mv")) < 0.01


def test_data_run_shorter_than_its_bits_fails(tmp_path):
    bench = DATA_BENCH.read_text()
    block = bench[bench.index(".control"):bench.index(".endc") + len(".endc")]
    assert "tran 5p 150n" in block
    code, output = run_deck(data_deck(control=block.replace("tran 5p 150n", "tran 5p 120n")), tmp_path, "vref_data_short")
    assert code != 0
    assert "vref_pp_mv =" not in output


def test_data_missing_reference_fails(tmp_path):
    case = DATA_CASE.read_text().replace("Bref vref 0", "Bref vref_gone 0")
    code, output = run_deck(data_deck(case=case), tmp_path, "vref_data_missing")
    assert code != 0
    assert "vref_pp_mv =" not in output
