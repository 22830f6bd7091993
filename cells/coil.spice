* coil: the oscillator's centre-tapped spiral as a pi model of ideal L, R and C.
* The kit has no inductor model, so this cell is never drawn; it sits outside the drawn core.
* 1.2 nH differential as two 0.6 nH halves p-ct and ct-n. Q = 10 at 4.5 GHz sets the series
* resistance of each half to omega*L/Q = 2*pi*4.5e9*0.6e-9/10 = 1.70 Ohm (Q rises with f).
* The spiral's capacitance to the substrate, 40 fF at each end, returns to ct: the coil has no
* substrate port, and ct is the supply, an AC ground, in the vco. 5 fF between the windings.
.subckt coil p n ct
lp  p  mp  0.6n       $ half p-ct: 0.6 nH
rp  mp ct  1.696      $ omega*L/Q at 4.5 GHz, Q = 10
ln  n  mn  0.6n       $ half ct-n: 0.6 nH
rn  mn ct  1.696      $ omega*L/Q at 4.5 GHz, Q = 10
cp  p  ct  40f        $ spiral to substrate at the p end
cn  n  ct  40f        $ spiral to substrate at the n end
cpn p  n   5f         $ winding to winding
.ends coil
