# The loop model

An ngspice deck of the whole PLL in which the oscillator is Verilog-A (OpenVAF), the divider and the
PFD are XSPICE digital, the charge pump is its fitted currents, the loop filter is the real `lpf`
cell and the logic is `rtl/nagare_ctrl.sv` in Icarus through `d_cosim`. Every parameter is fitted at
the corner of the run from block simulations made in the same sign-off run (`model/fit.py`). The
model bench writes its fit with a hash of the corner's header and the cells' netlist beside it, and
the loop bench of the same run takes that fit when the hash matches its own (`fit_shared = 1`);
otherwise, as in `signoff sim ... loop` alone, it measures its own.

    python3 model/pll.py model [--corner tt|ss|ff]     measure, fit, cold start, step, relock, spread (bench model)
    python3 model/pll.py loop  [--corner tt|ss|ff]     fits, runs S and T, the model's step (bench loop)
    python3 model/pll.py full  [--corner tt|ss|ff]     fits, deck A (bench loop_full, make loop-full)

## The long runs

The model bench runs the relock and the spread period on their own, started at the lock point, so
that neither waits behind a search. After the fits, the spread run, the jitter estimate (tt), the
cold start, the relock run and the -1 % step run two at a time, each ngspice run on one thread in
its own folder (`spread/`, `relock/`, `step/` under the run folder), the longest first.

The cold start and the relock run stop 2.5 us after lock first rises, which covers the 2 us hold
of the phase error and half a microsecond for an entry after the rise. A halted record that gives
no figure is run again to the full length (12 us and 5.5 us after the release), so a lock of up to
10 us still gives its figure.

Both long runs start where the search would have left the loop. The code is the calibration (the
code nearest 4.5 GHz at vmid), and vctrl and C1's top plate start at the vctrl that gives 4.5 GHz
with it, while every other capacitor starts empty as in the cold start. The logic is told the code
through its register port, which an XSPICE `d_source` drives from a file of writes beside the deck.
Each write is set up a quarter reference period before its rising ref_clk edge and held a quarter
period after it.

| ref edge after rst_n | register | value |
|---|---|---|
| 2 | CODE (2) | the calibration code |
| 3 | CONTROL (1) | skip_search |
| 300 (2 us) | CONTROL | skip_search with standby (relock run) or with spread_en (spread run) |
| 450 (3 us) | CONTROL | skip_search (relock run: standby released) |

With skip_search the logic goes from its start-up wait to the amplitude search at the stored
code (0.48 us), the phase step and the pump, and locks about 1.4 us after reset at tt. A run in
which lock is not high at edge 300 gives no figure.

- Relock run, at most 1275 reference cycles at 20 steps an oscillator cycle. Standby holds the codes and
  vctrl (pump, oscillator and divider off, preset off) for 1 us, the tail code included: a run in
  which the tail code changes after standby gives no figure. relock_us is lock_time's figure
  counted from the ref edge that releases standby, using only the edges after it: the later of the
  last entry into +-50 ps, held 2 us to the run's end, and the rise of lock. The run ends 5.5 us
  after the release, so a relock of up to 3.5 us still gives a figure. The model has no leakage on
  vctrl, so it shows no droop in standby (the pump's own leakage is at most 1 nA, about 30 uV on C1
  in 1 us).
- Spread run, 6652 reference cycles at 12 steps an oscillator cycle. The output frequency is the
  oscillator's phase over 0.5 us, on a 10 ns grid of window centres, from 1 us after spread_en.
  The profile's period runs between the first two falling crossings of the middle of that track
  (a crossing counts once the track has gone a tenth of its range past the middle). A period
  outside 31.25 us +-3 % gives no figure. spread_pct is 100 (f_max - f_min) / 4.5 GHz over the
  averages whose windows lie inside that period. spread_lol_flags counts the rises of lol inside
  it, plus one if lol already stands at its start. The run covers 1.3 periods of the slowest
  profile allowed, because the first falling crossing comes a quarter period after spread_en.

In both runs vctrl must stay inside the oscillator's table from the divider's first release.

### Steps an oscillator cycle

The oscillator's phase is an integral of its frequency, so a longer time step costs no frequency
in the model. What it costs is the time at which the divider sees a zero crossing, which comes up
to one step late (18.5 ps at 12 steps and 4.5 GHz, 11 ps at 20). This is jitter on the feedback
edge, well inside the spread run's 0.6 ns lock window. On the same fits the figures moved as below
(notes/runs.md, Model bench: steps a cycle).

| run | steps a cycle | figure at 50 (spread: 20) | figure now |
|---|---|---|---|
| cold start, tt | 20 | cold_lock_us 4.7272 | 4.7005 (four reference cycles earlier) |
| cold start, ss and ff | 20 | 4.7072, 4.6205 | the same |
| relock, tt, ss, ff | 20 | relock_us 0.75383, 0.75383, 0.75384 | 0.75384 at each |
| spread, tt, ss, ff | 12 | spread_pct 0.49784, 0.49828, 0.49750 | 0.49881, 0.49775, 0.49817 |

## The loop bench

The loop bench checks the transistor loop against the model at the corner in two runs, because the
whole transistor loop from a 1 ns error (deck A) takes 45 to 70 minutes a corner.

- The fit is the model bench's of the same sign-off run when its netlist hash matches. Otherwise the
  fits run first, three at once, each in its own folder: the oscillator, the divider, and the
  rest (pump, pfd, lpf, preset, vctrl load). The calibration (code nearest 4.5 GHz at vmid, and the
  vctrl that gives 4.5 GHz with it) comes from the oscillator's fit.
- Run S (`benches/settle.py`) has the bias, pfd, cp and lpf cells on transistors. The oscillator and
  divider are one Verilog-A phase integrator (`model/vcodiv.va`) holding the fitted law at the
  calibration code, whose output is a smooth function of phase/30, so the run steps at the
  reference's rate (20 ps at most). vctrl and C1 start at the calibration, the first feedback edge
  comes 1 ns after the reference's, and the run lasts 125 reference cycles. It prints residual_ps
  (worst phase error of the last 20) and fout_mhz (their mean output frequency, from the phase).
- Run T (`benches/step.py`) has every block on transistors (nagare_analog). It starts in lock: the
  calibration code, vctrl and C1 at the calibration, the core's tail at the running mean that the
  oscillator bench's held run finds there, the tank started by a 30 ps current pulse, and the
  divider released at 10 ns. A first run up to the pump's enable finds the divider's first edge,
  and the reference's first edge is placed on it. Then ten reference periods at 150 MHz and 25 at
  148.5 MHz. It prints count_errors (feedback cycles that are not 30 output periods), the analog
  power over the ten periods before the step (`power_analog_mw`), and correction_pct (the output
  frequency moved toward the new target by the tenth period after the step, in % of 45 MHz).
- The model then runs the same step from T's state at the step (`model_from_state`): vctrl and C1
  as T had them 0.3 ns before the step's edge, the first reference edge at T's feedback offset, and
  the oscillator law scaled so that it gives T's mean frequency at T's mean vctrl over the ten
  periods (which carries trap's frequency warping at 30 steps a cycle into the model).
  step_error_pct is the largest gap between the two output frequencies, each averaged over one
  reference period, over the 25 periods, in % of the step.

Deck A (`benches/deck_a.py`) stays as `make loop-full CORNER=...`, outside CI.

Files: `model/osc.va` (oscillator), `model/deck.py` (deck writers), `model/fit.py` (fits, block runs,
loop margin), `model/lock.py` (VCD reader, lock time, bank and tail codes), `model/pll.py` (the
benches).
OpenVAF and Icarus compile into the run folder on every run.

## Equations

Oscillator, from C = C0 + sum b_i C_i + Cvar(vctrl) in f = 1/(2 pi sqrt(L C)):

    1/f^2 = a + sum_i bk_i b_i + G(vctrl)          b_i the bank bits, b0 the LSB
    phase = idt(f)                                  cycles; outputs vcm +- (vpk/2) u sin(2 pi phase)
    tau du/dt = e u (1 - u) - (1 - e) u + 1e-6      start-up: amplitude u grows while en is high

G is a table at vctrl = 0.30, 0.35, ..., 0.90 V with G(0.65 V) = 0, interpolated linearly; outside
0.30..0.90 V vctrl is clamped and the node `flag` carries how far it went. A run is refused when
`flag` is non-zero after the search's first divider release (before it the preset is still
charging the cold filter through 0.30 V).

Bank settling (design review R12). Each bank bit's weight b_i in the law follows the logic's bit
through a first-order lag, tb_i d(b_i)/dt = bit_i - b_i. Its time constant is set so that the bit's
own frequency step at 4.5 GHz, df_i, comes within 1 MHz of its end a settling time t_s after the
change, tb_i = t_s / ln(df_i / 1 MHz) (2.6 ns for the MSB and 6.1 ns for the LSB at tt). t_s is
the oscillator bench's bank_settle_ns when the fit carries it (`osc.bank_settle_s`), and until then
15 ns, the bound that every race's wait for the bank is built on. The lag is the same for a bit
that turns on and one that turns off, although the transistor tank's slow case is a bit turning off.

Divider (16 + p): a 5-bit down-counter clocked by the tank's zero crossings (counted once u > 0.5),
reloaded with 15 + p at zero; the feedback flop rises k tank cycles before the reload, k the first
tank edge after the end of the measured p window but at most 14 (the counter must pass its feedback
count for every modulus), so a p change inside the window applies to the count it falls in. The
chain of 2/3 cells takes its low bits late in the count (at tt p0 and p1 may change up to 3.73 ns
after the feedback edge, p2 is read at least 8 tank periods after it); the model takes all four
bits at one instant, 2.7 ns after the edge at tt (k = 14), which changes no count while the logic
moves p only right after a feedback edge (0.5 ns), p2 included (a race's last cycle, N = 25). A
window that closes before the logic's p changes is refused. The restart path delays div_rst by
b + (k + 1/2) T_vco - delay, so the first feedback edge after a release comes M T_vco + b after it
on average (the wait for the next tank edge spreads it by one period, as on the transistors), and
every edge `delay` after its tank edge.

PFD: two D flops (D = 1, the measured clock-to-output of UP and of DN) with a common reset through
an AND whose delay makes the measured reset pulse; early = DN sampled on the reference edge,
flipping at the measured feedback lead; inwin = (UP over at ref + t_DN + reset + lag) and (DN over
at fb + t_UP + reset + lead), with the measured (lead, lag) of the narrow window, or the wide one
when `wide`.

Amplitude detector (design review R26): amp_high = ok (tail >= t_c), where t_c is the corner's
calibrated tail code (`benches/tail.py`, the code the oscillator bench calibrates at code 63) and
ok is the tank grown past half its amplitude. The result passes a 90 ns delay, the detector's
held node (an estimate until the detector's bench measures it, under the logic's 107 ns wait),
and a flop clocked by the reference with 100 ps clock-to-output, as the clocked comparator. The
logic's two amplitude searches therefore end on t_c, and their time (72 reference cycles each,
90 when t_c is 1) is in the cold start. The cold start prints the two results (tail_code_63,
tail_code) and the tail changes after cp_en (tail_steps_pump, 0 by design).

Charge pump: I = up Iup(vctrl) - dn Idn(vctrl), the bench's tables, switched by the PFD's UP and DN
gated by cp_en, each a linear ramp that reaches 90 % at the measured switch-on time. Preset: into
C1's top plate I = preset Ic1(v(c1)), into vctrl I = preset Iv(vctrl), the DC currents of the bias
cell's vmid through the cp cell's two preset gates (its T switch), each measured with both nodes at
the swept voltage; the filter's R joins the two nodes as in the cell.
vctrl carries the lpf cell, the net's 20 fF wire estimate, and one capacitor for the vco's port and
the pump's output, taken at the lock point of the code nearest 4.5 GHz.

Loop (`fit.loop_margin`): L(s) = Icp Kvco Z(s) / (s N) exp(-s T_ref / 2), Z = R + 1/(s C1) across
1/(s C2), C2 = the lpf cell's C2 + the vco's and pump's capacitance + the wire. The crossover is
where |L| = 1, the phase margin 180 deg + arg L there. With the plan's Icp 150 uA, Kvco 200 MHz/V,
N 30, R 18.8 kOhm, C1 14.6 pF, C2 0.61 pF: 2.87 MHz and 63.9 deg (67.4 deg without the delay).

## What is fitted, from which run

| parameter | run |
|---|---|
| a, bk0..bk5 | oscillator bench (`osc.sweep`), codes 0, 1, 2, 4, 8, 16, 32, 63 at 0.65 V |
| G(0.30..0.90 V) | oscillator bench, all 13 points of the code the codes' own fit puts nearest 4.5 GHz |
| Iup(v), Idn(v) | pump bench (`cp_currents`) at the 13 points |
| switch-on time | pump bench (`switch_on`) |
| clock-to-output, reset pulse, early's flip, windows | pump bench (`pfd_timing`) |
| divider delay, b (middle of its least and worst), p window | divider bench (`timing`), 4.5 GHz, N = 30 |
| R, C1, C2 | the lpf cell's impedance, `.ac` 10 kHz to 1 GHz, 1 A into vctrl (`measure_lpf`) |
| Iv(v), Ic1(v), vmid | bias + cp cells, preset on, pump off, `.dc` of vctrl and c1 together 0 to 1.2 V, one ammeter each (`measure_preset`); vmid where Iv + Ic1 = 0 |
| C of the vco's vctrl port and the pump's output | bias + vco (code 32) + cp, `.ac` at 10 MHz at five vctrl (`measure_vctrl_load`) |

The oscillator fit is least squares on 1/f^2, linear in its 19 unknowns; it refuses points outside
the table and sets that leave a bank bit or a table point free. The bench prints the fits' worst
errors against the points they were fitted on (`fit_osc_worst_mhz`, `fit_lpf_worst_pct`).

## What the model leaves out

- Noise: every device is silent; the only jitter is the tank's zero crossings being seen at the
  next time point (up to one step, about 4 ps at 50 steps a cycle).
- The oscillator's amplitude and its dependence on code and vctrl (the divider counts crossings),
  the start-up time constant (1 ns, an estimate, not fitted), and a G that depends on the code (one
  table serves every code; code 63's point tests the additive law).
- The vctrl port's capacitance under oscillation (taken at the operating point) and its change with
  vctrl (one value at the lock point); the pump's switching charge beyond its current ramp, its
  leakage with the pump off and the UP/DN timing skew; the preset's dynamics beyond its DC currents
  and the bias cell's start-up (taken as settled from t = 0; 79 ns at tt on its own bench). From
  0 V to within 5 mV of vmid the model's preset took 93 ns at tt and the cell 91 ns, compared once
  by hand (the pump bench's `preset_time` against the model's two preset sources on the lpf cell
  with the same vctrl load); no bench repeats the comparison.
- The divider's per-stage sampling of p (one sampling instant stands for the window) and the change
  of its restart latency with the tank frequency during the search.
- The tail's effect on the tank. The model's oscillator keeps its frequency and amplitude at any
  tail code, so the searches give t_c at code 63 and at the baseline alike, and the tail's pull
  on the frequency (about 0.45 MHz a code) is left out.
- The logic's timing beyond one clock-to-output delay on every output (0.5 ns, an estimate until the
  routed delay is known; it adds to the divider's restart latency in every race).

## Cost

The bench as it runs now, `signoff sim signoff/pll.toml model --corner C` with other runs sharing the
machine (load 4 to 7), took 4.9 minutes at tt, 5.2 at ss and 5.0 at ff.

| run (tt) | time points | analysis s |
|---|---|---|
| cold start, 20 steps, halted at 7.22 us (before the amplitude calibration) | 757 683 | 42.5 |
| cold start with the amplitude calibration, halted at 8.75 us | 917 119 | 42.0 |
| relock, 20 steps, halted | 660 577 | 37.4 |
| spread, 12 steps | 2 874 644 | 159.8 |
| -1 % step | 808 131 | 24.6 |
| jitter estimate, kicks at 100 steps | 50 019 | 176 (its runs' wall time) |

An earlier form of the bench, at tt, `python3 model/pll.py model --corner tt`, 8.9 minutes in all: the block runs 356 s (oscillator sweep about 90 s, pump currents and switch-on
13 s, the pfd's timing bisection 67 s, the divider's timing run 220 s, lpf, preset and vctrl load
4 s); the cold start 3.11 M accepted steps at 48 us a step (146 s of analysis; about 40 us of each
step is d_cosim handing Icarus the step, a thread switch at every accepted time point, the rest the
oscillator, the XSPICE logic and the kit devices of the lpf); the step run (static logic, 3.1 us)
0.81 M steps, 22 s of analysis.

The long runs are sized by the number of accepted time points, which the time step sets. At 50
steps an oscillator cycle the model takes 258 points a ns at 54 us a point, and at 20 steps 104
points a ns at 63 us (a cold start's first 3 us at tt, by hand, notes/runs.md). The spread run's
44.3 us would take about 11.4 M points at 50 steps, so it runs at 20. Under `signoff sim` at tt,
with other benches sharing the machine, the spread run took 4.69 M points at 56 us a point (4.4
minutes) and the relock run 2.20 M points at 55 us (2.0 minutes), beside the cold start. The
bench took 10.9 minutes, 6.1 of them in the fits. Fewer XSPICE nodes and a cheaper d_cosim hand-off
were not tried.

The loop bench's cost is in notes/cost.md.

## Runs so far (model, schematic cells with estimated wire loads, by hand)

Cold start at tt, every block fitted at tt (`python3 model/pll.py model --corner tt --plot
docs/model_cold_tt.png`), the logic of `rtl/` with B_CYC = 5 and W = 8, 16, 32, 64, 128 (the rule
and its arithmetic: "nagare_ctrl: the logic", Frequency race and search): the search visits 32 16 24 32 28 30 32 34 33
34, FLOCK at 3.39 us on code 34 (the nearest 4.5 GHz: 4.504 GHz at vmid), pump at 3.78 us, lock
pin 4.00 us, phase within +-50 ps from 4.01 us: **cold_lock_us = 4.01** (`model_cold_tt.png`);
crossover 3.04 MHz, phase margin 60.6 deg at Kvco 375 MHz/V, Icp 188 uA, vctrl 0.639 V in lock
(0.633 to 0.678 V once the pump is on); the -1 % step takes vctrl to 0.474 V and the output to
4455 MHz with 10.7 % undershoot. Fits: oscillator worst -1.47 MHz (-294 ppm), b 1.178 to 1.511 ns
(1.345 used), early's flip at a 13.7 ps lead, R 8.63 kOhm, C1 27.96 pF, C2 0.064 pF in the cell
and 1.456 pF of vco port and pump, vmid 0.6503 V. 3.11 M steps at 48 us a step, 8.9 minutes.

The same command with the logic's former B_CYC = 2 and W = 6, 11, 21, 41, 81 (and the former
single-current preset, which changes nothing here: the search starts at 0.21 us with vctrl at
vmid in both) visited the same codes: FLOCK 2.47 us, lock 3.09 us. The same bench before the pfd
and preset were revised (early's flip at a 363 ps lead, preset 0.5 us) ended in cal_fail on code 32.

Under `signoff run signoff/pll.toml` (same cells, each corner fitted at its own corner): tt as
above (cold_lock_us 4.01, 11.7 minutes); ff (1.26 V, -40 C): FLOCK at 4.10 us on code 45 (43 is
the nearest 4.5 GHz at vmid; vctrl 0.703 V in lock), pump at 4.38 us, **cold_lock_us = 4.67**,
crossover 2.78 MHz, phase margin 59.2 deg at Kvco 396 MHz/V, Icp 178 uA, 12.2 minutes. The ss run
of that sign-off stopped in the pump's DC sweep on a log-parsing fault of the runner (notes/failures.md,
Bench runner), mended since; then `signoff sim signoff/pll.toml model --corner ss` (1.14 V, 125 C):
FLOCK at 4.13 us on code 25 (26 is the nearest 4.5 GHz at vmid; vctrl 0.606 V in lock), pump at
4.44 us, **cold_lock_us = 4.66**, crossover 3.47 MHz, phase margin 60.2 deg at Kvco 332 MHz/V, Icp
221 uA, 9.7 minutes.

### The long runs

Under `signoff sim signoff/pll.toml model` at each corner, one after the other, with the logic's
register interface and the bank at 15 ns to 1 MHz (notes/runs.md):

| corner | relock_us | spread_pct | spread_lol_flags | profile period | vctrl in the period | bench |
|---|---|---|---|---|---|---|
| tt | 0.754 | 0.498 | 0 | 31.23 us | 0.564 to 0.662 V | 10.9 min |
| ss | 0.754 | 0.498 | 0 | 31.26 us | 0.560 to 0.671 V | 15.8 min |
| ff | 0.754 | 0.497 | 0 | 31.26 us | 0.579 to 0.664 V | 14.6 min |

At every corner the relock's phase is within +-50 ps 0.513 us after standby is released, and lock
rises at 0.754 us. Both instants come from the logic's own counts. The spread's 0.5 us averages
span 4477.6 to 4500.0 MHz. An ideal triangle of 22.5 MHz seen through the same averages gives
0.492 %. The extra 0.006 % comes from the turns of the profile, either its ends or the loop's
overshoot there, which these runs do not separate. In the same runs the cold start locked in 4.70 us (tt),
4.71 us (ss) and 4.62 us (ff).

### With the amplitude calibration

Under `signoff sim signoff/pll.toml model` at each corner, one after the other, on the cells of
commit 84bb511 (the core before its tail code, benches/tail.py's code 8 at every corner) with the
logic's amplitude calibration and this model. Both searches end on code 8 at every corner, and the
tail never moves once the pump is on.

| corner | cold_lock_us (before) | FLOCK | code | relock_us | spread_pct | bench |
|---|---|---|---|---|---|---|
| tt | 6.227 (4.701) | 5.18 us | 35 | 0.774 | 0.4987 | 5.8 min |
| ss | 5.621 (4.707) | 4.61 us | 25 | 0.754 | 0.4974 | 4.9 min |
| ff | 5.647 (4.687) | 4.58 us | 45 | 0.754 | 0.4974 | 5.5 min |

The two searches take 0.96 us. At tt the cold start grew by 1.53 us and missed the 6 us stretch,
because the frequency search, which starts 0.48 us later than before, also walked up at gain 1
(32, 33, 34, 35) and ended on 35, where 34 is nearest 4.5 GHz at vmid. The relock at tt rose by
three reference cycles, from a phase step that started at another phase.

