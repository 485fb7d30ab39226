import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT, run_script
from measure.noise_params import T0, NoiseParameters, figures, fit, load_sweep, main, noise_factor
from measure.spicedata import MeasureError

CASES = ROOT / "tests" / "cases" / "noise_params"
CELSIUS = 273.15

FREQUENCY = np.linspace(4e9, 8e9, 9)
SOURCES = [
    0.02,
    0.01,
    0.0128 - 0.0096j,
    0.0078 + 0.0041j,
    0.02 + 0.0113j,
    0.01 - 0.0088j,
]
FMIN = 1.5
RN = 20.0
YOPT = 0.015 + 0.005j

NAMES = [
    "nf_hg_max_db",
    "nf_excess_max_db",
    "nfmin_6g_db",
    "rn_6g_ohm",
    "zopt_6g_re_ohm",
    "zopt_6g_im_ohm",
    "nf_6g_db",
    "fit_residual_max",
]


# SYNTHETIC SWEEPS
def model(fmin, rn, yopt, ys):
    ys = np.asarray(ys, dtype=complex)
    return fmin + rn / ys.real * np.abs(ys - yopt) ** 2


def write_sweep(path, ys, factor, frequency=FREQUENCY, extra=False, source_density=1e-9, temperature=T0):
    # As the decks write it, amplitudes in V/sqrt(Hz) with the source at the circuit temperature.
    # The factor is the one against a source at T0.
    frequency = np.asarray(frequency, dtype=float)
    ys = np.broadcast_to(np.asarray(ys, dtype=complex), frequency.shape)
    factor = np.broadcast_to(np.asarray(factor, dtype=float), frequency.shape)
    source = np.full(frequency.shape, source_density)
    amplifier = (factor - 1) * source**2 * T0 / temperature
    total = np.sqrt(source**2 + amplifier)

    header = "frequency ys ys sn_total sn_source" + (" onoise_r1" if extra else "")
    lines = [header]
    for k in range(len(frequency)):
        fields = [frequency[k], ys[k].real, ys[k].imag, total[k], source[k]]
        if extra:
            fields.append(3e-10)
        lines.append(" ".join(f"{value:.15e}" for value in fields))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_set(folder, sources=SOURCES, fmin=FMIN, rn=RN, yopt=YOPT, frequency=FREQUENCY, temperature=T0):
    paths = []
    for index, ys in enumerate(sources):
        factor = model(fmin, rn, yopt, np.full(len(frequency), ys))
        paths.append(write_sweep(folder / f"source_{index}.txt", ys, factor, frequency, temperature=temperature))
    return paths


def load_all(paths, temperature=T0):
    return [load_sweep(path, temperature) for path in paths]


def fit_paths(paths, **options):
    return fit(load_all(paths), **options)


# HAND-WORKED ATTENUATOR
# The device is a series L = 3 nH, then series R1 = 50 ohm, then shunt R2 = 200 ohm, its
# output taken across R2 by a noiseless buffer. With the source impedance Zs = Rs + jXs and
# Z = Zs + jwL, the noise of R1 and R2 referred to the source gives
#   F = 1 + R1/Rs + |Z + R1|^2 / (R2 Rs)
# Without the inductor this is Fmin + (Gn/Rs) |Zs - Zopt|^2 with
#   Gn = 1/R2
#   Ropt = sqrt(R1 (R1 + R2)) = 111.80 ohm and Xopt = 0
#   Fmin = 1 + 2 (R1 + Ropt)/R2 = 2.6180, or 4.180 dB
# The inductor is lossless, so Fmin and Gn stay and Zopt moves by -jwL to Ropt - jwL.
# Rn in the admittance form is Gn |Zopt|^2, so unlike Gn it grows with the inductor
#   Rn = R1 + (R1^2 + (wL)^2)/R2
#   Gopt = Ropt / (Ropt^2 + (wL)^2)
#   Bopt = +wL / (Ropt^2 + (wL)^2), positive
# At 6 GHz wL = 113.10 ohm, so Rn = 126.46 ohm, Gopt = 4.4207 mS and Bopt = 4.4718 mS.
R1 = 50.0
R2 = 200.0
L_SERIES = 3e-9
ATTENUATOR_DECKS = [
    "source_r50",
    "source_r100",
    "source_r50_series_l",
    "source_r100_series_c",
    "source_r50_shunt_c",
    "source_r100_shunt_l",
]


def attenuator_hand(frequency):
    reactance = 2 * np.pi * frequency * L_SERIES
    ropt = math.sqrt(R1 * (R1 + R2))
    fmin = np.full(len(frequency), 1 + 2 * (R1 + ropt) / R2)
    rn = R1 + (R1**2 + reactance**2) / R2
    gopt = ropt / (ropt**2 + reactance**2)
    bopt = reactance / (ropt**2 + reactance**2)
    return fmin, rn, gopt, bopt


def run_attenuator(folder, celsius=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / "attenuator.inc", folder)
    paths = []
    for name in ATTENUATOR_DECKS:
        deck = (CASES / f"{name}.cir").read_text()
        if celsius is not None:
            assert deck.count(".temp 16.85\n") == 1
            deck = deck.replace(".temp 16.85\n", f".temp {celsius}\n")
        (folder / f"{name}.cir").write_text(deck)
        run = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True)
        output = folder / f"{name}.txt"
        assert run.returncode == 0, run.stdout + run.stderr
        assert output.is_file(), run.stdout + run.stderr
        paths.append(output)
    return paths


@pytest.fixture(scope="module")
def attenuator_sweeps(tmp_path_factory):
    return run_attenuator(tmp_path_factory.mktemp("attenuator"))


@pytest.fixture(scope="module")
def hot_attenuator_sweeps(tmp_path_factory):
    return run_attenuator(tmp_path_factory.mktemp("hot_attenuator"), celsius=85)


def test_attenuator_matches_hand_values(attenuator_sweeps):
    sweeps = load_all(attenuator_sweeps)
    params = fit(sweeps)
    fmin, rn, gopt, bopt = attenuator_hand(params.frequency)

    assert np.allclose(params.frequency, np.linspace(4.5e9, 7.5e9, 7))
    assert np.allclose(params.fmin, fmin, rtol=1e-3, atol=0)
    assert np.allclose(params.rn, rn, rtol=1e-3, atol=0)
    assert np.allclose(params.yopt.real, gopt, rtol=1e-3, atol=0)
    assert np.allclose(params.yopt.imag, bopt, rtol=1e-3, atol=0)
    assert np.all(params.yopt.imag > 0)
    assert np.all(params.residual < 1e-6)

    # Spot values at 6 GHz
    k = 3
    assert params.frequency[k] == pytest.approx(6e9)
    assert params.fmin[k] == pytest.approx(2.6180, rel=1e-4)
    assert params.rn[k] == pytest.approx(126.46, rel=1e-4)
    assert params.yopt[k].real == pytest.approx(4.4207e-3, rel=1e-4)
    assert params.yopt[k].imag == pytest.approx(4.4718e-3, rel=1e-4)

    for sweep in sweeps:
        assert np.allclose(noise_factor(params, sweep.ys), sweep.factor, rtol=1e-6, atol=0)


def test_attenuator_through_command_line(attenuator_sweeps):
    nominal = attenuator_sweeps[0]
    run = run_script("noise_params", "--nominal", nominal, "--temp", "16.85", *attenuator_sweeps)
    assert run.returncode == 0, run.stderr
    values = {}
    for line in run.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    assert list(values) == NAMES

    # The 50 ohm source at 6 GHz sees Z = 50 + j113.10, so F = 1 + 1 + (100^2 + 113.10^2)/(200*50)
    nominal_factor = 2 + (100**2 + (2 * np.pi * 6e9 * L_SERIES) ** 2) / (R2 * 50)
    assert values["nf_6g_db"] == pytest.approx(10 * math.log10(nominal_factor), abs=1e-4)
    assert values["nfmin_6g_db"] == pytest.approx(4.1798, abs=1e-4)
    assert values["rn_6g_ohm"] == pytest.approx(126.46, rel=1e-4)
    assert values["zopt_6g_re_ohm"] == pytest.approx(111.80, rel=1e-4)
    assert values["zopt_6g_im_ohm"] == pytest.approx(-113.10, rel=1e-4)
    assert values["fit_residual_max"] < 1e-6


# The whole attenuator at 85 C, its source too. Against a source at T0 every excess noise
# grows by 358.15/290 = 1.235, so Fmin - 1 and Rn scale by that and Yopt stays.
def test_hot_attenuator_is_referred_to_t0(hot_attenuator_sweeps):
    params = fit(load_all(hot_attenuator_sweeps, 85 + CELSIUS))
    fmin, rn, gopt, bopt = attenuator_hand(params.frequency)
    assert np.allclose(params.fmin, 1 + 1.235 * (fmin - 1), rtol=1e-3, atol=0)
    assert np.allclose(params.rn, 1.235 * rn, rtol=1e-3, atol=0)
    assert np.allclose(params.yopt.real, gopt, rtol=1e-3, atol=0)
    assert np.allclose(params.yopt.imag, bopt, rtol=1e-3, atol=0)
    assert params.fmin[3] == pytest.approx(1 + 1.235 * 1.6180, rel=1e-4)

    nominal = hot_attenuator_sweeps[0]
    run = run_script("noise_params", "--nominal", nominal, *hot_attenuator_sweeps, environment={"SIGNOFF_TEMP": 85})
    assert run.returncode == 0, run.stderr
    values = {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}
    nominal_factor = 2 + (100**2 + (2 * np.pi * 6e9 * L_SERIES) ** 2) / (R2 * 50)
    assert values["nf_6g_db"] == pytest.approx(10 * math.log10(1 + 1.235 * (nominal_factor - 1)), abs=1e-4)
    assert values["rn_6g_ohm"] == pytest.approx(1.235 * 126.46, rel=1e-4)


# SOURCE TEMPERATURE
# With amplitudes 1e-9 and 2e-9 V/sqrt(Hz) the excess density is three times the source's at
# the circuit temperature, so F = 1 + 3 T/T0. At 85 C that is 4.705, where a missing square
# gives 2.235, Celsius in place of kelvin 1.879, the inverse scaling 3.429, no scaling 4.0 and
# a doubled source density 2.853.
@pytest.mark.parametrize("celsius, factor", [(85, 4.705), (-40, 1 + 3 * 233.15 / 290), (16.85, 4.0)])
def test_worked_factor(tmp_path, celsius, factor):
    path = tmp_path / "worked.txt"
    path.write_text(
        "frequency ys ys sn_total sn_source\n"
        + "".join(f"{frequency:.9e} 2.0e-02 1.0e-02 2.0e-09 1.0e-09\n" for frequency in FREQUENCY)
    )
    sweep = load_sweep(path, celsius + CELSIUS)
    assert sweep.factor == pytest.approx(np.full(len(FREQUENCY), factor), rel=1e-12)


@pytest.mark.parametrize("celsius", [-40, 27, 85])
def test_source_alone_gives_one(tmp_path, celsius):
    path = write_sweep(tmp_path / "alone.txt", 0.02, 1.0, temperature=celsius + CELSIUS)
    sweep = load_sweep(path, celsius + CELSIUS)
    assert np.array_equal(sweep.total, sweep.source)
    assert np.all(sweep.factor == 1.0)


@pytest.mark.parametrize("celsius", [-40, 27, 85])
def test_fit_refers_to_t0(tmp_path, celsius):
    paths = write_set(tmp_path, temperature=celsius + CELSIUS)
    params = fit(load_all(paths, celsius + CELSIUS))
    assert np.allclose(params.fmin, FMIN, rtol=1e-9)
    assert np.allclose(params.rn, RN, rtol=1e-9)
    assert np.allclose(params.yopt, YOPT, rtol=1e-9)

    # Read at T0 instead, Fmin - 1 and Rn come out scaled by T0/T
    params = fit(load_all(paths, T0))
    assert np.allclose(params.fmin, 1 + (FMIN - 1) * T0 / (celsius + CELSIUS), rtol=1e-9)
    assert np.allclose(params.rn, RN * T0 / (celsius + CELSIUS), rtol=1e-9)


@pytest.mark.parametrize("temperature", [0.0, -10.0, math.nan])
def test_load_refuses_temperature(tmp_path, temperature):
    path = write_sweep(tmp_path / "cold.txt", 0.02, 2.0)
    with pytest.raises(MeasureError, match="cold.txt: source temperature .* K is not above absolute zero"):
        load_sweep(path, temperature)


def test_command_line_reads_signoff_temp(tmp_path, monkeypatch, capsys):
    paths = [str(path) for path in write_set(tmp_path, temperature=85 + CELSIUS)]
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert main(["--nominal", paths[0], *paths]) == 0
    hot = capsys.readouterr().out
    values = {name: float(value) for name, value in (line.split(" = ") for line in hot.splitlines())}
    assert values["nfmin_6g_db"] == pytest.approx(10 * math.log10(FMIN), abs=1e-5)
    assert values["rn_6g_ohm"] == pytest.approx(RN, rel=1e-5)

    # --temp wins over SIGNOFF_TEMP, even a garbled one
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    assert main(["--nominal", paths[0], "--temp", "85", *paths]) == 0
    assert capsys.readouterr().out == hot


@pytest.mark.parametrize(
    "environment, options, message",
    [
        ({}, [], "no circuit temperature: give --temp in C or set SIGNOFF_TEMP"),
        ({"SIGNOFF_TEMP": ""}, [], "no circuit temperature"),
        ({"SIGNOFF_TEMP": " "}, [], "no circuit temperature"),
        ({"SIGNOFF_TEMP": "27C"}, [], "SIGNOFF_TEMP = '27C' is not a temperature in C"),
        ({"SIGNOFF_TEMP": "nan"}, [], "SIGNOFF_TEMP = 'nan' is not a temperature in C"),
        ({"SIGNOFF_TEMP": "inf"}, [], "SIGNOFF_TEMP = 'inf' is not a temperature in C"),
        ({"SIGNOFF_TEMP": "27"}, ["--temp", "warm"], "--temp = 'warm' is not a temperature in C"),
        ({}, ["--temp", "-273.15"], "--temp = -273.15 C is at or below absolute zero"),
        ({"SIGNOFF_TEMP": "-300"}, [], "SIGNOFF_TEMP = -300 C is at or below absolute zero"),
    ],
)
def test_command_line_refuses_temperature(tmp_path, environment, options, message):
    paths = [str(path) for path in write_set(tmp_path)]
    run = run_script("noise_params", "--nominal", paths[0], *options, *paths, environment=environment)
    assert run.returncode != 0
    assert run.stdout == ""
    assert message in run.stderr


# WORST OVER THE BAND
# Rn peaks at one band edge and Fmin rises towards it, so both NF and NF - NFmin are worst
# there. The points at 4 and 8 GHz lie outside the band and are worse still, so they must
# be left out.
RN_PROFILE = np.array([60, 40, 30, 25, 20, 22, 24, 26, 60], dtype=float)
FMIN_PROFILE = np.array([2.0, 1.6, 1.5, 1.45, 1.4, 1.42, 1.44, 1.46, 2.0])


@pytest.mark.parametrize("order, edge", [("low", 1), ("high", 7)])
def test_worst_over_band(tmp_path, capsys, order, edge):
    rn = RN_PROFILE if order == "low" else RN_PROFILE[::-1]
    fmin = FMIN_PROFILE if order == "low" else FMIN_PROFILE[::-1]
    paths = write_set(tmp_path, fmin=fmin, rn=rn)
    nominal = paths[0]

    nominal_factor = model(fmin, rn, YOPT, np.full(len(FREQUENCY), SOURCES[0]))
    band = slice(1, 8)
    assert np.argmax(nominal_factor[band]) + 1 == edge
    assert np.argmax((nominal_factor / fmin)[band]) + 1 == edge
    assert np.max(nominal_factor) > nominal_factor[edge]

    status = main(["--nominal", str(nominal), "--temp", "16.85", *map(str, paths)])
    printed = capsys.readouterr()
    assert status == 0, printed.err
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.out.splitlines()}
    assert list(values) == NAMES
    assert values["nf_hg_max_db"] == pytest.approx(10 * math.log10(nominal_factor[edge]), abs=1e-5)
    assert values["nf_excess_max_db"] == pytest.approx(10 * math.log10(nominal_factor[edge] / fmin[edge]), abs=1e-5)
    assert values["nfmin_6g_db"] == pytest.approx(10 * math.log10(fmin[4]), abs=1e-5)
    assert values["nf_6g_db"] == pytest.approx(10 * math.log10(nominal_factor[4]), abs=1e-5)
    assert values["rn_6g_ohm"] == pytest.approx(rn[4], rel=1e-5)
    assert values["zopt_6g_re_ohm"] == pytest.approx((1 / YOPT).real, rel=1e-5)
    assert values["zopt_6g_im_ohm"] == pytest.approx((1 / YOPT).imag, rel=1e-5)


def test_figures_follow_band_and_report(tmp_path):
    paths = write_set(tmp_path, fmin=FMIN_PROFILE, rn=RN_PROFILE)
    sweeps = load_all(paths)
    nominal_factor = model(FMIN_PROFILE, RN_PROFILE, YOPT, np.full(len(FREQUENCY), SOURCES[0]))

    values = figures(sweeps, paths[0], band=(5e9, 7e9), report=5e9)
    assert values["nf_hg_max_db"] == pytest.approx(10 * math.log10(nominal_factor[2]), abs=1e-5)
    assert values["rn_6g_ohm"] == pytest.approx(RN_PROFILE[2], rel=1e-5)

    values = figures(sweeps, paths[0], band=(4e9, 8e9))
    assert values["nf_hg_max_db"] == pytest.approx(10 * math.log10(nominal_factor.max()), abs=1e-5)


def test_fit_recovers_synthetic_parameters(tmp_path):
    paths = write_set(tmp_path)
    paths[0] = write_sweep(paths[0], SOURCES[0], model(FMIN, RN, YOPT, SOURCES[0]), extra=True)
    params = fit_paths(paths)
    assert isinstance(params, NoiseParameters)
    assert np.allclose(params.fmin, FMIN, rtol=1e-9)
    assert np.allclose(params.rn, RN, rtol=1e-9)
    assert np.allclose(params.yopt, YOPT, rtol=1e-9)
    assert noise_factor(params, 0.02)[0] == pytest.approx(model(FMIN, RN, YOPT, 0.02))


# REJECTED FILES
def good_lines(tmp_path):
    path = write_sweep(tmp_path / "good.txt", SOURCES[0], model(FMIN, RN, YOPT, SOURCES[0]))
    return path.read_text().splitlines()


def replace_field(lines, row, column, text):
    fields = lines[row].split()
    fields[column] = text
    lines[row] = " ".join(fields)
    return "\n".join(lines) + "\n"


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt: no such file"):
        load_sweep(tmp_path / "absent.txt", T0)


def test_short_sweep(tmp_path):
    path = write_sweep(tmp_path / "short.txt", 0.02, 2.0, frequency=[5e9, 6e9])
    with pytest.raises(MeasureError, match="short.txt: short sweep, 2 frequency points"):
        load_sweep(path, T0)


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_non_finite_value(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(replace_field(good_lines(tmp_path), 3, 3, text))
    with pytest.raises(MeasureError, match="garbled.txt:4: a value is not finite"):
        load_sweep(path, T0)


@pytest.mark.parametrize("frequency", [[4e9, 5e9, 5e9, 6e9], [4e9, 6e9, 5e9, 7e9]])
def test_frequency_not_increasing(tmp_path, frequency):
    path = write_sweep(tmp_path / "order.txt", 0.02, 2.0, frequency=frequency)
    with pytest.raises(MeasureError, match="order.txt: frequency is repeated or not increasing"):
        load_sweep(path, T0)


def test_row_with_missing_field(tmp_path):
    lines = good_lines(tmp_path)
    lines[2] = " ".join(lines[2].split()[:-1])
    path = tmp_path / "ragged.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="ragged.txt:3: 4 fields where the header has 5"):
        load_sweep(path, T0)


def test_missing_column(tmp_path):
    lines = [" ".join(line.split()[:-1]) for line in good_lines(tmp_path)]
    path = tmp_path / "narrow.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="narrow.txt: missing column sn_source"):
        load_sweep(path, T0)


def test_real_admittance_column(tmp_path):
    lines = good_lines(tmp_path)
    lines = [" ".join(line.split()[:2] + line.split()[3:]) for line in lines]
    path = tmp_path / "real.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="real.txt: ys is a single column"):
        load_sweep(path, T0)


@pytest.mark.parametrize("conductance", ["0", "-1.0e-02"])
def test_conductance_not_positive(tmp_path, conductance):
    path = tmp_path / "conductance.txt"
    path.write_text(replace_field(good_lines(tmp_path), 2, 1, conductance))
    with pytest.raises(MeasureError, match="conductance.txt: source conductance Gs = .* at 4.5e\\+09 Hz is not positive"):
        load_sweep(path, T0)


def test_source_noise_zero(tmp_path):
    path = tmp_path / "silent.txt"
    path.write_text(replace_field(good_lines(tmp_path), 2, 4, "0"))
    with pytest.raises(MeasureError, match="silent.txt: source resistor noise sn_source is not positive"):
        load_sweep(path, T0)


def test_total_noise_below_source(tmp_path):
    path = write_sweep(tmp_path / "below.txt", 0.02, 0.9)
    with pytest.raises(MeasureError, match="below.txt: total noise below the source resistor's own"):
        load_sweep(path, T0)


# REJECTED SETS
def test_frequencies_differ(tmp_path):
    paths = write_set(tmp_path)
    write_sweep(paths[2], SOURCES[2], model(FMIN, RN, YOPT, SOURCES[2]), frequency=FREQUENCY * 1.01)
    with pytest.raises(MeasureError, match="source_2.txt: frequencies differ from those of source_0.txt"):
        fit_paths(paths)


def test_sweep_lengths_differ(tmp_path):
    paths = write_set(tmp_path)
    write_sweep(paths[4], SOURCES[4], model(FMIN, RN, YOPT, SOURCES[4]), frequency=FREQUENCY[:5])
    with pytest.raises(MeasureError, match="source_4.txt: 5 frequency points where source_0.txt has 9"):
        fit_paths(paths)


def test_four_sweeps_with_a_stale_one(tmp_path):
    paths = write_set(tmp_path, sources=SOURCES[:4])
    write_sweep(paths[3], SOURCES[3], model(FMIN, 25.0, YOPT, SOURCES[3]))
    with pytest.raises(MeasureError, match="4 sweeps where at least 5 are needed"):
        fit_paths(paths)


def test_stale_sweep_among_five(tmp_path):
    paths = write_set(tmp_path, sources=SOURCES[:5])
    write_sweep(paths[1], SOURCES[1], model(FMIN, 25.0, YOPT, SOURCES[1]))
    with pytest.raises(MeasureError, match="fit residual .* exceeds 0.001, .*stale or garbled"):
        fit_paths(paths)


def test_stale_sweep_the_others_hardly_check(tmp_path):
    # Source 2 lies close to the circle through the other four. Its F is 4.6 % stale, yet the
    # residual only reaches 3.3e-4, so the cross-check has to catch it.
    paths = write_set(tmp_path, sources=SOURCES[:5])
    write_sweep(paths[2], SOURCES[2], model(FMIN, 25.0, YOPT, SOURCES[2]))
    with pytest.raises(MeasureError, match="the other sweeps hardly check source_2.txt"):
        fit_paths(paths)


def test_repeated_noise_data(tmp_path):
    paths = write_set(tmp_path)
    shutil.copy(paths[1], tmp_path / "copy.txt")
    with pytest.raises(MeasureError, match="copy.txt: noise data repeat those of source_1.txt"):
        fit_paths([*paths, tmp_path / "copy.txt"])


# 0.01 + 0.005j lies on the noise circle of SOURCES[0]: both give F = 1.55 at every frequency.
ON_CIRCLE_OF_FIRST = 0.01 + 0.005j


def test_two_sources_on_one_noise_circle(tmp_path):
    paths = write_set(tmp_path)
    factor = model(FMIN, RN, YOPT, ON_CIRCLE_OF_FIRST)
    assert factor == pytest.approx(model(FMIN, RN, YOPT, SOURCES[0]), rel=1e-12)
    twin = write_sweep(tmp_path / "twin.txt", ON_CIRCLE_OF_FIRST, factor, source_density=2e-9)
    params = fit_paths([*paths, twin])
    assert params.fmin == pytest.approx(np.full(len(FREQUENCY), FMIN), rel=1e-9)
    assert params.rn == pytest.approx(np.full(len(FREQUENCY), RN), rel=1e-9)
    assert params.yopt == pytest.approx(np.full(len(FREQUENCY), YOPT), rel=1e-9)
    assert np.max(params.residual) < 1e-9


def test_too_few_distinct_admittances(tmp_path):
    paths = write_set(tmp_path, sources=SOURCES[1:])
    ys = np.full(len(FREQUENCY), SOURCES[5], dtype=complex)
    ys[2] = SOURCES[1]
    write_sweep(paths[4], ys, model(FMIN, RN, YOPT, ys))
    with pytest.raises(MeasureError, match="at 5e\\+09 Hz: 4 distinct source admittances where at least 5"):
        fit_paths(paths)


def test_purely_resistive_set(tmp_path):
    sources = [1 / resistance for resistance in (25, 50, 75, 100, 150)]
    paths = write_set(tmp_path, sources=sources)
    with pytest.raises(MeasureError, match="purely resistive source set"):
        fit_paths(paths)


def test_single_conductance(tmp_path):
    sources = [0.02 + 1j * susceptance for susceptance in (-0.01, -0.005, 0.003, 0.008, 0.012)]
    paths = write_set(tmp_path, sources=sources)
    with pytest.raises(MeasureError, match="every source has the same conductance"):
        fit_paths(paths)


@pytest.mark.parametrize("sign", [1, -1])
def test_susceptance_of_one_sign(tmp_path, sign):
    sources = [0.02, 0.01 + sign * 0.004j, 0.015 + sign * 0.01j, 0.008 + sign * 0.002j, 0.025 + sign * 0.006j]
    paths = write_set(tmp_path, sources=sources)
    with pytest.raises(MeasureError, match="source susceptance does not take both signs"):
        fit_paths(paths)


CIRCLE = list(0.02 + 0.01 * np.exp(1j * np.radians([0, 72, 144, 216, 288])))


def test_sources_on_one_circle(tmp_path):
    paths = write_set(tmp_path, sources=CIRCLE)
    with pytest.raises(MeasureError, match="design matrix has rank 3"):
        fit_paths(paths)


def test_sources_near_one_circle(tmp_path):
    sources = list(CIRCLE)
    sources[1] = 0.02 + (sources[1] - 0.02) * (1 + 1e-5)
    paths = write_set(tmp_path, sources=sources)
    with pytest.raises(MeasureError, match="condition number .* exceeds 10000"):
        fit_paths(paths)


def test_condition_limit_is_applied(tmp_path):
    paths = write_set(tmp_path)
    assert fit_paths(paths, condition_limit=1e3).rn[0] == pytest.approx(RN)
    with pytest.raises(MeasureError, match="condition number .* exceeds 2"):
        fit_paths(paths, condition_limit=2)


# UNPHYSICAL FITS
def coefficient_set(folder, a, b, c, d):
    paths = []
    for index, ys in enumerate(SOURCES):
        factor = (a + b * ys.real + c * abs(ys) ** 2 + d * ys.imag) / ys.real
        assert factor > 1
        paths.append(write_sweep(folder / f"source_{index}.txt", ys, factor))
    return paths


def parameter_set(folder, fmin, rn, yopt):
    for ys in SOURCES:
        assert model(fmin, rn, yopt, ys) > 1
    return write_set(folder, fmin=fmin, rn=rn, yopt=yopt)


def test_negative_rn(tmp_path):
    paths = parameter_set(tmp_path, 5.0, -5.0, YOPT)
    with pytest.raises(MeasureError, match="Rn = -5 ohm is not positive"):
        fit_paths(paths)


def test_fmin_below_one(tmp_path):
    paths = parameter_set(tmp_path, 0.9, RN, 0.05 + 0.03j)
    with pytest.raises(MeasureError, match="Fmin = 0.9 is below 1"):
        fit_paths(paths)


def test_correlation_bound(tmp_path):
    paths = parameter_set(tmp_path, 3.0, 5.0, 0.02 + 0.005j)
    with pytest.raises(MeasureError, match="4 Rn Gopt = 0.4 is below Fmin - 1 = 2"):
        fit_paths(paths)


def test_gopt_squared_negative(tmp_path):
    # Bopt = 0.01 S but |Yopt|^2 = a/c = 5e-5 S^2, below Bopt^2
    paths = coefficient_set(tmp_path, a=1e-3, b=2.0, c=20.0, d=-0.4)
    with pytest.raises(MeasureError, match="Gopt squared = .* is negative"):
        fit_paths(paths)


def test_noise_factor_needs_positive_conductance(tmp_path):
    params = fit_paths(write_set(tmp_path))
    with pytest.raises(MeasureError, match="source conductance Gs is not positive"):
        noise_factor(params, -0.02 + 0.01j)


# COMMAND LINE
def test_command_line_good_set(tmp_path):
    paths = [str(path) for path in write_set(tmp_path)]
    run = run_script(
        "noise_params", "--nominal", paths[0], "--band", "4.5e9", "7.5e9", "--report", "6e9", "--temp", "16.85", *paths
    )
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    for line in lines:
        assert math.isfinite(float(line.split(" = ")[1]))


def test_command_line_bad_set(tmp_path):
    paths = [str(path) for path in write_set(tmp_path, sources=CIRCLE)]
    run = run_script("noise_params", "--nominal", paths[0], "--temp", "16.85", *paths)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "design matrix has rank 3" in run.stderr


@pytest.mark.parametrize(
    "options, message",
    [
        (["--nominal", "{folder}/elsewhere.txt"], "the nominal sweep is not among the inputs"),
        (["--report", "6.1e9"], "report frequency 6.1e\\+09 Hz is not on the sweep grid"),
        (["--band", "3.5e9", "7.5e9"], "reaches outside the sweep"),
        (["--band", "4.5e9", "8.5e9"], "reaches outside the sweep"),
        (["--band", "7.5e9", "4.5e9"], "is reversed"),
        (["--band", "4.6e9", "4.9e9"], "no frequency point lies in the band"),
    ],
)
def test_command_line_rejects_options(tmp_path, capsys, options, message):
    paths = [str(path) for path in write_set(tmp_path)]
    options = [option.format(folder=tmp_path) for option in options]
    if "--nominal" not in options:
        options = ["--nominal", paths[0], *options]
    status = main([*options, "--temp", "16.85", *paths])
    printed = capsys.readouterr()
    assert status != 0
    assert printed.out == ""
    assert printed.err.startswith("error: ")
    assert re.search(message, printed.err)


def test_command_line_missing_nominal(tmp_path, capsys):
    paths = [str(path) for path in write_set(tmp_path)]
    with pytest.raises(SystemExit) as stop:
        main(paths)
    assert stop.value.code != 0
    assert capsys.readouterr().out == ""
