noise_params attenuator, 50 ohm source with shunt 0.3 pF
.temp 16.85
.include attenuator.inc

* SOURCE NETWORK
vs drive 0 dc 0 ac 0
rs drive node 50
cshunt node 0 0.3p
vsense node port 0
* vs has no AC drive, so the .ac run sees itest alone and ys is the source network's own admittance
itest 0 port dc 0 ac 1

* DEVICE
xdut port out attenuator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
ac lin 7 4.5g 7.5g
let ys = -i(vsense)/v(port)
noise v(out) vs lin 7 4.5g 7.5g 1
setplot noise1
let ys = ac1.ys
let sn_total = onoise_spectrum
let sn_source = onoise_rs
wrdata source_r50_shunt_c.txt ys sn_total sn_source
.endc
.end
