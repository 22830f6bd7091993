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

The restart latency b varies over one tank period with the phase of the release against the
tank. It enters the logic's race compensation B_CYC (see below).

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

`signoff sim signoff/pll.toml divider --corner C` runs three transients at the corner, each at 50
steps a tank cycle, trap, one thread. The clock is a differential sinusoid behind 150 Ohm a side
(0.4 V a side, 0.3 V at ss), rst and p come from kit inverters, and fb drives a kit flop and a kit
buffer.

| run | frequency | what is counted |
|---|---|---|
| count_hi | 1.1 x the bank's highest | every modulus 16..31 once, in three groups after a restart each |
| count_lo | 0.9 x the bank's lowest | 28..31 after one restart |
| restarts | 4.5 GHz, N = 30 | four releases at 0, 0.5, 1 and 1.5 tank periods, and the power over the first count |

The bank's edges per corner come from the oscillator bench (schematic): tt 4.0815 to 5.1106 GHz,
ss 3.967 to 4.9971, ff 4.2035 to 5.1962. Each count is measured from the simulated edges alone.
p changes 3.5 tank periods after a predicted fb edge.

| figure | meaning |
|---|---|
| count_errors | moduli whose count is wrong or missing, over both count runs |
| first_count_errors | restarts whose first fb edge is missing or not at N T + b with 0 < b < 10 tank periods (eight restarts a corner) |
| fmax_ghz | 1.1 x the bank's top when every modulus counts right there (a lower bound); otherwise one bisection run on the grid below it |
| b_max_ns, b_min_ns | restart latency at 4.5 GHz, N = 30, over the four release phases (b_ns = b_max_ns) |
| power_mw | the divider's supply power at 4.5 GHz, N = 30 |

When count_hi fails, the fmax run adds about 26 k steps. The p window and the fb delay, which the
model's fit uses, come from `timing()` (`python3 benches/divider.py --corner C --timing`).

## Measured

Commands: `signoff sim signoff/pll.toml divider --corner C --out build/signoff/div_helper_C2`
(the bench as it stands), and for the p window `python3 benches/divider.py --corner C --timing`
(figures from the earlier timing run at tt and ss, ff not run).

| figure | tt | ss | ff |
|---|---|---|---|
| count_errors | 0 (3.673, 5.622 GHz) | 15 (0 at 3.570; 15 at 5.497 GHz) | 0 (3.783, 5.716 GHz) |
| first_count_errors | 0 | 2 (both at 5.497 GHz) | 0 |
| fmax_ghz | 5.622 (lower bound) | 4.5 (grid point; 5.497 failed) | 5.716 (lower bound) |
| b_min_ns / b_max_ns, 4.5 GHz | 0.7275 / 0.9498 | 1.369 / 1.481 | 0.672 / 0.7831 |
| b over every run (ns) | 0.7275 to 0.9500 | 1.369 to 1.591 | 0.672 to 0.8951 |
| power_mw, 4.5 GHz, N = 30 | 4.863 | 4.079 | 5.746 |
| p_window_ns / p_hold_ns | 4.181 / -0.307 | 3.831 / -0.305 | not run |
| steps / wall_s | 51 995 / 484 (before the shorter restarts run) | 74 384 / 596 (with the fmax run) | 48 129 / 501 |

The wall times are with every core busy (load 7 to 10 on eight cores, 8 to 10.4 ms a step). A
passing corner costs about 48 k steps, 6.4 to 8.4 minutes.

b depends on the release's phase against D1 (period two tank periods) and on what the chain did
before the restart, so its range is one tank period wide. At ss the four restarts of the bench
gave 1.369 and 1.481 ns, while a restart after p changes in the earlier timing run gave 1.591 ns.
The race compensation below therefore takes b over every run.

At ss the divider counts every modulus right at 4.5 GHz (the fmax run) and 28..31 at 3.57 GHz,
with first counts of N + 5.5 to N + 6.5 periods. At 5.497 GHz the first counts after the first
two restarts were 152.8 and 38.8 periods, and the schedule's p changes then missed their windows.

## Race compensation from b

The logic's rule (beside B_CYC in `rtl/nagare_ctrl.sv`) takes the least lateness
L = t_logic + b + t_early and the bank's slowest period (code 63, vctrl 0.3 V), and requires
B_CYC T_slow <= L_min at every corner. With t_logic = 0.5 ns (an estimate) and t_early 14, 25,
14 ps:

| corner | L_min (ns) | T_slow (ns) | L_min / T_slow | r = L - B_CYC T at 4.5 GHz, B_CYC = 4 (ns) |
|---|---|---|---|---|
| tt | 1.2415 | 0.2445 | 5.08 | 0.353 to 0.575 |
| ss | 1.894 | 0.2532 | 7.48 | 1.005 to 1.227 |
| ff | 1.186 | 0.2375 | 4.994 | 0.297 to 0.520 |

ff sets B_CYC = 4, since 5 periods of 0.2375 ns exceed its L_min by 1.5 ps. The largest residual
is r_max = 1.227 ns, at ss.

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
