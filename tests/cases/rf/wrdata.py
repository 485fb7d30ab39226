"""Synthetic tables in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""

import numpy as np


def write_table(path, frequency, columns):
    names = ["frequency"]
    data = [np.asarray(frequency, dtype=float)]
    for name, values in columns.items():
        values = np.broadcast_to(np.asarray(values), np.shape(frequency))
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)

    lines = [" ".join(f"{name:<15}" for name in names)]
    for row in zip(*data):
        lines.append(" ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path
