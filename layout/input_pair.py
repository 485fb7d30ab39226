import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import db, LayoutError  # noqa: E402

# RETUNABLE SIZES
CEX_SIDE = 6.4          # um, side of each cap_cmim
FINGER_WIDTH = 2.0      # um, input and cascode devices alike
INPUT_FINGERS = 150     # a side
CASCODE_FINGERS = 102   # a side
UNITS_PER_SIDE = 6      # equal units of each device, half of them in each row

LENGTH = 0.13
DUMMY_FINGERS = 2

# WIDTHS (um)
# A side's whole drain current (up to 7.5 mA over the corners) flows in the out bus next to its
# port. The bus is TopMetal1 (15 mA/um) for current density, not for capacitance.
FULL_WIDTH = 2.0        # TopMetal1 out bus, above the kit's 1.64 um
STUB_WIDTH = 0.8        # out stubs
LANDING = (1.5, 1.4)    # each stub's Metal3 to Metal5 landing under the bus, for two TopVia1 cuts
TIE_WIDTH = 1.0         # ptap strip on the centre line
SOURCE_LANE = 6.0       # Metal2 to Metal4 source lane of each side in each row
LANE_GAP = 1.5          # near source lane to far source lane
NEAR_GATE = 2.0         # TopMetal1 near gate lane over the input row
NEAR_GATE_DROP = 0.3    # its top edge below the input active's top edge
GATE_INSET = 1.0        # TopMetal1 gate kept this far inside the source metal under it
GATE_TONGUE = 1.5       # Metal5 from a far unit's gate bars over the near source lane
SOURCE_TONGUE = 3.5     # Metal2 from a far unit's source plate to its lane, two a unit
CASCODE_WIDTH = 0.5     # vertical join of the cascode lines
JOIN_WIDTH = 5.0        # source and gate joins of the two rows at a side's own end
CEX_STRAP = 4.0         # gate strap and source tab to the Cex, both centred on y = 0

# PLACEMENT (um)
UNIT_SPACE = 0.5        # active to active along a row, and to the dummies
OUT_GAP = 4.0           # between the out_p and out_n buses
OUT_BAR_GAP = 0.35      # out bar to the cascode active, away from the drain strip ends
BUS_TO_BAR = 1.0        # widest out bus to the out bars
JUMP_COVER = 0.6        # out buses past the centre of a far drain tap's jump
DRAIN_GAP = 0.30        # drain bar to the ends of the input source strips
OUT_STUB_OFFSET = 2.5   # p stubs left of a cascode's centre, n stubs right
CASCODE_JOIN_GAP = 1.0  # dummy to the cascode join
END_GAP = 2.0           # dummy to the gate-source join
TAB = 1.2               # source tab between the join and the Cex bottom plate
PLATE_MARGIN = 0.6      # the cmim PCell's Metal5 beyond its MIM
RING_WIDTH = 0.78
RING_GAP = 0.6
CROSSING_CLEAR = 0.3    # a lane's metal left out beside a tongue that crosses it on the next layer

# UNIT STRAPS: spans above the active's top edge, and the width of the gate contact islands
# The input strap has two rows of gate contacts and two Via1 on each narrow island, which
# starts 0.29 um above the active because it faces the end of a drain strip. The cascode and
# the dummies keep one row.
INPUT_STRAP = {"poly": (0.18, 0.91), "contacts": ((0.34, 0.50), (0.68, 0.84)), "island": (0.29, 0.99),
               "vias": ((0.34, 0.53), (0.75, 0.94)), "bar": (0.28, 1.00), "strap": (1.21, 1.98), "width": 0.21}
CASCODE_STRAP = {"poly": (0.18, 0.48), "contacts": ((0.25, 0.41),), "island": (0.18, 0.54),
                 "vias": ((0.265, 0.455),), "bar": (0.17, 0.56), "strap": (0.72, 1.12), "width": 0.26}
SOURCE_PLATE = (1.24, 1.98)  # Metal2 over the input source bar
# An inner cascode strip carries two fingers' current out of the active. On the PCell's 0.16 um
# Metal1 that read 0.96 of the kit's 1 mA/um at ff_cold with bcs passives (make crossings), so
# the cascode's strips are drawn 0.24 um wide over their whole length (0.27 um between them).
CASCODE_STRIP = 0.24
LANE_START = 2.3             # the near source lane, well clear of the far units' gate bars

SWAP = {"p": "n", "n": "p"}
PATHS = []                   # current-density records, written beside the GDS
JOIN_SIDE = {"p": -1, "n": +1}   # each side's gate and source join the halves at its own end


def check_sizes():
    units = UNITS_PER_SIDE
    if units < 2 or units % 2:
        raise LayoutError(f"UNITS_PER_SIDE = {units}: an even count of 2 or more is drawn, half in each row")
    for name, fingers in (("INPUT_FINGERS", INPUT_FINGERS), ("CASCODE_FINGERS", CASCODE_FINGERS)):
        if fingers % units:
            raise LayoutError(f"{name} = {fingers} does not split into {units} equal units")
        if fingers // units < 5:
            raise LayoutError(f"{name} = {fingers}: {fingers // units} fingers a unit, at least 5 are drawn")
    if CASCODE_FINGERS > INPUT_FINGERS:
        raise LayoutError(f"CASCODE_FINGERS = {CASCODE_FINGERS}: a cascode unit wider than its input unit is not drawn")
    if not 1.0 <= FINGER_WIDTH <= 10 or abs(FINGER_WIDTH * 100 - round(FINGER_WIDTH * 100)) > 1e-6:
        raise LayoutError(f"FINGER_WIDTH = {FINGER_WIDTH} um: a multiple of 10 nm from 1 to 10 um is drawn")
    if not 2.0 <= CEX_SIDE <= 40 or abs(CEX_SIDE * 100 - round(CEX_SIDE * 100)) > 1e-6:
        raise LayoutError(f"CEX_SIDE = {CEX_SIDE} um: a multiple of 10 nm from 2 to 40 um is drawn")


def row_pattern(units):
    """Sides of the upper row; the right half mirrors the left half with the sides swapped."""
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

    def cuts(self, layer, x1, y1, x2, y2, margin=None):
        area = self.frame(x1, y1, x2, y2)
        return kit.cuts(self.cell, layer, area.left, area.bottom, area.right, area.top, margin)

    def label(self, layer, text, x, y):
        point = self.trans * db.DPoint(x, y)
        kit.label(self.cell, layer, text, point.x, point.y)

    def place(self, child, x=0.0, y=0.0):
        self.cell.insert(db.DCellInstArray(child.cell_index(), self.trans * db.DTrans(x, y)))

    def path_line(self, name, current, share, layers, x1, y1, x2, y2):
        start, end = self.trans * db.DPoint(x1, y1), self.trans * db.DPoint(x2, y2)
        kit.path_line(PATHS, name, current, share, layers, start.x, start.y, end.x, end.y)

    def path_cuts(self, name, current, share, layer, x1, y1, x2, y2):
        area = self.frame(x1, y1, x2, y2)
        kit.path_cuts(PATHS, name, current, share, layer, area.left, area.bottom, area.right, area.top)


def device_geometry(cell, fingers):
    """Centres of the strips and of the gate fingers, and the active's width."""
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


# UNIT STRAPS
# In the unit's frame the gate strap is above the active. The strips of one net (crossing)
# run over the poly bar to a Metal1 bar above it, and the gate contacts sit on Metal1 islands
# in the gaps between them; the other strips (facing) run down to whatever lies below.

def above(span):
    return FINGER_WIDTH + span[0], FINGER_WIDTH + span[1]


def gate_strap(pen, geometry, strap):
    """Poly bar, contacts and islands over every facing gap, and the Metal2 bar that joins them."""
    strips, gates, _ = geometry
    gaps = [x for x in strips[1::2] if x > gates[0]]
    poly = above(strap["poly"])
    pen.box(kit.GATPOLY, gates[0] - LENGTH / 2, poly[0], max(gates[-1] + LENGTH / 2, gaps[-1] + 0.15), poly[1])
    island = above(strap["island"])
    for x in gaps:
        for row in strap["contacts"]:
            pen.box(kit.CONT, x - 0.08, above(row)[0], x + 0.08, above(row)[1])
        pen.box(kit.METAL1, x - strap["width"] / 2, island[0], x + strap["width"] / 2, island[1])
        for row in strap["vias"]:
            pen.box(kit.VIA1, x - kit.VIA_SIZE / 2, above(row)[0], x + kit.VIA_SIZE / 2, above(row)[1])
    left, right = gaps[0] - 0.15, gaps[-1] + 0.15
    pen.box(kit.METAL2, left, above(strap["bar"])[0], right, above(strap["bar"])[1])
    return left, right


def crossing_strips(pen, geometry, strap, half=0.08):
    """The even strips up over the gate strap to their own Metal1 bar; returns the bar's ends."""
    strips = geometry[0]
    for x in strips[0::2]:
        pen.box(kit.METAL1, x - half, FINGER_WIDTH, x + half, above(strap["strap"])[0])
    left, right = strips[0] - half, strips[-2 + len(strips) % 2] + half
    pen.box(kit.METAL1, left, above(strap["strap"])[0], right, above(strap["strap"])[1])
    return left, right


def facing_strips(pen, geometry, bottom, half=0.08):
    """The odd strips down to y = bottom, below the active."""
    for x in geometry[0][1::2]:
        pen.box(kit.METAL1, x - half, bottom, x + half, 0)
    odd = geometry[0][1::2]
    return odd[0] - half, odd[-1] + half


def dummy_metal_top():
    """The dummies' Metal1 ends 0.05 um over their gate contacts, to keep the wide-line space
    of 0.22 um from the drain bar above a cascode dummy."""
    return above(CASCODE_STRAP["contacts"][0])[1] + 0.05


def draw_dummy(pen, device, geometry):
    """A dummy whose gate, strips and bulk are all vss; returns the left edge of its Metal1."""
    strips, gates, _ = geometry
    pen.place(device)
    poly, contact = above(CASCODE_STRAP["poly"]), above(CASCODE_STRAP["contacts"][0])
    pen.box(kit.GATPOLY, gates[0] - LENGTH / 2, poly[0], gates[-1] + LENGTH / 2, poly[1])
    for x in [x for x in strips if gates[0] < x < gates[-1]]:
        pen.box(kit.CONT, x - 0.08, contact[0], x + 0.08, contact[1])
    pen.box(kit.METAL1, strips[0] - 0.08, 0, strips[-1] + 0.08, dummy_metal_top())
    return strips[0] - 0.08


def spans_without(span, holes):
    """The parts of span = (x1, x2) outside every hole (x1, x2)."""
    parts, start = [], span[0]
    for hole in sorted(holes):
        if hole[0] > start:
            parts.append((start, min(hole[0], span[1])))
        start = max(start, hole[1])
    if start < span[1]:
        parts.append((start, span[1]))
    return [part for part in parts if part[1] - part[0] > 0.5]


# HALF FRAME
# y counts outwards from the centre line. The out buses lie on the centre line, then come
# the cascode row, the drain bars, the input row under the near side's TopMetal1 gate lane,
# and the two source lanes, near side first. The far side's gate lane lies over its own.

def half_rows():
    out_lane = OUT_GAP / 2
    out_bar = (out_lane + FULL_WIDTH + BUS_TO_BAR, out_lane + FULL_WIDTH + BUS_TO_BAR + 0.40)
    cascode_y = out_bar[1] + OUT_BAR_GAP
    drain_bar = (cascode_y + FINGER_WIDTH + CASCODE_STRAP["strap"][0],
                 cascode_y + FINGER_WIDTH + CASCODE_STRAP["strap"][1])
    input_y = drain_bar[1] + DRAIN_GAP
    edge = input_y + FINGER_WIDTH
    near = (edge + LANE_START, edge + LANE_START + SOURCE_LANE)
    far = (near[1] + LANE_GAP, near[1] + LANE_GAP + SOURCE_LANE)
    drain_lane = (cascode_y + FINGER_WIDTH + 0.12, cascode_y + FINGER_WIDTH + 0.52)
    return {"out_lane": out_lane, "out_bar": out_bar, "cascode_y": cascode_y, "drain_bar": drain_bar,
            "drain_lane": drain_lane, "input_y": input_y, "edge": edge,
            "lanes": {"near": near, "far": far}, "top": far[1]}


def draw_half(pen, sides, devices, rows, edges):
    """A row of cascodes under a row of input units, with every stub of their units.

    sides["columns"] lists the side of each column, and the near lanes, out lane and drain
    lane belong to sides["near"]. Returns the out and drain stubs as (x, lane) for the buses,
    and each input unit's side, lanes and tongues for the gate-source lanes.
    """
    unit, cascode, dummy_input, dummy_cascode = devices
    input_geometry, cascode_geometry, dummy_geometry = edges["geometry"]
    input_width, cascode_width = input_geometry[2], cascode_geometry[2]
    inset = kit.snap((input_width - cascode_width) / 2)
    near_side = sides["near"]
    stubs = {kind: {"p": [], "n": []} for kind in ("out", "drain")}
    units = []
    cascode_y, input_y = rows["cascode_y"], rows["input_y"]
    out_bottom = rows["out_bar"][0]
    half_stub = STUB_WIDTH / 2
    far_lane = rows["lanes"]["far"]

    for column, side in enumerate(sides["columns"]):
        x = edges["array"][0] + column * (input_width + UNIT_SPACE)
        lane = "near" if side == near_side else "far"

        # cascode: gate strap towards the drain bar, out strips down to the out bar
        cascode_pen = pen.moved(db.DTrans(x + inset, cascode_y))
        cascode_pen.place(cascode)
        gate_strap(cascode_pen, cascode_geometry, CASCODE_STRAP)
        half = CASCODE_STRIP / 2
        for strip in cascode_geometry[0]:
            cascode_pen.box(kit.METAL1, strip - half, 0, strip + half, FINGER_WIDTH)
        crossing_strips(cascode_pen, cascode_geometry, CASCODE_STRAP, half)
        left, right = facing_strips(cascode_pen, cascode_geometry, out_bottom - cascode_y, half)
        bar = (out_bottom - cascode_y, rows["out_bar"][1] - cascode_y)
        # The out bar is tripled on Metal3 so that its Metal1 share of the unit's current stays
        # under the kit's 1 mA/um beside the stub, which sits off the unit's centre.
        for metal, via in ((kit.METAL1, None), (kit.METAL2, kit.VIA1), (kit.METAL3, kit.VIA2)):
            cascode_pen.box(metal, left, bar[0], right, bar[1])
            if via:
                cascode_pen.cuts(via, left, bar[0], right, bar[1])

        # out stub, down to its landing under the bus
        offset = min(OUT_STUB_OFFSET, (right - left - STUB_WIDTH) / 2)
        centre = kit.snap(x + input_width / 2 + (-offset if side == "p" else offset))
        landing = (rows["out_lane"], rows["out_lane"] + LANDING[1]) if lane == "near" else \
            (-rows["out_lane"] - LANDING[1], -rows["out_lane"])
        stub = (centre - half_stub, centre + half_stub)
        pad = (centre - LANDING[0] / 2, centre + LANDING[0] / 2)
        pen.box(kit.METAL2, stub[0], landing[0], stub[1], rows["out_bar"][1])
        for metal in (kit.METAL3, kit.METAL4, kit.METAL5):
            pen.box(metal, pad[0], landing[0], pad[1], landing[1])
        pen.cuts(kit.VIA2, stub[0], landing[0], stub[1], landing[1])
        for via in (kit.VIA3, kit.VIA4):
            pen.cuts(via, pad[0], landing[0], pad[1], landing[1])
        pen.cuts(kit.TOPVIA1, pad[0], landing[0], pad[1], landing[1], margin=0.1)
        stubs["out"][side].append((centre, lane))

        # current-density records of the unit's out path
        unit_share = 1 / UNITS_PER_SIDE
        current = f"drain_{side}"
        name = f"out_{side} unit at x = {x + input_width / 2:.2f}"
        middle_y = (rows["out_lane"] + FULL_WIDTH + rows["out_bar"][0]) / 2
        pen.path_line(f"{name}: stub", current, unit_share, ["Metal2"],
                      stub[0] - 0.3, middle_y, stub[1] + 0.3, middle_y)
        for layer in ("Via2", "Via3", "Via4", "TopVia1"):
            pen.path_cuts(f"{name}: {layer} landing", current, unit_share, layer, pad[0], landing[0], pad[1], landing[1])
        # The bar beside the stub, on its longer side, carries the current of every finger that
        # drains beyond the cut line; a finger drains into the odd strip of its two.
        strips, fingers = cascode_geometry[0], len(cascode_geometry[1])
        stub_local = centre - x - inset
        if side == "p":
            gap = [strip for strip in strips[1::2] if strip > stub_local + half_stub][:2]
        else:
            gap = [strip for strip in strips[1::2] if strip < stub_local - half_stub][-2:]
        across = sum(gap) / 2
        beyond = [finger for finger in range(fingers) if (strips[finger | 1] - across) * (across - stub_local) > 0]
        pen.path_line(f"{name}: out bar beside the stub", current, unit_share * len(beyond) / fingers,
                      ["Metal1", "Metal2", "Metal3"], x + inset + across, rows["out_bar"][0] - 0.2,
                      x + inset + across, rows["out_bar"][1] + 0.2)

        # input: drain strips down to the drain bar, source strips up over the gate strap
        input_pen = pen.moved(db.DTrans(x, input_y))
        input_pen.place(unit)
        gate = gate_strap(input_pen, input_geometry, INPUT_STRAP)
        source = crossing_strips(input_pen, input_geometry, INPUT_STRAP)
        bar_bottom = rows["drain_bar"][0] - input_y
        left, right = facing_strips(input_pen, input_geometry, bar_bottom)
        drain_left = min(left, inset + cascode_geometry[0][0] - 0.08)
        drain_right = max(right, inset + cascode_geometry[0][-2 + len(cascode_geometry[0]) % 2] + 0.08)
        input_pen.box(kit.METAL1, drain_left, bar_bottom, drain_right, rows["drain_bar"][1] - input_y)

        # The input fingers outside the cascode's span reach it along the drain bar, so the bar
        # carries their current beside the cascode's end strips.
        input_strips, input_fingers = input_geometry[0], len(input_geometry[1])
        finger_share = unit_share / input_fingers
        for end, cascode_end in ((-1, inset + cascode_geometry[0][0]), (+1, inset + cascode_geometry[0][-1])):
            outside = [strip for strip in input_strips[1::2] if (strip - cascode_end) * end > 0]
            across = (cascode_end + min(outside, key=lambda strip: abs(strip - cascode_end))) / 2
            drained = [finger for finger in range(input_fingers) if (input_strips[finger | 1] - across) * end > 0]
            pen.path_line(f"{name}: drain bar beside the cascode", current, finger_share * len(drained), ["Metal1"],
                          x + across, rows["drain_bar"][0] - 0.2, x + across, rows["drain_bar"][1] + 0.2)

        # An inner strip carries two fingers' current where it leaves the active, through the
        # contacts along it
        for kind, device_x, device_y, geometry, fingers in (
                ("input", x, input_y, input_geometry, input_fingers),
                ("cascode", x + inset, cascode_y, cascode_geometry, len(cascode_geometry[1]))):
            strip_share = 2 * unit_share / fingers
            middle = len(geometry[0]) // 2
            for index, height, role in ((middle | 1, -0.1, "drain"), (middle & ~1, FINGER_WIDTH + 0.1, "source")):
                strip = device_x + geometry[0][index]
                pen.path_line(f"{name}: {kind} {role} strip", current, strip_share, ["Metal1"],
                              strip - 0.2, device_y + height, strip + 0.2, device_y + height)
                pen.path_cuts(f"{name}: {kind} {role} strip contacts", current, strip_share, "Cont",
                              strip - 0.1, device_y, strip + 0.1, device_y + FINGER_WIDTH)

        # Drain taps sit beside the cascode, p on its left and n on its right. The near side
        # drops onto its lane; the far side jumps on Metal5 through the gap between cascodes
        # to its lane in the other half.
        beside = max(inset / 2, 1.0)
        tap = kit.snap(x + (beside if side == "p" else input_width - beside))
        island = (rows["drain_bar"][1] - 0.35, rows["drain_bar"][1])
        drain_lane = rows["drain_lane"]
        pen.box(kit.METAL2, tap - 0.25, island[0], tap + 0.25, island[1])
        pen.cuts(kit.VIA1, tap - 0.25, island[0], tap + 0.25, island[1])
        pen.cuts(kit.VIA2, tap - 0.25, island[0], tap + 0.25, island[1])
        if lane == "near":
            pen.box(kit.METAL3, tap - 0.25, drain_lane[0], tap + 0.25, island[1])
        else:
            landing = (-drain_lane[1], -drain_lane[0])
            for span in (island, landing):
                pen.box(kit.METAL4, tap - 0.25, span[0], tap + 0.25, span[1])
                pen.cuts(kit.VIA3, tap - 0.25, span[0], tap + 0.25, span[1])
                pen.cuts(kit.VIA4, tap - 0.25, span[0], tap + 0.25, span[1])
            pen.box(kit.METAL3, tap - 0.25, island[0], tap + 0.25, island[1])
            pen.box(kit.METAL5, tap - 0.2, landing[0], tap + 0.2, island[1])
        stubs["drain"][side].append((tap, lane))

        # gate bar doubled on Metal3 and Metal4, source bar doubled on Metal2
        band = (input_y + above(INPUT_STRAP["bar"])[0], input_y + above(INPUT_STRAP["bar"])[1])
        gate = (x + gate[0], x + gate[1])
        for metal, via in ((kit.METAL3, kit.VIA2), (kit.METAL4, kit.VIA3)):
            pen.box(metal, gate[0], band[0], gate[1], band[1])
            pen.cuts(via, gate[0], band[0], gate[1], band[1])
        plate = (input_y + above(SOURCE_PLATE)[0], input_y + above(SOURCE_PLATE)[1])
        source = (x + source[0], x + source[1])
        pen.box(kit.METAL2, source[0], plate[0], source[1], plate[1])
        pen.cuts(kit.VIA1, source[0], plate[0], source[1], plate[1])
        pen.path_cuts(f"{name}: source plate Via1", current, unit_share, "Via1", source[0], plate[0], source[1], plate[1])
        record = {"side": side, "lane": lane, "span": (x, x + input_width), "gate_tongue": None, "source_tongues": []}

        # source: the plate reaches up to the near lane, or Metal2 tongues reach the far one
        if lane == "near":
            pen.box(kit.METAL2, source[0], plate[0], source[1], rows["lanes"]["near"][0])
        else:
            half_tongue = min(SOURCE_TONGUE, input_width / 2 - 0.3) / 2
            for fraction in (0.25, 0.75):
                centre = kit.snap(x + input_width * fraction)
                pen.box(kit.METAL2, centre - half_tongue, plate[0], centre + half_tongue, far_lane[0])
                record["source_tongues"].append((centre - half_tongue, centre + half_tongue))

        # gate: a Metal5 bar and TopVia1 into a tooth of the near lane, or a Metal5 tongue over
        # the near source lane to the far gate lane
        gate_lane = lane
        pen.box(kit.METAL5, gate[0], band[0], gate[1], band[1])
        pen.cuts(kit.VIA4, gate[0], band[0], gate[1], band[1])
        if gate_lane == "near":
            pen.cuts(kit.TOPVIA1, gate[0], band[0], gate[1], band[1], margin=0.1)
        else:
            half_tongue = min(GATE_TONGUE, input_width - 0.6) / 2
            centre = kit.snap(x + input_width / 2)
            landing = (far_lane[0] + GATE_INSET, far_lane[1] - GATE_INSET)
            pen.box(kit.METAL5, centre - half_tongue, band[0], centre + half_tongue, landing[1])
            pen.cuts(kit.TOPVIA1, centre - half_tongue, landing[0] + 0.32, centre + half_tongue,
                     landing[1] - 0.32, margin=0.1)
            record["gate_tongue"] = (centre - half_tongue, centre + half_tongue)
        record["gate_lane"] = gate_lane
        record["band"] = band
        units.append(record)

    # cascode line through every gate bar of the row, to the joins at both ends
    line = (cascode_y + above(CASCODE_STRAP["bar"])[0], cascode_y + above(CASCODE_STRAP["bar"])[1])
    reach = edges["cascode_join"] + CASCODE_WIDTH / 2
    pen.box(kit.METAL2, -reach, line[0], reach, line[1])

    # DUMMIES, tied to the ring along their rows
    for sign in (-1, +1):
        for device, y, inner in ((dummy_input, input_y, edges["array"][1]),
                                 (dummy_cascode, cascode_y, edges["array"][1] - inset)):
            x = inner + UNIT_SPACE
            trans = db.DTrans(x, y) if sign > 0 else db.DTrans(db.DTrans.M90, -x, y)
            start = x + draw_dummy(pen.moved(trans), device, dummy_geometry)
            pen.box(kit.METAL1, sign * start, y, sign * edges["ring"], y + dummy_metal_top())
    return stubs, units


def draw_lanes(pen, units, rows, near_side, edges):
    """Each side's source lane on Metal2 to Metal4 and its gate lane on TopMetal1, from its join."""
    for lane, side in (("near", near_side), ("far", SWAP[near_side])):
        low, high = rows["lanes"][lane]
        direction = JOIN_SIDE[side]
        # Every lane runs from its join through the whole row, whichever unit is its last, so
        # that the two sides' lanes mirror each other. It runs through its join, whose own cuts
        # it leaves alone.
        reach = edges["array"][1] + UNIT_SPACE / 2
        if direction < 0:
            span = (-edges["join"][1], reach)
            cut_span = (-edges["join"][0] + 0.3, span[1])
        else:
            span = (-reach, edges["join"][1])
            cut_span = (span[0], edges["join"][0] - 0.3)

        # The far units' tongues cross the near source lane, which leaves out its Metal2 around
        # their source tongues and its Metal4 under their gate tongues; Metal3 stays whole.
        crossing = units if lane == "near" else []
        source_tongues = [tongue for unit in crossing for tongue in unit["source_tongues"]]
        gate_tongues = [unit["gate_tongue"] for unit in crossing if unit["gate_tongue"]]
        pen.box(kit.METAL3, span[0], low, span[1], high)
        for metal, via, tongues in ((kit.METAL2, kit.VIA2, source_tongues), (kit.METAL4, kit.VIA3, gate_tongues)):
            holes = [(a - CROSSING_CLEAR, b + CROSSING_CLEAR) for a, b in tongues]
            for x1, x2 in spans_without(span, holes):
                pen.box(metal, x1, low, x2, high)
            for x1, x2 in spans_without(cut_span, holes):
                pen.cuts(via, x1, low, x2, high)

        # The lane carries its units' current into the join; where a tongue crosses, one of
        # its three metals is left out, and the record there holds the whole lane's current
        share = len([unit for unit in units if unit["lane"] == lane]) / UNITS_PER_SIDE
        name = f"source_{side} {lane} lane"
        outside = -edges["join"][0] + 0.5 if direction < 0 else edges["join"][0] - 0.5
        checks = [(outside, ["Metal2", "Metal3", "Metal4"])]
        checks += [((a + b) / 2, ["Metal3", "Metal4"]) for a, b in source_tongues]
        checks += [((a + b) / 2, ["Metal2", "Metal3"]) for a, b in gate_tongues]
        for x, layers in [(x, layers) for x, layers in checks if span[0] < x < span[1]]:
            pen.path_line(f"{name} at x = {x:.2f}", f"drain_{side}", share, layers, x, low - 0.3, x, high + 0.3)

        # The near gate lane lies over the input row, clear of the far units' gate bars, with
        # teeth up over the near units' bars; the far one lies over its own source lane.
        if lane == "far":
            pen.box(kit.TOPMETAL1, span[0], low + GATE_INSET, span[1], high - GATE_INSET)
            continue
        top = rows["edge"] - NEAR_GATE_DROP
        pen.box(kit.TOPMETAL1, span[0], top - NEAR_GATE, span[1], top)
        for unit in units:
            if unit["gate_lane"] == "near":
                tv1_high = (unit["band"][0] + unit["band"][1]) / 2 + kit.CUTS[kit.TOPVIA1][0] / 2
                pen.box(kit.TOPMETAL1, unit["span"][0] - UNIT_SPACE / 2, top - NEAR_GATE,
                        unit["span"][1] + UNIT_SPACE / 2, kit.snap(tv1_high + 0.42))


def bus(pen, layer, lane, sign, spans):
    """Boxes along x on a lane that grows away from the centre line by sign; spans are (x1, x2, width)."""
    for x1, x2, width in spans:
        y1, y2 = (lane, lane + width) if sign > 0 else (-lane - width, -lane)
        pen.box(layer, min(x1, x2), y1, max(x1, x2), y2)


def main():
    check_sizes()
    layout, top = kit.new_layout("input_pair")
    pen = Pen(top)

    input_fingers = INPUT_FINGERS // UNITS_PER_SIDE
    cascode_fingers = CASCODE_FINGERS // UNITS_PER_SIDE

    def nmos(fingers):
        return kit.device(layout, "nmos", w=f"{FINGER_WIDTH * fingers:.3f}u", l=f"{LENGTH}u", ng=fingers)

    unit, cascode, dummy = nmos(input_fingers), nmos(cascode_fingers), nmos(DUMMY_FINGERS)
    geometry = (device_geometry(unit, input_fingers), device_geometry(cascode, cascode_fingers),
                device_geometry(dummy, DUMMY_FINGERS))
    input_width, dummy_width = geometry[0][2], geometry[2][2]

    # PLAN
    rows = half_rows()
    columns = UNITS_PER_SIDE
    array_edge = (columns * input_width + (columns - 1) * UNIT_SPACE) / 2
    dummy_edge = array_edge + UNIT_SPACE + dummy_width
    cascode_join = dummy_edge + CASCODE_JOIN_GAP
    join = (dummy_edge + END_GAP, dummy_edge + END_GAP + JOIN_WIDTH)
    tab = (join[1], join[1] + TAB)
    mim = (tab[1] + PLATE_MARGIN, tab[1] + PLATE_MARGIN + CEX_SIDE)
    ring_inner_x = mim[1] + PLATE_MARGIN + RING_GAP
    ring_inner_y = max(rows["top"], CEX_SIDE / 2 + PLATE_MARGIN) + RING_GAP
    edges = {"geometry": geometry, "array": (-array_edge, array_edge), "cascode_join": cascode_join,
             "join": join, "ring": ring_inner_x + RING_WIDTH / 2}

    # HALVES: the lower half mirrors the upper one with the sides swapped
    upper = row_pattern(columns)
    stubs = {}
    for half, flip in ((+1, db.DTrans.R0), (-1, db.DTrans.M0)):
        sides = upper if half > 0 else [SWAP[side] for side in upper]
        near = "p" if half > 0 else "n"
        half_pen = pen.moved(db.DTrans(flip))
        stubs[half], units = draw_half(half_pen, {"columns": sides, "near": near},
                                       (unit, cascode, dummy, dummy), rows, edges)
        draw_lanes(half_pen, units, rows, near, edges)

    # OUT BUSES on TopMetal1, p above the centre line and n below, the port at the side's own end
    # Both buses have the same extent. Each reaches the kit's 0.42 um TopVia1 enclosure past the
    # outermost landing of either side, and runs JUMP_COVER past every far drain tap's Metal5
    # jump, which crosses under both buses; a jump beyond one bus end would couple its drain to
    # the other side's bus alone. The ports stay at the outermost landings.
    reach = LANDING[0] / 2 + 0.42
    landings = [x for half in (+1, -1) for side in ("p", "n") for x, _ in stubs[half]["out"][side]]
    jumps = [x for half in (+1, -1) for side in ("p", "n") for x, lane in stubs[half]["drain"][side] if lane == "far"]
    ends = (kit.snap(min(min(landings) - reach, min(jumps) - JUMP_COVER)),
            kit.snap(max(max(landings) + reach, max(jumps) + JUMP_COVER)))
    for side, sign in (("p", +1), ("n", -1)):
        port = JOIN_SIDE[side]
        end = (min(landings) if port < 0 else max(landings)) + port * reach
        bus(pen, kit.TOPMETAL1, rows["out_lane"], sign, [(ends[0], ends[1], FULL_WIDTH)])
        pen.label(kit.TOPMETAL1_TEXT, f"out_{side}", end - port * 0.4, sign * (rows["out_lane"] + FULL_WIDTH / 2))
        across = end - port * 0.2
        pen.path_line(f"out_{side} bus at its port", f"drain_{side}", 1.0, ["TopMetal1"],
                      across, sign * (rows["out_lane"] - 0.3), across, sign * (rows["out_lane"] + FULL_WIDTH + 0.3))

    # TIE STRIP on the centre line, under the buses and out to the ring, so that every N+ of the
    # rows lies well within the 20 um of LU.b
    strip = kit.device(layout, "ptap1", w=f"{TIE_WIDTH}u", l=f"{2 * dummy_edge:.3f}u")
    pen.moved(db.DTrans(db.DTrans.R90, dummy_edge, 0)).place(strip, -TIE_WIDTH / 2, 0)
    pen.box(kit.METAL1, -ring_inner_x, -TIE_WIDTH / 2 + 0.14, ring_inner_x, TIE_WIDTH / 2 - 0.14)

    # DRAIN LANES on Metal3 over the cascode lines, p above the centre line and n below
    # Both span the taps of either side, so that each lies over the same input gates as the other.
    xs = [x for half in (+1, -1) for side in ("p", "n") for x, _ in stubs[half]["drain"][side]]
    for side, sign in (("p", +1), ("n", -1)):
        bus(pen, kit.METAL3, rows["drain_lane"][0], sign,
            [(min(xs) - 0.25, max(xs) + 0.25, rows["drain_lane"][1] - rows["drain_lane"][0])])

    # JOINS AND CEX at each side's own end, the ports on their middles
    cex = kit.device(layout, "cmim", w=f"{CEX_SIDE}u", l=f"{CEX_SIDE}u")
    half_strap = CEX_STRAP / 2
    for side in ("p", "n"):
        direction = JOIN_SIDE[side]
        end_pen = pen.moved(db.DTrans(db.DTrans.M90)) if direction < 0 else pen
        high = rows["lanes"]["near" if side == "p" else "far"][1]
        low = -rows["lanes"]["far" if side == "p" else "near"][1]
        for metal, via in ((kit.METAL2, None), (kit.METAL3, kit.VIA2), (kit.METAL4, kit.VIA3), (kit.METAL5, kit.VIA4)):
            end_pen.box(metal, join[0], low, join[1], high)
            if via:
                end_pen.cuts(via, join[0], low, join[1], high)
        end_pen.box(kit.TOPMETAL1, join[0] + GATE_INSET, low + GATE_INSET, join[1] - GATE_INSET,
                    high - GATE_INSET)
        for y in (rows["cascode_y"], -rows["cascode_y"]):
            end_pen.path_line(f"source_{side} join at y = {y:.2f}", f"drain_{side}", 0.5,
                              ["Metal2", "Metal3", "Metal4", "Metal5"], join[0] - 0.3, y, join[1] + 0.3, y)

        # source down to the bottom plate, gate over it to the top plate
        end_pen.place(cex, mim[0], -CEX_SIDE / 2)
        end_pen.box(kit.METAL5, join[1], -half_strap, mim[0], half_strap)
        end_pen.box(kit.TOPMETAL1, join[0] + GATE_INSET, -half_strap, (mim[0] + mim[1]) / 2, half_strap)

        middle = (join[0] + join[1]) / 2
        end_pen.label(kit.TOPMETAL1_TEXT, f"gate_{side}", middle, 0)
        end_pen.label(kit.METAL3_TEXT, f"source_{side}", middle, 0)

    # CASCODE JOINS at both ends, the port on the right one
    line_top = rows["cascode_y"] + above(CASCODE_STRAP["bar"])[1]
    half_join = CASCODE_WIDTH / 2
    for x in (-cascode_join, cascode_join):
        pen.box(kit.METAL2, x - half_join, -line_top, x + half_join, line_top)
    pen.label(kit.METAL2_TEXT, "cascode", cascode_join, 0)

    # RING
    ring_outer_x, ring_outer_y = ring_inner_x + RING_WIDTH, ring_inner_y + RING_WIDTH
    vertical = kit.device(layout, "ptap1", w=f"{RING_WIDTH}u", l=f"{2 * ring_outer_y:.3f}u")
    horizontal = kit.device(layout, "ptap1", w=f"{RING_WIDTH}u", l=f"{2 * ring_inner_x:.3f}u")
    pen.place(vertical, -ring_outer_x, -ring_outer_y)
    pen.place(vertical, ring_inner_x, -ring_outer_y)
    turned = pen.moved(db.DTrans(db.DTrans.R90, ring_inner_x, 0))
    turned.place(horizontal, ring_inner_y, 0)
    turned.place(horizontal, -ring_outer_y, 0)
    for sign in (+1, -1):
        pen.box(kit.METAL1, sign * ring_inner_x, -ring_outer_y + 0.14, sign * ring_outer_x, ring_outer_y - 0.14)
        pen.box(kit.METAL1, -ring_outer_x + 0.14, sign * ring_inner_y, ring_outer_x - 0.14, sign * ring_outer_y)
    pen.label(kit.METAL1_TEXT, "vss", 0, ring_inner_y + RING_WIDTH / 2)
    return layout, top


if __name__ == "__main__":
    try:
        layout, top = main()
    except LayoutError as error:
        sys.exit(f"input_pair: {error}; no GDS written")
    target = kit.write(layout, top, "input_pair")
    kit.write_paths(PATHS, "input_pair")
    outline = top.dbbox()
    print(f"{target}: {outline.width():.2f} x {outline.height():.2f} um")
