"""Edwards-Sinsky mu of the differential and common-mode two-ports in both gain modes."""

import sys
from pathlib import Path

import numpy as np

# Run as a script, the module does not see its own package until the work tree is on the path
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import post, rf
from measure.spicedata import MeasureError

Z_COLUMNS = tuple(f"z{i}{j}" for i in range(1, 5) for j in range(1, 5))

# Differential and common references of a 50 ohm single-ended system
REFERENCES = {"dm": 100.0, "cm": 25.0}


def z_stack(table):
    z4 = np.empty((len(table["frequency"]), 4, 4), dtype=complex)
    for i in range(4):
        for j in range(4):
            z4[:, i, j] = table[f"z{i + 1}{j + 1}"]
    return z4


def measure(directory, span=(0.1e9, 20e9)):
    frequency, tables, paths = rf.read_modes(directory, "stab", Z_COLUMNS)
    in_span = post.band_slice(frequency, span[0], span[1], paths["hg"])
    frequency = frequency[in_span]

    # MU PER MODE
    # The common-mode loop through the shared supply cancels out of every differential
    # S-parameter, so the common-mode two-port is judged on its own.
    mu = {}
    for mode, table in tables.items():
        zdd, zcc = rf.mixed_mode_z(z_stack(table)[in_span])
        for kind, z2 in (("dm", zdd), ("cm", zcc)):
            reference = REFERENCES[kind]
            try:
                s2 = rf.z_to_s(z2, [reference, reference])
            except np.linalg.LinAlgError:
                raise MeasureError(f"{paths[mode]}: {kind} two-port has no S-parameters against {reference:g} ohm") from None
            values = rf.mu(s2)
            if np.any(np.isnan(values)):
                at = frequency[np.flatnonzero(np.isnan(values))[0]]
                raise MeasureError(f"{paths[mode]}: {kind} mu is undefined at {at / 1e9:g} GHz")
            mu[f"{kind}_{mode}"] = values

    # FIGURES
    lowest = min(mu, key=lambda key: mu[key].min())
    figures = {"mu_min": mu[lowest].min()}
    for key in ("dm_hg", "dm_lg", "cm_hg", "cm_lg"):
        figures[f"mu_{key}_min"] = mu[key].min()
    figures["mu_min_freq_ghz"] = frequency[int(np.argmin(mu[lowest]))] / 1e9
    return figures


def main(argv=None):
    parser = post.bench_parser("lowest mu of stab_hg.dat and stab_lg.dat, differential and common mode")
    parser.add_argument("--range", nargs=2, type=float, default=(0.1e9, 20e9), metavar=("F1", "F2"),
                        dest="span", help="frequency range in Hz, both ends on the grid (default 1e8 2e10)")
    return post.run_post(parser, lambda directory, args: measure(directory, args.span), digits=10, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
