"""Supply to differential output transfer of both gain modes."""

import os
import sys
from pathlib import Path

# Run as a script, the module does not see its own package until the work tree is on the path
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import post, rf
from measure.spicedata import MeasureError


def measure(directory, span=(10e6, 2e9), prefix="psr"):
    frequency, tables, paths = rf.read_modes(directory, "supply", ("vdd", "vout"))
    in_span = post.band_slice(frequency, span[0], span[1], paths["hg"])
    tag = post.frequency_tag(span[1])

    worst, spot = {}, {}
    for mode, table in tables.items():
        post.require_nonzero(table["vdd"][in_span], frequency[in_span], "vdd", paths[mode])
        transfer = rf.db20(table["vout"][in_span] / table["vdd"][in_span])
        worst[f"{prefix}_{mode}_max_db"] = transfer.max()
        spot[f"{prefix}_{mode}_{tag}_db"] = transfer[-1]
    return {f"{prefix}_max_db": max(worst.values()), **worst, **spot}


# Under signoff SIGNOFF_SEED is empty for a plain run and holds the seed of a mismatch sample
def require_nominal(environment):
    if "SIGNOFF_SEED" not in environment:
        raise MeasureError("SIGNOFF_SEED is not set, so nothing shows that this run is free of mismatch")
    if environment["SIGNOFF_SEED"].strip():
        raise MeasureError(f"SIGNOFF_SEED = {environment['SIGNOFF_SEED']}: this run draws a mismatch sample")


def main(argv=None):
    parser = post.bench_parser("worst supply rejection of supply_hg.dat and supply_lg.dat")
    parser.add_argument("--range", nargs=2, type=float, default=(10e6, 2e9), metavar=("F1", "F2"),
                        dest="span", help="frequency range in Hz, both ends on the grid (default 1e7 2e9)")
    parser.add_argument("--nominal", action="store_true",
                        help="name the figures psr_nominal_*, refusing a run that draws a mismatch sample")

    def figures(directory, arguments):
        if arguments.nominal:
            require_nominal(os.environ)
            return measure(directory, arguments.span, "psr_nominal")
        return measure(directory, arguments.span)

    return post.run_post(parser, figures, digits=10, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
