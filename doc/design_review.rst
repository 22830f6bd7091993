Design review: cases from a second reading of the plan
======================================================

Six cases found by reading the plan and the specification (nothing simulated when they were
found). Each entry says, in short, what the case is, what was run or changed for it, and where it
stands. The project's review table for the first round (R1 to R11) is in ``docs/review.md``.

1. inwin blind to an early feedback edge
----------------------------------------

*Case.* If inwin only asked whether UP and DN had ended before the reference edge delayed by the
reset and the window, a feedback edge that leads the reference by any amount would read as in the
window: DN rises with fb, UP with ref, and both end one reset after ref. With the output 1 % high
and vctrl at its limit, inwin would drop only while fb slips past ref, lock would rise and stay,
and the phase step would always hand over with fb early.

*Status: fixed in the pfd cell.* inwin samples "UP and DN both low" a window plus a reset after
the *first* of the two edges, whichever it is (an SR latch set by the first state's rise starts the
delay chain), so it falls for an early fb as well as a late one. The pump bench's pfd timing
(``benches/pump.py``, ``pfd_timing``) bisects both sides, fb early and fb late, for each window
(``window_sides_s``), and fails unless inwin reads 0 with fb 0.5 ns early (1.4 ns with the wide
window) and 1 with the edges together. The 1 %-high case belongs to
loss of lock, which is not built yet; it is on the pending list (``logic_lol``) with this case as its
first bench case.

2. No allowance for drift after calibration
-------------------------------------------

*Case.* The bank code is fixed at a cold start at -40 C; the chip then warms to 125 C. The fine
range counts spread, the -1 % step and the search residual but no drift, and every bench
calibrates where it measures, so no row sees it.

*Status: measured, still open (listed as* ``osc_drift`` *).* ``python3 benches/osc.py --drift`` (tt
process, code 32, schematic): at 0.65 V the frequency falls 29 MHz from -40 to 125 C, and moves
-347 MHz/V with the supply. Calibrated cold with a full step of residual on the same side, 28.6 MHz
remain above the lock point at 125 C, 1.4 MHz short of the 30 MHz asked, before any supply drift.
The rule for the next oscillator pass: size the varactor for the fine range plus the measured
temperature and supply drift on both sides, with a full step of residual.

3. The phase step can end on fb's falling edge
----------------------------------------------

*Case.* early is fb's level sampled on ref; if the step ends on any flip of early, it can end when
fb's falling edge passes ref, with the rising edge a whole high time early, and the first pump
pulse throws vctrl out of its range.

*Status: fixed in the pfd and the logic.* early is now the pfd's DN *state* (fb arrived, ref not
yet) sampled on ref, not fb's level, so fb's falling edge does not move it. The logic restarts the
divider on a reference edge before the phase step, so fb starts late by the restart latency, and
the coarse step ends only on early going 0 to 1; the fine stage ends only on a 0 after a 1. The
logic bench (``tests/rtl/tb_phase.sv``) runs the cold start from several starting phases of the
oscillator. Relock from held codes is not built yet (``logic_standby``); its bench takes the same
several phases.

4. 0.2 us averages hide a model error
-------------------------------------

*Case.* With a 3 MHz crossover most of the step response falls inside the first 0.2 us average;
a model with 45 % too little loop gain would pass a 20 % limit on 0.2 us averages while the
frequencies differ by 28 % 70 ns after the step.

*Status: not built yet (listed as* ``deck_b`` *and* ``pll:spec:model_agreement`` *).* Deck B is not
built at this landing. The rule it will follow is written into the pending row: compare model and
transistors on output frequency averaged over one reference period (30 output cycles), from the
step onwards, with the 20 % limit unchanged. (The model's own step run in ``model/pll.py`` still
averages over 0.2 us; it is printed, not compared.)

5. Clearing spread mid-profile raises a false loss of lock
----------------------------------------------------------

*Case.* Clearing spread at the bottom of the profile steps N from 29.85 to 30 and shrinks the window
from 0.6 to 0.15 ns at once: a 22.5 MHz step during which fb is late by over 150 ps for about 40
cycles, more than the 32 that raise LOL.

*Status: not built yet (listed as* ``logic_spread`` *).* Neither the spread profile nor loss of lock
is built. The rule is in the pending row: when spread is cleared, let the profile return to u = 0
before idling the modulator, and keep the wide window until the loop has settled; the logic bench
takes this case when spread lands.

6. The power row leaves out the logic
-------------------------------------

*Case.* power_mw comes from transistor deck A, which holds the analog blocks only; the routed
logic's power (up to 2 mW in the budget) is in no figure.

*Status: still open (listed as* ``power_logic`` *).* The logic has not been through the flow, so
its routed power is not known. The rule: power_mw is deck A's supply power plus the routed logic's
typical power from the flow with both clocks running, held to 36 mW. Until then the loop bench's
power_mw is the analog blocks alone and says so.
