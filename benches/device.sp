SAIDA input device noise and capacitance at the circuit's bias
.include ../cells/coil.sp
.include ../cells/saida.sp
.include ../benches/parts.sp
.option method=gear
.param source_r=100 source_l=1f source_c=1a drive=0
* The device's bias is read from the whole LNA below; zero until then, so a bias that never
* arrives shows as a device far off the circuit's current
.param device_vgs=0 device_vsb=0 drain_vds=0

* WHOLE LNA FOR THE OPERATING POINT
Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.1
Lsupply supply_l vdd 0.5n
Vmode mode_src 0 0
Rmode mode_src mode 1k
Xref iref supply reference
Rport port 0 50
Xbalun port in_p in_n balun
Xdut in_p in_n out_p out_n mode iref vdd 0 saida
Xmixer out_p out_n mixer_load

* DEVICE AS SIZED IN THE INPUT PAIR
* Source grounded and bulk at -VSB, so the admittances and noise stay referred to ground;
* the gate bias comes through a noiseless tee
XM1 drain gate 0 body sg13_lv_nmos w=300u l=0.13u ng=150
Vbody body 0 {-device_vsb}
Vbias gate_bias 0 {device_vgs}
Lfeed gate_bias gate 1
Vdrain drain 0 {drain_vds}
Hcurrent drain_current 0 Vdrain 1

* SOURCE NETWORK AT THE CIRCUIT TEMPERATURE
* ngspice 45 runs a resistor given temp=X at X + 300.15 K, so the source stays at the circuit temperature and the post script refers F to 290 K
Vsource source 0 dc 0 ac {1-drive}
Rsource source series_l {source_r}
Lsource series_l network {source_l}
Csource network 0 {source_c}
Cblock network gate_ac 1
Vgate gate_ac gate dc 0 ac {drive}

* SOURCE NETWORK COPY FOR ITS ADMITTANCE
Rcopy 0 copy_l {source_r}
Lcopy copy_l copy_port {source_l}
Ccopy copy_port 0 {source_c}
Itest 0 copy_port dc 0 ac 1

* TEMPERATURE PROBE
Rtemperature temperature 0 1k
Vtemperature temperature 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* circuit's operating point from a short transient, because a failed op would pass silently
save xdut.gate_dev_p xdut.source_p xdut.xpair.drain_p l.xdut.xlsp.lcoil#branch
tran 20p 2n
let vgs = v(xdut.gate_dev_p) - v(xdut.source_p)
let vds = v(xdut.xpair.drain_p) - v(xdut.source_p)
let vsb = v(xdut.source_p)
let id = i(l.xdut.xlsp.lcoil)
wrdata circuit_op.dat vgs vds vsb id
let last = length(id) - 1
let final_vgs = vgs[last]
let final_vds = vds[last]
let final_vsb = vsb[last]
set circuit_vds = $&final_vds
alterparam device_vgs = $&final_vgs
alterparam device_vsb = $&final_vsb

* zero-drain-voltage conductance, then the operating point
alterparam drain_vds = 0
reset
op
let gd0 = @n.xm1.nsg13_lv_nmos[gds]
set zeroplot = $curplot
alterparam drain_vds = $circuit_vds
reset
op
let gd0 = {$zeroplot}.gd0
let gm = @n.xm1.nsg13_lv_nmos[gm]
let cgs_intrinsic = @n.xm1.nsg13_lv_nmos[cgs]
let cgs_overlap = @n.xm1.nsg13_lv_nmos[cgsol]
let cgd_overlap = @n.xm1.nsg13_lv_nmos[cgdol]
let id = @n.xm1.nsg13_lv_nmos[ids]
let overdrive = @n.xm1.nsg13_lv_nmos[vgt]
let temp = @rtemperature[temp]
let vgs = v(gate)
let vds = v(drain)
let vsb = -v(body)
wrdata device_op.dat gm gd0 cgs_intrinsic cgs_overlap cgd_overlap id overdrive temp vgs vds vsb

* admittance parameters, drain shorted
alterparam drive = 1
reset
ac lin 13 4.5e9 7.5e9
let y11 = i(vgate)/v(gate)
let y21 = -i(vdrain)/v(gate)
wrdata device_y.dat y11 y21
alterparam drive = 0

* noise at six source networks
set resistance = ( 100 50 200 100 100 70 )
set inductance = ( 1f 1f 1f 2n 1f 1n )
set capacitance = ( 1a 1a 1a 1a 0.3p 0.2p )
foreach index 1 2 3 4 5 6
  alterparam source_r = $resistance[$index]
  alterparam source_l = $inductance[$index]
  alterparam source_c = $capacitance[$index]
  reset
  ac lin 13 4.5e9 7.5e9
  let ys = 1/v(copy_port)
  set acplot = $curplot
  noise v(drain_current) Vsource lin 13 4.5e9 7.5e9 1
  setplot previous
  let sn_total = onoise_spectrum
  let sn_source = onoise_rsource
  let ys = {$acplot}.ys
  wrdata device_noise_{$index}.dat ys sn_total sn_source
end
.endc
.end
