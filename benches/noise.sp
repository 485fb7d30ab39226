SAIDA noise parameters at the input pins, high gain
.include ../cells/coil.sp
.include ../cells/saida.sp
.include ../benches/parts.sp
.param source_r=50 source_l=1f source_c=1a

Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.1
Lsupply supply_l vdd 0.5n
Vmode mode_src 0 0
Rmode mode_src mode 1k
Venable enable_src 0 {vdd}
Renable enable_src enable 1k
Xref iref supply reference

* SOURCE NETWORK AT THE CIRCUIT TEMPERATURE
* ngspice 45 runs a resistor given temp=X at X + 300.15 K, so the source stays at the circuit temperature and the post script refers F to 290 K
Vsource source 0 dc 0 ac 1
Rsource source series_l {source_r}
Lsource series_l se {source_l}
Csource se 0 {source_c}
Xbalun se probe_p in_n balun
Vprobe probe_p in_p 0
Xdut in_p in_n out_p out_n mode enable iref vdd 0 saida
Xmixer out_p out_n mixer_load

* SOURCE NETWORK COPY FOR ITS ADMITTANCE
Rcopy 0 copy_l {source_r}
Lcopy copy_l copy_se {source_l}
Ccopy copy_se 0 {source_c}
Xbalun_copy copy_se copy_p copy_n balun
Rfloat copy_n 0 1G
Itest copy_n copy_p dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set resistance = ( 50 25 100 50 50 35 )
set inductance = ( 1f 1f 1f 1n 1f 0.5n )
set capacitance = ( 1a 1a 1a 1a 0.3p 0.2p )
foreach index 1 2 3 4 5 6
  alterparam source_r = $resistance[$index]
  alterparam source_l = $inductance[$index]
  alterparam source_c = $capacitance[$index]
  reset
  ac lin 13 4.5e9 7.5e9
  let ys = 1/(v(copy_p) - v(copy_n))
  if $index = 1
    let zin = (v(in_p) - v(in_n))/i(vprobe)
    let zin_6g_re_ohm = real(zin[6])
    let zin_6g_im_ohm = imag(zin[6])
    print zin_6g_re_ohm zin_6g_im_ohm
  end
  set acplot = $curplot
  noise v(out_p, out_n) Vsource lin 13 4.5e9 7.5e9 1
  setplot previous
  let sn_total = onoise_spectrum
  let sn_source = onoise_rsource
  let ys = {$acplot}.ys
  wrdata noise_{$index}.dat ys sn_total sn_source
end
.endc
.end
