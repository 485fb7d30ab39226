"""Generates the datasheet plots in doc/img from a whole signoff run folder (build/signoff/saida/spec)."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.noise_params import fit, load_sweep  # noqa: E402
from measure.post import circuit_temperature  # noqa: E402
from measure.spicedata import MeasureError, read_table  # noqa: E402

IMAGES = Path(__file__).resolve().parent / "img"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def db(values):
    return 20 * np.log10(np.abs(values))


def sparam_plot(spec):
    figure, (match, gain) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        for mode, style in (("hg", "-"), ("lg", "--")):
            table = read_table(spec / "sparam" / corner / f"sparam_{mode}.dat", ("frequency", "vin", "iin", "vout"))
            ghz = table["frequency"] / 1e9
            zin = table["vin"] / table["iin"]
            match.plot(ghz, db((zin - 100) / (zin + 100)), style, label=f"{corner} {mode}")
            gain.plot(ghz, db(table["vout"] / table["vin"]), style, label=f"{corner} {mode}")
    match.axhline(-8, color="k", linewidth=0.8)
    match.set(xlabel="frequency (GHz)", ylabel="S11 (dB)", title="input match, 100 ohm differential")
    gain.set(xlabel="frequency (GHz)", ylabel="V(out)/V(in) (dB)", title="gain, pin to pin")
    gain.legend(fontsize=6, ncol=2)
    for axis in (match, gain):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    return "sparam.png", figure


def deck_temperature(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    lines = [line.split() for line in deck.read_text().splitlines()]
    values = [fields[1] for fields in lines if len(fields) == 2 and fields[0].lower() == ".temp"]
    if len(values) != 1:
        raise MeasureError(f"{deck}: {len(values)} .temp lines where one is needed")
    return circuit_temperature(values[0])


def noise_plot(spec):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        folder = spec / "noise" / corner
        temperature = deck_temperature(folder)
        sweeps = [load_sweep(path, temperature) for path in sorted(folder.glob("noise_*.dat"))]
        parameters = fit(sweeps)
        nominal = load_sweep(folder / "noise_1.dat", temperature)
        ghz = parameters.frequency / 1e9
        line, = axis.plot(ghz, 10 * np.log10(nominal.factor), label=f"NF {corner}")
        axis.plot(ghz, 10 * np.log10(parameters.fmin), "--", color=line.get_color(), label=f"NFmin {corner}")
    axis.set(xlabel="frequency (GHz)", ylabel="dB", title="high-gain NF and fitted NFmin")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    return "noise.png", figure


def tran_plot(spec):
    table = read_table(spec / "tran" / "tt" / "tran.dat", ("time", "vout", "vmode"))
    figure, axis = plt.subplots(figsize=(6, 2.8))
    axis.plot(table["time"] * 1e9, table["vout"] * 1e3, linewidth=0.5, label="V(out_p, out_n)")
    axis.plot(table["time"] * 1e9, table["vmode"] * 50, label="low_gain x 50")
    axis.set(xlabel="time (ns)", ylabel="mV", title="-40 dBm at 6 GHz, tt, mode stepped")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    return "tran.png", figure


def read_compression(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = [line.split(",") for line in path.read_text().splitlines()]
    if not rows or rows[0] != ["source", "level_dbm", "gain_db"]:
        raise MeasureError(f"{path}: not a compression table")
    curves = {"model": ([], []), "transistors": ([], [])}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3 or row[0] not in curves:
            raise MeasureError(f"{path}:{number}: not a compression row")
        try:
            level, gain = float(row[1]), float(row[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number") from None
        curves[row[0]][0].append(level)
        curves[row[0]][1].append(gain)
    if not all(levels for levels, _ in curves.values()):
        raise MeasureError(f"{path}: the model or the transistors have no rows")
    return curves


def compression_plot(spec):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        curves = read_compression(spec / "model" / corner / "compression.csv")
        line, = axis.plot(*curves["model"], label=f"model {corner}")
        axis.plot(*curves["transistors"], "o", color=line.get_color(), markersize=4, label=f"transistors {corner}")
    axis.set(xlabel="available source power (dBm)", ylabel="V(out)/V(in) (dB)", title="high-gain compression at 6 GHz",
             xlim=(-41, 1), ylim=(12, 18))
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2, loc="lower left")
    figure.tight_layout()
    return "compression.png", figure


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a whole signoff run")
    arguments = parser.parse_args()
    if not (arguments.spec / "sparam" / "tt").is_dir():
        parser.error(f"{arguments.spec}: not the spec folder of a signoff run (no sparam/tt)")
    # every plot is drawn before any file is written, so a bad run folder changes nothing
    try:
        figures = [plot(arguments.spec) for plot in (sparam_plot, noise_plot, tran_plot, compression_plot)]
    except MeasureError as error:
        sys.exit(f"plots: {error}")
    IMAGES.mkdir(exist_ok=True)
    for name, figure in figures:
        figure.savefig(IMAGES / name, dpi=80)


if __name__ == "__main__":
    main()
