"""Wiring capacitance to matched nets in an extracted netlist, from a few nets or side for side."""

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

# Run as a script, the module does not see its own package until the work tree is on the path
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import post
from measure.netlist import logical_lines, net_name
from measure.spicedata import MeasureError

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
PAIR = ("half_p", "half_n")
AGGRESSORS = ("drive", "vdd", "vss")
FLOOR_FF = 0.5
SWAP = {"p": "n", "n": "p"}

# Magic names an unlabelled net after a point on it, as in a_123_n45#, and a flat netlist
# puts the instance path in front
MADE_UP = re.compile(r"(#|(^|_)[a-z]_n?\d+_n?\d+)$")


def spice_number(text):
    found = NUMBER.fullmatch(text)
    if not found:
        raise ValueError(text)
    scale = SCALES[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def read_couplings(path, cell):
    """Capacitance between each pair of nets inside .subckt CELL, pieces folded into their net, in F."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    inside = False
    seen = False
    nets = set()
    couplings = defaultdict(float)
    for line in logical_lines(path.read_text(), path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"{path}: .subckt without a name")
            inside = words[1].lower() == cell.lower()
            seen = seen or inside
            if inside:
                nets.update(net_name(port) for port in words[2:] if "=" not in port)
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        if keyword.startswith("c"):
            if len(words) < 4:
                raise MeasureError(f"{path}: capacitor line without a value: {line.strip()}")
            value = words[3].split("=", 1)[1] if words[3].lower().startswith("c=") else words[3]
            try:
                farads = spice_number(value)
            except ValueError:
                raise MeasureError(f"{path}: capacitor value {value!r} is not a number: {line.strip()}") from None
            first, second = net_name(words[1]), net_name(words[2])
            nets.update((first, second))
            if first != second:
                couplings[frozenset((first, second))] += farads
        else:
            fixed = [word for word in words if "=" not in word]
            nets.update(net_name(node) for node in fixed[1:-1])
    if not seen:
        raise MeasureError(f"{path}: no .subckt {cell}")
    return nets, couplings


def measure(path, cell, pair=PAIR, aggressors=AGGRESSORS):
    nets, couplings = read_couplings(path, cell)
    for net in (*pair, *aggressors):
        if net.lower() not in nets:
            raise MeasureError(f"{path}: no net {net} in {cell}")

    figures = {}
    imbalance = {}
    for aggressor in aggressors:
        values = [couplings[frozenset((aggressor.lower(), victim.lower()))] * 1e15 for victim in pair]
        mean = sum(values) / 2
        if mean <= 0:
            raise MeasureError(f"{path}: {aggressor} has no wiring capacitance to {pair[0]} or {pair[1]}")
        for victim, value in zip(pair, values):
            figures[f"c_{aggressor}_{victim}_ff"] = value
        imbalance[aggressor] = 100 * abs(values[0] - values[1]) / mean
        figures[f"{aggressor}_imbalance_pct"] = imbalance[aggressor]
    return {"coupling_imbalance_pct": max(imbalance.values()), **figures}


# SIDE FOR SIDE

def mirror_name(net):
    """The net with its sides swapped: every component p or n after the first, between underscores or at the end."""
    first, *rest = net.split("_")
    return "_".join([first] + [SWAP.get(word, word) for word in rest])


def measure_mirror(path, cell, floor_ff=FLOOR_FF):
    """Worst difference between a coupling from a side net and the coupling of the two image nets."""
    nets, couplings = read_couplings(path, cell)
    compared = {}
    for pair, value in couplings.items():
        for net in sorted(pair):
            if MADE_UP.search(net):
                other = " and ".join(sorted(pair - {net}))
                raise MeasureError(f"{path}: {cell} has an unlabelled net {net} ({value * 1e15:.3f} fF to {other})")
        image = frozenset(mirror_name(net) for net in pair)
        if image == pair:
            continue
        for net in sorted(pair):
            if mirror_name(net) not in nets:
                raise MeasureError(f"{path}: {cell} has {net} but no net {mirror_name(net)} to mirror it")
        counterpart = couplings.get(image, 0.0)
        if max(value, counterpart) * 1e15 < floor_ff * (1 - 1e-9):
            continue
        first, second = sorted([tuple(sorted(pair)), tuple(sorted(image))])
        compared[(first, second)] = (couplings.get(frozenset(first), 0.0), couplings.get(frozenset(second), 0.0))
    if not compared:
        raise MeasureError(f"{path}: {cell} has no coupling of {floor_ff:g} fF or more from a net with a side")

    def spread(values):
        return 100 * abs(values[0] - values[1]) / (sum(values) / 2)

    (first, second), values = max(compared.items(), key=lambda item: spread(item[1]))
    return {"coupling_mirror_pct": spread(values),
            f"c_{first[0]}_{first[1]}_ff": values[0] * 1e15,
            f"c_{second[0]}_{second[1]}_ff": values[1] * 1e15}


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst imbalance of the wiring capacitance from each of a "
                                                 "few nets to two matched nets, or with --mirror of every "
                                                 "coupling from a side net to its image, from an extracted netlist")
    parser.add_argument("--netlist", help="extracted netlist, SIGNOFF_NETLIST when left out")
    parser.add_argument("--cell", default="gain_switch", help="subcircuit to read (default gain_switch)")
    parser.add_argument("--pair", nargs=2, metavar=("NET1", "NET2"),
                        help="the matched nets (default half_p half_n)")
    parser.add_argument("--nets", nargs="+", metavar="NET",
                        help="nets whose coupling to the pair must match (default drive vdd vss)")
    parser.add_argument("--mirror", action="store_true",
                        help="compare every coupling from a net with a side (_p, _n) to the coupling between "
                             "the two nets with their sides swapped")
    parser.add_argument("--floor", type=float, default=FLOOR_FF, metavar="FF",
                        help=f"with --mirror, couplings under this in both images are left out (default {FLOOR_FF:g} fF)")
    arguments = parser.parse_args(argv)
    if arguments.mirror and (arguments.pair or arguments.nets):
        parser.error("--mirror compares every side net, so --pair and --nets do not apply")
    if not arguments.floor > 0:
        parser.error(f"--floor {arguments.floor:g}: give a capacitance above 0 fF")

    def compute():
        path = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not path:
            raise MeasureError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        if arguments.mirror:
            return measure_mirror(path, arguments.cell, arguments.floor)
        return measure(path, arguments.cell, tuple(arguments.pair or PAIR), tuple(arguments.nets or AGGRESSORS))

    return post.report(compute, digits=6)


if __name__ == "__main__":
    sys.exit(main())
