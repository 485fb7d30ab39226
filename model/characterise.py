"""Model bench: block runs at the corner, the model's parameters, and the model against the transistors."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import post, tran
from measure.decks import run_deck, write_deck
from measure.noise_params import T0, reference_factor
from measure.spicedata import MeasureError, read_table
from model import icarus

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 50.0                     # single-ended bench source behind the balun
CENTRE_HZ = 6e9
DECKS = ("norton_gm", "norton_zout", "reference", "noise", "supply", "tones", "modestep", "wake")

MINIMUM_TONES = 4
MEASURABLE_DROP_DB = 0.05             # least compression a tone level must show to count in a cubic fit
MODE_SETTLED_S = 0.3e-9               # gain averaged over this span before each edge and before the next
# Fitted periods of a tone, and the settling skipped before them
TONE_PERIODS = 6
MODEL_SETTLE_S = 3e-9
MODEL_PERIODS = 24
MODEL_LEVELS_DBM = (-40.0, 10.0, 1.0)  # first, last, step

# Enable pin: the bias transient's bands, as fractions of each drain current's step
WAKE_BAND = 0.1                       # settled once within this of the final current, as the wake bench reads
TAIL_SPAN = (0.02, 0.3)               # distance from the final current over which the time constant is fitted
MINIMUM_TAIL_POINTS = 4
SETTLED = 0.01                        # the off current, and the on current's last moves, against the step
LEVEL_SPAN_S = 2e-9                   # averaged before each edge as the off and on currents
ON_SPAN_S = 10e-9                     # held within SETTLED before the fall
MODEL_WAKE_EDGE_S = 2e-9
MODEL_WAKE_SETTLED_S = 2e-9           # the model's final gain, averaged at the end of its record
MODEL_WAKE_TAUS = 10                  # record length past the fitted delay
MODEL_WAKE_BAND_DB = 1.0
MODEL_WAKE_TRACK_S = 0.1e-9           # spacing of the one-period gain fits

# Supply path: fitted from 10 MHz to 2 GHz and compared at the top
SUPPLY_SPAN_HZ = (10e6, 2e9)
SUPPLY_TONE_V = 0.01
SUPPLY_SETTLE_S = 5e-9
SUPPLY_PERIODS = 10
# Pole pairs tried for the supply fit, as a frequency and a quality factor
SUPPLY_POLE_HZ = np.geomspace(0.2e9, 100e9, 90)
SUPPLY_POLE_Q = np.geomspace(0.05, 10, 60)


class CharacteriseError(MeasureError):
    pass


# SIMULATIONS
def table(directory, name, columns):
    try:
        return read_table(directory / name, columns)
    except MeasureError as error:
        raise CharacteriseError(str(error)) from None


# RATIONAL FITS
def fit_biquad(frequency, data):
    # (n0 + n1 s)/(1 + d1 s + d2 s^2), solved linearly on s scaled to the centre so the
    # columns stay of one size; the residual is refitted against the data, not the linear form
    scale = 2 * math.pi * CENTRE_HZ
    s = 1j * frequency / CENTRE_HZ
    matrix = np.column_stack([np.ones_like(s), s, -s * data, -(s**2) * data])
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([data.real, data.imag])
    n0, n1, d1, d2 = np.linalg.lstsq(stacked, target, rcond=None)[0]
    coefficients = {"n0": n0, "n1": n1 / scale, "d1": d1 / scale, "d2": d2 / scale**2}
    if not (coefficients["d1"] > 0 and coefficients["d2"] > 0):
        raise CharacteriseError(f"the fitted denominator is unstable (d1 {d1:.3g}, d2 {d2:.3g} scaled)")
    fitted = biquad(coefficients, frequency)
    error_db = float(np.max(np.abs(20 * np.log10(np.abs(fitted / data)))))
    return coefficients, error_db


def biquad(coefficients, frequency):
    s = 2j * math.pi * np.asarray(frequency)
    return (coefficients["n0"] + coefficients["n1"] * s) / (1 + coefficients["d1"] * s + coefficients["d2"] * s**2)


def fit_supply(frequency, data):
    # (n0 + n1 s + n2 s^2)/(1 + d1 s + d2 s^2). The supply path has a notch and a bump below the
    # band, where a free linear fit puts its poles in the right half plane, so the poles are
    # searched over a grid of stable pairs and the numerator is solved for each, with every
    # point weighted by 1/|data| so that the fit's error is relative.
    if np.any(data == 0):
        raise CharacteriseError("the supply transfer is zero at some frequency, so a relative fit cannot weigh it")
    scale = 2 * math.pi * 1e9
    s = 1j * np.asarray(frequency) / 1e9
    weight = 1 / np.abs(data)
    best = None
    for pole in SUPPLY_POLE_HZ / 1e9:
        for quality in SUPPLY_POLE_Q:
            denominator = 1 + s / (pole * quality) + s**2 / pole**2
            matrix = np.column_stack([np.ones_like(s), s, s**2]) / denominator[:, None] * weight[:, None]
            target = data * weight
            numerator = np.linalg.lstsq(
                np.vstack([matrix.real, matrix.imag]), np.concatenate([target.real, target.imag]), rcond=None
            )[0]
            fitted = (numerator[0] + numerator[1] * s + numerator[2] * s**2) / denominator
            cost = float(np.sum(np.abs(fitted / data - 1) ** 2))
            if best is None or cost < best[0]:
                best = (cost, pole, quality, numerator)
    _, pole, quality, numerator = best
    coefficients = {
        "n0": numerator[0],
        "n1": numerator[1] / scale,
        "n2": numerator[2] / scale**2,
        "d1": 1 / (pole * quality * scale),
        "d2": 1 / (pole * scale) ** 2,
    }
    error_db = float(np.max(np.abs(20 * np.log10(np.abs(supply_transfer(coefficients, frequency) / data)))))
    return coefficients, error_db


def model_transfer(parameters, mode, frequency):
    # The model's gain from its Norton pair and the load, as saida.sv forms it
    def coefficients(prefix):
        return {name: parameters[f"{prefix}_{name}"] for name in ("n0", "n1", "d1", "d2")}

    s = 2j * math.pi * frequency
    impedance = biquad(coefficients(f"zout_{mode}"), frequency)
    tank = impedance / (1 + impedance * (parameters["load_g_s"] + parameters["load_c_f"] * s))
    return biquad(coefficients("gm"), frequency) * tank


def supply_transfer(coefficients, frequency):
    s = 2j * math.pi * np.asarray(frequency)
    numerator = coefficients["n0"] + coefficients["n1"] * s + coefficients["n2"] * s**2
    return numerator / (1 + coefficients["d1"] * s + coefficients["d2"] * s**2)


def at_centre(frequency, values, directory):
    index = int(np.argmin(np.abs(frequency - CENTRE_HZ)))
    if abs(frequency[index] - CENTRE_HZ) > 1e-6 * CENTRE_HZ:
        raise CharacteriseError(f"{directory}: {CENTRE_HZ / 1e9:g} GHz is not on the frequency grid")
    return values[index]


# TONES
def tone_amplitude(time, values, frequency, start, periods):
    grid = tran.uniform_grid(start, frequency, periods)
    if grid[-1] > time[-1]:
        raise CharacteriseError(f"the record ends at {time[-1] * 1e9:.3g} ns, before {periods} periods from {start * 1e9:.3g} ns")
    amplitude, _ = tran.tone_fit(grid, np.interp(grid, time, values), frequency)
    return amplitude


def compression_point(pin_amplitudes, gains_db):
    # Between the two levels that bracket 1 dB, linear in dB. Where the highest level stays
    # short of 1 dB, the compressed fraction 1 - 10^(-drop/20) = k A^2 of a cubic is fitted
    # to the levels that show a drop and carried on to 1 dB; the second value says which.
    levels_db = 20 * np.log10(pin_amplitudes)
    drops = gains_db[0] - gains_db
    above = np.flatnonzero(drops >= 1.0)
    if above.size:
        upper = above[0]
        lower = upper - 1
        fraction = (1.0 - drops[lower]) / (drops[upper] - drops[lower])
        return 10 ** ((levels_db[lower] + fraction * (levels_db[upper] - levels_db[lower])) / 20), False

    shown = drops >= MEASURABLE_DROP_DB
    if np.count_nonzero(shown) < 2:
        raise CharacteriseError(
            f"the gain drops only {drops.max():.3g} dB at the highest tone level, too little to carry on to 1 dB"
        )
    compressed = 1 - 10 ** (-drops[shown] / 20)
    squares = pin_amplitudes[shown] ** 2
    slope = np.sum(compressed * squares) / np.sum(squares**2)
    return math.sqrt((1 - 10 ** (-1 / 20)) / slope), True


def source_dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (8 * SOURCE_OHM) / 1e-3)


def source_amplitude(dbm):
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


# MODE EDGES
def amplitude_track(time, vin, vout, frequency, step):
    # One-period fits slid along the record, as the gain an envelope detector would see
    period = 1 / frequency
    centres = np.arange(time[0] + period / 2, time[-1] - period / 2, step)
    gains = []
    for centre in centres:
        start = centre - period / 2
        gains.append(tone_amplitude(time, vout, frequency, start, 1) / tone_amplitude(time, vin, frequency, start, 1))
    return centres, np.array(gains)


def edge_timing(centres, gains, edge, end, settle):
    before = gains[(centres > edge - settle) & (centres < edge)]
    after = gains[(centres > end - settle) & (centres < end)]
    if before.size == 0 or after.size == 0:
        raise CharacteriseError(f"no settled gain around the mode edge at {edge * 1e9:.3g} ns")
    initial, final = float(np.mean(before)), float(np.mean(after))
    if abs(final - initial) < 0.1 * max(initial, final):
        raise CharacteriseError(f"the gain hardly moves at the mode edge at {edge * 1e9:.3g} ns ({initial:.3g} to {final:.3g})")

    moved = (gains - initial) / (final - initial)
    window = centres > edge

    def crossing(level):
        indices = np.flatnonzero(window & (moved >= level))
        if indices.size == 0:
            raise CharacteriseError(f"the gain never reaches {level:.0%} of its step after {edge * 1e9:.3g} ns")
        index = indices[0]
        fraction = (level - moved[index - 1]) / (moved[index] - moved[index - 1])
        return centres[index - 1] + fraction * (centres[index] - centres[index - 1])

    t10, t90 = crossing(0.1), crossing(0.9)
    tau = (t90 - t10) / math.log(9)
    delay = max(t10 - edge - tau * math.log(10 / 9), 0.0)
    return delay, tau


def mode_edges(time, vmode, vdd):
    high = vmode > vdd / 2
    changes = np.flatnonzero(high[1:] != high[:-1])
    if len(changes) != 2 or not high[changes[0] + 1] or high[changes[1] + 1]:
        raise CharacteriseError("modestep.dat: the mode pin does not rise once and then fall once")
    edges = []
    for index in changes:
        fraction = (vdd / 2 - vmode[index]) / (vmode[index + 1] - vmode[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return edges


def tone_levels(directory):
    paths = sorted(directory.glob("tone_*.dat"), key=lambda path: int(path.stem.split("_")[1]))
    if len(paths) < MINIMUM_TONES:
        raise CharacteriseError(f"{directory}: {len(paths)} tone levels where at least {MINIMUM_TONES} are needed")
    pin_amplitudes, gains_db = [], []
    for path in paths:
        data = table(directory, path.name, ("time", "vin", "vout"))
        start = data["time"][-1] - TONE_PERIODS / CENTRE_HZ
        vin = tone_amplitude(data["time"], data["vin"], CENTRE_HZ, start, TONE_PERIODS)
        vout = tone_amplitude(data["time"], data["vout"], CENTRE_HZ, start, TONE_PERIODS)
        pin_amplitudes.append(vin)
        gains_db.append(20 * math.log10(vout / vin))
    pin_amplitudes, gains_db = np.array(pin_amplitudes), np.array(gains_db)
    if np.any(np.diff(pin_amplitudes) <= 0):
        raise CharacteriseError(f"{directory}: the tone levels do not rise in the order of their files")
    return pin_amplitudes, gains_db


def mode_timing(data, vdd):
    # The slower edge, by when it reaches 90% of its step
    edges = mode_edges(data["time"], data["vmode"].real, vdd)
    centres, gains = amplitude_track(data["time"], data["vin"], data["vout"], CENTRE_HZ, 1 / (8 * CENTRE_HZ))
    timings = [
        edge_timing(centres, gains, edges[0], edges[1], MODE_SETTLED_S),
        edge_timing(centres, gains, edges[1], data["time"][-1], MODE_SETTLED_S),
    ]
    return max(timings, key=lambda timing: timing[0] + timing[1] * math.log(10))


# ENABLE EDGES
# The model's transconductance follows the drain current in proportion. Through most of the wake
# the input devices climb through weak and moderate inversion, where gm is close to linear in
# the current; nearer the end gm grows more slowly than that, so the linear map is the later
# of the two. The delay is then placed so that the model's gain enters its 1 dB band when the
# transistors' currents enter their 10% band, the wake bench's own criterion.
def enable_edges(time, venable, vdd):
    high = venable > vdd / 2
    changes = np.flatnonzero(high[1:] != high[:-1])
    if high[0] or len(changes) != 2 or not high[changes[0] + 1] or high[changes[1] + 1]:
        raise CharacteriseError("wake.dat: enable does not start low, rise once and then fall once")
    edges = []
    for index in changes:
        fraction = (vdd / 2 - venable[index]) / (venable[index + 1] - venable[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return edges


def last_outside(time, distance, band, after, what):
    # When distance last leaves the band after a time, interpolated to the band's edge
    outside = np.flatnonzero((time > after) & (np.abs(distance) > band))
    if outside.size == 0:
        return after
    index = outside[-1]
    if index == len(time) - 1:
        raise CharacteriseError(f"wake.dat: {what}: the current is still more than {band:.0%} from its final value "
                                f"at {time[-1] * 1e9:.4g} ns, where its span ends")
    low, high = abs(distance[index]), abs(distance[index + 1])
    fraction = (low - band) / (low - high)
    return time[index] + fraction * (time[index + 1] - time[index])


def tail_constant(time, distance, after, what):
    # distance = exp(-(t - t0)/tau) where the current is near its final value
    chosen = (time > after) & (distance >= TAIL_SPAN[0]) & (distance <= TAIL_SPAN[1])
    if np.count_nonzero(chosen) < MINIMUM_TAIL_POINTS:
        raise CharacteriseError(
            f"wake.dat: {what}: {np.count_nonzero(chosen)} points between {TAIL_SPAN[0]:.0%} and {TAIL_SPAN[1]:.0%} "
            f"of the final current, at least {MINIMUM_TAIL_POINTS} are needed for its time constant"
        )
    slope = np.polyfit(time[chosen], np.log(distance[chosen]), 1)[0]
    if not slope < 0:
        raise CharacteriseError(f"wake.dat: {what}: the current does not approach its final value")
    return -1 / slope


def edge_response(time, distance, edge, what):
    # Settling time into the band and the time constant of the tail
    settle = last_outside(time, distance, WAKE_BAND, edge, what) - edge
    return settle, tail_constant(time, distance, edge, what)


def wake_constants(off_scale, band_db=MODEL_WAKE_BAND_DB):
    """Time constants after the delay until the model's gain, |c + (1 - c)(1 - exp(-x))| of its
    on value for an off scale c, stays within band_db of it."""
    x = np.linspace(0, 30, 300001)
    with np.errstate(divide="ignore"):
        gain_db = 20 * np.log10(np.abs(1 - (1 - off_scale) * np.exp(-x)))
    outside = np.flatnonzero(np.abs(gain_db) > band_db)
    return float(x[outside[-1] + 1]) if outside.size else 0.0


def side_timing(time, current, rise, fall, side):
    low = current[time < rise]
    on = current[(time > fall - LEVEL_SPAN_S) & (time < fall)]
    if low.size < 2 or on.size < 2:
        raise CharacteriseError("wake.dat: too few points before the rise of enable or before its fall")
    low, on = float(np.mean(low)), float(np.mean(on))
    if not on > 0:
        raise CharacteriseError(f"wake.dat: drain_{side} is {on:.3g} A with enable high")
    if abs(low) > SETTLED * on:
        raise CharacteriseError(f"wake.dat: drain_{side} is {low / on:.1%} of its on current with enable low")
    moving = np.max(np.abs(current[(time > fall - ON_SPAN_S) & (time < fall)] - on))
    if moving > SETTLED * on:
        raise CharacteriseError(
            f"wake.dat: drain_{side} still moves by {moving / on:.1%} in the {ON_SPAN_S * 1e9:g} ns before enable falls, "
            "so the on span is too short"
        )
    step = on - low
    waking = time < fall
    wake = edge_response(time[waking], (on - current[waking]) / step, rise, f"drain_{side} after the rise")
    sleep = edge_response(time, (current - low) / step, fall, f"drain_{side} after the fall")
    return wake, sleep


def enable_timing(data, vdd):
    """Settling time and time constant of the slower side on the rising and on the falling edge."""
    time = data["time"].real
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise CharacteriseError("wake.dat: time is repeated or not increasing")
    rise, fall = enable_edges(time, data["venable"].real, vdd)
    sides = [side_timing(time, data[f"drain_{side}"].real, rise, fall, side) for side in ("p", "n")]
    wake = max((side[0] for side in sides), key=lambda response: response[0])
    sleep = max((side[1] for side in sides), key=lambda response: response[0])
    return wake, sleep


def enable_parameters(data, vdd, off_scale):
    # The sleep delay is placed where the on path has fallen to 10% of its share
    (wake_settle, wake_tau), (sleep_settle, sleep_tau) = enable_timing(data, vdd)
    parameters = {
        "wake_delay_s": max(wake_settle - wake_tau * wake_constants(off_scale), 0.0),
        "wake_tau_s": wake_tau,
        "sleep_delay_s": max(sleep_settle - sleep_tau * math.log(1 / WAKE_BAND), 0.0),
        "sleep_tau_s": sleep_tau,
    }
    figures = {}
    for name, settle in (("wake", wake_settle), ("sleep", sleep_settle)):
        figures[f"{name}_delay_ns"] = parameters[f"{name}_delay_s"] * 1e9
        figures[f"{name}_tau_ns"] = parameters[f"{name}_tau_s"] * 1e9
        figures[f"{name}_settle_ns"] = settle * 1e9
    return parameters, figures


# PARAMETERS
def supply_path(directory):
    # Common mode at 10 MHz, the differential path fitted over the whole run
    path = Path(directory) / "supply_ac.dat"
    supply = table(directory, "supply_ac.dat", ("frequency", "vsupply", "vcm", "vdm"))
    for name in ("vsupply", "vcm", "vdm"):
        if not np.iscomplexobj(supply[name]):
            raise CharacteriseError(f"{path}: {name} is a single column, an AC result needs its real and imaginary parts")
    frequency = supply["frequency"].real
    if np.any(np.diff(frequency) <= 0):
        raise CharacteriseError(f"{path}: frequency is repeated or not increasing")
    try:
        low, high = (post.grid_index(frequency, edge, path) for edge in SUPPLY_SPAN_HZ)
    except MeasureError as error:
        raise CharacteriseError(str(error)) from None
    if np.any(supply["vsupply"][low : high + 1] == 0):
        raise CharacteriseError(f"{path}: vsupply is zero, so the supply drives nothing")

    parameters = {"supply_cm": float((supply["vcm"] / supply["vsupply"])[low].real)}
    differential = (supply["vdm"] / supply["vsupply"])[low : high + 1]
    coefficients, fit_error_db = fit_supply(frequency[low : high + 1], differential)
    parameters.update({f"supply_dm_{name}": float(value) for name, value in coefficients.items()})
    figures = {"supply_fit_error_db": fit_error_db, "transistor_supply_2g_db": 20 * math.log10(abs(differential[-1]))}
    return parameters, figures


def derive(directory, vdd, kelvin):
    figures = {}
    parameters = {"vdd_v": vdd}

    # Norton pair
    data = table(directory, "norton_gm.dat", ("frequency", "vin", "isc"))
    frequency = data["frequency"].real
    gm = data["isc"] / data["vin"]
    coefficients, figures["gm_fit_error_db"] = fit_biquad(frequency, gm)
    parameters.update({f"gm_{name}": value for name, value in coefficients.items()})
    gm_centre = abs(biquad(coefficients, CENTRE_HZ))

    for mode in ("hg", "lg"):
        data = table(directory, f"norton_zout_{mode}.dat", ("frequency", "zout"))
        coefficients, figures[f"zout_{mode}_fit_error_db"] = fit_biquad(data["frequency"].real, data["zout"])
        parameters.update({f"zout_{mode}_{name}": value for name, value in coefficients.items()})

    data = table(directory, "norton_load.dat", ("frequency", "zload"))
    admittance = 1 / data["zload"]
    parameters["load_g_s"] = float(np.mean(admittance.real))
    parameters["load_c_f"] = float(np.mean(admittance.imag / (2 * math.pi * data["frequency"].real)))

    # Noise referred to the pins
    # The amplifier's share is the total less the source resistor's, whatever the latter's temperature
    gain = table(directory, "noise_gain.dat", ("frequency", "vin", "vout", "vsource"))
    noise = table(directory, "noise_out.dat", ("frequency", "onoise", "osource"))
    pins = at_centre(gain["frequency"].real, np.abs(gain["vout"] / gain["vin"]), directory)
    pin_ratio = at_centre(gain["frequency"].real, np.abs(gain["vin"] / gain["vsource"]), directory)
    total = at_centre(noise["frequency"].real, noise["onoise"].real, directory)
    source = at_centre(noise["frequency"].real, noise["osource"].real, directory)
    if not total > source > 0:
        raise CharacteriseError(f"output noise {total:.3g} V/rtHz is not above the source's share {source:.3g} V/rtHz")
    parameters["noise_v2_hz"] = (total**2 - source**2) / pins**2
    figures["transistor_nf_6g_db"] = 10 * math.log10(reference_factor(total, source, kelvin))

    # Supply path
    level = table(directory, "supply_dc.dat", ("out_dc",))
    parameters["out_dc_v"] = float(level["out_dc"].real[0])
    supply_parameters, supply_figures = supply_path(directory)
    parameters.update(supply_parameters)
    figures.update(supply_figures)

    # Compression from the tone levels, the lowest as the small-signal gain
    pin_amplitudes, gains_db = tone_levels(directory)
    pin_1db, extrapolated = compression_point(pin_amplitudes, gains_db)
    figures["transistor_ip1db_extrapolated"] = int(extrapolated)
    parameters["comp_i1db_a"] = gm_centre * pin_1db
    figures["transistor_ip1db_dbm"] = source_dbm(pin_1db / pin_ratio)
    figures["transistor_tone_gain_db"] = gains_db[0]
    tones = ([source_dbm(amplitude / pin_ratio) for amplitude in pin_amplitudes], list(gains_db))

    # Mode pin settling
    data = table(directory, "modestep.dat", ("time", "vin", "vout", "vmode"))
    parameters["mode_delay_s"], parameters["mode_tau_s"] = mode_timing(data, vdd)

    # Enable low: the whole circuit's gain at 6 GHz, carried as it is
    off = {}
    for mode in ("hg", "lg"):
        data = table(directory, f"reference_off_{mode}.dat", ("frequency", "vin", "vout"))
        off[mode] = complex(at_centre(data["frequency"].real, data["vout"] / data["vin"], directory))
    parameters.update({"off_gain_re": off["hg"].real, "off_gain_im": off["hg"].imag, "off_gain_hz": CENTRE_HZ})
    figures["off_gain_db"] = 20 * math.log10(abs(off["hg"]))
    figures["off_gain_lg_db"] = 20 * math.log10(abs(off["lg"]))

    # Enable edges from the bias transient
    data = table(directory, "wake.dat", ("time", "drain_p", "drain_n", "venable"))
    enable, enable_figures = enable_parameters(data, vdd, off["hg"] / model_transfer(parameters, "hg", CENTRE_HZ))
    parameters.update(enable)
    figures.update(enable_figures)

    return parameters, figures, pin_ratio, tones


def write_compression(path, levels_dbm, model_gains, tones):
    lines = ["source,level_dbm,gain_db"]
    lines += [f"model,{level:.4f},{gain:.6f}" for level, gain in zip(levels_dbm, model_gains)]
    lines += [f"transistors,{level:.4f},{gain:.6f}" for level, gain in zip(*tones)]
    path.write_text("\n".join(lines) + "\n")


def write_parameters(path, parameters, corner):
    lines = [f"# SAIDA model parameters at {corner}, written by model/characterise.py from its block runs"]
    lines += [f"{name} {value:.9g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


# MODEL RUNS
def model_gain_db(compiled, parameter_file, low_gain, amplitude, enable=1):
    stop = MODEL_SETTLE_S + MODEL_PERIODS / CENTRE_HZ
    samples = icarus.run(
        compiled,
        {
            "params": str(parameter_file),
            "stop": stop,
            "start": MODEL_SETTLE_S,
            "tone1_hz": CENTRE_HZ,
            "tone1_v": amplitude,
            "low_gain": low_gain,
            "enable": enable,
        },
    )
    return icarus.gain_db(samples, CENTRE_HZ, MODEL_SETTLE_S, stop)


def model_wake_settle(compiled, parameter_file, amplitude, delay, tau):
    """Time from the model's enable edge until its gain stays within 1 dB of its final value."""
    stop = MODEL_WAKE_EDGE_S + delay + MODEL_WAKE_TAUS * tau + MODEL_WAKE_SETTLED_S
    events = Path(parameter_file).with_name("wake_events.txt")
    events.write_text(f"{MODEL_WAKE_EDGE_S:.6g} enable 1\n")
    samples = icarus.run(
        compiled,
        {
            "params": str(parameter_file),
            "stop": stop,
            "tone1_hz": CENTRE_HZ,
            "tone1_v": amplitude,
            "enable": 0,
            "events": str(events),
            "decimate": 4,
        },
    )
    time = samples["time"]
    final = 10 ** (icarus.gain_db(samples, CENTRE_HZ, stop - MODEL_WAKE_SETTLED_S, stop) / 20)
    centres, gains = amplitude_track(time, samples["vin"], samples["vout"], CENTRE_HZ, MODEL_WAKE_TRACK_S)
    with np.errstate(divide="ignore"):
        outside = np.abs(20 * np.log10(gains / final)) > MODEL_WAKE_BAND_DB
    late = np.flatnonzero(outside & (centres > MODEL_WAKE_EDGE_S))
    if late.size == 0:
        raise CharacteriseError("the model's gain is within 1 dB of its final value from the enable edge on")
    if late[-1] == len(centres) - 1:
        raise CharacteriseError("the model's gain is still more than 1 dB from its final value at the end of its record")
    return centres[late[-1] + 1] - MODEL_WAKE_EDGE_S


def model_compression(compiled, parameter_file, pin_ratio):
    # The same levels in dBm as a curve, read for 1 dB as the transistors' levels are
    levels_dbm = np.arange(MODEL_LEVELS_DBM[0], MODEL_LEVELS_DBM[1] + 0.5, MODEL_LEVELS_DBM[2])
    pin_amplitudes = np.array([source_amplitude(level) * pin_ratio for level in levels_dbm])
    gains_db = np.array([model_gain_db(compiled, parameter_file, 0, amplitude) for amplitude in pin_amplitudes])
    pin_1db, _ = compression_point(pin_amplitudes, gains_db)
    return levels_dbm, gains_db, pin_1db


def model_supply_db(compiled, parameter_file, vdd, frequency):
    # Supply tone alone, about the supply the parameters were taken at
    stop = SUPPLY_SETTLE_S + SUPPLY_PERIODS / frequency
    samples = icarus.run(
        compiled,
        {
            "params": str(parameter_file),
            "stop": stop,
            "start": SUPPLY_SETTLE_S,
            "vdd": vdd,
            "vdd_tone_v": SUPPLY_TONE_V,
            "vdd_tone_hz": frequency,
        },
    )
    output = icarus.tone(samples["time"], samples["vout"], frequency, SUPPLY_SETTLE_S, stop)
    return 20 * math.log10(abs(output) / SUPPLY_TONE_V)


# FIGURES
def characterise(directory, header, netlist, vdd, kelvin, corner):
    # Two at once, the long tone levels beside the rest, each ngspice on one thread
    decks = [write_deck(name, directory, header, netlist, "model") for name in DECKS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(run_deck, sorted(decks, key=lambda path: path.stem != "tones")))

    parameters, figures, pin_ratio, tones = derive(directory, vdd, kelvin)
    parameter_file = directory / "model_params.txt"
    write_parameters(parameter_file, parameters, corner)

    compiled = icarus.compile_model(directory / "icarus")
    small = source_amplitude(MODEL_LEVELS_DBM[0]) * pin_ratio
    figures["model_gain_hg_db"] = model_gain_db(compiled, parameter_file, 0, small)
    figures["model_gain_lg_db"] = model_gain_db(compiled, parameter_file, 1, small)
    figures["model_step_db"] = figures["model_gain_hg_db"] - figures["model_gain_lg_db"]
    figures["model_off_gain_db"] = model_gain_db(compiled, parameter_file, 0, small, enable=0)
    figures["model_off_gain_lg_db"] = model_gain_db(compiled, parameter_file, 1, small, enable=0)
    figures["off_gain_error_db"] = abs(figures["model_off_gain_db"] - figures["off_gain_db"])
    figures["off_gain_lg_error_db"] = abs(figures["model_off_gain_lg_db"] - figures["off_gain_lg_db"])
    figures["model_wake_settle_ns"] = 1e9 * model_wake_settle(
        compiled, parameter_file, small, parameters["wake_delay_s"], parameters["wake_tau_s"]
    )
    figures["wake_settle_error_ns"] = abs(figures["model_wake_settle_ns"] - figures["wake_settle_ns"])
    figures["model_supply_2g_db"] = model_supply_db(compiled, parameter_file, vdd, SUPPLY_SPAN_HZ[1])
    figures["supply_error_db"] = abs(figures["model_supply_2g_db"] - figures["transistor_supply_2g_db"])
    levels_dbm, model_gains, pin_1db = model_compression(compiled, parameter_file, pin_ratio)
    figures["ip1db_dbm"] = source_dbm(pin_1db / pin_ratio)
    write_compression(directory / "compression.csv", levels_dbm, model_gains, tones)

    # Whole circuit, compared like with like: AC gain at 6 GHz
    for mode in ("hg", "lg"):
        data = table(directory, f"reference_{mode}.dat", ("frequency", "vin", "vout"))
        gain = abs(at_centre(data["frequency"].real, data["vout"] / data["vin"], directory))
        figures[f"reference_gain_{mode}_db"] = 20 * math.log10(gain)
    figures["gain_error_db"] = abs(figures["model_gain_hg_db"] - figures["reference_gain_hg_db"])
    figures["gain_error_lg_db"] = abs(figures["model_gain_lg_db"] - figures["reference_gain_lg_db"])
    figures["model_nf_6g_db"] = 10 * math.log10(
        1 + parameters["noise_v2_hz"] / (4 * BOLTZMANN * T0 * SOURCE_OHM * pin_ratio**2)
    )
    return figures


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench: parameters from block runs at the corner, then the model against the transistors.")
    parser.parse_args(argv)
    try:
        directory, header, netlist = post.command_paths()
        vdd = tran.supply_voltage(None)
        kelvin = post.circuit_temperature(None)
        figures = characterise(directory, header, netlist, vdd, kelvin, post.signoff_setting("SIGNOFF_CORNER"))
    except (CharacteriseError, MeasureError, icarus.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
