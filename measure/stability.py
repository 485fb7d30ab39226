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


def modal_mu(tables, paths, frequency):
    # The common-mode loop through the shared supply cancels out of every differential
    # S-parameter, so the common-mode two-port is judged on its own.
    mu = {}
    for mode, table in tables.items():
        zdd, zcc = rf.mixed_mode_z(z_stack(table))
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
    return mu


def lowest(mu, where):
    key = min(mu, key=lambda name: mu[name][where].min())
    index = np.flatnonzero(where)[int(np.argmin(mu[key][where]))]
    return mu[key][index], index


def measure(directory, span=(0.1e9, 20e9), wide_end=None):
    frequency, tables, paths = rf.read_modes(directory, "stab", Z_COLUMNS)
    in_span = post.band_slice(frequency, span[0], span[1], paths["hg"])
    stop = in_span.stop
    if wide_end is not None:
        if wide_end <= span[1]:
            raise MeasureError(f"{paths['hg']}: wide end {wide_end / 1e9:g} GHz is not above the range end")
        stop = post.band_slice(frequency, span[0], wide_end, paths["hg"]).stop
    used = slice(in_span.start, stop)
    mu = modal_mu({mode: {name: column[used] for name, column in table.items()} for mode, table in tables.items()},
                  paths, frequency[used])
    frequency = frequency[used]
    where = np.zeros(len(frequency), dtype=bool)
    where[:in_span.stop - in_span.start] = True

    # FIGURES
    value, index = lowest(mu, where)
    figures = {"mu_min": value}
    for key in ("dm_hg", "dm_lg", "cm_hg", "cm_lg"):
        figures[f"mu_{key}_min"] = mu[key][where].min()
    figures["mu_min_freq_ghz"] = frequency[index] / 1e9
    if wide_end is not None:
        value, index = lowest(mu, np.ones(len(frequency), dtype=bool))
        figures["mu_wide_min"] = value
        figures["mu_wide_min_freq_ghz"] = frequency[index] / 1e9
    return figures


def main(argv=None):
    parser = post.bench_parser("lowest mu of stab_hg.dat and stab_lg.dat, differential and common mode")
    parser.add_argument("--range", nargs=2, type=float, default=(0.1e9, 20e9), metavar=("F1", "F2"),
                        dest="span", help="frequency range in Hz, both ends on the grid (default 1e8 2e10)")
    parser.add_argument("--wide-end", type=float, default=None, metavar="F",
                        help="also the lowest mu from the range start to F, on the grid and above the range end")
    return post.run_post(parser, lambda directory, args: measure(directory, args.span, args.wide_end),
                         digits=10, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
