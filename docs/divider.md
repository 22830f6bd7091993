# Divider: 16..31 modular divider (schematic)

Cells: `cells/div_cml23.spice` (first cell, CML, on the tank), `cells/div_tspc23.spice` (three
TSPC cells), `cells/divider.spice` (parent: the four instances and a kit tie-high on the last
cell's modin). Bench: `benches/divider.py`; measurement functions tested in `tests/test_divider.py`.
Every figure below is from the schematic with estimated wire loads, run by the bench named with
it; nothing here is from a layout.

## Topology

Modulus = 16 + p[3:0]; p0 programs the CML cell. Each cell divides its clock by 2, or by 3 once
a count when its token is present and its p bit is set. The token (modout of cell i, modin of
cell i-1) starts at the last cell, whose modin is tied high, and leaves each cell *after* that
cell's swallow, so every swallow of one count lies between two feedback edges and a change of p
right after fb applies whole to the next count.

div_cml23 (tank rising edges):

    Q1 <= NOR(Q1, Q2)          Q2 <= Q1 & modin & p

- Four CML latches, 250 uA each, 1.6 kOhm loads (0.4 V), no device more than three high. The
  logic is a forcing pair on each master's true output (1.5 I): Q2 forces Q1's master to 0; the
  Q2 master is forced to 0 unless modin and p are both high (two dump devices in series against a
  forcing device on vfr = 0.75 vdd), so modin reaches the CML through no gate.
- Clock: the tank through 300 fF into the clock pairs, biased at vcb (a clock-device replica at
  its crossing density over 0.3 V), since a 3-high stack cannot take its clock at vdd.
- CML to CMOS from the Q1 master (D1, half a tank period ahead of Q1): mirror-load pair with a
  300 Ohm tail (a mirror tail had no headroom at ss), then `n1 = NAND(yb, gb)` and one large
  inverter: `out`, the first TSPC cell's clock.
- Restart: rst is retimed by two flops on o0 (an ungated copy of D1); a latch open while o0 is
  low turns it into the gate `g`, which holds `out` low. While rst is high the TSPC cells force
  the state that follows a feedback edge (see below). Release opens the gate on an o0 edge.
- fb: A0 (a clocked inverter open while `out` is high) holds modin from `out`'s falling edge; O0
  (master-slave on `out`) takes it at the next rising edge: fb rises on the first rising edge of
  `out` after this cell's swallow and stays high one `out` period (two tank periods, duty 2/N).
  A0 and O0 are cleared while the gate is shut. modout of div_cml23 = the parent's `out` = fb.

div_tspc23 (four single-phase flops, logic in their first stages; keepers on the dynamic outputs):

    Q1b <= NAND(Q1b, Q2b)      Q2b <= NAND3(Q1, modin, p)      Ab <= AOI22(Q1, modin, A, Q1b)
    NOT P <= NAND3(Q1b, Q2b, A)   at the rising edge (P = the next Q1 & A)
    modout = P through a clocked inverter open while clk is low (from the falling edge)

rst forces, with clk held low in the first cell: Q1 = NOT clk, Q2 = 0, A = 0, modout = modin AND
NOT clk, which is the post-feedback state for moduli 24..31. For 16..23 the first count after a
release is 8 periods longer; the later counts are right.

Sizes, in short: CML input and cross pairs 4 um (a 2 um cross pair did not regenerate at 4.5 GHz;
3 um left Q1 at +-0.12 V at ss); clock pairs 6 um; tails 10/0.5 um from the 2/0.5 um ibias diode
(0.56 V at 50 uA, tt). TSPC devices 1 to 6 um, doubled after the first cell failed at 2.7 GHz at
ss; q1 and a drivers 4/2 um; out buffer 12/6 um for the next cell's clock (about 55 fF).

## Interface

| item | value |
|---|---|
| ports | `divider inp inn p0 p1 p2 p3 rst out ibias vdd vss`; ibias: ib_div, 50 uA in, own diode |
| tank load | 300 fF coupling caps into about 40 fF of clock pairs and wiring, each side |
| fb (`out`) | rising edge once a count, high 2 tank periods; drives a kit flop clock pin, a kit buffer, 20 fF |
| rst | async high; the divider stops within about 5 tank periods (one fb edge may still come if a count was ending); hold it high at least 10 tank periods (the logic holds 3 ref cycles) |
| release | first fb at N T + b (moduli 24..31); the logic's RST_CYC/B_CYC use b |
| p | may change from p_hold before to p_window after fb's rising edge (28..31; p3, p2 held) |
| p3, p2 | with p3 = 1 (24..31) p2 may change on the fly like p1 and p0: the count check steps through 24..31 after one restart, and counts right at tt and ff (the race's shortened cycle, 25, is such a change); change p3, or p2 within 16..23, with rst high (such a change takes a count to settle) |

`benches/divider.py` exposes `timing(s, f_in_hz=4.5e9, modulus=30)`: `b_s` (worst of four
release phases), `b_min_s`, `delay_s` (tank rising crossing before the master output moves, to
fb), `window_s` = (earliest, latest) change of p relative to fb, `power_w`; the same as `b`,
`delay`, `window` for the model's fit.

## Measured (schematic, `python3 benches/divider.py --corner C`)

| figure | tt | ss | ff |
|---|---|---|---|
| count_errors (16..31 at 0.9 x low, 1.1 x high) | 0 (3.681, 5.555 GHz) | 13 (0 at 3.555; 13 at 5.423 GHz) | 0 (3.789, 5.720 GHz) |
| fmax_ghz (lower bound, one grid probe) | 5.555 (6.5 failed) | 3.555 (4.5 failed) | 6.5 (passed) |
| b_ns (b_min_ns), 4.5 GHz, N = 30 | 1.511 (1.178) | 1.603 (1.381) | 0.896 (0.674) |
| p_window_ns / p_hold_ns | 3.733 / -0.161 | 3.802 / -0.316 | 4.176 / -0.316 |
| power_mw (divider, 4.5 GHz, N = 30) | 4.557 | 3.898 | 5.326 |
| tclk_out_ps | 414.9 | 508.3 | 356.2 |
| steps / wall_s / ms_per_step | 108493 / 685.5 / 6.32 | 108943 / 664.6 / 6.10 | 108447 / 767.8 / 7.08 |

Band edges used (oscillator bench, schematic): tt 4.09..5.05, ss 3.95..4.93, ff 4.21..5.20 GHz;
tank swing 0.4 V a side (0.3 V at ss) behind 150 Ohm. Cost: each count check is about 26 k
steps (530 tank cycles: three restarts and every modulus once), the timing run about 30 k; the
tt and ss runs above ran side by side on a shared machine.

Per cell (`python3 benches/divider.py --corner C --cells-power`, N = 30, tt): at 4.5 GHz
div_cml23 3.46 mW, TSPC cells 0.65, 0.30, 0.10 mW; at 5.555 GHz 3.64, 0.82, 0.38, 0.13 mW. The
first TSPC cell is over its 0.5 mW budget (notes/failures.md); ss at 4.5 GHz 2.95, 0.58, 0.27,
0.09 mW.

## Open

- ss: the count fails at 1.1 x the bank's top (5.42 GHz): the first TSPC cell and the modin loop
  are too slow at 1.14 V, 125 C. At 4.5 GHz the modulus groups 16..19 and 20..23 count right and
  the timing run (restarts and 28 <-> 31 changes at N = 30) works, but the group 24..31 after a
  restart that follows 16..23 gave a 63-period first count, and the bench's schedule of p changes
  then missed its window. Recorded in notes/failures.md.
- Not run: mismatch samples, supply ramps, the divider inside the loop deck, extraction.
