import math

import numpy as np
import pytest

from conftest import parse_figures, run_script, write_columns
from measure import wake_tone
from measure.spicedata import MeasureError

FREQUENCY = 6e9
STEP = 4e-12
AMPLITUDE = 4.47e-3
EDGE = 4.05e-9
VDD = 1.2

# Within 1 dB once 1 - exp(-x / tau) reaches 10^(-1/20)
TAUS_TO_1DB = math.log(1 / (1 - 10 ** (-1 / 20)))


# SYNTHETIC BENCHES
def columns_for(time, gain, enable, mode=None, reference=None, drift=None):
    vin = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time)
    vout = gain * AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time + 0.7)
    if drift is not None:
        vout = vout + drift
    return {"time": time, "vin": vin, "vout": vout, "enable": enable,
            "mode": np.zeros_like(time) if mode is None else mode,
            "reference": np.full_like(time, 1e-4) if reference is None else reference}


def ramp(time, points):
    """A pin driven through the given (time, level) corners."""
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def rise(time, edge, delay, tau, final_db, off_db):
    since = np.clip(time - edge - delay, 0, None)
    return np.maximum(10 ** (final_db / 20) * (1 - np.exp(-since / tau)), 10 ** (off_db / 20))


def waking(stop=30e-9, delay=1e-9, tau=3e-9, final_db=17.0, off_db=-30.0, drift=None):
    time = np.arange(0, stop + STEP / 2, STEP)
    enable = ramp(time, [(0, 0), (4e-9, 0), (4.1e-9, VDD), (stop, VDD)])
    return columns_for(time, rise(time, EDGE, delay, tau, final_db, off_db), enable,
                       drift=None if drift is None else drift(time))


def bench(tmp_path, columns=None):
    write_columns(tmp_path / "wake_tone.dat", columns or waking())
    return tmp_path


# WAKE
def test_first_order_wake(tmp_path):
    values = wake_tone.measure(bench(tmp_path))
    assert values["t_gain_settle_ns"] == pytest.approx(1 + 3 * TAUS_TO_1DB, abs=0.1)
    assert values["gain_final_db"] == pytest.approx(17.0, abs=0.01)
    assert values["gain_off_db"] == pytest.approx(-30.0, abs=0.1)
    assert values["edge_ns"] == pytest.approx(EDGE * 1e9, abs=1e-3)


def test_a_narrower_band_takes_longer(tmp_path):
    values = wake_tone.measure(bench(tmp_path), band_db=0.5)
    expected = 1 + 3 * math.log(1 / (1 - 10 ** (-0.5 / 20)))
    assert values["t_gain_settle_ns"] == pytest.approx(expected, abs=0.1)


def test_bias_moving_under_the_tone_is_not_gain(tmp_path):
    # 100 mV of differential drift settling with the bias, against a 30 mV output tone
    drift = lambda time: 0.1 * np.exp(-np.clip(time - EDGE, 0, None) / 3e-9) * (time > EDGE)
    values = wake_tone.measure(bench(tmp_path, waking(drift=drift)))
    assert values["t_gain_settle_ns"] == pytest.approx(1 + 3 * TAUS_TO_1DB, abs=0.15)


def test_overshoot_counts_until_it_returns(tmp_path):
    columns = waking()
    time = columns["time"]
    bump = 1 + 0.3 * np.exp(-((time - EDGE - 14e-9) / 2e-9) ** 2)
    columns["vout"] = columns["vout"] * bump
    values = wake_tone.measure(bench(tmp_path, columns))
    # 1 dB over is a factor of 1.122, reached about 2.3 ns past the bump's peak
    assert values["t_gain_settle_ns"] == pytest.approx(14 + 2 * math.sqrt(math.log(0.3 / 0.122)), abs=0.15)


def test_trace_one_point_a_nanosecond(tmp_path):
    directory = bench(tmp_path)
    times, gains = wake_tone.trace(directory, EDGE)
    assert np.allclose(np.diff(times), 1e-9)
    assert times[0] == pytest.approx(-2e-9, abs=1e-12)
    late = np.flatnonzero(times >= 24e-9)
    assert np.allclose(gains[late], 17.0, atol=0.01)


def test_command_line(tmp_path):
    run = run_script("wake_tone", bench(tmp_path), "--sequence", "wake")
    assert run.returncode == 0, run.stderr
    assert parse_figures(run.stdout)["t_gain_settle_ns"] == pytest.approx(1 + 3 * TAUS_TO_1DB, abs=0.1)


# MODES
def mode_steps(stop=40e-9, tau=2e-9):
    time = np.arange(0, stop + STEP / 2, STEP)
    enable = ramp(time, [(0, VDD), (4e-9, VDD), (4.1e-9, 0), (10e-9, 0), (10.1e-9, VDD), (stop, VDD)])
    mode = ramp(time, [(0, 0), (7e-9, 0), (7.1e-9, VDD), (30e-9, VDD), (30.1e-9, 0), (stop, 0)])
    low = rise(time, 10.05e-9, 0.5e-9, tau, 8.0, -35.0)
    gain = np.where(time < 4.05e-9, 10 ** (17.0 / 20), np.where(time < 30.05e-9, low, 10 ** (17.2 / 20)))
    return columns_for(time, gain, enable, mode=mode)


def test_modes(tmp_path):
    values = wake_tone.measure(bench(tmp_path, mode_steps()), "modes")
    assert values["gain_hg_before_db"] == pytest.approx(17.0, abs=0.01)
    assert values["gain_lg_after_db"] == pytest.approx(8.0, abs=0.01)
    assert values["gain_hg_after_db"] == pytest.approx(17.2, abs=0.01)
    assert values["t_gain_settle_ns"] == pytest.approx(0.5 + 2 * TAUS_TO_1DB, abs=0.1)


def test_modes_out_of_order(tmp_path):
    columns = mode_steps()
    time = columns["time"]
    # low gain selected only after the IP is on again
    columns["mode"] = ramp(time, [(0, 0), (12e-9, 0), (12.1e-9, VDD), (30e-9, VDD), (30.1e-9, 0), (40e-9, 0)])
    with pytest.raises(MeasureError, match="low gain must be selected while the IP is off"):
        wake_tone.measure(bench(tmp_path, columns), "modes")


# REFERENCE
def reference_steps(stop=40e-9, stopped=1e-9):
    time = np.arange(0, stop + STEP / 2, STEP)
    enable = ramp(time, [(0, 0), (10e-9, 0), (10.1e-9, VDD), (stop, VDD)])
    reference = ramp(time, [(0, 1e-4), (3e-9, 1e-4), (3.1e-9, stopped), (6e-9, stopped), (6.1e-9, 1e-4), (stop, 1e-4)])
    gain = rise(time, 10.05e-9, 1e-9, 3e-9, 17.0, -30.0)
    return columns_for(time, gain, enable, reference=reference)


def test_reference_stopped_and_restarted(tmp_path):
    values = wake_tone.measure(bench(tmp_path, reference_steps()), "reference")
    assert values["reference_ua"] == pytest.approx(100)
    assert values["reference_stopped_ua"] < 0.01
    assert values["gain_off_stopped_db"] == pytest.approx(-30.0, abs=0.1)
    assert values["t_gain_settle_ns"] == pytest.approx(1 + 3 * TAUS_TO_1DB, abs=0.1)


def test_reference_that_never_stops(tmp_path):
    with pytest.raises(MeasureError, match="must stop once and restart"):
        wake_tone.measure(bench(tmp_path, reference_steps(stopped=5e-5)), "reference")


# REFUSED RECORDS
def test_not_settled_at_the_end(tmp_path):
    with pytest.raises(MeasureError, match="has not settled; lengthen the run"):
        wake_tone.measure(bench(tmp_path, waking(tau=12e-9)))


def test_never_off(tmp_path):
    columns = waking(off_db=16.8)
    with pytest.raises(MeasureError, match="was not off"):
        wake_tone.measure(bench(tmp_path, columns))


def test_run_too_short(tmp_path):
    with pytest.raises(MeasureError, match="too short"):
        wake_tone.measure(bench(tmp_path, waking(stop=5e-9)))


def thinned(drop):
    columns = waking()
    keep = np.ones_like(columns["time"], dtype=bool)
    keep[drop] = False
    return {name: values[keep] for name, values in columns.items()}


def test_coarse_step(tmp_path):
    # 8 ps over one stretch is still fine, 40 ps is not
    wake_tone.measure(bench(tmp_path, thinned(slice(5000, 5100, 2))))
    with pytest.raises(MeasureError, match="coarser than a period over 8"):
        wake_tone.measure(bench(tmp_path, thinned(slice(5001, 5010))))


def test_no_tone_at_the_input(tmp_path):
    columns = waking()
    columns["vin"] = AMPLITUDE * np.sin(2 * np.pi * 5e9 * columns["time"])
    with pytest.raises(MeasureError, match="no clean tone"):
        wake_tone.measure(bench(tmp_path, columns))


def test_no_edge(tmp_path):
    columns = waking()
    columns["enable"] = np.full_like(columns["time"], VDD)
    with pytest.raises(MeasureError, match="enable has edges none, where rising is needed"):
        wake_tone.measure(bench(tmp_path, columns))


def test_missing_column(tmp_path):
    columns = waking()
    del columns["reference"]
    with pytest.raises(MeasureError, match="reference"):
        wake_tone.measure(bench(tmp_path, columns))


def test_garbled_table_fails_on_the_command_line(tmp_path):
    path = bench(tmp_path) / "wake_tone.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    run = run_script("wake_tone", tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "not a number" in run.stderr


def test_truncated_table(tmp_path):
    path = bench(tmp_path) / "wake_tone.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 2)[0]]) + "\n")
    with pytest.raises(MeasureError, match="fields where the header has"):
        wake_tone.measure(tmp_path)


def test_unknown_sequence(tmp_path):
    with pytest.raises(MeasureError, match="is not one of wake, modes, reference"):
        wake_tone.measure(bench(tmp_path), "sleep")
