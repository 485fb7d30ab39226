"""Tests of the model bench's own measurements: fits, compression point, mode timing, inputs."""

import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_columns
from model import characterise
from model.characterise import CharacteriseError

FREQUENCY = np.linspace(4.5e9, 7.5e9, 31)


# RATIONAL FITS
def test_biquad_fit_recovers_a_known_transconductance():
    # A right-half-plane zero and an inverting sign, as the amplifier has; a swapped sign or a
    # factor of 2 in any coefficient would move the fitted values far outside these bounds
    known = {"n0": -0.019, "n1": 4.8e-13, "d1": 2.1e-11, "d2": 7.8e-22}
    data = characterise.biquad(known, FREQUENCY)
    fitted, error_db = characterise.fit_biquad(FREQUENCY, data)
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6)
    assert error_db < 1e-6


def test_biquad_fit_reports_its_error_on_data_it_cannot_follow():
    known = {"n0": 6.8, "n1": 2.0e-9, "d1": 2.2e-11, "d2": 1.9e-22}
    data = characterise.biquad(known, FREQUENCY) * (1 + 0.1 * np.sin(FREQUENCY / 2e8))
    _, error_db = characterise.fit_biquad(FREQUENCY, data)
    assert 0.2 < error_db < 1.5


def test_biquad_fit_refuses_an_unstable_denominator():
    unstable = {"n0": 1.0, "n1": 0.0, "d1": -2.1e-11, "d2": 7.8e-22}
    with pytest.raises(CharacteriseError, match="unstable"):
        characterise.fit_biquad(FREQUENCY, characterise.biquad(unstable, FREQUENCY))


def test_centre_must_lie_on_the_grid():
    with pytest.raises(CharacteriseError, match="not on the frequency grid"):
        characterise.at_centre(np.linspace(4.6e9, 7.6e9, 4), np.ones(4), "here")


# COMPRESSION POINT
def cubic_gains(amplitudes, one_db_amplitude):
    # Fundamental of x - a x^3: gain 1 - (3/4) a A^2, 1 dB down at one_db_amplitude
    a = (1 - 10 ** (-1 / 20)) * 4 / 3 / one_db_amplitude**2
    return 20 * np.log10(1 - 0.75 * a * amplitudes**2)


def test_compression_point_of_a_known_cubic():
    amplitudes = np.geomspace(0.005, 0.5, 41)
    found, extrapolated = characterise.compression_point(amplitudes, cubic_gains(amplitudes, 0.2))
    assert 20 * math.log10(found / 0.2) == pytest.approx(0, abs=0.02)
    assert not extrapolated


def test_compression_point_moves_6_db_with_twice_the_amplitude():
    amplitudes = np.geomspace(0.005, 0.55, 61)
    first, _ = characterise.compression_point(amplitudes, cubic_gains(amplitudes, 0.2))
    second, _ = characterise.compression_point(amplitudes, cubic_gains(amplitudes, 0.4))
    assert 20 * math.log10(second / first) == pytest.approx(6.02, abs=0.05)


def test_compression_point_carried_on_from_levels_short_of_1_db():
    # The top level shows about 0.24 dB; a fit linear in amplitude would land well above 0.3 V
    amplitudes = np.array([0.004, 0.05, 0.1, 0.15])
    found, extrapolated = characterise.compression_point(amplitudes, cubic_gains(amplitudes, 0.3))
    assert extrapolated
    assert found == pytest.approx(0.3, rel=1e-3)


def test_compression_point_needs_a_measurable_drop():
    amplitudes = np.geomspace(0.005, 0.02, 5)
    with pytest.raises(CharacteriseError, match="too little"):
        characterise.compression_point(amplitudes, cubic_gains(amplitudes, 0.3))


def test_source_levels_round_trip():
    assert characterise.source_dbm(characterise.source_amplitude(-40)) == pytest.approx(-40)
    assert characterise.source_amplitude(-40) == pytest.approx(6.3246e-3, rel=1e-4)


# MODE TIMING
def mode_record(vdd, edges, responses, gains=(6.9, 2.3), stop=5.5e-9):
    # A 6 GHz tone whose gain moves after each mode edge with its own delay and time constant
    time = np.arange(0, stop, 2e-12)
    vmode = np.zeros_like(time)
    vmode[(time >= edges[0]) & (time < edges[1])] = vdd
    high, low = gains
    gain = np.full_like(time, high)
    for edge, (delay, tau), start, end in zip(edges, responses, (high, low), (low, high)):
        moving = time > edge + delay
        gain[moving] = end + (start - end) * np.exp(-(time[moving] - edge - delay) / tau)
    vin = 3.7e-3 * np.sin(2 * np.pi * 6e9 * time)
    return {"time": time, "vin": vin, "vout": gain * vin, "vmode": vmode}


@pytest.mark.parametrize("slow_first", [True, False])
def test_mode_timing_takes_the_slower_edge(slow_first):
    slow, fast = (0.40e-9, 0.20e-9), (0.10e-9, 0.05e-9)
    responses = (slow, fast) if slow_first else (fast, slow)
    data = mode_record(1.2, (1.55e-9, 3.55e-9), responses)
    delay, tau = characterise.mode_timing(data, 1.2)
    assert tau == pytest.approx(slow[1], rel=0.15)
    assert delay == pytest.approx(slow[0], abs=0.05e-9)


def test_mode_timing_needs_one_step_up_and_one_down():
    data = mode_record(1.2, (1.55e-9, 3.55e-9), ((0.1e-9, 0.05e-9),) * 2)
    data["vmode"] = np.zeros_like(data["time"])
    with pytest.raises(CharacteriseError, match="rise once"):
        characterise.mode_timing(data, 1.2)


def test_mode_timing_needs_a_gain_step():
    data = mode_record(1.2, (1.55e-9, 3.55e-9), ((0.1e-9, 0.05e-9),) * 2, gains=(6.9, 6.8))
    with pytest.raises(CharacteriseError, match="hardly moves"):
        characterise.mode_timing(data, 1.2)


# INPUTS
def test_missing_table_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no such file"):
        characterise.table(tmp_path, "norton_gm.dat", ("frequency", "vin"))


def test_garbled_table_fails(tmp_path):
    (tmp_path / "norton_gm.dat").write_text("frequency vin vin\n6e9 0.5 garbled\n")
    with pytest.raises(CharacteriseError, match="not a number"):
        characterise.table(tmp_path, "norton_gm.dat", ("frequency", "vin"))


def test_too_few_tone_levels_fail(tmp_path):
    time = np.arange(0, 2.5e-9, 2e-12)
    for index in (1, 2, 3):
        vin = 0.01 * index * np.sin(2 * np.pi * 6e9 * time)
        write_columns(tmp_path / f"tone_{index}.dat", {"time": time, "vin": vin, "vout": 7 * vin})
    with pytest.raises(CharacteriseError, match="3 tone levels"):
        characterise.tone_levels(tmp_path)


def test_bench_without_signoff_environment_fails_and_prints_no_figure():
    environment = {"PATH": "/usr/bin:/bin", "HOME": "/nonexistent"}
    result = subprocess.run(
        [sys.executable, str(ROOT / "model" / "characterise.py")], capture_output=True, text=True, env=environment, cwd=ROOT
    )
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""


# SUPPLY PATH
# The model bench's supply run, 20 points a decade from 10 MHz with 2 GHz added at the top
SUPPLY_GRID = np.r_[1e7 * 10 ** (np.arange(46) / 20), 2e9]


def pole_pair(pole_hz, quality):
    omega = 2 * math.pi * pole_hz
    return {"d1": 1 / (omega * quality), "d2": 1 / omega**2}


# Numerators whose three terms are of one size at 2 GHz, in two sign patterns, so that a swapped
# sign or a factor of 2 in any term lands far outside the bounds
SUPPLY_NUMERATORS = [
    {"n0": -3.2e-5, "n1": 4.0e-15, "n2": -8.0e-24},
    {"n0": 5.0e-5, "n1": -6.0e-15, "n2": 3.0e-24},
]


@pytest.mark.parametrize("numerator", SUPPLY_NUMERATORS)
def test_supply_fit_recovers_a_biquad_with_poles_on_its_grid(numerator):
    known = {**numerator, **pole_pair(characterise.SUPPLY_POLE_HZ[50], characterise.SUPPLY_POLE_Q[30])}
    data = characterise.supply_transfer(known, SUPPLY_GRID)
    fitted, error_db = characterise.fit_supply(SUPPLY_GRID, data)
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6)
    assert error_db < 1e-6


@pytest.mark.parametrize("numerator", SUPPLY_NUMERATORS)
def test_supply_fit_follows_a_biquad_off_its_grid(numerator):
    known = {**numerator, **pole_pair(7.3e9, 0.83)}
    data = characterise.supply_transfer(known, SUPPLY_GRID)
    fitted, error_db = characterise.fit_supply(SUPPLY_GRID, data)
    assert error_db < 0.2
    found = characterise.supply_transfer(fitted, 2e9)
    assert abs(found / data[-1] - 1) < 0.02


def test_supply_fit_refuses_a_zero():
    data = characterise.supply_transfer({**SUPPLY_NUMERATORS[0], **pole_pair(5e9, 0.7)}, SUPPLY_GRID)
    data[10] = 0
    with pytest.raises(CharacteriseError, match="zero at some frequency"):
        characterise.fit_supply(SUPPLY_GRID, data)


def write_supply(directory, frequency=SUPPLY_GRID, known=None, vsupply=0.5 - 0.2j):
    known = known or {**SUPPLY_NUMERATORS[0], **pole_pair(characterise.SUPPLY_POLE_HZ[50], characterise.SUPPLY_POLE_Q[30])}
    drive = np.full(len(frequency), vsupply, dtype=complex)
    columns = {
        "frequency": frequency,
        "vsupply": drive,
        "vcm": drive * (0.61 + 0.05j),
        "vdm": drive * characterise.supply_transfer(known, frequency),
    }
    write_columns(directory / "supply_ac.dat", columns)
    return known


def test_supply_path_from_its_table(tmp_path):
    known = write_supply(tmp_path)
    parameters, figures = characterise.supply_path(tmp_path)
    assert parameters["supply_cm"] == pytest.approx(0.61, rel=1e-9)
    for name, value in known.items():
        assert parameters[f"supply_dm_{name}"] == pytest.approx(value, rel=1e-6)
    expected = 20 * math.log10(abs(characterise.supply_transfer(known, 2e9)))
    assert figures["transistor_supply_2g_db"] == pytest.approx(expected, abs=1e-6)
    assert figures["supply_fit_error_db"] < 1e-6


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda path: write_supply(path, SUPPLY_GRID[:-1]), "2 GHz is not on the frequency grid"),
        (lambda path: write_supply(path, SUPPLY_GRID[1:]), "0.01 GHz is not on the frequency grid"),
        (lambda path: write_supply(path, vsupply=0), "vsupply is zero"),
        (lambda path: write_columns(path / "supply_ac.dat", {"frequency": SUPPLY_GRID, "vsupply": np.ones(47) + 0j}),
         "missing column vcm, vdm"),
        (lambda path: write_columns(
            path / "supply_ac.dat",
            {"frequency": SUPPLY_GRID, "vsupply": np.ones(47), "vcm": np.ones(47) + 0j, "vdm": np.ones(47) + 0j}),
         "vsupply is a single column"),
        (lambda path: (path / "supply_ac.dat").write_text("frequency vsupply vsupply vcm vcm vdm vdm\n1e7 1 0 x 0 1 0\n"),
         "not a number"),
        (lambda path: None, "supply_ac.dat: no such file"),
    ],
    ids=["no_top", "no_bottom", "no_drive", "missing_column", "real_column", "garbled", "missing_file"],
)
def test_supply_path_refuses_a_bad_table(tmp_path, change, message):
    change(tmp_path)
    with pytest.raises(CharacteriseError, match=message):
        characterise.supply_path(tmp_path)


# ENABLE TIMING
RISE, FALL = 2.05e-9, 122.05e-9
ON_CURRENT = 6.5e-3
ONE_DB_CONSTANTS = math.log(1 / (1 - 10 ** (-1 / 20)))


def wake_record(responses, stop=132e-9, step=0.1e-9, vdd=1.2, low=0.0):
    # Each side holds, then moves exponentially after each edge of enable: (wake delay, wake tau,
    # sleep delay, sleep tau); 100 ps edges of enable centred on RISE and FALL
    time = np.arange(0, stop, step)
    corners = [0, RISE - 50e-12, RISE + 50e-12, FALL - 50e-12, FALL + 50e-12, stop]
    venable = np.interp(time, corners, [0, 0, vdd, vdd, 0, 0])
    columns = {"time": time}
    for side, (wake_delay, wake_tau, sleep_delay, sleep_tau) in responses.items():
        current = np.full_like(time, low)
        rising = (time > RISE + wake_delay) & (time <= FALL + sleep_delay)
        current[rising] = ON_CURRENT - (ON_CURRENT - low) * np.exp(-(time[rising] - RISE - wake_delay) / wake_tau)
        falling = time > FALL + sleep_delay
        current[falling] = low + (current[rising][-1] - low) * np.exp(-(time[falling] - FALL - sleep_delay) / sleep_tau)
        columns[f"drain_{side}"] = current
    columns["venable"] = venable
    return columns


SLOW = (15e-9, 9e-9, 1.0e-9, 0.8e-9)
FAST = (12e-9, 7e-9, 0.6e-9, 0.5e-9)


# The slower side sets each edge, whichever it is; a fit that took the faster side, one side
# alone, or the tail's time constant from the whole step would miss these by far more
@pytest.mark.parametrize("slow_side", ["p", "n"])
def test_enable_timing_recovers_known_edges(slow_side):
    data = wake_record({"p": SLOW, "n": FAST} if slow_side == "p" else {"p": FAST, "n": SLOW})
    (wake_settle, wake_tau), (sleep_settle, sleep_tau) = characterise.enable_timing(data, 1.2)
    wake_delay, wake_constant, sleep_delay, sleep_constant = SLOW
    assert wake_tau == pytest.approx(wake_constant, rel=1e-3)
    assert sleep_tau == pytest.approx(sleep_constant, rel=1e-3)
    assert wake_settle == pytest.approx(wake_delay + wake_constant * math.log(10), abs=0.02e-9)
    assert sleep_settle == pytest.approx(sleep_delay + sleep_constant * math.log(10), abs=0.02e-9)


# The wake delay is placed so that the model's 1 dB point falls on the currents' 10% point, and
# the sleep delay so that the on path is at 10% there; both from the same record
def test_enable_parameters_place_the_delays():
    data = wake_record({"p": SLOW, "n": SLOW}, low=2e-8)
    parameters, figures = characterise.enable_parameters(data, 1.2, 0.0)
    wake_delay, wake_constant, sleep_delay, sleep_constant = SLOW
    settle = wake_delay + wake_constant * math.log(10)
    assert parameters["wake_delay_s"] == pytest.approx(settle - wake_constant * ONE_DB_CONSTANTS, abs=0.02e-9)
    assert parameters["wake_tau_s"] == pytest.approx(wake_constant, rel=1e-3)
    assert parameters["sleep_delay_s"] == pytest.approx(sleep_delay, abs=0.02e-9)
    assert parameters["sleep_tau_s"] == pytest.approx(sleep_constant, rel=1e-3)
    assert figures["wake_settle_ns"] == pytest.approx(settle * 1e9, abs=0.02)
    assert figures["wake_delay_ns"] == pytest.approx(parameters["wake_delay_s"] * 1e9)


# No feedthrough, feedthrough in phase (the gain starts part of the way up) and in opposition (the
# gain passes through zero first)
@pytest.mark.parametrize(
    "scale, expected",
    [(0.0, ONE_DB_CONSTANTS), (0.2, math.log(0.8 / (1 - 10 ** (-1 / 20)))), (-0.2, math.log(1.2 / (1 - 10 ** (-1 / 20))))],
)
def test_wake_constants_follow_the_off_scale(scale, expected):
    assert characterise.wake_constants(scale) == pytest.approx(expected, abs=1e-3)


def record_writer(change=None, **options):
    def write(path):
        data = wake_record({"p": SLOW, "n": SLOW}, **options)
        if change:
            change(data)
        write_columns(path / "wake.dat", data)

    return write


def garbled_record(path):
    record_writer()(path)
    lines = (path / "wake.dat").read_text().splitlines()
    fields = lines[400].split()
    lines[400] = " ".join([fields[0], "garbled", *fields[2:]])
    (path / "wake.dat").write_text("\n".join(lines) + "\n")


def late_rise(data):
    # The fall comes while the current is still rising
    shift = (data["time"] > 60e-9) & (data["time"] < FALL)
    data["drain_p"][shift] *= np.linspace(0.9, 1.0, np.count_nonzero(shift))


def never_off(data):
    data["drain_n"][data["time"] < RISE] = ON_CURRENT / 2


def never_falls(data):
    data["venable"] = np.where(data["time"] < RISE, 0.0, 1.2)


def repeated_time(data):
    data["time"][100] = data["time"][99]


@pytest.mark.parametrize(
    "write, message",
    [
        (record_writer(stop=124e-9), "drain_p after the fall: the current is still more than 10% .* where its span ends"),
        (record_writer(late_rise), "drain_p still moves by .* before enable falls, so the on span is too short"),
        (garbled_record, "not a number"),
        (record_writer(never_falls), "does not start low, rise once and then fall once"),
        (record_writer(never_off), "drain_n is 50.0% of its on current with enable low"),
        (record_writer(step=1e-9), "points between 2% and 30% of the final current, at least 4"),
        (record_writer(repeated_time), "time is repeated or not increasing"),
        (lambda path: None, "wake.dat: no such file"),
    ],
    ids=["short", "unsettled", "garbled", "no_fall", "never_off", "coarse", "repeated_time", "missing"],
)
def test_bad_wake_record_stops(tmp_path, write, message):
    write(tmp_path)
    with pytest.raises(CharacteriseError, match=message):
        data = characterise.table(tmp_path, "wake.dat", ("time", "drain_p", "drain_n", "venable"))
        characterise.enable_timing(data, 1.2)
