SAIDA cascode filter rejection of vdd at 100 MHz
Vsupply vdd 0 dc {vdd} ac 1
Xdut cascode vdd 0 cascode_bias

.control
set num_threads=1
op
let drop = 1000 * (v(vdd) - v(cascode))
echo "cascode_drop_mv = $&drop"
ac dec 50 1meg 1g
meas ac rejection find vdb(cascode) at=100meg
meas ac corner when vdb(cascode)=-3.0103
echo "rejection_100m_db = $&rejection"
let corner_mhz = corner / 1e6
echo "corner_mhz = $&corner_mhz"
.endc
.end
