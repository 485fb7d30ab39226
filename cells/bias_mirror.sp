* constant-overdrive bias for the input gates
.subckt bias_mirror iref enable gate_p gate_n vdd vss

* THRESHOLD REPLICA AND LIFT
* 5 uA/um keeps the replica in moderate inversion, its gate near threshold
XMt replica replica vss vss sg13_lv_nmos w=20u l=0.13u ng=10
* 1.35 kohm lifts the gates by 0.135 V at 100 uA, the same over rppd corners
* because the reference current scales as 1/R
XRod iref replica vss rppd w=1u l=5u

* DECOUPLING
* 600 fF with the 10 kohm feeds keeps bias noise below the band
XCdec iref vss cap_cmim w=20u l=20u

* GATE FEEDS
* 10.3 kohm each adds under 1% of the output noise at 7.5 GHz
XRbp iref gate_p vss rppd w=0.5u l=20u
XRbn iref gate_n vss rppd w=0.5u l=20u

* POWER-DOWN
* enable low pulls the lifted node to vss, and the gates follow through the feeds;
* 10 um drops 11 mV at 120 uA at ss_hot and 1.08 V (92 ohm), inside the 20 mV budget
XMsw iref sleep vss vss sg13_lv_nmos w=10u l=0.13u ng=4
* the inverter only drives the switch gate (about 15 fF), so minimum widths serve
XMip sleep enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMin sleep enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bias_mirror
