"""Four noise parameters fitted from ngspice .noise sweeps at several source admittances."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Run as a script, the module does not see its own package until the work tree is on the path
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import post
from measure.spicedata import MeasureError, frequency_axis, read_table

SWEEP_COLUMNS = ("frequency", "ys", "sn_total", "sn_source")
T0 = 290.0
MINIMUM_POINTS = 3
MINIMUM_SWEEPS = 5

# Sources closer than SAME_SOURCE, and frequencies or noise data closer than SAME_VALUE,
# relative, count as one.
SAME_SOURCE = 1e-6
SAME_VALUE = 1e-9

# The rows are weighted to relative misfit of F and the columns scaled to unit length, so
# a relative error e in F moves the coefficients by up to about condition * e. The tables
# carry at least nine significant digits, and 1e4 keeps that spread near 1e-4, well inside
# the 0.1 % residual limit, while sources bunched near one circle or line in the Ys plane
# land far above it.
CONDITION_LIMIT = 1e4

# An error in one sweep reaches the residual scaled by that sweep's column of I - H, with H
# the hat matrix of the weighted fit. Reject a set in which a sweep off by 10 % in F (0.4 dB)
# could still pass the residual limit, since with five sweeps one source near the circle
# through the other four is hardly checked at all.
HIDDEN_ERROR = 0.1

# Allow 1e-4 on the physical bounds. A device whose noise comes from a single source sits
# exactly on 4 Rn Gopt = Fmin - 1, and table rounding must not push it across.
PHYSICAL_TOLERANCE = 1e-4


@dataclass(frozen=True)
class Sweep:
    path: Path
    frequency: np.ndarray
    ys: np.ndarray
    factor: np.ndarray
    total: np.ndarray
    source: np.ndarray


@dataclass(frozen=True)
class NoiseParameters:
    frequency: np.ndarray
    fmin: np.ndarray
    rn: np.ndarray
    yopt: np.ndarray
    residual: np.ndarray


def _names(sweeps):
    return ", ".join(sweep.path.name for sweep in sweeps)


def _distinct(values, scale):
    kept = []
    for value in values:
        if all(abs(value - other) > SAME_SOURCE * scale for other in kept):
            kept.append(value)
    return len(kept)


# LOADING
def reference_factor(total, source, temperature):
    # The decks write noise amplitudes in V/sqrt(Hz) with the source resistor at the circuit
    # temperature, in kelvin here. Its density is scaled to T0 and the rest left as it is.
    total_density = total**2
    source_density = source**2
    source_reference = source_density * T0 / temperature
    return (total_density - source_density + source_reference) / source_reference


def load_sweep(path, temperature):
    path = Path(path)
    if not (math.isfinite(temperature) and temperature > 0):
        raise MeasureError(f"{path}: source temperature {temperature:g} K is not above absolute zero")
    table = read_table(path, SWEEP_COLUMNS)
    frequency = frequency_axis(table, path)

    if len(frequency) < MINIMUM_POINTS:
        raise MeasureError(f"{path}: short sweep, {len(frequency)} frequency points where at least {MINIMUM_POINTS} are needed")
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency {frequency[0]:g} Hz is not positive")
    if not np.iscomplexobj(table["ys"]):
        raise MeasureError(f"{path}: ys is a single column, the source admittance must be complex")
    for name in ("sn_total", "sn_source"):
        if np.iscomplexobj(table[name]):
            raise MeasureError(f"{path}: {name} is complex, a noise density must be real")

    ys = table["ys"]
    total = table["sn_total"]
    source = table["sn_source"]
    bad = np.flatnonzero(ys.real <= 0)
    if bad.size:
        raise MeasureError(f"{path}: source conductance Gs = {ys.real[bad[0]]:g} S at {frequency[bad[0]]:g} Hz is not positive")
    bad = np.flatnonzero(source <= 0)
    if bad.size:
        raise MeasureError(f"{path}: source resistor noise sn_source is not positive at {frequency[bad[0]]:g} Hz")

    factor = reference_factor(total, source, temperature)
    bad = np.flatnonzero(factor < 1 - PHYSICAL_TOLERANCE)
    if bad.size:
        raise MeasureError(
            f"{path}: total noise below the source resistor's own at {frequency[bad[0]]:g} Hz (F = {factor[bad[0]]:.6g})"
        )
    return Sweep(path, frequency, ys, factor, total, source)


# SET CHECKS
def _check_set(sweeps):
    if len(sweeps) < MINIMUM_SWEEPS:
        raise MeasureError(
            f"{_names(sweeps) or 'no sweeps'}: {len(sweeps)} sweeps where at least {MINIMUM_SWEEPS} are needed"
        )

    first = sweeps[0]
    for sweep in sweeps[1:]:
        if len(sweep.frequency) != len(first.frequency):
            raise MeasureError(
                f"{sweep.path}: {len(sweep.frequency)} frequency points where {first.path.name} has {len(first.frequency)}"
            )
        if not np.allclose(sweep.frequency, first.frequency, rtol=SAME_VALUE, atol=0):
            raise MeasureError(f"{sweep.path}: frequencies differ from those of {first.path.name}")

    # Two sources on one noise circle give the same F at every frequency of a flat two-port,
    # so a repeat is judged on the raw densities, which a stale sweep copies too.
    for index, sweep in enumerate(sweeps):
        for other in sweeps[:index]:
            if all(np.allclose(mine, theirs, rtol=SAME_VALUE, atol=0)
                   for mine, theirs in ((sweep.total, other.total), (sweep.source, other.source))):
                raise MeasureError(f"{sweep.path}: noise data repeat those of {other.path.name}")


def _check_sources(sweeps, ys, frequency):
    where = f"{_names(sweeps)} at {frequency:g} Hz"
    scale = np.max(np.abs(ys))
    conductance = ys.real
    susceptance = ys.imag

    count = _distinct(ys, scale)
    if count < MINIMUM_SWEEPS:
        raise MeasureError(f"{where}: {count} distinct source admittances where at least {MINIMUM_SWEEPS} are needed")
    if np.all(np.abs(susceptance) <= SAME_SOURCE * scale):
        raise MeasureError(f"{where}: purely resistive source set, Bopt and Gopt cannot be told apart")
    if _distinct(conductance, scale) < 2:
        raise MeasureError(f"{where}: every source has the same conductance {conductance[0]:g} S")
    if not (np.any(susceptance > SAME_SOURCE * scale) and np.any(susceptance < -SAME_SOURCE * scale)):
        raise MeasureError(f"{where}: source susceptance does not take both signs")


# FIT
def fit(sweeps, residual_limit=1e-3, condition_limit=CONDITION_LIMIT):
    sweeps = list(sweeps)
    _check_set(sweeps)

    frequency = sweeps[0].frequency
    count = len(frequency)
    fmin = np.empty(count)
    rn = np.empty(count)
    yopt = np.empty(count, dtype=complex)
    residual = np.empty(count)

    for k in range(count):
        ys = np.array([sweep.ys[k] for sweep in sweeps])
        factor = np.array([sweep.factor[k] for sweep in sweeps])
        where = f"{_names(sweeps)} at {frequency[k]:g} Hz"
        _check_sources(sweeps, ys, frequency[k])

        # Divide each row by F*Gs so that the least squares error is the relative misfit of F.
        gs = ys.real
        matrix = np.column_stack([np.ones_like(gs), gs, np.abs(ys) ** 2, ys.imag])
        target = factor * gs
        matrix = matrix / target[:, None]
        scale = np.linalg.norm(matrix, axis=0)
        matrix = matrix / scale

        singular = np.linalg.svd(matrix, compute_uv=False)
        rank = int(np.sum(singular > singular[0] * 1e-12))
        if rank < 4:
            raise MeasureError(f"{where}: design matrix has rank {rank}, the sources lie on one circle or line in the Ys plane")
        condition = singular[0] / singular[-1]
        if condition > condition_limit:
            raise MeasureError(f"{where}: design matrix condition number {condition:.3g} exceeds {condition_limit:g}")

        solution = np.linalg.lstsq(matrix, np.ones(len(sweeps)), rcond=None)[0]
        a, b, c, d = solution / scale
        misfit = np.abs(matrix @ solution - 1)
        residual[k] = np.max(misfit)
        if residual[k] > residual_limit:
            worst = sweeps[int(np.argmax(misfit))].path.name
            raise MeasureError(
                f"{where}: fit residual {residual[k]:.3g} exceeds {residual_limit:g}, largest misfit in {worst}, "
                "which points to a stale or garbled sweep"
            )

        # Cross-check of each sweep
        basis = np.linalg.qr(matrix)[0]
        sensitivity = np.max(np.abs(np.eye(len(sweeps)) - basis @ basis.T), axis=0)
        weakest = int(np.argmin(sensitivity))
        hidden = residual_limit / sensitivity[weakest] if sensitivity[weakest] > 0 else math.inf
        if hidden > HIDDEN_ERROR:
            raise MeasureError(
                f"{where}: the other sweeps hardly check {sweeps[weakest].path.name}, an error of {hidden:.3g} "
                "in its F would pass the residual limit, so add or spread the source networks"
            )

        # Noise parameters
        if c <= 0:
            raise MeasureError(f"{where}: unphysical fit, Rn = {c:.6g} ohm is not positive")
        bopt = -d / (2 * c)
        gopt_squared = a / c - bopt**2
        if gopt_squared < -PHYSICAL_TOLERANCE * bopt**2:
            raise MeasureError(f"{where}: unphysical fit, Gopt squared = {gopt_squared:.6g} S^2 is negative")
        gopt = math.sqrt(max(gopt_squared, 0.0))
        fmin[k] = b + 2 * c * gopt
        rn[k] = c
        yopt[k] = complex(gopt, bopt)

        if fmin[k] < 1 - PHYSICAL_TOLERANCE:
            raise MeasureError(f"{where}: unphysical fit, Fmin = {fmin[k]:.6g} is below 1")
        if 4 * c * gopt < fmin[k] - 1 - PHYSICAL_TOLERANCE * fmin[k]:
            raise MeasureError(
                f"{where}: unphysical fit, 4 Rn Gopt = {4 * c * gopt:.6g} is below Fmin - 1 = {fmin[k] - 1:.6g}"
            )

    return NoiseParameters(frequency, fmin, rn, yopt, residual)


def noise_factor(params, ys):
    ys = np.asarray(ys, dtype=complex)
    if np.any(ys.real <= 0):
        raise MeasureError("noise_factor: source conductance Gs is not positive")
    return params.fmin + params.rn / ys.real * np.abs(ys - params.yopt) ** 2


# FIGURES
def _db(factor):
    return 10 * np.log10(factor)


def figures(sweeps, nominal, band=(4.5e9, 7.5e9), report=6e9, residual_limit=1e-3):
    sweeps = list(sweeps)
    target = Path(nominal).resolve()
    matches = [sweep for sweep in sweeps if sweep.path.resolve() == target]
    if not matches:
        raise MeasureError(f"{nominal}: the nominal sweep is not among the inputs")
    nominal_sweep = matches[0]

    params = fit(sweeps, residual_limit=residual_limit)
    frequency = params.frequency
    slack = SAME_VALUE * frequency[-1]

    low, high = band
    if low > high:
        raise MeasureError(f"{nominal_sweep.path}: band {low:g} to {high:g} Hz is reversed")
    if low < frequency[0] - slack or high > frequency[-1] + slack:
        raise MeasureError(
            f"{nominal_sweep.path}: band {low:g} to {high:g} Hz reaches outside the sweep, "
            f"{frequency[0]:g} to {frequency[-1]:g} Hz"
        )
    inside = (frequency >= low - slack) & (frequency <= high + slack)
    if not np.any(inside):
        raise MeasureError(f"{nominal_sweep.path}: no frequency point lies in the band {low:g} to {high:g} Hz")

    hits = np.flatnonzero(np.abs(frequency - report) <= slack)
    if hits.size == 0:
        raise MeasureError(f"{nominal_sweep.path}: report frequency {report:g} Hz is not on the sweep grid")
    k = int(hits[0])
    if params.yopt[k] == 0:
        raise MeasureError(f"{nominal_sweep.path}: Yopt is zero at {report:g} Hz, so Zopt is unbounded")
    zopt = 1 / params.yopt[k]

    nf_nominal = _db(nominal_sweep.factor)
    nf_min = _db(params.fmin)
    return {
        "nf_hg_max_db": float(np.max(nf_nominal[inside])),
        "nf_excess_max_db": float(np.max((nf_nominal - nf_min)[inside])),
        "nfmin_6g_db": float(nf_min[k]),
        "rn_6g_ohm": float(params.rn[k]),
        "zopt_6g_re_ohm": float(zopt.real),
        "zopt_6g_im_ohm": float(zopt.imag),
        "nf_6g_db": float(nf_nominal[k]),
        "fit_residual_max": float(np.max(params.residual)),
    }


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit noise parameters to .noise sweeps and report the NF figures.")
    parser.add_argument("--nominal", required=True, help="sweep of the design's own source, also listed among the inputs")
    parser.add_argument("--band", nargs=2, type=float, default=[4.5e9, 7.5e9], metavar=("LOW", "HIGH"))
    parser.add_argument("--report", type=float, default=6e9, help="frequency on the grid for the spot figures")
    post.add_temperature_option(parser)
    parser.add_argument("sweeps", nargs="+", help="sweep tables, one for each source network")
    arguments = parser.parse_args(argv)

    def compute():
        temperature = post.circuit_temperature(arguments.temp)
        sweeps = [load_sweep(path, temperature) for path in arguments.sweeps]
        return figures(sweeps, arguments.nominal, tuple(arguments.band), arguments.report)

    return post.report(compute, digits=6)


if __name__ == "__main__":
    sys.exit(main())
