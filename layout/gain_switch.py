import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit
from kit import box, db, label, um

# RETUNABLE SIZES (um)
SHUNT_WIDTH = 7.5
SHUNT_LENGTH = 1.0
SWITCH_WIDTH = 240.0
SWITCH_FINGERS = 120

# FIXED SIZES (um)
LENGTH = 0.13
DRIVER_P_WIDTH = 2.0
DRIVER_N_WIDTH = 1.0
TAP_WIDTH = 1.0         # a narrower ntap1 draws nBuLay under the NBL.a width
BUS_HEIGHT = 1.6
SHUNT_CLEARANCE = 2.0   # switch NWell to the resistor implant

# PLACEMENT (um)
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
METAL_GAP = 0.4
DRIVER_GAP = 1.5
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


def via_column(cell, x, y1, y2):
    """Via1 squares up a strip between y1 and y2, each with its Metal1 end margin."""
    span = y2 - y1 - 2 * VIA_END
    count = int((span - kit.VIA_SIZE) / VIA_PITCH + 1e-9) + 1
    if span < kit.VIA_SIZE:
        raise kit.LayoutError(f"no room for a via between y = {y1:g} and {y2:g} um")
    first = y1 + VIA_END + (span - (count - 1) * VIA_PITCH) / 2
    for index in range(count):
        kit.cut(cell, kit.VIA1, x, first + index * VIA_PITCH)


def draw():
    layout, top = kit.new_layout("gain_switch")

    # SWITCH
    finger = SWITCH_WIDTH / SWITCH_FINGERS
    switch = kit.device(layout, "pmos", w=size(SWITCH_WIDTH), l=size(LENGTH), ng=SWITCH_FINGERS)
    place(top, switch, db.Trans())
    active = switch.dbbox_per_layer(layout.layer(*kit.ACTIV))
    width = active.width()
    centre = width / 2
    strips = columns(switch, kit.METAL1, finger)
    gates = columns(switch, kit.GATPOLY)
    if len(strips) != SWITCH_FINGERS + 1 or len(gates) != SWITCH_FINGERS:
        fail(f"the pmos PCell drew {len(strips)} strips and {len(gates)} gates for {SWITCH_FINGERS} fingers")

    # gate strap under the fingers, contacted between the drain strips
    box(top, kit.GATPOLY, strips[0] - 0.15, POLY_BAR[0], strips[-1] + 0.15, POLY_BAR[1])
    for x in strips[::2]:
        kit.cut(top, kit.CONT, x, GATE_CONTACT_Y)
        kit.cut(top, kit.VIA1, x, GATE_CONTACT_Y)
        box(top, kit.METAL1, x - ISLAND_WIDTH / 2, ISLAND[0], x + ISLAND_WIDTH / 2, ISLAND[1])
    box(top, kit.METAL2, strips[0] - 0.15, DRIVE_BAR[0], strips[-1] + 0.15, DRIVE_BAR[1])

    # half_p bus above the fingers, half_n bus below the drive bar
    bus_p = (finger + 0.3, finger + 0.3 + BUS_HEIGHT)
    bus_n = (DRIVE_BAR[0] - METAL_GAP - BUS_HEIGHT, DRIVE_BAR[0] - METAL_GAP)
    for index, x in enumerate(strips):
        if index % 2 == 0:
            box(top, kit.METAL1, x - STRIP_WIDTH / 2, finger, x + STRIP_WIDTH / 2, bus_p[1] - 0.1)
            bus = bus_p
        else:
            box(top, kit.METAL1, x - STRIP_WIDTH / 2, bus_n[0] + 0.1, x + STRIP_WIDTH / 2, 0)
            bus = bus_n
        box(top, kit.METAL1, x - PAD_WIDTH / 2, bus[0] + 0.1, x + PAD_WIDTH / 2, bus[1] - 0.1)
        via_column(top, x, bus[0] + 0.1, bus[1] - 0.1)

    # SHUNT HALVES
    shunt = kit.device(layout, "rppd", w=size(SHUNT_WIDTH), l=size(SHUNT_LENGTH))
    turned = db.Trans(1, False, 0, 0)
    outline = moved(shunt.dbbox(), turned)
    middle = (bus_n[0] + bus_p[1]) / 2
    shift = db.Trans(um(-NWELL_MARGIN - SHUNT_CLEARANCE - outline.right), um(middle - outline.center().y))
    left = shift * turned
    right = db.Trans(2, True, um(2 * centre), 0) * left
    place(top, shunt, left)
    place(top, shunt, right)
    bars_left = sorted((moved(found, left) for found in boxes(shunt, kit.METAL1)), key=lambda found: found.left)
    bars_right = sorted((moved(found, right) for found in boxes(shunt, kit.METAL1)), key=lambda found: found.left)
    outer_p, inner_p = bars_left[0], bars_left[-1]
    inner_n, outer_n = bars_right[0], bars_right[-1]

    # each half joins its bus through a Metal2 plate on its inner contact
    for bar, bus in ((inner_p, bus_p), (inner_n, bus_n)):
        box(top, kit.METAL2, bar.left, min(bar.bottom, bus[0]), bar.right, max(bar.top, bus[1]))
        via_column(top, bar.center().x, bar.bottom, bar.top)
    box(top, kit.METAL2, inner_p.left, bus_p[0], strips[-1 if SWITCH_FINGERS % 2 == 0 else -2] + 0.25, bus_p[1])
    box(top, kit.METAL2, strips[1] - 0.25, bus_n[0], inner_n.right, bus_n[1])

    # NWELL TIE
    tap_y = bus_n[0] + 0.1 - METAL_GAP - TAP_WIDTH
    tap = kit.device(layout, "ntap1", w=size(TAP_WIDTH), l=size(width))
    place(top, tap, db.Trans(1, False, um(width), um(tap_y)))

    # GATE DRIVER
    driver_p = kit.device(layout, "pmos", w=size(DRIVER_P_WIDTH), l=size(LENGTH), ng=1)
    driver_n = kit.device(layout, "nmos", w=size(DRIVER_N_WIDTH), l=size(LENGTH), ng=1)
    gate_x = columns(driver_p, kit.GATPOLY)[0]
    source_x, drain_x = columns(driver_p, kit.METAL1, DRIVER_P_WIDTH)
    x0 = centre - gate_x
    # pSD of the driver reaches 0.3 past its active and must clear the tie's N+ active
    driver_p_y = tap_y - 0.3 - 0.31 - DRIVER_P_WIDTH
    driver_n_y = driver_p_y - DRIVER_GAP - DRIVER_N_WIDTH
    middle_y = driver_p_y - DRIVER_GAP / 2
    place(top, driver_p, db.Trans(um(x0), um(driver_p_y)))
    place(top, driver_n, db.Trans(um(x0), um(driver_n_y)))
    box(top, kit.NWELL, -NWELL_MARGIN, driver_p_y - NWELL_MARGIN, width + NWELL_MARGIN, finger + NWELL_MARGIN)

    # joined gates and the low_gain contact
    box(top, kit.GATPOLY, x0 + gate_x - LENGTH / 2, driver_n_y + DRIVER_N_WIDTH, x0 + gate_x + LENGTH / 2, driver_p_y)
    contact_x = x0 + gate_x - LENGTH / 2 - 0.435
    box(top, kit.GATPOLY, contact_x - 0.15, middle_y - 0.15, x0 + gate_x + LENGTH / 2, middle_y + 0.15)
    kit.cut(top, kit.CONT, contact_x, middle_y)
    box(top, kit.METAL1, contact_x - 1.3, middle_y - 0.13, contact_x + 0.13, middle_y + 0.13)

    # joined drains, up on Metal2 and over the half_n bus on Metal3
    drain = x0 + drain_x
    box(top, kit.METAL1, drain - STRIP_WIDTH / 2, driver_n_y + DRIVER_N_WIDTH, drain + STRIP_WIDTH / 2, driver_p_y)
    box(top, kit.METAL1, drain - PAD_WIDTH / 2, middle_y - PAD_WIDTH / 2, drain + PAD_WIDTH / 2, middle_y + PAD_WIDTH / 2)
    kit.cut(top, kit.VIA1, drain, middle_y)
    jump_y = bus_n[0] - METAL_GAP - 0.15
    box(top, kit.METAL2, drain - 0.15, middle_y - 0.15, drain + 0.15, jump_y + 0.15)
    kit.cut(top, kit.VIA2, drain, jump_y)
    kit.cut(top, kit.VIA2, drain, sum(DRIVE_BAR) / 2)
    box(top, kit.METAL3, drain - 0.15, jump_y - 0.15, drain + 0.15, sum(DRIVE_BAR) / 2 + 0.15)

    # sources to the taps
    source = x0 + source_x
    box(top, kit.METAL1, source - STRIP_WIDTH / 2, driver_p_y + DRIVER_P_WIDTH, source + STRIP_WIDTH / 2, tap_y + 0.5)
    substrate_y = driver_n_y - SUBSTRATE_GAP - TAP_WIDTH
    box(top, kit.METAL1, source - STRIP_WIDTH / 2, substrate_y + 0.5, source + STRIP_WIDTH / 2, driver_n_y)

    # SUBSTRATE TIE
    substrate = kit.device(layout, "ptap1", w=size(TAP_WIDTH), l=size(width))
    place(top, substrate, db.Trans(1, False, um(width), um(substrate_y)))

    # PORTS AND PROBED NETS
    label(top, kit.METAL1_TEXT, "out_p", outer_p.center().x, outer_p.center().y)
    label(top, kit.METAL1_TEXT, "out_n", outer_n.center().x, outer_n.center().y)
    label(top, kit.METAL1_TEXT, "low_gain", contact_x - 1.0, middle_y)
    label(top, kit.METAL1_TEXT, "vdd", width / 4, tap_y + TAP_WIDTH / 2)
    label(top, kit.METAL1_TEXT, "vss", width / 4, substrate_y + TAP_WIDTH / 2)
    label(top, kit.METAL1_TEXT, "drive", drain, middle_y)
    label(top, kit.METAL2_TEXT, "half_p", centre, sum(bus_p) / 2)
    label(top, kit.METAL2_TEXT, "half_n", centre, sum(bus_n) / 2)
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
