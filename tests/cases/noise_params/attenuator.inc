.subckt attenuator in out
lin in n1 3n
r1 n1 n2 50
r2 n2 0 200
ebuffer out 0 n2 0 1
.ends attenuator
