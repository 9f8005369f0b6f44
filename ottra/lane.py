"""Transistor lane bench"""

import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import channel, measure
from .model import bank, training
from .model.spice import SimulationError
from .model.spice import bit_source as bit_wave
from .prbs import prbs

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
WORD = 8
LEVELS = ["tx_ser8", "tx_lane", "rx_dly", "rx_dmx4", "rx_lane"]

# Reference current of the bench, into the lane's iref pin through a PMOS mirror
IREF_UA = 50

# Codes for make lane-cost alone, which times the deck and compares nothing
COST_CODES = {"eq": 8, "dsk": 64, "qd": 64, "iref_ua": IREF_UA}
STEP = 4e-12
LONGEST_STEP = 20e-12

# The lane ramps its rails from zero rather than starting from an operating point,
# which ngspice could not find at the slow corner among the latches and dividers.
# Only the slow nodes of the front end start from initial conditions.
RAMP = "pwl(0 0 0.2n 0 2.2n {vdd})"
TERMINATION_OHM = 50.0
STARTUP_BITS = 60
COMPARED_BITS = 132
MARGIN_BITS = 8

# Cells of rx_lane rebuilt alone for the start-up characterisation. Their nodes on a
# cap_cmim, other than rails and pads, start from initial conditions in the lane.
FRONT_END_CELLS = ("rx_term", "rx_vref", "rx_bias", "rx_eq", "rx_clkrx")
FRONT_END = "rx_front"
CHECK_TIME = 3e-9
CHECK_WINDOW = 1e-9
CHECK_MARGIN = 50e-12
IC_TOLERANCE = 0.5e-3
IC_PASSES = 4
IC_STEP = 0.1
FAST_SLOPE = 0.2

# Give the quiet start-up runs a 100 ps step. They only feed the first response of the passes,
# and their levels at the check move by 0.2 mV at most against a 20 ps step.
QUIET_LONGEST_STEP = 100e-12


@dataclasses.dataclass
class Plan:
    """What one run simulates."""

    corner: str
    vdd: float
    startup_bits: int
    compared_bits: int
    codes: dict
    victim_seed: int = 0x5A
    edge: float = 30e-12
    source_ohm: float = 100.0
    data_delay: float = 200e-12
    clock_delay: float = 1e-9
    margin_bits: int = MARGIN_BITS
    level_folder: Path = ROOT / "spice"
    line_current: float = 0.0

    @property
    def words(self):
        return (self.startup_bits + self.compared_bits + self.margin_bits + WORD - 1) // WORD

    @property
    def stop(self):
        return self.words * WORD * UI

    @property
    def compare_start(self):
        return self.startup_bits * UI


def thermometer(name, code, size):
    """Tie the low `code` bits of a thermometer bus high and the rest low."""
    if not 0 <= code <= size:
        raise ValueError(f"{name} code {code} is outside 0 to {size}")
    return " ".join("hi" if index < code else "lo" for index in range(size))


def clock(name, node, frequency, delay, plan, invert=False):
    period = 1 / frequency
    first, second = ("0", "{vdd}") if not invert else ("{vdd}", "0")
    return (f"v{name} {node}_src 0 pulse({first} {second} {delay - plan.edge / 2:.4e} "
            f"{plan.edge:.4e} {plan.edge:.4e} {period / 2 - plan.edge:.4e} {period:.4e})\n"
            f"r{name} {node}_src {node} {plan.source_ohm:g}\n")


def aggressor(name, pad, bits, plan):
    """A bank driver as a bench source: 50 ohm to the chip rails, switched with real edges."""
    inverse = 1 - np.asarray(bits)
    return "\n".join([
        f"vup_{name} up_{name} 0 {bit_wave(bits, 0, UI, plan.edge, 1)}",
        f"vdn_{name} dn_{name} 0 {bit_wave(inverse, 0, UI, plan.edge, 1)}",
        f"bup_{name} vddtx {pad} i = v(vddtx, {pad}) * v(up_{name}) / 50",
        f"bdn_{name} {pad} vsstx i = v({pad}, vsstx) * v(dn_{name}) / 50",
        f"cpad_{name} {pad} 0 200f",
    ])


def supplies(level):
    """Board supplies, package rails, ammeters and bank decoupling, the rails at `level`."""
    return [
        f"vtx_board vddtx_board 0 {level}",
        "xpkg_txvdd vddtx_board vddtx pkg_rail",
        "xpkg_txvss 0 vsstx pkg_rail",
        f"vrx_board vddrx 0 {level}",
        f"vt_board vddt_board 0 {level}",
        "xpkg_vddt vddt_board vddt pkg_rail",
        "",
        "* victim lane ammeters",
        "vm_tx vddtx vddtx_lane 0",
        "vm_txvss vsstx_lane vsstx 0",
        "vm_rx vddrx vddrx_lane 0",
        "vm_vddt vddt vddt_lane 0",
        "",
        "* bank decoupling of the other sixteen lanes, both dies",
        "* Each is one instance of m=16, which ngspice solves as sixteen in parallel for a sixteenth",
        "* of the device evaluations.",
        "xdecap_tx vddtx vsstx decap m=16",
        "xdecap_rx vddt 0 rx_decap m=16",
        "",
        "* victim's own vddt decoupling, behind its ammeter so that its leakage counts",
        "xdecap_rx0 vddt_lane 0 rx_decap",
    ]


def static_levels(plan, level):
    codes = plan.codes
    return [
        f"vhi hi 0 {level}",
        "vlo lo 0 0",
        f"ven en_src 0 {level}",
        "ren en_src en 1k",
        f"vrst rstb_src 0 pwl(0 0 10n 0 {10e-9 + plan.edge:.4e} {{vdd}})" if level == RAMP else f"vrst rstb_src 0 {level}",
        "rrst rstb_src rstb 1k",
        f"ibias iref_gate 0 pwl(0 0 0.2n 0 2.2n {codes['iref_ua']}u)" if level == RAMP
        else f"ibias iref_gate 0 {codes['iref_ua']}u",
        "xmirror iref_gate iref_gate vddrx vddrx sg13_lv_pmos w=4u l=1u ng=1 m=1",
        "xmirror_out iref iref_gate vddrx vddrx sg13_lv_pmos w=4u l=1u ng=1 m=1",
    ]


def receiver_line(plan, receiver=None):
    codes = plan.codes
    rx_codes = " ".join([thermometer("eq", codes["eq"], 15),
                         thermometer("dsk", codes["dsk"], 128), thermometer("qd", codes["qd"], 128)])
    return (f"xrx pad_data pad_clk {rx_codes} en rstb iref {' '.join(RX_OUTPUTS)} pd pairing rxclk rxclkx "
            f"vddrx_lane vddt_lane 0 {receiver or 'rx_lane'}")


RX_OUTPUTS = [*(f"rxd{bit}" for bit in range(WORD)), *(f"rxe{bit}" for bit in range(WORD))]


def transmit_side(plan, sent):
    """Transmit clocks and words, the victim transmitter, both channels and the bank drivers."""
    lines = [
        "* transmit clocks",
        clock("ck1g", "ck1g", 1e9, plan.clock_delay, plan),
        clock("ck1gb", "ck1gb", 1e9, plan.clock_delay, plan, invert=True),
        clock("ck500", "ck500", 5e8, plan.clock_delay, plan),
        clock("ck500b", "ck500b", 5e8, plan.clock_delay, plan, invert=True),
        clock("ck250", "ck250", 2.5e8, plan.clock_delay, plan),
        clock("ck250b", "ck250b", 2.5e8, plan.clock_delay, plan, invert=True),
        "",
        "* transmit words, PRBS7 with bit 0 first",
    ]
    words = sent.reshape(-1, WORD)
    for bit in range(WORD):
        start = plan.clock_delay + plan.data_delay
        lines.append(f"vd{bit} d{bit}_src 0 {bit_wave(words[:, bit], start, WORD * UI, plan.edge, '{vdd}')}")
        lines.append(f"rd{bit} d{bit}_src d{bit} {plan.source_ohm:g}")
    data_inputs = " ".join(f"d{bit}" for bit in range(WORD))
    rungs = " ".join(f"i_{conductor}={plan.line_current:.4e}" for conductor in "avb")
    lines += [
        "",
        "* victim transmitter",
        f"xtx {data_inputs} ck250 ck250b ck500 ck500b ck1g ck1gb hi tx_data tx_clk vddtx_lane vsstx_lane tx_lane",
        "",
        "* channels: data and clock lines, each between two switching neighbours",
        f"xch_data agg_a1 tx_data agg_b1 far_a1 pad_data far_b1 0 channel3 {rungs}",
        f"xch_clk agg_a2 tx_clk agg_b2 far_a2 pad_clk far_b2 0 channel3 {rungs}",
    ]
    for index, node in enumerate(["far_a1", "far_b1", "far_a2", "far_b2"]):
        lines.append(f"rterm_n{index} {node} vddt {TERMINATION_OHM:g}")
    neighbours = ["agg_a1", "agg_b1", "agg_a2", "agg_b2"]
    lines.append("")
    lines.append("* bank drivers: four neighbours and twelve lanes on the shared rails, PRBS15")
    for index in range(16):
        bits = prbs(15, plan.words * WORD + 40, seed=0x1234 + 977 * index)[17 * index % 40:][:plan.words * WORD]
        if index < 4:
            lines.append(aggressor(f"n{index}", neighbours[index], bits, plan))
        else:
            lines.append(aggressor(f"o{index}", f"pad_o{index}", bits, plan))
            lines.append(f"rterm_o{index} pad_o{index} vddt {TERMINATION_OHM:g}")
    return lines


def held_pads(level):
    """Both pads ramped with the rails to `level` and held there, for the quiet start-up runs."""
    ramp = RAMP.replace("{vdd}", f"{level:.6f}")
    return ["* pads held at the clock's mean", f"vpad_clk pad_clk 0 {ramp}", f"vpad_data pad_data 0 {ramp}"]


def deck(plan, header, netlist, receiver=None, stop=None, initial=None, vectors=None, output="lane.txt",
         pad_level=None):
    """The lane's deck; `receiver` names a cut-down rx_lane in a file of its own, `initial` maps
    node names to their voltages at the start, and `pad_level` holds both pads at that level in
    place of the transmitter, the channels and the bank drivers."""
    sent = prbs(7, plan.words * WORD, plan.victim_seed)
    stop = plan.stop if stop is None else stop
    levels = [f".include {plan.level_folder / (level + '.spice')}" for level in LEVELS]
    if receiver:
        levels = levels[:-1] + [f".include {receiver}"]
    lines = [
        f"* OTTRA lane at {plan.corner}",
        f".include {header}",
        f".include {netlist}",
        *levels,
        f".include {ROOT / 'build' / 'channel' / 'channel.spice'}",
        f".include {ROOT / 'bench' / 'package.spice'}",
        "",
        "* board supplies and package, ramped up from zero",
        *supplies(RAMP),
        "",
        "* static levels",
        *static_levels(plan, RAMP),
        "",
        *(transmit_side(plan, sent) if pad_level is None else held_pads(pad_level)),
        "",
        "* victim receiver",
        receiver_line(plan, FRONT_END if receiver else None),
        *(f"cload_{name} {name} 0 5f" for name in RX_OUTPUTS + ["pd", "pairing", "rxclk", "rxclkx"]),
    ]
    if initial:
        lines += ["", "* slow nodes of the front end, from the start-up characterisation"]
        lines += [f".ic v({node})={value:.6f}" for node, value in initial.items()]
    written = VECTORS if vectors is None else vectors
    lines += [
        "",
        "* Save only the written vectors. All 12,250 unknowns of the lane, kept at every time point and",
        "* then linearized, take 1.5 GB after 80 bits and 4 GB after 280, against 0.2 GB.",
        ".save " + " ".join(saved(written)),
        "",
        "* KLU takes the same time points as Sparse at a quarter of its factor and solve time. The run",
        "* skips the operating point, which is where KLU failed on the lane.",
        ".options klu",
        f".tran {STEP:.3e} {stop:.4e} 0 {LONGEST_STEP if pad_level is None else QUIET_LONGEST_STEP:.3e} uic",
        ".control",
        "set num_threads=1",
        "run",
        "linearize",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {output} " + " ".join(written),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", sent


VECTORS = [
    "v(xrx.cmbp)", "v(xrx.cmbn)", "v(xrx.vref)", "v(pad_clk)", "v(pad_data)", "v(rxclk)", "v(rxclkx)",
    "v(pd)", "v(pairing)", "v(xrx.ckd)", "v(xrx.cke)",
    *(f"v(rxd{bit})" for bit in range(WORD)), *(f"v(rxe{bit})" for bit in range(WORD)),
    "i(vm_tx)", "v(vddtx_lane,vsstx_lane)", "i(vm_rx)", "v(vddrx_lane)", "i(vm_vddt)", "v(vddt_lane)",
]


def saved(vectors):
    """The nodes and branches that a .save card must keep for `vectors`, each once, a difference
    such as v(a,b) split into its two nodes."""
    kept = []
    for vector in vectors:
        kind, _, inside = vector.partition("(")
        if kind.lower() not in ("v", "i") or not inside.endswith(")") or not inside[:-1]:
            raise ValueError(f"can't save the vector {vector}")
        for node in inside[:-1].split(","):
            name = f"{kind}({node.strip()})"
            if name not in kept:
                kept.append(name)
    return kept


def cards(text):
    """SPICE cards of a netlist in lower case, continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    return [card.lower().split() for card in joined]


def subcircuits(text):
    """Ports and instance cards of each subcircuit of a netlist, by name."""
    found = {}
    current = None
    for words in cards(text):
        if words[0] == ".subckt":
            current = found[words[1]] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].startswith(".ends"):
            current = None
        elif current is not None and not words[0].startswith("."):
            current[1].append(words)
    return found


def instance_parts(words):
    """Name, nodes and cell of an instance card."""
    plain = [index for index, word in enumerate(words) if "=" not in word]
    if len(plain) < 3:
        raise measure.MeasurementError(f"can't read the instance card {' '.join(words)}")
    return words[0], words[1:plain[-1]], words[plain[-1]]


def front_end(lane_text, netlist_text):
    """The front end of rx_lane as a subcircuit of its own, with the same ports, and its slow
    nodes: every node that takes an initial condition, mapped to the node whose level it takes."""
    lanes = subcircuits(lane_text)
    cells = subcircuits(netlist_text)
    if "rx_lane" not in lanes:
        raise measure.MeasurementError("no subcircuit rx_lane in spice/rx_lane.spice")
    ports, instances = lanes["rx_lane"]
    kept, slow = [], {}
    for words in instances:
        name, nodes, cell = instance_parts(words)
        if cell not in FRONT_END_CELLS:
            continue
        if cell not in cells:
            raise measure.MeasurementError(f"no subcircuit {cell} in the cell netlist")
        kept.append(" ".join(words))
        cell_ports, devices = cells[cell]
        outside = dict(zip(cell_ports, nodes))

        # Name a cell node as ngspice flattens it, or None for a port of the lane
        def flat(node):
            if node in outside:
                return None if outside[node] in ports else f"xrx.{outside[node]}"
            return f"xrx.{name}.{node}"

        for device in devices:
            device_name, device_nodes, device_cell = instance_parts(device)
            if device_cell != "cap_cmim":
                continue
            plus, minus = (flat(node) for node in device_nodes[:2])
            for node in (plus, minus):
                if node:
                    slow[node] = node

            # The kit's cap_cmim holds its plate behind 55 mohm on an inner node, which
            # must start at the plus node's level, or the plate starts uncharged.
            if plus:
                slow[f"xrx.{name}.{device_name}.1"] = plus
    if not slow:
        raise measure.MeasurementError("the front end of rx_lane holds no slow node")
    text = "\n".join([f".subckt {FRONT_END} " + " ".join(ports), *kept, f".ends {FRONT_END}", ""])
    return text, slow


def operating_deck(plan, header, netlist, receiver, levels, pad_mean):
    """The front end alone at its operating point, both pads held at the clock's mean."""
    return "\n".join([
        f"* OTTRA lane front end at its operating point, {plan.corner}",
        f".include {header}",
        f".include {netlist}",
        f".include {receiver}",
        f".include {ROOT / 'bench' / 'package.spice'}",
        "",
        "* supplies and static levels",
        *supplies("{vdd}"),
        *static_levels(plan, "{vdd}"),
        "",
        "* pads at the clock's mean",
        f"vpad_clk pad_clk 0 {pad_mean:.6f}",
        f"vpad_data pad_data 0 {pad_mean:.6f}",
        "",
        receiver_line(plan, FRONT_END),
        ".control",
        "set num_threads=1",
        "op",
        *(f"print v({node})" for node in levels),
        ".endc",
        ".end",
        "",
    ])


def run_ngspice(folder, name):
    """Run a deck in batch mode; a failed run or an error in its log raises."""
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    trouble = [line for line in log_text.splitlines() if line.lower().startswith(("error", "fatal")) or "aborted" in line
               or "Timestep too small" in line]
    if done.returncode != 0 or trouble:
        raise measure.MeasurementError(f"ngspice failed on {name}.sp (exit {done.returncode}): {trouble[:3]}; see {name}.log")
    return log_text


def printed_levels(log_text, nodes):
    """Node voltages that ngspice printed as `v(node) = value`."""
    values = {}
    for line in log_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("v("):
            values[words[0][2:-1]] = float(words[2])
    missing = [node for node in nodes if node not in values]
    if missing:
        raise measure.MeasurementError(f"the operating point printed no level for {missing[:3]}")
    return {node: values[node] for node in nodes}


def startup(plan, header, netlist, folder):
    """Initial conditions of the slow nodes, so that they sit at their operating point once the
    rails have ramped up."""
    receiver = folder / f"{FRONT_END}.spice"
    text, slow = front_end((plan.level_folder / "rx_lane.spice").read_text(), Path(netlist).read_text())
    receiver.write_text(text)
    levels = sorted(set(slow.values()))
    print(f"lane: start-up, {len(slow)} nodes of {len(levels)} levels from {', '.join(FRONT_END_CELLS)}", flush=True)

    # Find the clock pad's mean with the transmitter running
    settled, window = 4e-9, 4e-9
    deck_text, _ = deck(plan, header, netlist, receiver, stop=settled + window + CHECK_MARGIN, vectors=["v(pad_clk)"],
                        output="pads.txt")
    (folder / "pads.sp").write_text(deck_text)
    run_ngspice(folder, "pads")
    pads = read_waves(folder / "pads.txt", ["v(pad_clk)"])
    pad_mean = measure.mean(pads["time"], pads["v(pad_clk)"], settled, settled + window)
    print(f"lane: start-up, clock pad mean {pad_mean:.4f} V", flush=True)

    # Start every line's skin rungs with the DC current that its termination draws at that mean,
    # because the slowest rung would otherwise still move the pads' mean during the compared bits
    plan.line_current = -(plan.vdd - pad_mean) / TERMINATION_OHM
    print(f"lane: start-up, line current {plan.line_current * 1e3:.2f} mA from driver to pad", flush=True)

    # Take the slow nodes' levels at the front end's operating point
    (folder / "operating.sp").write_text(operating_deck(plan, header, netlist, receiver, levels, pad_mean))
    target = printed_levels(run_ngspice(folder, "operating"), levels)
    print(f"lane: start-up, vref {target.get('xrx.vref', float('nan')):.4f} V at the operating point", flush=True)

    vectors = [f"v({level})" for level in levels]

    def check(start, name, quiet=False):
        initial = {node: start[level] for node, level in slow.items()}
        deck_text, _ = deck(plan, header, netlist, receiver, stop=CHECK_TIME + CHECK_WINDOW + CHECK_MARGIN,
                            initial=initial, vectors=vectors, output=f"{name}.txt",
                            pad_level=pad_mean if quiet else None)
        (folder / f"{name}.sp").write_text(deck_text)
        run_ngspice(folder, name)
        waves = read_waves(folder / f"{name}.txt", vectors)
        return np.array([measure.mean(waves["time"], waves[f"v({level})"], CHECK_TIME, CHECK_TIME + CHECK_WINDOW)
                         - target[level] for level in levels]), initial

    # Check the start from the operating point with the transmitter running
    base = np.array([target[level] for level in levels])
    error, _ = check(dict(zip(levels, base)), "check")
    print("lane: start-up from the operating point, " + offsets(levels, error), flush=True)

    # Find how each start level moves every level at the check, one run a level. These runs hold
    # the pads at the clock's mean instead of running the transmitter and the channels, which makes
    # each a fraction of a full check. The passes below correct what that leaves out.
    quiet, _ = check(dict(zip(levels, base)), "quiet", quiet=True)
    response = np.zeros((len(levels), len(levels)))
    for index, level in enumerate(levels):
        moved = base.copy()
        moved[index] += IC_STEP
        response[:, index] = (check(dict(zip(levels, moved)), f"quiet_{index}", quiet=True)[0] - quiet) / IC_STEP

    # Leave a fast level at its operating point, because the data sets it by the check and its
    # start moves no level there
    settling = [index for index in range(len(levels)) if np.abs(response[:, index]).max() > FAST_SLOPE]
    print("lane: start-up, response " + "; ".join(
        f"{level} " + " ".join(f"{value:+.2f}" for value in response[:, index]) for index, level in enumerate(levels)),
        flush=True)
    fast = [levels[index] for index in range(len(levels)) if index not in settling]
    print(f"lane: start-up, fast levels {', '.join(fast) or 'none'}", flush=True)

    # Step the slow levels to cancel what the ramping rails couple into them, and correct the
    # response after each pass by Broyden's update from the step taken and the change it made
    start = base.copy()
    initial = {node: start[levels.index(level)] for node, level in slow.items()}
    if not settling:
        return initial, 0.0
    block = response[np.ix_(settling, settling)]
    for attempt in range(IC_PASSES):
        step = -np.linalg.lstsq(block, error[settling], rcond=None)[0]
        start[settling] += step
        before = error[settling]
        error, initial = check(dict(zip(levels, start)), "check")
        block = broyden(block, step, error[settling] - before)
        worst = max(settling, key=lambda index: abs(error[index]))
        print(f"lane: start-up pass {attempt + 1}, " + offsets(levels, error), flush=True)
        if abs(error[worst]) < IC_TOLERANCE:
            break
    return initial, float(error[worst])


def broyden(matrix, step, change):
    """The matrix corrected so that it maps `step` onto `change`, with the least change to it."""
    step, change = np.asarray(step, dtype=float), np.asarray(change, dtype=float)
    size = step @ step
    if size == 0:
        return matrix
    return matrix + np.outer(change - matrix @ step, step) / size


def offsets(levels, error):
    return ", ".join(f"{level} {value * 1e3:+.1f}" for level, value in zip(levels, error)) + f" mV at {CHECK_TIME * 1e9:.0f} ns"


def read_waves(path, names):
    """The columns that wrdata wrote, by vector name; a missing, short or garbled file fails."""
    try:
        time, values = channel.read_table(path, names)
    except channel.ChannelError as error:
        raise measure.MeasurementError(str(error)) from None
    if time.size < 100:
        raise measure.MeasurementError(f"{Path(path).name} holds only {time.size} rows")
    return {"time": time, **values}


def sampled_streams(waves, vdd, first, last):
    """The demultiplexed bits as two half-rate streams, each read 1 ns after the rising edges of
    the clock that its demultiplexer runs on (rxclk for rxd0, rxd2, rxd4 and rxd6, rxclkx for the
    others)."""
    streams, clocks = [], []
    for phase, clock in enumerate(("v(rxclk)", "v(rxclkx)")):
        edges = measure.rising_crossings(waves["time"], waves[clock], vdd / 2)
        edges = edges[(edges >= first) & (edges + 1.5e-9 <= last)]
        if edges.size < 4:
            raise measure.MeasurementError(f"{clock[2:-1]} rose {edges.size} times in the compared window")
        bits = [measure.sample(waves["time"], waves[f"v(rxd{phase + 2 * slot})"], edges + 1e-9) > vdd / 2
                for slot in range(4)]
        streams.append(np.stack(bits, axis=1).ravel().astype(np.int8))
        clocks.append(edges)
    return streams, clocks[0]


def figures(plan, waves, sent):
    time = waves["time"]
    if time[-1] < plan.stop * 0.999:
        raise measure.MeasurementError(f"the run ended at {time[-1]:.3e} s, before {plan.stop:.3e} s")
    first = plan.compare_start
    streams, edges = sampled_streams(waves, plan.vdd, first, time[-1])
    compared = measure.frame(streams, sent, range(0, 127 + 40))
    start, stop = edges[0], edges[-1]

    eye_bits = int((time[-1] - first) / UI) - 2
    combined = waves["v(xrx.cmbp)"] - waves["v(xrx.cmbn)"]
    shift = int(round(first / UI))
    found = measure.eye(time, combined, UI, first, eye_bits, sent, range(max(0, shift - 40), shift + 1))

    power = (waves["i(vm_tx)"] * waves["v(vddtx_lane,vsstx_lane)"] + waves["i(vm_rx)"] * waves["v(vddrx_lane)"]
             + waves["i(vm_vddt)"] * waves["v(vddt_lane)"])
    joules = measure.energy(time, power, start, stop)
    clock_mean = measure.mean(time, waves["v(pad_clk)"], first, time[-1])
    data_clock = measure.rising_crossings(time, waves["v(xrx.ckd)"], plan.vdd / 2)
    data_clock = data_clock[data_clock > first]
    if data_clock.size < 4:
        raise measure.MeasurementError(f"CKD rose {data_clock.size} times in the compared window")
    phase = np.angle(np.mean(np.exp(2j * np.pi * ((data_clock - first) / UI - found.phase_ui)))) / (2 * np.pi)
    vref = waves["v(xrx.vref)"]
    vref_error = measure.sample(time, vref, [first])[0] - clock_mean
    inside = vref[time >= first]
    return {
        "errors": compared.errors,
        "bits": compared.bits,
        "frame_order": compared.order,
        "frame_slip_even_bits": compared.slips[0],
        "frame_slip_odd_bits": compared.slips[1],
        "energy_pj_per_bit": joules / ((stop - start) / UI) * 1e12,
        "eye_height_mv": found.height * 1e3,
        "eye_width_ui": found.width_ui,
        "eye_phase_ui": found.phase_ui,
        "eye_first_bit": found.latency,
        "eye_bits": eye_bits,
        "vref_error_mv": vref_error * 1e3,
        "vref_pp_mv": (inside.max() - inside.min()) * 1e3,
        "latency_ui": compared.offset,
        "ckd_from_eye_centre_ui": phase,
        "dll_pd_high_fraction": float(np.mean(waves["v(pd)"][time > first] > plan.vdd / 2)),
    }


def trained(folder, corner, vdd, temp_c, header, netlist):
    """Codes for the transistor lane from the logic's training on this corner's model: the shared
    qd, and the dsk and eq of the physical lane whose package skew is least, because the
    transistor lane has none."""
    run = training.train(folder, corner, vdd, temp_c, header, netlist, cases="training",
                         passed=("reset_word_clocks",))
    if run.failure is not None:
        raise SimulationError(run.failure)
    if run.trained is None:
        raise SimulationError("training on the model never became error-free, so the lane has no codes")
    lane = int(np.argmin([abs(each.skew) for each in run.model.lanes]))
    codes = {"eq": run.trained.eq[lane], "dsk": run.trained.dsk[lane], "qd": run.trained.qd, "iref_ua": IREF_UA}
    return run, lane, codes


def model_eye_error(table_folder, code, sent, transistor_height, first, count):
    """The model's eye height at the combiner, noise off, on the `count` bits from bit `first`
    that the transistor eye compared, against the transistors', in percent of the
    transistors'. Both eyes are measured alike, at the centre of their open span."""
    if transistor_height <= 0:
        raise measure.MeasurementError("the transistor eye is closed, so the model has nothing to agree with")
    found = bank.combiner_eye(table_folder, code, np.asarray(sent), first, count)
    return found.height, abs(found.height - transistor_height) / transistor_height * 100


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    cost_only = "--cost" in sys.argv
    compared = int(os.environ.get("LANE_COMPARED_BITS", COMPARED_BITS))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Train the logic on this corner's model
    if cost_only:
        codes, run, lane = COST_CODES, None, None
    else:
        try:
            run, lane, codes = trained(folder / "model", corner, vdd, float(os.environ["SIGNOFF_TEMP"]),
                                       header, netlist)
        except SimulationError as error:
            print(f"lane: training on the model failed: {error}", flush=True)
            return 1
        print(f"lane: trained on the model, lane {lane}: qd {codes['qd']}, dsk {codes['dsk']}, eq {codes['eq']}",
              flush=True)
    plan = Plan(corner, vdd, 0 if cost_only else STARTUP_BITS, 20 if cost_only else compared,
                codes, margin_bits=4 if cost_only else MARGIN_BITS)
    print(f"lane: {corner}, {plan.startup_bits} start-up bits, {plan.compared_bits} compared, codes {plan.codes}", flush=True)
    trained_seconds = sum(os.times()[2:4])

    # Copy the levels, so that every deck of the run reads the same ones
    plan.level_folder = folder / "levels"
    plan.level_folder.mkdir(exist_ok=True)
    for level in LEVELS:
        shutil.copyfile(ROOT / "spice" / f"{level}.spice", plan.level_folder / f"{level}.spice")

    try:
        initial, residual = startup(plan, header, netlist, folder)
        characterised = os.times()
        startup_seconds = characterised.children_user + characterised.children_system - trained_seconds

        print("lane: running ngspice", flush=True)
        text, sent = deck(plan, header, netlist, initial=initial)
        (folder / "lane.sp").write_text(text)
        run_ngspice(folder, "lane")
    except measure.MeasurementError as error:
        print(f"lane: {error}", flush=True)
        return 1
    usage = os.times()
    lane_seconds = usage.children_user + usage.children_system - startup_seconds - trained_seconds

    simulated = plan.stop / UI
    if cost_only:
        print(f"simulated_bits = {simulated:.0f}")
        print(f"startup_cpu_seconds = {startup_seconds:.4g}")
        print(f"cpu_seconds_per_bit = {lane_seconds / simulated:.4g}")
        return 0
    try:
        results = figures(plan, read_waves(folder / "lane.txt", VECTORS), sent)
        model_height, results["model_eye_error_pct"] = model_eye_error(
            run.table_folder, codes["eq"], sent, results["eye_height_mv"] / 1e3,
            results["eye_first_bit"], results["eye_bits"])
    except (measure.MeasurementError, bank.eye.EyeError) as error:
        print(f"lane: {error}", flush=True)
        return 1
    results["model_eye_height_mv"] = model_height * 1e3
    results["model_lane"] = lane
    results["trained_qd"] = codes["qd"]
    results["trained_dsk"] = codes["dsk"]
    results["trained_eq"] = codes["eq"]
    results["training_cpu_seconds"] = trained_seconds
    results["startup_check_error_mv"] = residual * 1e3
    results["startup_cpu_seconds"] = startup_seconds
    results["cpu_seconds_per_bit"] = lane_seconds / simulated
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
