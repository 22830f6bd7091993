# Phase detector, charge pump and loop filter

Cells `cells/pfd.spice`, `cells/cp.spice`, `cells/lpf.spice`; bench `benches/pump.py`; tests
`tests/test_pump.py`. Every figure below is from the schematic with estimated wire loads (nothing
here is drawn or extracted), made by

    python3 benches/pump.py --corner tt      (then ss, ff; signoff runs it as `python3 benches/pump.py`)
    python3 benches/pump.py --plots          docs/pump_lock.png, docs/pump_currents.png from the tt run
    python3 benches/pump.py --dc --corner tt the held-current sweep alone (bench pump_dc: mismatch_pct, icp_ua)
    make crossings BENCH=pump CORNER=ff_hot  one crossing (also BENCH=pump_dc)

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
  ss, 69 ff, 172 ss_cold), against about 0.5 us through vmid's own 4 kOhm and the filter's R. In
  lock a follower of vctrl holds m at vctrl, so the gates see no drain-source voltage and their
  wells no junction bias: leakage into vctrl and C1 together 0.49 nA at 125 C with tt devices,
  0.50 ss, 0.60 ff, and 1.78 nA at ff_hot (below). en = 0 steers both currents into vdum.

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
(Newton, then secant, kept inside the first pair of runs whose charges differ in sign) until C1's
drift is under 1 ps of Icp a cycle, 3 settling and 6 measured
reference cycles from 0.65 V. Kvco is measured on the vco (benches/osc.py's deck, with div_cml23
and outbuf on the tank when the netlist holds them) at the code nearest 4.5 GHz at 0.65 V.

| figure | tt | ss | ff | ss_cold | ff_hot | ff_wcs | ss_bcs | limit |
|---|---|---|---|---|---|---|---|---|
| ref_spur_dbc | -73.2 | -72.2 | -71.3 | -74.4 | -65.0 | -72.5 | -67.5 | <= -42 |
| V1 at 150 MHz (mV) | 0.18 | 0.23 | 0.21 | 0.17 | 0.44 | 0.20 | 0.37 |  |
| Kvco (MHz/V), lock code | 369, 34 | 315, 25 | 398, 42 | 336, 26 | 385, 45 | 357, 19 | 345, 52 |  |
| Icp at 0.65 V (uA) | 189 | 169 | 215 | 186 | 197 | 169 | 221 |  |
| crossover (MHz), phase margin (deg) | 3.02, 60.6 | 2.60, 62.9 | 3.28, 58.1 | 2.96, 63.0 | 3.03, 59.3 | 2.81, 60.2 | 3.09, 60.6 | 3.0; >= 60 tt, >= 50 |
| R, C1, C2 in all (fitted) | 8.65k, 28.0p, 1.53p | 9.73k, 30.8p, 1.45p | 7.71k, 25.2p, 1.65p | 9.42k, 30.8p, 1.36p | 7.95k, 25.2p, 1.53p | 9.42k, 30.8p, 1.74p | 7.95k, 25.2p, 1.36p |  |
| on_time_ps | 374 | 535 | 267 | 523 | 345 | 273 | 523 |  |
| reset_ps (both high at lock) | 365 | 520 | 264 | 500 | 341 | 269 | 516 | >= switch-on |
| switch_on_ps | 182 | 256 | 131 | 246 | 193 | 137 | 238 |  |
| static offset (fb delay of zero charge, ps) | 1.1 | 3.3 | -6.6 | 8.8 | -2.8 | -6.2 | -4.2 |  |
| mismatch_pct | 0.069 | 0.195 | 0.036 | 0.030 | 0.266 | 0.037 | 0.217 | <= 2 |
| leak_na (125 C) | 0.49 | 0.50 | 0.60 | 0.50 | 1.78 | 0.56 | 0.53 | <= 1 |
| early_offset_ps | 13.7 | 25.4 | 13.7 | 21.5 | 21.5 | 13.7 | 25.4 |  |
| ref_to_up / fb_to_dn (ps) | 381 / 386 | 535 / 542 | 273 / 277 | 523 / 530 | 338 / 342 | 279 / 283 | 523 / 530 |  |
| window_ps_0 / _1 | 157 / 634 | 212 / 922 | 113 / 400 | 98 / 715 | 219 / 571 | 113 / 454 | 223 / 814 | ~150 / ~600 |
| preset_ns (vctrl and C1 from 0 V to within 5 mV) | 91 | 120 | 69 | 172 | 71 | 98 | 88 |  |
| power_mw (pfd + cp + ib_cp) | 0.63 | 0.52 | 0.78 | 0.52 | 0.63 | 0.65 | 0.63 |  |
| pfd_power_mw | 0.098 | 0.088 | 0.111 | 0.087 | 0.093 | 0.114 | 0.086 | <= 0.3 |
| cp_power_mw (with ib_cp) | 0.529 | 0.431 | 0.667 | 0.437 | 0.538 | 0.538 | 0.546 | <= 0.8 |
| run time (s), accepted steps | 169, 21384 | 190, 21248 | 166, 21392 | 308, 21217 | 134, 21335 | 178, 21375 | 189, 21256 |  |

Run time is one core, ngspice 45, one thread, with other runs beside it on the machine. The
crossings are the runs of `make crossings`. Any deck whose operating point fails is run once more
with `noopiter`, which the pfd, switch and lock decks need at ss_cold.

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

## Leakage at ff_hot

At ff_hot (ff, 1.14 V, 125 C, bcs) the idle pump draws 1.02 nA from vctrl and 0.76 nA from C1
at vctrl 0.9 V, so 1.78 nA against the 1 nA budget. At 0.85 V the sum is 0.58 nA. Every other
corner and crossing stays under 0.61 nA. The top of the window is only 0.24 V under vdd there,
so the PMOS devices whose gates sit at vdd are barely off:

- The UP output switch (74 units of 0.2u/0.13u) sees psw 18 mV under vctrl, because the vdum
  follower sits 46 mV low at that level. With an ideal follower psw sits 25 mV above vctrl and
  vctrl receives 1.26 nA instead, so the switch's off conductance, not the follower, sets it.
- The preset gates on C1 and vctrl see m 21 mV under vctrl, the offset of m's follower. With m
  held ideally, C1's share falls from 0.76 to 0.13 nA.

We measured a mend on copies of the cell. UP switches (output, dummy and replica) at 0.18 um
and the preset PMOS on C1 and vctrl at 0.25 um bring ff_hot to 0.58 nA. However the spur rises
by 6 to 12 dB (-63.3 dBc tt, -60.0 ss, -64.6 ff, -58.8 ff_hot) and the switch-on time by 14 to
26 %. The UP switch's gate grows by 40 % on the same drive, whose weak pull-up was sized for the
shorter switch; the spur's cause was not isolated further. The replica line is also context of
the planted fault tests/faults/cp_replica_units.patch, which `git apply` then refuses. With the
replica's switch left at 0.13 um the fault still applies, but the replica no longer matches the
output and the mismatch grows to 0.87 % at ff_hot and 1.33 % at ss_bcs (spur -56.3 dBc there).
Neither version is in cells/cp.spice. A UP pull-up of 0.4u or 0.5u in place of 0.3u brings the
tt spur back to -71.4 or -92.0 dBc, at a static offset of 19.5 or 33.1 ps, which leaves more
than the 2 fC of net charge at zero phase error that the drive was sized for.
