"""One bench at one corner through the sign-off's own simulation, read back as figures."""

import re
import subprocess


class SimulationError(Exception):
    pass


def figures(root, config, bench, corner):
    return run(root, config, bench, corner)[0]


def run(root, config, bench, corner, out=None):
    """The bench's figures, and each row's verdict as the sign-off words it.

    OUT keeps the run in a folder of its own, so that runs of one bench can go side by side.
    """
    command = ["signoff", "sim", str(config), bench, "--corner", corner]
    if out is not None:
        command += ["--out", str(out)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    first = lines[0] if lines else ""
    match = re.match(rf"{bench} {corner}: (.*)$", first)
    # A missed row still prints its figures and exits non-zero, which the caller records
    if not match:
        raise SimulationError(f"{bench} at {corner} printed no figures:\n{result.stdout}{result.stderr}")
    values = dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", match.group(1)))
    try:
        numbers = {key: float(value) for key, value in values.items()}
    except ValueError:
        raise SimulationError(f"{bench} at {corner}: unreadable figure in {first}") from None
    rows = dict(re.findall(r"^row (\w+), ([^:]*)", result.stdout, re.M))
    return numbers, rows
