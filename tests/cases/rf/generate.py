"""Generates the tables in ngspice/ beside this file from small decks whose answers are worked by hand in the tests."""

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
OUTPUT = HERE / "ngspice"

CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""

# SPARAM DECKS
# Differential input of 50 ohm in series with 1 nH, output an ideal VCVS of the pin voltage.
SPARAM = """* sparam case {mode}
vsrc src_p src_n dc 0 ac 1
rsrc_p src_p a_p 50
vsense a_p in_p dc 0
rsrc_n in_n src_n 50
rbias_src src_n 0 1e9
rin in_p mid 50
lin mid in_n 1n
rbias_in in_n 0 1e9
eout out_p out_n in_p in_n {gain}
rload out_p out_n 1k
rbias_out out_n 0 1e9
""" + CONTROL.format(body="""ac lin 31 4.5e9 7.5e9
let vin = v(in_p) - v(in_n)
let iin = i(vsense)
let vout = v(out_p) - v(out_n)
wrdata {path} vin iin vout""")

# STAB DECKS
# Each copy of the network takes 1 A into one port so that its port voltages are one column of Z.
# in_p and in_n have rin to ground, out_p and out_n have rout to ground and rdiff between them,
# and a VCCS drives the output pair from the input pair.
STAB_NETWORK = """.subckt net in_p in_n out_p out_n
rin_p in_p 0 {rin}
rin_n in_n 0 {rin}
rout_p out_p 0 {rout}
rout_n out_n 0 {rout}
rdiff out_p out_n {rdiff}
gdrive out_p out_n in_p in_n {gm}
.ends
"""
STAB = "* stab case {mode}\n" + STAB_NETWORK + "".join(
    f"x{j} p{j}_1 p{j}_2 p{j}_3 p{j}_4 net\ni{j} 0 p{j}_{j} dc 0 ac 1\n" for j in range(1, 5)
) + CONTROL.format(body="ac lin 11 1e8 2e10\n" + "".join(
    f"let z{i}{j} = v(p{j}_{i})\n" for i in range(1, 5) for j in range(1, 5)
) + "wrdata {path} " + " ".join(f"z{i}{j}" for i in range(1, 5) for j in range(1, 5)))

# SUPPLY DECKS
# The supply reaches the output pair through a first-order high pass of 1 GHz corner.
SUPPLY = """* supply case {mode}
vsupply vdd 0 dc 1.2 ac 1
chp vdd hp 1p
rhp hp 0 {rhp}
eout out_p out_n hp 0 {coupling}
rload out_p out_n 1k
rbias_out out_n 0 1e9
""" + CONTROL.format(body="""ac dec 10 1e7 2e9
let vdd = v(vdd)
let vout = v(out_p) - v(out_n)
wrdata {path} vdd vout""")

CASES = {
    "sparam_hg": (SPARAM, {"gain": 5}),
    "sparam_lg": (SPARAM, {"gain": 1.5}),
    "stab_hg": (STAB, {"rin": 60, "rout": 150, "rdiff": 100, "gm": 0.1}),
    "stab_lg": (STAB, {"rin": 40, "rout": 100, "rdiff": 300, "gm": 0.05}),
    "supply_hg": (SUPPLY, {"rhp": 159.154943, "coupling": 0.02}),
    "supply_lg": (SUPPLY, {"rhp": 159.154943, "coupling": 0.05}),
}


def main():
    if shutil.which("ngspice") is None:
        sys.exit("generate.py: ngspice is not on PATH")
    OUTPUT.mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        for name, (deck, values) in CASES.items():
            mode = name.rsplit("_", 1)[1]
            table = Path(scratch) / f"{name}.dat"
            text = deck.replace("{path}", str(table)).format(mode=mode, **values)
            deck_path = Path(scratch) / f"{name}.cir"
            deck_path.write_text(text)
            run = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True)
            if run.returncode != 0 or not table.is_file():
                sys.exit(f"generate.py: ngspice failed on {name}\n{run.stdout}{run.stderr}")
            shutil.copyfile(table, OUTPUT / table.name)
            print(f"wrote {OUTPUT / table.name}")


if __name__ == "__main__":
    main()
