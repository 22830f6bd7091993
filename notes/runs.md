# Runs outside CI and runs by hand

Each run on this machine, one ngspice thread a run, schematic cells with estimated wire loads.
Corners as locked: tt (1.2 V, 27 C), ss (1.14 V, 125 C, worst-case passives), ff (1.26 V, -40 C,
best-case passives).

## Oscillator bench, held runs

`signoff sim signoff/pll.toml osc --corner C` (ss with `--out build/signoff/osc_ss`), the bench
that holds vctrl at 0.30 and 0.90 V on every code and ramps codes 0, 63 and the lock code. The
former bench ramped every code (about 4322 steps a code, 18.5 minutes a corner at tt with the
machine quiet, and at the 30-minute limit of a run with the machine full).

| corner | f_low_ghz | f_high_ghz | overlap_mhz | lock_code | kvco_mhz_per_v | reruns | steps | wall |
|---|---|---|---|---|---|---|---|---|
| tt | 4.0815 | 5.1106 | 164.99 | 34 | 386.3 | 14 | 124 420 | 11.1 min |
| ss | 3.967 | 4.9971 | 139.94 | 26 | 330.8 | 12 | 117 380 | 10.4 min |
| ff | 4.2035 | 5.1962 | 173.73 | 43 | 398.9 | 21 | 130 620 | 11.5 min |

The band edges agree with the former bench's within 3.1 MHz. Note that the held run of code 0 at
0.90 V at ff settled only at its fourth and last allowed run.

## Loop bench, runs S and T

`signoff sim signoff/pll.toml loop --corner C` (ss and ff with `--out build/signoff/loop_C`),
three corners side by side.

1. tt, T started with the tank held 40 mV apart by `.ic` (the operating point passed at tt for
   this calibration by chance, see notes/failures.md): S residual_ps 21.8, fout_mhz 4499.72; T
   count_errors 0, power_analog_mw 16.75, correction_pct 69.3, f_before_mhz 4500.00;
   step_error_pct 19.36. T 48.5 k points in 17 minutes.
2. tt, T started by a current pulse across the tank (operating point with `itl1 = 1000`): S as run
   1; T count_errors 0, power_analog_mw 16.74, correction_pct 58.8, first fb edge 145 ps before
   the reference's, f_before_mhz 4493.5; step_error_pct 18.36; T 48.2 k points in 16.1 minutes,
   the whole bench 19.9 minutes. ss and ff of the same form: ss stopped on T's operating point
   ("source stepping failed", code 26, 0.6477 V).
3. Every corner, T with `noopiter`, the tail preset from the oscillator bench's held run, and the
   reference's first source edge placed on the divider's first edge from a first run (the
   reference buffer's delay not yet taken off, so fb came early by that delay):

| corner | S residual_ps | S fout_mhz | T start_offset_ps | step_offset_ps | f_before_mhz | correction_pct | step_error_pct | model_osc_scale_ppm | T points, minutes | bench minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 21.98 | 4499.72 | -80.4 | -35.5 | 4496.9 | 64.6 | 19.25 | +719 | 48 254, 17.0 | 21.2 |
| ss | 36.44 | 4499.59 | -111.7 | -76.7 | 4497.6 | 81.9 | 17.73 | +917 | 48 307, 16.1 | 20.2 |
| ff | 14.43 | 4499.90 | -60.4 | -26.3 | 4497.7 | 50.0 | 25.34 | -45 | 48 023, 16.6 | 21.0 |

   count_errors 0 at every corner; power_analog_mw 16.74 (tt), 15.03 (ss), 18.97 (ff). The
   operating point converged at every corner. At ff correction_pct and step_error_pct missed
   their rows. The start offset is the kit buffer's delay (80.7 ps at tt, 112 ps at ss, read
   from the first runs), and the loop was still pulling the frequency back up from it over the
   ten cycles before the step (f_before 2.3 to 3.1 MHz low), so the correction read after the
   step is mixed with that recovery.
4. As run 3 with the reference buffer's delay, read from the first run, taken off the reference's
   first source edge: T starts with fb on ref within 0.2 ps. The same figures came from the CI run
   of commit 5e7b3f3 on a clean clone (README, Results), where the runs took longer with every
   core busy.

| corner | S residual_ps | S fout_mhz | step_offset_ps | f_before_mhz | correction_pct | step_error_pct | model_osc_scale_ppm | T points, minutes | bench minutes |
|---|---|---|---|---|---|---|---|---|---|
| tt | 21.98 | 4499.72 | -28.8 | 4501.9 | 71.8 | 19.59 | +771 | 48 359, 18.6 | 20.9 |
| ss | 36.44 | 4499.59 | -41.7 | 4502.8 | 91.3 | 19.54 | +903 | 48 279, 18.0 | 20.1 |
| ff | 14.43 | 4499.90 | -12.3 | 4500.8 | 54.3 | 25.95 | -28 | 48 198, 17.9 | 20.1 |

   count_errors 0 at every corner; power_analog_mw 16.74, 15.04, 18.97. Diagnostic runs of the
   model's step from T's state at ff (a scratch driver around `model_from_state`, the fit and T's
   waveforms of this run): the vco port's capacitance scaled by 0.72 and 0.5 gave 26.2 and 26.4 %;
   the pump's currents scaled by 0.8 gave 15.5 % (tt: 12.4 %), by 0.65 7.9 %.

## Not run at this landing

- Deck A (`make loop-full`) at any corner.
- The crossings (ss at -40 C, ff at 125 C and 1.14 V, the passives' corners swapped).
- `make osc-table` with the held-run bench's tail preset.

## Model long runs (relock, spread), by hand on a saved fit

Hand runs of `model/longrun.py` through a scratch driver around `pll.long_run`, on the tt fit
written by the loop bench's earlier run (`model_fit.json`), with the logic of the working tree
once its register interface was in. One ngspice thread each, two at a time, with other benches
running (load 6 to 9 on eight cores).

| run | steps a cycle | reference cycles | points | us a point | minutes | figures |
|---|---|---|---|---|---|---|
| relock | 50 | 1275 | 2 202 050 | 64.0 | 2.36 | relock_us 0.734 (lock rise), phase entry 0.493 us, tail -7 ps |
| spread | 20 | 6652 | 4 679 020 | 64.9 | 5.08 | spread_pct 0.4992, spread_lol_flags 0, period 31.245 us, 4477.53 to 4500.00 MHz, vctrl 0.560 to 0.660 V |
| cost probe, cold start | 50 | 450 | 774 100 | 54.3 | 0.70 | 258 points a ns |
| cost probe, cold start | 20 | 450 | 312 433 | 62.6 | 0.33 | 104 points a ns |

Time step against accuracy: the spread run cut at 1200 cycles (6 us of spread) at 50 and at 20
steps an oscillator cycle. Over 0.5 us averages from 1.1 us to 8 us the output frequencies differ
by at most 44 kHz (20 steps lower, 9.8 ppm, 0.2 % of the spread's depth). The phase error in lock
before the spread is -5.1 ps mean, 2.0 ps sd at 50 steps and -4.6 ps mean, 4.8 ps sd at 20; its
worst in the spread is 230 and 233 ps. Lock rose at 0.901 us in both.

## Jitter estimate

`python3 model/noise.py --corner tt --fit` with the fit of the loop bench's tt run (code 34,
vctrl 0.6382 V), run by hand in build/run/noise/tt. Every figure is an estimate (docs/noise.md).

| run | jitter_ps | pump, osc, R, ref, div, supply (ps alone) | osc L at 1 MHz | steps | wall |
|---|---|---|---|---|---|
| tail slow term from the kicks' mean | 0.557 | 0.508, 0.071, 0.111, 0.111, 0.111, 0.100 | -111.0 dBc/Hz | 69 125 | 153 s, load near 7 |
| tail slow term from two held runs (kept) | 0.563 | 0.508, 0.111, 0.111, 0.111, 0.111, 0.100 | -106.2 dBc/Hz | 81 369 | 202 s, load near 8 |

Kick size, by hand: with both kicks halved (10 fC tank, 20 fC tail) Gamma_rms went from 0.7356
to 0.7347 and the tail ISF's rms by 1.3 %, while the tail ISF's mean went from 1.94 to 2.53
MHz/mA. Two held runs with 0.2 mA into and out of the tail node gave 3.75 MHz/mA at 200 steps a
cycle and 3.57 MHz/mA at the 100 steps a cycle the estimate uses. The pump's on-time from its
lock run was 373 ps, as on the pump bench. Not run: ss, ff, and pushing from the oscillator bench
(placeholder -347 MHz/V).

## Loop bench at ff with the pump's dummy node held and the pulse gain in the model

`signoff sim signoff/pll.toml loop --corner ff --out build/signoff/me_loop_ff`, in a clone of
commit 863ee8a with cells/cp.spice (vdum 1.9 pF, follower nt = 16) and model/fit.py (pump gain in
pulses) of this change, the machine busy (load 7 to 9): cp_pulse_gain 0.8626; run S residual_ps
14.91, fout_mhz 4499.97; run T count_errors 0, power_analog_mw 19.12, correction_pct 68.97 (was
54.26), step_error_pct 2.50 (was 25.95); 26.9 minutes in all, T 23.7.

Pump bench after the change (`signoff sim signoff/pll.toml pump --corner ss,ff,tt`, same cells):
ref_spur_dbc -72.90 tt, -70.56 worst (ss); mismatch_pct 0.05 to 0.23; cp power 0.53 mW at tt.

## Crossings: pump, bias and buffer

`signoff sim signoff/crossings/pll_crossings.toml BENCH --corner C --out build/signoff/cross_BENCH_C`,
one thread a run, schematic cells with estimated wire loads, the machine busy (load 6 to 9). The
configuration adds four corners to signoff/pll.toml and is never run by CI.

| corner | devices | vdd | temp | passives |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ff_hot | ff | 1.14 V | 125 C | bcs |
| ff_wcs | ff | 1.26 V | -40 C | wcs |
| ss_bcs | ss | 1.14 V | 125 C | bcs |

At ss_cold the operating point of the pump bench's pfd deck and of the buffer bench fails
("source stepping failed", every node nan). The same decks converge at ss from -30 C upward and at
ff at -40 C, and with `option noopiter` (as run T already uses), which
build/cross_scratch/noopiter.toml adds to the crossing configuration for the ss_cold runs below.

Bias bench (benches/bias.py, run as a command bench of the crossing configuration, since its own
`--corner` knows only tt, ss and ff; 3 to 4 s a corner). tt, ss and ff were run the same way:

| corner | ib_cp_ua | ib_osc_ua (div, buf equal) | vmid_v | power_mw | settle_ns | vmid_preset_ns | off_ua | start_ok |
|---|---|---|---|---|---|---|---|---|
| tt | 19.97 | 49.99 | 0.650 | 0.318 | 78.6 | 460 | 0.055 | 1 |
| ss | 23.52 | 58.91 | 0.617 | 0.327 | 97.4 | 635 | 0.153 | 1 |
| ff | 18.94 | 47.41 | 0.684 | 0.338 | 58.2 | 324 | 0.038 | 1 |
| ss_cold | 12.49 | 31.31 | 0.614 | 0.210 | 73.6 | 540 | 0.039 | 1 |
| ff_hot | 32.76 | 81.99 | 0.618 | 0.443 | 84.1 | 331 | 0.771 | 1 |
| ff_wcs | 14.58 | 36.50 | 0.684 | 0.266 | 60.0 | 457 | 0.038 | 1 |
| ss_bcs | 30.87 | 77.33 | 0.616 | 0.423 | 92.4 | 467 | 0.153 | 1 |

Every crossing meets the bias budget (0.5 mW, start from both ramps, settled 200 ns after en).
Note that the output currents span 0.63 to 1.64 times tt at the crossings against 0.95 to 1.18
at the locked corners: the beta multiplier's current follows the rppd's corner and temperature.

Pump bench with cells/cp.spice of the working tree at 21:40 (vdum 1.9 pF, follower nt = 16), about
3 minutes a corner:

| corner | ref_spur_dbc | mismatch_pct | leak_na | on_time_ps | icp_ua | kvco_mhz_per_v, code | crossover_mhz, pm_deg | cp_power_mw | switch_on_ps | window_ps_0 / _1 |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold (noopiter) | -75.4 (by hand, see below) | | | 523 | 117.1 | 494.5, 29 | 2.76, 63.5 | 0.293 | | |
| ff_hot | -65.6 | 0.414 | 0.995 | 345 | 312.2 | 282.7, 44 | 3.48, 58.8 | 0.794 | 196 | 219 / 571 |
| ff_wcs | -69.6 | 0.057 | 0.634 | 273 | 137.6 | 488.8, 19 | 3.09, 59.4 | 0.448 | 139 | 113 / 454 |
| ss_bcs | -68.1 | 0.301 | 0.575 | 522 | 289.1 | 269.5, 50 | 3.14, 60.5 | 0.686 | 232 | 223 / 814 |

ss_cold stopped in the bench's lock search (four runs, secant): net charge per cycle against fb
delay, from a scratch driver around `pump.lock_run` at the same corner, is -0.890, -0.576, -0.247,
+0.118, +0.192, +0.479 and +1.193 fC at 4, 6, 8, 10, 12, 14 and 18 ps. The flat step from 10 to
12 ps sent the secant off, so the bench's search, not the pump, failed there. A lock run at 9.36 ps by
hand left 0.029 fC a cycle and gave V1 0.103 mV, so -75.4 dBc with the bench's Kvco. The same
bench with the earlier cp (vdum 0.3 pF) met at ss_cold: -73.5 dBc, mismatch 0.083 %, leak 0.53 nA,
window_ps_0 97.9 (ff_hot -64.4 dBc and leak 1.92 nA; ff_wcs -69.3; ss_bcs -68.8).

Buffer bench, three mismatch samples a corner (`--samples 3 -j 1`; the row's 30 were not run):

| corner | duty_pct, clkp and clkn | power_mw | f_ghz | tank_vpk | run_s a sample |
|---|---|---|---|---|---|
| ss_cold (noopiter) | no clock: clkp 0 to 0.10 V, clkn 1.04 to 1.15 V in every sample | | 4.453 | 0.25 | 28 s in all |
| ff_hot | 49.11 to 51.20 | 6.17 | 4.634 | 0.634 | 98 to 101 |
| ff_wcs | 49.62 to 51.25 | 6.83 | 4.325 | 0.328 | 34 to 43 |
| ss_bcs | 46.95 to 50.58 (sample 2 below 47) | 4.85 | 4.710 | 0.607 | 42 to 43 |

At ss_cold every sample failed with no edge on clkp. Run by hand on sample 1 (internal nodes
saved), the tank swings 0.25 V a side (0.50 V differential peak), the CML outputs 0.55 to 1.06 V,
stage 2 only 0.23 to 0.67 V and stage 4 0.38 to 0.65 V, so the pins' cross-coupled pair holds them.
With 19 uA added to ib_buf (the tail at its tt current) clkp reached only 0.22 V, and with the
cross-coupled pair also taken out 0.41 to 1.09 V.

## Oscillator bench with bit switching, pushing and the tail high

`signoff sim signoff/pll.toml osc --corner C --out build/signoff/osc_helper_C`, the cell with the
new off-state drive, machine full (load about 9 on 8 cores), schematic with estimated wire loads.

| corner | f_low_ghz | f_high_ghz | overlap_mhz | lock_code | bank_settle_ns (bit) | pushing_mhz_per_v | vmax_channel_tail_v | steps | wall |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.0810 | 5.1163 | 165.60 | 34 | 9.80 (3) | -365.41 | 1.3905 | 222 500 | 21.5 min |
| ff | 4.2031 | 5.2033 | 174.35 | 43 | 7.39 (5) | -359.07 | 1.4688 | 230 330 | 24.0 min |

A first tt and ss run stopped at the end (a bench fault: the tail-high ramp wrote its waveforms
under the nominal ramp's name), after 17.7 min. The ss bit runs of that run, read again from their
waveforms, give bank_settle_ns 11.40 (bit 2, off). The ss run of the final bench was started at
21:51 UTC. By hand at ff (code 0 ramp, build/run/osc_helper/ff_r17): vmax_channel_v 1.432 V, and
1.469 V with the core's bias current 10 % high.

## Divider alone, after the ss fixes went into the cells (by hand, not CI)

`signoff sim signoff/pll.toml divider --corner C --out build/signoff/div_helper_C2`, and the MASH
stretches by a scratch driver around `mash_check` (the same as `benches/divider.py --mash`), one
thread a run, two at a time, load 7 to 10 on eight cores.

| run | corner | figures | steps | wall (s) |
|---|---|---|---|---|
| divider | tt | count 0, first count 0, fmax 5.622, b 0.7275..0.9498 ns, 4.863 mW | 51 995 | 484 |
| divider | ss | count 15 and first count 2 (5.497 GHz), fmax 4.5, b 1.369..1.481 ns, 4.079 mW | 74 384 | 596 |
| divider | ff | count 0, first count 0, fmax 5.716, b 0.672..0.7831 ns, 5.746 mW | 48 129 | 501 |
| MASH, 44 counts, 4.5 GHz | tt | 0 errors | 70 893 | 653 |
| MASH, 44 counts, 4.5 GHz | ss | 0 errors | 70 975 | 598 |
| cells' power | tt | div_cml23 3.774, TSPC 0.668, 0.312, 0.105 mW (4.5 GHz) | | |

The tt run came before the restarts run was shortened (about 3.7 k steps fewer). Not run: the
MASH stretches at ff, the crossings.

## Model bench with the long runs (signoff sim, schematic cells with estimated wire loads)

`signoff sim signoff/pll.toml model --corner C --out build/signoff/longrun_model_C`, one corner
after the other, each corner fitted at its own corner, the logic with its register interface, the
bank at 15 ns to 1 MHz in the model. Other benches ran on the machine at the same time (load 7 to
9 on eight cores).

| corner | cold_lock_us | relock_us (entry, lock rise) | spread_pct | spread_lol_flags | period us | spread MHz | spread vctrl V | spread points, us a point, minutes | relock points, minutes | fits, bench minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.701 | 0.754 (0.513, 0.754) | 0.4979 | 0 | 31.225 | 4477.57 to 4499.97 | 0.564 to 0.662 | 4.69 M, 56.5, 4.42 | 2.20 M, 2.02 | 6.1, 10.9 |
| ss | 4.707 | 0.754 (0.513, 0.754) | 0.4983 | 0 | 31.263 | 4477.56 to 4499.98 | 0.560 to 0.671 | 4.58 M, 76.4, 5.85 | 2.16 M, 2.35 | 9.5, 15.8 |
| ff | 4.621 | 0.754 (0.513, 0.754) | 0.4975 | 0 | 31.265 | 4477.56 to 4499.95 | 0.579 to 0.664 | 4.76 M, 70.1, 5.58 | 2.24 M, 2.57 | 8.6, 14.6 |

The relock's phase entry and lock rise fall on the same reference edges at every corner (77 and
113 edges after the release), which the logic's own counts set. Worst phase error after the entry
-7, -9 and 8 ps.

The ss run of the final bench: f_low_ghz 3.9667, f_high_ghz 5.0008, overlap_mhz 140.32, lock code
26, bank_settle_ns 11.40 (bit 2), pushing_mhz_per_v -337.23, vmax_channel_tail_v 1.3487, amp_vpk
0.693, 219 370 steps, run_s 1152.

## Crossings: oscillator

`signoff sim signoff/crossings/pll_crossings.toml osc -j 1 --corner C --out build/signoff/cross_osc_C`,
one corner at a time, with cells/osc_core.spice of the working tree at 21:55. At ss_cold the held
run of code 0 at 0.90 V stopped on its operating point, with `noopiter` too. With
`option rshunt=1e12` (1 TOhm from every node to ground, build/cross_scratch/rshunt.toml) every
run converged.

| figure | ss_cold (rshunt) |
|---|---|
| f_low_ghz / f_high_ghz / overlap_mhz | 3.947 / 5.057 / 164.5 |
| kvco_mhz_per_v, lock_code | 507.8, 29 |
| fine_below_mhz / fine_above_mhz | 175.2 / 51.8 |
| amp_vpk / amp_max_vpk | 0.350 / 0.639 (budget at ss: 0.6 least) |
| power_mw / power_max_mw | 3.20 / 3.48 |
| vmax_channel_v / vmax_bulk_v / vmax_channel_tail_v | 1.260 / 1.562 / 1.261 |
| bank_settle_ns (bit) / bank_unsettled | 13.96 (5) / 0 |
| pushing_mhz_per_v | -504.8 |
| reruns, steps, wall | 14, 211 850, 15.8 min |

The three bank rows hold at ss_cold. The least tank swing is 0.35 V differential peak, under the
0.6 V that the plan asks at ss, because ib_osc is 31.3 uA there (bias bench above). The pump
bench's cp_dc run at ss_cold with the cp of 21:40 gives mismatch_pct 0.084 (read from its log).

Oscillator bench at ff_hot (plain crossing configuration, 7.7 min): stopped after 73 held runs,
because code 36 at 0.90 V had not settled in four runs (its pairs of cycles moved +0.391 MHz, the
bench allows 0.2 MHz), so no figure. The held runs it finished, read from their raw files, swing
1.22 to 1.42 V differential peak (tt: 0.70 to 1.08 V), with ib_osc at 82 uA. Not run: the
oscillator bench at ff_wcs and ss_bcs, and the divider bench at any crossing (its BAND, AMPLITUDE
and LAT_EST tables hold tt, ss and ff only, so it stops on a crossing's name).

Oscillator bench with two ngspice runs at once (held runs in two chains, one for each end of the
window; the ramps of codes 0 and 63 as a pair; the bit runs, tail-high ramp, pushing runs and lock
ramp side by side), `signoff sim signoff/pll.toml osc --corner C --out build/signoff/oscfast_C`.
Every deck (143 at each corner) and every printed figure but run_s equal those of
build/signoff/osc_helper_C.

| corner | wall before | wall now | run_s | steps | reruns | load (1 min) |
|---|---|---|---|---|---|---|
| tt | 21.4 min | 10.1 min (604 s) | 1028 | 222 495 | 15 | 4.9 to 5.3, 9.5 at the end |
| ss | 19.2 min | 10.9 min (652 s) | 1116 | 219 366 | 22 | 6.4 to 8.3 |

## Deck A (make loop-full) at every corner, cells of the logic, model and corners landing

`signoff sim signoff/pll.toml loop_full --corner C --out build/signoff/full_C`, the three corners
side by side from 22:19, cells of commit c62cb41 with the pump of 6f0eea0 (every cell of this
landing), the machine full (load 7 to 16: the helpers' runs, then CI from 23:12). None finished:
the deck's own 70-minute time-out stopped each run before its 125 reference cycles, so deck A
gives no residual_ps, fout_mhz or power_mw at this landing. Read from the streamed record
(deck_a.raw) up to the cut:

| corner | points | reached | ms a point | phase error at the last edges |
|---|---|---|---|---|
| tt | 164 790 | 854.7 of 939.8 ns (113 reference edges) | 25.5 | -22 to -12 ps, closing |
| ss | 169 764 | 909.2 of 939.8 ns (121 edges) | 24.7 | +18 to +19 ps, steady |
| ff | 166 692 | 849.5 of 939.8 ns (112 edges) | 25.2 | -14 to -12 ps, closing |

The whole transistor loop settles inside +-50 ps at every corner by these records, but the judged
window (the last 20 of 125 cycles) was not reached, so no row or figure is claimed from them. At
about 15 ms a point alone (notes/cost.md) the runs need about 42 minutes each; run alone, one at a
time, they fit the 70 minutes.

Deck A at tt, run again alone beside the end of CI (`signoff sim signoff/pll.toml loop_full
--corner tt --out build/signoff/full1_tt`, commit f766455's cells, 23:49 to 00:53): finished in
63.3 minutes. Start 1519 ps late (vctrl at the release 10 mV above the calibration), residual_ps
17.67 (fb early), fout_mhz 4499.6, power_mw 17.46, the whole loop on transistors. ss and ff have
not been rerun alone.
