"""Known answers for the deskew line measurement"""

import re
from pathlib import Path

import pytest
from decks import run_file

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Stand-in stages of 10 ps, each unit 2 ps, one stage with 3 ps units; nine stages in all
BASE_PS = 9 * 10.0
RANGE_PS = 7 * 16 * 2.0 + 16 * 3.0


def run_deck(deck, folder):
    return run_file(deck, folder, timeout=600)


def figures(output):
    found = {}
    for name, value in re.findall(r"^(\w+_ps) = (\S+)$", output, re.MULTILINE):
        assert name not in found, f"{name} printed twice"
        found[name] = float(value)
    return found


def code_delays(output):
    rows = re.findall(r"^deskew: code (\d+) rise (\S+) ps fall (\S+) ps$", output, re.MULTILINE)
    return {int(code): (float(rise), float(fall)) for code, rise, fall in rows}


@pytest.fixture(scope="module", params=["stage3", "stage6"])
def stand_in(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    code, output = run_deck(CASES / f"deskew_line_{request.param}.sp", folder)
    assert code == 0, output[-2000:]
    slow_stage = int(request.param[-1])
    return slow_stage, figures(output), code_delays(output)


def test_range_and_end_delays(stand_in):
    _, found, _ = stand_in
    assert found["delay0_ps"] == pytest.approx(BASE_PS, abs=2.0)
    assert found["range_ps"] == pytest.approx(RANGE_PS, abs=3.0)
    assert found["delay128_ps"] == pytest.approx(BASE_PS + RANGE_PS, abs=4.0)


def test_largest_and_smallest_step(stand_in):
    _, found, _ = stand_in
    assert found["max_step_ps"] == pytest.approx(3.0, abs=0.3)
    assert found["min_step_ps"] == pytest.approx(2.0, abs=0.3)


def test_slow_steps_sit_on_their_stage(stand_in):
    slow_stage, _, delays = stand_in
    assert sorted(delays) == list(range(129))
    for code in range(1, 129):
        step = sum(delays[code]) / 2 - sum(delays[code - 1]) / 2
        expected = 3.0 if (code - 1) % 8 == slow_stage else 2.0
        assert step == pytest.approx(expected, abs=0.3), f"code {code}"


def test_symmetric_line_has_no_duty_error(stand_in):
    _, found, _ = stand_in
    assert found["max_duty_error_ps"] < 0.5


def test_line_without_a_stage_node_fails(tmp_path):
    deck = (CASES / "deskew_line_stage3.sp").read_text().replace("xstage4 n4 n5", "xstage4 n4 m5")
    deck = deck.replace("xstage5 n5 n6", "xstage5 m5 n6")
    garbled = tmp_path / "deskew_line_garbled.sp"
    garbled.write_text(deck)
    code, output = run_deck(garbled, tmp_path)
    assert code != 0
    assert "range_ps" not in output


def test_steps_closer_than_the_line_allows_fail(tmp_path):
    deck = (CASES / "deskew_line_stage3.sp").read_text().replace(".csparam period=1.7n", ".csparam period=1n")
    hurried = tmp_path / "deskew_line_hurried.sp"
    hurried.write_text(deck)
    code, output = run_deck(hurried, tmp_path)
    assert code != 0
    assert "overtaken by the next step" in output
    assert "range_ps" not in output
