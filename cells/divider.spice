* divider: 16..31 modular divider, modulus = 16 + p[3:0]; parent cell, holds only its instances.
*
* inp/inn: the oscillator tank. out: the feedback clock fb = modout of the first cell, a CMOS
* rising edge once per count, high two tank periods (duty 2/N), at a fixed latency after the tank
* edge that ends the count. rst: asynchronous high holds the divider at the state after a
* feedback edge; its release is retimed in div_cml23 (restart latency b). ibias: ib_div, 50 uA.
* The last cell's modin is tied high (kit tie cell): it requests its swallow every cycle.
.subckt divider inp inn p0 p1 p2 p3 rst out ibias vdd vss
xc0 inp inn mod1 out p0 ck1 rst ibias vdd vss div_cml23
xc1 ck1 mod2 mod1 p1 ck2 rst vdd vss div_tspc23
xc2 ck2 mod3 mod2 p2 ck3 rst vdd vss div_tspc23
xc3 ck3 hi mod3 p3 ck4 rst vdd vss div_tspc23
xhi hi vdd vss sg13g2_tiehi
.ends divider
