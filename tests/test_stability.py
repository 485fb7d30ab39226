import sys

import numpy as np
import pytest

from conftest import ROOT, parse_figures, run_script
from measure import rf, stability
from measure.spicedata import MeasureError, read_table

CASES = ROOT / "tests" / "cases" / "rf"
sys.path.insert(0, str(CASES))

from wrdata import write_table  # noqa: E402

# 0.1 to 20 GHz in 0.1 GHz steps with one grid point beyond each end
GRID = np.r_[0.05e9, np.linspace(0.1e9, 20e9, 200), 21e9]
INSIDE = (GRID >= 0.1e9) & (GRID <= 20e9)

NAMES = ["mu_min", "mu_dm_hg_min", "mu_dm_lg_min", "mu_cm_hg_min", "mu_cm_lg_min", "mu_min_freq_ghz"]

# Port voltages from modal ones (d1, d2, c1, c2), vp = vc + vd/2 and vn = vc - vd/2
MODAL_TO_PORT_VOLTAGE = np.array([
    [0.5, 0.0, 1.0, 0.0],
    [-0.5, 0.0, 1.0, 0.0],
    [0.0, 0.5, 0.0, 1.0],
    [0.0, -0.5, 0.0, 1.0],
])
# Modal currents from port ones, id = (ip - in)/2 and ic = ip + in
PORT_TO_MODAL_CURRENT = np.array([
    [0.5, -0.5, 0.0, 0.0],
    [0.0, 0.0, 0.5, -0.5],
    [1.0, 1.0, 0.0, 0.0],
    [0.0, 0.0, 1.0, 1.0],
])


def unilateral(mu_target, reference, points=len(GRID)):
    # Zin = reference/2 gives S11 = -1/3 and Zout = reference (m - 1)/(m + 1) gives S22 = -1/m.
    # With Z12 = 0 the two-port is unilateral, so mu = 1/|S22| = m whatever S11 is.
    mu_target = np.broadcast_to(np.asarray(mu_target, dtype=float), (points,))
    z = np.zeros((points, 2, 2), dtype=complex)
    z[:, 0, 0] = reference / 2
    z[:, 1, 0] = 5 * reference
    z[:, 1, 1] = reference * (mu_target - 1) / (mu_target + 1)
    return z


def four_port(zdd, zcc):
    modal = np.zeros((len(zdd), 4, 4), dtype=complex)
    modal[:, :2, :2] = zdd
    modal[:, 2:, 2:] = zcc
    return MODAL_TO_PORT_VOLTAGE @ modal @ PORT_TO_MODAL_CURRENT


def write_mode(path, mu_dm, mu_cm, frequency=GRID, drop=None, real=None):
    points = max(len(frequency), len(GRID))
    z4 = four_port(unilateral(mu_dm, 100.0, points), unilateral(mu_cm, 25.0, points))[:len(frequency)]
    columns = {f"z{i + 1}{j + 1}": z4[:, i, j] for i in range(4) for j in range(4)}
    if drop:
        del columns[drop]
    if real:
        columns[real] = columns[real].real
    return write_table(path, frequency, columns)


def outside_low(inside, outside=0.5):
    return np.where(INSIDE, inside, outside)


def write_pair(directory, dm_hg=3.0, cm_hg=5.0, dm_lg=4.0, cm_lg=6.0):
    write_mode(directory / "stab_hg.dat", dm_hg, cm_hg)
    write_mode(directory / "stab_lg.dat", dm_lg, cm_lg)
    return directory


# SYNTHETIC BUILDER

def test_builder_round_trips_through_rf():
    # Guards the cases below: the modal two-ports come back and each has the mu it was built for
    zdd = unilateral(3.0, 100.0)
    zcc = unilateral(0.8, 25.0)
    back_dd, back_cc = rf.mixed_mode_z(four_port(zdd, zcc))
    assert back_dd == pytest.approx(zdd)
    assert back_cc == pytest.approx(zcc)
    assert rf.mu(rf.z_to_s(back_dd, [100.0, 100.0])) == pytest.approx(np.full(len(GRID), 3.0))
    assert rf.mu(rf.z_to_s(back_cc, [25.0, 25.0])) == pytest.approx(np.full(len(GRID), 0.8))


# KNOWN ANSWERS

def test_flat_mu_per_mode_and_kind(tmp_path):
    # Points outside 0.1 to 20 GHz carry mu 0.5 and must not count
    figures = stability.measure(write_pair(
        tmp_path, outside_low(3.0), outside_low(5.0), outside_low(4.0), outside_low(6.0)))
    assert list(figures) == NAMES
    assert figures == pytest.approx({
        "mu_min": 3.0, "mu_dm_hg_min": 3.0, "mu_dm_lg_min": 4.0,
        "mu_cm_hg_min": 5.0, "mu_cm_lg_min": 6.0, "mu_min_freq_ghz": 0.1,
    })


def test_common_mode_uses_25_ohm(tmp_path):
    # The same Z judged against 100 ohm would give another mu, so 0.8 only comes back at 25 ohm
    figures = stability.measure(write_pair(tmp_path, cm_lg=0.8))
    assert figures["mu_cm_lg_min"] == pytest.approx(0.8)
    assert figures["mu_min"] == pytest.approx(0.8)


# WORST PICKING

@pytest.mark.parametrize("at_ghz", [0.1, 20.0], ids=["low_end", "high_end"])
def test_lowest_mu_at_either_range_end(tmp_path, at_ghz):
    # mu runs from 2 at one range end to 2 + 19.9/10 = 3.99 at the other
    ramp = 2.0 + 0.1 * np.abs(GRID - at_ghz * 1e9) / 1e9
    figures = stability.measure(write_pair(tmp_path, dm_hg=outside_low(ramp)))
    assert figures["mu_dm_hg_min"] == pytest.approx(2.0)
    assert figures["mu_min"] == pytest.approx(2.0)
    assert figures["mu_min_freq_ghz"] == pytest.approx(at_ghz)


def test_dip_inside_the_range(tmp_path):
    dip = np.where(np.isclose(GRID, 7.3e9), 0.9, 3.0)
    figures = stability.measure(write_pair(tmp_path, cm_hg=dip))
    assert figures["mu_min"] == pytest.approx(0.9)
    assert figures["mu_cm_hg_min"] == pytest.approx(0.9)
    assert figures["mu_min_freq_ghz"] == pytest.approx(7.3)


@pytest.mark.parametrize("values, lowest", [
    ({"dm_hg": 1.5, "cm_hg": 3.0}, "dm_hg"),
    ({"dm_hg": 3.0, "cm_hg": 1.5}, "cm_hg"),
    ({"dm_hg": 1.5, "dm_lg": 1.2}, "dm_lg"),
    ({"dm_hg": 1.2, "dm_lg": 1.5}, "dm_hg"),
    ({"cm_hg": 1.7, "cm_lg": 1.1}, "cm_lg"),
], ids=["worse_dm", "worse_cm", "worse_lg", "worse_hg", "worse_cm_lg"])
def test_overall_minimum_over_modes_and_kinds(tmp_path, values, lowest):
    # Each named set dips to its value at 12 GHz and sits one higher elsewhere
    settings = {"dm_hg": 3.0, "cm_hg": 5.0, "dm_lg": 4.0, "cm_lg": 6.0}
    for key, value in values.items():
        settings[key] = np.where(np.isclose(GRID, 12e9), value, value + 1.0)
    figures = stability.measure(write_pair(tmp_path, **settings))
    assert figures["mu_min"] == pytest.approx(values[lowest])
    assert figures[f"mu_{lowest}_min"] == pytest.approx(values[lowest])
    assert figures["mu_min_freq_ghz"] == pytest.approx(12.0)
    for key, value in values.items():
        assert figures[f"mu_{key}_min"] == pytest.approx(value)


# WIDE SPAN

WIDE_GRID = np.r_[np.linspace(0.1e9, 20e9, 200), np.linspace(21e9, 100e9, 80)]


def write_wide_pair(directory, dip_ghz, dip=0.9):
    values = np.where(np.isclose(WIDE_GRID, dip_ghz * 1e9), dip, 3.0)
    write_mode(directory / "stab_hg.dat", 4.0, values, frequency=WIDE_GRID)
    write_mode(directory / "stab_lg.dat", 5.0, 6.0, frequency=WIDE_GRID)
    return directory


def test_wide_minimum_beyond_the_range(tmp_path):
    # The dip at 60 GHz lies outside 0.1 to 20 GHz, so only the wide figure sees it
    figures = stability.measure(write_wide_pair(tmp_path, 60.0), wide_end=100e9)
    assert figures["mu_min"] == pytest.approx(3.0)
    assert figures["mu_cm_hg_min"] == pytest.approx(3.0)
    assert figures["mu_wide_min"] == pytest.approx(0.9)
    assert figures["mu_wide_min_freq_ghz"] == pytest.approx(60.0)


def test_wide_minimum_inside_the_range(tmp_path):
    figures = stability.measure(write_wide_pair(tmp_path, 7.0), wide_end=100e9)
    assert figures["mu_min"] == pytest.approx(0.9)
    assert figures["mu_wide_min"] == pytest.approx(0.9)
    assert figures["mu_wide_min_freq_ghz"] == pytest.approx(7.0)


def test_wide_end_beyond_the_sweep(tmp_path):
    with pytest.raises(MeasureError, match="100 GHz is not on the frequency grid"):
        stability.measure(write_pair(tmp_path), wide_end=100e9)


def test_wide_end_below_the_range_end(tmp_path):
    with pytest.raises(MeasureError, match="wide end 10 GHz is not above the range end"):
        stability.measure(write_wide_pair(tmp_path, 60.0), wide_end=10e9)


def test_wide_sweep_keeps_the_flat_figures(tmp_path):
    write_wide_pair(tmp_path, 60.0)
    run = run_script("stability", tmp_path, "--wide-end", "1e11")
    assert run.returncode == 0, run.stderr
    figures = parse_figures(run.stdout)
    assert list(figures) == NAMES + ["mu_wide_min", "mu_wide_min_freq_ghz"]
    assert figures["mu_wide_min"] == pytest.approx(0.9)


# REJECTED INPUT

def test_missing_file(tmp_path):
    write_mode(tmp_path / "stab_hg.dat", 3.0, 5.0)
    with pytest.raises(MeasureError, match="stab_lg.dat: no such file"):
        stability.measure(tmp_path)


def test_missing_column(tmp_path):
    write_pair(tmp_path)
    write_mode(tmp_path / "stab_hg.dat", 3.0, 5.0, drop="z34")
    with pytest.raises(MeasureError, match="stab_hg.dat: missing column z34"):
        stability.measure(tmp_path)


def test_real_column(tmp_path):
    write_pair(tmp_path)
    write_mode(tmp_path / "stab_lg.dat", 3.0, 5.0, real="z21")
    with pytest.raises(MeasureError, match="stab_lg.dat: column z21 is real"):
        stability.measure(tmp_path)


@pytest.mark.parametrize("field, reason", [
    ("1.0e+01x", "not a number"),
    ("nan", "not finite"),
    ("-inf", "not finite"),
    (None, "fields where the header has 33"),
])
def test_bad_line(tmp_path, field, reason):
    path = write_pair(tmp_path) / "stab_lg.dat"
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    if field is None:
        del fields[-1]
    else:
        fields[7] = field
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=f"stab_lg.dat:6: .*{reason}"):
        stability.measure(tmp_path)


@pytest.mark.parametrize("frequency", [
    np.r_[GRID[:50], GRID[49], GRID[51:]],
    np.r_[GRID[:50], GRID[51], GRID[50], GRID[52:]],
], ids=["repeated", "out_of_order"])
def test_frequency_repeated_or_out_of_order(tmp_path, frequency):
    write_pair(tmp_path)
    write_mode(tmp_path / "stab_hg.dat", 3.0, 5.0, frequency)
    with pytest.raises(MeasureError, match="stab_hg.dat: frequency is repeated or not increasing"):
        stability.measure(tmp_path)


@pytest.mark.parametrize("frequency", [GRID * 1.001, GRID[:-1]], ids=["shifted", "shorter"])
def test_grids_differ(tmp_path, frequency):
    write_pair(tmp_path)
    write_mode(tmp_path / "stab_lg.dat", 3.0, 5.0, frequency)
    with pytest.raises(MeasureError, match="stab_lg.dat: frequency grid differs"):
        stability.measure(tmp_path)


@pytest.mark.parametrize("span, off", [
    ((0.15e9, 20e9), "0.15 GHz"),
    ((0.1e9, 19.95e9), "19.95 GHz"),
    ((0.1e9, 30e9), "30 GHz"),
])
def test_range_end_off_the_grid(tmp_path, span, off):
    with pytest.raises(MeasureError, match=f"{off} is not on the frequency grid"):
        stability.measure(write_pair(tmp_path), span)


# COMMAND LINE

def test_cli_prints_the_figures(tmp_path):
    run = run_script("stability", write_pair(tmp_path))
    assert run.returncode == 0, run.stderr
    figures = parse_figures(run.stdout)
    assert list(figures) == NAMES
    assert figures["mu_min"] == pytest.approx(3.0)


def test_cli_range_option(tmp_path):
    dip = np.where(np.isclose(GRID, 15e9), 1.5, 3.0)
    run = run_script("stability", write_pair(tmp_path, dm_lg=dip), "--range", "1e9", "10e9")
    assert run.returncode == 0, run.stderr
    assert parse_figures(run.stdout)["mu_dm_lg_min"] == pytest.approx(3.0)


def test_cli_takes_the_folder_from_the_environment(tmp_path):
    run = run_script("stability", environment={"SIGNOFF_DIR": write_pair(tmp_path)})
    assert run.returncode == 0, run.stderr
    assert list(parse_figures(run.stdout)) == NAMES


def test_cli_bad_input(tmp_path):
    write_pair(tmp_path)
    write_mode(tmp_path / "stab_hg.dat", 3.0, 5.0, drop="z11")
    run = run_script("stability", tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "missing column z11" in run.stderr


def test_cli_without_a_folder():
    run = run_script("stability")
    assert run.returncode != 0
    assert run.stdout == ""
    assert "SIGNOFF_DIR" in run.stderr


# NGSPICE CASE

def test_ngspice_tables():
    # generate.py wrote these from one network per mode, each port node to ground through rin
    # (inputs) or rout (outputs), rdiff across the outputs, and a VCCS of gm from the input pair
    # into the output pair. A 1 A drive at each port in turn gives one column of Z.
    # hg, rin 60, rout 150, rdiff 100, gm 0.1:
    #   Zdd11 = 2 rin = 120, Zdd22 = 300 || 100 = 75, Zdd21 = -75 gm 120 = -900, Zdd12 = 0
    #   Zcc11 = rin/2 = 30, Zcc22 = rout/2 = 75, no common-mode transfer
    #   dm S22 = (75 - 100)/175 = -1/7, unilateral so mu = 7
    #   cm S22 = (75 - 25)/100 = 0.5, mu = 2
    # lg, rin 40, rout 100, rdiff 300, gm 0.05:
    #   Zdd11 = 80, Zdd22 = 200 || 300 = 120, Zdd21 = -120 * 0.05 * 80 = -480, mu = 220/20 = 11
    #   Zcc11 = 20, Zcc22 = 50, cm S22 = 25/75, mu = 3
    # The network is flat, so the minimum sits on the first point, 0.1 GHz.
    zdd, zcc = rf.mixed_mode_z(stability.z_stack(read_table(CASES / "ngspice" / "stab_hg.dat")))
    assert zdd[0] == pytest.approx(np.array([[120, 0], [-900, 75]]), abs=1e-5)
    assert zcc[0] == pytest.approx(np.array([[30, 0], [0, 75]]), abs=1e-5)
    zdd, zcc = rf.mixed_mode_z(stability.z_stack(read_table(CASES / "ngspice" / "stab_lg.dat")))
    assert zdd[-1] == pytest.approx(np.array([[80, 0], [-480, 120]]), abs=1e-5)
    assert zcc[-1] == pytest.approx(np.array([[20, 0], [0, 50]]), abs=1e-5)

    figures = stability.measure(CASES / "ngspice")
    assert figures == pytest.approx({
        "mu_min": 2.0, "mu_dm_hg_min": 7.0, "mu_dm_lg_min": 11.0,
        "mu_cm_hg_min": 2.0, "mu_cm_lg_min": 3.0, "mu_min_freq_ghz": 0.1,
    }, rel=1e-6)
