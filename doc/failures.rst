Design failures
===============

Device noise coefficients out by an order of magnitude
------------------------------------------------------
The first device bench gave gamma 0.24, delta 29 and c of 0.95 + 0.15j. The y-parameters divided the gate and drain currents by the 1 V of the drive source, but the source network stays in series with it, so the gate saw far less than 1 V. The drain current was also taken with the wrong sign. We now divide by v(gate) and take the current into the drain. The bench then gives gamma 0.72, delta 2.5 and c 0.40j at tt, and gamma stays within 0.5% across the band.

Noise source network with a floating node
-----------------------------------------
A series capacitor in a source network left the balun's single-ended node with no DC path, and the operating point failed with a singular matrix. Positive susceptance now comes from a shunt capacitor at that node.

Gain step of 7 dB
-----------------
The first shunt (two 82 ohm halves and a 60 um PMOS) gave a 7.2 dB step at 6 GHz, below the 8 dB limit. The halves are now 55 ohm and the PMOS 180 um, for 9.2 to 9.6 dB over the corners with the switch at 13% of the shunt at ss_hot.

Cex swept with Lg held
----------------------
A first Cex sweep held Lg at its value for 54 fF. At 150 fF the input resonance fell below 6 GHz and NF - NFmin reached 0.57 dB at tt, which reads as a failure of the added capacitance rather than of the tuning. The sweep now retunes Lg at each Cex so that Zin is real at 6 GHz, and NF - NFmin then stays between 0.20 and 0.31 dB from 0 to 216 fF.

Stale sweep hidden by the residual
----------------------------------
With one particular set of five sources, a sweep 4.6% stale in F left a residual of only 3.3e-4, inside the 0.1% limit, because that source lay almost on the circle through the other four. The fit now also rejects a set in which any one sweep could be off by 10% and still pass the residual, and the noise and device benches use six sources.

Band-edge gain on the finger-by-finger stand-in
-----------------------------------------------
The extraction writes one device a finger with pre_layout=0, which moves capacitance onto the gate-drain fringe. A finger-by-finger stand-in of the first cut (sweeps/standin.py, shared diffusion split between fingers, no wiring) put the gain peak at 5.75 GHz and the lowest in-band gain at ss_hot at 11.6 dB, at 7.5 GHz, with a step of 9.4 dB. The cascode's drain is about 40% of the tank capacitance, so the cascode went from 300 to about 200 um (six units of 17 fingers), Lload from 1.35 to 1.4 nH and the shunt halves from 6 to 6.5 um wide. The stand-in then gave 12.7 dB and a step of 10.2 dB at ss_hot. At ss_cold and 1.08 V the input device keeps 0.31 V of V_DS against an overdrive of 0.19 V.

Off switch loading the tank
---------------------------
With the gain switch drawn and extracted, the lowest in-band high-gain gain at ss_hot fell from 12.8 to 10.1 dB. The off PMOS's capacitance between half_p and half_n (58 fF from the device, 74 fF with the drawn strips) sits in series with the two shunt halves, about 100 ohm, and so loads the outputs with 0.85 mS at 6 GHz, rising with the square of frequency. Resistors in the switch's gate and n-well feeds changed nothing, because both nodes are virtual grounds for the differential signal. We retuned with that loss in place: Lload 1.15 nH, the de-Q resistor raised from 840 ohm to 1.7 kohm since the off switch now does part of its work, and the shunt halves widened to 7.5 um with the switch at 240 um for a step near 10 dB and a switch share of 13.9% at ss_hot.

Wiring of the first drawn input pair
------------------------------------
The first drawn input pair ran 2 um buses doubled on Metal4 beside vss shields, and its extraction put about 190 fF of wiring on each output and 210 fF on each gate. In the whole LNA at ss_hot the lowest in-band gain fell to 6.4 dB and S11 to -8.2 dB. The pair was redrawn with each cascode unit above its own input unit, the out buses on the centre line and one gate-source stack a side per row, which brought the wiring down to about 41 fF on each output and 37 fF from each gate to other nets. The 30 fF between each gate and its own source acts in parallel with Cex, so Cex went from 9.5 to 8.4 um.

Wiring resistance of the redrawn input pair
-------------------------------------------
The sign-off first extracted capacitance only. Magic's resistance extraction of the redrawn pair showed its narrow gate and source buses (0.5 um and 1.5 um, single vias in places, poly contacts on every second gap) at about 4.5 ohm in series with each gate and 3.5 ohm with each source. With them, NF at tt rose from 2.81 to 3.66 dB and the lowest in-band gain at ss_hot fell to 9.5 dB, below the limit. The RF blocks are now extracted with wire resistance in the sign-off, and the stated gate element keeps only the fingers' own poly. The pair was redrawn for resistance: poly contacts on every gap, the gate bars doubled up to Metal5 with via rows at every step, a TopMetal1 gate lane and 6 um Metal2 to Metal4 source lanes a side and row, and 5 um joins. That cut the gate path to about 0.5 ohm and the source path to about 0.3 ohm, at the cost of more wiring capacitance (69 fF from each gate to its own source, so Cex went to 6.4 um). With resistance extracted, NF at tt is now 3.05 dB against 2.87 dB from capacitance only.

Retune on the extracted core
----------------------------
With the final pair extracted with resistance, the gain peaked near 5.75 GHz and fell to 10.7 dB at 7.5 GHz at ss_hot, 0.7 dB above the limit, while S11 at 4.5 GHz sat at -9.6 dB. More Ls raised Rin toward the source but cost band-edge gain faster than it bought match. Lload went to 1.05 nH to lift the top of the band, the de-Q resistor to 2.5 kohm, and Lg to 1.35 nH to pull the input resonance toward 4.5 GHz. The lowest in-band gain at ss_hot is now 11.3 dB and S11 -9.9 dB. That is 1.3 dB of gain margin, short of the 1.5 dB the plan asked for after extraction.

Noise source at 317 K
---------------------
The noise benches gave the source resistor ``temp=16.85`` for a 290 K source. The model bench's own noise run, which reads the source's share beside a hand formula, showed the share 9.3% above 4kTR at 290 K. In a 50 ohm test deck on this machine's ngspice a resistor with instance ``temp=X`` makes thermal noise at X + 300.15 K whatever the circuit temperature, so the source sat at 317 K and every NF and NFmin read about 0.2 dB low. Without ``temp`` a resistor makes noise at the circuit temperature, which ngspice gets right. The decks now leave the source at the circuit temperature and the post scripts refer F to 290 K from SIGNOFF_TEMP, with tests that catch a missing square, kelvin against Celsius and the conversion run backwards. NF at ss_hot went from 3.74 to 3.97 dB and NF - NFmin from 0.33 to 0.34 dB, inside both limits. The NF figures in the entries above were taken on the 317 K source.

Model transconductance without a zero
-------------------------------------
The first fit of the short-circuit transconductance used a pole pair alone. It missed the data by up to 3.9 dB across the band and put the model's high-gain gain at 6 GHz 0.82 dB above the transistors at tt, past the 0.5 dB limit. The feedforward through the input device's Cgd gives the transconductance a right-half-plane zero, so the fit now carries one zero in its numerator. It then follows the transistors within 0.53 dB from 4.5 to 7.5 GHz, and the model's gain at 6 GHz is within 0.10 dB at every corner.

Out bus over the kit's current density
--------------------------------------
The input pair's out buses were 2 um of Metal4, widened in steps toward the port, and each carried its side's whole drain current, 3.5 mA/um against the kit's 2 mA/um. The widths had been set by hand and never compared with the kit's current-density table, and the sign-off checks none. The buses are now 2 um of TopMetal1 (15 mA/um), each stub lands on a Metal3 to Metal5 stack with two TopVia1 cuts, and the current-density bench holds every full-current path to the kit's allowance at every corner.

N+ more than 20 um from a tie
-----------------------------
The input pair's only substrate tie was its ring, and about 196 um2 of N+ in the cascode band lay up to 21.8 um from it. The kit's LU.b check passes an N+ area that touches the grown tie region anywhere, so the sign-off's DRC reported nothing. A ptap strip on the centre line now brings every N+ within 10.7 um of a tie, and our own rule script measures the distance on every drawn block.

Wide-metal space at the cascode dummies
---------------------------------------
The first run of our own rule script on the redrawn input pair found two places where the drain bar (0.4 um) ran 0.18 um from a cascode dummy's wide Metal1 tie over 1.4 um, where M1.e asks 0.22 um. The kit's deck tests every metal against its own wide part with shielding, so two wide lines facing each other escape it. The dummies' Metal1 now ends 0.05 um over their gate contacts, 0.26 um from the bar.

Band-edge gain lost to the TopMetal1 buses
------------------------------------------
With the out buses on TopMetal1 and the out bars tripled, the extraction put 53 fF of wiring on each output instead of 45 fF. Most of the rise is between the two facing 2 um thick buses and from each bus to the near gate lane. The lowest in-band gain at ss_hot fell from 11.30 to 11.14 dB, and the mirrored gain switch took about 0.15 dB more. The input network was retuned (Lg 1.26 nH, Ls 0.47 nH), Lload went to 1.05 nH and the de-Q resistor to 5.2 kohm, since the off switch now sets most of the tank's loss. The lowest in-band gain at ss_hot is 11.63 dB and NF - NFmin 0.31 dB.

Device bench biased at the ports
--------------------------------
Biased at the whole circuit's VGS, VDS and VSB read at the input pair's ports, the sized device carries 2.4% more current than the circuit at tt, against the 2% asked of it. The fingers' sources sit 12.5 to 14.7 mV above ground where the port reads 12.3 mV, because of the drop on the drawn source wiring, and the device alone sees none of it. A deck cannot select the extracted pieces by name, so the bench became a command. It reads the input device's fingers from the extracted netlist, saves their terminal voltages in the whole-circuit run, and biases the sized device at their mean. Its current is then within 0.001% of the circuit's at every corner.

Supply rejection without mismatch set by the out buses
------------------------------------------------------
With the gain switch mirrored and the earlier input pair, the supply-to-output gain without mismatch was -80.8 dB at tt. On the redrawn input pair it is -70.4 dB. Each TopMetal1 out bus faces its own side's near gate lane, and the two lanes end differently because each runs to its own side's join, so out_p couples 2.44 fF to gate_p and out_n 2.80 fF to gate_n. The output's common mode follows the supply and reaches the two gates unequally. Scaling the four gate_n to out_n capacitors of the extracted netlist down to the p side's total gave -84.6 dB in one run at tt on a copy, which confirms the cause. Running the p side's lane over the whole row equalised the facing length and gave -73.6 dB, but it added 1.5 fF more to gate_p than to gate_n, so it was not kept. The row psr_nominal holds -25 dB with 44 dB to spare and the mismatch samples still set the worst case, so the buses stay as drawn. A redraw that gives both lanes the same extent is the fix.

Cascode filter that did not filter at 100 MHz
---------------------------------------------
The cascode bias as first sized (5.2 kohm and 600 fF, a corner near 50 MHz) passed vdd to the cascode gate only 6.9 dB down at 100 MHz, which the block's own row showed once it was drawn. The cascode's source follows its gate, so that ripple reaches the input devices' V_DS. The filter is now 23.5 kohm (rppd 0.5 um by 46 um) and 1.13 pF (cap_cmim 17 um by 44 um), with the corner near 6 MHz, and the drawn block rejects vdd by 22.8 dB at 100 MHz at ss_hot against the row's 20 dB.

Tuned load without a vdd shape
------------------------------
The tuned load has no device on vdd, and its first drawing had no vdd shape, so the sign-off's LVS failed: every port of the schematic must be labelled on a drawn shape of the top cell. A Metal1 strap above the resistor now carries the vdd port.

Off-state reference current read from the wrong vector
------------------------------------------------------
The first power_off deck defined a vector named iref for the reference current and then read v(iref) for the lifted node's voltage. ngspice took v(iref) as the new vector, so the lifted node read 0.1 mV, the reference current in amperes. The vector is now named reference, and at tt the lifted node and both gates read the same 5.2 to 8.4 mV over the temperature and supply extremes.

Unequal out lines in the floorplan
----------------------------------
The out_n bus of the input pair lies 6 um below the out_p bus, so the floorplan's straight TopMetal2 out_n line is 6 um longer and 0.41 fF heavier. Without mismatch the supply rejection at tt moved from -70.4 to -68.6 dB, and with the two loads set equal in a copy it read -70.6 dB. The row psr_nominal holds with over 40 dB to spare, so the lines stay straight. The pair's out buses at one height, as KR-1 asks of its lanes, is the fix.

Parameter file cut at its first r
---------------------------------
The model's testbench read its parameter file line by line and dropped a trailing carriage return written as "\r", which Icarus reads as a plain r. Every line was therefore cut at its first r. No parameter name held one until off_gain_re, whose value then read as missing. The carriage return is now written in octal.

Model wake fitted on an unsettled off state
-------------------------------------------
The model bench's first wake run started with enable high and held it low for 30 ns before the rising edge. The input devices had not settled to their off state by then, so the wake read 0.7 ns short at tt. The run now starts from the operating point with enable low, as the wake bench does.

Series resistance in the first assembled core
---------------------------------------------
The first drawing of the core joined the blocks with single-cut via stacks and lines of the floorplan's estimate widths. Magic's resistance extraction gives about 2.2 ohm a TopVia1 cut, 1.1 ohm a TopVia2 cut and 9 ohm a Via1 to Via4 cut, so each source line came to about 1.7 ohm and each joint of the gain switch's head to about 12 ohm. At tt the high-gain gain at 6 GHz fell to 16.54 dB from 17.62 dB on the leaves, the step to 8.01 dB and the supply current to 12.22 mA, because the source resistance degenerates the input device. The source now leaves its join on 8 um of Metal5 doubled by TopMetal1 with TopVia1 all along and a field of TopVia2 cuts onto a 6 um TopMetal2 pin line, the gate line is 4 um of TopMetal2 on four TopVia2 cuts down its join, and the switch's head has a Metal1 pad with a 5 by 6 stack. At tt the gain at 6 GHz then read 17.33 dB and the step 9.46 dB, and each input finger's source sits 0.6 to 0.7 ohm from the pin against 0.2 to 0.37 ohm in the leaves (``signoff sim signoff/saida.toml sparam --corner tt``, extracted).

DRC misses in the assembled core
--------------------------------
The core's first DRC runs found what each block alone could not: single-cut stacks under the minimum area of their pads, the source line's TopMetal1 within TM1.b of the vdd ring, TopVia2 cuts too close in TV2.d, the gate line's TopMetal2 within TM2.b of the cascode stack and the mirror's tie stack within M1.b of its strip. Each was moved or resized in layout/saida_core.py. Once the input pair's out buses were given one extent for KR-1, the out buses' end came within 1.07 um of the cascode line's TopMetal1 pad (TM1.b, 1.64 um), and with the pad moved its Metal2 left a 0.02 um notch to the pair's cascode join (M2.b). The cascode line now rises at x = 42.62 um, with its pad 1.67 and 1.65 um from the bus ends and the gate_n join and its Metal2 meeting the join. The first pads on the out lines lay 1.64 um from the cascode lines, where TM2.b asks 2.0 um. saida_core's configuration now runs DRC zero (``signoff run signoff/saida_core.toml``).

Coupling balance of the assembled core
--------------------------------------
The first run of the core's coupling row read 97.3%, against 10%: 2.62 fF from gate_p to vdd and 0.91 fF from gate_n. Cutting the layout in a copy and extracting each piece showed it was the TopMetal1 strap along the bias mirror's top, which lay beside the input pair's bottom gate lane, gate_p's alone; the pair's two sides map onto each other by a half turn, while the core's do by a mirror about the vertical centre line. Three attempts were recorded (each a copy extracted with Magic, then ``signoff run signoff/saida_core.toml``):

1. The mirror's vdd reaches a bottom side of the vdd ring through a TopMetal1 riser instead of the strap, and the cascode line gets an image on the left, ending open at the same height. The worst pair became 33.7% (0.59 fF from gate_n to out_p against 0.42 fF from gate_p to out_n): both out lines cross the pair's two top gate lanes, gate_p's near lane and gate_n's far lane, and out_p crosses gate_n's near its end.
2. Each out line widened over a lane so that it overlapped every lane it crosses by the same area: 24.8%, since the fringe at the lane's end, not the overlap, set the difference.
3. A TopMetal2 pad on each out line over the near lane, the same on both sides, from 30 um out to 2 um from the cascode lines: 0.60 and 0.61 fF. The worst pair is then cascode to gate_n against cascode to gate_p, 3.61 against 3.29 fF (9.5%). The right cascode line crosses gate_n's far lane and its image does not cross gate_p's, which lies below the pair; a line down from the left join, the half-turn image, was tried in a copy and overshot (4.07 against 3.65 fF, with cascode to out 8.3 against 6.3 fF).

The row passes at 9.5%. Without mismatch the supply rejection improved from -68.0 dB on the leaves to -73.1 dB at worst on the core.

Band-edge gain and step on the whole core
-----------------------------------------
On the whole core the high-gain rows fell by more than 0.3 dB from the leaves with the floorplan's wire estimates: the main transient at ss_hot from 17.08 to 16.63 dB, the gain at 6 GHz from 17.17 to 16.76 dB, the lowest in-band gain from 11.68 to 11.02 dB, and the least gain step from 9.30 to 8.88 dB (ss_cold). Two causes were measured with ``signoff sim signoff/saida.toml sparam --corner ss_hot`` on copies. The core's wiring adds 11 to 15 fF at each gate, source and output against the estimates' 4 to 8 fF, and each input finger's source sits 0.3 to 0.4 ohm further from its pin: with the earlier gain switch the core gave 16.86 dB at 6 GHz and 11.40 dB at the band edge. The gain switch's feeds were then widened for KR-3 (Metal4 over both buses and links, buses 2.4 um high), which adds capacitance on the two halves, and the off switch's series path loads the tank: 16.68 and 11.09 dB. The pads that balance the out lines' couplings cost 0.025 dB, and the wider cascode strips of KR-2 moved the gain at 6 GHz by +0.08 dB and at the band edge by -0.07 dB. Every row still holds, and the switch keeps 1.0% to its 15% share.

The other rows that moved by more than 0.3 dB follow from these. The model's high-gain gain fell with the transistors' (17.06 to 16.74 dB at ss_hot), and the input P1dB rose by 0.82 dB at ff_cold with 0.4 dB less gain ahead of the output. S11 in low gain at 6 GHz went from -13.98 to -13.51 dB at ss_hot, with Rin across the pins at 6 GHz from 65.3 to 64.7 ohm; the added gate and source wiring was not separated from the rest by a run of its own. The supply rows improved by 4 to 5 dB, from the symmetry of KR-1 and of the core's couplings.

Gain switch share within 0.5% of its limit with wire resistance
---------------------------------------------------------------
The gain switch's own configuration extracted capacitance only, and read a switch share of 13.9% at ss_hot. Extracted with wire resistance, as the whole LNA extracts it, it read 14.52%, within 0.5% of its 15%. Its feeds were widened: Metal4 doubles both buses and the links, with a third cut row, and the buses are 2.4 um high. It now reads 14.01% at ss_hot (``signoff run signoff/gain_switch.toml``, extracted with resistance).

Cascode strips at 0.96 of the kit's allowance at a crossing
-----------------------------------------------------------
``make crossings`` now also runs the current-density bench. At ff_cold with bcs passives each inner strip of the cascode, the PCell's own 0.16 um Metal1, carried two fingers' current at 0.961 of the kit's 1 mA/um, above the 0.95 at which the review asked for a strap. The cascode's strips are now drawn 0.24 um wide over their whole length, with 0.27 um between them. The crossings then read 0.82 at worst, in a unit's Metal2 out stub at the same crossing, and the CI corners 0.74 at worst (ff_cold).

make tt passed with every bench failed
--------------------------------------
The tt target piped each ``signoff sim`` into ``head -n 1``, so the shell saw head's status and not the sim's. On a fresh clone without ``make layout``, every bench printed that saida_core.gds was missing and make still exited 0. The target now holds each bench's output, prints it whole and stops with an error when the sim fails, and prints the first line otherwise. On a clone without layouts it now exits 2, and on a clone with them it prints the six benches' figures at tt and exits 0.
