* div_cml23: first cell of the 16..31 modular divider, a CML 2/3 cell clocked by the oscillator tank.
*
* Tank rising edges: Q1 <= NOR(Q1, Q2), Q2 <= Q1 & modin & p. The masters are plain CML latches;
* the logic is a forcing pair on each master's true output, outside the three-high clock stack.
* out (the next cell's clock) and o0 come from the Q1 master (D1), half a tank period ahead of Q1.
* modout (fb) rises on the first rising edge of out after this cell has served its swallow.
*
* Restart: rst (asynchronous, high) shuts the gate (gb low) at once, and the TSPC cells are forced
* to the state that follows a feedback edge. The release is retimed by two flops on o0, and gb then
* rises while D1 is low, so the first feedback edge comes at N T + b (docs/divider.md).

* ---- CML LATCH, TRANSPARENT WHILE CK IS HIGH ---------------------------------------------------
.subckt div_cml23_lat dp dn qp qn ck ckb vb vdd vss wt=40u nt=8
* 1.75 kOhm loads: 250 uA gives 0.44 V single-ended swing. At 1.6 kOhm the best-case rppd at ss,
* 125 C left too little gain: D1 came out of a swallow 0.08 V apart and the Q1 loop hung.
xr1 qp vdd vss rppd w=1u l=6.5u b=0
xr2 qn vdd vss rppd w=1u l=6.5u b=0
* input pair wide (low overdrive) so 0.2 V steers most of the tail at the body-raised Vth
xd1 qn dp s1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xd2 qp dn s1 vss sg13_lv_nmos w=4u l=0.13u ng=2
* cross pair: gm well above 1/R at 125 uA a side and 125 C (2 um did not regenerate at 4.5 GHz,
* 3 um left Q1 at +-0.12 V at ss)
xc1 qn qp s2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xc2 qp qn s2 vss sg13_lv_nmos w=4u l=0.13u ng=2
* clock pair: switches with little Vds on the tank's +-0.3 V at ss
xk1 s1 ck t vss sg13_lv_nmos w=6u l=0.13u ng=2
xk2 s2 ckb t vss sg13_lv_nmos w=6u l=0.13u ng=2
* tail: 5 x the ibias diode (250 uA) at wt=40u. Four times the first cut's width, so it stays
* near saturation on the 0.2 V left under the stack at ss, 1.14 V, 125 C.
xt t vb vss vss sg13_lv_nmos w={wt} l=0.5u ng={nt}
xwp qp vss cparasitic c=2f
xwn qn vss cparasitic c=2f
.ends div_cml23_lat

* ---- FORCING PAIR, THE TAIL INTO Y WHILE A IS HIGH, INTO VDD WHILE AB IS HIGH ----------------
.subckt div_cml23_force y a ab vb vdd vss
xa y a s vss sg13_lv_nmos w=4u l=0.13u ng=2
xb vdd ab s vss sg13_lv_nmos w=4u l=0.13u ng=2
* tail: 7.5 x the ibias diode, 375 uA, 1.25 x the Q1 master's, so the forced side wins by I R / 4
* and the hold phase regenerates it (1.5 x cost 0.1 mW more at tt)
xt s vb vss vss sg13_lv_nmos w=60u l=0.5u ng=12
.ends div_cml23_force

* ---- FORCING OF Y UNLESS BOTH D1 AND D2 ARE HIGH (CMOS LEVELS) --------------------------------
* The dump path (two devices in series from vdd) wins when both gates are at vdd; otherwise the
* forcing device, held at vref (vfr, 0.75 vdd), takes the tail. No logic gate on the path.
.subckt div_cml23_force2 y d1 d2 vref vb vdd vss
xf y vref s vss sg13_lv_nmos w=4u l=0.13u ng=2
xd1 vdd d1 m vss sg13_lv_nmos w=10u l=0.13u ng=5
xd2 m d2 s vss sg13_lv_nmos w=10u l=0.13u ng=5
xt s vb vss vss sg13_lv_nmos w=50u l=0.5u ng=10    $ 1.25 x the Q2 master's tail, 310 uA
.ends div_cml23_force2

* ---- TSPC FLOP, Z = NOT D SAMPLED AT THE RISING EDGE OF CK -----------------------------------
.subckt div_cml23_dffp d z ck vdd vss k=1
xp1 n1 d vdd vdd sg13_lv_pmos w={k*1u} l=0.13u ng=1
xp2 x ck n1 vdd sg13_lv_pmos w={k*1u} l=0.13u ng=1
xn1 x d vss vss sg13_lv_nmos w={k*0.5u} l=0.13u ng=1
xp3 y ck vdd vdd sg13_lv_pmos w={k*1u} l=0.13u ng=1
xn2 y x n2 vss sg13_lv_nmos w={k*1u} l=0.13u ng=1
xn3 n2 ck vss vss sg13_lv_nmos w={k*1u} l=0.13u ng=1
xp4 z y vdd vdd sg13_lv_pmos w={k*1.5u} l=0.13u ng=1
xn4 z ck n3 vss sg13_lv_nmos w={k*1u} l=0.13u ng=1
xn5 n3 y vss vss sg13_lv_nmos w={k*1u} l=0.13u ng=1
xwx x vss cparasitic c=0.5f
xwy y vss cparasitic c=0.5f
xwz z vss cparasitic c=1f
.ends div_cml23_dffp

* ---- SMALL INVERTER ---------------------------------------------------------------------------
.subckt div_cml23_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends div_cml23_inv

* ---- THE CELL --------------------------------------------------------------------------------
.subckt div_cml23 inp inn modin modout p out rst ibias vdd vss
* BIAS
* ibias (50 uA at tt, 44 at ss) sinks into its own diode, which every tail mirrors. Diode and
* tails are four times the first cut's width for a lower Vdsat at the same density.
xmb ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4
* vcb: a clock device replica at its crossing density (25 uA in 1.2 um) over 0.3 V (12 kOhm)
xmp0 pd ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2    $ half the diode: 25 uA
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

* TANK COUPLING
* 300 fF against about 40 fF of clock gates and wiring keeps 88 % of the swing
* (+-0.26 V at ss from the tank's +-0.3 V); 21 kOhm to vcb puts the high-pass corner near 25 MHz
xcp inp ckp cap_cmim w=14u l=14u
xcn inn ckn cap_cmim w=14u l=14u
xrbp ckp vcb vss rppd w=0.5u l=40u b=0
xrbn ckn vcb vss rppd w=0.5u l=40u b=0
xwip inp vss cparasitic c=4f
xwin inn vss cparasitic c=4f
xwcp ckp vss cparasitic c=6f
xwcn ckn vss cparasitic c=6f

* CML CORE
* Q1 flop: master transparent while ckn is high, slave while ckp is high (tank rising edge);
* the master samples NOT Q1 and is forced to 0 while Q2 is high: D1 = NOR(Q1, Q2)
* The Q1 master and the Q2 slave run 1.2 I (wt=48u). At ss with 44 uA of ibias, 1.0 I left D1
* at +-0.26 V and out high for 0.7 tank period at 5.5 GHz. Q2's swing sets how fully xf1 dumps
* into vdd: at 1.0 I its xa leaked into m1p and skewed D1.
xm1 q1n q1p m1p m1n ckn ckp ibias vdd vss div_cml23_lat wt=48u nt=8
xf1 m1p q2p q2n ibias vdd vss div_cml23_force
xs1 m1p m1n q1p q1n ckp ckn ibias vdd vss div_cml23_lat
* Q2 flop: the master samples Q1 and is forced to 0 unless modin and p: D2 = Q1 & modin & p
xm2 q1p q1n m2p m2n ckn ckp ibias vdd vss div_cml23_lat
xf2 m2p modin p vfr ibias vdd vss div_cml23_force2
xs2 m2p m2n q2p q2n ckp ckn ibias vdd vss div_cml23_lat wt=48u nt=8

xwmi modin vss cparasitic c=2f

* CML TO CMOS
* From the Q1 master (m1p = D1 = the next Q1, half a tank period ahead of Q1, and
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
* ungated copy for the rst flops: u1 = NOT D1, o0 = D1
xpu1 u1 yb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnu1 u1 yb vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ 1 um: o0 swings fully at ss on yb's smaller swing
xpo o0 u1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xno o0 u1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xwo o0 vss cparasitic c=2f

* RESTART
* rst retimed on o0: s1z = NOT rst, s2z = rst, two o0 rising edges late. Both flops take o0's
* rising edge: with the first on the falling edge, b at tt fell under 0.6 ns.
xs1f rst s1z o0 vdd vss div_cml23_dffp
xs2f s1z s2z o0 vdd vss div_cml23_dffp k=2          $ s2z must fall early in yb's low phase at ss
* Gate: gb is pulled up while s2z and yb are both low, so it rises only while D1 is low, when n1
* is high and out low whatever gb. The pull-up is timed by yb itself because o0 lags yb by up to
* a tank period at ss, and a gate clocked from o0 opened across yb's high phase.
* rst pulls gb low at once, so the forced state of the TSPC cells, which ripples from cell to
* cell through their clocks, settles while rst is high. Until s2z rises the pull-up fights xngr
* in yb's low phases. xngr outweighs the two series PMOS, and a runt on out is harmless while the
* TSPC cells are forced.
xpg1 gb1 s2z vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5  $ gb rises within one low phase of yb at ss
xpg2 gb yb gb1 vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ 6 um loaded yb and left out high 0.72 period at ss
xngr gb rst vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* keeper on gb (floats while yb is high): kb = NAND(gb, NOT rst), so rst breaks the loop and
* the operating point with rst high has one solution
xirb rstb rst vdd vss div_cml23_inv
xpk1 kb gb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpk2 kb rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnk1 kb gb nk vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnk2 nk rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* feedback pair weak (0.3u/0.5u) so that xngr and the 10u/4u pull-up stack overturn gb at once;
* it only holds gb against leakage while yb is high
xpkf gb kb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xnkf gb kb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xwgb gb vss cparasitic c=1f

* TOKEN AND MODOUT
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
