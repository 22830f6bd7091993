# Control logic

The logic calibrates the oscillator's amplitude and bank, lines the feedback up with the reference,
turns the pump on and watches lock. It runs in two clock domains. The ref domain (ref_clk, 150 MHz)
holds the sequencer, the amplitude and frequency searches, the phase step, the lock detector and
the registers. The fb domain (fb_clk, the divider's output, up to 200 MHz) holds the Gray count of
feedback edges, the spread profile, the MASH 1-1 and the p[3:0] register, so the modulus changes
right after a feedback edge. The two clocks are asynchronous. The RTL is synthesisable
SystemVerilog for sg13g2_stdcell in `rtl/` (`nagare_ctrl.sv` is the top), and every module has a
timescale because d_cosim with Icarus needs one.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| ref_clk | in | 1 | reference, 150 MHz |
| fb_clk | in | 1 | divider output |
| rst_n | in | 1 | asynchronous reset, active low |
| reg_addr, reg_wdata, reg_we | in | 4, 16, 1 | register write on the rising edge of ref_clk |
| reg_rdata | out | 16 | the register at reg_addr |
| early | in | 1 | pfd DN state sampled on the ref edge |
| inwin | in | 1 | pfd phase window flag (0.15 ns, or 0.6 ns with wide) |
| amp_high | in | 1 | amplitude comparator, latched on the rising edge of ref_clk: 1 when the tank's differential peak is above its threshold |
| bank | out | 6 | oscillator bank code |
| p | out | 4 | divider modulus minus 16 |
| tail | out | 4 | oscillator tail code (t3..t0) |
| div_rst | out | 1 | divider held and fb domain cleared |
| cp_en | out | 1 | pump on |
| preset | out | 1 | vctrl driven to vmid |
| osc_en | out | 1 | oscillator on (the output buffer follows it) |
| lock, lol, flock, cal_fail | out | 1 each | status |
| wide | out | 1 | wide lock window for the pfd |

## Registers

Writes are taken on the rising edge of ref_clk while reg_we is 1. A value out of range is clamped
and reads back clamped. The register file is reset by rst_n itself, not by the synchronised
reset, so a write on the first ref edge after rst_n rises is kept. This is safe because a register
flop holds its reset value until it is written, so its release cannot meet a changing input.

| addr | name | bits | reset | range and rule |
|---|---|---|---|---|
| 0 | STATUS | [15] lock [14] lol [13] flock [12] cal_fail [11] cp_en [10] preset [9] osc_en [8] div_rst [7] standby [6] spread profile running [5:0] bank | 0x0520 | read only |
| 1 | CONTROL | [0] spread_en [1] standby [2] recal_en [3] skip_search | 0 | other bits read 0 |
| 2 | CODE | [5:0] search start code, or the baseline with skip_search | 32 | 0 to 63 |
| 3 | PHASE_FRAC | [15:0] phase step fraction F_PH | 34734 | 0 to 34734, so the offset stays at least 0.47; refused during a phase step |
| 4 | SPREAD_DEPTH | [13:0] top of the offset u | 9829 | 16 to 9829; refused while spread_en or the profile runs |
| 5 | SPREAD_STEP | [11:0] step of u a feedback cycle, 1/256 code | 1073 (4.19) | 1 to 2047; refused like SPREAD_DEPTH |
| 6 | LOCK_RUN | [5:0] consecutive inwin cycles for lock | 32 | 8 to 63 |
| 7 | LOL_RUN | [5:0] consecutive inwin-low cycles for loss of lock | 32 | 8 to 63 |
| 8 | LOL_DIFF | [3:0] count difference in 64 cycles for loss of lock | 2 | 2 to 15 |
| 9 | NOLOCK | [9:0] cycles from cp_en to cal_fail without lock | 600 (4 us) | 150 to 1023 |
| 10 | TAIL | [3:0] tail code, [4] hold, [5] amplitude search running (read only) | 0x0008 | a write with hold 1 puts [3:0] in force and skips the amplitude searches; hold 0 returns the code to them, and the code in force stays until the next search. [3:0] reads the code in force |
| 11 | AMP_WAIT | [5:0] reference cycles from a tail step to the comparator reading it | 16 | 4 to 63 |

Addresses 12 to 15 read 0. A refused write leaves the register as it was, and the read-back
shows it. We refuse these writes because the fb domain reads the values as quasi-static data
without a handshake.

## Sequence

| step | outputs | length |
|---|---|---|
| reset | osc_en 0, div_rst 1, preset 1, cp_en 0, code 32, tail 8, p 14 | |
| start-up | osc_en 1, code 63; the divider runs for the last WARM cycles so the fb domain leaves reset | T_START = 45 cycles (0.3 us) |
| amplitude at code 63 | divider held, tail searched on amp_high | 72 cycles (0.48 us), 90 when the result is 1 |
| search | preset 1, cp_en 0, code from CODE, races as below | 2.5 to 5.5 us |
| amplitude at the baseline | divider held, tail searched again | 72 or 90 cycles |
| phase step | coarse then fine, below | up to 0.5 us |
| pump | preset 0, cp_en 1 | lock in about 0.25 us |
| lock | lock 1, loss of lock watched | |

skip_search and CODE written by ref edge 40 after the release of rst_n are taken when the
start-up wait ends. The frequency search and the amplitude search at code 63 are then skipped,
flock rises, the amplitude is searched at the stored code and the phase step starts on it. This is
how a chip keeps its calibration, and the model's long runs start near lock with it. A TAIL write
with hold set skips the amplitude searches as well. cal_fail stops the sequence with preset 1 and
cp_en 0 and holds until reset.

### Amplitude calibration

The tank's swing is set by the tail code. The comparator amp_high reads 1 when the tank's
differential peak is above its threshold (about 0.75 V), and the logic looks for the least code
that reads 1. It searches twice. The first search runs at code 63, where the bank is fullest and
the swing least, so that every code the frequency search visits swings at least as much. The
second runs at the baseline after FLOCK, before the phase step. The tail's pull on the tank
frequency (about 0.45 MHz a code) falls within the search's residual of half a bank step, so the
baseline is not searched again.

The search is a successive approximation from the MSB. Each step sets a trial code, waits
AMP_WAIT + 2 reference cycles and reads amp_high. A trial that reads 0 is kept, so after four
steps the search holds the largest code that reads 0, and the result is one code above it. When
every trial read 1, code 0 is read in a fifth step. The search ends in cal_fail when code 15 still
reads 0 (the tank cannot reach the threshold, or the comparator is stuck low) or when code 0
already reads 1 (stuck high), with preset held as for the other causes.

AMP_WAIT covers the tail's step, the tank's envelope and the detector's held node, and is to be
set from the detector's measured settling. amp_high leaves a comparator latched on the same
rising edge of ref_clk, so a single flop takes it one cycle later and no synchroniser is needed.
The decision of a step therefore reads the comparator's latch of AMP_WAIT cycles after the trial.

The code is held in lock, in standby and through a relock from standby. We do not track in lock:
with one threshold the code would toggle between two neighbours every count, a frequency
modulation that neither the lock detector nor the noise estimate would see. A recalibration after
loss of lock (recal_en) searches the amplitude at code 63 and at the new baseline again.

### Frequency race and search

Each comparison holds the divider for RST_CYC = 3 ref cycles and releases it on ref edge 0. W(g)
ref edges then race W(g) feedback edges (W = 8, 16, 32, 64, 128 for gain 16, 8, 4, 2, 1), and the
decision is taken at ref edge K + 1.

- Slow if the feedback count by ref edge W is W - 2 or less.
- Else fast if the count by ref edge K is K + 1 or more (K = 16 at gain 16, else W). This catches
  a feedback faster by more than b a period, whose first edge beats ref edge 1, so the pfd pairs
  feedback edge k with ref edge k - 1 and early reads low.
- Else fast if early was 1 at ref edge W.

The divider's k-th edge comes at k N T_vco + b after the release, with b the restart latency. The
last raced divide cycle is shortened by B_CYC = 5 oscillator periods (p = 9, so p3 stays 1 and the
change stays inside the divider's 24 to 31 group). That takes B_CYC T_vco out of the race's
lateness L = t_logic + b + t_early and leaves r = L - B_CYC T_vco. The W-th feedback edge then
trails ref edge W by r + W N (T_vco - T_out), T_out the period at 4.5 GHz. A slower code only adds
lateness, because W N grows faster than B_CYC, so the bound is taken where the race is close:
B_CYC T_out must not exceed the least L. W(g) >= 2 r_max / (g s T_ref) then follows.

| corner | b (divider bench and timing fit, eight D1 phases) | t_early (pump bench) | L with t_logic 0.5 ns | L_min / T_out | r at 4.5 GHz |
|---|---|---|---|---|---|
| tt | 0.769 to 1.158 ns | 14 ps | 1.283 to 1.672 ns | 5.77 | 0.172 to 0.561 ns |
| ss | 0.925 to 1.315 ns | 25 ps | 1.450 to 1.840 ns | 6.53 | 0.339 to 0.729 ns |
| ff | 0.708 to 1.097 ns | 14 ps | 1.222 to 1.611 ns | 5.50 | 0.111 to 0.500 ns |

With r_max = 0.729 ns, s = 0.0024 (11 MHz a code) and T_ref = 6.667 ns, W1 must be at least 91.1,
against the 128 of the logic, so the rule keeps more than its factor of 2 at every corner. The b
figures are from the divider as mended for the flattened bias, with the releases spread over D1's
cycle (docs/divider.md). The logic bench's search cases still take a lateness of 1.19 and 1.91 ns,
from the cell before that mend, which bracket L above. t_logic
is an estimate until the routed delay is known, and B_CYC and W are to be derived again when b,
t_early or t_logic change.

Fast raises the code. The search starts at CODE with gain 16, and the gain halves on each change
of direction and on a pin at 0 or 63. A change of direction at gain 1 is FLOCK, with the slow code
of the last two as the baseline. A pin at gain 1 on code 0 or 63 is FLOCK on that code, because
the fine range reaches past the end of the bank. A target beyond the fine range then ends in
cal_fail from the phase step's limits or from NOLOCK. A window without a feedback edge is
cal_fail.

### Bank settling

A bank bit switched off leaves the tank low for a while, so the divider is never released within
BANK_WAIT = 3 ref cycles (20 ns, covering the 15 ns allowed for the bank to settle) of a code
change. The wait is taken from a counter of ref edges since the code or the tail last changed,
whatever changed it, so the search's moves, FLOCK's +1, a recalibration's start code, skip_search's
stored code and the last step of an amplitude search all pass through it. This assumes the tail's
own step settles within the same 15 ns. A relock keeps its code and waits only for the oscillator.
Every bench checks each release of the divider against the last code change.

### Phase step

The divider is restarted on a ref edge, so the feedback starts late by b. The fraction is offset
to PHASE_FRAC (N = 29.53, 0.47 of an oscillator period earlier a cycle) until early goes from 0
to 1, and the modulator then idles at N = 30. The fb domain learns this two to four feedback
cycles late, so a fine stage follows. It moves the feedback edge one oscillator period at a time
by one divide cycle of 31 or 29, reading early RT_WAIT = 6 cycles after each, earlier while it
reads 0 and has not read 1, later while it reads 1. The first 0 after a 1 ends the step, with the
feedback edge after its reference edge by less than one oscillator period plus RT_WAIT cycles of
drift. cal_fail follows when early does not rise within PH_MAX = 63 cycles or after RT_MAX = 31
fine steps. The fine stage gains one period less the drift of about seven cycles a step, so it
converges while the residual frequency error is under about 0.47 % (two codes).

### Lock and loss of lock

With the pump on, the Gray count is read in windows of 32 ref cycles. Lock rises when inwin has
been 1 on LOCK_RUN consecutive cycles and the last window held 31 to 33 feedback edges. Loss of
lock needs lock first, and is either inwin low on LOL_RUN consecutive cycles or a difference of
LOL_DIFF or more between the feedback edges of the last two windows (64 cycles) and 64. Loss of
lock drops lock and sets lol.

lol is sticky. Only a reset or the lock of a recalibration clears it, so a set lol means the loop
lost lock and has not been calibrated again since. Without recal_en the pump stays on and lock
may qualify again, with lol still set. With recal_en a loss of lock starts a search from CODE
(preset 1, cp_en 0) and the phase step. A loss of lock before the recalibrated loop has held lock
for RECAL_HOLD = 4800 cycles (32 us, one spread period) is cal_fail. NOLOCK counts only until the
first lock after cp_en.

### Spread

The profile runs in the fb domain while cp_en is on and spread_en is set. The offset u (14 integer
and 8 fraction bits) climbs by SPREAD_STEP a feedback cycle to SPREAD_DEPTH and comes back to 0,
saturating at both ends, and the MASH takes F = 65535 - u, so N = 29 + F/65536. With the reset
values the period is 4692 feedback cycles (31.28 us) and the mean N is 29.925. Clearing
spread_en turns the profile down at the same rate, and the modulator idles at N = 30 only when u
reaches 0. wide is high while spread_en is set or the profile runs, and for WIDE_HOLD = 256 cycles
(1.7 us, about six time constants of the loop's zero) after the profile stops.

### Standby

Standby (CONTROL[1]) is taken once the pump is on. It sets osc_en 0, div_rst 1, cp_en 0 and
preset 0, and keeps bias, codes and the profile's position. We keep preset at 0 so the filter holds
vctrl at its locked value, which starts the relock close to the locked frequency. A preset to
vmid would start it up to the whole fine range away. The profile's offset is not cleared by
div_rst and fb_clk stops, so it resumes where it stopped. A long standby lets vctrl leak, and a
relock that cannot lock then ends in NOLOCK. Clearing standby relocks. The oscillator starts
(T_WAKE = 30 cycles, 0.2 us), the phase step runs with the held code, and the pump turns on.

## Crossings

- rst_n is asserted asynchronously and released by two flops in each domain.
- Feedback edges reach the ref domain as an 8-bit Gray count, registered in fb and taken by two
  flops in ref, so each sample is a valid count. The flow needs a bus-skew constraint under 5 ns
  on it.
- go, ret_tog, spread_en and cp_en (the profile's gate) cross into fb by two flops each. frac,
  ret_dir, race_last and the spread depth and step are held steady whenever the fb domain reads
  them.
- The profile's running flag returns to ref by two flops.
- div_rst clears the MASH, p and the race cycle count asynchronously. It is raised and released
  while fb_clk is stopped, so its release cannot meet a feedback edge.
- early and inwin are taken on the falling edge of ref_clk, half a period from their change.
- amp_high is taken by one flop on the rising edge of ref_clk, a whole period after the
  comparator's latch on the edge before.
- tail and bank are quasi-static controls of the analog, changed only by ref_clk flops.

## Timing

| budget | steps | total |
|---|---|---|
| cold lock | start-up 0.3 + amplitude 0.6 + search 5.2 (worst measured, start-up taken off, bank waits in) + amplitude 0.6 + phase 0.5 + pump and qualification 0.6 us | 7.8 us against 10 us |
| relock | start-up 0.2 + phase 0.4 + pump 0.8 + qualification 0.3 us | 1.7 us against 2 us |

An amplitude search costs four steps of AMP_WAIT + 2 cycles (72 cycles, 0.48 us), or five (0.6 us)
when the result is 1. A race costs RST_CYC (which covers BANK_WAIT) plus W + 2 ref cycles. The
search takes 7 to 12 races (60 random targets at b_min 1.91 ns), so the bank waits add at most 0.24
us. The cold start can miss the 6 us stretch row, because one B_CYC serves corners whose lateness
differs by 0.94 ns and the two amplitude searches add 0.96 us (the loop model gives 6.23 us at tt,
5.62 at ss and 5.65 at ff).

fb_clk is timed at 5.0 ns. The MASH takes its fraction from a flop, and the profile's
saturation flags are set a cycle ahead, so the longest fb paths are the MASH's three-input sum on
to p and the 22-bit step of u. A quick check at the slow corner (Yosys and abc on the slow
Liberty, OpenSTA with ideal clocks, no wire loads and no resizing) gives -0.08 ns on the step of
u at 5.0 ns and -2.05 ns in the ref domain, against +0.19 and -2.42 ns for the logic before the
spread and the registers. It is no sign-off figure, and the flow must close both.

## Benches

`python3 tests/rtl/run_benches.py` compiles each bench with `iverilog -g2012`, runs it with
`vvp`, and synthesises the logic with Yosys (read_slang, synth, dfflibmap and abc on
`sg13g2_stdcell_typ_1p20V_25C.lib`). It prints `failures`, `cases`, `unknown_outputs`, `cells`
and `area_um2`, and exits non-zero only when a bench does not compile or finish or the synthesis
fails. Outputs go to `build/run/logic/`. Every bench is bounded in ref cycles and uses fixed
seeds. `tests/rtl/pll_beh.sv` is the behavioural analog. Its oscillator falls 11 MHz a code, its
divider restarts with latency b_min plus the wait for an oscillator edge, its pump is
proportional (optionally with an integral term) and clamped to a fine range, and vctrl holds its
last value while preset and cp_en are both 0. Its amplitude comparator reads 1 from a target tail
code on, with the held node following the tail 90 ns late (under the 107 ns of AMP_WAIT), and can
be stuck at either level. It checks every release of the divider against the last code or tail
change.

| bench | cases | checks |
|---|---|---|
| tb_mash | 9 | sum of y over 2^16 steps equals F, y in -1 to 2, phase error under one period, idle cleared |
| tb_search, at b_min 1.19 and 1.91 ns | 31 + 31 | targets across the bank, a steep bank, a dead divider, end codes on, beyond by a fraction, 1.5 codes and beyond the fine range, bank waits |
| tb_search_stat, both b_min | 200 + 200 | seeded random targets, all within one code |
| tb_phase, F_PH 34734 and 0 | 11 + 11 | cold start from several phases, step end, lock, stuck pump |
| tb_reset | 5 | no unknown output (tail included) through reset and release |
| tb_loop | 16 | registers, status, skip_search, standby and relock, loss of lock three ways, recalibration, cal_fail after it, a second recalibration after RECAL_HOLD, aligned crossing, bank waits |
| tb_amp | 17 | amplitude targets 1, 7, 8 and 15 at both searches, with their lengths; target 0, a target beyond code 15 and a comparator stuck high or low end in cal_fail; a lower target at the baseline than at code 63; 4000 cycles in lock with the comparator moved both ways and no tail step; the code kept through standby and relock; the searches again on a recalibration; TAIL and AMP_WAIT reset values, clamps and a longer wait; the TAIL override from start-up and in lock; bank and tail waits |
| tb_spread | 4 | two periods at full depth and a shallow profile, clearing on the way up, bank waits |

The crossing case holds the feedback on the reference and resolves each Gray bit that changes
within 0.2 ns of a ref edge to its old or new value at random with a fixed seed.

## Results

From the run of these defaults (behavioural model, not a figure of the circuits), all 535 cases
pass and no output is unknown after reset.

| figure | value |
|---|---|
| code error over 200 random targets | -0.21 to +0.92 (b_min 1.19 ns), -0.86 to +0.57 (1.91 ns) |
| reset release to FLOCK, amplitude search at code 63 included | mean 569 and 635, worst 794 and 895 cycles (5.29 and 5.97 us) |
| amplitude search | 72 cycles (0.48 us), 90 (0.60 us) when the result is 1 |
| phase step end after the reference | 0.00 to 0.28 ns |
| cold start to lock | 6.03 us at most, ideal pump |
| relock after standby | 0.70 us |
| spread period, mean N | 31.28 us, 29.92498 against 29.92500 from F |
| synthesis | 2355 cells, 37 300 um² (typ Liberty, Yosys and abc) |

The OpenROAD flow (both clocks, the output delay on p, the crossing constraints) has not been run.
