import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit
from kit import db

# SIZES (um)
DEQ_WIDTH = 1.0
DEQ_LENGTH = 20.0
TIE_WIDTH = 1.0
TIE_GAP = 1.0           # resistor outline to the substrate tie
STRAP_WIDTH = 0.5       # vdd strap above the resistor


def check_sizes():
    for name, value in (("DEQ_WIDTH", DEQ_WIDTH), ("DEQ_LENGTH", DEQ_LENGTH)):
        if value < 0.5:
            raise kit.LayoutError(f"{name} = {value:g}: rppd needs at least 0.5 um")
        if abs(value * 100 - round(value * 100)) > 1e-6:
            raise kit.LayoutError(f"{name} = {value:g}: give a multiple of 10 nm")
    if DEQ_LENGTH > 100:
        raise kit.LayoutError(f"DEQ_LENGTH = {DEQ_LENGTH:g}: a straight resistor of up to 100 um is drawn")


def boxes(cell, layer, trans):
    """The boxes of one layer in a device cell, in um, after TRANS."""
    index = cell.layout().layer(*layer)
    found = [shape.dbbox().transformed(trans) for shape in cell.shapes(index).each()]
    return sorted(found, key=lambda found: found.left)


def draw():
    check_sizes()
    layout, top = kit.new_layout("tuned_load")

    # RESISTOR
    # Turned to lie along x and centred on the origin, so the block mirrors about x = 0
    resistor = kit.device(layout, "rppd", w=f"{DEQ_WIDTH:g}u", l=f"{DEQ_LENGTH:g}u")
    trans = db.DCplxTrans(db.DTrans(DEQ_LENGTH / 2, -DEQ_WIDTH / 2) * db.DTrans(db.DTrans.R90))
    top.insert(db.DCellInstArray(resistor.cell_index(), trans))
    outline = resistor.dbbox().transformed(trans)
    head_p, head_n = boxes(resistor, kit.METAL1, trans)

    # SUBSTRATE TIE under the body, for its vss terminal
    tie = kit.device(layout, "ptap1", w=f"{DEQ_LENGTH:g}u", l=f"{TIE_WIDTH:g}u")
    tie_y = outline.bottom - TIE_GAP - TIE_WIDTH
    kit.place(top, tie, -DEQ_LENGTH / 2, tie_y)
    tie_metal = boxes(tie, kit.METAL1, db.DCplxTrans(db.DTrans(-DEQ_LENGTH / 2, tie_y)))[0]

    # VDD STRAP
    # The block has no device on vdd; the strap gives its port a place in the layout
    strap_y = outline.top + TIE_GAP
    kit.box(top, kit.METAL1, -DEQ_LENGTH / 2, strap_y, DEQ_LENGTH / 2, strap_y + STRAP_WIDTH)

    # PORTS
    for name, head in (("out_p", head_p), ("out_n", head_n)):
        kit.label(top, kit.METAL1_TEXT, name, head.center().x, head.center().y)
    kit.label(top, kit.METAL1_TEXT, "vss", 0, tie_metal.center().y)
    kit.label(top, kit.METAL1_TEXT, "vdd", 0, strap_y + STRAP_WIDTH / 2)

    # DE-Q PATH
    # Only the signal and any offset between the outputs flow here; there is no DC current at rest
    paths = []
    for name, head in (("out_p", head_p), ("out_n", head_n)):
        middle = head.center().x
        kit.path_line(paths, f"{name} head", "deq", 1.0, ["Metal1"],
                      middle, head.bottom - 0.2, middle, head.top + 0.2)
        kit.path_cuts(paths, f"{name} head contacts", "deq", 1.0, "Cont",
                      head.left, head.bottom, head.right, head.top)

    target = kit.write(layout, top, "tuned_load")
    kit.write_paths(paths, "tuned_load")
    return target, top.dbbox()


if __name__ == "__main__":
    try:
        target, outline = draw()
    except kit.LayoutError as error:
        sys.exit(f"tuned_load: {error}; no GDS written")
    print(f"{target}: {outline.width():.2f} x {outline.height():.2f} um")
