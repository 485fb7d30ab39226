import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from measure import device, device_bias
from measure.spicedata import MeasureError

CASES = ROOT / "tests" / "cases" / "device_bias"


def case(name):
    return (CASES / name).read_text()


def fingers(pair=None):
    return device_bias.finger_nodes(pair or case("pair.sp"), case("lna.sp"), case("deck.sp"), "p")


# FINGERS
def test_fingers_of_side_p_with_terminals_in_the_deck():
    found = fingers()
    assert found == [
        {
            "drain": "xdut.xpair.drain_p__a1",
            "gate": "xdut.xpair.gate_p__g1",
            "source": "xdut.xpair.source_p__s1",
            "bulk": "xdut.xpair.vss__b1",
        },
        # written source first, gate on the port and bulk on the LNA's ground
        {"drain": "xdut.xpair.drain_p__a2", "gate": "xdut.gate_dev_p", "source": "xdut.xpair.source_p__s2", "bulk": "0"},
    ]


def test_side_n_takes_its_own_finger():
    found = device_bias.input_fingers(case("pair.sp"), "n")
    assert [finger["name"] for finger in found] == ["x3"]


def test_no_finger_fails():
    text = case("pair.sp").replace("gate_p__g1 source_p__s1", "cascode source_p__s1").replace(" gate_p drain_p__a2", " cascode drain_p__a2")
    with pytest.raises(MeasureError, match="no sg13_lv_nmos finger"):
        fingers(text)


def test_finger_without_a_source_piece_fails():
    text = case("pair.sp").replace("X1 drain_p__a1", "X1 source_p__s3")
    with pytest.raises(MeasureError, match="x1 has no single terminal on source_p"):
        fingers(text)


def test_missing_pair_fails():
    with pytest.raises(MeasureError, match="no .subckt input_pair"):
        fingers(case("lna.sp"))


# MEAN BIAS
def test_mean_over_the_fingers_of_side_p():
    time, nodes = device_bias.read_nodes([CASES / "nodes.dat"])
    means = device_bias.finger_means(fingers(), nodes)
    # (0.608, 0.488, 0.011) and (0.614, 0.464, 0.016) at the last sample
    assert means["vgs"][-1] == pytest.approx(0.611, abs=1e-12)
    assert means["vds"][-1] == pytest.approx(0.476, abs=1e-12)
    assert means["vsb"][-1] == pytest.approx(0.0135, abs=1e-12)
    assert time[-1] == pytest.approx(1e-9)


def test_missing_node_fails():
    time, nodes = device_bias.read_nodes([CASES / "nodes.dat"])
    del nodes["xdut.xpair.source_p__s2"]
    with pytest.raises(MeasureError, match="no voltage for node xdut.xpair.source_p__s2"):
        device_bias.finger_means(fingers(), nodes)


def test_circuit_point_reads_back(tmp_path):
    time = np.linspace(0, 2e-9, 20)
    means = {"vgs": np.full(20, 0.611), "vds": np.full(20, 0.476), "vsb": np.full(20, 0.0135)}
    device_bias.write_circuit_point(tmp_path / "circuit_op.dat", time, means, np.full(20, 6.5e-3))
    point = device.read_circuit_point(tmp_path / "circuit_op.dat")
    assert point == pytest.approx({"vgs": 0.611, "vds": 0.476, "vsb": 0.0135, "id": 6.5e-3})


def test_probe_lines_cover_every_node():
    names = [f"xdut.xpair.node{index}" for index in range(45)]
    saves, tables = device_bias.probe_lines(names)
    assert len(saves.splitlines()) == len(tables.splitlines()) == 3
    assert tables.count("v(") == 45 and saves.count("v(") == 45
    assert tables.splitlines()[-1].startswith("wrdata circuit_nodes_3.dat")


def test_without_signoff_settings_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(
        [sys.executable, str(ROOT / "measure" / "device_bias.py")], capture_output=True, text=True, env=environment, cwd=ROOT
    )
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""
