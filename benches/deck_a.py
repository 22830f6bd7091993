"""Deck A of the loop bench: the whole PLL on transistors at one corner, started near lock, run to settle.

Every analog block is its transistor cell (nagare_analog, from $SIGNOFF_NETLIST and the parents in
cells/). The logic's outputs hold still in lock with spread off, so they are kit tie cells here (bank
code, modulus 30, pump on, preset off), but for div_rst, which a kit inverter releases once. The bank
code and vctrl's start come from the model's calibration at this corner (the fitted oscillator law:
the code the search lands on, and the vctrl that gives 4.5 GHz with it). The reference's first edge
is placed 1 ns before the predicted first feedback edge, so the loop starts with fb 1 ns late.

Figures (transistors, schematic with estimated wire loads):
  residual_ps  worst phase error fb - ref over the last 20 reference cycles
  fout_mhz     output frequency (clkp) over the 600 output cycles of those 20 reference cycles
  power_mw     mean supply power of every analog block over those cycles
"""

import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure, spice  # noqa: E402

F_REF = 150e6
N = 30
T_REF = 1 / F_REF
LATE = 1e-9                 # fb starts this much after ref
SETTLE_CYCLES = 95          # reference cycles from the first edge pair to the end (633 ns)
LAST = 20                   # reference cycles judged at the end
STEPS_PER_CYCLE = 50        # oscillator cycles, for frequency (known-here: trap, 50 a cycle)
T_RELEASE = 100e-9          # div_rst falls and cp_en rises here: bias and oscillator settled from power-up
C1_NODE = "xdut.xlpf.c1top"  # the filter's C1 plate, started at vctrl's value


def bits(code, width):
    return [(code >> i) & 1 for i in range(width)]


def deck(s, code, vctrl0, t_first_ref, t_stop, f_vco, probe=False):
    """The text of deck A.

    The run starts from power-up (uic: the supply is on, every node but vctrl, C1 and a small kick
    on the tank starts at 0 V): the operating point of a deck with a cross-coupled oscillator, CML
    latches and TSPC stages is not found reliably by ngspice's op, while the bias's start-up and the
    oscillator settle in under 80 ns from power-up. The logic's static outputs (bank code, p = 14,
    preset 0, osc_en, en, wide 0) are its output rails. cp_en and div_rst, which the logic changes
    at hand-over, come from kit inverters: the pump is off and the divider held until T_RELEASE.
    """
    names = [f"b{i}" for i in range(6)] + [f"p{i}" for i in range(4)] + ["preset", "osc_en", "en", "wide"]
    levels = bits(code, 6) + bits(N - 16, 4) + [0, 1, 1, 0]
    ties = [f"v_{name} {name} 0 {{vdd}}" if level else f"v_{name} {name} 0 0" for name, level in zip(names, levels)]
    step = 1 / (f_vco * STEPS_PER_CYCLE)
    t_half = T_REF / 2
    saves = "v(ref) v(fb) v(clkp) v(vctrl) i(vsup)" + (" v(xdut.outp) v(xdut.outn)" if probe else "")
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
* hand-over: pump on and divider released at {T_RELEASE * 1e9:g} ns, through kit inverters
vgo go_n 0 pwl(0 {{vdd}} {T_RELEASE:.6e} {{vdd}} {T_RELEASE + 50e-12:.6e} 0)
xigo cp_en go_n vddb 0 sg13g2_inv_1
vrst rstn 0 pwl(0 0 {T_RELEASE:.6e} 0 {T_RELEASE + 50e-12:.6e} {{vdd}})
xirst div_rst rstn vddb 0 sg13g2_inv_1
xdut ref fb clkp clkn vctrl b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 div_rst cp_en preset osc_en en wide early inwin vdd 0 nagare_analog
* loads: the logic's inputs (fb_clk, early, inwin) and the serialiser's clock pins
xlfb fbl fb vddb 0 sg13g2_buf_1
xlea eal early vddb 0 sg13g2_buf_1
xlin inl inwin vddb 0 sg13g2_buf_1
cclkp clkp 0 50f
cclkn clkn 0 50f
.ic v(vctrl)={vctrl0:.4f} v({C1_NODE})={vctrl0:.4f} v(xdut.outp)={s.vdd + 0.1:.3f} v(xdut.outn)={s.vdd - 0.1:.3f}
.option method=trap
.tran {step:.4e} {t_stop:.6e} 0 {step:.4e} uic
.control
set filetype=binary
run
rusage totiter traniter tranpoints trancuriters time
write deck_a.raw {saves}
.endc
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
    log = spice.run(deck(s, code, vctrl0, t_first_ref, t_stop, f_vco), s.folder, "deck_a", minutes=40)
    seconds = time.time() - start
    points = len(spice.read_raw(s.folder / "deck_a.raw")["time"])
    print(f"deck A: {points} time points in {seconds:.0f} s, {1e3 * seconds / points:.2f} ms a point")
    return figures(spice.read_raw(s.folder / "deck_a.raw"), s.vdd, s.folder)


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
