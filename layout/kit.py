"""Kit PCells in KLayout without the application, and the few layers the drawn core uses."""

import atexit
import json
import os
import shutil
import sys
import tempfile
from pathlib import Path


class LayoutError(Exception):
    pass


def _load_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    python = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not python.is_dir():
        raise LayoutError(f"{python}: the kit's KLayout python folder is missing")
    sys.path[:0] = [str(python), str(python / "pycell4klayout-api" / "source" / "python")]

    # The library writes and deletes fixed names in the temporary folder while it loads, so
    # two drawings started together break each other. Each run gets its own folder.
    private = tempfile.mkdtemp(prefix="saida-pcells-")
    atexit.register(shutil.rmtree, private, True)
    tempfile.tempdir = private

    # The PCell library imports pya; the standalone module serves it
    import klayout.db as db
    sys.modules["pya"] = db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return db


db = _load_library()
LIBRARY = "SG13_dev"

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_TEXT = (50, 25)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL5_TEXT = (67, 25)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_TEXT = (126, 25)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_TEXT = (134, 25)
NWELL = (31, 0)

# CUT RULES (size, space, space inside arrays over 3 by 3, margin kept inside the given box)
# The margin is the larger enclosure of the two layers joined, 0.05 on the metals for the endcap rules.
CUTS = {
    CONT: (0.16, 0.18, 0.20, 0.07),
    VIA1: (0.19, 0.22, 0.29, 0.05),
    VIA2: (0.19, 0.22, 0.29, 0.05),
    VIA3: (0.19, 0.22, 0.29, 0.05),
    VIA4: (0.19, 0.22, 0.29, 0.05),
    TOPVIA1: (0.42, 0.42, 0.42, 0.42),
    TOPVIA2: (0.90, 1.06, 1.06, 0.50),
}
VIA_SIZE = CUTS[VIA1][0]    # Via1 to Via4


def new_layout(top_name):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(top_name)


def device(layout, name, **parameters):
    """One kit PCell; every parameter is given as the kit's string form, such as '2u'."""
    cell = layout.create_cell(name, LIBRARY, {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise LayoutError(f"the kit has no PCell {name} in {LIBRARY}")
    return cell


def via_stack(layout, bottom, top, columns=2, rows=2, top_columns=1, top_rows=1, top2_columns=1, top2_rows=1):
    """The kit's via stack from BOTTOM to TOP (names such as 'Metal1'), centred on its origin."""
    # The PCell compares its counts as integers, so they skip the string form of device()
    parameters = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": top_columns, "vt1_rows": top_rows, "vt2_columns": top2_columns,
                  "vt2_rows": top2_rows}
    cell = layout.create_cell("via_stack", LIBRARY, parameters)
    if cell is None:
        raise LayoutError(f"the kit has no via_stack in {LIBRARY}")
    return cell


def place(top, cell, x, y):
    """An instance of CELL with its origin at (x, y) um."""
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))


def gate_strap(cell, centres, y, below=False):
    """A poly bar from y up (down with below), a contact over each finger centre and Metal1 over the contacts.

    The bar is 0.40 um high, so Metal1 starts 0.12 um from y. Returns the Metal1 box (x1, y1, x2, y2).
    """
    side = -1 if below else 1

    def span(near, far):
        return tuple(sorted((y + side * near, y + side * far)))

    left, right = min(centres), max(centres)
    box(cell, GATPOLY, left - 0.15, span(0, 0.40)[0], right + 0.15, span(0, 0.40)[1])
    for centre in centres:
        box(cell, CONT, centre - 0.08, span(0.17, 0.33)[0], centre + 0.08, span(0.17, 0.33)[1])
    bottom, top = span(0.12, 0.38)
    metal = (left - 0.13, bottom, right + 0.13, top)
    box(cell, METAL1, *metal)
    return metal


def um(value):
    return int(round(value * 1000))


def snap(value, grid=0.005):
    """The nearest point of the kit's 5 nm grid."""
    return round(value / grid) * grid


def box(cell, layer, x1, y1, x2, y2):
    """A rectangle in um."""
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def cuts(cell, layer, x1, y1, x2, y2, margin=None):
    """Fills a rectangle in um with as many cuts as fit, centred; returns their count.

    margin overrides the layer's own, for a box that is already the inner of the two metals.
    """
    size, space, array_space, own_margin = CUTS[layer]
    margin = own_margin if margin is None else margin
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))

    def fit(length, gap):
        return max(0, int((length - 2 * margin + gap + 1e-6) // (size + gap)))

    columns, rows = fit(x2 - x1, space), fit(y2 - y1, space)
    if columns > 3 and rows > 3:
        space = array_space
        columns, rows = fit(x2 - x1, space), fit(y2 - y1, space)
    if columns == 0 or rows == 0:
        raise LayoutError(f"no {layer} cut fits in ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})")
    pitch = size + space
    left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(cell, layer, x, y, x + size, y + size)
    return columns * rows


def cut(cell, layer, x, y):
    """One cut of LAYER (Cont or a via) centred on (x, y); the caller draws the layers it joins."""
    half = CUTS[layer][0] / 2
    box(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, layer, text, x, y):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.Text(text, db.Trans(um(x), um(y))))


def write(layout, top, name):
    """Writes build/layout/NAME.gds under the current folder, the project's root."""
    target = Path("build") / "layout" / f"{name}.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return target


# CURRENT-DENSITY RECORDS
def path_line(paths, name, current, share, layers, x1, y1, x2, y2):
    """A cut line across a path that carries SHARE of the branch CURRENT, crossing each of LAYERS."""
    paths.append({"name": name, "current": current, "share": share, "layers": list(layers),
                  "line": [round(value, 4) for value in (x1, y1, x2, y2)]})


def path_cuts(paths, name, current, share, layer, x1, y1, x2, y2):
    """A box whose cuts of LAYER all carry one path's current in parallel."""
    paths.append({"name": name, "current": current, "share": share, "cuts": layer,
                  "box": [round(value, 4) for value in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))]})


def write_paths(paths, name):
    """Writes the current-density records as build/layout/NAME.paths.json beside the GDS."""
    if not paths:
        raise LayoutError(f"{name}: no current path was recorded")
    target = Path("build") / "layout" / f"{name}.paths.json"
    target.write_text(json.dumps({"cell": name, "paths": paths}, indent=1) + "\n")
    return target
