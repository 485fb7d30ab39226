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


def fingers(core=None, lna=None):
    return device_bias.finger_nodes(core or case("core.sp"), lna or case("lna.sp"), case("deck.sp"), "p")


# FINGERS
def test_fingers_of_side_p_with_terminals_in_the_deck():
    found = fingers()
    assert found == [
        {
            "drain": "xdut.xcore.xpair_drain_p__a1",
            "gate": "xdut.xcore.gate_p__g1",
            "source": "xdut.xcore.source_p__s1",
            "bulk": "xdut.xcore.vss__b1",
        },
        # written source first, gate on the core's port and bulk on the LNA's ground
        {"drain": "xdut.xcore.xpair_drain_p", "gate": "xdut.gate_dev_p", "source": "xdut.xcore.source_p__s2", "bulk": "0"},
    ]


def test_fingers_through_the_lna_and_circuit_deck_as_drawn():
    found = device_bias.finger_nodes(
        case("core.sp"), (ROOT / "cells" / "saida.sp").read_text(), (ROOT / "benches" / "device" / "circuit.sp").read_text(), "p"
    )
    assert found[1] == {"drain": "xdut.xcore.xpair_drain_p", "gate": "xdut.gate_p", "source": "xdut.xcore.source_p__s2", "bulk": "0"}


def test_side_n_takes_its_own_finger():
    found = device_bias.input_fingers(case("core.sp"), "n")
    assert [finger["name"] for finger in found] == ["x3"]


def test_devices_of_other_blocks_are_no_fingers():
    found = device_bias.input_fingers(case("core.sp"), "p")
    assert [finger["name"] for finger in found] == ["x1", "x2"]


def test_no_finger_fails():
    text = case("core.sp").replace("gate_p__g1 source_p__s1 vss", "cascode source_p__s1 vss").replace(" gate_p xpair", " cascode xpair")
    with pytest.raises(MeasureError, match="no sg13_lv_nmos finger in saida_core"):
        fingers(text)


def test_finger_with_both_terminals_on_the_source_fails():
    text = case("core.sp").replace("X1 xpair_drain_p__a1", "X1 source_p__s3")
    with pytest.raises(MeasureError, match="x1 has no single terminal on source_p"):
        fingers(text)


def test_finger_without_a_source_piece_fails():
    text = case("core.sp").replace("X1 xpair_drain_p__a1 gate_p__g1 source_p__s1", "X1 xpair_drain_p__a1 gate_p__g1 xpair_drain_p")
    with pytest.raises(MeasureError, match="x1 has no single terminal on source_p"):
        fingers(text)


def test_missing_core_fails():
    with pytest.raises(MeasureError, match="no .subckt saida_core"):
        fingers(case("lna.sp"))


def test_core_defined_twice_fails():
    with pytest.raises(MeasureError, match=".subckt saida_core is defined twice"):
        fingers(case("core.sp") + case("core.sp"))


def test_core_without_ends_fails():
    with pytest.raises(MeasureError, match=".subckt saida_core has no .ends"):
        fingers(case("core.sp").replace(".ends saida_core", ""))


def test_lna_without_the_core_instance_fails():
    with pytest.raises(MeasureError, match="no instance xcore of saida_core"):
        fingers(lna=case("lna.sp").replace("Xcore", "Xother"))


def test_core_instance_with_a_port_missing_fails():
    with pytest.raises(MeasureError, match="differ in number"):
        fingers(lna=case("lna.sp").replace(" iref vdd vss saida_core", " vdd vss saida_core"))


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
    del nodes["xdut.xcore.source_p__s2"]
    with pytest.raises(MeasureError, match="no voltage for node xdut.xcore.source_p__s2"):
        device_bias.finger_means(fingers(), nodes)


def test_circuit_point_reads_back(tmp_path):
    time = np.linspace(0, 2e-9, 20)
    means = {"vgs": np.full(20, 0.611), "vds": np.full(20, 0.476), "vsb": np.full(20, 0.0135)}
    device_bias.write_circuit_point(tmp_path / "circuit_op.dat", time, means, np.full(20, 6.5e-3))
    point = device.read_circuit_point(tmp_path / "circuit_op.dat")
    assert point == pytest.approx({"vgs": 0.611, "vds": 0.476, "vsb": 0.0135, "id": 6.5e-3})


def test_probe_lines_cover_every_node():
    names = [f"xdut.xcore.node{index}" for index in range(45)]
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
