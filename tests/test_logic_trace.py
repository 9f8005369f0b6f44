"""Training trace tests"""

import pytest

from ottra import training_trace

TRACE = """\
lane model: tables from somewhere
case training starts at 0 ns
trace training 0 qd 0 0
trace training 0 dsk 0 64
trace training 0 dsk 1 64
trace training 0 eq 0 8
trace training 0 eq 1 8
trace training 77 qd 0 1
trace training 300 dsk 1 70
trace training 310 dsk 0 58
trace training 400 eq 1 11
trace reach 5 dsk 0 12
reset_word_clocks = 584
"""


def test_steps_of_each_lane_and_code():
    steps, reset_clocks = training_trace.parse(TRACE)
    assert reset_clocks == 584
    assert steps["qd"][0] == [(0, 0), (77, 1)]
    assert steps["dsk"][0] == [(0, 64), (310, 58)]
    assert steps["dsk"][1] == [(0, 64), (300, 70)]
    assert steps["eq"][0] == [(0, 8)]
    assert steps["eq"][1] == [(0, 8), (400, 11)]


def test_only_the_named_case_is_kept():
    steps, _ = training_trace.parse(TRACE)
    assert (5, 12) not in steps["dsk"][0]
    with pytest.raises(training_trace.TraceError):
        training_trace.parse(TRACE, case="wake")


def test_unfinished_training_has_no_reset_time():
    text = TRACE.replace("reset_word_clocks = 584\n", "")
    assert training_trace.parse(text)[1] is None


def test_step_line_holds_the_last_value():
    assert training_trace.step_line([(0, 64), (310, 58)], 500) == ([0, 310, 500], [64, 58, 58])


@pytest.mark.parametrize("bad", ["trace training 12 dsk 0", "trace training 12 dsk 0 6x", "trace training 12 skew 0 6",
                                 "trace training 5 qd 0 3"])
def test_a_garbled_or_backward_line_fails(bad):
    with pytest.raises(training_trace.TraceError):
        training_trace.parse(TRACE.replace("trace training 77 qd 0 1", "trace training 77 qd 0 1\n" + bad))


def test_no_trace_fails():
    with pytest.raises(training_trace.TraceError):
        training_trace.parse("case training pass\nreset_word_clocks = 584\n")


def test_plot_writes_a_png(tmp_path):
    traces = {"typical": training_trace.parse(TRACE)}
    training_trace.plot(traces, tmp_path / "trace.png", lanes=(0, 1))
    assert (tmp_path / "trace.png").read_bytes()[:4] == b"\x89PNG"
    with pytest.raises(training_trace.TraceError):
        training_trace.plot(traces, tmp_path / "other.png", lanes=(0, 5))


def test_a_missing_bench_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(training_trace, "BENCH", tmp_path / "no_bench")
    assert training_trace.main(["--folder", str(tmp_path), "--out", str(tmp_path / "trace.png")]) == 1
    assert "training_trace:" in capsys.readouterr().out
    assert not (tmp_path / "trace.png").exists()
