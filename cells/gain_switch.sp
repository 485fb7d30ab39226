* low-gain shunt across the outputs
.subckt gain_switch out_p out_n low_gain vdd vss

* SHUNT HALVES
* 44 ohm each, with the switch about 100 ohm across the outputs for a step near 10 dB
XRp out_p half_p vss rppd w=7.5u l=1u
XRn out_n half_n vss rppd w=7.5u l=1u

* SWITCH
* the outputs sit near vdd, so only a PMOS turns on there; 240 um keeps its
* on-resistance near 13 ohm (14% of the shunt) at ss_hot and 1.08 V, while its
* off capacitance behind the halves still costs the tank little
XMs half_p drive half_n vdd sg13_lv_pmos w=240u l=0.13u ng=120

* GATE DRIVER
* one inverter: low_gain high pulls the switch gate low and turns it on; two
* fingers each, so that the drain lies on the block's centre line
XMdp drive low_gain vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XMdn drive low_gain vss vss sg13_lv_nmos w=1u l=0.13u ng=2
.ends gain_switch
