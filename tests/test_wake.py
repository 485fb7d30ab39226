import numpy as np
import pytest

from conftest import parse_figures, run_script, write_columns
from measure import wake
from measure.spicedata import MeasureError

EDGE = 10.05e-9


# SYNTHETIC BENCH
def waking(delay_p=12e-9, delay_n=12e-9, tau=8e-9, stop=170e-9, final=6.5e-3):
    # Off until a delay after the edge, then a first-order rise; within 10% at delay + tau ln 10
    time = np.linspace(0, stop, int(stop / 0.1e-9) + 1)
    enable = np.interp(time, [0, 10e-9, 10.1e-9, stop], [0, 0, 1.2, 1.2])
    columns = {"time": time, "enable": enable}
    for side, delay in (("p", delay_p), ("n", delay_n)):
        since = np.clip(time - EDGE - delay, 0, None)
        columns[f"drain_{side}"] = final * (1 - np.exp(-since / tau)) + 1e-9
    return columns


def bench(tmp_path, columns=None):
    write_columns(tmp_path / "wake.dat", columns or waking())
    return tmp_path


# FIGURES
def test_first_order_wake(tmp_path):
    values = wake.measure(bench(tmp_path))
    expected = (12e-9 + 8e-9 * np.log(10)) * 1e9
    assert values["t_wake_p_ns"] == pytest.approx(expected, abs=0.05)
    assert values["t_wake_ns"] == pytest.approx(expected, abs=0.05)
    assert values["drain_p_ma"] == pytest.approx(6.5, rel=1e-6)


def test_the_slower_side_is_the_figure_either_way(tmp_path):
    slow = (20e-9 + 8e-9 * np.log(10)) * 1e9
    for delays in ((12e-9, 20e-9), (20e-9, 12e-9)):
        values = wake.measure(bench(tmp_path, waking(*delays)))
        assert values["t_wake_ns"] == pytest.approx(slow, abs=0.05)


def test_overshoot_counts_until_it_returns(tmp_path):
    columns = waking()
    # a bump to 25% over the final value, back inside the band by 60 ns after the edge
    time = columns["time"]
    columns["drain_p"] = columns["drain_p"] + 6.5e-3 * 0.25 * np.exp(-((time - EDGE - 45e-9) / 8e-9) ** 2)
    values = wake.measure(bench(tmp_path, columns))
    assert 50 < values["t_wake_p_ns"] < 60


def test_command_line(tmp_path):
    run = run_script("wake", bench(tmp_path))
    assert run.returncode == 0, run.stderr
    assert parse_figures(run.stdout)["t_wake_ns"] == pytest.approx(30.42, abs=0.05)


# REFUSED RECORDS
def test_not_settled_at_the_end(tmp_path):
    with pytest.raises(MeasureError, match="has not settled"):
        wake.measure(bench(tmp_path, waking(tau=60e-9)))


def test_never_off(tmp_path):
    columns = waking()
    columns["drain_n"] = np.full_like(columns["time"], 6.5e-3)
    with pytest.raises(MeasureError, match="already within 10% of its final value before the edge"):
        wake.measure(bench(tmp_path, columns))


def test_no_edge(tmp_path):
    columns = waking()
    columns["enable"] = np.full_like(columns["time"], 1.2)
    with pytest.raises(MeasureError, match="no edge was driven"):
        wake.measure(bench(tmp_path, columns))


def test_two_edges(tmp_path):
    columns = waking()
    time = columns["time"]
    columns["enable"] = np.where((time > 5e-9) & (time < 7e-9), 1.2, columns["enable"])
    with pytest.raises(MeasureError, match="one rising edge is needed"):
        wake.measure(bench(tmp_path, columns))


def test_run_too_short(tmp_path):
    with pytest.raises(MeasureError, match="too short"):
        wake.measure(bench(tmp_path, waking(stop=25e-9)))


def test_bad_band(tmp_path):
    with pytest.raises(MeasureError, match="band 1.5 is not a fraction"):
        wake.measure(bench(tmp_path), band=1.5)
