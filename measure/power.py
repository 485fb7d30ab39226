"""High-gain supply power and current from the idle transient."""

import math
import sys
from pathlib import Path

import numpy as np

# Run as a script, the module does not see its own package until the work tree is on the path
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import post
from measure.spicedata import MeasureError, read_transient

COLUMNS = ("time", "ivdd", "vdd")
MINIMUM_POINTS = 10


# WINDOW AVERAGE
def window_samples(time, values, start, stop):
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return times, samples


def time_average(times, samples):
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2
    return area / (times[-1] - times[0])


def check_window(time, start, stop, path):
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"{path}: window {start * 1e9:g} to {stop * 1e9:g} ns is not inside the data, "
            f"{time[0] * 1e9:g} to {time[-1] * 1e9:g} ns"
        )
    count = int(np.count_nonzero((time >= start) & (time <= stop)))
    if count < MINIMUM_POINTS:
        raise MeasureError(
            f"{path}: window {start * 1e9:g} to {stop * 1e9:g} ns holds {count} points, at least {MINIMUM_POINTS} are needed"
        )


# FIGURES
def measure(directory, start=20e-9, stop=30e-9, ripple=0.02):
    path = Path(directory) / "power.dat"
    if not (math.isfinite(ripple) and ripple > 0):
        raise MeasureError(f"ripple limit {ripple:g} is not positive")
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise MeasureError(f"window {start * 1e9:g} to {stop * 1e9:g} ns is empty or reversed")

    time, table = read_transient(path, COLUMNS)
    check_window(time, start, stop, path)
    current = table["ivdd"]
    voltage = table["vdd"]

    times, currents = window_samples(time, current, start, stop)
    mean_current = time_average(times, currents)
    if mean_current <= 0:
        raise MeasureError(
            f"{path}: mean ivdd {mean_current * 1e3:.4g} mA is not positive, so ivdd is not the current drawn from the supply"
        )
    swing = np.max(currents) - np.min(currents)
    if swing > ripple * mean_current:
        raise MeasureError(
            f"{path}: ivdd swings {100 * swing / mean_current:.3g} % of its mean inside the window, "
            f"more than {100 * ripple:g} %, so the idle current has not settled"
        )

    _, powers = window_samples(time, voltage * current, start, stop)
    return {
        "p_hg_mw": time_average(times, powers) * 1e3,
        "i_hg_ma": mean_current * 1e3,
    }


# COMMAND LINE
def main(argv=None):
    parser = post.bench_parser("High-gain supply power from power.dat.")
    parser.add_argument("--from-ns", type=float, default=20.0, help="start of the averaging window in ns")
    parser.add_argument("--to-ns", type=float, default=30.0, help="end of the averaging window in ns")
    parser.add_argument("--ripple", type=float, default=0.02, help="largest current swing in the window, fraction of the mean")

    def figures(directory, arguments):
        return measure(directory, arguments.from_ns * 1e-9, arguments.to_ns * 1e-9, arguments.ripple)

    return post.run_post(parser, figures, digits=6, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
