# Oscillator: vco = osc_core + coil

Cells: `cells/osc_core.spice` (drawn later), `cells/coil.spice` (never drawn), parent
`cells/vco.spice`. Bench: `benches/osc.py`, its measurements tested in `tests/test_osc.py`.
Every figure here is from the schematic with estimated wire loads, loaded by the real divider
input (`div_cml23`) and output buffer (`outbuf`, 50 fF on each output) and biased by the real
`bias` cell, unless it says otherwise. Nothing here is from an extracted layout yet.

## Topology

```
            vdd
             |  ct
        +---coil---+        coil: 2 x 0.6 nH, 1.70 Ohm each (Q = 10 at 4.5 GHz), 40 fF per end
   outp |          | outn
        +--+----+--+        xf: 0.39 pF differential (cap_cmim)
        |  |    |  |        varactors: gate on the tank, source/drain on vctrl (0.38 pF to vss)
        |  bank x6 |        bank: per bit, cap - NMOS switch - cap, switch nodes biased at 0.6 V when off
        |          |
       xm1 ><  xm2          40u/0.13u cross-coupled pair
          \    /
           tail             90 x (2u/0.5u) mirror of the ibias diode: 4.5 mA at tt
```

- Frequency falls as the code rises (code c switches in c units) and rises with vctrl.
- en = 0 grounds the tail mirror's gate and opens the bank's bias divider: the vco then draws
  47 nA (tt, operating point) and ibias is still sunk by the core's own diode (0.56 V at 50 uA).
- The coil's centre tap is on vdd, so the tank swings around vdd.

## Sizes and why

| part | size | reason |
|---|---|---|
| coil | 1.2 nH diff., Q = 10 at 4.5 GHz, 40 fF a end | the architecture's pi model; the spiral's substrate capacitance returns to ct, an AC ground |
| pair | 2 x 40u/0.13u | loop gain above 2 at ss on code 63 (3.95 GHz, lowest coil Rp): 0.71 V diff. there; 24u gave 0.5 V |
| tail | 90 units of the 2u/0.5u diode | 4.5 mA: 5.4 mW at tt; 100 units put the varactor's gate 1.53 V from its channel at ff |
| varactor | 100 x 2u/0.13u a side, rfmode=1 | enough range below the 0.65 V lock point at every corner; l = 0.13u puts the kit's C-V step 0.1 V lower in vctrl than 0.3u (Q near 70 in inversion) |
| vctrl decoupling | 0.38 pF cap_cmim | the varactors' even-order C-V draws a 2f current; it holds vctrl's ripple to 0.05 to 0.15 V pp |
| xf | 0.39 pF differential | places the band at 4.09 to 5.1 GHz at tt; layout parasitics come back out of it |
| bank unit | 3.2u x 3.2u cap_cmim (15.8 fF) each side, 8u/0.13u switch (79 Ohm) | about 11 fF a side per unit: 12 MHz a step at 4.5 GHz; unit Q near 55; 3u switches left 0.33 V at ss |
| bank trims | bits 0 to 4: +1.75, 0.85, 0.45, 0.2, 0.1 % in side | each switch node has about 1 fF that does not scale with its bit; untrimmed, a carry into the MSB stepped 16 MHz against 12 |
| off-state bias | 20 kOhm rhigh from each switch node to a per-bit inverter on voff = 0.6 V | off nodes swing 0.6 +- 0.35 V: no forward junction, switch stays off, gate-to-node under 1.5 V; no static current; the inverter output is a virtual ground |
| wire loads | 15 fF on each tank rail, 0.5 + 0.3 fF per unit on each switch node, 20 fF vctrl, 10 fF tail | estimates until the layout |

## Measured

Commands: `python3 benches/osc.py --corner tt` (then `ss`, `ff`), one run a corner, by hand with
all five cells present; `python3 benches/osc.py --plot` drew the figure below from the three tables
(`build/run/osc/<corner>/osc_table.csv`, not committed). Schematic, estimated wire loads.

| figure | tt (1.2 V, 27 C) | ss (1.14 V, 125 C) | ff (1.26 V, -40 C) | aim |
|---|---|---|---|---|
| f_low_ghz (code 63, 0.3 V) | 4.086 | 3.971 | 4.208 | tt <= 4.15; every corner <= 4.35 |
| f_high_ghz (code 0, 0.9 V) | 5.114 | 5.000 | 5.201 | tt >= 4.95; every corner >= 4.65 |
| overlap_mhz (least, codes 62/63) | 164 | 139 | 174 | >= 1 |
| kvco_mhz_per_v (code 32, 0.65 V) | 382 | 312 | 415 | about 250 to 350 |
| step at 0.65 V, max / min (MHz) | 17.5 / 10.1 | 18.5 / 10.3 | 16.1 / 9.7 | about 10 to 13 |
| steps near the lock code (MHz) | 12.3 to 13.1 | 13.7 to 14.4 | 10.8 to 11.2 | |
| lock_code (nearest 4.5 GHz at 0.65 V) | 35 | 26 | 43 | |
| fine_below_mhz (4.5 GHz down to 0.3 V) | 117 | 104 | 97 | >= 80 |
| fine_above_mhz (4.5 GHz up to 0.9 V) | 82 | 75 | 104 | >= 30 |
| amp_vpk, least / largest (V, differential peak) | 0.72 / 1.09 | 0.71 / 1.18 | 0.78 / 1.09 | ss >= 0.6 |
| power_mw (code 32, 0.65 V) / largest | 5.40 / 5.48 | 5.71 / 5.76 | 5.58 / 5.69 | <= 8 |
| vmax_channel_v (Vgs, Vgd, Vds) | 1.40 | 1.35 | 1.48 | <= 1.5 |
| vmax_bulk_v (Vgb, Vdb, Vsb) | 1.72 | 1.71 | 1.77 | <= 1.5: not met, see below |

The band keeps 4.4 to 4.6 GHz at every corner with 190 MHz to spare at the least (ff, bottom), so
the extraction has room against the 50 MHz asked. The largest steps are at the top of the band (code 0 to 4): a binary bank
of equal units steps as f cubed, (5.1/4.1)^3 = 1.9 from top to bottom. Kvco at the lock point is
above the 250 to 350 MHz/V aimed at (tt 382, ff 415): the range below 0.65 V is the binding
side at ff (97 MHz against 80), so the varactor was not made smaller; the loop's Icp is to be
scaled from these figures. The curves are compressive below 0.45 V (Kvco 100 to 200 MHz/V at
0.3 V) and near linear above.

Other checks (tt, by hand, schematic): en = 0 leaves 47 nA in the vco's supply; the ibias port
sits at 0.56 V at 50 uA; voff = 0.61 V. `kvco(s, 32, 0.65)` gave 380.8 MHz/V, against 382 from
the sweep's fit.

![tuning curves](osc_tuning.png)

## Drift after calibration

Command: `python3 benches/osc.py --drift` (tt process, code 32, full window at each case;
`build/run/osc/tt/osc_drift.csv`). Frequency at 0.65 V:

| case | f (GHz) | Kvco at 0.65 V (MHz/V) |
|---|---|---|
| -40 C, 1.2 V | 4.5418 | 477 |
| 27 C, 1.2 V | 4.5337 | 382 |
| 125 C, 1.2 V | 4.5127 | 291 |
| 27 C, 1.14 V | 4.5553 | 391 |
| 27 C, 1.26 V | 4.5136 | 364 |

- Warm-up -40 to 125 C: the frequency at a fixed vctrl falls 29 MHz, so the loop climbs 29 MHz
  into the range above the lock point. Calibrated at -40 C with a full step (13.9 MHz, code 31 to
  32) of search residual on the same side, 28.6 MHz remain above the lock point at 125 C: **1.4
  MHz short of the 30 MHz that R8 asks for**. With half a step of residual (as the architecture's
  budget counts it) 35.5 MHz remain. Below the lock point 107 MHz remain (80 asked).
- The reverse (calibrated at 125 C, cooled to -40 C) leaves 118 MHz above and 89 MHz below.
- Cause: the varactor's C-V step moves with temperature; hot, the top of the window compresses
  (Kvco at 0.65 V 477 MHz/V at -40 C, 291 MHz/V at 125 C), while 0.3 V barely moves (4.410 to
  4.421 GHz).
- Proposed change (not made): 110 fingers a side in place of 100 adds about 4 MHz above the lock
  point after the warm-up (range and drift both scale with the varactor), at 10 % more Kvco
  (tt about 420 MHz/V). Alternatively the architecture's optional recalibration on LOL.
- Supply: -347 MHz/V at 0.65 V (the tank, and so the varactor's gate, sits at vdd: pushing is
  about -Kvco). A 5 % supply step after calibration moves the frequency about 21 MHz.

## Voltage stress

The bench reads every terminal of every kit MOS device of the core on codes 0 and 63 over the
whole ramp (vctrl from 0.27 V to about 0.97 V, a little beyond the window). Channel pairs (gate
to source, gate to drain, drain to source) stay under 1.5 V at every corner; the largest is the varactor's gate to its source/drain at code 0, vctrl near 0.3 V,
ff (1.48 V; the tank's top reaches 1.77 V there). The tail was cut from 100 to 90 units for it.

The pairs with the bulk do not: the tank's top is vdd plus half the differential amplitude (1.72 V
at tt), so the pair's and varactor's gate to bulk and the pair's drain to bulk reach 1.71 to 1.77
V. With the centre tap on vdd this follows from the amplitude asked at ss (0.6 V differential puts
the top at 1.44 V there, and tt and ff swing more). When a pair device's gate is high its channel
is on, and the varactor's channel is inverted, so the oxide sees the channel pairs above; the
junctions (drain to bulk) are reverse biased. Whether 1.77 V from gate or drain to bulk is allowed
is a question for the architecture's budget; meeting it literally needs the centre tap below vdd
or an amplitude loop.

## Cost of the bench (for CI)

| corner | wall time | accepted steps | per code |
|---|---|---|---|
| tt | 1492 s (24.9 min) | 257 174 | 4018 steps, 23 s |
| ss | 1436 s (23.9 min) | 246 367 | 3849 steps, 22 s |
| ff | 1507 s (25.1 min) | 255 806 | 3997 steps, 24 s |

These ran on a machine shared with other simulations (load 5 to 6 on 8 cores), at about 5.8 ms a
step. On a quieter machine (load about 3) a code of 3550 steps took 14.7 s (4.1 ms a step): at
4000 steps a code that is about 18 min a corner.
The step is dominated by the loads (div_cml23 102 kit MOS devices, outbuf 53, bias 17, against
the core's 29). Each code is one ngspice process: a 1.5 ns kick settling and a 10 ns
vctrl ramp at 66 mV/ns, at least 50 steps a cycle at that code's highest frequency. Halving the
ramp rate halves the ramp's lag error (0.5 MHz) and doubles the time. The three corners can run
side by side (one core each). `--drift` takes about 2 min.

## Not done here

- Phase noise is not simulated; the target (-110 dBc/Hz at 1 MHz) is for the project's noise
  estimate. A Leeson figure from the tank alone (Rp about 290 Ohm differential at 4.5 GHz,
  0.85 V differential peak at the lock code, noise factor 3) is about -119 dBc/Hz at 1 MHz: a
  hand estimate, not a simulation.
- No layout or extraction yet, no mismatch samples (the bank's DNL under mismatch is untested).
- The coil has no coupling between its halves and no substrate loss beyond its series R.
