.subckt bias en ib_cp ib_osc ib_div ib_buf ib_det vmid vdd vss

* ENABLE
xmie enb en vdd vdd sg13_lv_pmos w=1u l=0.13u   $ drives gates only
xmne enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* PTAT CORE
* Beta multiplier with a 4:1 density ratio, 10 uA a branch at tt.
xmn1 n1 n1 vss vss sg13_lv_nmos w=4u l=2u   $ long for matching and low lambda
xmn2 pg n1 nr vss sg13_lv_nmos w=4u l=2u m=4
xrb nr vss vss rppd w=1u l=39.2u b=0   $ about 10 kOhm, sets the core current
xmp1 n1 pg vdd vdd sg13_lv_pmos w=4u l=0.5u   $ W/L 8, Vsg near 0.51 V at 10 uA
xmp2 pg pg vdd vdd sg13_lv_pmos w=4u l=0.5u

* CTAT BRANCH
* MNA's gate-source voltage, biased by one core unit, is copied onto R2 by the follower MNB, so
* R2 carries Vgs/R2 into the summing diode. MNA is wide enough to sit deep in weak inversion,
* where its Vgs falls by about 0.7 mV/K from 0.13 V at tt. At ff and 125 C it is down to 35 mV
* and this share nearly vanishes, which is intended: it offsets the core's rise with temperature.
xmpa d pg vdd vdd sg13_lv_pmos w=4u l=0.5u   $ one core unit, 10 uA at tt
xmna d r vss vss sg13_lv_nmos w=80u l=1u   $ W/L 80 for a steep Vgs against temperature
xmnb ps d r vss sg13_lv_nmos w=4u l=0.5u   $ keeps d under 0.65 V, MPA in saturation at ss cold
xr2 r vss vss rppd w=1u l=104u b=0   $ about 27 kOhm, 5 uA at tt

* SUM
* Half a core unit of PTAT current joins the CTAT current in the diode MPS, 10 uA at tt.
xmnc ps n1 vss vss sg13_lv_nmos w=2u l=2u   $ half of MN1, 5 uA at tt
xmps ps ps vdd vdd sg13_lv_pmos w=4u l=0.5u   $ one output unit

* OUTPUTS
* Units of MPS sourced into each block's diode-connected NMOS (0.35 to 0.7 V). An output moves
* about 4 % across that range.
xmocp ib_cp ps vdd vdd sg13_lv_pmos w=4u l=0.5u m=2   $ 20 uA
xmoosc ib_osc ps vdd vdd sg13_lv_pmos w=4u l=0.5u m=5   $ 50 uA
xmodiv ib_div ps vdd vdd sg13_lv_pmos w=4u l=0.5u m=5   $ 50 uA
xmobuf ib_buf ps vdd vdd sg13_lv_pmos w=4u l=0.5u m=5   $ 50 uA
xmodet ib_det ps vdd vdd sg13_lv_pmos w=4u l=0.5u m=2   $ 20 uA

* START-UP
* MS1 pulls sx up while MN1 is off, MS3 then draws current from the PMOS diode into MN1, and
* once MN1 conducts MS2 pulls sx down and MS3 turns off.
xms1 sx enb vdd vdd sg13_lv_pmos w=0.3u l=10u   $ well under 1 uA
xms2 sx n1 vss vss sg13_lv_nmos w=1u l=0.5u   $ several uA once n1 is up
xms3 pg sx n1 vss sg13_lv_nmos w=2u l=0.13u
xms4 sx enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* OFF STATE
xmpoff pg en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpoffs ps en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnoff n1 enb vss vss sg13_lv_nmos w=1u l=0.13u
xmnoffd d enb vss vss sg13_lv_nmos w=1u l=0.13u

* VMID
* Divider of 0.542 vdd, about 4 kOhm Thevenin, 75 uA. The switch is wide so that its 50 Ohm
* barely moves the ratio.
xmpv vt enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xrt vt vmid vss rppd w=1u l=28.3u b=0
xrbt vmid vss vss rppd w=1u l=34u b=0

* WIRE LOADS
xw1 pg vss cparasitic c=10f
xw2 n1 vss cparasitic c=5f
xw3 vmid vss cparasitic c=5f
xw4 ps vss cparasitic c=10f
xw5 d vss cparasitic c=3f
xw6 r vss cparasitic c=3f
.ends bias
