SAIDA share of the gate feed resistors in the output noise, schematic names
.include ../cells/coil.sp
.include ../cells/saida.sp
.include ../benches/parts.sp

Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.1
Lsupply supply_l vdd 0.5n
Vmode mode_src 0 0
Rmode mode_src mode 1k
Venable enable_src 0 {vdd}
Renable enable_src enable 1k
Xref iref supply reference

* SOURCE AT THE CIRCUIT TEMPERATURE
* The share is taken with the source at the circuit temperature, as every other resistor, not at 290 K
Vsource source 0 dc 0 ac 1
Rsource source se 50
Xbalun se in_p in_n balun
Xdut in_p in_n out_p out_n mode enable iref vdd 0 saida
Xmixer out_p out_n mixer_load

* The extraction renumbers the feed resistors, so this deck runs with --schematic only
.control
set num_threads=1
noise v(out_p, out_n) Vsource lin 13 4.5e9 7.5e9 1
setplot previous
let rb_p = onoise_n.xdut.xcore.xbias.xrbp.nr1
let rb_n = onoise_n.xdut.xcore.xbias.xrbn.nr1
let rb_share_7g5_pct = 100*(rb_p[12]^2 + rb_n[12]^2)/onoise_spectrum[12]^2
print rb_share_7g5_pct
.endc
.end
