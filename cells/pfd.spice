* pfd: tristate phase-frequency detector, early sampler and two-sided lock window.
*
* Two kit D flip-flops (D high) clocked by ref and fb hold the UP and DN states; a NAND2 of the two
* states drives both RESET_B pins directly. At lock UP and DN overlap for the NAND plus the flops'
* reset-to-output (0.37 ns at tt, 0.52 at ss, 0.26 at ff, at the pump's inputs): no dead zone, and
* 1.9 to 2.0 times the pump's switch-on time (0.19, 0.26, 0.14 ns) at every corner. The flop's own
* reset-to-output (about 0.28 ns at tt) is the delay a kit-flop PFD needs in its reset; RESET_B
* stays low about 0.3 ns, above the kit's minimum pulse (0.11 ns typical, 0.17 ns slow).
* early: the DN state (fb arrived, ref not yet) sampled on ref through the UP flop: the UP state
*   rises once per ref edge, one clock-to-output after it, the same delay the DN state has after fb,
*   so sampling the DN state on that edge (plus the sampler's setup, covered by two inverters)
*   compares the two edges themselves. If UP is already high at a ref edge, DN is low and early
*   already 0, so the edge it misses would have read 0 too. Flip at a fb lead of 14 ps (tt), 25 (ss),
*   14 (ff).
* inwin: UP and DN both low, sampled the window plus the reset after the first of the two edges
*   (either one): 1 when the second edge came within the window of the first, so it falls for an
*   early fb as well as a late one (at the later edge's own delayed instant both are always low, so
*   this one sample is the two-sided test). Window 0.157 / 0.634 ns (wide = 0 / 1) at tt, 0.212 /
*   0.922 at ss, 0.113 / 0.400 at ff: gate delays and MIM loads, so they scale with the corner.
*   Read on the next ref edge.
* UP and DN states carry equal loads: NAND input, NOR input, drive (pfd_cgen), and the early
* sampler's clock inverter (0.42u/0.42u, the gate of a flop's D pin) on UP against its D pin on DN.
* 200 devices with the kit cells expanded.
*
* Ports: ref fb (clocks in), up upb dn dnb (to the pump's steering switches), early inwin (to the
* logic), wide (logic in: 1 selects the wide window), vdd vss.

.subckt pfd ref fb up upb dn dnb early inwin wide vdd vss
* matched input paths: one buf_2 each, each driving one flop clock
xbr refi ref vdd vss sg13g2_buf_2
xbf fbi fb vdd vss sg13g2_buf_2
xwr refi vss cparasitic c=3f
xwf fbi vss cparasitic c=3f

* the phase-frequency detector proper: D high, common reset
xfu qu refi vdd rstb vdd vss sg13g2_dfrbpq_1
xfd qd fbi vdd rstb vdd vss sg13g2_dfrbpq_1
xwqu qu vss cparasitic c=4f
xwqd qd vss cparasitic c=4f
* reset: NAND2 of both states straight into both RESET_B (x2 drive: a sharp RESET_B edge shortens
* the flops' reset-to-output; 41 ps less overlap than an x1 NAND at tt)
xrn rstb qu qd vdd vss sg13g2_nand2_2
xwrs rstb vss cparasitic c=3f

* complementary, delay-matched drives for the pump's steering switches
xgu qu up upb vdd vss pfd_cgen
xgd qd dn dnb vdd vss pfd_cgen

* early: the DN state sampled on the UP state's rising edge. First inverter 0.42u/0.42u, the same
* gate as the sampler's D pin on the DN state; the second, 1.48u/2.24u, loads the first so that the
* two add the sampler's setup time (flip within 14 to 25 ps of zero at the three corners)
xe1n eck1 qu vss vss sg13_lv_nmos w=0.42u l=0.13u
xe1p eck1 qu vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xe2n eck eck1 vss vss sg13_lv_nmos w=1.48u l=0.13u
xe2p eck eck1 vdd vdd sg13_lv_pmos w=2.24u l=0.13u
xfe early eck qd vdd vdd vss sg13g2_dfrbpq_1
xwe early vss cparasitic c=3f

* lock window: both_low falls at the first state's rise and rises when the reset ends
xbl both_low qu qd vdd vss sg13g2_nor2_1
xwbl both_low vss cparasitic c=3f
* SR latch: q rises when both_low falls and stays high until the chain's own output (x low) resets
* it, so the chain sees a pulse longer than itself whatever the reset pulse's length
xsq q both_low qb vdd vss sg13g2_nand2_1
xsb qb x q vdd vss sg13g2_nand2_1
* chain: delay cells of the same kind as the flops' gates, so the sampling instant follows the
* reset's length over the corners: wck rises 0.65 ns after both_low falls (tt): the reset (0.45 ns
* to both_low's rise), the narrow window (0.16 ns) and the sampler's setup; a 13 fF MIM trims it
xw2 w2 q vdd vss sg13g2_dlygate4sd3_1
xct w2 vss cap_cmim w=3u l=3u
xw3 wck w2 vdd vss sg13g2_dlygate4sd2_1
xw4 x wck vdd vss sg13g2_inv_1
* wide = 1: an NMOS switch puts 180 fF of MIM on each of the two rising nodes (+0.45 ns at tt);
* the relevant edges rise, which an NMOS passes while the node is below vdd/2
xs1 w2 wide c1w vss sg13_lv_nmos w=1u l=0.13u
xc1w c1w vss cap_cmim w=11u l=11u
xs2 wck wide c2w vss sg13_lv_nmos w=1u l=0.13u
xc2w c2w vss cap_cmim w=11u l=11u
* the sampler: both_low on wck
xfw inwin wck both_low vdd vdd vss sg13g2_dfrbpq_1
xwin inwin vss cparasitic c=3f
.ends pfd

* Complementary drive from one flop output: out through two inverters, outb through one inverter and
* an always-on transmission gate that stands for the second inverter's delay; a weak cross-coupled
* pair pulls the two crossings together. Sized to drive the pump's NAND2/NOR2 inputs (~3 fF) + wire.
.subckt pfd_cgen in out outb vdd vss
xi1 n1 in vdd vss sg13g2_inv_1
xi2 out n1 vdd vss sg13g2_inv_1
xi3 n3 in vdd vss sg13g2_inv_1
* transmission gate, always on: about one inverter delay into the same load
xtn outb vdd n3 vss sg13_lv_nmos w=0.74u l=0.13u
xtp outb vss n3 vdd sg13_lv_pmos w=1.12u l=0.13u
* weak cross-coupled inverters (1/3 of an inv_1): align the crossings of out and outb
xcn1 outb out vss vss sg13_lv_nmos w=0.3u l=0.13u
xcp1 outb out vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xcn2 out outb vss vss sg13_lv_nmos w=0.3u l=0.13u
xcp2 out outb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xwo out vss cparasitic c=5f
xwob outb vss cparasitic c=5f
.ends pfd_cgen
