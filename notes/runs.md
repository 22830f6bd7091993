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
