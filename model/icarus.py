import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
SOURCES = (MODEL / "saida.sv", MODEL / "saida_tb.sv")
TOP = "saida_tb"
COLUMNS = ("time", "vin", "vout", "vcm", "low_gain", "enable")
ROWS_LINE = re.compile(r"saida_tb: (\d+) rows written")

# Icarus prints these at the start of a line for $fatal and $error; only $fatal sets the exit code
FAILURE = re.compile(r"^(FATAL|ERROR)\b", re.MULTILINE)


class ModelError(Exception):
    pass


# BUILD AND RUN
def tool(command):
    try:
        return subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not on PATH") from None


# Icarus 12 cannot read a line into a string with $fgets, so an older iverilog first on PATH is refused
def check_version():
    banner = tool(["iverilog", "-V"]).stdout
    found = re.search(r"version (\d+)\.", banner)
    if not found or int(found.group(1)) < 13:
        first = banner.splitlines()[0] if banner else "nothing"
        raise ModelError(f"Icarus Verilog 13 or later is needed, iverilog on PATH says: {first}")


def compile_model(build, parameters=None):
    """Compile the testbench into build once and return the .vvp path; it is compiled again only
    when a source is newer. parameters maps STEP or CENTRE to a value and names its own file."""
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    parameters = dict(parameters or {})
    suffix = "".join(f"_{name}{value:g}" for name, value in sorted(parameters.items()))
    compiled = build / f"saida{suffix}.vvp"
    if compiled.is_file() and all(compiled.stat().st_mtime >= source.stat().st_mtime for source in SOURCES):
        return compiled

    # Build under a private name and rename, so a second process never runs a half-written file
    check_version()
    handle, partial = tempfile.mkstemp(prefix="compile_", suffix=".vvp", dir=build)
    os.close(handle)
    command = ["iverilog", "-g2012", "-s", TOP, "-o", partial]
    command += [f"-P{TOP}.{name}={value!r}" for name, value in parameters.items()]
    command += [str(source) for source in SOURCES]
    result = tool(command)
    if result.returncode != 0 or os.path.getsize(partial) == 0:
        os.unlink(partial)
        raise ModelError(f"iverilog failed (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    os.replace(partial, compiled)
    return compiled


def plusarg_list(plusargs):
    arguments = []
    for name, value in plusargs.items():
        if value is True:
            arguments.append(f"+{name}")
        elif value is not False and value is not None:
            arguments.append(f"+{name}={value:.12g}" if isinstance(value, float) else f"+{name}={value}")
    return arguments


def run(compiled, plusargs, timeout=300):
    """Run the compiled testbench with a dict of plusargs and return its samples.

    A True value is a bare flag (noise), False or None leaves the plusarg out. +out is chosen here
    unless given, in the compiled file's folder."""
    compiled = Path(compiled)
    plusargs = dict(plusargs)
    for name in ("params", "stop"):
        if name not in plusargs:
            raise ModelError(f"+{name} is required")
    own_output = "out" not in plusargs
    if own_output:
        handle, name = tempfile.mkstemp(prefix="run_", suffix=".dat", dir=compiled.parent)
        os.close(handle)
        plusargs["out"] = name
    output = Path(plusargs["out"])

    try:
        command = ["vvp", "-n", str(compiled), *plusarg_list(plusargs)]
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError:
            raise ModelError("vvp is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise ModelError(f"vvp ran past {timeout} s: {' '.join(command)}") from None
        log = result.stdout + result.stderr
        if result.returncode != 0 or FAILURE.search(log):
            raise ModelError(f"vvp failed (exit {result.returncode}): {' '.join(command)}\n{log.strip()}")
        written = ROWS_LINE.search(log)
        if not written:
            raise ModelError(f"vvp ended without its row count: {' '.join(command)}\n{log.strip()}")
        samples = read_samples(output)
        if len(samples["time"]) != int(written.group(1)):
            raise ModelError(f"{output}: {len(samples['time'])} rows where the testbench wrote {written.group(1)}")
        spacing = samples["time"][1] - samples["time"][0] if len(samples["time"]) > 1 else 0
        if abs(samples["time"][-1] - float(plusargs["stop"])) > spacing + 1e-15:
            raise ModelError(f"{output}: ends at {samples['time'][-1]:g} s, short of +stop={plusargs['stop']}")
        return samples
    finally:
        if own_output:
            output.unlink(missing_ok=True)


def read_samples(path):
    """Read an output file into a dict of arrays named by its header."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no output file")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise ModelError(f"{path}: header is not '{' '.join(COLUMNS)}'")
    if len(lines) < 2:
        raise ModelError(f"{path}: no rows")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable row '{line}'") from None
        if len(fields) != len(COLUMNS):
            raise ModelError(f"{path}:{number}: {len(fields)} fields where the header has {len(COLUMNS)}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


# ANALYSIS
def tone(time, values, frequency, start, stop):
    """Complex amplitude A of a tone, values = Re(A exp(j 2 pi f t)) + offset, fitted by least
    squares over the whole periods that fit from start on, before stop."""
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise ModelError(f"{start:g} to {stop:g} s holds no whole period at {frequency:g} Hz")
    end = start + periods / frequency
    inside = (time >= start - 1e-15) & (time < end - 1e-15)
    if np.count_nonzero(inside) <= 2 * periods:
        raise ModelError(f"{frequency:g} Hz is above half the sample rate between {start:g} and {end:g} s")
    phase = 2 * np.pi * frequency * time[inside]
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    cosine, sine, _ = np.linalg.lstsq(basis, values[inside], rcond=None)[0]
    return complex(cosine, -sine)


def gain_db(samples, frequency, start, stop):
    """Gain in dB from vin to vout at frequency over a window."""
    vin = tone(samples["time"], samples["vin"], frequency, start, stop)
    vout = tone(samples["time"], samples["vout"], frequency, start, stop)
    if vin == 0:
        raise ModelError(f"no input tone at {frequency:g} Hz")
    return 20 * math.log10(abs(vout) / abs(vin))


def noise_density(time, values, frequency, resolution=1e9):
    """One-sided density in V^2/Hz at the bin nearest frequency (Welch).

    Segments of 1/resolution seconds with a Hann window overlap by half, and each loses its mean.
    Bins are resolution apart and each spans about 1.5 of them (the window's noise bandwidth)."""
    step = time[1] - time[0]
    length = int(round(1 / (resolution * step)))
    if length < 8 or length > len(values):
        raise ModelError(f"{resolution:g} Hz needs {length} samples a segment, the record has {len(values)}")
    window = np.hanning(length + 1)[:-1]
    spectra = []
    for first in range(0, len(values) - length + 1, length // 2):
        segment = values[first : first + length]
        spectra.append(np.abs(np.fft.rfft((segment - np.mean(segment)) * window)) ** 2)
    density = 2 * step * np.mean(spectra, axis=0) / np.sum(window**2)
    index = int(round(frequency * length * step))
    if not 0 < index < len(density) - 1:
        raise ModelError(f"{frequency:g} Hz lies outside the record's band")
    return float(density[index])


def compression_point(compiled, params, frequency, levels, stop=5e-9, settle=2e-9, **plusargs):
    """Input tone amplitude (V, differential) with 1 dB less gain than at small signal.

    Runs the model at a small level and at each of levels. The compressed fraction 1 - 10^(-drop/20)
    is interpolated linearly in amplitude squared, which is exact for a cubic, between the two
    levels that bracket a 1 dB drop."""
    levels = sorted(levels)
    base = dict(plusargs, params=params, stop=stop, tone1_hz=frequency)
    small = gain_db(run(compiled, dict(base, tone1_v=levels[0] * 1e-3)), frequency, settle, stop)
    target = 1 - 10 ** (-1 / 20)
    previous = (0.0, 0.0)
    for level in levels:
        drop = small - gain_db(run(compiled, dict(base, tone1_v=level)), frequency, settle, stop)
        fraction = 1 - 10 ** (-drop / 20)
        if fraction >= target:
            low_square, low_fraction = previous
            square = low_square + (target - low_fraction) * (level**2 - low_square) / (fraction - low_fraction)
            return math.sqrt(square)
        previous = (level**2, fraction)
    raise ModelError(f"gain drops by less than 1 dB up to {levels[-1]:g} V at {frequency:g} Hz")
