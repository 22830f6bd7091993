# nagare_ctrl: the logic

Synthesisable SystemVerilog on sg13g2_stdcell, in `rtl/`: `nagare_ctrl.sv` (top, ref_clk
domain), `nagare_fb.sv` (fb_clk domain), `nagare_mash.sv`, `nagare_sync2.sv`,
`nagare_rst_sync.sv`. Every module has `timescale 1ns/1ps` (d_cosim with Icarus needs one).

```
module nagare_ctrl (input ref_clk, fb_clk, rst_n, input [3:0] reg_addr, input [15:0] reg_wdata,
  input reg_we, output [15:0] reg_rdata, input early, inwin, output [5:0] bank, output [3:0] p,
  output div_rst, cp_en, preset, osc_en, lock, lol, flock, cal_fail, wide);
```

## Clock domains and crossings

| domain | clock | contents |
|---|---|---|
| ref | ref_clk, 150 MHz | sequencer, frequency race and search, phase step, lock detector, status word |
| fb | fb_clk, divider output, up to 200 MHz | Gray count of fb edges, MASH 1-1, p[3:0] register, race and phase-step modulus control |

- rst_n: asserted asynchronously, released by two flops in each domain. In simulation rst_n must
  fall after t = 0 (an edge), since every flop has an asynchronous reset.
- fb edges to ref: an 8-bit Gray count, registered in fb, two flops in ref; each sample is a valid
  count. The flow still needs a bus-skew constraint (< 5 ns) on it.
- ref to fb: `go` (MASH on), `ret_tog` (one-cycle modulus step, toggle with edge detection): two
  flops each. `frac`, `ret_dir`, `race_last` are qualified data: stable whenever their
  qualifier is seen, or changed only while `div_rst` holds the fb domain in clear.
- `div_rst` clears the MASH, p and the cycle count in fb asynchronously. It is raised and
  released while fb_clk is stopped (the same signal holds the divider), so its release cannot
  meet an fb edge. The divider must stop within one ref cycle of `div_rst` and must not put out
  an edge when it is released.
- `early` and `inwin` (flops in the pfd clocked by ref) are taken on the falling edge of ref_clk,
  half a period from their change.

## Interface assumptions

- After `div_rst` falls on a ref edge, the divider's k-th rising edge comes at k N T_vco + b,
  with restart latency 0 < b < T_ref; p is taken into the divider in each cycle after the
  output edge (p changes right after the fb edge).
- p moves on the fly between 28 and 31 (N) in the phase step and the MASH, and from 30 to
  30 − B_CYC = 25 and back for the last divide cycle of each race: p2, p1 and p0 change while p3
  stays 1, inside the divider's 24..31 group. The divider bench's count check changes p within
  that group on the fly (3.5 tank periods after fb) and counts right at tt and ff; the divider's
  interface table still asks for p2 to change with rst high, and must grant this before
  B_CYC = 5 is final (else the compensation has to be spread over cycles of 28, 2 periods each).
- early = the pfd's DN state sampled on the ref edge; inwin = UP and DN both over before the
  ref edge delayed by the reset delay plus the lock window.

## Sequence

reset (osc_en 0, divider held, preset 1, cp_en 0, code 32, p 14) → start-up T_START = 45 ref
cycles (0.3 us), of which the last WARM = 16 run the divider so the fb domain leaves reset →
search → FLOCK → phase step → preset 0, cp_en 1 → lock. cal_fail stops it with preset 1 and
cp_en 0.

### Frequency race and search
Each comparison: divider held RST_CYC = 3 ref cycles, released on ref edge 0; W(g) ref edges
race W(g) fb edges (W = 8, 16, 32, 64, 128 for gain 16, 8, 4, 2, 1). Decision at ref edge K + 1:
- slow if the fb count by ref edge W is W − 2 or less;
- else fast if the fb count by ref edge K is K + 1 or more (K = 16 at gain 16, else K = W):
  this catches a feedback faster by more than b a period, whose first edge beats ref edge 1, so
  that the pfd pairs fb edge k with ref edge k − 1 and early reads low;
- else fast if early was 1 at ref edge W.
- Race compensation: the raced cycle W has N = 30 − B_CYC (B_CYC = 5, p = 9: p3 stays 1, so the
  change stays inside the divider's 24..31 group), which takes B_CYC T_vco out of the race's
  lateness L = t_logic + b + t_early (the logic's div_rst clock-to-output, the divider's restart
  latency, the fb lead at which the pfd's early flips) and leaves a residual r = L − B_CYC T_vco.

The rule for B_CYC: B_CYC periods at the bank's slowest (code 63, vctrl 0.3 V, the longest
period a race meets) must not exceed the least L, so that r ≥ 0 at every code; W(g) then follows
from the largest r as W(g) ≥ 2 r_max / (g s T_ref). From the measured latencies (schematic with
estimated wire loads; t_logic is the 0.5 ns estimate until the routed delay is known):

| corner | b (divider bench, 4.5 GHz, N 30) | t_early (pump bench) | L = 0.5 ns + b + t_early | slowest period | L_min / period | r at 4.5 GHz, B_CYC = 5 |
|---|---|---|---|---|---|---|
| tt | 1.178 to 1.511 ns | 14 ps | 1.692 to 2.025 ns | 0.2445 ns (4.09 GHz) | 6.9 | 0.581 to 0.914 ns |
| ss | 1.381 to 1.603 ns | 25 ps | 1.906 to 2.128 ns | 0.2532 ns (3.95 GHz) | 7.5 | 0.795 to 1.017 ns |
| ff | 0.674 to 0.896 ns | 14 ps | 1.188 to 1.410 ns | 0.2375 ns (4.21 GHz) | 5.0 | 0.077 to 0.299 ns |

B_CYC = 5 (the least of 6.9, 7.5, 5.0, rounded down); at 4.5 GHz, where a race is close, 5 periods
are 1.111 ns. With r_max = 1.017 ns (ss), s = 0.0024 (a bank step of 11 MHz at 4.5 GHz; 12.1 MHz
measured at tt) and T_ref = 6.667 ns: W1 ≥ 127.1, so W = 8, 16, 32, 64, 128. Both are to be
redone when b, t_early or the routed t_logic change.

Fast (code too low, frequency high) raises the code. Start code 32, gain 16; the gain halves on
each change of direction, and on a pin at 0 or 63. A change of direction at gain 1 is FLOCK;
the baseline is the slow code of the last two (the current code, or the one above it when the
last reading was fast), within (−β, 1) code of the target, β = r/(W s T_ref) ≥ 0 the race's
residual bias. cal_fail: pinned at gain 1 (full W); no fb edge by ref edge W (dead divider).

### Phase step
Divider restarted on a ref edge (the feedback starts late by b); the fraction is offset to F_PH
= 34734 (N = 29.53, offset 0.47, about 0.1 ns a cycle) until early goes 0 → 1, then idle (N =
30). The fb domain learns it 2 to 4 fb cycles late, so a fine stage follows: one divide cycle of
31 (feedback one oscillator period later) or 29 (earlier) at a time, early read RT_WAIT = 6
cycles after each; earlier while it reads 0 and has not read 1, later while it reads 1; the
first 0 after a 1 ends it. The feedback edge is then after its reference edge by less than one
oscillator period (0.22 ns, the finest step a divider edge can take) plus RT_WAIT cycles of
drift at the baseline code. cal_fail: no 0 → 1 within PH_MAX = 63 cycles, or RT_MAX = 8 fine
steps.

### MASH 1-1 and p
N = 29 + F/2^16, y ∈ {−1, 0, 1, 2}, p = 13 + y (N 28 to 31), p loaded on the fb edge. Both
stages come from one three-input sum (acc2 + acc1 + F), so no adder waits for another. Idle
(spread off, no phase step): accumulators cleared, p = 14 (N = 30).

### Lock
With cp_en: lock rises when inwin has been 1 on 32 consecutive ref cycles and the last window of
32 ref cycles held 31 to 33 fb edges (Gray count). Sticky until LOL (not built). cal_fail when
no lock 600 ref cycles (4 us) after cp_en.

## Not built yet (outputs defined)

| item | now |
|---|---|
| loss of lock (count difference ≥ 2 in 64, inwin low 32 running), sticky lol | lol = 0 |
| spread: triangle profile u 0 → 9829 → 0 in fb, F = 65535 − u, wide | wide = 0, MASH used only by the phase step |
| standby and relock from held codes | none |
| register block (writes, F, spread on, parameters) | reg_rdata: status word at address 0 {lock, lol, flock, cal_fail, cp_en, preset, osc_en, div_rst, 00, bank}, 0 elsewhere; writes ignored |
| recalibration, cal_fail on LOL after a recalibration | none |
| R7 bench case with a seeded random synchroniser model | none |
| OpenROAD flow, both clocks (ref 6.667 ns, fb 5.0 ns), p output delay, CDC constraints | not run |

## Benches (behavioural, Icarus; never a figure of the circuits)

`python3 tests/rtl/run_benches.py` (or `python3 -m pytest tests/test_rtl.py`) compiles every
bench with `iverilog -g2012`, runs it with `vvp`, and synthesises with Yosys (read_slang,
synth, dfflibmap and abc on `sg13g2_stdcell_typ_1p20V_25C.lib`); outputs in `build/run/rtl/`.
`tests/rtl/pll_beh.sv` is the behavioural analog: reference on an exact grid, oscillator
falling 11 MHz a code (20 MHz in two cases), divider with restart latency b = b_min + the wait
for an oscillator edge (0 to 0.22 ns), where b_min stands for the race's whole lateness L: 1.19 ns
by default (the least measured, ff), 1.91 ns in the `_ss` runs (the most, ss: b up to 2.13 ns),
1.19 to 1.91 ns in tb_phase; tristate pfd, proportional pump.

| bench | cases | checks |
|---|---|---|
| tb_mash | 9 fractions incl. 65535, 55706, 34734 | sum of y over 2^16 steps = F exactly, y in −1..2, phase error < 1 period, full swing, idle cleared |
| tb_search | 22 + 22 | 16 targets in the bank on both sides of 32 and at both ends, 2 on a steep bank, out of the bank above (twice) and below and a dead divider (cal_fail, preset held); every race clear of the target reads right; at L 1.19 and 1.91 ns |
| tb_search_stat | 200 + 200 | seeded random targets 1.5 to 61.5: all within one code; at L 1.19 and 1.91 ns |
| tb_phase | 11 + 11 | cold start from several starting phases, F_PH 34734 and 0: step end, lock, stuck pump → cal_fail |
| tb_reset | 5 | unknown outputs after reset (async assert, held, released, running, re-asserted) |

Figures from the run of these defaults (behavioural model, `python3 tests/rtl/run_benches.py`:
failures 0 of 480 cases): code error −0.16 to +0.91 code over the 200 random targets at L 1.19 ns
and −0.94 to +0.59 at 1.91 ns; search (reset release to FLOCK) mean 499 and 561, worst 700 and 823
ref cycles (3.33 and 3.74 us; 4.67 and 5.49 us); phase step ends 0.01 to 0.27 ns late; cold start
to lock ≤ 5.06 us with the ideal pump; unknown_outputs = 0; 919 cells, 15 300 um² (typ Liberty,
Yosys and abc, no flow).
The search exceeds the architecture's 2.5 us: W(g) is set by the largest residual (ss), and the
lateness differs by 0.94 ns between corners while one B_CYC serves all of them. With the old
W = 6, 11, 21, 41, 81 the search was shorter (mean 373 to 427 cycles) but ended more than one
code off for 5 of 200 targets at L 1.69 ns (tt) and 32 at 1.91 ns (ss); with B_CYC = 2 as well,
21, 61 and 92 of 200 at L 1.19, 1.69 and 1.91 ns.
