SAIDA datasheet
===============

SAIDA is a pseudo-differential cascode LNA with inductive source degeneration for 4.5 to 7.5 GHz on IHP SG13G2. Each side has an sg13_lv input device with a cap_cmim from gate to source, a cascode of the same size, and a de-Q'd load coil. A constant-overdrive mirror biases both gates through rppd, and a PMOS-switched rppd shunt across the outputs sets the low-gain range.

Every figure here is from the schematic with estimated wire loads, in the run named beside it. Nothing is drawn or extracted yet, and there is no model yet.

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
The source is 50 ohm a side (Rs), and each side presents Rin of 44.7 ohm at 6 GHz at tt (89.4 ohm across the pins, sparam at tt in ``make signoff``). Lg of 1.3 nH (Q 15) and Ls of 0.5 nH (Q 10) resonate the input loop at 6 GHz.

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
   * - added Cex (cap_cmim 9.5 um square)
     - 135 fF
     - 122 fF (bcs)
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

The classical coincidence condition, Cgs/Ct = abs(c)/(alpha sqrt(delta/5 gamma)) (Wideband LNA Noise Matching, Section II), gives Ct of 204 fF at tt. The device already carries 236 fF from gate to source, so on that formula no Cex would be needed. The formula leaves out the 124 fF of Cgd, which the cascode's Miller gain roughly doubles and which hangs from the gate to a quiet node, and the loss of Lg. We therefore set Cex at the input port from the fitted noise parameters, retuning Lg with each value (``make cex-sweep``, sweeps/cex.csv). Re(Zopt) meets Re(Zin) at 135 fF, where Zopt is 89.2 - j13.2 ohm and Zin is 89.4 + j1.0 ohm across the pins at 6 GHz and tt. Over 0 to 216 fF of Cex, NF - NFmin stays between 0.20 and 0.31 dB while the worst in-band S11 improves from -9.0 to -10.2 dB, so the added capacitor mostly buys match margin at the band edges.

.. image:: img/noise.png

High-gain NF and fitted NFmin at the four corners (``make signoff``, schematic, plot by doc/plots.py).

Gain and modes
--------------
Each output has a 1.35 nH load coil (Q 10) to vdd. The tank is de-Q'd by 840 ohm of rppd across the outputs so that high-gain gain stays above 12 dB across the band. Low gain closes a 180 um PMOS between two 55 ohm rppd halves across the outputs. One inverter of low_gain drives its gate, because the outputs sit near vdd, where only a PMOS can turn on. Gain is V(out_p, out_n)/V(in_p, in_n), pin to pin.

.. image:: img/sparam.png

S11 and gain in both modes at the four corners (``make signoff``, schematic).

.. image:: img/tran.png

The main-function transient at tt: -40 dBm at 6 GHz through the balun while low_gain steps high and back (``make signoff``, schematic). The output common mode settles to within 5 mV in 0.10 to 0.27 ns after each mode edge.

Figures at each corner
----------------------
From ``make signoff`` on the schematic. The supply row is the worst of 20 fixed-seed mismatch samples at each corner.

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
     - 17.81
     - 17.23
     - 18.13
     - 18.37
   * - NF, worst in band (dB)
     - 4.5 or less
     - 2.52
     - 3.05
     - 2.13
     - 1.98
   * - NF - NFmin, worst in band (dB)
     - 0.5 or less
     - 0.26
     - 0.27
     - 0.26
     - 0.25
   * - NFmin at 6 GHz (dB)
     -
     - 1.80
     - 2.22
     - 1.47
     - 1.37
   * - S11 high gain, worst in band (dB)
     - -8 or less
     - -10.1
     - -9.6
     - -10.7
     - -10.6
   * - S11 high gain at 6 GHz (dB)
     - -10 or less
     - -25.0
     - -23.3
     - -23.8
     - -26.8
   * - S11 low gain, worst in band (dB)
     - -8 or less
     - -10.2
     - -9.8
     - -10.8
     - -10.7
   * - S11 low gain at 6 GHz (dB)
     - -10 or less
     - -22.3
     - -21.1
     - -22.8
     - -23.5
   * - gain at 6 GHz, high gain (dB)
     - 13 or more
     - 17.94
     - 17.36
     - 18.24
     - 18.48
   * - gain, lowest in band, high gain (dB)
     - 10 or more
     - 12.62
     - 12.00
     - 12.78
     - 13.19
   * - gain step at 6 GHz (dB)
     - 8 to 12
     - 9.51
     - 9.57
     - 9.17
     - 9.40
   * - Rin at 6 GHz across the pins (ohm)
     -
     - 89.4
     - 87.3
     - 88.1
     - 91.3
   * - supply to differential output (dB)
     - -25 or less
     - -57.7
     - -59.4
     - -57.6
     - -56.4
   * - power at 1.2 V and 27 C (mW)
     - 24 or less
     - 16.4
     -
     -
     -
   * - lowest mu, differential and common mode
     - 1 or more
     - 1.06
     - 1.06
     - 1.06
     - 1.05

Without mismatch the two halves cancel exactly, so each supply figure comes from mismatch alone.

The lowest mu is always the common-mode two-port's, at 20 GHz, the top of the range the row covers. The differential mu stays at 1.15 or more. Because the minimum sits at the end of the range, we also ran the stability bench once with its sweep widened to 40 GHz at ff_cold, outside CI: the common-mode mu fell slowly to 1.03 at 40 GHz and the differential mu to 1.06. The lumped coils have no self-resonance, so that run says little about the circuit above 20 GHz.

Power is the bench supply's current at 1.2 V, 13.66 mA with the 100 uA reference included.

A few informative figures are computed by ngspice expressions inside the decks rather than by the tested scripts in measure/: Zin and the R_B noise share in the noise bench, and the switch's V_GS and on-resistance (1/gds from the model) in the sparam bench. They feed no row and have no tests of their own.
