import sys

import kit

# SIZES
REPLICA_WIDTH = 20.0       # um, total
REPLICA_FINGERS = 10
REPLICA_LENGTH = 0.13
LIFT_WIDTH = 1.0           # XRod
LIFT_LENGTH = 5.0
FEED_WIDTH = 0.5           # XRbp and XRbn
FEED_LENGTH = 20.0
CAP_SIDE = 20.0            # XCdec, square
SWITCH_WIDTH = 10.0        # XMsw, total
SWITCH_FINGERS = 4
INVERTER_P_WIDTH = 1.0     # XMip
INVERTER_N_WIDTH = 0.5     # XMin

# SPACING
FEED_GAP = 1.5             # between the two feed bodies
COLUMN_GAP = 2.0           # between the feeds, the lift and the replica
BUS_HEIGHT = 0.5
TIE_GAP = 0.98             # active to a tie's active, as under the replica
INVERTER_GAP = 1.5         # nmos to pmos active, room for the joined gate and the enable contact
PAD_WIDTH = 0.29           # Metal1 under a Via1 on a 0.16 um strip
RISER_WIDTH = 0.5          # Metal2 from the switch drains to the iref bus


def check_fingers(name, width, fingers):
    finger_nm = width * 1000 / fingers
    if finger_nm < 150 or abs(finger_nm - round(finger_nm / 10) * 10) > 1e-6:
        raise kit.LayoutError(f"{name} = {width} over {fingers} fingers gives "
                              f"{finger_nm:g} nm a finger: it must be at least 150 nm and a multiple of 10 nm")


def check_sizes():
    if not isinstance(REPLICA_FINGERS, int) or REPLICA_FINGERS < 1:
        raise kit.LayoutError(f"REPLICA_FINGERS = {REPLICA_FINGERS}: give a whole number of at least 1")
    check_fingers("REPLICA_WIDTH", REPLICA_WIDTH, REPLICA_FINGERS)
    if REPLICA_LENGTH < 0.13:
        raise kit.LayoutError(f"REPLICA_LENGTH = {REPLICA_LENGTH}: the kit's minimum is 0.13 um")
    for name, value in (("LIFT_WIDTH", LIFT_WIDTH), ("LIFT_LENGTH", LIFT_LENGTH),
                        ("FEED_WIDTH", FEED_WIDTH), ("FEED_LENGTH", FEED_LENGTH)):
        if value < 0.5:
            raise kit.LayoutError(f"{name} = {value}: rppd needs at least 0.5 um")
    if not isinstance(SWITCH_FINGERS, int) or SWITCH_FINGERS < 2 or SWITCH_FINGERS % 2:
        raise kit.LayoutError(f"SWITCH_FINGERS = {SWITCH_FINGERS}: give an even number of at least 2, "
                              "so that both outer strips are sources")
    check_fingers("SWITCH_WIDTH", SWITCH_WIDTH, SWITCH_FINGERS)
    for name, value in (("INVERTER_P_WIDTH", INVERTER_P_WIDTH), ("INVERTER_N_WIDTH", INVERTER_N_WIDTH)):
        if value < 0.15 or abs(value * 100 - round(value * 100)) > 1e-6:
            raise kit.LayoutError(f"{name} = {value}: give at least 0.15 um on the 10 nm grid")
    if not 2.0 <= CAP_SIDE <= 75.0:
        raise kit.LayoutError(f"CAP_SIDE = {CAP_SIDE}: this floor plan draws a cmim side from 2 to 75 um")


def boxes(cell, layer):
    """The boxes of one layer in a device cell, in um, sorted by x."""
    index = cell.layout().layer(*layer)
    found = [shape.bbox() for shape in cell.shapes(index).each() if shape.is_box() or shape.is_polygon()]
    return sorted(((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000) for b in found))


def heads(resistor):
    """The bottom and top Metal1 heads of an rppd cell."""
    metal = sorted(boxes(resistor, kit.METAL1), key=lambda b: b[1])
    return metal[0], metal[-1]


def shift(b, x, y):
    return (b[0] + x, b[1] + y, b[2] + x, b[3] + y)


def strips_of(cell, x, y):
    """A device's source and drain strips, placed at (x, y), once each from the left."""
    return sorted({shift(b, x, y) for b in boxes(cell, kit.METAL1)})


def via_column(cell, x, y1, y2):
    """Via1 cuts up a strip between y1 and y2 under a Metal1 pad and a Metal2 strip."""
    kit.box(cell, kit.METAL1, x - PAD_WIDTH / 2, y1, x + PAD_WIDTH / 2, y2)
    kit.box(cell, kit.METAL2, x - PAD_WIDTH / 2, y1, x + PAD_WIDTH / 2, y2)
    return kit.cuts(cell, kit.VIA1, x - PAD_WIDTH / 2, y1, x + PAD_WIDTH / 2, y2, margin=0.05)


def draw():
    check_sizes()
    layout, top = kit.new_layout("bias_mirror")

    replica = kit.device(layout, "nmos", w=f"{REPLICA_WIDTH:g}u", l=f"{REPLICA_LENGTH:g}u", ng=REPLICA_FINGERS)
    lift = kit.device(layout, "rppd", w=f"{LIFT_WIDTH:g}u", l=f"{LIFT_LENGTH:g}u")
    feed = kit.device(layout, "rppd", w=f"{FEED_WIDTH:g}u", l=f"{FEED_LENGTH:g}u")
    cap = kit.device(layout, "cmim", w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u")

    # FEEDS AND LIFT
    # Every resistor body ends at y = crest, so the iref heads line up under one bus
    crest = max(FEED_LENGTH, LIFT_LENGTH)
    bus_y = crest + 1.0
    feed_p_x = 0.0
    feed_n_x = FEED_WIDTH + FEED_GAP
    lift_x = feed_n_x + FEED_WIDTH + COLUMN_GAP
    kit.place(top, feed, feed_p_x, crest - FEED_LENGTH)
    kit.place(top, feed, feed_n_x, crest - FEED_LENGTH)
    kit.place(top, lift, lift_x, crest - LIFT_LENGTH)

    feed_bottom, feed_top = heads(feed)
    lift_bottom, lift_top = heads(lift)
    feed_p_out = shift(feed_bottom, feed_p_x, crest - FEED_LENGTH)
    feed_n_out = shift(feed_bottom, feed_n_x, crest - FEED_LENGTH)
    feed_p_in = shift(feed_top, feed_p_x, crest - FEED_LENGTH)
    feed_n_in = shift(feed_top, feed_n_x, crest - FEED_LENGTH)
    lift_out = shift(lift_bottom, lift_x, crest - LIFT_LENGTH)
    lift_in = shift(lift_top, lift_x, crest - LIFT_LENGTH)

    # REPLICA
    active = boxes(replica, kit.ACTIV)
    active_width = max(b[2] for b in active) - min(b[0] for b in active)
    active_height = max(b[3] for b in active) - min(b[1] for b in active)
    replica_x = lift_x + LIFT_WIDTH + COLUMN_GAP
    # The gate strap's Metal1 tops out 1 um under the lift's low head
    replica_y = lift_out[1] - 1.0 - active_height - 0.48
    kit.place(top, replica, replica_x, replica_y)
    active_top = replica_y + active_height

    # Strips alternate source and drain from the left; drains rise to the gate strap
    strips = [shift(s, replica_x, replica_y) for s in boxes(replica, kit.METAL1)]
    drains = strips[1::2]
    centres = [(g[0] + g[2]) / 2 + replica_x for g in boxes(replica, kit.GATPOLY)]
    gate = kit.gate_strap(top, centres, active_top + 0.10)
    kit.box(top, kit.METAL1, lift_out[0], gate[1], max(gate[2], drains[-1][2]), gate[3])
    kit.box(top, kit.METAL1, lift_out[0], gate[1], lift_out[2], lift_out[3])
    for drain in drains:
        kit.box(top, kit.METAL1, drain[0], drain[3] - 0.01, drain[2], gate[1] + 0.01)

    # SUBSTRATE TIES
    tie = kit.device(layout, "ptap1", w=f"{active_width:g}u", l="0.6u")
    tie_y = replica_y - 0.18 - 0.8 - 0.6
    kit.place(top, tie, replica_x, tie_y)
    tie_metal = shift(boxes(tie, kit.METAL1)[0], replica_x, tie_y)
    for source in strips[0::2]:
        kit.box(top, kit.METAL1, source[0], tie_metal[3] - 0.01, source[2], source[1] + 0.01)

    # POWER-DOWN SWITCH
    # Under the replica's tie, so its sources rise into the same vss strip; its drains reach the
    # iref bus on Metal2 up the gap between the lift and the replica, away from the feeds.
    switch = kit.device(layout, "nmos", w=f"{SWITCH_WIDTH:g}u", l=f"{REPLICA_LENGTH:g}u", ng=SWITCH_FINGERS)
    switch_height = SWITCH_WIDTH / SWITCH_FINGERS
    switch_x = replica_x
    switch_y = tie_y - TIE_GAP - switch_height
    kit.place(top, switch, switch_x, switch_y)
    switch_strips = strips_of(switch, switch_x, switch_y)
    switch_top = switch_y + switch_height
    for source in switch_strips[0::2]:
        kit.box(top, kit.METAL1, source[0], source[3] - 0.01, source[2], tie_metal[1] + 0.01)
    switch_drains = switch_strips[1::2]
    via_top = switch_top - 0.05
    for drain in switch_drains:
        via_column(top, (drain[0] + drain[2]) / 2, switch_y + 0.05, via_top)
    riser_x = lift_x + LIFT_WIDTH + COLUMN_GAP / 2
    plate = (riser_x - RISER_WIDTH / 2, via_top - RISER_WIDTH, switch_drains[-1][2] + 0.065, via_top)
    kit.box(top, kit.METAL2, *plate)
    kit.box(top, kit.METAL2, riser_x - RISER_WIDTH / 2, plate[1], riser_x + RISER_WIDTH / 2, bus_y + BUS_HEIGHT)
    riser_cuts = kit.cuts(top, kit.VIA1, riser_x - RISER_WIDTH / 2, bus_y, riser_x + RISER_WIDTH / 2,
                          bus_y + BUS_HEIGHT, margin=0.05)
    switch_centres = [(g[0] + g[2]) / 2 + switch_x for g in boxes(switch, kit.GATPOLY)]
    sleep = kit.gate_strap(top, sorted(set(switch_centres)), switch_y - 0.10, below=True)

    # INVERTER
    # nmos under its own tie, pmos under it in a well over an ntap, drains joined in the gap
    inverter_n = kit.device(layout, "nmos", w=f"{INVERTER_N_WIDTH:g}u", l=f"{REPLICA_LENGTH:g}u", ng=1)
    inverter_p = kit.device(layout, "pmos", w=f"{INVERTER_P_WIDTH:g}u", l=f"{REPLICA_LENGTH:g}u", ng=1)
    well_tie = kit.device(layout, "ptap1", w=f"{active_width:g}u", l="0.6u")
    well_tie_y = sleep[1] - 0.5 - 0.6
    kit.place(top, well_tie, switch_x, well_tie_y)
    inverter_tie = shift(boxes(well_tie, kit.METAL1)[0], switch_x, well_tie_y)
    inverter_n_y = well_tie_y - TIE_GAP - INVERTER_N_WIDTH
    inverter_p_y = inverter_n_y - INVERTER_GAP - INVERTER_P_WIDTH
    kit.place(top, inverter_n, switch_x, inverter_n_y)
    kit.place(top, inverter_p, switch_x, inverter_p_y)
    n_source, n_drain = strips_of(inverter_n, switch_x, inverter_n_y)
    p_source, p_drain = strips_of(inverter_p, switch_x, inverter_p_y)
    kit.box(top, kit.METAL1, n_source[0], n_source[3] - 0.01, n_source[2], inverter_tie[1] + 0.01)
    kit.box(top, kit.METAL1, n_drain[0], p_drain[3] - 0.01, n_drain[2], n_drain[1] + 0.01)

    # joined gates, and enable on a pad left of them in the gap
    gate_x = [(g[0] + g[2]) / 2 + switch_x for g in boxes(inverter_n, kit.GATPOLY)][0]
    kit.box(top, kit.GATPOLY, gate_x - 0.065, p_drain[3], gate_x + 0.065, n_drain[1])
    enable_y = inverter_n_y - INVERTER_GAP / 2
    enable_x = gate_x - 0.75
    kit.box(top, kit.GATPOLY, enable_x - 0.15, enable_y - 0.15, gate_x + 0.065, enable_y + 0.15)
    kit.box(top, kit.CONT, enable_x - 0.08, enable_y - 0.08, enable_x + 0.08, enable_y + 0.08)
    kit.box(top, kit.METAL1, enable_x - 0.15, enable_y - 0.15, enable_x + 0.15, enable_y + 0.15)

    # the joined drains rise on Metal2 over the nmos and its tie to the switch gate
    drain_x = (n_drain[0] + n_drain[2]) / 2
    for y in (enable_y, (sleep[1] + sleep[3]) / 2):
        kit.box(top, kit.METAL1, drain_x - PAD_WIDTH / 2, y - PAD_WIDTH / 2, drain_x + PAD_WIDTH / 2, y + PAD_WIDTH / 2)
        kit.cut(top, kit.VIA1, drain_x, y)
    kit.box(top, kit.METAL2, drain_x - PAD_WIDTH / 2, enable_y - PAD_WIDTH / 2, drain_x + PAD_WIDTH / 2,
            (sleep[1] + sleep[3]) / 2 + PAD_WIDTH / 2)

    # pmos source to the ntap, one well over both
    vdd_tie = kit.device(layout, "ntap1", w=f"{active_width:g}u", l="1u")
    vdd_tie_y = inverter_p_y - 0.3 - 0.31 - 1.0
    kit.place(top, vdd_tie, switch_x, vdd_tie_y)
    vdd_metal = shift(boxes(vdd_tie, kit.METAL1)[0], switch_x, vdd_tie_y)
    kit.box(top, kit.METAL1, p_source[0], vdd_metal[3] - 0.01, p_source[2], p_source[1] + 0.01)
    kit.box(top, kit.NWELL, switch_x - 0.31, vdd_tie_y - 0.31, switch_x + active_width + 0.31,
            inverter_p_y + INVERTER_P_WIDTH + 0.31)

    # the inverter's tie joins the vss strip up the switch's right side
    side_x = switch_x + max(active_width, switch_strips[-1][2] - switch_x + 0.2) + 0.3
    kit.box(top, kit.METAL1, inverter_tie[0], inverter_tie[1], side_x + 0.4, inverter_tie[3])
    kit.box(top, kit.METAL1, side_x, inverter_tie[1], side_x + 0.4, tie_metal[3])

    # STACKS BESIDE THE CAPACITOR
    stack_x = replica_x + active_width + 2.0
    iref_stack_y = bus_y + BUS_HEIGHT / 2
    vss_stack_y = (tie_metal[1] + tie_metal[3]) / 2
    kit.place(top, kit.via_stack(layout, "Metal1", "TopMetal1", 4, 4, 2, 2), stack_x, iref_stack_y)
    kit.place(top, kit.via_stack(layout, "Metal1", "Metal5", 4, 4), stack_x, vss_stack_y)

    # CAPACITOR
    # Top plate on iref through TopMetal1, bottom plate on vss through Metal5
    # The top plate's upper edge lines up with the iref stack, and each strap turns to the plate's centre
    cap_x = stack_x + 2.6
    cap_y = iref_stack_y + 1.05 + 0.55 - CAP_SIDE
    kit.place(top, cap, cap_x, cap_y)
    centre_x = cap_x + CAP_SIDE / 2
    centre_y = cap_y + CAP_SIDE / 2
    for layer, stack_y, half in ((kit.TOPMETAL1, iref_stack_y, 1.05), (kit.METAL5, vss_stack_y, 0.715)):
        kit.box(top, layer, stack_x, stack_y - half, centre_x + half, stack_y + half)
        kit.box(top, layer, centre_x - half, min(stack_y, centre_y) - half,
                centre_x + half, max(stack_y, centre_y) + half)

    # IREF
    # The two feeds meet at their midpoint, so their routing mirrors
    kit.box(top, kit.METAL1, feed_p_in[0], feed_p_in[1], feed_n_in[2], feed_n_in[3])
    middle = (feed_p_in[2] + feed_n_in[0]) / 2
    kit.box(top, kit.METAL1, middle - 0.2, feed_p_in[1], middle + 0.2, bus_y + BUS_HEIGHT)
    kit.box(top, kit.METAL1, lift_in[0], lift_in[1], lift_in[2], bus_y + BUS_HEIGHT)
    kit.box(top, kit.METAL1, middle - 0.2, bus_y, stack_x, bus_y + BUS_HEIGHT)

    # VSS
    kit.box(top, kit.METAL1, min(tie_metal[0], strips[0][0]), tie_metal[1], stack_x, tie_metal[3])

    # GATE PADS
    for pad in (feed_p_out, feed_n_out):
        kit.box(top, kit.METAL1, pad[0], pad[1] - 0.5, pad[2], pad[3])

    # PORTS
    kit.label(top, kit.METAL1_TEXT, "iref", (lift_in[0] + lift_in[2]) / 2, bus_y + BUS_HEIGHT / 2)
    kit.label(top, kit.METAL1_TEXT, "gate_p", (feed_p_out[0] + feed_p_out[2]) / 2, feed_p_out[1] - 0.25)
    kit.label(top, kit.METAL1_TEXT, "gate_n", (feed_n_out[0] + feed_n_out[2]) / 2, feed_n_out[1] - 0.25)
    kit.label(top, kit.METAL1_TEXT, "vss", (tie_metal[0] + tie_metal[2]) / 2, (tie_metal[1] + tie_metal[3]) / 2)
    kit.label(top, kit.METAL1_TEXT, "replica", (gate[0] + gate[2]) / 2, (gate[1] + gate[3]) / 2)
    kit.label(top, kit.METAL1_TEXT, "enable", enable_x, enable_y)
    kit.label(top, kit.METAL1_TEXT, "vdd", (vdd_metal[0] + vdd_metal[2]) / 2, (vdd_metal[1] + vdd_metal[3]) / 2)
    kit.label(top, kit.METAL1_TEXT, "sleep", (sleep[0] + sleep[2]) / 2, (sleep[1] + sleep[3]) / 2)

    # REFERENCE PATH
    # The whole reference current flows from the iref bus through the lift and the gate row into
    # the replica's drains; the feeds and the capacitor carry none at rest.
    paths = []
    for name, head in (("lift, upper head", lift_in), ("lift, lower head", lift_out)):
        kit.path_cuts(paths, f"{name} contacts", "iref", 1.0, "Cont", *head)
    kit.path_line(paths, "lift strap above its upper head", "iref", 1.0, ["Metal1"],
                  lift_in[0] - 0.3, lift_in[3] + 0.1, lift_in[2] + 0.3, lift_in[3] + 0.1)
    row_x = (lift_out[2] + drains[0][0]) / 2
    kit.path_line(paths, "gate row between the lift and the first drain", "iref", 1.0, ["Metal1"],
                  row_x, gate[1] - 0.2, row_x, gate[3] + 0.2)
    inner = len(drains) // 2
    share = 2 / REPLICA_FINGERS
    for role, strip, height in (("drain", drains[inner], active_top + 0.05),
                                ("source", strips[0::2][inner], replica_y - 0.05)):
        middle = (strip[0] + strip[2]) / 2
        kit.path_line(paths, f"replica {role} strip", "iref", share, ["Metal1"],
                      middle - 0.2, height, middle + 0.2, height)
        kit.path_cuts(paths, f"replica {role} strip contacts", "iref", share, "Cont",
                      middle - 0.1, replica_y, middle + 0.1, active_top)

    # With enable low the whole reference current flows down the riser and through the switch,
    # so the switch's path is held to the same current as the replica's
    drain = switch_drains[len(switch_drains) // 2]
    middle = (drain[0] + drain[2]) / 2
    source = switch_strips[0::2][len(switch_drains) // 2]
    kit.path_cuts(paths, "power-down riser, Via1 onto the iref bus", "iref", 1.0, "Via1",
                  riser_x - RISER_WIDTH / 2, bus_y, riser_x + RISER_WIDTH / 2, bus_y + BUS_HEIGHT)
    kit.path_line(paths, "power-down riser", "iref", 1.0, ["Metal2"],
                  riser_x - 0.5, (plate[3] + bus_y) / 2, riser_x + 0.5, (plate[3] + bus_y) / 2)
    share = 2 / SWITCH_FINGERS
    kit.path_cuts(paths, "power-down drain, Via1", "iref", share, "Via1",
                  middle - PAD_WIDTH / 2, switch_y, middle + PAD_WIDTH / 2, switch_top)
    for role, strip in (("drain", drain), ("source", source)):
        centre = (strip[0] + strip[2]) / 2
        if role == "source":
            kit.path_line(paths, "power-down source strip", "iref", share, ["Metal1"],
                          centre - 0.2, switch_top + 0.3, centre + 0.2, switch_top + 0.3)
        kit.path_cuts(paths, f"power-down {role} contacts", "iref", share, "Cont",
                      centre - 0.1, switch_y, centre + 0.1, switch_top)

    target = kit.write(layout, top, "bias_mirror")
    kit.write_paths(paths, "bias_mirror")
    return target


if __name__ == "__main__":
    try:
        target = draw()
    except kit.LayoutError as error:
        sys.exit(f"bias_mirror: {error}")
    print(target)
