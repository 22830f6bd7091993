Design review
=============

The architecture's design review found R1 to R11 on the plan in its first round and R12 to R21
after the first closed loop in its second, and R22 to R29 after the corners landing in its third. P1 to P6 are the project's own cases, found on a second
reading of the plan and the specification. Each row gives the failing case, its severity, the fix
or the reason for none, the test or run that covers it, and where it stands now.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 30 10

   * - Case
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - R1, lock never asserts. In a noiseless run the loop settles to a fixed static phase that
       an early/late toggle test never sees, so lock stays low.
     - high
     - The pfd's inwin samples "UP and DN both low" a window plus a reset after the first of the
       two edges, on both sides (window 0.157 and 0.634 ns at tt). Lock is inwin on 32 cycles
       running plus the count check (``rtl/nagare_ctrl.sv``).
     - Pump bench ``pfd_timing`` on both sides of both windows. The model's cold start raises
       lock (``lock_rise_us``, model). Logic bench ``tb_loop`` loss-of-lock cases with inwin held
       low and with a frequency step.
     - covered
   * - R2, relock budget without qualification. Lock rises after row 2's 2 us once the 32-cycle
       qualification is counted.
     - high
     - relock_us is the later of the last entry into +-50 ps and the rise of lock, with 32
       cycles of qualification.
     - Model bench relock at tt, ss and ff: ``relock_us`` 0.754 us at each, the rise of lock
       coming after the phase entry at 0.513 us (model).
     - covered
   * - R3, race biased by the restart latency. The divider's restart latency b reads as "slow"
       on every race and drives the code to the bank's end.
     - high
     - early is sampled in the pfd through matched paths, and rst is released on the divider's
       own clock. The race compensation B_CYC = 5 is derived again from the mended b
       (``docs/logic.md``), and a pinned code counts as a change of direction.
     - Divider bench b per corner: ``b_min_ns`` 0.728 tt, 1.369 ss, 0.672 ff (row
       ``divider_b_min`` >= 0.6 ns). Logic bench ``tb_search`` at the shortest and longest
       lateness.
     - covered
   * - R4, spread top wraps the fraction. The last step of the triangle lands above 65535, F
       wraps to about 0 and N drops to 29.
     - high
     - The profile is a saturating offset u from 0 to 9829, with F = 65535 - u
       (``rtl/nagare_fb.sv``).
     - Logic bench ``tb_spread``: mean N 29.92498 against 29.92500, no wrap, period 31.28 us.
       Model spread run: ``spread_pct`` 0.4979 tt, 0.4983 ss, 0.4975 ff, period 31.23 to
       31.27 us, no loss-of-lock flags.
     - covered
   * - R5, fb_clk faster than timed. During the search fb_clk reaches 5.15 ns against the
       6.67 ns checked, and p[3:0] was never timed into the divider.
     - high
     - The fb_clk domain (``rtl/nagare_fb.sv``) holds the MASH and p. The model carries a
       clock-to-p delay of 0.5 ns, an estimate.
     - Divider bench p sampling window (``window_s``). A quick slow-corner static timing check
       without wire loads gives -0.08 ns slack at 5.0 ns. The flow with fb_clk at 5.0 ns is not
       built.
     - partly
   * - R6, failing calibration loops for ever. A code gap, too little fine range or a dead
       divider repeats recalibration without raising lock or cal_fail.
     - medium
     - cal_fail with preset held when pinned at gain 1, when no divider edge arrives in a window,
       when lock is missing 4 us after cp_en, when the phase step finds no 0-to-1, and on a loss
       of lock within 4800 cycles of a recalibration's lock.
     - Logic bench: targets beyond the bank, a dead divider, a stuck pump (``tb_search``,
       ``tb_phase``), recalibration on loss of lock and the late loss of lock (``tb_loop``).
     - covered
   * - R7, counts cross domains on aligned edges. In lock the feedback edge sits near the
       reference edge, and a ref-clocked sample loses edges, so loss of lock rises while locked.
     - high
     - Feedback edges are counted on fb_clk and passed to ref as an 8-bit Gray count through two
       flops.
     - Logic bench ``tb_loop`` crossing case, feedback phase-aligned to the reference with seeded
       random resolution of the crossing flops: 1500 bits resolved old, 1500 new, no lock lost.
     - covered
   * - R8, fine range above lock too small for +1 %. The +1 % step takes vctrl to about 0.95 V,
       where the pump has no headroom at ss and the model extrapolates.
     - high
     - The step is -1 %, vmid 0.65 V, and the fine range is at least 80 MHz below and 30 MHz above
       the lock point. The oscillator is swept 0.3 to 0.9 V in 0.05 V steps and the model only
       interpolates.
     - Bias bench vmid 0.650 V (tt). Oscillator sweep ``fine_below_mhz`` 117, 104, 97 and
       ``fine_above_mhz`` 82, 75, 104 (tt, ss, ff). The model fails if vctrl leaves the table in
       the cold start, the step or the spread run.
     - partly (drift after calibration open, ``osc_drift``)
   * - R9, CI time and the two-run fallback. One transistor run does not fit CI, and the
       fallback would compare the model with itself.
     - medium
     - The loop bench runs S and T (R14). Deck A is ``make loop-full``, outside CI.
     - Per-step cost of deck A from short tt runs, 13.6 to 15.5 ms a point
       (``notes/cost.md``). The loop bench prints each run's points and minutes. Deck A at every
       corner with the present cells is under way (``notes/runs.md``).
     - covered by runs S and T
   * - R10, phase margin short of 60 deg. The sampling delay and the parasitics on vctrl take the
       planned loop to 57 deg at tt.
     - medium
     - Parasitics are counted in C2, C1 is 28 pF and R 8.6 kOhm, and Icp 188 uA is rescaled from
       the measured Kvco. The model scales the pump by its measured gain in pulses
       (``cp_pulse_gain`` 0.863 at ff).
     - Model bench ``crossover_mhz`` and ``phase_margin_deg`` of the fitted loop at every corner.
     - covered
   * - R11, pump noise wrong by its duty. A DC .noise sees the pump either fully on or off,
       while in lock it conducts for about 5 % of the cycle.
     - high
     - ``model/noise.py`` weights the pump's white noise by its on-time and its flicker by the
       square of the on-time.
     - ``tests/test_noise.py``. Jitter estimate 0.56 ps at tt (model, estimate).
     - covered
   * - R12, a bank bit turning off leaves the tank low. Channel charge drives the MSB switch
       nodes below ground and the tank sits tens of MHz low for about a microsecond.
     - high
     - Each bit's off-state drive is a divider of two rhigh resistors (2 kOhm Thevenin at the
       MSB). The logic waits BANK_WAIT = 3 reference cycles (20 ns) after every code change. The
       model's code step settles first order to 1 MHz in 15 ns.
     - Oscillator bench ``bank_settle_ns`` 9.80 tt, 11.40 ss, 7.39 ff (row ``bank_settle``
       <= 15 ns). The logic bench checks the wait at every release.
     - covered
   * - R13, the search cannot settle on an end code. The race's residual bias pins the code at
       gain 1 on an end code and raises cal_fail on a calibration the fine range could lock.
     - high
     - A pin at gain 1 on an end code is FLOCK on that code.
     - Logic bench cases on each end code and a fraction beyond, at the shortest and longest
       lateness.
     - covered
   * - R14, CI does not fit its time. Deck A alone takes 45 to 70 minutes a corner.
     - medium
     - The loop bench's two runs at every corner, S (oscillator and divider as one Verilog-A phase
       integrator, ``model/vcodiv.va``) and T (every block as transistors, started in lock).
     - Rows ``lock_corners``, ``freq_corners`` and ``count_corners`` met at every corner. CI
       time was 36 min 53 s on a clean clone (commit cdff9e9), 1.9 minutes over the 35 aimed at,
       after the benches were made cheaper (``notes/cost.md``).
     - partly
   * - R15, the divider miscounts at ss. At 1.1 x the bank's top it drops counts, and some
       restarts give a wrong first count that the race reads as a slow code.
     - high
     - Counts right from 0.9 x the bank's lowest to 1.1 x its highest frequency, with the right
       first count after every restart. At ss the CML-to-CMOS retiming clock swings only partly
       at 5.497 GHz, and this is not mended yet.
     - Divider bench, rows ``divider_count`` and ``divider_first_count``: 0 and 0 at tt and ff,
       15 count errors and 2 first-count errors at ss. The restarts are released at eight phases
       of the first cell's divided clock a quarter period apart (12 restarts a corner), which
       widened b to 0.73 to 1.12 ns at tt; the race's residual grew with it (``race_windows``
       pending).
     - partly (open at ss)
   * - R16, supply pushing as large as the tuning gain. The tank's centre tap is vdd, so supply
       noise reaches the varactor directly.
     - medium
     - Pushing is measured and the supply noise the rows allow is stated. A regulated tank supply
       lies beyond the specification.
     - ``pushing_mhz_per_v`` -365.4 tt, -337.2 ss, -359.1 ff. The noise budget has a supply
       term with an assumed density. ``docs/noise.md`` gives 139 nV/rtHz as the density that
       takes the jitter to 1.5 ps.
     - partly
   * - R17, oxide limit only at nominal tail. A few percent more tail current at ff takes the
       varactor past 1.5 V.
     - high
     - The worst gate-to-channel voltage is measured with the core's bias 10 % high at ff and
       held under 1.5 V.
     - ``vmax_channel_tail_v`` 1.469 V at ff (row ``osc_oxide_tail_high`` <= 1.5 V).
     - covered
   * - R18, model agreement fails on a healthy loop. Run T cannot start exactly in lock, so a
       model started from the nominal state differs by about 20 %.
     - high
     - The model starts from run T's state at the step (feedback offset, vctrl, C1), with its
       oscillator scaled to T's frequency.
     - Row ``model_agreement``: ``step_error_pct`` 5.18 tt, 7.36 ss, 2.50 ff (run T against the
       model from T's state).
     - covered
   * - R19, cold-lock budget without the search. The measured search and the bank's waits take
       the budget past the 6 us stretch.
     - medium
     - The budget carries the worst measured search and the bank waits: 0.3 + 5.2 + 0.5 + 0.6 =
       6.6 us.
     - Logic bench worst search 5.49 us. Model ``cold_lock_us`` 4.70 tt, 4.71 ss, 4.62 ff.
     - covered
   * - R20, correction bar too low. A loop at a third of its bandwidth passed the first bar of
       25 %.
     - medium
     - ``correction_corners`` is set at 55 %. The pump's dummy node is held through a lone pulse.
     - Row ``correction_corners``: ``correction_pct`` 82.3 tt, 97.0 ss, 69.0 ff (run T).
     - covered
   * - R21, the core's row cannot see the rails. The rail resistance between coil and core takes
       the ss swing from 0.71 to 0.60 V.
     - medium
     - The core bench is to add the drawn rails' resistance from the layout's metal. There is no
       layout yet.
     - Row ``core_swing`` with the rails in, not run.
     - open
   * - R22, the IP stops at a legal operating point. The beta multiplier follows mobility, so
       at ss, 1.14 V, -40 C with wcs passives ib_osc was 31 uA and the tank swung 0.35 V.
     - high
     - A falling share (a weak-inversion Vgs over rppd) summed with the core's current. Outputs
       0.880 to 1.162 of tt at tt, ss, ff and the four crossings. ss lost about a quarter of its
       former current, so the first divider cell's tails were widened four times and its Q1
       master and Q2 slave raised to 1.2 I (docs/divider.md).
     - Bias bench at seven points; rows ``bias_ratio_min`` and ``bias_ratio_max`` at tt, ss, ff;
       divider bench at ss 0 count errors, b 0.926 to 1.315 ns; model and loop benches at ss by
       hand (cold_lock 4.24 us, residual_ps 35.4).
     - covered
   * - R23, the fine range carries no drift after calibration.
     - high
     - The oscillator bench calibrates at -40 C and at 125 C, holds the codes and runs the tank at
       the other end. The fine range left after that drift and a full bank step of residual must
       cover 80 MHz below and 30 MHz above the lock point. No resize was needed.
     - Own row ``osc_fine_drift``: 14.7 / 5.2 / 10.2 MHz of margin at tt, ss, ff (schematic,
       clean-clone CI of a847690), the range below binding. ``tests/test_osc_drift.py``. Slow supply drift still
       allowed, from the pushing: down 40 / 16 / 27 mV (docs/osc.md).
     - covered
   * - R24, the model's planted slip fails no row.
     - medium
     - A short bench of the fitted loop (``model/margin.py``) gives its phase margin at the lock
       point from the model bench's fit, or from the parts it needs measured alone (about a
       minute a corner). Own row ``loop_margin`` (at least 50 deg, every corner). The planted slip
       enters C1 a tenth. The pump's mirror slip stays listed.
     - Row ``loop_margin``: 60.6 / 62.8 / 58.4 deg at tt, ss, ff (model, clean-clone CI of
       a847690). Fault ``tests/faults/lpf_c1_tenth.patch`` takes it to 14.4 / 16.9 / 10.9 deg, a
       fit and a figure at every corner (caught in the same CI's faults check). ``tests/test_margin.py``. ``fault_cp_ratio`` on the pending list.
     - covered by the margin row; the mirror slip open
   * - R25, the divider at a crossing judged against another corner's band.
     - medium
     - The divider bench takes the bank's edges of its own corner or crossing only and gives no
       figure where there are none (``band_of``).
     - ``tests/test_divider.py``; bands of the four crossings from the oscillator bench there.
       Divider at the four crossings: 0 count errors, ss_bcs after the latch loads were
       lengthened to 1.75 kOhm (it had miscounted at both ends of its band).
     - fixed in the bench; divider counts at every crossing
   * - R26, no open-loop bias holds the tank between its swing floor and its oxide limit.
     - high
     - amp_det (peak detector, clocked comparator against a vdd-ratioed replica at 0.75 V
       differential peak) and a tail of 62 + 6t units. The logic searches t[3:0] at code 63,
       again at the baseline, and holds it. Calibrated codes tt 5, ss 11, ff 2.
     - amp_det bench (threshold -5.74 to +6.12 % at tt, ss, ff, row ``amp_det_threshold``);
       oscillator bench ``amp_vpk`` 0.726 / 0.753 / 0.747 V (row ``osc_swing_floor``); logic
       bench ``tb_amp`` (17 cases, stuck comparator ends in cal_fail); divider bench at the least
       swing (0.317 V a side).
       Crossings (oscillator bench): least swing 0.724 to 0.774 V, oxide with the tail high
       1.378 to 1.450 V. Warm-up at tt, ss and ff: seven of eight cases hold the floor and the
       oxide limit; at ss a code calibrated at -40 C leaves 0.594 V at 125 C. Holding one code
       more meets every case (0.637 V at ss, 1.486 V of oxide at ff, by warm-up runs).
     - covered at tt, ss, ff and the crossings; the warm-up at ss open (``osc_warmup``)
   * - R27, the fine range measured at the wrong vctrl.
     - medium
     - The lock search, Kvco, fine range, bank bits and pushing are taken at the corner's vmid
       (0.6504 / 0.6179 / 0.6829 V).
     - Oscillator bench: at ff the lock code moves from 41 to 42 and the range above from 102.6
       to 89.1 MHz; tt and ss within 0.2 MHz. ``tests/test_osc_drift.py`` (fine range off the
       0.05 V grid).
     - covered
   * - R28, a tail step at the units' gates starves the tank.
     - high
     - Units switched in their drains, every gate on tg.
     - Oscillator bench ``tail_settle_ns`` 1.71 / 2.09 / 1.35 ns, dip 1.0 to 2.4 % (row
       ``tail_settle``).
     - covered
   * - R29, the stress rule read junctions as oxides.
     - medium
     - The oxide is gate to channel where a channel forms, gate to bulk elsewhere; junctions are
       held against the process specification's breakdown (docs/osc.md).
     - ``vmax_channel_tail_v`` 1.291 / 1.392 / 1.395 V (row ``osc_oxide_tail_high``);
       ``vmax_junction_v`` 1.66 to 1.70 V, over the model cards' 1.6 V flag.
     - covered for the oxide; ``osc_junction_soa`` open
   * - P1, inwin blind to an early fb. If inwin looked only past the reference edge, a feedback
       edge early by any amount would read as in the window.
     - high
     - inwin starts its window at the first of the two edges (an SR latch starts the delay
       chain), so an early fb drops it as well as a late one.
     - Pump bench ``pfd_timing``: inwin reads 0 with fb 0.5 ns early (1.4 ns with the wide
       window) and 1 with the edges together.
     - covered
   * - P2, drift after calibration. The code is fixed cold and the chip warms to 125 C, and
       no fine-range budget carries the drift.
     - high
     - Not mended. The next oscillator pass must size the varactor for the fine range plus
       measured temperature and supply drift on both sides, with a full step of residual.
     - ``benches/osc.py --drift`` (tt, code 32): 28.6 MHz left above the lock point at 125 C,
       1.4 MHz short of 30 MHz before any supply drift.
     - open (``osc_drift``)
   * - P3, phase step ending on fb's falling edge. If early were fb's level, the step could end
       with the rising edge a whole high time early and throw vctrl out of range.
     - high
     - early is the pfd's DN state sampled on ref. The divider restarts on a reference edge
       before the step, the coarse step ends only on a 0-to-1 of early and the fine stage only on
       a 0 after a 1.
     - Logic bench ``tb_phase`` from several oscillator phases, and ``tb_loop`` standby and
       relock.
     - covered
   * - P4, 0.2 us averages hide a model error. Most of the step response falls inside the first
       average, so a model with 45 % too little gain passes a 20 % limit.
     - medium
     - Model and transistors are compared on output frequency averaged over one reference period
       from the step on, with the 20 % limit unchanged.
     - Row ``model_agreement`` (run T).
     - covered
   * - P5, clearing spread mid-profile. N steps from 29.85 to 30 and the window narrows at once,
       so fb is late for about 40 cycles and loss of lock rises.
     - high
     - The profile returns to u = 0 before the modulator idles, and the wide window stays for
       256 cycles.
     - Logic bench ``tb_loop`` and ``tb_spread``.
     - covered
   * - P6, the power row leaves out the logic. ``power_mw`` comes from the analog blocks
       alone, and the routed logic's power (up to 2 mW in the budget) is in no figure.
     - medium
     - power_mw is to be the analog supply power plus the routed logic's typical power with both
       clocks running, held to 36 mW. The logic has not been through the flow.
     - Loop bench ``power_mw`` for the analog blocks. The logic part waits for the flow.
     - open (``power_logic``)

Figures come from the schematic cells with estimated wire loads unless the row says otherwise.
Figures marked model come from the behavioural loop fitted to the block benches.
