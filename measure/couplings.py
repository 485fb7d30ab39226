"""Wiring capacitance from a few nets to each of two matched nets in an extracted netlist."""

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


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst imbalance of the wiring capacitance from each of a "
                                                 "few nets to two matched nets, from an extracted netlist")
    parser.add_argument("--netlist", help="extracted netlist, SIGNOFF_NETLIST when left out")
    parser.add_argument("--cell", default="gain_switch", help="subcircuit to read (default gain_switch)")
    parser.add_argument("--pair", nargs=2, default=PAIR, metavar=("NET1", "NET2"),
                        help="the matched nets (default half_p half_n)")
    parser.add_argument("--nets", nargs="+", default=AGGRESSORS, metavar="NET",
                        help="nets whose coupling to the pair must match (default drive vdd vss)")
    arguments = parser.parse_args(argv)

    def compute():
        path = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not path:
            raise MeasureError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        return measure(path, arguments.cell, tuple(arguments.pair), tuple(arguments.nets))

    return post.report(compute, digits=6)


if __name__ == "__main__":
    sys.exit(main())
