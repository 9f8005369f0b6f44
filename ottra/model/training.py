"""Training on the model's tables"""

import dataclasses
import re
import subprocess

from . import bank, characterise, tables
from .spice import ROOT, SimulationError

LOGIC_BENCH = ROOT / "build" / "logic" / "Vottra_bench"
LOGIC_CASES = "training,wake"
LOGIC_SEED = 1
PASSED = ("reset_word_clocks", "wake_word_clocks", "wake_code_changes")
OUTPUT_WINDOWS = ROOT / "rtl" / "bench" / "output_windows.tab"
UNREACHED = re.compile(r"^\s*check failed: (\w+): no error-free user words within (\d+) word clocks of reset",
                       re.MULTILINE)
BOUNDED = {"training": "reset_word_clocks", "wake": "wake_word_clocks"}


def output_window(corner, path=OUTPUT_WINDOWS):
    """The demultiplexer outputs' window after their clock at the corner, as the logic bench's
    +output_window_ps argument; a corner with no recorded window fails."""
    windows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 3 or not all(re.fullmatch(r"\d+", word) for word in words[1:]):
            raise SimulationError(f"{path.name}:{number}: expected a corner and two integers")
        windows[words[0]] = f"{words[1]},{words[2]}"
    if corner not in windows:
        raise SimulationError(f"{path.name} has no demultiplexer window for corner {corner}")
    return windows[corner]


def say(text):
    print(f"model: {text}", flush=True)


@dataclasses.dataclass
class Trained:
    """Codes that the logic bench's training case left on the bank."""

    qd: int
    dsk: list
    eq: list


def run_logic(folder, table_folder, window, cases=LOGIC_CASES, passed=PASSED):
    """Run the logic bench's training and wake cases on the tables; returns its figures, the
    trained codes (None unless every figure was measured), the figures given as lower bounds
    and the figures that are missing."""
    if not LOGIC_BENCH.is_file():
        raise SimulationError(f"{LOGIC_BENCH.relative_to(ROOT)} is not built (make logic-bench), so "
                              f"{', '.join(passed)} cannot be printed")
    command = [str(LOGIC_BENCH), f"+tables={table_folder}", f"+cases={cases}", f"+seed={LOGIC_SEED}",
               f"+output_window_ps={window}"]
    say("running " + " ".join(command))
    with open(folder / "logic.log", "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "logic.log").read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"the logic bench exited {done.returncode}; see logic.log:\n"
                              + "\n".join(text.splitlines()[-5:]))
    figures = {}
    for name in passed:
        found = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.MULTILINE)
        if len(found) > 1:
            raise SimulationError(f"the logic bench printed {name} {len(found)} times; see logic.log")
        if found:
            figures[name] = int(found[0])

    # Give a case that never became error-free its lower bound, which fails its row
    bounded = []
    for name, value in lower_bounds(text).items():
        if name in passed and name not in figures:
            figures[name] = value
            bounded.append(name)
            say(f"{name} is printed as {value}, a lower bound, because its case was not error-free "
                f"within {value - 1} word clocks")
    missing = [name for name in passed if name not in figures]
    if missing:
        say(f"the logic bench gave no {', '.join(missing)}; see logic.log")
    trained = trained_codes(text) if not bounded and not missing else None
    return figures, trained, bounded, missing


def lower_bounds(text):
    """One more than the word clocks that a case waited without becoming error-free, by the
    figure that the case would have printed."""
    bounds = {}
    for case, limit in UNREACHED.findall(text):
        if case in BOUNDED:
            bounds[BOUNDED[case]] = max(bounds.get(BOUNDED[case], 0), int(limit) + 1)
    return bounds


def trained_codes(text):
    """The shared qd and each lane's dsk and eq from the logic bench's log; a missing or
    repeated lane fails."""
    shared = re.findall(r"^trained qd = (\d+)\s*$", text, re.MULTILINE)
    if len(shared) != 1:
        raise SimulationError(f"the logic bench printed the trained qd {len(shared)} times")
    lanes = re.findall(r"^trained lane = (\d+) dsk = (\d+) eq = (\d+)\s*$", text, re.MULTILINE)
    indices = [int(lane) for lane, _, _ in lanes]
    if sorted(indices) != list(range(tables.LANES)):
        raise SimulationError("the logic bench did not print trained codes once for every lane")
    by_lane = {int(lane): (int(dsk), int(eq)) for lane, dsk, eq in lanes}
    return Trained(qd=int(shared[0]), dsk=[by_lane[lane][0] for lane in range(tables.LANES)],
                   eq=[by_lane[lane][1] for lane in range(tables.LANES)])


@dataclasses.dataclass
class Training:
    """A corner's characterisation, its bank, its tables and what the logic did on them."""

    found: object
    model: object
    table_folder: object
    figures: dict
    trained: object
    failure: str
    bounded: tuple = ()
    missing: tuple = ()


def train(folder, corner, vdd, temp_c, header, netlist, cases=LOGIC_CASES, passed=PASSED):
    """Characterise the corner, build the bank, write its tables and run the logic's training and
    wake cases on them. A simulation that fails raises; a part that can't run is named in
    `failure`, with the figures and codes left empty."""
    channel_spice = ROOT / "build" / "channel" / "channel.spice"
    if not channel_spice.is_file():
        raise SimulationError(f"no channel ladder at {channel_spice} (make channel)")

    # Characterise the blocks
    found = characterise.characterise(folder / "characterisation", corner, vdd, temp_c, header, netlist,
                                      channel_spice, say)
    found.save(folder / "characterisation.json")
    say(f"characterisation took {sum(found.cpu_seconds.values()):.0f} CPU s")

    # Build the bank and write its tables
    model = bank.from_characterisation(found)
    if found.delay_failures:
        failure = ("a line passed no clock edge (" + "; ".join(found.delay_failures)
                   + "), so no tables are written and the logic bench is not run")
        return Training(found, model, None, {}, None, failure)
    table_folder = tables.write(model.tables(), folder / "tables",
                                [f"OTTRA tables, {corner} corner, characterised at transistor level"])
    tables.read(table_folder)
    say(f"wrote the tables in {table_folder}")

    # Close the logic around the tables
    try:
        figures, trained, bounded, missing = run_logic(folder, table_folder, output_window(corner), cases, passed)
    except SimulationError as error:
        return Training(found, model, table_folder, {}, None, str(error))
    return Training(found, model, table_folder, figures, trained, None, tuple(bounded), tuple(missing))
