SAIDA supply to differential output, both modes
.include ../cells/coil.sp
.include ../cells/saida.sp
.include ../benches/parts.sp
.param low_gain=0

Vsupply supply 0 dc {vdd} ac 1
Rsupply supply supply_l 0.1
Lsupply supply_l vdd 0.5n
Vmode mode_src 0 {low_gain*vdd}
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
ac lin 200 1e7 2e9
let vdd = v(vdd)
let vout = v(out_p) - v(out_n)
wrdata supply_hg.dat vdd vout
alterparam low_gain=1
reset
ac lin 200 1e7 2e9
let vdd = v(vdd)
let vout = v(out_p) - v(out_n)
wrdata supply_lg.dat vdd vout
.endc
.end
