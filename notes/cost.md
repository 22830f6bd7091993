# Cost of the transistor decks (design review R9)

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

The step is held at its maximum almost everywhere (the local truncation error does not limit it),
so the count of points follows the maximum step. The device evaluation (PSP) is most of the cost
(86 % in a profile of the first cut); KLU gave no speed-up (first cut).

## Sizing deck A

The 1 ns start error must have settled below 50 ps before the 20 judged reference cycles start: a
linear model of the loop (R 8.6 kOhm, C1 28 pF, C2 about 1.5 pF, Icp 188 uA, Kvco 375 MHz/V,
N = 30) gives 50 ps about 430 ns after the first edges and 20 ps at 590 ns. Deck A therefore runs
95 reference cycles from the first edge pair (633 ns, the last 20 judged) after a 100 ns power-up:
about 0.74 us, or about 100 k points at 30 steps a cycle (about 26 minutes at 15.5 ms a point), against
167 k points (38 minutes) at 50. Deck A runs at 30 steps a cycle (the integration note in
`benches/deck_a.py` says what that costs in accuracy). Deck B (-1 % step, 2 us) would be about
270 k points, over an hour at this cost: not built at this landing.

## Runs
