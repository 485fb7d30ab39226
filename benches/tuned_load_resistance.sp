SAIDA de-Q resistance at the outputs' DC level

* OUTPUTS 30 MV UNDER VDD, 10 MV APART
.param common=30m split=10m
Vsupply vdd 0 {vdd}
Vp out_p 0 {vdd-common+split/2}
Vn out_n 0 {vdd-common-split/2}
Xdut out_p out_n vdd 0 tuned_load

.control
set num_threads=1
op
let r_deq = (v(out_p) - v(out_n)) / (-i(vp)) / 1000
echo "r_deq_kohm = $&r_deq"
.endc
.end
