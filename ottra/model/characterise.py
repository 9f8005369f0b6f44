"""Characterisation of the lane's blocks at one corner"""

import dataclasses
import json
from pathlib import Path

import numpy as np

from .. import channel
from . import spice
from .spice import SimulationError, instance

UI = 500e-12
CODES = 16
EQ_UNITS = 15
SAMPLES_PER_UI = 32
SPAN_UI = 16
EDGE = 30e-12
SOURCE_OHM = 100.0

# One transient holds every eq code: each code gets its own slot, and the bit is
# launched just after the DAC has switched. The quiet copy switches too, so the
# switching step drops out of the difference. A slot holds MEASURED_UI of the
# response, and the rest of the span is the exponential fitted to its last
# FIT_UI, because full slots would double the run's CPU time.
# The clock pad is held at its mean and every slicer is reset at the operating
# point, so the run starts settled and the first slot follows after SETTLE.
SETTLE = 1e-9
LAUNCH = 0.8e-9
MEASURED_UI = 8
FIT_UI = 3
SLOT = LAUNCH + MEASURED_UI * 500e-12 + 0.2e-9
LONGEST_STEP = 40e-12

# The bit source leads each launch by about the tx_mux2's delay (130 ps at typical),
# so that the driver's input crosses near the launch.
MUX_LEAD = 0.15e-9
LANE_LEVEL = spice.ROOT / "spice" / "rx_lane.spice"

# The evaluating slicers on the combiner start reset and evaluate from SLICER_START on,
# because held evaluating from the operating point their latches have no unique state.
SLICER_START = 20e-12

# Delay sweep: every line on the same code, a code each window. A window must
# hold a whole edge through the slowest stage after the code settles, so three
# codes are run and the rest lie on the parabola through them.
DELAY_CODES = [0, 64, 128]
DELAY_SETTLE = 19e-9
DELAY_WINDOW = 5.5e-9
DELAY_TAIL = 2.5e-9
MARKER = 13.5e-9
DELAY_JUMP = 1.4e-9
DELAY_FALL = 20e-12
ARRIVAL_EDGES = slice(3, 9)

# Each window's units are switched in groups RAMP_STEP apart, and edges are
# taken from DELAY_GUARD after the last group.
RAMP_GROUPS = 4
RAMP_STEP = 0.25e-9
DELAY_GUARD = RAMP_GROUPS * RAMP_STEP + 0.3e-9


def reference_current(node, microamps=50):
    """The lane's reference current into `node` through a PMOS mirror, as the lane bench feeds
    it, so that the pin sees a real source's compliance."""
    return [f"ibias_{node} {node}_gate 0 {microamps}u",
            f"xmirror_{node} {node}_gate {node}_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1",
            f"xmirror_out_{node} {node} {node}_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1"]


def supplies():
    return [
        "* supplies and static levels",
        "vsupply vdd 0 {vdd}",
        "vterm vddt 0 {vdd}",
        "vhigh hi 0 {vdd}",
        "vlow lo 0 0",
    ]


def line_dc_ohm():
    line = channel.line_parameters()
    return line.dc_resistance * line.length


def dc_line(name, near, far):
    """A line that carries DC alone, as its DC resistance and its two pads."""
    pad = channel.line_parameters().pad_capacitance
    return [f"r{name} {near} {far} {line_dc_ohm():.4g}",
            f"c{name}_near {near} 0 {pad:.3g}", f"c{name}_far {far} 0 {pad:.3g}"]


def clock_wave(stop, marker=None):
    """PWL of a 1 GHz clock rising at 0.5 ns + n ns, and of its complement.

    With `marker` (a rising edge) the clock stays high for 1.5 ns there once,
    so that an edge can be followed through a delay longer than a period. It is
    low for the 1.5 ns before, and from 1 to 2.5 ns, against the half period of
    high that the driver holds from the operating point, so that the clock's mean
    and the reference filter on it do not move. A lone long high pulled vref some
    25 mV over the clock's mean for the rest of the sweep, and the deskew line
    then read 15 to 25 ps slow.
    """
    edges = []
    for index in range(int(stop / 1e-9) + 1):
        edges += [(0.5e-9 + index * 1e-9, 1), (1e-9 + index * 1e-9, 0)]
    if marker is not None:
        skipped = [marker + offset for offset in (-1e-9, -0.5e-9, 0.5e-9, 1e-9)] + [1.5e-9, 2e-9]
        edges = [(moment, level) for moment, level in edges
                 if not any(abs(moment - skip) < 1e-12 for skip in skipped)]
    waves = []
    for high, low in (("{vdd}", "0"), ("0", "{vdd}")):
        points = [(0.0, low)]
        for moment, level in edges:
            if moment >= stop:
                break
            points.append((moment - EDGE / 2, low if level else high))
            points.append((moment + EDGE / 2, high if level else low))
        waves.append(spice.pwl(points))
    return waves


def clock_path(netlist, pad="pad_clk", stop=1e-6, marker=None):
    """Forwarded clock: source, tx_mux2 sending 1 then 0, tx_sst and the channel."""
    wave, inverse = clock_wave(stop, marker)
    lines = [
        "* forwarded clock, 1 GHz behind 100 ohm with 30 ps edges",
        "* tx_mux2 passes d0 (1) while ck1g is low, so ck1g takes the inverted wave",
        f"vck1g ck1g_source 0 {inverse}",
        f"rck1g ck1g_source ck1g {SOURCE_OHM:g}",
        f"vck1gb ck1gb_source 0 {wave}",
        f"rck1gb ck1gb_source ck1gb {SOURCE_OHM:g}",
        instance("xclock_mux", "tx_mux2", netlist,
                 {"d0": "vdd", "d1": "0", "ck": "ck1g", "ckb": "ck1gb", "q": "clock_launch",
                  "vdd": "vdd", "vss": "0"}),
        instance("xclock_driver", "tx_sst", netlist,
                 {"d": "clock_launch", "en": "hi", "pad": "clock_tx", "vdd": "vdd", "vss": "0"}),
        "xclock_line quiet_a1 clock_tx quiet_b1 far_a1 " + pad + " far_b1 0 channel3",
        "rquiet_a1 quiet_a1 0 50",
        "rquiet_b1 quiet_b1 0 50",
        "rfar_a1 far_a1 vddt 50",
        "rfar_b1 far_b1 vddt 50",
    ]
    return lines


FRONT_END = ("rx_term", "rx_vref", "rx_bias", "rx_eq")

# The reference filters start at about the clock's mean, because from the static
# pad of the operating point they would take some 40 ns to settle at slow. The
# delay sweep starts them at the mean that the clock run measured.
REFERENCE_START = "{0.75*vdd}"

# The clock run's pad mean moves by less than 0.1 mV from 20 to 94 ns at typical.
CLOCK_STOP = 20e-9
CLOCK_MEAN_SPAN = 10e-9


def clock_pad_mean(times, pad):
    """Mean of the clock pad over the run's last CLOCK_MEAN_SPAN."""
    ending = times > times[-1] - CLOCK_MEAN_SPAN
    return float(np.trapezoid(pad[ending], times[ending]) / (times[ending][-1] - times[ending][0]))


def reference_start(netlist, lines, level=REFERENCE_START):
    """An .ic line that starts every node of the copied rx_vref at `level`."""
    for line in lines:
        words = line.split()
        if words[-1] != "rx_vref":
            continue
        nodes = [net for port, net in zip(spice.ports(netlist, "rx_vref"), words[1:-1])
                 if port not in ("pad", "vddt", "vss")]
        nodes += [f"{words[0]}.{net}" for net in spice.inner_nets(netlist, "rx_vref")]
        return ".ic " + " ".join(f"v({node})={level}" for node in nodes)
    raise SimulationError("the copied lane holds no rx_vref")


def front_end(netlist, suffix, code_nets):
    """The receive lane's termination, references, bias and equaliser, copied from
    rx_lane so that they are wired exactly as in the lane.

    Returns (shared, own): the blocks on the clock pad, which every copy shares,
    and the data path's blocks, whose inner nets end in `suffix`.
    """
    mapping = {"pad_data": f"pad_data{suffix}", "pad_clk": "pad_clk", "en": "hi",
               "iref": f"iref{suffix}", "vdd_rx": "vdd", "vdd": "vdd", "vddt": "vddt", "vss": "0"}
    mapping.update({f"eqt{index}": net for index, net in enumerate(code_nets)})
    cells = [cell for cell in FRONT_END if spice.ports_or_none(netlist, cell) is not None]
    bare = spice.copy_instances(LANE_LEVEL, "rx_lane", cells, mapping, "", netlist)
    copied = spice.copy_instances(LANE_LEVEL, "rx_lane", cells, mapping, suffix, netlist)
    shared, own = [], []
    shared_nets = set()
    for plain in bare:
        if "pad_clk" in plain.split()[1:-1]:
            shared.append(plain)
            shared_nets.update(plain.split()[1:-1])
    for plain, line in zip(bare, copied):
        if plain in shared:
            continue
        words = line.split()
        nets = [net[:len(net) - len(suffix)] if suffix and net.endswith(suffix)
                and net[:len(net) - len(suffix)] in shared_nets else net for net in words[1:-1]]
        own.append(" ".join([words[0], *nets, words[-1]]))
    return shared, own


def clock_deck(header, netlist):
    """The forwarded clock's pad with the references on it, for the pad's mean, and the
    driver's impedance with its pad held at half the supply."""
    wave, inverse = clock_wave(CLOCK_STOP)
    shared, _ = front_end(netlist, "", ["lo"] * EQ_UNITS)
    lines = [
        "OTTRA model: mean of the forwarded clock at its pad, and the driver's impedance",
        *spice.header_lines(header, netlist),
        "",
        *supplies(),
        "",
        "* forwarded clock, 1 GHz behind 100 ohm with 30 ps edges",
        "* tx_mux2 passes d0 (1) while ck1g is low, so ck1g takes the inverted wave",
        f"vck1g ck1g_source 0 {inverse}",
        f"rck1g ck1g_source ck1g {SOURCE_OHM:g}",
        f"vck1gb ck1gb_source 0 {wave}",
        f"rck1gb ck1gb_source ck1gb {SOURCE_OHM:g}",
        instance("xclock_mux", "tx_mux2", netlist,
                 {"d0": "vdd", "d1": "0", "ck": "ck1g", "ckb": "ck1gb", "q": "clock_launch",
                  "vdd": "vdd", "vss": "0"}),
        instance("xclock_driver", "tx_sst", netlist,
                 {"d": "clock_launch", "en": "hi", "pad": "clock_tx", "vdd": "vdd", "vss": "0"}),
        "",
        "* clock pad and the references on it",
        "* Only the pad's mean is taken, so its line is the ladder's DC resistance.",
        *dc_line("clock_line", "clock_tx", "pad_clk"),
        *shared,
        reference_start(netlist, shared),
        "",
        "* driver impedance with the pad held at half the supply",
        instance("xpullup", "tx_sst", netlist, {"d": "hi", "en": "hi", "pad": "pad_up", "vdd": "vdd", "vss": "0"}),
        "vforce_up pad_up 0 {vdd/2}",
        instance("xpulldown", "tx_sst", netlist, {"d": "lo", "en": "hi", "pad": "pad_down", "vdd": "vdd", "vss": "0"}),
        "vforce_down pad_down 0 {vdd/2}",
        "",
        ".options klu",
        *spice.transient("5p", f"{CLOCK_STOP:.4e}", f"{LONGEST_STEP:.0e}", "clock.txt", CLOCK_VECTORS),
    ]
    return "\n".join(lines) + "\n"


CLOCK_VECTORS = ["v(pad_clk)", "i(vforce_up)", "i(vforce_down)"]


def eq_codes_deck(header, netlist, channel_spice, clock_mean):
    """Single-bit response at the combiner for every code, against a quiet copy."""
    stop = SETTLE + CODES * SLOT
    code_nets = [f"eqt{index}" for index in range(EQ_UNITS)]
    lines = [
        "OTTRA model: single-bit response at the combiner, every eq code",
        *spice.header_lines(header, netlist),
        f".include {channel_spice}",
        "",
        *supplies(),
        "",
        "* thermometer code, one more unit at the start of each slot",
    ]
    for index in range(EQ_UNITS):
        rise = SETTLE + (index + 1) * SLOT - 0.2e-9
        lines.append(f"vcode{index} eqt{index} 0 pwl(0 0 {rise:.4e} 0 {rise + 50e-12:.4e} {{vdd}})")

    launches = [SETTLE + code * SLOT + LAUNCH for code in range(CODES)]
    bits_edges = []
    for launch in launches:
        moment = launch - MUX_LEAD
        bits_edges += [(moment - EDGE / 2, "0"), (moment + EDGE / 2, "{vdd}"),
                       (moment + UI - EDGE / 2, "{vdd}"), (moment + UI + EDGE / 2, "0")]
    lines += [
        "",
        "* lone 1 in each slot on the victim, zeros on the quiet copy",
        f"vdata data_source 0 {spice.pwl([(0, '0')] + bits_edges)}",
        f"rdata data_source data_in {SOURCE_OHM:g}",
        f"rquiet quiet_source data_q_in {SOURCE_OHM:g}",
        "vquiet quiet_source 0 0",
        "",
        "* Each driver takes its bit from a tx_mux2, as the lane's last serialiser stage gives it,",
        "* because the driver's delay follows its input edge, and the clock's arrival is measured",
        "* from a tx_mux2 too.",
        *(instance(f"xmux{suffix}", "tx_mux2", netlist,
                   {"d0": f"data{suffix}_in", "d1": f"data{suffix}_in", "ck": "lo", "ckb": "hi",
                    "q": f"data{suffix}", "vdd": "vdd", "vss": "0"}) for suffix in ("", "_q")),
    ]
    shared, _ = front_end(netlist, "", code_nets)
    lines += [
        "",
        "* clock pad and the references on it, which both copies share",
        "* The pad is held at the clock's mean, so that the references start settled. The clock's",
        "* ripple on vref_eq, under 1 mV, is left out.",
        f"vclock_pad pad_clk 0 {clock_mean:.6f}",
        *shared,
        "",
        "* clock of the evaluating slicers",
        f"vslice_ck slice_ck 0 pwl(0 0 {SLICER_START:.4e} {{vdd}})",
        f"vslice_ckb slice_ckb 0 pwl(0 {{vdd}} {SLICER_START:.4e} 0)",
    ]
    for suffix, drive in (("", "data"), ("_q", "data_q")):
        lines += [
            "",
            f"* {'quiet copy' if suffix else 'victim'}: data line and receive front end",
            instance(f"xdriver{suffix}", "tx_sst", netlist,
                     {"d": drive, "en": "hi", "pad": f"data_tx{suffix}", "vdd": "vdd", "vss": "0"}),
            *(dc_line("data_line_q", "data_tx_q", "pad_data_q") if suffix else [
                "xdata_line quiet_a2 data_tx quiet_b2 far_a2 pad_data far_b2 0 channel3",
                "rquiet_a2 quiet_a2 0 50",
                "rquiet_b2 quiet_b2 0 50",
                "rfar_a2 far_a2 vddt 50",
                "rfar_b2 far_b2 vddt 50"]),
            *reference_current(f"iref{suffix}"),
            *front_end(netlist, suffix, code_nets)[1],
            "* the lane's slicers on the combiner",
            *combiner_slicers(netlist, suffix),
        ]

    lines += [
        "",
        ".options klu",
        spice.SOURCE_STEPPING,
        *spice.transient("5p", f"{stop:.4e}", f"{LONGEST_STEP:.0e}", "pulses.txt", PULSE_VECTORS),
    ]
    return "\n".join(lines) + "\n", launches


# The combiner drives the gates of the lane's four StrongARM slicers. At any moment
# half of them evaluate and half are reset, so the pulse is taken with half of them
# held in each state. A fixed 20 fF there made the pulse about 8% taller and its
# tail 60 ps shorter than in the lane.
def combiner_slicers(netlist, suffix):
    """The slicers of rx_lane on the combiner of the copy `suffix`, half of them held
    evaluating from SLICER_START on and half reset, and the lane's wire to them."""
    _, found = spice.instances(LANE_LEVEL, "rx_lane")
    count = sum(1 for _, nets, cell, _ in found if cell == "rx_slicer" and "cmbp" in nets)
    if count == 0 or count % 2:
        raise SimulationError(f"rx_lane holds {count} slicers on the combiner, where an even number is expected")
    wires = [(name, nets, parameters) for name, nets, cell, parameters in found
             if cell == "cparasitic" and nets[0] in ("cmbp", "cmbn") and nets[1:] == ["vss"]]
    if sorted(nets[0] for _, nets, _ in wires) != ["cmbn", "cmbp"]:
        raise SimulationError("rx_lane holds no wire estimate on each of cmbp and cmbn")
    lines = [" ".join([f"{name}{suffix}", f"{nets[0]}{suffix}", "0", "cparasitic", *parameters])
             for name, nets, parameters in wires]
    for state, (clock, inverse) in (("evaluate", ("slice_ck", "slice_ckb")), ("reset", ("lo", "hi"))):
        lines += [
            instance(f"xslice_{state}{suffix}", "rx_slicer", netlist,
                     {"inp": f"cmbp{suffix}", "inn": f"cmbn{suffix}", "ck": clock, "ckb": inverse,
                      "q": f"slice_{state}{suffix}", "vdd": "vdd", "vss": "0"}) + f" m={count // 2}",
            f"cslice_{state}{suffix} slice_{state}{suffix} 0 {5 * count // 2}f",
        ]
    return lines


PULSE_VECTORS = ["v(cmbp)", "v(cmbn)", "v(cmbp_q)", "v(cmbn_q)", "v(data)", "v(pad_data)", "v(data_tx)"]


CLOCK_CELLS = ("rx_term", "rx_vref", "rx_bias", "rx_clkrx", "rx_dly", "rx_dly_stage", "rx_ckbuf",
               "rx_dmx2", "rx_slicer", "rx_div2")


def delay_stop():
    return DELAY_SETTLE + (len(DELAY_CODES) - 1) * DELAY_WINDOW + DELAY_TAIL


def delay_deck(header, netlist, channel_spice, reference=None):
    """Delay of the deskew, quadrature and replica lines against code, in a copy of the
    receive lane's clock path with every load it has in the lane.

    The equaliser and the demultiplexers are left out, because the lane's operating
    point is not found with them, and the slicers' inputs are held at the
    combiner's common mode instead.
    """
    stop = delay_stop()
    waves = {}

    def code_net(bit):
        """A net for each group of bits that switch together, ramped in RAMP_GROUPS steps."""
        levels = tuple(code > bit for code in DELAY_CODES)
        moves = [index for index in range(1, len(levels)) if levels[index] != levels[index - 1]]
        if len(moves) > 1:
            raise SimulationError("the swept codes must rise or fall throughout")
        group = 0
        points = [(0.0, levels[0])]
        for index in moves:
            low, high = sorted(DELAY_CODES[index - 1:index + 1])
            group = (bit - low) * RAMP_GROUPS // (high - low)
            if DELAY_CODES[index] < DELAY_CODES[index - 1]:
                group = RAMP_GROUPS - 1 - group
            moment = DELAY_SETTLE + (index - 1) * DELAY_WINDOW + group * RAMP_STEP
            points += [(moment, levels[index - 1]), (moment + 50e-12, levels[index])]
        if not moves:
            return "hi" if levels[0] else "lo"
        net = f"units{moves[0]}_{group}"
        waves[net] = points
        return net

    ports, found = spice.instances(LANE_LEVEL, "rx_lane")
    mapping = {"pad_data": "pad_data", "pad_clk": "pad_clk", "en": "hi", "rstb": "hi", "iref": "iref",
               "vdd_rx": "vdd", "vdd": "vdd", "vddt": "vddt", "vss": "0"}
    for port in ports:
        for prefix in ("dsk", "qd"):
            if port.startswith(prefix) and port[len(prefix):].isdigit():
                mapping[port] = code_net(int(port[len(prefix):]))
        if port.startswith("eqt"):
            mapping[port] = "lo"
        if port.startswith(("rxd", "rxe", "rxclk")) or port in ("pd", "pairing"):
            mapping[port] = port
    cells = [cell for cell in CLOCK_CELLS
             if cell == "rx_dly" or spice.ports_or_none(netlist, cell) is not None]
    copied = spice.copy_instances(LANE_LEVEL, "rx_lane", cells, mapping, "", netlist)
    # leave out the dividers that no clock buffer drives
    buffered = {net for line in copied if line.endswith(" rx_ckbuf") for net in line.split()[2:4]}
    copied = [line for line in copied if not line.endswith(" rx_div2") or line.split()[1] in buffered]
    # leave out the data pad's termination, which nothing of the clock path sees
    copied = [line for line in copied if "pad_data" not in line.split()[1:-1]]
    used = {net for line in copied for net in line.split()[1:-1]}

    lines = [
        "OTTRA model: delay of the receive lane's lines against code",
        *spice.header_lines(header, netlist, ["rx_dly"]),
        f".include {channel_spice}",
        "",
        *supplies(),
        *reference_current("iref"),
        "",
        *clock_path(netlist, stop=stop, marker=MARKER),
        "",
        "* thermometer codes, a step more in each window",
        f"* codes {', '.join(str(code) for code in DELAY_CODES)}, each window's units in {RAMP_GROUPS} groups",
    ]
    for net, points in sorted(waves.items()):
        levels = " ".join(f"{moment:.4e} {'{vdd}' if level else 0}" for moment, level in points)
        lines.append(f"v{net} {net} 0 pwl({levels})")
    lines += [
        "",
        "* slicer inputs 50 mV apart about the combiner's common mode, behind its 1.5 kohm,",
        "* so that the slicers decide at once and do not hang near balance",
        f"vcommon_p common_p 0 {COMMON_MODE + 0.025}",
        f"vcommon_n common_n 0 {COMMON_MODE - 0.025}",
        *(f"xr{net} common_{net[-1]} {net} 0 rppd w=1u l=5.8u b=0 m=1" for net in ("cmbp", "cmbn") if net in used),
        "",
        "* the receive lane's clock path, copied from rx_lane",
        *copied,
        reference_start(netlist, copied, REFERENCE_START if reference is None else f"{reference:.4f}"),
        *(f"cload_{net} {net} 0 5f" for net in sorted(used) if net in mapping.values() and net in
          {value for key, value in mapping.items() if key.startswith(("rxd", "rxe", "rxclk", "pd", "pairing"))}),
        "",
        "* KLU finds this operating point several times faster than the default solver",
        ".options klu",
        *spice.transient("5p", f"{stop:.4e}", f"{LONGEST_STEP:.0e}", "delays.txt",
                         DELAY_VECTORS + [f"v({detector_input(copied)})"]),
    ]
    return "\n".join(lines) + "\n"


def detector_input(copied):
    """The net that the phase detector (the flop whose q0 is pd) samples."""
    for line in copied:
        words = line.split()
        if words[-1] == "rx_dmx2" and words[3] == "pd":
            return words[1]
    raise SimulationError("rx_lane holds no phase detector flop driving pd")

DELAY_VECTORS = ["v(clock_launch)", "v(pad_clk)", "v(cke)", "v(ckeb)", "v(ckd)", "v(replica)", "v(pd)"]


def crossing(times, values, level, after, direction=+1):
    """First crossing of `level` after the time `after`; fails if there is none."""
    found = spice.crossings(times, values, level, direction)
    found = found[found > after]
    if found.size == 0:
        raise SimulationError(f"no crossing of {level:.4g} after {after:.4g} s")
    return float(found[0])


TAIL_CONSTANTS = np.geomspace(0.1e-9, 50e-9, 120)


def fit_tail(times, values):
    """(amplitude, time constant) of the exponential that best fits a response's tail.

    The constant is searched in log over TAIL_CONSTANTS, the amplitude solved by
    least squares at each constant, so the fit cannot wander off.
    """
    import scipy.optimize

    elapsed = np.asarray(times, dtype=float) - times[0]
    values = np.asarray(values, dtype=float)
    if elapsed.size < 3 or not np.all(np.isfinite(values)):
        raise SimulationError("the response's tail is too short or not finite")

    def solve(log_constant):
        shape = np.exp(-elapsed / np.exp(log_constant))
        amplitude = float(shape @ values / (shape @ shape))
        return float(np.sum((amplitude * shape - values) ** 2)), amplitude

    logs = np.log(TAIL_CONSTANTS)
    best = int(np.argmin([solve(value)[0] for value in logs]))
    low, high = logs[max(best - 1, 0)], logs[min(best + 1, logs.size - 1)]
    found = scipy.optimize.minimize_scalar(lambda value: solve(value)[0], bounds=(low, high),
                                           method="bounded", options={"xatol": 1e-6})
    return solve(found.x)[1], float(np.exp(found.x))


def tail_value(fit, start, moment):
    amplitude, constant = fit
    return amplitude * np.exp(-(np.asarray(moment) - start) / constant)


def pulses_from(times, waves, launches, vdd):
    """(bases, single-bit responses) of every code on a grid of UI/SAMPLES_PER_UI from
    each launch, where the driver's input crosses vdd/2.

    Each response is the victim's combiner less the quiet copy's, less the fitted
    tails of the bits before it, and carries its own fitted tail past MEASURED_UI.
    Each base is the quiet copy's level at the end of the code's slot.
    """
    victim = waves["v(cmbp)"] - waves["v(cmbn)"]
    quiet = waves["v(cmbp_q)"] - waves["v(cmbn_q)"]
    difference = victim - quiet
    step = UI / SAMPLES_PER_UI
    measured = np.arange(SAMPLES_PER_UI * MEASURED_UI + 1) * step
    full = np.arange(SAMPLES_PER_UI * SPAN_UI) * step
    fit_start = (MEASURED_UI - FIT_UI) * UI
    bases, responses, tails = [], [], []
    for launch in launches:
        start = crossing(times, waves["v(data)"], vdd / 2, launch - UI / 2)
        if abs(start - launch) > 100e-12:
            raise SimulationError(f"the bit launched at {launch:.4g} s crossed at {start:.4g} s")
        end = start + measured[-1] + 0.1e-9
        if end > times[-1]:
            raise SimulationError("the run ended before the last response did")
        response = np.interp(start + measured, times, difference)
        for earlier, fit in tails:
            response -= tail_value(fit, earlier + fit_start, start + measured)
        fitted = measured >= fit_start
        fit = fit_tail(measured[fitted], response[fitted])
        tails.append((start, fit))
        whole = np.where(full <= measured[-1], np.interp(full, measured, response),
                         tail_value(fit, fit_start, full))
        responses.append(whole)
        bases.append(float(np.interp(end, times, quiet)))
    return np.array(bases), np.array(responses)


# Slicer offset: two slicers take the levels OFFSET_LEVELS in turn, one per
# odd clock cycle. A slicer near balance leans toward its last decision, so each
# level follows a cycle of -25 mV for one slicer and of +25 mV for the other,
# and the offset is the mean of the two thresholds.
OFFSET_LEVELS = np.arange(-10e-3, 10.1e-3, 1e-3)
OFFSET_LEADS = {"low": -25e-3, "high": 25e-3}
OFFSET_FIRST = 2

# Sampling instants: slicers and flops, each with a step placed about one clock edge
# Steps are placed from STEP_EDGE, the source's clock edge, which the buffers
# delay by about 0.2 ns. The slicer takes its input later than the flop.
SLICER_STEPS = np.arange(60e-12, 361e-12, 25e-12)
FLOP_STEPS = np.arange(60e-12, 311e-12, 25e-12)
DETECTOR_STEPS = np.arange(60e-12, 311e-12, 25e-12)
STEP_EDGE = 1.5e-9
SAMPLER_STOP = 2.8e-9
COMMON_MODE = 0.85


def buffered_clock(name, wave, loads=1):
    """A signal from a source through 200 ohm and two inverters, the second sized for
    `loads` clock inputs of a slicer or flop, so its edges are like the lane's buffers'."""
    return [
        f"v{name}_source {name}_source 0 {wave}",
        f"r{name}_source {name}_source {name}_in 200",
        f"x{name}_p1 {name}_mid {name}_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m={max(1, loads // 4)}",
        f"x{name}_n1 {name}_mid {name}_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m={max(1, loads // 4)}",
        f"x{name}_p2 {name} {name}_mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m={loads}",
        f"x{name}_n2 {name} {name}_mid 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m={loads}",
    ]


def combiner_input(name, source):
    """A slicer input pair from a bench difference, through the combiner's 1.5 kohm and 10 fF a side."""
    return [
        f"b{name}_p {name}_sp 0 v={COMMON_MODE}+0.5*({source})",
        f"b{name}_n {name}_sn 0 v={COMMON_MODE}-0.5*({source})",
        f"xr{name}_p {name}_sp {name}_p 0 rppd w=1u l=5.8u b=0 m=1",
        f"xr{name}_n {name}_sn {name}_n 0 rppd w=1u l=5.8u b=0 m=1",
        f"xc{name}_p {name}_p 0 cparasitic C=10f",
        f"xc{name}_n {name}_n 0 cparasitic C=10f",
    ]


def offset_edge(index):
    """The source clock edge at which the slicers decide level `index`."""
    return 0.5e-9 + (OFFSET_FIRST + 2 * index + 1) * 1e-9


def offset_stop():
    return offset_edge(len(OFFSET_LEVELS) - 1) + 1.5e-9


def offset_deck(header, netlist):
    """Two slicers, after a low and a high lead, deciding every level in turn."""
    stop = offset_stop()
    clock, inverse = clock_wave(stop)
    lines = [
        "OTTRA model: slicer offset",
        *spice.header_lines(header, netlist),
        "",
        "vsupply vdd 0 {vdd}",
        "",
        "* clocks through the lane's buffers",
        *buffered_clock("ck", clock, 2),
        *buffered_clock("ckb", inverse, 2),
        "",
        "* each level half a period before its edge, a lead before each level",
    ]
    for lead, before in OFFSET_LEADS.items():
        points = [(0.0, before)]
        for index, level in enumerate(OFFSET_LEVELS):
            change = offset_edge(index) - 0.5e-9
            points += [(change - EDGE / 2, before), (change + EDGE / 2, level),
                       (change + 1e-9 - EDGE / 2, level), (change + 1e-9 + EDGE / 2, before)]
        lines += [
            f"v{lead} {lead} 0 {spice.pwl([(moment, f'{value:.4g}') for moment, value in points])}",
            *combiner_input(lead, f"v({lead})"),
            instance(f"x{lead}", "rx_slicer", netlist, {"ck": "ck", "ckb": "ckb", "vdd": "vdd", "vss": "0",
                                                        "inp": f"{lead}_p", "inn": f"{lead}_n", "q": f"{lead}_q"}),
            f"c{lead}_q {lead}_q 0 5f",
        ]
    vectors = ["v(ck)", *(f"v({lead}_q)" for lead in OFFSET_LEADS)]
    lines += [
        "",
        ".options klu",
        *spice.transient("2p", f"{stop:.4e}", "20p", "offset.txt", vectors),
    ]
    return "\n".join(lines) + "\n", vectors


def stepped_flops(netlist, name, clock, steps, rising):
    """A flop on `clock` for each step, its input stepping `steps` after the clock's edge."""
    start, end = ("0", "{vdd}") if rising else ("{vdd}", "0")
    lines = []
    for index, offset in enumerate(steps):
        moment = STEP_EDGE + offset
        lines += [
            *buffered_clock(f"{name}_d{index}", f"pwl(0 {start} {moment - EDGE / 2:.4e} {start} "
                                                f"{moment + EDGE / 2:.4e} {end})"),
            instance(f"x{name}{index}", "rx_dmx2", netlist,
                     {"d": f"{name}_d{index}", "ck": clock, "q0": f"{name}_q{index}", "q1": f"{name}_r{index}",
                      "vdd": "vdd", "vss": "0"}),
            f"c{name}_q{index} {name}_q{index} 0 5f",
            f"c{name}_r{index} {name}_r{index} 0 5f",
        ]
    return lines


def sampler_deck(header, netlist):
    """The instants at which the slicer and the flop take their inputs."""
    clock, inverse = clock_wave(SAMPLER_STOP)
    loads = len(SLICER_STEPS) + len(FLOP_STEPS)
    lines = [
        "OTTRA model: sampling instants of the slicer and the flop",
        *spice.header_lines(header, netlist),
        "",
        "vsupply vdd 0 {vdd}",
        "",
        "* clocks through buffers sized for their loads",
        *buffered_clock("ck", clock, loads),
        *buffered_clock("ckb", inverse, loads),
        *buffered_clock("ck_detector", clock, len(DETECTOR_STEPS)),
        "",
    ]
    slicer = {"ck": "ck", "ckb": "ckb", "vdd": "vdd", "vss": "0"}
    lines += ["", "* slicers, each with a step placed about the clock edge"]
    for index, offset in enumerate(SLICER_STEPS):
        moment = STEP_EDGE + offset
        lines += [
            f"vstep{index} step{index} 0 pwl(0 -25m {moment - EDGE / 2:.4e} -25m {moment + EDGE / 2:.4e} 25m)",
            *combiner_input(f"step{index}", f"v(step{index})"),
            instance(f"xslice{index}", "rx_slicer", netlist,
                     {**slicer, "inp": f"step{index}_p", "inn": f"step{index}_n", "q": f"slice_q{index}"}),
            f"cslice_q{index} slice_q{index} 0 5f",
        ]
    lines += ["", "* flops, each with a falling step placed about the clock edge"]
    lines += stepped_flops(netlist, "flop", "ck", FLOP_STEPS, rising=False)

    # The phase detector's flop takes CKEB as it rises, and a rising input is taken
    # up to 40 ps later than a falling one, so it gets its own rising steps.
    lines += ["", "* detector flops, each with a rising step placed about the clock edge"]
    lines += stepped_flops(netlist, "detector", "ck_detector", DETECTOR_STEPS, rising=True)
    vectors = ["v(ck)", "v(ck_detector)",
               *(f"v(step{index}_p,step{index}_n)" for index in range(len(SLICER_STEPS))),
               *(f"v(slice_q{index})" for index in range(len(SLICER_STEPS))),
               *(f"v(flop_d{index})" for index in range(len(FLOP_STEPS))),
               *(f"v(flop_q{index})" for index in range(len(FLOP_STEPS))),
               *(f"v(detector_d{index})" for index in range(len(DETECTOR_STEPS))),
               *(f"v(detector_q{index})" for index in range(len(DETECTOR_STEPS)))]
    lines += [
        "",
        ".options klu",
        *spice.transient("2p", f"{SAMPLER_STOP:.4e}", f"{LONGEST_STEP:.0e}", "sampler.txt", vectors),
    ]
    return "\n".join(lines) + "\n", vectors


def edges_after_marker(times, values, level, marker_window):
    """Rising edges of a clock from the long high pulse of the marker on, in order.

    The marker is the one high time of more than 1.2 ns inside `marker_window`.
    """
    rising = spice.crossings(times, values, level, +1)
    falling = spice.crossings(times, values, level, -1)
    low, high = marker_window
    for moment in rising[(rising > low) & (rising < high)]:
        after = falling[falling > moment]
        if after.size and after[0] - moment > 1.2e-9:
            return rising[rising >= moment]
    raise SimulationError("the clock's marker was not found")


def detector_delay(times, waves, vdd, name):
    """Delay from CKEB to the phase detector's input `name`, zero when they are one net."""
    if name == "v(ckeb)":
        return 0.0
    source = spice.crossings(times, waves["v(ckeb)"], vdd / 2, +1)
    target = spice.crossings(times, waves[name], vdd / 2, +1)
    delays = [float(target[target > edge][0] - edge) for edge in source[1:] if np.any(target > edge)]
    if not delays:
        raise SimulationError(f"{name} never followed CKEB")
    return float(np.median(delays))


def delays_from(times, waves, vdd):
    """Delay of each stage at each swept code: (clock arrival, rows of dsk, qd and replica
    less the detector's offset, and the stages that passed no edge). A stage that
    passed no edge at a code gets NaN there, and so does every later code, whose
    edges can no longer be counted from the marker."""
    pad = waves["v(pad_clk)"]
    settled = times > DELAY_SETTLE - 5e-9
    middle = 0.5 * (pad[settled].max() + pad[settled].min())
    launch = edges_after_marker(times, waves["v(clock_launch)"], vdd / 2, (MARKER - 0.3e-9, MARKER + 0.3e-9))
    stages = [("pad", pad, middle), ("cke", waves["v(cke)"], vdd / 2), ("ckd", waves["v(ckd)"], vdd / 2),
              ("replica", waves["v(replica)"], vdd / 2)]
    edges = {"launch": launch}
    previous = launch[0]
    for name, wave, level in stages:
        found = edges_after_marker(times, wave, level, (previous, previous + 4e-9))
        edges[name] = found
        previous = found[0]
    # Take the arrival from edges clear of the marker, whose long high and low shift the
    # pad's crossings of the first edges after it by their tail
    arrival = float(np.median(edges["pad"][ARRIVAL_EDGES] - edges["launch"][ARRIVAL_EDGES]))
    rows, lost = [], []
    for index, code in enumerate(DELAY_CODES):
        if lost:
            rows.append([np.nan] * 3)
            continue
        start = DELAY_SETTLE + (index - 1) * DELAY_WINDOW if index else MARKER - DELAY_GUARD
        end = DELAY_SETTLE + index * DELAY_WINDOW
        if index == len(DELAY_CODES) - 1:
            end = times[-1]
        row = []
        # each stage from the last edge that enters and leaves it inside the code's window
        for stage, (source, target) in enumerate((("pad", "cke"), ("cke", "ckd"), ("ckd", "replica"))):
            previous = rows[-1][stage] if rows else None
            found = stage_delay(edges[source], edges[target], start + DELAY_GUARD, end, previous)
            if found is None:
                lost.append(f"no clock edge went from {source} to {target} at code {code}")
                row.append(np.nan)
                continue
            row.append(found)
        # a swallowed pulse pairs every later edge with the wrong one, which shows as a
        # delay that jumps by a period or more, or falls, from one code to the next
        if rows and not lost:
            for stage, (before, after) in enumerate(zip(rows[-1], row)):
                if not -DELAY_FALL <= after - before <= DELAY_JUMP:
                    lost.append(f"stage {stage} went from {before * 1e12:.0f} to {after * 1e12:.0f} ps "
                                f"at code {code}, so a pulse was lost")
                    break
        rows.append([np.nan] * 3 if lost else row)
    return arrival, np.array(rows), lost


def stage_delay(sources, targets, start, end, previous=None):
    """Delay through a stage from the last source edge after `start` whose edge out lands
    before `end`. The first code pairs edges by count. Later codes pair each edge with the one
    out whose delay follows on from the previous code's, because a pulse swallowed while many
    units switch at once shifts the count but not the delay."""
    if previous is None:
        count = min(sources.size, targets.size)
        chosen = np.nonzero((sources[:count] > start) & (targets[:count] < end))[0]
        return None if chosen.size == 0 else float(targets[chosen[-1]] - sources[chosen[-1]])
    best = None
    for edge in sources[sources > start]:
        delays = targets[(targets > edge) & (targets < end)] - edge
        fits = delays[(delays >= previous - DELAY_FALL) & (delays <= previous + DELAY_JUMP)]
        if fits.size:
            best = float(fits.min())
    return best


def threshold_from_levels(times, waves, vdd, lead):
    """The level at which the slicer that followed `lead` turns from 0 to 1.

    Near balance the decisions may disagree over a level or two, so the
    threshold is taken where a clean step with as many 0 decisions would flip,
    and a wider disagreement fails.
    """
    rising = spice.crossings(times, waves["v(ck)"], vdd / 2, +1)
    decided = []
    for index in range(len(OFFSET_LEVELS)):
        source = offset_edge(index)
        clock = rising[(rising > source) & (rising < source + 0.5e-9)]
        if clock.size != 1:
            raise SimulationError(f"no buffered clock edge follows the source edge at {source:.3g} s")
        decided.append(np.interp(clock[0] + 0.95e-9, times, waves[f"v({lead}_q)"]) > vdd / 2)
    decided = np.array(decided)
    zeros = int(np.count_nonzero(~decided))
    if zeros in (0, decided.size):
        raise SimulationError(f"the slicer's threshold after a {lead} lead lies outside the levels swept")
    ones = np.nonzero(decided)[0]
    noughts = np.nonzero(~decided)[0]
    if noughts.max() - ones.min() > 2:
        raise SimulationError(f"the slicer's decisions disagree over more than two levels: {decided.astype(int)}")
    step = OFFSET_LEVELS[1] - OFFSET_LEVELS[0]
    return float(OFFSET_LEVELS[0] + (zeros - 0.5) * step)


def offset_from_levels(times, waves, vdd):
    """(offset, hysteresis): the mean of the thresholds after a low and a high lead, and
    how far the high lead's threshold lies below the low lead's."""
    low = threshold_from_levels(times, waves, vdd, "low")
    high = threshold_from_levels(times, waves, vdd, "high")
    return 0.5 * (low + high), low - high


def instant_from_steps(times, waves, vdd, inputs, outputs, level, direction, clock="v(ck)"):
    """Time from the rising crossing of `clock` to the moment the device takes its input,
    from the steps placed about the edge: the step where the decision flips."""
    rising = spice.crossings(times, waves[clock], vdd / 2, +1)
    clock = float(rising[np.argmin(np.abs(rising - STEP_EDGE))])
    read = clock + 0.95e-9
    points = []
    for name_in, name_out in zip(inputs, outputs):
        crossing_time = float(spice.crossings(times, waves[name_in], level, direction)[0])
        taken = np.interp(read, times, waves[name_out]) > vdd / 2
        points.append((crossing_time - clock, taken))
    flips = [0.5 * (early + late) for (early, first), (late, second) in zip(points[:-1], points[1:])
             if first != second]
    if len(flips) != 1:
        raise SimulationError(f"the decision flipped {len(flips)} times over the steps, where once "
                              "is expected; the sampling instant lies outside the sweep or is unstable")
    return flips[0]


RAIL_START = 10e-9
RAIL_BITS = 127


def rails_deck(header, netlist):
    """The bank's sixteen drivers in phase on PRBS7 through the package, with the victim's
    driver on the same rails holding 1 and 0 into its termination."""
    from ..prbs import prbs

    bits = prbs(7, RAIL_BITS, seed=0x5A)
    stop = RAIL_START + RAIL_BITS * UI + 1e-9
    lines = [
        "OTTRA model: the bank's supply noise at a quiet victim's pad",
        *spice.header_lines(header, netlist),
        f".include {spice.ROOT / 'bench' / 'package.spice'}",
        "",
        "* board supply into the bank's package rails, the receive rail held by the bench",
        "vboard board_vdd 0 {vdd}",
        "xpackage_vdd board_vdd vdd_die pkg_rail",
        "xpackage_vss 0 vss_die pkg_rail",
        "vterm vddt 0 {vdd}",
        "vhigh hi 0 {vdd}",
        "vlow lo 0 0",
        "",
        "* sixteen lanes in phase, each source 100 ohm with 30 ps edges",
        f"vdata data_source 0 {spice.bit_source(np.concatenate([[1] * 20, bits]), RAIL_START - 20 * UI, UI, EDGE, '{vdd}')}",
        "rdata data_source data 6.25",
        "* Every instance with m=16 stands for the bank's sixteen copies of that block.",
        instance("xbank_driver", "tx_sst", netlist, {"d": "data", "en": "hi", "pad": "bank_pad", "vdd": "vdd_die",
                                                     "vss": "vss_die"}) + " m=16",
        instance("xbank_decap", "decap", netlist, {"vdd": "vdd_die", "vss": "vss_die"}) + " m=16",
        "cbank_pad bank_pad 0 3.2p",
        "rbank_term bank_pad vddt 3.125",
        "",
        "* victim drivers holding 1 and 0 on the same rails",
    ]
    for level, name in (("hi", "one"), ("lo", "zero")):
        lines += [
            instance(f"xvictim_{name}", "tx_sst", netlist, {"d": level, "en": "hi", "pad": f"tx_{name}",
                                                            "vdd": "vdd_die", "vss": "vss_die"}),
            *dc_line(f"line_{name}", f"tx_{name}", f"pad_{name}"),
            instance(f"xterm_{name}", "rx_term", netlist, {"pad": f"pad_{name}", "tap": f"tap_{name}",
                                                           "vddt": "vddt", "vss": "0"}),
        ]
    lines += [
        "",
        *spice.transient("5p", f"{stop:.4e}", f"{LONGEST_STEP:.0e}", "rails.txt",
                         ["v(pad_one)", "v(pad_zero)", "v(vdd_die,vss_die)"]),
    ]
    return "\n".join(lines) + "\n"


RAIL_VECTORS = ["v(pad_one)", "v(pad_zero)", "v(vdd_die,vss_die)"]


def rail_noise_from(times, waves):
    """(rms noise at the quiet pad, the worse of 1 and 0; peak-to-peak rail droop), volts."""
    window = times > RAIL_START
    if window.sum() < 100:
        raise SimulationError("the rail run is too short")
    spreads = [float(np.std(waves[name][window])) for name in ("v(pad_one)", "v(pad_zero)")]
    rail = waves["v(vdd_die,vss_die)"][window]
    return max(spreads), float(rail.max() - rail.min())


@dataclasses.dataclass
class Characterisation:
    """The blocks' figures at one corner; volts and seconds."""

    corner: str
    vdd: float
    temp_c: float
    bases: np.ndarray
    pulses: np.ndarray
    pullup_ohm: float
    pulldown_ohm: float
    pad_swing: float
    clock_arrival: float
    delay_codes: list
    delays: np.ndarray
    delay_failures: list
    detector_delay: float
    flop_instant: float
    detector_instant: float
    slicer_instant: float
    slicer_offset: float
    slicer_hysteresis: float
    pad_noise: float
    rail_droop: float
    tempco_ppm_per_k: float
    cpu_seconds: dict

    @property
    def driver_ohm(self):
        return 0.5 * (self.pullup_ohm + self.pulldown_ohm)

    def dc_gain(self, code):
        """Combiner volts per volt of pad swing at low frequency, from the response's area."""
        return float(np.sum(self.pulses[code]) / SAMPLES_PER_UI / self.pad_swing)

    def save(self, path):
        record = {key: (value.tolist() if isinstance(value, np.ndarray) else value)
                  for key, value in dataclasses.asdict(self).items()}
        Path(path).write_text(json.dumps(record, indent=1))

    @classmethod
    def load(cls, path):
        record = json.loads(Path(path).read_text())
        for key in ("bases", "pulses", "delays"):
            record[key] = np.array(record[key])
        return cls(**record)


def characterise(folder, corner, vdd, temp_c, header, netlist, channel_spice, say=print):
    """Run every deck in `folder`, one after the other, and gather the figures."""
    folder = Path(folder)
    seconds = {}

    say(f"characterise: {corner}, the clock pad's mean and the driver's impedance")
    seconds["clock"] = spice.run(clock_deck(header, netlist), folder, "clock")
    times, waves = spice.read(folder / "clock.txt", CLOCK_VECTORS, last=CLOCK_STOP)
    pullup = vdd / 2 / float(np.median(waves["i(vforce_up)"][times > 1e-9]))
    pulldown = -vdd / 2 / float(np.median(waves["i(vforce_down)"][times > 1e-9]))
    if not (10 < pullup < 200 and 10 < pulldown < 200):
        raise SimulationError(f"driver impedance {pullup:.3g} and {pulldown:.3g} ohm is out of reason")
    clock_mean = clock_pad_mean(times, waves["v(pad_clk)"])
    say(f"characterise: driver {pullup:.1f} and {pulldown:.1f} ohm, clock pad mean {clock_mean * 1e3:.1f} mV, "
        f"{seconds['clock']:.0f} CPU s")

    say(f"characterise: equaliser codes 0 to {CODES - 1}")
    text, launches = eq_codes_deck(header, netlist, channel_spice, clock_mean)
    seconds["equaliser"] = spice.run(text, folder, "equaliser")
    times, waves = spice.read(folder / "pulses.txt", PULSE_VECTORS, last=SETTLE + CODES * SLOT)
    bases, pulses = pulses_from(times, waves, launches, vdd)
    idle = float(np.median(waves["v(pad_data)"][times < SETTLE]))
    swing = vdd - idle
    say(f"characterise: pad swing {swing * 1e3:.0f} mV, {seconds['equaliser']:.0f} CPU s")

    say("characterise: line delays against code")
    text = delay_deck(header, netlist, channel_spice, clock_mean)
    seconds["delays"] = spice.run(text, folder, "delays")
    detector = text.split("wrdata delays.txt ")[1].split()[len(DELAY_VECTORS)]
    times, waves = spice.read(folder / "delays.txt", DELAY_VECTORS + [detector], last=delay_stop())
    arrival, delays, lost = delays_from(times, waves, vdd)
    detector_lag = detector_delay(times, waves, vdd, detector)
    for message in lost:
        say(f"characterise: {message}")
    say(f"characterise: clock arrival {arrival * 1e12:.0f} ps, dsk " + ", ".join(
        f"{value * 1e12:.0f}" for value in delays[:, 0]) + f" ps at codes {DELAY_CODES}, detector input "
        f"{detector_lag * 1e12:.1f} ps after CKEB, {seconds['delays']:.0f} CPU s")

    say("characterise: slicer offset and sampling instants")
    text, vectors = offset_deck(header, netlist)
    seconds["offset"] = spice.run(text, folder, "offset")
    offset, hysteresis = offset_from_levels(*spice.read(folder / "offset.txt", vectors, last=offset_stop()), vdd)
    text, vectors = sampler_deck(header, netlist)
    seconds["sampler"] = spice.run(text, folder, "sampler")
    times, waves = spice.read(folder / "sampler.txt", vectors, last=SAMPLER_STOP)
    slicer_instant = instant_from_steps(
        times, waves, vdd, [f"v(step{index}_p,step{index}_n)" for index in range(len(SLICER_STEPS))],
        [f"v(slice_q{index})" for index in range(len(SLICER_STEPS))], 0.0, +1)
    flop_instant = instant_from_steps(
        times, waves, vdd, [f"v(flop_d{index})" for index in range(len(FLOP_STEPS))],
        [f"v(flop_q{index})" for index in range(len(FLOP_STEPS))], vdd / 2, -1)
    detector_instant = instant_from_steps(
        times, waves, vdd, [f"v(detector_d{index})" for index in range(len(DETECTOR_STEPS))],
        [f"v(detector_q{index})" for index in range(len(DETECTOR_STEPS))], vdd / 2, +1, "v(ck_detector)")
    say(f"characterise: slicer offset {offset * 1e3:.2f} mV, hysteresis {hysteresis * 1e3:.1f} mV, slicer takes its input "
        f"{slicer_instant * 1e12:.0f} ps and the flop {flop_instant * 1e12:.0f} ps (falling) and "
        f"{detector_instant * 1e12:.0f} ps (rising) after the clock, "
        f"{seconds['offset'] + seconds['sampler']:.0f} CPU s")

    say("characterise: temperature drift of a line")
    seconds["tempco"] = spice.run(tempco_deck(header, netlist, temp_c), folder, "tempco")
    low = line_delay(*spice.read(folder / "tempco_low.txt", ["v(ck)", "v(out)"], last=TEMPCO_STOP), vdd)
    high = line_delay(*spice.read(folder / "tempco_high.txt", ["v(ck)", "v(out)"], last=TEMPCO_STOP), vdd)
    tempco = (high / low - 1) / TEMPCO_STEP * 1e6
    say(f"characterise: line at code {TEMPCO_CODE} {low * 1e12:.1f} ps, {tempco:.0f} ppm/K, "
        f"{seconds['tempco']:.0f} CPU s")

    say("characterise: the bank's rail noise")
    seconds["rails"] = spice.run(rails_deck(header, netlist), folder, "rails")
    times, waves = spice.read(folder / "rails.txt", RAIL_VECTORS, last=RAIL_START + RAIL_BITS * UI + 1e-9)
    pad_noise, droop = rail_noise_from(times, waves)
    say(f"characterise: {pad_noise * 1e3:.2f} mV rms at a quiet pad, rail droop {droop * 1e3:.1f} mV, "
        f"{seconds['rails']:.0f} CPU s")

    return Characterisation(corner=corner, vdd=vdd, temp_c=temp_c, bases=bases, pulses=pulses,
                            pullup_ohm=pullup, pulldown_ohm=pulldown, pad_swing=swing,
                            clock_arrival=arrival, delay_codes=list(DELAY_CODES), delays=delays,
                            delay_failures=lost, detector_delay=detector_lag,
                            flop_instant=flop_instant, detector_instant=detector_instant,
                            slicer_instant=slicer_instant,
                            slicer_offset=offset, slicer_hysteresis=hysteresis, pad_noise=pad_noise,
                            rail_droop=droop,
                            tempco_ppm_per_k=tempco, cpu_seconds=seconds)


TEMPCO_STEP = 10.0
TEMPCO_CODE = 64
TEMPCO_STOP = 4e-9


def tempco_deck(header, netlist, temp_c):
    """A line at mid code with its buffer, run at the corner and TEMPCO_STEP kelvin above it."""
    clock, _ = clock_wave(TEMPCO_STOP)
    codes = " ".join(spice.thermometer(TEMPCO_CODE, 128))
    lines = [
        "OTTRA model: temperature drift of a line's delay",
        *spice.header_lines(header, netlist, ["rx_dly"]),
        "",
        "vsupply vdd 0 {vdd}",
        "vcore vdd_core 0 {vdd}",
        "vhigh hi 0 {vdd}",
        "vlow lo 0 0",
        *buffered_clock("ck", clock),
        f"xline ck line {codes} vdd_core 0 rx_dly",
        instance("xbuffer", "rx_ckbuf", netlist, {"in": "line", "ck": "out", "ckb": "outb", "vdd": "vdd", "vss": "0"}),
        "cout out 0 20f",
        "coutb outb 0 20f",
        "",
        ".options klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran 2p {TEMPCO_STOP:.3g} 0 10p",
        "linearize",
        "wrdata tempco_low.txt v(ck) v(out)",
        f"option temp={temp_c + TEMPCO_STEP:g}",
        f"tran 2p {TEMPCO_STOP:.3g} 0 10p",
        "linearize",
        "wrdata tempco_high.txt v(ck) v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def line_delay(times, waves, vdd):
    """Delay of the line and buffer from the clock's last rising edge that has come out.

    The clock starts low, so its n-th rising edge makes the output's n-th, even
    when the delay is longer than a period.
    """
    clock = spice.crossings(times, waves["v(ck)"], vdd / 2, +1)
    out = spice.crossings(times, waves["v(out)"], vdd / 2, +1)
    if waves["v(out)"][0] > vdd / 2 or out.size < 1:
        raise SimulationError("the line's output did not start low and rise")
    count = min(clock.size, out.size)
    return float(out[count - 1] - clock[count - 1])
