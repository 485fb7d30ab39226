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
