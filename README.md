# SAIDA

SAIDA is a differential, inductively source-degenerated cascode LNA for a 4.5 to 7.5 GHz receiver on IHP SG13G2. It runs from one 1.2 V rail (1.08 to 1.32 V) over -40 to 85 C, has a high-gain and a low-gain range set by the `low_gain` pin and a power-down mode set by the `enable` pin, and is untrimmed. Each input device carries an added cap_cmim from gate to source, sized so that the optimum noise impedance sits on the conjugate of the input impedance, and a constant-overdrive bias holds that point over process and temperature. The noise figure stays within 0.5 dB of the amplifier's own NFmin across the band.

## The macro

saida_core is one GDS (`build/layout/saida_core.gds`), one abstract (`build/layout/saida_core.lef`) and one extracted netlist, all from `make core`. The drawing is 140.86 um by 153.15 um (21,573 um2, against 25,000 um2); the abstract's SIZE, 141.12 by 153.41 um, also holds the tie ring's implant. Magic writes the abstract with `lef write -hide` after `port makeall` on the core's top cell, and the sign-off judges it (`signoff run signoff/saida_core.toml`: DRC zero, LVS match, lef 3 of 3, SIGNOFF PASS). A ptap ring at the edge ties the substrate and a TopMetal1 ring inside it carries vdd. Coordinates below are in um with the input pair's centre at the origin; the core spans x from -70.43 to 70.43 and y from -63.28 to 89.87.

| pin | layer | edge, place | outside the macro |
|---|---|---|---|
| gate_p, gate_n | TopMetal2, 4 um | left and right, y = 0 | Lg_p and Lg_n, through the gate-poly stand-in |
| source_p, source_n | TopMetal2, 6 um | bottom, x = -61.43 and 61.43 | Ls_p and Ls_n to vss |
| out_p, out_n | TopMetal2, 2 um | top, x = -37.15 and 37.15 | Lload_p and Lload_n to vdd, and the mixer |
| low_gain | TopMetal2, 2 um | bottom, x = 0 | mode pin, CMOS level of the supply |
| enable | Metal5, 0.5 um | bottom, x = 5.91 | power-down pin, CMOS level of the supply |
| iref | Metal5, 0.5 um | bottom, x = 3.75 | 100 uA at tt, sunk, following 1/R of the kit's rppd (datasheet, Pins) |
| vdd | TopMetal1 ring | all four sides | 1.08 to 1.32 V |
| vss | Metal1 tie ring | all four sides | ground |

![saida_core](doc/img/layout_saida_core.png)

The core drawn by `layout/saida_core.py` and pictured by `doc/layout_plots.py` (`make layout-plots`). The input pair fills the middle, the gain switch and tuned load lie above it between the two out lines, the cascode bias stands above the pair's cascode join on the right, and the bias mirror lies below, turned over.

## Results

Every figure below comes from `signoff run signoff/saida.toml` on the whole core, at the four corners of the specification; `.ci/run` runs the same configurations in a fresh clone. "Extracted" means the whole LNA with saida_core extracted whole from its GDS with wire resistance, and the coils and gate-poly stand-in outside it. "Model" means the real-number model (`model/saida.sv`) in Icarus, with its parameters taken by the model bench from block runs on the extracted core at the same corner. Gain is pin to pin, V(out_p, out_n)/V(in_p, in_n) after the balun, and NF is referred to a 290 K source. The datasheet sets each figure beside the one on the leaves, before the core was assembled.

| row | limit | worst | at | source |
|---|---|---|---|---|
| main function on transistors, high-gain gain in transient | 13 dB or more | 16.6 dB | ss_hot | extracted |
| high-gain NF, 4.5 to 7.5 GHz | 4.5 dB or less | 3.97 dB | ss_hot | extracted |
| NF - NFmin, 4.5 to 7.5 GHz | 0.5 dB or less | 0.27 dB | ss_hot | extracted |
| S11 high gain, band / 6 GHz | -8 / -10 dB or less | -8.9 / -13.2 dB | ss_hot | extracted |
| S11 low gain, band / 6 GHz | -8 / -10 dB or less | -9.3 / -13.5 dB | ss_hot | extracted |
| high-gain gain, 6 GHz / band | 13 / 10 dB or more | 16.8 / 11.0 dB | ss_hot | extracted |
| gain step at 6 GHz | 8 to 12 dB | 8.9 to 9.7 dB | ss_cold, ss_hot | extracted |
| supply to differential output, 10 MHz to 2 GHz, 20 mismatch samples | -25 dB or less | -67.3 dB | ff_cold | extracted |
| high-gain power at 1.2 V, 27 C (reference included) | 24 mW or less | 15.6 mW | tt | extracted |
| stability, lowest mu of differential and common mode | 1 or more | 1.081 | ss_cold | extracted |
| model against transistors, high-gain gain at 6 GHz | 0.5 dB or less | 0.17 dB | ff_cold | model and extracted |
| own row: the model's high-gain gain at 6 GHz | 13 dB or more | 16.7 dB | ss_hot | model |
| own row: the model's supply gain at 2 GHz against the transistors' | 3 dB or less | 0.30 dB | ss_hot | model and extracted |
| own row: supply to differential output without mismatch | -25 dB or less | -73.1 dB | ff_cold | extracted |
| own row: highest current over the kit's maximum current density, drawn paths | 1 or less | 0.74 | ff_cold | extracted |
| own row: device bench current against the circuit's | 2% or less | 0.0009% | ff_cold | extracted bias |
| own row: current from vdd with enable low, each corner at -40/85 C and 1.08/1.32 V | 10 uA or less | 1.37 uA | ff_cold's process, 85 C, 1.32 V | extracted |
| own row: input gate voltage with enable low, same extremes | 50 mV or less | 12.0 mV | ss_hot, 85 C, 1.08 V | extracted |
| own row: wake time, enable edge to both drain currents within 10% | 100 ns or less | 51.6 ns | ss_cold | extracted |
| stretch: NF at typical | 3.5 dB or less | 3.26 dB | tt | extracted |
| stretch: input P1dB at 6 GHz | -20 dBm or more | -7.5 dBm | ff_cold | model |

The macro and each drawn block pass the kit's DRC and an LVS match in their own configurations, with rows of their own at tt, ss_hot and ff_cold:

| configuration | own rows, worst | LU.b distance (at most 20 um) | wide-metal places (none allowed) |
|---|---|---|---|
| saida_core (`signoff/saida_core.toml`) | every extracted coupling of 0.5 fF or more from a side net within 9.5% of its mirror image's (at most 10%); lef 3 of 3 | 10.67 um | 0 |
| input_pair (`signoff/input_pair.toml`) | transconductance balance 0.010% (at most 1%), couplings against their images 4.99% (at most 10%) | 10.67 um | 0 |
| bias_mirror (`signoff/bias_mirror.toml`) | lift 0.134 to 0.135 V (0.10 to 0.15 V) | 2.98 um | 0 |
| gain_switch (`signoff/gain_switch.toml`) | switch share of the shunt 14.0% with wire resistance (at most 15%), couplings of the two halves 1.2% apart (at most 10%) | 1.10 um | 0 |
| tuned_load (`signoff/tuned_load.toml`) | de-Q resistance 5.208 kohm at tt (4.68 to 5.72 kohm) | 0 um (no N+) | 0 |
| cascode_bias (`signoff/cascode_bias.toml`) | rejection of vdd at the cascode gate at 100 MHz, -22.8 dB (at most -20 dB) | 0 um (no N+) | 0 |

The six planted faults are caught by the sign-off's faults check: R_B feeds from the replica, the switch gate without its inverter (checked once on the whole LNA's gain and once on the model's), the power-down switch on the replica's gate, one out line of the core drawn 1 um wide on Metal3 (caught by the current-density row), and swapped centroid gate straps in the input pair. The crossings that CI leaves out were run once on the assembled core (`make crossings`, `sweeps/crossings.csv`): every binding row held at each, and the highest current density read 0.82 of the kit's allowance (ff_cold with bcs passives). The tone runs through power-down (`make wake-tone`, `make wake-toggles`) and the model's long records (`sweeps/model_linearity.csv`, `sweeps/model_modestep.csv`) were made on earlier cores and were not run again.

The datasheet (`doc/datasheet.rst`) has the figures per corner, the device figures, the model, the layouts, the assembled core and the plots.

## Circuit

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
                  │  └─ R_B ─ bias_mirror ─ R_B ─┘ ◄── iref, enable
                 vss
```

The circuit is hand-written ngspice SPICE on the kit's sg13_lv MOS, rppd and cap_cmim, one block a file in `cells/`. The five blocks (the input pair with its cascodes and Cex, the bias mirror with its power-down switch, the gain switch, the tuned load and the cascode bias) are drawn from the kit's PCells by short KLayout scripts in `layout/`, and `layout/saida_core.py` assembles them into one hard macro, saida_core, with the wires between them, the rails and the pins. Lg, Ls and the load coils are lumped models (`cells/coil.sp`, Q of 15 for Lg and 10 for the others at 6 GHz) outside the macro, in the top cell `cells/saida.sp` with the gate-poly stand-in in series with each Lg. The inputs are DC-coupled and need a DC-floating source such as a balun secondary without a grounded centre tap.

## Use

Two commands cover the work, from the project's root:

```
make tt      # the whole LNA at the typical corner, every bench, printing its figures
make test    # the tests of the measurement code and the model (python3 -m pytest -q tests)
```

`make layout` draws the five blocks and the core into build/layout, `make core` assembles the core from the blocks' GDS and has Magic write its abstract, `make floorplan` places the blocks and writes the floorplan's tables and picture, `make wire-cap` extracts the straight wires that give the floorplan's capacitance per um, `make rules` runs the rule script of our own on each block, `make signoff` draws them and runs the whole sign-off, `make device CORNER=ss_hot` the input-device bench at any corner, `make model CORNER=tt` the model bench (block runs, the model's parameters, the model in Icarus and its comparison with the transistors), `make model-linearity` and `make model-modestep` the model's long records at the four corners (`sweeps/model_linearity.csv`, `sweeps/model_modestep.csv`; both first run the model bench at each corner), `make bench BENCH=noise CORNER=ff_cold` any bench at any corner, `make cex-sweep` the Cex and Ls sweep on the drawn pair (`sweeps/cex.csv`), `make standin` the finger-by-finger stand-in of the input pair (`sweeps/standin.csv`), `make crossings` the crossings run (`sweeps/crossings.csv`), `make wake-tone` and `make wake-toggles` the tone runs through power-down at tt and ss_cold (`sweeps/wake_tone.csv`, `sweeps/wake_toggles.csv`, about 20 and 35 minutes, outside CI), `make wake-plot` the wake plot, `make plots` the datasheet plots and `make layout-plots` the layout pictures. Benches and configurations take the core and the drawn blocks from build/layout, so run `make layout` before `make tt` or `make bench`.

The project needs:
- `signoff`, the sign-off command installed on this machine. Only a last line of SIGNOFF PASS is signed off, and every configuration in `signoff/` ends so.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`.
- Icarus Verilog 13 (`iverilog`, `vvp`) for the model; version 12 cannot read the model's parameter file line by line and is refused.
- a python with the klayout module for the layout scripts, named by `$PYTHON_EXE`.
- Magic with the kit's tech file (`$PDK_ROOT/ihp-sg13g2/libs.tech/magic`), which writes the core's abstract; the sign-off also extracts and compares with Magic and netgen.
- python3 with numpy, pytest, matplotlib and klayout (`requirements.txt`; matplotlib for the plots only, klayout for the rule script and the current-density bench).

`.ci/run` installs or checks what it uses (Magic among them), draws the layouts and the core's abstract from source, runs `make test`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file: input_pair, bias_mirror, cascode_bias, gain_switch, tuned_load, coil, the macro saida_core and the top, saida |
| layout/ | one KLayout script a drawn block (input_pair, bias_mirror, gain_switch, tuned_load, cascode_bias), the core's assembly (saida_core.py) and its abstract's Magic script (saida_core_lef.tcl), the kit's PCell loader, the rule script (rules.py), the floorplan and the straight-wire extraction |
| benches/ | ngspice decks: sparam, noise, tran, power, supply, stability, power_off, wake, device, rb_noise, the drawn blocks' own benches, the bench parts (balun, mixer load, reference), and in benches/model/ the model bench's block runs |
| model/ | the real-number SystemVerilog model and its testbench, the Icarus runner, and the model bench (characterise.py) |
| measure/ | post scripts that turn the decks' tables into figures, including the noise-parameter extraction, and the current-density and coupling benches |
| tests/ | pytest tests of every measurement and script, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (the whole LNA, the macro and each drawn block), the copy of the locked limits and the pending list |
| sweeps/ | the Cex sweep, stand-in, crossings and model record scripts with their configurations and generated tables |
| doc/ | datasheet, design review, failures, the floorplan's generated tables, plots and their generators |

## Checks of our own

The sign-off checks no current density, and the kit's DRC deck runs LU.b and the wide-metal spacing rules more weakly than the specification words them. Three checks of our own therefore run in CI beside the sign-off's:

- `layout/rules.py` measures, on every drawn block's GDS and the core's, the largest distance from any point of N+ outside NWell to a substrate tie (LU.b, 20 um) and counts the places where a wide line has other metal closer than its space over a run above the rule's length, on Metal1 to Metal5 and TopMetal2. N+ and the ties are derived as the kit's rules derive them (N+ is Activ outside pSD and nSD:block, a tie is Activ inside pSD outside NWell), because the kit's nmos PCell draws no nSD. It runs as the `rules` bench in each drawn block's configuration and the core's.
- `measure/current_density.py` holds every full-current path of the drawn core to the kit's maximum current densities at 105 C (SG13G2 Process Specification, Maximum Current Densities). Each layout script records a cut line across every such path, or a box around its cuts, with the share of a branch current that it carries. The bench reads the drawn width or cut count there from the GDS and the branch currents from a transient of the extracted circuit at the corner. Metals strapped along their length share the current by their sheet conductance. On the core it reads every block's records moved into the core's frame, and the core's own out lines, source lines and their via stacks.
- `measure/couplings.py` reads the gain switch's extracted netlist and holds the couplings from its drive line, vdd and vss to its two halves equal within 10%. With `--mirror` it compares every coupling of 0.5 fF or more from a net with a side with the coupling of its mirror image, on the input pair and on the whole core (within 10%).

The gain switch carries no DC current at rest (the shunt sits between two outputs at one DC level, and the inverter draws none), so it has no path for the current-density bench. The tuned load and the cascode bias carry signal and leakage current only. Their resistor paths are recorded all the same, with the current taken from the voltage across each resistor in the whole circuit's transient, and they run at about 1e-5 of the kit's allowance. The bias mirror's power-down switch carries the whole reference current only with enable low, and its path is held to that current.

## Not built

The IP has no clocked or synthesised logic, so the specification's logic checks (self-checking bench, Icarus reset test, OpenROAD flow, logic fault) have nothing to judge and are not built. The model's mode and enable pins are the only logic, and the model's own tests (`tests/test_model.py`, `tests/test_model_enable.py`) run them in Icarus. `signoff/pending`, which CI prints, is empty.
