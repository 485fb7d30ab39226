import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import run_script, write_columns
from measure import device

BOLTZMANN = 1.380649e-23
T0 = 290.0
GM = 60e-3
GD0 = 85e-3
CGS = 160e-15
CGS_OVERLAP = 30e-15
CGD_OVERLAP = 25e-15
G11 = 1.5e-3
DELAY = 4e-12
FREQUENCY = np.arange(4.0e9, 8.01e9, 0.25e9)
NAMES = [
    "gamma",
    "delta",
    "c_re",
    "c_im",
    "c_abs",
    "alpha",
    "ft_ghz",
    "gm_ms",
    "id_ma",
    "circuit_id_ma",
    "device_current_error_pct",
    "circuit_vgs_v",
    "circuit_vds_v",
    "circuit_vsb_v",
    "overdrive_v",
    "cgs_intrinsic_ff",
    "cgs_overlap_ff",
    "cgd_overlap_ff",
    "nfmin_device_db",
    "gamma_min",
    "gamma_max",
    "delta_min",
    "delta_max",
]


# SYNTHETIC DEVICE
def admittances(frequency):
    omega = 2 * np.pi * frequency
    return G11 + 1j * omega * CGS, GM * np.exp(-1j * omega * DELAY)


def gate_drain_correlation(frequency, gamma, delta, c, temperature):
    omega = 2 * np.pi * frequency
    drain = 4 * BOLTZMANN * temperature * gamma * GD0 * np.ones_like(omega)
    gate = 4 * BOLTZMANN * temperature * delta * omega**2 * CGS**2 / (5 * GD0)
    cross = c * np.sqrt(gate * drain)
    matrix = np.empty(omega.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = gate
    matrix[..., 0, 1] = cross
    matrix[..., 1, 0] = np.conj(cross)
    matrix[..., 1, 1] = drain
    return matrix


def chain_from_admittance(admittance, y11, y21):
    # Inverse of [[-y11, 1], [-y21, 0]]
    inverse = np.zeros(y11.shape + (2, 2), dtype=complex)
    inverse[..., 0, 1] = -1 / y21
    inverse[..., 1, 0] = 1
    inverse[..., 1, 1] = -y11 / y21
    return inverse @ admittance @ np.conj(np.swapaxes(inverse, -1, -2))


def noise_parameters(chain):
    # Ca12 = 4kT0 ((Fmin - 1)/2 - Rn conj(Yopt)), so Im Ca12 = 4kT0 Rn Bopt and
    # Re Ca12 = 4kT0 ((Fmin - 1)/2 - Rn Gopt)
    four_kt0 = 4 * BOLTZMANN * T0
    c11 = chain[..., 0, 0].real
    c12 = chain[..., 0, 1]
    c22 = chain[..., 1, 1].real
    rn = c11 / four_kt0
    bopt = c12.imag / c11
    gopt = np.sqrt(c22 / c11 - bopt**2)
    fmin = 1 + (c12.real + c11 * gopt) / (2 * BOLTZMANN * T0)
    return fmin, rn, gopt + 1j * bopt


def synthetic(frequency, gamma, delta, c, temperature):
    y11, y21 = admittances(frequency)
    admittance = gate_drain_correlation(frequency, gamma, delta, c, temperature)
    fmin, rn, yopt = noise_parameters(chain_from_admittance(admittance, y11, y21))
    return fmin, rn, yopt, y11, y21, admittance


def factor_from_admittance(admittance, y11, y21, ys):
    # Short-circuit output current y21 (is - ig) + (y11 + Ys) id, referred to the source noise is
    weights = np.stack([np.ones_like(ys), -(y11 + ys) / y21], axis=-1)
    excess = np.einsum("...i,...ij,...j->...", weights, admittance, np.conj(weights)).real
    return 1 + excess / (4 * BOLTZMANN * T0 * ys.real)


def factor_from_parameters(fmin, rn, yopt, ys):
    return fmin + rn * np.abs(ys - yopt) ** 2 / ys.real


SOURCES = np.array([0.02, 0.005 + 0.01j, 0.03 - 0.02j, 0.01 - 0.004j, 0.05 + 0.03j])
CASES = [
    (2 / 3, 4 / 3, 0.395j, 27.0),
    (1.4, 2.8, -0.25 + 0.5j, 85.0),
    (1.1, 3.5, 0.3 - 0.4j, -40.0),
]


# REFERENCE NOISE PARAMETERS
@pytest.mark.parametrize("gamma, delta, c, celsius", CASES)
def test_extracted_parameters_reproduce_the_noise_figure(gamma, delta, c, celsius):
    fmin, rn, yopt, y11, y21, admittance = synthetic(FREQUENCY, gamma, delta, c, celsius + 273.15)
    for ys in SOURCES:
        source = np.full(FREQUENCY.shape, ys)
        direct = factor_from_admittance(admittance, y11, y21, source)
        assert factor_from_parameters(fmin, rn, yopt, source) == pytest.approx(direct, rel=1e-10)
    assert np.all(fmin > 1)
    assert np.all(yopt.real > 0)


# MATRICES
def test_chain_correlation_gives_the_noise_figure():
    fmin, rn, yopt = 1.35, 28.0, 0.012 - 0.007j
    chain = device.chain_correlation(fmin, rn, yopt)
    assert chain[0, 0] == pytest.approx(4 * BOLTZMANN * T0 * rn)
    assert chain[1, 0] == pytest.approx(np.conj(chain[0, 1]))
    for ys in SOURCES:
        # Total short-circuit noise at the input is in + Ys vn
        excess = chain[1, 1] + abs(ys) ** 2 * chain[0, 0] + 2 * (ys * chain[0, 1]).real
        factor = 1 + excess.real / (4 * BOLTZMANN * T0 * ys.real)
        assert factor == pytest.approx(factor_from_parameters(fmin, rn, yopt, ys), rel=1e-12)


def test_admittance_correlation_gives_the_noise_figure():
    y11, y21 = admittances(FREQUENCY)
    fmin = np.linspace(1.2, 1.5, len(FREQUENCY))
    rn = np.linspace(20.0, 30.0, len(FREQUENCY))
    yopt = 0.01 - 1j * np.linspace(0.004, 0.009, len(FREQUENCY))
    admittance = device.admittance_correlation(device.chain_correlation(fmin, rn, yopt), y11, y21)
    for ys in SOURCES:
        source = np.full(FREQUENCY.shape, ys)
        assert factor_from_admittance(admittance, y11, y21, source) == pytest.approx(
            factor_from_parameters(fmin, rn, yopt, source), rel=1e-10
        )


# ROUND TRIP
@pytest.mark.parametrize("gamma, delta, c, celsius", CASES)
def test_round_trip_recovers_gamma_delta_and_c(gamma, delta, c, celsius):
    temperature = celsius + 273.15
    fmin, rn, yopt, y11, y21, _ = synthetic(FREQUENCY, gamma, delta, c, temperature)
    found_gamma, found_delta, found_c = device.device_noise(FREQUENCY, fmin, rn, yopt, y11, y21, GD0, CGS, temperature)
    assert found_gamma == pytest.approx(np.full(FREQUENCY.shape, gamma), rel=1e-6)
    assert found_delta == pytest.approx(np.full(FREQUENCY.shape, delta), rel=1e-6)
    assert np.max(np.abs(found_c - c)) <= 1e-6 * abs(c)


def test_round_trip_tells_c_from_its_mirror_images():
    c = -0.25 + 0.5j
    fmin, rn, yopt, y11, y21, _ = synthetic(FREQUENCY, 1.4, 2.8, c, 300.15)
    found_c = device.device_noise(FREQUENCY, fmin, rn, yopt, y11, y21, GD0, CGS, 300.15)[2]
    for wrong in (-c, np.conj(c), -np.conj(c)):
        assert np.min(np.abs(found_c - wrong)) > 0.4


def test_device_temperature_is_not_the_reference():
    fmin, rn, yopt, y11, y21, _ = synthetic(FREQUENCY, 1.2, 2.4, 0.4j, 358.15)
    gamma, delta, _ = device.device_noise(FREQUENCY, fmin, rn, yopt, y11, y21, GD0, CGS, T0)
    assert gamma == pytest.approx(np.full(FREQUENCY.shape, 1.2 * 358.15 / T0), rel=1e-6)
    assert delta == pytest.approx(np.full(FREQUENCY.shape, 2.4 * 358.15 / T0), rel=1e-6)


def test_drain_noise_alone_matches_the_textbook_parameters():
    # With drain noise alone and y21 = gm, Rn = gamma gd0 (T/T0) / gm^2, Yopt = conj(y11)
    # and Fmin = 1 + 4 Rn Re(y11)
    gamma, temperature = 1.3, 300.15
    omega = 2 * np.pi * FREQUENCY
    y11 = G11 + 1j * omega * CGS
    rn = gamma * GD0 * (temperature / T0) / GM**2
    with np.errstate(invalid="ignore", divide="ignore"):
        found_gamma, found_delta, _ = device.device_noise(
            FREQUENCY, 1 + 4 * rn * G11, rn, np.conj(y11), y11, GM, GD0, CGS, temperature
        )
    assert found_gamma == pytest.approx(np.full(FREQUENCY.shape, gamma), rel=1e-9)
    assert np.max(np.abs(found_delta)) < 1e-6


# COMMAND LINE
OPERATING_POINT = {
    "gm": GM,
    "gd0": GD0,
    "cgs_intrinsic": CGS,
    "cgs_overlap": CGS_OVERLAP,
    "cgd_overlap": CGD_OVERLAP,
    "id": 5.5e-3,
    "overdrive": 0.18,
    "temp": 27.0,
    "vgs": 0.613284,
    "vds": 0.489846,
    "vsb": 0.0122947,
}
GAMMA, DELTA, C = 1.4, 2.8, -0.25 + 0.5j

# The whole circuit's transient, settled, with its drain current in Ls
CIRCUIT_TIME = np.linspace(0, 2e-9, 101)
CIRCUIT_ID = 5.39e-3


def write_circuit(directory, current=CIRCUIT_ID, **changes):
    columns = {"time": CIRCUIT_TIME}
    for name in ("vgs", "vds", "vsb"):
        columns[name] = np.full(CIRCUIT_TIME.shape, OPERATING_POINT[name] + 4e-7)
    columns["id"] = np.full(CIRCUIT_TIME.shape, current)
    columns.update(changes)
    write_columns(directory / "circuit_op.dat", columns)


def bench(directory, sweeps=5):
    fmin, rn, yopt, y11, y21, _ = synthetic(FREQUENCY, GAMMA, DELTA, C, 300.15)
    write_columns(directory / "device_op.dat", OPERATING_POINT)
    write_circuit(directory)
    write_columns(directory / "device_y.dat", {"frequency": FREQUENCY, "y11": y11, "y21": y21})
    for k in range(sweeps):
        (directory / f"device_noise_{k}.dat").write_text("stand-in sweep\n")
    return SimpleNamespace(frequency=FREQUENCY, fmin=fmin, rn=rn, yopt=yopt, residual=np.zeros_like(FREQUENCY))


@pytest.fixture(autouse=True)
def circuit_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", str(OPERATING_POINT["temp"]))


@pytest.fixture
def stand_in(monkeypatch):
    calls = {"temperatures": []}

    def load_sweep(path, temperature):
        calls["temperatures"].append(temperature)
        return Path(path)

    def fit(sweeps):
        calls["sweeps"] = [sweep.name for sweep in sweeps]
        return calls["result"]

    monkeypatch.setattr(device, "load_sweep", load_sweep)
    monkeypatch.setattr(device, "fit", fit)
    return calls


def run_main(arguments, capsys):
    code = device.main(arguments)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_cli_prints_the_figures(tmp_path, stand_in, capsys):
    stand_in["result"] = bench(tmp_path, sweeps=6)
    code, out, err = run_main([str(tmp_path)], capsys)
    assert code == 0, err
    assert stand_in["sweeps"] == [f"device_noise_{k}.dat" for k in range(6)]
    lines = out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    values = {name: float(value) for name, value in (line.split(" = ") for line in lines)}

    assert values["gamma"] == pytest.approx(GAMMA, rel=1e-5)
    assert values["delta"] == pytest.approx(DELTA, rel=1e-5)
    assert values["c_re"] == pytest.approx(C.real, rel=1e-5)
    assert values["c_im"] == pytest.approx(C.imag, rel=1e-5)
    assert values["c_abs"] == pytest.approx(abs(C), rel=1e-5)
    assert values["alpha"] == pytest.approx(GM / GD0, rel=1e-5)
    # 60 mS over 2 pi 215 fF
    assert values["ft_ghz"] == pytest.approx(44.4153, rel=2e-6)
    assert values["gm_ms"] == pytest.approx(60.0)
    assert values["id_ma"] == pytest.approx(5.5)
    assert values["circuit_id_ma"] == pytest.approx(5.39)
    # 0.11 mA over the circuit's 5.39 mA; over the device's current it would read 2.0
    assert values["device_current_error_pct"] == pytest.approx(2.040816, rel=1e-5)
    assert values["circuit_vgs_v"] == pytest.approx(0.6132844, abs=1e-6)
    assert values["circuit_vds_v"] == pytest.approx(0.4898464, abs=1e-6)
    assert values["circuit_vsb_v"] == pytest.approx(0.0122951, abs=1e-6)
    assert values["overdrive_v"] == pytest.approx(0.18)
    assert values["cgs_intrinsic_ff"] == pytest.approx(160.0)
    assert values["cgs_overlap_ff"] == pytest.approx(30.0)
    assert values["cgd_overlap_ff"] == pytest.approx(25.0)
    spot = int(np.argmin(np.abs(FREQUENCY - 6e9)))
    assert values["nfmin_device_db"] == pytest.approx(10 * math.log10(stand_in["result"].fmin[spot]), rel=1e-5)
    for name in ("gamma_min", "gamma_max"):
        assert values[name] == pytest.approx(GAMMA, rel=1e-5)
    for name in ("delta_min", "delta_max"):
        assert values[name] == pytest.approx(DELTA, rel=1e-5)


def test_cli_report_frequency_and_band_spread(tmp_path, stand_in, capsys):
    result = bench(tmp_path)
    # Raise Fmin and Rn at 4 GHz, outside the band, and report there
    result.fmin[0] += 0.1
    result.rn[0] *= 1.2
    stand_in["result"] = result
    code, out, err = run_main([str(tmp_path), "--report", "4e9"], capsys)
    assert code == 0, err
    values = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    assert values["gamma"] > GAMMA * 1.1
    assert values["gamma_min"] == pytest.approx(GAMMA, rel=1e-5)
    assert values["gamma_max"] == pytest.approx(GAMMA, rel=1e-5)

    # The same change at 7.5 GHz, inside the band, while reporting at 5 GHz
    result = bench(tmp_path)
    result.fmin[14] += 0.1
    result.rn[14] *= 1.2
    stand_in["result"] = result
    code, out, err = run_main([str(tmp_path), "--report", "5e9"], capsys)
    assert code == 0, err
    values = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    assert values["gamma"] == pytest.approx(GAMMA, rel=1e-5)
    assert values["gamma_min"] == pytest.approx(GAMMA, rel=1e-5)
    assert values["gamma_max"] > GAMMA * 1.1


def fails(arguments, capsys, match):
    code, out, err = run_main(arguments, capsys)
    assert code != 0
    assert out == ""
    assert match in err, err


def test_cli_missing_operating_point(tmp_path, stand_in, capsys):
    stand_in["result"] = bench(tmp_path)
    (tmp_path / "device_op.dat").unlink()
    fails([str(tmp_path)], capsys, "device_op.dat: no such file")


def test_cli_garbled_operating_point(tmp_path, stand_in, capsys):
    stand_in["result"] = bench(tmp_path)
    path = tmp_path / "device_op.dat"
    path.write_text(path.read_text().replace("e-02", "e-0z", 1))
    fails([str(tmp_path)], capsys, "device_op.dat:2: a field is not a number")


def test_cli_operating_point_with_two_rows(tmp_path, stand_in, capsys):
    stand_in["result"] = bench(tmp_path)
    path = tmp_path / "device_op.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + lines[1:]) + "\n")
    fails([str(tmp_path)], capsys, "2 rows where the operating point has one")


def test_cli_operating_point_missing_a_column(tmp_path, stand_in, capsys):
    stand_in["result"] = bench(tmp_path)
    point = dict(OPERATING_POINT)
    del point["gd0"]
    write_columns(tmp_path / "device_op.dat", point)
    fails([str(tmp_path)], capsys, "missing column gd0")


def test_cli_operating_point_without_gd0(tmp_path, stand_in, capsys):
    stand_in["result"] = bench(tmp_path)
    write_columns(tmp_path / "device_op.dat", dict(OPERATING_POINT, gd0=0.0))
    fails([str(tmp_path)], capsys, "gd0 = 0 is not positive")


def test_cli_missing_admittance(tmp_path, stand_in, capsys):
    stand_in["result"] = bench(tmp_path)
    (tmp_path / "device_y.dat").unlink()
    fails([str(tmp_path)], capsys, "device_y.dat: no such file")


def test_cli_garbled_admittance(tmp_path, stand_in, capsys):
    stand_in["result"] = bench(tmp_path)
    path = tmp_path / "device_y.dat"
    lines = path.read_text().splitlines()
    lines[4] = " ".join(lines[4].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    fails([str(tmp_path)], capsys, "device_y.dat:5: 4 fields where the header has 5")


def test_cli_admittance_written_as_real(tmp_path, stand_in, capsys):
    stand_in["result"] = bench(tmp_path)
    y11, y21 = admittances(FREQUENCY)
    write_columns(tmp_path / "device_y.dat", {"frequency": FREQUENCY, "y11": y11.imag, "y21": y21})
    fails([str(tmp_path)], capsys, "y11 is a single column")


def test_cli_admittance_with_repeated_frequency(tmp_path, stand_in, capsys):
    stand_in["result"] = bench(tmp_path)
    y11, y21 = admittances(FREQUENCY)
    frequency = FREQUENCY.copy()
    frequency[3] = frequency[2]
    write_columns(tmp_path / "device_y.dat", {"frequency": frequency, "y11": y11, "y21": y21})
    fails([str(tmp_path)], capsys, "frequency is repeated or not increasing")


def test_cli_admittance_off_the_noise_grid(tmp_path, stand_in, capsys):
    stand_in["result"] = bench(tmp_path)
    y11, y21 = admittances(FREQUENCY)
    write_columns(tmp_path / "device_y.dat", {"frequency": FREQUENCY + 1e7, "y11": y11, "y21": y21})
    fails([str(tmp_path)], capsys, "device_y.dat: 4.5 GHz is not on the frequency grid")


def test_cli_too_few_sweeps(tmp_path, stand_in, capsys):
    stand_in["result"] = bench(tmp_path, sweeps=4)
    fails([str(tmp_path)], capsys, "4 device_noise_*.dat sweeps where at least 5 are needed")


def test_cli_report_off_the_grid(tmp_path, stand_in, capsys):
    stand_in["result"] = bench(tmp_path)
    fails([str(tmp_path), "--report", "6.1e9"], capsys, "6.1 GHz is not on the frequency grid")


def test_cli_fit_short_of_the_band(tmp_path, stand_in, capsys):
    result = bench(tmp_path)
    keep = FREQUENCY <= 7e9
    stand_in["result"] = SimpleNamespace(
        frequency=result.frequency[keep],
        fmin=result.fmin[keep],
        rn=result.rn[keep],
        yopt=result.yopt[keep],
        residual=result.residual[keep],
    )
    fails([str(tmp_path)], capsys, "short of the band 4.5 to 7.5 GHz")


def test_cli_unphysical_fit(tmp_path, stand_in, capsys):
    result = bench(tmp_path)
    result.rn[8] = (result.fmin[8] - 1) / (8 * result.yopt[8].real)
    stand_in["result"] = result
    fails([str(tmp_path)], capsys, "at 6 GHz: unphysical fit, 4 Rn Gopt is below Fmin - 1")


def test_cli_without_the_noise_fit(tmp_path, monkeypatch, capsys):
    bench(tmp_path)
    monkeypatch.setattr(device, "fit", None)
    fails([str(tmp_path)], capsys, "measure/noise_params.py is missing")


def test_cli_as_a_script_refuses_bad_input(tmp_path):
    bench(tmp_path)
    (tmp_path / "device_op.dat").write_text("gm gd0\n0.06 nan\n")
    result = run_script("device", tmp_path, environment={"SIGNOFF_TEMP": 27})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "device_op.dat:2: a value is not finite" in result.stderr

    result = run_script("device")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


# SOURCE TEMPERATURE
def test_cli_hands_the_fit_kelvin(tmp_path, stand_in, monkeypatch, capsys):
    stand_in["result"] = bench(tmp_path)
    code, _, err = run_main([str(tmp_path)], capsys)
    assert code == 0, err
    assert stand_in["temperatures"] == pytest.approx([300.15] * 5)

    stand_in["temperatures"].clear()
    monkeypatch.setenv("SIGNOFF_TEMP", "garbled")
    code, _, err = run_main([str(tmp_path), "--temp", "27"], capsys)
    assert code == 0, err
    assert stand_in["temperatures"] == pytest.approx([300.15] * 5)


@pytest.mark.parametrize(
    "value, options, match",
    [
        (None, [], "no circuit temperature: give --temp in C or set SIGNOFF_TEMP"),
        ("", [], "no circuit temperature"),
        ("27 C", [], "SIGNOFF_TEMP = '27 C' is not a temperature in C"),
        ("27", ["--temp", "nan"], "--temp = 'nan' is not a temperature in C"),
        ("-273.15", [], "SIGNOFF_TEMP = -273.15 C is at or below absolute zero"),
        ("85", [], "device_op.dat: the deck ran at 27 C, but the sweeps are to be read at 85 C"),
        ("27", ["--temp", "300.15"], "the deck ran at 27 C, but the sweeps are to be read at 300.15 C"),
    ],
)
def test_cli_refuses_temperature(tmp_path, stand_in, monkeypatch, capsys, value, options, match):
    stand_in["result"] = bench(tmp_path)
    if value is None:
        monkeypatch.delenv("SIGNOFF_TEMP")
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", value)
    fails([str(tmp_path), *options], capsys, match)
    assert not stand_in["temperatures"]


# Sweeps as the deck writes them at 85 C, source included, through the real fit. The figures
# only come back if the sweeps are referred to T0 from 358.15 K.
NOISE_SOURCES = [0.01, 0.02, 0.005, 0.01 + 0.008j, 0.01 - 0.008j, 0.02 - 0.015j]


def test_cli_refers_the_sweeps_to_t0(tmp_path, monkeypatch, capsys):
    temperature = 358.15
    fmin, rn, yopt, y11, y21, _ = synthetic(FREQUENCY, GAMMA, DELTA, C, temperature)
    write_columns(tmp_path / "device_op.dat", dict(OPERATING_POINT, temp=85.0))
    write_circuit(tmp_path)
    write_columns(tmp_path / "device_y.dat", {"frequency": FREQUENCY, "y11": y11, "y21": y21})
    source = np.full(FREQUENCY.shape, 1e-9)
    for index, ys in enumerate(NOISE_SOURCES):
        factor = factor_from_parameters(fmin, rn, yopt, np.full(FREQUENCY.shape, ys))
        total = np.sqrt(source**2 + (factor - 1) * source**2 * T0 / temperature)
        write_columns(
            tmp_path / f"device_noise_{index}.dat",
            {"frequency": FREQUENCY, "ys": np.full(FREQUENCY.shape, complex(ys)), "sn_total": total, "sn_source": source},
        )
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    code, out, err = run_main([str(tmp_path)], capsys)
    assert code == 0, err
    values = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    assert values["gamma"] == pytest.approx(GAMMA, rel=1e-5)
    assert values["delta"] == pytest.approx(DELTA, rel=1e-5)
    assert values["c_re"] == pytest.approx(C.real, rel=1e-5)
    assert values["c_im"] == pytest.approx(C.imag, rel=1e-5)
    spot = int(np.argmin(np.abs(FREQUENCY - 6e9)))
    assert values["nfmin_device_db"] == pytest.approx(10 * math.log10(fmin[spot]), rel=1e-5)


# BIAS FROM THE WHOLE CIRCUIT
# Device above and below the circuit's current, by unequal amounts
@pytest.mark.parametrize("current, expected", [(5.39e-3, 2.040816), (5.61e-3, 1.960784), (5.5e-3, 0.0)])
def test_cli_current_error_against_the_circuit(tmp_path, stand_in, capsys, current, expected):
    stand_in["result"] = bench(tmp_path)
    write_circuit(tmp_path, current)
    code, out, err = run_main([str(tmp_path)], capsys)
    assert code == 0, err
    values = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    assert values["device_current_error_pct"] == pytest.approx(expected, rel=1e-5, abs=1e-9)
    assert values["circuit_id_ma"] == pytest.approx(current * 1e3)


def ramp(final, change):
    return final - change * (1 - CIRCUIT_TIME / CIRCUIT_TIME[-1])


@pytest.mark.parametrize(
    "changes, match",
    [
        ({"id": ramp(CIRCUIT_ID, 0.01 * CIRCUIT_ID)}, "id moves 0.5 % over the second half"),
        ({"vgs": ramp(OPERATING_POINT["vgs"], 1e-3)}, "vgs moves 0.5 mV over the second half"),
        ({"vsb": ramp(OPERATING_POINT["vsb"], -1e-3)}, "vsb moves 0.5 mV over the second half"),
        ({"id": np.full(CIRCUIT_TIME.shape, -CIRCUIT_ID)}, "is not a drain current flowing into Ls"),
        ({"vds": np.full(CIRCUIT_TIME.shape, 0.55)}, "the device ran at vds = 0.489846 V, not at the circuit's 0.55 V"),
        ({"vgs": np.full(CIRCUIT_TIME.shape, 0.6)}, "the device ran at vgs = 0.613284 V, not at the circuit's 0.6 V"),
    ],
    ids=["current_drifts", "vgs_drifts", "vsb_drifts", "negative_current", "other_vds", "other_vgs"],
)
def test_cli_refuses_the_circuit_point(tmp_path, stand_in, capsys, changes, match):
    stand_in["result"] = bench(tmp_path)
    write_circuit(tmp_path, **changes)
    fails([str(tmp_path)], capsys, match)


def test_cli_circuit_point_missing_or_garbled(tmp_path, stand_in, capsys):
    stand_in["result"] = bench(tmp_path)
    (tmp_path / "circuit_op.dat").unlink()
    fails([str(tmp_path)], capsys, "circuit_op.dat: no such file")

    write_columns(tmp_path / "circuit_op.dat", {"time": CIRCUIT_TIME, "vgs": CIRCUIT_TIME, "vds": CIRCUIT_TIME})
    fails([str(tmp_path)], capsys, "circuit_op.dat: missing column vsb, id")

    write_circuit(tmp_path)
    path = tmp_path / "circuit_op.dat"
    path.write_text(path.read_text().replace("e-03", "e-0x", 1))
    fails([str(tmp_path)], capsys, "circuit_op.dat:2: a field is not a number")

    write_columns(path, {"time": CIRCUIT_TIME[:5], **{name: np.ones(5) * 1e-3 for name in ("vgs", "vds", "vsb", "id")}})
    fails([str(tmp_path)], capsys, "5 samples where at least 10 are needed")


def test_cli_operating_point_without_its_bias(tmp_path, stand_in, capsys):
    stand_in["result"] = bench(tmp_path)
    point = dict(OPERATING_POINT)
    del point["vsb"]
    write_columns(tmp_path / "device_op.dat", point)
    fails([str(tmp_path)], capsys, "device_op.dat: missing column vsb")
