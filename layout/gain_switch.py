import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit
from kit import box, db, label, um

# RETUNABLE SIZES (um)
SHUNT_WIDTH = 7.5
SHUNT_LENGTH = 1.0
SWITCH_WIDTH = 240.0
SWITCH_FINGERS = 120    # drawn as two mirrored units of half as many

# FIXED SIZES (um)
LENGTH = 0.13
DRIVER_P_WIDTH = 2.0
DRIVER_N_WIDTH = 1.0
DRIVER_FINGERS = 2      # the drain lies on the centre line
TAP_WIDTH = 1.0         # a narrower ntap1 draws nBuLay under the NBL.a width
BUS_HEIGHT = 2.4
SHUNT_CLEARANCE = 2.0   # switch NWell to the resistor implant

# PLACEMENT (um)
# The centre line is x = 0. Every shape left of it has its mirror image on the right with
# half_p and half_n exchanged, except where the two halves cross near the top of the gap.
UNIT_GAP = 4.0          # active to active between the two switch units
LINK_X = 1.1            # vertical half_p and half_n links, either side of the centre line
LINK_WIDTH = 0.9
CROSSING_HEIGHT = 1.05
LINK_SPACE = 0.3        # half_p's Metal4 below half_n's low crossing
LINK_CUT_GAP = 0.2      # lower bus to the first cut up a link
PLATE_BOTTOM = 0.5      # half_n link's Metal2, kept clear of the drive bar
NWELL_MARGIN = 0.31
STRIP_WIDTH = 0.16
PAD_WIDTH = 0.29
ISLAND_WIDTH = 0.3
VIA_PITCH = 0.41
VIA_END = 0.05
POLY_BAR = (-0.56, -0.18)     # gate strap under the switch fingers
GATE_CONTACT_Y = -0.37
ISLAND = (-0.53, -0.22)       # 0.09 um2 of Metal1 at least
DRIVE_BAR = (-0.6, -0.2)      # Metal2 over the gate contacts
DRIVE_WIDTH = 0.3
METAL_GAP = 0.4
DRIVER_GAP = 1.5
INPUT_X = 0.9                 # low_gain contacts on the driver's poly, either side
SUBSTRATE_GAP = 0.6


def fail(message):
    print(f"gain_switch: {message}; no GDS written", file=sys.stderr)
    sys.exit(1)


def on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def check_sizes():
    if SWITCH_FINGERS != int(SWITCH_FINGERS) or SWITCH_FINGERS < 1:
        fail(f"SWITCH_FINGERS = {SWITCH_FINGERS} is not a whole number of at least 1")
    finger = SWITCH_WIDTH / SWITCH_FINGERS
    if finger < 0.15:
        fail(f"switch finger width {finger:g} um (SWITCH_WIDTH / SWITCH_FINGERS) is under the kit's 0.15 um")
    # The PCell leaves a finger off the 10 nm grid without contacts
    if not on_grid(finger, 0.01):
        fail(f"switch finger width {finger:g} um (SWITCH_WIDTH / SWITCH_FINGERS) is not a multiple of 10 nm")
    if SWITCH_FINGERS % 2 or SWITCH_FINGERS < 4:
        fail(f"SWITCH_FINGERS = {SWITCH_FINGERS} does not split into two mirrored units of 2 fingers or more")
    for name, value in (("SHUNT_WIDTH", SHUNT_WIDTH), ("SHUNT_LENGTH", SHUNT_LENGTH)):
        if value < 0.5:
            fail(f"{name} = {value:g} um is under the kit's 0.5 um for rppd")
        if not on_grid(value, 0.01):
            fail(f"{name} = {value:g} um is not a multiple of 10 nm")


def size(value):
    return f"{value:g}u"


def boxes(cell, layer):
    index = cell.layout().layer(*layer)
    found = []
    for item in cell.begin_shapes_rec(index):
        shape = item.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            found.append(shape.bbox().transformed(item.trans()).to_dtype(cell.layout().dbu))
    return found


def columns(cell, layer, height=None):
    """Distinct x centres of a device's vertical strips on one layer."""
    centres = set()
    for found in boxes(cell, layer):
        if height is None or abs(found.height() - height) < 1e-6:
            centres.add(round(found.center().x, 3))
    return sorted(centres)


def place(top, cell, trans):
    top.insert(db.CellInstArray(cell.cell_index(), trans))


def moved(found, trans):
    return found.transformed(db.DCplxTrans(trans.to_dtype(0.001)))


def mirrored(trans):
    return db.Trans(db.Trans.M90) * trans


def pair(cell, layer, x1, y1, x2, y2):
    """A box left of the centre line and its mirror image."""
    box(cell, layer, x1, y1, x2, y2)
    box(cell, layer, -x2, y1, -x1, y2)


def cut_pair(cell, layer, x, y):
    kit.cut(cell, layer, x, y)
    kit.cut(cell, layer, -x, y)


def cut_pairs(cell, layer, x1, y1, x2, y2):
    """As many cuts as fit in a box left of the centre line, and their mirror image."""
    kit.cuts(cell, layer, x1, y1, x2, y2)
    kit.cuts(cell, layer, -x2, y1, -x1, y2)


def via_column(cell, x, y1, y2):
    """Via1 squares up a strip between y1 and y2, each with its Metal1 end margin, and at -x."""
    span = y2 - y1 - 2 * VIA_END
    count = int((span - kit.VIA_SIZE) / VIA_PITCH + 1e-9) + 1
    if span < kit.VIA_SIZE:
        raise kit.LayoutError(f"no room for a via between y = {y1:g} and {y2:g} um")
    first = y1 + VIA_END + (span - (count - 1) * VIA_PITCH) / 2
    for index in range(count):
        cut_pair(cell, kit.VIA1, x, first + index * VIA_PITCH)


def draw():
    layout, top = kit.new_layout("gain_switch")

    # SWITCH UNITS
    # The left unit's even strips and the right unit's odd strips are half_p
    finger = SWITCH_WIDTH / SWITCH_FINGERS
    unit_fingers = SWITCH_FINGERS // 2
    unit = kit.device(layout, "pmos", w=size(SWITCH_WIDTH / 2), l=size(LENGTH), ng=unit_fingers)
    active = unit.dbbox_per_layer(layout.layer(*kit.ACTIV))
    left_edge = -UNIT_GAP / 2 - active.width()
    left_unit = db.Trans(um(left_edge - active.left), 0)
    place(top, unit, left_unit)
    place(top, unit, mirrored(left_unit))
    strips = [round(x + left_edge - active.left, 3) for x in columns(unit, kit.METAL1, finger)]
    gates = columns(unit, kit.GATPOLY)
    if len(strips) != unit_fingers + 1 or len(gates) != unit_fingers:
        fail(f"the pmos PCell drew {len(strips)} strips and {len(gates)} gates for {unit_fingers} fingers")
    up, down = strips[::2], strips[1::2]

    # gate strap under the fingers, contacted under the strips that rise
    box(top, kit.GATPOLY, strips[0] - 0.15, POLY_BAR[0], -strips[0] + 0.15, POLY_BAR[1])
    for x in up:
        cut_pair(top, kit.CONT, x, GATE_CONTACT_Y)
        cut_pair(top, kit.VIA1, x, GATE_CONTACT_Y)
        pair(top, kit.METAL1, x - ISLAND_WIDTH / 2, ISLAND[0], x + ISLAND_WIDTH / 2, ISLAND[1])
    box(top, kit.METAL2, strips[0] - 0.15, DRIVE_BAR[0], -strips[0] + 0.15, DRIVE_BAR[1])

    # upper buses over the rising strips, lower buses under the drive bar
    upper = (finger + 0.3, finger + 0.3 + BUS_HEIGHT)
    lower = (DRIVE_BAR[0] - METAL_GAP - BUS_HEIGHT, DRIVE_BAR[0] - METAL_GAP)
    for x in strips:
        if x in up:
            pair(top, kit.METAL1, x - STRIP_WIDTH / 2, finger, x + STRIP_WIDTH / 2, upper[1] - 0.1)
            bus = upper
        else:
            pair(top, kit.METAL1, x - STRIP_WIDTH / 2, lower[0] + 0.1, x + STRIP_WIDTH / 2, 0)
            bus = lower
        pair(top, kit.METAL1, x - PAD_WIDTH / 2, bus[0] + 0.1, x + PAD_WIDTH / 2, bus[1] - 0.1)
        via_column(top, x, bus[0] + 0.1, bus[1] - 0.1)

    # SHUNT HALVES
    shunt = kit.device(layout, "rppd", w=size(SHUNT_WIDTH), l=size(SHUNT_LENGTH))
    turned = db.Trans(1, False, 0, 0)
    outline = moved(shunt.dbbox(), turned)
    middle = (lower[0] + upper[1]) / 2
    shift = db.Trans(um(left_edge - NWELL_MARGIN - SHUNT_CLEARANCE - outline.right), um(middle - outline.center().y))
    left = shift * turned
    place(top, shunt, left)
    place(top, shunt, mirrored(left))
    bars = sorted((moved(found, left) for found in boxes(shunt, kit.METAL1)), key=lambda found: found.left)
    outer, inner = bars[0], bars[-1]

    # each half joins its upper bus through a Metal2 plate on its inner contact
    pair(top, kit.METAL2, inner.left, min(inner.bottom, upper[0]), inner.right, max(inner.top, upper[1]))
    via_column(top, inner.center().x, inner.bottom, inner.top)

    # BUSES
    # Half of each net's current crosses to the far unit, so every bus is Metal2 and Metal3 in parallel
    upper_end = up[-1] + 0.25
    link = (-LINK_X - LINK_WIDTH / 2, -LINK_X + LINK_WIDTH / 2)
    for layer in (kit.METAL2, kit.METAL3, kit.METAL4):
        pair(top, layer, inner.left, upper[0], upper_end, upper[1])
        pair(top, layer, down[0] - 0.25, lower[0], link[1], lower[1])
    for via in (kit.VIA2, kit.VIA3):
        cut_pairs(top, via, inner.right, upper[0], upper_end, upper[1])
        cut_pairs(top, via, down[0] - 0.25, lower[0], link[1], lower[1])

    # HALF LINKS
    # Each lower bus rises on Metal3 and Metal4 beside the centre line to the other unit's upper
    # bus. The two links must cross once: half_n crosses low on Metal2 and Metal4, half_p high
    # on Metal3 and Metal4, so half_p's Metal4 stops short of the low crossing. The lower buses'
    # cuts end where the links' own begin.
    low = (upper[0], upper[0] + CROSSING_HEIGHT)
    high = (upper[1] - CROSSING_HEIGHT, upper[1])
    rise = lower[1] + LINK_CUT_GAP
    box(top, kit.METAL3, link[0], lower[0], link[1], upper[0])
    box(top, kit.METAL4, link[0], lower[0], link[1], low[1])
    kit.cuts(top, kit.VIA3, link[0], rise, link[1], upper[0])
    box(top, kit.METAL2, link[0], PLATE_BOTTOM, link[1], low[1])
    kit.cuts(top, kit.VIA2, link[0], PLATE_BOTTOM, link[1], upper[0])
    for layer in (kit.METAL2, kit.METAL4):
        box(top, layer, link[0], low[0], -upper_end, low[1])
    box(top, kit.METAL3, -link[1], lower[0], -link[0], high[1])
    box(top, kit.METAL4, -link[1], lower[0], -link[0], low[0] - LINK_SPACE)
    kit.cuts(top, kit.VIA3, -link[1], rise, -link[0], low[0] - LINK_SPACE)
    for layer in (kit.METAL3, kit.METAL4):
        box(top, layer, upper_end, high[0], -link[0], high[1])
    kit.cuts(top, kit.VIA3, -link[1], high[0], -link[0], high[1])

    # NWELL TIE
    span = -2 * left_edge
    tap_y = lower[0] + 0.1 - METAL_GAP - TAP_WIDTH
    tap = kit.device(layout, "ntap1", w=size(TAP_WIDTH), l=size(span))
    place(top, tap, db.Trans(1, False, um(-left_edge), um(tap_y)))

    # GATE DRIVER
    driver_p = kit.device(layout, "pmos", w=size(DRIVER_P_WIDTH), l=size(LENGTH), ng=DRIVER_FINGERS)
    driver_n = kit.device(layout, "nmos", w=size(DRIVER_N_WIDTH), l=size(LENGTH), ng=DRIVER_FINGERS)
    p_finger = DRIVER_P_WIDTH / DRIVER_FINGERS
    n_finger = DRIVER_N_WIDTH / DRIVER_FINGERS
    source_p, drain_p, _ = columns(driver_p, kit.METAL1, p_finger)
    source_n, drain_n, _ = columns(driver_n, kit.METAL1, n_finger)
    gate_x = columns(driver_p, kit.GATPOLY)[0] - drain_p
    # pSD of the driver reaches 0.3 past its active and must clear the tie's N+ active
    driver_p_y = tap_y - 0.3 - 0.31 - p_finger
    driver_n_y = driver_p_y - DRIVER_GAP - n_finger
    middle_y = driver_p_y - DRIVER_GAP / 2
    place(top, driver_p, db.Trans(um(-drain_p), um(driver_p_y)))
    place(top, driver_n, db.Trans(um(-drain_n), um(driver_n_y)))
    box(top, kit.NWELL, left_edge - NWELL_MARGIN, driver_p_y - NWELL_MARGIN, -left_edge + NWELL_MARGIN,
        finger + NWELL_MARGIN)

    # joined gates and the low_gain contacts
    pair(top, kit.GATPOLY, gate_x - LENGTH / 2, driver_n_y + n_finger, gate_x + LENGTH / 2, driver_p_y)
    box(top, kit.GATPOLY, -INPUT_X - 0.15, middle_y - 0.15, INPUT_X + 0.15, middle_y + 0.15)
    cut_pair(top, kit.CONT, -INPUT_X, middle_y)
    pair(top, kit.METAL1, -INPUT_X - 0.15, middle_y - 0.15, -INPUT_X + 0.15, middle_y + 0.15)

    # joined drains on the centre line, up on Metal2 to the drive bar
    box(top, kit.METAL1, -STRIP_WIDTH / 2, driver_n_y + n_finger, STRIP_WIDTH / 2, driver_p_y)
    drive_y = driver_p_y - 0.3
    box(top, kit.METAL1, -PAD_WIDTH / 2, drive_y - PAD_WIDTH / 2, PAD_WIDTH / 2, drive_y + PAD_WIDTH / 2)
    kit.cut(top, kit.VIA1, 0, drive_y)
    box(top, kit.METAL2, -DRIVE_WIDTH / 2, drive_y - 0.15, DRIVE_WIDTH / 2, DRIVE_BAR[1])

    # sources to the taps
    source = source_p - drain_p
    pair(top, kit.METAL1, source - STRIP_WIDTH / 2, driver_p_y + p_finger, source + STRIP_WIDTH / 2, tap_y + 0.5)
    substrate_y = driver_n_y - SUBSTRATE_GAP - TAP_WIDTH
    source = source_n - drain_n
    pair(top, kit.METAL1, source - STRIP_WIDTH / 2, substrate_y + 0.5, source + STRIP_WIDTH / 2, driver_n_y)

    # SUBSTRATE TIE
    substrate = kit.device(layout, "ptap1", w=size(TAP_WIDTH), l=size(span))
    place(top, substrate, db.Trans(1, False, um(-left_edge), um(substrate_y)))

    # PORTS AND PROBED NETS
    label(top, kit.METAL1_TEXT, "out_p", outer.center().x, outer.center().y)
    label(top, kit.METAL1_TEXT, "out_n", -outer.center().x, outer.center().y)
    label(top, kit.METAL1_TEXT, "low_gain", -INPUT_X, middle_y)
    label(top, kit.METAL1_TEXT, "vdd", left_edge / 2, tap_y + TAP_WIDTH / 2)
    label(top, kit.METAL1_TEXT, "vss", left_edge / 2, substrate_y + TAP_WIDTH / 2)
    label(top, kit.METAL1_TEXT, "drive", 0, drive_y)
    label(top, kit.METAL2_TEXT, "half_p", left_edge / 2, sum(upper) / 2)
    label(top, kit.METAL2_TEXT, "half_n", -left_edge / 2, sum(upper) / 2)
    return layout, top


def main():
    check_sizes()
    try:
        layout, top = draw()
    except kit.LayoutError as error:
        fail(str(error))
    target = kit.write(layout, top, "gain_switch")
    outline = top.dbbox()
    print(f"{target}: {outline.width():.2f} x {outline.height():.2f} um")


if __name__ == "__main__":
    main()
