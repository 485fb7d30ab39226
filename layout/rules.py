#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

# LAYERS (GDS layer, datatype), as the kit's DRC deck reads them
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
INDUCTOR = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LU_B_UM = 20.0
RESOLUTION_UM = 0.010
SIDES = 1024                # of the circle, which falls 0.2 nm short of it at 25 um

# WIDE-LINE RULES (name, layer, line wider than, run above, space, layer left out of the wide line)
WIDE_RULES = [("M1.e", METAL1, 0.30, 1.0, 0.22, None)]
WIDE_RULES += [(f"M{n}.e", layer, 0.39, 1.0, 0.24, None)
               for n, layer in zip(range(2, 6), (METAL2, METAL3, METAL4, METAL5))]
WIDE_RULES += [(f"M{n}.f", layer, 10.0, 10.0, 0.60, None)
               for n, layer in zip(range(1, 6), (METAL1, METAL2, METAL3, METAL4, METAL5))]
WIDE_RULES += [("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0, INDUCTOR)]

# Turns taking each outward normal (-x, +x, -y, +y) to +y
TURN_TO_UP = {(0, 1): db.Trans.R0, (0, -1): db.Trans.R180, (1, 0): db.Trans.R90, (-1, 0): db.Trans.R270}


class RuleError(Exception):
    pass


# READING

def read_block(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable GDS ({str(error).strip()})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: needs exactly one top cell, found {len(tops)} ({names})")
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: top cell {top.name} draws nothing")
    return layout, top


def flat(layout, top, layer):
    """Every shape of LAYER under the top cell, flattened and merged; empty when the block lacks the layer."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def check_netlist(top):
    """Under the sign-off, the extracted netlist must hold the block that the GDS draws."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        return
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"SIGNOFF_NETLIST {path}: {error.strerror}") from None
    if not re.search(rf"^\.subckt\s+{re.escape(top.name)}\b", text, flags=re.M | re.I):
        raise RuleError(f"SIGNOFF_NETLIST {path} has no subcircuit {top.name}, the top cell of the GDS")


# LU.B

def circle(radius, sides):
    """A polygon inscribed in the circle of RADIUS (dbu), so growing by it never overstates the reach."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def grown(ties, radius, sides):
    """The ties grown by a circle; each edge swept by it is far quicker than the region's own Minkowski sum."""
    pen = circle(radius, sides)
    shapes = db.Region()
    shapes.insert(ties)
    for polygon in ties.each():
        for edge in polygon.each_edge():
            shapes.insert(pen.minkowski_sum(edge, False))
    return shapes.merged()


def reached(nplus, ties, radius):
    return (nplus - grown(ties, radius, SIDES)).is_empty()


def tie_edges(ties):
    starts, ends = [], []
    for polygon in ties.each():
        for edge in polygon.each_edge():
            starts.append((edge.p1.x, edge.p1.y))
            ends.append((edge.p2.x, edge.p2.y))
    return np.array(starts, float), np.array(ends, float)


def nearest_tie(points, starts, ends):
    """Euclidean distance (dbu) from each point to the nearest tie edge, and the point on it.

    The points lie on N+, which never overlaps a tie, so the distance to an edge is the distance to the tie.
    """
    direction = ends - starts
    length2 = np.maximum((direction ** 2).sum(axis=1), 1e-30)
    offset = points[:, None, :] - starts[None, :, :]
    t = np.clip((offset * direction[None]).sum(axis=2) / length2[None], 0, 1)
    foot = starts[None] + t[..., None] * direction[None]
    distance = np.sqrt(((points[:, None, :] - foot) ** 2).sum(axis=2))
    nearest = distance.argmin(axis=1)
    rows = np.arange(len(points))
    return distance[rows, nearest], foot[rows, nearest]


def lu_b(layout, top):
    """The largest distance (um) from N+ outside NWell to a substrate tie, with the worst point and its tie."""
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    wells = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)
    nplus = ((activ - psd - flat(layout, top, NSD_BLOCK)) - wells).merged()
    ties = ((activ & psd) - wells).merged()
    if nplus.is_empty():
        return None
    if ties.is_empty():
        box = nplus.bbox()
        raise RuleError(f"N+ outside NWell ({nplus.area() * layout.dbu ** 2:.1f} um2, within "
                        f"{box.to_dtype(layout.dbu)}) has no substrate tie (Activ in pSD outside NWell): "
                        f"its LU.b distance is unbounded")

    # Largest radius that leaves N+ uncovered, to 1 dbu
    everything = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(everything.width(), everything.height())) + 2
    if not reached(nplus, ties, high):
        raise RuleError("LU.b search lost its upper bound")
    while high - low > 1:
        middle = (low + high) // 2
        if reached(nplus, ties, middle):
            high = middle
        else:
            low = middle

    # The exact distance at every corner of what the low radius leaves uncovered
    left = nplus - grown(ties, low, SIDES)
    points = np.array([(edge.p1.x, edge.p1.y) for polygon in left.each() for edge in polygon.each_edge()], float)
    distance, foot = nearest_tie(points, *tie_edges(ties))
    worst = int(distance.argmax())
    if (high + 1 - distance[worst]) * layout.dbu > RESOLUTION_UM:
        raise RuleError(f"LU.b not resolved to {RESOLUTION_UM} um: between {distance[worst] * layout.dbu:.4f} "
                        f"and {(high + 1) * layout.dbu:.4f} um")
    return distance[worst] * layout.dbu, points[worst] * layout.dbu, foot[worst] * layout.dbu


# WIDE-LINE SPACING

def outward(edge):
    """The unit outward normal of a polygon edge, the interior lying on its right."""
    dx, dy = edge.dx(), edge.dy()
    if dx and dy:
        raise RuleError(f"edge {edge} is not Manhattan: the wide-line scan handles Manhattan metal only")
    return (-int(math.copysign(1, dy)), 0) if dy else (0, int(math.copysign(1, dx)))


def gaps_beside(edge, turned_metal, turn, space):
    """Stretches along one wide-line edge where other metal lies closer than SPACE (dbu).

    Each stretch is (start, end, smallest space, [(start, end, space)]) in the turned frame, the edge along
    x at height y with its outside above. Metal touching the edge continues the line and is no space.
    """
    turned = edge.transformed(turn)
    x1, x2 = sorted((turned.p1.x, turned.p2.x))
    y = turned.p1.y
    window = db.Box(x1, y, x2, y + space)
    pieces = []
    for polygon in (turned_metal & db.Region(window)).each():
        for part in polygon.decompose_trapezoids():
            if not part.is_box():
                raise RuleError(f"metal near {edge} is not Manhattan: the wide-line scan handles Manhattan metal only")
            box = part.bbox()
            pieces.append((box.left, box.right, box.bottom - y))
    cuts = sorted({x1, x2, *(left for left, _, _ in pieces), *(right for _, right, _ in pieces)})
    stretches, current = [], []
    for start, end in zip(cuts, cuts[1:]):
        below = [height for left, right, height in pieces if left <= start and right >= end]
        gap = min(below) if below else 0
        if gap > 0:
            current.append((start, end, gap))
            continue
        if current:
            stretches.append(current)
        current = []
    if current:
        stretches.append(current)
    return [(parts[0][0], parts[-1][1], min(gap for _, _, gap in parts), parts) for parts in stretches]


def wide_space(layout, top):
    """Every place where a wide line has other metal closer than its rule over a run above the rule's."""
    dbu = layout.dbu
    found = []
    for name, layer, width, run, space, left_out in WIDE_RULES:
        metal = flat(layout, top, layer)
        if metal.is_empty():
            continue
        body = metal - flat(layout, top, left_out) if left_out else metal
        half = round(width / 2 / dbu)
        wide = body.sized(-half).sized(half) & metal
        run_dbu, space_dbu = round(run / dbu), round(space / dbu)

        turned_metal = {turn: metal.transformed(db.Trans(turn)) for turn in TURN_TO_UP.values()}
        gaps = []
        for polygon in wide.each():
            for edge in polygon.each_edge():
                turn = TURN_TO_UP[outward(edge)]
                back = db.Trans(turn).inverted()
                for start, end, smallest, parts in gaps_beside(edge, turned_metal[turn], db.Trans(turn), space_dbu):
                    if end - start <= run_dbu:
                        continue
                    y = edge.transformed(db.Trans(turn)).p1.y
                    shape = db.Region([db.Box(a, y, b, y + gap) for a, b, gap in parts]).merged()
                    gaps.append((shape.transformed(back), smallest, end - start))

        # A gap between two wide lines is seen from both; one place is counted
        places = db.Region()
        for shape, _, _ in gaps:
            places += shape
        for place in places.merged().each():
            seen = [(smallest, length) for shape, smallest, length in gaps if shape.bbox().inside(place.bbox())]
            centre = place.bbox().center()
            found.append((name, centre.x * dbu, centre.y * dbu, min(s for s, _ in seen) * dbu,
                          max(length for _, length in seen) * dbu, width, run, space))
    return found


# REPORT

def main(arguments):
    if len(arguments) != 1:
        raise RuleError("usage: rules.py BLOCK.gds")
    layout, top = read_block(arguments[0])
    check_netlist(top)
    latchup = lu_b(layout, top)
    violations = wide_space(layout, top)

    lines = []
    if latchup is None:
        lines += ["lu_b_max_um = 0", f"LU.b: {top.name} has no N+ outside NWell"]
    else:
        distance, (x, y), (tie_x, tie_y) = latchup
        lines += [f"lu_b_max_um = {distance:.3f}",
                  f"LU.b worst point ({x:.3f}, {y:.3f}) um, nearest tie at ({tie_x:.3f}, {tie_y:.3f}) um, "
                  f"limit {LU_B_UM:g} um"]
    lines.append(f"wide_space_violations = {len(violations)}")
    for name, x, y, gap, length, width, run, space in violations:
        lines.append(f"{name} at ({x:.3f}, {y:.3f}) um: space {gap:.3f} um over {length:.3f} um, "
                     f"needs {space:g} um beside a line wider than {width:g} um over a run above {run:g} um")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(1)
