"""Device bench: the sized input device biased at the mean of the extracted fingers' own terminals."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import device, post
from measure.decks import run_deck, write_deck
from measure.netlist import logical_lines, net_name
from measure.spicedata import MeasureError, read_table

DEVICE_MODEL = "sg13_lv_nmos"
CORE = "saida_core"
TOP = "saida"
TOP_INSTANCE = "xdut"       # the LNA in the circuit deck
CORE_INSTANCE = "xcore"     # the drawn core inside the LNA
GROUND = {"0", "gnd"}
PROBES_PER_TABLE = 20       # nodes to one wrdata file, to keep its lines short


# NETLISTS
def subcircuit(text, name, where):
    # Port names and body lines of one .subckt
    ports, body, inside = None, [], False
    for line in logical_lines(text, where):
        fields = line.split()
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == name:
            if ports is not None:
                raise MeasureError(f"{where}: .subckt {name} is defined twice")
            ports = [field for field in fields[2:] if "=" not in field]
            inside = True
        elif inside and fields[0] == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise MeasureError(f"{where}: no .subckt {name}")
    if inside:
        raise MeasureError(f"{where}: .subckt {name} has no .ends")
    return ports, body


def instance_nets(lines, instance, cell, where):
    for line in lines:
        fields = line.split()
        if fields[0] == instance:
            nets = [field for field in fields[1:] if "=" not in field]
            if not nets or nets[-1] != cell:
                raise MeasureError(f"{where}: {instance} is not an instance of {cell}")
            return nets[:-1]
    raise MeasureError(f"{where}: no instance {instance} of {cell}")


def input_fingers(text, side, where="netlist"):
    # Every device of the flat core whose gate is a piece of gate_<side>; drain and source are
    # told apart by net, because the extraction writes a finger either way round
    gate_net, source_net = f"gate_{side}", f"source_{side}"
    _, body = subcircuit(text, CORE, where)
    fingers = []
    for line in body:
        fields = line.split()
        if not fields[0].startswith(("x", "m")):
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        if len(nodes) < 5 or nodes[4] != DEVICE_MODEL or net_name(nodes[1]) != gate_net:
            continue
        first, gate, second, bulk = nodes[:4]
        if net_name(first) == source_net and net_name(second) != source_net:
            drain, source = second, first
        elif net_name(second) == source_net and net_name(first) != source_net:
            drain, source = first, second
        else:
            raise MeasureError(f"{where}: {fields[0]} has no single terminal on {source_net}: {first} and {second}")
        fingers.append({"name": fields[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk})
    if not fingers:
        raise MeasureError(f"{where}: no {DEVICE_MODEL} finger in {CORE} with its gate on {gate_net}")
    return fingers


def top_node(node, core_ports, core_nets, top_ports, top_nets):
    # Name of a core node in the circuit deck, through the core's and the LNA's ports
    if node not in core_ports:
        return f"{TOP_INSTANCE}.{CORE_INSTANCE}.{node}"
    net = core_nets[core_ports.index(node)]
    if net not in top_ports:
        return f"{TOP_INSTANCE}.{net}"
    return top_nets[top_ports.index(net)]


def finger_nodes(netlist_text, top_text, deck_text, side):
    # Each finger's terminals named as the circuit deck's vectors
    fingers = input_fingers(netlist_text, side, "netlist")
    core_ports, _ = subcircuit(netlist_text, CORE, "netlist")
    top_ports, top_body = subcircuit(top_text, TOP, "LNA netlist")
    core_nets = instance_nets(top_body, CORE_INSTANCE, CORE, "LNA netlist")
    top_nets = instance_nets(logical_lines(deck_text, "circuit deck"), TOP_INSTANCE, TOP, "circuit deck")
    if len(core_nets) != len(core_ports) or len(top_nets) != len(top_ports):
        raise MeasureError("an instance's nets and its subcircuit's ports differ in number")
    return [
        {
            terminal: top_node(finger[terminal], core_ports, core_nets, top_ports, top_nets)
            for terminal in ("drain", "gate", "source", "bulk")
        }
        for finger in fingers
    ]


# NODE TABLES
def probe_names(fingers):
    return sorted({node for finger in fingers for node in finger.values() if node not in GROUND})


def probe_lines(names):
    # save and wrdata lines for the circuit deck
    saves, tables = [], []
    for start in range(0, len(names), PROBES_PER_TABLE):
        vectors = " ".join(f"v({name})" for name in names[start : start + PROBES_PER_TABLE])
        saves.append(f"save {vectors}")
        tables.append(f"wrdata circuit_nodes_{start // PROBES_PER_TABLE + 1}.dat {vectors}")
    return "\n".join(saves), "\n".join(tables)


def read_nodes(paths):
    # Time and node voltages from the wrdata tables, every table on the same time axis
    time, nodes = None, {}
    for path in paths:
        table = read_table(path, ("time",))
        if time is None:
            time = np.real(table["time"])
        elif len(table["time"]) != len(time) or np.any(np.real(table["time"]) != time):
            raise MeasureError(f"{path}: time axis differs from the first node table")
        for name, values in table.items():
            if name == "time":
                continue
            if np.iscomplexobj(values):
                raise MeasureError(f"{path}: {name} is written as two columns, a node voltage must be real")
            key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
            nodes[key.lower()] = values
    if time is None:
        raise MeasureError("no node table")
    return time, nodes


def finger_means(fingers, nodes, where="node table"):
    # Mean VGS, VDS and VSB over the fingers at every sample
    def voltage(node):
        if node in GROUND:
            return 0.0
        if node not in nodes:
            raise MeasureError(f"{where}: no voltage for node {node}")
        return nodes[node]

    if not fingers:
        raise MeasureError(f"{where}: no finger to average over")
    total = {"vgs": 0.0, "vds": 0.0, "vsb": 0.0}
    for finger in fingers:
        source = voltage(finger["source"])
        total["vgs"] = total["vgs"] + voltage(finger["gate"]) - source
        total["vds"] = total["vds"] + voltage(finger["drain"]) - source
        total["vsb"] = total["vsb"] + source - voltage(finger["bulk"])
    return {name: value / len(fingers) for name, value in total.items()}


def write_circuit_point(path, time, means, current):
    columns = {"time": time, **means, "id": current}
    names = list(columns)
    rows = np.column_stack([np.broadcast_to(np.asarray(columns[name], float), np.shape(time)) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# BENCH
def run_bench(directory, header, netlist, temperature):
    netlist_text = netlist.read_text()
    top_text = (ROOT / "cells" / "saida.sp").read_text()

    # Whole circuit, with every finger terminal of side p probed
    deck = write_deck("circuit", directory, header, netlist, "device")
    deck_text = deck.read_text()
    fingers = finger_nodes(netlist_text, top_text, deck_text, "p")
    saves, tables = probe_lines(probe_names(fingers))
    deck.write_text(deck_text.replace("{probes}", saves).replace("{tables}", tables))
    run_deck(deck)

    time, nodes = read_nodes(sorted(directory.glob("circuit_nodes_*.dat"), key=lambda path: int(path.stem.split("_")[-1])))
    means = finger_means(fingers, nodes, "circuit_nodes_*.dat")
    current = read_table(directory / "circuit_current.dat", ("time", "id"))
    if len(current["time"]) != len(time) or np.any(np.real(current["time"]) != time):
        raise MeasureError("circuit_current.dat: time axis differs from the node tables")
    write_circuit_point(directory / "circuit_op.dat", time, means, np.real(current["id"]))
    circuit = device.read_circuit_point(directory / "circuit_op.dat")

    # Sized device at the fingers' mean bias
    deck = write_deck("device", directory, header, netlist, "device")
    bias = {"{vgs}": circuit["vgs"], "{vsb}": circuit["vsb"], "{vds}": circuit["vds"]}
    text = deck.read_text()
    for key, value in bias.items():
        text = text.replace(key, f"{value:.9g}")
    deck.write_text(text)
    run_deck(deck)

    figures = device.measure(directory, temperature)
    figures["fingers"] = len(fingers)
    return figures


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Input device at the mean bias of the extracted fingers of side p.")
    parser.parse_args(argv)

    def compute():
        directory, header, netlist = post.command_paths()
        return run_bench(directory, header, netlist, post.circuit_temperature(None))

    return post.report(compute, digits=6)


if __name__ == "__main__":
    sys.exit(main())
