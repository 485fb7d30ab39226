SAIDA -40 dBm 6 GHz tone through a mode step
.include ../cells/coil.sp
.include ../cells/saida.sp
.include ../benches/parts.sp
.option method=gear

Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.1
Lsupply supply_l vdd 0.5n
Xref iref supply reference

* high gain, low gain from 5.5 ns, high gain from 11 ns
Vmode mode_src 0 pwl(0 0 5.5n 0 5.6n {vdd} 11n {vdd} 11.1n 0)
Rmode mode_src mode 1k
Venable enable_src 0 {vdd}
Renable enable_src enable 1k

* -40 dBm available from 50 ohm is 6.325 mV of open-circuit peak
Vsource source 0 dc 0 sin(0 6.325m 6e9)
Rsource source se 50
Xbalun se in_p in_n balun
Xdut in_p in_n out_p out_n mode enable iref vdd 0 saida
Xmixer out_p out_n mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save in_p in_n out_p out_n mode
tran 2p 16.5n 0 4p
let vin = v(in_p) - v(in_n)
let vout = v(out_p) - v(out_n)
let vmode = v(mode)
let vcm = (v(out_p) + v(out_n))/2
wrdata tran.dat vin vout vmode vcm
.endc
.end
