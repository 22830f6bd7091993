# outbuf: output buffer

`cells/outbuf.spice`, `.subckt outbuf inp inn clkp clkn en ibias vdd vss`. From the oscillator's
tank to rail-to-rail clkp/clkn at 4.5 GHz into 50 fF each (the serialiser's clock pins).
clkp follows inp. en = 0 turns it off: clkp rests high, clkn low; the supply draws 8 nA at tt
(48 nA at ss), while the ibias diode still sinks the 50 uA of ib_buf from the bias cell.

## Topology

```
tank ─┬─ 150 fF ─ gp ─┐                 per side (p shown):
      │   5k to vb    ├─ CML pair 16u, tail 20 x ibias, 1.3k rppd loads ─ ca ─ 216 fF ─┐
      └─ (inn alike) ─┘                                                                │
   ┌───────────────────────────────────────────────────────────────────────────────────┘
   └─ [1] 4u/6u self-biased ─ [2] 2u/3u ─ 150 fF ─ [3] 6u/9u self-biased ─ 290 fF ─
      [4] 10u/15u self-biased ─ [5] 16u/24u driver ─ clkp  (cross-coupled 8u/12u with clkn)
```

- CML stage. The tank sits at vdd with 0.3 to 0.6 V peak a side, too high for an NMOS pair, so
  it is AC coupled (cap_cmim, 150 fF, bottom plate on the tank) onto gates biased at
  vb = 0.6 vdd (rppd divider, 2.4 kOhm Thevenin). The tank sees the coupling cap in series with
  the pair's gate: 31 fF a side at 4.5 GHz (tt, small signal, differential drive; 29 fF at ss).
  Tail 1 mA (20 x ib_buf), loads 1.3 kOhm: outputs 0.3 to 1.0 V at ss. The 1.14 V supply caps
  this swing near 0.7 V: below vb + swing - Vt the pair leaves saturation.
- Stage 1, self-biased (5 kOhm rppd from output to input), is loaded at fan-out 0.5: at ss
  (1.14 V, 125 C) an inverter biased at vdd/2 turns a 0.6 V sine into a near-rail wave only with a
  small load; at fan-out 1 or 2 a chain of such stages holds about 0.6 V and never reaches the rails.
- Stage 2 (DC coupled) and then fan-out 2: from a near-rail wave the edges are sharp enough.
- Stages 3 and 4 are AC coupled and self-biased. A self-biased stage sits at the mean of its own
  output, so a wave with a duty error crosses its trip point off the middle of its edges, which
  shrinks the error by about 1 - 4 t_edge/T a stage; this is what takes out most of the duty error
  that mismatch adds in the stages before. (With one self-biased stage and four DC-coupled ones the
  spread was 1.2 % rms at tt and a sample fell to 46.6 %: notes/failures.md.)
- Stage 5 drives the pins; inverters at half its strength cross-couple clkp and clkn, which pulls
  each edge of one to the opposite edge of the other and removes the duty error common to both.
  Cross-coupling is kept out of every self-bias loop: a latch inside one made a relaxation
  oscillator at ss.
- Wp/Wn = 1.5 everywhere puts the trip point within 8 mV of vdd/2 at tt, ss and ff. Every inverter
  is at L = 0.13 um: 0.18 um PMOS (which would cut the kit's length mismatch threefold) stops the
  chain at ss.
- Off: the tail mirror's gate is grounded, the vb divider opens, each self-biased stage's feedback
  opens (transmission gate) and its input goes to a rail (stage 4 p side up, n side down, each side
  carrying the other's pull device as an off dummy), so the two sides rest complementary and the
  cross-coupled pair agrees.
- Estimated wire loads on every node, plus about 3 % of each coupling cap as bottom-plate
  parasitic on its driving side.

## Bench

`benches/buffer.py` (command bench; signoff runs it with SIGNOFF_SEED for each of 30 samples):

    python3 benches/buffer.py --corner tt|ss|ff [--seed N]

The vco (cells/vco.spice: osc_core + coil) at code 32, vctrl 0.65 V through 1 kOhm, biased by the
bias cell, drives the buffer; the divider's first cell (div_cml23, dividing by 2) is the tank's
other load; 50 fF on each output. One transient from an initial-condition kick of the tank,
trap, 50 steps a cycle at 5 GHz with trtol = 20, then 16 cycles after a settling time that
depends on the corner: 12 ns at tt, 20 ns at ss and 8 ns at ff. Duty is the share above vdd/2
over those 16 cycles. An output that does not swing below 10 % and above 90 % of vdd in every one
of them fails the run, and so does one whose duty moves by more than 0.04 % from the first 8
cycles to the last 8 (printed as `duty_drift_pct`).

The four AC-coupled bias points (gate bias, stages 1, 3, 4) settle in cascade once the tank
starts. At ss they leave a tail with a time constant near 2 ns, and the duty reads high until it
has gone. We measured the error of the 16-cycle duty against the settled duty of runs of 30 and
40 ns (100 steps a cycle, trtol 7; tt seeds 1 and 13, ss seeds 1, 4, 13, 15, 20 and 30, ff seeds
1 and 29):

| settling | tt error % | ss error % | ff error % |
|---|---|---|---|
| 8 ns | 0.085 at most | 1.5 to 1.9 | 0.010 at most |
| 12 ns | 0.010 at most | 0.39 to 0.49 | 0.002 at most |
| 16 ns | 0.001 at most | 0.044 to 0.074 | 0.001 at most |
| 18 ns | 0.001 at most | 0.015 to 0.030 | 0.001 at most |
| 20 ns | | 0.013 at most | |

At ss the drift between the two halves came to 0.84 to 1.05 times this error, so the 0.04 % limit
holds the error near 0.05 % at most. We settle ss for 20 ns: at 18 ns a healthy sample drifted
0.032 % (seed 4), too near the limit, and at 20 ns the drift was 0.009 % at most. Presetting the coupling caps by `.ic` at their settled levels
(CML outputs, stage 2 and 3 outputs) did not shorten the ss tail, because the start of switching
disturbs them again. With 50 steps a cycle
and trtol = 20 the duty stayed within 0.012 % of the duty at 100 steps and trtol 7 (same seeds,
settled and at 16 ns). 100 and 200 steps a cycle had agreed to 0.01 %.

Cost: 18 to 19 s a sample at tt, 21 to 24 s at ss and 14 s at ff (one thread, two runs at once
on this machine), about 28 min of one core for the 90 samples of signoff. The earlier settings
(100 steps a cycle, trtol 7, 16 ns at every corner) took 32 to 36 s a sample under the same load,
about 50 min. The 30 ss samples under `signoff sim -j 2` took 343 s. The divider's cell is about
half of a run's cost; with the estimated 20 fF in its place the duty moved 0.02 % (earlier
settings).

## Figures (schematic with estimated wire loads)

Nominal (no mismatch), `python3 benches/buffer.py --corner C`, with the settings above:

| corner | clkp % | clkn % | power mW | f GHz | tank peak V |
|---|---|---|---|---|---|
| tt | 50.25 | 50.20 | 6.06 | 4.528 | 0.49 |
| ss | 49.18 | 49.07 | 4.67 | 4.418 | 0.50 |
| ff | 50.50 | 50.52 | 7.26 | 4.625 | 0.50 |

The frequency reads about 0.2 % below the 100-step runs (4.536, 4.425 and 4.634 GHz), as trap
does at 50 steps a cycle. It only places the edges here.

Seeds 1 to 30 at each corner (row 7: 47 to 53 % on every output), tt and ff by
`python3 benches/buffer.py --corner C --seed N`, ss by
`signoff sim -j 2 signoff/pll.toml buffer --corner ss` (the same samples as a hand run). The ss row
was made with 18 ns of settling; the 20 ns now used reads up to 0.02 % lower:

| corner | clkp range % | clkn range % | mean % | rms % | worst % (seed, output) | power mW |
|---|---|---|---|---|---|---|
| tt | 49.20 to 51.28 | 48.82 to 50.95 | 50.18 | 0.51 | 51.28 (15, clkp) | 5.97 to 6.12 |
| ss | 47.51 to 50.56 | 47.27 to 50.27 | 49.07 | 0.71 | 47.27 (15, clkn) | 4.62 to 4.72 |
| ff | 49.67 to 51.32 | 49.32 to 51.19 | 50.48 | 0.45 | 51.32 (15, clkp) | 7.12 to 7.37 |

![duty of 30 samples at tt, ss, ff](outbuf_duty.png)

The ss corner has the least margin (0.27 % at seed 15): its mean sits 0.9 % low. The drift check
read -0.032 to +0.007 % at ss, -0.017 to -0.001 % at tt and -0.015 to +0.003 % at ff. Power is
the buffer's own supply only (its 50 uA of ib_buf comes from the bias cell); budget 9 mW.

Not run: sf/fs corners (not among the locked corners), the extracted layout (not drawn), a
supply-noise or a ground-bounce case, other bank codes than 32 (4.43 to 4.63 GHz here).
