SAIDA bias mirror lift at DC
.include ../benches/parts.sp

Vbench supply 0 {vdd}
Xref iref supply reference
Venable enable 0 {vdd}
Xdut iref enable gate_p gate_n supply 0 bias_mirror

.control
set num_threads=1
op
let lift = v(gate_p) - v(xdut.replica)
let split = 1000 * (v(gate_p) - v(gate_n))
let iref_ua = 1e6 * i(v.xref.vsense)
echo "lift_v = $&lift"
echo "split_mv = $&split"
echo "replica_v = $&v(xdut.replica)"
echo "iref_ua = $&iref_ua"
.endc

.end
