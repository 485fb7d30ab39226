import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import characterise, icarus
from model.icarus import ModelError

ROOT = Path(__file__).resolve().parents[1]

CASES = ROOT / "tests" / "cases" / "model"
BASE = CASES / "base.txt"
BUILD = ROOT / "build" / "model"
PERIOD = 1 / 6e9


@pytest.fixture(scope="session")
def compiled():
    return icarus.compile_model(BUILD)


# PARAMETER FILES

def read_values(path):
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            values[fields[0]] = float(fields[1])
    return values


def variant(tmp_path, changes=None, drop=(), extra=(), source=BASE, name="case.txt"):
    lines = []
    for line in source.read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields and fields[0] in drop:
            continue
        if fields and changes and fields[0] in changes:
            line = f"{fields[0]} {changes[fields[0]]}"
        lines.append(line)
    path = tmp_path / name
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


def swapped_modes(tmp_path):
    values = read_values(BASE)
    changes = {}
    for part in ("n0", "n1", "d1", "d2"):
        changes[f"zout_hg_{part}"] = values[f"zout_lg_{part}"]
        changes[f"zout_lg_{part}"] = values[f"zout_hg_{part}"]
    return variant(tmp_path, changes, name="swapped.txt")


def transfer(values, frequency, mode):
    s = 2j * math.pi * frequency
    gm = (values["gm_n0"] + values["gm_n1"] * s) / (1 + values["gm_d1"] * s + values["gm_d2"] * s * s)
    z = (values[f"zout_{mode}_n0"] + values[f"zout_{mode}_n1"] * s) / (
        1 + values[f"zout_{mode}_d1"] * s + values[f"zout_{mode}_d2"] * s * s
    )
    tank = z / (1 + z * (values["load_g_s"] + values["load_c_f"] * s))
    return gm, tank


def closed_form_db(values, frequency, mode):
    gm, tank = transfer(values, frequency, mode)
    return 20 * math.log10(abs(gm * tank))


# GAIN

# Catches a sign slip in the bilinear terms, a doubled k, the load left out of the tank and the
# two modes' tanks swapped; the swapped file feeds the larger tank to the other mode.
@pytest.mark.parametrize("frequency", [6e9, 5e9])
@pytest.mark.parametrize("mode", ["hg", "lg"])
@pytest.mark.parametrize("case", ["base", "swapped"])
def test_gain_matches_closed_form(compiled, tmp_path, case, mode, frequency):
    path = BASE if case == "base" else swapped_modes(tmp_path)
    samples = icarus.run(
        compiled, {"params": path, "stop": 5e-9, "tone1_hz": frequency, "tone1_v": 1e-3, "low_gain": int(mode == "lg")}
    )
    gain = icarus.gain_db(samples, frequency, 2e-9, 5e-9)
    assert gain == pytest.approx(closed_form_db(read_values(path), frequency, mode), abs=0.05)


# At a 25 ps step an unwarped k = 2/STEP moves 6 GHz by 8 % and the gain by about 0.5 dB, which
# the 1 ps runs above cannot see. CENTRE at 5 GHz catches a centre frequency fixed at 6 GHz.
@pytest.mark.parametrize("centre", [6e9, 5e9])
@pytest.mark.parametrize("mode", ["hg", "lg"])
def test_gain_is_exact_at_centre_with_a_coarse_step(tmp_path, centre, mode):
    compiled = icarus.compile_model(BUILD, {"STEP": 25e-12, "CENTRE": centre})
    samples = icarus.run(
        compiled, {"params": BASE, "stop": 10e-9, "tone1_hz": centre, "tone1_v": 1e-3, "low_gain": int(mode == "lg")}
    )
    gain = icarus.gain_db(samples, centre, 4e-9, 10e-9)
    assert gain == pytest.approx(closed_form_db(read_values(BASE), centre, mode), abs=0.05)


# COMPRESSION

def expected_compression(values, frequency):
    gm, _ = transfer(values, frequency, "hg")
    return values["comp_i1db_a"] / abs(gm)


# Catches the 3/4 left out of the cubic (1.25 dB) and the limit applied to the input voltage
# instead of the current.
@pytest.mark.parametrize("frequency", [6e9, 5e9])
def test_compression_point_is_current_limit_over_gm(compiled, frequency):
    expected = expected_compression(read_values(BASE), frequency)
    amplitude = icarus.compression_point(compiled, BASE, frequency, [expected * scale for scale in (0.5, 0.8, 1.1, 1.3)])
    assert 20 * math.log10(amplitude / expected) == pytest.approx(0, abs=0.1)


# Catches a scaled with 1/comp_i1db_a instead of its square (3 dB a doubling); doubled and
# halved both run, so a move in one direction alone does not pass.
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_compression_point_moves_6_db_with_twice_the_current(compiled, tmp_path, factor):
    values = read_values(BASE)
    scaled = variant(tmp_path, {"comp_i1db_a": values["comp_i1db_a"] * factor})
    guess = expected_compression(values, 6e9)
    levels = [guess * scale for scale in (0.3, 0.5, 0.8, 1.1, 1.6, 2.2, 3.0)]
    base = icarus.compression_point(compiled, BASE, 6e9, levels)
    moved = icarus.compression_point(compiled, scaled, 6e9, levels)
    assert 20 * math.log10(moved / base) == pytest.approx(20 * math.log10(factor), abs=0.1)


# Catches a missing hold past the cubic's peak, where the fundamental would fold back toward zero
def test_output_holds_past_the_cubic_peak(compiled):
    values = read_values(BASE)
    gm, tank = transfer(values, 6e9, "hg")
    cubic = 4 / 3 * (1 - 10 ** (-1 / 20)) / values["comp_i1db_a"] ** 2
    square_wave = 4 / math.pi * (2 / 3) / math.sqrt(3 * cubic) * abs(tank)
    amplitudes = []
    for scale in (1, 2, 4, 8):
        level = scale * expected_compression(values, 6e9)
        samples = icarus.run(compiled, {"params": BASE, "stop": 5e-9, "tone1_hz": 6e9, "tone1_v": level})
        amplitudes.append(abs(icarus.tone(samples["time"], samples["vout"], 6e9, 2e-9, 5e-9)))
    assert np.all(np.diff(amplitudes) > 0)
    assert amplitudes[-1] < square_wave
    assert amplitudes[-1] > 0.9 * square_wave


# NOISE

# A 2 us record at a 10 ps step gives 999 half-overlapped 4 ns segments (250 MHz bins), so the
# estimate scatters by about 3 % and the window's smoothing of the tank biases it by under 1 %.
NOISE_STOP = 2e-6


@pytest.fixture(scope="session")
def compiled_10ps():
    return icarus.compile_model(BUILD, {"STEP": 10e-12})


# Catches a variance of S/STEP instead of S/(2 STEP) (3 dB), a two-sided density, and a STEP
# taken from a constant instead of the parameter.
@pytest.mark.parametrize("mode", ["hg", "lg"])
def test_noise_density_at_6_ghz(compiled_10ps, mode):
    values = read_values(BASE)
    samples = icarus.run(
        compiled_10ps,
        {"params": BASE, "stop": NOISE_STOP, "start": 10e-9, "noise": True, "seed": 1, "low_gain": int(mode == "lg")},
    )
    gm, tank = transfer(values, 6e9, mode)
    expected = values["noise_v2_hz"] * abs(gm * tank) ** 2
    density = icarus.noise_density(samples["time"], samples["vout"], 6e9, resolution=250e6)
    assert density / expected == pytest.approx(1, abs=0.1)


# Catches a generator seeded from the clock or left unseeded
def test_noise_record_follows_the_seed(compiled):
    def record(seed):
        return icarus.run(compiled, {"params": BASE, "stop": 2e-9, "noise": True, "seed": seed})["vout"]

    first = record(7)
    assert np.array_equal(first, record(7))
    assert not np.allclose(first, record(8))
    assert np.std(first) > 0


# Catches noise that is on without +noise
def test_noise_is_off_by_default(compiled):
    samples = icarus.run(compiled, {"params": BASE, "stop": 2e-9})
    assert np.all(samples["vout"] == 0)


# MODE PIN

def step_fraction(samples, start, old, final):
    # 1 while the output still carries the old mode's tone, 0 once it carries the final one
    amplitude = icarus.tone(samples["time"], samples["vout"], 6e9, start, start + PERIOD)
    return abs(amplitude - final) / abs(old - final)


# Catches w moving from the edge (no hold), a time constant of mode_tau_s/2 or 2 mode_tau_s, the
# weight pointing the wrong way, and a falling edge that does not return; rising and falling
# edges both run, so the two modes are fed in both orders.
@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_mode_edge_holds_then_settles(compiled, edge):
    values = read_values(BASE)
    delay, tau = values["mode_delay_s"], values["mode_tau_s"]
    samples = icarus.run(
        compiled, {"params": BASE, "stop": 11.9e-9, "tone1_hz": 6e9, "tone1_v": 1e-3, "low_gain": 0, "mode_period": 4e-9}
    )
    time, mode = samples["time"], samples["low_gain"]
    edges = time[1:][np.diff(mode) != 0]
    assert list(mode[np.searchsorted(time, edges)]) == [1, 0]
    changed = edges[0] if edge == "rising" else edges[1]

    # Settled amplitudes before this edge and at the end of the segment after it
    def settled(end):
        return icarus.tone(time, samples["vout"], 6e9, end - 6 * PERIOD, end)

    old, final = settled(changed), settled(changed + 3.9e-9)
    old_mode, final_mode = ("hg", "lg") if edge == "rising" else ("lg", "hg")
    vin = abs(icarus.tone(time, samples["vin"], 6e9, 2e-9, 3e-9))
    assert 20 * math.log10(abs(old) / vin) == pytest.approx(closed_form_db(values, 6e9, old_mode), abs=0.05)
    assert 20 * math.log10(abs(final) / vin) == pytest.approx(closed_form_db(values, 6e9, final_mode), abs=0.05)

    # Hold, then leave right at mode_delay_s
    assert step_fraction(samples, changed + delay - PERIOD, old, final) == pytest.approx(1, abs=1e-3)
    assert step_fraction(samples, changed + delay, old, final) < 0.9

    # The 10 % point lies within the period either side of mode_delay_s + mode_tau_s ln 10
    ten_percent = changed + delay + tau * math.log(10)
    assert step_fraction(samples, ten_percent - PERIOD, old, final) > 0.1
    assert step_fraction(samples, ten_percent, old, final) <= 0.1


# SUPPLY

def flat_supply(differential):
    # A numerator that is the denominator times the gain, so the path is flat at every frequency
    values = read_values(BASE)
    return {f"supply_dm_n{order}": differential * (values[f"supply_dm_d{order}"] if order else 1) for order in (0, 1, 2)}


# Catches supply_cm and supply_dm swapped (both orders of their sizes run) and the differential
# term split across the two outputs without the factor 1/2.
@pytest.mark.parametrize("common, differential", [(0.6, 0.02), (0.02, 0.6)])
def test_supply_tone_reaches_the_output(compiled, tmp_path, common, differential):
    path = variant(tmp_path, {"supply_cm": common, **flat_supply(differential)})
    samples = icarus.run(compiled, {"params": path, "stop": 5e-9, "vdd_tone_v": 0.05, "vdd_tone_hz": 1e9})
    vout = icarus.tone(samples["time"], samples["vout"], 1e9, 1e-9, 5e-9)
    vcm = icarus.tone(samples["time"], samples["vcm"], 1e9, 1e-9, 5e-9)
    assert abs(vout) == pytest.approx(differential * 0.05, rel=1e-3)
    assert abs(vcm) == pytest.approx(common * 0.05, rel=1e-3)


# Catches a common mode taken from vdd itself rather than its step from vdd_v, and a sign slip
@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_dc_common_mode_follows_the_supply(compiled, vdd):
    values = read_values(BASE)
    samples = icarus.run(compiled, {"params": BASE, "stop": 1e-9, "vdd": vdd})
    step = vdd - values["vdd_v"]
    assert samples["vcm"][-1] == pytest.approx(values["out_dc_v"] + values["supply_cm"] * step, abs=1e-9)
    assert samples["vout"][-1] == pytest.approx(values["supply_dm_n0"] * step, abs=1e-9)


# Poles at 3 GHz and numerators whose three terms are of one size at 2 GHz, in two sign patterns,
# so that a swapped or doubled coefficient, a flipped sign or a flat path each miss by far more
# than the 1 % allowed; the phase against the supply tone is checked as well as the size.
SUPPLY_CASES = {
    "falling_zero": {"supply_dm_n0": 1e-3, "supply_dm_n1": -2e-13, "supply_dm_n2": 5e-23},
    "rising_zero": {"supply_dm_n0": -4e-4, "supply_dm_n1": 3e-13, "supply_dm_n2": 2e-23},
}
SUPPLY_POLES = {"supply_dm_d1": 7.58e-11, "supply_dm_d2": 2.81e-21}


@pytest.mark.parametrize("case", sorted(SUPPLY_CASES))
def test_supply_path_follows_its_transfer_function(compiled, tmp_path, case):
    changes = {**SUPPLY_CASES[case], **SUPPLY_POLES}
    path = variant(tmp_path, changes)
    samples = icarus.run(compiled, {"params": path, "stop": 6e-9, "vdd": 1.2, "vdd_tone_v": 0.01, "vdd_tone_hz": 2e9})
    vout = icarus.tone(samples["time"], samples["vout"], 2e9, 2e-9, 6e-9)

    s = 2j * math.pi * 2e9
    transfer = (changes["supply_dm_n0"] + changes["supply_dm_n1"] * s + changes["supply_dm_n2"] * s**2) / (
        1 + changes["supply_dm_d1"] * s + changes["supply_dm_d2"] * s**2
    )
    # 0.01 sin(w t) is Re(-0.01j exp(j w t))
    expected = transfer * -0.01j
    assert abs(vout - expected) < 0.01 * abs(expected)


# BAD INPUTS

@pytest.mark.parametrize(
    "changes, drop, extra, message",
    [
        ({"gm_n0": "-0.019 S"}, (), (), "is not a name and one number"),
        ({"gm_n0": "abc"}, (), (), "is not a name and one number"),
        ({"gm_n0": "1e400"}, (), (), "gm_n0 is not finite"),
        ({}, ("load_c_f",), (), "load_c_f is missing"),
        ({}, (), ("gm_n0 -0.02",), "gm_n0 is given twice"),
        ({}, (), ("gm_n2 1e-25",), "unknown name gm_n2"),
        ({"gm_d1": -2.6e-11}, (), (), "gm_d1 = -2.6e-11 must be positive"),
        ({"zout_lg_d2": 0}, (), (), "zout_lg_d2 = 0 must be positive"),
        ({"comp_i1db_a": 0}, (), (), "comp_i1db_a = 0 must be positive"),
        ({"load_c_f": -1e-15}, (), (), "load_c_f = -1e-15 must be zero or positive"),
        ({"zout_hg_n1": -5e-9}, (), (), "high-gain tank with the load is unstable"),
        ({"supply_dm_d2": 0}, (), (), "supply_dm_d2 = 0 must be positive"),
        ({}, ("supply_dm_n2",), (), "supply_dm_n2 is missing"),
        ({}, ("off_gain_im",), (), "off_gain_im is missing"),
        ({"off_gain_hz": 0}, (), (), "off_gain_hz = 0 must be positive"),
        ({"wake_tau_s": 0}, (), (), "wake_tau_s = 0 must be positive"),
        ({"sleep_delay_s": -1e-9}, (), (), "sleep_delay_s = -1e-09 must be zero or positive"),
    ],
    ids=["unit", "word", "infinite", "missing", "repeated", "unknown", "gm_pole", "tank_pole", "no_limit",
         "negative_load", "loaded_pole", "supply_pole", "supply_missing", "off_missing", "off_frequency",
         "wake_tau", "sleep_delay"],
)
def test_bad_parameter_file_stops(compiled, tmp_path, changes, drop, extra, message):
    path = variant(tmp_path, changes, drop, extra)
    with pytest.raises(ModelError, match=message):
        icarus.run(compiled, {"params": path, "stop": 1e-9})


def test_missing_parameter_file_stops(compiled, tmp_path):
    with pytest.raises(ModelError, match="cannot open the parameter file"):
        icarus.run(compiled, {"params": tmp_path / "none.txt", "stop": 1e-9})


def test_comments_and_blank_lines_are_read(compiled, tmp_path):
    path = variant(tmp_path, extra=("", "   # trailing note", "\t"))
    path.write_text(path.read_text().replace("\n", "\r\n"))
    samples = icarus.run(compiled, {"params": path, "stop": 1e-9})
    assert samples["vcm"][-1] == pytest.approx(0.9)


# Icarus 13 exits with 1 on $fatal; the runner also reads the message, because $error alone exits 0
def test_fatal_exits_non_zero(compiled, tmp_path):
    result = subprocess.run(
        ["vvp", "-n", str(compiled), f"+params={BASE}", f"+out={tmp_path / 'out.dat'}"], capture_output=True, text=True
    )
    assert result.returncode != 0
    assert "+stop is required" in result.stdout


def test_garbled_output_is_refused(tmp_path):
    path = tmp_path / "out.dat"
    path.write_text("time vin vout vcm low_gain enable\n1e-12 0 0 0.9 0 1\n2e-12 0 x 0.9 0 1\n")
    with pytest.raises(ModelError, match="out.dat:3: unreadable row"):
        icarus.read_samples(path)
    path.write_text("time vin vout vcm low_gain enable\n1e-12 0 0 0.9 0 1\n2e-12 0 0 0.9 0\n")
    with pytest.raises(ModelError, match="out.dat:3: 5 fields"):
        icarus.read_samples(path)
    path.write_text("time vin vout\n1e-12 0 0\n")
    with pytest.raises(ModelError, match="header"):
        icarus.read_samples(path)
    with pytest.raises(ModelError, match="no output file"):
        icarus.read_samples(tmp_path / "none.dat")


def test_failed_compile_is_reported(tmp_path, monkeypatch):
    broken = tmp_path / "saida.sv"
    broken.write_text("module saida(\n")
    monkeypatch.setattr(icarus, "SOURCES", (broken, icarus.MODEL / "saida_tb.sv"))
    with pytest.raises(ModelError, match="iverilog failed"):
        icarus.compile_model(tmp_path / "build")


# The model bench's own reading of the model's supply gain, on the same known path
@pytest.mark.parametrize("case", sorted(SUPPLY_CASES))
def test_model_bench_reads_the_supply_gain(compiled, tmp_path, case):
    changes = {**SUPPLY_CASES[case], **SUPPLY_POLES}
    path = variant(tmp_path, changes)
    coefficients = {name.removeprefix("supply_dm_"): value for name, value in changes.items()}
    expected = 20 * math.log10(abs(characterise.supply_transfer(coefficients, 2e9)))
    assert characterise.model_supply_db(compiled, path, 1.2, 2e9) == pytest.approx(expected, abs=0.05)
