import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import db, LayoutError  # noqa: E402

# RETUNABLE SIZES
CEX_SIDE = 9.5        # um, side of each cap_cmim
FINGER_WIDTH = 2.0    # um
FINGER_COUNT = 150    # fingers of every input and cascode device
UNITS_PER_SIDE = 6    # equal units of each device, half of them in each row

LENGTH = 0.13
DUMMY_FINGERS = 2

# STRAP GEOMETRY (um)
BUS_WIDTH = 1.0
BUS_SPACE = 0.4
WIDTHS = {"gate": 2.0, "source": 2.0, "out": 2.0, "drain": 0.5}   # buses and joins
DOUBLED = ("gate", "source", "out", "cascode")   # buses copied on Metal4
UNIT_SPACE = 1.0      # between units, and between the end unit and its dummy
STUB_WIDTH = 1.0      # on Metal3
STUB_SPACE = 0.4
COLUMN_WIDTH = 1.0    # joins between the two halves, outside the array
COLUMN_SPACE = 0.6
RING_WIDTH = 0.78
RING_GAP = 0.6

SWAP = {"p": "n", "n": "p"}

# CHANNELS, listed outwards from the units they serve
# A pair of buses takes the places x and y: x holds the p side in the upper half and the n side
# in the lower half. The vss shields and the cascode bus keep the two sides' buses apart.
INPUT_CHANNEL = ["source x", "gate x", "shield", "gate y", "source y"]
DRAIN_CHANNEL = ["drain x", "shield", "drain y"]
CASCODE_CHANNEL = ["out x", "cascode", "out y"]


def check_sizes():
    if UNITS_PER_SIDE < 2 or UNITS_PER_SIDE % 2:
        raise LayoutError(f"UNITS_PER_SIDE = {UNITS_PER_SIDE}: needs an even count of 2 or more, half in each row")
    if FINGER_COUNT % UNITS_PER_SIDE:
        raise LayoutError(f"FINGER_COUNT = {FINGER_COUNT} does not split into {UNITS_PER_SIDE} equal units")
    if FINGER_COUNT // UNITS_PER_SIDE < 11:
        raise LayoutError(f"{FINGER_COUNT // UNITS_PER_SIDE} fingers a unit: at least 11 are needed for the stubs")
    if not 1.2 <= FINGER_WIDTH <= 10 or abs(FINGER_WIDTH * 100 - round(FINGER_WIDTH * 100)) > 1e-6:
        raise LayoutError(f"FINGER_WIDTH = {FINGER_WIDTH} um: a multiple of 10 nm from 1.2 to 10 um is drawn")
    if not 1.14 <= CEX_SIDE <= 40 or abs(CEX_SIDE * 100 - round(CEX_SIDE * 100)) > 1e-6:
        raise LayoutError(f"CEX_SIDE = {CEX_SIDE} um: a multiple of 10 nm from 1.14 to 40 um is drawn")


def row_pattern(units):
    """Sides of one row: the right half mirrors the left half with the sides swapped."""
    left = ["p" if index % 4 in (0, 3) else "n" for index in range(units // 2)]
    return left + [SWAP[side] for side in reversed(left)]


class Pen:
    """Draws in a frame of its own, placed into the top cell by a transformation."""

    def __init__(self, cell, trans=None):
        self.cell = cell
        self.trans = trans or db.DTrans()

    def moved(self, trans):
        return Pen(self.cell, self.trans * trans)

    def frame(self, x1, y1, x2, y2):
        return db.DBox(x1, y1, x2, y2).transformed(self.trans)

    def box(self, layer, x1, y1, x2, y2):
        area = self.frame(x1, y1, x2, y2)
        kit.box(self.cell, layer, area.left, area.bottom, area.right, area.top)

    def cuts(self, layer, x1, y1, x2, y2):
        area = self.frame(x1, y1, x2, y2)
        return kit.cuts(self.cell, layer, area.left, area.bottom, area.right, area.top)

    def label(self, layer, text, x, y):
        point = self.trans * db.DPoint(x, y)
        kit.label(self.cell, layer, text, point.x, point.y)

    def place(self, child, x=0.0, y=0.0):
        self.cell.insert(db.DCellInstArray(child.cell_index(), self.trans * db.DTrans(x, y)))


def device_geometry(cell, fingers):
    """Centres of the source and drain strips and of the gate fingers, and the width."""
    layout = cell.layout()

    def centres(layer):
        region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
        return sorted(polygon.bbox().center().x * layout.dbu for polygon in region.each())

    strips, gates = centres(kit.METAL1), centres(kit.GATPOLY)
    active = db.Region(cell.begin_shapes_rec(layout.layer(*kit.ACTIV))).bbox().to_dtype(layout.dbu)
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise LayoutError(f"the nmos PCell drew {len(strips)} strips and {len(gates)} gates for {fingers} fingers")
    if abs(active.bottom) > 1e-6 or abs(active.top - FINGER_WIDTH) > 1e-6:
        raise LayoutError(f"the nmos PCell active is {active}, not {FINGER_WIDTH} um high from 0")
    return strips, gates, active.width()


# UNIT FRAME
# Gate strap below the active, the strip bar next to it (near) and the other (far) above it.
# Buses of the gate-side channel are counted downwards from the gate strap.
POLY_STRAP = (-0.50, -0.18)
GATE_CONTACTS = (-0.43, -0.27)
GATE_METAL1 = (-0.53, -0.22)
GATE_METAL2 = (-0.92, -0.22)  # tall enough for two rows of Via2 under each gate stub


def near_bar():
    return 0.10, FINGER_WIDTH / 2 - 0.20


def far_bar():
    return FINGER_WIDTH / 2 + 0.20, FINGER_WIDTH - 0.10


def width_of(name):
    return WIDTHS.get(name.split()[0], BUS_WIDTH)


def gate_side_bus(channel, index):
    top = GATE_METAL2[0] - BUS_SPACE - sum(width_of(name) + BUS_SPACE for name in channel[:index])
    return top - width_of(channel[index]), top


def far_side_bus(index):
    bottom = far_bar()[1] + BUS_SPACE + sum(width_of(name) + BUS_SPACE for name in DRAIN_CHANNEL[:index])
    return bottom, bottom + width_of(DRAIN_CHANNEL[index])


def own_bus(channel, kind, place):
    return channel.index(f"{kind} {place}") if f"{kind} {place}" in channel else channel.index(kind)


def gate_strap(pen, gates):
    pen.box(kit.GATPOLY, gates[0] - 0.15, POLY_STRAP[0], gates[-1] + 0.15, POLY_STRAP[1])
    for x in gates:
        pen.box(kit.CONT, x - 0.08, GATE_CONTACTS[0], x + 0.08, GATE_CONTACTS[1])
    pen.box(kit.METAL1, gates[0] - 0.15, GATE_METAL1[0], gates[-1] + 0.15, GATE_METAL1[1])


def stub_centres(width):
    """Centres of the strip stubs, and of the gate stubs that fit between them."""
    count = max(2, round(width / 4.5))
    pitch = width / count
    centres = [kit.snap(pitch * (index + 0.5)) for index in range(count)]
    fit = int((pitch - STUB_WIDTH - STUB_SPACE) // (STUB_WIDTH + STUB_SPACE))
    if fit < 1:
        raise LayoutError(f"a unit {width:.2f} um wide has no room for a gate stub")
    gate_centres = [kit.snap(a + (b - a) * (index + 1) / (fit + 1))
                    for a, b in zip(centres, centres[1:]) for index in range(fit)]
    return centres, gate_centres


def via2(pen, x, half, span):
    pen.cuts(kit.VIA2, x - half, span[0], x + half, span[1])


def tap(pen, x, half, channel, kind, place):
    """A stub onto its own bus, and onto the bus's copy on Metal4."""
    span = gate_side_bus(channel, own_bus(channel, kind, place))
    via2(pen, x, half, span)
    if kind in DOUBLED:
        pen.cuts(kit.VIA3, x - half, span[0], x + half, span[1])


def draw_unit(pen, device, geometry, channel, near_kind, gate_kind, place, drain_via):
    """One unit with its straps and stubs, tapping the buses of its own place (x or y)."""
    strips, gates, width = geometry
    pen.place(device)
    gate_strap(pen, gates)

    # gate strap to Metal2 between fingers
    pen.box(kit.METAL2, gates[0] - 0.15, GATE_METAL2[0], gates[-1] + 0.15, GATE_METAL2[1])
    for x in strips[1:-1]:
        pen.cuts(kit.VIA1, x - 0.145, GATE_METAL1[0], x + 0.145, GATE_METAL1[1])

    # strips to their bars
    for bar, chosen in ((near_bar(), strips[0::2]), (far_bar(), strips[1::2])):
        pen.box(kit.METAL2, 0, bar[0], width, bar[1])
        for x in chosen:
            pen.box(kit.METAL1, x - 0.145, bar[0], x + 0.145, bar[1])
            pen.cuts(kit.VIA1, x - 0.145, bar[0], x + 0.145, bar[1])

    # Stubs end on their own bus. A side's units take place x in one half and y in the other,
    # so both sides get the same stubs.
    centres, gate_centres = stub_centres(width)
    half = STUB_WIDTH / 2

    near_bottom = gate_side_bus(channel, own_bus(channel, near_kind, place))[0]
    gate_bottom = gate_side_bus(channel, own_bus(channel, gate_kind, place))[0]
    for x in centres:
        pen.box(kit.METAL3, x - half, near_bottom, x + half, near_bar()[1])
        via2(pen, x, half, near_bar())
        tap(pen, x, half, channel, near_kind, place)
    for x in gate_centres:
        pen.box(kit.METAL3, x - half, gate_bottom, x + half, GATE_METAL2[1])
        via2(pen, x, half, GATE_METAL2)
        tap(pen, x, half, channel, gate_kind, place)

    # far stubs reach across the drain channel to the unit facing this one
    far_top = far_side_bus(len(DRAIN_CHANNEL) - 1)[1]
    for x in centres:
        pen.box(kit.METAL3, x - half, far_bar()[0], x + half, far_top)
        via2(pen, x, half, far_bar())
        if drain_via:
            via2(pen, x, half, far_side_bus(own_bus(DRAIN_CHANNEL, "drain", place)))


def draw_dummy(pen, device, geometry):
    strips, gates, _ = geometry
    pen.place(device)
    gate_strap(pen, gates)
    pen.box(kit.METAL1, strips[0] - 0.08, GATE_METAL1[0], strips[-1] + 0.08, FINGER_WIDTH)


def main():
    check_sizes()
    layout, top = kit.new_layout("input_pair")
    pen = Pen(top)

    fingers = FINGER_COUNT // UNITS_PER_SIDE
    unit = kit.device(layout, "nmos", w=f"{FINGER_WIDTH * fingers:.3f}u", l=f"{LENGTH}u", ng=fingers)
    dummy = kit.device(layout, "nmos", w=f"{FINGER_WIDTH * DUMMY_FINGERS:.3f}u", l=f"{LENGTH}u", ng=DUMMY_FINGERS)
    unit_geometry = device_geometry(unit, fingers)
    dummy_geometry = device_geometry(dummy, DUMMY_FINGERS)
    unit_width, dummy_width = unit_geometry[2], dummy_geometry[2]

    # ROWS
    # Upper half from the centre shield: input channel, input row, drain channel, cascode row,
    # cascode channel. The lower half mirrors it with the sides swapped.
    input_y = BUS_WIDTH / 2 + BUS_SPACE - gate_side_bus(INPUT_CHANNEL, len(INPUT_CHANNEL) - 1)[0]
    cascode_y = input_y + far_side_bus(len(DRAIN_CHANNEL) - 1)[1] + BUS_SPACE + far_bar()[1]
    ring_y = cascode_y - gate_side_bus(CASCODE_CHANNEL, len(CASCODE_CHANNEL) - 1)[0] + RING_GAP

    units = UNITS_PER_SIDE
    pitch = unit_width + UNIT_SPACE
    array_edge = (units * unit_width + (units - 1) * UNIT_SPACE) / 2
    outer_edge = array_edge + UNIT_SPACE + dummy_width
    pattern = row_pattern(units)

    for half, flip in ((+1, db.DTrans.R0), (-1, db.DTrans.M0)):
        sides = pattern if half > 0 else [SWAP[side] for side in pattern]
        half_pen = pen.moved(db.DTrans(flip))
        for column, side in enumerate(sides):
            x = -array_edge + column * pitch
            place = "x" if (side == "p") == (half > 0) else "y"
            if column >= units // 2:
                input_pen = half_pen.moved(db.DTrans(db.DTrans.M90, x + unit_width, input_y))
                cascode_pen = half_pen.moved(db.DTrans(db.DTrans.R180, x + unit_width, cascode_y))
            else:
                input_pen = half_pen.moved(db.DTrans(db.DTrans.R0, x, input_y))
                cascode_pen = half_pen.moved(db.DTrans(db.DTrans.M0, x, cascode_y))
            draw_unit(input_pen, unit, unit_geometry, INPUT_CHANNEL, "source", "gate", place, True)
            draw_unit(cascode_pen, unit, unit_geometry, CASCODE_CHANNEL, "out", "cascode", place, False)
        for x, code, cascode_code in ((-outer_edge, db.DTrans.R0, db.DTrans.M0),
                                      (outer_edge, db.DTrans.M90, db.DTrans.R180)):
            draw_dummy(half_pen.moved(db.DTrans(code, x, input_y)), dummy, dummy_geometry)
            draw_dummy(half_pen.moved(db.DTrans(cascode_code, x, cascode_y)), dummy, dummy_geometry)

    # PERIPHERY
    # Columns outside the dummies join each side's buses of the two halves; the p side's
    # periphery is on the left, and the n side's is the same turned by 180 degrees.
    widths = {kind: max(WIDTHS.get(kind, 0), COLUMN_WIDTH) for kind in ("drain", "out", "cascode", "gate", "source")}
    columns = {}
    distance = UNIT_SPACE
    for kind in ("drain", "out", "cascode", "gate"):
        columns[kind] = distance
        distance += widths[kind] + COLUMN_SPACE
    mim_x = distance + 0.6
    columns["source"] = mim_x + 0.2
    ring_x = mim_x + CEX_SIDE + 0.6 + 1.0
    inner_x = outer_edge + ring_x
    ring_outer_x = inner_x + RING_WIDTH
    ring_outer_y = ring_y + RING_WIDTH

    def shifted(span, y, sign=+1):
        return tuple(sorted((y + sign * span[0], y + sign * span[1])))

    def lower(span):
        return -span[1], -span[0]

    # BUSES in upper-half coordinates
    buses = {}
    for index, name in enumerate(INPUT_CHANNEL):
        buses[("input", name)] = shifted(gate_side_bus(INPUT_CHANNEL, index), input_y)
    for index, name in enumerate(DRAIN_CHANNEL):
        buses[("drain", name)] = shifted(far_side_bus(index), input_y)
    for index, name in enumerate(CASCODE_CHANNEL):
        buses[("cascode", name)] = shifted(gate_side_bus(CASCODE_CHANNEL, index), cascode_y, -1)

    shields = [(-BUS_WIDTH / 2, BUS_WIDTH / 2)]
    for (channel, name), span in buses.items():
        kind, _, place = name.partition(" ")
        for half in (+1, -1):
            y1, y2 = span if half > 0 else lower(span)
            if kind == "shield":
                shields.append((y1, y2))
                continue
            end = outer_edge + columns[kind] + widths[kind]
            if kind == "cascode":
                x1, x2 = -end, end
            elif (place == "x") == (half > 0):
                x1, x2 = -end, array_edge
            else:
                x1, x2 = -array_edge, end
            pen.box(kit.METAL2, x1, y1, x2, y2)
            if kind in DOUBLED:
                pen.box(kit.METAL4, x1, y1, x2, y2)
    # Shields reach the ring on Metal2; their Metal4 copies end over the dummies, clear of the joins
    for y1, y2 in shields:
        pen.box(kit.METAL2, -ring_outer_x, y1, ring_outer_x, y2)
        pen.box(kit.METAL4, -outer_edge, y1, outer_edge, y2)
        for sign in (+1, -1):
            pen.cuts(kit.VIA1, sign * inner_x, y1, sign * ring_outer_x, y2)
            x1, x2 = sorted((sign * (array_edge + 0.2), sign * outer_edge))
            pen.box(kit.METAL3, x1, y1, x2, y2)
            pen.cuts(kit.VIA2, x1, y1, x2, y2)
            pen.cuts(kit.VIA3, x1, y1, x2, y2)

    channel_of = {"drain": "drain", "out": "cascode", "cascode": "cascode", "gate": "input", "source": "input"}
    cex = kit.device(layout, "cmim", w=f"{CEX_SIDE}u", l=f"{CEX_SIDE}u")
    for side, trans in (("p", db.DTrans(db.DTrans.M90, -outer_edge, 0)), ("n", db.DTrans(db.DTrans.M0, outer_edge, 0))):
        side_pen = pen.moved(trans)

        # joins: place x above the centre line, place y below it
        ends = {}
        for kind, channel in channel_of.items():
            if kind == "cascode":
                top_bus, bottom_bus = buses[(channel, kind)], lower(buses[(channel, kind)])
            else:
                top_bus, bottom_bus = buses[(channel, f"{kind} x")], lower(buses[(channel, f"{kind} y")])
            x1, x2 = columns[kind], columns[kind] + widths[kind]
            side_pen.box(kit.METAL3, x1, bottom_bus[0], x2, top_bus[1])
            for y1, y2 in (top_bus, bottom_bus):
                side_pen.cuts(kit.VIA2, x1, y1, x2, y2)
                if kind in DOUBLED and kind != "source":
                    side_pen.cuts(kit.VIA3, x1, y1, x2, y2)
            ends[kind] = (x1, bottom_bus[0], top_bus[1])
            if kind != "drain":
                port = kind if kind == "cascode" else f"{kind}_{side}"
                side_pen.label(kit.METAL2_TEXT, port, (x1 + x2) / 2, sum(top_bus) / 2)

        # Cex centred on the gate join, its bottom plate stacked onto the source join
        x1, y1, y2 = ends["gate"]
        centre = (y1 + y2) / 2
        side_pen.place(cex, mim_x, centre - CEX_SIDE / 2)
        plate = (centre - CEX_SIDE / 2 - 0.6, centre + CEX_SIDE / 2 + 0.6)
        sx, sy1, sy2 = ends["source"]
        stack = (sx, max(sy1, plate[0]), sx + widths["source"], min(sy2, plate[1]))
        side_pen.box(kit.METAL4, *stack)
        side_pen.cuts(kit.VIA3, *stack)
        side_pen.cuts(kit.VIA4, *stack)

        # gate join up to the top plate through an island of Metal5, clear of the source bus on Metal4
        x2 = x1 + widths["gate"]
        island = (x1, centre - 0.5, x2, centre + 0.5)
        for y1, y2 in (buses[("input", "source x")], lower(buses[("input", "source y")])):
            if island[1] < y2 + BUS_SPACE and island[3] > y1 - BUS_SPACE:
                raise LayoutError(f"the Cex gate island at {centre:.2f} um meets a bus on Metal4")
        for layer in (kit.METAL4, kit.METAL5):
            side_pen.box(layer, *island)
        side_pen.cuts(kit.VIA3, *island)
        side_pen.cuts(kit.VIA4, *island)
        side_pen.cuts(kit.TOPVIA1, x1 - 0.42, centre - 0.63, x2 + 0.42, centre + 0.63)
        side_pen.box(kit.TOPMETAL1, x1 - 0.42, centre - 1.0, mim_x + 1.5, centre + 1.0)

        # dummies to the ring
        for y1, y2 in ((input_y + GATE_METAL1[0], input_y + FINGER_WIDTH),
                       (cascode_y - FINGER_WIDTH, cascode_y - GATE_METAL1[0])):
            for a, b in ((y1, y2), (-y2, -y1)):
                side_pen.box(kit.METAL1, -dummy_width / 2, a, ring_x + RING_WIDTH / 2, b)

    # RING
    vertical = kit.device(layout, "ptap1", w=f"{RING_WIDTH}u", l=f"{2 * ring_outer_y:.3f}u")
    horizontal = kit.device(layout, "ptap1", w=f"{RING_WIDTH}u", l=f"{2 * inner_x:.3f}u")
    pen.place(vertical, -ring_outer_x, -ring_outer_y)
    pen.place(vertical, inner_x, -ring_outer_y)
    pen.moved(db.DTrans(db.DTrans.R90, inner_x, 0)).place(horizontal, ring_y, 0)
    pen.moved(db.DTrans(db.DTrans.R90, inner_x, 0)).place(horizontal, -ring_outer_y, 0)
    for sign in (+1, -1):
        pen.box(kit.METAL1, sign * inner_x, -ring_outer_y + 0.14, sign * ring_outer_x, ring_outer_y - 0.14)
        pen.box(kit.METAL1, -ring_outer_x + 0.14, sign * ring_y, ring_outer_x - 0.14, sign * ring_outer_y)
    pen.label(kit.METAL1_TEXT, "vss", 0, ring_y + RING_WIDTH / 2)

    return layout, top


if __name__ == "__main__":
    try:
        layout, top = main()
    except LayoutError as error:
        sys.exit(f"input_pair: {error}")
    print(kit.write(layout, top, "input_pair"))
