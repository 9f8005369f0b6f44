"""The equaliser benches' load against the lane"""

import re
from pathlib import Path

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


def body(path, subcircuit):
    inside, found = False, []
    for line in joined(path):
        words = line.split()
        if words[:2] == [".subckt", subcircuit]:
            inside = True
        elif words[:1] == [".ends"] and inside:
            return found
        elif inside and words and words[0].lower().startswith("x"):
            found.append(line)
    raise AssertionError(f"{path.name} holds no whole subcircuit {subcircuit}")


def combiner_lines(lines):
    return {line for line in lines
            if line.split()[1] in ("cmbp", "cmbn") and line.split()[-1] in ("rx_slicer",) or
            re.match(r"\S+ cmb[pn] vss cparasitic ", line)}


def test_load_is_the_lanes_slicers_and_wire():
    print("eq_load: the slicer and wire lines equal those of rx_lane")
    load = set(body(LOAD, "eq_load"))
    lane = combiner_lines(body(LANE, "rx_lane"))
    assert len([line for line in lane if line.endswith("rx_slicer")]) == 4
    assert len([line for line in lane if "cparasitic" in line]) == 2
    assert load == lane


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
