SAIDA model parameters: impedance into the outputs, both modes, input terminated by the source
.include {header}
.include {netlist}
.include {root}/cells/coil.sp
.include {root}/cells/saida.sp
.include {root}/benches/parts.sp
.param low_gain=0

Vsupply supply 0 {vdd}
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
Iport out_n out_p dc 0 ac 1

* The mixer load alone, for the model's load
Xload load_p load_n mixer_load
Iload load_n load_p dc 0 ac 1
Rfloat load_n 0 1G

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 31 4.5e9 7.5e9
let zout = v(out_p) - v(out_n)
wrdata norton_zout_hg.dat zout
let zload = v(load_p) - v(load_n)
wrdata norton_load.dat zload
alterparam low_gain=1
reset
ac lin 31 4.5e9 7.5e9
let zout = v(out_p) - v(out_n)
wrdata norton_zout_lg.dat zout
.endc
.end
