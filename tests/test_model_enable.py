import cmath
import math

import numpy as np
import pytest

from model import characterise, icarus
from model.icarus import ModelError
from test_model import BASE, BUILD, read_values, transfer, variant

PERIOD = 1 / 6e9
ONE_DB = 10 ** (-1 / 20)


@pytest.fixture(scope="session")
def compiled():
    return icarus.compile_model(BUILD)


def on_gain(values, mode, frequency=6e9):
    gm, tank = transfer(values, frequency, mode)
    return gm * tank


def off_scale(values):
    return complex(values["off_gain_re"], values["off_gain_im"]) / on_gain(values, "hg")


def write_events(path, events):
    path.write_text("".join(f"{time:.6g} {pin} {level}\n" for time, pin, level in events))
    return path


def run(compiled, path, stop, tmp_path, events=(), **plusargs):
    arguments = {"params": path, "stop": stop, "tone1_hz": 6e9, "tone1_v": 1e-3, **plusargs}
    if events:
        arguments["events"] = write_events(tmp_path / "events.txt", events)
    return icarus.run(compiled, arguments)


def gain_at(samples, start, periods=1):
    # Complex gain over whole periods from start, the input's phasor taken over the same span
    stop = start + periods * PERIOD
    vin = icarus.tone(samples["time"], samples["vin"], 6e9, start, stop)
    return icarus.tone(samples["time"], samples["vout"], 6e9, start, stop) / vin


# OFF STATE

# Catches the real and imaginary parts swapped or of the wrong sign, the scale taken against the
# low-gain tank, and an off state that leaves the transconductance whole. Three off gains in
# different quadrants run, so no one slip passes them all.
@pytest.mark.parametrize("off", [None, -0.05 + 0.02j, 0.004 - 0.4j], ids=["base", "second_quadrant", "fourth_quadrant"])
@pytest.mark.parametrize("mode", ["hg", "lg"])
def test_enable_low_gives_the_off_gain(compiled, tmp_path, off, mode):
    path = BASE if off is None else variant(tmp_path, {"off_gain_re": off.real, "off_gain_im": off.imag})
    values = read_values(path)
    samples = run(compiled, path, 5e-9, tmp_path, enable=0, low_gain=int(mode == "lg"))
    found = gain_at(samples, 2e-9, periods=18)
    expected = off_scale(values) * on_gain(values, mode)
    if mode == "hg":
        assert expected == pytest.approx(complex(values["off_gain_re"], values["off_gain_im"]), rel=1e-9)
    # 0.05 dB and 0.3 degrees
    assert abs(found / expected - 1) < 0.006
    assert abs(math.degrees(cmath.phase(found / expected))) < 0.3


def test_enable_high_keeps_the_on_gain(compiled, tmp_path):
    values = read_values(BASE)
    samples = run(compiled, BASE, 5e-9, tmp_path, enable=1)
    assert abs(gain_at(samples, 2e-9, periods=18) / on_gain(values, "hg") - 1) < 0.006


# EDGES

# Time constants well above the tank's own settling, which the one-period reading also sees
FAST = {"wake_delay_s": 5e-9, "wake_tau_s": 3e-9, "sleep_delay_s": 1e-9, "sleep_tau_s": 2e-9}
EDGE = 2e-9


def moved_fraction(samples, time, old, new):
    # 1 while the output still carries the old state's gain, 0 once it carries the new one
    return abs(gain_at(samples, time - PERIOD / 2) - new) / abs(old - new)


def settle_after(samples, edge, final, band_db=1.0, step=0.05e-9):
    centres = np.arange(edge + PERIOD / 2, samples["time"][-1] - PERIOD, step)
    gains = np.array([abs(gain_at(samples, centre - PERIOD / 2)) for centre in centres])
    with np.errstate(divide="ignore"):
        outside = np.flatnonzero(np.abs(20 * np.log10(gains / abs(final))) > band_db)
    return centres[outside[-1] + 1] - edge if outside.size else 0.0


def crossing_constants(scale, band_db=1.0):
    # |1 - (1 - c) exp(-x)| reaches 10^(-band/20) from below, found by bisection
    low, high = 0.0, 30.0
    for _ in range(100):
        middle = (low + high) / 2
        if abs(1 - (1 - scale) * math.exp(-middle)) < 10 ** (-band_db / 20):
            low = middle
        else:
            high = middle
    return low


# Catches a wake that starts at the edge (no delay), a time constant of half or twice wake_tau_s,
# the sleep delay or time constant used on the rising edge, and a wake that runs from the
# on gain instead of the off gain.
def test_gain_follows_the_wake_after_enable_rises(compiled, tmp_path):
    path = variant(tmp_path, FAST)
    values = read_values(path)
    delay, tau = FAST["wake_delay_s"], FAST["wake_tau_s"]
    stop = EDGE + delay + 12 * tau
    samples = run(compiled, path, stop, tmp_path, [(EDGE, "enable", 1)], enable=0)
    on, off = on_gain(values, "hg"), complex(values["off_gain_re"], values["off_gain_im"])

    assert abs(gain_at(samples, EDGE - 6 * PERIOD, periods=6) / off - 1) < 0.006
    assert moved_fraction(samples, EDGE + delay - PERIOD, off, on) == pytest.approx(1, abs=1e-3)
    for constants in (1, 2, 3):
        found = moved_fraction(samples, EDGE + delay + constants * tau, off, on)
        assert found == pytest.approx(math.exp(-constants), abs=0.01)
    assert abs(gain_at(samples, stop - 6 * PERIOD, periods=6) / on - 1) < 0.006


# The settling time that the datasheet states: within 1 dB of the final gain at the time that
# wake_delay_s and wake_tau_s predict, read here and by the model bench's own reading
@pytest.mark.parametrize("off", [None, 0.0], ids=["base", "no_feedthrough"])
def test_gain_settles_within_1_db_when_the_fit_predicts(compiled, tmp_path, off):
    changes = dict(FAST, **({} if off is None else {"off_gain_re": off, "off_gain_im": off}))
    path = variant(tmp_path, changes)
    values = read_values(path)
    predicted = FAST["wake_delay_s"] + FAST["wake_tau_s"] * crossing_constants(off_scale(values))
    if off == 0.0:
        assert predicted == pytest.approx(FAST["wake_delay_s"] + FAST["wake_tau_s"] * math.log(1 / (1 - ONE_DB)))

    stop = EDGE + FAST["wake_delay_s"] + 12 * FAST["wake_tau_s"]
    samples = run(compiled, path, stop, tmp_path, [(EDGE, "enable", 1)], enable=0)
    assert settle_after(samples, EDGE, on_gain(values, "hg")) == pytest.approx(predicted, rel=0.2)

    amplitude = 1e-3
    bench = characterise.model_wake_settle(compiled, path, amplitude, FAST["wake_delay_s"], FAST["wake_tau_s"])
    assert bench == pytest.approx(predicted, rel=0.2)
    assert bench == pytest.approx(predicted, abs=0.2e-9)


# Catches a falling edge that waits for the wake delay, decays with the wake time constant, or
# never reaches the off gain
def test_gain_falls_to_the_off_gain_after_enable_falls(compiled, tmp_path):
    path = variant(tmp_path, FAST)
    values = read_values(path)
    delay, tau = FAST["sleep_delay_s"], FAST["sleep_tau_s"]
    stop = EDGE + delay + 14 * tau
    samples = run(compiled, path, stop, tmp_path, [(EDGE, "enable", 0)], enable=1)
    on, off = on_gain(values, "hg"), complex(values["off_gain_re"], values["off_gain_im"])

    assert moved_fraction(samples, EDGE + delay - PERIOD, on, off) == pytest.approx(1, abs=1e-3)
    for constants in (1, 2, 3):
        found = moved_fraction(samples, EDGE + delay + constants * tau, on, off)
        assert found == pytest.approx(math.exp(-constants), abs=0.02)
    assert abs(gain_at(samples, stop - 6 * PERIOD, periods=6) / off - 1) < 0.006


# MODE AND ENABLE TOGETHER

QUICK = {"wake_delay_s": 1e-9, "wake_tau_s": 0.5e-9, "sleep_delay_s": 0.3e-9, "sleep_tau_s": 0.2e-9}
SETTLE = 8e-9                          # past every delay and 12 time constants in QUICK and the mode pin's

# Times in ns; each order and overlap of the two pins' edges and holds
SEQUENCES = {
    "mode_changed_while_off": [(1, "enable", 0), (2, "low_gain", 1), (3, "enable", 1)],
    "same_clock": [(1, "enable", 0), (1, "low_gain", 1), (3, "enable", 1), (3, "low_gain", 0)],
    "inside_both_delays": [(1, "enable", 0), (1.1, "enable", 1), (1.2, "low_gain", 1)],
    "mode_toggled_during_wake": [(1, "enable", 0), (3, "enable", 1), (3.5, "low_gain", 1), (3.7, "low_gain", 0),
                                 (4.5, "low_gain", 1)],
    "off_during_mode_settling": [(1, "low_gain", 1), (1.2, "enable", 0)],
    "enable_chattering": [(1 + 0.2 * index, "enable", index % 2) for index in range(10)] + [(1.5, "low_gain", 1)],
    "sleep_interrupted_by_mode": [(1, "low_gain", 1), (1.05, "enable", 0), (1.1, "low_gain", 0), (1.4, "enable", 1),
                                  (1.45, "enable", 0)],
}


# After any sequence and once both pins have settled, each mode gives its own gain for the final
# enable level; a last mode edge then gives the other mode's gain
@pytest.mark.parametrize("name", sorted(SEQUENCES))
def test_mode_and_enable_leave_no_stuck_state(compiled, tmp_path, name):
    path = variant(tmp_path, QUICK)
    values = read_values(path)
    events = sorted(((time * 1e-9, pin, level) for time, pin, level in SEQUENCES[name]), key=lambda event: event[0])
    mode = enable = None
    for _, pin, level in events:
        if pin == "low_gain":
            mode = level
        else:
            enable = level
    mode = 0 if mode is None else mode
    enable = 1 if enable is None else enable

    last = events[-1][0]
    second_edge = last + SETTLE
    stop = second_edge + SETTLE
    samples = run(compiled, path, stop, tmp_path, events + [(second_edge, "low_gain", 1 - mode)])
    scale = 1 if enable else off_scale(values)
    for level, end in ((mode, second_edge), (1 - mode, stop)):
        expected = scale * on_gain(values, "lg" if level else "hg")
        found = gain_at(samples, end - 6 * PERIOD, periods=6)
        assert abs(found / expected - 1) < 0.006, f"low_gain {level}, enable {enable}: {found:.4g} against {expected:.4g}"


def test_samples_carry_the_enable_level(compiled, tmp_path):
    samples = run(compiled, BASE, 1e-9, tmp_path, [(0.5e-9, "enable", 0)])
    time, level = samples["time"], samples["enable"]
    assert set(level[time < 0.5e-9]) == {1}
    assert set(level[time >= 0.5e-9]) == {0}


# BAD INPUTS

@pytest.mark.parametrize(
    "text, plusargs, message",
    [
        ("1e-9 sleep 0\n", {}, "pin sleep is neither enable nor low_gain"),
        ("1e-9 enable 2\n", {}, "level 2 must be 0 or 1"),
        ("2e-9 enable 0\n1e-9 enable 1\n", {}, "comes before the event above it"),
        ("1e-9 enable\n", {}, "is not a time, a pin and a level"),
        ("soon enable 1\n", {}, "is not a time, a pin and a level"),
        ("1e-9 low_gain 1\n", {"mode_period": 1e-9}, "low_gain events and \\+mode_period both drive the mode pin"),
        (None, {"enable": 2}, "\\+enable=2 must be 0 or 1"),
        (None, {"events": "/nonexistent/events.txt"}, "cannot open the events file"),
    ],
    ids=["pin", "level", "order", "short", "word", "both_drive_mode", "enable_level", "missing"],
)
def test_bad_events_stop(compiled, tmp_path, text, plusargs, message):
    arguments = {"params": BASE, "stop": 3e-9, **plusargs}
    if text is not None:
        (tmp_path / "events.txt").write_text(text)
        arguments["events"] = tmp_path / "events.txt"
    with pytest.raises(ModelError, match=message):
        icarus.run(compiled, arguments)


def test_events_file_takes_comments_and_blank_lines(compiled, tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("# edges\r\n\r\n0.5e-9 enable 0   # off\r\n")
    samples = icarus.run(compiled, {"params": BASE, "stop": 1e-9, "events": path})
    assert samples["enable"][-1] == 0
