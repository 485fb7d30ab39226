* pseudo-differential cascode input pair with added gate-source cap_cmim
.subckt input_pair gate_p gate_n source_p source_n out_p out_n cascode vss

* INPUT DEVICES
* 300 um in 2 um fingers gives 66 mS at the circuit's 6.5 mA and 0.16 V overdrive, fT near 29 GHz
XM1p drain_p gate_p source_p vss sg13_lv_nmos w=300u l=0.13u ng=150
XM1n drain_n gate_n source_n vss sg13_lv_nmos w=300u l=0.13u ng=150

* CASCODES
* about two thirds of the input device, six units of 17 fingers: its drain is 40% of
* the tank capacitance, and at ss_cold and 1.08 V the input device still keeps 0.12 V
* of V_DS above its overdrive
XM2p out_p cascode drain_p vss sg13_lv_nmos w=204u l=0.13u ng=102
XM2n out_n cascode drain_n vss sg13_lv_nmos w=204u l=0.13u ng=102

* ADDED GATE-SOURCE CAPACITANCE
* 135 fF sets Re(Zopt) equal to Re(Zin) at 6 GHz with Lg retuned (sweeps/cex.csv). The drawn
* pair adds about 65 fF of gate-source wiring in parallel, so the cap itself is about 61 fF.
* In the extracted LNA at ss_hot a larger cap improves S11 and lowers the in-band gain.
XCexp gate_p source_p cap_cmim w=6.4u l=6.4u
XCexn gate_n source_n cap_cmim w=6.4u l=6.4u
.ends input_pair
