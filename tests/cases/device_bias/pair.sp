* input pair as extracted, one device per finger
.subckt input_pair gate_p gate_n source_p source_n out_p out_n cascode vss
X1 drain_p__a1 gate_p__g1 source_p__s1 vss__b1 sg13_lv_nmos w=2u l=0.13u
X2 source_p__s2 gate_p drain_p__a2 vss
+ sg13_lv_nmos w=2u l=0.13u
X3 drain_n__a1 gate_n__g1 source_n__s1 vss__b2 sg13_lv_nmos w=2u l=0.13u
X4 out_p cascode drain_p__a1 vss sg13_lv_nmos w=2u l=0.13u
R1 gate_p__g1 gate_p 1.5
C1 gate_p__g1 source_p__s1 1f
.ends input_pair
