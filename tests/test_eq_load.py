"""The equaliser benches' load against the lane"""

import re
from pathlib import Path

from ottra.model import spice

ROOT = Path(__file__).resolve().parent.parent
LOAD = ROOT / "bench" / "eq_load.inc"
LANE = ROOT / "spice" / "rx_lane.spice"


def joined(path):
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def combiner_load(path, subcircuit):
    """The slicers and wire estimates that hang on cmbp and cmbn inside `subcircuit`."""
    _, found = spice.instances(path, subcircuit)
    return {(name, tuple(nets), cell, tuple(parameters)) for name, nets, cell, parameters in found
            if nets and nets[0] in ("cmbp", "cmbn") and cell in ("rx_slicer", "cparasitic")}


def test_load_is_the_lanes_slicers_and_wire():
    print("eq_load: the slicer and wire lines equal those of rx_lane")
    lane = combiner_load(LANE, "rx_lane")
    assert sum(cell == "rx_slicer" for _, _, cell, _ in lane) == 4
    assert sum(cell == "cparasitic" for _, _, cell, _ in lane) == 2
    assert combiner_load(LOAD, "eq_load") == lane


def test_every_equaliser_bench_takes_the_load():
    print("eq_load: every bench with rx_eq loads its outputs with eq_load and no capacitor")
    decks = [deck for deck in sorted((ROOT / "bench").glob("*.sp")) if re.search(r"\srx_eq\s*$", deck.read_text(), re.M)]
    assert len(decks) >= 7
    for deck in decks:
        lines = joined(deck)
        assert ".include bench/eq_load.inc" in lines, deck.name
        outputs = set()
        for line in lines:
            words = line.split()
            if words and words[-1] == "rx_eq":
                outputs.add(tuple(words[-6:-4]))
        loaded = {tuple(line.split()[1:3]) for line in lines if line.split()[-1:] == ["eq_load"]}
        assert outputs and outputs <= loaded, deck.name
        for first, second in outputs:
            capacitors = [line for line in lines if re.match(r"[xc]\S*\s+(\S+)\s+(\S+)\s+(cparasitic|\S*f\b)", line, re.I)
                          and {first, second} & set(line.split()[1:3])]
            assert not capacitors, f"{deck.name}: {capacitors}"
