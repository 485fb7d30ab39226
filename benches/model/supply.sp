SAIDA model parameters: supply to the outputs, high gain
.include {header}
.include {netlist}
.include {root}/cells/coil.sp
.include {root}/cells/saida.sp
.include {root}/benches/parts.sp

Vsupply supply 0 dc {vdd} ac 1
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
op
let out_dc = (v(out_p) + v(out_n))/2
wrdata supply_dc.dat out_dc
ac dec 20 1e7 2e9
let vsupply = v(supply)
let vcm = (v(out_p) + v(out_n))/2
let vdm = v(out_p) - v(out_n)
wrdata supply_ac.dat vsupply vcm vdm
.endc
.end
