# ----------------------------------------------------------------------------
# test_taufit.py : tests of the regeneration time constant fit
# ----------------------------------------------------------------------------
import math

import pytest

from vaslo import taufit

TAU = 40e-12
T0 = 150e-12


def delay_ns(overdrive_mv):
    return (T0 + TAU * math.log(1.0 / (overdrive_mv * 1e-3))) * 1e9


def write(tmp_path, lines):
    path = tmp_path / taufit.FILE_NAME
    path.write_text("\n".join(lines) + "\n")
    return path


def bench_lines(order):
    # the 1 mV point lies off the line, as a large-signal point does
    points = [(1.0, delay_ns(1.0) + 0.2), (0.1, delay_ns(0.1)), (0.01, delay_ns(0.01))]
    if order == "descending":
        points.reverse()
    return ["# overdrive_mv delay_ns"] + [f"{o:.6g} {d:.9g}" for o, d in points]


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_known_answer(tmp_path, order):
    tau, t0 = taufit.fit(taufit.read_points(write(tmp_path, bench_lines(order))))
    assert tau == pytest.approx(TAU, rel=1e-4)
    assert t0 == pytest.approx(T0, rel=1e-4)


def test_large_signal_point_left_out():
    points = [(1.0, delay_ns(1.0) - 0.5), (0.1, delay_ns(0.1)), (0.01, delay_ns(0.01))]
    tau, _ = taufit.fit(points)
    assert tau == pytest.approx(TAU, rel=1e-4)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path, bench_lines("ascending"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert taufit.main([]) == 0
    out = capsys.readouterr().out
    assert "tau_ps = 40\n" in out
    assert "t0_ps = 150\n" in out


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_shrinking_delay_fails():
    with pytest.raises(taufit.FitError):
        taufit.fit([(0.1, delay_ns(0.01)), (0.01, delay_ns(0.1))])


def test_one_small_signal_point_fails():
    with pytest.raises(taufit.FitError):
        taufit.fit([(1.0, delay_ns(1.0)), (0.1, delay_ns(0.1))])


@pytest.mark.parametrize("line", ["0.1", "0.1 abc", "0.1 1.0 2.0", "0.1 nan", "-0.01 1.2", "0.01 0"])
def test_garbled_line_fails(tmp_path, line):
    path = write(tmp_path, bench_lines("ascending") + [line])
    with pytest.raises(taufit.FitError):
        taufit.read_points(path)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert taufit.main([]) != 0


def test_empty_file_fails(tmp_path):
    assert taufit.main([str(write(tmp_path, ["# nothing"]))]) != 0
