# Divider: 16..31 modular divider (schematic)

The divider is a chain of four 2/3 cells: one CML cell on the tank (`cells/div_cml23.spice`) and
three TSPC cells (`cells/div_tspc23.spice`), wired in the parent `cells/divider.spice` with a kit
tie-high on the last cell's modin. The modulus is 16 + p[3:0], and the loop uses 28 to 31. The
bench is `benches/divider.py`, and its measurement functions are tested in `tests/test_divider.py`.
Every figure below comes from the schematic with estimated wire loads. Nothing here is from a
layout.

## Topology

Each cell divides its clock by 2, or by 3 once a count when its token is present and its p bit is
set. The token (modout of cell i, modin of cell i-1) starts at the last cell and leaves each cell
after that cell's swallow. Every swallow of one count therefore lies between two feedback edges,
and a change of p right after fb applies whole to the next count.

div_cml23 (tank rising edges):

    Q1 <= NOR(Q1, Q2)          Q2 <= Q1 & modin & p

- Four CML latches with 1.6 kOhm loads, no device more than three high. The Q1 master and the Q2
  slave have 300 uA tails at tt (6 times ib_div), the other two 250 uA. The logic is a forcing
  pair on each master's true output with 1.25 times that master's tail. The Q2 master is forced
  to 0 unless modin and p are both high, so modin reaches the CML through no gate.
- The tails and the ibias diode are four times the first cut's width. At ss (1.14 V, 125 C, 44 uA
  of ib_div) about 0.2 V is left under the stack, and the first cut's tails were out of
  saturation there.
- The tank is AC-coupled through 300 fF into the clock pairs, which are biased at vcb (a replica
  of one clock device at its crossing density over 0.3 V).
- CML to CMOS from the Q1 master (D1, half a tank period ahead of Q1): a mirror-load pair with a
  240 Ohm tail, then `n1 = NAND(yb, gb)` and one large inverter, which gives `out`, the first TSPC
  cell's clock. The converter, NAND and inverter are sized so that D1 to the falling edge of `out`
  takes 0.97 tank periods at ss, because that edge is on the modin loop.
- fb: A0 holds modin from the falling edge of `out`, and O0 takes it at the next rising edge. fb
  rises on the first rising edge of `out` after this cell's swallow and stays high two tank
  periods.

div_tspc23 (four single-phase flops, the logic in their first stages, keepers on the dynamic
outputs):

    Q1b <= NAND(Q1b, Q2b)      Q2b <= NAND3(Q1, modin, p)      Ab <= AOI22(Q1, modin, A, Q1b)
    NOT P <= NAND3(Q1b, Q2b, A)   at the rising edge (P = the next Q1 & A)
    modout = P through a clocked inverter open while clk is low

## Restart

rst (asynchronous, high) pulls gb low at once, so `out` stops low within a tank period. While rst
is high each TSPC flop is forced to a value set by its own clock level and modin (Q1 = NOT clk,
Q2 = 0, A = 0, P = 0, modout = modin AND NOT clk), which is the state that follows a feedback edge
for moduli 24..31. Because the forcing depends on levels alone, the state settles as the chain's
clocks stop one cell after the other, about 6 tank periods after rst at ss. The release is
retimed by two flops on o0 (an ungated copy of D1), both on its rising edge. gb is then pulled up
through two PMOS gated by the second flop's output and by yb (D1 after the converter), so it rises
only while D1 is low, when `out` is low whatever gb. A keeper holds gb while yb is high. Its
loop is a NAND with NOT rst, so with rst high gb has one value at the operating point. The first
fb edge comes at N T + b. For 16..23 the first count after a release is 8 periods longer, and the
later counts are right.

The restart latency b depends on D1's phase at the release (tank periods since D1's rising
edge). Within D1's cycle of two tank periods the first fb edge waits for one and the same D1
edge, so b falls by exactly the delay of a later release, and it jumps up by two periods where a
release just misses the retiming. b therefore covers a range two tank periods wide (0.444 ns at
4.5 GHz). It enters the logic's race compensation B_CYC (see below).

## Interface

| item | value |
|---|---|
| ports | `divider inp inn p0 p1 p2 p3 rst out ibias vdd vss`; ibias is ib_div, 50 uA into its own diode |
| tank load | 300 fF coupling caps into about 40 fF of clock pairs and wiring, each side |
| fb (`out`) | rising edge once a count, high 2 tank periods; drives a kit flop clock pin, a kit buffer and 20 fF |
| rst | asynchronous, high; hold it at least 10 tank periods (the logic holds 3 reference cycles) |
| release | first fb at N T + b for moduli 24..31 |
| p | may change from p_hold before to p_window after fb's rising edge (28..31) |
| p3, p2 | with p3 = 1, p2 may change on the fly like p1 and p0; change p3, or p2 within 16..23, with rst high |

## Bench

`signoff sim signoff/pll.toml divider --corner C` runs three transients at the corner, trap, one
thread. The clock is a differential sinusoid behind 150 Ohm a side (0.4 V a side, 0.3 V at ss),
rst and p come from kit inverters, and fb drives a kit flop and a kit buffer.

| run | frequency | steps a tank period | what is checked |
|---|---|---|---|
| count_hi | 1.1 x the bank's highest | 30 | every modulus 16..31 once, in three groups after a restart each |
| count_lo | 0.9 x the bank's lowest | 30 | 28..31 after one restart |
| restarts | 4.5 GHz, N = 30 | 25 | eight releases a quarter of a tank period apart in D1's phase, and the power over the first count |

The bank's edges per corner come from the oscillator bench (schematic): tt 4.0815 to 5.1106 GHz,
ss 3.967 to 4.9971, ff 4.2035 to 5.1962. Each count is measured from the simulated edges alone.
p changes 3.5 tank periods after a predicted fb edge. A corner has twelve restarts (three, one
and eight).

The steps were cut from 50 a period, which is kept for the runs by hand (cells' power, MASH).

- At 25 steps b, the fb delay and the p window agree with 50 steps within 1 ps at every corner. At
  15 steps a release close to D1's edge slipped by four tank periods.
- The count runs need 30 steps. At 25 the failing ss restart at 1.1 x the top, which is marginal,
  gave one wrong first count instead of two.

The releases are placed against D1, not against the tank alone. With p0 low (N = 30) the CML cell
never swallows, so D1 divides the tank by two from t = 0 through every restart, and a release at
0.1 + k/4 periods after an even tank edge (k = 0..7) meets D1 at the same k/4 past one offset of
the run. The bench measures D1's phase at every release and fails when two neighbouring phases lie
more than 0.3 periods apart. The least and largest b read at these eight phases lie within a
quarter period (56 ps at 4.5 GHz) of the sawtooth's ends, and the range read is 1.75 periods.

| figure | meaning |
|---|---|
| count_errors | moduli whose count is wrong or missing, over both count runs |
| first_count_errors | restarts whose first fb edge is missing or not at N T + b with 0 < b < 10 tank periods (twelve a corner) |
| fmax_ghz | 1.1 x the bank's top when every modulus counts right there (a lower bound); otherwise one bisection run on the grid below it |
| b_max_ns, b_min_ns | restart latency at 4.5 GHz, N = 30, over the eight releases (b_ns = b_max_ns) |
| power_mw | the divider's supply power at 4.5 GHz, N = 30 |

When count_hi fails, the fmax run adds about 15 k steps. The p window and the fb delay, which the
model's fit uses, come from `timing()` (`python3 benches/divider.py --corner C --timing`). Its run
has the same eight releases in D1's phase, the last of them followed by the late trials of p, and
then a ninth restart with the early trials. The trials' restarts meet D1 exactly where they did
when the run had four restarts, so the p window did not move. The model takes b as the middle of
the least and the largest.

## Measured

The bench was run by a driver that calls `main()` of `benches/divider.py` on the
corner's hand-written header, with the cell as it stands in `cells/`. The timing fit is `timing()`
as the model's fit calls it (`--timing`). Every figure is from the schematic.

| figure | tt | ss | ff |
|---|---|---|---|
| count_errors | 0 (3.673, 5.622 GHz) | 0 (3.570, 5.497 GHz) | 0 (3.783, 5.716 GHz) |
| first_count_errors | 0 | 0 | 0 |
| fmax_ghz | 5.622 (lower bound) | 5.497 (lower bound) | 5.716 (lower bound) |
| b_min_ns / b_max_ns, bench | 0.7689 / 1.158 | 0.9258 / 1.315 | 0.7077 / 1.097 |
| b_min / b_max (ns), timing fit | 0.7706 / 1.160 | 0.9252 / 1.314 | 0.7092 / 1.098 |
| power_mw, 4.5 GHz, N = 30 | 5.099 | 4.125 | 6.25 |
| p_window_ns / p_hold_ns | 4.195 / -0.144 | 4.258 / -0.458 | 4.198 / -0.139 |
| fb delay (ns) | 0.3971 | 0.4968 | 0.3336 |

b read at the eight phases is a clean sawtooth at every corner. It falls by 55.5 to 56 ps from
one release to the next and jumps up by 0.389 ns (1.75 periods) once, between D1's phases 1.60
and 1.85 at tt, 1.33 and 1.58 at ss, and 1.62 and 1.87 at ff. The true least b lies at most one
step (56 ps) under the least read, so at ff it is above 0.65 ns.

The p window's early end moved at tt and ff. The next early trial, 0.3 ns earlier, now fails
there, so p_hold is the latest trial, 0.14 ns before fb (-0.31 ns with the former cell). At ss
the trial 0.46 ns before fb passes. The model's fit takes these figures from `timing()`.

Cost, in ngspice points and Newton iterations, against the bench with two releases and the
timing run with four restarts:

| run | points before / now | iterations before / now |
|---|---|---|
| bench, tt | 24 281 / 32 476 | 91 993 / 123 797 |
| bench, ss (with the fmax run) | 39 986 / 48 156 | 139 425 / 169 099 |
| bench, ff | 24 268 / 32 113 | 94 391 / 125 207 |
| timing fit, tt | 12 098 / 18 907 | 48 110 / 74 501 |
| timing fit, ff | 12 100 / 18 561 | 48 726 / 74 094 |

The restarts run grew from 3.6 k to 11.8 k points and the timing run by 6.6 k. Each release for b
costs about 54 tank periods (the hold, one count and the wait), or 1.35 k points at 25 steps. On
this machine a point costs 7 to 8.5 ms with other runs alongside.

The power at tt is 0.24 mW above the former cell's 4.86 mW. Most of it comes from the wider tails,
whose mirrors stay saturated at tt and deliver about 13 % more than the narrow ones did (271
against 239 uA in a 1.0 I latch at the operating point), and the rest from the two latches at
1.2 I. The forcing pairs at 1.25 times their master's tail instead of 1.5 take about 140 uA less.

## Race compensation from b

The logic's rule (docs/logic.md, Frequency race and search) takes the least lateness
L = t_logic + b + t_early and the output period at 4.5 GHz (T_out = 0.2222 ns), because a slower
code only adds lateness, and requires B_CYC T_out <= L_min at every corner. With t_logic = 0.5 ns
(an estimate), t_early 14, 25 and 14 ps and b over the bench and the timing fit (eight phases of D1):

| corner | b (ns) | L (ns) | L_min / T_out | r = L - 5 T_out (ns) |
|---|---|---|---|---|
| tt | 0.7689 to 1.158 | 1.2829 to 1.672 | 5.77 | 0.172 to 0.561 |
| ss | 0.9252 to 1.315 | 1.4502 to 1.840 | 6.53 | 0.339 to 0.729 |
| ff | 0.7077 to 1.097 | 1.2217 to 1.611 | 5.50 | 0.111 to 0.500 |

B_CYC = 5 stands. With the true least b at ff (0.652 ns at worst, one step under the least read)
L_min / T_out is 5.25. The largest residual is r_max = 0.729 ns, at ss. The window rule
W(g) >= 2 r_max / (g s T_ref) then asks for W1 >= 91.1, against the logic's 128, so the search
keeps more than its factor of 2 at every corner.

An earlier form of this section bounded B_CYC with the bank's slowest period (0.2375 ns at ff), which
gave 4. That bound is stricter than the race needs, and the logic keeps 5.

## MASH sequence on transistors

`python3 benches/divider.py --corner C --mash` runs the MASH 1-1's own modulus sequence at 4.5 GHz,
one restart a stretch: F = 55706 from step 224 (32 counts, with both of the early 28s) and
F = 65535 from cleared accumulators (12 counts). The sequence is computed in Python from the
equations of `rtl/nagare_mash.sv`, and a test checks it against the RTL in Icarus. It is too long
for CI and runs by hand.

| corner | counts | mash_errors | steps / wall_s |
|---|---|---|---|
| tt (former cell) | 44 | 0 | 70 893 / 653 |
| ss | 44 | 0 | 70 975 / 524 |

## Power

Per cell (`python3 benches/divider.py --corner tt --cells-power`, N = 30):

| cell | 4.5 GHz (mW) | 5.622 GHz (mW) |
|---|---|---|
| div_cml23 | 4.011 | 4.235 |
| first div_tspc23 | 0.669 | 0.832 |
| second div_tspc23 | 0.312 | 0.389 |
| third div_tspc23 | 0.105 | 0.132 |

div_cml23 is 0.011 mW over its 4 mW budget at 4.5 GHz, and the first TSPC cell is over its
0.5 mW. The TSPC cell was sized for 2.75 GHz at ss and is not made smaller.

## Open

- The operating point is fragile. A sweep of plain operating points (tt, ss, ff and the four
  crossings, moduli 16, 24 and 28 to 31) failed 3 of 42 on this cell, all at ss_cold, where every
  stepping ended in NaN. The former cell failed none of about 40 such points. Small changes to
  the cell moved the failures to other points, so no single device was found to cause them. The bench retries a run once with a 1 TOhm shunt on
  every node when its operating point fails. The oscillator and buffer benches carry that shunt
  already, while the pump and loop decks have none.
- The power at tt is 5.10 mW, 0.4 mW under the row but above the 5.0 mW aimed at.
- Not run: the crossings, mismatch samples, supply ramps, the MASH sequence at tt and ff on
  this cell, extraction.
