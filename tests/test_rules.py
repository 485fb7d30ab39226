import json
import math
import os
import re
import subprocess

import pytest

from conftest import ROOT

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

# Boxes in um, as (layer, x1, y1, x2, y2), into one top cell
BOXES = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("block")
for (layer, datatype), x1, y1, x2, y2 in json.loads(sys.argv[2]):
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[1])
"""

# The kit's nmos and, when asked, a ptap1 placed to its left; prints each one's Activ box and nSD count
KIT_CELLS = """
import json, sys
sys.path.insert(0, "layout")
import kit
db = kit.db
layout, top = kit.new_layout("block")
nmos = kit.device(layout, "nmos", w="2u", l="0.13u", ng=1)
kit.place(top, nmos, 0, 0)
found = {"nmos": nmos.dbbox_per_layer(layout.layer(*kit.ACTIV)).to_s(),
         "nsd": sum(1 for _ in top.begin_shapes_rec(layout.layer(7, 0)))}
gap = float(sys.argv[2])
if gap > 0:
    tie = kit.device(layout, "ptap1", w="1u", l="6u")
    tie_box = tie.dbbox_per_layer(layout.layer(*kit.ACTIV))
    nmos_box = nmos.dbbox_per_layer(layout.layer(*kit.ACTIV))
    x = nmos_box.left - gap - tie_box.right
    y = nmos_box.center().y - tie_box.center().y
    kit.place(top, tie, x, y)
    found["tie"] = tie_box.moved(kit.um(x) * layout.dbu, kit.um(y) * layout.dbu).to_s()
layout.write(sys.argv[1])
print(json.dumps(found))
"""


def python_with_klayout():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set; it names the python with the klayout module")
    return python


def draw(path, boxes):
    run = subprocess.run([python_with_klayout(), "-c", BOXES, str(path), json.dumps(boxes)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return path


def measure(path, netlist=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if netlist:
        env["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([python_with_klayout(), str(ROOT / "layout" / "rules.py"), str(path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120, env=env)


def figures(path):
    run = measure(path)
    assert run.returncode == 0, run.stderr
    values = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, flags=re.M))
    return {name: float(value) for name, value in values.items()}, run.stdout


def lu_b(tmp_path, boxes):
    values, _ = figures(draw(tmp_path / "block.gds", boxes))
    return values["lu_b_max_um"]


def violations(tmp_path, boxes):
    values, stdout = figures(draw(tmp_path / "block.gds", boxes))
    return int(values["wide_space_violations"]), stdout


def tie(x1, y1, x2, y2):
    return [[ACTIV, x1, y1, x2, y2], [PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2]]


# LU.B

def test_bar_past_the_limit(tmp_path):
    distance = lu_b(tmp_path, tie(0, 0, 1, 10) + [[ACTIV, 10, 4, 26, 6]])
    assert distance == pytest.approx(25.0, abs=0.01)


def test_bar_at_the_limit(tmp_path):
    distance = lu_b(tmp_path, tie(0, 0, 1, 10) + [[ACTIV, 10, 4, 21, 6]])
    assert distance == pytest.approx(20.0, abs=0.01)
    assert distance <= 20.0


def test_bar_beside_and_below(tmp_path):
    # The nearest point of the tie is its corner, not its edge
    distance = lu_b(tmp_path, tie(0, 0, 1, 1) + [[ACTIV, 13, 5, 16, 6]])
    assert distance == pytest.approx(math.hypot(15, 5), abs=0.01)


def test_l_shape_far_corner(tmp_path):
    boxes = tie(0, 0, 1, 1) + [[ACTIV, 3, 0, 23, 2], [ACTIV, 21, 0, 23, 12]]
    values, stdout = figures(draw(tmp_path / "block.gds", boxes))
    assert values["lu_b_max_um"] == pytest.approx(math.hypot(22, 11), abs=0.01)
    assert "worst point (23.000, 12.000)" in stdout


def test_nearer_of_two_ties_in_both_orders(tmp_path):
    # The far end is 14 um from the left tie and 4 um from the right one; the middle sets the worst
    bar = [[ACTIV, 5, 4, 15, 6]]
    assert lu_b(tmp_path, tie(0, 0, 1, 10) + bar + tie(19, 0, 20, 10)) == pytest.approx(9.0, abs=0.01)
    assert lu_b(tmp_path, tie(0, 0, 1, 10) + bar) == pytest.approx(14.0, abs=0.01)
    assert lu_b(tmp_path, bar + tie(19, 0, 20, 10)) == pytest.approx(14.0, abs=0.01)


def test_tie_inside_nwell_does_not_count(tmp_path):
    boxes = tie(0, 0, 1, 10) + [[ACTIV, 5, 4, 15, 6]] + tie(17, 4, 18, 6) + [[NWELL, 16, 2, 19, 8]]
    assert lu_b(tmp_path, boxes) == pytest.approx(14.0, abs=0.01)


def test_nplus_inside_nwell_is_not_checked(tmp_path):
    boxes = tie(0, 0, 1, 10) + [[ACTIV, 5, 4, 15, 6], [ACTIV, 40, 4, 45, 6], [NWELL, 39, 3, 46, 7]]
    assert lu_b(tmp_path, boxes) == pytest.approx(14.0, abs=0.01)


def test_activ_under_psd_or_nsd_block_is_not_nplus(tmp_path):
    # Read as N+, the far area would stand 44 um from the tie
    bar = tie(0, 0, 1, 10) + [[ACTIV, 5, 4, 15, 6]]
    assert lu_b(tmp_path, bar + [[ACTIV, 40, 4, 45, 6], [PSD, 39.8, 3.8, 45.2, 6.2]]) == pytest.approx(14.0, abs=0.01)
    assert lu_b(tmp_path, bar + [[ACTIV, 40, 4, 45, 6], [NSD_BLOCK, 39.8, 3.8, 45.2, 6.2]]) == pytest.approx(14.0, abs=0.01)


def test_no_nplus_prints_zero(tmp_path):
    assert lu_b(tmp_path, [[METAL1, 0, 0, 5, 1]]) == 0


def test_nplus_without_a_tie_fails(tmp_path):
    run = measure(draw(tmp_path / "block.gds", [[ACTIV, 0, 0, 5, 1], [METAL1, 0, 0, 5, 1]]))
    assert run.returncode != 0
    assert "no substrate tie" in run.stderr
    assert run.stdout == ""


# THE KIT'S NMOS, WHICH DRAWS NO NSD

def kit_cells(path, gap):
    run = subprocess.run([python_with_klayout(), "-c", KIT_CELLS, str(path), str(gap)],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    return json.loads(run.stdout.strip().splitlines()[-1])


RESISTOR = """
import sys
sys.path.insert(0, "layout")
import kit
layout, top = kit.new_layout("block")
kit.place(top, kit.device(layout, "rppd", w="0.5u", l="2u"), 0, 0)
layout.write(sys.argv[1])
print(sum(1 for _ in top.begin_shapes_rec(layout.layer(*kit.ACTIV))))
"""


def box_of(text):
    return [float(value) for value in re.split(r"[,;()]", text) if value]


def test_kit_nmos_without_a_tie_fails(tmp_path):
    found = kit_cells(tmp_path / "block.gds", 0)
    assert found["nsd"] == 0
    run = measure(tmp_path / "block.gds")
    assert run.returncode != 0
    assert "no substrate tie" in run.stderr
    assert "lu_b_max_um" not in run.stdout


def test_kit_nmos_beside_a_ptap(tmp_path):
    found = kit_cells(tmp_path / "block.gds", 12.0)
    assert found["nsd"] == 0
    x1, y1, x2, y2 = box_of(found["nmos"])
    tie_x1, tie_y1, tie_x2, tie_y2 = box_of(found["tie"])
    assert y1 >= tie_y1 and y2 <= tie_y2
    values, _ = figures(tmp_path / "block.gds")
    assert values["lu_b_max_um"] == pytest.approx(x2 - tie_x2, abs=0.01)
    assert values["lu_b_max_um"] == pytest.approx(12.0 + (x2 - x1), abs=0.01)


def test_kit_resistor_has_nothing_to_measure(tmp_path):
    run = subprocess.run([python_with_klayout(), "-c", RESISTOR, str(tmp_path / "block.gds")],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split()[-1] == "0"
    values, _ = figures(tmp_path / "block.gds")
    assert values == {"lu_b_max_um": 0, "wide_space_violations": 0}


# WIDE-LINE SPACING

def pair(layer, wide, narrow, space, run, wide_left=True):
    """A wide line 5 um longer than RUN at each end, and a narrow one of length RUN beside it at SPACE."""
    length = run + 10
    if wide_left:
        return [[layer, 0, 0, wide, length], [layer, wide + space, 5, wide + space + narrow, 5 + run]]
    return [[layer, 0, 5, narrow, 5 + run], [layer, narrow + space, 0, narrow + space + wide, length]]


@pytest.mark.parametrize("wide_left", [True, False])
def test_metal1_at_its_space(tmp_path, wide_left):
    assert violations(tmp_path, pair(METAL1, 0.5, 0.16, 0.22, 5, wide_left))[0] == 0


@pytest.mark.parametrize("wide_left", [True, False])
def test_metal1_under_its_space(tmp_path, wide_left):
    count, stdout = violations(tmp_path, pair(METAL1, 0.5, 0.16, 0.21, 5, wide_left))
    assert count == 1
    assert "M1.e" in stdout and "space 0.210 um over 5.000 um" in stdout


def test_metal1_line_at_the_width_is_not_wide(tmp_path):
    assert violations(tmp_path, pair(METAL1, 0.3, 0.16, 0.2, 5))[0] == 0
    assert violations(tmp_path, pair(METAL1, 0.31, 0.16, 0.2, 5))[0] == 1


def test_run_of_exactly_one_um(tmp_path):
    assert violations(tmp_path, pair(METAL1, 0.5, 0.16, 0.2, 1.0))[0] == 0
    assert violations(tmp_path, pair(METAL1, 0.5, 0.16, 0.2, 1.01))[0] == 1


@pytest.mark.parametrize("wide_left", [True, False])
def test_metal3_needs_more(tmp_path, wide_left):
    assert violations(tmp_path, pair(METAL3, 0.4, 0.2, 0.24, 5, wide_left))[0] == 0
    count, stdout = violations(tmp_path, pair(METAL3, 0.4, 0.2, 0.23, 5, wide_left))
    assert count == 1
    assert "M3.e" in stdout


def test_two_wide_lines_count_once(tmp_path):
    count, stdout = violations(tmp_path, pair(METAL1, 0.5, 0.5, 0.2, 5))
    assert count == 1
    assert "space 0.200 um" in stdout


def test_notch_of_one_line(tmp_path):
    # Two wide arms of one shape, 0.2 um apart over 5 um
    assert violations(tmp_path, [[METAL1, 0, 0, 0.5, 5], [METAL1, 0.7, 0, 1.2, 5], [METAL1, 0, -0.5, 1.2, 0]])[0] == 1


def test_touching_metal_is_no_space(tmp_path):
    # A narrow branch leaving a wide line continues it
    assert violations(tmp_path, [[METAL1, 0, 0, 0.5, 20], [METAL1, 0.5, 5, 3, 5.16]])[0] == 0


def test_ten_um_case(tmp_path):
    block = [[METAL1, 0, 0, 12, 12]]
    assert violations(tmp_path, block + [[METAL1, 12.6, 0, 12.8, 12]])[0] == 0
    count, stdout = violations(tmp_path, block + [[METAL1, 12.5, 0, 12.7, 12]])
    assert count == 1
    assert "M1.f" in stdout and "space 0.500 um over 12.000 um" in stdout
    assert violations(tmp_path, [[METAL1, 0, 0, 12, 9.9], [METAL1, 12.5, 0, 12.7, 9.9]])[0] == 0


def test_topmetal2(tmp_path):
    assert violations(tmp_path, pair(TOPMETAL2, 6, 2, 5.0, 55))[0] == 0
    count, stdout = violations(tmp_path, pair(TOPMETAL2, 6, 2, 4.9, 55))
    assert count == 1
    assert "TM2.bR" in stdout
    assert violations(tmp_path, pair(TOPMETAL2, 6, 2, 4.9, 50))[0] == 0


def test_other_layer_is_no_neighbour(tmp_path):
    assert violations(tmp_path, [[METAL1, 0, 0, 0.5, 20], [METAL3, 0.6, 5, 0.8, 10]])[0] == 0


# INPUTS THAT CANNOT BE MEASURED

def test_netlist_of_another_block(tmp_path):
    path = draw(tmp_path / "block.gds", tie(0, 0, 1, 10) + [[ACTIV, 10, 4, 26, 6]])
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt block a b\n.ends\n")
    assert measure(path, netlist).returncode == 0
    netlist.write_text("* extracted\n.subckt block_b a b\n.ends\n")
    run = measure(path, netlist)
    assert run.returncode != 0
    assert "has no subcircuit block" in run.stderr
    assert run.stdout == ""
    run = measure(path, tmp_path / "absent.spice")
    assert run.returncode != 0
    assert run.stdout == ""


def test_missing_file(tmp_path):
    run = measure(tmp_path / "absent.gds")
    assert run.returncode != 0
    assert "no such GDS file" in run.stderr
    assert run.stdout == ""


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    run = measure(path)
    assert run.returncode != 0
    assert "not a readable GDS" in run.stderr
    assert run.stdout == ""


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    run = measure(path)
    assert run.returncode != 0
    assert run.stdout == ""


def test_two_top_cells(tmp_path):
    script = BOXES.replace('layout.write(sys.argv[1])',
                           'layout.create_cell("other").shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))\n'
                           'layout.write(sys.argv[1])')
    path = tmp_path / "block.gds"
    subprocess.run([python_with_klayout(), "-c", script, str(path), json.dumps([[METAL1, 0, 0, 1, 1]])], check=True)
    run = measure(path)
    assert run.returncode != 0
    assert "exactly one top cell" in run.stderr
