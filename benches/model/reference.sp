SAIDA model comparison and off-state gain: whole-circuit AC gain into the mixer load, both modes, enable high then low
.include {header}
.include {netlist}
.include {root}/cells/coil.sp
.include {root}/cells/saida.sp
.include {root}/benches/parts.sp
.param low_gain=0 enable=1

Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.1
Lsupply supply_l vdd 0.5n
Vmode mode_src 0 {low_gain*vdd}
Rmode mode_src mode 1k
Venable enable_src 0 {enable*vdd}
Renable enable_src enable 1k
Xref iref supply reference

Vsource source 0 dc 0 ac 1
Rsource source se 50
Xbalun se in_p in_n balun
Xdut in_p in_n out_p out_n mode enable iref vdd 0 saida
Xmixer out_p out_n mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 31 4.5e9 7.5e9
let vin = v(in_p) - v(in_n)
let vout = v(out_p) - v(out_n)
wrdata reference_hg.dat vin vout
alterparam low_gain=1
reset
ac lin 31 4.5e9 7.5e9
let vin = v(in_p) - v(in_n)
let vout = v(out_p) - v(out_n)
wrdata reference_lg.dat vin vout
alterparam enable=0
reset
ac lin 31 4.5e9 7.5e9
let vin = v(in_p) - v(in_n)
let vout = v(out_p) - v(out_n)
wrdata reference_off_lg.dat vin vout
alterparam low_gain=0
reset
ac lin 31 4.5e9 7.5e9
let vin = v(in_p) - v(in_n)
let vout = v(out_p) - v(out_n)
wrdata reference_off_hg.dat vin vout
.endc
.end
