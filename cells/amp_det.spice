.subckt amp_det inp inn clk en ibias amp_high vdd vss
* The threshold follows vb - vr, a ratio of vdd. To move the target keep rtop + rmid + rbot and
* shift length from rbot to rmid: 0.1 um raises the threshold by about 3.4 mV differential peak.
.param rtop=120.8u rmid=25.47u rbot=33.73u

* ---- ENABLE
xmie enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmne enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* ---- BIAS
* ibias (20 uA) passes a switch into the diode, so the bias cell's output idles in standby
xmpass ibias en nd vss sg13_lv_nmos w=2u l=0.13u      $ under 30 mV drop at 20 uA
xmd nd nd vss vss sg13_lv_nmos w=2u l=1u m=5          $ 4 uA a unit
xmdoff nd enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmn1 pd nd vss vss sg13_lv_nmos w=2u l=1u             $ 4 uA into the PMOS diode
xmpd pd pd vdd vdd sg13_lv_pmos w=2u l=4u m=2         $ 2 uA a unit
xmpoff pd en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmbh hs pd vdd vdd sg13_lv_pmos w=2u l=4u             $ held node's bleed, 2 uA; 8 um2 for matching
xmbr rep pd vdd vdd sg13_lv_pmos w=2u l=4u m=2         $ replica's bleed, 4 uA

* ---- REFERENCE DIVIDER
* vb is the followers' gate bias (0.33 vdd), vr the replica's gate (0.19 vdd); 26 uA at tt
xmpv vt enb vdd vdd sg13_lv_pmos w=2u l=0.13u         $ under 1 mV drop
xrtop vt vb vss rppd w=1u l={rtop} b=0
xrmid vb vr vss rppd w=1u l={rmid} b=0
xrbot vr vss vss rppd w=1u l={rbot} b=0
xcvb vb vss cap_cmim w=10u l=10u                      $ holds vb against the gates' 2f feedthrough
xcvr vr vss cap_cmim w=10u l=10u

* ---- INPUT COUPLING
* 30 fF into 19 fF plus the gate, resistor and wire: about 0.56 of each side's swing reaches the
* gate, and the tank sees 16 to 18 fF a side. Bottom plates on the tank.
* Cc and Cd are both cap_cmim, so the passives corner leaves their ratio alone.
xccp gp inp cap_cmim w=4.47u l=4.47u
xccn gn inn cap_cmim w=4.47u l=4.47u
xcdp gp vss cap_cmim w=3.6u l=3.6u
xcdn gn vss cap_cmim w=3.6u l=3.6u
xrgp gp vb vss rhigh w=0.5u l=22u b=0                 $ 60 kOhm: high-pass near 50 MHz
xrgn gn vb vss rhigh w=0.5u l=22u b=0

* ---- FOLLOWERS AND REPLICA
* The PMOS followers pull hs down to the lower of the two gates' valleys, so hs falls as the
* swing grows; vr sits below vb by the target's share of the gate swing. The replica pair runs
* 2.5 times the followers' mean current density, which offsets the rectifier's own deficit and
* its drift with temperature (at 2 the threshold rose 3 % from -40 to 125 C, at 8 it fell 19 %).
* Keep the followers' gate small: it conducts at the valley, and its channel capacitance then
* squeezes the swing by an amount that moves with process and the passives' corner (8u/0.25u
* put ff 5 % above ss and bcs 5 % above wcs).
xfp vss gp hs vdd sg13_lv_pmos w=4u l=0.13u
xfn vss gn hs vdd sg13_lv_pmos w=4u l=0.13u
xfr1 vss vr rep vdd sg13_lv_pmos w=3.2u l=0.13u
xfr2 vss vr rep vdd sg13_lv_pmos w=3.2u l=0.13u

* ---- COMPARATOR
* Continuous time: a clocked latch on hs kicked it by tens of mV against a 13 mV signal.
xb1 bo hs bt vss sg13_lv_nmos w=10u l=2u              $ 20 um2 for offset; its gate holds hs
xb2 bm rep bt vss sg13_lv_nmos w=10u l=2u
xbt bt nd vss vss sg13_lv_nmos w=2u l=1u m=2          $ 8 uA
xbp1 bo bm vdd vdd sg13_lv_pmos w=4u l=1u             $ 8u/2u made the mirror pole 7 ns
xbp2 bm bm vdd vdd sg13_lv_pmos w=4u l=1u
xboff bo en vdd vdd sg13_lv_pmos w=0.5u l=0.13u       $ keeps xc1 off in standby

* ---- OUTPUT STAGE
* xc1 runs the mirror's current density, so co trips where bo = bm; a 2u/0.13u here left
* +-2 mV of offset that moved with the corner
xc1 co bo vdd vdd sg13_lv_pmos w=2u l=1u
xc2 co nd vss vss sg13_lv_nmos w=1u l=1u              $ 2 uA
xcoff co enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv q co vdd vss sg13g2_inv_1

* ---- RETIMING
* The decision is taken on the falling edge of clk, so amp_high is steady half a period either
* side of the logic's rising edge.
xck ck clk en vdd vss sg13g2_and2_1
xckb ckb ck vdd vss sg13g2_inv_1
xff amp_high ckb q en vdd vss sg13g2_dfrbpq_1

* ---- WIRES
xwip inp vss cparasitic c=2f
xwin inn vss cparasitic c=2f
xwgp gp vss cparasitic c=1f
xwgn gn vss cparasitic c=1f
xwhs hs vss cparasitic c=3f
xwrep rep vss cparasitic c=3f
xwvb vb vss cparasitic c=2f
xwvr vr vss cparasitic c=2f
xwnd nd vss cparasitic c=3f
xwpd pd vss cparasitic c=2f
xwbm bm vss cparasitic c=1f
xwbo bo vss cparasitic c=1f
xwco co vss cparasitic c=1f
.ends amp_det
