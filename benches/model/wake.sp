SAIDA model parameters: bias alone through a rise and a fall of enable, both input drain currents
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
Xref iref supply reference

* Off from the operating point, on from 2 ns, off again from 122 ns, through the same 1 kohm and
* 100 ps edges as every bench. A start after 30 ns off instead wakes 0.7 ns sooner at tt, since
* the off state has not settled by then.
Venable enable_src 0 pwl(0 0 2n 0 2.1n {vdd} 122n {vdd} 122.1n 0)
Renable enable_src enable 1k

Rsource source 0 50
Xbalun source in_p in_n balun
Xdut in_p in_n out_p out_n mode enable iref vdd 0 saida
Xmixer out_p out_n mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Each input device is split into its fingers by the extraction, so a side's drain current is
* read in its source coil, outside the drawn core. A 0.5 ns step moves the wake's 10% point by
* under 0.1% against 0.2 ns, at two thirds of the time.
save l.xdut.xlsp.lcoil#branch l.xdut.xlsn.lcoil#branch enable
tran 0.5n 132n
let drain_p = l.xdut.xlsp.lcoil#branch
let drain_n = l.xdut.xlsn.lcoil#branch
let venable = v(enable)
wrdata wake.dat drain_p drain_n venable
.endc
.end
