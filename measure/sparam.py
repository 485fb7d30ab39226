"""Input match and voltage gain of both gain modes at the IP's pins."""

import sys
from pathlib import Path

import numpy as np

# Run as a script, the module does not see its own package until the work tree is on the path
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import post, rf
from measure.spicedata import MeasureError

DIFFERENTIAL_REFERENCE = 100.0


def measure(directory, band=(4.5e9, 7.5e9), spot=6e9):
    frequency, tables, paths = rf.read_modes(directory, "sparam", ("vin", "iin", "vout"))
    path = paths["hg"]
    in_band = post.band_slice(frequency, band[0], band[1], path)
    at_spot = post.grid_index(frequency, spot, path)
    at_low = in_band.start
    at_high = in_band.stop - 1
    spot_tag = post.frequency_tag(spot)

    # PER MODE
    used = np.union1d(np.arange(in_band.start, in_band.stop), [at_spot])
    s11_db = {}
    gain_db = {}
    for mode, table in tables.items():
        vin, iin, vout = table["vin"], table["iin"], table["vout"]
        post.require_nonzero(vin[used], frequency[used], "vin", paths[mode])

        # Reflection straight from vin and iin, so a zero current reads as a full reflection.
        incident = vin + DIFFERENTIAL_REFERENCE * iin
        post.require_nonzero(incident[used], frequency[used], "vin + 100 * iin", paths[mode])
        with np.errstate(divide="ignore", invalid="ignore"):
            s11_db[mode] = rf.db20((vin - DIFFERENTIAL_REFERENCE * iin) / incident)
            gain_db[mode] = rf.db20(vout / vin)

    iin_spot = tables["hg"]["iin"][at_spot]
    if iin_spot == 0:
        raise MeasureError(f"{path}: iin is zero at {spot / 1e9:g} GHz")
    zin_spot = tables["hg"]["vin"][at_spot] / iin_spot

    # FIGURES
    figures = {}
    for mode in rf.MODES:
        figures[f"s11_{mode}_max_db"] = s11_db[mode][in_band].max()
        figures[f"s11_{mode}_{spot_tag}_db"] = s11_db[mode][at_spot]
    figures[f"gain_hg_{spot_tag}_db"] = gain_db["hg"][at_spot]
    figures["gain_hg_min_db"] = gain_db["hg"][in_band].min()
    figures[f"gain_lg_{spot_tag}_db"] = gain_db["lg"][at_spot]
    figures[f"gain_step_{spot_tag}_db"] = gain_db["hg"][at_spot] - gain_db["lg"][at_spot]
    figures[f"rin_hg_{spot_tag}_ohm"] = zin_spot.real
    figures[f"xin_hg_{spot_tag}_ohm"] = zin_spot.imag
    for mode in rf.MODES:
        figures[f"s11_{mode}_{post.frequency_tag(band[0])}_db"] = s11_db[mode][at_low]
        figures[f"s11_{mode}_{post.frequency_tag(band[1])}_db"] = s11_db[mode][at_high]
    return figures


def main(argv=None):
    parser = post.bench_parser("S11, gain and gain step of sparam_hg.dat and sparam_lg.dat")
    parser.add_argument("--band", nargs=2, type=float, default=(4.5e9, 7.5e9), metavar=("F1", "F2"),
                        help="band ends in Hz, both on the grid (default 4.5e9 7.5e9)")
    parser.add_argument("--spot", type=float, default=6e9, metavar="F",
                        help="spot frequency in Hz, on the grid (default 6e9)")
    return post.run_post(
        parser, lambda directory, args: measure(directory, args.band, args.spot), digits=10, argv=argv
    )


if __name__ == "__main__":
    sys.exit(main())
