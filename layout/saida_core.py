"""Assembles the five drawn blocks into the core, with the wires between them, the rails and the pins."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import floorplan  # noqa: E402
import kit  # noqa: E402
from kit import db, LayoutError  # noqa: E402

FOLDER = Path("build") / "layout"

LAYER = {"Metal1": kit.METAL1, "Metal2": kit.METAL2, "Metal3": kit.METAL3, "Metal4": kit.METAL4,
         "Metal5": kit.METAL5, "TopMetal1": kit.TOPMETAL1, "TopMetal2": kit.TOPMETAL2}
TEXT = {"Metal1": kit.METAL1_TEXT, "Metal2": kit.METAL2_TEXT, "Metal3": kit.METAL3_TEXT,
        "Metal4": kit.METAL4_TEXT, "Metal5": kit.METAL5_TEXT, "TopMetal1": kit.TOPMETAL1_TEXT,
        "TopMetal2": kit.TOPMETAL2_TEXT}
ORDER = list(LAYER)

# EDGE RINGS (um in from the core's edge)
TIE_WIDTH = 1.0          # ptap ring, vss
VDD_RING = (1.5, 3.5)    # TopMetal1 vdd ring; the pins leave the bottom over it on TopMetal2 and under it on Metal5
VDD_STRAP = 1.9          # TopMetal1 straps from the ring to the blocks

# SOURCE LINES (um)
SOURCE_TOP_GAP = 3.5     # the exit's TopMetal1 starts this far out of the join, clear of the gate join
SOURCE_RING_SPACE = 1.7  # and stops this far short of the vdd ring

# OUT LINES
# Above the tuned load's junction the out line carries the whole drain current to its pin on
# its own. It turns back onto TopMetal2 this far below the vdd ring.
OUT_TOP = {"p": ("TopMetal2", 2.0), "n": ("TopMetal2", 2.0)}
OUT_TURN = 4.0
# Both out lines cross the pair's two top gate lanes: gate_p's near lane, which is lower, and
# gate_n's far lane, which out_p crosses near its end. Each line carries a pad over the near lane,
# the same on both sides, from CROSSING_PAD_INNER out to the cascode lines' spacing; it makes each
# line's coupling to the other side's gate match its image's (0.60 and 0.61 fF in the extraction,
# against 0.59 and 0.46 without the pads).
CROSSING_PAD_INNER = 30.0
TOPMETAL2_SPACE = 2.0      # TM2.b
BUS_CLEAR = 1.5          # the crossings are counted from this far above the out buses' centre lines
SWITCH_HEAD = 2.5        # Metal1 pad on the switch's out head, um

# STATIC PINS (x of each line at the bottom edge)
LOW_GAIN_X = 0.0         # on the centre line, so that it crosses both sides' lanes alike
STATIC_LINE = ("Metal5", 0.5)

PATHS = []
# Blocks whose scripts record full-current paths; the gain switch carries none
RECORDED = ("input_pair", "bias_mirror", "tuned_load", "cascode_bias")


class Core:
    """The core's top cell, with a pen that draws in core um."""

    def __init__(self):
        self.layout, self.top = kit.new_layout("saida_core")

    def box(self, layer, x1, y1, x2, y2):
        kit.box(self.top, LAYER[layer], min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def line(self, layer, width, points):
        """Straight segments of one width through POINTS, each end carried half a width on."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise LayoutError(f"a {layer} segment from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def stack(self, bottom, top, x, y, columns=2, rows=2, top_columns=1, top_rows=1, top2_columns=1, top2_rows=1):
        """The kit's via stack from BOTTOM to TOP centred on (x, y); the cell is returned for its cut count."""
        if ORDER.index(bottom) >= ORDER.index(top):
            raise LayoutError(f"a via stack from {bottom} to {top} goes nowhere")
        cell = kit.via_stack(self.layout, bottom, top, columns, rows, top_columns, top_rows, top2_columns, top2_rows)
        kit.place(self.top, cell, x, y)
        return cell

    def label(self, layer, text, x, y):
        kit.label(self.top, TEXT[layer], text, x, y)


# PLACEMENT
def place_blocks(core, blocks):
    """Reads every block's GDS into the core's layout and places its top cell."""
    for name, block in blocks.items():
        before = {cell.cell_index() for cell in core.layout.each_cell()}
        core.layout.read(str(FOLDER / f"{name}.gds"))
        added = [core.layout.cell(index) for index in
                 {cell.cell_index() for cell in core.layout.each_cell()} - before]
        tops = [cell for cell in added if cell.name == name]
        if len(tops) != 1:
            raise LayoutError(f"{name}.gds: no top cell named {name}")
        core.top.insert(db.DCellInstArray(tops[0].cell_index(), block.trans))


def block_paths(blocks):
    """Every block's current-density records, moved into the core's frame."""
    records = []
    for name in RECORDED:
        block = blocks[name]
        path = FOLDER / f"{name}.paths.json"
        if not path.is_file():
            raise LayoutError(f"{path}: no path records; run the block's layout script")
        for record in json.loads(path.read_text())["paths"]:
            moved = dict(record, name=f"{name}: {record['name']}")
            if "line" in record:
                x1, y1, x2, y2 = record["line"]
                a, b = block.trans * db.DPoint(x1, y1), block.trans * db.DPoint(x2, y2)
                moved["line"] = [round(value, 4) for value in (a.x, a.y, b.x, b.y)]
            else:
                area = db.DBox(*record["box"]).transformed(block.trans)
                moved["box"] = [round(value, 4) for value in (area.left, area.bottom, area.right, area.top)]
            records.append(moved)
    return records


# RINGS
def draw_rings(core, outline):
    """The ptap tie ring at the edge and the vdd ring's top; its sides and bottom follow the supplies."""
    left, bottom, right, top = outline.left, outline.bottom, outline.right, outline.top
    width, height = right - left, top - bottom
    vertical = kit.device(core.layout, "ptap1", w=f"{TIE_WIDTH}u", l=f"{height:.3f}u")
    horizontal = kit.device(core.layout, "ptap1", w=f"{width - 2 * TIE_WIDTH:.3f}u", l=f"{TIE_WIDTH}u")
    for x in (left, right - TIE_WIDTH):
        kit.place(core.top, vertical, x, bottom)
        core.box("Metal1", x, bottom, x + TIE_WIDTH, top)
    for y in (bottom, top - TIE_WIDTH):
        kit.place(core.top, horizontal, left + TIE_WIDTH, y)
        core.box("Metal1", left, y, right, y + TIE_WIDTH)
    core.label("Metal1", "vss", 0, top - TIE_WIDTH / 2)

    inner, outer = VDD_RING
    core.box("TopMetal1", left + inner, top - outer, right - inner, top - inner)
    return {"left": (left + inner, left + outer), "right": (right - outer, right - inner),
            "top": (top - outer, top - inner)}


def vdd_ring_sides(core, ring, bottom):
    for x1, x2 in (ring["left"], ring["right"]):
        core.box("TopMetal1", x1, bottom, x2, ring["top"][1])
    core.label("TopMetal1", "vdd", 0, (ring["top"][0] + ring["top"][1]) / 2)


# NETS
def draw_gates(core, blocks, wires, outline):
    pair = blocks["input_pair"]
    for side in ("p", "n"):
        feed = wires[f"Cw_gate_{side}_feed"]
        riser = wires[f"Cw_gate_{side}_riser"]
        pin = wires[f"Cw_gate_{side}_pin"]
        pad, foot = feed["points"][0], feed["points"][-1]
        core.stack("Metal1", "Metal5", *pad)
        core.line("Metal5", feed["width"], feed["points"])
        core.stack("Metal5", "TopMetal2", *foot)
        core.line("TopMetal2", riser["width"], riser["points"])
        core.stack("TopMetal1", "TopMetal2", *riser["points"][-1])
        # The gate line is in series with the input, so four TopVia2 cuts run down the join
        join = pair.port(f"gate_{side}")
        core.stack("TopMetal1", "TopMetal2", *join, top2_columns=1, top2_rows=4)
        edge = outline.right if side == "n" else outline.left
        # from the stack's inner edge, clear of the cascode line beside the join
        outward = 1 if side == "n" else -1
        half = pin["width"] / 2
        core.box("TopMetal2", join[0] - outward * 0.95, join[1] - half, edge, join[1] + half)
        core.label("TopMetal2", f"gate_{side}", edge + (0.5 if side == "p" else -0.5), join[1])


def draw_sources(core, blocks, wires, outline, ring):
    for side in ("p", "n"):
        exit_line = wires[f"Cw_source_{side}_exit"]
        pin = wires[f"Cw_source_{side}_pin"]
        start, turn = exit_line["points"]
        sign = 1 if turn[0] > start[0] else -1
        half_exit, half_pin = exit_line["width"] / 2, pin["width"] / 2

        # The exit overlaps the join's own Metal5 by a micron. TopMetal1 doubles it from clear of
        # the gate join to the vdd ring's space, with TopVia1 all along, and TopVia2 joins it to
        # the pin line wherever the two overlap.
        core.line("Metal5", exit_line["width"], [(start[0] - sign * 1.0, start[1]), turn])
        inner = start[0] + sign * SOURCE_TOP_GAP
        ring_side = ring["right"][0] if sign > 0 else ring["left"][1]
        outer = ring_side - sign * SOURCE_RING_SPACE
        low, high = start[1] - half_exit, start[1] + half_exit
        core.box("TopMetal1", inner, low, outer, high)
        kit.cuts(core.top, kit.TOPVIA1, min(inner, outer), low, max(inner, outer), high)
        overlap = (max(min(inner, outer), turn[0] - half_pin), min(max(inner, outer), turn[0] + half_pin))
        kit.cuts(core.top, kit.TOPVIA2, overlap[0], low, overlap[1], high)
        core.line("TopMetal2", pin["width"], [(turn[0], high - half_pin), (turn[0], outline.bottom + half_pin)])
        core.label("TopMetal2", f"source_{side}", turn[0], outline.bottom + 0.5)

        current = f"drain_{side}"
        middle = (start[0] + inner) / 2
        kit.path_line(PATHS, f"source_{side} exit", current, 1.0, ["Metal5"],
                      middle, low - 0.3, middle, high + 0.3)
        kit.path_cuts(PATHS, f"source_{side} exit TopVia1", current, 1.0, "TopVia1",
                      min(inner, outer), low, max(inner, outer), high)
        kit.path_cuts(PATHS, f"source_{side} exit TopVia2", current, 1.0, "TopVia2",
                      overlap[0], low, overlap[1], high)
        below = (low + outline.bottom) / 2
        kit.path_line(PATHS, f"source_{side} pin line", current, 1.0, ["TopMetal2"],
                      turn[0] - half_pin - 0.3, below, turn[0] + half_pin + 0.3, below)


def draw_outs(core, blocks, wires, outline, ring):
    pair, switch, load = blocks["input_pair"], blocks["gain_switch"], blocks["tuned_load"]
    for side in ("p", "n"):
        line = wires[f"Cw_out_{side}_line"]
        deq = wires[f"Cw_out_{side}_deq"]
        port = pair.port(f"out_{side}")
        x = line["points"][0][0]
        current = f"drain_{side}"

        # Two TopVia2 cuts on the bus end, the landing running inwards along the bus
        inward = 1 if port[0] < 0 else -1
        bus_end = port[0] - inward * 0.4
        landing_x = bus_end + inward * 1.93
        core.stack("TopMetal1", "TopMetal2", landing_x, port[1], top2_columns=2, top2_rows=1)
        kit.path_cuts(PATHS, f"out_{side} landing TopVia2", current, 1.0, "TopVia2",
                      landing_x - 2.0, port[1] - 1.0, landing_x + 2.0, port[1] + 1.0)

        # up on TopMetal2 over the switch's port and the tuned load's junction
        junction = deq["points"][0][1]
        core.line("TopMetal2", line["width"], [(x, port[1]), (x, junction)])
        # The switch's half of the shunt is about 35 ohm, so its head gets a Metal1 pad out past
        # the block's edge and a stack of many cuts, which keep the joint near 1 ohm
        switch_port = switch.port(f"out_{side}")
        outward = -1 if switch_port[0] < 0 else 1
        head_x = switch_port[0] + outward * (SWITCH_HEAD - 0.15) / 2
        core.box("Metal1", switch_port[0] - outward * 0.15, switch_port[1] - 1.5,
                 switch_port[0] + outward * (SWITCH_HEAD - 0.15), switch_port[1] + 1.5)
        core.stack("Metal1", "TopMetal2", head_x, switch_port[1], columns=5, rows=6, top_columns=2, top_rows=2,
                   top2_columns=2, top2_rows=2)
        core.stack("Metal5", "TopMetal2", x, junction)
        head = load.port(f"out_{side}")
        core.stack("Metal1", "Metal5", *head)
        core.line("Metal5", deq["width"], [(x, junction), head])
        middle = (port[1] + switch_port[1]) / 2
        kit.path_line(PATHS, f"out_{side} line over the pair", current, 1.0, ["TopMetal2"],
                      x - 1.3, middle, x + 1.3, middle)

        # From the junction to the pin the line carries the side's whole current alone
        layer, width = OUT_TOP[side]
        turn = ring["top"][0] - OUT_TURN
        if layer != "TopMetal2":
            core.stack(layer, "TopMetal2", x, junction)
            core.stack(layer, "TopMetal2", x, turn)
            for name, y in (("junction", junction), ("turn", turn)):
                for cut in stack_cuts(layer, "TopMetal2"):
                    kit.path_cuts(PATHS, f"out_{side} {name} stack {cut}", current, 1.0, cut,
                                  x - 1.5, y - 1.5, x + 1.5, y + 1.5)
        core.line(layer, width, [(x, junction), (x, turn)])
        core.line("TopMetal2", line["width"], [(x, turn), (x, outline.top - 1)])
        core.label("TopMetal2", f"out_{side}", x, outline.top - 0.5)
        middle = (junction + turn) / 2
        kit.path_line(PATHS, f"out_{side} line to its pin", current, 1.0, [layer],
                      x - width / 2 - 0.3, middle, x + width / 2 + 0.3, middle)


def lane_crossings(pair, x, width):
    """The pair's TopMetal1 pieces that an out line at X crosses above both out buses, as (bottom, top)."""
    layout = db.Layout()
    layout.read(str(FOLDER / "input_pair.gds"))
    index = layout.find_layer(*kit.TOPMETAL1)
    lanes = db.Region(layout.top_cell().begin_shapes_rec(index))
    lanes.transform(pair.trans.to_itype(layout.dbu))
    above = max(abs(pair.port(f"out_{side}")[1]) for side in ("p", "n")) + BUS_CLEAR
    strip = db.DBox(x - width / 2, above, x + width / 2, pair.box().top).to_itype(layout.dbu)
    pieces = (lanes & db.Region(strip)).merged()
    return sorted((box.bottom * layout.dbu, box.top * layout.dbu) for box in (piece.bbox() for piece in pieces.each()))


def draw_crossings(core, pair, wires):
    """A TopMetal2 pad on each out line over the first gate lane it crosses, the same on both sides."""
    outer = floorplan.CASCODE_X - floorplan.PIN_LINE[1] / 2 - TOPMETAL2_SPACE
    for side in ("p", "n"):
        x = wires[f"Cw_out_{side}_line"]["points"][0][0]
        lanes = lane_crossings(pair, x, wires[f"Cw_out_{side}_line"]["width"])
        if not lanes:
            raise LayoutError(f"input_pair: the out_{side} line crosses no TopMetal1 above the out buses")
        sign = 1 if x > 0 else -1
        if not CROSSING_PAD_INNER < abs(x) < outer:
            raise LayoutError(f"out_{side} line at x = {x:g} um lies outside its crossing pad")
        bottom, top = lanes[0]
        core.box("TopMetal2", sign * CROSSING_PAD_INNER, bottom, sign * outer, top)


def stack_cuts(bottom, top):
    cuts = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4", "TopMetal1": "TopVia1",
            "TopMetal2": "TopVia2"}
    return [cuts[layer] for layer in ORDER[ORDER.index(bottom) + 1:ORDER.index(top) + 1]]


def draw_cascode(core, blocks, wires):
    jog, line = wires["Cw_cascode_jog"], wires["Cw_cascode_line"]
    core.line("Metal2", jog["width"], jog["points"])
    core.stack("Metal2", "TopMetal2", *jog["points"][-1])
    core.line("TopMetal2", line["width"], line["points"])
    core.stack("TopMetal1", "TopMetal2", *line["points"][-1])
    # the line's image on the left, which ends open at the same height
    jog, line = wires["Cw_cascode_image_jog"], wires["Cw_cascode_image"]
    core.line("Metal2", jog["width"], jog["points"])
    core.stack("Metal2", "TopMetal2", *jog["points"][-1])
    core.line("TopMetal2", line["width"], line["points"])


def draw_static_pins(core, blocks, outline):
    switch, mirror = blocks["gain_switch"], blocks["bias_mirror"]
    port = switch.port("low_gain")
    core.stack("Metal1", "TopMetal2", *port)
    core.line("TopMetal2", 2.0, [port, (LOW_GAIN_X, port[1]), (LOW_GAIN_X, outline.bottom + 1)])
    core.label("TopMetal2", "low_gain", LOW_GAIN_X, outline.bottom + 0.5)

    layer, width = STATIC_LINE
    for name in ("iref", "enable"):
        x, y = mirror.port(name)
        core.stack("Metal1", layer, x, y)
        core.line(layer, width, [(x, y), (x, outline.bottom + width / 2)])
        core.label(layer, name, x, outline.bottom + 0.5)


def draw_supplies(core, blocks, outline, ring):
    pair, switch, load = blocks["input_pair"], blocks["gain_switch"], blocks["tuned_load"]
    bias, mirror = blocks["cascode_bias"], blocks["bias_mirror"]
    pair_box = pair.box()

    # vss: the pair's ring to the tie ring, the switch and the cascode bias down onto the pair's ring
    for sign in (-1, 1):
        for y in (-20.0, 20.0):
            x1, x2 = sorted((sign * (pair_box.right - 0.5), sign * (outline.right - 0.5)))
            core.box("Metal1", x1, y - 0.5, x2, y + 0.5)
    tie = switch.port("vss")
    for x in (tie[0], -tie[0]):
        core.box("Metal1", x - 0.5, pair_box.top - 0.5, x + 0.5, tie[1])
    tie = bias.port("vss")
    core.box("Metal1", tie[0] - 0.5, pair_box.top - 0.5, tie[0] + 0.5, tie[1])
    tie = load.port("vss")
    core.box("Metal1", outline.left + 0.5, tie[1] - 0.45, tie[0], tie[1] + 0.45)
    # The mirror's tie strip is 0.6 um high between finger ends, so its stack is one row of cuts
    tie = mirror.port("vss")
    core.stack("Metal1", "Metal3", *tie, columns=3, rows=1)
    core.line("Metal3", 0.5, [tie, (tie[0], outline.bottom + TIE_WIDTH / 2)])
    core.stack("Metal1", "Metal3", tie[0], outline.bottom + TIE_WIDTH / 2)

    # vdd: straps from the ring's top down to the switch's n-well tie and the tuned load, a
    # Metal1 riser from the cascode bias, and a riser from the mirror's tie down to the ring's
    # bottom side. A strap along the mirror's top would lie beside the input pair's bottom gate
    # lane, which is gate_p's alone, and couple vdd to one gate only.
    top = ring["top"][0]
    tie = switch.port("vdd")
    for x in (tie[0], -tie[0]):
        core.stack("Metal1", "TopMetal1", x, tie[1])
        core.box("TopMetal1", x - VDD_STRAP / 2, tie[1], x + VDD_STRAP / 2, top)
    tie = load.port("vdd")
    core.stack("Metal1", "TopMetal1", *tie)
    core.box("TopMetal1", tie[0] - VDD_STRAP / 2, tie[1], tie[0] + VDD_STRAP / 2, top)
    tie = bias.port("vdd")
    riser = (ring["top"][0] + ring["top"][1]) / 2
    core.box("Metal1", tie[0] - 0.25, tie[1] - 0.15, tie[0] + 0.25, riser)
    core.stack("Metal1", "TopMetal1", tie[0], riser)
    tie = mirror.port("vdd")
    core.stack("Metal1", "TopMetal1", *tie)
    bottom = (outline.bottom + VDD_RING[0], outline.bottom + VDD_RING[1])
    core.box("TopMetal1", ring["left"][0], bottom[0], ring["right"][1], bottom[1])
    core.box("TopMetal1", tie[0] - VDD_STRAP / 2, bottom[1], tie[0] + VDD_STRAP / 2, tie[1])
    vdd_ring_sides(core, ring, bottom[0])


MINIMUM_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64,
                 "TopMetal2": 2.0}


def check_sizes():
    for side, (layer, width) in OUT_TOP.items():
        if layer not in LAYER:
            raise LayoutError(f"OUT_TOP[{side!r}] = {layer}: not one of {', '.join(ORDER)}")
        if width < MINIMUM_WIDTH[layer]:
            raise LayoutError(f"OUT_TOP[{side!r}]: {width} um is under {layer}'s minimum width of "
                              f"{MINIMUM_WIDTH[layer]} um")


def main():
    check_sizes()
    blocks = floorplan.read_blocks(FOLDER)
    outline = floorplan.plan(blocks)
    wires = {}
    for element, net, start, end, (layer, width), points in floorplan.route(blocks, outline):
        wires[element] = {"net": net, "layer": layer, "width": width, "points": points}

    core = Core()
    place_blocks(core, blocks)
    ring = draw_rings(core, outline)
    draw_gates(core, blocks, wires, outline)
    draw_sources(core, blocks, wires, outline, ring)
    draw_outs(core, blocks, wires, outline, ring)
    draw_crossings(core, blocks["input_pair"], wires)
    draw_cascode(core, blocks, wires)
    draw_static_pins(core, blocks, outline)
    draw_supplies(core, blocks, outline, ring)
    return core, block_paths(blocks) + PATHS, outline


if __name__ == "__main__":
    try:
        core, paths, outline = main()
    except (LayoutError, floorplan.FloorplanError) as error:
        sys.exit(f"saida_core: {error}; no GDS written")
    target = kit.write(core.layout, core.top, "saida_core")
    kit.write_paths(paths, "saida_core")
    print(f"{target}: {outline.width():.2f} x {outline.height():.2f} um, {outline.width() * outline.height():.0f} um2")
