* osc_core: NMOS cross-coupled LC oscillator core. The coil is the separate cell coil, its centre
* tap on vdd (cells/vco.spice). Tank: 1.2 nH differential, so about 2.1 pF a side at 4.5 GHz;
* this cell holds all of it but the coil's own 40 fF and the loads (divider and buffer inputs).
*
* Tuning, per side of the tank (schematic, tt, wire loads, with the divider and buffer):
*   fixed  pair, varactor minimum, bank off-state, wires, loads and xf      about 1.7 pF
*   bank   63 units of about 11 fF switched in (code c = c units)           about 0.7 pF
*   vctrl  varactor, 0.3 to 0.9 V                                           about 0.2 pF
* Code 0 at vctrl 0.9 V is the top of the band (5.1 GHz), code 63 at 0.3 V its bottom
* (4.09 GHz); frequency falls as the code rises and rises with vctrl.
*
* en = 0: the tail mirror's gate is grounded (the tail is off, the tank rests at vdd) and the
* bank's off-state drive is unpowered; ibias is still sunk by xmd.
.subckt osc_core outp outn vctrl b0 b1 b2 b3 b4 b5 t0 t1 t2 t3 ibias en vdd vss
.param cu=3.2u wsw=8u cfix=16.2u

* ---- cross-coupled pair: 40 um a side keeps the loop gain above 2 at ss (125 C, 1.14 V) on
* code 63 (3.95 GHz, where the coil's parallel resistance is lowest); 24 um left the ss tank at
* 0.5 V differential there. Minimum length for speed; ng=20 keeps fingers 2 um.
xm1 outp outn tail vss sg13_lv_nmos w=40u l=0.13u ng=20
xm2 outn outp tail vss sg13_lv_nmos w=40u l=0.13u ng=20

* ---- tail: units of the ibias diode (2u/0.5u, 50 uA), 62 fixed and groups of 6, 12, 24 and 48
* switched in their drains by t[3:0], so 62 + 6 t units. Every unit's gate stays on tg: switching
* gates would share tg's charge with the empty gates and starve the tank for several ns. A unit
* carries 0.85 to 0.95 of ibias (the tail node sits 0.1 to 0.2 V below the diode). Code 63 at vmid
* swings 0.75 V differential with about 73 (ff) to 129 (ss) units at the bias cell's ib_osc, and
* 65 to 143 with the detector's threshold 10 % off, so code 0 (62) stays under the target and
* code 15 (152) above it. A step of 6 units moves code 63's swing by about 0.05 V.
xmd ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmt tail tg vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=31   $ 62 fixed units, two fingers share a drain
xmt0 d0 tg vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=3      $ 6 units
xmt1 d1 tg vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=6      $ 12 units
xmt2 d2 tg vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=12     $ 24 units
xmt3 d3 tg vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=24     $ 48 units
* drain switches, 1.5 um a unit: a drop of a few tens of mV at the group's current leaves the
* units saturated, and the channel charge stays small against the tail node's
xst0 tail t0 d0 vss sg13_lv_nmos w=9u l=0.13u ng=2
xst1 tail t1 d1 vss sg13_lv_nmos w=18u l=0.13u ng=4
xst2 tail t2 d2 vss sg13_lv_nmos w=36u l=0.13u ng=8
xst3 tail t3 d3 vss sg13_lv_nmos w=72u l=0.13u ng=16
* en: pass gate from the diode to the tail's gate, pull-down when off. With xct (0.6 pF) the
* pass gate filters the diode's and the bias cell's noise before the mirror.
xmp ibias en tg vss sg13_lv_nmos w=1u l=0.13u
xmo tg enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xct tg vss cap_cmim w=20u l=20u
xie1 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xie2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---- varactor: inversion mode, gate on the tank (DC at vdd), source and drain on vctrl, so
* C falls and f rises as vctrl rises. 100 x 2u/0.13u a side: 0.49 pF in inversion, 0.24 pF
* at vctrl 1.2 V (small signal, tt). Minimum length on purpose: the kit's model has a higher
* threshold at l=0.13u, which puts the C-V step about 0.1 V lower in vctrl than l=0.3u (half-C at
* 0.64 V at tt and 0.73 V at ff, against 0.75 and 0.82 V), so the window below the 0.65 V lock
* point keeps its slope; with 34 x 2u/0.3u the fine range below 4.5 GHz was 58 MHz at ff.
* The larger minimum C is taken back from xf. Q near 70 in inversion. rfmode=1 selects the
* kit's RF model.
xvp vctrl outp vctrl vss sg13_lv_nmos w=2u l=0.13u ng=1 m=100 rfmode=1
xvn vctrl outn vctrl vss sg13_lv_nmos w=2u l=0.13u ng=1 m=100 rfmode=1
* vctrl decoupling, 0.38 pF: the two varactors draw a common-mode current at 2f (their C-V is
* even-order); this holds the ripple on vctrl to 0.05 to 0.15 V peak to peak (tt). Count it in
* the loop filter's C2.
xcv1 vctrl vss cap_cmim w=16u l=16u

* ---- fixed capacitance: 0.39 pF differential (0.79 pF a side) places the band at 4.09 to
* 5.1 GHz; layout parasitics are taken back here.
xf outp outn cap_cmim w={cfix} l={cfix}

* ---- switched bank, 6 binary bits, bit k = 2^k units. A unit: a 3.2u x 3.2u cap_cmim (15.8 fF)
* from each tank side to a switch node and an 8u NMOS switch between the two switch nodes
* (79 Ohm on at tt: unit Q near 55 at 4.5 GHz; 3u gave 0.33 V differential at ss on code 63).
* A unit adds about 11 fF a side when on: a step of about 12 MHz at 4.5 GHz. Each switch node
* also carries about 1 fF that does not scale with the bit (wire stub, resistor), which made
* the low bits 2 to 5 % small against the MSB (a carry into the MSB stepped 16 MHz against
* 12); bits 0 to 4 are trimmed up by 1.75, 0.85, 0.45, 0.2 and 0.1 % in side.
* Off-state drive: each switch node sits on a divider of two equal rhigh resistors, one to vss and
* one to o_k, a per-bit inverter on vdd driven by b_k. Bit off: o_k = vdd, the nodes rest near
* vdd/2 and swing about +-0.35 V, so no junction forward-biases, the switch stays off and no
* terminal pair sees 1.5 V. Bit on: o_k = 0 and both resistors pull the nodes to vss.
* Turning a bit off kicks its nodes to about -0.3 V by the switch's channel charge, where the
* junctions rectify the swing. The divider is therefore sized with the bit, 2 kOhm Thevenin at the
* MSB (about 1 pF a node, tau 2 ns), so every bit settles to 10 mV within 11.4 ns at ss. The former
* 20 kOhm to a 0.6 V rail from a 60 kOhm divider held the MSB's nodes near -0.3 V for a whole 20 ns
* run at tt, the tank creeping 1 MHz/ns.
* Bits 0 and 1 stay at 20 kOhm, already fast on their small nodes, to keep the resistors' own
* capacitance off them. Cost: vdd/(2R) a node while off, 0.62 mA with the whole bank off (tt),
* and R/2 across each node (o_k and vss are AC grounds), a few % of the tank's Q on the high codes.
* en = 0 opens the inverters' common supply (xmh), and every node rests at vss.
xmh vbank enb vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12   $ under 40 mV down at the whole bank's 0.65 mA
* bit 0: 1 unit, divider 40k + 40k a node
xcp0 outp kp0 cap_cmim w=3.256u l=3.256u m=1
xcn0 outn kn0 cap_cmim w=3.256u l=3.256u m=1
xs0 kp0 b0 kn0 vss sg13_lv_nmos w={wsw} l=0.13u ng=2 m=1
xup0 o0 kp0 vss rhigh w=0.5u l=13.42u b=0
xdp0 kp0 vss vss rhigh w=0.5u l=13.42u b=0
xun0 o0 kn0 vss rhigh w=0.5u l=13.42u b=0
xdn0 kn0 vss vss rhigh w=0.5u l=13.42u b=0
xip0 o0 b0 vbank vdd sg13_lv_pmos w=1u l=0.13u
xin0 o0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
* bit 1: 2 units, divider 40k + 40k a node
xcp1 outp kp1 cap_cmim w=3.227u l=3.227u m=2
xcn1 outn kn1 cap_cmim w=3.227u l=3.227u m=2
xs1 kp1 b1 kn1 vss sg13_lv_nmos w={wsw} l=0.13u ng=2 m=2
xup1 o1 kp1 vss rhigh w=0.5u l=13.42u b=0
xdp1 kp1 vss vss rhigh w=0.5u l=13.42u b=0
xun1 o1 kn1 vss rhigh w=0.5u l=13.42u b=0
xdn1 kn1 vss vss rhigh w=0.5u l=13.42u b=0
xip1 o1 b1 vbank vdd sg13_lv_pmos w=1u l=0.13u
xin1 o1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
* bit 2: 4 units, divider 32k + 32k a node
xcp2 outp kp2 cap_cmim w=3.214u l=3.214u m=4
xcn2 outn kn2 cap_cmim w=3.214u l=3.214u m=4
xs2 kp2 b2 kn2 vss sg13_lv_nmos w={wsw} l=0.13u ng=2 m=4
xup2 o2 kp2 vss rhigh w=0.5u l=10.72u b=0
xdp2 kp2 vss vss rhigh w=0.5u l=10.72u b=0
xun2 o2 kn2 vss rhigh w=0.5u l=10.72u b=0
xdn2 kn2 vss vss rhigh w=0.5u l=10.72u b=0
xip2 o2 b2 vbank vdd sg13_lv_pmos w=1.5u l=0.13u
xin2 o2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
* bit 3: 8 units, divider 16k + 16k a node
xcp3 outp kp3 cap_cmim w=3.206u l=3.206u m=8
xcn3 outn kn3 cap_cmim w=3.206u l=3.206u m=8
xs3 kp3 b3 kn3 vss sg13_lv_nmos w={wsw} l=0.13u ng=2 m=8
xup3 o3 kp3 vss rhigh w=0.5u l=5.30u b=0
xdp3 kp3 vss vss rhigh w=0.5u l=5.30u b=0
xun3 o3 kn3 vss rhigh w=0.5u l=5.30u b=0
xdn3 kn3 vss vss rhigh w=0.5u l=5.30u b=0
xip3 o3 b3 vbank vdd sg13_lv_pmos w=3u l=0.13u
xin3 o3 b3 vss vss sg13_lv_nmos w=1u l=0.13u
* bit 4: 16 units, divider 8k + 8k a node
xcp4 outp kp4 cap_cmim w=3.203u l=3.203u m=16
xcn4 outn kn4 cap_cmim w=3.203u l=3.203u m=16
xs4 kp4 b4 kn4 vss sg13_lv_nmos w={wsw} l=0.13u ng=2 m=16
xup4 o4 kp4 vss rhigh w=1u l=5.53u b=0
xdp4 kp4 vss vss rhigh w=1u l=5.53u b=0
xun4 o4 kn4 vss rhigh w=1u l=5.53u b=0
xdn4 kn4 vss vss rhigh w=1u l=5.53u b=0
xip4 o4 b4 vbank vdd sg13_lv_pmos w=6u l=0.13u
xin4 o4 b4 vss vss sg13_lv_nmos w=2u l=0.13u
* bit 5: 32 units, divider 4k + 4k a node
xcp5 outp kp5 cap_cmim w={cu} l={cu} m=32
xcn5 outn kn5 cap_cmim w={cu} l={cu} m=32
xs5 kp5 b5 kn5 vss sg13_lv_nmos w={wsw} l=0.13u ng=2 m=32
xup5 o5 kp5 vss rhigh w=1u l=2.71u b=0
xdp5 kp5 vss vss rhigh w=1u l=2.71u b=0
xun5 o5 kn5 vss rhigh w=1u l=2.71u b=0
xdn5 kn5 vss vss rhigh w=1u l=2.71u b=0
xip5 o5 b5 vbank vdd sg13_lv_pmos w=12u l=0.13u
xin5 o5 b5 vss vss sg13_lv_nmos w=4u l=0.13u

* ---- estimated wire loads: tank rails to the coil, bank and loads (about 150 um of top
* metal a side); each switch node's own routing grows with its bit; vctrl and tail short.
xwop outp vss cparasitic c=15f
xwon outn vss cparasitic c=15f
xwt tail vss cparasitic c=10f
xwd0 d0 vss cparasitic c=1f
xwd1 d1 vss cparasitic c=1.5f
xwd2 d2 vss cparasitic c=2.5f
xwd3 d3 vss cparasitic c=4.5f
xwv vctrl vss cparasitic c=20f
xwg tg vss cparasitic c=5f
xwp0 kp0 vss cparasitic c=0.8f
xwn0 kn0 vss cparasitic c=0.8f
xwp1 kp1 vss cparasitic c=1.1f
xwn1 kn1 vss cparasitic c=1.1f
xwp2 kp2 vss cparasitic c=1.7f
xwn2 kn2 vss cparasitic c=1.7f
xwp3 kp3 vss cparasitic c=2.9f
xwn3 kn3 vss cparasitic c=2.9f
xwp4 kp4 vss cparasitic c=5.3f
xwn4 kn4 vss cparasitic c=5.3f
xwp5 kp5 vss cparasitic c=10.1f
xwn5 kn5 vss cparasitic c=10.1f
.ends osc_core
