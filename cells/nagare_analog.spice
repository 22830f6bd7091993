* nagare_analog: every analog block of the PLL wired as the IP ships it.
* A parent: decks .include it beside the leaf cells and the parents vco and divider; it holds no
* device of its own but the estimated loads of its long nets.
*
* ref        150 MHz reference (CMOS), into the pfd
* fb         feedback clock from the divider, to the pfd and to the logic's fb_clk
* clkp clkn  4.5 GHz outputs (CMOS), to the serialiser
* vctrl      oscillator control (the loop filter's node), brought out for test and preset
* b0..b5     bank code; p0..p3 modulus - 16; div_rst, cp_en, preset, osc_en, wide from the logic
* en         master enable of the bias (stays on in standby)
* early inwin  the pfd's decisions, to the logic
* amp_high   the tank's swing above the amplitude detector's threshold, to the logic
* t0..t3     the oscillator's tail code
.subckt nagare_analog ref fb clkp clkn vctrl b0 b1 b2 b3 b4 b5 t0 t1 t2 t3 p0 p1 p2 p3 div_rst cp_en preset osc_en en wide early inwin amp_high vdd vss
xbias en ib_cp ib_osc ib_div ib_buf ib_det vmid vdd vss bias
xpfd ref fb up upb dn dnb early inwin wide vdd vss pfd
xcp up upb dn dnb vctrl c1 vmid preset cp_en ib_cp vdd vss cp
xlpf vctrl c1 vss lpf
xvco outp outn vctrl b0 b1 b2 b3 b4 b5 t0 t1 t2 t3 ib_osc osc_en vdd vss vco
xdiv outp outn p0 p1 p2 p3 div_rst fb ib_div vdd vss divider
xbuf outp outn clkp clkn osc_en ib_buf vdd vss outbuf
xdet outp outn ref osc_en ib_det amp_high vdd vss amp_det
* Estimated wire loads of the nets that cross the floorplan (about 100 to 200 um of Metal2 each).
xwref ref vss cparasitic c=15f
xwfb fb vss cparasitic c=20f
xwvc vctrl vss cparasitic c=20f
xwvm vmid vss cparasitic c=10f
.ends nagare_analog
