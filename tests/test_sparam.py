import sys

import numpy as np
import pytest

from conftest import ROOT, parse_figures, run_script
from measure import sparam
from measure.spicedata import MeasureError

CASES = ROOT / "tests" / "cases" / "rf"
sys.path.insert(0, str(CASES))

from wrdata import write_table  # noqa: E402

# 4 to 8 GHz in 0.1 GHz steps, so the band has grid points outside it on both sides
GRID = np.linspace(4e9, 8e9, 41)
VIN = 0.5 + 0.2j

NAMES = [
    "s11_hg_max_db", "s11_hg_6g_db", "s11_lg_max_db", "s11_lg_6g_db",
    "gain_hg_6g_db", "gain_hg_min_db", "gain_lg_6g_db", "gain_step_6g_db",
    "rin_hg_6g_ohm", "xin_hg_6g_ohm",
    "s11_hg_4g5_db", "s11_hg_7g5_db", "s11_lg_4g5_db", "s11_lg_7g5_db",
]


def write_mode(path, zin, gain, frequency=GRID):
    vin = np.full(len(frequency), VIN)
    return write_table(path, frequency, {"vin": vin, "iin": vin / zin, "vout": vin * gain})


def write_pair(directory, zin_hg=50.0, gain_hg=10.0, zin_lg=50.0, gain_lg=3.0):
    write_mode(directory / "sparam_hg.dat", zin_hg, gain_hg)
    write_mode(directory / "sparam_lg.dat", zin_lg, gain_lg)
    return directory


def zin_for(gamma):
    return 100.0 * (1 + gamma) / (1 - gamma)


def edit_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


# KNOWN ANSWERS

def test_flat_match_and_gain(tmp_path):
    # hg: Zin 50 against 100 gives -1/3, -9.5424 dB. lg: Zin 150 gives 0.2, -13.9794 dB.
    # Gains 10 and 3 give 20 dB and 9.5424 dB, a step of 10.4576 dB.
    figures = sparam.measure(write_pair(tmp_path, 50.0, 10.0, 150.0, 3.0))
    assert list(figures) == NAMES
    for name in ("s11_hg_max_db", "s11_hg_6g_db", "s11_hg_4g5_db", "s11_hg_7g5_db"):
        assert figures[name] == pytest.approx(-9.5424, abs=1e-4)
    for name in ("s11_lg_max_db", "s11_lg_6g_db", "s11_lg_4g5_db", "s11_lg_7g5_db"):
        assert figures[name] == pytest.approx(-13.9794, abs=1e-4)
    assert figures["gain_hg_6g_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["gain_hg_min_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["gain_lg_6g_db"] == pytest.approx(9.5424, abs=1e-4)
    assert figures["gain_step_6g_db"] == pytest.approx(10.4576, abs=1e-4)
    assert figures["rin_hg_6g_ohm"] == pytest.approx(50.0, rel=1e-6)
    assert figures["xin_hg_6g_ohm"] == pytest.approx(0.0, abs=1e-6)


def test_inductive_input_keeps_its_sign(tmp_path):
    # Zin 60 + 40j: (Zin - 100)/(Zin + 100) = (-40 + 40j)/(160 + 40j),
    # squared magnitude 3200/27200 = 0.117647, -9.2942 dB
    figures = sparam.measure(write_pair(tmp_path, zin_hg=60 + 40j))
    assert figures["rin_hg_6g_ohm"] == pytest.approx(60.0, rel=1e-6)
    assert figures["xin_hg_6g_ohm"] == pytest.approx(40.0, rel=1e-6)
    assert figures["s11_hg_6g_db"] == pytest.approx(-9.2942, abs=1e-4)


def test_spot_is_read_at_six_ghz(tmp_path):
    # Gain 10 at 6 GHz and 5 elsewhere, so any other point reads 13.98 dB
    gain = np.where(np.isclose(GRID, 6e9), 10.0, 5.0)
    figures = sparam.measure(write_pair(tmp_path, gain_hg=gain))
    assert figures["gain_hg_6g_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["gain_hg_min_db"] == pytest.approx(13.9794, abs=1e-4)


# WORST PICKING

@pytest.mark.parametrize("slope, worst_edge", [(-1, "4g5"), (1, "7g5")], ids=["low_end", "high_end"])
def test_worst_s11_at_either_band_end(tmp_path, slope, worst_edge):
    # |S11| runs 0.1 + 0.05 per GHz away from 6 GHz on one side, 0.175 (-15.139 dB) at the worse
    # band end and 0.025 (-32.041 dB) at the other. The 0.2 outside the band must not count.
    gamma = 0.1 + slope * 0.05 * (GRID - 6e9) / 1e9
    figures = sparam.measure(write_pair(tmp_path, zin_hg=zin_for(gamma)))
    other_edge = {"4g5": "7g5", "7g5": "4g5"}[worst_edge]
    assert figures["s11_hg_max_db"] == pytest.approx(-15.139, abs=1e-3)
    assert figures[f"s11_hg_{worst_edge}_db"] == pytest.approx(-15.139, abs=1e-3)
    assert figures[f"s11_hg_{other_edge}_db"] == pytest.approx(-32.041, abs=1e-3)
    assert figures["s11_hg_6g_db"] == pytest.approx(-20.0, abs=1e-6)


@pytest.mark.parametrize("slope", [1, -1], ids=["low_end", "high_end"])
def test_lowest_gain_at_either_band_end(tmp_path, slope):
    # Gain is 20 dB at 6 GHz and moves 2 dB per GHz, so the worse band end reads 17 dB.
    # The grid point 0.5 GHz beyond that end reads 16 dB and must not count.
    gain_db = 20.0 + slope * 2.0 * (GRID - 6e9) / 1e9
    figures = sparam.measure(write_pair(tmp_path, gain_hg=10 ** (gain_db / 20)))
    assert figures["gain_hg_min_db"] == pytest.approx(17.0, abs=1e-6)
    assert figures["gain_hg_6g_db"] == pytest.approx(20.0, abs=1e-6)


@pytest.mark.parametrize("gamma_hg, gamma_lg", [(0.1, 0.3), (0.3, 0.1)], ids=["worse_lg", "worse_hg"])
def test_each_mode_reads_its_own_file(tmp_path, gamma_hg, gamma_lg):
    # 0.1 is -20 dB and 0.3 is -10.4576 dB
    figures = sparam.measure(write_pair(tmp_path, zin_hg=zin_for(gamma_hg), zin_lg=zin_for(gamma_lg)))
    assert figures["s11_hg_max_db"] == pytest.approx(20 * np.log10(gamma_hg), abs=1e-6)
    assert figures["s11_lg_max_db"] == pytest.approx(20 * np.log10(gamma_lg), abs=1e-6)
    assert figures["s11_lg_6g_db"] == pytest.approx(20 * np.log10(gamma_lg), abs=1e-6)


# REJECTED INPUT

def test_missing_file(tmp_path):
    write_mode(tmp_path / "sparam_hg.dat", 50.0, 10.0)
    with pytest.raises(MeasureError, match="sparam_lg.dat: no such file"):
        sparam.measure(tmp_path)


def test_missing_column(tmp_path):
    write_pair(tmp_path)
    vin = np.full(len(GRID), VIN)
    write_table(tmp_path / "sparam_lg.dat", GRID, {"vin": vin, "vout": vin})
    with pytest.raises(MeasureError, match="sparam_lg.dat: missing column iin"):
        sparam.measure(tmp_path)


def test_real_column(tmp_path):
    write_pair(tmp_path)
    write_table(tmp_path / "sparam_hg.dat", GRID, {"vin": np.ones(len(GRID)), "iin": 0.02 + 0j, "vout": 10 + 0j})
    with pytest.raises(MeasureError, match="sparam_hg.dat: column vin is real"):
        sparam.measure(tmp_path)


@pytest.mark.parametrize("text, reason", [
    (" 4.50000000e+09  1.0e+00  garbage  1.0e-02  0.0e+00  1.0e+01  0.0e+00", "not a number"),
    (" 4.50000000e+09  1.0e+00  0.0e+00  1.0e-02", "fields where the header has 7"),
    (" 4.50000000e+09  1.0e+00  0.0e+00  nan  0.0e+00  1.0e+01  0.0e+00", "not finite"),
    (" 4.50000000e+09  1.0e+00  0.0e+00  1.0e-02  0.0e+00  inf  0.0e+00", "not finite"),
])
def test_bad_line(tmp_path, text, reason):
    path = write_mode(write_pair(tmp_path) / "sparam_hg.dat", 50.0, 10.0)
    edit_line(path, 6, text)
    with pytest.raises(MeasureError, match=f"sparam_hg.dat:7: .*{reason}"):
        sparam.measure(tmp_path)


@pytest.mark.parametrize("frequency", [
    np.r_[GRID[:10], GRID[9], GRID[11:]],
    np.r_[GRID[:10], GRID[11], GRID[10], GRID[12:]],
])
def test_frequency_repeated_or_out_of_order(tmp_path, frequency):
    write_pair(tmp_path)
    write_mode(tmp_path / "sparam_lg.dat", 50.0, 3.0, frequency)
    with pytest.raises(MeasureError, match="sparam_lg.dat: frequency is repeated or not increasing"):
        sparam.measure(tmp_path)


@pytest.mark.parametrize("frequency", [GRID + 1e6, GRID[:-1]])
def test_grids_differ(tmp_path, frequency):
    write_pair(tmp_path)
    write_mode(tmp_path / "sparam_lg.dat", 50.0, 3.0, frequency)
    with pytest.raises(MeasureError, match="sparam_lg.dat: frequency grid differs from .*sparam_hg.dat"):
        sparam.measure(tmp_path)


@pytest.mark.parametrize("band, spot, off", [
    ((4.5e9, 7.5e9), 6.05e9, "6.05 GHz"),
    ((4.45e9, 7.5e9), 6e9, "4.45 GHz"),
    ((4.5e9, 7.55e9), 6e9, "7.55 GHz"),
    ((3e9, 7.5e9), 6e9, "3 GHz"),
    ((4.5e9, 9e9), 6e9, "9 GHz"),
])
def test_frequency_off_the_grid(tmp_path, band, spot, off):
    with pytest.raises(MeasureError, match=f"{off} is not on the frequency grid"):
        sparam.measure(write_pair(tmp_path), band, spot)


def test_zero_drive(tmp_path):
    write_pair(tmp_path)
    vin = np.full(len(GRID), VIN)
    vin[20] = 0
    write_table(tmp_path / "sparam_hg.dat", GRID, {"vin": vin, "iin": vin / 50, "vout": vin * 10})
    with pytest.raises(MeasureError, match="vin is zero at 6 GHz"):
        sparam.measure(tmp_path)


# COMMAND LINE

def test_cli_prints_the_figures(tmp_path):
    run = run_script("sparam", write_pair(tmp_path))
    assert run.returncode == 0, run.stderr
    figures = parse_figures(run.stdout)
    assert list(figures) == NAMES
    assert figures["s11_hg_6g_db"] == pytest.approx(-9.5424, abs=1e-4)


def test_cli_takes_the_folder_from_the_environment(tmp_path):
    run = run_script("sparam", environment={"SIGNOFF_DIR": write_pair(tmp_path)})
    assert run.returncode == 0, run.stderr
    assert list(parse_figures(run.stdout)) == NAMES


def test_cli_options_rename_the_spot_and_band_ends(tmp_path):
    run = run_script("sparam", write_pair(tmp_path), "--band", "5e9", "7e9", "--spot", "5.5e9")
    assert run.returncode == 0, run.stderr
    names = list(parse_figures(run.stdout))
    assert "s11_hg_5g5_db" in names and "s11_lg_5g_db" in names and "s11_hg_7g_db" in names


def test_cli_without_a_folder(tmp_path):
    run = run_script("sparam")
    assert run.returncode != 0
    assert run.stdout == ""
    assert "SIGNOFF_DIR" in run.stderr


def test_cli_bad_input(tmp_path):
    write_mode(tmp_path / "sparam_hg.dat", 50.0, 10.0)
    run = run_script("sparam", tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "sparam_lg.dat: no such file" in run.stderr


# NGSPICE CASE

def test_ngspice_tables():
    # generate.py wrote these from 50 ohm plus 1 nH across the input pins and an output VCVS of
    # 5 (hg) and 1.5 (lg). X = 2 pi f 1n is 37.699 ohm at 6 GHz. S11 = (jX - 50)/(jX + 150):
    # 6 GHz |-50 + 37.699j| / |150 + 37.699j| = 62.621/154.665, -7.8536 dB
    # 4.5 GHz 57.439/152.643, -8.4891 dB and 7.5 GHz 68.707/157.231, -7.1906 dB, the worst.
    # Gain 20 log10 5 = 13.9794 dB, 20 log10 1.5 = 3.5218 dB, step 10.4576 dB.
    figures = sparam.measure(CASES / "ngspice")
    expected = {
        "s11_hg_max_db": -7.1906, "s11_hg_6g_db": -7.8536, "s11_lg_max_db": -7.1906, "s11_lg_6g_db": -7.8536,
        "gain_hg_6g_db": 13.9794, "gain_hg_min_db": 13.9794, "gain_lg_6g_db": 3.5218, "gain_step_6g_db": 10.4576,
        "rin_hg_6g_ohm": 50.0, "xin_hg_6g_ohm": 37.6991,
        "s11_hg_4g5_db": -8.4891, "s11_hg_7g5_db": -7.1906, "s11_lg_4g5_db": -8.4891, "s11_lg_7g5_db": -7.1906,
    }
    assert figures == pytest.approx(expected, abs=1e-4)
