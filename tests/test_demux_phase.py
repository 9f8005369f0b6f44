"""Demultiplexer phase measurement tests"""

import numpy as np
import pytest

from ottra import channel, demux_phase, measure

STEP = 2e-12
PERIOD = 4e-9


def square(times, start):
    return np.where(((times - start) % PERIOD) < PERIOD / 2, 1.2, 0.0)


def changing(times, start, delay, seed):
    """A bit that toggles at each clock rise plus `delay`."""
    word = np.floor((times - start - delay) / PERIOD).astype(int)
    return 1.2 * ((word + seed) % 2).astype(float)


def waves_of(lags, delay=0.25e-9, late=None):
    """Four runs with rxclkx `lags` behind rxclk; every bit changes `delay` after its own clock
    rises, and `late` = (run, bit, extra) moves one bit of one run later."""
    times = np.arange(0, demux_phase.RUNS * demux_phase.RUN, STEP)
    run = np.floor(times / demux_phase.RUN).astype(int)
    own_start = 0.7e-9
    other_start = own_start + np.asarray(lags)[run]
    waves = {"v(vdd)": np.full_like(times, 1.2), "v(rxclk)": square(times, own_start),
             "v(rxclkx)": square(times, other_start)}
    for index, name in enumerate(demux_phase.BITS):
        extra = np.where(run == late[0], late[2], 0.0) if late and late[1] == name else 0.0
        start = own_start if name in demux_phase.EVEN else other_start
        waves[f"v({name})"] = changing(times, start, delay + extra, index)
    return times, waves


LAGS = [0.5e-9, 3.5e-9, 2.5e-9, 1.5e-9]


def test_margins_at_the_clock_that_takes_each_bit():
    times, waves = waves_of(LAGS)
    found = demux_phase.figures(times, waves)
    assert found["demux_phase_setup_ps"] == pytest.approx(1750, abs=15)
    assert found["demux_phase_hold_ps"] == pytest.approx(2250, abs=15)
    assert [found[f"demux_phase{run}_lag_ps"] for run in range(1, 5)] == pytest.approx([500, 3500, 2500, 1500], abs=15)


def test_margins_against_rxclk_alone_show_the_worst_phase():
    times, waves = waves_of(LAGS)
    found = demux_phase.figures(times, waves)
    assert found["demux_phase4_rxclk_setup_ps"] == pytest.approx(250, abs=15)
    assert found["demux_phase3_rxclk_hold_ps"] == pytest.approx(750, abs=15)
    assert found["demux_phase_rxclk_setup_ps"] == pytest.approx(250, abs=15)


@pytest.mark.parametrize("run, bit", [(0, "rxd2"), (3, "rxe7")])
def test_one_late_bit_sets_the_worst_in_any_run(run, bit):
    times, waves = waves_of(LAGS, late=(run, bit, 1.4e-9))
    found = demux_phase.figures(times, waves)
    assert found["demux_phase_setup_ps"] == pytest.approx(350, abs=15)
    assert found[f"demux_phase{run + 1}_setup_ps"] == pytest.approx(350, abs=15)
    assert found["demux_phase_hold_ps"] == pytest.approx(2250, abs=15)


def test_a_bit_that_never_changes_fails():
    times, waves = waves_of(LAGS)
    waves["v(rxe3)"] = np.zeros_like(times)
    with pytest.raises(measure.MeasurementError):
        demux_phase.figures(times, waves)


def test_a_missing_or_garbled_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert demux_phase.main() == 1
    (tmp_path / "phase.txt").write_text("time v(vdd) v(rxclk)\n0 1.2 0\n1e-9 1.2 1.2\n")
    assert demux_phase.main() == 1
    assert "demux_phase:" in capsys.readouterr().out
    with pytest.raises(channel.ChannelError):
        channel.read_table(tmp_path / "phase.txt", demux_phase.COLUMNS)


def write_table(path, times, waves, keep):
    rows = np.column_stack([times[keep], *(waves[name][keep] for name in demux_phase.COLUMNS)])
    np.savetxt(path, rows, header=" ".join(["time", *demux_phase.COLUMNS]), comments="")


def test_a_whole_run_gives_the_rows(tmp_path, monkeypatch, capsys):
    times, waves = waves_of(LAGS)
    times, waves = np.append(times, demux_phase.RUNS * demux_phase.RUN), {
        name: np.append(values, values[-1]) for name, values in waves.items()}
    write_table(tmp_path / "phase.txt", times, waves, times <= demux_phase.RUNS * demux_phase.RUN)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert demux_phase.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["demux_phase_setup_ps"]) == pytest.approx(1750, abs=15)
    assert float(printed["demux_phase_hold_ps"]) == pytest.approx(2250, abs=15)


def test_a_run_that_stops_early_fails(tmp_path, monkeypatch, capsys):
    times, waves = waves_of(LAGS)
    write_table(tmp_path / "phase.txt", times, waves, times < demux_phase.RUNS * demux_phase.RUN - 1e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert demux_phase.main() == 1
    assert "stops at" in capsys.readouterr().out
