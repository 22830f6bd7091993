* outbuf: the oscillator's output buffer, from the tank to rail-to-rail clkp/clkn at 4.5 GHz.
*
* CML stage: the tank (DC about vdd, 0.3 to 0.6 V peak a side) is AC coupled (cap_cmim) onto an
* NMOS pair biased at vb = 0.6 vdd, so the pair works below the tank's DC and the tank sees only
* a coupling cap in series with the pair's gate (32 fF a side at 4.5 GHz, tt). Tail 20 x ibias.
* Its outputs, about 0.7 V peak to peak at ss, drive one chain of inverters a side:
*   1  AC coupled, self-biased (rppd from output to input), 4u/6u, loaded lightly (fan-out 0.6):
*      at ss an inverter turns a 0.6 V sine into a near-rail wave only when its load is small;
*   2  DC coupled, 2u/4u;
*   3  AC coupled, self-biased, 6u/9u (fan-out 2.5 for stage 2, which is driven rail to rail);
*   4  AC coupled, self-biased, 10u/15u (fan-out 1.7);
*   5  DC coupled drivers, 16u/24u (fan-out 1.6), for the 50 fF pins, the two sides cross-coupled.
* A self-biased stage sits at the mean of its own output: a wave that comes in with a duty error
* crosses the trip point off the middle of its edges, which shrinks the error (by about 1 - 4 t_edge/T
* a stage), so stages 3 and 4 take out most of what the earlier stages' mismatch adds. The
* cross-coupled inverters at the pins (a quarter of the drivers' strength) pull each edge of clkp
* to the opposite edge of clkn, which removes the error common to both sides.
* Each self-bias loop is 2.5 kOhm rppd and a 0.5u transmission gate. The outputs reach their
* settled duty about 5.5 ns after the tank starts at tt, 10.5 ns at ss and 14.5 ns at ss_cold.
* The feedback's DC balance depends on the ratio of the rppd to the gate's nonlinear resistance:
* resize both together, or the duty moves by a percent or more.
* Keep the gates at 0.5u. At ss, 1.14 V, -40 C the inverters carry about 5 uA/um at their trip
* point, and with 1u gates stages 2 to 4 settled at 0.6 V peak to peak and never reached the rails.
* Wp/Wn = 1.5 in the self-biased stages: trip point within 8 mV of vdd/2 at tt, ss and ff.
* Only L = 0.13 um is fast enough at ss.
* en = 0: the tail mirror's gate is grounded, the vb divider opens, each self-biased stage's
* feedback opens (transmission gate) and its input is pulled to a rail (stage 4: p side up, n side
* down), so clkp rests high and clkn low, the cross-coupled pair agrees, and no current flows
* (8 nA at tt, 46 nA at ss). The ibias diode still sinks ib_buf while the bias cell is on.
* clkp follows inp.
.subckt outbuf inp inn clkp clkn en ibias vdd vss
* ---- enable inverter
xmie enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmne enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
* ---- CML stage
* input coupling: 150 fF against the pair's ~28 fF (with Miller) passes 85 % of the tank's swing;
* the bottom plate (MINUS) sits on the tank, which can take its parasitic
xcip gp inp cap_cmim w=10u l=10u
xcin gn inn cap_cmim w=10u l=10u
* gate bias: 5 kOhm to vb: high-pass corner about 180 MHz, settling time constant about 0.9 ns
xrgp gp vb vss rppd w=0.5u l=9.5u b=0
xrgn gn vb vss rppd w=0.5u l=9.5u b=0
* vb = 0.6 vdd from a 10 kOhm rppd divider (120 uA), opened at the top when off. 2.4 kOhm
* Thevenin against the ~0.5 pF on vb (its cap and both gate nodes): it settles in about 1.2 ns.
xmvb vbt enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xrvt vbt vb vss rppd w=0.5u l=7.6u b=0
xrvb vb vss vss rppd w=0.5u l=11.5u b=0
xcvb vb vss cap_cmim w=10u l=10u
* pair: 16 um steers the 1 mA tail with the ~0.35 V (a side) left after the coupling
xm1 ca gp tail vss sg13_lv_nmos w=16u l=0.13u ng=8
xm2 cb gn tail vss sg13_lv_nmos w=16u l=0.13u ng=8
* loads: 1.3 kOhm rppd; with the 1 mA tail the outputs swing about 0.3 to 1.0 V at ss
xrla vdd ca vss rppd w=2u l=9.8u b=0
xrlb vdd cb vss rppd w=2u l=9.8u b=0
* tail: 20 x the 50 uA diode (1 mA at tt); l=0.5u for matching and output resistance.
* The 4u pass gate lets tg recover in about 2 ns from the kick the tail node gives it when the
* pair starts switching (6 ns with 1u). xctg stays: without it the 2f ripple on tg more than
* doubled the clkp/clkn duty difference under mismatch at ss.
xmd ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u
xmpass ibias en tg vss sg13_lv_nmos w=4u l=0.13u
xmoff tg enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmt tail tg vss vss sg13_lv_nmos w=4u l=0.5u m=20
xctg tg vss cap_cmim w=10u l=10u
* ---- stage 1: AC coupled (150 fF against ~25 fF: 85 % passes), self-biased through 2.5 kOhm rppd
* and a 0.5u transmission gate; off, the input is grounded.
xc1p a1p ca cap_cmim w=10u l=10u
xp1p b1p a1p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xn1p b1p a1p vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xf1p b1p f1p vss rppd w=0.5u l=4.75u b=0
xt1pn f1p en a1p vss sg13_lv_nmos w=0.5u l=0.13u
xt1pp f1p enb a1p vdd sg13_lv_pmos w=0.5u l=0.13u
xk1p a1p enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xc1n a1n cb cap_cmim w=10u l=10u
xp1n b1n a1n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xn1n b1n a1n vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xf1n b1n f1n vss rppd w=0.5u l=4.75u b=0
xt1nn f1n en a1n vss sg13_lv_nmos w=0.5u l=0.13u
xt1np f1n enb a1n vdd sg13_lv_pmos w=0.5u l=0.13u
xk1n a1n enb vss vss sg13_lv_nmos w=0.3u l=0.13u
* ---- stage 2: DC coupled, 2u/4u (fan-out 0.6 for stage 1). The wide PMOS holds b2 near 50 % and
* near the rails at ss, where 3u gave 37 to 41 % with the high level at 0.8 V.
xp2p b2p b1p vdd vdd sg13_lv_pmos w=4u l=0.13u
xn2p b2p b1p vss vss sg13_lv_nmos w=2u l=0.13u
xp2n b2n b1n vdd vdd sg13_lv_pmos w=4u l=0.13u
xn2n b2n b1n vss vss sg13_lv_nmos w=2u l=0.13u
* ---- stage 3: AC coupled (100 fF against ~22 fF), self-biased, 6u/9u; off, the input is grounded
xc3p a3p b2p cap_cmim w=8u l=8u
xp3p b3p a3p vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2
xn3p b3p a3p vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xf3p b3p f3p vss rppd w=0.5u l=4.75u b=0
xt3pn f3p en a3p vss sg13_lv_nmos w=0.5u l=0.13u
xt3pp f3p enb a3p vdd sg13_lv_pmos w=0.5u l=0.13u
xk3p a3p enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xc3n a3n b2n cap_cmim w=8u l=8u
xp3n b3n a3n vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2
xn3n b3n a3n vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xf3n b3n f3n vss rppd w=0.5u l=4.75u b=0
xt3nn f3n en a3n vss sg13_lv_nmos w=0.5u l=0.13u
xt3np f3n enb a3n vdd sg13_lv_pmos w=0.5u l=0.13u
xk3n a3n enb vss vss sg13_lv_nmos w=0.3u l=0.13u
* ---- stage 4: AC coupled (200 fF against ~37 fF), self-biased, 10u/15u. Off, a4p is pulled up
* and a4n down, each side carrying the other's pull device as an off dummy (equal loads).
xc4p a4p b3p cap_cmim w=11.5u l=11.5u
xp4p b4p a4p vdd vdd sg13_lv_pmos w=15u l=0.13u ng=4
xn4p b4p a4p vss vss sg13_lv_nmos w=10u l=0.13u ng=4
xf4p b4p f4p vss rppd w=0.5u l=4.75u b=0
xt4pn f4p en a4p vss sg13_lv_nmos w=0.5u l=0.13u
xt4pp f4p enb a4p vdd sg13_lv_pmos w=0.5u l=0.13u
xk4p a4p en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd4p a4p vss vss vss sg13_lv_nmos w=0.3u l=0.13u
xc4n a4n b3n cap_cmim w=11.5u l=11.5u
xp4n b4n a4n vdd vdd sg13_lv_pmos w=15u l=0.13u ng=4
xn4n b4n a4n vss vss sg13_lv_nmos w=10u l=0.13u ng=4
xf4n b4n f4n vss rppd w=0.5u l=4.75u b=0
xt4nn f4n en a4n vss sg13_lv_nmos w=0.5u l=0.13u
xt4np f4n enb a4n vdd sg13_lv_pmos w=0.5u l=0.13u
xk4n a4n enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xd4n a4n vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* ---- stage 5: drivers, 16u/24u for the 50 fF pins; cross-coupled inverters at a quarter of
* their strength. At half strength the pair turned a skew between the sides into a duty
* difference of up to 4 % between clkp and clkn at ss. The 0.5u feedback gates lowered the duty
* at ss by about 1 %, and 24u in place of 23u raises it again (up to 1.6 % at ss, 0.2 % at tt).
xp5p clkp b4p vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
xn5p clkp b4p vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xp5n clkn b4n vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
xn5n clkn b4n vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xxp5a clkn clkp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xxn5a clkn clkp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xxp5b clkp clkn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xxn5b clkp clkn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* ---- estimated wire loads, with the coupling caps' bottom plates (about 3 % of the cap) on the
* driving side
xwip inp vss cparasitic c=3f
xwin inn vss cparasitic c=3f
xwgp gp vss cparasitic c=2f
xwgn gn vss cparasitic c=2f
xwca ca vss cparasitic c=7f
xwcb cb vss cparasitic c=7f
xwa1p a1p vss cparasitic c=2f
xwa1n a1n vss cparasitic c=2f
xwb1p b1p vss cparasitic c=2f
xwb1n b1n vss cparasitic c=2f
xwb2p b2p vss cparasitic c=6f
xwb2n b2n vss cparasitic c=6f
xwa3p a3p vss cparasitic c=2f
xwa3n a3n vss cparasitic c=2f
xwb3p b3p vss cparasitic c=8f
xwb3n b3n vss cparasitic c=8f
xwa4p a4p vss cparasitic c=2f
xwa4n a4n vss cparasitic c=2f
xwb4p b4p vss cparasitic c=4f
xwb4n b4n vss cparasitic c=4f
xwcp clkp vss cparasitic c=5f
xwcn clkn vss cparasitic c=5f
.ends outbuf
