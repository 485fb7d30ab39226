import csv
import math
import sys

import numpy as np
import pytest

from conftest import ROOT, write_columns

sys.path.insert(0, str(ROOT / "sweeps"))

import model_records  # noqa: E402
from model_records import RecordError  # noqa: E402

BASE = ROOT / "tests" / "cases" / "model" / "base.txt"
STEP = 1e-12
PERIOD = 1 / model_records.MODE_TONE_HZ


# LEVELS
def test_available_power_from_a_known_source_to_pin_ratio():
    # 0.1 V at the pins behind a ratio of 0.5 is 0.2 V of EMF, 0.04 / 400 W, so -10 dBm;
    # a factor of 2 in power reads -7 or -13, an inverted ratio -22
    assert model_records.available_dbm(0.1, 0.5) == pytest.approx(-10.0, abs=1e-9)
    assert model_records.available_dbm(0.1, 2.0) == pytest.approx(10 * math.log10(0.05**2 / 400 / 1e-3), abs=1e-9)
    assert model_records.pin_amplitude(-10.0, 0.5) == pytest.approx(0.1, rel=1e-12)


# TWO TONES
@pytest.mark.parametrize("centre", [4.5e9, 6e9, 7.25e9])
def test_tone_pair_holds_whole_periods_of_both_tones_and_the_product(centre):
    low, high, window = model_records.tone_pair(centre)
    assert high - low == pytest.approx(model_records.TONE_SPACING_HZ)
    assert (low + high) / 2 == pytest.approx(centre)
    for frequency in (low, high, 2 * low - high):
        periods = frequency * window
        assert periods == pytest.approx(round(periods), abs=1e-6)


@pytest.mark.parametrize("centre", [4.5e9, 6e9, 7.5e9])
def test_intercept_of_a_memoryless_cubic_matches_the_closed_form(centre):
    # y = g1 x + g3 x^3 has its input intercept at A^2 = 4/3 |g1/g3|; tones 40 dB below it
    # leave the fundamental's own compression under 0.001 dB
    linear, cubic, ratio = -5.0, 500.0, 0.6
    intercept = math.sqrt(4 / 3 * abs(linear / cubic))
    amplitude = intercept / 100
    low, high, window = model_records.tone_pair(centre)
    settle = 3e-9
    time = np.arange(1, int(round((settle + window) / STEP)) + 1) * STEP
    vin = amplitude * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time))
    samples = {"time": time, "vin": vin, "vout": linear * vin + cubic * vin**3}

    level = model_records.available_dbm(amplitude, ratio)
    measured = model_records.intercept_dbm(level, *model_records.third_order(samples, low, high, settle, time[-1]))
    assert measured == pytest.approx(model_records.available_dbm(intercept, ratio), abs=0.01)
    assert measured - level == pytest.approx(40.0, abs=0.01)


# MODE EDGES
HIGH, LOW = 6.0, 2.0
EDGES = ((5e-9, 0.2e-9), (10e-9, 0.8e-9), (15e-9, 0.8e-9), (20e-9, 0.2e-9))


def mode_record(edges=EDGES, stop=25e-9):
    # low_gain flips at every edge as the testbench drives it, and on the last sample too
    time = np.arange(1, int(round(stop / STEP)) + 1) * STEP
    level = np.zeros_like(time)
    gain = np.full_like(time, HIGH)
    for index, (edge, tau) in enumerate(edges):
        after = time >= edge - STEP / 2
        level[after] = 1 - level[after]
        old = LOW if index % 2 else HIGH
        new = HIGH if index % 2 else LOW
        gain[after] = new + (old - new) * np.exp(-(time[after] - edge) / tau)
    level[-1] = 1 - level[-1]
    vin = 1e-3 * np.sin(2 * np.pi * model_records.MODE_TONE_HZ * time)
    return {"time": time, "vin": vin, "vout": gain * vin, "vcm": np.zeros_like(time), "low_gain": level}


def expected_settled(old, new, tau, span=model_records.SETTLED_SPAN_S, segment=5e-9):
    # The exponential's mean over the last 2 ns, where the slow edge has not quite arrived
    return new + (old - new) * tau / span * (math.exp(-(segment - span) / tau) - math.exp(-segment / tau))


def expected_settle(old, new, tau):
    # Where the instantaneous gain enters the 0.5 dB band about the settled gain, and the lag of a
    # one-period average of the exponential, which the window's end adds. The sine under the
    # envelope moves the fit by up to a tenth of a period either way.
    band = 10 ** (model_records.SETTLE_BAND_DB / 20)
    settled = expected_settled(old, new, tau)
    target = settled * band if old > new else settled / band
    lag = tau * math.log(tau / PERIOD * (math.exp(PERIOD / tau) - 1))
    return tau * math.log((old - new) / (target - new)) + lag


def test_settle_times_follow_each_edge_own_exponential():
    entries = model_records.edge_figures(mode_record())
    assert [entry["time"] for entry in entries] == pytest.approx([edge for edge, _ in EDGES], abs=STEP / 2)
    assert [entry["low_gain"] for entry in entries] == [1, 0, 1, 0]
    for index, (entry, (_, tau)) in enumerate(zip(entries, EDGES)):
        old, new = (LOW, HIGH) if index % 2 else (HIGH, LOW)
        assert "error" not in entry
        assert entry["settled_db"] == pytest.approx(20 * math.log10(expected_settled(old, new, tau)), abs=0.005)
        assert entry["settle_s"] == pytest.approx(expected_settle(old, new, tau), abs=PERIOD / 8)


def test_summary_keeps_the_slow_edge_of_each_direction():
    row = model_records.modestep_summary(model_records.edge_figures(mode_record()))
    assert row["edges"] == "4"
    assert row["error"] == ""
    assert float(row["settle_to_lg_max_ns"]) == pytest.approx(expected_settle(HIGH, LOW, 0.8e-9) * 1e9, abs=PERIOD / 8 * 1e9)
    assert float(row["settle_to_hg_max_ns"]) == pytest.approx(expected_settle(LOW, HIGH, 0.8e-9) * 1e9, abs=PERIOD / 8 * 1e9)
    assert float(row["settled_hg_min_db"]) == pytest.approx(20 * math.log10(expected_settled(LOW, HIGH, 0.8e-9)), abs=0.005)
    assert float(row["settled_lg_max_db"]) == pytest.approx(20 * math.log10(expected_settled(HIGH, LOW, 0.8e-9)), abs=0.005)


def test_an_edge_that_never_settles_is_recorded_with_its_error():
    # With a 2 ns time constant the gain still falls by about 1 dB over the last 2 ns before the next edge
    entries = model_records.edge_figures(mode_record(edges=((5e-9, 2e-9), (10e-9, 0.2e-9))))
    assert "still more than 0.5 dB" in entries[0]["error"]
    assert "error" not in entries[1]
    row = model_records.modestep_summary(entries)
    assert row["error"].startswith("1 failed: edge at 5 ns")
    assert row["settle_to_lg_max_ns"] == ""
    assert row["settle_to_hg_max_ns"] != ""


# INPUTS
def write_inputs(folder, corner="tt", parameters=None, gain=None):
    directory = folder / corner
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "model_params.txt").write_text(BASE.read_text() if parameters is None else parameters)
    if gain is None:
        frequency = np.linspace(4.5e9, 7.5e9, 31)
        write_columns(directory / "noise_gain.dat", {"frequency": frequency, "vin": 0.55 + 0.1j + 0 * frequency,
                                                     "vout": 3.0 - 1.0j + 0 * frequency,
                                                     "vsource": np.ones(31, dtype=complex)})
    else:
        (directory / "noise_gain.dat").write_text(gain)
    return directory


def garbled_gain(kind):
    frequency = np.linspace(4.5e9, 7.5e9, 31)
    if kind == "short band":
        frequency = np.linspace(4.5e9, 7.0e9, 31)
    lines = ["frequency vin vin vout vout" if kind == "no vsource" else "frequency vin vin vout vout vsource vsource"]
    for value in frequency:
        fields = [f"{value:.6e}", "0.55", "0.1", "3.0", "-1.0"] + ([] if kind == "no vsource" else ["1", "0"])
        lines.append(" ".join(fields))
    if kind == "text":
        lines[5] = lines[5].replace("0.55", "O.55")
    if kind == "truncated":
        lines[7] = lines[7].rsplit(" ", 2)[0]
    return "\n".join(lines) + "\n"


def base_without(name):
    return "".join(line + "\n" for line in BASE.read_text().splitlines() if not line.startswith(name))


CASES = {
    "no parameter file": lambda folder: (write_inputs(folder) / "model_params.txt").unlink(),
    "no gain table": lambda folder: (write_inputs(folder) / "noise_gain.dat").unlink(),
    "no corner folder": lambda folder: folder.mkdir(),
    "parameter missing": lambda folder: write_inputs(folder, parameters=base_without("comp_i1db_a")),
    "parameter not a number": lambda folder: write_inputs(folder, parameters=BASE.read_text().replace("1.5e-3", "1.5e-3x")),
    "parameter unknown": lambda folder: write_inputs(folder, parameters=BASE.read_text() + "gm_n2 1e-3\n"),
    "parameter twice": lambda folder: write_inputs(folder, parameters=BASE.read_text() + "vdd_v 1.2\n"),
    "parameter not finite": lambda folder: write_inputs(folder, parameters=BASE.read_text().replace("0.9", "inf")),
    "gain without vsource": lambda folder: write_inputs(folder, gain=garbled_gain("no vsource")),
    "gain short of the band": lambda folder: write_inputs(folder, gain=garbled_gain("short band")),
    "gain with text": lambda folder: write_inputs(folder, gain=garbled_gain("text")),
    "gain row truncated": lambda folder: write_inputs(folder, gain=garbled_gain("truncated")),
    "gain empty": lambda folder: write_inputs(folder, gain=""),
}


@pytest.mark.parametrize("command", ["linearity", "modestep"])
@pytest.mark.parametrize("case", sorted(CASES))
def test_bad_inputs_stop_the_command_before_anything_is_written(tmp_path, capsys, command, case):
    folder = tmp_path / "model"
    CASES[case](folder)
    output = tmp_path / "record.csv"
    output.write_text("earlier record\n")
    status = model_records.main([command, "--params", str(folder), "--corner", "tt", "--output", str(output),
                                 "--build", str(tmp_path / "build")])
    assert status == 2
    assert capsys.readouterr().err.startswith("error: ")
    assert output.read_text() == "earlier record\n"
    assert not (tmp_path / "build").exists()


def test_good_inputs_pass_the_checks(tmp_path):
    write_inputs(tmp_path)
    inputs = model_records.load_corners(tmp_path, ["tt"])
    assert model_records.pin_ratio(inputs["tt"][1], 6.05e9) == pytest.approx(abs(0.55 + 0.1j))


def test_a_missing_corner_names_the_run_that_makes_it(tmp_path):
    write_inputs(tmp_path)
    with pytest.raises(RecordError, match="signoff sim signoff/saida.toml model --corner ss_hot"):
        model_records.load_corners(tmp_path, ["tt", "ss_hot"])


# FAILED POINTS
def test_points_the_model_refuses_stay_in_the_table_and_fail_the_command(tmp_path):
    # A negative gm_d1 passes the file checks here and is refused by the model itself at every point
    folder = tmp_path / "model"
    write_inputs(folder, parameters=BASE.read_text().replace("2.653e-11", "-2.653e-11"))
    output = tmp_path / "record.csv"
    status = model_records.main(["linearity", "--params", str(folder), "--corner", "tt", "--output", str(output),
                                 "--build", str(tmp_path / "build")])
    assert status == 1
    lines = output.read_text().splitlines()
    assert lines[0].startswith("# generated by sweeps/model_records.py linearity")
    rows = list(csv.DictReader(lines[1:]))
    assert len(rows) == 13
    assert all("gm_d1" in row["error"] and row["iip3_dbm"] == "" for row in rows)
