* filtered cascode gate bias
.subckt cascode_bias cascode vdd vss

* 5.2 kohm and 600 fF corner near 50 MHz; the gate draws no DC, so it sits at vdd
XRf vdd cascode vss rppd w=0.5u l=10u
XCf cascode vss cap_cmim w=20u l=20u
.ends cascode_bias
