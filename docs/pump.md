# Phase detector, charge pump and loop filter

Cells `cells/pfd.spice`, `cells/cp.spice`, `cells/lpf.spice`; bench `benches/pump.py`; tests
`tests/test_pump.py`. Every figure below is from the schematic with estimated wire loads (nothing
here is drawn or extracted), made by

    python3 benches/pump.py --corner tt      (then ss, ff; signoff runs it as `python3 benches/pump.py`)
    python3 benches/pump.py --plots          docs/pump_lock.png, docs/pump_currents.png from the tt run
    python3 benches/pump.py --dc --corner tt the held-current sweep alone (bench pump_dc: mismatch_pct, icp_ua)

The mismatch row reads bench pump_dc, the held UP and DN currents over the vctrl window, which
takes seconds where the whole pump bench takes minutes; the planted replica slip is caught there.

## pfd: `ref fb up upb dn dnb early inwin wide vdd vss`

- Tristate PFD: two `sg13g2_dfrbpq_1` (D high) clocked by ref and fb, each through one
  `sg13g2_buf_2` (matched input paths). Reset: a `sg13g2_nand2_2` of the two states straight into
  both RESET_B; the flops' own reset-to-output is the delay a kit-flop PFD needs in its reset. At
  lock UP and DN overlap 0.37 ns at tt (0.52 ss, 0.26 ff) at the pump's inputs: no dead zone, and
  about twice the pump's switch-on time at every corner.
- up/upb, dn/dnb: each state drives two inverters to `up` and one inverter plus an always-on
  transmission gate (one inverter's delay) to `upb`, with a weak cross-coupled pair to pull the
  crossings together (`pfd_cgen`).
- early: the DN state (fb arrived, ref not yet) sampled by a kit flop on the UP state's rising
  edge, through two inverters that add the sampler's setup: the two edges themselves are compared,
  and fb's falling edge cannot move it. Flip at a fb lead of 14 ps at tt (25 ss, 14 ff).
- inwin: an SR latch starts a delay chain at the first state's rise (either one), and a kit flop
  samples "UP and DN both low" at the chain's end: the window plus the reset after the *first* of
  the two edges, so it falls for an early fb as well as a late one (two-sided). wide = 1 puts 180 fF
  of MIM on two nodes of the chain. Windows (narrower side) 0.157 / 0.634 ns at tt, 0.212 / 0.922
  ss, 0.113 / 0.400 ff (wide 0 / 1): gate delays and MIM loads, so they scale with the corner.
- 200 MOS devices with the kit cells expanded (446 in the first cut, which had four flops, a mux
  and a replica reset path).

## cp: `up upb dn dnb vctrl c1 vmid preset en ibias vdd vss`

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
  quarter current: slow against f_ref, so it averages the switch edges.
- Steering: each current goes to vctrl or to vdum, a node that a unity-gain follower of vctrl holds
  (0.3 pF on it). The UP pair's n-well is tied to its common source node psw, which keeps the p+
  drain on vctrl within 0.1 to 0.3 V of its well.
- Switch drives (`cp_drive`): one NAND2/NOR2 of kit devices a switch gate, from the complementary
  inputs and en; each pair is made before broken, and the UP output switch's pull-up is weak so UP
  turns off as late as DN.
- Both amplifiers take complementary input pairs (NMOS and PMOS pairs summed by simple mirrors):
  vctrl spans 0.3 to 0.9 V on 1.14 to 1.26 V, where neither pair alone reaches.
- preset (port c1 is C1's top plate, brought out of the lpf for this alone): vctrl and C1 each
  through its own transmission gate to a middle node m, m to vmid through a third; while preset is
  high a stiff resistive divider (0.5 kOhm Thevenin, rppd in the bias cell's ratio, about 0.55 mA)
  holds vmid. From 0 V, vctrl and C1 are within 5 mV of vmid 91 ns after preset rises at tt (120
  ss, 69 ff), against about 0.5 us through vmid's own 4 kOhm and the filter's R. In lock a follower
  of vctrl holds m at vctrl, so the gates see no drain-source voltage and their wells no junction
  bias: leakage into vctrl and C1 together 0.54 nA at 125 C with tt devices, 0.53 ss, 0.64 ff.
  en = 0 steers both currents into vdum.

## lpf: `vctrl c1 vss`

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
| ref_spur_dbc | -72.9 | -71.4 | -71.1 | <= -42 |
| V1 at 150 MHz (mV) | 0.18 | 0.26 | 0.21 | |
| Kvco (MHz/V), lock code | 373, 34 | 317, 26 | 393, 43 | |
| Icp at 0.65 V (uA) | 188 | 221 | 178 | |
| crossover (MHz), phase margin (deg) | 3.03, 60.7 | 3.34, 61.2 | 2.75, 58.4 | 3.0; >= 60 tt, >= 50 |
| R, C1, C2 in all (fitted) | 8.61k, 28.0p, 1.51p | 9.68k, 30.8p, 1.42p | 7.68k, 25.2p, 1.64p | |
| on_time_ps | 373 | 533 | 271 | |
| reset_ps (both high at lock) | 366 | 522 | 262 | >= switch-on |
| switch_on_ps | 189 | 258 | 139 | |
| static offset (fb delay of zero charge, ps) | -1.4 | 0.0 | -10.7 | |
| mismatch_pct | 0.067 | 0.226 | 0.046 | <= 2 |
| leak_na (125 C) | 0.54 | 0.53 | 0.64 | <= 1 |
| early_offset_ps | 13.7 | 25.4 | 13.7 | |
| ref_to_up / fb_to_dn (ps) | 381 / 386 | 535 / 542 | 273 / 277 | |
| window_ps_0 / _1 | 157 / 634 | 212 / 922 | 113 / 400 | ~150 / ~600 |
| preset_ns (vctrl and C1 from 0 V to within 5 mV) | 91 | 120 | 69 | |
| power_mw (pfd + cp + ib_cp) | 0.51 | 0.53 | 0.53 | |
| pfd_power_mw | 0.098 | 0.088 | 0.112 | <= 0.3 |
| cp_power_mw (with ib_cp) | 0.409 | 0.443 | 0.416 | <= 0.8 |
| run time (s), accepted steps | 127, 21392 | 121, 20988 | 124, 21383 | |

Run time is one core, ngspice 45, one thread, with other runs beside it on the machine.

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
