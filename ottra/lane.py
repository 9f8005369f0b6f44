"""Transistor lane bench"""

import dataclasses
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import channel, measure
from .prbs import prbs

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
WORD = 8
LEVELS = ["tx_ser8", "tx_lane", "rx_dly", "rx_dmx4", "rx_lane"]
CODES = ROOT / "bench" / "lane_codes.toml"
STEP = 4e-12
LONGEST_STEP = 10e-12

# The lane powers up from zero rather than from an operating point, which ngspice
# could not find at the slow corner among the latches and dividers.
RAMP = "pwl(0 0 0.2n 0 2.2n {vdd})"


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
    margin_bits: int = 24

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


def pwl(times_values):
    return "pwl(" + " ".join(f"{time:.4e} {value}" for time, value in times_values) + ")"


def bit_wave(bits, start, period, edge, high, low="0"):
    """PWL points of a bit stream: levels held for a period, with linear edges of `edge`."""
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            moment = start + index * period
            points.append((moment - edge / 2, high if bits[index - 1] else low))
            points.append((moment + edge / 2, high if bits[index] else low))
    return pwl(points)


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


def deck(plan, header, netlist):
    sent = prbs(7, plan.words * WORD, plan.victim_seed)
    codes = plan.codes
    lines = [
        f"* OTTRA lane at {plan.corner}",
        f".include {header}",
        f".include {netlist}",
        *(f".include {ROOT / 'spice' / (level + '.spice')}" for level in LEVELS),
        f".include {ROOT / 'build' / 'channel' / 'channel.spice'}",
        f".include {ROOT / 'bench' / 'package.spice'}",
        "",
        "* board supplies and package, ramped up from zero",
        f"vtx_board vddtx_board 0 {RAMP}",
        "xpkg_txvdd vddtx_board vddtx pkg_rail",
        "xpkg_txvss 0 vsstx pkg_rail",
        f"vrx_board vddrx 0 {RAMP}",
        f"vt_board vddt_board 0 {RAMP}",
        "xpkg_vddt vddt_board vddt pkg_rail",
        "",
        "* victim lane ammeters",
        "vm_tx vddtx vddtx_lane 0",
        "vm_txvss vsstx_lane vsstx 0",
        "vm_rx vddrx vddrx_lane 0",
        "vm_vddt vddt vddt_lane 0",
        "",
        "* bank decoupling of the other sixteen lanes, both dies",
        *(f"xdecap_tx{index} vddtx vsstx decap" for index in range(16)),
        *(f"xdecap_rx{index} vddt 0 decap" for index in range(17)),
        "",
        "* static levels",
        f"vhi hi 0 {RAMP}",
        "vlo lo 0 0",
        f"ven en_src 0 {RAMP}",
        "ren en_src en 1k",
        f"vrst rstb_src 0 pwl(0 0 10n 0 {10e-9 + plan.edge:.4e} {{vdd}})",
        "rrst rstb_src rstb 1k",
        f"iref vddrx iref {codes['iref_ua']}u",
        "",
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
    lines += [
        "",
        "* victim transmitter",
        f"xtx {data_inputs} ck250 ck250b ck500 ck500b ck1g ck1gb hi tx_data tx_clk vddtx_lane vsstx_lane tx_lane",
        "",
        "* channels: data and clock lines, each between two switching neighbours",
        "xch_data agg_a1 tx_data agg_b1 far_a1 pad_data far_b1 0 channel3",
        "xch_clk agg_a2 tx_clk agg_b2 far_a2 pad_clk far_b2 0 channel3",
    ]
    for index, node in enumerate(["far_a1", "far_b1", "far_a2", "far_b2"]):
        lines.append(f"rterm_n{index} {node} vddt 50")
    neighbours = ["agg_a1", "agg_b1", "agg_a2", "agg_b2"]
    lines.append("")
    lines.append("* bank drivers: four neighbours and twelve lanes on the shared rails, PRBS15")
    for index in range(16):
        bits = prbs(15, plan.words * WORD + 40, seed=0x1234 + 977 * index)[17 * index % 40:][:plan.words * WORD]
        if index < 4:
            lines.append(aggressor(f"n{index}", neighbours[index], bits, plan))
        else:
            lines.append(aggressor(f"o{index}", f"pad_o{index}", bits, plan))
            lines.append(f"rterm_o{index} pad_o{index} vddt 50")
    rx_codes = " ".join([thermometer("eq", codes["eq"], 15),
                         thermometer("dsk", codes["dsk"], 128), thermometer("qd", codes["qd"], 128)])
    rx_out = " ".join([*(f"rxd{bit}" for bit in range(WORD)), *(f"rxe{bit}" for bit in range(WORD))])
    lines += [
        "",
        "* victim receiver",
        f"xrx pad_data pad_clk {rx_codes} en rstb iref {rx_out} pd pairing rxclk vddrx_lane vddt_lane 0 rx_lane",
        *(f"cload_{name} {name} 0 5f" for name in rx_out.split() + ["pd", "pairing", "rxclk"]),
        "",
        f".tran {STEP:.3e} {plan.stop:.4e} 0 {LONGEST_STEP:.3e} uic",
        ".control",
        "set num_threads=1",
        "run",
        "linearize",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata lane.txt " + " ".join(VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", sent


VECTORS = [
    "v(xrx.cmbp)", "v(xrx.cmbn)", "v(xrx.vref)", "v(pad_clk)", "v(pad_data)", "v(rxclk)", "v(pd)", "v(pairing)",
    "v(xrx.ckd)", "v(xrx.cke)",
    *(f"v(rxd{bit})" for bit in range(WORD)), *(f"v(rxe{bit})" for bit in range(WORD)),
    "i(vm_tx)", "v(vddtx_lane,vsstx_lane)", "i(vm_rx)", "v(vddrx_lane)", "i(vm_vddt)", "v(vddt_lane)",
]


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
    """The demultiplexed bits as two half-rate streams, read at each rxclk rising edge plus half a period."""
    edges = measure.rising_crossings(waves["time"], waves["v(rxclk)"], vdd / 2)
    edges = edges[(edges >= first) & (edges + 2.5e-9 <= last)]
    if edges.size < 4:
        raise measure.MeasurementError(f"rxclk rose {edges.size} times in the compared window")
    moments = edges + 2e-9
    streams = []
    for phase in (0, 1):
        bits = [measure.sample(waves["time"], waves[f"v(rxd{phase + 2 * slot})"], moments) > vdd / 2
                for slot in range(4)]
        streams.append(np.stack(bits, axis=1).ravel().astype(np.int8))
    return streams, edges


def figures(plan, waves, sent):
    time = waves["time"]
    if time[-1] < plan.stop * 0.999:
        raise measure.MeasurementError(f"the run ended at {time[-1]:.3e} s, before {plan.stop:.3e} s")
    first = plan.compare_start
    streams, edges = sampled_streams(waves, plan.vdd, first, time[-1])
    compared = measure.frame(streams, sent, range(0, 127 + 40))
    start, stop = edges[0], edges[-1]
    bits = compared.bits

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
    vref_error = measure.sample(time, waves["v(xrx.vref)"], [first])[0] - clock_mean
    return {
        "errors": compared.errors,
        "bits": bits,
        "energy_pj_per_bit": joules / ((stop - start) / UI) * 1e12,
        "eye_height_mv": found.height * 1e3,
        "eye_width_ui": found.width_ui,
        "eye_phase_ui": found.phase_ui,
        "vref_error_mv": vref_error * 1e3,
        "latency_ui": compared.offset,
        "ckd_from_eye_centre_ui": phase,
        "dll_pd_high_fraction": float(np.mean(waves["v(pd)"][time > first] > plan.vdd / 2)),
    }


def corner_codes(corner):
    table = tomllib.loads(CODES.read_text())
    if corner not in table:
        raise SystemExit(f"{CODES.name} has no codes for the {corner} corner")
    return table[corner]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    cost_only = "--cost" in sys.argv
    plan = Plan(corner, float(os.environ["SIGNOFF_VDD"]), 0 if cost_only else 140, 20 if cost_only else 136,
                corner_codes(corner), margin_bits=4 if cost_only else 24)
    print(f"lane: {corner}, {plan.startup_bits} start-up bits, {plan.compared_bits} compared, codes {plan.codes}", flush=True)
    text, sent = deck(plan, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    (folder / "lane.sp").write_text(text)

    print("lane: running ngspice", flush=True)
    with open(folder / "lane.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    usage = os.times()
    seconds = usage.children_user + usage.children_system
    log_text = (folder / "lane.log").read_text(errors="replace")
    trouble = [line for line in log_text.splitlines() if line.lower().startswith(("error", "fatal")) or "aborted" in line
               or "Timestep too small" in line]
    if done.returncode != 0 or trouble:
        print(f"lane: ngspice failed (exit {done.returncode}): {trouble[:3]}; see lane.log", flush=True)
        return 1

    simulated = plan.stop / UI
    if cost_only:
        print(f"simulated_bits = {simulated:.0f}")
        print(f"cpu_seconds_per_bit = {seconds / simulated:.4g}")
        return 0
    waves = read_waves(folder / "lane.txt", VECTORS)
    results = figures(plan, waves, sent)
    results["cpu_seconds_per_bit"] = seconds / simulated
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
