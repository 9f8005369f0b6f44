"""Known answers for the slicer offset search"""

from pathlib import Path

import pytest
from decks import run_file as run_deck, figure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("case, expected", [("plus3", 3.0), ("minus3", -3.0)])
def test_offset_of_a_known_comparator(case, expected, tmp_path):
    code, output = run_deck(CASES / f"slicer_offset_{case}.sp", tmp_path)
    assert code == 0
    assert figure(output, "offset_mv") == pytest.approx(expected, abs=0.5)


def test_offset_outside_the_search_fails(tmp_path):
    code, output = run_deck(CASES / "slicer_offset_stuck.sp", tmp_path)
    assert code != 0
    assert "offset_mv =" not in output


def test_offset_without_a_latch_node_fails(tmp_path):
    deck = (CASES / "slicer_offset_plus3.sp").read_text().replace("Blq lq", "Blq lq_renamed")
    deck = deck.replace("Rq lq q", "Rq lq_renamed q")
    garbled = tmp_path / "slicer_offset_garbled.sp"
    garbled.write_text(deck)
    code, output = run_deck(garbled, tmp_path)
    assert code != 0
    assert "offset_mv =" not in output
