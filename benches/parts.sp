* bench parts around the LNA

* ideal DC-floating balun, 50 ohm single-ended to 100 ohm differential
.subckt balun se p n
Eturns p mid se 0 1.41421356
Vturns mid n 0
Fturns 0 se Vturns 1.41421356
.ends balun

* mixer input, each side to ground and across
.subckt mixer_load p n
Cp p 0 200f
Cn n 0 200f
Racross p n 1k
.ends mixer_load

* 100 uA reference at typical: a bandgap voltage across a 5.85 kohm kit rppd, copied out with 1 Mohm and 100 fF
* the copy draws its current from the bench supply
.subckt reference iref supply
Vbandgap bandgap 0 0.585
XRref bandgap sense 0 rppd w=2u l=45u
Vsense sense 0 0
Fcopy supply iref Vsense 1
Rout iref 0 1Meg
Cout iref 0 100f
.ends reference
