"""Characterisation measurement tests on synthetic waves"""

import numpy as np
import pytest

from ottra.model import characterise, spice
from ottra.model.spice import SimulationError

VDD = 1.2
STEP = 2.5e-12


def square(times, period, first_rise, high=VDD, width=None, skip=()):
    """A clock rising at first_rise + n*period, high for `width`, with some rising edges left out."""
    width = period / 2 if width is None else width
    phase = times - first_rise
    cycle = np.floor(phase / period)
    wave = np.where((phase >= 0) & (np.mod(phase, period) < width), high, 0.0)
    for index in skip:
        wave[(cycle == index) & (np.mod(phase, period) < width)] = 0.0
    return wave


def test_ports_join_continuation_lines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cell a b t[1] t[0]\n+ vdd vss\n* cell\nm1 a b vss vss n w=1u\n.ends\n")
    assert spice.ports(netlist, "cell") == ["a", "b", "t[1]", "t[0]", "vdd", "vss"]
    nets = {"a": "in", "b": "out", "t[1]": "c1", "t[0]": "c0", "vdd": "vdd", "vss": "0", "iref": "spare"}
    assert spice.instance("x1", "cell", netlist, nets) == "x1 in out c1 c0 vdd 0 cell"


def test_a_new_port_fails_loudly(tmp_path):
    print("spice: a port with no net fails instead of floating")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cell a b iref vdd vss\n.ends\n")
    with pytest.raises(SimulationError, match="iref"):
        spice.instance("x1", "cell", netlist, {"a": "in", "b": "out", "vdd": "vdd", "vss": "0"})
    with pytest.raises(SimulationError):
        spice.ports(netlist, "other")


def test_copy_instances_renames_inner_nets(tmp_path):
    level = tmp_path / "level.spice"
    level.write_text(".subckt top p q vdd\nxa p inner vdd cella\nxb inner q vdd cellb\n"
                     "xc q vdd cellc\n.ends top\n")
    lines = spice.copy_instances(level, "top", ["cella", "cellb"], {"p": "pin", "q": "qout", "vdd": "vdd"}, "_k")
    assert lines == ["xa_k pin inner_k vdd cella", "xb_k inner_k qout vdd cellb"]
    with pytest.raises(SimulationError):
        spice.copy_instances(level, "top", ["celld"], {"p": "pin", "q": "qout", "vdd": "vdd"}, "")
    with pytest.raises(SimulationError):
        spice.copy_instances(level, "top", ["cella"], {"p": "pin"}, "")


def test_copy_instances_keeps_parameters(tmp_path):
    print("spice: a copied instance keeps its parameters")
    level = tmp_path / "level.spice"
    level.write_text(".subckt top p vss\nxwire p vss cparasitic C=10f\nxa p inner vss cella\n.ends top\n")
    lines = spice.copy_instances(level, "top", ["cparasitic"], {"p": "pin", "vss": "0"}, "_k")
    assert lines == ["xwire_k pin 0 cparasitic C=10f"]


def test_clock_wave_marker_holds_one_long_high():
    wave, inverse = characterise.clock_wave(6e-9, marker=2.5e-9)
    values = [float(word) for word in wave[4:-1].replace("{vdd}", "1").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rising = times[1:][(levels[1:] == 1) & (levels[:-1] == 0)]
    falling = times[1:][(levels[1:] == 0) & (levels[:-1] == 1)]
    highs = [after - rise for rise in rising for after in falling[falling > rise][:1]]
    assert sum(high > 1.2e-9 for high in highs) == 1
    assert "{vdd}" in inverse


def test_clock_wave_marker_keeps_the_mean():
    """Without a marker the wave is high for 8 ns in its first 16.5 ns. The marker at 13.5 ns
    holds it high to 15 ns and low from 12 to 13.5 ns, and the start is low from 1 to 2.5 ns
    against the driver's half period of high from the operating point, which leaves 7.5 ns."""
    print("characterise: the delay sweep's marker leaves the clock's mean alone")
    wave, _ = characterise.clock_wave(20e-9, marker=13.5e-9)
    values = [float(word) for word in wave[4:-1].replace("{vdd}", "1").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    grid = np.arange(0, 16.5e-9, 1e-12)
    high = np.interp(grid, times, levels)
    assert np.sum(high) * 1e-12 == pytest.approx(7.5e-9, abs=0.02e-9)
    assert np.interp(14.8e-9, times, levels) == 1 and np.interp(12.8e-9, times, levels) == 0
    assert np.interp(1.8e-9, times, levels) == 0 and np.interp(3.8e-9, times, levels) == 1


def synthetic_pulses():
    """A run with a known response for each code, launched in its slot, on a quiet base."""
    times = np.arange(0, characterise.SETTLE + characterise.CODES * characterise.SLOT, STEP)
    launches = [characterise.SETTLE + code * characterise.SLOT + characterise.LAUNCH
                for code in range(characterise.CODES)]
    data = np.zeros_like(times)
    victim = np.full_like(times, -0.2)
    for code, launch in enumerate(launches):
        rise = np.clip((times - launch) / 30e-12 + 0.5, 0, 1)
        fall = np.clip((times - launch - characterise.UI) / 30e-12 + 0.5, 0, 1)
        data += VDD * (rise - fall)
        age = times - launch - 300e-12
        shape = (0.1 + 0.01 * code) * np.exp(-((age / 150e-12) ** 2)) + 0.004 * np.exp(-np.clip(age, 0, None) / 2e-9) * (age > 0)
        victim += shape
    waves = {"v(cmbp)": victim / 2, "v(cmbn)": -victim / 2, "v(cmbp_q)": np.full_like(times, -0.1),
             "v(cmbn_q)": np.full_like(times, 0.1), "v(data)": data}
    return times, waves, launches


def test_pulses_recover_each_code_and_its_tail():
    print("characterise: responses of a synthetic run, tails of earlier bits removed")
    times, waves, launches = synthetic_pulses()
    bases, pulses = characterise.pulses_from(times, waves, launches, VDD)
    grid = np.arange(pulses.shape[1]) * characterise.UI / characterise.SAMPLES_PER_UI
    for code in (0, 7, 15):
        age = grid - 300e-12
        expected = (0.1 + 0.01 * code) * np.exp(-((age / 150e-12) ** 2)) + 0.004 * np.exp(-np.clip(age, 0, None) / 2e-9) * (age > 0)
        assert pulses[code] == pytest.approx(expected, abs=2e-4)
    assert bases == pytest.approx(np.full(16, -0.2))


def test_pulses_refuse_a_launch_out_of_place():
    times, waves, launches = synthetic_pulses()
    shifted = [launch + 300e-12 for launch in launches]
    with pytest.raises(SimulationError):
        characterise.pulses_from(times, waves, shifted, VDD)


def synthetic_delays(stages):
    """Clocks through three stages whose delays step at each code window."""
    stop = characterise.DELAY_SETTLE + (len(characterise.DELAY_CODES) - 1) * characterise.DELAY_WINDOW \
        + characterise.DELAY_TAIL
    times = np.arange(0, stop, STEP)
    marker_cycle = int(round((characterise.MARKER - 0.6e-9) / 1e-9))
    launch = square(times, 1e-9, 0.6e-9)
    launch[(times >= characterise.MARKER + 0.1e-9) & (times < characterise.MARKER + 1.6e-9)] = VDD
    waves = {"v(clock_launch)": launch}
    edges = 0.6e-9 + 1e-9 * np.arange(int(stop / 1e-9) + 2)
    edges = np.delete(edges, marker_cycle + 1)

    def window_code(moment):
        index = int(np.floor((moment - characterise.DELAY_SETTLE) / characterise.DELAY_WINDOW)) + 1
        return min(max(index, 0), len(characterise.DELAY_CODES) - 1)

    previous = edges + 0.5e-9
    for name, delays in zip(["v(pad_clk)", "v(cke)", "v(ckd)", "v(replica)"], stages):
        arrived = np.array([moment + delays[window_code(moment)] for moment in previous])
        wave = np.zeros_like(times)
        for index, rise in enumerate(arrived):
            following = previous[index + 1] + delays[window_code(previous[index + 1])] if index + 1 < len(arrived) else np.inf
            high = 1.5e-9 if index == marker_cycle else 0.5e-9
            wave[(times >= rise) & (times < min(rise + high, following))] = 0.9 if name == "v(pad_clk)" else VDD
        waves[name] = wave + (0.3 if name == "v(pad_clk)" else 0.0)
        previous = arrived
    return times, waves


def test_delays_follow_each_stage_past_a_period():
    print("characterise: stage delays past a period, found through the marker")
    stages = [(0.49e-9, 0.49e-9, 0.49e-9), (1.1e-9, 1.6e-9, 2.1e-9), (0.75e-9, 1.3e-9, 1.85e-9),
              (0.72e-9, 1.25e-9, 1.8e-9)]
    times, waves = synthetic_delays(stages)
    arrival, rows, lost = characterise.delays_from(times, waves, VDD)
    assert lost == []
    assert arrival == pytest.approx(0.49e-9 + 0.5e-9 - 0.5e-9 + 0.0, abs=5e-12) or arrival == pytest.approx(0.99e-9, abs=5e-12)
    assert rows[:, 0] == pytest.approx([1.1e-9, 1.6e-9, 2.1e-9], abs=3e-12)
    assert rows[:, 1] == pytest.approx([0.75e-9, 1.3e-9, 1.85e-9], abs=3e-12)
    assert rows[:, 2] == pytest.approx([0.72e-9, 1.25e-9, 1.8e-9], abs=3e-12)


def test_a_lost_edge_empties_that_code_and_the_later_ones():
    stages = [(0.49e-9, 0.49e-9, 0.49e-9), (1.1e-9, 1.6e-9, 2.1e-9), (0.75e-9, 1.3e-9, 1.85e-9),
              (0.72e-9, 1.25e-9, 1.8e-9)]
    times, waves = synthetic_delays(stages)
    silent = times > characterise.DELAY_SETTLE + characterise.DELAY_WINDOW
    waves["v(cke)"] = np.where(silent, 0.0, waves["v(cke)"])
    arrival, rows, lost = characterise.delays_from(times, waves, VDD)
    assert np.isfinite(rows[:2]).all()
    assert np.isnan(rows[2]).all()
    assert lost and "code 128" in lost[0]


def test_a_swallowed_pulse_keeps_the_delay():
    stages = [(0.49e-9, 0.49e-9, 0.49e-9), (1.1e-9, 1.6e-9, 2.1e-9), (0.75e-9, 1.3e-9, 1.85e-9),
              (0.72e-9, 1.25e-9, 1.8e-9)]
    times, waves = synthetic_delays(stages)
    rising = spice.crossings(times, waves["v(cke)"], VDD / 2, +1)
    late = rising[rising > characterise.DELAY_SETTLE + characterise.DELAY_WINDOW + 1e-9][0]
    waves["v(cke)"] = np.where((times > late - 0.1e-9) & (times < late + 0.8e-9), 0.0, waves["v(cke)"])
    _, rows, lost = characterise.delays_from(times, waves, VDD)
    assert not lost
    assert rows[2, 0] == pytest.approx(2.1e-9, abs=5e-12)
    assert rows[2, 1] == pytest.approx(1.85e-9, abs=5e-12)


def test_stage_delay_follows_on_from_the_previous_code():
    sources = np.arange(10) * 1e-9
    targets = np.delete(sources + 2.3e-9, 4)
    assert characterise.stage_delay(sources, targets, 0.0, 20e-9) is not None
    assert characterise.stage_delay(sources, targets, 0.0, 20e-9, previous=1.5e-9) == pytest.approx(2.3e-9)
    assert characterise.stage_delay(sources, targets, 0.0, 20e-9, previous=0.2e-9) == pytest.approx(0.3e-9)
    assert characterise.stage_delay(sources, targets, 3e-9, 6e-9, previous=5e-9) is None


def test_delays_fail_without_the_marker():
    times = np.arange(0, 30e-9, STEP)
    clock = square(times, 1e-9, 0.6e-9)
    waves = {name: clock for name in characterise.DELAY_VECTORS}
    with pytest.raises(SimulationError):
        characterise.delays_from(times, waves, VDD)


def levels_waves(low_flip, high_flip):
    """Two slicers' outputs that read 1 for the levels from the given index up."""
    count = len(characterise.OFFSET_LEVELS)
    times = np.arange(0, characterise.offset_edge(count - 1) + 1.5e-9, STEP)
    waves = {"v(ck)": square(times, 1e-9, 0.7e-9)}
    for lead, flip in (("low", low_flip), ("high", high_flip)):
        output = np.zeros_like(times)
        for index in range(count):
            edge = characterise.offset_edge(index) + 0.2e-9
            held = (times >= edge + 0.5e-9) & (times < edge + 1.5e-9)
            output[held] = VDD if index >= flip else 0.0
        waves[f"v({lead}_q)"] = output
    return times, waves


def test_offset_is_the_mean_of_both_thresholds_and_hysteresis_their_gap():
    print("characterise: offset midway between the thresholds after a low and a high lead")
    levels = characterise.OFFSET_LEVELS
    offset, hysteresis = characterise.offset_from_levels(*levels_waves(14, 7), VDD)
    low = 0.5 * (levels[13] + levels[14])
    high = 0.5 * (levels[6] + levels[7])
    assert offset == pytest.approx(0.5 * (low + high))
    assert hysteresis == pytest.approx(low - high)
    swapped, reverse = characterise.offset_from_levels(*levels_waves(7, 14), VDD)
    assert swapped == pytest.approx(offset)
    assert reverse == pytest.approx(-hysteresis)
    assert characterise.offset_from_levels(*levels_waves(5, 5), VDD)[0] < offset


def test_offset_outside_the_sweep_or_scattered_fails():
    for flips in ((0, 4), (4, len(characterise.OFFSET_LEVELS))):
        with pytest.raises(SimulationError):
            characterise.offset_from_levels(*levels_waves(*flips), VDD)
    times, waves = levels_waves(10, 10)
    edge = characterise.offset_edge(2) + 0.2e-9
    waves["v(low_q)"][(times >= edge + 0.5e-9) & (times < edge + 1.5e-9)] = VDD
    with pytest.raises(SimulationError):
        characterise.offset_from_levels(times, waves, VDD)


def test_sampling_instant_is_where_the_decision_flips():
    print("characterise: sampling instant from steps about the clock edge")
    times = np.arange(0, characterise.SAMPLER_STOP, STEP)
    edge = 1.7e-9
    waves = {"v(ck)": square(times, 1e-9, edge - 1e-9)}
    steps = edge + np.arange(-60e-12, 61e-12, 20e-12)
    instant = 25e-12
    names_in, names_out = [], []
    for index, moment in enumerate(steps):
        waves[f"in{index}"] = np.where(times < moment, -0.025, 0.025)
        waves[f"out{index}"] = np.full_like(times, VDD if moment - edge < instant else 0.0)
        names_in.append(f"in{index}")
        names_out.append(f"out{index}")
    found = characterise.instant_from_steps(times, waves, VDD, names_in, names_out, 0.0, +1)
    assert found == pytest.approx(30e-12, abs=1e-12)
    late = {**waves, **{name: np.full_like(times, VDD) for name in names_out}}
    with pytest.raises(SimulationError):
        characterise.instant_from_steps(times, late, VDD, names_in, names_out, 0.0, +1)


def test_rising_and_falling_instants_follow_their_own_clock():
    """Flops that take a falling input 20 ps and a rising one 65 ps after their clock, the
    rising set on a clock 30 ps later than the other; each instant is found against its own
    clock, whichever set comes first."""
    print("characterise: the detector's rising instant against its own clock")
    times = np.arange(0, characterise.SAMPLER_STOP, STEP)
    edge = 1.7e-9
    waves = {"v(ck)": square(times, 1e-9, edge - 1e-9), "v(ck_detector)": square(times, 1e-9, edge + 30e-12 - 1e-9)}
    sets = {"fall": (edge, 20e-12, -1), "rise": (edge + 30e-12, 65e-12, +1)}
    names = {}
    for name, (clock, instant, direction) in sets.items():
        names[name] = ([], [])
        for index, moment in enumerate(clock + np.arange(-40e-12, 141e-12, 20e-12)):
            before, after = (VDD, 0.0) if direction < 0 else (0.0, VDD)
            waves[f"{name}_d{index}"] = np.where(times < moment, before, after)
            taken = before if moment - clock > instant else after
            waves[f"{name}_q{index}"] = np.full_like(times, taken)
            names[name][0].append(f"{name}_d{index}")
            names[name][1].append(f"{name}_q{index}")
    falling = characterise.instant_from_steps(times, waves, VDD, *names["fall"], VDD / 2, -1)
    rising = characterise.instant_from_steps(times, waves, VDD, *names["rise"], VDD / 2, +1, "v(ck_detector)")
    assert falling == pytest.approx(30e-12, abs=1e-12)
    assert rising == pytest.approx(70e-12, abs=2.5e-12)
    with pytest.raises(KeyError):
        characterise.instant_from_steps(times, waves, VDD, *names["rise"], VDD / 2, +1, "v(ck_missing)")


def test_slicers_on_the_combiner_are_half_evaluating_half_reset(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rx_slicer inp inn ck ckb q vdd vss\n.ends\n")
    level = tmp_path / "rx_lane.spice"
    slicers = ["xs0 cmbp cmbn ckd ckdb s0 vdd_rx vss rx_slicer", "xs1 cmbp cmbn ckdb ckd s1 vdd_rx vss rx_slicer",
               "xs2 cmbp cmbn cke ckeb s2 vdd_rx vss rx_slicer", "xs3 cmbp cmbn ckeb cke s3 vdd_rx vss rx_slicer",
               "xdummy vss vss replica replicab d0 vdd_rx vss rx_slicer"]
    wires = ["xwire_p cmbp vss cparasitic C=10f", "xwire_n cmbn vss cparasitic C=12f"]
    level.write_text(".subckt rx_lane vdd_rx vss\n" + "\n".join(wires + slicers) + "\n.ends rx_lane\n")
    monkeypatch.setattr(characterise, "LANE_LEVEL", level)
    lines = characterise.combiner_slicers(netlist, "_q")
    assert lines[:2] == ["xwire_p_q cmbp_q 0 cparasitic C=10f", "xwire_n_q cmbn_q 0 cparasitic C=12f"]
    assert lines[2] == "xslice_evaluate_q cmbp_q cmbn_q slice_ck slice_ckb slice_evaluate_q vdd 0 rx_slicer m=2"
    assert lines[4] == "xslice_reset_q cmbp_q cmbn_q lo hi slice_reset_q vdd 0 rx_slicer m=2"
    level.write_text(".subckt rx_lane vdd_rx vss\n" + "\n".join(wires + slicers[:3]) + "\n.ends rx_lane\n")
    with pytest.raises(SimulationError, match="even"):
        characterise.combiner_slicers(netlist, "")
    level.write_text(".subckt rx_lane vdd_rx vss\n" + "\n".join(wires[:1] + slicers) + "\n.ends rx_lane\n")
    with pytest.raises(SimulationError, match="wire"):
        characterise.combiner_slicers(netlist, "")


def test_clock_pad_mean_takes_the_last_span_only():
    print("characterise: the clock pad's mean over the run's last 10 ns")
    times = np.arange(0, 20e-9, STEP)
    pad = square(times, 1e-9, 0.5e-9, high=0.6) + 0.6
    pad[times < 10e-9] = 1.2
    assert characterise.clock_pad_mean(times, pad) == pytest.approx(0.9, abs=2e-3)
    narrow = square(times, 1e-9, 0.5e-9, high=0.6, width=0.25e-9) + 0.6
    assert characterise.clock_pad_mean(times, narrow) == pytest.approx(0.75, abs=2e-3)


def failing_run(messages):
    """A stand-in for spice.run_once that fails with the given messages in turn and then
    passes, recording every deck it was given."""
    decks = []

    def run_once(deck, folder, name):
        decks.append(deck)
        if len(decks) <= len(messages):
            error = SimulationError(messages[len(decks) - 1])
            error.seconds = 1.0
            raise error
        return 2.0
    return run_once, decks


def test_run_drops_source_stepping_then_klu_when_the_operating_point_fails(monkeypatch):
    print("spice: an operating point that was not found is tried again without each shortcut")
    deck = f"title\n.options klu\n{spice.SOURCE_STEPPING}\n.tran 1p 1n\n.end\n"
    run_once, decks = failing_run(["The operating point could not be simulated"] * 2)
    monkeypatch.setattr(spice, "run_once", run_once)
    assert spice.run(deck, ".", "deck") == pytest.approx(4.0)
    assert spice.SOURCE_STEPPING in decks[0] and ".options klu" in decks[0]
    assert spice.SOURCE_STEPPING not in decks[1] and ".options klu" in decks[1]
    assert ".options klu" not in decks[2] and len(decks) == 3


def test_run_passes_other_failures_through_at_once(monkeypatch):
    deck = f"title\n.options klu\n{spice.SOURCE_STEPPING}\n.end\n"
    run_once, decks = failing_run(["Timestep too small"])
    monkeypatch.setattr(spice, "run_once", run_once)
    with pytest.raises(SimulationError, match="Timestep"):
        spice.run(deck, ".", "deck")
    assert len(decks) == 1
    run_once, decks = failing_run(["operating point"] * 3)
    monkeypatch.setattr(spice, "run_once", run_once)
    with pytest.raises(SimulationError):
        spice.run(deck, ".", "deck")
    assert len(decks) == 3


def test_rail_noise_is_the_worse_pad():
    times = np.arange(0, 80e-9, 10e-12)
    window = times > characterise.RAIL_START
    one = np.full_like(times, 1.2)
    zero = np.full_like(times, 0.6)
    one[window] += 0.002 * np.sin(2 * np.pi * 4e8 * times[window])
    zero[window] += 0.005 * np.sin(2 * np.pi * 4e8 * times[window])
    rail = np.full_like(times, 1.14) - 0.02 * window
    for first, second in ((one, zero), (zero, one)):
        noise, droop = characterise.rail_noise_from(times, {"v(pad_one)": first, "v(pad_zero)": second,
                                                            "v(vdd_die,vss_die)": rail})
        assert noise == pytest.approx(0.005 / np.sqrt(2), rel=0.01)
    assert droop == pytest.approx(0.0, abs=1e-9)


def test_line_delay_counts_edges_past_a_period():
    times = np.arange(0, 4e-9, STEP)
    clock = square(times, 1e-9, 0.5e-9)
    out = square(times, 1e-9, 0.5e-9 + 1.25e-9)
    assert characterise.line_delay(times, {"v(ck)": clock, "v(out)": out}, VDD) == pytest.approx(1.25e-9, abs=3e-12)
    with pytest.raises(SimulationError):
        characterise.line_delay(times, {"v(ck)": clock, "v(out)": VDD - out}, VDD)


def test_fit_tail_finds_an_exponential():
    times = np.linspace(3e-9, 5e-9, 100)
    amplitude, constant = characterise.fit_tail(times, 0.004 * np.exp(-(times - 3e-9) / 1.5e-9))
    assert amplitude == pytest.approx(0.004, rel=1e-3)
    assert constant == pytest.approx(1.5e-9, rel=1e-3)


def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.read(tmp_path / "pulses.txt", ["v(a)"])
    (tmp_path / "pulses.txt").write_text("time v(a)\n0 1\n1e-12 x\n")
    with pytest.raises(SimulationError):
        spice.read(tmp_path / "pulses.txt", ["v(a)"])
