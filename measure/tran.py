"""Gain in each mode and output common-mode settling from the mode-switching transient."""

import math
import os
import sys
from pathlib import Path

import numpy as np

# Run as a script, the module does not see its own package until the work tree is on the path
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import post
from measure.spicedata import MeasureError, read_transient

COLUMNS = ("time", "vin", "vout", "vmode", "vcm")
POINTS_PER_PERIOD = 64

# Linear interpolation of a tone sampled coarser than this loses amplitude and makes the
# fit depend on where ngspice happened to step, so such a table is refused.
STEPS_PER_PERIOD = 8

# The fitted tone must carry nearly all of vin's swing. A wrong --freq or a distorted
# drive leaves a large residual, and the gain would then be meaningless.
VIN_RESIDUAL_LIMIT = 0.1


# INPUTS
def supply_voltage(argument):
    if argument is None:
        text = os.environ.get("SIGNOFF_VDD")
        if not text:
            raise MeasureError("no supply voltage: give --vdd or set SIGNOFF_VDD")
        try:
            argument = float(text)
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not (math.isfinite(argument) and argument > 0):
        raise MeasureError(f"supply voltage {argument:g} V is not positive")
    return argument


# MODE EDGES
def crossing(time, values, index, level):
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def mode_edges(time, vmode, vdd, path):
    threshold = vdd / 2
    high = vmode > threshold
    changes = np.flatnonzero(high[1:] != high[:-1])
    kinds = ["rising" if high[index + 1] else "falling" for index in changes]
    if kinds != ["rising", "falling"]:
        found = ", ".join(kinds) if kinds else "none"
        raise MeasureError(
            f"{path}: vmode crosses {threshold:g} V with edges {found}, "
            "where one rising then one falling edge is needed (high gain, low gain, high gain)"
        )
    return [crossing(time, vmode, index, threshold) for index in changes]


# TONE FIT
def uniform_grid(start, frequency, periods):
    step = 1 / (frequency * POINTS_PER_PERIOD)
    return start + np.arange(periods * POINTS_PER_PERIOD) * step


def tone_fit(grid, samples, frequency):
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(grid)])
    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
    amplitude = math.hypot(coefficients[0], coefficients[1])
    residual = math.sqrt(np.mean((samples - basis @ coefficients) ** 2))
    return amplitude, residual


def fit_window(name, start, end, frequency, periods, path):
    length = periods / frequency
    window = end - length
    if window < start:
        raise MeasureError(
            f"{path}: the {name} segment holds {max(end - start, 0) * 1e9:.3g} ns after its settling margin, "
            f"{periods} periods need {length * 1e9:.3g} ns"
        )
    return window


def segment_gain(name, time, signals, window, frequency, periods, path):
    period = 1 / frequency
    first = max(np.searchsorted(time, window, side="right") - 1, 0)
    last = min(np.searchsorted(time, window + periods * period), len(time) - 1)
    coarsest = np.max(np.diff(time[first : last + 1]))
    if coarsest > period / STEPS_PER_PERIOD:
        raise MeasureError(
            f"{path}: time step of {coarsest * 1e12:.3g} ps in the {name} segment is coarser than "
            f"a period over {STEPS_PER_PERIOD}, so lower the bench's maximum step"
        )

    grid = uniform_grid(window, frequency, periods)
    vin_amplitude, vin_residual = tone_fit(grid, np.interp(grid, time, signals["vin"]), frequency)
    vout_amplitude, _ = tone_fit(grid, np.interp(grid, time, signals["vout"]), frequency)
    if vin_amplitude == 0 or vin_residual > VIN_RESIDUAL_LIMIT * vin_amplitude / math.sqrt(2):
        raise MeasureError(
            f"{path}: vin in the {name} segment holds no clean tone at {frequency / 1e9:g} GHz "
            f"(amplitude {vin_amplitude:.3g} V, residual {vin_residual:.3g} V rms)"
        )
    if vout_amplitude == 0:
        raise MeasureError(f"{path}: vout in the {name} segment holds no tone at {frequency / 1e9:g} GHz")
    return 20 * math.log10(vout_amplitude / vin_amplitude)


# COMMON-MODE SETTLING
def settle_time(time, vcm, edge, end, window, frequency, periods, tolerance):
    grid = uniform_grid(window, frequency, periods)
    final = np.mean(np.interp(grid, time, vcm))

    # The last sample outside the band decides. Inside the averaging window the level is not
    # shown to hold, so that counts as never settled.
    after = np.flatnonzero((time > edge) & (time <= end))
    deviation = vcm[after] - final
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if outside.size == 0:
        return 0.0, True
    last = after[outside[-1]]
    if time[last] >= window:
        return end - edge, False

    before = vcm[last] - final
    following = vcm[last + 1] - final
    level = math.copysign(tolerance, before)
    fraction = (before - level) / (before - following)
    return time[last] + fraction * (time[last + 1] - time[last]) - edge, True


# FIGURES
def measure(directory, vdd, frequency=6e9, periods=24, margin=1e-9, tolerance=5e-3):
    path = Path(directory) / "tran.dat"
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"tone frequency {frequency:g} Hz is not positive")
    if periods < 1:
        raise MeasureError(f"{periods} periods: at least one is needed")
    if not (math.isfinite(margin) and margin >= 0):
        raise MeasureError(f"settling margin {margin:g} s is negative")
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise MeasureError(f"settling tolerance {tolerance:g} V is not positive")

    time, signals = read_transient(path, COLUMNS)
    rising, falling = mode_edges(time, signals["vmode"], vdd, path)

    # Segments
    segments = {
        "hg1": (time[0] + margin, rising),
        "lg": (rising + margin, falling),
        "hg2": (falling + margin, time[-1]),
    }
    windows = {name: fit_window(name, start, end, frequency, periods, path) for name, (start, end) in segments.items()}
    gains = {
        name: segment_gain(name, time, signals, windows[name], frequency, periods, path) for name in segments
    }

    # Settling after each edge
    settle_lg, settled_lg = settle_time(
        time, signals["vcm"], rising, falling, windows["lg"], frequency, periods, tolerance
    )
    settle_hg, settled_hg = settle_time(
        time, signals["vcm"], falling, time[-1], windows["hg2"], frequency, periods, tolerance
    )

    gain_hg = min(gains["hg1"], gains["hg2"])
    return {
        "gain_hg_db": gain_hg,
        "gain_hg1_db": gains["hg1"],
        "gain_hg2_db": gains["hg2"],
        "gain_lg_db": gains["lg"],
        "step_db": gain_hg - gains["lg"],
        "settle_lg_ns": float(settle_lg) * 1e9,
        "settled_lg": int(settled_lg),
        "settle_hg_ns": float(settle_hg) * 1e9,
        "settled_hg": int(settled_hg),
    }


# COMMAND LINE
def main(argv=None):
    parser = post.bench_parser("Gain per mode and common-mode settling from tran.dat.")
    parser.add_argument("--vdd", type=float, help="supply voltage in V, SIGNOFF_VDD when left out")
    parser.add_argument("--freq", type=float, default=6e9, help="tone frequency in Hz")
    parser.add_argument("--periods", type=int, default=24, help="whole periods fitted at the end of each segment")
    parser.add_argument("--margin-ns", type=float, default=1.0, help="settling time skipped after each edge and the start")
    parser.add_argument("--tolerance", type=float, default=5e-3, help="common-mode settling band in V")

    def figures(directory, arguments):
        return measure(
            directory,
            supply_voltage(arguments.vdd),
            frequency=arguments.freq,
            periods=arguments.periods,
            margin=arguments.margin_ns * 1e-9,
            tolerance=arguments.tolerance,
        )

    return post.run_post(parser, figures, digits=6, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
