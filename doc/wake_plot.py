"""Draws doc/img/wake.png from the wake bench runs and the recorded tone runs that make wake-tone leaves."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import wake  # noqa: E402
from measure.spicedata import MeasureError, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold")
RUNS = ROOT / "build" / "records" / "wake_tone"
RECORD = ROOT / "sweeps" / "wake_tone.csv"
TRACE = ROOT / "sweeps" / "wake_tone_trace.csv"


def read_record(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; run make wake-tone")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def corner_trace(rows, corner, path):
    picked = [row for row in rows if row.get("run") == "wake_tone" and row.get("corner") == corner]
    if not picked:
        raise MeasureError(f"{path}: no trace of wake_tone at {corner}")
    try:
        return (np.array([float(row["time_ns"]) for row in picked]),
                np.array([float(row["gain_db"]) for row in picked]))
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: a row at {corner} lacks a number in time_ns or gain_db") from None


def drain_current(corner):
    folder = RUNS / f"wake_{corner}" / "spec" / "wake" / corner
    path = folder / "wake.dat"
    table = read_table(path, wake.COLUMNS)
    edge = wake.rising_edge(table["time"], table["enable"], path)
    return (table["time"] - edge) * 1e9, table["drain_p"] * 1e3


def draw():
    summary = {row.get("corner"): row for row in read_record(RECORD)}
    traces = read_record(TRACE)
    figure, (current, gain) = plt.subplots(1, 2, figsize=(8, 3))
    for corner in CORNERS:
        row = summary.get(corner)
        if row is None or row.get("error"):
            raise MeasureError(f"{RECORD}: no good row for {corner}")
        try:
            t_wake, t_gain = float(row["t_wake_ns"]), float(row["t_gain_1db_ns"])
        except (KeyError, ValueError):
            raise MeasureError(f"{RECORD}: t_wake_ns or t_gain_1db_ns at {corner} is not a number") from None

        time, drain = drain_current(corner)
        line, = current.plot(time, drain, label=corner)
        current.axvline(t_wake, color=line.get_color(), linestyle=":", linewidth=0.8)

        time, decibels = corner_trace(traces, corner, TRACE)
        gain.plot(time, decibels, color=line.get_color(), label=corner)
        gain.axvline(t_gain, color=line.get_color(), linestyle=":", linewidth=0.8)

    current.set(xlabel="time from enable's edge (ns)", ylabel="mA", title="drain current, side p (wake bench)",
                xlim=(-5, 120))
    gain.set(xlabel="time from enable's edge (ns)", ylabel="dB", title="gain at 6 GHz, -40 dBm (tone run)",
             xlim=(-5, 120))
    for axis in (current, gain):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "img" / "wake.png")
    arguments = parser.parse_args(argv)
    try:
        figure = draw()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figure.savefig(arguments.output, dpi=80)
    print(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
