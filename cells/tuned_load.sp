* de-Q resistance across the output tank
.subckt tuned_load out_p out_n vdd vss

* 840 ohm across the outputs holds the high-gain gain above 12 dB from 4.5 to 7.5 GHz
XRdq out_p out_n vss rppd w=1u l=3u
.ends tuned_load
