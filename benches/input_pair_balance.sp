SAIDA input pair transconductance balance of the two sides
.param gate_bias=0.64 source_r=5

* PAIR UNDER TEST
Xdut gate_p gate_n source_p source_n out_p out_n cascode 0 input_pair

* GATES DRIVEN IN PHASE AT ONE BIAS
Vgate_p gate_p 0 dc {gate_bias} ac 1
Vgate_n gate_n 0 dc {gate_bias} ac 1
Rsource_p source_p 0 {source_r}
Rsource_n source_n 0 {source_r}

* OUTPUTS AND CASCODE AT THE SUPPLY, CURRENTS READ HERE
Vout_p supply_p out_p 0
Vout_n supply_n out_n 0
Vsupply_p supply_p 0 {vdd}
Vsupply_n supply_n 0 {vdd}
Vcascode cascode 0 {vdd}

.control
set num_threads=1
op
let id_p_ma = 1000 * i(vout_p)
let id_n_ma = 1000 * i(vout_n)
print id_p_ma id_n_ma

ac lin 31 4.5g 7.5g
let gm_p = 1000 * mag(i(vout_p))
let gm_n = 1000 * mag(i(vout_n))
let balance = 200 * abs(gm_p - gm_n) / (gm_p + gm_n)
meas ac gm_balance_pct max balance
meas ac gm_p_6g_ms find gm_p at=6g
meas ac gm_n_6g_ms find gm_n at=6g
.endc
.end
