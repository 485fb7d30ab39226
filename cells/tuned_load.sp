* de-Q resistance across the output tank
.subckt tuned_load out_p out_n vdd vss

* 1.7 kohm across the outputs; the off switch behind its shunt halves loads the tank
* as well, so together they hold the high-gain gain above 11.5 dB across the band
XRdq out_p out_n vss rppd w=1u l=6u
.ends tuned_load
