"""Current density in the drawn blocks' full-current paths against the kit's maximum current densities."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import post
from measure.decks import run_deck, write_deck
from measure.spicedata import MeasureError, read_table

# SG13G2 Process Specification, Maximum Current Densities, at 105 C: mA per um of width for
# a metal, mA per cut for a contact or via
METAL_LIMIT = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
               "TopMetal1": 15.0, "TopMetal2": 16.0}
CUT_LIMIT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}

# Typical sheet resistance in mohm per square (the kit's Magic extraction), which splits a
# path's current between metals that are strapped together along their length
SHEET = {"Metal1": 110, "Metal2": 88, "Metal3": 88, "Metal4": 88, "Metal5": 88, "TopMetal1": 18, "TopMetal2": 11}

GDS_LAYER = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
             "TopMetal1": (126, 0), "TopMetal2": (134, 0), "Cont": (6, 0), "Via1": (19, 0), "Via2": (29, 0),
             "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopVia2": (133, 0)}

# Branch currents that the bench writes, each named in the layout scripts' path records
BRANCHES = ("drain_p", "drain_n", "iref", "deq", "filter")

# Seconds at the end of the transient over which the branch currents are averaged
SETTLED_S = 5e-9


class DensityError(MeasureError):
    pass


# GEOMETRY
class Drawing:
    """One block's GDS, flattened, with its layers merged on demand."""

    def __init__(self, path):
        import klayout.db as db
        self.db = db
        path = Path(path)
        if not path.is_file():
            raise DensityError(f"{path}: no such GDS")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise DensityError(f"{path}: not a readable GDS ({error})") from None
        tops = layout.top_cells()
        if len(tops) != 1:
            raise DensityError(f"{path}: {len(tops)} top cells, one is needed")
        self.path, self.layout, self.top, self.regions = path, layout, tops[0], {}

    def region(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*GDS_LAYER[name])
            shapes = self.db.Region() if index is None else self.db.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = shapes.merged()
        return self.regions[name]

    def width(self, layer, line):
        """Length of the piece of LINE (x1, y1, x2, y2 in um) inside LAYER that holds its midpoint."""
        dbu = self.layout.dbu
        x1, y1, x2, y2 = (round(value / dbu) for value in line)
        edge = self.db.Edge(x1, y1, x2, y2)
        middle = self.db.Point((x1 + x2) // 2, (y1 + y2) // 2)
        for piece in (self.db.Edges([edge]) & self.region(layer)).merged().each():
            if piece.contains(middle):
                return piece.length() * dbu
        raise DensityError(f"{self.path}: the cut line {line} does not cross {layer} at its midpoint")

    def cuts(self, layer, box):
        dbu = self.layout.dbu
        area = self.db.Region(self.db.Box(*(round(value / dbu) for value in box)))
        count = self.region(layer).inside(area).count()
        if count == 0:
            raise DensityError(f"{self.path}: no {layer} cut inside {box}")
        return count


# RATIOS
def line_ratio(current_ma, widths):
    """Highest current over allowance among metals in parallel, sharing by conductance."""
    conductance = {layer: width / SHEET[layer] for layer, width in widths.items()}
    total = sum(conductance.values())
    return max(current_ma * conductance[layer] / total / (widths[layer] * METAL_LIMIT[layer]) for layer in widths)


def cut_ratio(current_ma, layer, count):
    return current_ma / (count * CUT_LIMIT[layer])


def path_ratio(drawing, path, currents_ma):
    for key in ("name", "current", "share"):
        if key not in path:
            raise DensityError(f"{drawing.path}: a path record has no {key}: {path}")
    if path["current"] not in currents_ma:
        raise DensityError(f"{path['name']}: no branch current named {path['current']}")
    share = float(path["share"])
    if not 0 < share <= 1:
        raise DensityError(f"{path['name']}: share {share} is outside (0, 1]")
    current = abs(currents_ma[path["current"]]) * share
    if "layers" in path:
        unknown = [layer for layer in path["layers"] if layer not in METAL_LIMIT]
        if unknown or not path["layers"]:
            raise DensityError(f"{path['name']}: metal layers {path['layers']} are not all known")
        return line_ratio(current, {layer: drawing.width(layer, path["line"]) for layer in path["layers"]})
    if "cuts" in path:
        if path["cuts"] not in CUT_LIMIT:
            raise DensityError(f"{path['name']}: {path['cuts']} is not a cut layer")
        return cut_ratio(current, path["cuts"], drawing.cuts(path["cuts"], path["box"]))
    raise DensityError(f"{path['name']}: neither a cut line nor a cut box")


def block_ratios(gds, records, currents_ma):
    """Each path's ratio in one block, from its GDS and its layout script's path records."""
    try:
        paths = json.loads(Path(records).read_text())["paths"]
    except FileNotFoundError:
        raise DensityError(f"{records}: no path records; the layout script writes them beside the GDS") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DensityError(f"{records}: not a path record file ({error})") from None
    if not paths:
        raise DensityError(f"{records}: no path is recorded")
    drawing = Drawing(gds)

    # A name can stand for more than one record (both ends of a symmetric bar), so a repeated
    # name keeps its worst ratio rather than its last
    ratios = {}
    for path in paths:
        ratio = path_ratio(drawing, path, currents_ma)
        ratios[path["name"]] = max(ratio, ratios.get(path["name"], ratio))
    return ratios


# SIMULATION
def branch_currents(directory):
    """Settled branch currents of the whole circuit in mA, from the bench's transient."""
    try:
        data = read_table(Path(directory) / "currents.dat", ("time",) + BRANCHES)
    except MeasureError as error:
        raise DensityError(str(error)) from None
    time = data["time"].real
    if time[-1] - time[0] < 2 * SETTLED_S:
        raise DensityError(f"the transient is only {(time[-1] - time[0]) * 1e9:.3g} ns long")
    settled = time >= time[-1] - SETTLED_S
    return {name: 1e3 * float(np.mean(data[name].real[settled])) for name in BRANCHES}


def simulate(directory, header, netlist):
    run_deck(write_deck("currents", directory, header, netlist, "current_density"))


# COMMAND LINE
def measure(cells, folder):
    directory, header, netlist = post.command_paths()
    simulate(directory, header, netlist)
    currents = branch_currents(directory)
    figures = {f"{name}_ma": value for name, value in currents.items()}
    for cell in cells:
        ratios = block_ratios(folder / f"{cell}.gds", folder / f"{cell}.paths.json", currents)
        worst = max(ratios, key=ratios.get)
        print(f"worst path in {cell}: {worst}")
        figures[f"em_ratio_{cell}"] = ratios[worst]
    figures["em_ratio"] = max(figures[f"em_ratio_{cell}"] for cell in cells)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+", help="drawn blocks, each read from LAYOUT/CELL.gds and CELL.paths.json")
    parser.add_argument("--layout", default="build/layout", help="folder of the GDS and path records")
    args = parser.parse_args(argv)
    return post.report(lambda: measure(args.cells, Path(args.layout)), digits=6)


if __name__ == "__main__":
    sys.exit(main())
