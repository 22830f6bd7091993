* bias: constant-gm (beta-multiplier) reference with start-up, PMOS mirror outputs and vmid.
*
* Core: MN1 (1 unit) and MN2 (4 units) share a gate; RB degenerates MN2, so the loop settles where
* the 4:1 current density difference equals I*RB: I = 2/(un*Cox*(W/L)*RB^2) * (1 - 1/sqrt(4))^2,
* about 10 uA a branch at tt. MP1 and MP2 close the loop 1:1. Outputs mirror MP2 (10 uA unit):
* ib_cp 2 units (20 uA), ib_osc, ib_div, ib_buf 5 units (50 uA) each, sourced into the receiving
* block's diode-connected NMOS (node 0.35 to 0.7 V).
* Start-up: MS1 (weak, long) pulls sx up while the core is off; MS3 then draws current out of the
* PMOS diode into MN1; once MN1 carries its current, MS2 pulls sx down and MS3 turns off.
* en = 0: MPOFF ties the PMOS gate line to vdd, MNOFF grounds MN1's gate, MS4 holds sx low and MPV
* opens the vmid divider: the cell then draws only leakage.
* vmid: rppd divider 0.542 * vdd (0.65 V at 1.2 V), about 4 kOhm Thevenin (<= 10 kOhm asked), so
* the preset charges the 15 pF loop capacitor with a time constant near 60 ns plus the gate's own.
.subckt bias en ib_cp ib_osc ib_div ib_buf ib_det vmid vdd vss
* enable inverter: small, it only drives gates
xmie enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmne enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
* core NMOS: long (2 um) for matching and low lambda; 4u/2u keeps MN1 near moderate inversion at 10 uA
xmn1 n1 n1 vss vss sg13_lv_nmos w=4u l=2u
xmn2 pg n1 nr vss sg13_lv_nmos w=4u l=2u m=4
* RB sets the current (about 10 kOhm, rppd 260 Ohm/sq at tt)
xrb nr vss vss rppd w=1u l=39.2u b=0
* core PMOS: W/L 8 puts Vsg near 0.51 V at 10 uA (tt), leaving headroom for the outputs at ss;
* 0.5 um long keeps the gate line (18 units) near 0.3 pF, so the cell settles in under 100 ns
xmp1 n1 pg vdd vdd sg13_lv_pmos w=4u l=0.5u
xmp2 pg pg vdd vdd sg13_lv_pmos w=4u l=0.5u
* output mirrors: units of MP2 (each output moves about 4 % between 0.35 and 0.7 V)
xmocp ib_cp pg vdd vdd sg13_lv_pmos w=4u l=0.5u m=2
xmoosc ib_osc pg vdd vdd sg13_lv_pmos w=4u l=0.5u m=5
xmodiv ib_div pg vdd vdd sg13_lv_pmos w=4u l=0.5u m=5
xmobuf ib_buf pg vdd vdd sg13_lv_pmos w=4u l=0.5u m=5
xmodet ib_det pg vdd vdd sg13_lv_pmos w=4u l=0.5u m=2   $ amp_det, 20 uA
* start-up: MS1 sources well under 1 uA (10 um long); MS2 sinks several uA once n1 is up
xms1 sx enb vdd vdd sg13_lv_pmos w=0.3u l=10u
xms2 sx n1 vss vss sg13_lv_nmos w=1u l=0.5u
xms3 pg sx n1 vss sg13_lv_nmos w=2u l=0.13u
xms4 sx enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* off switches
xmpoff pg en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnoff n1 enb vss vss sg13_lv_nmos w=1u l=0.13u
* vmid divider (75 uA), switched at the top by a wide PMOS (about 50 Ohm on, counted in the ratio)
xmpv vt enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xrt vt vmid vss rppd w=1u l=28.3u b=0
xrbt vmid vss vss rppd w=1u l=34u b=0
* estimated wire loads
xw1 pg vss cparasitic c=10f
xw2 n1 vss cparasitic c=5f
xw3 vmid vss cparasitic c=5f
.ends bias
