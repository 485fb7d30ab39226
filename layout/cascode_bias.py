import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit
from kit import db

# SIZES (um)
FILTER_WIDTH = 0.5      # XRf
FILTER_LENGTH = 46.0
CAP_WIDTH = 17.0        # XCf, across the column
CAP_LENGTH = 44.0       # XCf, up the column
TIE_WIDTH = 1.0

# PLACEMENT (um)
# The resistor runs up the column's left side, the capacitor fills the rest, and the
# cascode stack sits under the resistor's lower head, where the line from the input pair lands.
CAP_GAP = 1.0           # resistor outline to the capacitor's Metal5 plate
STACK_DROP = 1.8        # lower head to the cascode stack's centre
TIE_GAP = 0.8           # stacks to the substrate tie
PLATE_MARGIN = 0.6      # the cmim PCell's Metal5 beyond its MIM
STRAP = 1.64            # TopMetal1 from the cascode stack to the top plate


def check_sizes():
    for name, value in (("FILTER_WIDTH", FILTER_WIDTH), ("FILTER_LENGTH", FILTER_LENGTH)):
        if value < 0.5:
            raise kit.LayoutError(f"{name} = {value:g}: rppd needs at least 0.5 um")
    for name, value in (("CAP_WIDTH", CAP_WIDTH), ("CAP_LENGTH", CAP_LENGTH)):
        if not 2.0 <= value <= 75.0:
            raise kit.LayoutError(f"{name} = {value:g}: this column draws a cmim side from 2 to 75 um")
    for name, value in (("FILTER_WIDTH", FILTER_WIDTH), ("FILTER_LENGTH", FILTER_LENGTH),
                        ("CAP_WIDTH", CAP_WIDTH), ("CAP_LENGTH", CAP_LENGTH)):
        if abs(value * 100 - round(value * 100)) > 1e-6:
            raise kit.LayoutError(f"{name} = {value:g}: give a multiple of 10 nm")


def boxes(cell, layer, x=0.0, y=0.0):
    """The boxes of one layer in a device cell, in um, moved by (x, y) and sorted by height."""
    index = cell.layout().layer(*layer)
    found = [shape.dbbox().moved(x, y) for shape in cell.shapes(index).each()]
    return sorted(found, key=lambda found: found.bottom)


def draw():
    check_sizes()
    layout, top = kit.new_layout("cascode_bias")

    # FILTER RESISTOR, body from y = 0 up
    resistor = kit.device(layout, "rppd", w=f"{FILTER_WIDTH:g}u", l=f"{FILTER_LENGTH:g}u")
    kit.place(top, resistor, 0, 0)
    head_low, head_high = boxes(resistor, kit.METAL1)
    centre_x = FILTER_WIDTH / 2

    # CAPACITOR, Metal5 bottom plate on vss and TopMetal1 top plate on cascode
    cap = kit.device(layout, "cmim", w=f"{CAP_WIDTH:g}u", l=f"{CAP_LENGTH:g}u")
    cap_x = resistor.dbbox().right + CAP_GAP + PLATE_MARGIN
    cap_y = (FILTER_LENGTH - CAP_LENGTH) / 2
    kit.place(top, cap, cap_x, cap_y)
    bottom_plate = boxes(cap, kit.METAL5, cap_x, cap_y)[0]
    top_plate = boxes(cap, kit.TOPMETAL1, cap_x, cap_y)[0]

    # CASCODE STACK under the lower head, strapped on TopMetal1 into the top plate
    stack_y = head_low.bottom - STACK_DROP
    stack = kit.via_stack(layout, "Metal1", "TopMetal1", 2, 2, 1, 1)
    kit.place(top, stack, centre_x, stack_y)
    stack_top = stack.dbbox().moved(centre_x, stack_y)
    kit.box(top, kit.METAL1, head_low.left, stack_y, head_low.right, head_low.top)
    plate_middle = top_plate.center().x
    kit.box(top, kit.TOPMETAL1, stack_top.left, stack_top.bottom, plate_middle + STRAP / 2, stack_top.top)
    kit.box(top, kit.TOPMETAL1, plate_middle - STRAP / 2, stack_top.bottom, plate_middle + STRAP / 2,
            top_plate.bottom + STRAP)

    # SUBSTRATE TIE along the bottom, and the bottom plate down to it at the far corner
    tie_y = stack_top.bottom - TIE_GAP - TIE_WIDTH
    tie_left, tie_right = resistor.dbbox().left, bottom_plate.right
    tie = kit.device(layout, "ptap1", w=f"{tie_right - tie_left:.3f}u", l=f"{TIE_WIDTH:g}u")
    kit.place(top, tie, tie_left, tie_y)
    tie_metal = boxes(tie, kit.METAL1, tie_left, tie_y)[0]
    vss_x = bottom_plate.right - 0.6
    vss_y = tie_metal.center().y
    kit.place(top, kit.via_stack(layout, "Metal1", "Metal5", 2, 2), vss_x, vss_y)
    kit.box(top, kit.METAL5, vss_x - 0.35, vss_y - 0.31, bottom_plate.right, bottom_plate.bottom + 1.0)

    # PORTS
    kit.label(top, kit.TOPMETAL1_TEXT, "cascode", centre_x, stack_y)
    kit.label(top, kit.METAL1_TEXT, "vdd", head_high.center().x, head_high.center().y)
    kit.label(top, kit.METAL1_TEXT, "vss", (tie_metal.left + tie_metal.right) / 2, vss_y)

    # FILTER PATH
    # The resistor feeds a gate and a capacitor, so only leakage and supply ripple flow here
    paths = []
    for name, head in (("vdd head", head_high), ("cascode head", head_low)):
        middle = head.center().y
        kit.path_line(paths, f"filter {name}", "filter", 1.0, ["Metal1"],
                      head.left - 0.2, middle, head.right + 0.2, middle)
        kit.path_cuts(paths, f"filter {name} contacts", "filter", 1.0, "Cont",
                      head.left, head.bottom, head.right, head.top)

    target = kit.write(layout, top, "cascode_bias")
    kit.write_paths(paths, "cascode_bias")
    return target, top.dbbox()


if __name__ == "__main__":
    try:
        target, outline = draw()
    except kit.LayoutError as error:
        sys.exit(f"cascode_bias: {error}; no GDS written")
    print(f"{target}: {outline.width():.2f} x {outline.height():.2f} um")
