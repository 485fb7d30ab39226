* filtered cascode gate bias
.subckt cascode_bias cascode vdd vss

* 23.5 kohm and 1.13 pF put the corner near 6 MHz (7.3 MHz at ss_hot), so vdd reaches the
* cascode gate at least 20 dB down at 100 MHz; the gate draws no DC, so it sits at vdd
XRf vdd cascode vss rppd w=0.5u l=46u
* 17 um across, to fit the column between the out_n line and the core's edge
XCf cascode vss cap_cmim w=17u l=44u
.ends cascode_bias
