"""Off current and input gate voltages with enable low."""

import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import post
from measure.power import check_window, time_average, window_samples
from measure.spicedata import MeasureError, read_transient

COLUMNS = ("time", "ivdd", "reference", "gate_p", "gate_n", "lifted")


def settled_mean(time, values, start, stop, tolerance, name, path):
    times, samples = window_samples(time, values, start, stop)
    swing = float(np.max(samples) - np.min(samples))
    if swing > tolerance:
        raise MeasureError(f"{path}: {name} swings {swing:.3g} inside the window, more than {tolerance:.3g}, "
                           "so it has not settled")
    return time_average(times, samples)


def measure(directory, start=20e-9, stop=30e-9, current_drift=0.02, voltage_drift=1e-3):
    path = Path(directory) / "power_off.dat"
    if not (start < stop):
        raise MeasureError(f"window {start * 1e9:g} to {stop * 1e9:g} ns is empty or reversed")
    time, table = read_transient(path, COLUMNS)
    check_window(time, start, stop, path)

    # Leakage is a few nA at typical, so the current may drift by its own fraction or 1 nA
    current = table["ivdd"]
    level = float(np.mean(np.abs(current[(time >= start) & (time <= stop)])))
    off = settled_mean(time, current, start, stop, max(current_drift * level, 1e-9), "ivdd", path)
    if off <= 0:
        raise MeasureError(f"{path}: mean ivdd {off * 1e6:.4g} uA is not positive, "
                           "so ivdd is not the current drawn from the supply")

    gates = [settled_mean(time, table[name], start, stop, voltage_drift, name, path) for name in ("gate_p", "gate_n")]
    lifted = settled_mean(time, table["lifted"], start, stop, voltage_drift, "lifted", path)
    reference = settled_mean(time, table["reference"], start, stop, max(current_drift * 100e-6, 1e-9), "reference", path)
    return {
        "i_off_ua": off * 1e6,
        "v_gate_off_mv": max(gates) * 1e3,
        "v_gate_p_off_mv": gates[0] * 1e3,
        "v_gate_n_off_mv": gates[1] * 1e3,
        "v_lifted_off_mv": lifted * 1e3,
        "iref_off_ua": reference * 1e6,
    }


def main(argv=None):
    parser = post.bench_parser("Off current and gate voltages from power_off.dat.")
    parser.add_argument("--from-ns", type=float, default=20.0, help="start of the settled window in ns")
    parser.add_argument("--to-ns", type=float, default=30.0, help="end of the settled window in ns")

    def figures(directory, arguments):
        return measure(directory, arguments.from_ns * 1e-9, arguments.to_ns * 1e-9)

    return post.run_post(parser, figures, digits=6, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
