"""RF network math and the gain-mode tables read by the RF post scripts."""

from pathlib import Path

import numpy as np

from measure.post import GRID_TOLERANCE
from measure.spicedata import MeasureError, frequency_axis, read_table

MODES = ("hg", "lg")


# NETWORK MATH

def reflection(z, z0):
    z = np.asarray(z)
    return (z - z0) / (z + z0)


def db20(x):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(x))


def _as_stack(matrix):
    matrix = np.asarray(matrix, dtype=complex)
    if matrix.ndim == 2:
        matrix = matrix[np.newaxis]
    if matrix.ndim != 3 or matrix.shape[1] != matrix.shape[2]:
        raise ValueError(f"expected a stack of square matrices, got shape {matrix.shape}")
    return matrix


def z_to_s(z, z0):
    z = _as_stack(z)
    ports = z.shape[1]
    reference = np.broadcast_to(np.asarray(z0, dtype=float), (ports,))
    if np.any(reference <= 0):
        raise ValueError("port references must be positive resistances")

    # Power waves with real references reduce to S = (z - 1)(z + 1)^-1 on the normalised z.
    # The two factors commute, so a left solve gives the same S.
    scale = 1.0 / np.sqrt(reference)
    normalised = z * scale[:, np.newaxis] * scale[np.newaxis, :]
    identity = np.eye(ports)
    return np.linalg.solve(normalised + identity, normalised - identity)


def mixed_mode_z(z4):
    z4 = _as_stack(z4)
    if z4.shape[1] != 4:
        raise ValueError(f"expected a 4-port stack, got {z4.shape[1]} ports")

    # Port order is in_p, in_n, out_p, out_n
    # Modal order is d1, d2, c1, c2
    to_modal_voltage = np.array([
        [1.0, -1.0, 0.0, 0.0],
        [0.0, 0.0, 1.0, -1.0],
        [0.5, 0.5, 0.0, 0.0],
        [0.0, 0.0, 0.5, 0.5],
    ])
    from_modal_current = np.array([
        [1.0, 0.0, 0.5, 0.0],
        [-1.0, 0.0, 0.5, 0.0],
        [0.0, 1.0, 0.0, 0.5],
        [0.0, -1.0, 0.0, 0.5],
    ])
    modal = to_modal_voltage @ z4 @ from_modal_current
    return modal[:, :2, :2], modal[:, 2:, 2:]


def mu(s2):
    s2 = _as_stack(s2)
    if s2.shape[1] != 2:
        raise ValueError(f"expected a two-port stack, got {s2.shape[1]} ports")
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s21 * s12))


# MODE FILES

def read_modes(directory, stem, columns):
    tables = {}
    paths = {}
    grid = None
    for mode in MODES:
        path = Path(directory) / f"{stem}_{mode}.dat"
        table = read_table(path, ("frequency",) + tuple(columns))
        real_columns = [name for name in columns if not np.iscomplexobj(table[name])]
        if real_columns:
            raise MeasureError(f"{path}: column {', '.join(real_columns)} is real where a complex vector is expected")
        frequency = frequency_axis(table, path)

        if grid is None:
            grid = frequency
        elif len(frequency) != len(grid) or np.any(np.abs(frequency - grid) > GRID_TOLERANCE * np.abs(grid)):
            raise MeasureError(f"{path}: frequency grid differs from {paths[MODES[0]]}")
        tables[mode] = table
        paths[mode] = path
    return grid, tables, paths
