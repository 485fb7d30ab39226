* lumped coil, series loss for a quality factor q at frequency fq
.subckt coil a b l=1n q=10 fq=6e9
Lcoil a mid {l}
Rloss mid b {2*3.14159265*fq*l/q}
.ends coil
