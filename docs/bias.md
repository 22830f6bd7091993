# bias: reference currents and vmid

The bias cell sums two currents in one PMOS diode and mirrors the sum to the blocks. A beta
multiplier gives a current that rises with temperature, and the gate-source voltage of a wide NMOS
in weak inversion, copied onto an rppd resistor, gives one that falls. Each supplies about half of
the 10 uA unit at tt, so the sum stays within 0.88 to 1.16 of its tt value over the three corners
and the four crossings. vmid is an rppd divider for the charge pump's preset. en is the IP's
master enable, and the bias stays on in standby.

The beta multiplier alone followed mobility and went as 1/(µ RB²). Its outputs spanned 0.63 to
1.64 of tt over the crossings, and at ss, 1.14 V, -40 C with wcs passives ib_osc fell to 31 uA,
which stops the tank. A resistor's temperature coefficient cannot correct that, because the current
follows RB's corner to a power near -1.33 (design review, third round, R22).

## Ports

`.subckt bias en ib_cp ib_osc ib_div ib_buf ib_det vmid vdd vss`

| port | direction | tt value | load |
|---|---|---|---|
| en | in | 1 = on | kit inverter |
| ib_cp | current out | 20 uA (2 units) | pump's diode-connected NMOS |
| ib_osc | current out | 50 uA (5 units) | oscillator tail mirror |
| ib_div | current out | 50 uA (5 units) | divider's CML cell |
| ib_buf | current out | 50 uA (5 units) | output buffer |
| ib_det | current out | 20 uA (2 units) | amplitude detector |
| vmid | voltage out | 0.542 vdd (0.650 V at 1.2 V), about 4 kOhm | preset gate into 15 pF |
| vdd, vss | supply | 1.14 to 1.26 V | |

Each current output sources into the receiving block's diode-connected NMOS, whose node sits at
0.35 to 0.7 V. An output moves about 4 % across that range.

## Design

- Core. MN1 (4u/2u) and MN2 (four of them) share a gate, and RB (rppd 1u x 39.2u, about 10 kOhm)
  degenerates MN2. MP1 and MP2 (4u/0.5u) close the loop 1:1 at 10 uA a branch at tt. This current
  goes as 1/(µ RB²) and rises with temperature.
- CTAT branch. MPA, one core unit, biases MNA (80u/1u). MNA is deep in weak inversion, where its
  Vgs is about 0.13 V at tt and falls by about 0.7 mV/K. The follower MNB (4u/0.5u) holds R2 (rppd
  1u x 104u, about 27 kOhm) at that Vgs, so R2 draws about 5 uA at tt from the summing node ps.
  At ff and 125 C the Vgs is down to 35 mV and this share nearly vanishes, which is what offsets
  the core's rise.
- Sum. MNC (2u/2u, half of MN1) adds 5 uA of the core's current to ps. The diode MPS (4u/0.5u) is
  one output unit, so each unit carries the sum, 10 uA at tt.
- Outputs. Units of MPS: 2 for ib_cp and ib_det, 5 for ib_osc, ib_div and ib_buf. The units are
  0.5 um long so that the gate line (20 units) settles well inside 200 ns.
- Start-up. MS1 (0.3u/10u) pulls sx up while MN1 carries nothing, MS3 then draws current from the
  PMOS diode into MN1, and once MN1 conducts MS2 pulls sx below n1 and MS3 turns off. The
  CTAT branch and the sum need no start-up of their own, because MPA and MNC follow the core.
- vmid. rppd divider 28.3u over 34u (1u wide), 75 uA, switched at the top by a 20u PMOS. It
  follows vdd (0.617 V at ss, 0.684 V at ff), inside the vctrl window at every corner.
- en = 0. The PMOS gate lines pg and ps are tied to vdd, MN1's gate and d are grounded, MS4 holds
  sx low and the vmid divider opens, so the cell draws leakage only.

We weighed a Vbe in place of MNA's Vgs. A diode-connected npn13G2 needs 0.80 V at 5 uA and -40 C
(wcs), which leaves no room for a follower and a PMOS mirror above it at 1.14 V. We also tried a
resistor across MN1 as the CTAT path. It starved MN1 into weak inversion at ff and 125 C, and none
of the three values tried held 0.8 to 1.25 at all seven points.

The main spread left is rppd's corner (±10 %). The current goes as RB to a power between -1.2
and -1.4, because half of it still comes from the core. The process corner moves the sum by about ±7 %, because MNA's
threshold sets the CTAT share.

## Bench

`benches/bias.py` runs one corner in four transients, each bounded by its stop time. Each output
sinks into a diode-connected kit NMOS (2u/1u for 20 uA, 5u/1u for 50 uA) through a 0 V ammeter.
vmid drives a kit transmission gate into 15 pF of cap_cmim from 0 V, as in the pump's preset, and
en comes from a kit inverter.

1. en rises at 50 ns on a steady supply, and the preset gate closes at 600 ns (2 us in all).
2. The same run at tt (typical models and passives, 1.2 V, 27 C), without mismatch, gives the
   reference currents for the ratios. The bench runs it itself at every corner.
3. and 4. The supply ramps from 0 in 10 us and in 100 ns with en high. Each must end within 5 %
   of run 1's currents and vmid.

| figure | meaning |
|---|---|
| ib_cp_ua, ib_osc_ua, ib_div_ua, ib_buf_ua, ib_det_ua | output currents, 500 to 590 ns |
| current_ratio_min, current_ratio_max | lowest and highest of the five currents over their own tt values |
| vmid_v | vmid after the preset has settled |
| power_mw | supply power with every output loaded |
| settle_ns | latest output or vmid to stay within 1 % of its final value, from en |
| vmid_preset_ns | vmid back within 1 % after the preset gate closes onto 15 pF |
| off_ua | supply current with en low |
| start_ok | 1 when both ramps start |

A failed run, or a window or ratio the measures cannot judge, stops the bench with a non-zero exit
and no figures. By hand it runs at tt, ss and ff (`python3 benches/bias.py --corner C [--seed N]`).
A corner takes about 6 s on one thread.

## Results

View: schematic with estimated wire loads, no mismatch. Every column comes from `signoff sim
signoff/crossings/pll_crossings.toml bias --corner C --out build/signoff/bias_C`, one run a point.

| point | process, vdd, temp, passives | ratio min | ratio max | ib_osc_ua | settle_ns | power_mw | start_ok |
|---|---|---|---|---|---|---|---|
| tt | tt, 1.20 V, 27 C, typ | 1.000 | 1.000 | 50.34 | 42.7 | 0.367 | 1 |
| ss | ss, 1.14 V, 125 C, wcs | 0.880 | 0.881 | 44.33 | 59.5 | 0.315 | 1 |
| ff | ff, 1.26 V, -40 C, bcs | 1.140 | 1.140 | 57.40 | 32.2 | 0.436 | 1 |
| ss_cold | ss, 1.14 V, -40 C, wcs | 1.002 | 1.003 | 50.51 | 42.8 | 0.326 | 1 |
| ff_hot | ff, 1.14 V, 125 C, bcs | 1.003 | 1.004 | 50.49 | 51.9 | 0.375 | 1 |
| ff_wcs | ff, 1.26 V, -40 C, wcs | 0.898 | 0.898 | 45.21 | 35.4 | 0.346 | 1 |
| ss_bcs | ss, 1.14 V, 125 C, bcs | 1.161 | 1.162 | 58.49 | 55.5 | 0.408 | 1 |

The budget is 0.8 to 1.25 for every ratio, 200 ns for settling and 0.5 mW. At tt ib_cp and ib_det
are 20.11 uA. vmid is 0.650 V at tt, 0.617 V at ss and 0.684 V at ff, vmid_preset_ns is 460, 635
and 324, and off_ua is 0.063, 0.19 and 0.042. The largest off current is 1.03 uA at ff_hot.

With mismatch, seeds 1 to 3 at tt, ss and ff (`python3 benches/bias.py --corner C --seed N`)
every sample started from both ramps and settled within 62 ns. The ratios against the nominal tt
spread 0.94 to 1.04 at tt, 0.825 to 0.91 at ss and 1.07 to 1.19 at ff. Most of it is common to
the five outputs, which differ by at most 4 % within a sample, so it comes from the devices they
share (core, CTAT branch and MPS).

Not run: sf and fs corners, supply steps, mismatch at the crossings, and the extracted layout
(not drawn).
