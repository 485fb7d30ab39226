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
* The wires between the blocks as the floorplan draws them, each its length times the
* capacitance per um to substrate of a straight wire of its layer and width, extracted by Magic
* gate_p, bias_mirror.gate_p to gate_p riser: Metal5 0.5 um wide, 48.49 um
Cw_gate_p_feed gate_p vss 2.84f
* gate_n, bias_mirror.gate_n to gate_n riser: Metal5 0.5 um wide, 48.49 um
Cw_gate_n_feed gate_n vss 2.84f
* gate_p, gate_p feed to input_pair.gate_p: TopMetal2 2 um wide, 12.88 um
Cw_gate_p_riser gate_p vss 0.89f
* gate_n, gate_n feed to input_pair.gate_n: TopMetal2 2 um wide, 12.88 um
Cw_gate_n_riser gate_n vss 0.89f
* gate_p, input_pair.gate_p to pin gate_p: TopMetal2 2 um wide, 18.71 um
Cw_gate_p_pin gate_p vss 1.29f
* gate_n, input_pair.gate_n to pin gate_n: TopMetal2 2 um wide, 18.71 um
Cw_gate_n_pin gate_n vss 1.29f
* source_p, input_pair.source_p to source_p stack: Metal5 5 um wide, 12.21 um
Cw_source_p_exit source_p vss 1.11f
* source_n, input_pair.source_n to source_n stack: Metal5 5 um wide, 12.21 um
Cw_source_n_exit source_n vss 1.11f
* source_p, source_p stack to pin source_p: TopMetal2 2 um wide, 48.28 um
Cw_source_p_pin source_p vss 3.32f
* source_n, source_n stack to pin source_n: TopMetal2 2 um wide, 48.28 um
Cw_source_n_pin source_n vss 3.32f
* out_n leaves its bus 6 um below out_p's, on the far side of the pair's centre line
* out_p, input_pair.out_p to pin out_p: TopMetal2 2 um wide, 83.87 um
Cw_out_p_line out_p vss 5.77f
* out_n, input_pair.out_n to pin out_n: TopMetal2 2 um wide, 89.87 um
Cw_out_n_line out_n vss 6.18f
* out_p, out_p line to tuned_load.out_p: Metal5 0.5 um wide, 26.87 um
Cw_out_p_deq out_p vss 1.57f
* out_n, out_n line to tuned_load.out_n: Metal5 0.5 um wide, 26.87 um
Cw_out_n_deq out_n vss 1.57f
* cascode, input_pair.cascode to cascode stack: Metal2 0.5 um wide, 1.22 um
Cw_cascode_jog cascode vss 0.10f
* cascode, cascode stack to cascode_bias.cascode: TopMetal2 2 um wide, 35.03 um
Cw_cascode_line cascode vss 2.41f
.ends saida
