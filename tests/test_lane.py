"""Lane bench tests"""

import numpy as np
import pytest

from ottra import lane, measure
from ottra.prbs import prbs


def write_table(path, names, rows):
    with open(path, "w") as stream:
        stream.write(" ".join(["time", *names]) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_thermometer_ties_the_low_bits_high():
    assert lane.thermometer("eq", 3, 5) == "hi hi hi lo lo"
    assert lane.thermometer("eq", 0, 2) == "lo lo"
    with pytest.raises(ValueError):
        lane.thermometer("dsk", 129, 128)


def test_bit_wave_moves_only_at_transitions():
    text = lane.bit_wave([1, 1, 0, 1], 1e-9, 500e-12, 20e-12, "1")
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [1, 1, 0, 0, 1]
    assert times[1] == pytest.approx(1e-9 + 2 * 500e-12 - 10e-12)
    assert times[4] == pytest.approx(1e-9 + 3 * 500e-12 + 10e-12)


def test_read_waves_takes_the_named_columns(tmp_path):
    names = ["v(a)", "i(vm)"]
    rows = [[index * 1e-12, index * 0.01, -index * 1e-3] for index in range(200)]
    write_table(tmp_path / "lane.txt", names, rows)
    waves = lane.read_waves(tmp_path / "lane.txt", names)
    assert waves["v(a)"][10] == pytest.approx(0.1)
    assert waves["i(vm)"][10] == pytest.approx(-0.01)


def test_read_waves_refuses_missing_short_and_garbled_files(tmp_path):
    names = ["v(a)", "v(b)"]
    with pytest.raises(measure.MeasurementError):
        lane.read_waves(tmp_path / "lane.txt", names)
    write_table(tmp_path / "lane.txt", names, [[0, 1, 2]] * 10)
    with pytest.raises(measure.MeasurementError):
        lane.read_waves(tmp_path / "lane.txt", names)
    write_table(tmp_path / "lane.txt", ["v(b)", "v(a)"], [[index, 1, 2] for index in range(200)])
    with pytest.raises(measure.MeasurementError):
        lane.read_waves(tmp_path / "lane.txt", names)
    (tmp_path / "lane.txt").write_text("time v(a) v(b)\n0 1 2\n1 1\n")
    with pytest.raises(measure.MeasurementError):
        lane.read_waves(tmp_path / "lane.txt", names)
    write_table(tmp_path / "lane.txt", names, [[index, 1, np.nan] for index in range(200)])
    with pytest.raises(measure.MeasurementError):
        lane.read_waves(tmp_path / "lane.txt", names)


def test_sampled_streams_read_each_word_in_order():
    period = 4e-9
    times = np.arange(0, 40e-9, 5e-12)
    waves = {"time": times, "v(rxclk)": np.where((times % period) < period / 2, 1.2, 0.0)}
    waves["v(rxclkx)"] = waves["v(rxclk)"]
    words = np.array([[1, 0, 0, 1, 1, 1, 0, 0], [0, 1, 1, 0, 1, 0, 1, 0]] * 5)
    slots = np.clip((times // period).astype(int), 0, len(words) - 1)
    for bit in range(8):
        waves[f"v(rxd{bit})"] = 1.2 * words[slots, bit]
    streams, edges = lane.sampled_streams(waves, 1.2, 1e-9, times[-1])
    assert np.allclose(edges[:2], [4e-9, 8e-9], atol=1e-11)
    assert list(streams[0][:4]) == [0, 1, 1, 1]
    assert list(streams[1][:4]) == [1, 0, 0, 0]


PLAN = lane.Plan("typical", 1.2, 16, 64, {}, margin_bits=8)
RXCLK_PHASE = 0.25e-9
LATENCY_UI = 5


def synthetic_waves(plan, sent, streams=None, currents=(5e-3, 3e-3, 2e-3), vref_offset=4e-3, ckd_lead_ui=0.2):
    """Waves of a lane run with known figures: the streams on the outputs, an NRZ eye of 200 mV at
    the combiner, constant supply currents at 1.2 V, and vref above a 0.9 V clock by `vref_offset`."""
    time = np.arange(0, plan.stop + 1e-12, 5e-12)
    first = plan.compare_start
    if streams is None:
        streams = (sent[0::2], sent[1::2])
    waves = {"time": time}

    # Hold each word from its rxclk rising edge
    waves["v(rxclk)"] = np.where(((time - RXCLK_PHASE) % 4e-9) < 2e-9, 1.2, 0.0)
    waves["v(rxclkx)"] = waves["v(rxclk)"].copy()
    word = np.clip(np.floor((time - RXCLK_PHASE) / 4e-9).astype(int), 0, None)
    for phase in (0, 1):
        for slot in range(4):
            index = np.minimum(4 * word + slot, len(streams[phase]) - 1)
            waves[f"v(rxd{phase + 2 * slot})"] = 1.2 * np.asarray(streams[phase])[index]
    for bit in range(8):
        waves[f"v(rxe{bit})"] = np.zeros_like(time)

    # Combiner output, UI n carrying bit n - LATENCY_UI, 20 ps edges on the UI boundaries
    levels = np.where(np.roll(sent, LATENCY_UI) == 1, 0.1, -0.1)
    position = time / lane.UI
    index = np.clip(np.floor(position).astype(int), 0, len(levels) - 1)
    fraction = position - np.floor(position)
    following = levels[np.minimum(index + 1, len(levels) - 1)]
    previous = levels[np.maximum(index - 1, 0)]
    combined = np.where(fraction > 0.98, levels[index] + (following - levels[index]) * (fraction - 0.98) / 0.04,
                        np.where(fraction < 0.02, previous + (levels[index] - previous) * (fraction + 0.02) / 0.04,
                                 levels[index]))
    waves["v(xrx.cmbp)"] = 0.6 + combined / 2
    waves["v(xrx.cmbn)"] = 0.6 - combined / 2

    # Clock pad with a small ripple about 0.9 V, vref held above it after the start-up
    waves["v(pad_clk)"] = 0.9 + 2e-3 * np.sin(2 * np.pi * 1e9 * time)
    waves["v(pad_data)"] = 0.9 + combined
    waves["v(xrx.vref)"] = np.where(time < first - 2e-9, 0.5, 0.9 + vref_offset)

    # Data clock ahead of the eye's centre by ckd_lead_ui
    ckd_phase = ((time - first) / lane.UI - (0.5 + ckd_lead_ui)) % 2
    waves["v(xrx.ckd)"] = np.where(ckd_phase < 1, 1.2, 0.0)
    waves["v(xrx.cke)"] = np.zeros_like(time)
    waves["v(pd)"] = np.where(((time - first) % 4e-9) < 1e-9, 1.2, 0.0)
    waves["v(pairing)"] = np.zeros_like(time)

    # Supplies
    for current, name, rail in zip(currents, ["i(vm_tx)", "i(vm_rx)", "i(vm_vddt)"],
                                   ["v(vddtx_lane,vsstx_lane)", "v(vddrx_lane)", "v(vddt_lane)"]):
        waves[name] = np.full_like(time, current)
        waves[rail] = np.full_like(time, 1.2)
    assert set(waves) == {"time", *lane.VECTORS}
    return waves


def sent_bits(plan):
    return prbs(7, plan.words * lane.WORD, plan.victim_seed)


def test_figures_of_a_clean_run():
    sent = sent_bits(PLAN)
    found = lane.figures(PLAN, synthetic_waves(PLAN, sent), sent)
    assert found["errors"] == 0
    assert found["bits"] == 72
    assert (found["frame_order"], found["frame_slip_even_bits"], found["frame_slip_odd_bits"]) == (0, 0, 0)
    assert found["latency_ui"] == 16
    assert found["energy_pj_per_bit"] == pytest.approx(6.0, rel=1e-6)
    assert found["eye_height_mv"] == pytest.approx(200, abs=2)
    assert found["eye_width_ui"] == pytest.approx(0.97, abs=0.03)
    assert found["eye_phase_ui"] == pytest.approx(0.5, abs=0.03)
    assert (found["eye_first_bit"], found["eye_bits"]) == (PLAN.startup_bits - LATENCY_UI, PLAN.compared_bits + 5)
    assert found["ckd_from_eye_centre_ui"] == pytest.approx(0.2, abs=0.03)
    assert found["vref_error_mv"] == pytest.approx(4.0, abs=0.1)
    assert found["vref_pp_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["dll_pd_high_fraction"] == pytest.approx(0.25, abs=0.01)


def test_figures_count_a_flipped_bit():
    sent = sent_bits(PLAN)
    odd = sent[1::2].copy()
    odd[20] ^= 1
    found = lane.figures(PLAN, synthetic_waves(PLAN, sent, streams=(sent[0::2], odd)), sent)
    assert found["errors"] == 1


@pytest.mark.parametrize("streams, order, slips", [
    (lambda sent: (sent[1::2], sent[0::2]), 0, (0, 1)),
    (lambda sent: (sent[7::2], sent[0::2]), 1, (0, 3)),
    (lambda sent: (sent[0::2], sent[3::2]), 0, (1, 0)),
    (lambda sent: (sent[4::2], sent[1::2]), 0, (0, 2)),
])
def test_figures_print_the_order_and_slips_used(streams, order, slips):
    sent = sent_bits(PLAN)
    found = lane.figures(PLAN, synthetic_waves(PLAN, sent, streams=streams(sent)), sent)
    assert found["errors"] == 0
    assert found["frame_order"] == order
    assert (found["frame_slip_even_bits"], found["frame_slip_odd_bits"]) == slips


def test_energy_follows_the_sign_of_each_supply():
    sent = sent_bits(PLAN)
    reversed_vddt = lane.figures(PLAN, synthetic_waves(PLAN, sent, currents=(5e-3, 3e-3, -2e-3)), sent)
    assert reversed_vddt["energy_pj_per_bit"] == pytest.approx(3.6, rel=1e-6)
    doubled_rx = lane.figures(PLAN, synthetic_waves(PLAN, sent, currents=(5e-3, 6e-3, 2e-3)), sent)
    assert doubled_rx["energy_pj_per_bit"] == pytest.approx(7.8, rel=1e-6)


@pytest.mark.parametrize("offset", [-3e-3, 3e-3])
def test_vref_error_keeps_its_sign(offset):
    sent = sent_bits(PLAN)
    found = lane.figures(PLAN, synthetic_waves(PLAN, sent, vref_offset=offset), sent)
    assert found["vref_error_mv"] == pytest.approx(offset * 1e3, abs=0.1)


def test_vref_peak_to_peak_is_taken_in_the_compared_window_only():
    sent = sent_bits(PLAN)
    waves = synthetic_waves(PLAN, sent)
    time = waves["time"]
    late = time > PLAN.compare_start + 10e-9
    waves["v(xrx.vref)"] = waves["v(xrx.vref)"] + np.where(late, 3e-3 * np.sin(2 * np.pi * 1e8 * time), 0)
    found = lane.figures(PLAN, waves, sent)
    assert found["vref_pp_mv"] == pytest.approx(6.0, abs=0.05)


def test_figures_refuse_a_short_run_and_a_dead_clock():
    sent = sent_bits(PLAN)
    waves = synthetic_waves(PLAN, sent)
    short = {name: values[: len(values) // 2] for name, values in waves.items()}
    with pytest.raises(measure.MeasurementError):
        lane.figures(PLAN, short, sent)
    waves["v(rxclk)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasurementError):
        lane.figures(PLAN, waves, sent)


LANE_TEXT = """* lane
.subckt rx_lane pad_clk pad_data
+ vddt vss
xvref pad_clk vref vddt vss rx_vref
xslice vref pad_data q vss rx_slicer
.ends rx_lane
"""

CELL_TEXT = """** cells
.subckt rx_vref pad vref vddt vss
XR1 pad mid vss rppd w=1u l=4u m=1 b=0
XC1 mid vddt cap_cmim w=10u l=10u m=1
XC2 vss mid cap_cmim w=10u l=10u m=1
XR2 mid vref vss rppd w=1u l=4u m=1 b=0
XC3 vref vss cap_cmim w=10u l=10u m=1
XC4 pad vss cap_cmim w=10u l=10u m=1
.ends
.subckt rx_slicer inp inn q vss
XC1 inp q cap_cmim w=10u l=10u m=1
.ends
"""


def test_front_end_keeps_the_front_cells_and_names_their_slow_nodes():
    text, slow = lane.front_end(LANE_TEXT, CELL_TEXT)
    assert text.splitlines()[0] == ".subckt rx_front pad_clk pad_data vddt vss"
    assert "xvref pad_clk vref vddt vss rx_vref" in text
    assert "xslice" not in text
    assert slow == {
        "xrx.xvref.mid": "xrx.xvref.mid",
        "xrx.xvref.xc1.1": "xrx.xvref.mid",
        "xrx.vref": "xrx.vref",
        "xrx.xvref.xc3.1": "xrx.vref",
    }


def test_front_end_refuses_a_missing_cell_or_lane():
    with pytest.raises(measure.MeasurementError):
        lane.front_end(LANE_TEXT, CELL_TEXT.replace("rx_vref", "rx_other"))
    with pytest.raises(measure.MeasurementError):
        lane.front_end(LANE_TEXT.replace("rx_lane", "rx_other"), CELL_TEXT)
    with pytest.raises(measure.MeasurementError):
        lane.front_end(LANE_TEXT, CELL_TEXT.replace("cap_cmim", "cparasitic"))


def test_printed_levels_read_each_node_and_refuse_a_missing_one():
    log = "v(xrx.vref) = 9.381000e-01\nsomething else\nv(xrx.xvref.mid) = 9.380000e-01\n"
    assert lane.printed_levels(log, ["xrx.vref", "xrx.xvref.mid"]) == {"xrx.vref": 0.9381, "xrx.xvref.mid": 0.938}
    with pytest.raises(measure.MeasurementError):
        lane.printed_levels(log, ["xrx.vref", "xrx.xeq.hp_bias"])


def test_deck_starts_the_slow_nodes_and_swaps_the_receiver(tmp_path):
    plan = lane.Plan("typical", 1.2, 60, 132, {"eq": 4, "dsk": 59, "qd": 0, "iref_ua": 50})
    full, sent = lane.deck(plan, "header.spice", "cells.spice", initial={"xrx.vref": 0.938, "xrx.xvref.xc5.1": 0.938})
    assert ".ic v(xrx.vref)=0.938000" in full
    assert ".ic v(xrx.xvref.xc5.1)=0.938000" in full
    assert f"{plan.stop:.4e} 0" in full and full.count(" uic") == 1
    assert "rx_lane\n" in full and "rx_front" not in full
    assert len(sent) == plan.words * lane.WORD == 200
    front, _ = lane.deck(plan, "header.spice", "cells.spice", receiver=tmp_path / "rx_front.spice", stop=4.5e-9,
                         vectors=["v(xrx.vref)"], output="check.txt")
    assert f".include {tmp_path / 'rx_front.spice'}" in front
    assert "rx_lane.spice" not in front and " rx_front\n" in front
    assert ".ic" not in front
    assert "wrdata check.txt v(xrx.vref)" in front


def test_model_eye_is_compared_on_the_transistor_eye_bits(tmp_path):
    """A lone-sample pulse of 0.15 V on a base of -0.25 V (code 5 of the example tables) never
    opens at zero, so its eye is its 0.15 V peak, 25% over a transistor eye of 120 mV and
    25% under one of 200 mV."""
    from ottra.model import tables
    from test_model_tables import example

    print("lane: the model's eye against the transistors', either way round")
    written = example(samples_per_ui=4, span_ui=3)
    written.pulses[5] = 0.0
    written.pulses[5, 5] = 0.15
    tables.write(written, tmp_path)
    sent = sent_bits(PLAN)
    for transistor, error in ((0.12, 25.0), (0.2, 25.0)):
        height, found = lane.model_eye_error(tmp_path, 5, sent, transistor, 10, 60)
        assert height == pytest.approx(0.15, abs=1e-6)
        assert found == pytest.approx(error, abs=0.01)
    with pytest.raises(measure.MeasurementError):
        lane.model_eye_error(tmp_path, 5, sent, 0.0, 10, 60)
    with pytest.raises(ValueError):
        lane.model_eye_error(tmp_path, 5, sent, 0.12, 10, len(sent))


def test_deck_runs_on_klu_with_the_bank_decoupling_as_one_instance_each():
    plan = lane.Plan("typical", 1.2, 60, 132, {"eq": 4, "dsk": 59, "qd": 0, "iref_ua": 50})
    full, _ = lane.deck(plan, "header.spice", "cells.spice")
    assert full.count("\n.options klu\n") == 1
    assert "\nxdecap_tx vddtx vsstx decap m=16\n" in full and "\nxdecap_rx vddt 0 rx_decap m=16\n" in full
    assert "\nxdecap_rx0 vddt_lane 0 rx_decap\n" in full and "xdecap_tx1 " not in full


def test_deck_saves_only_the_written_vectors(tmp_path):
    plan = lane.Plan("typical", 1.2, 60, 132, {"eq": 4, "dsk": 59, "qd": 0, "iref_ua": 50})
    full, _ = lane.deck(plan, "header.spice", "cells.spice")
    kept = [line for line in full.splitlines() if line.startswith(".save ")]
    assert len(kept) == 1
    nodes = kept[0].split()[1:]
    assert nodes[:3] == ["v(xrx.cmbp)", "v(xrx.cmbn)", "v(xrx.vref)"]
    assert "i(vm_tx)" in nodes and "v(vddtx_lane)" in nodes and "v(vsstx_lane)" in nodes
    assert not any("," in node for node in nodes)
    assert len(nodes) == len(set(nodes)) == len(lane.VECTORS) + 1
    check, _ = lane.deck(plan, "header.spice", "cells.spice", receiver=tmp_path / "rx_front.spice", stop=4.05e-9,
                         vectors=["v(xrx.vref)", "v(xrx.xvref.mid1)"], output="check.txt")
    assert "\n.save v(xrx.vref) v(xrx.xvref.mid1)\n" in check


def test_saved_splits_differences_and_refuses_an_expression():
    assert lane.saved(["v(a, b)", "i(vm)", "v(b)", "V(c)"]) == ["v(a)", "v(b)", "i(vm)", "V(c)"]
    for vector in ("v(a)*2", "a", "v()", "db(v(a))"):
        with pytest.raises(ValueError):
            lane.saved([vector])


def test_quiet_deck_holds_the_pads_in_place_of_the_transmit_side(tmp_path):
    plan = lane.Plan("typical", 1.2, 60, 132, {"eq": 4, "dsk": 59, "qd": 0, "iref_ua": 50})
    quiet, _ = lane.deck(plan, "header.spice", "cells.spice", receiver=tmp_path / "rx_front.spice", stop=4.05e-9,
                         vectors=["v(xrx.vref)"], output="quiet.txt", pad_level=0.9875)
    assert "vpad_clk pad_clk 0 pwl(0 0 0.2n 0 2.2n 0.987500)" in quiet
    assert "vpad_data pad_data 0 pwl(0 0 0.2n 0 2.2n 0.987500)" in quiet
    for card in ("xtx ", "xch_data ", "xch_clk ", "vck1g ", "vd0 ", "bup_n0 ", "rterm_o4 "):
        assert f"\n{card}" not in quiet
    assert "\nxdecap_rx0 " in quiet and " rx_front\n" in quiet and quiet.count("\n.options klu\n") == 1
    full, _ = lane.deck(plan, "header.spice", "cells.spice")
    assert "\nxtx " in full and "\nxch_clk " in full and "vpad_clk" not in full
    assert " 0 2.000e-11 uic\n" in full and " 0 1.000e-10 uic\n" in quiet


def test_broyden_maps_the_step_onto_the_change():
    matrix = np.array([[1.0, 0.2], [0.0, 0.5]])
    step = np.array([0.3, -0.1])
    change = np.array([0.4, 0.1])
    updated = lane.broyden(matrix, step, change)
    assert updated @ step == pytest.approx(change, abs=1e-12)

    # A direction at right angles to the step keeps its old image
    across = np.array([0.1, 0.3])
    assert updated @ across == pytest.approx(matrix @ across, abs=1e-12)

    # A scaled column from the quiet runs is corrected to the true one
    true = np.array([[2.0, 0.0], [0.0, 0.5]])
    corrected = lane.broyden(np.eye(2) * [1.0, 0.5], np.array([1.0, 0.0]), true @ [1.0, 0.0])
    assert corrected == pytest.approx(true)
    assert lane.broyden(matrix, np.zeros(2), change) is matrix
