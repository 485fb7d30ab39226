.subckt saida in_p in_n out_p out_n low_gain iref vdd vss
Xpair gate_dev_p gate_dev_n source_p source_n out_p out_n cascode vss input_pair
.ends saida
