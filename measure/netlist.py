"""SPICE netlists as ngspice reads them."""

from measure.spicedata import MeasureError


def logical_lines(text, where="netlist"):
    """Statements with continuation lines joined and comments dropped, in lower case as ngspice reads them."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{where}: a continuation line comes before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def net_name(node):
    """The net of a node; with wire resistance the extraction splits a net into NET and pieces NET__suffix."""
    return node.split("__", 1)[0]
