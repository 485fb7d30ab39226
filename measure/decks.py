"""Bench decks filled in from their templates and run in ngspice."""

import subprocess
from pathlib import Path

from measure.spicedata import MeasureError

ROOT = Path(__file__).resolve().parent.parent


class DeckError(MeasureError):
    pass


def write_deck(name, directory, header, netlist, folder):
    template = (ROOT / "benches" / folder / f"{name}.sp").read_text()
    deck = template.replace("{header}", str(header)).replace("{netlist}", str(netlist)).replace("{root}", str(ROOT))
    path = directory / f"{name}.sp"
    path.write_text(deck)
    return path


def run_deck(path):
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit {result.returncode}"
        raise DeckError(f"{path.name}: ngspice failed ({detail}), see {log}")
