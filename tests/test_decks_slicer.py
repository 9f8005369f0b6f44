"""Known answers for the slicer offset search"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_deck(deck, folder):
    """Run a deck from the project's root and return its exit code and output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    print(f"running {deck.name}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    (folder / f"{deck.stem}.log").write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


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
