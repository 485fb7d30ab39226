SAIDA datasheet
===============

SAIDA is a pseudo-differential cascode LNA with inductive source degeneration for 4.5 to 7.5 GHz on IHP SG13G2. Each side has an sg13_lv input device with a cap_cmim from gate to source, a cascode of about two thirds its width, and a de-Q'd load coil. A constant-overdrive mirror biases both gates through rppd, and a PMOS-switched rppd shunt across the outputs sets the low-gain range.

Unless a figure says otherwise, it comes from the whole sign-off run (``make signoff``, ``signoff run signoff/saida.toml``) with the input pair, gain switch and bias mirror extracted from their layouts, the input pair and switch with wire resistance, and the tuned load and cascode bias as schematics with estimated wire loads. The sign-off's table words such rows "met on the schematic", because two blocks are not drawn. The device figures come from the device bench on the schematic. There is no model yet.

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
     - RF output into the mixer (200 fF a side and 1 kohm across), DC near vdd
   * - low_gain
     - input
     - 1.2 V CMOS level, 0 for high gain, 1 for low gain
   * - iref
     - input
     - 100 uA reference current, sunk by the IP
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Input match and noise
---------------------
The source is 50 ohm a side (Rs), and the pins present 68.2 ohm across them at 6 GHz at tt, 34 ohm a side (sparam at tt). Lg of 1.35 nH (Q 15) and Ls of 0.5 nH (Q 10) resonate the input loop a little below 6 GHz, toward the 4.5 GHz edge where S11 is worst.

The input device is 300 um by 0.13 um in 150 fingers. The device bench (``make device``) biases it from the mirror through a noiseless tee at a drain-source voltage of 0.55 V, fits its two-port noise parameters from six source networks, and turns them into the admittance-form noise currents.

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
     - 0.72
     - 0.72
   * - delta
     - 2.47
     - 2.38
   * - c (gate current into the device, conjugate drain)
     - -0.016 + 0.404j
     - -0.016 + 0.399j
   * - device NFmin at 6 GHz
     - 0.25 dB
     - 0.31 dB

The classical coincidence condition, Cgs/Ct = abs(c)/(alpha sqrt(delta/5 gamma)) (Wideband LNA Noise Matching, Section II), gives Ct of 204 fF at tt. The device already carries 236 fF from gate to source, so on that formula no Cex would be needed. The formula leaves out the 124 fF of Cgd, which the cascode's Miller gain roughly doubles and which hangs from the gate to a quiet node, and the loss of Lg. On the schematic, Re(Zopt) met Re(Zin) with 135 fF added from gate to source. The drawn pair brings 69 fF of that as wiring between each gate and its own source, so the cap itself is 6.4 um square (61 fF) and the total stays near 130 fF.

What the added capacitance buys and costs was swept on the extracted pair (``make cex-sweep``, sweeps/cex.csv, Lg retuned at each point for a real Zin at 6 GHz). At ss_hot with Ls of 0.5 nH, going from 5.4 to 7.4 um raises the worst in-band NF from 3.56 to 3.68 dB and moves the worst in-band S11 only from -9.13 to -9.16 dB. On the drawn pair, then, the cap costs about 0.06 dB of NF for each 20 fF and buys little match, because the wiring already adds as much. Ls is the stronger knob for Rin, but from 0.45 to 0.55 nH it costs 0.9 dB of gain at 7.5 GHz, which binds first.

At 6 GHz and tt, Zopt is 82.9 - j20.1 ohm and Zin is 68.2 + j8.3 ohm across the pins (noise and sparam at tt). NF - NFmin stays at 0.33 dB or less in band at every corner.

.. image:: img/noise.png

High-gain NF and fitted NFmin at the four corners (``make signoff``, extracted core, plot by doc/plots.py).

Gain and modes
--------------
Each output has a 1.05 nH load coil (Q 10) to vdd. The tank is de-Q'd by 2.5 kohm of rppd across the outputs and by the off switch behind its shunt halves: the switch's off capacitance between half_p and half_n sits in series with the two halves and loads the outputs with a conductance that grows with the square of frequency (0.85 mS at 6 GHz for the first drawn 220 um switch, doc/failures.rst). Low gain closes a 240 um PMOS between two 7.5 um rppd halves (about 40 ohm each at ss_hot). One inverter of low_gain drives its gate, because the outputs sit near vdd, where only a PMOS can turn on. Gain is V(out_p, out_n)/V(in_p, in_n), pin to pin.

.. image:: img/sparam.png

S11 and gain in both modes at the four corners (``make signoff``, extracted core).

.. image:: img/tran.png

The main-function transient at tt: -40 dBm at 6 GHz through the balun while low_gain steps high and back (``make signoff``, extracted core). The output common mode settles to within 5 mV in at most 0.26 ns after each mode edge.

Figures at each corner
----------------------
From ``make signoff`` on the extracted core. The supply row is the worst of 20 fixed-seed mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gain in transient, high gain (dB)
     - 13 or more
     - 16.84
     - 16.29
     - 16.84
     - 17.32
   * - NF, worst in band (dB)
     - 4.5 or less
     - 3.05
     - 3.74
     - 2.55
     - 2.35
   * - NF - NFmin, worst in band (dB)
     - 0.5 or less
     - 0.29
     - 0.33
     - 0.26
     - 0.25
   * - NFmin at 6 GHz (dB)
     -
     - 2.17
     - 2.72
     - 1.78
     - 1.64
   * - S11 high gain, worst in band (dB)
     - -8 or less
     - -10.0
     - -9.9
     - -10.3
     - -10.2
   * - S11 high gain at 6 GHz (dB)
     - -10 or less
     - -14.2
     - -13.8
     - -14.2
     - -14.5
   * - S11 low gain, worst in band (dB)
     - -8 or less
     - -10.4
     - -10.2
     - -10.6
     - -10.6
   * - S11 low gain at 6 GHz (dB)
     - -10 or less
     - -14.9
     - -14.5
     - -14.9
     - -15.2
   * - gain at 6 GHz, high gain (dB)
     - 13 or more
     - 16.89
     - 16.36
     - 16.88
     - 17.35
   * - gain, lowest in band, high gain (dB)
     - 10 or more
     - 11.68
     - 11.30
     - 11.65
     - 12.00
   * - gain step at 6 GHz (dB)
     - 8 to 12
     - 9.64
     - 9.90
     - 9.12
     - 9.36
   * - Rin at 6 GHz across the pins (ohm)
     -
     - 68.2
     - 67.4
     - 68.1
     - 68.8
   * - supply to differential output (dB)
     - -25 or less
     - -57.3
     - -57.6
     - -57.4
     - -57.1
   * - power at 1.2 V and 27 C (mW)
     - 24 or less
     - 15.8
     -
     -
     -
   * - lowest mu, 0.1 to 20 GHz, differential and common mode
     - 1 or more
     - 1.08
     - 1.09
     - 1.08
     - 1.07

Without mismatch the two halves cancel exactly, so each supply figure comes from mismatch alone.

The crossings that CI leaves out (slow and cold with the other passive corner, fast and hot at 1.08 V with both passive corners, typical process with both passive corners, ss_hot with wcs and ff_cold with bcs) were run once with sparam, noise and stability (``make crossings``, sweeps/crossings.csv, extracted core). Every binding row holds at each. The worst of them is ss_hot with wcs passives: lowest in-band gain 10.84 dB, NF 4.02 dB, gain step 8.88 dB, all below the CI corners' worst and inside the limits.

The lowest mu is the common-mode two-port's, at 16.4 to 17.6 GHz. The differential mu stays at 1.16 or more. The bench sweeps on to 100 GHz (mu_wide_min), where mu falls slowly to 1.027 at every corner. The lumped coils have a fixed series loss and no self-resonance, so far above the band the network becomes nearly lossless and mu approaches 1 from above. That says little about the real circuit up there.

Power is the bench supply's current at 1.2 V, 13.14 mA with the 100 uA reference included.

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

The input devices are six units of 25 fingers a side in two rows (ABBAAB over BAABBA) with a two-finger dummy at each row end, each cascode unit above its own input unit. The extraction gives each gate 61 fF of wiring to other nets and 69 fF to its own source, and each output 45 fF, against the plan's 15 fF at a gate and 25 fF at an output. The PCell's own source and drain strips set a floor of about 23 fF on each output. Those budgets are missed, and every row holds with them. The gate wiring's resistance was cut to about 0.5 ohm and the source's to about 0.3 ohm, read from Magic's resistance extraction with a unit current spread over the device pins. With wire resistance the NF at tt is 3.05 dB, against 2.87 dB from capacitance alone.

.. image:: img/layout_input_pair.png

.. image:: img/layout_gain_switch.png

.. image:: img/layout_bias_mirror.png

The layout pictures are drawn from the GDS by doc/layout_plots.py (``make layout-plots``).
