SAIDA branch currents for the current-density bench, high gain at rest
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

Rsource source 0 50
Xbalun source in_p in_n balun
Xdut in_p in_n out_p out_n mode enable iref vdd 0 saida
Xmixer out_p out_n mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Each input device is split into its fingers by the extraction, so a side's drain current is
* read in its source coil, outside the drawn core
save l.xdut.xlsp.lcoil#branch l.xdut.xlsn.lcoil#branch v.xref.vsense#branch out_p out_n vdd xdut.xcore.cascode
tran 20p 31n
let drain_p = l.xdut.xlsp.lcoil#branch
let drain_n = l.xdut.xlsn.lcoil#branch
let iref = v.xref.vsense#branch
* The de-Q and filter resistors carry no DC current at rest, so their currents are taken from
* the voltage across them over their typical values (5.2 and 23.5 kohm), which must follow the cells
let deq = (v(out_p) - v(out_n)) / 5.2k
let filter = (v(vdd) - v(xdut.xcore.cascode)) / 23.5k
wrdata currents.dat drain_p drain_n iref deq filter
.endc
.end
