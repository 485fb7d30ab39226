# SAIDA

SAIDA is a differential, inductively source-degenerated cascode LNA for a 4.5 to 7.5 GHz receiver on IHP SG13G2. It runs from one 1.2 V rail (1.08 to 1.32 V) over -40 to 85 C, has a high-gain and a low-gain range set by the `low_gain` pin, and is untrimmed. Each input device carries an added cap_cmim from gate to source, sized so that the optimum noise impedance sits on the conjugate of the input impedance, and a constant-overdrive bias holds that point over process and temperature. The noise figure stays within 0.5 dB of the amplifier's own NFmin across the band.

```
            vdd ──┬──────────────────────┬──────── cascode_bias ── cascode
               Lload_p                Lload_n
                  │                      │
   out_p ─────────┼── tuned_load ────────┼──────── out_n     (mixer: 200 fF a side, 1 kohm across)
                  └── gain_switch ───────┘ ◄── low_gain
                  │                      │
               M2p cascode            M2n cascode
   in_p ─ Lg_p ── M1p ═ Cex_p         M1n ═ Cex_n ── Lg_n ─ in_n       input_pair
                  │  ▲                   │  ▲
                Ls_p │ gate_p          Ls_n │ gate_n
                  │  └─ R_B ─ bias_mirror ─ R_B ─┘ ◄── iref
                 vss
```

The circuit is hand-written ngspice SPICE on the kit's sg13_lv MOS, rppd and cap_cmim, one block a file in `cells/`. The input pair (with its cascodes and Cex), the gain switch and the bias mirror are drawn from the kit's PCells by short KLayout scripts in `layout/`, with the input devices in a two-dimensional common centroid. Lg, Ls and the load coils are lumped models (`cells/coil.sp`, Q of 15 for Lg and 10 for the others at 6 GHz) outside the drawn core. The inputs are DC-coupled and need a DC-floating source such as a balun secondary without a grounded centre tap.

## Results

Every figure below comes from `make signoff` (`signoff run signoff/saida.toml`) at the four corners of the specification, with the input pair, gain switch and bias mirror extracted from their layouts (the input pair and switch with wire resistance) and the tuned load and cascode bias as schematics with estimated wire loads. The sign-off words these rows "met on the schematic" because those two small blocks are not drawn. Gain is pin to pin, V(out_p, out_n)/V(in_p, in_n) after the balun.

| row | limit | worst | at | source |
|---|---|---|---|---|
| main function on transistors, high-gain gain in transient | 13 dB or more | 16.3 dB | ss_hot | extracted core |
| high-gain NF, 4.5 to 7.5 GHz | 4.5 dB or less | 3.74 dB | ss_hot | extracted core |
| NF - NFmin, 4.5 to 7.5 GHz | 0.5 dB or less | 0.33 dB | ss_hot | extracted core |
| S11 high gain, band / 6 GHz | -8 / -10 dB or less | -9.9 / -13.8 dB | ss_hot | extracted core |
| S11 low gain, band / 6 GHz | -8 / -10 dB or less | -10.2 / -14.5 dB | ss_hot | extracted core |
| high-gain gain, 6 GHz / band | 13 / 10 dB or more | 16.4 / 11.3 dB | ss_hot | extracted core |
| gain step at 6 GHz | 8 to 12 dB | 9.1 to 9.9 dB | ss_cold, ss_hot | extracted core |
| supply to differential output, 10 MHz to 2 GHz, 20 mismatch samples | -25 dB or less | -57.1 dB | ff_cold | extracted core |
| high-gain power at 1.2 V, 27 C (reference included) | 24 mW or less | 15.8 mW | tt | extracted core |
| stability, lowest mu of differential and common mode | 1 or more | 1.07 | ff_cold | extracted core |
| stretch: NF at typical | 3.5 dB or less | 3.05 dB | tt | extracted core |
| model against transistors | 0.5 dB or less | not built | | |
| stretch: input P1dB from the model | -20 dBm or more | not built | | |

Each drawn block also passes the kit's DRC and an LVS match, with one row of its own, in its own configuration (`signoff/input_pair.toml`, `signoff/gain_switch.toml`, `signoff/bias_mirror.toml`). The three planted faults (R_B feeds from the replica, switch gate without its inverter, swapped centroid gate straps) are caught by the sign-off's faults check. The crossings that CI leaves out were run once (`make crossings`, `sweeps/crossings.csv`).

The datasheet (`doc/datasheet.rst`) has the figures per corner, the device figures, the layouts and the plots.

## Use

Two commands cover the work, from the project's root:

```
make tt      # the whole LNA at the typical corner, every bench, printing its figures
make test    # the tests of the measurement code (python3 -m pytest -q tests)
```

`make layout` draws the three blocks into build/layout, `make signoff` draws them and runs the whole sign-off, `make device CORNER=ss_hot` the input-device bench at any corner, `make bench BENCH=noise CORNER=ff_cold` any bench at any corner, `make cex-sweep` the Cex and Ls sweep on the drawn pair (`sweeps/cex.csv`), `make standin` the finger-by-finger stand-in of the input pair (`sweeps/standin.csv`), `make crossings` the crossings run (`sweeps/crossings.csv`), `make plots` the datasheet plots and `make layout-plots` the layout pictures. Benches and configurations take the drawn blocks from build/layout, so run `make layout` before `make tt` or `make bench`.

The project needs:
- `signoff`, the sign-off command installed on this machine. Only a last line of SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN, because the items in `signoff/pending` are still open.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`.
- a python with the klayout module for the layout scripts, named by `$PYTHON_EXE`.
- python3 with numpy, pytest and matplotlib (`requirements.txt`; matplotlib for the plots only).

`.ci/run` installs what it uses, runs `make test`, draws the layouts from source, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file: input_pair, bias_mirror, cascode_bias, gain_switch, tuned_load, coil and the top, saida |
| layout/ | one KLayout script a drawn block (input_pair, gain_switch, bias_mirror) and the kit's PCell loader |
| benches/ | ngspice decks: sparam, noise, tran, power, supply, stability, device, rb_noise, the drawn blocks' own benches, and the bench parts (balun, mixer load, reference) |
| measure/ | post scripts that turn the decks' tables into figures, including the noise-parameter extraction |
| tests/ | pytest tests of every measurement and script, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (the whole LNA and each drawn block), the copy of the locked limits and the pending list |
| sweeps/ | the Cex sweep, stand-in and crossings scripts with their configurations and generated tables |
| doc/ | datasheet, design review, failures, plots and their generator |

## Not built yet

`signoff/pending` lists every open item, and CI prints it. In short:
- the real-number SystemVerilog model and its command bench, and with it the rows on model agreement and input P1dB.

The specification also asks for a script of our own that measures LU.b and the wide-metal spacing rules. It is not built: both rules are in the kit's DRC deck, which the sign-off runs on every drawn block, and the project writes no check that the sign-off makes. It stays listed in `signoff/pending`.

The sign-off does not check electromigration. The input pair's full-current paths (2 um out buses, 6 um source lanes) were sized by hand and not compared with the kit's current-density table.

The IP has no clocked or synthesised logic, so the specification's logic checks (self-checking bench, Icarus reset test, OpenROAD flow, logic fault) have nothing to judge and are not built.
