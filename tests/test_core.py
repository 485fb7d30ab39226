import json
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from test_layout import python_with_klayout

LEF = ROOT / "build" / "layout" / "saida_core.lef"
SCRIPTS = ("kit", "floorplan", "wire_cap", "saida_core")
BLOCKS = ("input_pair", "bias_mirror", "gain_switch", "tuned_load", "cascode_bias")


def core_ports():
    text = (ROOT / "cells" / "saida_core.sp").read_text()
    match = re.search(r"^\.subckt\s+saida_core\s+(.*)$", text, flags=re.M)
    assert match, "cells/saida_core.sp has no .subckt saida_core"
    return match.group(1).split()


def lef_pins(text):
    """Each PIN of the LEF with the layers and rectangles of its ports."""
    pins, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            name = words[1]
            pins[name] = []
        elif words[:1] == ["END"] and name and words[1:2] == [name]:
            name = None
        elif name and words[:1] == ["LAYER"]:
            pins[name].append([words[1], 0])
        elif name and words[:1] == ["RECT"]:
            if not pins[name]:
                pytest.fail(f"PIN {name}: a RECT before any LAYER")
            pins[name][-1][1] += 1
    return pins


def copy_of(tmp_path, with_blocks=True, patch=None, out_top=None):
    (tmp_path / "layout").mkdir()
    for script in SCRIPTS:
        shutil.copy(ROOT / "layout" / f"{script}.py", tmp_path / "layout")
    if out_top:
        path = tmp_path / "layout" / "saida_core.py"
        text, count = re.subn(r"^OUT_TOP = .*$", f"OUT_TOP = {out_top}", path.read_text(), flags=re.M)
        assert count == 1
        path.write_text(text)
    if patch:
        run = subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=tmp_path, capture_output=True, text=True)
        assert run.returncode == 0, run.stdout + run.stderr
    if with_blocks:
        (tmp_path / "build" / "layout").mkdir(parents=True)
        for block in BLOCKS:
            for suffix in (".gds", ".paths.json") if block != "gain_switch" else (".gds",):
                source = ROOT / "build" / "layout" / f"{block}{suffix}"
                if not source.is_file():
                    pytest.fail(f"{source} is missing; run make layout first")
                shutil.copy(source, tmp_path / "build" / "layout")


def draw(tmp_path):
    return subprocess.run([python_with_klayout(), "layout/saida_core.py"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)


# ABSTRACT

def test_lef_pins_are_exactly_the_core_ports():
    if not LEF.is_file():
        pytest.fail(f"{LEF} is missing; make layout writes it with Magic")
    pins = lef_pins(LEF.read_text())
    assert sorted(pins) == sorted(core_ports())
    assert len(pins) == 11
    for name, ports in pins.items():
        assert ports and all(count > 0 for _, count in ports), f"PIN {name} has no shape"


def test_lef_reader_sees_a_pin_without_shape():
    text = "MACRO m\n  PIN a\n    PORT\n      LAYER Metal1 ;\n    END\n  END a\nEND m\n"
    assert lef_pins(text) == {"a": [["Metal1", 0]]}


# CORE SCRIPT

def test_core_drawn_from_the_blocks(tmp_path):
    copy_of(tmp_path)
    run = draw(tmp_path)
    assert run.returncode == 0, run.stderr
    records = json.loads((tmp_path / "build" / "layout" / "saida_core.paths.json").read_text())["paths"]
    names = {record["name"] for record in records}
    for side in ("p", "n"):
        assert f"out_{side} line to its pin" in names
        assert f"source_{side} pin line" in names
    assert any(name.startswith("input_pair: ") for name in names)


def test_core_without_its_blocks_writes_nothing(tmp_path):
    copy_of(tmp_path, with_blocks=False)
    run = draw(tmp_path)
    assert run.returncode != 0
    assert "no such GDS" in run.stderr
    assert not (tmp_path / "build" / "layout" / "saida_core.gds").exists()


@pytest.mark.parametrize("out_top, message", [
    ('{"p": ("Metal9", 1.0), "n": ("TopMetal2", 2.0)}', "Metal9: not one of"),
    ('{"p": ("TopMetal2", 1.0), "n": ("TopMetal2", 2.0)}', "under TopMetal2's minimum width of 2.0 um"),
])
def test_out_line_it_cannot_draw(tmp_path, out_top, message):
    copy_of(tmp_path, out_top=out_top)
    run = draw(tmp_path)
    assert run.returncode != 0
    assert message in run.stderr
    assert not (tmp_path / "build" / "layout" / "saida_core.gds").exists()


def test_planted_metal3_line_is_recorded_on_its_layer(tmp_path):
    copy_of(tmp_path, patch="tests/faults/out_line_metal3.patch")
    run = draw(tmp_path)
    assert run.returncode == 0, run.stderr
    records = json.loads((tmp_path / "build" / "layout" / "saida_core.paths.json").read_text())["paths"]
    line = next(record for record in records if record["name"] == "out_p line to its pin")
    assert line["layers"] == ["Metal3"]
    assert any(record["name"] == "out_p junction stack Via3" for record in records)
