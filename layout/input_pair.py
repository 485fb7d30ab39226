import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import db, LayoutError  # noqa: E402

# RETUNABLE SIZES
CEX_SIDE = 8.4          # um, side of each cap_cmim
FINGER_WIDTH = 2.0      # um, input and cascode devices alike
INPUT_FINGERS = 150     # a side
CASCODE_FINGERS = 102   # a side
UNITS_PER_SIDE = 6      # equal units of each device, half of them in each row

LENGTH = 0.13
DUMMY_FINGERS = 2

# WIDTHS (um)
# A side's whole 7 mA flows only in the out bus next to its port, which widens in steps to
# FULL_WIDTH (3.5 mA per um). A source bus takes half a side's current to the join, so it
# stays 1.5 um, enough to keep the gate bus above it clear of the substrate. Unit stubs carry
# 1.2 mA on 0.8 um. The sign-off does not check electromigration, and these widths were not
# compared with the kit's current-density table.
FULL_WIDTH = 2.0
STUB_WIDTH = 0.8
SOURCE_BUS_WIDTH = 1.5
GATE_BUS_WIDTH = 0.5
GATE_STUB_WIDTH = 0.5
CASCODE_WIDTH = 0.5     # vertical join of the cascode lines
JOIN_WIDTH = 1.5        # source joins at the ends, gate centred on them

# PLACEMENT (um)
UNIT_SPACE = 0.5        # active to active along a row, and to the dummies
OUT_GAP = 4.0           # between the out_p and out_n buses
OUT_BAR_GAP = 0.35      # out bar to the cascode active, away from the drain strip ends
BUS_TO_BAR = 1.0        # widest out bus to the out bars
DRAIN_GAP = 0.30        # drain bar to the ends of the input source strips
SOURCE_GAP = 0.60       # source bar to the first gate-source stack
STACK_SPACE = 2.0       # between the two gate-source stacks of a half
OUT_STUB_OFFSET = 2.5   # p stubs left of a cascode's centre, n stubs right
CASCODE_JOIN_GAP = 1.0  # dummy to the cascode join
END_GAP = 2.0           # dummy to the gate-source join
CEX_GAP = 0.5           # gate island to the Cex bottom-plate tab
TAB = 1.2               # bottom-plate tab under the source vias
PLATE_MARGIN = 0.6      # the cmim PCell's Metal5 beyond its MIM
ISLAND_SIDE = 1.64      # Metal5 island and TopMetal1 strap for the top plate
RING_WIDTH = 0.78
RING_GAP = 0.6
CONTACT_STEP = 2        # gate contacts on every second drain-side gap

# UNIT FRAME: active from 0 to FINGER_WIDTH; spans above the active's top edge
POLY_BAR = (0.18, 0.48)
CONTACT = (0.25, 0.41)
ISLAND = (0.18, 0.54)        # Metal1 over each gate contact, 0.09 um2 at least
GATE_BAR = (0.17, 0.56)      # Metal2 joining the islands
STRAP_BAR = (0.72, 1.12)     # Metal1 joining the strips that cross the gate strap
ISLAND_WIDTH = 0.26

SWAP = {"p": "n", "n": "p"}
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

    def cuts(self, layer, x1, y1, x2, y2):
        area = self.frame(x1, y1, x2, y2)
        return kit.cuts(self.cell, layer, area.left, area.bottom, area.right, area.top)

    def label(self, layer, text, x, y):
        point = self.trans * db.DPoint(x, y)
        kit.label(self.cell, layer, text, point.x, point.y)

    def place(self, child, x=0.0, y=0.0):
        self.cell.insert(db.DCellInstArray(child.cell_index(), self.trans * db.DTrans(x, y)))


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


def gate_strap(pen, geometry):
    """Poly bar, contacts and islands over the fingers, and the Metal2 bar that joins them."""
    strips, gates, _ = geometry
    pen.box(kit.GATPOLY, gates[0] - LENGTH / 2, above(POLY_BAR)[0], gates[-1] + LENGTH / 2, above(POLY_BAR)[1])
    gaps = [x for x in strips[1::2] if gates[0] < x < gates[-1]][::CONTACT_STEP]
    level = sum(above(ISLAND)) / 2
    for x in gaps:
        pen.box(kit.CONT, x - 0.08, above(CONTACT)[0], x + 0.08, above(CONTACT)[1])
        pen.box(kit.METAL1, x - ISLAND_WIDTH / 2, above(ISLAND)[0], x + ISLAND_WIDTH / 2, above(ISLAND)[1])
        pen.box(kit.VIA1, x - kit.VIA_SIZE / 2, level - kit.VIA_SIZE / 2, x + kit.VIA_SIZE / 2, level + kit.VIA_SIZE / 2)
    middle = (gates[0] + gates[-1]) / 2
    left = min(gaps[0] - 0.15, middle - GATE_STUB_WIDTH / 2)
    right = max(gaps[-1] + 0.15, middle + GATE_STUB_WIDTH / 2)
    pen.box(kit.METAL2, left, above(GATE_BAR)[0], right, above(GATE_BAR)[1])
    return left, right


def crossing_strips(pen, geometry):
    """The even strips up over the gate strap to their own Metal1 bar."""
    strips = geometry[0]
    for x in strips[0::2]:
        pen.box(kit.METAL1, x - 0.08, FINGER_WIDTH, x + 0.08, FINGER_WIDTH + STRAP_BAR[0])
    pen.box(kit.METAL1, strips[0] - 0.08, FINGER_WIDTH + STRAP_BAR[0], strips[-2 + len(strips) % 2] + 0.08,
            FINGER_WIDTH + STRAP_BAR[1])


def facing_strips(pen, geometry, bottom):
    """The odd strips down to y = bottom, below the active."""
    for x in geometry[0][1::2]:
        pen.box(kit.METAL1, x - 0.08, bottom, x + 0.08, 0)
    odd = geometry[0][1::2]
    return odd[0] - 0.08, odd[-1] + 0.08


def draw_dummy(pen, device, geometry):
    """A dummy whose gate, strips and bulk are all vss; returns the left edge of its Metal1."""
    strips, gates, _ = geometry
    pen.place(device)
    pen.box(kit.GATPOLY, gates[0] - LENGTH / 2, above(POLY_BAR)[0], gates[-1] + LENGTH / 2, above(POLY_BAR)[1])
    for x in [x for x in strips if gates[0] < x < gates[-1]]:
        pen.box(kit.CONT, x - 0.08, above(CONTACT)[0], x + 0.08, above(CONTACT)[1])
    pen.box(kit.METAL1, strips[0] - 0.08, 0, strips[-1] + 0.08, above(ISLAND)[1])
    return strips[0] - 0.08


# HALF FRAME
# y counts outwards from the centre line. The out buses lie on the centre line, then come
# the cascode row, the drain bars, the input row and the gate-source stacks.

def half_rows():
    out_lane = OUT_GAP / 2
    out_bar = (out_lane + FULL_WIDTH + BUS_TO_BAR, out_lane + FULL_WIDTH + BUS_TO_BAR + 0.40)
    cascode_y = out_bar[1] + OUT_BAR_GAP
    drain_bar = (cascode_y + FINGER_WIDTH + STRAP_BAR[0], cascode_y + FINGER_WIDTH + STRAP_BAR[1])
    input_y = drain_bar[1] + DRAIN_GAP
    source_bar = (input_y + FINGER_WIDTH + STRAP_BAR[0], input_y + FINGER_WIDTH + STRAP_BAR[1])
    near = source_bar[1] + SOURCE_GAP
    far = near + SOURCE_BUS_WIDTH + STACK_SPACE
    drain_lane = (cascode_y + FINGER_WIDTH + 0.12, cascode_y + FINGER_WIDTH + 0.52)
    return {"out_lane": out_lane, "out_bar": out_bar, "cascode_y": cascode_y, "drain_bar": drain_bar,
            "drain_lane": drain_lane,
            "input_y": input_y, "source_bar": source_bar,
            "stacks": {"near": (near, near + SOURCE_BUS_WIDTH), "far": (far, far + SOURCE_BUS_WIDTH)},
            "top": far + SOURCE_BUS_WIDTH}


def gate_band(stack):
    middle = sum(stack) / 2
    return middle - GATE_BUS_WIDTH / 2, middle + GATE_BUS_WIDTH / 2


def draw_half(pen, sides, devices, rows, edges):
    """A row of cascodes under a row of input units, with every stub of their units.

    sides["columns"] lists the side of each column, and the near stack, out lane and drain
    lane belong to sides["near"]. Returns each side's stubs as (x, lane), for the buses.
    """
    unit, cascode, dummy_input, dummy_cascode = devices
    input_geometry, cascode_geometry, dummy_geometry = edges["geometry"]
    input_width, cascode_width = input_geometry[2], cascode_geometry[2]
    inset = kit.snap((input_width - cascode_width) / 2)
    near_side = sides["near"]
    stubs = {kind: {"p": [], "n": []} for kind in ("source", "gate", "out", "drain")}
    cascode_y, input_y = rows["cascode_y"], rows["input_y"]
    out_bottom = rows["out_bar"][0]
    half_stub = STUB_WIDTH / 2
    cascode_span = []

    for column, side in enumerate(sides["columns"]):
        x = edges["array"][0] + column * (input_width + UNIT_SPACE)
        lane = "near" if side == near_side else "far"

        # cascode: gate strap towards the drain bar, out strips down to the out bar
        cascode_pen = pen.moved(db.DTrans(x + inset, cascode_y))
        cascode_pen.place(cascode)
        left, right = gate_strap(cascode_pen, cascode_geometry)
        cascode_span += [x + inset + left, x + inset + right]
        crossing_strips(cascode_pen, cascode_geometry)
        left, right = facing_strips(cascode_pen, cascode_geometry, out_bottom - cascode_y)
        cascode_pen.box(kit.METAL1, left, out_bottom - cascode_y, right, rows["out_bar"][1] - cascode_y)

        # out stub, down to its lane
        offset = min(OUT_STUB_OFFSET, (right - left - STUB_WIDTH) / 2)
        centre = kit.snap(x + input_width / 2 + (-offset if side == "p" else offset))
        lane_y = (rows["out_lane"], rows["out_lane"] + STUB_WIDTH) if lane == "near" else \
            (-rows["out_lane"] - STUB_WIDTH, -rows["out_lane"])
        pen.box(kit.METAL2, centre - half_stub, lane_y[0], centre + half_stub, rows["out_bar"][1])
        pen.cuts(kit.VIA1, centre - half_stub, rows["out_bar"][0], centre + half_stub, rows["out_bar"][1])
        pen.box(kit.METAL3, centre - half_stub, lane_y[0], centre + half_stub, lane_y[1])
        pen.cuts(kit.VIA2, centre - half_stub, lane_y[0], centre + half_stub, lane_y[1])
        pen.cuts(kit.VIA3, centre - half_stub, lane_y[0], centre + half_stub, lane_y[1])
        stubs["out"][side].append((centre, lane))

        # input: drain strips down to the drain bar, source strips up over the gate strap
        input_pen = pen.moved(db.DTrans(x, input_y))
        input_pen.place(unit)
        gate_strap(input_pen, input_geometry)
        crossing_strips(input_pen, input_geometry)
        bar_bottom = rows["drain_bar"][0] - input_y
        left, right = facing_strips(input_pen, input_geometry, bar_bottom)
        drain_left = min(left, inset + cascode_geometry[0][0] - 0.08)
        drain_right = max(right, inset + cascode_geometry[0][-2 + len(cascode_geometry[0]) % 2] + 0.08)
        input_pen.box(kit.METAL1, drain_left, bar_bottom, drain_right, rows["drain_bar"][1] - input_y)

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

        # source stubs at a quarter and three quarters of the unit
        stack = rows["stacks"][lane]
        source_bottom = input_y + FINGER_WIDTH + GATE_BAR[1] + 0.21
        for fraction in (0.25, 0.75):
            centre = kit.snap(x + input_width * fraction)
            pen.box(kit.METAL2, centre - half_stub, source_bottom, centre + half_stub, stack[1])
            pen.cuts(kit.VIA1, centre - half_stub, source_bottom, centre + half_stub, rows["source_bar"][1])
            pen.cuts(kit.VIA2, centre - half_stub, stack[0], centre + half_stub, stack[1])
            stubs["source"][side].append((centre, lane))

        # gate stub from the middle of the Metal2 bar: Metal4 to the near stack, Metal5 over it to the far one
        centre = kit.snap(x + input_width / 2)
        half_gate = GATE_STUB_WIDTH / 2
        bar = (input_y + FINGER_WIDTH + GATE_BAR[0], input_y + FINGER_WIDTH + GATE_BAR[1])
        band = gate_band(rows["stacks"][lane])
        pen.box(kit.METAL3, centre - half_gate, bar[0], centre + half_gate, bar[1])
        pen.cuts(kit.VIA2, centre - half_gate, bar[0], centre + half_gate, bar[1])
        pen.cuts(kit.VIA3, centre - half_gate, bar[0], centre + half_gate, bar[1])
        if lane == "near":
            pen.box(kit.METAL4, centre - half_gate, bar[0], centre + half_gate, band[1])
        else:
            pen.box(kit.METAL4, centre - half_gate, bar[0], centre + half_gate, bar[1])
            pen.cuts(kit.VIA4, centre - half_gate, bar[0], centre + half_gate, bar[1])
            pen.box(kit.METAL5, centre - half_gate, bar[0], centre + half_gate, band[1])
            pen.cuts(kit.VIA4, centre - half_gate, band[0], centre + half_gate, band[1])
        stubs["gate"][side].append((centre, lane))

    # cascode line through every gate bar of the row, to the join at the right end
    line = (cascode_y + FINGER_WIDTH + GATE_BAR[0], cascode_y + FINGER_WIDTH + GATE_BAR[1])
    pen.box(kit.METAL2, min(cascode_span), line[0], edges["cascode_join"] + CASCODE_WIDTH / 2, line[1])

    # DUMMIES, tied to the ring along their rows
    for sign in (-1, +1):
        for device, y, inner in ((dummy_input, input_y, edges["array"][1]),
                                 (dummy_cascode, cascode_y, edges["array"][1] - inset)):
            x = inner + UNIT_SPACE
            trans = db.DTrans(x, y) if sign > 0 else db.DTrans(db.DTrans.M90, -x, y)
            start = x + draw_dummy(pen.moved(trans), device, dummy_geometry)
            pen.box(kit.METAL1, sign * start, y, sign * edges["ring"], y + above(ISLAND)[1])
    return stubs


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
    join_inner = dummy_edge + END_GAP
    join_outer = join_inner + JOIN_WIDTH
    island = (join_inner + JOIN_WIDTH / 2 - ISLAND_SIDE / 2, join_inner + JOIN_WIDTH / 2 + ISLAND_SIDE / 2)
    tab = (island[1] + CEX_GAP, island[1] + CEX_GAP + TAB)
    mim = (tab[1] + PLATE_MARGIN, tab[1] + PLATE_MARGIN + CEX_SIDE)
    ring_inner_x = mim[1] + PLATE_MARGIN + RING_GAP
    ring_inner_y = max(rows["top"], CEX_SIDE / 2 + PLATE_MARGIN) + RING_GAP
    edges = {"geometry": geometry, "array": (-array_edge, array_edge), "cascode_join": cascode_join,
             "ring": ring_inner_x + RING_WIDTH / 2}

    # HALVES: the lower half mirrors the upper one with the sides swapped
    upper = row_pattern(columns)
    stubs = {}
    for half, flip in ((+1, db.DTrans.R0), (-1, db.DTrans.M0)):
        sides = upper if half > 0 else [SWAP[side] for side in upper]
        near = "p" if half > 0 else "n"
        stubs[half] = draw_half(pen.moved(db.DTrans(flip)), {"columns": sides, "near": near},
                                (unit, cascode, dummy, dummy), rows, edges)

    # OUT BUSES on Metal4, p above the centre line and n below, each widening towards its port
    for side, sign in (("p", +1), ("n", -1)):
        xs = sorted(x for half in (+1, -1) for x, _ in stubs[half]["out"][side])
        port = JOIN_SIDE[side]
        ordered = xs if port < 0 else xs[::-1]
        end = ordered[0] + port * STUB_WIDTH / 2
        spans = []
        for index, x in enumerate(ordered):
            start = end if index == 0 else ordered[index - 1]
            share = (len(ordered) - index) / len(ordered)
            spans.append((start, x, max(STUB_WIDTH, kit.snap(FULL_WIDTH * share))))
        spans.append((ordered[-1], ordered[-1] - port * STUB_WIDTH / 2, STUB_WIDTH))
        bus(pen, kit.METAL4, rows["out_lane"], sign, spans)
        pen.label(kit.METAL4_TEXT, f"out_{side}", end - port * 0.2, sign * (rows["out_lane"] + STUB_WIDTH / 2))

    # DRAIN LANES on Metal3 over the cascode lines, p above the centre line and n below
    for side, sign in (("p", +1), ("n", -1)):
        xs = [x for half in (+1, -1) for x, _ in stubs[half]["drain"][side]]
        bus(pen, kit.METAL3, rows["drain_lane"][0], sign,
            [(min(xs) - 0.25, max(xs) + 0.25, rows["drain_lane"][1] - rows["drain_lane"][0])])

    # GATE-SOURCE STACKS: source on Metal3, gate on Metal4 over its middle
    for half in (+1, -1):
        near_side = "p" if half > 0 else "n"
        for lane, side in (("near", near_side), ("far", SWAP[near_side])):
            stack = rows["stacks"][lane]
            direction = JOIN_SIDE[side]
            join = direction * join_outer
            for kind, layer, width, y in (("source", kit.METAL3, SOURCE_BUS_WIDTH, stack[0]),
                                          ("gate", kit.METAL4, GATE_BUS_WIDTH, gate_band(stack)[0])):
                xs = [x for owner in ("p", "n") for x, place in stubs[half][kind][owner] if place == lane]
                stub = STUB_WIDTH if kind == "source" else GATE_STUB_WIDTH
                far_end = max(xs) + stub / 2 if direction < 0 else min(xs) - stub / 2
                start = join if kind == "source" else join - direction * (JOIN_WIDTH - GATE_BUS_WIDTH) / 2
                bus(pen, layer, y, half, [(start, far_end, width)])

    # JOINS AND CEX at each side's own end
    cex = kit.device(layout, "cmim", w=f"{CEX_SIDE}u", l=f"{CEX_SIDE}u")
    for side in ("p", "n"):
        direction = JOIN_SIDE[side]
        end_pen = pen.moved(db.DTrans(db.DTrans.M90)) if direction < 0 else pen
        top_stack = rows["stacks"]["near" if side == "p" else "far"]
        bottom_stack = rows["stacks"]["far" if side == "p" else "near"]
        low, high = -bottom_stack[1], top_stack[1]
        end_pen.box(kit.METAL3, join_inner, low, join_outer, high)
        middle = join_inner + JOIN_WIDTH / 2
        gate_low, gate_high = -gate_band(bottom_stack)[1], gate_band(top_stack)[1]
        end_pen.box(kit.METAL4, middle - GATE_BUS_WIDTH / 2, gate_low, middle + GATE_BUS_WIDTH / 2, gate_high)

        # gate up to the top plate through a Metal5 island and TopMetal1
        half_island = ISLAND_SIDE / 2
        end_pen.box(kit.METAL5, island[0], -half_island, island[1], half_island)
        end_pen.cuts(kit.VIA4, middle - GATE_BUS_WIDTH / 2, -half_island, middle + GATE_BUS_WIDTH / 2, half_island)
        end_pen.cuts(kit.TOPVIA1, island[0], -half_island, island[1], half_island)
        end_pen.box(kit.TOPMETAL1, island[0], -half_island, (mim[0] + mim[1]) / 2, half_island)

        # source to the bottom plate through a tab beside it
        end_pen.place(cex, mim[0], -CEX_SIDE / 2)
        end_pen.box(kit.METAL3, join_outer, -half_island, tab[1], half_island)
        end_pen.box(kit.METAL4, tab[0], -half_island, tab[1], half_island)
        end_pen.box(kit.METAL5, tab[0], -half_island, mim[0], half_island)
        end_pen.cuts(kit.VIA3, tab[0], -half_island, tab[1], half_island)
        end_pen.cuts(kit.VIA4, tab[0], -half_island, tab[1], half_island)

        end_pen.label(kit.METAL4_TEXT, f"gate_{side}", middle, gate_high - GATE_BUS_WIDTH / 2)
        end_pen.label(kit.METAL3_TEXT, f"source_{side}", join_inner + 0.2, high - 0.2)

    # CASCODE JOIN at the right end
    line_top = rows["cascode_y"] + FINGER_WIDTH + GATE_BAR[1]
    half_join = CASCODE_WIDTH / 2
    pen.box(kit.METAL2, cascode_join - half_join, -line_top, cascode_join + half_join, line_top)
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
    outline = top.dbbox()
    print(f"{target}: {outline.width():.2f} x {outline.height():.2f} um")
