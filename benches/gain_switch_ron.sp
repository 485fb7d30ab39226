SAIDA gain switch on-resistance in low gain

* OUTPUTS 60 MV UNDER VDD, 10 MV APART
.param common=60m split=10m
Vsupply vdd 0 {vdd}
Vmode low_gain 0 {vdd}
Vp out_p 0 {vdd-common+split/2}
Vn out_n 0 {vdd-common-split/2}
Xdut out_p out_n low_gain vdd 0 gain_switch

.control
set num_threads=1
op
let current = -i(vp)
let r_shunt = (v(out_p) - v(out_n)) / current
let r_switch = (v(xdut.half_p) - v(xdut.half_n)) / current
let share = 100 * r_switch / r_shunt
let drive = v(xdut.drive)
echo "r_shunt_ohm = $&r_shunt"
echo "r_switch_ohm = $&r_switch"
echo "switch_share_pct = $&share"
echo "drive_v = $&drive"
.endc
.end
