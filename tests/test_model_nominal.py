"""Nominal record tests"""

import numpy as np
import pytest

from ottra.model import characterise, nominal


def fake_characterisation(zero=0.9e9, pole=4e9, delay=150e-12):
    direct, high_pass = nominal.paths(50.0, zero, pole, delay)
    weights = [(0.8 - 0.04 * code, 0.05 * code) for code in range(16)]
    pulses = np.array([a * direct + b * high_pass for a, b in weights])
    return characterisation_of(pulses), weights


def characterisation_of(pulses):
    return characterise.Characterisation(
        corner="typical", vdd=1.2, temp_c=27.0, bases=np.linspace(-0.4, -0.1, 16), pulses=pulses,
        pullup_ohm=51.0, pulldown_ohm=49.0, pad_swing=0.55, clock_arrival=0.49e-9, delay_codes=[0, 64, 128],
        delays=np.array([[1.1e-9, 0.75e-9, 0.73e-9], [1.65e-9, 1.3e-9, 1.27e-9], [2.2e-9, 1.87e-9, 1.84e-9]]),
        delay_failures=[], detector_delay=40e-12, flop_instant=14e-12, detector_instant=60e-12, slicer_instant=58e-12, slicer_offset=0.0,
        slicer_hysteresis=0.0, pad_noise=1e-3, rail_droop=30e-3, tempco_ppm_per_k=290.0, cpu_seconds={})


def test_fit_recovers_the_paths_it_was_built_from():
    print("nominal: the two-path fit returns the zero, pole, delay and weights it was given")
    found, weights = fake_characterisation()
    fields, error = nominal.fit(found)
    assert error < 1e-5
    assert fields["zero_hz"] == pytest.approx(0.9e9, rel=0.02)
    assert fields["pole_hz"] == pytest.approx(4e9, rel=0.02)
    assert fields["delay_s"] == pytest.approx(150e-12, abs=2e-12)
    assert fields["direct"][3] == pytest.approx(weights[3][0], rel=0.02)
    assert fields["high_pass"][12] == pytest.approx(weights[12][1], rel=0.02)


def test_record_rebuilds_the_bank():
    found, _ = fake_characterisation()
    record, _ = nominal.record_of(found)
    model = nominal.from_record("typical", record)
    assert model.pulses == pytest.approx(found.pulses, abs=1e-4)
    assert model.replica[0] == pytest.approx(0.73e-9 + 60e-12 - 40e-12)
    assert model.dsk[128] == pytest.approx(2.2e-9)
    tables = model.tables()
    assert tables.tempco_ppm_per_k == 290.0


def test_every_record_holds_the_same_fields():
    fields = None
    for corner, record in nominal.RECORDS.items():
        assert len(record["bases"]) == 16 and len(record["direct"]) == 16, corner
        fields = fields or set(record)
        assert set(record) == fields, corner


def test_codes_that_lost_the_clock_are_left_out_of_the_record():
    found, _ = fake_characterisation()
    found.delays[2] = np.nan
    record, _ = nominal.record_of(found)
    assert record["delay_codes"] == [0, 64]
    model = nominal.from_record("slow", record)
    assert model.dsk[128] == pytest.approx(1.1e-9 + 2 * 0.55e-9)
    found.delays[1] = np.nan
    with pytest.raises(ValueError):
        nominal.record_of(found)
