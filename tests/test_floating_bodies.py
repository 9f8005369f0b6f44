"""Known answers for the reduction of floating resistor bodies"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "floating_bodies.tcl"

HEAD = ".subckt cell a b c vss\nX1 a b vss rppd l=1u w=0.5u\n"


def run(source, target):
    print(f"reducing {source.name}")
    return subprocess.run(["tclsh", str(SCRIPT), str(source), str(target)], capture_output=True, text=True)


def reduce(tmp_path, body, ends=".ends cell\n"):
    source = tmp_path / "magic.spice"
    source.write_text(HEAD + body + ends)
    target = tmp_path / "reduced.spice"
    return run(source, target), target


def capacitors(target):
    found = {}
    for line in target.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C"):
            found[tuple(sorted(fields[1:3]))] = float(fields[3])
    return found


def test_star_becomes_series_pair(tmp_path):
    result, target = reduce(tmp_path, "C1 body a 2e-15\nC2 body b 6e-15\nRfloat0 body 0 1e15\n")
    assert result.returncode == 0, result.stderr
    assert capacitors(target) == {("a", "b"): pytest.approx(1.5e-15)}
    assert "Rfloat" not in target.read_text()
    assert "X1 a b vss rppd" in target.read_text()


def test_reduced_pair_adds_to_a_direct_one(tmp_path):
    result, target = reduce(tmp_path, "C1 a b 1e-15\nC2 body a 3e-15\nC3 body b 3e-15\nRfloat0 body 0 1e15\n")
    assert result.returncode == 0, result.stderr
    assert capacitors(target) == {("a", "b"): pytest.approx(2.5e-15)}


def test_two_coupled_bodies_in_either_order(tmp_path):
    body = "C1 one a 2e-15\nC2 one two 2e-15\nC3 two vss 2e-15\n"
    for floating in ("Rfloat0 one 0 1e15\nRfloat1 two 0 1e15\n", "Rfloat0 two 0 1e15\nRfloat1 one 0 1e15\n"):
        result, target = reduce(tmp_path, body + floating)
        assert result.returncode == 0, result.stderr
        assert capacitors(target) == {("a", "vss"): pytest.approx(2e-15 / 3)}


def test_netlist_without_floating_nodes_keeps_its_capacitors(tmp_path):
    result, target = reduce(tmp_path, "C1 a vss 4e-15\nC2 b c 1e-16\n")
    assert result.returncode == 0, result.stderr
    assert capacitors(target) == {("a", "vss"): pytest.approx(4e-15), ("b", "c"): pytest.approx(1e-16)}
    assert re.search(r"floating_bodies: 0 floating nodes", result.stdout)


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "gone.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_garbled_value_fails(tmp_path):
    result, target = reduce(tmp_path, "C1 a vss four\n")
    assert result.returncode != 0
    assert not target.exists()


def test_netlist_without_ends_fails(tmp_path):
    result, target = reduce(tmp_path, "C1 a vss 1e-15\n", ends="")
    assert result.returncode != 0
    assert not target.exists()
