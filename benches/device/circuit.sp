SAIDA whole LNA at its operating point, for the input device's bias
.include {header}
.include {netlist}
.include {root}/cells/coil.sp
.include {root}/cells/saida.sp
.include {root}/benches/parts.sp
.option method=gear

Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.1
Lsupply supply_l vdd 0.5n
Vmode mode_src 0 0
Rmode mode_src mode 1k
Venable enable_src 0 {vdd}
Renable enable_src enable 1k
Xref iref supply reference
Rport port 0 50
Xbalun port in_p in_n balun
Xdut in_p in_n out_p out_n mode enable iref vdd 0 saida
Xmixer out_p out_n mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point from a short transient, because a failed op would pass silently
save l.xdut.xlsp.lcoil#branch
{probes}
tran 20p 2n
let id = i(l.xdut.xlsp.lcoil)
wrdata circuit_current.dat id
{tables}
.endc
.end
