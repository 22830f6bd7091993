* div_cml23: first cell of the 16..31 modular divider, a CML 2/3 cell clocked by the oscillator tank.
*
* inp/inn sit on the tank (DC about vdd, about +-0.4 V each side). The tank is AC-coupled into the
* clock pairs, which are biased at vcb (replica of one clock device at the crossing, over 0.3 V of
* tail headroom), because a 3-high CML stack cannot take its clock at vdd.
*
* Logic (Q1 is the output phase, Q2 the swallow state; tank rising edges):
*   Q1 <= NOR(Q1, Q2)        /2 normally, held low one extra period after a swallow request
*   Q2 <= Q1 & modin & p     the request is read at the edge where Q1 is high, once per cycle
* The masters are plain CML latches (Q1's samples NOT Q1, Q2's samples Q1); the logic is a forcing
* pair on each master's true output, outside the clock stack: it steers 1.5 I into that output
* while its input says "0" (Q2 for Q1's master, NOT (modin & p) for Q2's) and into vdd otherwise, so the
* sample phase ends at least 0.5 I R on the 0 side and the hold phase regenerates it to full swing.
* Fully differential inputs keep the latches' swing at speed (a pseudo-differential OR against a
* reference lost its margin above 5 GHz); no device is more than three high at 1.14 V.
* modin and p steer the second forcing pair directly at CMOS levels (two dump devices in series
* against one forcing device on vfr): no gate between the token and the CML.
* The Q1 master (D1, half a tank period ahead of Q1) goes to CMOS through a mirror-load amplifier:
* out = NOT NAND(yb, gb) (gated, the next cell's clock) and o0 (ungated, for the rst flops).
*
* Restart (R3): rst (asynchronous, high) shuts the gate at once, which holds out low; the TSPC
* cells are forced at the same time to the state that follows a feedback edge. Its release is
* retimed by two flops on o0 and opens the gate on an o0 edge, so the first feedback edge comes a
* count later, at N T + b for every modulus 24..31 (b 0.73 to 0.95 ns at tt, 4.5 GHz, N = 30;
* docs/divider.md).
*
* modout (fb): A0 holds modin from out's falling edges (the token's last period), O0 <= A0 on out
* rising: O0 rises on the first rising edge of out after this cell has served its swallow, the
* last action of the count. O0 is high one out period (2 tank periods) a cycle.
*
* Power at tt, 4.5 GHz, N = 30: 3.77 mW (benches/divider.py --cells-power); budget 4 mW.

* ---- helper: CML latch, transparent while ck is high -----------------------------------------
.subckt div_cml23_lat dp dn qp qn ck ckb vb vdd vss
xr1 qp vdd vss rppd w=1u l=5.9u b=0
* 1.6 kOhm loads: 250 uA gives 0.4 V single-ended swing
xr2 qn vdd vss rppd w=1u l=5.9u b=0
xd1 qn dp s1 vss sg13_lv_nmos w=4u l=0.13u ng=2
* input pair wide (low overdrive) so 0.2 V steers most of the tail at the body-raised Vth
xd2 qp dn s1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xc1 qn qp s2 vss sg13_lv_nmos w=4u l=0.13u ng=2
* cross pair: gm well above 1/R at 125 uA a side and 125 C (2 um did not regenerate at 4.5 GHz,
* 3 um left Q1 at +-0.12 V at ss)
xc2 qp qn s2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xk1 s1 ck t vss sg13_lv_nmos w=6u l=0.13u ng=2
* clock pair: switches with little Vds on the tank's +-0.3 V at ss
xk2 s2 ckb t vss sg13_lv_nmos w=6u l=0.13u ng=2
xt t vb vss vss sg13_lv_nmos w=10u l=0.5u ng=2
* tail: 5 x the ibias diode, 250 uA, saturated above 0.25 V
xwp qp vss cparasitic c=2f
xwn qn vss cparasitic c=2f
.ends div_cml23_lat

* ---- helper: forcing pair; 1.5 I into node y while a is high, into vdd while ab is high -----
.subckt div_cml23_force y a ab vb vdd vss
xa y a s vss sg13_lv_nmos w=4u l=0.13u ng=2
xb vdd ab s vss sg13_lv_nmos w=4u l=0.13u ng=2
xt s vb vss vss sg13_lv_nmos w=15u l=0.5u ng=3
* tail: 7.5 x the ibias diode, 375 uA: 1.5 x the latch's, so the forced side wins by I R / 2
.ends div_cml23_force

* ---- helper: forcing of node y unless both d1 and d2 are high (CMOS levels) -----------------
* The dump path (two devices in series from vdd) wins when both gates are at vdd; otherwise the
* forcing device, held at vref (vfr, 0.75 vdd), takes the 375 uA. No logic gate on the path.
.subckt div_cml23_force2 y d1 d2 vref vb vdd vss
xf y vref s vss sg13_lv_nmos w=4u l=0.13u ng=2
xd1 vdd d1 m vss sg13_lv_nmos w=10u l=0.13u ng=5
xd2 m d2 s vss sg13_lv_nmos w=10u l=0.13u ng=5
xt s vb vss vss sg13_lv_nmos w=15u l=0.5u ng=3
.ends div_cml23_force2

* ---- helper: TSPC positive-edge flop, z = NOT d sampled at the rising edge of ck --------------
.subckt div_cml23_dffp d z ck vdd vss
xp1 n1 d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp2 x ck n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp3 y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn2 y x n2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn3 n2 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp4 z y vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn4 z ck n3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn5 n3 y vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xwx x vss cparasitic c=0.5f
xwy y vss cparasitic c=0.5f
xwz z vss cparasitic c=1f
.ends div_cml23_dffp

* ---- helper: small inverter ------------------------------------------------------------------
.subckt div_cml23_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends div_cml23_inv

* ---- the cell ---------------------------------------------------------------------------------
.subckt div_cml23 inp inn modin modout p out rst ibias vdd vss
* bias: ibias (50 uA at tt) sinks into its own diode; every tail mirrors it
xmb ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* vcb: a clock device replica at its crossing density (25 uA in 1.2 um) over 0.3 V (12 kOhm)
xmp0 pd ibias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xpp0 pd pd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xpp1 vcb pd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmc vcb vcb vcr vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xrc vcr vss vss rppd w=1u l=45u b=0
xcb vcb vss cap_cmim w=6u l=6u
* vfr: the forcing device's gate, 0.75 vdd from an rppd divider (30 uA), decoupled; kept apart
* from vcb so that the forcing pair's switching does not reach the clock pairs' bias
xrr1 vfr vdd vss rppd w=0.5u l=19u b=0
xrr2 vfr vss vss rppd w=0.5u l=58u b=0
xcr vfr vss cap_cmim w=8u l=8u

* tank coupling: 300 fF against about 40 fF of clock gates and wiring keeps 88 % of the swing
* (+-0.26 V at ss from the tank's +-0.3 V); 21 kOhm to vcb puts the high-pass corner near 25 MHz
xcp inp ckp cap_cmim w=14u l=14u
xcn inn ckn cap_cmim w=14u l=14u
xrbp ckp vcb vss rppd w=0.5u l=40u b=0
xrbn ckn vcb vss rppd w=0.5u l=40u b=0
xwip inp vss cparasitic c=4f
xwin inn vss cparasitic c=4f
xwcp ckp vss cparasitic c=6f
xwcn ckn vss cparasitic c=6f

* Q1 flop: master transparent while ckn is high, slave while ckp is high (tank rising edge);
* the master samples NOT Q1 and is forced to 0 while Q2 is high: D1 = NOR(Q1, Q2)
xm1 q1n q1p m1p m1n ckn ckp ibias vdd vss div_cml23_lat
xf1 m1p q2p q2n ibias vdd vss div_cml23_force
xs1 m1p m1n q1p q1n ckp ckn ibias vdd vss div_cml23_lat
* Q2 flop: the master samples Q1 and is forced to 0 unless modin and p: D2 = Q1 & modin & p
xm2 q1p q1n m2p m2n ckn ckp ibias vdd vss div_cml23_lat
xf2 m2p modin p vfr ibias vdd vss div_cml23_force2
xs2 m2p m2n q2p q2n ckp ckn ibias vdd vss div_cml23_lat

xwmi modin vss cparasitic c=2f

* CML to CMOS, from the Q1 master (m1p = D1 = the next Q1, half a tank period ahead of Q1, and
* clean: the Q2 force only ever agrees with what the master holds): NMOS pair with a PMOS
* mirror; ya is the diode side, yb follows D1. Taking the master hides half a period of
* the converter's delay on the modin loop (tank edge -> out -> first TSPC cell -> modin -> this
* cell's second master, which must close inside two tank periods).
xca ya m1p cs vss sg13_lv_nmos w=5u l=0.13u ng=2
xcb2 yb m1n cs vss sg13_lv_nmos w=5u l=0.13u ng=2
xct cs vss vss rppd w=5u l=4.5u b=0
* tail: a 240 Ohm rppd, not a mirror: the pair's source sits at 0.1 to 0.3 V (CML levels near
* vdd, body-raised Vth), too low for a saturated tail at ss. Pair, mirror and tail are 1.25 x the
* first cut's (300 Ohm, 4u, 8u), which could not swing yb across the larger NAND below.
xcpa ya ya vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
xcpb yb ya vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
xwyb yb vss cparasitic c=1f
* n1 = NAND(yb, gb) = NOT D1 while the gate is open, 1 while it is shut; out = NOT n1, a single
* large inverter for the first TSPC cell's clock (about 60 fF of clock gates and wire). Two
* gates from yb: the path through o0 and a NAND/NOR with series PMOS cost 0.5 tank period at ss
* on the modin loop and left out at 1.0 V.
* Sizes: out's falling edge launches the first TSPC cell's token, so D1 -> out falling is on the
* modin loop; at 6u/8u NAND and 12u/6u inverter it took 1.08 tank periods at ss, 5.42 GHz, and
* modin reached the Q2 master too late for the swallow (17 counted 20). NAND 10u/14u and
* inverter 18u/10u: 0.97 periods. Both edges are sped up together: out must stay high about one
* tank period for the first TSPC cell (a faster falling edge alone left it 0.64 period, and the
* cell stopped).
xpn1 n1 yb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
xpn2 n1 gb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xnn1 n1 yb nn1 vss sg13_lv_nmos w=14u l=0.13u ng=7
xnn2 nn1 gb vss vss sg13_lv_nmos w=14u l=0.13u ng=7
xwn1 n1 vss cparasitic c=2f
xpo1 out n1 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9
xno1 out n1 vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xwout out vss cparasitic c=5f
* ungated copies: u1 = NOT D1, o0 = D1 for the rst flops and the gate latch, x = NOT o0
xpu1 u1 yb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnu1 u1 yb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpo o0 u1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xno o0 u1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xwo o0 vss cparasitic c=2f
xpx x o0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnx x o0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xwx x vss cparasitic c=1f

* rst retimed on o0: s1z = NOT rst, s2z = rst, two o0 rising edges late
xs1f rst s1z o0 vdd vss div_cml23_dffp
xs2f s1z s2z o0 vdd vss div_cml23_dffp
* gate latch, transparent while o0 is low: gb = NOT s2z, frozen while o0 is high (gb low: shut).
* Release: gb rises only while D1 is low, when n1 is high and out low whatever gb: no runt clock.
* Closing is asynchronous: rst pulls gb low at once (xngr; xpgr cuts the pull-up), so the forced
* state of the TSPC cells, which ripples from cell to cell through their clocks, starts settling
* with rst and not two o0 edges later (closed on s2z, the forced state was not settled after 10
* tank periods of rst at ss). A runt on out while rst is high is harmless: the TSPC cells are
* forced then, and A0 and O0 are cleared by gb.
xpgr gb0 rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpg1 gb1 s2z gb0 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpg2 gb o0 gb1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xng2 gb x gb2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xng1 gb2 s2z vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xngr gb rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* token, clocked by out (the first TSPC cell's clock, which launched it): a0z = NOT modin through
* a clocked inverter open while out is high, so it holds modin's value from out's falling edge
* (modin moves a whole token delay later) and has two tank periods less that delay to settle.
* Clocking it from o0 instead lost the 0.6 tank period by which out lags o0 at ss.
* While the gate is shut (gb low, out low) a0z is pulled high: no token survives a restart.
xpcb outb out vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xncb outb out vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xwcb outb vss cparasitic c=1f
xpa1 a0k modin vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xpa2 a0z outb a0k vdd sg13_lv_pmos w=3u l=0.13u ng=2
xna2 a0z out a0m vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xna1 a0m modin vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xpac a0z gb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* keeper on a0z (floats while out is low)
xiak a0 a0z vdd vss div_cml23_inv
xpak a0z a0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xnak a0z a0 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xwa0 a0z vss cparasitic c=1f
* O0 <= A0 at out's rising edge: two clocked inverters (master open while out is low, slave
* while out is high); the slave's output is pulled high (O0 = 0) while the gate is shut.
xpm1 mk1 a0z vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpm2 mb out mk1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnm2 mb outb mk2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnm1 mk2 a0z vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xwmb mb vss cparasitic c=1f
xps1 sk1 mb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xps2 sb outb sk1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
xns2 sb out sk2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xns1 sk2 mb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpsc sb gb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* keeper: sb floats while out is low; a weak inverter from modout holds it against charge sharing
xpsk sb modout vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xnsk sb modout vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xwsb sb vss cparasitic c=1f
* modout (fb) = NOT sb = O0: drives the PFD flop's clock pin, the logic's clock buffer and the
* wire between the blocks (about 30 fF in all)
xpb2 modout sb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xnb2 modout sb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xwfb modout vss cparasitic c=5f
.ends div_cml23
