"""Helpers shared by the post script tests."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


# SCRIPT RUNS

def run_script(name, *arguments, environment=None):
    # Settings of the shell running the tests must not reach a script that is meant to lack them
    env = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED")}
    env.update({key: str(value) for key, value in (environment or {}).items()})
    return subprocess.run(
        [sys.executable, str(ROOT / "measure" / f"{name}.py"), *map(str, arguments)],
        capture_output=True,
        text=True,
        env=env,
        cwd=ROOT,
    )


def parse_figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


# TABLES

def write_columns(path, columns):
    # A complex column goes out as two under the same name, real then imaginary, as wrdata writes it
    names = []
    fields = []
    for name, values in columns.items():
        values = np.atleast_1d(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values)
    data = np.column_stack(fields)
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path
