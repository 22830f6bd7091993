# nagare-spread

A 4.5 GHz fractional-N charge-pump PLL for the half-rate transmit clock of a 9 Gb/s serial link,
on IHP SG13G2 (1.2 V +-5 %, -40 to 125 C), from a 150 MHz reference: an NMOS cross-coupled LC
oscillator with a MOS varactor and a 6-bit cap_cmim bank, a CML 2/3 cell and three TSPC 2/3 cells
dividing 16 to 31, a tristate PFD, a current-steering charge pump with a replica amplifier, a
passive second-order filter, a beta-multiplier bias, a CML-to-CMOS output buffer and an amplitude
detector that sets the oscillator's tail code, all
hand-written SPICE on the kit's devices. A digital front end sets the bank before the pump takes
over: a frequency estimator races reference and divider edges, a binary search halves its gain on
each change of direction until FLOCK, and a phase estimator offsets the modulator's fraction to
pull the feedback edge onto the reference (after An All-Digital Frequency Locked Loop with a Pulse
Output Direct Digital Frequency Synthesizer and an Adaptive Phase Estimator, sections II and
III.B). The 0.5 % triangular down-spread (a saturating triangle offset on the MASH 1-1's
fraction, period 31.25 us) runs through the real divider and modulator.

Every analog block is a transistor schematic with estimated wire loads; nothing is drawn yet. The
loop bench checks the transistor loop in two runs at tt, ss and ff (run S settles from a 1 ns
error with the oscillator and divider behavioural, run T has every block on transistors and takes
a -1 % reference step) against the behavioural loop model with the real logic through d_cosim.
The model bench runs the cold start, a relock from standby, a whole spread period and, at tt, the
jitter estimate. The logic is complete: search, phase step, lock and loss of lock with
recalibration, standby, the spread profile and a register block (docs/logic.md).

```
 ref 150 MHz ──┬───────────► pfd ──up/dn──► cp ──► vctrl ──┬── lpf (R, C1 | C2)
               │   early, inwin ▲  ▲ wide    ▲ preset, cp_en │    C1 plate ◄── cp (preset)
               │             fb │  │         │              ▼
               │          divider ◄── tank ◄── osc_core + coil ──► outbuf ──► clkp/clkn 4.5 GHz
               │   p[3:0], div_rst ▲           ▲ bank[5:0], tail[3:0], osc_en
               │                               └──► amp_det ──► amp_high
               └──► nagare_ctrl (SystemVerilog; ref_clk and fb_clk domains)
                     sequencer · tail search · frequency race · binary search · phase step
                     · MASH 1-1 · triangle profile · lock and loss of lock · standby · registers
   bias (beta multiplier with a falling share) ─► ib_cp, ib_osc, ib_div, ib_buf, ib_det; vmid
```

## The two commands

    make loop     # the main job: the loop bench at tt (runs S and T, the model's step), its
                  # figures, and run S's lock transient build/lock_transient_tt.png
    make test     # the tests (pytest: measurement code, benches' known answers, model, logic)

Both start by installing what the project imports (`pip install -r requirements.txt`). The tools
come from the machine: ngspice 45, OpenVAF, Icarus Verilog, Yosys, the IHP SG13G2 kit under
`$PDK_ROOT`, and **`signoff`**, the project's sign-off tool, which judges the rows. `make loop`
runs the bench script by hand and stops only on a failed run; its rows are judged by `signoff`. CI
(`.ci/run`) installs the Python packages, runs `make test` beside `signoff run signoff/pll.toml`
(run whole), prints `signoff/pending` and its own wall time. The last line of `signoff run` is its
verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means every miss is on the pending
list, which is the state of this landing.

Longer runs are make targets outside CI, recorded in `notes/runs.md`: `make loop-full CORNER=C`
(deck A, the whole transistor loop from a 1 ns error, 45 to 70 minutes a corner), `make
osc-table CORNER=C` (every code ramped through the vctrl window), `make divider-mash CORNER=C`
(the MASH's own modulus sequence on the divider's transistors), `make noise CORNER=C` (the jitter
estimate and docs/phase_noise.png by hand) and `make crossings BENCH=B CORNER=C` (a block's bench
at the crossings of process, supply, temperature and passives).

## Amplitude control and the flattened bias

The tank's amplitude is calibrated: amp_det (a peak detector and a comparator clocked by the
reference, threshold 0.75 V differential peak) and a tail of 62 + 6t units switched in their drains
by tail[3:0]. The logic searches the tail code at bank code 63 after start-up and again at the
baseline after FLOCK, and holds it in lock and standby (register TAIL, with an override). The
bias cell sums a falling share with the beta multiplier's current, which holds its outputs within
0.880 to 1.162 of tt at every corner and crossing. The first divider cell was mended for the
flattened bias (44 uA for 59 at ss): its tails are four times wider, its Q1 master and Q2 slave
run 1.2 I and its latch loads are 1.75 kOhm, so it counts every modulus at every corner and
crossing. At the four crossings every block's bench has run (notes/runs.md); what still fails
there is on the pending list (the pump's leakage at ff, 1.14 V, 125 C).

## Lock point and fine range

The frequency search leaves vctrl at vmid (0.542 vdd), so the oscillator bench takes the lock
code, Kvco and fine range there at each corner. It also calibrates at -40 C and at 125 C, holds
the codes and runs the tank at the other end. Row osc_fine_drift asks that the fine range still
cover 80 MHz below and 30 MHz above the lock point after that drift and a full bank step of search
residual. Row loop_margin is the fitted loop's phase margin at the lock point (at least 50 deg),
from a short bench of its own (`model/margin.py`).

## Results

View: *schematic* = the transistor cells with estimated wire loads (no layout yet), *model* = the
behavioural loop fitted to the block benches at that corner. `signoff sim signoff/pll.toml BENCH
--corner C` runs the same bench as signoff does.

Every figure below is from one `signoff run signoff/pll.toml`, the one `.ci/run` made on a clean
clone of commit a847690 (43 min 22 s on 8 cores, nothing else running), at the locked corners tt
(1.2 V, 27 C), ss (1.14 V, 125 C, worst-case passives) and ff (1.26 V, -40 C, best-case passives).
Its verdict was SIGNOFF OPEN: 35 of 39 rows met, the four it missed (power and the three flow
rows) on the pending list, and the three planted faults caught. The commit after it changes
documents and notes only.

| row | figure (bench, run) | tt | ss | ff | limit | view | state |
|---|---|---|---|---|---|---|---|
| 1 cold_lock | cold_lock_us (model) | 4.48 | 4.23 | 5.18 | <= 10 us | model | met (stretch 6 us: met) |
| 2 relock | relock_us (model, from standby) | 0.781 | 0.774 | 0.754 | <= 2 us | model | met |
| 3 bank_low | f_low_ghz (osc) | 4.065 | 3.952 | 4.185 | <= 4.4 GHz | schematic | met (schematic; the row asks for extraction) |
| 3 bank_high | f_high_ghz (osc) | 5.085 | 4.967 | 5.174 | >= 4.6 GHz | schematic | met (schematic) |
| 3 bank_overlap | overlap_mhz (osc) | 159.8 | 133.3 | 170.9 | >= 1 MHz | schematic | met (schematic) |
| 4 spread | spread_pct (model, one profile period after lock) | 0.4968 | 0.4976 | 0.4985 | 0.45 to 0.55 % | model | met |
| 4 spread_lol | spread_lol_flags (model) | 0 | 0 | 0 | 0 | model | met |
| 5 jitter | jitter_ps (model, estimate) | 0.582 | | | <= 1.5 ps | model (estimate from .noise and ISF kicks) | met (stretch 1.2 ps: met) |
| 6 ref_spur | ref_spur_dbc (pump) | -73.2 | -72.3 | -71.3 | <= -42 dBc | schematic | met |
| 7 duty | duty_pct, 30 samples, clkp and clkn (buffer) | 49.50 to 51.36 | 48.17 to 50.60 | 49.70 to 51.47 | 47 to 53 % | schematic, mismatch | met |
| 8 power | power_mw (loop, run T) | - | | | <= 36 mW | schematic | pending: the row adds the routed logic's power (no flow yet); the analog blocks alone draw 17.36 mW (power_analog_mw) |
| lock_typ, lock_corners | residual_ps (loop, run S) | 18.1 | 35.4 | 15.7 | <= 50 ps | schematic, oscillator and divider behavioural | met |
| freq_typ, freq_corners | fout_mhz (loop, run S) | 4499.80 | 4499.55 | 4499.95 | 4495.5 to 4504.5 MHz | as above | met |
| count_corners | count_errors (loop, run T) | 0 | 0 | 0 | 0 | schematic | met |
| correction_corners | correction_pct (loop, run T) | 88.4 | 80.4 | 85.2 | >= 55 % | schematic | met |
| model_agreement | step_error_pct (loop, run T and the model from its state) | 10.66 | 6.31 | 4.53 | <= 20 % | schematic and model | met |
| logic_bench, logic_cases, logic_reset | failures, cases, unknown_outputs (logic) | 0, 535, 0 | | | 0, >= 8, 0 | RTL (Icarus) | met |
| logic_route, _setup, _hold | flow.* | - | | | 0, >= 0 ns, >= 0 ns | flow | pending: flow not built |

Own rows of signoff/pll.toml (the plan's budgets that a bench measures):

| row | figure (bench) | tt | ss | ff | limit | state |
|---|---|---|---|---|---|---|
| cp_mismatch | mismatch_pct (pump_dc) | 0.069 | 0.195 | 0.036 | <= 2 % | met |
| cp_leak | leak_na (pump, idle or off, 125 C) | 0.489 | 0.497 | 0.604 | <= 1 nA | met (ff, 1.14 V, 125 C: 1.78 nA, pending) |
| bank_settle | bank_settle_ns (osc, each bit on and off at the lock point) | 8.50 | 8.91 | 7.42 | <= 15 ns | met |
| osc_oxide_tail_high | vmax_channel_tail_v (osc, tail 10 % high) | 1.394 | 1.395 | 1.419 | <= 1.5 V | met |
| osc_swing_floor | amp_vpk (osc, least over the bank at the calibrated code) | 0.726 | 0.754 | 0.745 | >= 0.6 V | met |
| tail_settle | tail_settle_ns (osc, a step across each carry) | 1.71 | 2.34 | 1.36 | <= 15 ns | met |
| osc_fine_drift | fine_drift_margin_mhz (osc, calibrated at one end of -40 to 125 C, run at the other) | 14.75 | 5.16 | 10.25 | >= 0 MHz | met |
| loop_margin | phase_margin_deg (margin, the fitted loop at the lock point) | 60.65 | 62.80 | 58.39 | >= 50 deg | met |
| divider_count | count_errors (divider) | 0 | 0 | 0 | 0 | met |
| divider_first_count | first_count_errors (divider) | 0 | 0 | 0 | 0 | met |
| divider_b_min | b_min_ns (divider, eight phases of D1) | 0.772 | 0.926 | 0.711 | >= 0.6 ns | met |
| divider_power | power_mw (divider, 4.5 GHz) | 5.048 | | | <= 5.5 mW | met |
| bias_ratio_min, _max | current_ratio_min, _max (bias) | 1.000 | 0.880 | 1.140 | 0.8 to 1.25 | met |
| amp_det_threshold | threshold_error_pct (amp_det) | +0.03 | -5.74 | +6.12 | within 10 % | met |

Further figures of the same run (not rows):

- Model: crossover 2.91 / 2.51 / 2.90 MHz and phase margin 60.6 / 62.8 / 58.8 deg (tt / ss / ff)
  of the fitted loop at the cold start's lock vctrl; Icp 178 / 160 / 184 uA. The margin bench takes
  the same fit at the calibration's lock point (fit_shared = 1).
- Oscillator at the lock point (vmid, 0.6504 / 0.6179 / 0.6829 V): supply pushing -368 / -327 / -380
  MHz/V; Kvco 389 / 330 / 412 MHz/V; lock codes 32 / 24 / 42; tail codes 5 / 11 / 2, the model's
  searches ending on the same. Fine range 109.5 / 103.0 / 113.7 MHz below and 94.1 / 76.4 / 89.1
  above; after the drift the range below binds (margin over 80 MHz as in the row).
- Divider: restart latency b 0.772 to 1.161 / 0.926 to 1.315 / 0.711 to 1.100 ns over eight phases
  of the first cell's divided clock; the model takes the middle (0.97 / 1.12 / 0.91 ns).
- Jitter estimate at tt: the pump 0.52 ps, the oscillator 0.14, the filter's resistor 0.11, the
  assumed reference, divider and supply terms 0.10 to 0.11 each (docs/noise.md, docs/phase_noise.png).
- Run T: the analog blocks draw 17.36 / 15.43 / 19.92 mW over the ten periods before the step;
  run T took 19.9 to 20.7 minutes a corner in CI. The loop bench took the model bench's fit of the
  same run (fit_shared = 1).
- Cost: notes/cost.md.

The model's cold start: `docs/model_cold_tt.png` (model, tt, an earlier run by hand);
`docs/lock_transient.png` is run S at tt from an earlier landing's CI.

## Pending

`signoff/pending` is the one list of what is not met: every row of the specification not yet met,
and every part not built yet, each with its reason. Three planted faults are checked by `signoff
run`, each a patch on a copy: the search that never halves its gain (logic bench), the pump's
replica branch with 14 PMOS units for 15 (bench pump_dc, row cp_mismatch) and the loop filter's C1
entered a tenth (bench margin, row loop_margin, at every corner). The pump's output mirror 1:1 for
1:4.93 (`tests/faults/cp_mirror_ratio.patch`) moves the model's relock row only at ff and fails
none of its rows, so it is listed, not checked; the replica servo's swapped inputs crash the pump
bench and stay listed. The main open items:

- The logic has not been through the OpenROAD flow, so rows logic_route, logic_setup and
  logic_hold and the logic's part of the power row wait; a quick static timing check misses
  fb_clk's 5.0 ns by 0.08 ns on the spread offset's adder.
- At the crossings the pump leaks 1.78 nA at ff, 1.14 V, 125 C against 1 nA (three attempts on
  copies, none landed).
- Warmed from -40 C to 125 C at ss with its tail code held, the tank swings 0.594 V against the
  0.6 V floor. Holding one code more meets every warm-up case, but it moves the operating point of
  every bench, so it waits for the next change of the core.
- Deck A (`make loop-full`) stopped on its own time-out at every corner with the machine full.
- CI took 43 min 22 s on this machine, over the 35 minutes aimed at (notes/cost.md).
- Nothing is drawn yet; the datasheet is not written.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one block a file: pfd, cp, lpf, osc_core, coil, div_cml23, div_tspc23, bias, outbuf, amp_det (the leaves signoff lists), and the parents vco, divider, nagare_analog |
| `benches/` | the block benches (osc, divider, pump, buffer, bias, amp_det, and the tail codes in tail.py), runs S and T of the loop bench and deck A, the shared ngspice runner and the measurement code |
| `model/` | the loop model: `osc.va`, `vcodiv.va` (run S's oscillator and divider), the fits, the decks, `pll.py` (the `model`, `loop` and `loop_full` benches), `margin.py` (the fitted loop's phase margin) |
| `rtl/` | the logic, `nagare_ctrl` and its modules |
| `tests/` | pytest; `tests/rtl/` the logic's Icarus benches; `tests/cases/` inputs the project writes |
| `signoff/` | `pll.toml` (benches, cells), `pll.limits.toml` (the locked rows), `pending` |
| `docs/` | one page a block, the logic, the model and the noise estimate, plots |
| `doc/design_review.rst` | the review table: R1 to R29 and the project's own cases, each with its fix, test or run, and state |
| `notes/` | design failures (`failures.md`), cost of runs and CI (`cost.md`), runs outside CI (`runs.md`) |
