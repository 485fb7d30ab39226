import json
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

# A size each script cannot draw, and the words its error must carry
BAD_SIZES = {
    "bias_mirror": [("REPLICA_FINGERS", "7", "REPLICA_WIDTH = 20.0 over 7 fingers"),
                    ("FEED_WIDTH", "0.4", "FEED_WIDTH = 0.4: rppd needs at least 0.5 um"),
                    ("CAP_SIDE", "80.0", "CAP_SIDE = 80.0")],
    "gain_switch": [("SWITCH_FINGERS", "0", "SWITCH_FINGERS = 0 is not a whole number"),
                    ("SWITCH_FINGERS", "7", "is not a multiple of 10 nm"),
                    ("SWITCH_FINGERS", "15", "SWITCH_FINGERS = 15 does not split into two mirrored units"),
                    ("SHUNT_WIDTH", "0.4", "SHUNT_WIDTH = 0.4 um is under the kit's 0.5 um")],
    "tuned_load": [("DEQ_WIDTH", "0.4", "DEQ_WIDTH = 0.4: rppd needs at least 0.5 um"),
                   ("DEQ_LENGTH", "20.005", "DEQ_LENGTH = 20.005: give a multiple of 10 nm"),
                   ("DEQ_LENGTH", "150.0", "DEQ_LENGTH = 150: a straight resistor of up to 100 um")],
    "cascode_bias": [("FILTER_WIDTH", "0.4", "FILTER_WIDTH = 0.4: rppd needs at least 0.5 um"),
                     ("CAP_WIDTH", "80.0", "CAP_WIDTH = 80: this column draws a cmim side from 2 to 75 um"),
                     ("CAP_LENGTH", "1.5", "CAP_LENGTH = 1.5: this column draws a cmim side")],
}

# Current of every branch that a path record may name, 1 mA each
CURRENTS = {name: 1.0 for name in ("drain_p", "drain_n", "iref", "deq", "filter")}


def python_with_klayout():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set; it names the python with the klayout module")
    return python


def copy_of(tmp_path, script, constant=None, value=None):
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "kit.py", tmp_path / "layout")
    text = (ROOT / "layout" / f"{script}.py").read_text()
    if constant:
        text, count = re.subn(rf"^{constant} = \S+", f"{constant} = {value}", text, flags=re.M)
        assert count == 1, f"{script}: no constant {constant}"
    (tmp_path / "layout" / f"{script}.py").write_text(text)


def draw(tmp_path, script):
    return subprocess.run([python_with_klayout(), f"layout/{script}.py"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("script", sorted(BAD_SIZES))
def test_drawn_as_designed(tmp_path, script):
    copy_of(tmp_path, script)
    run = draw(tmp_path, script)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "build" / "layout" / f"{script}.gds").stat().st_size > 0


@pytest.mark.parametrize("script, constant, value, message",
                         [(script, *case) for script, cases in sorted(BAD_SIZES.items()) for case in cases])
def test_size_it_cannot_draw(tmp_path, script, constant, value, message):
    copy_of(tmp_path, script, constant, value)
    run = draw(tmp_path, script)
    assert run.returncode != 0
    assert message in run.stderr
    assert not (tmp_path / "build" / "layout" / f"{script}.gds").exists()


def schematic_ports(cell):
    text = (ROOT / "cells" / f"{cell}.sp").read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, flags=re.M)
    assert match, f"cells/{cell}.sp has no .subckt {cell}"
    return set(match.group(1).split())


@pytest.mark.parametrize("script", sorted(BAD_SIZES) + ["input_pair"])
def test_every_port_is_labelled_on_its_metal(tmp_path, script):
    import klayout.db as db

    copy_of(tmp_path, script)
    run = draw(tmp_path, script)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "build" / "layout" / f"{script}.gds"))
    top = layout.top_cells()[0]
    labelled = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        metal = db.Region(top.begin_shapes_rec(layout.find_layer(info.layer, 0)))
        for shape in top.shapes(index).each():
            point = shape.text.trans.disp
            if metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
                labelled.add(shape.text_string)
    assert schematic_ports(script) <= labelled


@pytest.mark.parametrize("script", ["input_pair", "bias_mirror", "tuned_load", "cascode_bias"])
def test_every_recorded_path_is_measured(tmp_path, script):
    from measure.current_density import Drawing, block_ratios

    copy_of(tmp_path, script)
    run = draw(tmp_path, script)
    assert run.returncode == 0, run.stderr
    folder = tmp_path / "build" / "layout"
    ratios = block_ratios(folder / f"{script}.gds", folder / f"{script}.paths.json", CURRENTS)
    assert ratios and all(ratio > 0 for ratio in ratios.values())

    # known widths: the TopMetal1 out bus and a PCell strip
    records = json.loads((folder / f"{script}.paths.json").read_text())["paths"]
    drawing = Drawing(folder / f"{script}.gds")
    widths = {record["name"]: drawing.width(record["layers"][0], record["line"])
              for record in records if "line" in record and len(record["layers"]) == 1}
    if script == "input_pair":
        assert widths["out_p bus at its port"] == pytest.approx(2.0, abs=1e-3)
        assert widths["out_n bus at its port"] == pytest.approx(2.0, abs=1e-3)
        # the input strips are the PCell's own; the cascode's are drawn wider over them
        strips = {name: width for name, width in widths.items() if name.endswith("strip")}
        assert any("cascode" in name for name in strips) and any("input" in name for name in strips)
        for name, width in strips.items():
            assert width == pytest.approx(0.24 if "cascode" in name else 0.16, abs=1e-3), name
    elif script == "bias_mirror":
        assert widths["replica drain strip"] == pytest.approx(0.16, abs=1e-3)
    elif script == "tuned_load":
        # each head of the 1 um wide de-Q resistor, across the resistor
        assert widths == {"out_p head": pytest.approx(0.96, abs=1e-3), "out_n head": pytest.approx(0.96, abs=1e-3)}
    else:
        assert widths == {"filter vdd head": pytest.approx(0.46, abs=1e-3),
                          "filter cascode head": pytest.approx(0.46, abs=1e-3)}
