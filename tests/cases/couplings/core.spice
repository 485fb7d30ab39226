* Hand-written couplings of a flat core for the mirror mode of measure/couplings.py
* Worst: xpair_drain_p to xbias_replica 0.6 fF against xpair_drain_n 0.5 fF, 18.18% of 0.55 fF
* The input pair below it holds a coupling 100% apart, which the core must not read.
.subckt input_pair gate_p gate_n vss
Cw0 gate_p vss 1f
Cw1 gate_n vss 3f
.ends input_pair
.subckt saida_core in_p in_n out_p out_n vdd vss
Cw0 xswitch_half_p vdd 2f
Cw1 xswitch_half_n vdd 2.1f
Cw2 xpair_drain_p xbias_replica 0.6f
Cw3 xpair_drain_n xbias_replica 0.5f
* two sides' feeds to the other side's drain, each the other's image
Cw4 gate_p_feed xpair_drain_n 0.8f
Cw5 gate_n_feed xpair_drain_p 0.8f
Cw6 gate_p_feed vss 1f
Cw7 vss gate_n_feed 1f
* a leading p and a p inside a word are no side
Cw8 p_bias xswitch_half_p 1f
Cw9 p_bias xswitch_half_n 1f
Cw10 xload_np in_p 0.7f
Cw11 xload_np in_n 0.7f
Cw12 out_p out_n 4f
X0 xpair_drain_p in_p vss vss sg13_lv_nmos w=2u l=0.13u
X1 xpair_drain_n in_n vss vss sg13_lv_nmos w=2u l=0.13u
X2 out_p xswitch_half_p out_n vdd sg13_lv_pmos w=2u l=0.13u
X3 xbias_replica xbias_replica vss vss sg13_lv_nmos w=1u l=0.13u
.ends saida_core
.end
