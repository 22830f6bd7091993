# Review table: the plan's faults R1 to R21

The architecture's design review found eleven faults in the plan (R1 to R11), and a second round
after the first closed loop found ten more (R12 to R21); each came with a fix and a test. This
table names, for each, what in this project covers it now, or what it still waits for. "Covered"
stands only where the named test or run exists and was run for this landing; figures are from the
schematic cells with estimated wire loads unless the row says model.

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
| R9 | CI time; the fallback cannot serve model agreement | the loop bench in two runs (R14); deck A is `make loop-full`, outside CI | per-step cost of deck A measured on short tt runs before sizing it: 13.6 to 15.5 ms a point, 190 to 270 points a ns (notes/cost.md); the loop bench prints each run's points and minutes (`s_points`, `s_minutes`, `t_points`, `t_minutes`) | covered by runs S and T (R14); deck A not rerun at this landing (`loop_full`) |
| R10 | phase margin did not close | parasitics counted in C2 (about 1.5 pF in all); C1 28 pF, R 8.6 kOhm; Icp 188 uA rescaled from the measured Kvco | the pump bench prints crossover and phase margin from the measured impedance of vctrl; the model bench prints `crossover_mhz` and `phase_margin_deg` of the fitted loop | covered: model 3.04 MHz, 60.6 deg tt; 3.47 MHz, 60.2 deg ss; 2.78 MHz, 59.2 deg ff (pump bench 3.03 / 3.34 / 2.75 MHz, 60.7 / 61.2 / 58.4 deg) |
| R11 | the pump's noise from a DC .noise is wrong by its duty | .noise with the switches on, weighted by the measured on-time | (pytest case: white current noise at a known duty gives a known jitter) | waits: the noise estimate is not built (`noise`); the pump bench already prints `on_time_ps` |
| R12 | a bank bit that turns off leaves the tank low for about a microsecond | off-state drive sized with each bit, body tied to source, voff buffered; every race waits for the bank | (oscillator bench: each bit switched in a running tank, `bank_settle_ns`) | waits: not built (`bank_settle` on the pending list) |
| R13 | the search cannot settle on an end code | a pin at gain 1 is FLOCK at the end code | (logic bench cases with the target on each end code and a fraction beyond, shortest and longest b) | waits: not built (`logic_end_code`) |
| R14 | CI does not fit its time | the loop bench's two runs at every corner: S (pfd, cp, lpf, bias on transistors; oscillator and divider one Verilog-A phase integrator, `model/vcodiv.va`) and T (every block on transistors, started in lock, ten cycles and the -1 % step); the oscillator bench holds vctrl at the window's ends instead of ramping every code | rows lock_corners, freq_corners, count_corners, correction_corners; the loop bench prints each run's points and minutes; notes/cost.md | covered: lock, frequency and count rows met at every corner; CI took 34.25 and 42.75 minutes in two clean-clone runs against the 35 aimed at (notes/cost.md) |
| R15 | the divider miscounts at the slow corner | counts right from 0.9 x the lowest to 1.1 x the highest bank frequency, first count right after every restart phase | (divider rows: count errors, first-count errors, at each corner) | waits: the divider's mend is not landed (`divider_ss`) |
| R16 | supply pushing is as large as the tuning gain | pushing measured and stated; a regulated tank supply beyond the specification | (`pushing_mhz_per_v` at every corner) | waits: not built (`osc_pushing`) |
| R17 | the varactor's oxide limit holds only at nominal tail current | worst oxide voltage measured with the tail 10 % high at ff, held under 1.5 V | the oscillator bench prints `vmax_channel_v` at nominal tail current (1.34 / 1.38 / 1.46 V ss / tt / ff) | partly: the run with the tail 10 % high is not built (`osc_tail_high`) |
| R18 | model agreement can fail on a healthy loop | the model starts from run T's state at the step (feedback offset, vctrl, C1) with its oscillator scaled to T's frequency at T's vctrl | the loop bench prints `step_error_pct` with `step_offset_ps`, `step_vctrl_v`, `step_c1_v` and `model_osc_scale_ppm` beside it | covered by the row model_agreement: 19.59 % tt, 19.54 % ss, 25.95 % ff (not met, pending) |
| R19 | the cold-lock budget left out the search and the bank's waits | the budget carries the worst measured search and at most 15 ns a race for the bank | (model bench prints the search time and the waits) | waits: the bank's wait is not built (`bank_settle`, `logic_search_time`) |
| R20 | the correction bar passed a loop at a third of its bandwidth | correction_corners at 55 % | row correction_corners (run T) | covered by the row: 71.8 % tt, 91.3 % ss, 54.3 % ff (not met, pending) |
| R21 | the drawn core's row could not see the rails | rails' resistance from the layout's metal between coil and core | (row core_swing of the osc_core configuration) | waits: no layout (`layout`) |
