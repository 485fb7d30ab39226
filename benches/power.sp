SAIDA idle supply power, high gain
.include ../cells/coil.sp
.include ../cells/saida.sp
.include ../benches/parts.sp
.option method=gear

Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.1
Lsupply supply_l vdd 0.5n
Vmode mode_src 0 0
Rmode mode_src mode 1k
Venable enable_src 0 {vdd}
Renable enable_src enable 1k
Xref iref supply reference

Rsource source 0 50
Xbalun source in_p in_n balun
Xdut in_p in_n out_p out_n mode enable iref vdd 0 saida
Xmixer out_p out_n mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save supply vsupply#branch
tran 20p 31n
let ivdd = -i(vsupply)
let vdd = v(supply)
wrdata power.dat ivdd vdd
.endc
.end
