SAIDA input device noise and capacitance at the circuit's bias
.include {header}
.option method=gear
.param source_r=100 source_l=1f source_c=1a drive=0
.param device_vgs={vgs} device_vsb={vsb} drain_vds=0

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

* zero-drain-voltage conductance, then the operating point
alterparam drain_vds = 0
reset
op
let gd0 = @n.xm1.nsg13_lv_nmos[gds]
set zeroplot = $curplot
alterparam drain_vds = {vds}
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
