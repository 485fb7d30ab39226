.include input_pair.sp
.include bias_mirror.sp
.include cascode_bias.sp
.include gain_switch.sp
.include tuned_load.sp

* SAIDA core: the five drawn blocks as the core's layout joins them, coils outside
.subckt saida_core gate_p gate_n source_p source_n out_p out_n low_gain enable iref vdd vss
Xpair gate_p gate_n source_p source_n out_p out_n cascode vss input_pair
Xbias iref enable gate_p gate_n vdd vss bias_mirror
Xcascode cascode vdd vss cascode_bias
Xswitch out_p out_n low_gain vdd vss gain_switch
Xload out_p out_n vdd vss tuned_load
.ends saida_core
