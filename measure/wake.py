"""Wake time: enable's rising edge to both input drain currents within their band of the final value."""

import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import post
from measure.spicedata import MeasureError, read_transient

COLUMNS = ("time", "enable", "drain_p", "drain_n")

# A swing below this on enable or mode is no edge, only coupling from a tone
EDGE_SWING = 0.5


def edges(time, signal):
    """Each crossing of half the signal's swing, as (time, "rising" or "falling"); none for a flat signal."""
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low < EDGE_SWING:
        return []
    middle = (low + high) / 2
    above = signal >= middle
    found = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        pair = signal[index:index + 2]
        order = np.argsort(pair)
        when = float(np.interp(middle, pair[order], time[index:index + 2][order]))
        found.append((when, "rising" if above[index + 1] else "falling"))
    return found


def rising_edge(time, enable, path):
    """Time of enable's single rising crossing of half its swing."""
    found = edges(time, enable)
    if not found:
        swing = float(np.max(enable) - np.min(enable))
        raise MeasureError(f"{path}: enable swings only {swing:.3g} V, so no edge was driven")
    kinds = [kind for _, kind in found]
    if kinds != ["rising"]:
        raise MeasureError(f"{path}: enable crosses its 50% point {kinds.count('rising')} times up and "
                           f"{kinds.count('falling')} down, one rising edge is needed")
    return found[0][0]


def settling_time(time, current, edge, band, final_span, path, name):
    """Time after the edge from which the current stays within BAND of its final value."""
    tail = time >= time[-1] - final_span
    if time[-1] - final_span <= edge:
        raise MeasureError(f"{path}: the run ends {1e9 * (time[-1] - edge):.3g} ns after the edge, "
                           f"too short for a {1e9 * final_span:g} ns final window")
    final = float(np.mean(current[tail]))
    if final <= 0:
        raise MeasureError(f"{path}: {name} settles at {final * 1e3:.4g} mA, not a drain current")
    swing = float(np.max(current[tail]) - np.min(current[tail]))
    if swing > band * final / 10:
        raise MeasureError(f"{path}: {name} still moves by {100 * swing / final:.3g}% in the last "
                           f"{1e9 * final_span:g} ns, so it has not settled")
    before = current[time <= edge]
    if before.size == 0 or np.any(np.abs(before - final) <= band * final):
        raise MeasureError(f"{path}: {name} is already within {100 * band:g}% of its final value before the edge, "
                           "so the IP was not off")
    outside = np.flatnonzero(np.abs(current - final) > band * final)
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError(f"{path}: {name} never settles within {100 * band:g}%")
    # Crossing of the band's edge between the last sample outside and the next one
    limit = final + np.sign(current[last] - final) * band * final
    crossing = float(np.interp(limit, *sorted_pair(current[last:last + 2], time[last:last + 2])))
    return crossing - edge, final


def sorted_pair(values, times):
    order = np.argsort(values)
    return values[order], times[order]


def measure(directory, band=0.1, final_span=20e-9):
    path = Path(directory) / "wake.dat"
    if not 0 < band < 1:
        raise MeasureError(f"band {band:g} is not a fraction between 0 and 1")
    time, table = read_transient(path, COLUMNS)
    edge = rising_edge(time, table["enable"], path)
    figures = {}
    for side in ("p", "n"):
        wake, final = settling_time(time, table[f"drain_{side}"], edge, band, final_span, path, f"drain_{side}")
        figures[f"t_wake_{side}_ns"] = wake * 1e9
        figures[f"drain_{side}_ma"] = final * 1e3
    figures["t_wake_ns"] = max(figures["t_wake_p_ns"], figures["t_wake_n_ns"])
    return figures


def main(argv=None):
    parser = post.bench_parser("Wake time from wake.dat.")
    parser.add_argument("--band", type=float, default=0.1, help="settling band, fraction of the final current")

    def figures(directory, arguments):
        return measure(directory, arguments.band)

    return post.run_post(parser, figures, digits=6, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
