"""Frequency grid lookups and the command line shared by the post scripts."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.spicedata import MeasureError

CELSIUS = 273.15

# Relative distance at which a requested frequency still counts as a grid point, and at
# which two grids count as the same. wrdata keeps nine significant digits, so anything
# tighter would reject its own sweep.
GRID_TOLERANCE = 1e-6


# FREQUENCY GRID

def grid_index(frequency, target, path):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > GRID_TOLERANCE * abs(target):
        raise MeasureError(f"{path}: {target / 1e9:g} GHz is not on the frequency grid")
    return index


def band_slice(frequency, low, high, path):
    if not low < high:
        raise MeasureError(f"{path}: band {low / 1e9:g} to {high / 1e9:g} GHz is empty")
    return slice(grid_index(frequency, low, path), grid_index(frequency, high, path) + 1)


def frequency_tag(frequency):
    ghz = f"{frequency / 1e9:.6g}"
    whole, _, fraction = ghz.partition(".")
    return f"{whole}g{fraction}"


def require_nonzero(values, frequency, name, path):
    zero = np.flatnonzero(values == 0)
    if zero.size:
        raise MeasureError(f"{path}: {name} is zero at {frequency[zero[0]] / 1e9:g} GHz")


# COMMAND LINE

def bench_parser(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("directory", nargs="?", help="bench output folder, SIGNOFF_DIR when left out")
    return parser


def bench_directory(argument):
    directory = argument or os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("no bench output folder: give DIR or set SIGNOFF_DIR")
    if not Path(directory).is_dir():
        raise MeasureError(f"{directory}: no such folder")
    return Path(directory)


def add_temperature_option(parser):
    parser.add_argument("--temp", help="circuit temperature in C, SIGNOFF_TEMP when left out")


def circuit_temperature(argument):
    # Kelvin from a Celsius value, as SIGNOFF_TEMP and .temp give it
    if argument is None:
        argument = os.environ.get("SIGNOFF_TEMP")
        where = "SIGNOFF_TEMP"
    else:
        where = "--temp"
    if argument is None or not argument.strip():
        raise MeasureError("no circuit temperature: give --temp in C or set SIGNOFF_TEMP")
    try:
        celsius = float(argument)
    except ValueError:
        raise MeasureError(f"{where} = {argument!r} is not a temperature in C") from None
    if not math.isfinite(celsius):
        raise MeasureError(f"{where} = {argument!r} is not a temperature in C")
    kelvin = celsius + CELSIUS
    if kelvin <= 0:
        raise MeasureError(f"{where} = {argument} C is at or below absolute zero")
    return kelvin


def signoff_setting(name):
    """One of the SIGNOFF_ settings that the sign-off gives a command bench."""
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the bench runs under signoff, which sets it")
    return value


def command_paths():
    """The run folder, kit header and netlist that the sign-off gives a command bench."""
    paths = [Path(signoff_setting(name)) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    for path in paths:
        if not path.exists():
            raise MeasureError(f"{path}: no such file or folder")
    return paths


def format_figures(figures, digits):
    lines = []
    for name, value in figures.items():
        value = float(value)
        if math.isnan(value):
            raise MeasureError(f"{name} is not a number")
        lines.append(f"{name} = {value:.{digits}g}")
    return lines


def report(compute, digits):
    # Nothing reaches stdout unless every figure is good, so a caller never reads half a set.
    try:
        lines = format_figures(compute(), digits)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def run_post(parser, measure, digits, argv=None):
    arguments = parser.parse_args(argv)
    return report(lambda: measure(bench_directory(arguments.directory), arguments), digits)
