"""Deck A of the loop bench: the whole PLL on transistors at one corner, started near lock, run to settle.

Every analog block is its transistor cell (nagare_analog, from $SIGNOFF_NETLIST and the parents in
cells/). The logic's outputs hold still in lock with spread off, so they are kit tie cells here (bank
code, modulus 30, osc_en), but for preset, cp_en and div_rst, which kit inverters switch once at the
hand-over, as the logic does: until then the preset holds vctrl and C1 at vmid. The bank code comes
from the model's calibration at this corner (the code nearest 4.5 GHz, the one the search lands
on); the calibration's vctrl for 4.5 GHz with it is the initial condition, and the preset then
takes vctrl to vmid, as in the product, so the loop starts with the frequency error of vmid against
that vctrl (printed as vctrl_from_calibration_mv). The reference's first edge
is placed 1 ns before the predicted first feedback edge, so the loop starts with fb 1 ns late.

Figures (transistors, schematic with estimated wire loads):
  residual_ps  worst phase error fb - ref over the last 20 reference cycles
  fout_mhz     output frequency (clkp) over the 600 output cycles of those 20 reference cycles
  power_mw     mean supply power of every analog block over those cycles

Length: the loop's answer to a 1 ns start error is an undershoot to about -0.4 ns some 20
reference cycles in, then a slow tail (the filter's zero sits at fc/4.9); on transistors at tt it
came within 50 ps after about 80 cycles and within 25 ps after 93 (notes/cost.md, run 2), and at
ss and ff the undershoot was deeper (-0.48 and -0.61 ns) and the return slower. The deck therefore
runs 105 reference cycles of settling from the first edge pair, then the 20 it judges.

Integration: trap with a largest step of 1/30 of an oscillator cycle (about 7.4 ps) and the
truncation-error fudge factor trtol at 20 (ngspice's default 7). Once the bias and the tank have
settled, the truncation-error control sets the step at the output buffer's and the divider's CMOS
edges: 270 points a ns with the defaults, 190 with trtol = 20, 225 at 50 steps a cycle (measured at
tt on this deck): about 170 k points for the run. The coarser step warps the tank's frequency by
about 0.24 % more than the oscillator bench's 50 steps a cycle (trap: about (2 pi / steps)^2 / 12),
about 11 MHz at tt, which the loop takes out with the start error; the phase error at the
reference's edges, which the rows judge, is read from edges interpolated between points.
"""

import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure, spice  # noqa: E402
from benches import tail as tail_code  # noqa: E402

F_REF = 150e6
N = 30
T_REF = 1 / F_REF
LATE = 1e-9                 # fb starts this much after ref
SETTLE_CYCLES = 125         # reference cycles from the first edge pair to the end (833 ns)
LOADS = """* loads: the logic's inputs (fb_clk, early, inwin, amp_high) and the serialiser's clock pins
xlfb fbl fb vddb 0 sg13g2_buf_1
xlea eal early vddb 0 sg13g2_buf_1
xlin inl inwin vddb 0 sg13g2_buf_1
xlam aml amp_high vddb 0 sg13g2_buf_1
cclkp clkp 0 50f
cclkn clkn 0 50f"""
LAST = 20                   # reference cycles judged at the end
STEPS_PER_CYCLE = 30        # largest step: 1/30 of an oscillator cycle (see the note above)
T_RELEASE = 100e-9          # preset and div_rst fall, cp_en rises: bias, oscillator and preset settled from power-up
RUN_MINUTES = 70           # the deck's own time-out, under the loop bench's 80 in signoff/pll.toml
C1_NODE = "xdut.c1"           # the filter's C1 top plate (nagare_analog net c1), started at vctrl's value
# A kit cap_cmim is a 55 mOhm resistor into its capacitor: with uic, .ic sets the outer node only,
# and the capacitor behind it would start empty and pull the node down. Each capacitor on vctrl and
# C1 is started through its inner node too.
START_CAPS = {"vctrl": ["xdut.xlpf.xc2.1", "xdut.xvco.xcore.xcv1.1"],
              "c1": [f"xdut.xlpf.xc1{u}.1" for u in "abcd"]}


def bits(code, width):
    return [(code >> i) & 1 for i in range(width)]


def deck(s, code, vctrl0, t_first_ref, t_stop, f_vco, probe=False):
    """The text of deck A.

    The run starts from power-up (uic: the supply is on, every node but vctrl, C1 and a small kick
    on the tank starts at 0 V): the operating point of a deck with a cross-coupled oscillator, CML
    latches and TSPC stages is not found reliably by ngspice's op, while the bias's start-up and the
    oscillator settle in under 80 ns from power-up. The logic's static outputs (bank code, p = 14,
    osc_en, en, wide 0) are its output rails. preset, cp_en and div_rst, which the logic changes at
    hand-over, come from kit inverters: preset on, pump off and divider held until T_RELEASE.
    """
    names = [f"b{i}" for i in range(6)] + [f"t{i}" for i in range(4)] + [f"p{i}" for i in range(4)] + ["osc_en", "en", "wide"]
    levels = bits(code, 6) + tail_code.bits(s.corner) + bits(N - 16, 4) + [1, 1, 0]
    ties = [f"v_{name} {name} 0 {{vdd}}" if level else f"v_{name} {name} 0 0" for name, level in zip(names, levels)]
    step = 1 / (f_vco * STEPS_PER_CYCLE)
    t_half = T_REF / 2
    saves = "v(ref) v(fb) v(clkp) v(vctrl) v(xdut.vmid) i(vsup)" + (" v(xdut.outp) v(xdut.outn)" if probe else "")
    return f"""* deck A: nagare-spread closed loop on transistors, fb {LATE * 1e9:g} ns late at the start
{s.includes()}.include "{spice.ROOT}/cells/vco.spice"
.include "{spice.ROOT}/cells/divider.spice"
.include "{spice.ROOT}/cells/nagare_analog.spice"
vsup vdd 0 {{vdd}}
* the bench's own kit cells (reference receiver, hand-over inverters, loads) on their own supply
vbench vddb 0 {{vdd}}
* reference: 150 MHz with 50 ps edges through 50 ohm into a kit buffer (the pad's receiver)
vrefsrc refsrc 0 pulse(0 {{vdd}} {t_first_ref - 25e-12:.6e} 50p 50p {t_half - 50e-12:.6e} {T_REF:.6e})
rref refsrc refin 50
xbref ref refin vddb 0 sg13g2_buf_2
* the logic's outputs that hold still in lock with spread off: their rails (each its own source,
* so that i(vsup) is the analog blocks' supply current alone)
{chr(10).join(ties)}
* hand-over as the logic makes it: until {T_RELEASE * 1e9:g} ns the preset holds vctrl and C1 at
* vmid, the pump is off and the divider held; then preset falls, cp_en rises and the divider is
* released, each through a kit inverter
vgo go_n 0 pwl(0 {{vdd}} {T_RELEASE:.6e} {{vdd}} {T_RELEASE + 50e-12:.6e} 0)
xigo cp_en go_n vddb 0 sg13g2_inv_1
vpre pren 0 pwl(0 0 {T_RELEASE:.6e} 0 {T_RELEASE + 50e-12:.6e} {{vdd}})
xipre preset pren vddb 0 sg13g2_inv_1
vrst rstn 0 pwl(0 0 {T_RELEASE:.6e} 0 {T_RELEASE + 50e-12:.6e} {{vdd}})
xirst div_rst rstn vddb 0 sg13g2_inv_1
xdut ref fb clkp clkn vctrl b0 b1 b2 b3 b4 b5 t0 t1 t2 t3 p0 p1 p2 p3 div_rst cp_en preset osc_en en wide early inwin amp_high vdd 0 nagare_analog
{LOADS}
.ic v(vctrl)={vctrl0:.4f} v({C1_NODE})={vctrl0:.4f} {' '.join(f'v({n})={vctrl0:.4f}' for group in START_CAPS.values() for n in group)}
+ v(xdut.outp)={s.vdd + 0.1:.3f} v(xdut.outn)={s.vdd - 0.1:.3f}
.option method=trap
.tran {step:.4e} {t_stop:.6e} 0 {step:.4e} uic
* batch run (no .control): the saved vectors stream to deck_a.raw as the run goes, so memory
* stays flat over 100 k points and the file's growth shows the progress; acct prints the cost
.save {saves}
.options acct trtol=20
"""


def run_transistor_decks(s, fit):
    """Run deck A at the corner of s from the fit's calibration; print its figures; return them."""
    code, vctrl0 = fit.calibration(F_REF * N)
    f_vco = fit.frequency(code, vctrl0)
    # The first fb edge after release: the divider's restart latency b plus N oscillator periods.
    t_fb = T_RELEASE + fit.restart_latency_s + N / f_vco
    t_first_ref = t_fb - LATE
    t_stop = t_first_ref + SETTLE_CYCLES * T_REF
    print(f"deck A: code {code}, vctrl {vctrl0:.4f} V, predicted first fb edge {t_fb * 1e9:.3f} ns, stop {t_stop * 1e6:.3f} us")
    start = time.time()
    log = spice.run(deck(s, code, vctrl0, t_first_ref, t_stop, f_vco), s.folder, "deck_a", minutes=RUN_MINUTES,
                    raw="deck_a.raw")
    seconds = time.time() - start
    w = spice.read_raw(s.folder / "deck_a.raw")
    points = len(w["time"])
    print(f"deck A: {points} time points in {seconds:.0f} s, {1e3 * seconds / points:.2f} ms a point")
    check_start(w, vctrl0)
    return figures(w, s.vdd, s.folder)


START_TOLERANCE = 0.005     # V: vctrl against vmid at the release (the preset's own settling aim)


def check_start(w, vctrl0=None, t_release=T_RELEASE):
    """Raise MeasureError unless the preset had brought vctrl to vmid by the release: a start that did
    not take starts a different loop. Prints vctrl at the release and its distance from the model's
    calibration (vctrl0), the frequency error the loop starts with."""
    t = w["time"]
    if t[-1] < t_release:
        raise measure.MeasureError(f"the run ended at {t[-1] * 1e9:.1f} ns, before the release")
    # averages over the last 5 ns before the release: vctrl carries the varactors' 2f ripple
    m = (t >= t_release - 5e-9) & (t <= t_release)
    if np.count_nonzero(m) < 10:
        raise measure.MeasureError("too few time points before the release to judge the start")
    span = t[m][-1] - t[m][0]
    v = float(np.trapezoid(w["v(vctrl)"][m], t[m]) / span)
    vmid = float(np.trapezoid(w["v(xdut.vmid)"][m], t[m]) / span)
    print(f"vctrl_release_v = {v:.4f}")
    if vctrl0 is not None:
        print(f"vctrl_from_calibration_mv = {(v - vctrl0) * 1e3:.1f}")
    if abs(v - vmid) > START_TOLERANCE:
        raise measure.MeasureError(f"vctrl was {v:.4f} V at the release, {abs(v - vmid) * 1e3:.1f} mV from vmid "
                                   f"({vmid:.4f} V): the preset had not settled")


def figures(w, vdd, folder=None):
    """residual_ps, fout_mhz, power_mw from deck A's waveforms."""
    t = w["time"]
    half = vdd / 2
    ref = measure.edges(t, w["v(ref)"], half)
    fb = measure.edges(t, w["v(fb)"], half)
    if len(ref) < LAST + 2 or len(fb) < LAST + 2:
        raise measure.MeasureError(f"too few edges to judge lock: {len(ref)} ref, {len(fb)} fb")
    errors = measure.phase_errors(ref, fb)
    last = ref[-LAST - 1:]
    residual = measure.worst(errors[-LAST:])
    out = measure.edges(t, w["v(clkp)"], half, True, last[0], last[-1])
    fout = measure.frequency(out)
    power = measure.average_power(t, -w["i(vsup)"], vdd, last[0], last[-1])
    if folder is not None:
        np.savetxt(Path(folder) / "phase_error.csv", np.column_stack([ref, errors]), delimiter=",",
                   header="ref_edge_s,fb_minus_ref_s (deck A, transistors)")
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    # The row bounds the size of the error; its sign (positive: fb late) is printed beside it.
    print(f"residual_signed_ps = {residual * 1e12:.2f}")
    print(f"residual_ps = {abs(residual) * 1e12:.2f}")
    print(f"fout_mhz = {fout / 1e6:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    return {"residual_ps": abs(residual) * 1e12, "fout_mhz": fout / 1e6, "power_mw": power * 1e3}
