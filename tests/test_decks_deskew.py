"""Known answers for the deskew line measurement"""

import re
from pathlib import Path

import pytest
from decks import run_file

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "deskew_line_units.sp"

# Stand-in stages of 10 ps with 2 ps units, 3 ps units in stage 3 and 4 ps units in stage 6
UNIT_PS = [2.0, 2.0, 2.0, 3.0, 2.0, 2.0, 4.0, 2.0]
BASE_PS = 9 * 10.0
RANGE_PS = 16 * sum(UNIT_PS)
WHOLE_RUN = "tran 2p 238.82n"


def run_deck(deck, folder):
    return run_file(deck, folder, timeout=600)


def run_variant(folder, name, *changes):
    """Run the stand-in deck with some of its lines changed."""
    text = DECK.read_text()
    for old, new in changes:
        assert old in text, f"the stand-in deck has no {old!r}"
        text = text.replace(old, new)
    deck = folder / f"deskew_line_{name}.sp"
    deck.write_text(text)
    return run_deck(deck, folder)


def figures(output):
    found = {}
    for name, value in re.findall(r"^(\w+_ps) = (\S+)$", output, re.MULTILINE):
        assert name not in found, f"{name} printed twice"
        found[name] = float(value)
    return found


def step_room(output):
    found = re.findall(r"^deskew: least room before a step (\S+) ps and after a short hold (\S+) ps$",
                       output, re.MULTILINE)
    assert len(found) == 1, "the room before the steps is not reported once"
    return float(found[0][0]), float(found[0][1])


def code_delays(output):
    rows = re.findall(r"^deskew: code (\d+) rise (\S+) ps fall (\S+) ps$", output, re.MULTILINE)
    return {int(code): (float(rise), float(fall)) for code, rise, fall in rows}


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    folder = tmp_path_factory.mktemp("units")
    code, output = run_deck(DECK, folder)
    assert code == 0, output[-2000:]
    return figures(output), code_delays(output), step_room(output)


def test_range_and_end_delays(stand_in):
    found, _, _ = stand_in
    assert found["delay0_ps"] == pytest.approx(BASE_PS, abs=2.0)
    assert found["range_ps"] == pytest.approx(RANGE_PS, abs=3.0)
    assert found["delay128_ps"] == pytest.approx(BASE_PS + RANGE_PS, abs=4.0)


def test_largest_and_smallest_step(stand_in):
    found, _, _ = stand_in
    assert found["max_step_ps"] == pytest.approx(max(UNIT_PS), abs=0.3)
    assert found["min_step_ps"] == pytest.approx(min(UNIT_PS), abs=0.3)


def test_every_step_sits_on_its_stage(stand_in):
    _, delays, _ = stand_in
    assert sorted(delays) == list(range(129))
    for code in range(1, 129):
        step = sum(delays[code]) / 2 - sum(delays[code - 1]) / 2
        assert step == pytest.approx(UNIT_PS[(code - 1) % 8], abs=0.3), f"code {code}"


def test_room_before_the_steps(stand_in):
    # Worked out from the clock's crossings, the switch times and the stand-in's
    # delays: the long holds leave least after code 5 and the short ones after code 8
    _, _, (long_room, short_room) = stand_in
    assert long_room == pytest.approx(349.0, abs=5.0)
    assert short_room == pytest.approx(47.0, abs=5.0)


def test_symmetric_line_has_no_duty_error(stand_in):
    found, _, _ = stand_in
    assert found["max_duty_error_ps"] < 0.5


# Broken variants of the stand-in, each with the message that must stop the measurement
BROKEN = {
    "garbled": ([("xstage4 n4 n5", "xstage4 n4 m5"), ("xstage5 n5 n6", "xstage5 m5 n6"),
                 (WHOLE_RUN, "tran 2p 8n")],
                re.escape("deskew: lost the rise edge at node 5 for code 0")),
    "hurried": ([("period=1.7n growth", "period=1n growth"), (WHOLE_RUN, "tran 2p 10n")],
                re.escape("deskew: the fall edge for code 1 is overtaken by the next step")),
    "short": ([(WHOLE_RUN, "tran 2p 30n")],
              r"^deskew: no (rise|fall) edge at node \d for code \d+$"),
    "early": ([("short_hold=1.2n\n", "short_hold=0.3n\n"), (WHOLE_RUN, "tran 2p 25n")],
              re.escape("deskew: the rise edge for code 8 is overtaken by the next step")),
}


@pytest.mark.parametrize("name", BROKEN)
def test_broken_variant_fails(tmp_path, name):
    changes, message = BROKEN[name]
    code, output = run_variant(tmp_path, name, *changes)
    assert code != 0
    assert re.search(message, output, re.MULTILINE)
    assert "range_ps" not in output
