SAIDA model parameters: a 6 GHz tone at rising levels, high gain
.include {header}
.include {netlist}
.include {root}/cells/coil.sp
.include {root}/cells/saida.sp
.include {root}/benches/parts.sp
.option method=gear
.param amplitude=6.325m

Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.1
Lsupply supply_l vdd 0.5n
Vmode mode_src 0 0
Rmode mode_src mode 1k
Venable enable_src 0 {vdd}
Renable enable_src enable 1k
Xref iref supply reference

Vsource source 0 dc 0 sin(0 {amplitude} 6e9)
Rsource source se 50
Xbalun se in_p in_n balun
Xdut in_p in_n out_p out_n mode enable iref vdd 0 saida
Xmixer out_p out_n mixer_load

* Open-circuit peaks for -40, -15, -10, -7.5, -5 and -2.5 dBm available from 50 ohm
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save in_p in_n out_p out_n
set amplitudes = ( 6.325m 112.5m 200m 266.7m 355.7m 474.3m )
foreach index 1 2 3 4 5 6
  alterparam amplitude = $amplitudes[$index]
  reset
  tran 2p 2.5n 0 4p
  let vin = v(in_p) - v(in_n)
  let vout = v(out_p) - v(out_n)
  wrdata tone_{$index}.dat vin vout
end
.endc
.end
