* Hand-written netlists that the mirror mode of measure/couplings.py must refuse, a cell each
.subckt no_image gate_p gate_n vss
Cw0 gate_p vss 1f
Cw1 gate_n vss 1f
Cw2 bias_p vss 0.2f
.ends no_image
.subckt made_up gate_p gate_n vss
Cw0 gate_p vss 1f
Cw1 gate_n vss 1f
Cw2 a_123_n45# gate_p 0.1f
.ends made_up
.subckt made_up_flat gate_p gate_n vss
Cw0 gate_p vss 1f
Cw1 gate_n vss 1f
Cw2 xpair_a_n2_340 vss 0.8f
.ends made_up_flat
.subckt no_side vdd vss
Cw0 vdd vss 10f
.ends no_side
.subckt small gate_p gate_n vss
Cw0 gate_p vss 0.2f
Cw1 gate_n vss 0.4f
.ends small
.end
