import json

import klayout.db as db
import pytest

from conftest import write_columns
from measure import current_density
from measure.current_density import DensityError, block_ratios, branch_currents

METAL1, METAL2, VIA2, METAL3 = (8, 0), (10, 0), (29, 0), (30, 0)


def drawing(tmp_path, shapes, paths):
    """A GDS of boxes in um, {layer: [(x1, y1, x2, y2), ...]}, and its path records."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    gds = tmp_path / "block.gds"
    layout.write(str(gds))
    records = tmp_path / "block.paths.json"
    records.write_text(json.dumps({"cell": "block", "paths": paths}))
    return gds, records


def line(name, layers, share=1.0, current="drain_p", at=(-1, 1, 2, 1)):
    return {"name": name, "current": current, "share": share, "layers": layers, "line": list(at)}


# KNOWN ANSWERS

def test_metal_width_against_its_allowance(tmp_path):
    # 1 mA in a 1 um Metal2 bar against 2 mA/um
    gds, records = drawing(tmp_path, {METAL2: [(0, 0, 1, 2)]}, [line("bar", ["Metal2"])])
    assert block_ratios(gds, records, {"drain_p": 1.0})["bar"] == pytest.approx(0.5, rel=1e-9)


def test_share_and_sign_of_the_current(tmp_path):
    # a quarter of -4 mA is 1 mA whichever way it flows, in a 0.5 um Metal1 strip
    gds, records = drawing(tmp_path, {METAL1: [(0, 0, 0.5, 2)]}, [line("strip", ["Metal1"], 0.25, at=(-1, 1, 1, 1))])
    assert block_ratios(gds, records, {"drain_p": -4.0})["strip"] == pytest.approx(2.0, rel=1e-9)


def test_parallel_metals_share_by_conductance(tmp_path):
    # 1 um of Metal1 (110 mohm/sq) under 1 um of Metal2 (88): Metal1 takes 88/198 of 1 mA against 1 mA/um
    gds, records = drawing(tmp_path, {METAL1: [(0, 0, 1, 2)], METAL2: [(0, 0, 1, 2)]},
                           [line("pair", ["Metal1", "Metal2"])])
    assert block_ratios(gds, records, {"drain_p": 1.0})["pair"] == pytest.approx(88 / 198, rel=1e-9)


def test_only_the_piece_at_the_midpoint_counts(tmp_path):
    # the line also crosses a neighbour 0.3 um away, which is another path
    gds, records = drawing(tmp_path, {METAL2: [(0, 0, 1, 2), (1.3, 0, 3.3, 2)]}, [line("bar", ["Metal2"])])
    assert block_ratios(gds, records, {"drain_p": 1.0})["bar"] == pytest.approx(0.5, rel=1e-9)


def test_cuts_in_a_box(tmp_path):
    # four Via2 cuts carry 1 mA against 0.4 mA each; a fifth outside the box does not count
    cuts = [(x, y, x + 0.19, y + 0.19) for x in (0.1, 0.5) for y in (0.1, 0.5)] + [(2.0, 0.1, 2.19, 0.29)]
    paths = [{"name": "stack", "current": "drain_p", "share": 1.0, "cuts": "Via2", "box": [0, 0, 1, 1]}]
    gds, records = drawing(tmp_path, {VIA2: cuts}, paths)
    assert block_ratios(gds, records, {"drain_p": 1.0})["stack"] == pytest.approx(1 / 1.6, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_path_in_either_order(tmp_path, order):
    paths = [line("wide", ["Metal2"], at=(-0.5, 1, 3.5, 1)), line("narrow", ["Metal2"], at=(4, 1, 6, 1))]
    gds, records = drawing(tmp_path, {METAL2: [(0, 0, 3, 2), (4.5, 0, 5.5, 2)]}, [paths[index] for index in order])
    ratios = block_ratios(gds, records, {"drain_p": 1.0})
    assert max(ratios, key=ratios.get) == "narrow"
    assert ratios["narrow"] == pytest.approx(0.5) and ratios["wide"] == pytest.approx(1 / 6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_repeated_name_keeps_its_worst_record(tmp_path, order):
    paths = [line("bar end", ["Metal2"], at=(-0.5, 1, 3.5, 1)), line("bar end", ["Metal2"], at=(4, 1, 6, 1))]
    gds, records = drawing(tmp_path, {METAL2: [(0, 0, 3, 2), (4.5, 0, 5.5, 2)]}, [paths[index] for index in order])
    assert block_ratios(gds, records, {"drain_p": 1.0}) == {"bar end": pytest.approx(0.5)}


def test_core_records_of_several_blocks_and_branches(tmp_path):
    # the core's one record file holds every block's paths, each on its own branch current
    paths = [line("pair strip", ["Metal2"], at=(-0.5, 1, 1.5, 1)),
             line("mirror head", ["Metal1"], current="iref", at=(4, 1, 6, 1)),
             line("load head", ["Metal1"], current="deq", at=(4, 3, 6, 3)),
             line("filter head", ["Metal1"], current="filter", at=(4, 5, 6, 5))]
    shapes = {METAL2: [(0, 0, 1, 2)], METAL1: [(4.5, 0, 5.5, 2), (4.75, 2.5, 5.25, 3.5), (4.875, 4.5, 5.125, 5.5)]}
    gds, records = drawing(tmp_path, shapes, paths)
    ratios = block_ratios(gds, records, {"drain_p": 1.0, "drain_n": 1.0, "iref": 0.1, "deq": -1e-3, "filter": 4e-3})
    assert ratios == pytest.approx({"pair strip": 0.5, "mirror head": 0.1, "load head": 2e-3, "filter head": 0.016})


# INPUTS THAT MUST FAIL

def test_line_that_misses_a_listed_layer(tmp_path):
    gds, records = drawing(tmp_path, {METAL2: [(0, 0, 1, 2)]}, [line("bar", ["Metal2", "Metal3"])])
    with pytest.raises(DensityError, match="does not cross Metal3"):
        block_ratios(gds, records, {"drain_p": 1.0})


def test_box_without_cuts(tmp_path):
    paths = [{"name": "stack", "current": "drain_p", "share": 1.0, "cuts": "Via2", "box": [0, 0, 1, 1]}]
    gds, records = drawing(tmp_path, {METAL3: [(0, 0, 1, 1)]}, paths)
    with pytest.raises(DensityError, match="no Via2 cut"):
        block_ratios(gds, records, {"drain_p": 1.0})


@pytest.mark.parametrize("change, message", [
    ({"current": "drain_x"}, "no branch current named drain_x"),
    ({"share": 0}, "outside"),
    ({"share": 2}, "outside"),
    ({"layers": ["Metal9"]}, "not all known"),
])
def test_bad_record(tmp_path, change, message):
    record = {**line("bar", ["Metal2"]), **change}
    gds, records = drawing(tmp_path, {METAL2: [(0, 0, 1, 2)]}, [record])
    with pytest.raises(DensityError, match=message):
        block_ratios(gds, records, {"drain_p": 1.0})


def test_missing_gds_and_records(tmp_path):
    gds, records = drawing(tmp_path, {METAL2: [(0, 0, 1, 2)]}, [line("bar", ["Metal2"])])
    with pytest.raises(DensityError, match="no path records"):
        block_ratios(gds, tmp_path / "other.paths.json", {"drain_p": 1.0})
    gds.unlink()
    with pytest.raises(DensityError, match="no such GDS"):
        block_ratios(gds, records, {"drain_p": 1.0})


def test_garbled_inputs(tmp_path):
    gds, records = drawing(tmp_path, {METAL2: [(0, 0, 1, 2)]}, [line("bar", ["Metal2"])])
    records.write_text("{ not json")
    with pytest.raises(DensityError, match="not a path record file"):
        block_ratios(gds, records, {"drain_p": 1.0})
    records.write_text(json.dumps({"cell": "block", "paths": []}))
    with pytest.raises(DensityError, match="no path is recorded"):
        block_ratios(gds, records, {"drain_p": 1.0})
    records.write_text(json.dumps({"cell": "block", "paths": [line("bar", ["Metal2"])]}))
    gds.write_bytes(b"not a gds")
    with pytest.raises(DensityError, match="not a readable GDS"):
        block_ratios(gds, records, {"drain_p": 1.0})


# BRANCH CURRENTS

def test_settled_currents_in_milliamps(tmp_path):
    time = [index * 1e-9 for index in range(31)]
    # a start-up step that the last 5 ns leave out
    drain = [2e-3 if t < 20e-9 else 6.5e-3 for t in time]
    write_columns(tmp_path / "currents.dat", {"time": time, "drain_p": drain, "drain_n": [6.4e-3] * 31,
                                              "iref": [1e-4] * 31, "deq": [-2e-9] * 31, "filter": [3e-12] * 31})
    currents = branch_currents(tmp_path)
    assert currents["drain_p"] == pytest.approx(6.5) and currents["drain_n"] == pytest.approx(6.4)
    assert currents["iref"] == pytest.approx(0.1)
    assert currents["deq"] == pytest.approx(-2e-6) and currents["filter"] == pytest.approx(3e-9)


def test_short_or_missing_transient(tmp_path):
    full = {"drain_p": [1, 1, 1], "drain_n": [1, 1, 1], "iref": [1, 1, 1], "deq": [0, 0, 0], "filter": [0, 0, 0]}
    write_columns(tmp_path / "currents.dat", {"time": [0, 1e-9, 2e-9], **full})
    with pytest.raises(DensityError, match="only 2 ns long"):
        branch_currents(tmp_path)
    for missing in ("drain_n", "deq", "filter"):
        columns = {name: values for name, values in full.items() if name != missing}
        write_columns(tmp_path / "currents.dat", {"time": [0, 1e-8, 2e-8], **columns})
        with pytest.raises(DensityError, match=missing):
            branch_currents(tmp_path)


def test_signal_branches_of_the_resistor_blocks(tmp_path):
    # a 1 uA de-Q current in a 0.96 um head and its one contact bar, whichever way it flows
    paths = [line("head", ["Metal1"], current="deq", at=(0.5, -1, 0.5, 2)),
             {"name": "bar", "current": "deq", "share": 1.0, "cuts": "Cont", "box": [0, 0, 1, 1]}]
    gds, records = drawing(tmp_path, {METAL1: [(0, 0.02, 1, 0.98)], (6, 0): [(0.2, 0.07, 0.8, 0.93)]}, paths)
    ratios = block_ratios(gds, records, {"deq": -1e-3})
    assert ratios["head"] == pytest.approx(1e-3 / 0.96, rel=1e-9)
    assert ratios["bar"] == pytest.approx(1e-3 / 0.3, rel=1e-9)


def test_command_outside_the_sign_off(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert current_density.main(["saida_core"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
