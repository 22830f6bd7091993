* vco: the LC oscillator, the core (pair, varactor, bank, tail) with its coil.
* The coil's centre tap goes to vdd: the NMOS-only core pulls the tank down from there.
.subckt vco outp outn vctrl b0 b1 b2 b3 b4 b5 t0 t1 t2 t3 ibias en vdd vss
xcore outp outn vctrl b0 b1 b2 b3 b4 b5 t0 t1 t2 t3 ibias en vdd vss osc_core
xcoil outp outn vdd coil
.ends vco
