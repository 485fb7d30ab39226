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

The circuit is hand-written ngspice SPICE on the kit's sg13_lv MOS, rppd and cap_cmim, one block a file in `cells/`. Lg, Ls and the load coils are lumped models (`cells/coil.sp`, Q of 15 for Lg and 10 for the others at 6 GHz) outside the drawn core. The inputs are DC-coupled and need a DC-floating source such as a balun secondary without a grounded centre tap.

## Results

Every figure below comes from `make signoff` (`signoff run signoff/saida.toml`) on the schematic, with estimated wire loads, at the four corners of the specification. Nothing is drawn or extracted yet. Gain is pin to pin, V(out_p, out_n)/V(in_p, in_n) after the balun.

| row | limit | worst | at | source |
|---|---|---|---|---|
| main function on transistors, high-gain gain in transient | 13 dB or more | 17.2 dB | ss_hot | schematic |
| high-gain NF, 4.5 to 7.5 GHz | 4.5 dB or less | 3.05 dB | ss_hot | schematic |
| NF - NFmin, 4.5 to 7.5 GHz | 0.5 dB or less | 0.27 dB | ss_hot | schematic |
| S11 high gain, band / 6 GHz | -8 / -10 dB or less | -9.6 / -23.3 dB | ss_hot | schematic |
| S11 low gain, band / 6 GHz | -8 / -10 dB or less | -9.8 / -21.1 dB | ss_hot | schematic |
| high-gain gain, 6 GHz / band | 13 / 10 dB or more | 17.4 / 12.0 dB | ss_hot | schematic |
| gain step at 6 GHz | 8 to 12 dB | 9.2 to 9.6 dB | ss_cold, ss_hot | schematic |
| supply to differential output, 10 MHz to 2 GHz, 20 mismatch samples | -25 dB or less | -56.4 dB | ff_cold | schematic |
| high-gain power at 1.2 V, 27 C (reference included) | 24 mW or less | 16.4 mW | tt | schematic |
| stability, lowest mu of differential and common mode | 1 or more | 1.05 | ff_cold | schematic |
| stretch: NF at typical | 3.5 dB or less | 2.52 dB | tt | schematic |
| model against transistors | 0.5 dB or less | not built | | |
| stretch: input P1dB from the model | -20 dBm or more | not built | | |

The datasheet (`doc/datasheet.rst`) has the figures per corner, the device figures and the plots.

## Use

Two commands cover the work, from the project's root:

```
make tt      # the whole LNA at the typical corner, every bench, printing its figures
make test    # the tests of the measurement code (python3 -m pytest -q tests)
```

`make signoff` runs the whole sign-off, `make device CORNER=ss_hot` the input-device bench at any corner, `make bench BENCH=noise CORNER=ff_cold` any bench at any corner, `make cex-sweep` the Cex sweep (`sweeps/cex.csv`) and `make plots` the datasheet plots (needs matplotlib).

The project needs:
- `signoff`, the sign-off command installed on this machine. Only a last line of SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN, because the items in `signoff/pending` are still open.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`.
- python3 with numpy and pytest (`requirements.txt`), and matplotlib for the plots only.

`.ci/run` installs what it uses, runs `make test`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file: input_pair, bias_mirror, cascode_bias, gain_switch, tuned_load, coil and the top, saida |
| benches/ | ngspice decks: sparam, noise, tran, power, supply, stability, device, and the bench parts (balun, mixer load, reference) |
| measure/ | post scripts that turn the decks' tables into figures, including the noise-parameter extraction |
| tests/ | pytest tests of every measurement, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| sweeps/ | the Cex sweep script and its generated table |
| doc/ | datasheet, design review, failures, plots and their generator |

## Not built yet

`signoff/pending` lists every open item, and CI prints it. In short:
- the real-number SystemVerilog model and its command bench, and with it the rows on model agreement and input P1dB;
- the layouts of the input pair, gain switch and bias mirror, so every binding row is met on the schematic only, not yet after extraction;
- the three planted faults, which come with the parts they test;
- the crossings run (each block's shortest bench at the crossings of the specification's ranges), due before the corners are closed.

The specification also asks for a script of our own that measures LU.b and the wide-metal spacing rules. It is not built: both rules are in the kit's DRC deck, which the sign-off runs on every drawn block, and the project writes no check that the sign-off makes. It stays listed in `signoff/pending`.

The IP has no clocked or synthesised logic, so the specification's logic checks (self-checking bench, Icarus reset test, OpenROAD flow, logic fault) have nothing to judge and are not built.
