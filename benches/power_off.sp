SAIDA powered down: current in the IP's vdd pin and the input gate voltages
.include ../cells/coil.sp
.include ../cells/saida.sp
.include ../benches/parts.sp
.option method=gear

* The reference copy draws from a supply of its own, so that the vdd pin's current is the IP's alone
Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.1
Lsupply supply_l vdd 0.5n
Vreference reference_supply 0 {vdd}
Xref iref reference_supply reference
Vmode mode_src 0 0
Rmode mode_src mode 1k
Venable enable_src 0 0
Renable enable_src enable 1k

Rsource source 0 50
Xbalun source in_p in_n balun
Xdut in_p in_n out_p out_n mode enable iref vdd 0 saida
Xmixer out_p out_n mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The operating point is taken with enable low, and the transient shows that it holds
save vsupply#branch v.xref.vsense#branch xdut.gate_p xdut.gate_n iref
tran 0.1n 31n
let ivdd = -i(vsupply)
let reference = v.xref.vsense#branch
let gate_p = v(xdut.gate_p)
let gate_n = v(xdut.gate_n)
let lifted = v(iref)
wrdata power_off.dat ivdd reference gate_p gate_n lifted
.endc
.end
