SAIDA power-down across a gain step, -40 dBm 6 GHz tone
.include ../cells/coil.sp
.include ../cells/saida.sp
.include ../benches/parts.sp
.option method=gear

Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.1
Lsupply supply_l vdd 0.5n
Xref iref supply reference

* high gain on, off from 6 ns, low gain from 14 ns while off, on from 20 ns, high gain from 100 ns
Vmode mode_src 0 pwl(0 0 14n 0 14.1n {vdd} 100n {vdd} 100.1n 0)
Rmode mode_src mode 1k
Venable enable_src 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 20n 0 20.1n {vdd})
Renable enable_src enable 1k

* -40 dBm available from 50 ohm is 6.325 mV of open-circuit peak
Vsource source 0 dc 0 sin(0 6.325m 6e9)
Rsource source se 50
Xbalun se in_p in_n balun
Xdut in_p in_n out_p out_n mode enable iref vdd 0 saida
Xmixer out_p out_n mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The operating point is taken on, in high gain, as in the tran bench
save in_p in_n out_p out_n enable mode v.xref.vsense#branch
tran 2p 106n 0 4p
let vin = v(in_p) - v(in_n)
let vout = v(out_p) - v(out_n)
let enable = v(enable)
let mode = v(mode)
let reference = v.xref.vsense#branch
wrdata wake_tone.dat vin vout enable mode reference
.endc
.end
