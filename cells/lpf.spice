* lpf: passive second-order loop filter, rppd R in series with cap_cmim C1, cap_cmim C2 across.
*
* Type II, third-order loop: crossover 3.0 MHz, zero near fc/5, pole near 5 fc, with C2 counted
* in all: the vco's vctrl port (varactors and decoupling, about 1.1 pF at 0.65 V, tt) and the
* pump's output (about 0.1 pF) already exceed the first cut's 0.61 pF: C2 in all is about 1.5 pF,
* so C1 takes what the area allows (28 pF) and R is set for the most phase margin at 3.0 MHz with
* that C2 (8.6 kOhm: zero at fc/4.9, pole near 3.4 fc, the 5 fc of the plan needing 36 pF). Only
* a small C2 is drawn here. Icp is set in the pump from the measured Kvco for 3.0 MHz.
* Crossover and phase margin: benches/pump.py (loop_margin_z on the measured impedance of vctrl,
* with the half-period sampling delay).
* Area: C1 4 x 68.2 um squares (18,600 um2) + C2 + R, about 0.019 mm2 with spacing.
* Ports: vctrl (the loop's control node), c1 (C1's top plate, brought out only so that the pump's
* preset can charge C1 directly instead of through R: 28 pF through 8.6 kOhm is 0.24 us), vss.

.subckt lpf vctrl c1 vss
* R: 8.6 kOhm, rppd 258 Ohm a um of length at 1 um width, tt (33.3 squares)
xr vctrl c1 vss rppd w=1u l=33.3u b=0
* C1: 28 pF in four units (1.50 fF/um2 with the edges)
xc1a c1 vss cap_cmim w=68.2u l=68.2u
xc1b c1 vss cap_cmim w=68.2u l=68.2u
xc1c c1 vss cap_cmim w=68.2u l=68.2u
xc1d c1 vss cap_cmim w=68.2u l=68.2u
* C2: 0.05 pF drawn at the pump's output, to take its switch edges before the line to the vco;
* the rest of C2 is the vco's and the pump's
xc2 vctrl vss cap_cmim w=5.8u l=5.8u
* wires: vctrl runs from the pump to the filter and the vco; the C1 top plate runs back to the
* pump's preset gate
xwv vctrl vss cparasitic c=10f
xwc c1 vss cparasitic c=10f
.ends lpf
