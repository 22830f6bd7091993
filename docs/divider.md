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

- Four CML latches, 250 uA each, 1.6 kOhm loads (0.4 V), no device more than three high. The
  logic is a forcing pair on each master's true output (1.5 I). The Q2 master is forced to 0
  unless modin and p are both high, so modin reaches the CML through no gate.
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
retimed by two flops on o0 (an ungated copy of D1) and a latch that opens the gate only while D1
is low, so the first fb edge comes at N T + b. For 16..23 the first count after a release is 8
periods longer, and the later counts are right.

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

The bench was run by `signoff sim signoff/pll.toml divider --corner C --out
build/signoff/h_divider2_C`, and again by a driver that calls its `main()` and counts ngspice's
points and iterations, with the same figures. The timing fit is `timing()` as the model's fit
calls it.

| figure | tt | ss | ff |
|---|---|---|---|
| count_errors | 0 (3.673, 5.622 GHz) | 15 (0 at 3.570; 15 at 5.497 GHz) | 0 (3.783, 5.716 GHz) |
| first_count_errors | 0 | 2 (both at 5.497 GHz) | 0 |
| fmax_ghz | 5.622 (lower bound) | 4.5 (grid point; 5.497 failed) | 5.716 (lower bound) |
| b_min_ns / b_max_ns, bench | 0.7271 / 1.116 | 1.314 / 1.703 | 0.6732 / 1.062 |
| b_min / b_max (ns), timing fit | 0.7279 / 1.1168 | not run | 0.6723 / 1.0612 |
| power_mw, 4.5 GHz, N = 30 | 4.861 | 4.076 | 5.744 |
| p_window_ns / p_hold_ns | 4.182 / -0.308 | 3.813 / -0.306 (earlier run, four restarts) | 4.177 / -0.315 |
| fb delay (ns) | 0.4096 | 0.4971 (earlier run, four restarts) | 0.3552 |

b read at the eight phases is a clean sawtooth at every corner. It falls by 55.5 to 55.6 ps from
one release to the next and jumps up by 0.389 ns (1.75 periods) once, between D1's phases 1.83
and 0.08 at tt, 1.57 and 1.82 at ss, and 1.84 and 0.09 at ff. A scan with sixteen releases an eighth
of a period apart read 0.645 ns at ff, so the true least b there lies between 0.62 and 0.645 ns,
below the bench's 0.673 and above the 0.6 ns of divider_b_min.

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

At ss the divider counts every modulus right at 4.5 GHz (the fmax run) and 28..31 at 3.57 GHz,
with first counts of N + 5.5 to N + 6.5 periods. At 5.497 GHz the first count after the first
restart is missing and the second comes 10.6 periods after N T, so the schedule's p changes then
miss their windows.

## Race compensation from b

The logic's rule (docs/logic.md, Frequency race and search) takes the least lateness
L = t_logic + b + t_early and the output period at 4.5 GHz (T_out = 0.2222 ns), because a slower
code only adds lateness, and requires B_CYC T_out <= L_min at every corner. With t_logic = 0.5 ns
(an estimate), t_early 14, 25 and 14 ps and b over the bench and the timing fit (eight phases of D1):

| corner | b (ns) | L (ns) | L_min / T_out | r = L - 5 T_out (ns) |
|---|---|---|---|---|
| tt | 0.7271 to 1.1168 | 1.2411 to 1.6308 | 5.59 | 0.130 to 0.520 |
| ss | 1.314 to 1.703 | 1.839 to 2.228 | 8.28 | 0.728 to 1.117 |
| ff | 0.6723 to 1.062 | 1.1863 to 1.576 | 5.34 | 0.075 to 0.465 |

B_CYC = 5 stands. With the true least b at ff (0.62 ns at worst, between the eight phases) L_min /
T_out is 5.10. The largest residual is r_max = 1.117 ns, at ss, where it was 1.005 ns with b read at
fewer phases. The window rule W(g) >= 2 r_max / (g s T_ref) then asks for W1 >= 139.6, against the
logic's 128, so at ss with the latest restart the search's margin falls from a factor of 2 to 1.83.
The windows are not changed at this landing (signoff/pending, race_windows).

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
| tt | 44 | 0 | 70 893 / 653 |
| ss | 44 | 0 | 70 975 / 598 |

## Power

Per cell (`python3 benches/divider.py --corner tt --cells-power`, N = 30):

| cell | 4.5 GHz (mW) | 5.622 GHz (mW) |
|---|---|---|
| div_cml23 | 3.774 | 3.919 |
| first div_tspc23 | 0.668 | 0.831 |
| second div_tspc23 | 0.312 | 0.389 |
| third div_tspc23 | 0.105 | 0.131 |

The first TSPC cell is over its 0.5 mW budget. It was sized for 2.75 GHz at ss, where the divider
already fails at 1.1 x the bank's top, so it is not made smaller.

## Open

- ss, 1.1 x the bank's top (5.497 GHz): the restart. o0 swings only partly at that corner and
  frequency, so the retiming flops barely switch and the gate opens during a high phase of D1
  (notes/failures.md). A converter whose yb swings fully, or a release retimed in the CML domain,
  is needed.
- Not run: the crossings, mismatch samples, supply ramps, the MASH sequence at ff, extraction.
