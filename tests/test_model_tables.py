"""Logic bench table tests"""

import numpy as np
import pytest

from ottra.model import tables

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "model_tables"


def example(samples_per_ui=4, span_ui=3):
    points = samples_per_ui * span_ui
    codes = np.arange(tables.CODES)[:, None]
    return tables.Tables(
        samples_per_ui=samples_per_ui, span_ui=span_ui,
        bases=-0.3 + 0.01 * np.arange(tables.CODES),
        pulses=1e-3 * (codes + 1) * np.sin(np.arange(points) / 3.0)[None, :],
        dsk=1e-9 + 8e-12 * np.arange(129), qd=0.7e-9 + 9e-12 * np.arange(129),
        replica=0.72e-9 + 9e-12 * np.arange(129), clock_arrival=495e-12, tempco_ppm_per_k=287.0,
        temp_c=27.0, pairing_margin=180e-12, noise=4e-3, skews=np.linspace(-30e-12, 30e-12, 17),
        offsets=np.arange(68).reshape(17, 4) * 1e-4 - 3e-3, lane_noise=np.full(17, 0.4e-3))


def test_tables_read_back_what_was_written(tmp_path):
    print("tables: a written set reads back in fs and uV")
    written = example()
    tables.write(written, tmp_path, ["a test set"])
    found = tables.read(tmp_path)
    assert found.samples_per_ui == 4 and found.span_ui == 3
    assert found.pulses == pytest.approx(written.pulses, abs=0.6e-6)
    assert found.bases == pytest.approx(written.bases, abs=0.6e-6)
    assert found.dsk[100] == pytest.approx(1.8e-9, abs=1e-15)
    assert found.replica[0] == pytest.approx(0.72e-9, abs=1e-15)
    assert found.offsets[16, 3] == pytest.approx(67e-4 - 3e-3, abs=0.6e-6)
    assert found.skews[0] == pytest.approx(-30e-12, abs=1e-15)
    assert found.clock_arrival == pytest.approx(495e-12)
    assert found.tempco_ppm_per_k == 287
    assert found.noise == pytest.approx(4e-3)


def test_units_are_femtoseconds_and_microvolts(tmp_path):
    tables.write(example(), tmp_path)
    clock = dict(line.split() for line in (tmp_path / "clock.tab").read_text().splitlines()
                 if not line.startswith("#"))
    assert clock["ui_fs"] == "500000"
    assert clock["clock_arrival_fs"] == "495000"
    assert clock["noise_uv"] == "4000"
    first = [line for line in (tmp_path / "pulse.tab").read_text().splitlines() if not line.startswith("#")]
    assert first[0] == "16 4 3"
    assert first[1].split()[:2] == ["0", "-300000"]
    lane = [line for line in (tmp_path / "lanes.tab").read_text().splitlines() if not line.startswith("#")][0]
    assert lane.split()[:3] == ["0", "-30000", "-3000"]


def test_committed_case_reads():
    found = tables.read(CASES / "good")
    assert found.pulses.shape == (16, 12)
    assert found.qd[128] == pytest.approx(0.7e-9 + 9e-12 * 128, abs=1e-15)


@pytest.mark.parametrize("case", ["missing_file", "short_line", "garbled_value", "late_comment",
                                  "missing_key", "wrong_code"])
def test_bad_tables_fail(case):
    print(f"tables: case {case} must fail")
    with pytest.raises(tables.TableError):
        tables.read(CASES / case)


def test_writer_refuses_a_wrong_shape(tmp_path):
    broken = example()
    broken.skews = np.zeros(16)
    with pytest.raises(tables.TableError):
        tables.write(broken, tmp_path)


def test_nominal_tables_of_every_corner_write_and_read(tmp_path):
    from ottra.model import nominal

    print("tables: nominal tables of every recorded corner")
    assert set(nominal.RECORDS) == {"typical", "slow", "fast"}
    for corner in nominal.RECORDS:
        folder = tmp_path / corner
        assert tables.main(["--nominal", corner, str(folder)]) == 0
        found = tables.read(folder)
        assert np.all(np.diff(found.dsk) > 0) and np.all(np.diff(found.qd) > 0)
        assert found.pulses.max() > 0.05


def test_nominal_refuses_an_unknown_corner(tmp_path):
    with pytest.raises(SystemExit):
        tables.main(["--nominal", "nokit", str(tmp_path)])
