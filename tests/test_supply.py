import sys

import numpy as np
import pytest

from conftest import ROOT, parse_figures, run_script
from measure import supply
from measure.spicedata import MeasureError

CASES = ROOT / "tests" / "cases" / "rf"
sys.path.insert(0, str(CASES))

from wrdata import write_table  # noqa: E402

# 10 MHz to 2 GHz in 10 MHz steps with one grid point beyond each end
GRID = np.r_[5e6, np.linspace(10e6, 2e9, 200), 2.5e9]
INSIDE = (GRID >= 10e6) & (GRID <= 2e9)
VDD = 0.3 - 0.4j

NAMES = ["psr_max_db", "psr_hg_max_db", "psr_lg_max_db", "psr_hg_2g_db", "psr_lg_2g_db"]
NOMINAL_NAMES = [name.replace("psr_", "psr_nominal_") for name in NAMES]


def write_mode(path, transfer, frequency=GRID, vdd=VDD):
    vdd = np.full(len(frequency), vdd, dtype=complex)
    transfer = np.broadcast_to(transfer, GRID.shape)[:len(frequency)]
    return write_table(path, frequency, {"vdd": vdd, "vout": vdd * transfer})


def write_pair(directory, hg=0.01, lg=0.02):
    write_mode(directory / "supply_hg.dat", hg)
    write_mode(directory / "supply_lg.dat", lg)
    return directory


def db_to_ratio(db):
    return 10 ** (np.asarray(db) / 20)


# KNOWN ANSWERS

def test_flat_transfer(tmp_path):
    # |vout/vdd| of 0.01 is -40 dB and 0.02j is -33.9794 dB. Both are 0 dB outside the range.
    figures = supply.measure(write_pair(tmp_path, np.where(INSIDE, 0.01, 1.0), np.where(INSIDE, 0.02j, 1.0)))
    assert list(figures) == NAMES
    assert figures == pytest.approx({"psr_max_db": -33.9794, "psr_hg_max_db": -40.0, "psr_lg_max_db": -33.9794,
                                     "psr_hg_2g_db": -40.0, "psr_lg_2g_db": -33.9794}, abs=1e-4)


def test_ratio_not_output_alone(tmp_path):
    # vdd of magnitude 0.5 with vout 0.005 gives -40 dB, where vout alone would read -46 dB
    write_pair(tmp_path)
    write_mode(tmp_path / "supply_hg.dat", 0.01, vdd=0.5)
    assert supply.measure(tmp_path)["psr_hg_max_db"] == pytest.approx(-40.0, abs=1e-6)


# WORST PICKING

@pytest.mark.parametrize("at_hz", [10e6, 2e9], ids=["low_end", "high_end"])
def test_worst_at_either_range_end(tmp_path, at_hz):
    # -30 dB at one range end, falling 10 dB per GHz away from it, 0 dB outside the range
    psr_db = np.where(INSIDE, -30.0 - 10.0 * np.abs(GRID - at_hz) / 1e9, 0.0)
    figures = supply.measure(write_pair(tmp_path, lg=db_to_ratio(psr_db)))
    assert figures["psr_lg_max_db"] == pytest.approx(-30.0, abs=1e-6)
    assert figures["psr_max_db"] == pytest.approx(-30.0, abs=1e-6)
    assert figures["psr_hg_max_db"] == pytest.approx(-40.0, abs=1e-6)


@pytest.mark.parametrize("hg_db, lg_db", [(-28.0, -35.0), (-35.0, -28.0)], ids=["worse_hg", "worse_lg"])
def test_worst_over_both_modes(tmp_path, hg_db, lg_db):
    figures = supply.measure(write_pair(tmp_path, db_to_ratio(hg_db), db_to_ratio(lg_db)))
    assert figures["psr_hg_max_db"] == pytest.approx(hg_db, abs=1e-6)
    assert figures["psr_lg_max_db"] == pytest.approx(lg_db, abs=1e-6)
    assert figures["psr_max_db"] == pytest.approx(-28.0, abs=1e-6)


# The value at the top of the range is read there, not taken from the worst point
@pytest.mark.parametrize("hg_top, lg_top", [(-45.0, -50.0), (-50.0, -45.0)])
def test_value_at_the_top_of_the_range(tmp_path, hg_top, lg_top):
    hg = db_to_ratio(np.where(GRID >= 2e9, hg_top, -30.0))
    lg = db_to_ratio(np.where(GRID >= 2e9, lg_top, -35.0))
    figures = supply.measure(write_pair(tmp_path, hg, lg))
    assert figures["psr_hg_2g_db"] == pytest.approx(hg_top, abs=1e-6)
    assert figures["psr_lg_2g_db"] == pytest.approx(lg_top, abs=1e-6)
    assert figures["psr_max_db"] == pytest.approx(-30.0, abs=1e-6)

    figures = supply.measure(tmp_path, (10e6, 1e9))
    assert figures["psr_hg_1g_db"] == pytest.approx(-30.0, abs=1e-6)
    assert figures["psr_lg_1g_db"] == pytest.approx(-35.0, abs=1e-6)


# REJECTED INPUT

def test_missing_file(tmp_path):
    write_mode(tmp_path / "supply_lg.dat", 0.01)
    with pytest.raises(MeasureError, match="supply_hg.dat: no such file"):
        supply.measure(tmp_path)


def test_missing_column(tmp_path):
    write_pair(tmp_path)
    write_table(tmp_path / "supply_lg.dat", GRID, {"vdd": np.full(len(GRID), VDD)})
    with pytest.raises(MeasureError, match="supply_lg.dat: missing column vout"):
        supply.measure(tmp_path)


def test_real_column(tmp_path):
    write_pair(tmp_path)
    write_table(tmp_path / "supply_hg.dat", GRID, {"vdd": np.ones(len(GRID)), "vout": np.full(len(GRID), 0.01j)})
    with pytest.raises(MeasureError, match="supply_hg.dat: column vdd is real"):
        supply.measure(tmp_path)


@pytest.mark.parametrize("text, reason", [
    (" 1.0e+08  3.0e-01  -4.0e-01  1.0e-03  four", "not a number"),
    (" 1.0e+08  3.0e-01  -4.0e-01  1.0e-03", "fields where the header has 5"),
    (" 1.0e+08  3.0e-01  -4.0e-01  NaN  0.0e+00", "not finite"),
])
def test_bad_line(tmp_path, text, reason):
    path = write_pair(tmp_path) / "supply_hg.dat"
    lines = path.read_text().splitlines()
    lines[11] = text
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=f"supply_hg.dat:12: .*{reason}"):
        supply.measure(tmp_path)


@pytest.mark.parametrize("frequency", [
    np.r_[GRID[:30], GRID[29], GRID[31:]],
    np.r_[GRID[:30], GRID[31], GRID[30], GRID[32:]],
], ids=["repeated", "out_of_order"])
def test_frequency_repeated_or_out_of_order(tmp_path, frequency):
    write_pair(tmp_path)
    write_mode(tmp_path / "supply_lg.dat", 0.02, frequency)
    with pytest.raises(MeasureError, match="supply_lg.dat: frequency is repeated or not increasing"):
        supply.measure(tmp_path)


@pytest.mark.parametrize("frequency", [GRID + 1e5, GRID[1:]], ids=["shifted", "shorter"])
def test_grids_differ(tmp_path, frequency):
    write_pair(tmp_path)
    write_mode(tmp_path / "supply_lg.dat", 0.02, frequency)
    with pytest.raises(MeasureError, match="supply_lg.dat: frequency grid differs"):
        supply.measure(tmp_path)


@pytest.mark.parametrize("span, off", [
    ((12e6, 2e9), "0.012 GHz"),
    ((10e6, 1.995e9), "1.995 GHz"),
    ((1e6, 2e9), "0.001 GHz"),
])
def test_range_end_off_the_grid(tmp_path, span, off):
    with pytest.raises(MeasureError, match=f"{off} is not on the frequency grid"):
        supply.measure(write_pair(tmp_path), span)


def test_zero_supply_drive(tmp_path):
    write_pair(tmp_path)
    write_mode(tmp_path / "supply_lg.dat", 0.02, vdd=0.0)
    with pytest.raises(MeasureError, match="supply_lg.dat: vdd is zero at 0.01 GHz"):
        supply.measure(tmp_path)


# COMMAND LINE

def test_cli_prints_the_figures(tmp_path):
    run = run_script("supply", write_pair(tmp_path))
    assert run.returncode == 0, run.stderr
    figures = parse_figures(run.stdout)
    assert list(figures) == NAMES
    assert figures["psr_max_db"] == pytest.approx(-33.9794, abs=1e-4)


def test_cli_range_option(tmp_path):
    psr_db = np.where(GRID > 1e9, -20.0, -40.0)
    run = run_script("supply", write_pair(tmp_path, hg=db_to_ratio(psr_db)), "--range", "10e6", "1e9")
    assert run.returncode == 0, run.stderr
    assert parse_figures(run.stdout)["psr_hg_max_db"] == pytest.approx(-40.0, abs=1e-6)


def test_cli_takes_the_folder_from_the_environment(tmp_path):
    run = run_script("supply", environment={"SIGNOFF_DIR": write_pair(tmp_path)})
    assert run.returncode == 0, run.stderr
    assert list(parse_figures(run.stdout)) == NAMES


def test_cli_bad_input(tmp_path):
    run = run_script("supply", write_pair(tmp_path), "--range", "10e6", "3e9")
    assert run.returncode != 0
    assert run.stdout == ""
    assert "3 GHz is not on the frequency grid" in run.stderr


def test_cli_without_a_folder():
    run = run_script("supply")
    assert run.returncode != 0
    assert run.stdout == ""
    assert "SIGNOFF_DIR" in run.stderr


def test_cli_folder_that_is_not_there(tmp_path):
    run = run_script("supply", tmp_path / "absent")
    assert run.returncode != 0
    assert run.stdout == ""
    assert "no such folder" in run.stderr


# NGSPICE CASE

def test_ngspice_tables():
    # generate.py wrote these from a 1 pF and 159.155 ohm high pass, 1 GHz corner, feeding an
    # output VCVS of 0.02 (hg) and 0.05 (lg). The worst point is the top of the range, 2 GHz,
    # where the high pass passes 2/sqrt(5) = 0.894427, so 20 log10(0.02 * 0.894427) = -34.9485 dB
    # and 20 log10(0.05 * 0.894427) = -26.9897 dB.
    figures = supply.measure(CASES / "ngspice")
    assert figures == pytest.approx({"psr_max_db": -26.9897, "psr_hg_max_db": -34.9485, "psr_lg_max_db": -26.9897,
                                     "psr_hg_2g_db": -34.9485, "psr_lg_2g_db": -26.9897}, abs=1e-4)


# WITHOUT MISMATCH
def test_cli_nominal_names_its_figures(tmp_path):
    run = run_script("supply", write_pair(tmp_path), "--nominal", environment={"SIGNOFF_SEED": ""})
    assert run.returncode == 0, run.stderr
    figures = parse_figures(run.stdout)
    assert list(figures) == NOMINAL_NAMES
    assert figures["psr_nominal_max_db"] == pytest.approx(-33.9794, abs=1e-4)
    assert figures["psr_nominal_hg_2g_db"] == pytest.approx(-40.0, abs=1e-4)


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_SEED": "10001"}, "SIGNOFF_SEED = 10001: this run draws a mismatch sample"),
    ({}, "SIGNOFF_SEED is not set"),
], ids=["sample", "outside_signoff"])
def test_cli_nominal_refuses_a_mismatch_run(tmp_path, environment, message):
    run = run_script("supply", write_pair(tmp_path), "--nominal", environment=environment)
    assert run.returncode != 0
    assert run.stdout == ""
    assert message in run.stderr
