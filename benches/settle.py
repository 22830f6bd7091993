import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure, spice  # noqa: E402

F_REF = 150e6
T_REF = 1 / F_REF
N = 30
LATE = 1e-9                # fb's first edge after ref's
CYCLES = 125               # reference edges in the run
LAST = 20                  # judged at the end
T_FIRST = 4e-9             # ref's first edge, from the operating point
TMAX = 20e-12              # pfd and pump edges are tens of ps; 40 ps moved residual_ps by 6 ps at ss
SHARP = 40                 # vcodiv edge: 10-90 % in about 60 ps at 150 MHz
START_TOLERANCE = 0.005    # V: vctrl held at its start until the first edges
RUN_MINUTES = 15


def law_params(osc, code):
    """The vcodiv law's parameters for a code, from the fit's oscillator part."""
    bank = sum(b * ((code >> i) & 1) for i, b in enumerate(osc["bk"]))
    text = [f"a={osc['a']:.9e}", f"bank={bank:.9e}", f"vlo={osc['vlo']}", f"vstep={osc['vstep']}"]
    return " ".join(text + [f"g{i:02d}={g:.9e}" for i, g in enumerate(osc["g"])])


def start_phase(f_osc, t_edge, n=N):
    """vcodiv's start (feedback cycles at t = 0) that puts its first rising edge at t_edge.

    The oscillator holds f_osc until the loop acts, so its phase over n is f_osc t / n; t_edge must
    fall inside the first feedback cycle."""
    cycles = f_osc * t_edge / n
    if not 0 < cycles < 1:
        raise measure.MeasureError(f"the first feedback edge at {t_edge * 1e9:.2f} ns is not inside the first "
                                   f"feedback cycle ({n / f_osc * 1e9:.2f} ns)")
    return 1.0 - cycles


def deck(s, osdi, osc, code, vctrl0, f_osc, c_vco):
    t_stop = T_FIRST + (CYCLES - 0.5) * T_REF
    start = start_phase(f_osc, T_FIRST + LATE)
    return f"""* run S: nagare-spread loop, oscillator and divider behavioural, fb {LATE * 1e9:g} ns late at the start
{s.includes()}
vsup vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}

* REFERENCE
* 150 MHz with 50 ps edges through 50 ohm into a kit buffer (the pad's receiver)
vrefsrc refsrc 0 pulse(0 {{vdd}} {T_FIRST - 25e-12:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})
rref refsrc refin 50
xbref ref refin vddb 0 sg13g2_buf_2

* LOGIC OUTPUTS IN LOCK
v_en en 0 {{vdd}}
v_cpen cp_en 0 {{vdd}}
v_preset preset 0 0
v_wide wide 0 0

* BLOCKS ON TRANSISTORS
xbias en ib_cp ib_osc ib_div ib_buf ib_det vmid vdd 0 bias
xmde ib_det ib_det 0 0 sg13_lv_nmos w=2u l=0.5u
xpfd ref fb up upb dn dnb early inwin wide vdd 0 pfd
xcp up upb dn dnb vctrl c1 vmid preset cp_en ib_cp vdd 0 cp
xlpf vctrl c1 0 lpf
* the behavioural blocks' bias currents, into diodes of their own sizes
xmdo ib_osc ib_osc 0 0 sg13_lv_nmos w=2u l=0.5u
xmdd ib_div ib_div 0 0 sg13_lv_nmos w=5u l=0.5u
xmdb ib_buf ib_buf 0 0 sg13_lv_nmos w=5u l=0.5u
xwref ref 0 cparasitic c=15f
xwfb fb 0 cparasitic c=20f
xwvc vctrl 0 cparasitic c=20f
xwvm vmid 0 cparasitic c=10f

* OSCILLATOR AND DIVIDER, BEHAVIOURAL
* fitted law at code {code}; vctrl carries the vco port's capacitance at the lock point
nvd vctrl fbv ph flag vcodivm
.model vcodivm nagare_vcodiv {law_params(osc, code)}
+ n={N} start={start:.9f} vhigh={{vdd}} sharp={SHARP}
cvco vctrl 0 {c_vco:.5e}
* the divider's output stage
xbfb fb fbv vdd 0 sg13g2_buf_2

* LOADS
* the logic's inputs: fb_clk, early, inwin
xlfb fbl fb vddb 0 sg13g2_buf_1
xlea eal early vddb 0 sg13g2_buf_1
xlin inl inwin vddb 0 sg13g2_buf_1

* START
* vctrl and C1 at the model's lock point; the pfd's flops start reset (both outputs low)
.ic v(vctrl)={vctrl0:.5f} v(c1)={vctrl0:.5f} v(xpfd.rstb)=0
.control
set num_threads=1
pre_osdi {osdi}
save v(ref) v(fb) v(vctrl) v(c1) v(ph) v(flag)
tran 1p {t_stop:.6e} 0 {TMAX:.3e}
rusage tranpoints
set filetype=binary
write settle.raw v(ref) v(fb) v(vctrl) v(c1) v(ph) v(flag)
.endc
.end
"""


def run(s, fit, osdi):
    """Run S at the corner of s from the fit's calibration; return its figures."""
    code, vctrl0 = fit.calibration()
    f_osc = fit.frequency(code, vctrl0)
    c_vco = float(np.interp(vctrl0, fit["vctrl_load"]["v"], fit["vctrl_load"]["c_vco"]))
    print(f"run S: code {code}, vctrl {vctrl0:.4f} V, {f_osc / 1e6:.2f} MHz, vco port {c_vco * 1e12:.3f} pF")
    began = time.monotonic()
    spice.run(deck(s, osdi, fit["osc"], code, vctrl0, f_osc, c_vco), s.folder, "settle", minutes=RUN_MINUTES)
    minutes = (time.monotonic() - began) / 60
    w = spice.read_raw(Path(s.folder) / "settle.raw")
    check_start(w, vctrl0)
    if np.max(w["v(flag)"]) > 0:
        raise measure.MeasureError(f"run S: vctrl left the oscillator's table by {np.max(w['v(flag)']) * 1e3:.1f} mV")
    out = figures(w["time"], w["v(ref)"], w["v(fb)"], w["v(ph)"], s.vdd, Path(s.folder))
    out.update({"s_points": len(w["time"]), "s_minutes": minutes})
    return out


def check_start(w, vctrl0, t_first=T_FIRST):
    """Refuse a run whose vctrl had moved from its start before the first edges."""
    t = w["time"]
    if t[-1] < t_first:
        raise measure.MeasureError(f"run S ended at {t[-1] * 1e9:.2f} ns, before the first edge")
    v = float(np.interp(t_first - 0.1e-9, t, w["v(vctrl)"]))
    if abs(v - vctrl0) > START_TOLERANCE:
        raise measure.MeasureError(f"run S: vctrl was {v:.4f} V before the first edge, {abs(v - vctrl0) * 1e3:.1f} mV "
                                   f"from its start {vctrl0:.4f} V")


def figures(t, ref_wave, fb_wave, phase, vdd, folder=None, n=N, last=LAST):
    """residual_ps (worst fb - ref of the last `last` reference edges, as a size), fout_mhz (the
    oscillator's mean frequency from its phase over those cycles), and the start error."""
    half = vdd / 2
    ref = measure.edges(t, ref_wave, half)
    fb = measure.edges(t, fb_wave, half)
    if len(ref) < last + 2 or len(fb) < last + 2:
        raise measure.MeasureError(f"too few edges to judge lock: {len(ref)} ref, {len(fb)} fb")
    errors = measure.phase_errors(ref, fb)
    window = ref[-last - 1:]
    residual = measure.worst(errors[-last:])
    cycles = np.interp(window[-1], t, phase) - np.interp(window[0], t, phase)
    fout = cycles / (window[-1] - window[0])
    if not fout > 0:
        raise measure.MeasureError("the oscillator's phase does not advance over the judged cycles")
    if folder is not None:
        np.savetxt(Path(folder) / "phase_error.csv", np.column_stack([ref, errors]), delimiter=",",
                   header="ref_edge_s,fb_minus_ref_s (run S)")
    return {"initial_error_ps": errors[0] * 1e12, "residual_signed_ps": residual * 1e12,
            "residual_ps": abs(residual) * 1e12, "fout_mhz": fout / 1e6, "ref_edges": len(ref)}
