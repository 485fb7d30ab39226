import ast

import pytest

from conftest import ROOT
from measure import decks
from measure.decks import DeckError


# FILLED TEMPLATE
def test_deck_takes_header_netlist_and_root(tmp_path):
    deck = decks.write_deck("currents", tmp_path, "/kit/header.sp", tmp_path / "saida_core.spice", "current_density")
    text = deck.read_text()
    assert deck == tmp_path / "currents.sp"
    assert ".include /kit/header.sp" in text
    assert f".include {tmp_path / 'saida_core.spice'}" in text
    assert f".include {ROOT}/cells/saida.sp" in text
    assert "{" + "root}" not in text


def test_missing_template_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        decks.write_deck("nothing", tmp_path, "header.sp", "netlist.sp", "device")
    assert not list(tmp_path.iterdir())


# NGSPICE RUNS
def test_failed_simulation_stops_the_bench(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nR1 a 0 nomodel_xyz\nV1 a 0 1\n.control\nset num_threads=1\nop\n.endc\n.end\n")
    with pytest.raises(DeckError, match="broken.sp: ngspice failed"):
        decks.run_deck(deck)


def test_good_simulation_passes(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nset num_threads=1\nop\nprint v(b)\n.endc\n.end\n")
    decks.run_deck(deck)
    assert "v(b) = 5.0" in (tmp_path / "divider.log").read_text()


# LAYERING
def test_measure_imports_nothing_from_model():
    for script in sorted((ROOT / "measure").glob("*.py")):
        for node in ast.walk(ast.parse(script.read_text())):
            if isinstance(node, ast.ImportFrom):
                names = [node.module or ""]
            elif isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            else:
                continue
            assert not any(name == "model" or name.startswith("model.") for name in names), script.name
