SAIDA wake from power-down, bias alone
.include ../cells/coil.sp
.include ../cells/saida.sp
.include ../benches/parts.sp
.option method=gear

Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.1
Lsupply supply_l vdd 0.5n
Xref iref supply reference
Vmode mode_src 0 0
Rmode mode_src mode 1k
* enable rises at 10 ns with a 100 ps edge
Venable enable_src 0 pwl(0 0 10n 0 10.1n {vdd})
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
* read in its source coil, outside the drawn core. No tone runs, so the step can be coarse.
save l.xdut.xlsp.lcoil#branch l.xdut.xlsn.lcoil#branch enable
tran 0.1n 170n 0 0.2n
let drain_p = l.xdut.xlsp.lcoil#branch
let drain_n = l.xdut.xlsn.lcoil#branch
let enable = v(enable)
wrdata wake.dat enable drain_p drain_n
.endc
.end
