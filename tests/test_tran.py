import math

import numpy as np
import pytest

from conftest import run_script, write_columns
from measure import tran
from measure.spicedata import MeasureError

FREQUENCY = 6e9
VDD = 1.2
VIN_AMPLITUDE = 0.02
TAU_CM = 0.25e-9
NAMES = [
    "gain_hg_db",
    "gain_hg1_db",
    "gain_hg2_db",
    "gain_lg_db",
    "step_db",
    "settle_lg_ns",
    "settled_lg",
    "settle_hg_ns",
    "settled_hg",
]


# SYNTHETIC BENCH
def ramp(time, center, rise):
    return np.clip((time - center) / rise + 0.5, 0.0, 1.0)


def mode_step(time, center, before, after, tau=0.1e-9):
    # Output amplitude moves from one mode to the other with a short relaxation after the edge
    late = time >= center
    settled = after + (before - after) * np.exp(-(time - center) / tau)
    return np.where(late, settled, before)


def waveform(
    gains_db=(15.0, 5.0, 14.0),
    edges=(6e-9, 12e-9, None),
    stop=18e-9,
    cm_steps=(0.04, -0.03),
    seed=1,
    invert=False,
):
    rng = np.random.default_rng(seed)
    period = 1 / FREQUENCY
    steps = period / 40 * rng.uniform(0.5, 1.5, size=int(stop / (period / 40)) + 400)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]

    rise = 50e-12
    vmode = np.zeros_like(time)
    sign = 1.0
    for edge in edges:
        if edge is not None:
            vmode += sign * VDD * ramp(time, edge, rise)
            sign = -sign
    if invert:
        vmode = VDD - vmode

    gains = [10 ** (g / 20) for g in gains_db]
    amplitude = np.full_like(time, gains[0])
    amplitude = mode_step(time, edges[0], gains[0], gains[1]) if edges[0] is not None else amplitude
    if edges[1] is not None:
        amplitude = np.where(time >= edges[1], mode_step(time, edges[1], gains[1], gains[2]), amplitude)

    omega = 2 * np.pi * FREQUENCY
    vin = VIN_AMPLITUDE * np.sin(omega * time + 0.3) + 1e-3
    vout = amplitude * VIN_AMPLITUDE * np.sin(omega * time + 1.4) + 4e-3 * np.sin(2 * omega * time) - 0.02

    vcm = np.full_like(time, 0.7)
    for edge, size in zip(edges[:2], cm_steps):
        if edge is not None:
            vcm += np.where(time >= edge, size * np.exp(-(np.maximum(time - edge, 0)) / TAU_CM), 0.0)
    return {"time": time, "vin": vin, "vout": vout, "vmode": vmode, "vcm": vcm}


def bench(tmp_path, **options):
    write_columns(tmp_path / "tran.dat", waveform(**options))
    return tmp_path


# GAINS AND SEGMENTS
def test_gain_per_segment_and_step(tmp_path):
    values = tran.measure(bench(tmp_path), VDD)
    assert values["gain_hg1_db"] == pytest.approx(15.0, abs=0.01)
    assert values["gain_lg_db"] == pytest.approx(5.0, abs=0.01)
    assert values["gain_hg2_db"] == pytest.approx(14.0, abs=0.01)
    assert values["gain_hg_db"] == pytest.approx(14.0, abs=0.01)
    assert values["step_db"] == pytest.approx(9.0, abs=0.02)


def test_lower_high_gain_segment_wins_in_either_order(tmp_path):
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    low_first = tran.measure(bench(first, gains_db=(13.5, 4.0, 16.0)), VDD)
    low_second = tran.measure(bench(second, gains_db=(16.0, 4.0, 13.5)), VDD)
    assert low_first["gain_hg_db"] == pytest.approx(13.5, abs=0.01)
    assert low_second["gain_hg_db"] == pytest.approx(13.5, abs=0.01)
    assert low_first["gain_hg1_db"] == pytest.approx(13.5, abs=0.01)
    assert low_first["gain_hg2_db"] == pytest.approx(16.0, abs=0.01)
    assert low_second["gain_hg1_db"] == pytest.approx(16.0, abs=0.01)
    assert low_second["gain_hg2_db"] == pytest.approx(13.5, abs=0.01)
    assert low_first["step_db"] == pytest.approx(9.5, abs=0.02)


def test_gain_is_ratio_to_vin_not_to_a_fixed_drive(tmp_path):
    columns = waveform()
    columns["vin"] = columns["vin"] * 0.5
    write_columns(tmp_path / "tran.dat", columns)
    values = tran.measure(tmp_path, VDD)
    assert values["gain_hg1_db"] == pytest.approx(15.0 + 20 * math.log10(2), abs=0.01)


def test_inverted_mode_pin_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="falling, rising"):
        tran.measure(bench(tmp_path, invert=True), VDD)


def test_edges_follow_the_threshold_at_half_supply(tmp_path):
    # The same pin read against a 3 V supply never reaches 1.5 V, so no edge is found
    with pytest.raises(MeasureError, match="edges none"):
        tran.measure(bench(tmp_path), 3.0)


# SETTLING
def test_settle_times_after_each_edge(tmp_path):
    values = tran.measure(bench(tmp_path), VDD)
    # 0.04 exp(-t/tau) = 5 mV at tau ln 8, 0.03 exp(-t/tau) = 5 mV at tau ln 6
    assert values["settle_lg_ns"] == pytest.approx(TAU_CM * math.log(8) * 1e9, abs=0.005)
    assert values["settle_hg_ns"] == pytest.approx(TAU_CM * math.log(6) * 1e9, abs=0.005)
    assert values["settled_lg"] == 1
    assert values["settled_hg"] == 1


def test_tolerance_option_moves_the_settle_time(tmp_path):
    values = tran.measure(bench(tmp_path), VDD, tolerance=10e-3)
    assert values["settle_lg_ns"] == pytest.approx(TAU_CM * math.log(4) * 1e9, abs=0.005)
    assert values["settle_hg_ns"] == pytest.approx(TAU_CM * math.log(3) * 1e9, abs=0.005)


def test_common_mode_that_never_settles_reports_the_segment(tmp_path):
    columns = waveform()
    time = columns["time"]
    # A drift of 10 mV/ns after the second edge stays outside 5 mV of any window mean
    columns["vcm"] = columns["vcm"] + np.where(time >= 12e-9, 1e7 * (time - 12e-9), 0.0)
    write_columns(tmp_path / "tran.dat", columns)
    values = tran.measure(tmp_path, VDD)
    assert values["settled_hg"] == 0
    assert values["settle_hg_ns"] == pytest.approx((time[-1] - 12e-9) * 1e9, abs=0.01)
    assert values["settled_lg"] == 1


# REJECTED INPUTS
def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        tran.measure(tmp_path, VDD)


def test_missing_column(tmp_path):
    columns = waveform()
    del columns["vcm"]
    write_columns(tmp_path / "tran.dat", columns)
    with pytest.raises(MeasureError, match="missing column vcm"):
        tran.measure(tmp_path, VDD)


def test_garbled_line(tmp_path):
    path = bench(tmp_path) / "tran.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        tran.measure(tmp_path, VDD)


def test_non_finite_value(tmp_path):
    columns = waveform()
    columns["vout"][200] = np.nan
    write_columns(tmp_path / "tran.dat", columns)
    with pytest.raises(MeasureError, match="not finite"):
        tran.measure(tmp_path, VDD)


def test_repeated_time(tmp_path):
    columns = waveform()
    columns["time"][300] = columns["time"][299]
    write_columns(tmp_path / "tran.dat", columns)
    with pytest.raises(MeasureError, match="time is repeated or not increasing"):
        tran.measure(tmp_path, VDD)


def test_time_going_back(tmp_path):
    columns = waveform()
    columns["time"][300] = columns["time"][298] - 1e-13
    write_columns(tmp_path / "tran.dat", columns)
    with pytest.raises(MeasureError, match="time is repeated or not increasing"):
        tran.measure(tmp_path, VDD)


def test_no_edge(tmp_path):
    with pytest.raises(MeasureError, match="edges none"):
        tran.measure(bench(tmp_path, edges=(None, None, None)), VDD)


def test_three_edges(tmp_path):
    with pytest.raises(MeasureError, match="rising, falling, rising"):
        tran.measure(bench(tmp_path, edges=(6e-9, 12e-9, 17e-9)), VDD)


def test_segment_too_short(tmp_path):
    # 24 periods take 4 ns, the low-gain segment leaves 3 ns after its margin
    with pytest.raises(MeasureError, match="the lg segment holds 3 ns"):
        tran.measure(bench(tmp_path, edges=(6e-9, 10e-9, None)), VDD)


def test_more_periods_than_a_segment_holds(tmp_path):
    with pytest.raises(MeasureError, match="the hg1 segment"):
        tran.measure(bench(tmp_path), VDD, periods=31)


def test_wrong_tone_frequency(tmp_path):
    with pytest.raises(MeasureError, match="no clean tone at 5 GHz"):
        tran.measure(bench(tmp_path), VDD, frequency=5e9)


def test_coarse_time_step(tmp_path):
    columns = waveform()
    keep = np.arange(len(columns["time"])) % 6 == 0
    write_columns(tmp_path / "tran.dat", {name: values[keep] for name, values in columns.items()})
    with pytest.raises(MeasureError, match="coarser than a period over 8"):
        tran.measure(tmp_path, VDD)


def test_supply_from_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert tran.supply_voltage(None) == 1.08
    assert tran.supply_voltage(1.32) == 1.32
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError, match="no supply voltage"):
        tran.supply_voltage(None)
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(MeasureError, match="SIGNOFF_VDD is not a number"):
        tran.supply_voltage(None)


# COMMAND LINE
def test_cli_prints_the_figures(tmp_path):
    bench(tmp_path)
    result = run_script("tran", tmp_path, "--vdd", "1.2")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    values = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert values["gain_hg_db"] == pytest.approx(14.0, abs=0.01)


def test_cli_takes_directory_and_supply_from_environment(tmp_path):
    bench(tmp_path)
    result = run_script("tran", environment={"SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": "1.2"})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].startswith("gain_hg_db = ")


def test_cli_refuses_bad_input_with_nothing_on_stdout(tmp_path):
    bench(tmp_path, invert=True)
    result = run_script("tran", tmp_path, "--vdd", "1.2")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "one rising then one falling" in result.stderr


def test_cli_without_directory_or_supply(tmp_path):
    result = run_script("tran")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr

    bench(tmp_path)
    result = run_script("tran", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_VDD" in result.stderr
