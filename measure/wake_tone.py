"""Gain of a 6 GHz tone against time through power-down, wake and the mode and reference steps around them."""

import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import post
from measure.spicedata import MeasureError, read_transient
from measure.wake import edges

COLUMNS = ("time", "vin", "vout", "enable", "mode", "reference")
SEQUENCES = ("wake", "modes", "reference")
POINTS_PER_PERIOD = 64
STEPS_PER_PERIOD = 8
VIN_RESIDUAL_LIMIT = 0.1

# A stopped reference carries under 1% of its running current, and a restarted one is back within 1%
REFERENCE_STOPPED = 0.01
REFERENCE_RESTARTED = 0.01


# EDGES
def expect_edges(found, kinds, name, path):
    seen = [kind for _, kind in found]
    if seen != list(kinds):
        raise MeasureError(f"{path}: {name} has edges {', '.join(seen) or 'none'}, "
                           f"where {', '.join(kinds) or 'none'} is needed")
    return [when for when, _ in found]


# GAIN AGAINST TIME
def gain_trace(time, vin, vout, frequency, periods, path, skip=1e-9):
    """Gain in dB over windows of PERIODS periods, one period apart from SKIP on, with each window's centre.

    Each window is fitted with the tone, an offset and a ramp, so a bias still moving under
    the tone does not leak into its amplitude. The first ns holds the input network's own start.
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"tone frequency {frequency:g} Hz is not positive")
    if periods < 1:
        raise MeasureError(f"{periods} periods: a window needs at least one")
    period = 1 / frequency
    length = periods * period
    first = time[0] + skip
    if time[-1] - first < length:
        raise MeasureError(f"{path}: the run holds {1e9 * (time[-1] - first):.3g} ns after its first "
                           f"{1e9 * skip:g} ns, less than one {1e9 * length:.3g} ns window")
    starts = first + period * np.arange(int((time[-1] - first - length) / period + 1e-9) + 1)

    coarsest = np.max(np.diff(time))
    if coarsest > period / STEPS_PER_PERIOD:
        where = float(time[np.argmax(np.diff(time))])
        raise MeasureError(f"{path}: time step of {1e12 * coarsest:.3g} ps at {1e9 * where:.4g} ns is coarser than "
                           f"a period over {STEPS_PER_PERIOD}, so lower the bench's maximum step")

    local = np.arange(periods * POINTS_PER_PERIOD) * (period / POINTS_PER_PERIOD)
    phase = 2 * np.pi * frequency * local
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(local), local / length])
    solve = np.linalg.pinv(basis)
    grid = starts[:, None] + local[None, :]

    amplitudes = {}
    for name, signal in (("vin", vin), ("vout", vout)):
        samples = np.interp(grid, time, signal)
        coefficients = samples @ solve.T
        amplitudes[name] = np.hypot(coefficients[:, 0], coefficients[:, 1])
        if name == "vin":
            residual = np.sqrt(np.mean((samples - coefficients @ basis.T) ** 2, axis=1))
            bad = np.flatnonzero((amplitudes[name] == 0)
                                 | (residual > VIN_RESIDUAL_LIMIT * amplitudes[name] / math.sqrt(2)))
            if bad.size:
                raise MeasureError(f"{path}: vin holds no clean tone at {frequency / 1e9:g} GHz in the window "
                                   f"from {1e9 * starts[bad[0]]:.4g} ns")
    if np.any(amplitudes["vout"] == 0):
        raise MeasureError(f"{path}: vout holds no tone at {frequency / 1e9:g} GHz")
    return starts + length / 2, 20 * np.log10(amplitudes["vout"] / amplitudes["vin"])


def level(centres, gains, start, end, path, what):
    """Mean gain and its spread over the windows centred from START to END."""
    inside = (centres >= start) & (centres <= end)
    if not np.any(inside):
        raise MeasureError(f"{path}: no gain window lies from {1e9 * start:.4g} to {1e9 * end:.4g} ns ({what})")
    values = gains[inside]
    return float(np.mean(values)), float(np.max(values) - np.min(values))


def settle_time(centres, gains, edge, end, band_db, final_span, path, what):
    """Time after EDGE from which the gain stays within BAND_DB of its level over the last FINAL_SPAN before END.

    Windows are placed at their centres. The windows from the edge on are searched, with the last
    one centred before the edge as the anchor, which must lie outside the band.
    """
    if not (math.isfinite(band_db) and band_db > 0):
        raise MeasureError(f"settling band {band_db:g} dB is not positive")
    if end - final_span <= edge:
        raise MeasureError(f"{path}: {what} ends {1e9 * (end - edge):.3g} ns after its edge, "
                           f"too short for a {1e9 * final_span:g} ns final window")
    final, spread = level(centres, gains, end - final_span, end, path, what)
    if spread > band_db / 10:
        raise MeasureError(f"{path}: the gain {what} still moves by {spread:.3g} dB in the last "
                           f"{1e9 * final_span:g} ns, so it has not settled; lengthen the run")

    before = np.flatnonzero(centres < edge)
    if before.size == 0:
        raise MeasureError(f"{path}: no gain window before the edge {what}")
    anchor = before[-1]
    if abs(gains[anchor] - final) <= band_db:
        raise MeasureError(f"{path}: the gain is already within {band_db:g} dB of its final value before the edge "
                           f"{what}, so the IP was not off")
    span = np.arange(anchor, np.searchsorted(centres, end, side="right"))
    outside = span[np.abs(gains[span] - final) > band_db]
    last = outside[-1]
    limit = final + math.copysign(band_db, gains[last] - final)
    pair = gains[last:last + 2]
    order = np.argsort(pair)
    crossing = float(np.interp(limit, pair[order], centres[last:last + 2][order]))
    return max(crossing - edge, 0.0), final, spread


# SEQUENCES
def measure_wake(time, signals, centres, gains, band_db, final_span, path):
    """Off, then woken with enable, in high gain."""
    (edge,) = expect_edges(edges(time, signals["enable"]), ["rising"], "enable", path)
    expect_edges(edges(time, signals["mode"]), [], "mode", path)
    off, _ = level(centres, gains, time[0] + 1e-9, edge - 0.5e-9, path, "with enable low")
    wake, final, spread = settle_time(centres, gains, edge, time[-1], band_db, final_span, path, "after enable rises")
    return {"t_gain_settle_ns": wake * 1e9, "gain_final_db": final, "gain_final_spread_db": spread,
            "gain_off_db": off, "edge_ns": edge * 1e9}


def measure_modes(time, signals, centres, gains, band_db, final_span, path, margin=1e-9):
    """On in high gain, off, low gain selected while off, on again, then high gain."""
    off, on = expect_edges(edges(time, signals["enable"]), ["falling", "rising"], "enable", path)
    to_low, to_high = expect_edges(edges(time, signals["mode"]), ["rising", "falling"], "mode", path)
    if not off < to_low < on < to_high:
        raise MeasureError(f"{path}: low gain must be selected while the IP is off and left after it wakes, "
                           f"but enable falls at {1e9 * off:.4g} ns, mode rises at {1e9 * to_low:.4g} ns, "
                           f"enable rises at {1e9 * on:.4g} ns and mode falls at {1e9 * to_high:.4g} ns")
    before, before_spread = level(centres, gains, off - final_span, off - margin, path, "in high gain before enable falls")
    if before_spread > band_db / 10:
        raise MeasureError(f"{path}: the high gain before enable falls moves by {before_spread:.3g} dB, "
                           "so the run did not start settled")
    off_low, _ = level(centres, gains, on - final_span, on - margin, path, "off in low gain")
    wake, low, low_spread = settle_time(centres, gains, on, to_high - margin, band_db, final_span, path,
                                        "in low gain after enable rises")
    after, after_spread = level(centres, gains, time[-1] - final_span, time[-1], path, "in high gain at the end")
    if after_spread > band_db / 10:
        raise MeasureError(f"{path}: the high gain at the end moves by {after_spread:.3g} dB, so it has not settled")
    return {"gain_hg_before_db": before, "gain_off_db": off_low, "t_gain_settle_ns": wake * 1e9,
            "gain_lg_after_db": low, "gain_lg_spread_db": low_spread, "gain_hg_after_db": after,
            "gain_hg_spread_db": after_spread, "edge_ns": on * 1e9}


def measure_reference(time, signals, centres, gains, band_db, final_span, path):
    """Off with the reference running, stopped and restarted, then woken."""
    (edge,) = expect_edges(edges(time, signals["enable"]), ["rising"], "enable", path)
    expect_edges(edges(time, signals["mode"]), [], "mode", path)
    current = np.abs(signals["reference"])
    running = float(current[0])
    if running <= 0:
        raise MeasureError(f"{path}: the reference carries no current at the start")
    stopped = current < REFERENCE_STOPPED * running
    starts = np.flatnonzero(~stopped[:-1] & stopped[1:]) + 1
    ends = np.flatnonzero(stopped[:-1] & ~stopped[1:]) + 1
    if len(starts) != 1 or len(ends) != 1 or not starts[0] < ends[0] or time[ends[0]] >= edge:
        raise MeasureError(f"{path}: the reference must stop once and restart before enable rises")
    stop, restart = time[starts[0]], time[ends[0]]
    at_edge = float(np.interp(edge, time, current))
    if abs(at_edge - running) > REFERENCE_RESTARTED * running:
        raise MeasureError(f"{path}: the reference carries {1e6 * at_edge:.4g} uA at the edge, "
                           f"against {1e6 * running:.4g} uA at the start")
    # The middle half of the stop, clear of the source's own ramps
    quarter = (ends[0] - starts[0]) // 4
    figures = {"reference_ua": running * 1e6,
               "reference_stopped_ua": float(np.max(current[starts[0] + quarter:ends[0] - quarter])) * 1e6,
               "reference_at_edge_ua": at_edge * 1e6}
    figures["gain_off_running_db"], _ = level(centres, gains, time[0] + 1e-9, stop, path, "off, reference running")
    figures["gain_off_stopped_db"], _ = level(centres, gains, stop + 1e-9, restart, path, "off, reference stopped")
    figures["gain_off_restarted_db"], _ = level(centres, gains, restart + 1e-9, edge, path, "off, reference restarted")
    wake, final, spread = settle_time(centres, gains, edge, time[-1], band_db, final_span, path, "after enable rises")
    return figures | {"t_gain_settle_ns": wake * 1e9, "gain_final_db": final, "gain_final_spread_db": spread,
                      "edge_ns": edge * 1e9}


MEASURES = {"wake": measure_wake, "modes": measure_modes, "reference": measure_reference}


def measure(directory, sequence="wake", frequency=6e9, periods=3, band_db=1.0, final_span=4e-9):
    if sequence not in MEASURES:
        raise MeasureError(f"sequence {sequence!r} is not one of {', '.join(SEQUENCES)}")
    if not (math.isfinite(final_span) and final_span > 0):
        raise MeasureError(f"final span {final_span:g} s is not positive")
    path = Path(directory) / "wake_tone.dat"
    time, signals = read_transient(path, COLUMNS)
    centres, gains = gain_trace(time, signals["vin"], signals["vout"], frequency, periods, path)
    return MEASURES[sequence](time, signals, centres, gains, band_db, final_span, path)


def trace(directory, edge, step=1e-9, frequency=6e9, periods=3):
    """Gain at every STEP from the first window's centre to the last, with time from EDGE."""
    path = Path(directory) / "wake_tone.dat"
    time, signals = read_transient(path, COLUMNS)
    centres, gains = gain_trace(time, signals["vin"], signals["vout"], frequency, periods, path)
    first = edge + step * math.ceil((centres[0] - edge) / step - 1e-9)
    points = np.arange(first, centres[-1] + step * 1e-6, step)
    return points - edge, np.interp(points, centres, gains)


def main(argv=None):
    parser = post.bench_parser("Tone gain against time through power-down and wake, from wake_tone.dat.")
    parser.add_argument("--sequence", choices=SEQUENCES, default="wake", help="what the deck drives")
    parser.add_argument("--band-db", type=float, default=1.0, help="settling band around the final gain")
    parser.add_argument("--periods", type=int, default=3, help="tone periods in each gain window")

    def figures(directory, arguments):
        return measure(directory, arguments.sequence, periods=arguments.periods, band_db=arguments.band_db)

    return post.run_post(parser, figures, digits=6, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
