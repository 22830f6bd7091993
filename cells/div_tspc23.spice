* div_tspc23: TSPC 2/3 cell of the modular divider, three in a chain after div_cml23.
*
* Four true-single-phase flops; each first stage is the cell's logic as one inverting gate, so
* every flop output z is the stated function of its inputs at the clock edge:
*   z1 = Q1b <= NAND(Q1b, Q2b)                 (Q1 <= NOR(Q1, Q2): /2, /3 after a request)
*   z2 = Q2b <= NAND3(Q1, modin, p)            (request read where Q1 is high)
*   z3 = Ab  <= AOI22(Q1, modin, A, Q1b)       (A: the token is in this cell, set with the
*                                               request, kept while Q1 is low)
*   z4 = NOT P <= NAND3(Q1b, Q2b, A)           (P = the next Q1 & A)
*   modout = O <= P through a clocked inverter open while clk is low (O: one clock period wide,
*                                               from the falling edge after the swallow)
* out = Q1 (the next cell's clock); modout = O is read by the previous cell at its own
* Q1-high edge, a whole output period after it changes, so the token path is not critical.
*
* rst (asynchronous, high) forces the state that follows a feedback edge for every modulus
* 24..31. During rst div_cml23 holds the first cell's clock low, so cell 1 and 3 clocks are low
* and cell 2's is high; the forcing is written in those terms:
*   Q1 = NOT clk, Q2 = 0, A = 0, O = modin AND NOT clk.
* (O through z4 = NOT modin with clk low; modout pulled low and z4 = 1, P = 0, with clk high.)
* Each forced value depends on the clock level alone, not on the edges the flop saw while rst was
* rising: the chain's clocks stop one cell after the other, and a flop clocked in the middle of
* that must still end in the forced state.
* The first stage is cut and its node x pulled to the forced value; with clk high the flop's own
* second and third stages then deliver it, with clk low extra devices on z do.
*
* Power at tt, 4.5 GHz, N = 30 (benches/divider.py --cells-power): 0.67, 0.31, 0.11 mW for the
* first, second and third cell; the first is over its 0.5 mW budget (sized for 2.75 GHz at ss).

.subckt div_tspc23 clk modin modout p out rst vdd vss
xrsi rstb rst vdd vss div_tspc23_inv

* F1: z1 = NAND(z1, z2) at the rising edge; rst: z1 = clk
xf1p1 f1n1 z1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xf1p2 f1n1 z2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xf1p3 f1x clk f1n1 vdd sg13_lv_pmos w=3u l=0.13u ng=2
xf1n1 f1x z1 f1m1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xf1n2 f1m1 z2 f1m2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xf1n3 f1m2 rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* forcing: x high while rst (z1 = 1 with clk high); z1 low while rst and clk low, through the
* extra foot device in div_tspc23_s23p (y is precharged high then)
xf1pr f1x rstb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xf1s f1x f1y z1 clk rst vdd vss div_tspc23_s23p

* F2: z2 = NAND3(q1, modin, p); rst: z2 = 1
xf2p1 f2n1 q1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xf2p2 f2n1 modin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xf2p3 f2n1 p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xf2p4 f2x clk f2n1 vdd sg13_lv_pmos w=3u l=0.13u ng=2
xf2n1 f2x q1 f2m1 vss sg13_lv_nmos w=3u l=0.13u ng=2
xf2n2 f2m1 modin f2m2 vss sg13_lv_nmos w=3u l=0.13u ng=2
xf2n3 f2m2 p f2m3 vss sg13_lv_nmos w=3u l=0.13u ng=2
xf2n4 f2m3 rstb vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xf2pr f2x rstb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xf2s f2x f2y z2 clk rst vdd vss div_tspc23_s23
xf2pz z2 rstb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* F3: z3 = AOI22(q1, modin, a, z1); rst: z3 = 1 (A = 0)
xf3p1 f3n1 q1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xf3p2 f3n1 modin vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xf3p3 f3n2 a f3n1 vdd sg13_lv_pmos w=6u l=0.13u ng=4
xf3p4 f3n2 z1 f3n1 vdd sg13_lv_pmos w=6u l=0.13u ng=4
xf3p5 f3x clk f3n2 vdd sg13_lv_pmos w=6u l=0.13u ng=4
xf3n1 f3x q1 f3m1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xf3n2 f3m1 modin f3m3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xf3n3 f3x a f3m2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xf3n4 f3m2 z1 f3m3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xf3n5 f3m3 rstb vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xf3pr f3x rstb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xf3s f3x f3y z3 clk rst vdd vss div_tspc23_s23
xf3pz z3 rstb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* F4: O = Q1 & A, changing on falling edges. A positive-edge flop takes NOT P = NAND3(z1, z2, a),
* P = NOT Q1 & NOT Q2 & A being the next Q1 & A, from the state before the rising edge (stable
* through the low phase; parallel PMOS, no inverters before it); a clocked inverter open while
* clk is low, sized to drive the previous cell, passes P to modout from the falling edge. The
* clock's high phase (one tank period in the first cell) is not on the path.
* rst: modout = modin with clk low (through z4 = NOT modin), 0 with clk high.
xf4p1 f4n1 z1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xf4p2 f4n1 z2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xf4p3 f4n1 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xf4p4 f4x clk f4n1 vdd sg13_lv_pmos w=3u l=0.13u ng=2
xf4n1 f4x z1 f4m1 vss sg13_lv_nmos w=3u l=0.13u ng=2
xf4n2 f4m1 z2 f4m2 vss sg13_lv_nmos w=3u l=0.13u ng=2
xf4n3 f4m2 a vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* forcing of x while rst: with clk high the flop's stages 2 and 3 then give z4 = 1 (P = 0) once A is
* forced to 0. Without it z4 kept the value of the last rising edge during rst, which could come
* while A was still being forced (the chain's clocks settle one cell after the other): the stale
* P then left as a token at the first falling edge after release (an early fb at 5.42 GHz, ss)
xf4pr f4x rstb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xf4s f4x f4y z4 clk rst vdd vss div_tspc23_s23
* forcing of z4 while rst and clk low: z4 = NOT modin
xf4pr1 f4r1 rstb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xf4pr2 f4r2 clk f4r1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xf4pr3 z4 modin f4r2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xf4nr1 z4 modin f4r3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xf4nr2 f4r3 clkb f4r4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xf4nr3 f4r4 rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* latch, open while clk is low: modout = NOT z4 = P (drives the previous cell: about 20 fF)
xclkb clkb clk vdd vss div_tspc23_inv
xf4p5 f4k1 z4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xf4p6 modout clk f4k1 vdd sg13_lv_pmos w=6u l=0.13u ng=4
xf4n5 modout clkb f4k2 vss sg13_lv_nmos w=3u l=0.13u ng=2
xf4n6 f4k2 z4 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* forcing of modout while rst and clk high: 0
xf4nz1 modout rst f4k3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xf4nz2 f4k3 clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* keeper: modout floats while clk is high; a weak loop holds it against charge sharing with the
* latch's inner nodes, whose gate (z4) moves after the rising edge
xmob mob modout vdd vss div_tspc23_inv
xpok modout mob vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xnok modout mob vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xwclkb clkb vss cparasitic c=1f

* keepers: z1, z2 and z3 hold their value through the low phase, when stage 3 floats and the
* gates they drive couple charge into them (z2 drifted from 0.13 V to 0.45 V in one low phase
* at ss and cost a period); each is a weak inverter back from its true copy
xq2 q2 z2 vdd vss div_tspc23_inv
xk1p z1 q1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xk1n z1 q1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xk2p z2 q2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xk2n z2 q2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xk3p z3 a vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xk3n z3 a vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* outputs and the true polarities the logic needs
xq1 q1 z1 vdd vss div_tspc23_drvq
xa a z3 vdd vss div_tspc23_drvq
xbuf out q1 vdd vss div_tspc23_buf
xwq1 q1 vss cparasitic c=2f
xwa a vss cparasitic c=1f
xwmo modout vss cparasitic c=4f
xwout out vss cparasitic c=4f
.ends div_tspc23

* ---- helper: stages 2 and 3 of a positive-edge TSPC flop: z = x at the rising edge -----------
.subckt div_tspc23_s23 x y z clk rst vdd vss
xp1 y clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn1 y x n1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xn2 n1 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp2 z y vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xn3 z clk n2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xn4 n2 y vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xwx x vss cparasitic c=0.5f
xwy y vss cparasitic c=0.5f
xwz z vss cparasitic c=1f
.ends div_tspc23_s23

* ---- helper: the same, with the stage-3 foot node brought out for a parallel forcing device ----
.subckt div_tspc23_s23p x y z clk rst vdd vss
xp1 y clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn1 y x n1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xn2 n1 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp2 z y vdd vdd sg13_lv_pmos w=5u l=0.13u ng=3
xn3 z clk n2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xn3r z rst n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xn4 n2 y vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xwx x vss cparasitic c=0.5f
xwy y vss cparasitic c=0.5f
xwz z vss cparasitic c=1f
.ends div_tspc23_s23p

.subckt div_tspc23_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends div_tspc23_inv

.subckt div_tspc23_drvq y a vdd vss
* q1 and a: about 10 to 15 fF of logic gates each (q1 also the out buffer)
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=3
xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends div_tspc23_drvq

.subckt div_tspc23_drv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends div_tspc23_drv

* out = q1 through two inverters sized for the next cell's clock (about 55 fF of clock gates)
.subckt div_tspc23_buf y a vdd vss
xp1 m a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xn1 m a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xp2 y m vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
xn2 y m vss vss sg13_lv_nmos w=6u l=0.13u ng=3
.ends div_tspc23_buf
