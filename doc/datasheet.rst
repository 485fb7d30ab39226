SAIDA datasheet
===============

SAIDA is a pseudo-differential cascode LNA with inductive source degeneration for 4.5 to 7.5 GHz on IHP SG13G2. Each side has an sg13_lv input device with a cap_cmim from gate to source, a cascode of about two thirds its width, and a de-Q'd load coil. A constant-overdrive mirror biases both gates through rppd, a PMOS-switched rppd shunt across the outputs sets the low-gain range, and a power-down switch in the mirror pulls both gates to ground with enable low. A real-number SystemVerilog model covers gain per mode, noise, compression, the supply path, the mode pin and the enable pin.

Where the figures come from
---------------------------
Every figure carries one of three tags and names its run.

.. list-table::
   :header-rows: 1

   * - tag
     - what was simulated
     - runs
   * - extracted
     - the whole LNA in ngspice with the macro saida_core (the five drawn blocks and the wires between them) extracted whole from its GDS with wire resistance, and the coils and the gate-poly stand-in outside it
     - the sign-off in ``.ci/run`` (``signoff run signoff/saida.toml``, also ``make signoff``), ``make crossings``, ``make cex-sweep``
   * - schematic
     - the input device alone, or the whole LNA from its schematics
     - the device bench's standalone device (``make device``), ``signoff sim signoff/saida.toml rb_noise --schematic``, ``make standin``
   * - model
     - the real-number model (model/saida.sv) in Icarus, with parameters that the model bench takes from block runs on the extracted core at the same corner
     - the model bench in the sign-off, ``make model-linearity``, ``make model-modestep``

Unless a figure names another run, the figures and plots below come from ``signoff run signoff/saida.toml`` in the working tree on the sources that CI then ran in a fresh clone, where every configuration ended SIGNOFF PASS, and the plots from doc/plots.py on that run. The figures called "on the leaves" come from the last CI run before the core was assembled, when the five blocks were extracted one by one and the wires between them stood as the floorplan's capacitive estimates. The crossings (``make crossings``) were run again on the assembled core. The other records run once outside CI (the Cex sweep, the stand-in, the model's long records and the tone runs through power-down) were made on earlier cores, as each section says, and were not run again. Three earlier sign-off runs of one set of sources differed by up to 0.01 dB on the RF rows and 0.2 dB on the worst supply-rejection sample, because the extractions named and split the resistance pieces differently while the GDS compared equal by geometry.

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
   * - enable
     - input
     - CMOS level of the supply, 1 powers the IP up, 0 powers it down (see Power-down)
   * - iref
     - input
     - 100 uA at tt, sunk by the IP. Every figure assumes a reference that follows 1/R of the kit's rppd, a bandgap voltage across an rppd, which gives 90 to 112 uA over the corners (extracted, power_off). A reference that does not rise at the low-resistance corner leaves less band-edge gain at ss_hot.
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
                  │  └─ R_B ─ bias_mirror ─ R_B ─┘ ◄── iref, enable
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
     - constant-overdrive replica and lift, R_B feeds of 10.3 kohm rppd, a 10 um power-down NMOS from the lifted node to vss with its inverter
   * - gain_switch
     - cells/gain_switch.sp, layout/gain_switch.py
     - 240 um PMOS between two 7.5 um rppd halves, drawn as two mirrored 60-finger units, one inverter
   * - tuned_load
     - cells/tuned_load.sp, layout/tuned_load.py
     - de-Q rppd of 5.2 kohm across the outputs
   * - cascode_bias
     - cells/cascode_bias.sp, layout/cascode_bias.py
     - cascode gate held at vdd through a 23.5 kohm rppd and 1.13 pF cap_cmim low-pass
   * - coils
     - cells/coil.sp, cells/saida.sp
     - Lg 1.26 nH (Q 15), Ls 0.47 nH and Lload 1.05 nH (Q 10), lumped, outside the drawn core

Input match and noise
---------------------
The source is 50 ohm a side (Rs), and the pins present 65.4 ohm across them at 6 GHz at tt, 32.7 ohm a side (extracted, sparam at tt). Lg and Ls resonate the input loop a little below 6 GHz, toward the 4.5 GHz edge where S11 is worst.

The device bench (``make device``) first runs the whole extracted LNA at the corner and reads the terminal voltages of all 150 extracted fingers of the input device on side p. It then biases one sized device (300 um by 0.13 um in 150 fingers, schematic) at their mean VGS, VDS and VSB, fits its two-port noise parameters from six source networks, and turns them into the admittance-form noise currents. The standalone device's current matches the circuit's current in Ls within 0.001% at every corner (row device_current).

.. list-table:: input device at the circuit's bias (device bench in ``.ci/run``; the bias from the extracted circuit, the device itself schematic)
   :header-rows: 1

   * - quantity
     - tt
     - ss_hot
   * - VGS, VDS and VSB, mean of the extracted fingers
     - 0.611, 0.488 and 0.016 V
     - 0.640, 0.362 and 0.014 V
   * - drain current
     - 6.47 mA
     - 5.92 mA
   * - overdrive (PSP vgt)
     - 0.159 V
     - 0.162 V
   * - gm
     - 64.9 mS
     - 57.4 mS
   * - alpha = gm/gd0
     - 0.95
     - 0.88
   * - intrinsic Cgs
     - 103 fF
     - 100 fF
   * - gate-source overlap
     - 131 fF
     - 125 fF
   * - gate-drain overlap
     - 124 fF
     - 121 fF
   * - added Cex (cap_cmim 6.4 um square)
     - 61 fF
     - 55 fF (bcs)
   * - drawn wiring from gate to own source (extraction of the core)
     - 71 fF
     - 71 fF
   * - fT from gm and the three gate capacitances
     - 28.9 GHz
     - 26.5 GHz
   * - gamma
     - 0.78
     - 0.73
   * - delta
     - 2.54
     - 2.50
   * - c (gate current into the device, conjugate drain)
     - -0.018 + 0.403j
     - -0.019 + 0.391j
   * - device NFmin at 6 GHz
     - 0.30 dB
     - 0.37 dB

The classical coincidence condition, Cgs/Ct = abs(c)/(alpha sqrt(delta/5 gamma)) (Wideband LNA Noise Matching, Section II), gives Ct of 195 fF at tt. The device already carries 233 fF from gate to source, so on that formula no Cex would be needed. The formula leaves out the 124 fF of Cgd, which the cascode's Miller gain roughly doubles and which hangs from the gate to a quiet node, and the loss of Lg. On the schematic, Re(Zopt) met Re(Zin) with 135 fF added from gate to source. The drawn pair brings 69 fF of that as wiring between each gate and its own source, so the cap itself is 6.4 um square (61 fF) and the total stays near 130 fF.

What the added capacitance buys and costs was swept on the extracted pair (``make cex-sweep``, sweeps/cex.csv, Lg retuned at each point for a real Zin at 6 GHz). The sweep was run on the redrawn pair with today's load (Lload 1.05 nH, de-Q 5.2 kohm). At ss_hot with Ls of 0.5 nH, going from 5.4 to 7.4 um raises the worst in-band NF from 3.69 to 3.82 dB and moves the worst in-band S11 only from -8.83 to -8.87 dB. On the drawn pair the cap costs about 0.07 dB of NF for each 20 fF and buys little match, because the wiring already adds as much. Ls is the stronger knob for Rin, but from 0.45 to 0.55 nH it costs 0.9 dB of band-edge gain, which binds first. The sweep tunes Lg for a real Zin at 6 GHz, while the design's 1.26 nH puts the input resonance lower, toward the 4.5 GHz edge, where S11 is worst.

At 6 GHz and tt, Zopt is 81.0 - j12.7 ohm and Zin is 65.4 + j6.3 ohm across the pins (extracted, noise and sparam). The worst in-band NF is 3.97 dB at ss_hot and 3.26 dB at tt, and NF - NFmin stays at 0.27 dB or less in band at every corner.

.. image:: img/noise.png

High-gain NF and fitted NFmin at the four corners (extracted, noise, plot by doc/plots.py).

Gain and modes
--------------
Each output has a 1.05 nH load coil to vdd. The tank is de-Q'd by 5.2 kohm of rppd across the outputs and by the off switch behind its shunt halves: the switch's off capacitance between the halves sits in series with them and loads the outputs with a conductance that grows with the square of frequency (doc/failures.rst). Low gain closes the PMOS between the two rppd halves (about 40 ohm each at ss_hot). One inverter of low_gain drives its gate, because the outputs sit near vdd, where only a PMOS can turn on.

The high-gain gain at 6 GHz is 16.8 to 17.7 dB over the corners and the lowest in band 11.0 dB (ss_hot), 1.0 dB above the limit. The step between the modes is 8.9 to 9.7 dB (extracted, sparam).

.. image:: img/sparam.png

S11 and gain in both modes at the four corners (extracted, sparam).

.. image:: img/tran.png

The main-function transient at tt: -40 dBm at 6 GHz through the balun while low_gain steps high and back (extracted, tran). The gain in the transient is 16.6 to 17.6 dB in high gain over the corners, and the output common mode settles to within 5 mV in at most 0.28 ns after each mode edge.

Supply rejection
----------------
The supply bench drives the bench supply (0.1 ohm and 0.5 nH) with an AC source and reads the differential output in both modes from 10 MHz to 2 GHz, with 20 fixed-seed mismatch samples at each corner. The worst sample is -67.3 dB (ff_cold), against the limit of -25 dB, and the worst at the other corners is -68.0 to -68.3 dB (extracted, supply).

The same deck also runs without mismatch (bench supply_nominal, row psr_nominal). The two halves then cancel only as far as the drawing is symmetric. On the whole core the figure is -73.5 dB at tt and -73.1 dB at worst (ff_cold), at 2 GHz in high gain, so mismatch sets the worst samples with about 6 dB to spare. On the leaves it was -68.5 dB at tt: each TopMetal1 out bus faced its own gate lane over a different length (2.44 against 2.80 fF), and the floorplan's out_n line was 6 um longer than out_p's. The input pair's lanes and buses now have one extent on both sides (KR-1, coupling row 4.99%), and every coupling of the core from a side net is within 9.5% of its image's (AC-4, Assembled core below).

The output common mode follows the supply with a gain of 0.98 at 10 MHz (model bench at tt).

Stability
---------
The stability bench forms the Edwards-Sinsky mu of the differential two-port and of the common-mode two-port, in both modes, with the bench supply inductance in place. The lowest mu from 0.1 to 20 GHz is 1.081, the common-mode two-port's at 11.3 GHz at ss_cold. The differential mu stays at 1.15 or more (extracted, stability). The bench sweeps on to 100 GHz, where mu falls slowly to 1.029 at every corner. The lumped coils have a fixed series loss and no self-resonance, so far above the band the network becomes nearly lossless and mu approaches 1 from above. That says little about the real circuit up there.

Power
-----
In high gain at 1.2 V and 27 C the bench supply delivers 13.03 mA, 15.6 mW with the 100 uA reference included (extracted, power bench, limit 24 mW).

Power-down
----------
With enable low, an inverter in the bias mirror turns on a 10 um NMOS from the lifted node to vss, and both input gates follow the node down through R_B. A reference that the SoC leaves running then flows to vss through the switch (90 to 112 uA over the corners), and it is not drawn from vdd. The switch is sized at ss_hot and 1.08 V, where its resistance is highest, for 11 mV at 120 uA. Off, the cascode gate stays at vdd through its filter, the gain switch and both inverters are static, and the current from vdd is the input devices' leakage with about 1 V across each. Power-down changes no figure with enable high. With only the switch added, the sparam bench at ss_hot moved by 0.005 dB or less (one run before the tuned load and cascode bias were drawn).

The power_off bench holds enable low from the operating point and reads the current in the IP's own vdd pin, with the reference copy on a supply of its own, and both gate voltages after a 30 ns transient shows them settled. Every corner's process is run at -40 and 85 C and at 1.08 and 1.32 V, since fast process at 85 C and 1.32 V leaks most and no corner holds it. The worst off current is 1.37 uA there, against 10 uA, so the cascode gate is not pulled down. The gates sit at 6.4 to 12.0 mV, against 50 mV, against 4.8 to 10.1 mV on the leaves; what raised them on the core was not traced. With the switch slipped onto the replica's gate (the planted fault switch_on_replica), they sit at 141 to 148 mV at every corner and extreme.

.. list-table:: current from the vdd pin with enable low, uA (extracted, power_off)
   :header-rows: 1

   * - process of the corner
     - -40 C, 1.08 V
     - -40 C, 1.32 V
     - 85 C, 1.08 V
     - 85 C, 1.32 V
   * - tt
     - 5.6e-04
     - 9.9e-04
     - 0.267
     - 0.298
   * - ss_hot
     - 5.6e-05
     - 1.6e-04
     - 0.0269
     - 0.0295
   * - ss_cold
     - 5.6e-05
     - 1.6e-04
     - 0.0255
     - 0.0284
   * - ff_cold
     - 0.00439
     - 0.00635
     - 1.22
     - 1.37

.. list-table:: input gate voltage with enable low, higher of the two gates, mV (extracted, power_off)
   :header-rows: 1

   * - process of the corner
     - -40 C, 1.08 V
     - -40 C, 1.32 V
     - 85 C, 1.08 V
     - 85 C, 1.32 V
   * - tt
     - 9.1
     - 7.0
     - 10.2
     - 8.2
   * - ss_hot
     - 10.7
     - 7.9
     - 12.0
     - 9.3
   * - ss_cold
     - 8.7
     - 6.5
     - 9.8
     - 7.6
   * - ff_cold
     - 7.9
     - 6.4
     - 9.0
     - 7.6

The wake bench holds enable low from the operating point, raises it with a 100 ps edge and reads the time from the edge's 50% point until both input drain currents (read in each side's Ls) stay within 10% of their final value. No tone runs, so the step is coarse. The reference first charges Cdec and the switch's drain, and the gates follow through R_B. The wake time is 43.0 ns at tt, 39.0 ns at ss_hot, 51.6 ns at ss_cold and 47.6 ns at ff_cold, against 100 ns (extracted, wake).

A tone run with -40 dBm at 6 GHz through the same wake (``make wake-tone``, sweeps/wake_tone.csv, extracted on the leaves, once outside CI, about 19 minutes of ngspice a corner) puts the gain within 1 dB of its final value 32.0 ns after the edge at tt and 38.9 ns at ss_cold. At the wake bench's time the gain is 0.3 dB short of its final value at both corners. While off, the tone still reaches the output at -8.2 dB (tt), 26 dB below the on gain, through the input devices' and cascodes' capacitances. The gain passes through a null near -11 dB 10 to 15 ns after the edge, where that feedthrough and the amplified signal cancel as the devices turn on.

.. image:: img/wake.png

Input drain current (wake bench) and gain at 6 GHz (tone runs) against time from enable's edge at tt and ss_cold. The dotted lines mark t_wake and the 1 dB point (extracted, wake and ``make wake-tone``, plot by doc/wake_plot.py).

Two more tone runs at tt check that nothing sticks (``make wake-toggles``, sweeps/wake_toggles.csv, extracted on the leaves, once outside CI). With low gain selected while the IP is off, it wakes at 7.69 dB against 7.70 dB in the tran bench, and high gain after it reads 17.56 dB against 17.55 dB. With the reference stopped while off and restarted before enable rises, the off state holds at -8.2 dB and the IP wakes to 17.56 dB, within 1 dB after 32.1 ns, as in the plain wake.

Linearity
---------
The input P1dB at 6 GHz comes from the model (model bench in the sign-off). The bench first runs the whole circuit at six tone levels from -40 to -2.5 dBm at the corner and reads where its gain has dropped by 1 dB. That sets the model's compression, a memoryless cubic on the transconductor's current, so the model's P1dB is the transistors' and not a typed number. The model then runs its own levels from -40 to +10 dBm and reads its own 1 dB point.

.. list-table:: input P1dB at 6 GHz, high gain
   :header-rows: 1

   * - corner
     - model (dBm)
     - transistor tone levels (dBm)
   * - tt
     - -6.97
     - -6.96
   * - ss_hot
     - -6.38
     - -6.36
   * - ss_cold
     - -5.30
     - -5.27
   * - ff_cold
     - -7.53
     - -7.50

.. image:: img/compression.png

High-gain gain against source power at 6 GHz, the model's curve against the transistors' tone levels (model and extracted, model bench). At the top tone level (-2.5 dBm) the transistors have compressed a little more than the cubic.

Across the band (model on an earlier core, ``make model-linearity``, sweeps/model_linearity.csv) P1dB runs from -9.6 dBm (ff_cold, 4.5 GHz) to -4.6 dBm (ss_cold, 7.5 GHz), and IIP3 from two tones 20 MHz apart from +0.1 dBm (ff_cold, 4.5 GHz) to +5.0 dBm. IIP3 sits 9.6 dB above P1dB everywhere, as a cubic has it. The short transient runs catch the fast compression of the signal path only. A slow shift of the RC-filtered gate bias under a large signal is not in them.

Model
-----
model/saida.sv is one module with real ports. It samples at 1 ps and realises each transfer function as a biquad by the bilinear transform, prewarped to 6 GHz.

- The short-circuit transconductance from the pins into the shorted outputs, Gm(s) = (gm_n0 + gm_n1 s)/(1 + gm_d1 s + gm_d2 s^2), drives a cubic compression.
- The impedance into the outputs in each mode, Z(s) = (n0 + n1 s)/(1 + d1 s + d2 s^2), is loaded by the mixer, and V(out_p, out_n) = Gm Z/(1 + Z Y_L) vin. Both modes' tanks run all the time, and low_gain blends them after a delay with one time constant.
- White noise referred to the pins, from a seeded generator, adds to vin when the plusarg +noise is given.
- The output common mode follows vdd with a flat gain, and the differential output with a biquad fitted over 10 MHz to 2 GHz.
- With enable low the transconductance is scaled by the complex ratio of the transistors' off-state gain to the model's own on gain at 6 GHz. On a rising edge the scale holds for the wake delay and then rises to 1 with the wake time constant. On a falling edge it holds for a short delay and falls with its own time constant. Gain is taken as proportional to drain current, which settles no sooner than a square-root law and puts the 1 dB point near the 10% point of the current.

The model bench (``signoff sim signoff/saida.toml model``, model/characterise.py) takes every parameter from block runs at the corner on the extracted core (benches/model/). The Norton pair comes from one run with the outputs shorted and one that drives a current into the outputs in each mode with the input terminated by the bench source. The noise run gives the amplifier's own output noise, referred to the pins. The supply run, the six tone levels and a mode step give the rest. Two AC runs with enable low give the off-state gain in each mode, and a bias transient of its own (enable low from the operating point, then high, then low, no tone) gives the wake and sleep delays and time constants. The wake delay is set so that the model's gain enters its 1 dB band when both drain currents enter their 10% band. The model's gain is then compared with a whole-circuit AC gain at 6 GHz from the same bench, which the model's parameters never read.

.. list-table:: the model against the transistors (model and extracted, model bench)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - model, high gain at 6 GHz (dB)
     - 17.14
     - 16.74
     - 17.08
     - 17.49
   * - transistors in AC, high gain at 6 GHz (dB)
     - 17.24
     - 16.76
     - 17.22
     - 17.66
   * - difference, high gain (dB, at most 0.5)
     - 0.10
     - 0.03
     - 0.14
     - 0.17
   * - model, low gain at 6 GHz (dB)
     - 7.96
     - 7.23
     - 8.46
     - 8.64
   * - transistors in AC, low gain at 6 GHz (dB)
     - 7.82
     - 7.08
     - 8.34
     - 8.53
   * - worst fit error of Gm from 4.5 to 7.5 GHz (dB)
     - 0.44
     - 0.41
     - 0.44
     - 0.47
   * - worst fit error of Z, high gain (dB)
     - 0.23
     - 0.23
     - 0.23
     - 0.23
   * - NF from the model's noise at 6 GHz (dB)
     - 2.42
     - 3.00
     - 2.00
     - 1.84
   * - supply to differential output at 2 GHz, transistors without mismatch (dB)
     - -72.9
     - -73.4
     - -73.0
     - -72.5
   * - the same, model (dB)
     - -72.8
     - -73.1
     - -72.9
     - -72.4
   * - difference (dB, at most 3)
     - 0.10
     - 0.30
     - 0.10
     - 0.10
   * - transistors with enable low, high gain at 6 GHz (dB)
     - -7.3
     - -7.6
     - -7.6
     - -7.5
   * - model with enable low, high gain / low gain at 6 GHz (dB)
     - -7.3 / -16.5
     - -7.6 / -17.1
     - -7.6 / -16.2
     - -7.5 / -16.4
   * - transistors with enable low, low gain at 6 GHz (dB)
     - -17.2
     - -17.8
     - -16.8
     - -17.0
   * - wake delay and time constant, fitted (ns)
     - 21.0 and 10.2
     - 18.9 and 9.3
     - 26.9 and 11.4
     - 23.5 and 11.1
   * - wake, drain currents within 10% (ns)
     - 43.1
     - 39.0
     - 51.6
     - 47.7
   * - wake, model's gain within 1 dB (ns)
     - 43.2
     - 39.2
     - 51.8
     - 47.9
   * - sleep, fall to 10% (ns)
     - 2.9
     - 2.7
     - 2.6
     - 3.1

The high-gain comparison is the row model_gain, and the supply comparison the row model_supply. The model bench reads the transistors' supply gain against the supply source, ahead of the bench's 0.5 nH, so it sits about 0.5 dB above the supply bench's figure. The biquad of the supply path misses the transistors by up to 1.4 dB (worst fit error over 10 MHz to 2 GHz, ss_cold). The sign-off also holds the model's own high-gain gain at 6 GHz to 13 dB (row model_gain_hg), so that a slip which swaps the modes moves a figure of the model. The switch_polarity fault fails that row.

The model's mode pin was run over 199 edges at each corner, a -40 dBm tone at 6 GHz with noise on and low_gain toggled every 5 ns for 1 us (model on an earlier core, ``make model-modestep``, sweeps/model_modestep.csv). The settled gain stays within 0.17 dB across the edges in each mode, and the gain comes within 0.5 dB of its settled value at most 1.68 ns after an edge (ss_hot, to low gain). The mode delay and time constant come from the slower edge of the transistors' mode step, so the model settles no faster than the circuit.

Limits of the model:

- The fits hold over 4.5 to 7.5 GHz only. Outside the band the model's gain has no meaning.
- The noise is white at the 6 GHz density, so the model's NF at 6 GHz is the transistors' by construction. Elsewhere in the band the circuit's noise differs.
- The compression is a memoryless cubic placed at the transconductor. It matches the transistors' 1 dB point at 6 GHz and does not follow their clipping above it.
- Enable scales the signal path only. The output common mode, the supply path and the noise keep their on-state models, so the model's output noise with enable low is too low. The off-state gain is exact at 6 GHz in high gain and within 0.7 dB in low gain, where the high-gain scale is applied to the low-gain tank.
- The supply path's differential term is a biquad fitted to the circuit without mismatch from 10 MHz to 2 GHz. It follows the transistors at 2 GHz, which the row model_supply holds to 3 dB, but not a notch and bump below 200 MHz that a biquad cannot follow. The supply bench's mismatch samples give the real supply rejection.

Figures at each corner
----------------------
From ``signoff run signoff/saida.toml`` on the whole core, extracted unless tagged model. The first supply row is the worst of 20 fixed-seed mismatch samples at each corner.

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
     - 17.13
     - 16.63
     - 17.12
     - 17.57
   * - NF, worst in band (dB)
     - 4.5 or less
     - extracted
     - 3.26
     - 3.97
     - 2.74
     - 2.53
   * - NF - NFmin, worst in band (dB)
     - 0.5 or less
     - extracted
     - 0.24
     - 0.27
     - 0.22
     - 0.21
   * - NFmin at 6 GHz (dB)
     - 
     - extracted
     - 2.38
     - 2.95
     - 1.96
     - 1.81
   * - S11 high gain, worst in band (dB)
     - -8 or less
     - extracted
     - -9.06
     - -8.89
     - -9.31
     - -9.29
   * - S11 high gain at 6 GHz (dB)
     - -10 or less
     - extracted
     - -13.45
     - -13.16
     - -13.37
     - -13.71
   * - S11 low gain, worst in band (dB)
     - -8 or less
     - extracted
     - -9.47
     - -9.29
     - -9.66
     - -9.69
   * - S11 low gain at 6 GHz (dB)
     - -10 or less
     - extracted
     - -13.80
     - -13.51
     - -13.81
     - -14.03
   * - gain at 6 GHz, high gain (dB)
     - 13 or more
     - extracted
     - 17.24
     - 16.76
     - 17.22
     - 17.66
   * - gain, lowest in band, high gain (dB)
     - 10 or more
     - extracted
     - 11.91
     - 11.02
     - 12.02
     - 12.45
   * - gain step at 6 GHz (dB)
     - 8 to 12
     - extracted
     - 9.42
     - 9.68
     - 8.88
     - 9.13
   * - Rin at 6 GHz across the pins (ohm)
     - 
     - extracted
     - 65.4
     - 64.7
     - 65.0
     - 66.0
   * - supply to differential output, 20 mismatch samples (dB)
     - -25 or less
     - extracted
     - -68.0
     - -68.3
     - -68.2
     - -67.3
   * - supply to differential output without mismatch (dB)
     - -25 or less (own row)
     - extracted
     - -73.5
     - -74.0
     - -73.7
     - -73.1
   * - power at 1.2 V and 27 C (mW)
     - 24 or less
     - extracted
     - 15.6
     - 
     - 
     - 
   * - lowest mu, 0.1 to 20 GHz, differential and common mode
     - 1 or more
     - extracted
     - 1.090
     - 1.099
     - 1.081
     - 1.082
   * - current over the kit's allowance, worst drawn path
     - 1 or less (own row)
     - extracted
     - 0.67
     - 0.62
     - 0.62
     - 0.74
   * - device bench current against the circuit's (%)
     - 2 or less (own row)
     - extracted bias
     - 0.0007
     - 0.0006
     - 0.0007
     - 0.0009
   * - off current from vdd, worst of -40/85 C and 1.08/1.32 V (uA)
     - 10 or less (own row)
     - extracted
     - 0.298
     - 0.0295
     - 0.0284
     - 1.37
   * - input gate voltage off, worst of the four (mV)
     - 50 or less (own row)
     - extracted
     - 10.2
     - 12.0
     - 9.8
     - 9.0
   * - wake time, both drain currents within 10% (ns)
     - 100 or less (own row)
     - extracted
     - 43.0
     - 39.0
     - 51.6
     - 47.6
   * - model against transistors, high-gain gain at 6 GHz (dB)
     - 0.5 or less
     - model
     - 0.10
     - 0.03
     - 0.14
     - 0.17
   * - model's high-gain gain at 6 GHz (dB)
     - 13 or more (own row)
     - model
     - 17.14
     - 16.74
     - 17.08
     - 17.49
   * - model against transistors, supply gain at 2 GHz (dB)
     - 3 or less (own row)
     - model
     - 0.10
     - 0.30
     - 0.10
     - 0.10
   * - input P1dB at 6 GHz (dBm)
     - -20 or more
     - model
     - -6.97
     - -6.38
     - -5.30
     - -7.53

The crossings that CI leaves out (slow and cold with the other passive corner, fast and hot at 1.08 V with both passive corners, typical process with both passive corners, ss_hot with wcs and ff_cold with bcs) were run once on the assembled core with sparam, noise, stability and the current-density bench (``make crossings``, sweeps/crossings.csv, extracted). Every binding row holds at each. The worst of them is ss_hot with wcs passives: lowest in-band gain 10.49 dB, NF 4.27 dB and gain step 8.61 dB. The worst S11 in band is -8.85 dB, at ff with 1.08 V and 85 C and bcs passives, and the largest NF - NFmin 0.34 dB at the same crossing with wcs passives. The lowest mu is 1.080 (ss_cold with bcs passives). The highest current density is 0.82 of the kit's allowance, in a unit's Metal2 out stub at ff_cold with bcs passives; before the cascode's strips were widened (KR-2) the same run read 0.96 there, in the PCell's 0.16 um strips.

Layout
------
All five blocks are drawn from the kit's PCells by the scripts in layout/ (``make layout``) and pass the kit's DRC and an LVS match in their own sign-off configurations (signoff/input_pair.toml, signoff/bias_mirror.toml, signoff/gain_switch.toml, signoff/tuned_load.toml, signoff/cascode_bias.toml). The tuned load and cascode bias follow below, and the assembled core after them. Each block holds its own rows on the extracted block at tt, ss_hot and ff_cold, and our own rule script on its GDS (``signoff run`` on each configuration).

.. list-table::
   :header-rows: 1

   * - block
     - size (um)
     - own row, worst
     - LU.b distance, at most 20 um
     - wide-metal places, none allowed
   * - input_pair
     - 118.9 by 56.8
     - transconductance balance of the two sides, 0.010% at ss_hot (at most 1%); every extracted coupling of 0.5 fF or more from a side net within 4.99% of its image's (at most 10%)
     - 10.67 um
     - 0
   * - gain_switch
     - 74.9 by 14.6
     - switch's share of the low-gain shunt, 14.0% at ss_hot, extracted with wire resistance (at most 15%); couplings of the two halves to drive, vdd and vss, 1.2% apart (at most 10%)
     - 1.10 um
     - 0
   * - bias_mirror
     - 38.3 by 24.9
     - lift from the replica's gate to the input gates, 0.134 to 0.135 V (0.10 to 0.15 V)
     - 2.98 um
     - 0

The input devices are six units of 25 fingers a side in two rows (ABBAAB over BAABBA) with a two-finger dummy at each row end, each cascode unit above its own input unit. A ptap strip on the centre line, under the out buses, ties the substrate within 10.7 um of every N+ of the rows. The out buses are 2 um of TopMetal1, each stub landing on a Metal3 to Metal5 stack with two TopVia1 cuts, and the out bars are tripled on Metal3. The cascode's strips are 0.24 um of Metal1 over their whole length, wider than the PCell's 0.16 um, for the current at the fast crossings (KR-2). Each side's gate lanes run from its join through the whole row, and the drain lanes and out buses have one extent on both sides (KR-1); the two sides map onto each other by a half turn about the centre. The extraction of the pair alone gives each gate 133 fF in all, 69 fF of it to its own source, and each output 62 fF (capacitance only, the input pair's coupling bench at tt). The gate wiring's resistance is about 0.5 ohm and the source's about 0.3 ohm, read from Magic's resistance extraction with a unit current spread over the device pins.

The gain switch is a mirror image about the line between its halves: two 60-finger switch units, the shunt halves at the outer ends, and the drive line, the n-well tie and both supply straps on the centre line. The two halves cross once near the top of the gap, the only place where the drawing is not mirrored. Its buses and links are doubled on Metal3 and Metal4 and 2.4 um high, so that the switch keeps 1% to its share's limit with wire resistance extracted (KR-3).

Current density
~~~~~~~~~~~~~~~
Every full-current path of the drawn core is held to the kit's maximum current densities at 105 C (SG13G2 Process Specification, Maximum Current Densities): 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1, 0.3 mA a contact, 0.4 mA a Via1 to Via4 cut and 1.4 mA a TopVia1 cut. The layout scripts record a cut line across each path, or a box around its cuts, and the share of a branch current that it carries. The current-density bench reads the drawn width or cut count there from the GDS and the branch currents from a transient of the extracted circuit at the corner, and metals strapped along their length share the current by their sheet conductance. The gain switch carries no DC current at rest and has no such path. The tuned load and the cascode bias carry signal and leakage current only, and their resistor paths are recorded with the current across each resistor in the same transient. The bias mirror's power-down switch carries the whole reference current only with enable low, and its path is held to the reference current of the corner.

.. list-table:: highest current over its allowance (extracted whole core, current_density)
   :header-rows: 1

   * - path
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - input pair, worst (a unit's Metal2 out stub, a sixth of its side's current)
     - 0.67
     - 0.62
     - 0.62
     - 0.74
   * - input pair, an inner cascode drain strip (0.24 um Metal1, two fingers' current)
     - 0.53
     - 0.48
     - 0.49
     - 0.58
   * - input pair, out bus at its port (TopMetal1)
     - 0.22
     - 0.20
     - 0.20
     - 0.24
   * - core's own lines, worst (the source exit, 8 um of Metal5 doubled by TopMetal1)
     - 0.40
     - 0.37
     - 0.37
     - 0.44
   * - bias mirror, worst (the 0.26 um gate row from the lift to the replica's drains)
     - 0.39
     - 0.42
     - 0.35
     - 0.35
   * - tuned load, de-Q resistor's heads (signal current only)
     - 1.7e-5
     - 1.4e-5
     - 1.6e-5
     - 2.1e-5
   * - cascode bias, filter resistor's heads (leakage only)
     - 7e-7
     - 2e-7
     - 2e-7
     - 2e-6

The core's own records cover each out line from its pin to the input pair's out bus, each source line to its pin and every via stack on them (layout/saida_core.py). The bench reads them with every block's records moved into the core's frame, from the core's GDS. The planted fault out_line_metal3 draws one out line above the tuned load's junction 1 um wide on Metal3, with its path record following, and reads 5.03 of the allowance at ff_cold.

.. image:: img/layout_input_pair.png

.. image:: img/layout_gain_switch.png

.. image:: img/layout_bias_mirror.png

The layout pictures are drawn from the GDS by doc/layout_plots.py (``make layout-plots``).

Tuned load and cascode bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~
The tuned load is the de-Q rppd (1 um by 20 um) laid along the line between the outputs and centred on the block's centre line, so that out_p and out_n see the same drawing. A ptap strip under it ties the resistor's substrate terminal. The block has no device on vdd, but the sign-off's LVS needs every port of the schematic labelled on a drawn shape, so a Metal1 strap above the resistor carries the vdd port. The resistance across the outputs at their DC level is 5.208 kohm at tt (row r_deq, 4.68 to 5.72 kohm, ``signoff run signoff/tuned_load.toml``, extracted).

The cascode bias is a column: the filter rppd (0.5 um by 46 um, 23.5 kohm) up its left side, a 17 um by 44 um cap_cmim (1.13 pF) beside it, and the cascode stack under the resistor's lower head, where the line from the input pair lands. The first sizing (5.2 kohm and 600 fF, a corner near 50 MHz) passed vdd to the cascode gate only 6.9 dB down at 100 MHz, which is no filter there. The cascode's source follows its gate, so ripple on the gate moves the input devices' V_DS. We hold the gate to a tenth of the supply ripple at 100 MHz (row rejection_100m, -20 dB or less), which keeps this path ten times weaker than the ripple that the load coils bring to the outputs directly. The extracted block gives -24.5 dB at tt, -22.8 dB at ss_hot and -26.1 dB at ff_cold, with the corner at 6.0, 7.3 and 5.0 MHz (``signoff run signoff/cascode_bias.toml``). The gate draws no DC current, so it still sits at vdd.

.. list-table:: the two resistor blocks (``signoff run`` of their own configurations, extracted)
   :header-rows: 1

   * - block
     - size (um)
     - own row, worst
     - LU.b distance, at most 20 um
     - wide-metal places, none allowed
   * - tuned_load
     - 21.2 by 4.9
     - de-Q resistance, 5.208 kohm at tt (4.68 to 5.72 kohm)
     - 0 (no N+)
     - 0
   * - cascode_bias
     - 20.5 by 51.5
     - rejection of vdd at 100 MHz, -22.8 dB at ss_hot (at most -20 dB)
     - 0 (no N+)
     - 0

Neither block carries DC current at rest: the two outputs sit at the same level, and the filter feeds the cascode gates and a capacitor. Their scripts still record each resistor's heads and contacts, and the current-density bench takes each resistor's current from the voltage across it in the whole circuit's transient over its typical value. At tt the de-Q resistor carries 4.1 nA (21 uV between the outputs) and the filter 0.22 nA (leakage at the cascode node), 1.4e-5 and 7e-7 of the kit's allowance (extracted on the leaves, ``signoff sim signoff/saida.toml current_density --corner tt``). Only signal and leakage currents flow in these blocks.

.. image:: img/layout_tuned_load.png

.. image:: img/layout_cascode_bias.png

Assembled core
--------------
saida_core is the hard macro: the five drawn blocks, the wires between them, a ptap tie ring at the edge, a TopMetal1 vdd ring inside it and eleven pins on the edge, drawn by layout/saida_core.py from the blocks' GDS (``make core``). Magic writes its abstract, build/layout/saida_core.lef, with ``lef write -hide`` after ``port makeall`` on the top cell. Its configuration (``signoff run signoff/saida_core.toml``) passes DRC with no violation, LVS against cells/saida_core.sp, the lef check (3 of 3), the rule script of our own (LU.b 10.67 um at most, no wide-metal place) and the coupling row below. The drawing is 140.86 um by 153.15 um, 21,573 um2 against 25,000 um2.

.. image:: img/layout_saida_core.png

The core drawn from build/layout/saida_core.gds by doc/layout_plots.py.

.. list-table:: pins (the abstract's PIN shapes, um, with the input pair's centre at the origin)
   :header-rows: 1

   * - pin
     - layer and width
     - where
   * - gate_p, gate_n
     - TopMetal2, 4 um
     - left and right edges at y = 0, each from its gate join
   * - source_p, source_n
     - TopMetal2, 6 um
     - bottom edge at x = -61.43 and 61.43
   * - out_p, out_n
     - TopMetal2, 2 um
     - top edge at x = -37.15 and 37.15
   * - low_gain
     - TopMetal2, 2 um
     - bottom edge at x = 0, on the centre line so that it crosses both sides' lanes alike
   * - iref, enable
     - Metal5, 0.5 um
     - bottom edge at x = 3.75 and 5.91, under the bias mirror
   * - vdd
     - TopMetal1
     - the ring, all four sides
   * - vss
     - Metal1
     - the tie ring, all four sides

Placement
~~~~~~~~~
The core places the blocks around the input pair. The gain switch and the tuned load lie above the pair on its centre line, between the two out lines, and the cascode bias stands in a column above the pair's cascode join, beside the out_n line. The bias mirror lies below, turned over so that its two feed pads sit either side of the centre line and the feeds to the two gate joins are of equal length. Blocks are 4 um apart and 6 um from the core's edge, which holds the tie ring and the vdd ring.

.. image:: img/floorplan.png

.. list-table:: blocks (layout/floorplan.py on the blocks' GDS, doc/floorplan_blocks.csv)
   :header-rows: 1

   * - block
     - size (um)
     - lower left corner (um)
     - note
   * - input_pair
     - 118.9 by 56.8
     - -59.43, -28.38
     - centre at the origin
   * - bias_mirror
     - 38.3 by 24.9
     - -1.45, -57.28
     - turned over
   * - gain_switch
     - 74.9 by 14.6
     - -37.43, 32.38
     - on the centre line
   * - tuned_load
     - 21.2 by 4.9
     - -10.61, 51.02
     - on the centre line
   * - cascode_bias
     - 20.5 by 51.5
     - 41.80, 32.38
     - cascode port on the line at x = 42.62
   * - core
     - 140.86 by 153.15
     - -70.43, -63.28
     - outline

Each out line leaves its TopMetal1 bus straight up on TopMetal2 through two TopVia2 cuts (AC-1), over the gain switch's port, where a Metal1 pad and a 5 by 6 stack take the switch's head, to the top edge; a Metal5 strap joins it to the tuned load. Each source leaves its join sideways on 8 um of Metal5, doubled by TopMetal1 with TopVia1 all along, and turns down on 6 um of TopMetal2 outside the pair to the bottom edge. The gate feeds run on Metal5 along a lane 2 um under the pair and rise on TopMetal2 onto the gate joins, and a 4 um TopMetal2 line takes each gate from its join, through four TopVia2 cuts, to the side edge. The cascode line jogs off the pair's right cascode join on Metal2 to x = 42.62 um and rises on TopMetal2 to the cascode bias; its image off the left join ends open at the same height. The mirror's vdd rises on TopMetal1 to the vdd ring's bottom side, clear of the pair. The floorplan's wire table (doc/floorplan_wires.csv) lists every wire with its layer, width and length.

Wiring that the core adds
~~~~~~~~~~~~~~~~~~~~~~~~~
The leaves' sign-off carried each wire between blocks as a capacitance to ground from its length and a straight wire of its layer and width (layout/wire_cap.py, doc/wire_cap.csv). The core is now extracted whole and those loads are gone. The table sets the whole core's extracted capacitance of each net beside the input pair's and gain switch's own, from the sign-off's coupling benches at tt (capacitance only, every coupling of the net summed). The difference is what the core adds: its wires, the couplings between blocks, and the mirror's and tuned load's own pieces of the net.

.. list-table:: capacitance of each net, fF (extracted, couplings benches of saida_core, input_pair and gain_switch)
   :header-rows: 1

   * - net
     - whole core
     - input pair and gain switch
     - added by the core
     - the leaves' wire estimate
   * - gate_p, gate_n
     - 143.7, 144.3
     - 133.1, 133.1
     - 10.6, 11.2
     - 5.0 each
   * - source_p, source_n
     - 250.4, 249.3
     - 237.8, 237.7
     - 12.6, 11.7
     - 4.4 each
   * - out_p, out_n
     - 78.0, 78.6
     - 63.8, 63.8
     - 14.2, 14.8
     - 7.3, 7.8

The estimates left out the couplings to the blocks underneath and the via stacks, which the extraction holds.

Coupling balance
~~~~~~~~~~~~~~~~
A supply or common-mode signal reaches the differential output through the difference between a net's couplings to the two sides, and per-net totals would hide a wire drawn on one side only. The core's own row (coupling_balance in signoff/saida_core.toml, measure/couplings.py --mirror) compares every extracted coupling of 0.5 fF or more from a net with a side with the coupling between the two nets with their sides swapped. The worst is 9.5%, from the cascode to gate_n against gate_p (3.61 against 3.29 fF), within the row's 10%. The first drawing read 97.3%; doc/failures.rst records the three attempts that brought it down.

Whole core against the leaves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each row's worst figure on the whole core (``signoff run signoff/saida.toml``) beside the figure on the leaves with the floorplan's wire estimates, from the last CI run before the core was assembled. Extracted unless tagged model.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - leaves
     - whole core
     - change
   * - main: high-gain gain in transient (dB)
     - 13 or more
     - 17.08 (ss_hot)
     - 16.63 (ss_hot)
     - -0.45
   * - nf_hg: NF in band (dB)
     - 4.5 or less
     - 3.78 (ss_hot)
     - 3.97 (ss_hot)
     - +0.19
   * - nf_excess: NF - NFmin in band (dB)
     - 0.5 or less
     - 0.30 (ss_hot)
     - 0.27 (ss_hot)
     - -0.03
   * - nf_hg_typ: NF at tt (dB)
     - 3.5 or less
     - 3.08
     - 3.26
     - +0.18
   * - s11_hg_band / s11_hg_6g (dB)
     - -8 / -10 or less
     - -9.09 / -13.31 (ss_hot)
     - -8.89 / -13.16 (ss_hot)
     - +0.20 / +0.15
   * - s11_lg_band / s11_lg_6g (dB)
     - -8 / -10 or less
     - -9.49 / -13.98 (ss_hot)
     - -9.29 / -13.51 (ss_hot)
     - +0.20 / +0.47
   * - gain_hg_6g (dB)
     - 13 or more
     - 17.17 (ss_hot)
     - 16.76 (ss_hot)
     - -0.41
   * - gain_hg_band (dB)
     - 10 or more
     - 11.68 (ss_hot)
     - 11.02 (ss_hot)
     - -0.66
   * - gain_step (dB)
     - 8 to 12
     - 9.30 to 10.16
     - 8.88 to 9.68
     - -0.42 at the least
   * - psr: 20 mismatch samples (dB)
     - -25 or less
     - -63.1 (ff_cold)
     - -67.3 (ff_cold)
     - -4.2
   * - psr_nominal: without mismatch (dB)
     - -25 or less
     - -68.0 (ff_cold)
     - -73.1 (ff_cold)
     - -5.1
   * - power_hg (mW)
     - 24 or less
     - 15.9
     - 15.6
     - -0.3
   * - stability: lowest mu
     - 1 or more
     - 1.058 (ff_cold)
     - 1.081 (ss_cold)
     - +0.023
   * - model_gain (dB, model)
     - 0.5 or less
     - 0.25 (ff_cold)
     - 0.17 (ff_cold)
     - -0.08
   * - model_gain_hg (dB, model)
     - 13 or more
     - 17.06 (ss_hot)
     - 16.74 (ss_hot)
     - -0.32
   * - model_supply (dB, model)
     - 3 or less
     - 0.17 (ss_cold)
     - 0.30 (ss_hot)
     - +0.13
   * - ip1db (dBm, model)
     - -20 or more
     - -8.35 (ff_cold)
     - -7.53 (ff_cold)
     - +0.82
   * - em_ratio
     - 1 or less
     - 0.88 (ff_cold)
     - 0.74 (ff_cold)
     - -0.14
   * - device_current (%)
     - 2 or less
     - 0.0008 (ff_cold)
     - 0.0009 (ff_cold)
     - 0
   * - i_off (uA)
     - 10 or less
     - 1.33
     - 1.37
     - +0.04
   * - v_gate_off (mV)
     - 50 or less
     - 10.1
     - 12.0
     - +1.9
   * - t_wake (ns)
     - 100 or less
     - 51.4 (ss_cold)
     - 51.6 (ss_cold)
     - +0.2

The high-gain gain rows and the step moved by more than 0.3 dB. The core's wiring adds about twice the leaves' estimates at each gate, source and output, each input finger's source sits 0.3 to 0.4 ohm further from its pin, and the gain switch's feeds, widened for KR-3, load the tank more through the off switch. doc/failures.rst (Band-edge gain and step on the whole core) gives each share from runs on copies. Every row holds, the lowest in-band gain with 1.0 dB and the step with 0.88 dB to spare. The other rows that moved by more than 0.3 dB (S11 in low gain at 6 GHz, the model's gain, P1dB and the supply rows) are explained in the same note.
