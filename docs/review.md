# Review table: the plan's faults R1 to R11

The architecture's design review found eleven faults in the plan (R1 to R11) and gave each a fix
and a test. This table names, for each, what in this project covers it now, or what it still
waits for. "Covered" stands only where the named test or run exists and was run for this landing;
figures are from the schematic cells with estimated wire loads unless the row says model. The
cases of the second reading of the plan are in `doc/design_review.rst`.

| | fault | fix in the project | test or run that covers it | state |
|---|---|---|---|---|
| R1 | lock never asserts in a noiseless run | the pfd has inwin: "UP and DN both low" sampled a window plus a reset after the first of the two edges, two-sided, window 0.157 / 0.634 ns at tt (wide 0 / 1); lock = inwin on 32 cycles running and a count check (rtl/nagare_ctrl.sv) | pump bench `pfd_timing` bisects both sides of both windows (`window_ps_0`, `window_ps_1`); the model's cold start raises lock (`lock_rise_us`, model) | partly: the model cases with static offsets of both signs are not built yet |
| R2 | relock budget left out qualification | cold_lock_us and relock_us are the later of the last entry into +-50 ps and the rise of lock; qualification 32 cycles | the model bench prints both instants (`phase_entry_us`, `lock_rise_us`) | cold start covered; relock waits for standby (`logic_standby` on the pending list) |
| R3 | the race is biased by the divider's restart latency | early in the pfd (the DN state sampled on the UP state's edge, flip 14 ps at tt); rst in the divider, released on its own clock (div_cml23); race compensation B_CYC in the logic; a pinned code counts as a change of direction | divider bench prints b (`b_ns`, `b_min_ns`) at each corner; pump bench prints `early_offset_ps`; logic bench cases with a late divider at both ends of the bank (tb_search) | covered at tt; the model case with the oscillator a quarter step either side of the target is not built |
| R4 | the spread triangle's top wraps the fraction | profile as an offset u, F = 65535 - u, saturating | (logic bench check 55706 <= F <= 65535 over two periods) | waits: spread not built (`logic_spread`) |
| R5 | fb_clk faster than it was timed; p never timed | fb_clk domain (rtl/nagare_fb.sv) holds the MASH and p; the model carries a clock-to-p delay (0.5 ns, an estimate) | divider bench prints the p sampling window (`window_s` in `timing`) | partly: the flow with fb_clk at 5.0 ns and an output delay on p is not built (`flow`) |
| R6 | a failing calibration loops for ever | cal_fail with preset held: pinned at gain 1, no divider edge in a window, no lock 4 us after cp_en, phase step without a 0-to-1 | logic bench: targets out of the bank above and below, a dead divider, a stuck pump (tb_search, tb_phase) | partly: the code-gap and too-little-fine-range cases, and LOL after a recalibration, wait for LOL (`logic_lol`, `logic_recal`) |
| R7 | lock and LOL counts cross domains where edges line up | feedback edges counted on fb_clk, an 8-bit Gray count through two flops into ref | logic bench runs the lock check on the Gray count | partly: the case with a seeded random synchroniser model is not built (`logic_sync_case`) |
| R8 | the fine range above lock could not take a +1 % step | step is -1 %; vmid 0.65 V; fine range >= 80 MHz below and >= 30 MHz above; oscillator swept 0.3 to 0.9 V in 0.05 V steps; the model interpolates only | bias bench: vmid 0.650 V (tt); osc bench sweep: fine_below_mhz 117 / 104 / 97, fine_above_mhz 82 / 75 / 104 (tt / ss / ff); the model bench fails if vctrl leaves the table, and prints vctrl's extremes in its step | covered for the cold start and the step; the spread period waits for spread; drift after calibration is open (`osc_drift`) |
| R9 | CI time; the fallback cannot serve model agreement | the loop bench runs the fits (oscillator and divider first, then the rest and the model's step, 85 s), then the transistor deck A alone; step_error_pct only from deck B | per-step cost measured on short tt runs of deck A before sizing it: 13.6 to 15.5 ms a point, 190 to 270 points a ns (`notes/cost.md`); the loop bench log prints deck A's points and time (about 160 k points, 45 minutes on one core) | deck A covered, over the plan's 25 minutes a deck; deck B not built (`deck_b`, `pll:spec:model_agreement`), about 100 minutes at this cost |
| R10 | phase margin did not close | parasitics counted in C2 (about 1.5 pF in all); C1 28 pF, R 8.6 kOhm; Icp 188 uA rescaled from the measured Kvco | the pump bench prints crossover and phase margin from the measured impedance of vctrl; the model bench prints `crossover_mhz` and `phase_margin_deg` of the fitted loop | covered: model 3.04 MHz, 60.6 deg tt; 3.47 MHz, 60.2 deg ss; 2.78 MHz, 59.2 deg ff (pump bench 3.03 / 3.34 / 2.75 MHz, 60.7 / 61.2 / 58.4 deg) |
| R11 | the pump's noise from a DC .noise is wrong by its duty | .noise with the switches on, weighted by the measured on-time | (pytest case: white current noise at a known duty gives a known jitter) | waits: the noise estimate is not built (`noise`); the pump bench already prints `on_time_ps` |
