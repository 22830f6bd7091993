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

## Model bench: steps a cycle, halting on lock, by hand on the CI fits

Hand runs of `model/pll.py`'s cold start, `model/longrun.py`'s relock and spread runs and
`model/noise.py`'s jitter through a scratch driver (build/help/model), each on the fit of its
corner written by the last CI run (commit f766455, the same cells, model and logic). One ngspice
thread a run, at most two at once, the machine shared with other work (load 4 to 9 on eight
cores). Analysis seconds are ngspice's own (rusage); they move with the load, the points do not.

| run | steps a cycle | stops at | points | analysis s | figures |
|---|---|---|---|---|---|
| cold start, tt | 50 | 12 us | 3 109 759 | 183.4 | cold_lock_us 4.7272, crossover 2.92417 MHz, margin 60.961 |
| cold start, tt | 25 | 12 us | 1 569 205 | 93.7 | 4.7205, 2.92417, 60.961 |
| cold start, tt | 20 | 12 us | 1 263 102 | 78.4 | 4.7005, 2.92417, 60.961 |
| cold start, tt | 25 | lock + 2.5 us (7.24 us) | 944 368 | 53.1 | 4.7205, 2.92417, 60.961 |
| cold start, tt | 20 | lock + 2.5 us (7.22 us) | 757 683 | 46.6 | 4.7005, 2.92417, 60.961 |
| cold start, ss | 20 | lock + 2.5 us (7.23 us) | 741 237 | 37.3 | 4.7072 (CI 4.7072), 3.43894 (3.43894), 60.016 (60.016) |
| cold start, ff | 20 | lock + 2.5 us (7.14 us) | 762 362 | 39.9 | 4.6205 (CI 4.6205), 2.47303 (2.47303), 58.799 (58.799) |
| relock, tt | 50 | 8.5 us | 2 204 309 | 133.9 | relock_us 0.75383, worst tail -7 ps |
| relock, tt | 25 | relock + 2.5 us (6.27 us) | 820 830 | 45.2 | 0.75384, -10.6 ps |
| relock, tt | 20 | relock + 2.5 us | 660 578 | 42.2 | 0.75384, -6.7 ps |
| relock, ss | 20 | relock + 2.5 us | 645 834 | 31.6 | 0.75384 (CI 0.75383) |
| relock, ff | 20 | relock + 2.5 us | 671 886 | 35.3 | 0.75384 (CI 0.75384) |
| spread, tt | 20 | 44.35 us | 4 685 757 | 283.9 | spread_pct 0.49784, lol 0 |
| spread, tt | 15 | 44.35 us | 3 545 227 | 190.3 | 0.49835, lol 0 |
| spread, tt | 12 | 44.35 us | 2 869 505 | 197.4 | 0.49881, lol 0 |
| spread, ss | 12 | 44.35 us | 2 801 706 | 168.1 | 0.49775 (CI 0.49828), lol 0 |
| spread, ff | 12 | 44.35 us | 2 916 040 | 177.5 | 0.49817 (CI 0.49750), lol 0 |

The cold start and the relock now stop 2.5 us after lock is first high, counted from reset and
from the release of standby. That covers the 2 us hold of the phase error and half a microsecond
for an entry after the rise. Their figures are the same as over the whole run, and the whole run
is kept as the fallback when the halted record gives no figure. At 20 steps the cold start's lock came four
reference cycles earlier at tt (0.027 us), and at ss and ff on the same edge as at 50.

The jitter estimate's kick runs at 100 steps a cycle in place of 200 (tt, same fit): jitter_ps
0.58382 (CI 0.58381), Gamma_rms 0.73631 (0.73615), osc L at 1 MHz -105.717 dBc/Hz (-105.718),
the tail ISF's mean 2.20 MHz/mA (2.00); 50 019 points in all (81 383), 107 s wall with its runs
two at a time.

## Output buffer bench cost (benches/buffer.py)

Runs by hand in build/help/buffer, each with the header signoff writes for that sample and the
SIGNOFF_ variables set, one ngspice thread a run, two at a time, the machine loaded 4 to 10. They
reproduce CI's figures to the last digit. At tt sample 1 the run took 20.8 s, of which 19.8 s
were the transient (5170 time points, 4751 accepted, 3.3 Newton iterations a point, 17.6 s in
device evaluation) and about 1 s parsing and the operating point. The divider's first cell is half
of the cost (8.6 s against 17.1 s without it, side by side), but it moves the duty by 0.37 and
0.64 %, so it stays on the tank.

The bench now saves only the five vectors it reads and stops half a cycle after the last counted
edge at 4.3 GHz (the slowest tank of the 90 CI samples runs at 4.41 GHz). Every duty and drift of
seeds 1, 2, 3 and 17 at tt, ss and ff is unchanged to four decimals. `signoff sim signoff/pll.toml
buffer --corner ss --samples 2 -j 2` gave CI's 47.4675 % at sample 2.

| corner | points before | points now | run_s before, now (side by side) | load |
|---|---|---|---|---|
| tt | 4751 | 4560 | 17.2, 16.5 and 18.8, 17.3 | 7 |
| ss | 6901 | 6712 | 28.4, 28.4 | 9 |
| ff | 3517 | 3331 | 16.9, 16.7 | 10 |

The settling sets the cost. In a 30 ns run at ss (sample 1) the duty of every stage was followed
cycle by cycle. Stages 1 to 3 are within 0.01 % of their final duty by 13 ns, while stage 4 and
the drivers carry a tail of about 1.9 ns (b4p 0.82 % off at 12 ns, 0.011 % at 20 ns). The tail
starts from the first 5 ns, when the output latch and stage 4 sit at one level for a nanosecond or
more. We tried the starts below at ss sample 1. None reached today's figures (within 0.03 %, drift
under 0.04 %) before about 16 ns, against 17 ns for today's start.

| start | settled from |
|---|---|
| today's kick (.ic 40 mV a side) | 17 ns |
| kick of 2 mV, 0.2 mV | 19 ns, 21 ns |
| differential current pulse from the true operating point, 1, 0.3, 0.03, 0.001 pC | 16, 17, 19, 22 ns |
| kick reversed | 17 ns |
| clkp and clkn preset to vdd/2 | 17 ns |
| 5 kOhm switch across stage 4's self-bias for 4 ns, 9 ns | 18 ns, 17 ns |
| the same across stages 1, 3 and 4 for 4 ns, 9 ns | 19 ns, not within 21 ns |
| every node preset (.ic) from a settled run of the same sample | not settled at 8 ns |

Measuring 8 cycles in place of 16 reads within 0.007 % of today at today's settling, but the drift
check over two halves of 4 cycles lets through a run that is far off: at tt sample 1 from 8 ns it
reads -0.016 and -0.032 % of drift with the duty 0.074 and 0.066 % above today. CYCLES stays 16.
A step of 50 a cycle of each corner's fastest tank (4.55, 4.45 and 4.65 GHz in place of 5 GHz)
saves another 5 to 7 % of the points and keeps every duty within 0.021 % of today, but the drift
at ss rises to 0.028 % (sample 2, against 0.008 %), too near the 0.04 % bound for 30 samples, so
it was not taken.

## Loop bench, run T cost (benches/step.py)

We measured run T's cost on the first 40 ns of CI's tt step deck (build/signoff/me_loop_new, a copy
cut at 40 ns, from the operating point, build/help/runt). Iterations are ngspice's transient
iterations, which set the cost because the matrix load takes nearly 90 % of the analysis time. The
frequency is clkp's over 2 to 10 ns, before the divider is released.

| largest step | trtol | points | rejected | iterations | analysis s | f MHz | first fb ns |
|---|---|---|---|---|---|---|---|
| 1/30 cycle | 20 (CI) | 9 051 | 1 255 | 33 503 | 152.3 | 4512.47 | 17.9443 |
| 1/30 cycle | 20, itl4 40 | 9 051 | 1 255 | 33 503 | 155.3 | 4512.47 | 17.9443 |
| 1/30 cycle | 20, KLU | 9 028 | 1 258 | 33 360 | 131.4 | 4512.35 | 17.9443 |
| 1/30 cycle | 20, reltol 2e-3 | 7 704 | 965 | 28 932 | 134.5 | 4511.40 | 17.9483 |
| 1/30 cycle | 40 | 7 643 | 927 | 29 572 | 141.0 | 4511.36 | 17.9483 |
| 1/30 cycle | 100 | 6 598 | 540 | 26 597 | 106.7 | 4510.09 | 17.9528 |
| 1/30 cycle | 100, KLU | 6 625 | 568 | 26 659 | 109.3 | 4510.02 | 17.9528 |
| 1/30 cycle | 300 | 5 840 | 222 | 24 096 | 94.3 | 4509.50 | 17.9553 |
| 1/27 cycle | 100 | 5 985 | 505 | 24 704 | 103.5 | 4506.57 | 17.9666 |
| 1/24 cycle | 20 | 9 262 | 1 427 | 34 169 | 168.5 | 4505.79 | 17.9709 |
| 1/24 cycle | 40 | 6 796 | 905 | 26 986 | 115.3 | 4504.36 | 17.9759 |
| 1/24 cycle | 100 | 5 644 | 619 | 23 649 | 95.4 | 4502.61 | 17.9829 |
| 1/24 cycle | 300 | 4 505 | 71 | 20 030 | 83.4 | 4499.83 | 18.4377 |
| 1/20 cycle | 20 | stopped at 2.92 ns | | | | | |
| 1/20 cycle | 100 | 3 761 | 20 | 15 835 | 65.2 | 4517.28 | 17.9183 |

With trtol 20 the truncation error sets the step, not the largest step: half the points sit below
it, and a larger largest step only adds rejected points. itl4 changed nothing, so every rejected
point is a truncation-error rejection. Saving every node of a 12 ns copy points at the varactors'
non-quasi-static states (rfmode=1) and at 0.05 to 0.2 and 0.55 to 0.7 of the tank's cycle for the
short steps. KLU saves the factor and solve time alone (about 4 %).

Whole run T by hand at tt on CI's fit (build/help/runt/hand_t.py, the same cells, header, fit and
tail preset, model step from T's state), one ngspice thread, the machine at load 4 to 9.

| setting | first run iterations | step points | step rejected | step iterations | step analysis s | count_errors | power_analog_mw | f_before_mhz | correction_pct | step_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| CI, 1/30, trtol 20 | 17 707 | 56 046 | 8 348 | 210 644 | 1080.7 (full load) | 0 | 17.461 | 4501.47 | 81.72 | 4.47 |
| 1/30, trtol 100 | 13 645 | 41 223 | 3 408 | 167 794 | 664.9 | 0 | 17.460 | 4500.20 | 78.57 | 4.29 |
| 1/30, trtol 300 | 12 645 | 36 965 | 1 503 | 154 106 | 632.5 | 0 | 17.459 | 4499.59 | 77.17 | 4.25 |
| 1/24, trtol 100 | 12 178 | 35 477 | 3 735 | 150 731 | 618.4 | 0 | 17.458 | 4496.10 | 68.55 | 6.57 |

trtol 100 at 30 steps a cycle is kept. It takes run T (both runs) from 228 351 to 181 439
iterations (79.5 %) and its step deck from 56 046 to 41 223 points, with the figures inside the
bounds set for them (count 0, power within 0.15 mW, correction within 4 points, step error under 10 %). trtol 300 moves the correction by 4.55 points and 24 steps a cycle by 13, so the
60 % aim is not reached by integration settings.

### The model bench after the change, under signoff

`signoff sim signoff/pll.toml model --corner tt --out build/signoff/h_model_tt` at 02:15 on the
working tree (with the oscillator and divider benches' cost changes in it), load 4 to 7: 4.9 minutes
in all, the fits 107 s. The oscillator's fit moved a little (fit_osc_worst_mhz -1.097, was -1.119).

| figure | CI of f766455 | this run |
|---|---|---|
| cold_lock_us | 4.7272 | 4.7005 |
| relock_us | 0.75383 | 0.75384 |
| spread_pct | 0.49784 | 0.49954 |
| spread_lol_flags | 0 | 0 |
| jitter_ps | 0.58381 | 0.58378 |
| crossover_mhz, phase_margin_deg | 2.92417, 60.961 | 2.92394, 60.961 |

| run | points | analysis s |
|---|---|---|
| cold start (20 steps, halted at 7.22 us) | 757 683 | 42.5 |
| relock (20 steps, halted) | 660 577 | 37.4 |
| spread (12 steps) | 2 874 644 | 159.8 |
| -1 % step (unchanged) | 808 131 | 24.6 |
| jitter estimate (kicks at 100 steps) | 50 019 | 176 (its runs' wall seconds, summed) |
| fit of the pump, pfd, lpf, preset and vctrl load (unchanged) | | 107 (wall) |

The spread run at 20 steps on this run's fit gave 0.49817 (4 685 744 points), so 12 steps moved
the figure by +0.0014 % on this fit and by +0.0010 % on CI's (ss -0.0005, ff +0.0007).

The same bench at ss and ff (`--out build/signoff/h_model_ss`, `h_model_ff`, one after the other,
load 5 to 7) took 5.2 and 5.0 minutes. ss gave cold_lock_us 4.7072 (CI 4.7072), relock_us 0.75384,
spread_pct 0.49748 (CI 0.49828), crossover 3.43991 MHz (3.43894), margin 60.02 (60.02), lol 0. ff
gave cold_lock_us 4.6872 (CI 4.6205), relock_us 0.75384, spread_pct 0.49773 (CI 0.49750), crossover
2.47418 MHz (2.47303), margin 58.798 (58.799), lol 0. The ff cold start on this run's fit at the old
setting (50 steps, the whole 12 us, 3 161 465 points) gave 4.6872 as well, with the same search
codes, so the 0.067 us at ff comes from the fit of the working tree, not from the steps or the halt.

## Divider bench and timing fit, shorter runs (benches/divider.py)

The bench by `signoff sim signoff/pll.toml divider --corner C --out build/signoff/h_divider_C`. For
the comparisons, the bench before and after and the timing fit as model/fit.py calls it were run by
a driver in build/help/divider/ that adds `rusage all` to each deck. One ngspice thread a run, at
most two of ours at a time, load 1.6 to 9.5 on eight cores. Newton iterations do not depend on the
load, and the analysis time is ngspice's own.

What changed: the count runs take 30 steps a tank period and the restarts and timing runs 25 (see
failures.md for the limits found). The timing run drops the whole count at N that preceded the late
trials, and the trials at 5 and 5.5 ns, which failed at every corner and set no figure. Restarts 3
and 4 stop 9.5 periods after their first fb edge. The restarts run keeps the one count that its
power needs and releases twice, since its releases at 1 and 1.5 periods repeated the first two.
Every cut keeps D1's phase at the later releases, so b is unchanged.

Timing fit, 4.5 GHz, N = 30 (before: the clean-clone CI run of an earlier commit with the same
cells, and at tt a run by hand):

| corner | b_max / b_min (ns) before | now | delay (ns) before / now | window (ns) before | now |
|---|---|---|---|---|---|
| tt | 0.9499 / 0.7277 | 0.9502 / 0.7280 | 0.4091 / 0.4096 | -0.3071 / 4.1828 | -0.3076 / 4.1823 |
| ss | 1.5912 / 1.3689 | 1.5918 / 1.3695 | 0.4966 / 0.4971 | -0.3051 / 3.8136 | -0.3055 / 3.8131 |
| ff | 0.8943 / 0.6721 | 0.8945 / 0.6723 | 0.3546 / 0.3551 | -0.3143 / 4.1779 | -0.3149 / 4.1772 |

| corner | points before / now | iterations before / now | analysis time before / now (s) |
|---|---|---|---|
| tt | 31 045 / 12 098 | 102 392 / 48 110 (47 %) | 205.0 / 100.4 (49 %) |
| ss | 31 244 / 12 190 | not counted / 45 191 | not run / 95.3 |
| ff | 31 048 / 12 100 | not counted / 48 726 | not run / 115.2 |

Bench, figures unchanged at every corner (b within 1.5 ps, power within 0.003 mW):

| corner | figures now | points before / now | iterations before / now | CPU before / now (s) |
|---|---|---|---|---|
| tt | count 0, first 0, fmax 5.622, b 0.727 to 0.838 ns, 4.861 mW | 48 170 / 24 281 | 157 326 / 91 993 (58 %) | 339.5 / 182.8 (54 %) |
| ss | count 15, first 2, fmax 4.5, b 1.370 to 1.481 ns, 4.076 mW | 74 384 / 39 986 | 231 878 / 139 425 (60 %) | 481.0 / 283.1 (59 %) |
| ff | count 0, first 0, fmax 5.716, b 0.6724 to 0.7834 ns, 5.744 mW | 48 129 / 24 268 | 163 199 / 94 391 (58 %) | 332.5 / 189.6 (57 %) |

The signoff runs gave the same figures in 190, 280 and 215 s of CPU (tt, ss, ff). Below 30 steps a
count run costs hardly less, because each point then needs more iterations (3.3 a point at 30 steps
against 3.0 at 50). The ss bench therefore sits at the 60 % mark, and its fmax run (54 k iterations)
is the largest part left after the count at 1.1 x the top.

## Oscillator bench and oscillator fit, cost at tt (benches/osc.py)

Three changes, all in benches/osc.py. A held run hands its operating point to the next run of its
chain as a `.nodeset`, which spares the gmin stepping that every operating point needed before
(about 0.4 s of a 2.7 s held run). The window's top (0.90 V) keeps the default start, because its
frequencies set every later run's time step to five digits. With a nodeset there they moved by up
to 0.22 MHz, which changed 35 step bounds and moved kvco by 3.0 MHz/V. A bit run now runs in
ngspice's pipe mode and ends at the first look (every 1 ns from 5 ns after the change back) that
finds the change back settled, where it ran the whole 20 ns before. The fit's eight short ramps at
vmid end 0.6 ns before their source, after a check that a later cycle lies beyond the eight fitted
ones, so they fit the same cycles.

Whole bench at tt, two ngspice runs at a time, CI header of /tmp/ci.HJwK and the working tree's
cells. The machine was shared with other runs, so the loads differ.

| run | code | load (1 min) | run_s | steps | reruns | wall |
|---|---|---|---|---|---|---|
| build/help/osc/base_old (by hand) | before | 3.5 to 7 | 913 | 222 495 | 15 | 9.0 min |
| h_osc_tt, signoff sim, 02:03 | nodeset at both ends, batch bit runs | 6 to 9 | 867 | 214 904 | 9 | 9.8 min |
| h_osc_tt, signoff sim, 02:28 | nodeset at both ends, bit looks | 4 to 5 | 798 | 198 732 | 9 | 8.4 min |
| h_osc_tt, signoff sim, 02:53 | final | 2.5 to 4 | 809 | 206 539 | 15 | 8.3 min |

Old and new code side by side, one ngspice run each, so both saw the same load:

| part | before | after | figures |
|---|---|---|---|
| held chain at 0.30 V, codes 0 to 15 (18 runs) | 55.3 s | 48.4 s | equal |
| bit runs 2 and 5 | 116.0 s, 29 172 points | 96.7 s, 24 891 points | equal (8.361/9.586, 7.763/8.622 ns) |
| fit (measure_osc) | 89.5 s, 20 741 points | 80.7 s, 18 915 points | points within 0.11 MHz |

Figures of the final run against the clean-clone CI: f_low_ghz 4.08099 and f_high_ghz 5.11627
(equal), overlap_mhz 165.604 (equal), kvco_mhz_per_v 396.219 (396.169), bank_settle_ns 9.7998 at
bit 3 (9.7999), pushing_mhz_per_v -363.64 (-365.41), vmax_channel_tail_v 1.39055 (equal),
vmax_bulk_v 1.67268 (1.67241). No held frequency moved by more than 0.04 MHz. The bit runs ended
at 29.5 to 36.5 ns of 42.5.

The bench costs about 88 % of what it did, the fit about 90 %. What is left is transient steps.
A held run is 1.2 ns of settling and five cycles after start-up, and the start-up is now 0.5 s of
parsing (a `reset` in one long-lived process costs 0.35 s, so chaining the held runs in one process
gains about 0.15 s a run). The bit runs keep their 20 ns first window, whose last 4 ns give the
settled level (a 14 ns window moves bit 2 at ss by 0.45 ns). The reruns are step-control noise
(pairs of cycles 0.2 MHz apart with any start), not a poor start. The kvco figure itself moves by
2.3 MHz/V when its ramp's step bound changes in the fifth digit (4.2156 to 4.2157 ps), so it cannot
be held closer than that by any change that touches the held runs at the window's top.

At ss, `signoff sim signoff/pll.toml loop --corner ss --out build/signoff/h_runt_ss` (trtol 100,
13.8 minutes, load 3 to 5) gave run S as CI (residual_ps 27.96, fout_mhz 4499.72), so its fit is
CI's. Run T was repeated by hand on that fit at trtol 20 for the comparison.

| ss | first run iterations | step points | step rejected | step iterations | step analysis s | count_errors | power_analog_mw | f_before_mhz | f_tenth_mhz | correction_pct | step_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| trtol 20 (by hand) | 16 296 | 56 968 | 9 403 | 205 910 | 869.9 | 0 | 15.677 | 4501.21 | 4458.72 | 94.42 | 7.74 |
| trtol 100 (signoff) | 12 583 | 40 430 | 3 111 | 157 597 | 678.7 | 0 | 15.677 | 4499.16 | 4460.01 | 87.00 | 7.53 |

At ss trtol 100 costs 76.6 % of the iterations, and the correction falls by 7.4 points: f_before is
2.05 MHz lower (the start's transient again) and the tenth period after the step 1.29 MHz higher,
because it falls on the steepest part of the response. The periods after the step differ by 1.8 MHz
at most.

## Divider bench and timing fit, releases over D1's cycle (benches/divider.py)

The bench and the timing fit were run by hand with the driver build/help/divider2/drive.py (the
earlier driver with its folder moved, `rusage all` in each deck), results in
build/help/divider2/new/C. One ngspice thread a run, at most two of ours at a time, load 1.2 to
5.6 on eight cores. Before: the figures and counts of the shorter runs above.

What changed: every release for b lies 0.1 + k/4 tank periods after an even tank edge, k = 0 to 7,
with p at 30 throughout, so the releases meet D1 a quarter period apart. The restarts run has
eight releases (two before), and the timing run eight, the last with the late trials, then its
early-trials restart (four restarts before). Each run fails when D1's phases at its releases
leave a gap over 0.3 periods. Steps unchanged (30 for the counts, 25 for restarts and timing).

Bench, 4.5 GHz restarts (b in ns, D1's phase in tank periods after the scheduled release):

| corner | count / first | fmax (GHz) | b before | b now | D1 phases | power (mW) |
|---|---|---|---|---|---|---|
| tt | 0 / 0 | 5.622 | 0.727 to 0.838 | 0.7271 to 1.116 | 0.08 to 1.83 | 4.861 |
| ss | 15 / 2 | 4.5 | 1.370 to 1.481 | 1.314 to 1.703 | 0.07 to 1.82 | 4.076 |
| ff | 0 / 0 | 5.716 | 0.6724 to 0.7834 | 0.6732 to 1.062 | 0.09 to 1.84 | 5.744 |

| corner | points before / now | iterations before / now | analysis time now (s) |
|---|---|---|---|
| tt | 24 281 / 32 476 | 91 993 / 123 797 (+35 %) | 267.9 |
| ss | 39 986 / 48 156 | 139 425 / 169 099 (+21 %) | 346.4 |
| ff | 24 268 / 32 113 | 94 391 / 125 207 (+33 %) | 256.4 |

The restarts run alone went from 3 599 to 11 794 points and from 14 749 to 46 553 iterations at
tt. At ss the count at 5.497 GHz still gives 15 wrong moduli and two wrong first counts (b none and
1.936 ns), the same as before.

Timing fit, 4.5 GHz, N = 30 (nine restarts):

| corner | b_min / b_max (ns) before | now | delay (ns) now | window (ns) now | points before / now | iterations before / now | analysis time now (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.7280 / 0.9502 | 0.7279 / 1.1168 | 0.4096 | -0.3076 / 4.1823 | 12 098 / 18 907 | 48 110 / 74 501 (+55 %) | 162.6 |
| ff | 0.6723 / 0.8945 | 0.6723 / 1.0612 | 0.3552 | -0.3149 / 4.1772 | 12 100 / 18 561 | 48 726 / 74 094 (+52 %) | 145.7 |

The delay, window and power are equal to before within 0.1 ps and 0.001 mW, because the trials'
restarts meet D1 as they did. The model's b (the middle of the range) moves from 0.839 to
0.922 ns at tt and from 0.783 to 0.867 ns at ff.

The same bench by `signoff sim signoff/pll.toml divider --corner C --out build/signoff/h_divider2_C`
(03:17 to 03:28, load 2 to 16) gave the figures above at each corner: tt 268.9 s, ss 375.4 s and
ff 283.2 s of wall time, 32 476, 48 156 and 32 113 points. divider_count and divider_first_count
are missed at ss (15 and 2), divider_b_min is met at every corner (0.7271, 1.314, 0.6732 ns).

## Run S, largest step (benches/settle.py)

Run S by hand at tt on the fit of a clean-clone CI trial of the working tree (build/help/lead_s,
three runs side by side, nothing else running), the same header, cells and calibration (code 34,
vctrl 0.6406 V).

| largest step | points | minutes | residual_ps | fout_mhz |
|---|---|---|---|---|
| 20 ps (before) | 43 052 | 3.74 | 18.273 | 4499.801 |
| 40 ps (kept) | 22 809 | 2.38 | 18.662 | 4499.758 |
| 60 ps | 16 443 | 2.27 | 19.431 | 4499.756 |

At tt the truncation-error control still resolved the pfd and pump edges at 40 ps. At ss it did
not: the clean-clone CI of commit cd87a64 gave residual_ps 34.06 at ss with 40 ps, against 27.96
with 20 ps in the runs before (tt 18.66 against 18.27, ff 11.95 against 15.2), so run S went back to
20 ps.

## Crossings: oscillator at ff_wcs and ss_bcs, divider at every crossing

`make crossings BENCH=B CORNER=C` (signoff/crossings/pll_crossings.toml), commit cdff9e9's cells,
six runs side by side after CI, nothing else running. The divider bench's band, swing and latency
tables exist for tt, ss and ff only; at a crossing it now takes its process corner's (the ss or ff
band and swing), so its count frequencies are those of the process corner's bank, not of the
crossing's own (which at ff_wcs reaches only 4.953 GHz, against ff's 5.203).

| bench, crossing | figures | rows of pll.toml |
|---|---|---|
| osc, ff_wcs (ff, 1.26 V, -40 C, wcs passives) | f 3.909 to 4.953 GHz, overlap 159.7 MHz, lock code 19, Kvco 505 MHz/V, amp 0.48 V, vmax tail-high 1.396 V | bank_settle missed: two bits unsettled after the 20 ns window (bit 2 the worst) |
| osc, ss_bcs (ss, 1.14 V, 125 C, bcs passives) | f 4.280 to 5.256 GHz, overlap 140.9 MHz, lock code 50, amp 1.05 V, bank_settle 5.17 ns | osc_oxide_tail_high missed: 1.571 V with the tail 10 % high (1.495 V at nominal tail) |
| divider, ff_hot (ff, 1.14 V, 125 C) | at ff's band: 2 count errors at 5.716 GHz, first counts right, b 0.690 to 1.079 ns, 5.28 mW | divider_count missed |
| divider, ff_wcs | at ff's band: 11 count errors at 5.716 GHz (fmax 4.5 GHz on the grid), b 0.695 to 1.084 ns, 5.22 mW | divider_count missed, above this crossing's own bank top x 1.1 (5.448 GHz) |
| divider, ss_bcs | 18 count errors at 1.1 x ss's top; at 3.57 GHz every modulus right; the fmax search found no grid frequency below 0.9 x the bottom counting every modulus | no figure (the bench stops) |
| divider, ss_cold (ss, 1.14 V, -40 C) | 16 count errors; the first restart gave fewer than two fb edges | no figure (the bench stops) |

The ss_cold divider failure joins the buffer's (no clock at ss_cold): the CML cells' swing at -40 C
on slow devices. None of these is mended here.

## Bias cell with the CTAT branch, seven points (benches/bias.py)

`signoff sim signoff/crossings/pll_crossings.toml bias --corner C --out build/signoff/bias_C`,
final cell, two runs side by side. Each corner runs four transients (enable 4051 points, the tt
reference 4051, ramp 10 us 1120, ramp 100 ns 2240), 5.3 to 6.3 s wall on one thread.

| point | ratio min | ratio max | ib_osc_ua | settle_ns | power_mw | vmid_v | off_ua | start_ok |
|---|---|---|---|---|---|---|---|---|
| tt | 1.000 | 1.000 | 50.34 | 42.7 | 0.367 | 0.650 | 0.063 | 1 |
| ss | 0.880 | 0.881 | 44.33 | 59.5 | 0.315 | 0.617 | 0.190 | 1 |
| ff | 1.140 | 1.140 | 57.40 | 32.2 | 0.436 | 0.684 | 0.042 | 1 |
| ss_cold | 1.002 | 1.003 | 50.51 | 42.8 | 0.326 | 0.614 | 0.044 | 1 |
| ff_hot | 1.003 | 1.004 | 50.49 | 51.9 | 0.375 | 0.618 | 1.028 | 1 |
| ff_wcs | 0.898 | 0.898 | 45.21 | 35.4 | 0.346 | 0.684 | 0.042 | 1 |
| ss_bcs | 1.161 | 1.162 | 58.49 | 55.5 | 0.408 | 0.616 | 0.190 | 1 |

Mismatch by hand, `python3 benches/bias.py --corner C --seed N`, seeds 1 to 3 at tt, ss and ff
(ratios against the nominal tt): tt 0.939 to 1.036, ss 0.825 to 0.906, ff 1.071 to 1.188, settle
32.5 to 61.5 ns, start_ok 1 in all nine. Each about 6 s.

## Logic: the amplitude calibration (rtl/nagare_ctrl.sv, tests/rtl/tb_amp.sv)

The logic bench by `python3 tests/rtl/run_benches.py` (run folders under build/run_logic/), the
bench of the previous commit beside it in a scratch copy at the same load, one process each.

| run | cases | failures | unknown_outputs | benches wall | synthesis |
|---|---|---|---|---|---|
| before (518 cases), load 4 | 518 | 0 | 0 | 31.0 to 32.3 s | 1.7 to 1.8 s, 2175 cells |
| with the amplitude calibration, load 4 | 535 | 0 | 0 | 37.4 to 39.4 s (tb_amp 1.6 to 1.8 s) | 2.0 s, 2355 cells, 37 319 um² |
| the same two at load 9 | | | | 37.5 s against 47.7 s | 3.3 s against 2.1 s |

That is +18 % at load 4 and +22 % at load 9, benches and synthesis together. `signoff sim
signoff/pll.toml logic --out build/signoff/logic_logic` read failures 0, cases 535, unknown_outputs
0 (45 s). tests/faults/search_gain_fixed.patch, regenerated, applied with `patch -p1` to a copy of
rtl, tests and the Makefile, made the bench count 513 failures of 535 (amp 11 of 17), 3 min 26 s
against 3 min 9 s for the patch on the previous commit's logic, side by side (+9 %); 3 min 55 s
alone later at load 9.

The model bench could not run on the working tree: the oscillator bench, mid-change for the tail
code, stopped the fit ("no tail code set for the runs"), and the committed oscillator bench does
not wire t0..t3 to the vco ("Too few parameters for subcircuit type vco"). The figures below are
from `signoff sim signoff/pll.toml model --corner C --out build/signoff/logic_model[_C]` in a copy
of commit 84bb511 (cells and benches before the tail ports) with this logic, model/deck.py,
lock.py, longrun.py, pll.py (its CELLS without amp_det) and benches/tail.py (code 8 at every
corner). Load 6 to 9.

| corner | cold_lock_us (CI before) | FLOCK | code | tail at 63 / baseline | relock_us | spread_pct | cold points, analysis s | relock points | spread points | bench |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6.2272 (4.7005) | 5.181 us | 35 | 8 / 8 | 0.77384 | 0.49869 | 917 119, 42.0 | 661 899 | 2 871 161 | 5.8 min |
| ss | 5.6205 (4.7072) | 4.614 us | 25 | 8 / 8 | 0.75384 | 0.49735 | 834 571, 43.2 | 645 499 | 2 800 950 | 4.9 min |
| ff | 5.6472 (4.6872) | 4.581 us | 45 | 8 / 8 | 0.75384 | 0.49737 | 871 604, 42.9 | 671 277 | 2 918 770 | 5.5 min |

tail_steps_pump 0 at each corner; jitter_ps 0.5838 at tt. The cold start's points grew by 21 % at
tt (757 683 before); the relock and spread runs are unchanged in length. The relock run's first
lock comes 1.39 us after reset at tt, 0.6 us before standby. The tt search visited 32 48 40 32 36
34 32 33 34 35 and ended on 35 (34 nearest 4.5 GHz at vmid). cold_lock_stretch (6 us) missed at tt.
The loop bench (runs S and T) was not run.

## Amplitude detector bench (benches/amp_det.py), by hand

`python3 benches/amp_det.py --corner C`, the cell as left at the end (divider 120.8/25.47/33.73 um), one thread a run, two runs side by side. About 78 k points (coarse ramp 29 k at 15 ps, fine ramp 37 k at 10 ps, steps 13 k), 133 to 146 s a corner.

| corner | threshold_v | error % | settle_ns | cycles | power_mw | input_c_ff | off_ua |
|---|---|---|---|---|---|---|---|
| tt | 0.7502 | +0.03 | 14.1 | 3 | 0.087 | 16.2 | 0.20 |
| ss | 0.7070 | -5.74 | 17.0 | 4 | 0.072 | 17.6 | 0.26 |
| ff | 0.7959 | +6.12 | 12.3 | 3 | 0.107 | 14.9 | 0.16 |
| ss_cold | 0.6982 | -6.91 | 12.5 | 3 | 0.076 | 17.7 | 0.19 |

ff_hot, ff_wcs and ss_bcs were run only on the cell before the last divider change (rmid 25.05 um, 1.9 % lower everywhere): ff_hot -4.51 %, ff_wcs +2.11 %, ss_bcs not run; with the change they would be near -2.6 % and +4.0 %. The mismatch samples (seeds 1 to 3 at tt) were run on an earlier cell only (v4: +0.24, +0.24, 0.00 % against nominal, within the 0.24 % resolution) and are not valid for this cell.

## Output buffer bench, faster self-bias (benches/buffer.py, cells/outbuf.spice)

`signoff sim signoff/pll.toml buffer --corner C -j 2 --out build/signoff/buffer_buffer_C`, 30 samples, two runs at once, machine loaded 7 to 9. SETTLE tt 5.5, ss 10.5, ff 3.5 ns (was 12, 20, 8).

| corner | tail code | clkp % | clkn % | power mW | tank V | drift % | points a sample | s a sample |
|---|---|---|---|---|---|---|---|---|
| tt | 5 | 50.34 to 52.49 | 50.04 to 52.29 | 5.36 to 5.55 | 0.44 to 0.52 | -0.010 to 0.001 | 2713 | 12.2 |
| ss | 11 | 48.34 to 52.13 | 47.88 to 51.74 | 3.81 to 4.04 | 0.46 to 0.53 | -0.007 to 0.014 | 4112 | 15.9 |
| ff | 2 | 50.02 to 51.83 | 49.80 to 51.87 | 6.72 to 6.95 | 0.44 to 0.52 | -0.004 to 0.004 | 2091 | 9.4 |
| ss, old cell and settling | 8 | 47.31 to 50.56 | 46.41 to 51.20 | 4.40 to 4.57 | 0.40 to 0.47 | | 6597 | 24.9 |

Against 30 ns runs of the same deck: ss sample 18 50.601/47.882 against 50.604/47.889, tt sample 13 52.495/51.335 against 52.491/51.335. Crossing ss_cold (`make crossings BENCH=buffer CORNER=ss_cold`, tail code 7): no clock in 3 of 3 samples. ff_hot, ff_wcs, ss_bcs not run.

## Divider at ss with the flattened bias (copies in build/run_divider, not cells/)

| copy | corner | count_errors | first_count_errors | b_min / b_max (ns) | power_mw | points, wall |
|---|---|---|---|---|---|---|
| cells/ today | ss | 16 (5.497 GHz) | no figure | no figure | no figure | lead's run |
| vG (tails 1.2 x, diode 2 x, u1 1 um) | tt | 0 | 0 | 1.209 / 1.598 | 5.293 | 32 476, 297 s |
| vG | ss | 2 (19, 23 at 5.497 GHz) | 3 (b over 10 periods at 5.497 GHz) | 1.754 / 2.143 | 4.228 | 48 156, 397 s |
| vO (yb-clocked gate, first flop on o0's fall) | tt | 0 | 0 | 0.493 / 0.882 | 5.334 | 32 476, 343 s |
| vO | ss | 10 (5.497 GHz) | 0 | 0.596 / 0.985 | 4.257 | 48 156, 482 s |
| vQ (vO, both flops on o0's rise, yb device 4 um) | ss | 0 | 0 | 0.871 / 1.260 | 4.252 | 32 589, 227 s |
| vQ | ff | operating point failed | | | | |

Command: `python3 build/run_divider/bench.py CORNER COPY TAG`, which runs benches/divider.py's
main() on the copy. Short runs (one restart, 4.5 or 5.497 GHz, 25 steps a period) cost 4.4 k points
and 35 to 45 s.

## Oscillator bench at the calibrated tail code (switched tail, 62 + 6 t units)

`python3 benches/osc.py --corner C`, by hand, with the bias cell after its flattening and amp_det on the tank (the cells of 09:28 to 09:58 UTC), two ngspice runs at once, machine load 7 to 9 on 8 cores.

| corner | tail_code | amp_vpk | vmax_channel_v / tail high | vmax_junction_v | tail_settle_ns | bank_settle_ns | power_mw | steps | run_s | wall |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | 0.726 | 1.392 / 1.291 | 1.663 | 1.71 | 10.03 | 5.71 | 227 283 | 1342 | 13.9 min |
| ss | 11 | 0.753 | 1.384 / 1.392 | 1.667 | 2.09 | 12.27 | 6.33 | 221 876 | 1292 | about 14 min |
| ff | 2 | 0.747 | 1.393 / 1.395 | 1.700 | 1.35 | 7.37 | 5.67 | 233 834 | 1381 | about 14.5 min |

Cost against the former bench (206 539 steps at tt): the calibration adds about 9 500 steps (four or five held trials, the first one run three times), the three tail-step runs about 13 000, so about 10 % more steps; no cut was made yet. Not run: the four crossings (the ss_cold run was started at 11:47 and stopped at the deadline) and the warm-up.

Sizing sweep (build/run_core/explore, by hand): ibias ramped 30 to 80 uA over 50 ns into a 100-unit tail with tg tied to the diode, real divider and buffer inputs, vctrl at vmid through 500 Ohm; 13 runs of 60 ns, about 1 minute each. Current for 0.75 V at code 63: tt 4.70, ss 5.35, ff 4.35, ss_cold 4.96, ff_hot 4.65, ff_wcs 5.06, ss_bcs 4.46 mA (about 10 % high, see notes/failures.md); a unit carries 0.83 to 0.95 of ibias.

## Output buffer at the crossings, 0.5u feedback gates (benches/buffer.py, cells/outbuf.spice)

All figures are from the schematic with estimated wire loads (transistor level, no model). Outputs in build/run_h2. Cell: feedback transmission gates 0.5u in stages 1, 3 and 4 (were 1u), driver PMOS 24u ng=8 (was 23u ng=9). Bench: `.option rshunt=1e12`, SETTLE tt 7, ss 12, ff 3.5, ss_cold 16 ns (others take 16). Tail codes from benches/tail.py as committed (ss_cold 7, ff_hot 5, ff_wcs 7, ss_bcs 3), unchanged during the runs. Machine load 7 to 8 on 8 cores.

Before the change, `signoff sim signoff/crossings/pll_crossings.toml buffer -j 1 --corner ss_cold --samples 3 --out build/run_h2/cross_buffer_ss_cold_before` (the command of `make crossings`, output folder moved): 3 of 3 samples not rail to rail (sample 1 clkp -0.002 to 0.73 V), as recorded before.

`signoff sim signoff/pll.toml buffer --corner C -j 2 --out build/run_h2/buf_C`, 30 samples:

| corner | clkp % | clkn % | power mW | tank V | drift % | points a sample | s a sample | wall |
|---|---|---|---|---|---|---|---|---|
| tt | 49.90 to 51.44 | 49.57 to 51.75 | 5.40 to 5.57 | 0.44 to 0.52 | -0.011 to -0.001 | 3125 | 19.4 | 305 s |
| ss | 48.54 to 50.63 | 47.81 to 51.07 | 4.01 to 4.18 | 0.46 to 0.53 | -0.003 to 0.012 | 4539 | 22.5 | 348 s |
| ff | 49.97 to 51.38 | 49.97 to 51.63 | 6.64 to 6.86 | 0.44 to 0.52 | -0.023 to 0.026 | 2091 | 11.3 | 178 s |

`signoff sim signoff/crossings/pll_crossings.toml buffer -j 1 --corner C --samples 3 --out build/run_h2/cross_buffer_C`:

| crossing | clkp % | clkn % | power mW | f GHz | drift % | points a sample | wall |
|---|---|---|---|---|---|---|---|
| ss_cold | 49.01 to 50.36 | 50.79 to 52.24 | 3.93 to 3.97 | 4.417 to 4.422 | -0.006 to 0.004 | 5343 | 80 s |
| ff_hot | 49.91 to 50.66 | 50.24 to 51.58 | 5.38 to 5.42 | 4.657 to 4.662 | -0.001 to 0.002 | 5342 | 77 s |
| ff_wcs | 50.30 to 50.88 | 50.84 to 51.74 | 6.37 to 6.41 | 4.325 to 4.329 | -0.003 to 0.003 | 5532 | 85 s |
| ss_bcs | 47.99 to 49.37 | 49.26 to 51.09 | 4.10 to 4.15 | 4.738 to 4.743 | -0.001 to 0.002 | 5624 | 84 s |

Nominal (no seed), the committed bench and cell with the hand header, outputs in build/run_h2/hand: tt 50.57/50.56 %, 5.50 mW; ss 49.42/49.41 %, 4.12 mW; ff 50.59/50.66 %, 6.76 mW; ss_cold 50.28/50.22 %, 3.98 mW.

Exploration (by hand, build/run_h2/var.py on signoff's ss_cold sample 1 deck with the cell swapped): 1u gates with wider stages 3 and 4, the first cut's coupling caps, 5 or 10 kOhm rppd, a 3u stage-2 PMOS, no or a half-strength cross-coupled pair all gave no clock; 0.5u gates (2.5 or 1.25 kOhm) clocked. Settling from 30 ns runs of one sample a corner (tt 13, ss 18, ff 15, ss_cold 1; the variant file differed from the cell only in the enable inverter's PMOS, 0.5u): last start off the settled duty by more than 0.02 % at 4.5, 9.5, none and 13.5 ns. With the gates alone (23u drivers) the 30 ss samples read 47.48 to 50.47 %, hence the 24u drivers.

Not run: the loop and model benches with this cell (the buffer is one of their loads; its power moved by under 0.05 mW at tt), the buffer's input capacitance and off current (CML stage and off paths unchanged; tt sample 13 ran at 4.5257 GHz with either cell), sf/fs, layout.

## Output buffer: input load and off current, 0.5u feedback gates

Schematic, the cell alone by hand (decks build/run_h2/dc/off.sp and cin.sp: inputs at vdd, 50 uA into ibias, 50 fF on each output; `PDK=ihp-sg13g2 ngspice -b DECK`). Input capacitance a side at 4.5 GHz, differential AC drive: tt 31.58 fF (cell with 1u gates 31.66), ss 28.87 fF (28.90). Supply current with en = 0: tt 7.6 nA (7.8), ss 46 nA (47). Not run: ff, the crossings.

## Output buffer: settling at ff, 0.5u feedback gates

By hand, build/run_h2/var.py with cells/outbuf.spice on the decks of ff samples 7 and 25 (the largest drifts of the 30 ff samples, 0.020/-0.023 and 0.026 %), run to 30 ns; schematic. The 16-cycle duty from 3.5 ns is within 0.017 % of the settled duty (clkn of sample 7) and within 0.007 % from 4.5 ns. SETTLE at ff stays 3.5 ns.

## Pump and amplitude detector at the crossings, current cells (run h4)

Every figure is from the schematic with estimated wire loads. One ngspice thread a run, at most two of these runs at once, beside other helpers' runs (load 3 to 9 on 8 cores).

Amplitude detector, `signoff sim signoff/crossings/pll_crossings.toml amp_det -j 1 --corner C --out build/run_h4/cross_amp_det_C` (the command of `make crossings`, with the out folder under the run folder). The cell is unchanged since ceebf7b, and ss_cold was run again through signoff to check the path.

| corner | threshold_v | error % | settle_ns, cycles | power_mw | input_c_ff | off_ua | run_s |
|---|---|---|---|---|---|---|---|
| ss_cold | 0.6982 | -6.91 | 12.5, 3 | 0.076 | 17.7 | 0.19 | 157 |
| ff_hot | 0.7281 | -2.92 | 18.1, 4 | 0.085 | 14.8 | 0.45 | 140 |
| ff_wcs | 0.7777 | +3.70 | 14.5, 3 | 0.088 | 17.7 | 0.20 | 140 |
| ss_bcs | 0.7188 | -4.16 | 14.6, 3 | 0.089 | 14.8 | 0.23 | 144 |

Row amp_det_threshold (at most 10 %) is met at all four crossings.

Amplitude detector mismatch at tt: `signoff sim build/run_h4/amp_det_samples.toml amp_det -j 1 --corner tt --samples 3 --out build/run_h4/amp_det_samples_tt`. The scratch configuration includes signoff/pll.toml and adds one row on the same figure with samples = 3 at tt, so signoff writes the mismatch libraries and seeds 1 to 3. Nominal 0.7502 V (+0.03 %). Samples: seed 1 0.7539 V (+0.52 %), seed 2 0.7548 V (+0.64 %), seed 3 0.7447 V (-0.71 %), hysteresis 14.4 to 16.2 mV, settling 14.1 to 14.7 ns.

Pump, `signoff sim signoff/crossings/pll_crossings.toml pump pump_dc -j 1 --corner C --out build/run_h4/cross_pump_C`. ss_cold and ss_bcs ran with the bench's operating-point retry and bracketed lock search (benches/pump.py of this run); ff_hot and ff_wcs ran before that change and converged in two lock runs, where the two searches take the same steps. tt, ss and ff were run for comparison on the same cells through the bench's signoff interface with hand-written headers (build/run_h4/mend/run.sh base C).

| corner | ref_spur_dbc (row ref_spur, <= -42) | mismatch_pct (row cp_mismatch, pump_dc, <= 2) | leak_na (budget 1, no row) | icp_ua | kvco, code | crossover_mhz, pm_deg | switch_on_ps | static_offset_ps, lock runs | preset_ns | cp_power_mw |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -73.2 | 0.069 | 0.49 | 189.1 | 369, 34 | 3.02, 60.6 | 182 | 1.1, 2 | 91 | 0.529 |
| ss | -72.2 | 0.195 | 0.50 | 168.6 | 315, 25 | 2.60, 62.9 | 256 | 3.3, 2 | 120 | 0.431 |
| ff | -71.3 | 0.036 | 0.60 | 214.8 | 398, 42 | 3.28, 58.1 | 131 | -6.6, 2 | 69 | 0.667 |
| ss_cold | -74.4 | 0.030 | 0.50 | 186.2 | 336, 26 | 2.96, 63.0 | 246 | 8.8, 3 | 172 | 0.437 |
| ff_hot | -65.0 | 0.266 | **1.78** | 196.8 | 385, 45 | 3.03, 59.3 | 193 | -2.8, 2 | 71 | 0.538 |
| ff_wcs | -72.5 | 0.037 | 0.56 | 169.3 | 357, 19 | 2.81, 60.2 | 137 | -6.2, 2 | 98 | 0.538 |
| ss_bcs | -67.0 | 0.217 | 0.53 | 221.2 | 366, 52 | 3.25, 60.5 | 238 | -4.2, 2 | 88 | 0.546 |

Rows met at every crossing: ref_spur and cp_mismatch. Not met: the pump's leakage budget at ff_hot (1.78 nA at vctrl 0.9 V, 1.02 into vctrl and 0.76 into C1; 0.58 nA at 0.85 V), which no row of signoff/pll.toml reads. At ss_cold the pfd, switch and lock decks needed the noopiter retry; the first ss_cold attempt, before it, stopped on the timing deck's operating point. Each pump run took 134 to 308 s and about 21.3 k accepted steps.

Leakage decks (build/run_h4/leak_dbg, build/run_h4/leak_var): the bench's leak deck at ff_hot on edited copies of cp, op points 0.3 to 0.9 V, seconds each. Worst idle or off sum: as is 1.78 nA; vdum follower ideal, vctrl 1.26 nA the other way; m follower ideal, C1 0.13 nA; xfm at nt = 4, 1.90; UP switches at 0.18 um 1.14, at 0.25 um 0.76 (vctrl 0.004); xc1p at 10 um 1.47, at 0.25 um 1.37, left out 1.16; UP switches 0.15 / 0.16 / 0.18 um with the preset PMOS at 0.25 um 0.95 / 0.79 / 0.58 (replica switch with them). Well of the UP switches on p1: 1.20 nA at 0.3 V (junction).

Candidate mend A (UP output, dummy and replica switches 0.2u/0.18u, xc1p and xv1p at 0.25 um; build/run_h4/mend/A.sed), the whole pump bench on the copy:

| corner | ref_spur_dbc | leak_na | switch_on_ps | mismatch_pct | preset_ns |
|---|---|---|---|---|---|
| tt | -63.3 | 0.52 | 207 | 0.069 | 95 |
| ss | -60.0 | 0.51 | 311 | 0.195 | 124 |
| ff | -64.6 | 0.66 | 166 | 0.036 | 72 |
| ff_hot | -58.8 | 0.58 | 243 | 0.391 | 74 |

Not run: the pump at the crossings with mismatch samples; mend A at ss_cold, ff_wcs and ss_bcs; the model and loop benches, which read the pump's cells and would need a rerun after any cp change.

## The main job on a fresh clone (make loop, tt)

`make loop` on a clean clone of bdf77d1 with ../shared beside it and an empty HOME, the machine
loaded 5 to 8 by other benches: it ran to its end (exit 0) in 20.5 minutes and wrote
build/lock_transient_tt.png. Run S residual_ps 18.24, fout_mhz 4499.8; run T count_errors 0,
correction_pct 88.29, step_error_pct 10.28, power_analog_mw 17.153, 37 683 points in 17.7 minutes
(schematic cells of bdf77d1, the output buffer before its 0.5u gates).

## Pump mend B on a copy (run h4)

Mend A without the replica switch (xmpr3 kept at 0.2u/0.13u so that tests/faults/cp_replica_units.patch still applies; build/run_h4/mend/B.sed), the whole pump bench on the copy through `build/run_h4/mend/run.sh B C` (schematic):

| corner | ref_spur_dbc | mismatch_pct | leak_na | switch_on_ps | static_offset_ps, lock runs | preset_ns |
|---|---|---|---|---|---|---|
| tt | -63.3 | 0.077 | 0.52 | 207 | 1.8, 2 | 95 |
| ss | -59.9 | 0.272 | 0.51 | 311 | 0.0, 1 | 124 |
| ff | -64.6 | 0.045 | 0.66 | 166 | -4.1, 2 | 72 |
| ss_cold | -65.3 | 0.099 | 0.51 | 246 | 9.0, 5 | 168 |
| ff_hot | -58.8 | 0.868 | 0.69 | 243 | -4.7, 2 | 74 |
| ff_wcs | -66.8 | 0.044 | 0.61 | 173 | -1.6, 2 | 100 |
| ss_bcs | -56.3 | 1.326 | 0.55 | 305 | -8.8, 3 | 92 |

The unmatched replica takes the mismatch to 1.33 % at ss_bcs (0.22 % as is), so B is not landed either. With B and the UP output pull-up (xgpo wpa) at 0.4u or 0.5u in place of 0.3u, tt gives -71.4 / -92.0 dBc at a static offset of 19.5 / 33.1 ps (3.7 / 6.3 fC of net charge at zero phase error, against the drive's 2 fC aim); not run at other corners.

## Pump at ss_bcs with tail code 4 (run h4)

benches/tail.py in the working tree moved ss_bcs from tail code 3 to 4 at 22:12, after the crossing run above. `signoff sim signoff/crossings/pll_crossings.toml pump pump_dc -j 1 --corner ss_bcs --out build/run_h4/cross_pump_ss_bcs_t4` (schematic): ref_spur_dbc -67.5 (was -67.0 on code 3), Kvco 345.3 MHz/V at code 52 (365.6), crossover 3.09 MHz at 60.6 degrees (3.25, 60.5), mismatch_pct 0.217 and leak_na 0.534 unchanged, 189 s. docs/pump.md carries this run. Mend B's ss_bcs run in the section above used code 4, its other runs the same codes as the crossing runs.

## Divider at ss with the flattened bias: the landed cell (div_cml23)

By hand with `python3 build/run_h1/driver.py MODE CORNER landed TAG`, which writes the corner's
hand header (spice.hand_header) and the netlist with the landed div_cml23 into build/run_h1/TAG
and calls `main()` of benches/divider.py (full: no flag, timing: `--timing`, mash: `--mash`,
cells-power: `--cells-power`). Schematic figures, one ngspice thread a run, at most two at once.
No run needed the bench's new retry with rshunt.

| figure | tt | ss | ff |
|---|---|---|---|
| count_errors (hi, lo GHz) | 0 (5.622, 3.673) | 0 (5.497, 3.570) | 0 (5.716, 3.783) |
| first_count_errors | 0 | 0 | 0 |
| fmax_ghz | 5.622 | 5.497 | 5.716 |
| b_min_ns / b_max_ns | 0.7689 / 1.158 | 0.9258 / 1.315 | 0.7077 / 1.097 |
| power_mw | 5.099 | 4.125 | 6.25 |
| points, wall | 32 476, 298 s | 32 589, 274 s | 32 113, 300 s |
| timing fit b_min / b_max (ns) | 0.7706 / 1.160 | 0.9252 / 1.314 | 0.7092 / 1.098 |
| timing fit p_window / p_hold (ns) | 4.195 / -0.144 | 4.258 / -0.458 | 4.198 / -0.139 |
| timing fit fb delay (ps) | 397.1 | 496.8 | 333.6 |

- MASH at ss: 44 counts, 0 errors, 70 975 points, 524 s.
- Cells' power at tt (N = 30), 4.5 / 5.622 GHz: div_cml23 4.011 / 4.235, first TSPC 0.669 /
  0.832, second 0.312 / 0.389, third 0.105 / 0.132 mW.
- Copies on the way (build/run_h1/vN): v13 (converter tail 300 Ohm) gave 10 count errors at ss,
  5.497 GHz (b 0.928 to 1.317 ns, 4.107 mW); v17 (vfr at 15 uA) passed ss and tt (tt 5.081 mW)
  and failed the ff restarts run at its operating point.
- Not run: crossings, the MASH sequence at tt and ff, the benches that load the tank with
  div_cml23 (osc, pump, buffer) and the model and loop benches on this cell.

## Oscillator bench at the four crossings, the warm-up, and the bit runs at 6 ns

`signoff sim signoff/crossings/pll_crossings.toml osc -j 1 --corner C --out build/run_h3/cross_osc_C` (the command of `make crossings BENCH=osc CORNER=C`, another --out), one crossing at a time, other helpers' simulations on the machine (load 4 to 8 on 8 cores). Schematic with estimated wire loads, amp_det on the tank. Bits changed at 2.5 ns in these four runs.

| figure | ss_cold | ff_hot | ff_wcs | ss_bcs |
|---|---|---|---|---|
| tail_code (table held) | 7 (7) | 5 (5) | 7 (7) | 4 (3) |
| f_low_ghz / f_high_ghz | 3.9506 / 4.9887 | 4.2076 / 5.2019 | 3.8980 / 4.8854 | 4.2591 / 5.2786 |
| amp_vpk | 0.742 | 0.744 | 0.724 | 0.774 |
| vmax_channel_tail_v | 1.378 | 1.393 | 1.450 | 1.391 |
| bank_settle_ns (bit) | 20 (2), 4 unsettled | 5.41 (5) | 20 (2), 6 unsettled | 5.15 (5) |
| tail_settle_ns | 2.08 | 1.58 | 8, 1 unsettled | 1.75 |
| power_mw, kvco_mhz_per_v | 5.69, 364 | 5.51, 390 | 6.35, 374 | 5.46, 353 |
| steps, wall | 249 680, 14.2 min | 200 730, 13.5 min | 235 410, 17.7 min | 226 184, 17.2 min |

Rows: ss_cold bank_settle missed, the rest met. ff_hot every row met. ff_wcs bank_settle missed, tail_settle met at its window. ss_bcs no row read (the table held 3, the bench exits 1); its printed figures meet every row. The full figures are in docs/osc.md, Crossings. The bank and tail misreadings are in notes/failures.md.

Warm-up, `python3 benches/osc.py --warmup --corner tt` with its folder under build/run_h3/warmup_tt (signoff's variables set to a hand header, tools/warmup_here.py), 3.3 min: codes 4 (calibrated at -40 C) and 7 (125 C). Least swing (code 63, 0.30 V) 0.725 / 0.609 V for the cold code at -40 / 125 C, 0.754 / 0.880 V for the hot code at 125 / -40 C. vmax_channel_v (code 0 ramp) 1.385 / 1.392 and 1.382 / 1.411 V. Drift with the codes held, far end less the calibration's end: cold code warmed +7.3 MHz (code 63, 0.30 V) and -7.5 MHz (code 0, 0.65 V); hot code cooled -4.5 and +0.8 MHz.

With bank bits at 6 ns and the level read over the 2 ns before: ff_wcs (`--out build/run_h3/cross_osc_ff_wcs_fix`, its tail steps also at 6 ns, 17.4 min, 241 509 steps) bank_settle_ns 12.86 (bit 2, none unsettled), tail 3 to 4 unsettled so no tail_settle_ns, other figures as before. tt (`signoff sim signoff/pll.toml osc --corner tt --out build/run_h3/osc_tt_fix`, final code, 15.4 min, 234 588 steps against 227 283): bank_settle_ns 8.50 (bit 3) against 10.03, vmax_channel_tail_v 1.381 against 1.291 (codes 0 and 63 tie at 1.392, the ramp went on code 0), every other row within 0.3 %.

By hand, schematic: a 25 ns held run of the ss_cold lock point (off switch nodes 0.566 / 0.530 V at 1.2 ns, 0.549 V settled, within 3 mV after 5.3 ns); a held run of the ff_wcs tail step 3 to 4 and back with a 32 ns window after the step back (tg 1.3 mV low after it, time constant about 10 ns). Not run: ss_bcs again with the table's new code, ss_cold and ff_hot with the bits at 6 ns, the warm-up at ss and ff. No step cut was made.

## Divider bench: the operating-point retry exercised

`python3 build/run_h1/driver.py explore ff v17 v17_ff_retry 4.5e9 "" 30` (one restart, N = 30,
25 steps a period) on copy v17, whose operating point fails at ff: the first run failed, the retry
with rshunt=1e12 ran (3 607 points, 45 s, three counts of 30, b 0.763 ns). Schematic.

## Model and loop benches on the mended divider (by hand, schematic and model)

`signoff sim signoff/pll.toml model loop --corner C -j 2 --out build/run_lead/ml_C` at tt and ff,
and `signoff sim signoff/pll.toml model --corner ss` and `... loop --corner ss` as two runs, on the
cells of 4e6ab03 (the divider mended for ss, the output buffer with 0.5u gates), the machine
loaded 8 to 16 by other benches. Each loop bench measured its own fit.

| figure | tt | ss | ff |
|---|---|---|---|
| cold_lock_us (model) | 4.48 | 4.24 | 5.18 |
| relock_us (model) | 0.774 | 0.774 | 0.734 |
| spread_pct (model) | 0.4980 | 0.4975 | 0.4987 |
| jitter_ps (model, estimate) | 0.582 | | |
| tail_code_63 / tail_code (model) | 5 / 5 | 11 / 11 | 2 / 2 |
| residual_ps, fout_mhz (run S) | 18.07, 4499.80 | 35.38, 4499.55 | 15.68, 4499.95 |
| count_errors, correction_pct (run T) | 0, 88.30 | 0, 80.44 | 0, 85.13 |
| step_error_pct (run T and model) | 10.57 | 6.19 | 4.55 |
| power_analog_mw (run T) | 17.41 | 15.46 | 19.99 |
| run T points, minutes | 37 615, 20.7 | 37 692, 15.3 | 37 373, 20.5 |

Every row these benches feed is met at the three corners. The cold start now reads the first
amplitude search's code before flock (5 at tt, as the table), where it read the second search's
first trial (8) before.

## Crossings after the divider mend (by hand, schematic)

`signoff sim signoff/crossings/pll_crossings.toml BENCH -j 1 --corner C --out
build/run_lead/cross_BENCH_C` (the command of `make crossings` with its own output folder), cells
of 4e6ab03.

| bench, crossing | figures |
|---|---|
| divider, ss_cold | count_errors 0, first_count_errors 0, b_min 0.912 ns, 4.273 mW |
| divider, ff_hot | count_errors 0, first_count_errors 0, b_min 0.757 ns, 4.997 mW |
| divider, ff_wcs | count_errors 0, first_count_errors 0, b_min 0.673 ns, 5.637 mW |
| divider, ss_bcs (band of the tail code 3 run) | 12 count errors: at 5.806 GHz (1.1 x the top) moduli 17, 19, 21, 23, 25, 27 to 31; at 3.833 GHz (0.9 x the bottom) moduli 29 and 31; no figure |
| osc, ff_wcs (unsettled tail step run again over 19 ns) | bank 3.896 to 4.883 GHz, overlap 137.2 MHz, bank_settle 12.75 ns, oxide with the tail high 1.446 V, least swing 0.724 V, tail_settle 11.83 ns |
| osc, ss_bcs (tail code 4) | bank 4.258 to 5.276 GHz, overlap 168.3 MHz, bank_settle 5.21 ns, oxide 1.387 V, least swing 0.774 V, tail_settle 1.79 ns |
| osc, tt (signoff/pll.toml) | bank 4.065 to 5.085 GHz, overlap 159.7 MHz, bank_settle 8.50 ns, oxide 1.381 V, least swing 0.726 V, tail_settle 1.72 ns, tail code 5 |

The divider at ss_bcs miscounting at 0.9 x the bottom is new: ss at 125 C with wcs passives counts
at 3.57 GHz. It was not analysed. The divider's power row is a tt row; the figure printed at
ff_wcs (5.637 mW) is over 5.5 mW.

## Divider forcing pairs at 1.5 x (attempt at ss_bcs, not kept)

`signoff sim signoff/pll.toml divider -j 1 --corner C --out build/run_lead/f15_div_C` (tt, ss, ff)
and the crossings configuration at ss_bcs, the first cell's forcing pairs at 1.5 x their master's
tail (schematic). tt: 0 errors, b_min 0.769 ns, 5.254 mW; ss: 0 errors, b_min 0.927 ns, 4.232 mW;
ff: 0 errors, b_min 0.708 ns; ss_bcs: 3.832 GHz wrong on 29, 30 and 31, 5.804 GHz wrong on every
modulus, no figure. The cell was put back as it was.

## Clean-clone CI of 49bfc2a

`d=$(mktemp -d) && cp -r ../shared $d/shared && git clone -q . $d/main && cd $d/main &&
HOME=$(mktemp -d) bash .ci/run`: green, 38 min 31 s, make test 341 passed, `signoff run
signoff/pll.toml` SIGNOFF OPEN with 33 of 37 rows met (power and the three flow rows on the
pending list), faults 2 of 2 caught in 43 s. Figures in the README's Results (schematic and model).
The oscillator bench's band in this run is 15 MHz (ss) and 18 to 22 MHz (ff) lower than the bands
the divider bench holds for ss and ff (from an earlier oscillator run); the divider's check points
at those corners are therefore up to 0.4 % off the band's own 0.9 x and 1.1 x, and were not moved
in this landing.

## Divider load resistors 6.5 um (attempt 3 at ss_bcs, landed)

`SIGNOFF_PROCESS=P python3 build/run_h1/driver.py full C a3 a3run` (benches/divider.py's main()
on a copy of the cell with every latch load rppd 6.5 um long, the bench's own band of C), schematic.

| point | count_errors | first_count_errors | b_min_ns | power_mw | check points (GHz) |
|---|---|---|---|---|---|
| tt | 0 | 0 | 0.772 | 5.048 | 5.594, 3.658 |
| ss | 0 | 0 | 0.926 | 4.087 | 5.497, 3.570 |
| ff | 0 | 0 | 0.711 | 6.183 | 5.716, 3.783 |
| ss_cold | 0 | 0 | 0.920 | 4.236 | 5.488, 3.556 |
| ff_hot | 0 | 0 | 0.756 | 4.933 | 5.722, 3.787 |
| ff_wcs | 0 | 0 | 0.677 | 5.580 | 5.374, 3.508 |
| ss_bcs | 0 | 0 | 0.902 | 4.523 | 5.804, 3.832 |

Attempt 2 (the Q1 slave at 1.2 I, copy a2) at ss_bcs: 12 count errors (3.832 GHz: 29, 31).

## Clean-clone CI of 33fd861 (the divider's latch loads at 1.75 kOhm)

The same command as for 49bfc2a: green, 36 min 36 s, make test 341 passed, SIGNOFF OPEN with 33 of
37 rows met (power and the three flow rows pending), faults 2 of 2 caught in 45 s. Divider
0 count errors at tt, ss, ff, b_min 0.772 / 0.926 / 0.711 ns, 5.048 mW at tt; run S residual_ps
18.07 / 35.43 / 15.69; run T correction_pct 88.4 / 80.4 / 85.2, step_error_pct 10.66 / 6.31 /
4.53; model cold_lock_us 4.48 / 4.23 / 5.18, relock_us 0.781 / 0.774 / 0.754. README, Results.

## Oscillator at ss_cold with the mended bank-settle reading, and the warm-up at ss and ff

`make crossings BENCH=osc CORNER=ss_cold` (schematic, 18 minutes with two warm-up runs beside it,
262 901 steps, 26 reruns): every row met.

| row | figure |
|---|---|
| bank_low, bank_high | 3.9498, 4.9871 GHz |
| bank_overlap | 143.0 MHz |
| bank_settle | 12.79 ns (bit 2, none unsettled) |
| osc_oxide_tail_high | 1.384 V |
| osc_swing_floor | 0.742 V (tail code 7) |
| tail_settle | 2.08 ns |

The tail step's least swing is 0.582 V (tail_step_min_vpk, no row): the dip lasts while the search
steps across a carry at code 63, before the search reads amp_high.

`make warmup CORNER=ss` and `CORNER=ff` (schematic, 2.4 and 2.3 minutes):

| corner | calibrated at | run at | tail code | least swing (V) | vmax_channel_v | vmax_junction_v |
|---|---|---|---|---|---|---|
| ss | -40 C | -40 C | 7 | 0.744 | 1.395 | 1.644 |
| ss | -40 C | 125 C | 7 | **0.594** | 1.385 | 1.573 |
| ss | 125 C | 125 C | 11 | 0.758 | 1.386 | 1.669 |
| ss | 125 C | -40 C | 11 | 0.917 | 1.395 | 1.757 |
| ff | -40 C | -40 C | 2 | 0.746 | 1.387 | 1.699 |
| ff | -40 C | 125 C | 2 | 0.658 | 1.380 | 1.666 |
| ff | 125 C | 125 C | 4 | 0.770 | 1.398 | 1.718 |
| ff | 125 C | -40 C | 4 | 0.863 | 1.451 | 1.772 |

Drift with the codes held (far end less the calibration's end): ss -1.3 MHz (code 63, 0.30 V) and
+0.4 MHz (code 0, 0.65 V) warming, +2.7 and -6.6 MHz cooling; ff +10.6 and -11.6 MHz warming,
-10.3 and +6.4 MHz cooling.

At ss a code calibrated at -40 C leaves 0.594 V at 125 C, 6 mV under the 0.6 V floor. The other
seven cases hold the floor and the oxide limit. Attempts, each the warm-up bench at ss and ff on the
committed cells with the calibration changed in a driver (build/run_lead/warm_try.py):

1. Hold the code one above the first that reaches the target: ss cold code 8 leaves 0.637 V at
   125 C; ff hot code 5 gives 1.486 V of oxide at -40 C (limit 1.5). Both directions hold, with
   14 mV of oxide margin. Not landed: it moves the held code at every corner and crossing, and with
   it the operating point of every bench (tail.py, the logic, the model, run S and T).
2. Target 0.765 V for 0.75: the calibration picks the same codes at ss and ff (7/11, 2/4), so
   nothing moves; a code is about 8 % of swing, and a target change smaller than that is lost in
   the code's step.
3. Not run: tracking in lock with two thresholds a code apart, which the one comparator of amp_det
   cannot give.

## Margin bench: the fitted loop's phase margin, clean and with C1 a tenth (run h1)

`signoff sim signoff/pll.toml margin --corner C --out build/run_h1/margin_C`, one corner at a
time, the machine loaded 2 to 8 by other work. The bench (`python3 model/margin.py`) measured its
own parts in every run here (no model bench beside it): the oscillator's lock code found by
bracketing at vmid and that code's table, the pump with its pulse gain, the filter and the vctrl
loads. Figures from the model fitted to the schematic cells (estimated wire loads).

| figure | tt | ss | ff |
|---|---|---|---|
| phase_margin_deg | 60.65 | 62.82 | 58.41 |
| crossover_mhz | 2.906 | 2.498 | 2.891 |
| kvco_mhz_per_v | 377.4 | 319.5 | 403.3 |
| icp_ua | 177.9 | 159.8 | 184.1 |
| c1_pf / c2_pf (C2 with the vco, pump and wire) | 27.96 / 1.556 | 30.77 / 1.480 | 25.17 / 1.656 |
| code, vctrl_v | 32, 0.6403 | 24, 0.6406 | 41, 0.6556 |
| codes run at vmid | 32, 33 | 32, 23, 24, 25 | 32, 40, 41 |
| fit_minutes, signoff sim wall | 0.90, 56 s | 1.08, 66 s | 0.92, 56 s |

The same bench on a copy of the project with tests/faults/lpf_c1_tenth.patch applied
(build/run_h1/copy/main, `--out build/run_h1/c1_C`): C1 fitted 2.827 / 3.108 / 2.547 pF,
phase_margin_deg 14.41 / 16.87 / 10.87 at tt / ss / ff, crossover 3.99 / 3.38 / 4.25 MHz, the
same codes and lock vctrl. The pump's pulse gain rose to 1.013 / 0.994 / 0.937 (0.941 / 0.948 /
0.857 clean) because its lock runs charge the smaller filter, so icp_ua read 191.5 / 167.5 / 201.3.
Every run gave a fit and a figure. Walls 55, 70 and 63 s.

The bracketing against the model's own oscillator fit at tt: `F.measure_osc` (eight codes at vmid
and code 32's table) on the same header and netlist took 98 s and gave code 32, vctrl 0.64037 V,
Kvco 377.33 MHz/V and a phase margin of 60.649 degrees with the same pump, filter and loads,
against 60.648 degrees from the bracketing (build/run_h1/compare_tt).

Faults check, run on a scratch configuration that holds the corners, this bench, the loop_margin
row and this fault alone (build/run_h1/faults_margin.toml, a copy of pll.toml's entries), so that
its clean baseline reruns this row only: `signoff run build/run_h1/faults_margin.toml --only faults
-j 1 --out build/run_h1/faults_margin`: PASS, "lpf_c1_tenth: caught by spec:loop_margin: 10.8743
deg (at least 50) at ff; 3 values from 10.874 to 16.869, 3 outside", 449 s (planted 241 s, clean
baseline 206 s, corners one after another).

Not run: `signoff run signoff/pll.toml --only faults`, whose clean baseline without a main run
reruns every row (about 45 minutes on eight cores, more ngspice runs at once than one helper
may start); the margin bench in a whole sign-off run, where it takes the model bench's fit (that
path is covered by tests/test_margin.py only); the model bench on the patched copy.

## Margin bench: the model bench's fit taken (by hand, no simulation)

A whole fit written by `pll.write_fit` beside a margin run folder with the same header and
netlist (build/run_h1/shared_check: the tt parts of the runs above with `F.measure_osc`'s law,
and pfd, div and preset from an earlier model run, which the margin does not read), then
`margin.bench()`: fit_shared 1, no run, code 32, vctrl 0.64037 V, phase_margin_deg 60.649,
crossover_mhz 2.906 (model). Not yet seen in a whole sign-off run.

## Divider at the four crossings by make crossings

`make crossings BENCH=divider CORNER=C` for each crossing, on the committed cells (latch loads
1.75 kOhm), schematic, four runs side by side:

| crossing | count_errors | first_count_errors | b_min_ns | fmax_ghz | power_mw |
|---|---|---|---|---|---|
| ss_cold | 0 | 0 | 0.920 | 5.488 | 4.236 |
| ff_hot | 0 | 0 | 0.756 | 5.722 | 4.933 |
| ff_wcs | 0 | 0 | 0.677 | 5.374 | 5.580 |
| ss_bcs | 0 | 0 | 0.902 | 5.804 | 4.523 |

The divider counts right over its band at every crossing. signoff prints row divider_power as
missed at ff_wcs (5.58 mW); that row is set at tt alone (5.048 mW in CI), and ff_wcs, with fast
devices at 1.26 V, -40 C, is its highest power.

## Oscillator bench: lock point at vmid and the drift after calibration

`signoff sim signoff/pll.toml osc -j 1 --corner C --out build/run_h2/osc_C` with benches/osc.py as
changed here (lock point at vmid, drift run by the bench), one corner at a time, other helpers'
simulations on the machine (load 5 to 8 on 8 cores). Schematic with estimated wire loads, amp_det
on the tank, cells of the working tree (divider latch loads at 6.5 um). Final code: tt
(`osc_tt3`) and ss (`osc_ss2`); ff (`osc_ff`) ran before the drift's kick scaling, which changes
only the drift runs' start guesses.

| figure | tt | ss | ff |
|---|---|---|---|
| vmid_v | 0.6504 | 0.6179 | 0.6829 |
| lock_code, old (0.65 V) / new (vmid) | 32 / 32 | 24 / 24 | 41 / 42 |
| kvco_mhz_per_v, old / new | 388 / 388.72 | 328 / 330.01 | 403 / 412.33 |
| fine_below_mhz, old / new | 109.4 / 109.52 | 103.2 / 102.98 | 101.2 / 113.67 |
| fine_above_mhz, old / new | 94.3 / 94.14 | 76.5 / 76.40 | 102.6 / 89.14 |
| pushing_mhz_per_v, old / new | -361.3 / -368.18 | -339.4 / -327.17 | -360.1 / -380.11 |
| power_mw, new | 5.7135 | 6.3297 | 5.6755 |
| bank_settle_ns (bit), new | 8.50 (3) | 8.91 (2) | 7.42 (5) |
| vmax_channel_tail_v, new | 1.3936 | 1.3952 | 1.4189 |
| drift_tail_code / drift_lock_code, cold | 4 / 32 | 7 / 24 | 2 / 42 |
| drift_tail_code / drift_lock_code, hot | 7 / 32 | 11 / 24 | 4 / 41 |
| drift_warm_mhz / drift_cool_mhz | -5.896 / +1.072 | -1.652 / -4.072 | -7.522 / +4.390 |
| drift_step_cold_mhz / _hot | 12.161 / 14.615 | 13.620 / 15.655 | 11.038 / 11.192 |
| fine_above_warm / _cool (MHz) | 83.157 / 63.177 | 77.486 / 53.706 | 73.486 / 76.411 |
| fine_below_warm / _cool (MHz) | 95.253 / 94.748 | 94.761 / 85.162 | 90.184 / 92.343 |
| fine_margin_above_mhz / _below | 33.177 / 14.748 | 23.706 / 5.161 | 43.486 / 10.184 |
| fine_drift_margin_mhz | 14.748 | 5.161 | 10.184 |
| drift_steps, drift_reruns | 22 065, 10 | 16 157, 7 | 16 721, 10 |
| steps, run_s, wall | 258 445, 1609 s, 16.5 min | 238 273, 1486 s, 14.8 min | 258 106, 1793 s, 18.4 min |

- "old" is the bench at 0.65 V (docs/osc.md, Results at the calibrated code). Against
  `build/run_h3/osc_tt_fix` (234 588 steps, the last tt run of the committed bench) every row's
  figure at tt is within 0.3 % but vmax_channel_tail_v, 1.3936 against 1.3811 V: codes 0 and 63
  tie on vmax_channel_v and the tail-high ramp went on code 0 this time. kvco (386.13 to 388.72)
  and pushing (-366.55 to -368.18) move with the lock point, tail_step_df_mhz and _dip_pct by
  2.7 %. The stress ramps' decks differ from that run's only in the divider cell (latch
  loads 5.9 to 6.5 um, 33fd861) and 0.03 mV in the tail preset. The ss and ff rows' figures are the
  first since the bank bits moved to 6 ns (bank_settle 12.27 and 7.37 ns before).
- Every osc row met at the three corners. fine_drift_margin_mhz (proposed row, min 0) is met:
  14.7, 5.2 and 10.2 MHz. The range below binds everywhere.
- Cost at tt: the drift adds 22 065 steps, 9.4 % of 234 588; the whole run is 10.2 % over it
  (the held lock points at 0.6504 V make up the rest). Earlier versions of the drift's start
  guesses: `osc_tt` (from the code below, as calibrate() starts) 34 666 steps, 22 reruns, margin
  14.882 MHz; `osc_tt2` (tail moved, kick not scaled) 32 668 steps, 20 reruns, 14.882 MHz;
  `osc_ss` (first guesses) 24 782 steps, margin 5.739 MHz, the range below cooled 85.739 against
  85.162 MHz. No cut elsewhere in the bench was made.
- Not run: the crossings with the changed bench, the --table, --drift and --warmup modes (their
  code is unchanged but for the shared functions), and ff with the final start guesses.
