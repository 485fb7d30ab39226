SAIDA model parameters: output noise at 6 GHz and the source-to-pin ratio, high gain
.include {header}
.include {netlist}
.include {root}/cells/coil.sp
.include {root}/cells/saida.sp
.include {root}/benches/parts.sp

Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.1
Lsupply supply_l vdd 0.5n
Vmode mode_src 0 0
Rmode mode_src mode 1k
Venable enable_src 0 {vdd}
Renable enable_src enable 1k
Xref iref supply reference

Vsource source 0 dc 0 ac 1
* The source resistor makes noise at the circuit temperature, and only its share is read
Rsource source se 50
Xbalun se in_p in_n balun
Xdut in_p in_n out_p out_n mode enable iref vdd 0 saida
Xmixer out_p out_n mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 31 4.5e9 7.5e9
let vin = v(in_p) - v(in_n)
let vout = v(out_p) - v(out_n)
let vsource = v(source)
wrdata noise_gain.dat vin vout vsource
noise v(out_p, out_n) vsource lin 3 5.5e9 6.5e9 1
setplot noise1
let onoise = onoise_spectrum
let osource = onoise_rsource
wrdata noise_out.dat onoise osource
.endc
.end
