* SAIDA low-noise amplifier
.subckt saida in_p in_n out_p out_n low_gain enable iref vdd vss

* BLOCKS
Xpair gate_dev_p gate_dev_n source_p source_n out_p out_n cascode vss input_pair
Xbias iref enable gate_p gate_n vdd vss bias_mirror
Xcascode cascode vdd vss cascode_bias
Xswitch out_p out_n low_gain vdd vss gain_switch
Xload out_p out_n vdd vss tuned_load

* COILS
* Lg resonates the input loop a little below 6 GHz with Cex in place, toward the 4.5 GHz
* edge where S11 is worst
XLgp in_p gate_p coil l=1.26n q=15
XLgn in_n gate_n coil l=1.26n q=15
* Ls sets Re(Zin) near 66 ohm across the pins; more would cost gain at 7.5 GHz
XLsp source_p vss coil l=0.47n q=10
XLsn source_n vss coil l=0.47n q=10
* Lload tunes the output near 6.5 GHz, above the input's peak, with the drawn pair's and
* switch's capacitance in place
XLlp out_p vdd coil l=1.05n q=10
XLln out_n vdd coil l=1.05n q=10

* WIRE LOADS
* The device model has no gate resistance and the extraction stops at the poly contacts, so
* the drawn fingers' own poly stands here: 7 ohm/sq, 2 um by 0.13 um, fed from one end (R/3),
* 150 fingers in parallel
Rw_gate_p gate_p gate_dev_p 0.24
Rw_gate_n gate_n gate_dev_n 0.24
* Wiring between the blocks, which nothing draws, is estimated; the drawn blocks carry
* their own wiring from the extraction
Cw_gate_p gate_p vss 10f
Cw_gate_n gate_n vss 10f
Cw_source_p source_p vss 5f
Cw_source_n source_n vss 5f
Cw_out_p out_p vss 15f
Cw_out_n out_n vss 15f
Cw_cascode cascode vss 5f
.ends saida
