# Cost of the benches and of CI

Measured on this machine, one ngspice thread a run, tt (1.2 V, 27 C), schematic cells with
estimated wire loads, before sizing deck A by cycles.

## Deck A, short runs (140 ns from power-up, release at 100 ns)

Deck: `benches/deck_a.py` (the whole nagare_analog: about 770 MOS devices with the kit cells
expanded; pfd 200, divider about 400, pump 70, output buffer 53, oscillator 29, bias 17), trap,
`uic` start. Made by a scratch driver around `deck_a.deck()` with a hand calibration (code 35,
0.65 V, b = 1.3 ns), `build/run/deck_a_cost*/tt`.

| steps an oscillator cycle | max step | time points | Newton iterations a point | ms a point | run |
|---|---|---|---|---|---|
| 50 | 4.44 ps | 31 672 | 2.94 | 13.6 | 432 s |
| 30 | 7.41 ps | 19 123 | 3.40 | 15.5 | 296 s |

In these first 140 ns the step is mostly at its maximum. A longer look (runs to 140 ns with the
saved vectors streamed to the raw file, `ngspice -r`, which shows the points as they come) showed
that once the bias and the tank have settled (after about 50 ns) the truncation-error control, not
the largest step, sets the step: the output buffer's and the divider's CMOS edges.

| options (30 steps a cycle) | points a ns, 0 to 50 ns | points a ns, 50 to 100 ns | ms a point |
|---|---|---|---|
| defaults (reltol 1e-3, trtol 7) | 138 | 268 | 14.6 (first 2 k points) |
| reltol 2e-3 | 137 | 204 | 14.9 (140 ns run) |
| trtol 20 | 136 | 189 | |
| reltol 2e-3, trtol 20 | 136 | 165 | |

The first whole deck A run (defaults, 30 steps a cycle, 0.74 us) did not end within its 40 minute
time-out: at about 270 points a ns it needed about 200 k points, some 50 minutes. Deck A now runs
with trtol = 20 (reltol stays at its default: Newton's tolerance bears on the pump's charge
balance, the truncation-error factor only on the step): about 130 k points, some 32 minutes at tt
on one core, more when the machine is full.

## Sizing deck A

The 1 ns start error must have settled below 50 ps before the 20 judged reference cycles start. A
first estimate from a linear model of the loop (50 ps about 430 ns after the first edges) sized the
first runs at 95 reference cycles in all; the transistor runs below showed the loop's real answer:
an undershoot to about -0.4 ns some 20 cycles in, then a slow tail (the filter's zero at fc/4.9),
within 50 ps after about 80 cycles and 25 ps after 93 at tt (run 2). Deck A now runs 125
reference cycles from the first edge pair (833 ns, the last 20 judged) after a 100 ns power-up,
which leaves room for the deeper undershoot at ss and ff (runs 3 and 4): about 0.94 us, or about
170 k points at 30 steps a cycle with trtol = 20 (about 50 minutes on one core with the machine
full). That is over the plan's 25 minutes a deck. Deck B (started in lock,
-1 % step, 2 us) would be about 400 k points, some 100 minutes on one core, and is not built at
this landing. Fewer devices in the divider (about 400 of the 770) is the first lever on both.

## Runs

Each run of deck A at tt, fb 1 ns late at the start, schematic cells with estimated wire loads. The
lock_typ row (worst phase error over the last 20 reference cycles at most 50 ps) is the aim.

1. 30 steps a cycle, default truncation control, vctrl and C1 started at the calibration's vctrl
   (0.639 V) by `.ic`, preset tied low: not finished inside its 40-minute time-out, no figure
   (about 270 points a ns, so about 200 k points).
2. The same with trtol = 20, under `signoff run signoff/pll.toml` (code 34, calibration 0.6386 V):
   residual_ps 90.33 (fb early), fout_mhz 4497.27, power_mw 16.73; ff (code 43): 118.15 ps,
   4496.26 MHz, 18.96 mW. 142 870 points in 42 minutes at tt (17.6 ms a point with every core
   busy). vctrl at the release was 0.6658 V, 27 mV above the calibration: the power-up transient
   (the tank's start couples into vctrl through the varactors; vctrl rose to 1.07 V in the first
   nanosecond) had charged C1 through R while the preset was off. A start 27 mV (about 10 MHz) off,
   plus about 0.24 % of trap's frequency warping at 30 steps against the calibrating bench's 50,
   is a frequency error that the filter's integrator must take out: the phase error swung to
   -410 ps and came back along the loop's slow tail (about 280 ns), -90 ps at the start of the
   judged window and -21 ps at the end.
3. 50 steps a cycle (the oscillator bench's), trtol 20, and the hand-over made as the logic makes
   it: preset high until the release (vctrl and C1 held at vmid through the power-up), then preset
   low, cp_en high and the divider released together. The loop then starts with vmid against the
   calibration's vctrl (about 12 mV, 4 MHz at tt) as its frequency error. By hand
   (`run_transistor_decks` with the calibration of run 2, 95 cycles): vctrl 0.6507 V at the
   release (12.1 mV above the calibration, on vmid), initial error 1085 ps, residual_ps 90.20 (fb
   early), fout_mhz 4497.33, power_mw 16.73; -24 ps at the last cycle. The same undershoot (-411 ps
   near cycle 33) and tail as run 2: the tail is the loop's own, not the start's frequency error.
4. The same at ss and ff, by `signoff sim signoff/pll.toml loop --corner ss,ff` (50 steps, preset,
   95 cycles): the phase error swung to -0.48 ns (ss) and -0.61 ns (ff) and came back more slowly
   than at tt, with a ripple of about 20 reference cycles at ss: residual_ps 53.62 at ss (fout_mhz 4498.89,
   power_mw 15.01, vctrl at the release 27.8 mV below the calibration, vmid being 0.62 V there) and
   109.43 at ff (4496.02 MHz, 18.94 mW, 38.9 mV above), fb early at both.
5. 30 steps a cycle, trtol 20, the preset hand-over, and 125 reference cycles (105 of settling, the
   20 judged after them): the run that `signoff run` makes at this landing (README, Results).
   Result (the CI run of commit be305e1 on a clean clone, every core busy): tt residual_ps 3.32,
   fout_mhz 4499.86, power_mw 16.74 (start error 743 ps: fb's first edge came about 0.26 ns earlier
   than the divider's mid restart latency predicted); ss 17.51 ps, 4499.61 MHz, 15.04 mW; ff no
   figure: the deck's own 70-minute time-out ended it at about 0.90 of its 0.94 us (its phase error
   was -9 ps and closing at 0.74 us). The signoff verdict was FAIL only because the corner rows had
   been taken off the pending list on the strength of runs 3 and 4; they are back on it.

## CI on a clean clone

`.ci/run` on a clean clone with an empty HOME, this machine, 8 cores, nothing else of ours
running. The CI before this landing took about 100 minutes.

| commit | wall time | install and `make test` | `signoff run`: rows | planted fault |
|---|---|---|---|---|
| 5e7b3f3 | 42 min 45 s | about 1.5 min | 39.4 min | 2.6 min |
| 2c5f61c | **34 min 15 s** | about 1 min | 31.4 min | 2.3 min |
| 0546110 | 34 min 53 s | about 1 min | 31.9 min | 2.3 min |

The three runs printed the same figure for every row and sample; the later commits changed only
run limits, documents and the shape of some bench and model scripts. Every bench ran 20 to 30 % faster in the
second run, so the machine's own speed moved that much between them. The aim of 35 minutes was met
in the second run and missed in the first, which leaves no margin for a machine half as fast.

Each bench's runs, from the run folders' times (wall minutes with every core busy; the loop bench
runs up to three ngspice threads at once, the others one):

| bench | tt | ss | ff | core-minutes (about) |
|---|---|---|---|---|
| model | 9.6 (13.1) | 9.4 (13.0) | 9.8 (12.1) | 29 (38) |
| osc (held ends) | 10.9 (13.6) | 9.8 (11.7) | 11.4 (14.7) | 32 (40) |
| pump | 2.2 (3.0) | 2.3 (3.0) | 2.4 (2.8) | 7 (9) |
| buffer, 30 samples a corner | 10.5 (12.7) | 14.5 (17.9) | 9.3 (9.7) | 34 (40) |
| loop (fits, S, T, the model's step) | 18.8 (23.7) | 18.0 (22.8) | 18.8 (23.3) | 85 (105); T alone 16.6, 15.8, 16.5 (20.6, 19.7, 20.4) |
| logic, planted fault | | | | 3 |

Second run of 2c5f61c, first run of 5e7b3f3 in parentheses.

signoff starts the benches in the order of the rows: model and osc first, then pump and the 90
buffer samples, then the loop benches, which began 12.6 minutes in (15.7 in the first run), when
the last buffer sample had a core. The loop bench is the critical path. Levers, none taken yet:

- Run T, 48 k points at 20 to 25 ms a point with every core busy (21 ms alone). Its 35 reference
  periods are the row's; the points a ns are set by the truncation control at the CMOS edges.
- The model bench's cold start (about 3 M steps at 48 us, d_cosim's thread switch on every step),
  and its fits, which run one after the other where the loop bench runs them three at once.
- The oscillator bench's held runs (about 830 steps each, 5.4 ms a step where the ramps take 4):
  their start, and reruns after a drift just over 0.2 MHz (12 to 21 a corner).

Every run stays under half of its limit in the slower run: run T 20.6 minutes against its
45-minute ngspice limit, the loop bench 23.7 against 60, the oscillator bench 14.7 against 40,
the model bench 13.1 against 40, a buffer sample about 40 s against 30 minutes.

## Benches added in the logic, model and corners landing

Measured by `signoff sim` at one corner at a time, the machine busy with other work (load 5 to
10), schematic cells of this landing.

| bench | tt | ss | ff | what grew |
|---|---|---|---|---|
| model | 15.1 | 15.8 | 14.6 | relock (2.2 M steps, 1.8 to 2.6 min) and spread (4.7 M steps at 20 steps a cycle, 4.4 to 5.8 min) run two at a time with the cold start and the step; jitter at tt (81 k steps, 2.7 min) |
| osc | 21.5 (10.1) | 19.3 (10.9) | 24.0 | one transient a bank bit (about 87 k steps a corner), pushing, the tail-high ramp; in parentheses with its runs two at a time, same decks and figures |
| divider | 8.1 | 9.9 | 8.4 | now named by rows: count at 0.9 x and 1.1 x the band, four restarts; ss adds an fmax run |
| loop (ff) | | | 26.9 | two lock runs of the pump's gain in the fits; run T 23.7 |

Wall minutes. The model bench's fits still run one after the other (about 6 to 9.5 minutes, the
divider's timing 4.5 of them). The oscillator bench now runs its held runs as two chains (0.90 V and
0.30 V) and its later runs two at a time: the same decks and figures in about half the wall time,
on two cores.

Two planted faults in circuits joined the faults check. The replica slip reruns the pump bench at
every corner (about 3 minutes). The output mirror's 1:1 reruns the model bench at every corner,
because the relock row is the model bench's: about 15 minutes of wall time at the end of CI, with
the other cores idle.

### Clean-clone CI of f766455

`.ci/run` on a clean clone with an empty HOME, 8 cores, with one deck A run (make loop-full, tt)
started 37 minutes in beside it: 64 min 22 s in all. Install and `make test` (238 tests) about
1.5 minutes; the rows 2740 s (45.7 min); the faults check 1072 s (17.9 min), most of it the
output mirror's fault, which reran the model bench at every corner. The loop benches began 23
minutes in (after the model, osc, pump, buffer and divider benches had taken the slots) and took
22.2 to 22.4 minutes each, run T 18.8 to 19.0. Model bench 21.2 (tt, with the jitter estimate),
16.9 (ss), 17.2 (ff) minutes; oscillator bench 2070 to 2229 s of its runs' own time, two at a
time. The verdict was FAIL on the faults check alone (see README, Pending). Both faults were
changed after it: the mirror fault is no longer in the faults check, which takes it out of the
18 minutes; the whole CI was not rerun.

This is over the 35 minutes aimed at, by about 30 minutes. What grew, in core-minutes: the
divider bench (now named by rows, about 25), the model bench (relock, spread and jitter, about
40 more), the oscillator's bank runs (about 10 more) and the faults check. Levers, none taken:
run T at fewer steps a cycle (its oscillator is fitted at T's own steps, so the agreement row
allows it; about 20 core-minutes), the oscillator's held runs batched in one ngspice process (its
start-up, about 5 minutes a corner), the divider's timing fit shared by the model and loop
benches' fits (4.5 minutes of each), and the spread run's cold start of d_cosim.

After the two faults were changed (commit 9b1ef05), `signoff run signoff/pll.toml --only faults`
on a clean clone planted each fault and ran its row: the replica slip of 14 units gave
cp_mismatch 6.71 to 6.73 % at tt, ss and ff (at most 2 %; 0.05 to 0.23 % clean in the CI run of
f766455), and the search fault 501 logic bench failures. The check then began its clean baseline,
which runs every row again (about 45 minutes); it was stopped there for lack of time, so no
verdict of the faults check after the change was printed.

## Cutting CI towards 30 minutes

The benches were made cheaper one at a time, each measured at one corner against the same fit or
the same seeds, with the figures held inside set bounds (notes/runs.md has each run).

| bench, run | before | after | what changed |
|---|---|---|---|
| model, cold start (tt) | 3.11 M points | 0.76 M | 20 steps a cycle, stops 2.5 us after lock rises |
| model, relock | 2.20 M | 0.66 M | the same |
| model, spread period | 4.69 M | 2.87 M | 12 steps a cycle, three saved vectors |
| model, jitter kicks (tt) | 81 k | 50 k | 100 steps a cycle |
| model bench alone | 15 to 21 min in CI | 4.9 to 5.2 min (load 4 to 7) | the above |
| oscillator bench (tt) | 913 s of runs | 809 s | held runs start from the last operating point, bit runs stop once settled |
| divider bench | 48 to 74 k points | 24 to 40 k | 30 steps a period for counts, 25 for restarts, shorter schedules |
| divider bench, releases over D1's cycle | | 32 to 48 k | eight releases a quarter period apart (b was read at two phases) |
| timing fit (model and loop benches) | 31 k points | 19 k | the same steps, trials that set no figure dropped, eight phases |
| run T, step deck (tt) | 56 k points, 228 k iterations | 41 k, 181 k | trtol 100 at 30 steps a cycle |
| run S (tt) | 43 k points, 3.7 min | unchanged | 40 ps moved residual_ps by 6 ps at ss, so 20 ps stays |
| loop bench fits | about 5 core-minutes a corner | none in CI | the model bench's fit of the same run, by netlist hash |
| faults check, replica slip | the pump bench at three corners (about 4 min) | pump_dc, the held-current sweep alone (7 s a corner) | row cp_mismatch reads pump_dc |
| buffer samples | 4751 points (tt) | 4560 | run length bound by the slowest tank; the settling of the outbuf's fourth stage sets the rest |

A clean-clone CI of the working tree with the model, oscillator, buffer, run T and first divider
changes (not yet the later divider releases, the shared fit, pump_dc or run S's step), on this
machine with two other ngspice runs for its first 8 minutes: 45 min 26 s, the rows 40.6 minutes,
the faults check 4.1. Its timeline, in minutes from the start of `signoff run`:

| bench | tt | ss | ff |
|---|---|---|---|
| model | 0 to 13.3 | 0 to 11.7 | 0 to 12.1 |
| osc | 0 to 15.8 | 0 to 15.7 | 0 to 17.3 |
| pump | 0 to 5.3 | 0 to 6.3 | 5.3 to 9.0 |
| buffer, 30 samples a corner | 6 to 17.7 in all | | |
| loop | 17.7 to 40.4 | 17.8 to 40.4 | 17.9 to 40.4 |
| divider | 17.9 to 25.9 | 18.0 to 26.0 | 18.1 to 26.1 |

Run T's step deck took 18.2 minutes at tt (37.9 k points, 29 ms a point) against about 10 minutes
alone: three such runs side by side slow each other even with the other benches done, so the
machine's throughput, not its core count, sets the loop bench's time.

### Clean-clone CI of cdff9e9

`.ci/run` on a clean clone with an empty HOME, 8 cores, nothing else running: **36 min 53 s**.
Install and `make test` (277 tests) about 1.3 minutes, the rows 1944 s (32.4 min), the faults
check 220 s (3.7 min: the search fault's logic bench 3.7, the replica slip's pump_dc 10 s). Verdict
SIGNOFF OPEN, every miss on the pending list, both faults caught. Timeline in minutes from the start
of `signoff run`:

| bench | tt | ss | ff | wall minutes a corner |
|---|---|---|---|---|
| model | 0 to 10.1 | 0 to 8.4 | 0 to 9.3 | 8.4 to 10.1 |
| osc | 0 to 14.5 | 0 to 14.6 | 0 to 15.9 | 14.5 to 15.9 |
| pump | 0 to 4.3 | 0 to 5.0 | 4.3 to 8.2 | 3.9 to 5.0 |
| buffer, 30 samples a corner | from 4.3 to 15.7 in all | | | |
| loop (fit shared, S and T) | 15.7 to 31.5 | 15.8 to 30.8 | 15.8 to 32.4 | 15.0 to 16.6 |
| pump_dc | 15.9 to 16.1 | 15.9 to 16.1 | 16.1 to 16.2 | 0.2 |
| logic | 15.9 to 16.8 | | | 0.9 |
| divider | 16.1 to 20.0 | 16.1 to 19.9 | 16.1 to 20.3 | 3.8 to 4.2 |

The loop bench is still the critical path: it starts only once the 90 buffer samples have all
started (15.7 minutes, after the model, oscillator and pump benches), and run T's step deck takes
14.6 to 16.2 minutes with three of them side by side. The run missed the 35 minutes by 1.9. What is
left to take, none of it done: the outbuf's fourth stage settles slowly at ss (its self-bias), which
sets the buffer samples' 12 to 20 ns of settling and with it the loop's start; the search fault's
logic bench (3.7 minutes, cases running to their cycle bounds); run T itself (about 38 k points at
16 ms a point alone, 25 ms with three side by side).

## Logic bench side by side

The logic bench (`tests/rtl/run_benches.py`) ran its eleven Icarus benches one after the other,
and the two random-target benches (200 cases each) were most of it. The faults check reruns it
with the planted search fault at the end of CI, with the other cores idle, where every case runs to
its cycle bound: 3 min 47 s. The benches now run side by side (a thread pool of at most eight
processes), and the random-target benches as four shards of 50 cases each, which skip the draws
of the cases before them and so run the same targets. By hand on this machine: clean 46.6 s to
8.6 s (0 failures, 535 cases), faulted 3 min 47 s to 35 s (519 failures).

### Clean-clone CI of 49bfc2a

`.ci/run` on a clean clone beside a copy of ../shared, empty HOME, 8 cores, nothing else running:
**38 min 31 s**, SIGNOFF OPEN (33 of 37 rows met, the four misses on the pending list), faults
check 43 s (was 3.7 minutes), make test 341 passed. Timeline in minutes from the start of
`signoff run`:

| bench | tt | ss | ff |
|---|---|---|---|
| model | 0 to 10.2 | 0 to 8.2 | 0 to 8.9 |
| osc | 0 to 25.6 | 0 to 24.7 | 0 to 26.9 |
| pump | 0 to 4.5 | 0 to 5.0 | 4.5 to 8.9 |
| buffer, 30 samples a corner | from 5.5 to 14.7 in all | | |
| loop | 14.4 to 36.8 | 14.6 to 36.3 | 14.6 to 36.9 |
| divider | 15.2 to 24.2 | 15.3 to 24.0 | 24.0 to 29.6 |
| amp_det | 24.6 to 27.4 | 24.7 to 27.6 | 25.6 to 28.1 |

The loop bench is the critical path (run T 20.8 to 21.7 minutes with the oscillator benches and
their two runs each beside it). Against the CI of de49f92 (39 min 40 s) the faults check is 3
minutes shorter; the oscillator bench (bank bits at 6 ns, the tail step's rerun where unsettled)
and the buffer's longer settling took back part of it. What is left to take: run T (one ngspice
process, about 11 minutes alone), the oscillator bench's 235 k steps a corner, which share the
machine with run T for its first ten minutes.

## Margin bench

The margin bench reads the model bench's fit when that bench fitted the same netlist at the same
corner in the same sign-off run, so in the main run it costs no simulation. The rows of
signoff/pll.toml come last, so its three runs start long after the model bench's fits are
written. Elsewhere (`signoff sim`, the faults check) it measures the four parts that the loop's
equations read, two ngspice runs at a time.

| corner | fit_minutes | wall (signoff sim) |
|---|---|---|
| tt | 0.90 | 56 s |
| ss | 1.08 | 66 s |
| ff | 0.92 | 56 s |

The pump's two lock runs for its pulse gain set the time. The oscillator costs two to four short
ramps at vmid and one table ramp, where the model's own `measure_osc` takes eight ramps and the
table (98 s at tt against about 40 s).

In the faults check the planted C1 fault reran the row at three corners in 241 s with the corners
one after another (-j 1). In CI the check gives each of its three faults two of the eight cores,
so two corners run side by side and then the third: about two bench runs, 2 to 3 minutes against
the 45 s of the check today. The check runs last, so this adds about 2 minutes to CI. Not yet
measured in a CI run.

### Clean-clone CI of 82d1b1e: lower priority beside run T (taken back)

82d1b1e ran the oscillator, divider and amp_det benches at nice 10, so that run T would keep a
core, and `make test` beside the sign-off run. `.ci/run` on a clean clone beside a copy of
../shared, empty HOME, 8 cores, nothing else running: **40 min 6 s**, SIGNOFF OPEN (35 of 39 rows
met, the four misses on the pending list), faults 3 of 3 caught in 161 s, make test 399 passed
(108 s, beside the rows). Timeline in minutes from the start of `signoff run`:

| bench | tt | ss | ff |
|---|---|---|---|
| model | 0 to 9.1 | 0 to 7.8 | 0 to 8.2 |
| osc (nice 10) | 0 to 37.3 | 0 to 35.4 | 0 to 37.2 |
| pump | 0 to 4.0 | 0 to 4.7 | 4.0 to 7.4 |
| buffer, 30 samples a corner | from 4.7 to 13.3 in all | | |
| loop | 13.0 to 33.8 | 13.0 to 33.7 | 13.0 to 32.8 |
| divider (nice 10) | 13.4 to 23.6 | 13.6 to 23.4 | 23.4 to 33.8 |
| amp_det (nice 10) | 23.9 to 28.5 | 28.5 to 33.9 | 32.8 to 36.1 |
| margin (the model bench's fit) | 33.7 | 33.7 | 33.7 to 33.8 |

- The loop bench started 1.5 minutes earlier (13.0 against 14.5), because the model and buffer
  runs had the cores. Run T still took 20.8 minutes, as it did with every bench at the same
  priority, so its slowdown beside the other runs is not the kernel's share of a core. We take it
  to be the machine's (8 virtual cores that share caches and memory bandwidth).
- The oscillator bench, starved early on, ended 3.5 minutes after the loop bench and became the
  critical path. The divider and amp_det benches also ended later.
- The priorities were taken back in the next commit. The tests beside the rows stay, because they
  take 1 to 2 minutes off the wall time.
- The rows take about 37 minutes whatever the order, so the machine's throughput bounds them. What
  would cut them is less work: the oscillator bench (about 250 k steps a corner with the drift
  runs, some 80 core-minutes in all), the 90 buffer samples (about 34) and the model bench (about
  30). Run T (37.6 k points) is set by its 35 reference periods and 30 steps a cycle.
- The faults check grew from 45 s to 161 s with the margin bench's three corners, each measuring
  its own fit on the copy.

### Clean-clone CI of a847690

Every bench at one priority again, `make test` beside the rows. `.ci/run` on a clean clone beside
a copy of ../shared, empty HOME, 8 cores, nothing else running: **43 min 22 s**, SIGNOFF OPEN (35
of 39 rows met, the four misses on the pending list), faults 3 of 3 caught in 161 s, make test 399
passed (135 s, beside the rows). Every row's figure is the same as in the CI of 82d1b1e. Timeline
in minutes from the start of `signoff run`:

| bench | tt | ss | ff |
|---|---|---|---|
| model | 0 to 12.6 | 0 to 9.8 | 0 to 10.3 |
| osc | 0 to 30.1 | 0 to 27.7 | 0 to 29.7 |
| pump | 0 to 5.6 | 0 to 6.4 | 5.6 to 10.2 |
| buffer, 30 samples a corner | from 6.4 to 16.8 in all | | |
| loop | 16.5 to 40.6 | 16.6 to 39.8 | 16.7 to 40.2 |
| divider | 17.3 to 26.3 | 17.4 to 26.5 | 26.3 to 33.1 |
| amp_det | 26.9 to 30.5 | 27.7 to 31.2 | 29.7 to 32.6 |
| margin (the model bench's fit) | 30.1 | 30.1 to 30.2 | 30.2 |

With the oscillator bench at full priority beside them the model and buffer runs were slower, so
the loop bench started 3.5 minutes later than in the CI of 82d1b1e, and run T again took about 23
minutes. The rows ended 3.3 minutes later than there. Either order leaves the rows near 40
minutes on this machine: the work has to shrink.
