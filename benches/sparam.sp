SAIDA S11 and gain, both modes
.include ../cells/coil.sp
.include ../cells/saida.sp
.include ../benches/parts.sp
.param low_gain=0

Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.1
Lsupply supply_l vdd 0.5n
Vmode mode_src 0 {low_gain*vdd}
Rmode mode_src mode 1k
Venable enable_src 0 {vdd}
Renable enable_src enable 1k
Xref iref supply reference

Vsource source 0 dc 0 ac 1
Rsource source se 50
Xbalun se pin_p pin_n balun
Vprobe pin_p in_p 0
Xdut in_p pin_n out_p out_n mode enable iref vdd 0 saida
Xmixer out_p out_n mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 13 4.5e9 7.5e9
let vin = v(in_p) - v(pin_n)
let iin = i(vprobe)
let vout = v(out_p) - v(out_n)
wrdata sparam_hg.dat vin iin vout
alterparam low_gain=1
reset
ac lin 13 4.5e9 7.5e9
let vin = v(in_p) - v(pin_n)
let iin = i(vprobe)
let vout = v(out_p) - v(out_n)
wrdata sparam_lg.dat vin iin vout
.endc
.end
