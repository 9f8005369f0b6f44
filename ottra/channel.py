"""Channel and pad model"""

import argparse
import dataclasses
import functools
import pathlib
import subprocess
import sys
import tempfile

import numpy as np
import scipy.linalg
import scipy.optimize
import skrf
from skrf.media import DefinedGammaZ0

# Line geometry and materials
LENGTH = 25e-3
IMPEDANCE = 50.0
PERMITTIVITY = 3.6
LOSS_TANGENT = 0.02
DC_RESISTANCE = 400.0  # ohm/m, a copper line of about 8 um by 5 um
LOSS_DB = 6.0
REFERENCE_FREQUENCY = 1e9

# Coupling to the two neighbours
NEIGHBOUR_INDUCTIVE = 0.06
OUTER_INDUCTIVE = 0.015
NEIGHBOUR_CAPACITIVE = 0.05

# Pad and ESD load at each end of each line
PAD_CAPACITANCE = 200e-15

# Each section spans |gamma| of 0.19 at 3 GHz and 6.3 ps of lossless delay (a
# cutoff near 50 GHz), so lumping costs well under 0.1 dB to 3 GHz. More
# sections only slow the lane transient.
SECTIONS = 25

# Rational fits, both held over 1 MHz to 30 GHz so that 30 ps edges see the
# fitted line and not the fit's asymptote.
SKIN_RUNGS = 6
DIELECTRIC_RUNGS = 4
FIT_LOW = 1e6
FIT_HIGH = 30e9

# Wideband Debye limits of the dielectric
DEBYE_LOW = 1e4
DEBYE_HIGH = 1e12

PORTS = ("in_a", "in_v", "in_b", "out_a", "out_v", "out_b")
SPEED_OF_LIGHT = 299792458.0


class ChannelError(RuntimeError):
    """A simulation or an output file that can't be trusted."""


@dataclasses.dataclass(frozen=True)
class LineParameters:
    """Per-unit-length values of the three coupled lines (SI units, per metre).

    The series impedance of each conductor is jw*inductance plus an internal
    impedance dc_resistance*sqrt(1 + jw/skin_corner), which holds the DC
    resistance at low frequency and rises as sqrt(f), with equal internal
    reactance, above the corner. The ground capacitance of each line carries a
    wideband Debye dielectric whose loss tangent is loss_tangent at 1 GHz, so
    G rises in proportion to f. The coupling capacitance is lossless.
    """

    length: float
    inductance: float
    capacitance: float
    dc_resistance: float
    skin_corner: float
    loss_tangent: float
    neighbour_inductive: float
    outer_inductive: float
    neighbour_capacitive: float
    pad_capacitance: float

    @property
    def coupling_capacitance(self):
        return self.neighbour_capacitive * self.capacitance

    @property
    def ground_capacitance(self):
        """Ground capacitance of lines a, v and b, which keeps every line's total at `capacitance`."""
        coupling = self.coupling_capacitance
        return np.array([self.capacitance - coupling,
                         self.capacitance - 2 * coupling,
                         self.capacitance - coupling])

    def internal_impedance(self, frequencies):
        omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
        return self.dc_resistance * np.sqrt(1 + 1j * omega / (2 * np.pi * self.skin_corner))

    def permittivity_shape(self, frequencies):
        """Relative complex permittivity, normalised to a real part of 1 at 1 GHz."""
        return _debye_shape(np.asarray(frequencies, dtype=float), self.loss_tangent)

    def inductance_matrix(self):
        k_near, k_outer = self.neighbour_inductive, self.outer_inductive
        return self.inductance * np.array([[1, k_near, k_outer],
                                           [k_near, 1, k_near],
                                           [k_outer, k_near, 1]])

    def series_matrix(self, frequency):
        """Series impedance matrix Z (ohm/m) at one frequency."""
        omega = 2 * np.pi * frequency
        return (np.eye(3) * self.internal_impedance(frequency)
                + 1j * omega * self.inductance_matrix())

    def shunt_matrix(self, frequency):
        """Shunt admittance matrix Y (S/m) at one frequency."""
        omega = 2 * np.pi * frequency
        coupling = self.coupling_capacitance
        mutual = coupling * np.array([[1, -1, 0], [-1, 2, -1], [0, -1, 1]])
        ground = np.diag(self.ground_capacitance) * self.permittivity_shape(frequency)
        return 1j * omega * (ground + mutual)


def _debye_shape(frequencies, loss_tangent):
    low, high = 2 * np.pi * DEBYE_LOW, 2 * np.pi * DEBYE_HIGH

    def spread(f):
        omega = 2 * np.pi * f
        return np.log((high + 1j * omega) / (low + 1j * omega))

    # scale the spread for the loss tangent, then offset for a real part of 1
    reference = spread(REFERENCE_FREQUENCY)
    slope = loss_tangent / -reference.imag
    offset = 1 - slope * reference.real
    return offset + slope * spread(frequencies)


def _geometry():
    delay = np.sqrt(PERMITTIVITY) / SPEED_OF_LIGHT
    return dict(length=LENGTH, inductance=IMPEDANCE * delay, capacitance=delay / IMPEDANCE,
                dc_resistance=DC_RESISTANCE, loss_tangent=LOSS_TANGENT,
                neighbour_inductive=NEIGHBOUR_INDUCTIVE, outer_inductive=OUTER_INDUCTIVE,
                neighbour_capacitive=NEIGHBOUR_CAPACITIVE, pad_capacitance=PAD_CAPACITANCE)


@functools.lru_cache(maxsize=None)
def line_parameters(loss_db=LOSS_DB):
    """The line's per-unit-length values, with the skin corner set so that the
    victim alone (no pads, every port at 50 ohm) loses `loss_db` at 1 GHz."""
    geometry = _geometry()

    def excess(log_corner):
        line = LineParameters(skin_corner=10 ** log_corner, **geometry)
        s21 = victim_s21(line, [REFERENCE_FREQUENCY], pads=False)[0]
        return -20 * np.log10(abs(s21)) - loss_db

    log_corner = scipy.optimize.brentq(excess, 3.0, 12.0, xtol=1e-10)
    return LineParameters(skin_corner=10 ** log_corner, **geometry)


# Continuous line

def admittance_matrix(line, frequencies, pads=True):
    """6x6 admittance matrices of the coupled line, ports in PORTS order, shape (F, 6, 6).

    The telegrapher's equations are solved in the line's modes (the eigenvectors
    of ZY), so every frequency is exact and no step in z is taken.
    """
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")
    series = np.array([line.series_matrix(f) for f in frequencies])
    shunt = np.array([line.shunt_matrix(f) for f in frequencies])
    squared, vectors = np.linalg.eig(series @ shunt)
    propagation = np.sqrt(squared)
    propagation = np.where(propagation.real < 0, -propagation, propagation) * line.length

    # form coth and csch from exp(-x), which stays finite however long the line is
    decay = np.exp(-propagation)
    denominator = 1 - decay ** 2
    coth = (1 + decay ** 2) / denominator
    csch = 2 * decay / denominator

    inverse = np.linalg.inv(vectors)
    modal = np.linalg.solve(series, vectors) * (propagation / line.length)[:, None, :]
    near = modal @ (coth[:, :, None] * inverse)
    across = -modal @ (csch[:, :, None] * inverse)
    result = np.empty((len(frequencies), 6, 6), dtype=complex)
    result[:, :3, :3] = near
    result[:, :3, 3:] = across
    result[:, 3:, :3] = across
    result[:, 3:, 3:] = near
    if pads:
        pad = 2j * np.pi * frequencies * line.pad_capacitance
        result += pad[:, None, None] * np.eye(6)
    return result


def skrf_network(frequencies, line=None, pads=True):
    """Six-port scikit-rf network of the coupled line (50 ohm ports, PORTS order)."""
    line = line or line_parameters()
    frequency = skrf.Frequency.from_f(np.asarray(frequencies, dtype=float), unit="Hz")
    admittance = admittance_matrix(line, frequency.f, pads)
    network = skrf.Network(frequency=frequency, s=skrf.network.y2s(admittance, z0=IMPEDANCE),
                           z0=IMPEDANCE, name="channel3")
    network.port_names = list(PORTS)
    return network


def victim_s21(line, frequencies, pads=True):
    """Victim S21 with every other port at 50 ohm."""
    admittance = admittance_matrix(line, frequencies, pads)
    s = skrf.network.y2s(admittance, z0=IMPEDANCE)
    return s[:, PORTS.index("out_v"), PORTS.index("in_v")]


def isolated_network(frequencies, line=None, pads=True):
    """The victim alone as a scikit-rf DefinedGammaZ0 line, neighbours held at ground.

    It ignores the neighbours' terminations, so it differs from the coupled
    network's victim by the crosstalk only, and serves as a cross-check of it.
    """
    line = line or line_parameters()
    frequency = skrf.Frequency.from_f(np.asarray(frequencies, dtype=float), unit="Hz")
    f = frequency.f
    series = line.internal_impedance(f) + 2j * np.pi * f * line.inductance
    shunt = 2j * np.pi * f * (line.ground_capacitance[1] * line.permittivity_shape(f)
                              + 2 * line.coupling_capacitance)
    media = DefinedGammaZ0(frequency, z0_port=IMPEDANCE, z0=np.sqrt(series / shunt),
                           gamma=np.sqrt(series * shunt))
    network = media.line(line.length, unit="m")
    if pads:
        pad = media.shunt_capacitor(line.pad_capacitance)
        network = pad ** network ** pad
    return network


def transfer(frequencies, line=None, source_resistance=IMPEDANCE, load_resistance=IMPEDANCE,
             pads=True):
    """Voltage at out_v over the source's open-circuit voltage, for a source on in_v
    (`through`) and on in_a (`crosstalk`). Every input sees `source_resistance` and
    every output `load_resistance`. Returns (through, crosstalk), each shape (F,)."""
    line = line or line_parameters()
    admittance = admittance_matrix(line, frequencies, pads)
    terminations = np.array([1 / source_resistance] * 3 + [1 / load_resistance] * 3)
    nodal = admittance + np.eye(6) * terminations
    drive = np.zeros((6, 2))
    drive[PORTS.index("in_v"), 0] = 1 / source_resistance
    drive[PORTS.index("in_a"), 1] = 1 / source_resistance
    voltages = np.linalg.solve(nodal, np.broadcast_to(drive, (len(nodal), 6, 2)))
    out = voltages[:, PORTS.index("out_v"), :]
    return out[:, 0], out[:, 1]


# Pulse responses

def trapezoid_spectrum(frequencies, width, edge, start, amplitude=1.0):
    """Spectrum of a pulse whose 50% points lie at `start` and `start + width`,
    with linear edges of `edge` seconds (0 to 100%)."""
    f = np.asarray(frequencies, dtype=float)
    centre = start + width / 2
    return (amplitude * width * np.sinc(f * width) * np.sinc(f * edge)
            * np.exp(-2j * np.pi * f * centre))


def trapezoid(times, width, edge, start, amplitude=1.0):
    """The pulse of trapezoid_spectrum in time."""
    t = np.asarray(times, dtype=float)
    rise = np.clip((t - start + edge / 2) / edge, 0, 1)
    fall = np.clip((t - start - width + edge / 2) / edge, 0, 1)
    return amplitude * (rise - fall)


def impulse_to_pulse(response, width, edge, start, step, points, amplitude=1.0):
    """Time response to the trapezoid pulse of a transfer function `response(f)`,
    by inverse FFT on `points` samples of `step` seconds. The response must
    settle within points*step, because the result wraps around."""
    frequencies = np.fft.rfftfreq(points, step)
    spectrum = trapezoid_spectrum(frequencies, width, edge, start, amplitude) * response(frequencies)
    times = np.arange(points) * step
    return times, np.fft.irfft(spectrum, points) / step


@dataclasses.dataclass
class PulseResponse:
    """Victim output for a pulse on the victim (`through`) and on a neighbour (`crosstalk`)."""

    times: np.ndarray
    through: np.ndarray
    crosstalk: np.ndarray


def pulse_response(width=500e-12, edge=30e-12, start=100e-12, step=1e-12, points=32768,
                   amplitude=1.0, source_resistance=IMPEDANCE, load_resistance=IMPEDANCE,
                   line=None):
    """Pulse responses of the channel with pads, from an inverse FFT of the continuous
    line. `amplitude` is the source's open-circuit swing."""
    line = line or line_parameters()
    frequencies = np.fft.rfftfreq(points, step)
    # start just above DC, where the modes are still distinct
    evaluated = np.maximum(frequencies, 1e3)
    through, crosstalk = transfer(evaluated, line, source_resistance, load_resistance)
    results = []
    for response in (through, crosstalk):
        times, values = impulse_to_pulse(lambda f, r=response: r, width, edge, start, step,
                                         points, amplitude)
        results.append(values)
    return PulseResponse(times, *results)


# Ladder fits

def skin_rungs(line, count=SKIN_RUNGS):
    """Parallel R-L rungs, in series with the DC resistance, fitted to the internal
    impedance. Returns (resistance, inductance) arrays per metre."""
    frequencies = np.geomspace(FIT_LOW, FIT_HIGH, 200)
    s = 2j * np.pi * frequencies
    internal = line.internal_impedance(frequencies)

    # weight by the whole internal impedance, because the DC part is exact
    def basis(poles):
        return s[:, None] / (s[:, None] + poles[None, :])

    scale = 1 / np.abs(internal)
    poles, resistance = _fit_poles(basis, internal - line.dc_resistance, scale, scale, count,
                                   line.skin_corner)
    return resistance, resistance / poles


def dielectric_rungs(line, count=DIELECTRIC_RUNGS):
    """Series R-C rungs beside a plain capacitor, fitted to the dielectric of a
    unit ground capacitance. Returns (plain, resistance, capacitance), where the
    plain capacitance and the rung capacitances are fractions of the ground
    capacitance and the rung resistances are in ohm times farad."""
    frequencies = np.geomspace(FIT_LOW, FIT_HIGH, 200)
    s = 2j * np.pi * frequencies
    target = s * line.permittivity_shape(frequencies)

    def basis(poles):
        return np.concatenate([s[:, None], s[:, None] / (s[:, None] + poles[None, :])], axis=1)

    poles, weights = _fit_poles(basis, target, 1 / np.abs(target.real), 1 / np.abs(target.imag),
                                count, FIT_LOW)
    plain, conductance = weights[0], weights[1:]
    return plain, 1 / conductance, conductance / poles


def _fit_poles(basis, target, scale_real, scale_imag, count, lowest):
    """Fit positive residues on `count` real poles, the poles placed by least squares
    from an even spread between `lowest` and 3x FIT_HIGH. Returns (poles, weights)."""

    def residues(log_poles):
        poles = 2 * np.pi * 10 ** log_poles
        columns = basis(poles)
        matrix = np.concatenate([columns.real * scale_real[:, None],
                                 columns.imag * scale_imag[:, None]])
        vector = np.concatenate([target.real * scale_real, target.imag * scale_imag])
        weights, _ = scipy.optimize.nnls(matrix, vector)
        return poles, weights, matrix @ weights - vector

    start = np.linspace(np.log10(lowest), np.log10(3 * FIT_HIGH), count)
    result = scipy.optimize.least_squares(lambda x: residues(x)[2], start)
    poles, weights, error = residues(result.x)
    if not np.all(weights > 0):
        raise ChannelError(f"a rung fitted to zero: {weights}")
    if np.abs(error).max() > 0.3:
        raise ChannelError(f"rung fit is off by {np.abs(error).max():.0%}")
    return poles, weights


# SPICE ladder

def _value(number):
    return f"{number:.6g}"


def spice_subcircuit(name="channel3", line=None, sections=SECTIONS, pads=True):
    """RLGC ladder of the coupled line as SPICE text: `sections` series branches
    between sections + 1 shunt nodes, with half a shunt at each end."""
    line = line or line_parameters()
    piece = line.length / sections
    skin_resistance, skin_inductance = skin_rungs(line)
    plain, dielectric_resistance, dielectric_capacitance = dielectric_rungs(line)
    names = ("a", "v", "b")

    def node(conductor, index):
        if index == 0:
            return f"in_{conductor}"
        if index == sections:
            return f"out_{conductor}"
        return f"{conductor}{index}"

    # Each skin rung may start with its line's DC current (parameters i_a, i_v and i_b, from in to
    # out), which a transient with uic honours, because the slowest rung takes about 14 ns to settle.
    lines = [f".subckt {name} in_a in_v in_b out_a out_v out_b gnd params: i_a=0 i_v=0 i_b=0"]
    for index in range(1, sections + 1):
        lines.append(f"* section {index}")
        for conductor in names:
            left = node(conductor, index - 1)
            current = f"{conductor}{index}_r"
            lines.append(f"Rdc_{conductor}{index} {left} {current} {_value(line.dc_resistance * piece)}")
            for rung, (r, l) in enumerate(zip(skin_resistance, skin_inductance)):
                following = f"{conductor}{index}_s{rung}"
                lines.append(f"Rs{rung}_{conductor}{index} {current} {following} {_value(r * piece)}")
                lines.append(f"Ls{rung}_{conductor}{index} {current} {following} {_value(l * piece)} "
                             f"ic={{i_{conductor}}}")
                current = following
            lines.append(f"L_{conductor}{index} {current} {node(conductor, index)} "
                         f"{_value(line.inductance * piece)}")
        lines.append(f"Kav{index} L_a{index} L_v{index} {_value(line.neighbour_inductive)}")
        lines.append(f"Kvb{index} L_v{index} L_b{index} {_value(line.neighbour_inductive)}")
        lines.append(f"Kab{index} L_a{index} L_b{index} {_value(line.outer_inductive)}")

    for index in range(sections + 1):
        share = piece / 2 if index in (0, sections) else piece
        lines.append(f"* shunt {index}")
        for position, conductor in enumerate(names):
            here = node(conductor, index)
            ground = line.ground_capacitance[position] * share
            lines.append(f"Cg_{conductor}{index} {here} gnd {_value(ground * plain)}")
            for rung, (r, c) in enumerate(zip(dielectric_resistance, dielectric_capacitance)):
                inner = f"{conductor}{index}_d{rung}"
                lines.append(f"Rd{rung}_{conductor}{index} {here} {inner} {_value(r / ground)}")
                lines.append(f"Cd{rung}_{conductor}{index} {inner} gnd {_value(c * ground)}")
        coupling = line.coupling_capacitance * share
        lines.append(f"Cav{index} {node('a', index)} {node('v', index)} {_value(coupling)}")
        lines.append(f"Cvb{index} {node('v', index)} {node('b', index)} {_value(coupling)}")

    if pads:
        lines.append("* pads and ESD")
        for port in PORTS:
            lines.append(f"Cpad_{port} {port} gnd {_value(line.pad_capacitance)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write_spice(path, sections=SECTIONS):
    """Write the channel3 subcircuit (with pads) to `path`."""
    line = line_parameters()
    header = [
        "* OTTRA channel: three coupled 25 mm striplines, victim v between a and b",
        f"* {sections} sections; loss {LOSS_DB:g} dB at 1 GHz in the line alone; "
        f"{line.pad_capacitance * 1e15:g} fF pad and ESD at every port",
        f"* Rdc {line.dc_resistance:g} ohm/m, skin corner {line.skin_corner / 1e6:.4g} MHz, "
        f"L {line.inductance * 1e9:.4g} nH/m, C {line.capacitance * 1e12:.4g} pF/m, "
        f"tan delta {line.loss_tangent:g}",
    ]
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(header) + "\n" + spice_subcircuit("channel3", line, sections))
    return path


# ngspice runs and their output

def run_ngspice(deck, folder):
    """Run `deck` (text) in batch mode in `folder` on one thread; returns the log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)

    # fail on warnings too, because ngspice drops a bad element line with only a warning
    complaints = [line for line in log.splitlines()
                  if "error" in line.lower() or "warning" in line.lower()]
    if result.returncode != 0 or complaints:
        raise ChannelError(f"ngspice failed in {folder}:\n" + "\n".join(complaints or [log[-2000:]]))
    return log


def read_table(path, columns, rows=None, last=None, complex_values=False):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    `columns` are the vector names after the scale. A complex vector fills two
    columns (real, imaginary) under one name. The file must hold exactly `rows`
    rows, or its last scale value must reach `last`, or the read fails.
    Returns (scale, {name: values}).
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ChannelError(f"no ngspice output at {path}")
    text = path.read_text().splitlines()
    if not text:
        raise ChannelError(f"{path} is empty")
    header = text[0].split()
    width = 2 if complex_values else 1
    expected = [header[0] if header else "scale"] + [name for name in columns for _ in range(width)]
    if header != expected:
        raise ChannelError(f"{path} has columns {header}, expected {expected}")
    try:
        data = np.array([[float(field) for field in row.split()] for row in text[1:] if row.strip()])
    except ValueError as error:
        raise ChannelError(f"{path} holds a value that is not a number: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise ChannelError(f"{path} has rows of the wrong length or too few rows")
    if not np.all(np.isfinite(data)):
        raise ChannelError(f"{path} holds a value that is not finite")
    if rows is not None and len(data) != rows:
        raise ChannelError(f"{path} has {len(data)} rows, expected {rows}")
    if last is not None and not np.isclose(data[-1, 0], last, rtol=1e-6, atol=0):
        raise ChannelError(f"{path} stops at {data[-1, 0]:g}, expected {last:g}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ChannelError(f"{path} has a scale that does not rise")
    values = {}
    for index, name in enumerate(columns):
        column = 1 + width * index
        values[name] = data[:, column] + 1j * data[:, column + 1] if complex_values else data[:, column]
    return data[:, 0], values


def _terminated_pair(source):
    """Two copies of subcircuit `channel` at 50 ohm, one driven on in_v (nodes t_)
    and one on in_a (nodes c_), both from the source element text `source`."""
    lines = []
    for prefix, driven in (("t", "in_v"), ("c", "in_a")):
        lines.append(f"V{prefix}src {prefix}_src 0 {source}")
        lines.append(f"R{prefix}src {prefix}_src {prefix}_{driven} 50")
        for port in PORTS:
            if port != driven:
                lines.append(f"R{prefix}_{port} {prefix}_{port} 0 50")
        nodes = " ".join(f"{prefix}_{port}" for port in PORTS)
        lines.append(f"X{prefix} {nodes} 0 channel")
    return lines


def _control(analysis, measures, output, names):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=12", analysis, *measures, f"wrdata {output} {' '.join(names)}",
            "quit", ".endc", ".end", ""]


def ac_deck(subcircuit, start=10e6, stop=3e9, points=300):
    """AC deck with a 1 V source behind 50 ohm; S21 is twice the output, written as
    s21 (from in_v) and fext (from in_a) at out_v."""
    return "\n".join(["* channel AC, 50 ohm source and load", subcircuit,
                      *_terminated_pair("dc 0 ac 1"),
                      *_control(f"ac lin {points} {start:g} {stop:g}",
                                ["let s21 = 2 * v(t_out_v)", "let fext = 2 * v(c_out_v)"],
                                "ac.txt", ["s21", "fext"])])


def ladder_s21(folder, start=10e6, stop=3e9, points=300, sections=SECTIONS, pads=True):
    """Run the ladder in ngspice and return (frequencies, s21, fext)."""
    subcircuit = spice_subcircuit("channel", sections=sections, pads=pads)
    return ladder_s21_of(subcircuit, folder, start, stop, points)


def ladder_s21_of(subcircuit, folder, start, stop, points):
    """AC of any subcircuit `channel` with the channel3 ports; returns (frequencies, s21, fext)."""
    run_ngspice(ac_deck(subcircuit, start, stop, points), folder)
    frequencies, table = read_table(pathlib.Path(folder) / "ac.txt", ["s21", "fext"], rows=points,
                                    complex_values=True)
    return frequencies, table["s21"], table["fext"]


def pulse_deck(subcircuit, width=500e-12, edge=30e-12, start=100e-12, stop=8e-9, step=1e-12):
    """Transient deck with the 1 V trapezoid behind 50 ohm; writes out_v as through
    (from in_v) and crosstalk (from in_a)."""
    corners = [0, start - edge / 2, start + edge / 2, start + width - edge / 2,
               start + width + edge / 2]
    source = " ".join(f"{time:.6g} {level}" for time, level in zip(corners, [0, 0, 1, 1, 0]))
    return "\n".join(["* channel pulse, 50 ohm source and load", subcircuit,
                      *_terminated_pair(f"pwl({source})"),
                      *_control(f"tran {step:g} {stop:g} 0 {step:g}",
                                ["linearize", "let through = v(t_out_v)",
                                 "let crosstalk = v(c_out_v)"],
                                "pulse.txt", ["through", "crosstalk"])])


def ladder_pulse(folder, width=500e-12, edge=30e-12, start=100e-12, stop=8e-9, step=1e-12,
                 sections=SECTIONS):
    """Run the ladder's pulse in ngspice; returns (times, through, crosstalk) for a 1 V source."""
    subcircuit = spice_subcircuit("channel", sections=sections)
    return ladder_pulse_of(subcircuit, folder, width, edge, start, stop, step)


def ladder_pulse_of(subcircuit, folder, width, edge, start, stop, step=1e-12):
    """Pulse of any subcircuit `channel` with the channel3 ports."""
    run_ngspice(pulse_deck(subcircuit, width, edge, start, stop, step), folder)
    times, table = read_table(pathlib.Path(folder) / "pulse.txt", ["through", "crosstalk"],
                              last=stop)
    return times, table["through"], table["crosstalk"]


# Loss plot

def plot(path, folder=None):
    """Plot the victim's insertion loss (ladder and scikit-rf) and the far-end crosstalk."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    print("channel: running the ladder in ngspice")
    with tempfile.TemporaryDirectory() as scratch:
        frequencies, ladder, ladder_fext = ladder_s21(folder or scratch)
    print("channel: evaluating the scikit-rf line")
    network = skrf_network(frequencies)
    reference = network.s[:, PORTS.index("out_v"), PORTS.index("in_v")]
    reference_fext = network.s[:, PORTS.index("out_v"), PORTS.index("in_a")]

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    gigahertz = frequencies / 1e9
    axes.plot(gigahertz, 20 * np.log10(abs(reference)), color="tab:blue", label="S21, scikit-rf")
    axes.plot(gigahertz, 20 * np.log10(abs(ladder)), "--", color="tab:orange", label="S21, ladder")
    axes.plot(gigahertz, 20 * np.log10(abs(reference_fext)), color="tab:green",
              label="FEXT from a, scikit-rf")
    axes.plot(gigahertz, 20 * np.log10(abs(ladder_fext)), "--", color="tab:red",
              label="FEXT from a, ladder")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_xlim(0, 3)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title("Victim with pads, 50 ohm ports", fontsize=9)
    figure.tight_layout()
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    print(f"channel: wrote {path}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ottra.channel",
                                     description="Write the channel ladder or its loss plot.")
    parser.add_argument("--spice", help="write the channel3 subcircuit here")
    parser.add_argument("--sections", type=int, default=SECTIONS)
    parser.add_argument("--plot", help="write the insertion-loss plot here")
    arguments = parser.parse_args(argv)
    if not (arguments.spice or arguments.plot):
        parser.error("nothing to do: give --spice or --plot")
    if arguments.sections < 25:
        parser.error("the ladder needs at least 25 sections")

    line = line_parameters()
    print(f"channel: skin corner {line.skin_corner / 1e6:.4g} MHz for {LOSS_DB:g} dB at 1 GHz")
    if arguments.spice:
        path = write_spice(arguments.spice, arguments.sections)
        print(f"channel: wrote {path} ({arguments.sections} sections)")
    if arguments.plot:
        plot(arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
