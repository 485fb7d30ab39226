* Hand-written couplings of an input pair for the mirror mode of measure/couplings.py
* Worst: cascode to gate_n 0.6 fF against cascode to gate_p 0.4 fF, 40% of 0.5 fF
.subckt input_pair gate_p gate_n source_p source_n out_p out_n cascode vss
* gate_p to source_n comes in two pieces, 1.1 fF against 0.9 fF (20%)
Cw0 gate_p source_n 1f
Cw1 source_n__2 gate_p__label3 0.1f
Cw2 gate_n source_p 0.9f
* equal images
Cw3 out_p gate_p 2f
Cw4 gate_n out_n 2e-15
* 3 against 3.3 fF, 9.52%
Cw5 out_p vss 3f
Cw6 out_n vss 3.3f
* only the n value reaches 0.5 fF
Cw7 cascode gate_p 0.4f
Cw8 cascode gate_n 0.6f
* both under 0.5 fF, left out though 40% apart
Cw9 cascode source_p 0.3f
Cw10 cascode source_n 0.45f
* their own images
Cw11 gate_p gate_n 5f
Cw12 cascode vss 10f
Cw13 source_p source_n 20f
X0 out_p cascode drain_p vss sg13_lv_nmos w=2u l=0.13u
X1 drain_p gate_p source_p vss sg13_lv_nmos w=2u l=0.13u
X2 out_n cascode drain_n vss sg13_lv_nmos w=2u l=0.13u
X3 drain_n gate_n source_n vss sg13_lv_nmos w=2u l=0.13u
.ends input_pair
.end
