SAIDA model parameters: short-circuit transconductance from the pins, high gain
.include {header}
.include {netlist}
.include {root}/cells/coil.sp
.include {root}/cells/saida.sp
.include {root}/benches/parts.sp

Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.1
Lsupply supply_l vdd 0.5n
Vmode mode_src 0 0
Rmode mode_src mode 1k
Venable enable_src 0 {vdd}
Renable enable_src enable 1k
Xref iref supply reference

Vsource source 0 dc 0 ac 1
Rsource source se 50
Xbalun se in_p in_n balun
Xdut in_p in_n out_p out_n mode enable iref vdd 0 saida

* Outputs shorted to each other; by symmetry the short carries no DC
Vshort out_p out_n 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 31 4.5e9 7.5e9
let vin = v(in_p) - v(in_n)
let isc = i(vshort)
wrdata norton_gm.dat vin isc
.endc
.end
