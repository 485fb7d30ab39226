"""Supply to differential output transfer of both gain modes."""

import sys
from pathlib import Path

# Run as a script, the module does not see its own package until the work tree is on the path
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import post, rf


def measure(directory, span=(10e6, 2e9)):
    frequency, tables, paths = rf.read_modes(directory, "supply", ("vdd", "vout"))
    in_span = post.band_slice(frequency, span[0], span[1], paths["hg"])

    figures = {}
    for mode, table in tables.items():
        post.require_nonzero(table["vdd"][in_span], frequency[in_span], "vdd", paths[mode])
        figures[f"psr_{mode}_max_db"] = rf.db20(table["vout"][in_span] / table["vdd"][in_span]).max()
    return {"psr_max_db": max(figures.values()), **figures}


def main(argv=None):
    parser = post.bench_parser("worst supply rejection of supply_hg.dat and supply_lg.dat")
    parser.add_argument("--range", nargs=2, type=float, default=(10e6, 2e9), metavar=("F1", "F2"),
                        dest="span", help="frequency range in Hz, both ends on the grid (default 1e7 2e9)")
    return post.run_post(parser, lambda directory, args: measure(directory, args.span), digits=10, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
