# outbuf: output buffer

The buffer takes the oscillator's tank to rail-to-rail clkp and clkn at 4.5 GHz for the serialiser's
clock pins (50 fF each). A CML stage AC coupled to the tank is followed on each side by a chain of
CMOS inverters, three of which are AC coupled and self-biased. The cell is `cells/outbuf.spice`.

| port | direction | use |
|---|---|---|
| inp, inn | in | tank (outp, outn of the vco); clkp follows inp |
| clkp, clkn | out | rail-to-rail clock, 50 fF each |
| en | in | high to run; low turns the buffer off |
| ibias | in | ib_buf from the bias cell (50 uA), into the tail mirror's diode |
| vdd, vss | supply | the buffer's own supply |

## Topology

```
tank ─┬─ 150 fF ─ gp ─┐                 per side (p shown):
      │   5k to vb    ├─ CML pair 16u, tail 20 x ibias, 1.3k rppd loads ─ ca ─ 150 fF ─┐
      └─ (inn alike) ─┘                                                                │
   ┌───────────────────────────────────────────────────────────────────────────────────┘
   └─ [1] 4u/6u self-biased ─ [2] 2u/4u ─ 100 fF ─ [3] 6u/9u self-biased ─ 200 fF ─
      [4] 10u/15u self-biased ─ [5] 16u/24u driver ─ clkp  (cross-coupled 4u/6u with clkn)
```

- CML stage. The tank sits at vdd with 0.3 to 0.6 V peak a side, too high for an NMOS pair, so it
  is AC coupled (cap_cmim, 150 fF, bottom plate on the tank) onto gates biased at vb = 0.6 vdd
  (rppd divider, 2.4 kOhm Thevenin). The tank sees the coupling cap in series with the pair's
  gate, 31.6 fF a side at 4.5 GHz (tt, small signal, differential drive; 28.9 fF at ss). Tail 1 mA
  (20 x ib_buf), loads 1.3 kOhm, outputs about 0.3 to 1.0 V at ss. The 4u pass gate on the tail
  mirror lets tg recover in about 2 ns from the kick it gets when the pair starts switching.
- Stage 1 is self-biased and loaded at fan-out 0.6, so it turns the CML stage's 0.7 V swing into a
  near-rail wave at ss. Stage 2 is DC coupled, with a wide PMOS (4u against 2u) that holds b2 near
  50 % at ss.
- Stages 3 and 4 are AC coupled and self-biased. A self-biased stage sits at the mean of its own
  output, so a wave with a duty error crosses its trip point off the middle of its edges. This
  shrinks the error by about 1 - 4 t_edge/T a stage and takes out most of what mismatch adds in
  the stages before.
- Stage 5 drives the pins. Inverters at a quarter of its strength cross-couple clkp and clkn, which
  pulls each edge of one to the opposite edge of the other and removes the duty error common to
  both sides. At half strength the pair turned a skew between the sides into up to 4 % of duty
  difference at ss.
- Every self-bias loop is a 2.5 kOhm rppd in series with a transmission gate of 0.5u devices. The
  feedback's DC balance depends on the ratio of the two, so they must be resized together.
- Wp/Wn = 1.5 in the self-biased stages puts the trip point within 8 mV of vdd/2 at tt, ss and ff.
  Every inverter is at L = 0.13 um, because longer devices stop the chain at ss.
- Off (en = 0), the tail mirror's gate is grounded, the vb divider opens, each self-bias loop opens
  and each self-biased input goes to a rail (stage 4 p side up, n side down, each side carrying the
  other's pull device as an off dummy). clkp rests high and clkn low, so the cross-coupled pair
  agrees. The supply then draws 7.6 nA at tt and 46 nA at ss, while the ibias diode still sinks
  ib_buf.
- Every node carries an estimated wire load, and each coupling cap puts about 3 % of its value as
  bottom-plate parasitic on its driving side.

### The feedback gates at ss_cold

At ss, 1.14 V and -40 C an inverter carries only about 5 uA/um at its trip point (16 uA/um at ss,
125 C), so the chain has little gain there. With 1u gates in the self-bias loops, stages 2 to 4
settled at about 0.6 V peak to peak around their trip points and the cross-coupled pair latched
clkp low and clkn high, in 3 of 3 samples. We tried wider stages 3 and 4, the larger coupling caps
of the first cut, 5 and 10 kOhm rppd, a 3u stage-2 PMOS and a half-strength cross-coupled pair, and
none of them clocked. Halving the gates to 0.5u did, and neither half of the gate alone was enough.
The narrower gates lowered the ss duty by about 1 % and slowed the settling, so the drivers' PMOS
went from 23u back to 24u and the bench now settles longer (see below). The CML stage did not
change, and the tank's load moved from 31.7 to 31.6 fF a side at tt (28.9 fF at ss either way).

## Bench

`benches/buffer.py` is a command bench. Signoff runs it once for each mismatch sample.

    signoff sim signoff/pll.toml buffer --corner tt|ss|ff -j 2 --out DIR
    make crossings BENCH=buffer CORNER=ss_cold|ff_hot|ff_wcs|ss_bcs

The vco (osc_core and coil) at bank code 32 and vctrl 0.65 V drives the buffer, with the tail code
of the corner from `benches/tail.py` and the bias cell on. The divider's first cell (div_cml23,
dividing by 2) is the tank's other load, and 50 fF sits on each output. One transient starts from a
kick of the tank, with trap, 50 steps a cycle at 5 GHz and trtol = 20. Duty is the share above
vdd/2 over 16 cycles after a settling time. An output that does not swing below 10 % and above
90 % of vdd in every cycle fails the run, and so does one whose duty moves by more than 0.04 % from
the first 8 cycles to the last 8 (`duty_drift_pct`). The deck carries `.option rshunt=1e12`,
because at ss_cold the operating point of some cell variants failed gmin and source stepping.

The four AC-coupled bias points settle in cascade once the tank starts. We ran one sample a corner
of the same deck for 30 ns and compared the 16-cycle duty from each start time with the duty at the end of the run.
The settling time is set about 1.5 ns past the last start whose error was above 0.02 %. A
corner that is not listed (ff_hot, ff_wcs, ss_bcs) gets the longest. At ff the drift check reads up
to 0.026 % (samples 7 and 25) while the duty is already within 0.017 % of its settled value.

| corner (sample) | last start off by more than 0.02 % | settling | error at the settling time, at most |
|---|---|---|---|
| tt (13) | 4.5 ns | 7 ns | 0.006 % |
| ss (18) | 9.5 ns | 12 ns | 0.014 % |
| ff (7, 15, 25) | none from 3.5 ns | 3.5 ns | 0.017 % |
| ss_cold (1) | 13.5 ns | 16 ns | 0.013 % |

## Results (schematic with estimated wire loads)

Nominal runs (no mismatch) of `python3 benches/buffer.py --corner C`:

| corner | clkp % | clkn % | power mW | f GHz | tank peak V |
|---|---|---|---|---|---|
| tt | 50.57 | 50.56 | 5.50 | 4.519 | 0.47 |
| ss | 49.42 | 49.41 | 4.12 | 4.409 | 0.49 |
| ff | 50.59 | 50.66 | 6.76 | 4.618 | 0.47 |
| ss_cold | 50.28 | 50.22 | 3.98 | 4.416 | 0.52 |

The frequency reads about 0.2 % below a run at 100 steps a cycle, as trap does at 50. It only places
the edges here.

Seeds 1 to 30 at each corner, by `signoff sim signoff/pll.toml buffer --corner C -j 2`. Row 7 asks
47 to 53 % on every output.

| corner | clkp range % | clkn range % | mean % | rms % | worst % (seed, output) | power mW | drift % |
|---|---|---|---|---|---|---|---|
| tt | 49.90 to 51.44 | 49.57 to 51.75 | 50.68 | 0.43 | 51.75 (3, clkn) | 5.40 to 5.57 | -0.011 to -0.001 |
| ss | 48.54 to 50.63 | 47.81 to 51.07 | 49.53 | 0.61 | 47.81 (6, clkn) | 4.01 to 4.18 | -0.003 to 0.012 |
| ff | 49.97 to 51.38 | 49.97 to 51.63 | 50.73 | 0.37 | 51.63 (3, clkn) | 6.64 to 6.86 | -0.023 to 0.026 |

The crossings ask the same duty in three samples each. They were run as `make crossings` runs them
(`signoff sim signoff/crossings/pll_crossings.toml buffer -j 1 --corner C --samples 3`).

| crossing | tail code | clkp % (seeds 1, 2, 3) | clkn % (seeds 1, 2, 3) | power mW | f GHz | tank peak V |
|---|---|---|---|---|---|---|
| ss_cold | 7 | 50.36, 49.96, 49.01 | 50.79, 51.40, 52.24 | 3.93 to 3.97 | 4.417 to 4.422 | 0.51 to 0.52 |
| ff_hot | 5 | 50.66, 50.13, 49.91 | 50.24, 50.99, 51.58 | 5.38 to 5.42 | 4.657 to 4.662 | 0.42 to 0.44 |
| ff_wcs | 7 | 50.88, 50.42, 50.30 | 50.84, 51.47, 51.74 | 6.37 to 6.41 | 4.325 to 4.329 | 0.48 to 0.50 |
| ss_bcs | 3 | 49.37, 48.94, 47.99 | 49.26, 49.99, 51.09 | 4.10 to 4.15 | 4.738 to 4.743 | 0.42 to 0.44 |

![duty of 30 samples at tt, ss, ff and 3 at each crossing](outbuf_duty.png)

The figure is drawn by `python3 docs/outbuf_duty.py docs/outbuf_duty.png "RUN" DIR...` from the
signoff output folders of the runs above.

The least margins are 0.76 % at ss_cold (seed 3, clkn) and 0.81 % at ss (seed 6, clkn). Sample 3 has the largest difference between
clkp and clkn at every crossing (3.2 % at ss_cold and 3.1 % at ss_bcs). Power is the buffer's own
supply only, since its 50 uA of ib_buf comes from the bias cell. Against the cell with 1u gates it
rose by less than 0.05 mW at tt and by about 0.2 mW at ss, and fell by about 0.1 mW at ff.

The runs cost 3125 points a sample at tt, 4539 at ss, 2091 at ff and 5300 to 5600 at the crossings.
With two runs at once on a loaded machine (load 7 to 8 on 8 cores) a corner of 30 samples took 305 s
at tt, 348 s at ss and 178 s at ff, and a crossing of 3 samples 77 to 85 s with one run at a time.

The input capacitance and the off current come from an AC analysis and an operating point of the
cell alone (inputs at vdd, 50 uA into ibias, 50 fF on each output).

Not run: sf and fs corners (not among the locked corners), the extracted layout (not drawn), a
supply-noise or ground-bounce case, and bank codes other than 32.
