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
trap, 100 steps a cycle at 5 GHz, 16 ns of settling and then 16 cycles. Duty is the share above
vdd/2 over those 16 cycles; an output that does not swing below 10 % and above 90 % of vdd in
every one of them fails the run. The four AC-coupled bias points (gate bias, stages 1, 3, 4)
settle in cascade: at ss the duty moves 1.3 % between 8 and 20 ns and stays within 0.05 % after
16 ns; 100 and 200 steps a cycle gave the same duty to 0.01 %.

Cost: 51 to 57 s a sample on average (70 s at most; one thread, two runs at once on this
machine), about 85 min of one core for the 90 samples of signoff. The divider's cell costs half
of it: with the estimated 20 fF in its place a run took about 30 s and the duty moved 0.02 %.

## Figures (schematic with estimated wire loads)

Nominal (no mismatch), `python3 benches/buffer.py --corner C`:

| corner | clkp % | clkn % | power mW | f GHz | tank peak V |
|---|---|---|---|---|---|
| tt | 50.25 | 50.19 | 6.06 | 4.536 | 0.49 |
| ss | 49.21 | 49.08 | 4.67 | 4.425 | 0.50 |
| ff | 50.49 | 50.52 | 7.27 | 4.634 | 0.50 |

Seeds 1 to 30 at each corner, `python3 benches/buffer.py --corner C --seed N` (row 7: 47 to 53 %
on every output):

| corner | clkp range % | clkn range % | mean % | rms % | worst % (seed, output) | power mW |
|---|---|---|---|---|---|---|
| tt | 49.24 to 51.03 | 49.01 to 51.09 | 50.22 | 0.46 | 51.09 (13, clkn) | 5.96 to 6.13 |
| ss | 47.85 to 50.75 | 47.70 to 49.94 | 49.07 | 0.68 | 47.70 (30, clkn) | 4.61 to 4.71 |
| ff | 49.86 to 51.26 | 49.60 to 51.13 | 50.50 | 0.38 | 51.26 (29, clkp) | 7.15 to 7.37 |

![duty of 30 samples at tt, ss, ff](outbuf_duty.png)

The ss corner has the least margin (0.7 % at seed 30): its mean sits 0.9 % low. Power is the
buffer's own supply only (its 50 uA of ib_buf comes from the bias cell); budget 9 mW.
The divider's cell (div_cml23) changed several times while these samples ran; it is only a load
on the tank, and replacing it by 20 fF moved the duty by 0.02 %.

Not run: sf/fs corners (not among the locked corners), the extracted layout (not drawn), a
supply-noise or a ground-bounce case, other bank codes than 32 (4.43 to 4.63 GHz here).
