* de-Q resistance across the output tank
.subckt tuned_load out_p out_n vdd vss

* 5.2 kohm across the outputs; the off switch behind its shunt halves loads the tank
* as well, and together they set the tank's bandwidth
XRdq out_p out_n vss rppd w=1u l=20u
.ends tuned_load
