# Design failures

Each entry: what failed, its cause, its fix. Newest at the end of each block's section.

## Model

The loop model (model/) and the logic's race compensation (nagare_ctrl's B_CYC and W(g)).

- The cold-start bench refused every run as extrapolating: the check that vctrl stays inside the
  oscillator's table (0.30 to 0.90 V) ran from t = 0, where the cold filter starts at 0 V and the
  preset takes ~0.1 us to charge it past 0.30 V. Fix: the check runs from the divider's first
  release (the start of the search) to the end of the run.
- With the real logic the bank code went unknown after the first race and the search never ended:
  d_cosim hands Icarus the inputs' first values at the start of simulation, so an rst_n that is low
  from t = 0 gives no negedge; the feedback-clock domain, whose clock is still stopped during reset,
  never saw its asynchronous reset and its Gray count stayed x. Fix: the model's rst_n falls at 1 ns
  (an edge for Icarus, a level for silicon) and rises at 20 ns.
- The race compensation was set without the measured latencies: B_CYC = 2 (0.44 ns at 4.5 GHz)
  against a race lateness L = t_logic + b + t_early of 1.19 to 2.13 ns over the corners (logic
  0.5 ns estimate, divider restart latency b 0.67 to 1.60 ns, pfd early offset 14 to 25 ps), and
  W(g) set for b = 0.6 ns. The tt cold start with the old pfd (early offset 363 ps) settled on code
  32 where 34 is nearest and ended in cal_fail; with the present pfd it locked (3.09 us), but its
  search read wrong at gains 16 and 8 and took 2.47 us, and the behavioural search at the
  measured L ended more than one code off for 21, 61 and 92 of 200 targets (L 1.19, 1.69,
  1.91 ns). Cause: a residual r = L - B_CYC T_vco of 0.7 to 1.7 ns, up to 2.5 times the 0.66 ns
  that W(g) absorbs. Fix: B_CYC from the rule B_CYC T_vco(slowest) <= L_min (5), W(g) from the
  largest residual, W >= 2 r_max / (g s T_ref) (8, 16, 32, 64, 128): 0 of 200 off by more than one
  code at 1.19 and 1.91 ns; the search is longer (mean 3.3 to 3.7 us, worst 5.5 us).
- The model's preset reached within 5 mV of vmid in 113 ns at tt against the cell's 91 ns (pump
  bench): one current, measured with vctrl and C1 tied, went into C1 alone, so vctrl followed C1
  only through the filter's R (two similar time constants in a row). Cause: the cell's T switch
  drives vctrl through a gate of its own. Fix: the sweep measures the currents into vctrl and C1
  each through its own ammeter, and the model drives each node from its own table: 93 ns.

## Logic (nagare_ctrl, rtl/)

- The search ended 1.2 to 1.8 codes low (higher frequency) in 6 of 13 behavioural cases: each race
  reads slow up to b/(W s T_ref) below the target (0.6 code at gain 1 with b up to 0.72 ns), and
  FLOCK kept the last code compared. Fix: the baseline is the slow code of the last two (the one
  above when the last reading was fast), and the race's last divide cycle is shortened by
  B_CYC = 2 oscillator periods, leaving a residual r >= 0 in place of b.
- A later rule (step up one code after a fast reading at gain 1) made the search 4.6 us in the
  worst case: readings near the target differ between gains (bias in 1/W), so gain 1 walked. Fix:
  the race compensation above brings the gains' thresholds together; worst 580 cycles (3.87 us),
  mean 370 over 200 targets, still above the architecture's 2.5 us worst (open; W from r would
  meet it once b is measured per corner).
- Found by analysis, shown with K16 = 6: a feedback faster than the reference by more than b a
  period (a steep bank far from the target) read slow at gain 16, since its first edge beats ref
  edge 1 and the tristate pfd then pairs fb edge k with ref edge k-1, so early reads low. Fix: a
  coarse check of the fb count at ref edge K16 = 16 >= T_ref/b_min.
- The two-pass phase step (measure the crossing, then replay its cycle count after a second
  restart) ended up to one oscillator period early or late: the oscillator keeps running, so its
  phase at the second restart differs (the residual frequency error slides its edges against the
  reference) and the replay does not repeat the first pass. Fix: one coarse pass, then a fine stage
  of single divide cycles of 31 or 29 with early read back after each.
- The fine stage first ended at the first early = 0 and let the feedback end 0.29 ns late (more
  than one period): the coarse crossing's 1 was stale, the MASH swing and the drift had brought the
  edge back late. Fix: the step ends only on a 0 after a 1, stepping earlier while it reads 0.
- Open: the logic bench's runner prints its totals (`failures`, `cases`, `unknown_outputs`) only
  when every bench passed, and exits 1 on any failed case, so signoff reads no figure and a planted
  logic fault counts as a crash, not a catch. Seen with search_gain_fixed (gain never halves): per
  bench failures 21, 21, 200, 200, 11, 11 (464 in all), no `failures =` line, exit 1; `signoff sim`
  gave the three logic rows "not measured". Fix (not applied here): print the totals whenever every
  bench ran to its end and exit non-zero only when a bench does not compile, does not finish or
  prints garbled output; on a scratch copy with that change, `signoff sim` read failures = 464 and
  judged logic_bench missed.

## bias and outbuf

- bias: the first cut settled 206 ns after en at tt (budget 200 ns). Cause: the PMOS gate line
  carried 18 mirror units of 8u/1u (about 1.3 pF) and the start-up device (1u/0.5u) pulled it down
  slowly. Fix: mirror units 4u/0.5u (a quarter of the gate area at the same W/L) and a 2u/0.13u
  start-up device: 79 ns at tt, 96 ns at ss.
- outbuf: a chain of AC-coupled self-biased inverters (2u to 8u, fan-out 1 to 2) did not grow a
  0.5 V CML swing to rail at ss: every stage held about 0.6 V peak to peak, and a latch after the
  chain then stuck at one state. Cause: at ss (1.14 V, 125 C) an inverter biased at vdd/2 with a
  0.6 V sine in gains about 1 at 4.5 GHz into a fan-out-1 load; the CML's swing is capped near
  0.7 V by headroom. Fix: CML tail 1 mA with vb = 0.6 vdd (0.7 V at ss), the first self-biased
  inverter loaded at fan-out 0.5 (near rail at ss), then fan-out 2 with sharp edges.
- outbuf: a weak cross-coupled pair on the output of a self-biased stage turned the stage into a
  relaxation oscillator at ss (duty swinging 14 % to 88 % over 4 ns). Cause: the latch's
  hysteresis inside the stage's RC self-bias loop. Fix: cross-coupling only outside any self-bias
  loop (at the drivers' outputs).
- outbuf: DC-coupling inverters after a self-biased stage whose output was not rail to rail drove
  the chain to a rail at ss (stage means 0.50, 0.76, 0.20 V). Cause: the self-biased stage sits at
  the mean of its own output, not at the next stage's trip point, and the offset grows down a DC
  chain. Fix: DC coupling only after the near-rail stage; stages 3 and 4 AC coupled and self-biased.
- outbuf: with one self-biased stage and four DC-coupled stages, tt seed 1 gave clkn 46.6 %
  (row 7: 47 to 53 %); spread about 1.2 % (1 sigma) over seeds 1 to 10. Cause: the PMOS length
  mismatch of the kit (2 nm sigma, any width) moves a 0.13 um PMOS's current by 3 %, about 0.4 %
  of duty for every stage after the last self-biased one; longer PMOS (0.18 um) cured the mismatch
  but stopped the chain at ss. Fix: stages 3 and 4 self-biased, which shrink an incoming duty error
  (by about 1 - 4 t_edge/T each): spread 0.55 % over seeds 1 to 10, 49.6 to 51.6 %.
- outbuf: a 20 kOhm self-bias and gate-bias resistance left a 5 ns settling tail (duty still moving
  0.5 % at 10 ns). Fix: 5 kOhm (time constants 0.9 and 1.2 ns), settled within 0.02 % by 8 ns.
- Cold start at tt from a cold filter (loop model with the real osc_core, lpf, bias and cp cells;
  pump currents, pfd and divider timing still provisional) ends in cal_fail: the search settles on
  code 30 where 32 is nearest 4.5 GHz, and the phase step cannot converge on a code 19 MHz fast.
  Cause: the preset charges the filter from 0 V through the preset path (9.8 kOhm, bias vmid plus
  the cp's gate) and the lpf's R into C1, a time constant of about 0.5 us; vctrl is 70 mV (24 MHz)
  low at the gain-2 races (1.0 us) and 14 mV low at the last ones (2 us). With the filter
  precharged to vmid (diagnostic run) the same logic finds 32 and locks at 2.65 us. Fix: not in the
  model; open (a faster precharge of vctrl and C1, or races at gain 2 and 1 held until vctrl has
  settled).
- outbuf bench: 16 ns of settling read the ss duty 0.044 to 0.08 % high (seeds 1, 4, 9, 13, 15,
  20 and 30 against runs of 30 and 40 ns), where the bench claimed 0.05 % at most; the first 8
  cycles against the last 8 moved 0.04 to 0.06 %. Cause: the stage 4 self-bias leaves a tail near
  2 ns at ss after the start-up disturbance, and the duty falls as it goes, so an early read is
  optimistic for the low limit. Fix: settling by corner (tt 12 ns, ss 20 ns, ff 8 ns) and a run
  whose two halves differ by more than 0.04 % fails. At 18 ns seed 4 still drifted 0.032 %, too
  near that bound. Presetting the coupling caps by `.ic` at their settled levels left the tail as
  it was, and a smaller, larger or reversed kick only moved the error between clkp and clkn.
- outbuf bench: 50 steps a cycle cut the points by a third, not by half. Cause: the
  truncation-error control, not the largest step, set the step at the CMOS edges (333 points a
  ns). Fix: trtol = 20 (283 points a ns), duty within 0.012 % of 100 steps and trtol 7.

## Phase detector, charge pump and loop filter (pfd, cp, lpf)

- cp: the idle pump's dummy node sat at 1.18 V and the DN current had nowhere to go. Cause: the
  DN dummy switch's gate net was named `gnd`, which ngspice takes for ground, so that switch never
  turned on. Fix: gate nets renamed (gp_out, gp_dum, gn_out, gn_dum); no net in a cell is named gnd.
- cp: Icp came out 13 % low (130 uA for 150 uA). Cause: the ib_cp diode ran at Vds = Vgs (0.31 V)
  while every source under its cascode sat at about 0.14 V, and L = 1 um sources lose current with
  Vds. Fix: a resistor-biased cascode input (ibias into the cascode gate line, 7.5 kOhm down to
  the source gate line, an input cascode above the diode): the diode sees the sources' Vds; 152 uA.
- cp: vctrl wandered by 15 mV with a 45 ns period at lock. Cause: the UP = DN servo, driving the
  PMOS sources' gate (about 8 pF), had 24 degrees of phase margin at 17 MHz and rang on every
  switch edge. Fix: the servo drives the NMOS sources' gate (a third of the capacitance) from a
  quarter-current amplifier with a 0.94 pF Miller capacitor: 63 degrees at 12 MHz (tt), 57 (ff),
  with the final 74 output units.
- cp: leakage into vctrl 1.7 to 2.1 nA at 125 C, limit 1 nA. Cause: the p+ drains of the UP output
  switch (18 um) and the preset gate's PMOS on vctrl, reverse biased to the n-well at vdd (about
  0.2 nA/um/V at 125 C). Fix: the UP switch pair's well tied to its own source node (psw, within
  0.1 to 0.3 V of vctrl), switch units 0.2 um, preset PMOS 0.5 um: 0.51 nA.
- lpf: the first cut (R 18.8 kOhm, C1 14.6 pF, C2 0.61 pF in all) cannot hold the loop's shape:
  the vco alone puts 1.1 pF (0.66 to 1.22 pF over 0.3 to 0.9 V; 0.99 pF at 150 MHz while it
  oscillates) and the pump 0.1 pF on vctrl, so C2 in all is about 1.5 pF and the phase margin
  fell below 60 degrees. Fix: C1 28 pF (what 0.02 mm2 allows), R 8.6 kOhm for the most margin with
  that C2, only 0.05 pF drawn; Icp rescaled from the measured Kvco (372 MHz/V) to 188 uA: 3.02 MHz,
  60.8 degrees at tt from the measured impedance of vctrl. The plan's pole at 5 fc would need 36 pF.
- pfd: the narrow lock window measured 0.115 ns (0.15 asked) and the wide 0.52 ns (0.6). Cause: the
  sampling flops' setup time eats about 80 ps of the delay chain. Fix: a 13 fF MIM trim on the
  narrow chain and a second delay cell in the wide one: 0.158 and 0.64 ns (narrower side, tt).
- cp: at zero phase error the pump left -4.6 fC a cycle on vctrl (the loop would settle with fb
  25 ps late at tt, 45 ps at ss, against the 50 ps residual allowed in lock). Cause: the kit
  NAND2/NOR2 drives turned the UP output switch off sooner, relative to its on edge, than the DN
  one (a PMOS switch with its source near 0.72 V only conducts below a 0.37 V gate), so UP
  delivered less charge a pulse; faster gates made it worse (-7 fC). Fix: drives of kit devices
  with chosen strengths (cp_drive): every pair made before broken, and the UP output switch's
  pull-up weak (0.3 um) so that UP turns off as late as DN: +0.5, 0.0 and +2.0 fC at tt, ss, ff
  (pfd + cp, vctrl held).
- The model's step run was refused for leaving the oscillator's table (vctrl fell to 0.26 V in its
  last 0.3 ns): the reference's PWL edges stopped one period before the run's end, so the PFD saw
  a feedback edge with no reference edge and pumped down. Fix: the reference's edges run past the
  end of the run (a test checks an edge after the end).

- pump bench, ff: the pfd-timing and lock decks stopped at their first operating point ("timestep
  too small", trouble at a tie cell's inner node, then at the bias cell's enb) once the pump's
  preset grew its stiff divider and T switch. Cause: the decks set `.options gminsteps=0` (and a
  later try, `gminsteps=10`); either takes ngspice off its default operating-point path, and at
  ff, -40 C that path alone converged (checked on the failing deck: with no gminsteps line, and with
  noopiter, gmin = 1e-11 or rshunt, the same deck converges and gives the same first vctrl point).
  Fix: the option is gone from the three decks.
- Open, cp_replica_swap (the replica servo's inputs swapped): the pump bench stops at tt with
  "switch: v(up) gives 411.5 uA, Icp is 93.9 uA", exit 1, and prints no figure, so ref_spur is never
  judged and the fault counts as a crash. Cause: the swapped servo latches the DN sources' gate vbns
  at 0 V (X at vdd): DN 0.03 uA against UP 188 uA over the whole vctrl window; idle UP then holds
  vdum and its switch node at 1.19 V, and switching onto vctrl at 0.65 V dumps that charge (775 uA
  about 0.6 ns after UP's edge, 411.5 uA at 1.5 ns). A lock run could not reach zero net charge
  either. The bench rightly gives no figure from a failed measure; not changed, and no limit
  changed.

## Oscillator (osc_core, coil, vco; benches/osc.py)

- Off-state bank bias from PMOS pull-ups on voff: the frequency crept 1 to 2 MHz every 5 cycles
  for tens of ns after start (voff moved from 0.72 to 0.70 V). Cause: the square-law pull-ups
  rectify the off switch nodes' 0.35 V swing, and the nodes' DC then settles through megohms.
  Fix: linear 20 kOhm pull-ups to a per-bit inverter output (v_k) powered from voff; v_k is a
  virtual ground for the differential swing and carries no static current.
- vctrl carried 0.2 V peak to peak at 2f with only the bench's 0.6 pF on it. Cause: the two
  varactors' even-order C-V draws a common-mode 2f current. Fix: 0.38 pF cap_cmim on vctrl inside
  the core (counted in the loop filter's C2). An isolation resistor in front of it (0.5 to 2 kOhm)
  was tried and dropped: the varactor node then settled in about 5 ns, and the bench would have
  had to read an internal node.
- ss (125 C, 1.14 V) tank 0.33 V differential peak on code 63 (budget >= 0.6 V). Cause: 3u bank
  switches (lossy when all on, worse hot) and a 24u pair whose gm at 125 C barely exceeded the
  tank's loss. Fix: 8u switches (unit Q near 55) and a 40u pair: 0.71 V at ss, least over the bank.
- Fine range below the 0.65 V lock point 73 MHz at tt with 25 x 2u/0.3u varactors (R8 asks 80).
  Fix then: 34 fingers (93 MHz at tt).
- ff: the varactor's gate stood 1.53 V from its channel (tank top 1.83 V over vctrl 0.3 V; budget
  1.5 V). Cause: a 5 mA tail gave 1.13 V differential at ff. Fix: tail 90 units (4.5 mA): 1.48 V.
- Fine range below 4.5 GHz 58 MHz at ff and 69 MHz at ss (coarse runs, 34 x 2u/0.3u). Cause: the
  varactor's C-V step sat near vctrl 0.82 V at ff (cold raises Vth, 1.26 V raises the tank), so
  0.3 to 0.45 V was nearly flat. Fix: 100 x 2u/0.13u, whose step the kit's model puts 0.1 V lower:
  97 MHz at ff, 104 at ss, 118 at tt (full sweeps).
- Bank DNL: a carry into a higher bit stepped up to 19 MHz against 13 to 15 MHz next to it (tt).
  Cause: about 2.3 fF on every switch node that does not scale with the bit (the rppd pull-ups'
  own capacitance, 1.8 fF, and the wire stub), so the low bits were 2 to 5 % small. Fix: rhigh
  pull-ups (0.4 fF) and bits 0 to 4 trimmed up (1.75 % to 0.1 % in side): the carry into the MSB
  steps 13.1 MHz between 12.8 and 12.5 (tt).
- Bench cost: holding vctrl at each point (a staircase, or a restart and kick for each of the 832
  points) needed 4 to 7 ns a point to settle (vctrl's RC, and the varactor's charge after a kick);
  at 50 steps a cycle and about 4.5 ms a step with all five cells that is over an hour a corner.
  Fix: one ramp of vctrl a code, each cycle's frequency read against that cycle's mean of vctrl
  (25 min a corner on a loaded machine; up and down ramps agree within 0.5 MHz, 1 MHz at 0.9 V).
- The first ss sweep stopped at code 42: vctrl ended at 0.8998 V, short of the 0.9 V point, and the
  bench refused to extrapolate. Cause: vctrl lagged the source by 1.8 ns at ss (1 kOhm, wcs
  passives) against the 1.3 ns allowed. Fix: 0.5 kOhm source resistance and 1.6 ns allowance.
- Open: vmax_bulk_v is 1.70 to 1.77 V (gate to bulk of the pair and varactor, drain to bulk of
  the pair) at every corner, against "no two device terminals over 1.5 V". Cause: the tank swings
  about vdd (centre tap on vdd), so its top is vdd plus half the differential amplitude; with
  0.6 V differential asked at ss it cannot stay under 1.5 V at tt and ff. Gate to channel, gate to
  drain and drain to source stay under 1.5 V (1.48 V at ff). Not fixed within the architecture's
  topology; see docs/osc.md.
- Open: warm-up drift. Calibrated at -40 C and warmed to 125 C at code 32 (tt process), the loop
  needs 29 MHz of the range above the lock point; with a full step (13.9 MHz) of search residual
  28.6 MHz remain above it, 1.4 MHz short of R8's 30 MHz (35.5 MHz with half a step). Cause: hot,
  the varactor's C-V step moves down and the top of the window compresses (Kvco at 0.65 V 477
  MHz/V at -40 C, 291 at 125 C). Proposed: 110 fingers a side (about +4 MHz above; Kvco +10 %).
- Cold start at tt with every block fitted (osc, pump, pfd, divider, lpf, preset, vctrl load) and
  the logic of rtl/ ends in cal_fail at 2.71 us: the search settles on code 32 where 34 is nearest
  4.5 GHz (32 MHz fast), and the phase step cannot converge. Cause: the race reads a fast code
  slow: the feedback's W-th edge comes late by the logic's clock-to-div_rst (0.5 ns, estimate),
  the divider's restart latency (0.73 to 0.96 ns) and the pfd's early flip (fb must lead by
  0.36 ns), against a compensation of B_CYC = 2 tank periods (0.44 ns); vctrl still 28 mV low at
  the first gain-1 race (1.3 us) adds to it. Check: the same fit with the logic compiled with
  B_CYC = 6 finds 34 and locks at 3.13 us. Fix: in the logic (B_CYC, or the race's W), not in the
  model; open.
- outbuf: with stages 3 and 4 at 4u/6u and 8u/12u (fan-out 2, 96 and 216 fF couplings), ss seed 13
  gave 53.4 % and seeds 20 and 30 did not swing below 10 % of vdd (rms 1.4 % over 28 samples).
  Cause: at ss an AC-coupled stage at fan-out 2 gets only about 0.8 V of its input and its edges
  slow down, so mismatch moves them further. Fix: stages 3 and 4 at 6u/9u and 10u/15u (fan-out
  3 from the rail-to-rail stage 2, then 1.7) with 150 and 290 fF couplings: ss rms 0.68 %, worst
  47.7 %, every sample rail to rail.
- buffer bench: 8 ns of settling read ss 1.4 % high (50.6 % against 49.2 % settled). Cause: the
  four AC-coupled bias points (gate bias, stages 1, 3, 4) settle in cascade, each with its own
  1 to 2 ns, and the oscillator's start steps the CML's output level by about 0.3 V. Fix: 16 ns of
  settling (checked on 24 ns runs: within 0.05 % from 16 ns) and 100 steps a cycle to pay for it
  (same duty as 200 to 0.01 %).
- osc bench: in a clean-clone CI run the bench reached signoff's 30-minute limit for a run at all
  three corners (at code 39 of 63), and again alone at tt with the cores free; 18.5 minutes at tt
  on a quiet machine. Cause: every code was ramped through the whole window (about 4322 steps a
  code at 4 ms a step), where the rows need only each code's two ends. Fix: held runs at 0.30 and
  0.90 V on every code, started with the core's tail at its running mean (taken from the code
  below) and checked for drift, ramps only of codes 0 and 63 (stress) and of the lock code: 11.6
  to 14.7 minutes a corner with every core busy, band edges within 3.1 MHz of the ramps' (notes/runs.md).

## Divider (div_cml23, div_tspc23, divider)

- A reset of the TSPC cells to one fixed state could not give a small, fixed restart latency b:
  the state that follows a feedback edge depends on p3 and p2 (cells 2 and 3 sit at different
  phases), the three cells are one subckt, and an exhaustive search of fixed reset states found
  none whose first feedback edge comes N + c periods after release with c small and the same for
  all N (c = 26 to 29 at best, b about 6 ns). Fix: rst forces each TSPC flop to a value that
  depends on its own clock and modin (Q1 = NOT clk, Q2 = 0, A = 0, O = modin AND NOT clk), which
  is exactly the post-feedback state for moduli 24..31, while div_cml23 holds the first cell's
  clock low; release is retimed on o0. For 16..23 the first count after a release is 8 periods
  longer (the later counts are right).
- The first divider version had a one-count pipeline from p to the feedback (the token left each
  cell before its swallow); with the token leaving after the swallow (A flop, O on falling edges)
  a change of p right after fb applies to the next count.
- A pseudo-differential OR input (parallel devices against vref = vdd - I R / 2) in the CML
  masters lost its margin above 5 GHz: Q1 swung 0.84 to 1.11 V around a 0.99 V reference. Fix:
  plain masters with a forcing pair (1.5 I) on the master's output, fully differential.
- CML latches with a 2 um cross pair did not regenerate at 4.5 GHz (gm below 1/R at 125 uA);
  3 um left Q1 at +-0.12 V at ss. Fix: 4 um cross pairs, 4 um input pairs, 300 fF coupling caps.
- The mirror-load CML-to-CMOS converter fed from Q1 took 175 ps (about one tank period) to o0,
  which put the modin loop (tank edge -> first TSPC cell -> modin -> the CML's Q2 master, two
  tank periods) over its limit at 5.56 GHz: p0 then applied one count late. Fixes: the converter
  takes the Q1 master's output (half a period earlier), its tail is a 300 Ohm rppd (a mirror
  tail had no headroom at ss: its node sat at 0.15 V), and out is driven by NAND(yb, gb) and one
  large inverter (the path through o0 and a NOR with series PMOS left out at 1.0 V at ss).
- A single-phase flop for O0 took its hold time from A0's change and put out a runt feedback
  edge; fix: two clocked inverters (master-slave) on out. A0 and O0 clocked by o0 lost the 0.6
  period by which out lags o0 at ss; fix: clocked by out, cleared while the gate is shut.
- The first TSPC cell failed at ss at 2.7 GHz (dividing by 4 instead of 3, no modout): series
  stacks of 1 um devices, a NOR3 stage 1 behind inverters, and dynamic outputs that drifted by up
  to 0.3 V in one low phase from coupling. Fix: devices doubled, the O path as NAND3 of the flop
  outputs into a clocked inverter that drives modout, keepers on z1, z2, z3 and modout, q1 and a
  drivers 4u/2u, the out buffer 12u/6u for the next cell's clock. Cost: the first TSPC cell
  draws 0.65 mW at tt, 4.5 GHz (budget 0.5 mW); the three together 1.06 mW (budget 1.5 mW).
- A clocked forcing pair whose tail stopped every half period kicked the shared ibias line and
  collapsed out at ss; forcing Q2's slave also clipped Q2. Fix: the token gate stays on the Q2
  master (unclocked dump path of two 10 um devices against one forcing device on vfr = 0.75 vdd,
  kept apart from the clock bias vcb).
- Open, ss (1.14 V, 125 C): `python3 benches/divider.py --corner ss` gives count_errors = 13, all
  at 1.1 x the bank's top (5.42 GHz; 0.9 x the bottom, 3.55 GHz, counts right), and fmax 3.555
  (the 4.5 GHz probe failed). At 5.42 GHz the first TSPC cell (2.7 GHz clock) and the modin loop
  (tank edge -> out -> first TSPC cell -> modin -> the CML's Q2 master, two tank periods) are too
  slow: p0 lands a count late. At 4.5 GHz the groups 16..19 and 20..23 count right and the timing
  run (four restarts, 28 <-> 31 changes) works, but after a restart that follows the 20..23 group
  the first count in 24..31 took 63 periods, so the bench's p changes missed their window; a
  restart straight after 20..21 (scratch run) did not show it. Cause not yet isolated (suspects:
  the forced state of cells 2 and 3 settling through their slow clocks at ss, or the CML's Q2 at
  release). Not fixed; no limit changed.
- A restart while the chain was running gave a 64-period first count at tt, 5.56 GHz (the first
  restart, with rst high from t = 0, was right): the 0.5 um forcing devices of the TSPC cells lost
  time against the keepers and the cells' loads (z1 took three tank periods to be forced). Fix:
  forcing devices 1.5 um; tt then counts right at both frequencies.
- The entries below up to the bench fix were found and fixed on copies of the cells; the fixes are
  in notes/divider-ss.patch and NOT yet in cells/ (they move the restart latency at tt from 1.18..1.51
  to 0.73..0.95 ns, which changes the race compensation the logic derives from it). Measured on the
  copies (`python3 benches/divider.py --corner C --cells DIR`): count_errors 0 tt, 4 ss (all at
  5.42 GHz), 0 ff; b 0.73..0.95 tt, 1.37..1.59 ss, 0.67..0.89 ff ns; divider 4.86 mW at tt.
- The 63-period first count at ss, 4.5 GHz (the open entry above): the forced
  state of the TSPC cells is a function of each cell's clock level (Q1 = NOT clk), so it ripples
  from cell to cell once the first cell's clock stops, 1.6 to 2 tank periods a cell at ss. The
  gate shut only after rst had passed the two o0 flops and the latch (6 periods), so after the
  bench's 10 periods of rst cell 3's clock fell 0.5 period before the release and its Q1 was
  never forced. Which cells must flip depends on the chain's phase when rst comes, hence only
  after some groups; shortest run that shows it: groups 16..19, 20..23, 24..31 at 4.5 GHz, ss
  (20..23 then 24..26 alone did not). rst held 20 periods: the same run counts right. Fix: rst
  pulls gb low directly (the gate shuts at once; release still retimed on o0); the forced state
  then settles about 6 periods after rst at ss, 4.5 GHz.
- Shutting the gate at once exposed a hole (ss, 5.42 GHz: an early fb 16.5 periods after
  release; tt, 3.68 GHz: 20..23 wrong): the NOT P flop was not forced while its clock was high,
  and the chain's last clock edges now came while A was still being forced, so cell 2 kept a
  stale P = 1 and let it out as a token at its first falling edge after release. Fix: that
  flop's first stage pulled high during rst (one 1.5 um PMOS a cell): P = 0 with clk high, so
  every forced value depends on the clock level alone.
- ss, 5.42 GHz, count errors (17 counted 20): the modin loop. From D1's falling crossing to the
  Q2 master's capture edge there are about 2.15 tank periods; D1 -> out falling took 1.08, out
  -> modin 0.46, modin -> Q2 master 0.6: modin set the master only partly. Tried: vfr at 0.6 vdd
  (the force tail's node fell to 0.07 V and the forced master nearly flipped: no); the dump
  stack with modin at the bottom (no change); a faster falling edge alone (NAND PMOS and out NMOS
  10 um) left out high 0.64 period and the first TSPC cell stopped; the larger NAND on the first
  converter stopped out altogether (yb could not swing across it). Fix: converter 1.25 x (pair
  5 um, mirror 10 um, tail 240 Ohm), NAND 10/14 um, out inverter 18/10 um: D1 -> out falling 0.97
  period, out high 0.77 period; modin now reaches the master before its window opens and the
  master crosses 0.14 period before the capture edge. Cost: div_cml23 3.77 mW at tt, 4.5 GHz
  (3.46 before; budget 4 mW), divider 4.86 mW (4.56). A 1.5 x converter gave out high 0.86
  period at 3.93 mW.
- The bench stopped with "the output edges must lie inside the input edges" when a failing fmax
  probe (tt, 6.5 GHz) left its last fb edge after the last tank edge. Fix (bench): such an edge
  is left out, its count is missing, and the modulus counts as wrong.
- Open, ss, 5.42 GHz: the restart. o0 (u1 1/0.5 um and o0 2/1 um on yb, which is a 0.2..0.8 V
  triangle at that corner) swings only to 0.3..0.6 V in every version, and lags D1 by about a
  period, so the rst flops barely switch and the gate opens during a high phase of D1: the first
  out pulses are 0.5 to 0.7 period wide and the first TSPC cell misses some. The first count
  after the power-up restart at 16 was 24 periods long, the bench's p changes for 16..19 missed
  (count_errors 4), and a timing run at 5.42 GHz gave one b of 3.8 ns. u1 at 2/2 um gives o0 full
  swing but loads yb (out high 0.70 period, the first TSPC cell miscounts); with the 1.5 x
  converter as well o0 swings fully, but the first count is still 16 periods long. At the bank's
  top (4.93 GHz, ss) the restart is right (b 1.29 to 1.49 ns). A small converter of its own for
  u1 and o0 (1 um pair, 1.2 kOhm tail) gave o0 full swing, but o0 then lagged D1 by 1.06 periods:
  the latch, open while o0 is low, opened during D1's high phase and the first out pulse was
  0.4 period wide. A latch clocked from yb itself is no better while yb tops out at 0.8 V (its
  PMOS never turns off). Needs a converter whose yb swings fully. Not fixed; no limit changed.

## Bench runner (benches/spice.py)

- Under `signoff run`, the pump and model benches at ss stopped with "cpdc: 11 of 12 points were
  printed" (12 of 13), where the same benches by hand had passed. Cause: ngspice's stdout and stderr
  went into one pipe; an unbuffered "Note: Starting dynamic gmin stepping" on stderr landed inside a
  line that the deck echoes on stdout (`cpdc 9 -0.00022050Note: ...`), and the parser lost that
  point. Fix: the two streams are read apart and kept in the log one after the other.

## Closed loop on transistors (deck A, benches/deck_a.py)

- The first whole run did not end inside its 40-minute time-out: the truncation-error control,
  not the largest step, set the step once the tank had settled (270 points a ns). Fix: trtol 20
  and the vectors streamed to the raw file (notes/cost.md).
- With `uic`, the `.ic` on C1's top plate did not hold: the kit's cap_cmim is a 55 mOhm resistor
  into its capacitor, and the capacitor behind it started empty, so vctrl fell into C1 (0.65 to
  0.04 V in 100 ns). Fix: the `.ic` is set on each capacitor's inner node too; the deck refuses a
  run whose vctrl is not at its start value at the release.
- At tt the loop missed lock_typ at 90 ps after 95 reference cycles (run 2 in notes/cost.md): its
  answer to the 1 ns start is an undershoot to about -0.4 ns and a slow tail, and vctrl had been
  charged 27 mV above the calibration by the power-up transient with the preset off. Fixes: the
  hand-over as the logic makes it (preset held until the release), and 115 reference cycles (95 of
  settling) in place of 95; the tail itself is the loop filter's (zero at fc/4.9).
- ss and ff: by `signoff sim signoff/pll.toml loop --corner ss,ff` (50 steps a cycle, 95
  cycles, preset hand-over) the phase error after the 1 ns start swung to -0.48 ns at ss and
  -0.61 ns at ff (about -0.41 ns at tt) and came back more slowly, and at ss a ripple of about 20
  reference cycles (about 7.5 MHz) rode on its return: residual_ps 53.6 at ss and 109.4 at ff over
  cycles 75 to 95 (notes/cost.md, run 4). Fix for the bench: 125 reference
  cycles (105 of settling). Open: the ripple's cause is not isolated (suspects: the pump's replica
  servo, unity gain near 12 MHz at tt, and its followers answering the large vctrl steps of the
  first cycles).

## Loop bench, runs S and T (benches/settle.py, benches/step.py)

- Run T: the pfd's flops came out of the operating point in either state, and with DN high the
  pump pulled vctrl down before the first edge pair had reset them. Fix: cp_en rises 1.5 ns after
  the first reference edge (a kit inverter from a bench source), as the logic hands over.
- Run T: the operating point failed for some lock points and passed for others a fraction of a mV
  away ("source stepping failed" at tt for vctrl 0.63819 V but not 0.63858 V, and at ss for code
  26 at 0.6477 V), and ngspice then went on from a transient operating point with vctrl at 0.23 V.
  The tank held apart by `.ic` made it worse, but the bare circuit with no `.ic` failed too at ss.
  Cause: the first direct Newton solve fails and leaves gmin stepping a start it cannot recover
  from; with `noopiter` (gmin stepping from the beginning) all ten decks tried converged, six of
  which had failed without it. Fix: `noopiter`; the runner now refuses a log with "source stepping failed",
  and run T refuses a start whose vctrl or C1 is more than 1 mV from the lock point. Tried and
  dropped: itl1 = 1000, rshunt and gmin (each failed some of them), KLU (it converged the two
  cases tried, but changes the solver of the whole run), an operating point
  with the oscillator disabled (converged everywhere, but the core's tail then took about
  20 ns to turn the core on, and a kick at 1 or 3 ns died away), a `uic` power-up.
- Run T: with the tank started by `.ic` the core's tail node settles over tens of ns (0.50 to
  0.56 V from 2 to 25 ns at tt) and the frequency drifts with it (4517 to 4512 MHz with the pump
  off). Fix: the tail starts at its running mean, from the oscillator bench's held run at the lock
  point, and a 30 ps current pulse across the tank starts it.
- Run T: the first feedback edge came 145 ps before the reference's at tt (the fit's restart
  latency against the tank's phase at the release), so T did not start with fb on ref, and the
  loop was pulling vctrl down when the step came (f 6.5 MHz low over the ten cycles before it,
  correction 58.8 %). Fix: a first run to just before cp_en finds the divider's first edge, and
  the reference's first edge is placed on it.
- Loop bench at ff: run T makes up 54.3 % of the -1 % step by the tenth period (row: 55 %), and the
  model started from T's state differs from it by 25.95 % of the step (row: 20 %); tt 71.8 % and
  19.59 %, ss 91.3 % and 19.54 % (notes/runs.md, run 4). From the fourth period on, T's output
  frequency stays above the model's at every corner (by up to 8.8 MHz at tt and ss, 11.7 MHz at
  ff), and the model undershoots the new target by 6 to 8 MHz where T undershoots by 0 to 4.
  Attempts: (1) fb placed on ref and the tail preset (run 3 to run 4: ff correction 50.0 to
  54.3 %, agreement 25.3 to 26.0 %); (2) the model's vco port capacitance scaled by 0.72 and 0.5
  (its value while oscillating is smaller than the `.ac` value at the operating point): 26.2 and
  26.4 %, so not the cause. Diagnostic: the same model with the pump's currents scaled by 0.8
  gives 15.5 % at ff and 12.4 % at tt, and by 0.65 gives 7.9 % at ff. Suspected cause: the loop
  sees less charge per unit of phase error than the pump bench's DC currents (pulses of about
  140 ps against switching times of about 150 ps at ff), so both the model and the loop's margin
  calculation overstate the pump's gain. Fix, not made at this landing: fit the pump's gain as
  charge per cycle against a static phase offset of both signs at the corner, and size Icp from
  that gain; the ff rows stay on the pending list.

## Oscillator bank settling (osc_core; benches/osc.py)

- The MSB switched off in a running tank (tt, lock code 34, vctrl 0.65 V, by hand with the bench's
  new bit-toggle run) sent both switch nodes to -0.30 V, and they were still -0.28 V 20 ns later,
  with the frequency creeping 1 MHz/ns. Switched back on, the nodes were still 8 mV above vss after
  18 ns. Cause: the switch's channel charge kicks the nodes below vss, where the junctions and the
  switch itself rectify the 0.35 V swing, and the only pull-up was 20 kOhm into about 1 pF to an
  inverter on voff, a 0.6 V rail from a 60 kOhm divider with 0.15 pF on it. Fix: each node sits on
  a divider of two equal rhigh resistors (to vss, and to a per-bit inverter on vdd), sized with the
  bit to 2 kOhm Thevenin at the MSB; bits 0 and 1 stay at 20 kOhm. By hand, bits 3 to 5: 7.8 to
  8.6 ns at tt, 7.9 to 10.9 ns at ss, 6.4 to 7.4 ns at ff, against 15 ns. Cost: vdd/(2R) a node
  while off (0.34 mW more at the tt lock code).
- Logic bench, end codes (R13): with a pin at gain 1 taken as FLOCK on the end code, a target
  1.5 codes past code 63 at the longest restart latency (b_min 1.91 ns) ended in cal_fail from
  the phase step instead of locking in the fine range. The oscillator was 0.37 % fast, so the
  coarse step overshot by two periods and each fine step of one period gained only 0.05 ns
  against seven cycles of drift, and RT_MAX = 8 ran out. Fix: RT_MAX = 31 (rt five bits). The
  fine stage still cannot converge above about 0.47 % (two codes).
- Logic, fb_clk timing: the spread profile first fed the MASH from u through a mux on the go
  synchroniser, and the profile's saturation compares followed its 22-bit adder. A quick slow
  corner check (Yosys and abc on the slow Liberty, OpenSTA, ideal clocks, no wire loads, no
  resizing) gave -0.78 ns at 5.0 ns against +0.19 ns before the profile. Fix: the MASH fraction
  is a flop, and the saturation flags are set a cycle ahead from the current offset. The same
  check now gives -0.08 ns on the offset's adder. The flow has not been run.
- The fixes of notes/divider-ss.patch are now in cells/ and the patch file is gone. With the
  oscillator bench's present band the bench checks 1.1 x 4.9971 = 5.497 GHz at ss (5.42 before).
  There `signoff sim signoff/pll.toml divider --corner ss` gives count_errors 15 and
  first_count_errors 2: after the first restart the first fb edge came 152.8 periods after the
  release, after the second 38.8 (28 + 6 expected), and the schedule's p changes then missed
  their windows, so nearly every modulus read wrong. 4.5 GHz (every modulus) and 3.57 GHz (28..31)
  count right, with first counts of N + 5.5 to N + 6.5 periods. Cause: the restart's retiming
  clock o0, as in the open entry above, now 1.4 % faster. Not fixed; no limit changed.
- The race compensation by the rule beside B_CYC, from the patched cells' b (4.5 GHz, N = 30,
  four release phases: tt 0.728 to 0.950, ss 1.369 to 1.591, ff 0.673 to 0.895 ns): ff's
  L_min = 1.1869 ns is 0.6 ps short of 5 slowest periods (1.1875 ns), so the rule gives B_CYC = 4,
  not the 5 in the logic, with a residual r_max of 1.227 ns at ss.
- Oscillator close-in noise (jitter estimate, model/noise.py, tt by hand): the free-running vco
  comes to -106.2 dBc/Hz at 1 MHz (estimated) against the osc_core budget of -110 dBc/Hz. Cause:
  the tail branch's flicker, mostly the bias cell's core PMOS (xmp1, xmp2, 4u/0.5u), mirrored 5 x
  into ib_osc and 90 x into the tail, is not filtered at 1 MHz by the pass gate and 0.6 pF on the
  tail's gate, and a slow tail current moves f by 3.57 MHz/mA. Not mended (bias and osc_core
  cells): a tail-gate filter corner well below 1 MHz or longer bias devices would take it down.
  Row 5 is not at risk, the loop suppresses it below 3 MHz (0.11 ps of the 0.563 ps total).

## Pump gain in pulses (cp; model/fit.py), third attempt on the ff rows

- Run T at ff answered the -1 % step more slowly than the model at every corner (correction 54.3 %
  at ff against 55 %, model agreement 25.95 % against 20 %). Measured: the pfd, pump and filter
  with fb held at a static offset (pump bench lock runs, code 43, ff) gave 123 uA of net charge per
  cycle and second of offset over 0 to -400 ps, 0.69 of the pump's DC current (178 uA); at tt 0.87
  to 1.03 over +-120 ps. Cause: while one switch pair alone steers to vctrl, the other pair's
  whole current flows through the dummy node vdum, which had 0.3 pF and a 10 uA follower: it sagged
  by about 75 mV in a 120 ps pulse, and the source node's charge given back at the next edge took
  the difference. Fix: vdum gets 1.9 pF (cap_cmim 36 x 36 um) and a 40 uA follower (nt = 16):
  0.87 of the DC current over 0 to -400 ps at ff (2 pF alone 0.83, 4 pF alone 0.80); the pump's
  power rises from 0.41 to 0.53 mW at tt (budget 0.8 mW). The model's pump currents are now scaled
  by the gain measured the same way at the corner (model/fit.py, measure_pump: net charge at fb
  +-300 ps, cp_pulse_gain, 0.863 at ff).

## Crossings (signoff/crossings/pll_crossings.toml)

- Pump and buffer benches at ss_cold (ss, 1.14 V, -40 C, wcs): the operating point failed before
  any transient, every node nan after gmin and source stepping. Cause: Newton's homotopy at ss and
  -40 C on the pfd's window chain (sg13g2_dlygate4sd2_1 in the SR latch's loop) and on the buffer;
  the circuits have one DC state, and the same decks converge at -30 C or with ff devices. Fix, not
  made (the benches are not ours): `noopiter` in the pump's and buffer's decks, as run T has.
- outbuf at ss_cold: no clock at the pins in three of three samples, clkp held near 0 V and clkn
  near vdd. Cause: at ss, 1.14 V and -40 C the inverters are slower than at ss hot (threshold up,
  little overdrive), so the chain no longer grows the 0.5 V CML swing (stage 2 0.44 V, stage 4
  0.27 V peak to peak at 4.45 GHz) and the pins' cross-coupled pair latches. The tail at its tt
  current did not restore it, nor did removing the cross-coupled pair (0.41 to 1.09 V at clkp).
  Fix, not made: more gain in the chain at ss_cold (a second CML stage with its own rppd loads, or
  fan-out below 1 in stages 2 and 3), then the pins' latch checked again at ss_cold.
- outbuf at ss_bcs (ss, 1.14 V, 125 C, bcs): sample 2 gave 46.95 % (row 7: 47 to 53 %) in three
  samples. Cause: not isolated; the bcs rppd raises the bias current 1.3 times over ss and the
  duty spread at ss was already 47.26 % at worst over 30 samples. Fix: not made, listed.
- osc_core at ss_cold, seen on the buffer bench: the tank swings 0.50 V differential peak at code 32
  (budget 0.6 V at ss). Cause: ib_osc falls to 31.3 uA (0.63 of tt) with wcs rppd at -40 C, the
  beta multiplier's current following the resistor. Fix, not made: a tail reference that does not
  fall with the rppd's corner, or a tail sized for the ss_cold current.
- cp at ff_hot (ff, 1.14 V, 125 C, bcs): leakage into vctrl and C1 1.92 nA at vctrl 0.9 V with the
  cp of 21:00 (budget 1 nA at 125 C), 0.995 nA with the cp of 21:40 (vdum follower nt = 16), of
  which 0.78 nA into C1's plate. Cause: at 1.14 V the top of the vctrl window is 0.24 V under vdd,
  where the ff preset gates leak most. Fix: not made; 0.5 % margin left, kept as a crossing case.
- Pump bench at ss_cold with noopiter and the cp of 21:40: the lock search stopped after four runs
  (secant between 10.6 and 12.0 ps, where the charge is flat). Cause: a step of 0.07 fC in net
  charge per cycle between 10 and 12 ps of fb delay; the zero lies at 9.36 ps (0.03 fC, -75.4 dBc
  by hand). Fix, not made: the bench's search falls back to bisection once it holds a sign change.
- Correction to the entry above: the bench as it stands gave ff b 0.672 to 0.783 ns, so ff's
  L_min is 1.186 ns, 1.5 ps short of 5 slowest periods (B_CYC = 4 by the rule). At ss the bench's
  four restarts gave b 1.369 and 1.481 ns, where a restart after p changes in the earlier timing
  run gave 1.591: b depends on the chain's history as well as the release phase, over one tank
  period, so the derivation takes b over every run.
- Oscillator bench at ss_cold: the held run of code 0 at 0.90 V stopped on its operating point,
  with noopiter as well. Cause: the same homotopy failure at ss and -40 C. Fix, not made (the bench
  is not ours): `rshunt=1e12` for that corner, with which every run converged (1 pA a volt).
- osc_core at ss_cold on its own bench: least tank swing 0.350 V differential peak over the band
  (largest 0.639 V), under the 0.6 V asked at ss; the bank rows, the fine range and bank settling
  hold. Cause: ib_osc 31.3 uA (0.63 of tt), as above. Fix, not made: as for the buffer's tank.
- Oscillator bench at ff_hot: code 36 at 0.90 V never settled within its four held runs (0.391 MHz
  drift against 0.2 MHz), so the bench gave no figure. Cause: not isolated; ib_osc is 82 uA (1.64
  of tt) and the tank swings 1.22 to 1.42 V differential peak, so the amplitude still settles when
  the cycles are read. Fix, not made: the same bias-current spread as at ss_cold sets this case, and
  the core's oxide stress at ff_hot (not measured) must be read once the bench completes there.

## Model bench, long runs by lock (model/deck.py, model/pll.py, model/longrun.py)

- The first cold start that halts once lock holds gave no figure: run_cost found no "Transient
  timepoints" line. Cause: after `resume`, ngspice prints its progress ("Reference value") with no
  line end, so the rusage lines were glued to the end of that line. Fix: halt_lines ends with a
  bare `echo`, and a test runs a halted deck in ngspice and reads its rusage line.
- A halted run on the 1 ns record grid would have been read as a run to its stop time: `linearize`
  fills the grid up to the analysis's stop time, with zeros past the halt (seen on a small deck).
  Fix: a halted run is recorded at every time point, and loop_deck refuses a grid with a halt.

## Output buffer bench cost (benches/buffer.py)

- The settling could not be shortened from the bench, so the run stays at about 96 % of its old
  cost, not the 40 % aimed at. Cause: stage 4's self-bias settles with about 1.9 ns at ss, and the
  start (the output latch and stage 4 held at one level for a nanosecond or more) leaves it far
  off whatever the kick. Fix, not made: in outbuf, not in the bench (a faster stage 4 self-bias
  at ss, whose transmission gates are weak at 125 C, would shorten SETTLE directly).
- A switch across stage 4's self-bias while the run starts made the settling longer. Cause: the
  switch's ripple moves the stage's bias point, so opening it is a second start. Dropped.
- A restart with every node preset from a settled run of the same sample rang the tank from 0.3
  to 1.8 V in its first cycle and did not settle sooner. Cause: not isolated (the coil's currents
  and the devices' internal nodes are not set by `.ic`). Dropped.
- The `.ic` kick holds the tank's common mode at vdd rather than at its operating point, which
  gives a 75 mV common-mode step at t = 0. It does not set the settling: a differential current
  pulse from the true operating point settled only 1 ns sooner. Not changed.

## Loop bench, run T cost (benches/step.py)

- Run T at 20 steps a cycle (trtol 20) stopped at 2.92 ns with "timestep too small" on xdut.vmid,
  shortly after the kick. With trtol 100 it ran through, but the tank ran 4523 MHz over 20 to 40 ns
  where 30 steps a cycle gives 4503 MHz, which is the wrong sign and size for trap's warp. Cause not
  isolated. Fix: 30 steps a cycle kept.
- Run T at 24 steps a cycle and trtol 300 put the divider's first edge after its release two output
  cycles (0.46 ns) later than every other setting did. Not used.
- Run T at 24 steps a cycle and trtol 100 (by hand on the CI fit, tt) gave correction_pct 68.55
  against CI's 81.72. The ten periods after the step agree with CI within 0.6 MHz, but f_before fell
  from 4501.47 to 4496.10 MHz. f_before is averaged over the ten periods from the start, and the
  start's own transient (4505.5 MHz in the first period, 4500 by the sixth in CI) moves with the
  tank's warp. Every 0.45 MHz of f_before is one point of correction, so any change of integration
  moves the figure. Fix: 30 steps a cycle kept and only trtol raised (100), which moved f_before by
  1.3 MHz. Open for the bench's owner: a start whose transient has died out before the ten periods
  would make correction_pct depend on the step alone.

## Divider bench and timing fit (benches/divider.py), shorter runs

- Timing run at 15 steps a tank period: the first release at tt gave b 1.729 ns against 0.839 ns
  at 50 steps (four periods late), and at 10 steps two releases moved. Cause: that release falls
  0.18 tank periods before a rising edge of D1, and a coarse step carries it across the retiming
  edge. Fix: the timing and restarts runs take 25 steps, within 1 ps of 50 at every corner.
- Count at 1.1 x the bank's top at ss (5.497 GHz) at 25 steps: the same 15 moduli were wrong, but
  one first count was wrong where 50 steps give two (the second group's first count came 8.6
  periods after N T instead of 11.6). Cause: the failing restart there is marginal, because o0
  swings only partly, and its first count moves by whole periods with the step. Fix: the count
  runs take 30 steps, which give 15 and 2 as before (the same first count is 10.6 periods late at
  30 and at 35 steps).
- Steps set by the truncation error alone (at most 12 a period, trtol 1): b 1.839 ns at tt in the
  timing run, and 16 wrong moduli with three wrong first counts at ss. Cause: the error estimate
  does not see the race at the release. Fix: not used; the steps are fixed as above.
- b spans one o0 period, and no run measures that span. The releases at 0, 0.5, 1 and 1.5 tank
  periods are meant to cover o0's period, but where each lands against D1 depends on the tank
  periods since the last swallow, which the schedule does not control. The bench's four releases
  met D1 at two phases only at every corner (tt 1.82 and 0.32 periods after D1's rising edge, ss
  1.99 and 1.49, ff 1.74 and 0.24), and the timing fit's at three. Sixteen releases 1/8 period
  apart (build/help/divider/scan16, 25 steps) give b as a sawtooth of D1's phase with one jump of
  two periods: b 0.728 to 1.145 ns at tt and 0.645 to 1.062 ns at ff, against 0.727 to 0.838 ns
  (bench) and 0.728 to 0.950 ns (timing fit) at tt. Between the samples the least b can lie up
  to 1/8 period lower (about 0.62 ns at ff, still above the 0.6 ns of divider_b_min), and the
  largest correspondingly higher. Fix, not made: release against a measured D1 edge, or at eight
  phases over two periods. That changes b_max, the model's b (the middle of the range, about 0.1
  ns later) and the race residual r_max, so it is left to the owners of B_CYC and the model.
- At ss, trtol 100 moved correction_pct from 94.42 to 87.00 (trtol 20 by hand on the same fit).
  f_before fell 2.05 MHz and the tenth period, on the steepest part of the response, rose 1.29 MHz.
  The row (55 %) is met either way, but the figure moves by more than the 4 points set as the bound at tt.
  Not fixed: TRTOL in benches/step.py goes back to 20 if that shift is not accepted.
- b's range above, fixed. Every release now lies 0.1 + k/4 tank periods after an even tank edge
  (k = 0 to 7) while p0 stays low, and at N = 30 D1 divides the tank by two from t = 0 through every
  restart (its rising edges stay at 2j + 0.772 periods at tt and 2j + 0.759 at ff over the whole
  run). The eight releases therefore meet D1 a quarter period apart whatever its offset, and each
  run measures D1's phase at its releases and fails on a gap over 0.3 periods. The timing fit's
  trials keep their own restarts, moved by an even number of periods, so the p window did not
  move. b now reads 0.727 to 1.116 ns at tt, 1.314 to 1.703 at ss and 0.673 to 1.062 at ff.
- Eight phases still miss the sawtooth's ends by up to a quarter period (56 ps at 4.5 GHz). At ff
  the least b read is 0.672 ns where the scan above read 0.645, so the true least there lies
  between 0.62 and 0.645 ns. Not fixed, because sixteen releases would add another 11 k points to
  the bench and the timing fit at every corner.
- The scan's D1 phases above were taken at rst's fall, which comes 0.49 tank periods after the
  scheduled release at tt and 0.38 at ff. The bench takes them at the scheduled release, so its
  phases are that much smaller.

## Bias cell over corners and crossings (bias; benches/bias.py)

- The beta multiplier alone spanned 0.63 to 1.64 of tt over the crossings (ib_osc 31.3 uA at
  ss_cold, 82.0 uA at ff_hot, by an operating point on the old cell). Cause: the current goes as
  1/(µ RB²), so it rises with temperature and follows RB to a power near -1.33. Fix: a CTAT share
  (MNA's Vgs in weak inversion, copied onto rppd R2) summed with half a core unit in a new diode
  MPS that the outputs mirror. The seven points now read 0.880 to 1.162.
- A resistor across MN1 as the CTAT path missed at every value tried (rppd 1u by 100u, 200u and
  400u): 0.73 to 1.22, 0.77 to 1.23 and 1.00 to 2.05. Cause: MN1 loses the resistor's share of the
  branch current and falls into weak inversion at ff and 125 C (n1 at 0.17 V), so the loop's
  density ratio, not the resistor, sets the current. Dropped for a separate Vgs/R branch.
- The first Vgs/R branch used MNA 2u/2u, biased from the core. Its Vgs barely moved with
  temperature (0.45 V at tt and at ss_cold), because its bias current rises with temperature and
  its overdrive with it, and the sum held 0.76 to 1.36 at best. Fix: MNA 80u/1u, deep in weak inversion,
  where Vgs falls by about 0.7 mV/K.

## Logic: amplitude calibration

- The tail output took two assignments in one cycle when an override was held at the search's
  entry (the trial 8, then the held code). Icarus applies both, so the tail went 8 and back to the
  held code at one instant, which the bench's tail-step count saw (3 changes for one write) and
  which d_cosim would hand to the analog as events. Fix: the entries into the search set the trial
  only while no override holds, so the tail takes one assignment a cycle.
- Row cold_lock_stretch (6 us) missed at tt in the loop model, 6.23 us (ss 5.62, ff 5.65; row 1
  met). Cause: the two amplitude searches add 0.96 us at AMP_WAIT 16, and at tt the frequency
  search, which now starts 0.48 us later with vctrl settled at vmid, walked up at gain 1 (32, 33,
  34, 35). Not mended: a shorter AMP_WAIT from the detector's measured settling or a faster search
  (design review R19) would recover it.

## Amplitude detector (amp_det)

- A StrongARM latch straight on the held node kicked hs and rep by about 40 mV at each clock edge, and their unequal recovery left 10 to 30 mV of offset against a 13 mV signal (10 % of the threshold). A resistor-loaded preamp in front still saw a 350 mV kick on its outputs. Fixed by a continuous-time comparator (NMOS pair, PMOS mirror, PMOS common source) sampled by a kit flop on clk's falling edge.
- 0.5 um wide rppd in the divider and small followers gave 5 to 7 % threshold shifts in single mismatch samples at tt. Fixed by 1 um rppd, larger followers and comparator pair, and a replica pair.
- A replica at 8 times the followers' current density moved the threshold 19 % from -40 to 125 C (ff_hot -9 %, ss_cold +2 %); at 2 times it rose 3 %. 2.5 times was kept.
- Followers of 8u/0.25u squeezed the gate swing by their channel capacitance at the valley: ff read 5 % above ss and bcs 5 % above wcs. 4u/0.13u halved both.
- An output stage of 2u/0.13u after the mirror gave +-2 mV of corner-dependent offset; an 8u/2u one made the comparator take 40 ns. 2u/1u at the mirror's density was kept. xc1 then drew 2.8 uA in standby until bo was pulled up with en low.

## Output buffer, settling and ss margin (outbuf, benches/buffer.py)

- With the flattened bias and the new core (code 8, 110 units) the buffer of cdff9e9 missed row 7 at ss: 46.41 % (sample 27, clkn), 46.41 to 51.20 % over 30 samples. Cause: a half-strength cross-coupled pair at the pins turned a skew between the two chains into a duty difference of up to 4 % between clkp and clkn, and stage 2 (2u/3u) left b2 at 37 to 41 % with its high level near 0.8 V. Fix: cross-coupled pair at a quarter of the drivers, stage 2 at 2u/4u, driver PMOS 23u to re-centre.
- Widening a self-bias transmission gate or cutting its rppd alone moved the settled duty by 1 to 2 % (ss). Cause: the DC balance of the feedback depends on the ratio of the rppd to the gate's nonlinear resistance near vdd/2. Fix: halve the rppd and double the gate together (stages 1, 3, 4), and shrink the coupling caps (150, 100, 200 fF).
- Removing the CML tail's decoupling cap (xctg) more than doubled the clkp/clkn difference at ss. Cause: 2f ripple on tg. Fix: xctg kept, pass gate 4u so tg recovers in about 2 ns.
- Not fixed: ss_cold with the final cell gives no rail-to-rail clock in 3 of 3 samples (clkp -0.002 to 0.73 V at 10.6 ns, tail code 7).

## Divider at ss with the flattened bias (div_cml23)

- ss, 4.5 GHz, LEAST_SWING: no fb edge at all. The CML latches' tails sat at 0.20 V (mirror out of
  saturation with 44 uA of ib_div), D1 swung 0.23 V a side, yb 0.19 to 0.84 V, o0 only to 0.27 V,
  so the retiming flops never saw a clock and the gate stayed shut. Tails 1.2 x with the ibias diode
  and every tail doubled in width (lower Vdsat), and u1's NMOS at 1 um: D1 0.37 V a side, o0 full
  swing, ss counts at 4.5 GHz.
- The gate latch clocked by o0 opened 0.6 period after yb fell and gb rose across yb's high phase.
  At tt gb rose, fell back while floating and rose again one D1 cycle later (b 2 periods late); the
  old b at tt had relied on a half-period runt being counted. Latches clocked from u1 or with a
  buffered gb were too slow at ss (gb still rising when yb rose). Kept on copies: gb pulled up
  directly by a PMOS stack on s2z (10 um) and yb (4 um), rst pulling gb down (4 um), a keeper, s2z
  from a flop of doubled devices. A 6 um yb device narrowed out's high phase to 0.72 period at ss,
  5.497 GHz, and the first TSPC cell miscounted p1 (10 count errors); 4 um gives 0.89 period.
- With the first rst flop on o0's falling edge, b fell one period (tt 0.493 ns, under 0.6), so both
  flops stay on o0's rising edge.
- Open: the copy with these changes (build/run_divider/vQ) counts every modulus at ss, but its ff
  count run stopped at the operating point (source stepping failed), and tt was not run on it.
  Not in cells/.

## Oscillator core: tail in switched units

- The first sizing sweep ramped ibias under a fixed 100-unit tail and read the swing cycle by cycle. It asked about 10 % more current than the bench's held runs later needed (tt: code 3 of 74 + 6 t units already gave 0.76 V), because the envelope lags the ramp. With the bias cell's final ib_osc (57.4 uA at ff) 74 fixed units would have reached the target at ff on code 0, which the logic ends in cal_fail. Fix: 62 fixed units and steps of 6 (62 to 152 units), sized from the bench's own calibrations.
- The stress rule first read the whole ramp, which runs to about 1.0 V for its fits. There the varactor's gate sits less than 0.5 V above vctrl at the tank's top, so the rule read gate to bulk and gave 1.519 V at tt. Fix: the stress is read while vctrl is inside the window (0.30 to 0.90 V), where the same reading is bounded at 1.4 V.
- Exploration decks with vctrl on an ideal source failed on "timestep too small" at vctrl 0.3 V, and at ss_cold the operating point failed source stepping. The bench keeps vctrl behind its 0.5 kOhm and now carries .option rshunt=1e12.

## Output buffer: no clock at ss_cold

- At ss_cold (ss, 1.14 V, -40 C, wcs passives, tail code 7) the buffer gave no clock in 3 of 3 samples (clkp -0.002 to 0.73 V, clkn 0.53 to 1.15 V). The CML stage and stage 1 still swung (ca 0.25 to 1.01 V, b1p 0.06 to 1.00 V), but stage 2 came out at 0.31 to 1.05 V and stages 3 and 4 settled at about 0.6 V peak to peak around their trip points, where a cold ss inverter carries only 4.6 uA/um (16 uA/um at ss, 125 C). The cross-coupled pair then latched clkp low and clkn high with a small ripple on top.
- Cause: the faster self-bias had widened the feedback transmission gates from 0.5u to 1u. With the 1u gates the chain has less than unity large-signal gain per stage at 4.4 GHz in the cold slow corner. Widening stages 3 and 4 by a third, restoring the old coupling caps, 5 or 10 kOhm rppd with 1u gates, a 3u stage-2 PMOS or a half-strength cross-coupled pair did not clock it. Gates of 0.5u did, at 2.5 kOhm and at 1.25 kOhm, and neither half of the gate alone was enough.
- Fix: feedback gates at 0.5u in stages 1, 3 and 4, rppd kept at 2.5 kOhm. That lowered the ss duty by about 1 % (30 samples 47.48 to 50.47 %), so the drivers' PMOS went back from 23u to 24u. Settling got slower, so SETTLE is now tt 7, ss 12 and ss_cold 16 ns, and the other crossings get the longest.
- Exploration variants at ss_cold failed the operating point (gmin and source stepping) without a path to ground on every node. The bench now carries .option rshunt=1e12, as the oscillator bench does.

## Pump at the crossings (run h4)

- cp at ff_hot (ff, 1.14 V, 125 C, bcs): leakage into vctrl and C1 1.78 nA at vctrl 0.9 V against the 1 nA budget (0.995 nA with the bias before its flattening). Cause: 0.24 V under vdd the PMOS devices whose gates sit at vdd are barely off. The UP output switch sees psw 18 mV under vctrl (the vdum follower is 46 mV low there) and gives 1.02 nA, and the preset PMOS gates see m 21 mV under vctrl (m's follower) and give most of C1's 0.76 nA. Measured on the schematic with the followers replaced by ideal sources. Fix, not made: 0.18 um UP switches and 0.25 um preset PMOS bring it to 0.58 nA but cost 6 to 12 dB of spur (-63.3 dBc at tt) and 14 to 26 % of switch-on time, and the replica line they change is context of tests/faults/cp_replica_units.patch.
- Pump bench at ss_cold: the pfd timing deck's operating point failed ("source stepping failed"). Cause: the known ss, 1.14 V, -40 C start; noopiter converges. Fix: benches/pump.py runs a deck once more with noopiter when its operating point fails (convergence aid).
- Pump bench lock search: the secant could leave a bracket it already held and stop after four runs (ss_cold, earlier cp). Fix: once two runs give charges of both signs the search stays inside them, by secant or by halving when the secant stalls, at most six runs (convergence aid). ss_cold now locks in three runs at 8.83 ps.

## Pump leakage mend B (run h4)

- cp mend B on a copy (mend A with the replica switch left at 0.13 um so that the planted fault still applies): ff_hot leakage 0.69 nA, but the unmatched replica takes the mismatch to 0.87 % at ff_hot and 1.33 % at ss_bcs (0.27 and 0.22 % as is). Cause: the replica no longer copies the output switch's drop. Fix: not landed; a matched replica (mend A) needs the fault patch's context updated.

## Divider at ss with the flattened bias: the mend landed (div_cml23)

Figures from the schematic, exploration decks in build/run_h1 (one restart, 25 steps a period).

- Tails out of saturation at ss (44 uA of ib_div): the tail's Vdsat was 0.32 V with 0.2 V left
  under the stack. Diode and tails four times wider (Vdsat about 0.2 V); the replica's mirror
  xmp0 widened with the diode to keep 25 uA. With 1.0 I the cell then counted at ss, 4.5 GHz.
- ss, 5.497 GHz, 1.0 I: D1 +-0.26 V, o0 stopped swinging once out ran, and out stayed high only
  0.70 tank period, so the first TSPC cell counted 30 as 32. The Q1 master at 1.2 I alone gave
  D1 -0.38 / +0.31 V (skewed): with Q2's smaller swing xf1's xa leaked into m1p. Q1 master and Q2
  slave at 1.2 I: out high 0.90 to 1.0 period, D1 symmetric.
- Forcing pairs at 1.25 x their master's tail instead of 1.5 x, for power: every modulus still
  counts at ss, 5.497 GHz.
- The converter's tail at 300 Ohm (for 0.05 mW) made the swallow late at ss, 5.497 GHz: 10 count
  errors (every odd modulus, and 28 and 30). Kept at 240 Ohm. Q1 slave and Q2 master at 0.9 I
  narrowed out's high phase to 0.815 period at ss: not taken.
- The gate latch clocked by o0 took 1 ns to pull gb up at ss (three 2 um PMOS in series), and o0
  lagged yb by about a tank period. As on copy vQ: gb pulled up by s2z (10 um) and yb (4 um), rst
  pulls it down (4 um), s2z from a flop of doubled devices. The keeper on gb is kb = NAND(gb,
  NOT rst), so rst breaks its loop.
- Operating point: with the vfr divider at 15 uA the restarts run at ff failed (NaN under gmin and
  source stepping); back at 30 uA it passed. A sweep of plain operating points over tt, ss, ff and
  the crossings (42) failed 3 on the landed cell (ss_cold) and none on the former one; each single
  change tried moved the failures instead of removing them. The divider bench now retries a run
  once with rshunt=1e12 when its operating point fails (a convergence aid; none of the landed
  cell's runs needed it).
- Open: tt power 5.10 mW (aimed at 5.0), div_cml23 alone 4.011 mW at tt, 4.5 GHz (budget 4 mW);
  p_hold at tt and ff moved from -0.31 to -0.14 ns.

## Oscillator bench at the crossings: settling read against an unsettled level

- bank_settle read 20 ns (the whole window) at ss_cold and ff_wcs, with 4 and 6 changes unsettled. Every one was the change back of an off bit (2, 3 or 5), whose switch nodes came back 13 to 14 mV from the level read before the change (10 mV band). Cause: the bench, not the tank. From the operating point an off switch node sits at vdd/2 and falls about 20 mV to its level under the swing with a time constant near 3 ns (a 25 ns held run of the lock point at ss_cold, schematic), and the level was read from 1.2 to 2.5 ns. Re-read by hand against each record's own last 4 ns, the slowest change was 12.20 ns (ss_cold) and 12.45 ns (ff_wcs). Fix: a bank bit changes at 6 ns (BIT_AT) and the level to return to is read over the 2 ns before the change. The ff_wcs rerun reads 12.86 ns with none unsettled, tt 8.50 ns.
- tail_settle at ff_wcs read 8 ns and met its 15 ns row, although the step back from code 4 to 3 had not settled. An unsettled change counted its whole window, which is shorter than the limit. Fix: an unsettled tail step prints no tail_settle_ns, so the row fails as not measured.
- Still open: that step at ff_wcs leaves the swing 5 mV (0.9 %) low, with single cycles beyond the 1 % band. A longer held run (schematic, by hand) shows the switched drains kick tg 1.3 mV low and tg recover with a time constant of about 10 ns, and the swing stays within its band from about 7 ns after the step. The 8 ns window with its 4 ns tail cannot read that. Proposed: TAIL_WINDOW of at least 19 ns (the limit plus the tail), about 8 k steps a corner; not made.

## Divider at ss, 125 C with best-case passives (ss_bcs crossing)

- The divider bench at ss_bcs (band 4.258 to 5.276 GHz from that crossing's oscillator run)
  miscounts at 1.1 x the top, 5.804 GHz (ten moduli), as the plan expected, and also at 0.9 x
  the bottom, 3.832 GHz: moduli 29 and 31 counted 31 and 33, and every lower grid frequency down
  to 3.0 GHz fails too. ss with worst-case passives at 125 C counts at 3.57 GHz.
- Seen in a run with D1, Q1, Q2 and the first TSPC cell's clock saved: in the cycle of the swallow
  (p0 = 1) D1 comes out of the Q2-forced period only 0.08 V apart (0.94 / 0.86 V) and the Q1
  loop hangs near balance for about two tank periods, so out loses one pulse (a 5-period gap
  on ck1) and the count is two long. The best-case rppd loads (lower R) give the latches less
  gain and the forcing pair less margin.
- Attempt 1: both forcing pairs back to 1.5 x their master's tail (1.25 x since the ss mend),
  +0.16 mW at tt. ss_bcs then failed at 3.832 GHz on 29, 30 and 31 and at 5.804 GHz on every
  modulus; tt, ss and ff still counted right. Not kept (build/run_lead/f15_div_*).
- Open: two more attempts (load resistance or latch current set against the bcs resistor, the
  swallow's hold phase) before the miss can be listed as out of reach.
- Attempt 2 (copy build/run_h1/a2): the Q1 slave also at 1.2 I. ss_bcs still wrong at 3.832 GHz
  (29, 31) and at 5.804 GHz (ten moduli). Not kept.
- Attempt 3 (copy build/run_h1/a3): every latch's load rppd 5.9 to 6.5 um long (1.6 to 1.75
  kOhm, 0.44 V single-ended swing). ss_bcs counts every modulus at 5.804 and 3.832 GHz (b_min
  0.902 ns, 4.52 mW); tt, ss, ff and the other three crossings still count right. Kept: cells/.

## Warm-up at ss: the held tail code under the swing floor

- Calibrated at -40 C and run at 125 C with the codes held, at ss (1.14 V, wcs passives), the
  tank swings 0.594 V at code 63 and 0.30 V, 6 mV under the 0.6 V floor (`make warmup
  CORNER=ss`). tt leaves 0.609 V and ff 0.658 V; the seven other cases hold.
- Cause: the calibration holds the first tail code that reaches the target, and the tank's loss
  rises as it warms, so the cold code gives about 20 % less swing hot. The one comparator of
  amp_det cannot track in lock without toggling between two codes.
- Fix, measured but not landed: hold one code more than the first that reaches the target (0.637
  V at ss warmed; 1.486 V of oxide at ff cooled, limit 1.5). It moves the operating point of every
  bench and crossing, so it goes in with the next change of the core. A target 2 % higher moves no
  code.
