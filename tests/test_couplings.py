from pathlib import Path

import pytest

from conftest import parse_figures, run_script
from measure import couplings
from measure.spicedata import MeasureError

DEVICES = """\
XMs half_p drive half_n vdd sg13_lv_pmos w=2u l=0.13u
XMdp drive low_gain vdd vdd sg13_lv_pmos w=2u l=0.13u
XMdn drive low_gain vss vss sg13_lv_nmos w=1u l=0.13u
"""


def write_netlist(path, capacitors, cell="gain_switch", devices=DEVICES):
    lines = ["* test netlist", f".subckt {cell} out_p out_n low_gain vdd vss"]
    lines += [f"C{index} {first} {second} {value}" for index, (first, second, value) in enumerate(capacitors)]
    lines += [devices.rstrip("\n"), f".ends {cell}", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def balanced(drive=(3e-15, 2e-15), vdd=(1e-15, 1e-15), vss=(4e-15, 4e-15)):
    return [("drive", "half_p", drive[0]), ("drive", "half_n", drive[1]),
            ("vdd", "half_p", vdd[0]), ("vdd", "half_n", vdd[1]),
            ("vss", "half_p", vss[0]), ("vss", "half_n", vss[1]),
            ("half_p", "half_n", 9e-15)]


# KNOWN ANSWERS

@pytest.mark.parametrize("drive", [(3e-15, 2e-15), (2e-15, 3e-15)], ids=["half_p_more", "half_n_more"])
def test_one_pair_apart(tmp_path, drive):
    # 3 and 2 fF about a mean of 2.5 fF are 40% apart, whichever half has more
    figures = couplings.measure(write_netlist(tmp_path / "cell.spice", balanced(drive=drive)), "gain_switch")
    assert figures["coupling_imbalance_pct"] == pytest.approx(40.0, abs=1e-9)
    assert figures["c_drive_half_p_ff"] == pytest.approx(drive[0] * 1e15)
    assert figures["c_drive_half_n_ff"] == pytest.approx(drive[1] * 1e15)
    assert figures["vdd_imbalance_pct"] == 0
    assert figures["vss_imbalance_pct"] == 0


def test_pieces_and_both_node_orders_add(tmp_path):
    # With wire resistance a net comes out in pieces, and a capacitor may name either end first.
    # half_p gets 1 + 0.5 + 0.5 fF from drive, half_n 1 fF: 2 against 1 fF is 66.67% of 1.5 fF.
    capacitors = [("drive__label5xt2", "half_p__label6xn4", "1f"), ("half_p__label6xt0", "drive", "0.5f"),
                  ("drive__label5xt1", "half_p", "0.0005p"), ("drive", "half_n__label7xt0", "1e-15"),
                  ("vdd", "half_p", "1f"), ("vdd__a", "half_n", "1f"), ("vss", "half_p", "1f"),
                  ("vss", "half_n", "1f")]
    figures = couplings.measure(write_netlist(tmp_path / "cell.spice", capacitors), "gain_switch")
    assert figures["c_drive_half_p_ff"] == pytest.approx(2.0)
    assert figures["c_drive_half_n_ff"] == pytest.approx(1.0)
    assert figures["coupling_imbalance_pct"] == pytest.approx(200 / 3)


def test_other_cells_and_inner_couplings_ignored(tmp_path):
    # A second cell's capacitors and a piece's capacitance to its own net count for nothing
    path = write_netlist(tmp_path / "cell.spice", balanced(drive=(2e-15, 2e-15)) + [("half_p", "half_p__x", "5f")])
    other = write_netlist(tmp_path / "other.spice", [("drive", "half_p", "50f")], cell="tuned_load")
    path.write_text(other.read_text() + path.read_text())
    assert couplings.measure(path, "gain_switch")["coupling_imbalance_pct"] == 0


def test_continuation_line(tmp_path):
    path = write_netlist(tmp_path / "cell.spice", balanced())
    path.write_text(path.read_text().replace("C0 drive half_p 3e-15", "C0 drive half_p\n+ 3e-15"))
    assert couplings.measure(path, "gain_switch")["c_drive_half_p_ff"] == pytest.approx(3.0)


# WORST PICKING

@pytest.mark.parametrize("vdd, vss, worst, expected",
                         [((3e-15, 1e-15), (1.1e-15, 0.9e-15), "vdd", 100.0),
                          ((1.1e-15, 0.9e-15), (1e-15, 3e-15), "vss", 100.0)],
                         ids=["vdd_worst", "vss_worst"])
def test_worst_net(tmp_path, vdd, vss, worst, expected):
    # The other supply is 20% apart and drive 40%, so the worst is the 100% one in either order
    figures = couplings.measure(write_netlist(tmp_path / "cell.spice", balanced(vdd=vdd, vss=vss)), "gain_switch")
    assert figures[f"{worst}_imbalance_pct"] == pytest.approx(expected)
    assert figures["coupling_imbalance_pct"] == pytest.approx(expected)
    assert figures["drive_imbalance_pct"] == pytest.approx(40.0)


# BAD INPUT

def test_missing_netlist(tmp_path):
    run = run_script("couplings", "--netlist", tmp_path / "none.spice")
    assert run.returncode != 0
    assert "no such netlist" in run.stderr
    assert run.stdout == ""


def test_no_netlist_given(tmp_path):
    run = run_script("couplings")
    assert run.returncode != 0
    assert "SIGNOFF_NETLIST" in run.stderr
    assert run.stdout == ""


def test_net_not_found(tmp_path):
    path = write_netlist(tmp_path / "cell.spice", [pair for pair in balanced() if "vss" not in pair])
    path.write_text(path.read_text().replace("vss", "gnd"))
    with pytest.raises(MeasureError, match="no net vss"):
        couplings.measure(path, "gain_switch")


def test_net_without_coupling(tmp_path):
    # vss is in the cell but couples to neither half: there is no mean to compare against
    path = write_netlist(tmp_path / "cell.spice", [pair for pair in balanced() if "vss" not in pair])
    with pytest.raises(MeasureError, match="vss has no wiring capacitance"):
        couplings.measure(path, "gain_switch")


def test_cell_not_found(tmp_path):
    path = write_netlist(tmp_path / "cell.spice", balanced(), cell="gain_switch_old")
    with pytest.raises(MeasureError, match="no .subckt gain_switch"):
        couplings.measure(path, "gain_switch")


def test_garbled_value(tmp_path):
    path = write_netlist(tmp_path / "cell.spice", balanced())
    path.write_text(path.read_text().replace("3e-15", "3x-15"))
    run = run_script("couplings", "--netlist", path)
    assert run.returncode != 0
    assert "'3x-15' is not a number" in run.stderr
    assert run.stdout == ""


# COMMAND LINE

def test_script_reads_signoff_netlist(tmp_path):
    path = write_netlist(tmp_path / "cell.spice", balanced())
    run = run_script("couplings", environment={"SIGNOFF_NETLIST": path})
    assert run.returncode == 0, run.stderr
    figures = parse_figures(run.stdout)
    assert list(figures)[0] == "coupling_imbalance_pct"
    assert figures["coupling_imbalance_pct"] == pytest.approx(40.0)


# MIRROR MODE

CASES = Path(__file__).resolve().parent / "cases" / "couplings"


@pytest.mark.parametrize("net, image", [("gate_p", "gate_n"), ("xpair_drain_p", "xpair_drain_n"),
                                        ("half_n", "half_p"), ("gate_p_feed", "gate_n_feed"),
                                        ("xswitch_half_p", "xswitch_half_n"), ("x_p_n", "x_n_p"),
                                        ("cascode", "cascode"), ("xbias_replica", "xbias_replica"),
                                        ("p_bias", "p_bias"), ("xload_np", "xload_np"), ("p", "p")])
def test_mirror_name(net, image):
    assert couplings.mirror_name(net) == image


def test_mirror_pair():
    # The 40% of cascode to the gates counts because one of its values reaches 0.5 fF
    figures = couplings.measure_mirror(CASES / "pair.spice", "input_pair")
    assert figures == pytest.approx({"coupling_mirror_pct": 40.0, "c_cascode_gate_n_ff": 0.6,
                                     "c_cascode_gate_p_ff": 0.4})


def test_mirror_floor():
    # Over 0.6 fF the gates' 20% to the other side's source is the worst, its pieces added
    figures = couplings.measure_mirror(CASES / "pair.spice", "input_pair", floor_ff=0.7)
    assert figures == pytest.approx({"coupling_mirror_pct": 20.0, "c_gate_n_source_p_ff": 0.9,
                                     "c_gate_p_source_n_ff": 1.1})


def test_mirror_flat_core():
    figures = couplings.measure_mirror(CASES / "core.spice", "saida_core")
    assert figures == pytest.approx({"coupling_mirror_pct": 100 * 0.1 / 0.55, "c_xbias_replica_xpair_drain_n_ff": 0.5,
                                     "c_xbias_replica_xpair_drain_p_ff": 0.6})


def test_mirror_reads_its_own_cell():
    assert couplings.measure_mirror(CASES / "core.spice", "input_pair")["coupling_mirror_pct"] == pytest.approx(100.0)


@pytest.mark.parametrize("cell, message", [
    ("no_image", "has bias_p but no net bias_n"),
    ("made_up", r"unlabelled net a_123_n45#"),
    ("made_up_flat", "unlabelled net xpair_a_n2_340"),
    ("no_side", "no coupling of 0.5 fF or more from a net with a side"),
    ("small", "no coupling of 0.5 fF or more")])
def test_mirror_refuses(cell, message):
    with pytest.raises(MeasureError, match=message):
        couplings.measure_mirror(CASES / "faulty.spice", cell)


def test_mirror_script():
    run = run_script("couplings", "--mirror", "--cell", "saida_core", environment={"SIGNOFF_NETLIST": CASES / "core.spice"})
    assert run.returncode == 0, run.stderr
    figures = parse_figures(run.stdout)
    assert list(figures)[0] == "coupling_mirror_pct"
    assert figures["coupling_mirror_pct"] == pytest.approx(18.1818, abs=1e-3)


def test_mirror_script_error():
    run = run_script("couplings", "--mirror", "--cell", "made_up", "--netlist", CASES / "faulty.spice")
    assert run.returncode != 0
    assert "a_123_n45#" in run.stderr
    assert run.stdout == ""


@pytest.mark.parametrize("extra", [["--pair", "half_p", "half_n"], ["--nets", "vdd"], ["--floor", "0"]])
def test_mirror_bad_options(extra):
    run = run_script("couplings", "--mirror", "--cell", "input_pair", "--netlist", CASES / "pair.spice", *extra)
    assert run.returncode != 0
    assert run.stdout == ""
