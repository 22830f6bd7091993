# Oscillator: vco = osc_core + coil

Cells: `cells/osc_core.spice` (drawn later), `cells/coil.spice` (never drawn), parent
`cells/vco.spice`. Bench: `benches/osc.py`, its measurements tested in `tests/test_osc.py`. The
tail codes that the decks hold are in `benches/tail.py`. Every figure here is from the schematic
with estimated wire loads, loaded by the real divider input (`div_cml23`), output buffer (`outbuf`,
50 fF on each output) and amplitude detector (`amp_det`) and biased by the real `bias` cell, unless
it says otherwise. Nothing here is from an extracted layout yet.

## Topology

```
            vdd
             |  ct
        +---coil---+        coil: 2 x 0.6 nH, 1.70 Ohm each (Q = 10 at 4.5 GHz), 40 fF per end
   outp |          | outn
        +--+----+--+        xf: 0.39 pF differential (cap_cmim)
        |  |    |  |        varactors: gate on the tank, source/drain on vctrl (0.38 pF to vss)
        |  bank x6 |        bank: per bit, cap - NMOS switch - cap, switch nodes near vdd/2 when off
        |          |
       xm1 ><  xm2          40u/0.13u cross-coupled pair
          \    /
           tail             62 + 6 t units (2u/0.5u) of the ibias diode, t = t[3:0]
```

- Frequency falls as the code rises (code c switches in c units) and rises with vctrl.
- en = 0 grounds the tail mirror's gate and unpowers the bank's off-state drive: the vco then draws
  47 nA (tt, operating point) and ibias is still sunk by the core's own diode (0.56 V at 50 uA).
- The coil's centre tap is on vdd, so the tank swings around vdd.

## Sizes and why

| part | size | reason |
|---|---|---|
| coil | 1.2 nH diff., Q = 10 at 4.5 GHz, 40 fF a end | the architecture's pi model; the spiral's substrate capacitance returns to ct, an AC ground |
| pair | 2 x 40u/0.13u | loop gain above 2 at ss on code 63 (3.95 GHz, lowest coil Rp): 0.71 V diff. there; 24u gave 0.5 V |
| tail, fixed | 62 units of the 2u/0.5u diode | code 0 stays under the 0.75 V target at ff with the detector's threshold 10 % low (below) |
| tail, switched | groups of 6, 12, 24 and 48 units, each behind an NMOS in its drain (1.5u/0.13u a unit) | 6 units a code, about 0.05 V of code 63's swing; gates stay on tg (below) |
| varactor | 100 x 2u/0.13u a side, rfmode=1 | enough range below the 0.65 V lock point at every corner; l = 0.13u puts the kit's C-V step 0.1 V lower in vctrl than 0.3u (Q near 70 in inversion) |
| vctrl decoupling | 0.38 pF cap_cmim | the varactors' even-order C-V draws a 2f current; it holds vctrl's ripple to 0.05 to 0.15 V pp |
| xf | 0.39 pF differential | places the band at 4.09 to 5.1 GHz at tt; layout parasitics come back out of it |
| bank unit | 3.2u x 3.2u cap_cmim (15.8 fF) each side, 8u/0.13u switch (79 Ohm) | about 11 fF a side per unit: 12 MHz a step at 4.5 GHz; unit Q near 55; 3u switches left 0.33 V at ss |
| bank trims | bits 0 to 4: +1.75, 0.85, 0.45, 0.2, 0.1 % in side | each switch node has about 1 fF that does not scale with its bit; untrimmed, a carry into the MSB stepped 16 MHz against 12 |
| off-state drive | each switch node on two equal rhigh resistors, to vss and to a per-bit inverter on vdd; 2 kOhm Thevenin at the MSB, scaled with the bit, 20 kOhm for bits 0 and 1 | off nodes rest near vdd/2 and swing about 0.35 V, so no junction forward-biases and no pair sees 1.5 V; every bit settles within 15 ns of a change (below) |
| wire loads | 15 fF on each tank rail, 0.5 + 0.3 fF per unit on each switch node, 20 fF vctrl, 10 fF tail | estimates until the layout |

## Tail and amplitude code

No open-loop bias holds the tank between its swing floor at the slow corners and the varactor's
oxide limit at the fast ones (design review R26), so the tail current is set by a code. The tail
is built from units of the ibias diode (2u/0.5u). 62 units are always on, and groups of 6, 12, 24
and 48 units are switched by t0 to t3, so code t gives 62 + 6t units. Each group has an NMOS switch
in its drain, and every unit's gate stays on the filtered mirror line tg. Switching the gates
instead would share tg's charge with the empty gates and starve the tank for several ns (R28).

The logic finds the code with the bank at code 63, where the swing is least, and vctrl preset to
vmid (0.542 vdd). Its successive approximation from the MSB keeps a trial whose swing is below the
detector's threshold (amp_high low), and the code held is one above the last trial kept: the least
code whose swing at code 63 reaches 0.75 V differential peak. Code 0 reaching the threshold, or
code 15 missing it, ends in cal_fail. The code is held in lock and in standby.

The sizes come from the current that code 63 needs for 0.75 V at vmid at each corner and crossing,
and from the bias cell's ib_osc there (docs/bias.md, Results). A unit carries 0.85 to 0.95 of
ibias, because the tail node sits 0.1 to 0.2 V below the diode. About 73 units are needed at ff
and 129 at ss, and 65 to 143 with the detector's threshold 10 % off. 62 fixed units keep code 0
below the target everywhere, and code 15 (152 units) reaches it everywhere. Over this 2.3 to 1
span a step of 6 units is as fine as four bits allow, and it moves code 63's swing by about
0.05 V.

The drain switches are sized at 1.5 um a unit, so their drop at the group's current is a few tens of mV
and the units stay saturated. When a group is switched on, its drain node charges from vss to the
tail node, a few tens of fF against the pair's sources.

The codes below are held in `benches/tail.py`. Every one comes from the bench's own calibration,
with amp_det loading the tank (`python3 benches/osc.py --corner C` for tt, ss and ff, `make
crossings BENCH=osc CORNER=C` for the crossings). The earlier estimates for the crossings were
right except at ss_bcs, where the bench picks 4 against the estimated 3.

| point | ib_osc (uA) | tail_code | units | tail_amp_vpk | tail_below_vpk | source |
|---|---|---|---|---|---|---|
| tt | 50.3 | 5 | 92 | 0.757 | 0.704 | bench |
| ss | 44.3 | 11 | 128 | 0.784 | 0.746 | bench |
| ff | 57.4 | 2 | 74 | 0.777 | 0.714 | bench |
| ss_cold | 50.5 | 7 | 104 | 0.774 | 0.725 | bench |
| ff_hot | 50.5 | 5 | 92 | 0.774 | 0.724 | bench |
| ff_wcs | 45.2 | 7 | 104 | 0.757 | 0.712 | bench |
| ss_bcs | 58.5 | 4 | 86 | 0.802 | 0.745 | bench |

## Results at the calibrated code

Command `python3 benches/osc.py --corner C` (by hand, two ngspice runs at once, machine load 7 to
9 on 8 cores), schematic with estimated wire loads and the amp_det cell of the same hour.

| figure | tt | ss | ff |
|---|---|---|---|
| f_low_ghz / f_high_ghz | 4.0649 / 5.0855 | 3.9519 / 4.9673 | 4.1874 / 5.1763 |
| overlap_mhz | 159.8 | 133.3 | 170.9 |
| lock_code, kvco_mhz_per_v | 32, 388 | 24, 328 | 41, 403 |
| fine_below_mhz / fine_above_mhz (at 0.65 V) | 109.4 / 94.3 | 103.2 / 76.5 | 101.2 / 102.6 |
| amp_vpk / amp_max_vpk | 0.726 / 1.028 | 0.753 / 1.137 | 0.747 / 0.993 |
| power_mw / power_max_mw | 5.71 / 6.10 | 6.33 / 6.59 | 5.67 / 6.29 |
| vmax_channel_v / vmax_channel_tail_v | 1.392 / 1.291 | 1.384 / 1.392 | 1.393 / 1.395 |
| vmax_junction_v / vmax_vds_v | 1.663 / 1.208 | 1.667 / 1.256 | 1.700 / 1.268 |
| tail_settle_ns / tail_unsettled | 1.71 / 0 | 2.09 / 0 | 1.35 / 0 |
| tail_step_min_vpk / tail_step_dip_pct / tail_step_df_mhz | 0.648 / 2.4 / 2.15 | 0.611 / 2.1 / 1.42 | 0.707 / 1.0 / 2.70 |
| bank_settle_ns (bit) | 10.03 (2) | 12.27 (2) | 7.37 (2) |
| pushing_mhz_per_v | -361.3 | -339.4 | -360.1 |
| steps, run_s, wall | 227 283, 1342 s, 13.9 min | 221 876, 1292 s | 233 834, 1381 s |

At tt, ss and ff vmax_channel_v is the varactor read as gate to bulk near vctrl 0.9 V, where the rule
bounds it at 1.4 V. vmax_channel_tail_v at tt is lower because that ramp went on code 63. The
tail-high ramp's code is picked by vmax_channel_v. tail_step_min_vpk is the settled swing of the
lowest code stepped (code 3 at tt), and the dips stay within 2.4 %. Every run printed its figures
and then failed on the earlier table, which held code 8.

## Lock point at vmid and drift after calibration

The logic's frequency search leaves vctrl at vmid (0.542 vdd), so the bench takes the lock code,
Kvco, the fine range, the bank bits and the pushing there (Bench, Lock search). At ss and tt the
lock code is unchanged from the former 0.65 V point. At ff vmid is 0.683 V, the lock code moves
from 41 to 42, and the range above the lock point falls by 13.5 MHz.

| figure | tt | ss | ff |
|---|---|---|---|
| vmid (V) | 0.6504 | 0.6179 | 0.6829 |
| lock_code, at 0.65 V / at vmid | 32 / 32 | 24 / 24 | 41 / 42 |
| kvco_mhz_per_v, at 0.65 V / at vmid | 388 / 388.7 | 328 / 330.0 | 403 / 412.3 |
| fine_below_mhz, at 0.65 V / at vmid | 109.4 / 109.5 | 103.2 / 103.0 | 101.2 / 113.7 |
| fine_above_mhz, at 0.65 V / at vmid | 94.3 / 94.1 | 76.5 / 76.4 | 102.6 / 89.1 |
| pushing_mhz_per_v at vmid | -368.2 | -327.2 | -380.1 |

The figures at 0.65 V are those of Results at the calibrated code, from the bench before the change.

The drift after calibration is run by the bench itself at every corner (Bench, Drift after
calibration). A tank calibrated at one end of the temperature range keeps its tail and bank codes
while the die moves to the other end, and the loop must then still reach 4.5 GHz inside the
window with a full bank step of search residual on the same side.

| figure | tt | ss | ff |
|---|---|---|---|
| tail code / bank code, calibrated at -40 C | 4 / 32 | 7 / 24 | 2 / 42 |
| tail code / bank code, calibrated at 125 C | 7 / 32 | 11 / 24 | 4 / 41 |
| drift_warm_mhz (cold codes, -40 to 125 C, at vmid) | -5.9 | -1.7 | -7.5 |
| drift_cool_mhz (hot codes, 125 to -40 C, at vmid) | +1.1 | -4.1 | +4.4 |
| bank step at the held code, cold / hot (MHz) | 12.2 / 14.6 | 13.6 / 15.7 | 11.0 / 11.2 |
| fine range above, warmed / cooled (MHz) | 83.2 / 63.2 | 77.5 / 53.7 | 73.5 / 76.4 |
| fine range below, warmed / cooled (MHz) | 95.3 / 94.7 | 94.8 / 85.2 | 90.2 / 92.3 |
| fine_margin_above_mhz (over 30 MHz) | 33.2 | 23.7 | 43.5 |
| fine_margin_below_mhz (over 80 MHz) | 14.7 | 5.2 | 10.2 |
| fine_drift_margin_mhz | 14.7 | 5.2 | 10.2 |

- Every figure is from the schematic with estimated wire loads, from the runs
  `signoff sim signoff/pll.toml osc --corner C` in notes/runs.md. The ff run came before the
  last change to the drift runs' start guesses. Earlier runs with other start guesses agree with
  the tt column within 0.3 MHz and with the ss column within 0.6 MHz (the range below, cooled),
  which is how far a held point moves with its start.
- The drift at vmid is a few MHz each way. The earlier drift run (Drift after calibration, below)
  found 29 MHz with one tail held at every temperature and no calibration at either end. The
  warm-up run with the codes held moved code 0 by -7.5 MHz at 0.65 V, in line with these figures.
- The range below the lock point binds at every corner. At tt and ss the hot calibration, run
  cold, leaves the least range above (63.2 and 53.7 MHz), and at ff the cold calibration run hot.
  Below, the full bank step (11 to 16 MHz) is a larger deduction than the drift.

The margins that remain bound the slow supply drift after calibration, at the pushing measured
at vmid. A supply that rises lowers the frequency and takes range above the lock point, and one
that falls takes range below.

| corner | supply rise allowed (mV) | supply fall allowed (mV) |
|---|---|---|
| tt | 90 | 40 |
| ss | 72 | 16 |
| ff | 114 | 27 |

These hold on top of the worse temperature direction and a full step of residual. At ss a slow
supply fall of 16 mV (1.4 % of 1.14 V) after a hot calibration and a cold run uses the rest of the
range below.

## Crossings

Command `signoff sim signoff/crossings/pll_crossings.toml osc -j 1 --corner C`, as `make crossings
BENCH=osc CORNER=C` runs it, one crossing at a time with other simulations on the machine. These
runs used the bench before its bank bits were moved to 6 ns (Bench, Bank settling), so the bits
changed at 2.5 ns and the level to return to was read from 1.2 ns.

| figure | ss_cold | ff_hot | ff_wcs | ss_bcs |
|---|---|---|---|---|
| tail_code | 7 | 5 | 7 | 4 |
| f_low_ghz / f_high_ghz | 3.9506 / 4.9887 | 4.2076 / 5.2019 | 3.8980 / 4.8854 | 4.2591 / 5.2786 |
| overlap_mhz | 143.0 | 170.6 | 137.4 | 168.3 |
| lock_code, kvco_mhz_per_v | 25, 364 | 44, 390 | 18, 374 | 50, 353 |
| fine_below_mhz / fine_above_mhz | 116.8 / 75.6 | 109.2 / 91.4 | 102.6 / 91.0 | 112.8 / 78.0 |
| amp_vpk / amp_max_vpk | 0.742 / 1.116 | 0.744 / 0.990 | 0.724 / 1.033 | 0.774 / 1.062 |
| power_mw / power_max_mw | 5.69 / 5.92 | 5.51 / 6.20 | 6.35 / 6.56 | 5.46 / 6.24 |
| vmax_channel_v / vmax_channel_tail_v | 1.388 / 1.378 | 1.390 / 1.393 | 1.401 / 1.450 | 1.392 / 1.391 |
| vmax_junction_v / vmax_vds_v | 1.641 / 1.211 | 1.602 / 1.151 | 1.719 / 1.265 | 1.633 / 1.186 |
| tail_settle_ns / tail_unsettled | 2.08 / 0 | 1.58 / 0 | 8 / 1 | 1.75 / 0 |
| tail_step_min_vpk / tail_step_dip_pct / tail_step_df_mhz | 0.583 / 3.3 / 2.66 | 0.664 / 0.8 / 3.82 | 0.563 / 1.8 / 5.42 | 0.743 / 2.2 / 3.00 |
| bank_settle_ns (bit) / bank_unsettled | 20 (2) / 4 | 5.41 (5) / 0 | 20 (2) / 6 | 5.15 (5) / 0 |
| pushing_mhz_per_v | -387.8 | -366.5 | -333.3 | -361.1 |
| steps, run_s, wall | 249 680, 1467 s, 14.2 min | 200 730, 1332 s, 13.5 min | 235 410, 1746 s, 17.7 min | 226 184, 1639 s, 17.2 min |

- Band, swing and oxide hold at every crossing. The band is lowest at ff_wcs (3.898 to 4.885 GHz)
  and highest at ss_bcs (4.259 to 5.279 GHz), because the passives move the tank's capacitance
  more than the process does. The lock code follows from 18 to 50. The largest oxide voltage is
  1.450 V at ff_wcs with the tail 10 % high. Kvco at the lock point is 353 to 390 MHz/V, above
  the 250 to 350 aimed at, as at tt and ff.
- At ss_bcs the rows were not read, because `benches/tail.py` still held the estimate 3 and the
  bench stops on a disagreement. Its printed figures meet every row, and the table now holds 4.
- bank_settle failed at ss_cold and ff_wcs (20 ns, the whole window). In every case it was the
  change back of an off bit (2, 3 or 5) whose switch nodes returned 13 to 14 mV from the level
  read before the change. That level had not settled (Bench, Bank settling). Re-read by hand from
  the same waveforms, with the level to return to taken as the record's own mean over its last
  4 ns, the slowest change is 12.20 ns at ss_cold and 12.45 ns at ff_wcs (bit 2, first change,
  which the bench reads the same way).
- tail_settle at ff_wcs read 8 ns, the whole window, and so met its row. After the step from code
  3 to 4 and back the swing came to rest 5.0 mV (0.9 %) under its level before the step, with
  single cycles beyond the 1 % band (5.7 mV), and was still there when the run ended. In the
  rerun below the level before the step was flat from 2 to 6 ns, so the start is not the cause.
  A held run of the same step with a 32 ns window after the step back (by hand, schematic) shows
  tg, the mirror line, kicked 1.3 mV low by the switched drains and recovering with a time
  constant of about 10 ns, and the swing with it. The swing stays within the 1 % band from about
  7 ns after the step back. The 8 ns window with its 4 ns tail cannot show that, so the bench now
  gives no tail_settle_ns for such a step, and the row is not measured at ff_wcs.

A rerun at ff_wcs with the bits, and in that run also the tail steps, at 6 ns (241 509 steps) gave
the same band, swing and stress figures and bank_settle_ns 12.86 (bit 2, none unsettled). The tail
step 3 to 4 was again unsettled, so it printed no tail_settle_ns. The tail steps were then put back
at 2.5 ns, because the later start did not change them.


## Bench

`benches/osc.py` runs the vco (`cells/vco.spice`) in ngspice, one process a run, with trap
integration and at least 50 steps a cycle. vctrl comes from a voltage source through 0.5 kOhm
(rppd) and the core's own decoupling, so it is a filter node and not a driven one. The bank bits
and the enable come from DC sources through 1 kOhm (rppd). Run by hand, the bench replaces a
missing load or bias cell by an estimate on a deck line marked TEMPORARY. Each cycle between rising
zero crossings of the differential tank voltage gives a frequency, the mean of vctrl over the
cycle, the cycle's differential peak and its mean supply current.

The sign-off run (`python3 benches/osc.py --corner C`, which `signoff sim signoff/pll.toml osc
--corner C` calls) first finds the tail code as the logic would. Every later run but the drift's
holds that code. They are held runs at the window's ends, three ramps, a lock search, the bank bits
and the tail switched in a running tank, two supply steps, and the drift's own calibrations and
held runs at -40 C and 125 C. The bench decks carry `.option rshunt=1e12`, because at ss, 1.14 V,
-40 C the operating point otherwise fails source stepping.

### Amplitude calibration

The bench runs the logic's search on held runs of code 63 with vctrl's source at vmid (0.542 vdd).
Each trial is accepted as a held point below, and in addition its swing must move by 3 mV or less
from the first measured pair of cycles to the last. A trial's swing is the mean differential peak
of its four measured cycles, and it is compared with 0.75 V. The code found is printed as
tail_code. If `benches/tail.py` holds another code for the corner, the bench still prints every
figure and then fails, naming both codes.

### Held runs

Every code is run with vctrl's source held at 0.90 V and then at 0.30 V, codes in rising order.
A held run starts near its steady state:

- the tail node is preset (`.ic`) to the mean it ran at in the code below at the same vctrl,
- the kick (each side's offset from vdd at t = 0) is scaled to the amplitude that the code below
  settled to, within 20 to 80 mV,
- vctrl starts up to 30 mV below its source, because the tank's start lifts it by a few mV and it
  then needs about 0.9 ns to settle through the 0.5 kOhm.

After 1.2 ns we measure two pairs of whole cycles. They are read as pairs because the divider's
first cell loads alternate cycles differently. The frequency is the four cycles over their span.
A point is accepted when:

- the two pairs' frequencies differ by 0.2 MHz or less,
- vctrl's mean over the four cycles is within 2 mV of its source,
- the tail's mean is within 2 mV of its preset.

Otherwise the point is run again from what it measured (tail, amplitude, vctrl offset), with 1.5
times the settling after a drift or a vctrl miss. The bench fails after 4 runs of one point.
Code 0 has no code below, so its first held run has no tail preset and is always run again. The time
step of a code is bounded at 50 steps a cycle at 1.03 times the frequency of the code below at
0.90 V (5.5 GHz for code 0). The held points go to `osc_points.csv` in the run folder.

### Ramps

Codes 0 and 63 and the lock code are ramped through the window. The tank is kicked 40 mV either
side of vdd with vctrl's source at 0.27 V and settles for 1.5 ns. The source then ramps at
66 mV/ns to 0.93 V, and on for another 1.6 ns because vctrl lags the source by up to 0.9 ns
(1.8 pF at ss). The tail starts at the mean of the code's held 0.30 V run. If the tail's mean over
the first four cycles after the settling differs from the preset by more than 2 mV, the ramp is
run again from that mean, up to 4 runs.

The figures at the grid points (0.30 to 0.90 V, 50 mV apart) come from the 8 cycles whose vctrl
is nearest the point, by a quadratic fit of frequency on vctrl evaluated at the point. The fit's
slope is Kvco. The cycles must lie on both sides of the point, so nothing is extrapolated. Ramping
up and down at this rate differed by 0.5 MHz at most between 0.35 and 0.8 V and by 1.0 MHz at
0.9 V (code 32, tt), so the ramp's lag moves a figure by about half that. Half the rate halves
the error and doubles the time. The ramps of codes 0 and 63 also record every terminal of the
core's kit MOS devices for the stress figures.

### Lock search

The lock point is vmid (0.542 vdd: 0.6504 V at tt, 0.6179 V at ss, 0.6829 V at ff), where the
logic's frequency search leaves vctrl. The frequency of every code at vmid is first predicted from
its two held ends and the shape of the ramped curves. The shape is the share of a code's range that
lies below vmid, taken from the ramps of codes 0 and 63 and interpolated linearly over the code. The
ramps' fits are read at vmid as well as at the grid points, and the grid's figures keep to the grid.
The code predicted nearest 4.5 GHz is then held at vmid as above, and its neighbours one at a time
towards 4.5 GHz, until
two adjacent codes bracket 4.5 GHz. The nearer of the two is the lock code (the lower code on a
tie). If code 63 is still above 4.5 GHz, or code 0 below it, that end is the lock code. The search
fails if the measured frequencies do not fall as the code rises. The lock code is then ramped
unless it is code 0 or 63.

### Bank settling

Each bank bit is switched in a running tank, one held run a bit at the lock code and vmid,
started from the lock code's own held run. The bit's source changes at 6 ns and changes back
20 ns later, with a 50 ps edge behind the same 1 kOhm as the static bits. After each change we
read two records:

- the frequency of each pair of cycles, against a band of 1 MHz,
- each switch node's mean over each cycle, against a band of 10 mV.

After the first change the settled value is the record's mean over the last 4 ns of the window.
After the change back it is the record's mean over the 2 ns before the first change, and the last
4 ns must agree with it. The settling time runs from the change to the end of the last pair or
cycle outside its band, and the slower record counts. A change still outside its band in the last
4 ns counts its whole window (20 ns), is named on stderr and is counted in bank_unsettled. The
bench finds the switch nodes in the netlist as the two internal nets of the NMOS that each bit's
port drives.

The held start needs the 6 ns. From the operating point an off switch node sits at vdd/2 and
falls to its level under the swing, about 20 mV lower at ss_cold, with a time constant near 3 ns
(a 25 ns held run of the lock point). With the change at 2.5 ns and the level read from 1.2 ns,
the nodes of the off bits at ss_cold and ff_wcs came back 13 to 14 mV away from that early level.
This read as 20 ns and failed bank_settle, although they settled in 11.5 ns.

### Tail steps

The tail code is stepped across a carry and back in a running tank, one held run a carry, at code
63 and vmid: the carry into bit 3 (7 to 8), and the carries into bits 1 and 2 nearest the
calibrated code. Each run starts from the held trial of its lower code and steps up 2.5 ns later
and back 8 ns after that, every changed bit through the same 1 kOhm with a 50 ps edge. After each
change we read the frequency of each pair of cycles against 1 MHz and each cycle's peak against
1 % of its settled value, as for the bank bits, with the level to return to read from 1.2 ns. A
change still outside its band at the end of its 8 ns window gives no tail_settle_ns, so the row
fails. Counted as its window it would read 8 ns, under the 15 ns limit.

### Pushing and stress with the tail high

Pushing is read from two held runs of the lock code at the corner's vmid with every supply of the bench at
the corner's vdd less and plus 10 mV, each started from the lock point's own presets. The slope
keeps its sign.

The code (0 or 63) with the larger vmax_channel_v is ramped again with the core's bias current
10 % high. An `.op` run measures the bias cell's current into the core, and a current source
beside the bias cell adds 10 % of it, so the tail's mirror raises the tail current by the same
share.

### Drift after calibration

The bench calibrates the tank as the logic would at -40 C and at 125 C, with the corner's process,
supply and passives. At each temperature the tail search runs at code 63 and vmid as above, and a
lock search at vmid then starts from the corner's lock code and walks towards 4.5 GHz until two
adjacent codes bracket it. The nearer code is held, and the step to its neighbour across 4.5 GHz
is the most that the search can leave. Each pair of codes is then held at the other temperature,
at vmid and at both ends of the window. Where the corner's own temperature is one of the two, its
calibration, lock search and held ends are the same runs and are reused.

The fine range left after the drift is taken with a full step of residual on the side being read:

- above = f(run temperature, 0.90 V) - 4.5 GHz - step,
- below = 4.5 GHz - step - f(run temperature, 0.30 V).

The least above, less 30 MHz, and the least below, less 80 MHz, are the two margins, and the lesser
is fine_drift_margin_mhz. A failed drift run leaves these figures out and fails the bench after the
other figures are printed.

### Figures

Every figure is from the schematic with estimated wire loads.

| figure | run | definition |
|---|---|---|
| f_low_ghz | held | lowest frequency of the held ends (code 63, 0.30 V) |
| f_high_ghz | held | highest frequency of the held ends (code 0, 0.90 V) |
| overlap_mhz | held | least over c of f(c+1, 0.90 V) - f(c, 0.30 V), the top of code c+1's range less the bottom of code c's, negative for a gap |
| lock_code | lock search | the code nearest 4.5 GHz at vmid |
| fine_below_mhz | held, lock code | 4.5 GHz less the lock code's frequency at 0.30 V |
| fine_above_mhz | held, lock code | the lock code's frequency at 0.90 V less 4.5 GHz |
| kvco_mhz_per_v | ramp of the lock code | slope of the fit at vmid |
| power_mw | ramp of the lock code | the vco's supply power at vmid |
| amp_vpk, amp_max_vpk | held and ramps | least and largest differential tank peak, averaged over a held point's four cycles or over the fit's cycles at a ramp's grid point, every code at the calibrated tail |
| power_max_mw | held and ramps | largest supply power |
| vmax_channel_v | ramps of codes 0 and 63 | largest oxide voltage of any core device while vctrl is in the window, under the rule below |
| vmax_bulk_v | ramps of codes 0 and 63 | largest \|Vgb\|, \|Vdb\|, \|Vsb\| of any core device, the former reading, kept for comparison |
| vmax_junction_v | ramps of codes 0 and 63 | largest reverse voltage of any drain or source junction |
| vmax_vds_v | ramps of codes 0 and 63 | largest \|Vds\| of any core device |
| vmax_channel_tail_v | ramp with the tail 10 % high | vmax_channel_v of that ramp |
| tail_code | calibration | the least code whose swing at code 63 and vmid reaches 0.75 V |
| det_loaded | | 1 when amp_det loads the tank, 0 when its bias diode stands in |
| tail_amp_vpk, tail_below_vpk | calibration | the swing of that trial and of the code below it |
| tail_settle_ns | tail steps | slowest settling over the carries and both directions, frequency to 1 MHz and swing to 1 % |
| tail_unsettled | tail steps | changes still outside their band at the end of their window |
| tail_step_min_vpk | tail steps | least cycle peak after the first change, over every carry |
| tail_step_dip_pct | tail steps | how far that peak lies under the lower of its run's two settled swings |
| tail_step_df_mhz | tail steps | largest distance of a pair's frequency from its value before the first change |
| bank_settle_ns | bit switching | slowest settling over the six bits and both directions |
| bank_settle_bit | bit switching | the bit of bank_settle_ns (the lower bit on a tie) |
| bank_unsettled | bit switching | changes still outside their band at the end of their window |
| pushing_mhz_per_v | supply steps | (f at vdd + 10 mV less f at vdd - 10 mV) / 20 mV, lock code at vmid |
| end_drift_mhz | held | largest change of frequency from the first measured pair of cycles to the last, over every accepted held point (0.2 MHz at most by the acceptance) |
| reruns | held and ramps | runs beyond the first of each point and ramp, drift runs apart |
| vmid_v | | the lock point's vctrl, 0.542 vdd |
| drift_tail_code_cold, _hot | drift | the tail code calibrated at -40 C and at 125 C |
| drift_lock_code_cold, _hot | drift | the bank code nearest 4.5 GHz at vmid at that temperature |
| drift_warm_mhz | drift | f at 125 C less f at -40 C, at vmid with the codes calibrated at -40 C |
| drift_cool_mhz | drift | f at -40 C less f at 125 C, at vmid with the codes calibrated at 125 C |
| drift_step_cold_mhz, _hot | drift | the bank step between the held code and its neighbour across 4.5 GHz, at vmid and the calibration's temperature |
| fine_above_warm_mhz, _cool | drift | f at the run's temperature and 0.90 V, codes held, less 4.5 GHz and the step |
| fine_below_warm_mhz, _cool | drift | 4.5 GHz less the step and f at the run's temperature and 0.30 V, codes held |
| fine_margin_above_mhz | drift | the lesser of the two above, less 30 MHz |
| fine_margin_below_mhz | drift | the lesser of the two below, less 80 MHz |
| fine_drift_margin_mhz | drift | the lesser of the two margins |
| drift_reruns, drift_steps | drift | the drift runs' reruns and accepted time steps (in steps as well) |
| run_s, steps | every run | wall time of the ngspice runs and their accepted time steps |

### By hand

- `python3 benches/osc.py --table --corner C` gives the full table. It ramps every code through the
  13 grid points, each ramp's tail preset from the code below (from a held 0.30 V point for code
  0), and writes `osc_table.csv` to the run folder. It prints the band, lock, amplitude, power and
  stress figures over the whole table, with kvco and power at the table's lock code, and adds
  step_max_mhz and step_min_mhz, the largest and smallest f(c) - f(c+1) at 0.65 V. It costs 64 ramps, about 18.5 min a corner or
  more.
- `python3 benches/osc.py --drift` gives the drift after calibration (below).
- `python3 benches/osc.py --warmup --corner C` (tt, ss or ff) gives the warm-up with the codes held
  (below).
- `python3 benches/osc.py --plot` draws `docs/osc_tuning.png` from the corners' tables
  (`build/run/osc/<corner>/osc_table.csv`).

## Earlier measurements

The tables of this section and the tuning-curve plot are from the core before the amplitude
control (fixed tail of 100 units, the bias cell before its flattening). They are kept because the
plot is drawn from them; the current figures are in Results at the calibrated code and Crossings
above. Sign-off bench, `signoff sim signoff/pll.toml osc --corner C`, schematic with estimated
wire loads.

| figure | tt (1.2 V, 27 C) | ss (1.14 V, 125 C) | ff (1.26 V, -40 C) | aim |
|---|---|---|---|---|
| f_low_ghz | 4.0815 | 3.9670 | 4.2035 | tt <= 4.15, every corner <= 4.35 |
| f_high_ghz | 5.1106 | 4.9971 | 5.1962 | tt >= 4.95, every corner >= 4.65 |
| overlap_mhz | 165.0 | 139.9 | 173.7 | >= 1 |
| kvco_mhz_per_v | 386 | 331 | 399 | about 250 to 350 |
| lock_code | 34 | 26 | 43 | |
| fine_below_mhz | 110.8 | 108.5 | 101.5 | >= 80 |
| fine_above_mhz | 91.9 | 72.4 | 100.1 | >= 30 |
| amp_vpk / amp_max_vpk | 0.700 / 1.079 | 0.695 / 1.154 | 0.754 / 1.080 | ss >= 0.6 |
| power_mw / power_max_mw | 5.29 / 5.34 | 5.59 / 5.65 | 5.50 / 5.56 | <= 8 |
| vmax_channel_v | 1.381 | 1.340 | 1.462 | <= 1.5 |
| vmax_bulk_v | 1.705 | 1.691 | 1.764 | <= 1.5, not met (see below) |
| end_drift_mhz | 0.198 | 0.200 | 0.199 | |
| reruns | 14 | 12 | 21 | |

### Bank settling, pushing and stress with the tail high

Sign-off bench with the new off-state drive, `signoff sim signoff/pll.toml osc --corner C --out
build/signoff/osc_helper_C`, schematic with estimated wire loads. Its band rows are within 6.5 MHz
of the table above at every corner (f_high_ghz at ff 5.2033 against 5.1962).

| figure | tt | ss | ff |
|---|---|---|---|
| bank_settle_ns (bit, direction) | 9.80 (3, off) | 11.40 (2, off) | 7.39 (5, on) |
| bank_unsettled | 0 | 0 | 0 |
| pushing_mhz_per_v | -365.4 | -337.2 | -359.1 |
| vmax_channel_v | 1.356 | 1.313 | 1.432 |
| vmax_channel_tail_v | 1.391 | 1.349 | 1.469 |
| power_mw / power_max_mw | 5.59 / 6.00 | 5.94 / 6.24 | 5.74 / 6.39 |
| amp_vpk / amp_max_vpk | 0.699 / 1.012 | 0.693 / 1.080 | 0.752 / 1.009 |

Settling by bit and direction (ns), first change / change back from the lock code:

| bit | tt (code 34) | ss (code 26) | ff (code 43) |
|---|---|---|---|
| 0 | 2.73 on / 2.54 off | 2.95 on / 2.78 off | 2.06 off / 2.46 on |
| 1 | 4.92 off / 5.48 on | 5.36 off / 5.70 on | 4.04 off / 4.64 on |
| 2 | 8.36 on / 9.59 off | 8.82 on / 11.40 off | 7.24 on / 7.37 off |
| 3 | 8.45 on / 9.80 off | 8.08 off / 8.86 on | 6.38 off / 7.22 on |
| 4 | 8.15 on / 9.09 off | 7.88 off / 8.52 on | 6.97 on / 7.04 off |
| 5 | 7.76 off / 8.62 on | 8.74 on / 10.88 off | 6.44 off / 7.39 on |

- The switch nodes set every time. The frequency is within 1 MHz about 5 ns after the MSB changes,
  and the nodes reach 10 mV with a time constant near 2 ns.
- With the former drive (20 kOhm to a 0.6 V rail from a 60 kOhm divider), turning the MSB off at
  tt left both nodes near -0.30 V and the tank creeping 1 MHz/ns for the whole 20 ns window, and
  turning it back on left the nodes 8 mV high 18 ns later (by hand, same run form). The channel
  charge kicks the nodes below vss, where the junctions rectify the swing, so the pull-up must be
  strong. Each node now sits on two equal rhigh resistors, to vss and to a per-bit inverter on
  vdd, sized with the bit to 2 kOhm Thevenin at the MSB. Bits 0 and 1 keep 20 kOhm.
- Cost of the mend: an off bit draws vdd/(2R) a node, 0.62 mA with the whole bank off, so the
  lock point's power rose from 5.29 to 5.59 mW at tt. The resistors load the off nodes, which
  lowered the top of the band's swing (amp_max_vpk 1.079 to 1.012 V at tt) and with it the
  varactor's stress (vmax_channel_v 1.462 to 1.432 V at ff). The least swing is on code 63, where
  every bit is on, and did not move (0.699 V at tt).
- With the tail 10 % high the worst gate-to-channel voltage at ff is 1.469 V, on the varactor at
  code 0 near vctrl 0.3 V, under 1.5 V without a change to the tail.
- Pushing is negative at every corner, close to -Kvco, as the varactor's gate sits at vdd
  through the coil's centre tap.

In the CI's sign-off run (README, Results) the earlier all-ramp bench printed 4.082 GHz, 5.109 GHz
and 164 MHz for the first three rows at tt, 3.967, 4.994 and 139 at ss, and 4.204, 5.196 and 173
at ff. The held ends agree
with the ramps' fits within 3.1 MHz (f_high_ghz at ss). The lock search reached its code in two
held runs at ss and ff. Kvco at the lock point is above the 250 to 350 MHz/V aimed at, except at
ss.

### Full table

These tables were made by hand with the bench's earlier sign-off run, which ramped every code from
a kick alone, without the tail preset that `--table` now uses (`python3 benches/osc.py --corner
C`, one run a corner). The figure below was drawn from them. Schematic with estimated wire loads.

| figure | tt | ss | ff |
|---|---|---|---|
| f_low_ghz (code 63, 0.3 V) | 4.086 | 3.971 | 4.208 |
| f_high_ghz (code 0, 0.9 V) | 5.114 | 5.000 | 5.201 |
| overlap_mhz (least, codes 62/63) | 164 | 139 | 174 |
| kvco_mhz_per_v (code 32, 0.65 V) | 382 | 312 | 415 |
| step at 0.65 V, max / min (MHz) | 17.5 / 10.1 | 18.5 / 10.3 | 16.1 / 9.7 |
| steps near the lock code (MHz) | 12.3 to 13.1 | 13.7 to 14.4 | 10.8 to 11.2 |
| lock_code | 35 | 26 | 43 |
| fine_below_mhz | 117 | 104 | 97 |
| fine_above_mhz | 82 | 75 | 104 |
| amp_vpk, least / largest (V) | 0.72 / 1.09 | 0.71 / 1.18 | 0.78 / 1.09 |
| power_mw (code 32, 0.65 V) / largest | 5.40 / 5.48 | 5.71 / 5.76 | 5.58 / 5.69 |
| vmax_channel_v | 1.40 | 1.35 | 1.48 |
| vmax_bulk_v | 1.72 | 1.71 | 1.77 |

In these tables the band keeps 4.4 to 4.6 GHz at every corner with 190 MHz to spare at the least
(ff, bottom), so the extraction has room against the 50 MHz asked. The largest steps are at the
top of the band (code 0 to 4), because a binary bank of equal units steps as f cubed, and
(5.1/4.1)^3 = 1.9 from top to bottom. At code 32 Kvco is 382 MHz/V at tt and 415 MHz/V at ff.
The range below 0.65 V is the binding side at ff (97 MHz against 80), so the varactor was not made
smaller, and the loop's Icp is to be scaled from these figures. The curves are compressive below 0.45 V
(Kvco 100 to 200 MHz/V at 0.3 V) and near linear above.

Other checks (tt, by hand, schematic, before the bank's drive was changed): en = 0 left 47 nA in
the vco's supply and the ibias port sat at 0.56 V at 50 uA. The en = 0 current has not been
measured again with the new drive, whose supply switch (xmh) is off then. `kvco(s, 32, 0.65)` gave 380.8 MHz/V, against 382 from
the table's fit.

![tuning curves](osc_tuning.png)

## Drift after calibration

This run holds one tail at every temperature, with no calibration at either end. The sign-off
bench now runs the drift itself (Lock point at vmid and drift after calibration).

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
- Supply: -347 MHz/V at 0.65 V from these runs (the tank, and so the varactor's gate, sits at
  vdd: pushing is about -Kvco); the sign-off bench's pushing_mhz_per_v is above. A 5 % supply
  step after calibration moves the frequency about 21 MHz.

## Warm-up with the codes held

Command: `python3 benches/osc.py --warmup --corner tt` (`make warmup`), tt process, 1.2 V, typical
passives. The tail code is calibrated at -40 C and at 125 C as in the sign-off bench. Each code is
then held at both temperatures, code 63 held at 0.30 V for the least swing and code 0 ramped
through the window for the stress. The whole run took 3.3 minutes.

| calibrated at | run at | tail_code | amp_vpk, code 63 at 0.30 V | vmax_channel_v, code 0 | vmax_junction_v |
|---|---|---|---|---|---|
| -40 C | -40 C | 4 | 0.725 | 1.385 | 1.660 |
| -40 C | 125 C | 4 | 0.609 | 1.392 | 1.610 |
| 125 C | 125 C | 7 | 0.754 | 1.382 | 1.687 |
| 125 C | -40 C | 7 | 0.880 | 1.411 | 1.756 |

The frequency at the far end less that at the calibration's end, with bank and tail codes held:

| direction | code 63 at 0.30 V | code 0 at 0.65 V |
|---|---|---|
| calibrated at -40 C, run at 125 C | +7.3 MHz | -7.5 MHz |
| calibrated at 125 C, run at -40 C | -4.5 MHz | +0.8 MHz |

- Both directions hold the swing floor (0.6 V) and the oxide limit (1.5 V).
- Warming is the tight direction. The hot tank needs three codes (18 units) more for the same
  swing, so a code calibrated cold leaves 0.609 V at 125 C, 9 mV above the floor.
- Cooling raises the least swing to 0.88 V and the varactor's oxide voltage to 1.411 V.
- The warm-up reads the bank's two ends only. The lock point's drift is the drift run's (code 32,
  -29 MHz at 0.65 V, above).

The same run at ss (1.14 V, wcs passives) and ff (1.26 V, bcs passives), `make warmup CORNER=ss`
and `CORNER=ff`, schematic:

| corner | calibrated at | run at | tail_code | amp_vpk, code 63 at 0.30 V | vmax_channel_v, code 0 | vmax_junction_v |
|---|---|---|---|---|---|---|
| ss | -40 C | -40 C | 7 | 0.744 | 1.395 | 1.644 |
| ss | -40 C | 125 C | 7 | 0.594 | 1.385 | 1.573 |
| ss | 125 C | 125 C | 11 | 0.758 | 1.386 | 1.669 |
| ss | 125 C | -40 C | 11 | 0.917 | 1.395 | 1.757 |
| ff | -40 C | -40 C | 2 | 0.746 | 1.387 | 1.699 |
| ff | -40 C | 125 C | 2 | 0.658 | 1.380 | 1.666 |
| ff | 125 C | 125 C | 4 | 0.770 | 1.398 | 1.718 |
| ff | 125 C | -40 C | 4 | 0.863 | 1.451 | 1.772 |

- At ss a code calibrated cold leaves 0.594 V when hot, 6 mV under the floor. This is the one
  warm-up case that misses.
- Holding one code more than the first that reaches the target fixes it (0.637 V at ss) and
  keeps cooling at ff under the oxide limit (1.486 V), by warm-up runs with the calibration
  changed in a driver. It moves the held code at every corner, so it waits for the next change
  of the core, when every bench and crossing is run again.
- A target a few percent higher moves no code, because a tail code is about 8 % of swing.

## Voltage stress

The coil's centre tap is on vdd, so the tank's top is vdd plus half the differential swing, 1.575 V
at tt and 1.635 V at ff at the 0.75 V target and more on the low codes. Held against 1.5 V as gate
to bulk, no allowed swing would pass. At the tank's top, however, the pair's gate and the
varactor's gate lie far above their source and drain, the channel is inverted and screens the
bulk, and the oxide sees gate to channel (design review R29). The bench therefore reads the
stress as follows, at every time point of the ramps of codes 0 and 63 while vctrl is inside the
window (0.30 to 0.90 V):

- A channel has formed when the gate lies more than 0.5 V beyond the nearer of source and drain
  (above, for an NMOS). 0.5 V is above the lv devices' threshold at every corner.
- With a channel, the oxide voltage is the larger of gate to source and gate to drain. Without
  one, it is gate to bulk.
- A junction's voltage is drain or source against bulk, reverse bias only.

The oxide figures are held to the plan's 1.5 V. The process specification (SG13G2 Process
Specification, Rev. 1.2, section 2.1, NMOS process control parameters) gives a junction
breakdown (BVNPW) of at least 12 V, a drain-to-source breakdown (BVDSSN013) of at least 2.0 V at
L = 0.13 um, and the NMOS gate at VGS up to 1.65 V at 125 C. The junctions are held to the
breakdown, and vmax_vds_v is shown against the 2.0 V. Note that the kit's lv MOS model cards also
carry safe-operating-area parameters of 1.6 V on every terminal pair (VDB_MAX and VSB_MAX among
them), which ngspice can flag. The tank's top passes 1.6 V on the low codes at tt and ff, so those
flags would fire on the pair's drain junction. A centre tap below vdd (the regulator of R16) is the
only route if that reading must hold.

The ramps run to about 1.0 V for their fits, and the stress is read inside the window only. There
the varactor's gate lies less than 0.5 V above vctrl near the tank's top, which the rule reads as
gate to bulk. Inside the window the same reading bounds the varactor at vctrl plus 0.5 V, so at
most 1.4 V. The largest gate-to-channel reading is the varactor at code 0 near vctrl 0.30 V.

## Cost of the bench (for CI)

| run | corner | wall time | accepted steps | reruns | ms a step |
|---|---|---|---|---|---|
| sign-off bench | tt | 662.6 s (11 min 4 s) | 124 420 | 14 | 5.33 |
| sign-off bench | ss | 622.2 s (10 min 23 s) | 117 380 | 12 | 5.30 |
| sign-off bench | ff | 686.9 s (11 min 28 s) | 130 620 | 21 | 5.26 |
| earlier all-ramp bench | tt | about 18.5 min | about 277 000 (4322 a code) | | 4.04 |
| with bit switching, pushing, tail high | tt | 1284 s (21 min 28 s) | 222 500 | 15 | 5.77 |
| with bit switching, pushing, tail high | ss | 1152 s | 219 370 | 22 | 5.25 |
| with bit switching, pushing, tail high | ff | 1438 s (24 min 1 s) | 230 330 | 26 | 6.24 |
| two runs at once | tt | 1028 s (10 min 5 s) | 222 495 | 15 | 4.62 |
| two runs at once | ss | 1116 s (10 min 52 s) | 219 366 | 22 | 5.09 |

The bit runs add about 87 000 steps a corner (six runs of 42.5 ns at 50 steps a cycle), and the
bench now takes about twice its former time with the machine full (load about 9 on 8 cores). That
is over the 15 minutes a corner that keeps it under half its 40-minute limit on a machine twice as
slow. At 25 steps a cycle the MSB's run stopped on "timestep too small" at tt, so the bit runs keep
50. The held runs cost about 2.4 s each beyond their steps (ngspice's start and operating point,
about 140 runs a corner).

The bench therefore keeps two ngspice runs going at once, one thread each. The held runs form two
chains, one for each end of the window. A point at 0.30 V waits for the code below at 0.90 V,
whose frequency sets its time step, and code 0 at 0.30 V waits for its own point at 0.90 V, so
every deck is the one the single chain wrote. The stress ramps of codes 0 and 63 run as a pair.
After the lock search, the six bit runs, the ramp with the tail high (with its bias operating
point), the two pushing runs and the lock code's ramp share the two threads. The decks and every
printed figure of the tt and ss runs are identical to the single-thread runs', and the wall time
fell from 21.4 to 10.1 minutes at tt and from 19.2 to 10.9 minutes at ss. The tt run saw a load of
5 to 5.3 on 8 cores (against about 9 before), which made each run about 20 % faster, so at the
earlier load it would take about 12.6 minutes. The ss run saw a load of 6.4 to 8.3. run_s is now
the sum of the runs' own times, so it exceeds the command's wall time.

The sign-off bench times are run_s of `signoff sim signoff/pll.toml osc --corner C`, with the
command's wall time in parentheses. ss and ff ran alongside other simulations. The sign-off bench
takes 45 % of the earlier bench's steps and 60 % of its time. In the ff run a held run took about
830 steps and 4 s (5.35 ms a step), and the three ramps 3558 to 4476 steps at 3.9 to 4.2 ms a
step. The held step costs more, probably because every short run pays its own ngspice start and
operating point. The step is dominated by the loads (div_cml23 102 kit MOS devices, outbuf 53,
bias 17, against the core's 29).

Reruns add a held run each. At ff, code 0 at 0.90 V settled only at its fourth and last run,
because it has no code below to start from. The three corners can run side by side, one core each.
Under `signoff sim` each corner started at the same time needs its own `--out`, because a second
run into the same folder is refused. `--drift` takes about 2 min, and `--table` about as long as
the earlier bench.

With the bank bits at 6 ns the tt run (`signoff sim signoff/pll.toml osc --corner tt`, 15.4 min
with other simulations running) took 234 588 steps against 227 283 before. Every row's figure is
within 0.3 % of the earlier run except bank_settle_ns, 8.50 ns (bit 3) against 10.03 ns (bit 2),
which the settled level to return to lowers, and vmax_channel_tail_v, 1.381 V against 1.291 V.
The tail-high ramp went on code 0 this time, because codes 0 and 63 tie on vmax_channel_v at
1.392 V. The steps go to the held ends and lock points (100 k), the bit runs (75 k), the tail
steps (15 k), the ramps (16 k) and the calibration (6 k). No cut was found that keeps every row's
reading. The first bit window must reach the 15 ns limit plus its 4 ns tail, the change back
already ends at the first look that finds it settled, and the held runs' 1.2 ns settling sets
every band figure.

The drift at tt (`signoff sim signoff/pll.toml osc --corner tt`, 16.5 min with other simulations
on the machine) took 22 065 steps, 9.4 % of the 234 588 of the bench before it, and the whole run
258 445. Its 18 held points (8 tail trials, 4 lock points, and 3 points a direction at the other
temperature) needed 10 reruns. Most of the cost is those reruns. The tail node
moves by several mV a tail code and with temperature, more than the 2 mV that a held run allows
between its preset and its mean, so each drift run starts from the corner's own trials and lock
point moved by the change seen so far at the new temperature, with the kick scaled by the swing.
From the code below or the corner's run alone, as the corner's own calibration starts, the same
drift took 34 666 steps and 22 reruns. At ss and ff the corner's temperature is one end of the
range, its calibration and lock search are reused, and the drift took 16 157 steps at ss and
16 721 at ff (before the kick scaling). No cut elsewhere was made.

## Not done here

- Phase noise is not simulated; the target (-110 dBc/Hz at 1 MHz) is for the project's noise
  estimate. A Leeson figure from the tank alone (Rp about 290 Ohm differential at 4.5 GHz,
  0.85 V differential peak at the lock code, noise factor 3) is about -119 dBc/Hz at 1 MHz: a
  hand estimate, not a simulation.
- No layout or extraction yet, no mismatch samples (the bank's DNL under mismatch is untested).
- The coil has no coupling between its halves and no substrate loss beyond its series R.
