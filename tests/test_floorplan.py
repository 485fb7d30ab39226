import csv
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))

import floorplan  # noqa: E402
import wire_cap  # noqa: E402


def table(name):
    lines = [line for line in (ROOT / "doc" / name).read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


# COMMITTED TABLES

def test_each_load_is_length_times_the_extracted_capacitance():
    per_um = {(row["layer"], float(row["width_um"])): float(row["ff_per_um"]) for row in table("wire_cap.csv")}
    for row in table("floorplan_wires.csv"):
        expected = float(row["length_um"]) * per_um[row["layer"], float(row["width_um"])]
        assert float(row["cap_ff"]) == pytest.approx(expected, abs=0.006), row["element"]


def test_two_sides_alike_except_the_out_lines():
    wires = {row["element"]: row for row in table("floorplan_wires.csv")}
    for name, row in wires.items():
        if "_p_" in name and not name.startswith("Cw_out_p_line"):
            image = wires[name.replace("_p_", "_n_")]
            assert (image["layer"], image["width_um"], image["length_um"]) == \
                (row["layer"], row["width_um"], row["length_um"]), name


def test_core_within_its_area_budget():
    core = next(row for row in table("floorplan_blocks.csv") if row["block"] == "core")
    assert float(core["width_um"]) * float(core["height_um"]) <= 25000


# SCRIPTS ON BAD INPUT

@pytest.mark.parametrize("layer, width, message", [("Metal9", 1.0, "not one of"),
                                                    ("TopMetal2", 1.8, "under the kit's minimum width of 2 um"),
                                                    ("Metal5", 0.0, "under the kit's minimum")])
def test_wire_it_cannot_draw(layer, width, message):
    with pytest.raises(wire_cap.WireError, match=message):
        wire_cap.measure(layer, width)


def test_garbled_wire_table(tmp_path):
    (tmp_path / "wire_cap.csv").write_text("layer,width\nMetal5,0.5\n")
    with pytest.raises(wire_cap.WireError, match="not a wire-capacitance table"):
        wire_cap.read_table(tmp_path / "wire_cap.csv")


def test_plan_without_a_block_writes_nothing(tmp_path, capsys):
    outputs = [tmp_path / "blocks.csv", tmp_path / "wires.csv"]
    code = floorplan.main(["--layout", str(tmp_path), "--blocks", str(outputs[0]), "--wires", str(outputs[1])])
    assert code == 1
    assert "input_pair.gds: no such GDS" in capsys.readouterr().err
    assert not any(path.exists() for path in outputs)


# EXTRACTION

def test_recorded_capacitance_matches_a_fresh_extraction():
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH; the wire table cannot be checked")
    per_um, _ = wire_cap.measure("TopMetal2", 2.0)
    row = next(row for row in table("wire_cap.csv") if row["layer"] == "TopMetal2")
    assert per_um == pytest.approx(float(row["ff_per_um"]), rel=1e-3)


def test_command_line_reports_a_bad_width():
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "wire_cap.py"), "Metal5", "0.1"],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "Metal5 0.1 um: under the kit's minimum width of 0.2 um" in run.stderr
