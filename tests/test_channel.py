"""Channel model tests"""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

from ottra import channel

# Frequencies of the AC decks: 10 MHz steps from 10 MHz, so 1 GHz is row 99
AC_START, AC_STOP, AC_POINTS = 10e6, 3e9, 300
ONE_GIGAHERTZ = 99

# Pulse of one UI with 30 ps edges
WIDTH, EDGE, START, STOP = 500e-12, 30e-12, 100e-12, 6e-9

THROUGH_ONLY = """.subckt channel in_a in_v in_b out_a out_v out_b gnd
Rv in_v out_v 50
.ends channel
"""

CROSS_ONLY = """.subckt channel in_a in_v in_b out_a out_v out_b gnd
Ra in_a out_v 50
.ends channel
"""

LOWPASS = """.subckt channel in_a in_v in_b out_a out_v out_b gnd
Rv in_v out_v 50
Cv out_v gnd 1p
.ends channel
"""


def decibels(values):
    return 20 * np.log10(np.abs(values))


@pytest.fixture(scope="module")
def ladder_ac(tmp_path_factory):
    print("running the ladder's AC with pads")
    return channel.ladder_s21(tmp_path_factory.mktemp("ac"), AC_START, AC_STOP, AC_POINTS)


@pytest.fixture(scope="module")
def ladder_pulse(tmp_path_factory):
    print("running the ladder's pulse")
    return channel.ladder_pulse(tmp_path_factory.mktemp("pulse"), WIDTH, EDGE, START, STOP)


@pytest.fixture(scope="module")
def reference():
    print("evaluating the scikit-rf line")
    frequencies = AC_START + np.arange(AC_POINTS) * (AC_STOP - AC_START) / (AC_POINTS - 1)
    network = channel.skrf_network(frequencies)
    out = channel.PORTS.index("out_v")
    return (frequencies, network.s[:, out, channel.PORTS.index("in_v")],
            network.s[:, out, channel.PORTS.index("in_a")])


# Loss and crosstalk

def test_line_alone_loses_6_db_at_1_ghz(tmp_path):
    # The continuous line is set to 6 dB by a root search, so it must hit it to 0.01 dB.
    # The ladder may differ by its rung fit, which the comparison below holds to 0.15 dB.
    line = channel.line_parameters()
    continuous = -decibels(channel.victim_s21(line, [1e9], pads=False))[0]
    print(f"continuous line: {continuous:.3f} dB at 1 GHz")
    assert continuous == pytest.approx(6.0, abs=0.01)

    frequencies, through, _ = channel.ladder_s21(tmp_path, AC_START, AC_STOP, AC_POINTS,
                                                 pads=False)
    assert frequencies[ONE_GIGAHERTZ] == pytest.approx(1e9)
    ladder = -decibels(through[ONE_GIGAHERTZ])
    print(f"ladder without pads: {ladder:.3f} dB at 1 GHz")
    assert ladder == pytest.approx(6.0, abs=0.15)


def test_crosstalk_is_small_but_present(reference, ladder_pulse):
    frequencies, through, crosstalk = reference
    far_end = decibels(crosstalk[ONE_GIGAHERTZ])
    print(f"far-end crosstalk at 1 GHz: {far_end:.1f} dB")
    assert -50 < far_end < -20

    times, through_pulse, crosstalk_pulse = ladder_pulse
    ratio = np.abs(crosstalk_pulse).max() / through_pulse.max()
    print(f"crosstalk pulse peak: {100 * ratio:.2f}% of the main cursor")
    assert 0.005 < ratio < 0.1


def test_isolated_victim_agrees_with_the_coupled_line(reference):
    # scikit-rf's own line with the neighbours held at ground must agree with the
    # six-port to within the crosstalk, which stays below -30 dB to 3 GHz
    frequencies, through, _ = reference
    isolated = channel.isolated_network(frequencies).s[:, 1, 0]
    difference = np.abs(decibels(isolated) - decibels(through)).max()
    print(f"isolated against coupled victim: {difference:.3f} dB at most")
    assert difference < 0.2


# Ladder against scikit-rf

def test_ladder_s21_matches_scikit_rf(ladder_ac, reference):
    # The skin fit holds R and X to about 2% to 30 GHz, which is worth about 0.07 dB and
    # 0.3 degrees at 3 GHz; the tolerances leave twice that.
    frequencies, through, crosstalk = ladder_ac
    expected_frequencies, expected, expected_crosstalk = reference
    assert np.allclose(frequencies, expected_frequencies)

    magnitude = np.abs(decibels(through) - decibels(expected)).max()
    phase = np.abs(np.degrees(np.angle(through / expected))).max()
    print(f"S21: {magnitude:.3f} dB and {phase:.2f} degrees at most")
    assert magnitude < 0.15
    assert phase < 1.0

    crosstalk_magnitude = np.abs(decibels(crosstalk) - decibels(expected_crosstalk)).max()
    crosstalk_phase = np.abs(np.degrees(np.angle(crosstalk / expected_crosstalk))).max()
    print(f"far-end crosstalk: {crosstalk_magnitude:.3f} dB and {crosstalk_phase:.2f} degrees")
    assert crosstalk_magnitude < 0.5
    assert crosstalk_phase < 5


def test_ladder_pulse_matches_inverse_fft(ladder_pulse):
    # The ladder's fit and its lumped sections move the fast part of the pulse by a few
    # picoseconds, about 0.7% of the main cursor. The bound is 1.5% of it, 5 mV on the
    # slow corner's cursor. The crosstalk nearly cancels (kL against kC), so it is held
    # to 10% of its own peak.
    times, through, crosstalk = ladder_pulse
    response = channel.pulse_response(WIDTH, EDGE, START)
    expected = np.interp(times, response.times, response.through)
    expected_crosstalk = np.interp(times, response.times, response.crosstalk)

    error = np.abs(through - expected).max() / expected.max()
    print(f"pulse: main cursor {through.max():.4f} against {expected.max():.4f}, "
          f"largest difference {100 * error:.2f}% of it")
    assert error < 0.015

    crosstalk_error = np.abs(crosstalk - expected_crosstalk).max() / np.abs(expected_crosstalk).max()
    print(f"crosstalk pulse: largest difference {100 * crosstalk_error:.1f}% of its peak")
    assert crosstalk_error < 0.1


# Measurement helpers on known answers

def test_ac_measurement_on_a_resistor(tmp_path):
    # 50 ohm in series between 50 ohm ports: S21 = 2/3, and nothing on the crosstalk copy
    frequencies, through, crosstalk = channel.ladder_s21_of(THROUGH_ONLY, tmp_path / "through",
                                                            AC_START, AC_STOP, 5)
    assert np.allclose(through, 2 / 3, atol=1e-9)
    assert np.allclose(crosstalk, 0, atol=1e-12)

    frequencies, through, crosstalk = channel.ladder_s21_of(CROSS_ONLY, tmp_path / "cross",
                                                            AC_START, AC_STOP, 5)
    assert np.allclose(through, 0, atol=1e-12)
    assert np.allclose(crosstalk, 2 / 3, atol=1e-9)


def test_ac_measurement_phase_sign(tmp_path):
    # A shunt 1 pF behind 50 ohm gives (2/3) / (1 + jw 33.3 ps), a lag of 11.83 degrees at 1 GHz
    frequencies, through, _ = channel.ladder_s21_of(LOWPASS, tmp_path, 1e9, 2e9, 3)
    expected = (2 / 3) / (1 + 2j * np.pi * frequencies * 100e-12 / 3)
    assert np.allclose(through, expected, rtol=1e-6)
    assert np.degrees(np.angle(through[0])) == pytest.approx(-11.83, abs=0.01)


def test_pulse_measurement_on_a_resistor(tmp_path):
    # The divider passes a third of the source pulse, with no delay
    times, through, crosstalk = channel.ladder_pulse_of(THROUGH_ONLY, tmp_path, WIDTH, EDGE,
                                                        START, 1e-9)
    expected = channel.trapezoid(times, WIDTH, EDGE, START) / 3
    assert np.abs(through - expected).max() < 1e-6
    assert np.abs(crosstalk).max() < 1e-9


def test_inverse_fft_of_a_delay_and_a_half():
    delay = 123e-12
    times, values = channel.impulse_to_pulse(
        lambda f: 0.5 * np.exp(-2j * np.pi * f * delay), WIDTH, EDGE, START, 1e-12, 4096)
    expected = 0.5 * channel.trapezoid(times, WIDTH, EDGE, START + delay)
    # band limit at 500 GHz leaves about 2 mV of ripple; a 1 ps shift would leave 17 mV
    assert np.abs(values - expected).max() < 5e-3

    times, values = channel.impulse_to_pulse(lambda f: -np.ones_like(f), WIDTH, EDGE, START,
                                             1e-12, 4096)
    assert np.abs(values + channel.trapezoid(times, WIDTH, EDGE, START)).max() < 5e-3


def test_trapezoid_spectrum_matches_its_samples():
    step, points = 1e-12, 8192
    times = np.arange(points) * step
    sampled = np.fft.rfft(channel.trapezoid(times, WIDTH, EDGE, START)) * step
    frequencies = np.fft.rfftfreq(points, step)
    analytic = channel.trapezoid_spectrum(frequencies, WIDTH, EDGE, START)
    low = frequencies < 20e9
    assert np.abs(sampled[low] - analytic[low]).max() < 1e-3 * WIDTH
    assert analytic[0] == pytest.approx(WIDTH)


# Output files that must fail

def write_table(path, header, rows):
    path.write_text("\n".join([" ".join(header)] + [" ".join(f"{v:.6e}" for v in row)
                                                    for row in rows]) + "\n")
    return path


def test_table_reads_a_known_file(tmp_path):
    rows = [[1e9, 0.5, -0.25, 0.01, 0.02], [2e9, 0.4, -0.3, 0.02, 0.01]]
    path = write_table(tmp_path / "ac.txt", ["frequency", "s21", "s21", "fext", "fext"], rows)
    scale, table = channel.read_table(path, ["s21", "fext"], rows=2, complex_values=True)
    assert np.allclose(scale, [1e9, 2e9])
    assert np.allclose(table["s21"], [0.5 - 0.25j, 0.4 - 0.3j])
    assert np.allclose(table["fext"], [0.01 + 0.02j, 0.02 + 0.01j])


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(channel.ChannelError, match="no ngspice output"):
        channel.read_table(tmp_path / "absent.txt", ["through"])


def test_table_truncated_files_fail(tmp_path):
    rows = [[t * 1e-12, t * 0.01, 0.0] for t in range(10)]
    path = write_table(tmp_path / "pulse.txt", ["time", "through", "crosstalk"], rows)
    with pytest.raises(channel.ChannelError, match="stops at"):
        channel.read_table(path, ["through", "crosstalk"], last=20e-12)
    with pytest.raises(channel.ChannelError, match="rows, expected"):
        channel.read_table(path, ["through", "crosstalk"], rows=11)

    # cut in the middle of a row
    text = path.read_text()
    path.write_text(text[: text.rindex(" ")])
    with pytest.raises(channel.ChannelError):
        channel.read_table(path, ["through", "crosstalk"], last=9e-12)


def test_table_garbled_files_fail(tmp_path):
    path = tmp_path / "pulse.txt"
    path.write_text("time through crosstalk\n0 0 0\n1e-12 nan 0\n2e-12 0.1 0\n")
    with pytest.raises(channel.ChannelError, match="not finite"):
        channel.read_table(path, ["through", "crosstalk"])
    path.write_text("time through crosstalk\n0 0 0\n1e-12 0.1x 0\n")
    with pytest.raises(channel.ChannelError, match="not a number"):
        channel.read_table(path, ["through", "crosstalk"])
    path.write_text("time crosstalk through\n0 0 0\n1e-12 0.1 0\n")
    with pytest.raises(channel.ChannelError, match="columns"):
        channel.read_table(path, ["through", "crosstalk"])
    path.write_text("")
    with pytest.raises(channel.ChannelError, match="empty"):
        channel.read_table(path, ["through", "crosstalk"])


def test_failed_simulations_fail(tmp_path):
    # ngspice drops a resistor without a value with only a warning
    broken = ".subckt channel in_a in_v in_b out_a out_v out_b gnd\nRv in_v out_v\n.ends channel\n"
    with pytest.raises(channel.ChannelError, match="not a valid"):
        channel.ladder_s21_of(broken, tmp_path / "value", AC_START, AC_STOP, 5)

    misnamed = THROUGH_ONLY.replace("channel", "channel3")
    with pytest.raises(channel.ChannelError):
        channel.ladder_pulse_of(misnamed, tmp_path / "name", WIDTH, EDGE, START, 1e-9)


# Written ladder

def test_written_ladder(tmp_path):
    path = tmp_path / "channel.spice"
    root = pathlib.Path(__file__).resolve().parents[1]
    subprocess.run([sys.executable, "-m", "ottra.channel", "--spice", str(path)], cwd=root,
                   check=True)
    text = path.read_text()
    assert text.startswith("*")
    assert ".subckt channel3 in_a in_v in_b out_a out_v out_b gnd params: i_a=0 i_v=0 i_b=0\n" in text
    assert text.rstrip().endswith(".ends channel3")
    lines = text.splitlines()
    assert sum(line.startswith("Kav") for line in lines) >= 25
    rungs = [line for line in lines if line.startswith("Ls")]
    assert rungs and all(line.endswith(f" ic={{i_{line.split('_')[1][0]}}}") for line in rungs)
    assert {line.split("_")[1][0] for line in rungs} == {"a", "v", "b"}
    assert sum(line.startswith("Cpad_") and line.endswith(" 2e-13") for line in lines) == 6
