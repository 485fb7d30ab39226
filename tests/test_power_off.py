import numpy as np
import pytest

from conftest import parse_figures, run_script, write_columns
from measure import power_off
from measure.spicedata import MeasureError


# SYNTHETIC BENCH
def off_state(time=None):
    # 1.2 uA of leakage and gates at 9 and 9.5 mV from 20 ns on, after a settling start
    if time is None:
        time = np.linspace(0, 31e-9, 311)
    settle = np.exp(-time / 2e-9)
    return {"time": time, "ivdd": 1.2e-6 * (1 + settle), "reference": np.full_like(time, 110e-6),
            "gate_p": 9e-3 + 0.3 * settle, "gate_n": 9.5e-3 + 0.3 * settle, "lifted": 8.9e-3 + 0.0 * time}


def bench(tmp_path, columns=None):
    write_columns(tmp_path / "power_off.dat", columns or off_state())
    return tmp_path


# FIGURES
def test_settled_figures(tmp_path):
    values = power_off.measure(bench(tmp_path))
    assert values["i_off_ua"] == pytest.approx(1.2, rel=1e-3)
    assert values["v_gate_off_mv"] == pytest.approx(9.5, rel=1e-3)
    assert values["v_gate_p_off_mv"] == pytest.approx(9.0, rel=1e-3)
    assert values["v_lifted_off_mv"] == pytest.approx(8.9, rel=1e-6)
    assert values["iref_off_ua"] == pytest.approx(110, rel=1e-6)


def test_the_higher_gate_is_the_figure_either_way(tmp_path):
    columns = off_state()
    columns["gate_p"], columns["gate_n"] = columns["gate_n"], columns["gate_p"]
    assert power_off.measure(bench(tmp_path, columns))["v_gate_off_mv"] == pytest.approx(9.5, rel=1e-3)


def test_command_line(tmp_path):
    run = run_script("power_off", bench(tmp_path))
    assert run.returncode == 0, run.stderr
    assert parse_figures(run.stdout)["i_off_ua"] == pytest.approx(1.2, rel=1e-3)


# REFUSED RECORDS
def test_gates_still_falling(tmp_path):
    columns = off_state()
    columns["gate_p"] = 9e-3 + 0.2 * np.exp(-columns["time"] / 10e-9)
    with pytest.raises(MeasureError, match="gate_p swings .* so it has not settled"):
        power_off.measure(bench(tmp_path, columns))


def test_current_still_moving(tmp_path):
    columns = off_state()
    columns["ivdd"] = 1.2e-6 * (1 + 0.5 * np.sin(columns["time"] / 1e-9))
    with pytest.raises(MeasureError, match="ivdd swings"):
        power_off.measure(bench(tmp_path, columns))


def test_current_of_the_wrong_sign(tmp_path):
    columns = off_state()
    columns["ivdd"] = -columns["ivdd"]
    with pytest.raises(MeasureError, match="is not positive"):
        power_off.measure(bench(tmp_path, columns))


def test_run_too_short(tmp_path):
    with pytest.raises(MeasureError, match="not inside the data"):
        power_off.measure(bench(tmp_path, off_state(np.linspace(0, 25e-9, 251))))


def test_missing_column(tmp_path):
    columns = off_state()
    del columns["lifted"]
    with pytest.raises(MeasureError, match="missing column lifted"):
        power_off.measure(bench(tmp_path, columns))


def test_no_record(tmp_path):
    run = run_script("power_off", tmp_path)
    assert run.returncode != 0
    assert "no such file" in run.stderr
    assert run.stdout == ""
