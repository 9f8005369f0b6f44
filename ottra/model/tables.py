"""Tables for the logic bench"""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

UI = 500e-12
CODES = 16
DELAY_CODES = 129
LANES = 17
FEMTO = 1e-15
MICRO = 1e-6
CLOCK_KEYS = ("ui_fs", "clock_arrival_fs", "tempco_ppm_per_k", "temp_c", "pairing_margin_fs", "noise_uv")
FILES = ("pulse.tab", "delay.tab", "clock.tab", "lanes.tab")


class TableError(ValueError):
    """A table that is missing, short or holds a value that is not an integer."""


@dataclasses.dataclass
class Tables:
    """Everything the logic bench's lane model reads, in volts and seconds."""

    samples_per_ui: int
    span_ui: int
    bases: np.ndarray
    pulses: np.ndarray
    dsk: np.ndarray
    qd: np.ndarray
    replica: np.ndarray
    clock_arrival: float
    tempco_ppm_per_k: float
    temp_c: float
    pairing_margin: float
    noise: float
    skews: np.ndarray
    offsets: np.ndarray
    lane_noise: np.ndarray

    def check(self):
        points = self.samples_per_ui * self.span_ui
        shapes = {"bases": (self.bases, (CODES,)), "pulses": (self.pulses, (CODES, points)),
                  "dsk": (self.dsk, (DELAY_CODES,)), "qd": (self.qd, (DELAY_CODES,)),
                  "replica": (self.replica, (DELAY_CODES,)), "skews": (self.skews, (LANES,)),
                  "offsets": (self.offsets, (LANES, 4)), "lane_noise": (self.lane_noise, (LANES,))}
        for name, (values, shape) in shapes.items():
            values = np.asarray(values, dtype=float)
            if values.shape != shape:
                raise TableError(f"{name} has shape {values.shape}, expected {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{name} holds a value that is not finite")
        if min(self.noise, self.lane_noise.min()) < 0:
            raise TableError("a noise is negative")
        return self


def _integer(value):
    return str(int(round(float(value))))


def write(tables, folder, comment=()):
    """Write the four tables into `folder`; times in fs and voltages in uV, integers."""
    tables.check()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    heading = [f"# {line}" for line in comment]

    rows = [f"{CODES} {tables.samples_per_ui} {tables.span_ui}"]
    for code in range(CODES):
        values = [code, tables.bases[code] / MICRO, *(tables.pulses[code] / MICRO)]
        rows.append(" ".join(_integer(value) for value in values))
    _write(folder / "pulse.tab", heading + ["# code base_uV s_0 ... (uV, UI/samples apart from launch)"], rows)

    rows = [str(DELAY_CODES)]
    for code in range(DELAY_CODES):
        values = [code, tables.dsk[code] / FEMTO, tables.qd[code] / FEMTO, tables.replica[code] / FEMTO]
        rows.append(" ".join(_integer(value) for value in values))
    _write(folder / "delay.tab", heading + ["# code dsk_fs qd_fs replica_fs"], rows)

    clock = {"ui_fs": UI / FEMTO, "clock_arrival_fs": tables.clock_arrival / FEMTO,
             "tempco_ppm_per_k": tables.tempco_ppm_per_k, "temp_c": tables.temp_c,
             "pairing_margin_fs": tables.pairing_margin / FEMTO, "noise_uv": tables.noise / MICRO}
    _write(folder / "clock.tab", heading, [f"{key} {_integer(clock[key])}" for key in CLOCK_KEYS])

    rows = []
    for lane in range(LANES):
        values = [lane, tables.skews[lane] / FEMTO, *(tables.offsets[lane] / MICRO),
                  tables.lane_noise[lane] / MICRO]
        rows.append(" ".join(_integer(value) for value in values))
    _write(folder / "lanes.tab", heading + ["# lane skew_fs offset_d0_uV offset_d1_uV offset_e0_uV "
                                            "offset_e1_uV noise_uV"], rows)
    return folder


def _write(path, comments, rows):
    path.write_text("\n".join([*comments, *rows]) + "\n")


def _data_lines(path):
    """Line numbers and words of a table's data lines; comments only before the data."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}")
    lines, started = [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            if started:
                raise TableError(f"{path.name}:{number}: a comment after the data")
            continue
        if not line.strip():
            continue
        started = True
        lines.append((number, line.split()))
    if not lines:
        raise TableError(f"{path.name} holds no data")
    return path, lines


def _rows(path):
    """Data rows of a table as lists of integers."""
    path, lines = _data_lines(path)
    rows = []
    for number, words in lines:
        try:
            rows.append([int(word) for word in words])
        except ValueError:
            raise TableError(f"{path.name}:{number}: a value that is not an integer") from None
    return rows


def _expect(path, row, width, number):
    if len(row) != width:
        raise TableError(f"{Path(path).name}: line {number} of the data has {len(row)} values, "
                         f"expected {width}")


def read(folder):
    """Read and check the four tables in `folder`."""
    folder = Path(folder)

    path = folder / "pulse.tab"
    rows = _rows(path)
    _expect(path, rows[0], 3, 1)
    codes, samples_per_ui, span_ui = rows[0]
    if codes != CODES or samples_per_ui < 1 or span_ui < 1:
        raise TableError(f"pulse.tab: header {rows[0]} is not {CODES} codes on a positive grid")
    if len(rows) != CODES + 1:
        raise TableError(f"pulse.tab has {len(rows) - 1} codes, expected {CODES}")
    points = samples_per_ui * span_ui
    for number, row in enumerate(rows[1:], 2):
        _expect(path, row, points + 2, number)
        if row[0] != number - 2:
            raise TableError(f"pulse.tab: code {row[0]} where {number - 2} belongs")
    pulses = np.array([row[2:] for row in rows[1:]], dtype=float) * MICRO
    bases = np.array([row[1] for row in rows[1:]], dtype=float) * MICRO

    path = folder / "delay.tab"
    rows = _rows(path)
    if rows[0] != [DELAY_CODES] or len(rows) != DELAY_CODES + 1:
        raise TableError(f"delay.tab must hold {DELAY_CODES} and then {DELAY_CODES} codes")
    for number, row in enumerate(rows[1:], 2):
        _expect(path, row, 4, number)
        if row[0] != number - 2:
            raise TableError(f"delay.tab: code {row[0]} where {number - 2} belongs")
    delays = np.array([row[1:] for row in rows[1:]], dtype=float) * FEMTO

    path = folder / "clock.tab"
    clock = {}
    for number, row in enumerate(_clock_rows(path), 1):
        key, value = row
        if key not in CLOCK_KEYS or key in clock:
            raise TableError(f"clock.tab: unknown or repeated key {key}")
        clock[key] = value
    missing = [key for key in CLOCK_KEYS if key not in clock]
    if missing:
        raise TableError(f"clock.tab lacks {', '.join(missing)}")
    if clock["ui_fs"] != round(UI / FEMTO):
        raise TableError(f"clock.tab: ui_fs is {clock['ui_fs']}, not {round(UI / FEMTO)}")

    path = folder / "lanes.tab"
    rows = _rows(path)
    if len(rows) != LANES:
        raise TableError(f"lanes.tab has {len(rows)} lanes, expected {LANES}")
    for number, row in enumerate(rows, 1):
        _expect(path, row, 7, number)
        if row[0] != number - 1:
            raise TableError(f"lanes.tab: lane {row[0]} where {number - 1} belongs")
    lanes = np.array(rows, dtype=float)

    return Tables(samples_per_ui=samples_per_ui, span_ui=span_ui, bases=bases, pulses=pulses,
                  dsk=delays[:, 0], qd=delays[:, 1], replica=delays[:, 2],
                  clock_arrival=clock["clock_arrival_fs"] * FEMTO,
                  tempco_ppm_per_k=float(clock["tempco_ppm_per_k"]), temp_c=float(clock["temp_c"]),
                  pairing_margin=clock["pairing_margin_fs"] * FEMTO, noise=clock["noise_uv"] * MICRO,
                  skews=lanes[:, 1] * FEMTO, offsets=lanes[:, 2:6] * MICRO,
                  lane_noise=lanes[:, 6] * MICRO).check()


def _clock_rows(path):
    path, lines = _data_lines(path)
    rows = []
    for number, words in lines:
        if len(words) != 2:
            raise TableError(f"{path.name}:{number}: expected a key and a value")
        try:
            rows.append((words[0], int(words[1])))
        except ValueError:
            raise TableError(f"{path.name}:{number}: a value that is not an integer") from None
    return rows


def main(argv=None):
    from . import nominal

    parser = argparse.ArgumentParser(prog="python -m ottra.model.tables",
                                     description="Write a corner's tables for the logic bench.")
    parser.add_argument("--nominal", metavar="CORNER", required=True, choices=sorted(nominal.RECORDS),
                        help="write the nominal tables of this corner from its recorded values")
    parser.add_argument("folder", help="folder to write the tables into")
    arguments = parser.parse_args(argv)
    print(f"tables: building the nominal {arguments.nominal} tables from recorded values", flush=True)
    tables = nominal.tables(arguments.nominal)
    folder = write(tables, arguments.folder,
                   [f"OTTRA nominal tables, {arguments.nominal} corner, written by "
                    "python -m ottra.model.tables from recorded values"])
    read(folder)
    print(f"tables: wrote {', '.join(FILES)} in {folder}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
