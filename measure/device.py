"""Channel noise coefficients gamma, delta and c of the sized input device."""

import math
import sys
from pathlib import Path

import numpy as np

# Run as a script, the module does not see its own package until the work tree is on the path
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import post
from measure.spicedata import MeasureError, frequency_axis, read_table

try:
    from measure.noise_params import fit, load_sweep
except ModuleNotFoundError as error:
    if error.name != "measure.noise_params":
        raise
    fit = load_sweep = None

BOLTZMANN = 1.380649e-23
T0 = 290.0
CELSIUS = post.CELSIUS
BAND = (4.5e9, 7.5e9)
MINIMUM_SWEEPS = 5
OP_COLUMNS = ("gm", "gd0", "cgs_intrinsic", "cgs_overlap", "cgd_overlap", "id", "overdrive", "temp", "vgs", "vds", "vsb")
BIAS_COLUMNS = ("vgs", "vds", "vsb")
CIRCUIT_COLUMNS = ("time", *BIAS_COLUMNS, "id")
MINIMUM_SAMPLES = 10

# The deck hands the circuit's bias on with six significant digits
SAME_BIAS_V = 1e-5

# Drift allowed over the second half of the circuit's transient
SETTLED_V = 1e-5
SETTLED_CURRENT = 1e-4

# The deck's own temperature probe must agree with the one the sweeps are referred from
SAME_TEMPERATURE = 1e-3

# Same allowance as the noise fit on 4 Rn Gopt >= Fmin - 1, so a device right at the bound
# is not refused here after the fit has passed it.
PHYSICAL_TOLERANCE = 1e-4


# CORRELATION MATRICES
def chain_correlation(fmin, rn, yopt):
    fmin, rn, yopt = np.broadcast_arrays(np.asarray(fmin, float), np.asarray(rn, float), np.asarray(yopt, complex))
    cross = (fmin - 1) / 2 - rn * np.conj(yopt)
    matrix = np.empty(fmin.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = rn
    matrix[..., 0, 1] = cross
    matrix[..., 1, 0] = np.conj(cross)
    matrix[..., 1, 1] = rn * np.abs(yopt) ** 2
    return 4 * BOLTZMANN * T0 * matrix


def admittance_correlation(chain, y11, y21):
    y11, y21 = np.broadcast_arrays(np.asarray(y11, complex), np.asarray(y21, complex))
    transform = np.zeros(y11.shape + (2, 2), dtype=complex)
    transform[..., 0, 0] = -y11
    transform[..., 0, 1] = 1
    transform[..., 1, 0] = -y21
    return transform @ chain @ np.conj(np.swapaxes(transform, -1, -2))


# NOISE COEFFICIENTS
def noise_coefficients(admittance, frequency, gd0, cgs, temperature):
    # Both noise currents flow into the device terminals, as in i = Y v + i_noise, and
    # c = <ig id*> / sqrt(<|ig|^2> <|id|^2>). In this convention the long-channel value is +j0.395.
    four_kt = 4 * BOLTZMANN * temperature
    omega = 2 * np.pi * np.asarray(frequency, float)
    gate = np.real(admittance[..., 0, 0])
    drain = np.real(admittance[..., 1, 1])
    cross = admittance[..., 0, 1]
    gamma = drain / (four_kt * gd0)
    delta = 5 * gd0 * gate / (four_kt * omega**2 * cgs**2)
    c = cross / np.sqrt(gate * drain)
    return gamma, delta, c


def device_noise(frequency, fmin, rn, yopt, y11, y21, gd0, cgs, temperature):
    admittance = admittance_correlation(chain_correlation(fmin, rn, yopt), y11, y21)
    return noise_coefficients(admittance, frequency, gd0, cgs, temperature)


# INPUTS
def read_operating_point(path):
    table = read_table(path, OP_COLUMNS)
    rows = len(table["gm"])
    if rows != 1:
        raise MeasureError(f"{path}: {rows} rows where the operating point has one")
    point = {}
    for name in OP_COLUMNS:
        if np.iscomplexobj(table[name]):
            raise MeasureError(f"{path}: {name} is written as two columns, an operating point value must be real")
        point[name] = float(table[name][0])

    for name in ("gm", "gd0", "cgs_intrinsic"):
        if point[name] <= 0:
            raise MeasureError(f"{path}: {name} = {point[name]:g} is not positive")
    for name in ("cgs_overlap", "cgd_overlap"):
        if point[name] < 0:
            raise MeasureError(f"{path}: {name} = {point[name]:g} is negative")
    if point["temp"] <= -CELSIUS:
        raise MeasureError(f"{path}: temp = {point['temp']:g} C is below absolute zero")
    return point


def read_circuit_point(path):
    # The last sample of a transient that has stopped moving, so an operating point that
    # failed and fell back to a ramp cannot pass for one
    table = read_table(path, CIRCUIT_COLUMNS)
    for name in CIRCUIT_COLUMNS:
        if np.iscomplexobj(table[name]):
            raise MeasureError(f"{path}: {name} is written as two columns, a transient signal must be real")
    time = frequency_axis(table, path, name="time")
    if len(time) < MINIMUM_SAMPLES:
        raise MeasureError(f"{path}: {len(time)} samples where at least {MINIMUM_SAMPLES} are needed")

    late = time >= (time[0] + time[-1]) / 2
    for name in BIAS_COLUMNS:
        drift = np.ptp(table[name][late])
        if drift > SETTLED_V:
            raise MeasureError(f"{path}: {name} moves {drift * 1e3:.3g} mV over the second half, so the circuit has not settled")
    current = table["id"][-1]
    if not current > 0:
        raise MeasureError(f"{path}: id = {current:g} A is not a drain current flowing into Ls")
    drift = np.ptp(table["id"][late])
    if drift > SETTLED_CURRENT * current:
        raise MeasureError(
            f"{path}: id moves {100 * drift / current:.3g} % over the second half, so the circuit has not settled"
        )
    return {name: float(table[name][-1]) for name in (*BIAS_COLUMNS, "id")}


def bias_error(point, circuit, path):
    for name in BIAS_COLUMNS:
        if abs(point[name] - circuit[name]) > SAME_BIAS_V:
            raise MeasureError(
                f"{path}: the device ran at {name} = {point[name]:.6g} V, "
                f"not at the circuit's {circuit[name]:.6g} V"
            )
    return 100 * abs(point["id"] - circuit["id"]) / circuit["id"]


def read_admittance(path):
    table = read_table(path, ("frequency", "y11", "y21"))
    frequency = frequency_axis(table, path)
    for name in ("y11", "y21"):
        if not np.iscomplexobj(table[name]):
            raise MeasureError(f"{path}: {name} is a single column, an admittance needs its real and imaginary parts")
    return frequency, table["y11"], table["y21"]


# FIGURES
def measure(directory, temperature, report=6e9):
    directory = Path(directory)
    point = read_operating_point(directory / "device_op.dat")
    if abs(point["temp"] + CELSIUS - temperature) > SAME_TEMPERATURE:
        raise MeasureError(
            f"{directory / 'device_op.dat'}: the deck ran at {point['temp']:g} C, "
            f"but the sweeps are to be read at {temperature - CELSIUS:g} C"
        )
    circuit = read_circuit_point(directory / "circuit_op.dat")
    current_error = bias_error(point, circuit, directory / "device_op.dat")
    y_path = directory / "device_y.dat"
    y_frequency, y11, y21 = read_admittance(y_path)

    paths = sorted(directory.glob("device_noise_*.dat"))
    if len(paths) < MINIMUM_SWEEPS:
        raise MeasureError(
            f"{directory}: {len(paths)} device_noise_*.dat sweeps where at least {MINIMUM_SWEEPS} are needed"
        )
    if fit is None:
        raise MeasureError("measure/noise_params.py is missing, and it fits the device noise sweeps")
    parameters = fit([load_sweep(path, temperature) for path in paths])
    noise_path = directory / "device_noise_*.dat"

    # Fitted parameters on the band and report points
    frequency = np.asarray(parameters.frequency, float)
    fmin = np.asarray(parameters.fmin, float)
    rn = np.asarray(parameters.rn, float)
    yopt = np.asarray(parameters.yopt, complex)
    if not all(len(values) == len(frequency) for values in (fmin, rn, yopt)):
        raise MeasureError(f"{noise_path}: fitted parameters and frequencies differ in length")
    if len(frequency) == 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{noise_path}: fitted frequencies are empty, repeated or not increasing")

    low, high = BAND
    if frequency[0] > low * (1 + post.GRID_TOLERANCE) or frequency[-1] < high * (1 - post.GRID_TOLERANCE):
        raise MeasureError(
            f"{noise_path}: the fit spans {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz, "
            f"short of the band {low / 1e9:g} to {high / 1e9:g} GHz"
        )
    at_report = post.grid_index(frequency, report, noise_path)
    in_band = np.flatnonzero(
        (frequency >= low * (1 - post.GRID_TOLERANCE)) & (frequency <= high * (1 + post.GRID_TOLERANCE))
    )
    used = np.union1d(in_band, [at_report])
    y_used = np.array([post.grid_index(y_frequency, frequency[k], y_path) for k in used])

    for k in used:
        where = f"{noise_path} at {frequency[k] / 1e9:g} GHz"
        if not (np.isfinite(fmin[k]) and np.isfinite(rn[k]) and np.isfinite(yopt[k])):
            raise MeasureError(f"{where}: a fitted noise parameter is not finite")
        if rn[k] <= 0 or yopt[k].real <= 0 or fmin[k] < 1 - PHYSICAL_TOLERANCE:
            raise MeasureError(
                f"{where}: unphysical fit, Fmin = {fmin[k]:.6g}, Rn = {rn[k]:.6g} ohm, Gopt = {yopt[k].real:.6g} S"
            )
        if 4 * rn[k] * yopt[k].real < fmin[k] - 1 - PHYSICAL_TOLERANCE * fmin[k]:
            raise MeasureError(f"{where}: unphysical fit, 4 Rn Gopt is below Fmin - 1")

    # Coefficients
    temperature = point["temp"] + CELSIUS
    with np.errstate(invalid="ignore", divide="ignore"):
        gamma, delta, c = device_noise(
            frequency[used],
            fmin[used],
            rn[used],
            yopt[used],
            y11[y_used],
            y21[y_used],
            point["gd0"],
            point["cgs_intrinsic"],
            temperature,
        )
    if not (np.all(np.isfinite(gamma)) and np.all(np.isfinite(delta)) and np.all(np.isfinite(c))):
        raise MeasureError(f"{noise_path}: gate or drain noise density is not positive, so c cannot be formed")
    spot = int(np.flatnonzero(used == at_report)[0])
    band = np.isin(used, in_band)

    total_cgs = point["cgs_intrinsic"] + point["cgs_overlap"] + point["cgd_overlap"]
    return {
        "gamma": gamma[spot],
        "delta": delta[spot],
        "c_re": c[spot].real,
        "c_im": c[spot].imag,
        "c_abs": abs(c[spot]),
        "alpha": point["gm"] / point["gd0"],
        "ft_ghz": point["gm"] / (2 * math.pi * total_cgs) / 1e9,
        "gm_ms": point["gm"] * 1e3,
        "id_ma": point["id"] * 1e3,
        "circuit_id_ma": circuit["id"] * 1e3,
        "device_current_error_pct": current_error,
        "circuit_vgs_v": circuit["vgs"],
        "circuit_vds_v": circuit["vds"],
        "circuit_vsb_v": circuit["vsb"],
        "overdrive_v": point["overdrive"],
        "cgs_intrinsic_ff": point["cgs_intrinsic"] * 1e15,
        "cgs_overlap_ff": point["cgs_overlap"] * 1e15,
        "cgd_overlap_ff": point["cgd_overlap"] * 1e15,
        "nfmin_device_db": 10 * math.log10(fmin[at_report]),
        "gamma_min": np.min(gamma[band]),
        "gamma_max": np.max(gamma[band]),
        "delta_min": np.min(delta[band]),
        "delta_max": np.max(delta[band]),
    }


# COMMAND LINE
def main(argv=None):
    parser = post.bench_parser("Noise coefficients of the input device from its fitted noise parameters.")
    parser.add_argument("--report", type=float, default=6e9, help="frequency on the grid for the spot figures, Hz")
    post.add_temperature_option(parser)

    def compute(directory, arguments):
        return measure(directory, post.circuit_temperature(arguments.temp), arguments.report)

    return post.run_post(parser, compute, digits=6, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
