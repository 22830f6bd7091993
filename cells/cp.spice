* cp: cascoded current-steering charge pump with a replica amplifier and a UP = DN servo.
*
* UP: PMOS source + cascode, steered by a PMOS pair into vctrl (up = 1) or into vdum.
* DN: NMOS source + cascode, steered by an NMOS pair into vctrl (dn = 1) or into vdum.
* vdum is driven by a unity-gain follower of vctrl, so the sources' nodes sit at the same voltage
* whichever way they steer (no charge sharing at a switch edge).
* Replica branch: the same devices as the output (15 units against cp_nout), switches held on;
* an amplifier holds its middle node X at vctrl by moving the NMOS sources' gate vbns, so that
* DN = UP at the present vctrl (UP is mirrored from ib_cp). Both amplifiers have complementary
* input pairs: vctrl spans 0.3 to 0.9 V on a 1.14 to 1.26 V supply.
* Currents: ibias (ib_cp, 20 uA) into a diode of 8 units (2.5 uA a unit); reference (replica)
* branch 15 units = 37.5 uA; output mirror cp_nout units. First cut 60 units (1:4, 150 uA);
* rescaled from the measured Kvco (372 MHz/V, code 35 at 0.65 V, tt) to 74 units (1:4.93,
* 188 uA at tt), which puts the crossover at 3.0 MHz with the filter and its vctrl load.
*   >>> Icp is set by cp_nout below (output units of 2.5 uA against the reference's 15). <<<
* preset = 1 ties vctrl and C1's top plate to vmid through transmission gates and stiffens vmid
* (below); en = 0 steers both currents to vdum.
* Ports: up upb dn dnb (from the pfd), vctrl, c1 (the loop filter's C1 top plate, for the preset
* only), vmid (0.65 V from the bias cell), preset, en, ibias (current in, about 0.47 V at tt),
* vdd, vss.

.subckt cp up upb dn dnb vctrl c1 vmid preset en ibias vdd vss
* output mirror ratio: cp_nout units of 2.5 uA against the reference branch's 15 (Icp = 2.5 uA * cp_nout);
* every device of the output branch (sources, cascodes, switches) takes m = cp_nout
.param cp_nout = 74

* ---- bias: ib_cp into its own diode; cascode gates one resistor drop (~0.15 V) beyond the diodes
* Resistor-biased cascode mirror: ibias enters the cascode gate line (ibias, ~0.46 V), drops
* 20 uA * 7.5 kOhm = 0.15 V in R_n to the source gate line vbn, then flows through an input cascode
* and the diode, so the diode sees the same drain voltage as every source under its cascode.
xrn ibias vbn vss rppd w=1u l=28u b=0
xmncin vbn ibias nb1 vss sg13_lv_nmos w=2u l=0.5u m=8
* diode: 8 units of 2u/1u, 2.5 uA a unit (weak-moderate inversion, Vgs ~0.31 V)
xmnb nb1 vbn vss vss sg13_lv_nmos w=2u l=1u m=8
* PMOS reference: 10 uA (4 NMOS units, cascoded) drawn through the same resistor-biased cascode
* mirror upside down: PMOS diode (4 units of 6u/1u, 2.5 uA a unit) and input cascode, then R_p
* (10 uA * 14.6 kOhm = 0.15 V) to the PMOS cascode gate line vbpc. vbpb is the gate of every UP
* source: UP = 2.5 uA a unit, set by ib_cp.
xmnbc vbpc ibias nbp vss sg13_lv_nmos w=2u l=0.5u m=4
xmnbp nbp vbn vss vss sg13_lv_nmos w=2u l=1u m=4
xrp vbpb vbpc vss rppd w=1u l=56u b=0
xmpcin vbpb vbpc pb1 vdd sg13_lv_pmos w=6u l=0.5u m=4
xmpb pb1 vbpb vdd vdd sg13_lv_pmos w=6u l=1u m=4

* ---- replica (reference) branch: 15 units, switches held on, X held at vctrl by the servo
xmpr1 pr1 vbpb vdd vdd sg13_lv_pmos w=6u l=1u m=15
xmpr2 pr2 vbpc pr1 vdd sg13_lv_pmos w=6u l=0.5u m=15
xmpr3 x vss pr2 pr2 sg13_lv_pmos w=0.2u l=0.13u m=15
xmnr3 x vdd nr2 vss sg13_lv_nmos w=0.15u l=0.13u m=15
xmnr2 nr2 ibias nr1 vss sg13_lv_nmos w=2u l=0.5u m=15
xmnr1 nr1 vbns vss vss sg13_lv_nmos w=2u l=1u m=15
* servo: X above vctrl raises vbns (the DN sources' gate, a third of the PMOS gates' capacitance)
* and DN; the Miller capacitor X-vbns (0.94 pF) with a quarter-current amplifier gives 63 degrees
* at 12 MHz (tt; 57 at ff), well under f_ref, so the switch edges are averaged, not chased
xservo x vctrl vbns vbn vbpb vdd vss cp_ota nt=1
xcc vbns x cap_cmim w=25u l=25u
xwx x vss cparasitic c=5f

* ---- output branch: cp_nout units of the same devices (188 uA for 74)
* sources 6u/1u (PMOS) and 2u/1u (NMOS): weak-moderate inversion, ~0.15 V each under its cascode,
* so three devices fit in 0.3 V at either end of the vctrl window; long for flicker noise
* switches: NMOS 0.15u a unit (narrowest), PMOS 0.2u a unit; the PMOS pair's well is its own
* source node psw, which keeps the p+ drain on vctrl within 0.1 to 0.3 V of its well at 125 C
xmp1 p1 vbpb vdd vdd sg13_lv_pmos w=6u l=1u m={cp_nout}
xmp2 psw vbpc p1 vdd sg13_lv_pmos w=6u l=0.5u m={cp_nout}
xmpo vctrl gp_out psw psw sg13_lv_pmos w=0.2u l=0.13u m={cp_nout}
xmpd vdum gp_dum psw psw sg13_lv_pmos w=0.2u l=0.13u m={cp_nout}
xmno vctrl gn_out nsw vss sg13_lv_nmos w=0.15u l=0.13u m={cp_nout}
xmnd vdum gn_dum nsw vss sg13_lv_nmos w=0.15u l=0.13u m={cp_nout}
xmn2 nsw ibias n1 vss sg13_lv_nmos w=2u l=0.5u m={cp_nout}
xmn1 n1 vbns vss vss sg13_lv_nmos w=2u l=1u m={cp_nout}
xwp psw vss cparasitic c=5f
xwn nsw vss cparasitic c=5f

* ---- switch drives (cp_drive below), gated by en
xenb enb en vdd vss sg13g2_inv_1
xdrv up upb dn dnb en enb gp_out gp_dum gn_out gn_dum vdd vss cp_drive
xw1 gp_out vss cparasitic c=2f
xw2 gp_dum vss cparasitic c=2f
xw3 gn_out vss cparasitic c=2f
xw4 gn_dum vss cparasitic c=2f

* ---- dummy node: unity-gain follower of vctrl
* While one switch pair alone steers to vctrl, the other's whole current (Icp) flows through vdum.
* With 0.3 pF and a 10 uA follower vdum sagged by about 75 mV in a 120 ps pulse, and the source
* node's charge given back at the next edge took 30 % of the charge of a 400 ps phase error (ff).
* 1.9 pF and a 40 uA follower hold the sag near 10 mV and 13 %.
xfol vctrl vdum vdum vbn vbpb vdd vss cp_ota nt=16
xcd vdum vss cap_cmim w=36u l=36u
xwd vdum vss cparasitic c=5f

* ---- preset: vctrl and C1's top plate (port c1) to vmid, vmid stiffened, in about 0.1 us
* Cold, vctrl and C1 start at 0 V; the search wants both within 5 mV of vmid 150 ns after preset
* rises, i.e. a time constant near 25 ns on 30 pF: about 0.8 kOhm in all, where vmid alone (bias
* cell, 4 kOhm) and the filter's R (8.6 kOhm) gave 0.5 us. Measured (pump bench preset_ns, from
* 0 V to within 5 mV of the final vmid): 91 ns tt, 120 ns ss, 69 ns ff.
* inv_2: drives the switches' 180 um of PMOS gate (and the divider's head) in well under 1 ns
xpsb presetb preset vdd vss sg13g2_inv_2
* stiff divider, on only while preset = 1 (no static power in lock): rppd of the bias cell's lengths
* (28.3 um over 34 um, ratio 0.546) at 8 um width, 0.5 kOhm Thevenin, its midpoint on the vmid net.
* Head PMOS and foot NMOS sized so that the two ratios agree with the switches in: vmid during
* preset 0.6503 V against 0.6503 V from the bias cell alone (tt); about 0.55 mA while preset = 1.
xshp st presetb vdd vdd sg13_lv_pmos w=44u l=0.13u ng=11
xsrt st vmid vss rppd w=8u l=28.3u b=0
xsrb vmid sb vss rppd w=8u l=34u b=0
xshn sb preset vss vss sg13_lv_nmos w=16u l=0.13u ng=4
* T switch: vctrl and c1 each to the middle node m through its own transmission gate, m to vmid
* through a third. A follower of vctrl holds m at vctrl when preset = 0 (m and C1 then sit within
* the ripple and the follower's offset of each other), so the gates on c1 and vctrl see no drain to
* source voltage in lock and their PMOS wells (on m) no junction bias: leakage into vctrl and c1
* together 0.53 nA tt, 0.53 ss, 0.64 ff at 125 C (with the rest of the pump; limit 1 nA), where one
* gate from c1 to vmid with its well at vdd leaked 3.8 nA (tt). The follower is the pump's own
* dummy-node amplifier at a quarter current, not vdum: vdum sags by the whole of Icp while UP
* alone is on, which would forward-bias C1's switch junctions into it.
* c1 gate: NMOS-heavy (40u/20u): near 0.62 V at ss an NMOS has more conductance per um than a PMOS,
* and the PMOS's gate overlap leaks most at 125 C (about 4.5 pA a um, ff)
xc1n c1 preset m vss sg13_lv_nmos w=40u l=0.13u ng=4
xc1p c1 presetb m m sg13_lv_pmos w=20u l=0.13u ng=8
* vctrl gate: small; vctrl (1.5 pF) follows C1 through R in about 13 ns anyway
xv1n vctrl preset m vss sg13_lv_nmos w=1u l=0.13u
xv1p vctrl presetb m m sg13_lv_pmos w=2u l=0.13u
* m to vmid: carries C1's whole charge; its leakage goes into m, which the follower holds
xmn m preset vmid vss sg13_lv_nmos w=40u l=0.13u ng=4
xmp m presetb vmid m sg13_lv_pmos w=80u l=0.13u ng=8
xfm vctrl m m vbn vbpb vdd vss cp_ota nt=1
xwv vctrl vss cparasitic c=10f
xwm m vss cparasitic c=5f
.ends cp

* Transconductance amplifier with complementary input pairs (vcm 0.3 to 0.9 V): each pair's two
* drain currents are folded by simple mirrors so that out sources I(n1) + I(p2) and sinks
* I(p1) + I(n2); out rises when inp > inn. nt units of 2.5 uA a pair (10 uA for nt = 4).
.subckt cp_ota inp inn out vbn vbpb vdd vss nt=4
xmn1 a inp tn vss sg13_lv_nmos w=4u l=0.5u
xmn2 a2 inn tn vss sg13_lv_nmos w=4u l=0.5u
xmnt tn vbn vss vss sg13_lv_nmos w=2u l=1u m={nt}
xmp1 c inp tp vdd sg13_lv_pmos w=8u l=0.5u
xmp2 b2 inn tp vdd sg13_lv_pmos w=8u l=0.5u
xmpt tp vbpb vdd vdd sg13_lv_pmos w=6u l=1u m={nt}
* PMOS side: a carries I(n1) + I(p2), a2 carries I(n2)
xmpa a a vdd vdd sg13_lv_pmos w=4u l=0.5u
xmpa2 a2 a2 vdd vdd sg13_lv_pmos w=4u l=0.5u
xmp6 c a2 vdd vdd sg13_lv_pmos w=4u l=0.5u
* NMOS side: c carries I(p1) + I(n2), b2 carries I(p2)
xmnb2 b2 b2 vss vss sg13_lv_nmos w=2u l=0.5u
xmn9 a b2 vss vss sg13_lv_nmos w=2u l=0.5u
xmnc c c vss vss sg13_lv_nmos w=2u l=0.5u
* output: mirrors of a (source) and c (sink)
xmp5 out a vdd vdd sg13_lv_pmos w=4u l=0.5u
xmn8 out c vss vss sg13_lv_nmos w=2u l=0.5u
.ends cp_ota

* Switch drives: one NAND2 or NOR2 of kit devices a gate, from the complementary inputs and en.
* The pairs are made-before-broken: the gate that turns a switch on moves fast, the one that
* turns its partner off slowly (a PMOS pair crosses low, an NMOS pair high), so the sources' nodes
* stay put at each edge. The UP output switch's pull-up (0.3u) is the weakest: it lets UP turn off
* as late as DN does, which takes the net charge at zero phase error from -4.6 fC (kit NAND2/NOR2,
* 25 ps of Icp at tt; 45 ps at ss) to within 2 fC at every corner. Each input sees 2.3 to 2.5 um
* of gate, so the pfd's four outputs are loaded alike.
.subckt cp_drive up upb dn dnb en enb gp_out gp_dum gn_out gn_dum vdd vss
* UP output switch gate: on (falls) through 2u series NMOS, off (rises) through 0.3u PMOS
xgpo gp_out up en vdd vss cp_nand wpa=0.3u wpb=0.5u wn=2u
* UP dummy gate: on (falls) through 1.5u NMOS, off (rises) through 0.8u series PMOS
xgpd gp_dum upb enb vdd vss cp_nor wp=0.8u wna=1.5u wnb=0.5u
* DN output switch gate: on (rises) through 2u series PMOS, off (falls) through 0.3u NMOS
xgno gn_out dnb enb vdd vss cp_nor wp=2u wna=0.3u wnb=0.3u
* DN dummy gate: on (rises) through 2u PMOS, off (falls) through 0.5u series NMOS
xgnd gn_dum dn en vdd vss cp_nand wpa=2u wpb=0.5u wn=0.5u
.ends cp_drive

* NAND2 and NOR2 of kit devices with chosen strengths; input a switches, b is static (en, enb) and
* sits away from the output in the series stack.
.subckt cp_nand y a b vdd vss wpa=1u wpb=1u wn=1u
xpa y a vdd vdd sg13_lv_pmos w={wpa} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wpb} l=0.13u
xna y a m vss sg13_lv_nmos w={wn} l=0.13u
xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends cp_nand

.subckt cp_nor y a b vdd vss wp=1u wna=1u wnb=1u
xpb m b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpa y a m vdd sg13_lv_pmos w={wp} l=0.13u
xna y a vss vss sg13_lv_nmos w={wna} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wnb} l=0.13u
.ends cp_nor
