"""Decks, ports and ngspice runs for the characterisation"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .. import channel

ROOT = Path(__file__).resolve().parents[2]


class SimulationError(RuntimeError):
    """An ngspice run that failed or left output that can't be trusted."""


def ports(netlist, cell):
    """The port list of subcircuit `cell` in `netlist`, continuation lines joined."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s(.*?)$((?:\n\+.*$)*)", text,
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError(f"{Path(netlist).name} holds no subcircuit {cell}")
    words = (match.group(1) + " " + match.group(2).replace("\n+", " ")).split()
    return [word for word in words if "=" not in word]


def instance(name, cell, netlist, nets):
    """An instance line of `cell` whose nets are taken by port name.

    `nets` maps a port name to a net, or is a function of the port name that
    returns None for a port it does not know. A port without a net fails, so a
    new port shows up here and not as a floating node. Nets offered for ports
    that the cell lacks are ignored, so that a port can be offered before a
    cell gains it.
    """
    lookup = nets if callable(nets) else nets.get
    connected = []
    for port in ports(netlist, cell):
        net = lookup(port)
        if net is None:
            raise SimulationError(f"{name}: no net for port {port} of {cell}")
        connected.append(net)
    return f"{name} " + " ".join(connected) + f" {cell}"


def thermometer(code, size, high="hi", low="lo"):
    if not 0 <= code <= size:
        raise ValueError(f"code {code} is outside 0 to {size}")
    return [high if index < code else low for index in range(size)]


# A deck whose operating point is unique can ask for source stepping alone, which
# takes a tenth of the iterations of ngspice's gmin stepping on the equaliser deck.
# Where latches are held, each method may leave them in another state.
SOURCE_STEPPING = ".options gminsteps=0 srcsteps=1"


def run(deck, folder, name):
    """Run `deck` in `folder` on one thread; returns the CPU seconds it took.

    A deck whose operating point was not found is run again without source
    stepping, and then without KLU, which finds most operating points far faster
    than the default solver but fails some.
    """
    seconds = 0.0
    for fallback in (None, SOURCE_STEPPING + "\n", ".options klu\n"):
        if fallback is not None:
            if fallback not in deck:
                continue
            deck = deck.replace(fallback, "")
        try:
            return seconds + run_once(deck, folder, name)
        except SimulationError as error:
            if "operating point" not in str(error):
                raise
            seconds += error.seconds
            failure = error
    raise failure


def run_once(deck, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    before = os.times()
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    after = os.times()
    seconds = (after.children_user - before.children_user
               + after.children_system - before.children_system)
    text = (folder / f"{name}.log").read_text(errors="replace")
    # gmin stepping may fail on the way to an operating point that source stepping finds
    trouble = [line for line in text.splitlines()
               if line.lower().startswith(("error", "fatal")) or "aborted" in line
               or "Timestep too small" in line or "no simulations run" in line]
    if done.returncode != 0 or trouble:
        error = SimulationError(f"ngspice failed on {name} (exit {done.returncode}): "
                                + "; ".join(trouble[:3]) + f"; see {folder / (name + '.log')}")
        error.seconds = seconds
        raise error
    return seconds


def read(path, names, last=None):
    """Columns of a wrdata file by vector name; a missing, short or garbled file fails."""
    try:
        scale, values = channel.read_table(path, names, last=last)
    except channel.ChannelError as error:
        raise SimulationError(str(error)) from None
    return scale, values


def crossings(times, values, level, direction=+1):
    """Times at which `values` crosses `level` upward (+1) or downward (-1)."""
    values = np.asarray(values, dtype=float) * direction
    level = level * direction
    index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6e} {level}" for moment, level in points) + ")"


def bit_source(bits, start, unit, edge, high, low="0"):
    """PWL points of a bit stream whose bit n starts at start + n*unit, with linear edges."""
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            moment = start + index * unit
            points.append((moment - edge / 2, high if bits[index - 1] else low))
            points.append((moment + edge / 2, high if bits[index] else low))
    return pwl(points)


def header_lines(header, netlist, levels=()):
    return [f".include {header}", f".include {netlist}",
            *(f".include {ROOT / 'spice' / (level + '.spice')}" for level in levels)]


def instances(level, subcircuit):
    """(name, nets, cell, parameters) of every instance inside `subcircuit` of the SPICE file `level`."""
    lines = []
    inside = False
    for raw in Path(level).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
            continue
        lines.append(raw)
    found, subcircuit_ports = [], None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == subcircuit:
            inside, subcircuit_ports = True, words[2:]
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and words[0].lower().startswith("x"):
            parameters = [word for word in words[1:] if "=" in word]
            nets = [word for word in words[1:] if "=" not in word]
            found.append((words[0], nets[:-1], nets[-1], parameters))
    if subcircuit_ports is None:
        raise SimulationError(f"{Path(level).name} holds no subcircuit {subcircuit}")
    return subcircuit_ports, found


def copy_instances(level, subcircuit, cells, ports, suffix, netlist=None):
    """Instance lines of the `cells` inside `subcircuit`, as a flat copy.

    `ports` maps the subcircuit's port names to nets of the deck (a port left
    out of it fails if a copied instance uses it); inner nets get `suffix`.
    With `netlist`, each copied instance is checked against its cell's port count.
    """
    subcircuit_ports, found = instances(level, subcircuit)
    lines = []
    for name, nets, cell, parameters in found:
        if cell not in cells:
            continue
        if netlist is not None and len(ports_or_none(netlist, cell) or nets) != len(nets):
            raise SimulationError(f"{name} in {subcircuit} has {len(nets)} nets, but {cell} has "
                                  f"{len(ports_or_none(netlist, cell))} ports")
        mapped = []
        for net in nets:
            if net in subcircuit_ports:
                if net not in ports:
                    raise SimulationError(f"{name}: no net for port {net} of {subcircuit}")
                mapped.append(ports[net])
            else:
                mapped.append(net + suffix)
        lines.append(" ".join([f"{name}{suffix}", *mapped, cell, *parameters]))
    missing = set(cells) - {cell for _, _, cell, _ in found}
    if missing:
        raise SimulationError(f"{subcircuit} holds no {', '.join(sorted(missing))}")
    return lines


def ports_or_none(netlist, cell):
    try:
        return ports(netlist, cell)
    except SimulationError:
        return None


def inner_nets(netlist, cell):
    """The nets inside subcircuit `cell` that are not its ports."""
    text = Path(netlist).read_text().splitlines()
    joined = []
    for line in text:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, found, outer = False, [], ports(netlist, cell)
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and not words[0].startswith("."):
            named = [word for word in words[1:] if "=" not in word]
            for net in named[:-1] if words[0][0].lower() == "x" else named[:2]:
                if net not in outer and net not in found and net != "0":
                    found.append(net)
    return found


def transient(step, stop, longest, output, vectors):
    """The tail of a characterisation deck: one thread, a transient, and the vectors written
    on a single time scale to `output`."""
    return [f".tran {step} {stop} 0 {longest}", ".control", "set num_threads=1", "run", "linearize",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            f"wrdata {output} " + " ".join(vectors), ".endc", ".end"]
