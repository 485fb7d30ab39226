import numpy as np
import pytest

from conftest import run_script, write_columns
from measure import power
from measure.spicedata import MeasureError


# SYNTHETIC BENCH
def idle_current():
    # Dense steps up to 25 ns at 10 mA, a 1 ns ramp to 10.1 mA, then sparse steps. A plain mean
    # of the samples leans to 10 mA, the time-weighted mean over 20 to 30 ns is 10.045 mA.
    dense = np.arange(0.0, 25e-9, 0.0123e-9)
    ramp = np.array([25e-9, 25.5e-9, 26e-9])
    sparse = 26e-9 + 0.37e-9 * np.arange(1, 40)
    time = np.concatenate([dense, ramp, sparse])
    current = np.interp(time, [0, 25e-9, 26e-9, 1], [10e-3, 10e-3, 10.1e-3, 10.1e-3])
    return {"time": time, "ivdd": current, "vdd": np.full_like(time, 1.2)}


def bench(tmp_path, columns=None):
    write_columns(tmp_path / "power.dat", columns or idle_current())
    return tmp_path


# AVERAGES
def test_time_weighted_power_and_current(tmp_path):
    columns = idle_current()
    inside = (columns["time"] >= 20e-9) & (columns["time"] <= 30e-9)
    assert np.mean(columns["ivdd"][inside]) < 10.01e-3

    values = power.measure(bench(tmp_path))
    assert values["i_hg_ma"] == pytest.approx(10.045, rel=1e-9)
    assert values["p_hg_mw"] == pytest.approx(12.054, rel=1e-9)


def test_window_options(tmp_path):
    values = power.measure(bench(tmp_path), start=10e-9, stop=20e-9)
    assert values["i_hg_ma"] == pytest.approx(10.0, rel=1e-9)
    values = power.measure(tmp_path, start=24e-9, stop=34e-9)
    # 1 ns at 10 mA, 1 ns ramp at 10.05 mA average, 8 ns at 10.1 mA
    assert values["i_hg_ma"] == pytest.approx((10.0 + 10.05 + 8 * 10.1) / 10, rel=1e-9)


def test_power_uses_the_product_not_the_mean_voltage(tmp_path):
    columns = idle_current()
    # vdd steps from 1.2 V to 1.0 V at the sample at 25 ns, where the current starts to rise
    columns["vdd"] = np.where(columns["time"] < 25e-9, 1.2, 1.0)
    values = power.measure(bench(tmp_path, columns))
    # 12 mW up to the last dense sample, a linear ramp across the step into 25 ns, then 1.0 V
    gap = 25e-9 - columns["time"][columns["time"] < 25e-9][-1]
    area = (5e-9 - gap) * 12e-3 + gap * (12e-3 + 10e-3) / 2 + 1e-9 * 10.05e-3 + 4e-9 * 10.1e-3
    assert values["p_hg_mw"] == pytest.approx(area / 10e-9 * 1e3, rel=1e-9)


def test_current_drawn_by_the_ip_must_be_positive(tmp_path):
    columns = idle_current()
    columns["ivdd"] = -columns["ivdd"]
    with pytest.raises(MeasureError, match=r"mean ivdd -10\.0\d mA is not positive"):
        power.measure(bench(tmp_path, columns))


def test_unsettled_current(tmp_path):
    columns = idle_current()
    late = columns["time"] > 27e-9
    columns["ivdd"] = np.where(late, columns["ivdd"] * 1.03, columns["ivdd"])
    with pytest.raises(MeasureError, match="has not settled"):
        power.measure(bench(tmp_path, columns))


def test_ripple_option(tmp_path):
    with pytest.raises(MeasureError, match="more than 0.5 %"):
        power.measure(bench(tmp_path), ripple=0.005)


# REJECTED INPUTS
def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        power.measure(tmp_path)


def test_missing_column(tmp_path):
    columns = idle_current()
    del columns["vdd"]
    with pytest.raises(MeasureError, match="missing column vdd"):
        power.measure(bench(tmp_path, columns))


def test_garbled_line(tmp_path):
    path = bench(tmp_path) / "power.dat"
    lines = path.read_text().splitlines()
    lines[50] = lines[50] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=r"power.dat:51: 4 fields where the header has 3"):
        power.measure(tmp_path)


def test_non_finite_value(tmp_path):
    columns = idle_current()
    columns["ivdd"][1700] = np.inf
    with pytest.raises(MeasureError, match="not finite"):
        power.measure(bench(tmp_path, columns))


def test_repeated_time(tmp_path):
    columns = idle_current()
    columns["time"][10] = columns["time"][9]
    with pytest.raises(MeasureError, match="time is repeated or not increasing"):
        power.measure(bench(tmp_path, columns))


def test_time_going_back(tmp_path):
    columns = idle_current()
    columns["time"] = columns["time"][::-1].copy()
    with pytest.raises(MeasureError, match="time is repeated or not increasing"):
        power.measure(bench(tmp_path, columns))


def test_window_outside_the_data(tmp_path):
    with pytest.raises(MeasureError, match="not inside the data"):
        power.measure(bench(tmp_path), start=30e-9, stop=50e-9)
    with pytest.raises(MeasureError, match="not inside the data"):
        power.measure(tmp_path, start=-1e-9, stop=5e-9)


def test_reversed_window(tmp_path):
    with pytest.raises(MeasureError, match="empty or reversed"):
        power.measure(bench(tmp_path), start=30e-9, stop=20e-9)


def test_window_with_too_few_points(tmp_path):
    # Sparse steps of 0.37 ns put six points between 27 and 29 ns
    with pytest.raises(MeasureError, match="holds 6 points, at least 10"):
        power.measure(bench(tmp_path), start=27e-9, stop=29e-9)


# COMMAND LINE
def test_cli_prints_the_figures(tmp_path):
    bench(tmp_path)
    result = run_script("power", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["p_hg_mw = 12.054", "i_hg_ma = 10.045"]


def test_cli_directory_from_environment(tmp_path):
    bench(tmp_path)
    result = run_script("power", "--from-ns", "10", "--to-ns", "20", environment={"SIGNOFF_DIR": tmp_path})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["p_hg_mw = 12", "i_hg_ma = 10"]


def test_cli_refuses_bad_input_with_nothing_on_stdout(tmp_path):
    bench(tmp_path)
    result = run_script("power", tmp_path, "--to-ns", "60")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not inside the data" in result.stderr

    result = run_script("power")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
