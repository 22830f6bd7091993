# nagare-spread

A 4.5 GHz fractional-N charge-pump PLL for the half-rate transmit clock of a 9 Gb/s serial link,
on IHP SG13G2 (1.2 V +-5 %, -40 to 125 C), from a 150 MHz reference: an NMOS cross-coupled LC
oscillator with a MOS varactor and a 6-bit cap_cmim bank, a CML 2/3 cell and three TSPC 2/3 cells
dividing 16 to 31, a tristate PFD, a current-steering charge pump with a replica amplifier, a
passive second-order filter, a beta-multiplier bias and a CML-to-CMOS output buffer, all
hand-written SPICE on the kit's devices. A digital front end sets the bank before the pump takes
over: a frequency estimator races reference and divider edges, a binary search halves its gain on
each change of direction until FLOCK, and a phase estimator offsets the modulator's fraction to
pull the feedback edge onto the reference (after An All-Digital Frequency Locked Loop with a Pulse
Output Direct Digital Frequency Synthesizer and an Adaptive Phase Estimator, sections II and
III.B). The 0.5 % triangular down-spread runs through the real divider and a MASH 1-1; it is not
built yet at this landing (see Pending).

This landing is the first closed loop: every analog block as a first-cut transistor schematic with
estimated wire loads, the loop closed in ngspice at the typical corner, the behavioural loop model
with the real logic, and the logic of the search and the phase step. Nothing is drawn yet.

```
 ref 150 MHz ──┬───────────► pfd ──up/dn──► cp ──► vctrl ──┬── lpf (R, C1 | C2)
               │   early, inwin ▲  ▲ wide    ▲ preset, cp_en │    C1 plate ◄── cp (preset)
               │             fb │  │         │              ▼
               │          divider ◄── tank ◄── osc_core + coil ──► outbuf ──► clkp/clkn 4.5 GHz
               │   p[3:0], div_rst ▲           ▲ bank[5:0], osc_en
               └──► nagare_ctrl (SystemVerilog; ref_clk and fb_clk domains)
                     sequencer · frequency race · binary search · phase step · MASH 1-1 · lock
   bias (beta multiplier) ─► ib_cp, ib_osc, ib_div, ib_buf; vmid 0.65 V to the preset
```

## The two commands

    make loop     # the main job: the closed loop on transistors at tt (loop bench), its figures,
                  # and the lock-transient plot docs/lock_transient.png
    make test     # the tests (pytest: measurement code, benches' known answers, model, logic)

Both start by installing what the project imports (`pip install -r requirements.txt`). The tools
come from the machine: ngspice 45, OpenVAF, Icarus Verilog, Yosys, the IHP SG13G2 kit under
`$PDK_ROOT`, and **`signoff`**, the project's sign-off tool, which `make loop` and CI run. CI
(`.ci/run`) installs the Python packages, runs `make test`, runs `signoff run signoff/pll.toml`
whole, and prints `signoff/pending`. The last line of `signoff run` is its verdict: **only SIGNOFF
PASS is signed off**; SIGNOFF OPEN means every miss is on the pending list, which is the state of
this landing.

## Results

View: *schematic* = the transistor cells with estimated wire loads (no layout yet), *model* = the
behavioural loop fitted to the block benches at that corner. Every figure names the command that
made it; `signoff sim signoff/pll.toml BENCH --corner C` runs the same bench as signoff does.

Figures of one `signoff run signoff/pll.toml`, the one `.ci/run` made on a clean clone of commit
be305e1 (the cells and model of this landing, unchanged since), at the locked corners tt (1.2 V,
27 C), ss (1.14 V, 125 C, worst-case passives), ff (1.26 V, -40 C, best-case passives). "Met" and "not met" are against the specification's rows; rows on the
pending list are marked pending.

| row | figure (bench) | tt | ss | ff | limit | view | state |
|---|---|---|---|---|---|---|---|
| 1 cold_lock | cold_lock_us (model) | 4.01 | 4.66 | 4.67 | <= 10 us | model | met (stretch 6 us: met) |
| 2 relock | relock_us (model) | - | - | - | <= 2 us | model | pending: standby not built |
| 3 bank_low | f_low_ghz (osc) | 4.082 | 3.967 | 4.204 | <= 4.4 GHz | schematic | met (schematic; the row asks for extraction) |
| 3 bank_high | f_high_ghz (osc) | 5.109 | 4.994 | 5.196 | >= 4.6 GHz | schematic | met (schematic) |
| 3 bank_overlap | overlap_mhz (osc) | 164 | 139 | 173 | >= 1 MHz | schematic | met (schematic) |
| 4 spread, spread_lol | spread_pct, spread_lol_flags (model) | - | - | - | 0.45 to 0.55 %, 0 | model | pending: spread not built |
| 5 jitter | jitter_ps (model) | - | | | <= 1.5 ps | model (estimate) | pending: noise estimate not built |
| 6 ref_spur | ref_spur_dbc (pump) | -72.9 | -71.4 | -71.1 | <= -42 dBc | schematic | met (schematic) |
| 7 duty | duty_pct, 30 samples (buffer) | 48.81 to 51.28 | 47.30 to 50.59 | 49.31 to 51.32 | 47 to 53 % | schematic, mismatch | met |
| 8 power | power_mw (loop, deck A) | 16.74 | | | <= 36 mW | schematic | met (schematic); analog blocks only (the logic's power waits for the flow) |
| lock_typ | residual_ps (loop, deck A) | 3.3 | | | <= 50 ps | schematic | met (schematic) |
| freq_typ | fout_mhz (loop, deck A) | 4499.86 | | | 4495.5 to 4504.5 MHz | schematic | met (schematic) |
| lock_corners, freq_corners | residual_ps, fout_mhz (loop) | (as above) | 17.5 ps, 4499.61 MHz | no figure: deck A hit its 70-minute time-out | as above | schematic | pending (ff) |
| model_agreement | step_error_pct (loop, deck B) | - | - | - | <= 20 % | model and schematic | pending: deck B not built |
| logic_bench, logic_cases, logic_reset | failures, cases, unknown_outputs (logic) | 0, 480, 0 | | | 0, >= 8, 0 | RTL (Icarus) | met |
| logic_route, _setup, _hold | flow.* | - | | | 0, >= 0 ns, >= 0 ns | flow | pending: flow not built |

Further figures of the same run (not rows): the fitted loop at the lock point, crossover
3.04 MHz and phase margin 60.6 deg at tt (model bench; pump bench from the measured impedance
of vctrl: 3.03 MHz, 60.7 deg); deck A's start error 743 ps at tt (1028 ss) and its cost (about 170 k points, about 70 minutes a
corner with every core busy). Deck A places the reference's first edge 1 ns before the feedback edge that the divider's measured
restart latency predicts; the start error it prints is the one that came (fb's first edge came
early or late by the spread of that latency). The lock transient: `docs/lock_transient.png` (deck
A of the same run, tt, schematic).
The model's cold start: `docs/model_cold_tt.png` (model, tt).

## Pending

`signoff/pending` is the one list of what is not met: every row of the specification not yet met,
and every part not built yet (the logic's loss of lock, spread, standby, registers and
recalibration; the flow; deck B; the noise estimate; the layout; three of the four planted
faults), each with its reason. One planted fault is built and checked by `signoff run` (the
search that never halves its gain, `tests/faults/search_gain_fixed.patch`, against the logic
bench). The main open design items: the closed loop on transistors at ss and ff (notes/failures.md);
the divider miscounts at ss (a fix measured on copies is in `notes/divider-ss.patch`); the
oscillator's fine range after a warm-up from -40 to 125 C is 1.4 MHz short of 30 MHz above lock;
its bulk junctions see up to 1.77 V against a 1.5 V budget.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one block a file: pfd, cp, lpf, osc_core, coil, div_cml23, div_tspc23, bias, outbuf (the leaves signoff lists), and the parents vco, divider, nagare_analog |
| `benches/` | the block benches (osc, divider, pump, buffer, bias), deck A of the loop bench, the shared ngspice runner and the measurement code |
| `model/` | the loop model: `osc.va`, the fits, the decks, `pll.py` (the `model` and `loop` benches) |
| `rtl/` | the logic, `nagare_ctrl` and its modules |
| `tests/` | pytest; `tests/rtl/` the logic's Icarus benches; `tests/cases/` inputs the project writes |
| `signoff/` | `pll.toml` (benches, cells), `pll.limits.toml` (the locked rows), `pending` |
| `docs/` | one page a block, the review table (`review.md`), plots |
| `doc/design_review.rst` | the cases of the second reading of the plan and where each stands |
| `notes/` | design failures (`failures.md`), the decks' cost (`cost.md`) |
