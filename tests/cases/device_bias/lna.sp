.subckt saida in_p in_n out_p out_n low_gain enable iref vdd vss
Xcore gate_dev_p gate_dev_n source_p source_n out_p out_n low_gain enable iref vdd vss saida_core
Rpoly_p poly_p gate_dev_p 0.24
.ends saida
