* SAIDA low-noise amplifier
.subckt saida in_p in_n out_p out_n low_gain enable iref vdd vss

* CORE
Xcore gate_p gate_n source_p source_n out_p out_n low_gain enable iref vdd vss saida_core

* COILS
* Lg resonates the input loop a little below 6 GHz with Cex in place, toward the 4.5 GHz
* edge where S11 is worst
XLgp in_p poly_p coil l=1.26n q=15
XLgn in_n poly_n coil l=1.26n q=15
* Ls sets Re(Zin) near 66 ohm across the pins; more would cost gain at 7.5 GHz
XLsp source_p vss coil l=0.47n q=10
XLsn source_n vss coil l=0.47n q=10
* Lload tunes the output near 6.5 GHz, above the input's peak, with the drawn pair's and
* switch's capacitance in place
XLlp out_p vdd coil l=1.05n q=10
XLln out_n vdd coil l=1.05n q=10

* GATE POLY
* The device model has no gate resistance and the extraction stops at the poly contacts, so
* the drawn fingers' own poly stands here, in series with Lg: 7 ohm/sq, 2 um by 0.13 um, fed
* from one end (R/3), 150 fingers in parallel
Rpoly_p poly_p gate_p 0.24
Rpoly_n poly_n gate_n 0.24
.ends saida
