SAIDA datasheet
===============

SAIDA is a pseudo-differential cascode LNA with inductive source degeneration for 4.5 to 7.5 GHz on IHP SG13G2. Each side has an sg13_lv input device with a cap_cmim from gate to source, a cascode of about two thirds its width, and a de-Q'd load coil. A constant-overdrive mirror biases both gates through rppd, and a PMOS-switched rppd shunt across the outputs sets the low-gain range. A real-number SystemVerilog model covers gain per mode, noise, compression, the supply path and the mode pin.

Where the figures come from
---------------------------
Every figure carries one of three tags and names its run.

.. list-table::
   :header-rows: 1

   * - tag
     - what was simulated
     - runs
   * - extracted
     - the whole LNA in ngspice with the input pair, gain switch and bias mirror extracted from their layouts (the input pair and switch with wire resistance), and the tuned load and cascode bias as schematics with estimated wire loads; the sign-off's table words these rows "met on the schematic", because those two small blocks are not drawn
     - ``make signoff`` (``signoff run signoff/saida.toml``), ``make crossings``, ``make cex-sweep``
   * - schematic
     - the input device alone, or the whole LNA from its schematics
     - ``make device``, ``signoff sim signoff/saida.toml rb_noise --schematic``, ``make standin``
   * - model
     - the real-number model (model/saida.sv) in Icarus, with parameters that the model bench takes from block runs on the extracted core at the same corner
     - the model bench in ``make signoff``, ``make model-linearity``, ``make model-modestep``

Three sign-off runs of the same sources (two in the working tree, one in a fresh clone) differed by up to 0.01 dB on the RF rows and 0.2 dB on the worst supply-rejection sample. The drawn GDS of two of them compared equal by geometry, while their extracted netlists named and split the resistance pieces differently. The figures and plots below are from the first working-tree run.

Gain is V(out_p, out_n)/V(in_p, in_n) at the IP's pins in every bench and in the model. The source is 50 ohm single-ended behind an ideal balun, and dBm is the power available from it. NF is referred to a 290 K source.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - in_p, in_n
     - input
     - RF input, 100 ohm differential, DC-coupled at about 0.63 V; the source must be DC-floating
   * - out_p, out_n
     - output
     - RF output into the mixer (200 fF a side and 1 kohm across), DC 1.17 V at 1.2 V supply
   * - low_gain
     - input
     - CMOS level of the supply, 0 for high gain, 1 for low gain
   * - iref
     - input
     - 100 uA reference current, sunk by the IP
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Blocks
------

::

            vdd ──┬──────────────────────┬──────── cascode_bias ── cascode
               Lload_p                Lload_n
                  │                      │
   out_p ─────────┼── tuned_load ────────┼──────── out_n
                  └── gain_switch ───────┘ ◄── low_gain
                  │                      │
               M2p cascode            M2n cascode
   in_p ─ Lg_p ── M1p ═ Cex_p         M1n ═ Cex_n ── Lg_n ─ in_n       input_pair
                  │  ▲                   │  ▲
                Ls_p │ gate_p          Ls_n │ gate_n
                  │  └─ R_B ─ bias_mirror ─ R_B ─┘ ◄── iref
                 vss

.. list-table::
   :header-rows: 1

   * - block
     - file
     - contents
   * - input_pair
     - cells/input_pair.sp, layout/input_pair.py
     - M1 300 um by 0.13 um in 150 fingers a side, cascode 204 um, Cex cap_cmim 6.4 um square, common centroid
   * - bias_mirror
     - cells/bias_mirror.sp, layout/bias_mirror.py
     - constant-overdrive replica and lift, R_B feeds of 10.3 kohm rppd
   * - gain_switch
     - cells/gain_switch.sp, layout/gain_switch.py
     - 240 um PMOS between two 7.5 um rppd halves, drawn as two mirrored 60-finger units, one inverter
   * - tuned_load
     - cells/tuned_load.sp
     - de-Q rppd of 5.2 kohm across the outputs
   * - cascode_bias
     - cells/cascode_bias.sp
     - RC-filtered cascode gate bias
   * - coils
     - cells/coil.sp, cells/saida.sp
     - Lg 1.26 nH (Q 15), Ls 0.47 nH and Lload 1.05 nH (Q 10), lumped, outside the drawn core

Input match and noise
---------------------
The source is 50 ohm a side (Rs), and the pins present 68.2 ohm across them at 6 GHz at tt, 34 ohm a side (extracted, ``make signoff``, sparam at tt). Lg and Ls resonate the input loop a little below 6 GHz, toward the 4.5 GHz edge where S11 is worst.

The device bench (``make device``, schematic) biases the input device from the mirror through a noiseless tee at a drain-source voltage of 0.55 V, fits its two-port noise parameters from six source networks, and turns them into the admittance-form noise currents.

.. list-table:: input device, device bench, schematic
   :header-rows: 1

   * - quantity
     - tt
     - ss_hot
   * - drain current
     - 7.90 mA
     - 7.69 mA
   * - overdrive (PSP vgt)
     - 0.175 V
     - 0.177 V
   * - gm
     - 74.0 mS
     - 67.9 mS
   * - alpha = gm/gd0
     - 0.95
     - 0.93
   * - intrinsic Cgs
     - 105 fF
     - 101 fF
   * - gate-source overlap
     - 131 fF
     - 125 fF
   * - gate-drain overlap
     - 124 fF
     - 119 fF
   * - added Cex (cap_cmim 6.4 um square)
     - 61 fF
     - 55 fF (bcs)
   * - drawn wiring from gate to own source (extraction)
     - 69 fF
     - 69 fF
   * - fT from gm and the three gate capacitances
     - 32.8 GHz
     - 31.4 GHz
   * - gamma
     - 0.79
     - 0.79
   * - delta
     - 2.70
     - 2.60
   * - c (gate current into the device, conjugate drain)
     - -0.016 + 0.404j
     - -0.016 + 0.399j
   * - device NFmin at 6 GHz
     - 0.28 dB
     - 0.34 dB

The classical coincidence condition, Cgs/Ct = abs(c)/(alpha sqrt(delta/5 gamma)) (Wideband LNA Noise Matching, Section II), gives Ct of 205 fF at tt. The device already carries 236 fF from gate to source, so on that formula no Cex would be needed. The formula leaves out the 124 fF of Cgd, which the cascode's Miller gain roughly doubles and which hangs from the gate to a quiet node, and the loss of Lg. On the schematic, Re(Zopt) met Re(Zin) with 135 fF added from gate to source. The drawn pair brings 69 fF of that as wiring between each gate and its own source, so the cap itself is 6.4 um square (61 fF) and the total stays near 130 fF.

What the added capacitance buys and costs was swept on the extracted pair (``make cex-sweep``, sweeps/cex.csv, Lg retuned at each point for a real Zin at 6 GHz). At ss_hot with Ls of 0.5 nH, going from 5.4 to 7.4 um raises the worst in-band NF from 3.78 to 3.91 dB and moves the worst in-band S11 only from -9.13 to -9.16 dB. On the drawn pair the cap costs about 0.07 dB of NF for each 20 fF and buys little match, because the wiring already adds as much. Ls is the stronger knob for Rin, but from 0.45 to 0.55 nH it costs 0.9 dB of gain at 7.5 GHz, which binds first.

At 6 GHz and tt, Zopt is 82.9 - j20.1 ohm and Zin is 68.2 + j8.3 ohm across the pins (extracted, noise and sparam in ``make signoff``). The worst in-band NF is 3.97 dB at ss_hot and 3.25 dB at tt, and NF - NFmin stays at 0.34 dB or less in band at every corner.

.. image:: img/noise.png

High-gain NF and fitted NFmin at the four corners (extracted, ``make signoff``, plot by doc/plots.py).

Gain and modes
--------------
Each output has a 1.05 nH load coil to vdd. The tank is de-Q'd by 2.5 kohm of rppd across the outputs and by the off switch behind its shunt halves: the switch's off capacitance between the halves sits in series with them and loads the outputs with a conductance that grows with the square of frequency (doc/failures.rst). Low gain closes the PMOS between the two rppd halves (about 40 ohm each at ss_hot). One inverter of low_gain drives its gate, because the outputs sit near vdd, where only a PMOS can turn on.

The high-gain gain at 6 GHz is 16.4 to 17.3 dB over the corners and the lowest in band 11.3 dB (ss_hot). The step between the modes is 9.1 to 9.9 dB (extracted, ``make signoff``).

.. image:: img/sparam.png

S11 and gain in both modes at the four corners (extracted, ``make signoff``).

.. image:: img/tran.png

The main-function transient at tt: -40 dBm at 6 GHz through the balun while low_gain steps high and back (extracted, ``make signoff``). The output common mode settles to within 5 mV in at most 0.26 ns after each mode edge.

Supply rejection
----------------
The supply bench drives the bench supply (0.1 ohm and 0.5 nH) with an AC source and reads the differential output in both modes from 10 MHz to 2 GHz, with 20 fixed-seed mismatch samples at each corner. The worst sample is -56.8 dB (ff_cold), against the limit of -25 dB (extracted, ``make signoff``). Without mismatch the two halves cancel exactly, so each figure comes from mismatch alone. The output common mode follows the supply with a gain of 0.97 at 10 MHz (model bench at tt).

Stability
---------
The stability bench forms the Edwards-Sinsky mu of the differential two-port and of the common-mode two-port, in both modes, with the bench supply inductance in place. The lowest mu from 0.1 to 20 GHz is 1.071, the common-mode two-port's at 17.6 GHz at ff_cold. The differential mu stays at 1.16 or more (extracted, ``make signoff``). The bench sweeps on to 100 GHz, where mu falls slowly to 1.027 at every corner. The lumped coils have a fixed series loss and no self-resonance, so far above the band the network becomes nearly lossless and mu approaches 1 from above. That says little about the real circuit up there.

Power
-----
In high gain at 1.2 V and 27 C the bench supply delivers 13.14 mA, 15.8 mW with the 100 uA reference included (extracted, ``make signoff``, power bench, limit 24 mW).

Linearity
---------
The input P1dB at 6 GHz comes from the model (model bench in ``make signoff``). The bench first runs the whole circuit at six tone levels from -40 to -2.5 dBm at the corner and reads where its gain has dropped by 1 dB. That sets the model's compression, a memoryless cubic on the transconductor's current, so the model's P1dB is the transistors' and not a typed number. The model then runs its own levels from -40 to +10 dBm and reads its own 1 dB point.

.. list-table:: input P1dB at 6 GHz, high gain
   :header-rows: 1

   * - corner
     - model (dBm)
     - transistor tone levels (dBm)
   * - tt
     - -7.26
     - -7.24
   * - ss_hot
     - -6.61
     - -6.58
   * - ss_cold
     - -5.69
     - -5.66
   * - ff_cold
     - -7.94
     - -7.94

.. image:: img/compression.png

High-gain gain against source power at 6 GHz, the model's curve against the transistors' tone levels (model and extracted, model bench in ``make signoff``). At the top tone level (-2.5 dBm) the transistors have compressed a little more than the cubic.

Across the band (model, ``make model-linearity``, sweeps/model_linearity.csv) P1dB runs from -9.1 dBm (ff_cold, 4.5 GHz) to -4.0 dBm (ss_cold, 7.5 GHz), and IIP3 from two tones 20 MHz apart from +0.6 dBm (ff_cold, 4.5 GHz) to +5.6 dBm. IIP3 sits 9.6 dB above P1dB everywhere, as a cubic has it. The short transient runs catch the fast compression of the signal path only. A slow shift of the RC-filtered gate bias under a large signal is not in them.

Model
-----
model/saida.sv is one module with real ports. It samples at 1 ps and realises each transfer function as a biquad by the bilinear transform, prewarped to 6 GHz.

- The short-circuit transconductance from the pins into the shorted outputs, Gm(s) = (gm_n0 + gm_n1 s)/(1 + gm_d1 s + gm_d2 s^2), drives a cubic compression.
- The impedance into the outputs in each mode, Z(s) = (n0 + n1 s)/(1 + d1 s + d2 s^2), is loaded by the mixer, and V(out_p, out_n) = Gm Z/(1 + Z Y_L) vin. Both modes' tanks run all the time, and low_gain blends them after a delay with one time constant.
- White noise referred to the pins, from a seeded generator, adds to vin when the plusarg +noise is given.
- The output common mode and a differential term follow vdd.

The model bench (``signoff sim signoff/saida.toml model``, model/characterise.py) takes every parameter from block runs at the corner on the extracted core (benches/model/). The Norton pair comes from one run with the outputs shorted and one that drives a current into the outputs in each mode with the input terminated by the bench source. The noise run gives the amplifier's own output noise, referred to the pins. The supply run, the six tone levels and a mode step give the rest. The model's gain is then compared with a whole-circuit AC gain at 6 GHz from the same bench, which the model's parameters never read.

.. list-table:: the model against the transistors at 6 GHz (model and extracted, model bench in ``make signoff``)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - model, high gain (dB)
     - 16.84
     - 16.38
     - 16.80
     - 17.25
   * - transistors in AC, high gain (dB)
     - 16.89
     - 16.36
     - 16.88
     - 17.35
   * - difference, high gain (dB, at most 0.5)
     - 0.04
     - 0.02
     - 0.08
     - 0.10
   * - model, low gain (dB)
     - 7.40
     - 6.63
     - 7.90
     - 8.13
   * - transistors in AC, low gain (dB)
     - 7.25
     - 6.46
     - 7.76
     - 7.99
   * - worst fit error of Gm from 4.5 to 7.5 GHz (dB)
     - 0.49
     - 0.46
     - 0.49
     - 0.53
   * - worst fit error of Z, high gain (dB)
     - 0.20
     - 0.20
     - 0.20
     - 0.20
   * - NF from the model's noise at 6 GHz (dB)
     - 2.38
     - 2.97
     - 1.97
     - 1.81

The high-gain comparison is the row model_gain. The sign-off also holds the model's own high-gain gain at 6 GHz to 13 dB (row model_gain_hg), so that a slip which swaps the modes moves a figure of the model. The switch_polarity fault fails that row.

The model's mode pin was run over 199 edges at each corner, a -40 dBm tone at 6 GHz with noise on and low_gain toggled every 5 ns for 1 us (model, ``make model-modestep``, sweeps/model_modestep.csv). The settled gain stays within 0.18 dB across the edges in each mode, and the gain comes within 0.5 dB of its settled value at most 1.67 ns after an edge (ss_hot, to low gain). The mode delay and time constant come from the slower edge of the transistors' mode step, so the model settles no faster than the circuit.

Limits of the model:

- The fits hold over 4.5 to 7.5 GHz only. Outside the band the model's gain has no meaning.
- The noise is white at the 6 GHz density, so the model's NF at 6 GHz is the transistors' by construction. Elsewhere in the band the circuit's noise differs.
- The compression is a memoryless cubic placed at the transconductor. It matches the transistors' 1 dB point at 6 GHz and does not follow their clipping above it.
- The supply path's differential term is a biquad fitted to the circuit without mismatch from 10 MHz to 2 GHz. It follows the transistors at 2 GHz, which the row model_supply holds to 3 dB, but not a notch and bump below 200 MHz that a biquad cannot follow. The supply bench's mismatch samples give the real supply rejection.

Figures at each corner
----------------------
From ``make signoff``, extracted unless tagged model. The supply row is the worst of 20 fixed-seed mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tag
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gain in transient, high gain (dB)
     - 13 or more
     - extracted
     - 16.83
     - 16.29
     - 16.84
     - 17.31
   * - NF, worst in band (dB)
     - 4.5 or less
     - extracted
     - 3.25
     - 3.97
     - 2.73
     - 2.52
   * - NF - NFmin, worst in band (dB)
     - 0.5 or less
     - extracted
     - 0.31
     - 0.34
     - 0.28
     - 0.26
   * - NFmin at 6 GHz (dB)
     -
     - extracted
     - 2.33
     - 2.90
     - 1.92
     - 1.77
   * - S11 high gain, worst in band (dB)
     - -8 or less
     - extracted
     - -10.0
     - -9.9
     - -10.3
     - -10.2
   * - S11 high gain at 6 GHz (dB)
     - -10 or less
     - extracted
     - -14.2
     - -13.8
     - -14.2
     - -14.5
   * - S11 low gain, worst in band (dB)
     - -8 or less
     - extracted
     - -10.4
     - -10.2
     - -10.6
     - -10.6
   * - S11 low gain at 6 GHz (dB)
     - -10 or less
     - extracted
     - -14.9
     - -14.5
     - -14.9
     - -15.2
   * - gain at 6 GHz, high gain (dB)
     - 13 or more
     - extracted
     - 16.89
     - 16.36
     - 16.88
     - 17.35
   * - gain, lowest in band, high gain (dB)
     - 10 or more
     - extracted
     - 11.68
     - 11.30
     - 11.65
     - 12.00
   * - gain step at 6 GHz (dB)
     - 8 to 12
     - extracted
     - 9.64
     - 9.90
     - 9.12
     - 9.36
   * - Rin at 6 GHz across the pins (ohm)
     -
     - extracted
     - 68.2
     - 67.4
     - 68.1
     - 68.8
   * - supply to differential output (dB)
     - -25 or less
     - extracted
     - -57.1
     - -57.4
     - -57.2
     - -56.8
   * - power at 1.2 V and 27 C (mW)
     - 24 or less
     - extracted
     - 15.8
     -
     -
     -
   * - lowest mu, 0.1 to 20 GHz, differential and common mode
     - 1 or more
     - extracted
     - 1.08
     - 1.09
     - 1.08
     - 1.07
   * - model against transistors, high-gain gain at 6 GHz (dB)
     - 0.5 or less
     - model
     - 0.04
     - 0.02
     - 0.08
     - 0.10
   * - model's high-gain gain at 6 GHz (dB)
     - 13 or more
     - model
     - 16.84
     - 16.38
     - 16.80
     - 17.25
   * - input P1dB at 6 GHz (dBm)
     - -20 or more
     - model
     - -7.26
     - -6.61
     - -5.69
     - -7.94

The crossings that CI leaves out (slow and cold with the other passive corner, fast and hot at 1.08 V with both passive corners, typical process with both passive corners, ss_hot with wcs and ff_cold with bcs) were run once with sparam, noise and stability (``make crossings``, sweeps/crossings.csv, extracted). Every binding row holds at each. The worst of them is ss_hot with wcs passives: lowest in-band gain 10.84 dB, NF 4.25 dB and gain step 8.88 dB. The largest NF - NFmin is 0.41 dB, at ff with 1.08 V and 85 C and wcs passives.

Layout
------
The input pair, gain switch and bias mirror are drawn from the kit's PCells by the scripts in layout/ (``make layout``) and pass the kit's DRC and an LVS match in their own sign-off configurations (signoff/input_pair.toml, signoff/gain_switch.toml, signoff/bias_mirror.toml). Each of those holds one row of our own on the extracted block at tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1

   * - block
     - size (um)
     - own row, worst
   * - input_pair
     - 118.9 by 56.8
     - transconductance balance of the two sides, 0.022% (at most 1%)
   * - gain_switch
     - 70.6 by 15.2
     - switch's share of the low-gain shunt, 13.9% at ss_hot (at most 15%)
   * - bias_mirror
     - 38.3 by 24.4
     - lift from the replica's gate to the input gates, 0.134 to 0.135 V (0.10 to 0.15 V)

The input devices are six units of 25 fingers a side in two rows (ABBAAB over BAABBA) with a two-finger dummy at each row end, each cascode unit above its own input unit. The extraction gives each gate 61 fF of wiring to other nets and 69 fF to its own source, and each output 45 fF, against the plan's 15 fF at a gate and 25 fF at an output. The PCell's own source and drain strips set a floor of about 23 fF on each output. Those budgets are missed, and every row holds with them. The gate wiring's resistance was cut to about 0.5 ohm and the source's to about 0.3 ohm, read from Magic's resistance extraction with a unit current spread over the device pins.

.. image:: img/layout_input_pair.png

.. image:: img/layout_gain_switch.png

.. image:: img/layout_bias_mirror.png

The layout pictures are drawn from the GDS by doc/layout_plots.py (``make layout-plots``).
