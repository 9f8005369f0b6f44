"""Running the known-answer decks"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_file(deck, folder, timeout=300):
    """Run a deck from the project's root and return its exit code and output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    print(f"running {deck.name}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True,
                            text=True, timeout=timeout)
    (folder / f"{deck.stem}.log").write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout


def run_text(text, folder, name):
    """Write a deck into `folder` and run it."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return run_file(deck, folder)


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])
