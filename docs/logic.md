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
- early = the pfd's DN state sampled on the ref edge; inwin = UP and DN both over before the
  ref edge delayed by the reset delay plus the lock window.

## Sequence

reset (osc_en 0, divider held, preset 1, cp_en 0, code 32, p 14) → start-up T_START = 45 ref
cycles (0.3 us), of which the last WARM = 16 run the divider so the fb domain leaves reset →
search → FLOCK → phase step → preset 0, cp_en 1 → lock. cal_fail stops it with preset 1 and
cp_en 0.

### Frequency race and search
Each comparison: divider held RST_CYC = 3 ref cycles, released on ref edge 0; W(g) ref edges
race W(g) fb edges (W = 6, 11, 21, 41, 81 for gain 16, 8, 4, 2, 1). Decision at ref edge K + 1:
- slow if the fb count by ref edge W is W − 2 or less;
- else fast if the fb count by ref edge K is K + 1 or more (K = 16 at gain 16, else K = W):
  this catches a feedback faster by more than b a period, whose first edge beats ref edge 1, so
  that the pfd pairs fb edge k with ref edge k − 1 and early reads low;
- else fast if early was 1 at ref edge W.
- Race compensation: the raced cycle W has N = 30 − B_CYC (B_CYC = 2), which takes b out of the
  race to a residual r = b − B_CYC T_vco of at most about 0.3 ns.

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
for an oscillator edge (b_min 0.5 ns: b 0.5 to 0.72 ns, mean 0.6), tristate pfd, proportional
pump.

| bench | cases | checks |
|---|---|---|
| tb_mash | 9 fractions incl. 65535, 55706, 34734 | sum of y over 2^16 steps = F exactly, y in −1..2, phase error < 1 period, full swing, idle cleared |
| tb_search | 18 | 13 targets in the bank on both sides of 32 and at both ends, 2 on a steep bank, out of the bank above and below and a dead divider (cal_fail, preset held); every race clear of the target reads right |
| tb_search (late divider) | 4 + 4 | b 1.2 to 1.42 ns: B_CYC = 5 with the same W, or B_CYC = 2 with W doubled |
| tb_search_stat | 200 | seeded random targets 1.5 to 61.5: all within one code |
| tb_phase | 11 + 11 | cold start from several starting phases, F_PH 34734 and 0: step end, lock, stuck pump → cal_fail |
| tb_reset | 5 | unknown outputs after reset (async assert, held, released, running, re-asserted) |

Figures from the run of this landing (behavioural model): code error −0.16 to +0.93 code over the
200 random targets; search (reset release to FLOCK) mean 370, worst 580 ref cycles (2.47 us,
3.87 us); phase step ends 0.02 to 0.32 ns late; cold start to lock ≤ 4.37 us with the ideal pump;
unknown_outputs = 0; 948 cells, 15 600 um² (typ Liberty, Yosys and abc, no flow).
The worst search exceeds the architecture's 2.5 us: the search walks at the lower gains when a
race close to the target reads differently at two gains. With the compensation W(g) could be
set from r instead of b (W = 4, 6, 11, 21, 41 gave mean 261 and worst 376 cycles in a trial run),
once the divider bench has measured b at every corner.
