* saida core as extracted flat, one device per finger
.subckt saida_core gate_p gate_n source_p source_n out_p out_n low_gain enable iref vdd vss
X1 xpair_drain_p__a1 gate_p__g1 source_p__s1 vss__b1 sg13_lv_nmos w=2u l=0.13u pre_layout=0
X2 source_p__s2 gate_p xpair_drain_p vss
+ sg13_lv_nmos w=2u l=0.13u pre_layout=0
X3 xpair_drain_n__a1 gate_n__g1 source_n__s1 vss__b2 sg13_lv_nmos w=2u l=0.13u pre_layout=0
X4 out_p cascode xpair_drain_p__a1 vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X5 iref xbias_sleep vss vss sg13_lv_nmos w=2.5u l=0.13u pre_layout=0
X6 xswitch_half_p xswitch_drive xswitch_half_n vdd sg13_lv_pmos w=2u l=0.13u pre_layout=0
X7 gate_p__g1 source_p__s1 cap_cmim w=6.4u l=6.4u
R1 gate_p__g1 gate_p 1.5
R2 vdd__r1 cascode 23.5k
.ends saida_core
