bench around the LNA
Xdut in_p in_n out_p out_n mode enable iref vdd 0 saida
.end
