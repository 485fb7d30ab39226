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
