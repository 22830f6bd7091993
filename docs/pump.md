# Phase detector, charge pump and loop filter

Cells `cells/pfd.spice`, `cells/cp.spice`, `cells/lpf.spice`; bench `benches/pump.py`; tests
`tests/test_pump.py`. Every figure below is from the schematic with estimated wire loads (nothing
here is drawn or extracted), made by

    python3 benches/pump.py --corner tt      (then ss, ff; signoff runs it as `python3 benches/pump.py`)
    python3 benches/pump.py --plots          docs/pump_lock.png, docs/pump_currents.png from the tt run

## pfd: `ref fb up upb dn dnb early inwin wide vdd vss`

- Tristate PFD: two `sg13g2_dfrbp_1` (D high) clocked by ref and fb, each through one
  `sg13g2_buf_2` that drives three flop clocks and nothing else (matched input paths). Reset: NAND2
  of the two states, one `sg13g2_dlygate4sd1_1` (about 130 ps) into both RESET_B. At lock UP and DN
  overlap for the whole reset path (no dead zone): 0.51 ns at tt, 0.72 ns at ss, against a pump
  switch-on time of 0.19 and 0.26 ns.
- up/upb, dn/dnb: each flop output drives two inverters to `up` and one inverter plus an always-on
  transmission gate (one inverter's delay) to `upb`, with a weak cross-coupled pair to pull the
  crossings together.
- early: the DN flop's output sampled by a third flop on ref's own buffered net (the UP flop's clock
  net); a fourth flop samples the UP state on fb's net so both states and both nets see equal loads.
  early = 1 when fb's edge came before ref's by more than the flop's clock-to-output plus the
  sampler's setup: the flip sits at a fb lead of 0.36 ns at tt (0.51 ss, 0.26 ff).
- inwin: NOR of the two states, sampled by one flop on ref and one on fb, each clocked through a
  self-resetting replica of the reset path (a kit flop with the same NAND and delay cell, so the
  sampling edge follows the end of the reset pulse at every corner), a NOR, and the window's delay
  cells, selected by `wide` in a `sg13g2_mux2_1`; inwin is the AND of the two. A 13 fF MIM trim sets
  the narrow window. Measured (narrower of the lead and lag sides): 0.158 / 0.642 ns at tt,
  0.223 / 0.910 ns at ss, 0.113 / 0.467 ns at ff (wide = 0 / 1): gate delays, so they scale with the
  corner.

## cp: `up upb dn dnb vctrl vmid preset en ibias vdd vss`

- Units of 2.5 uA: ibias (ib_cp, 20 uA) into a diode of 8 NMOS units (2u/1u), through a
  resistor-biased cascode mirror (7.5 kOhm from the cascode gate line to the source gate line, and an
  input cascode over the diode), so the diode sees the same drain voltage as every source; ibias
  sits at about 0.47 V. A 10 uA branch makes the PMOS reference the same way (PMOS units 6u/1u,
  14.6 kOhm) whose gate line vbpb sets every UP source.
- Reference (replica) branch: 15 units of each device (PMOS source, PMOS cascode, PMOS switch held
  on, NMOS switch held on, NMOS cascode, NMOS source); output branch: `cp_nout` units of the same.
  Icp = 2.5 uA x `cp_nout` (the `.param` at the top of the cell is the mirror ratio): first cut 60
  (1:4, 150 uA), rescaled to 74 (188 uA) from the measured Kvco so that the crossover is 3.0 MHz.
- Servo: an amplifier holds the replica's middle node X at vctrl by moving the NMOS sources' gate,
  so DN = UP at the present vctrl. Miller capacitor 0.94 pF from that gate to X, amplifier at a
  quarter current: loop 63 degrees at 12 MHz (tt), 65 at 8 MHz (ss), 57 at 18 MHz (ff), slow
  against f_ref so it averages the switch edges (loop broken at X, .ac, by hand). Mismatch over 0.3 to 0.9 V (0.85 at ss): 0.07 % tt, 0.23 % ss, 0.05 % ff (limit 2 %).
- Steering: each current goes to vctrl or to vdum, a node that a unity-gain follower of vctrl holds
  (0.3 pF on it). The UP pair's n-well is tied to its common source node psw, which keeps the p+
  drain on vctrl within 0.1 to 0.3 V of its well (leakage at 125 C: 0.51 nA, limit 1 nA).
- Switch drives (`cp_drive`): one NAND2/NOR2 of kit devices a switch gate, from the complementary
  inputs and en; each pair is made before broken, and the UP output switch's pull-up is weak
  (0.3 um) so UP turns off as late as DN. With it the net charge at zero phase error is +0.5, 0.0,
  +2.0 fC a cycle (tt, ss, ff, pfd + cp with vctrl held), against -4.6 fC with kit NAND2/NOR2.
- Both amplifiers take complementary input pairs (NMOS and PMOS pairs summed by simple mirrors):
  vctrl spans 0.3 to 0.9 V on 1.14 to 1.26 V, where neither pair alone reaches.
- preset: transmission gate vmid-vctrl (NMOS 1u/0.5u, PMOS 0.5u/0.5u, long for leakage). en = 0
  steers both currents into vdum. Note: the preset charges C1 through vmid's own resistance
  (about 8 kOhm) and the filter's R, a time constant near 0.5 us with C1 at 28 pF.

## lpf: `vctrl vss`

R (rppd, 1 um x 33.3 um) 8.6 kOhm in series with C1 (four cap_cmim squares of 68.2 um) 28 pF, and
0.05 pF of cap_cmim across. The rest of C2 is on vctrl already: the vco's port (1.1 pF at 0.65 V
with osc_en low, 0.66 to 1.22 pF over the window; 0.99 pF at 150 MHz while it oscillates, tt) and
the pump's output (0.1 pF). The first cut's 0.61 pF "in all" could not hold that, so C1 takes what
the area allows and R is set for the most phase margin with C2 of about 1.5 pF (zero at fc/4.9,
pole at 3.4 fc; the plan's 5 fc would need 36 pF). Area of the drawn parts about 0.0187 mm2
(0.019 with spacing; limit 0.02, estimated, not drawn).

The loop's crossover and margin come from the measured impedance of vctrl (pump idle, filter and
vco on it, .ac 0.1 to 100 MHz at 0.65 V) with Icp at 0.65 V, Kvco, N = 30 and the half-period
sampling delay (`loop_margin_z`); R, C1 and C2 are fitted to the same impedance (`filter_from_admittance`).

## Bench and figures

The pfd + cp + lpf + vco (osc_en low, lock code on its bank) + bias at lock: ref from a 150 MHz
pulse through `sg13g2_buf_2`, fb through a matched buffer with the same loads, fb's delay searched
(Newton, then secant) until C1's drift is under 1 ps of Icp a cycle, 3 settling and 6 measured
reference cycles from 0.65 V. Kvco is measured on the vco (benches/osc.py's deck, with div_cml23
and outbuf on the tank when the netlist holds them) at the code nearest 4.5 GHz at 0.65 V.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| ref_spur_dbc | -67.3 | -63.9 | -67.3 | <= -42 |
| V1 at 150 MHz (mV) | 0.35 | 0.59 | 0.33 | |
| Kvco (MHz/V), lock code | 371, 35 | 323, 26 | 395, 43 | |
| Icp at 0.65 V (uA) | 188 | 221 | 178 | |
| crossover (MHz), phase margin (deg) | 3.01, 60.9 | 3.41, 61.2 | 2.76, 58.5 | 3.0; >= 60 tt, >= 50 |
| R, C1, C2 in all (fitted) | 8.61k, 28.0p, 1.49p | 9.67k, 30.8p, 1.41p | 7.68k, 25.2p, 1.62p | |
| on_time_ps | 510 | 730 | 378 | |
| reset_ps (both high at lock) | 506 | 723 | 361 | >= switch-on |
| switch_on_ps | 188 | 255 | 134 | |
| static offset (fb delay of zero charge, ps) | -6.1 | -4.1 | -18.1 | |
| mismatch_pct | 0.067 | 0.226 | 0.046 | <= 2 |
| leak_na (125 C) | 0.51 | 0.53 | 0.52 | <= 1 |
| early_offset_ps | 363 | 514 | 261 | |
| ref_to_up / fb_to_dn (ps) | 423 / 427 | 591 / 596 | 303 / 306 | |
| window_ps_0 / _1 | 158 / 642 | 223 / 910 | 113 / 467 | ~150 / ~600 |
| power_mw (pfd + cp + ib_cp) | 0.58 | 0.59 | 0.61 | |
| pfd_power_mw | 0.185 | 0.165 | 0.209 | <= 0.3 |
| cp_power_mw (with ib_cp) | 0.395 | 0.428 | 0.401 | <= 0.8 |
| run time (s), accepted steps | 323, 16892 | 383, 16889 | 433, 17001 | ~600 |

Run time is one core, ngspice 45, one thread; ss and ff ran side by side. About half of it is the
pfd timing search (eight short runs of 4 ns cycles), a third the two or three lock runs (about
45 s each), the rest Kvco (7 s a code), the DC sweeps and the .ac.

For the model (`model/fit.py` imports them): `cp_currents(s, vctrls)` -> {vctrl: (i_up, i_dn)}
(needs cp and bias in the netlist), `switch_on(s, icp)` -> (seconds, steps), and `pfd_timing(s)`
-> reset_s, ref_to_up_s, fb_to_dn_s, early_offset_s, window_s {0, 1} (narrower side),
window_sides_s {0, 1: (lead, lag)} (needs pfd and cp).

Not run: mismatch samples (the ref_spur row is untrimmed nominal); the pump's .noise for the
model's budget (R11); any layout. The vco load in the lock deck is the vco with osc_en low (its
vctrl capacitance is within 10 % of the oscillating one at 150 MHz, tt), so the 9 GHz common-mode
current the oscillating varactors put on vctrl (2.2 mA rms, tt) is not in the spur run.

Plots: `pump_lock.png` (UP, DN, vctrl and C1 at lock, tt), `pump_currents.png` (UP and DN held,
and their mismatch, over vctrl, tt).
