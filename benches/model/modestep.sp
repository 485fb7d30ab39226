SAIDA model parameters: -40 dBm 6 GHz tone through a step to low gain and back
.include {header}
.include {netlist}
.include {root}/cells/coil.sp
.include {root}/cells/saida.sp
.include {root}/benches/parts.sp
.option method=gear

Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.1
Lsupply supply_l vdd 0.5n
Xref iref supply reference

* low gain from 1.5 ns, high gain from 3.5 ns, through the same 1 kohm and 100 ps edges as the tran bench
Vmode mode_src 0 pwl(0 0 1.5n 0 1.6n {vdd} 3.5n {vdd} 3.6n 0)
Rmode mode_src mode 1k
Venable enable_src 0 {vdd}
Renable enable_src enable 1k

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
tran 2p 5.5n 0 4p
let vin = v(in_p) - v(in_n)
let vout = v(out_p) - v(out_n)
let vmode = v(mode)
wrdata modestep.dat vin vout vmode
.endc
.end
