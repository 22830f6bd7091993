"""Pump bench: phase detector, charge pump and loop filter at lock, with the oscillator's gain.

    python3 benches/pump.py [--corner tt|ss|ff] [--run NAME]   (signoff runs it as a command bench;
                                                    by hand the run goes to build/run/NAME/<corner>,
                                                    NAME pump unless given)
    python3 benches/pump.py --plots [--corner tt] [--run NAME]   docs/pump_lock.png,
                                                    docs/pump_currents.png, docs/pump_preset.png
                                                    from that corner's finished run folder

Cells: pfd, cp, lpf, bias, osc_core, coil (through the parent cells/vco.spice); div_cml23 and
outbuf too when the netlist holds them, as the tank's loads while Kvco is measured. Every clock
and logic input comes through a kit cell: the 150 MHz reference and the feedback clock from
pulse sources through matched kit buffers (sg13g2_buf_2, equal loads), static controls from kit
tie cells. ib_cp and vmid come from the bias cell. vctrl is loaded by the filter and the vco
(osc_en low: its varactors and decoupling at their bias; the oscillating vco's vctrl capacitance
at 150 MHz is within 10 % of it, tt). Runs, each bounded by its stop time or its points:

  kvco      the vco at vctrl 0.65 V, code by code from 32 to the code nearest 4.5 GHz (at most
            KVCO_RUNS codes, benches/osc.py's deck): Kvco of that code, by benches/osc.py's
            quadratic fit of frequency on the cycles' mean vctrl.
  cp_dc     held on UP and on DN, vctrl forced 0.30 to 0.90 V (0.85 V at ss) in 0.05 V steps:
            the currents into vctrl (C1's plate on the same node), their mismatch.
  leak      idle (en high, up and dn low) and off (en low, up and dn high), 125 C whatever the
            corner's temperature (the limit is set there), vctrl and C1's plate forced together
            0.3 to 0.9 V: the current into each.
  filter    small signal at vctrl 0.65 V with the pump idle and the vco on it, 0.1 to 100 MHz:
            the loop's crossover and phase margin from that impedance with Icp (cp_dc, 0.65 V),
            Kvco, N = 30 and the half-period sampling delay; R, C1 and C2 in all fitted to it.
  timing    the pfd alone with the pump's input stage and the logic's flops as loads, one offset of fb a
            4 ns cycle (its thresholds do not depend on the period once each cycle has settled):
            delays, reset, and by bisection to RESOLUTION the early flip and the lock window's four
            edges, inside BRACKETS whose ends are checked first.
  switch    pfd + cp with vctrl forced at 0.65 V, UP alone then DN alone for 2 ns: switch-on time
            (pfd output at vdd/2 to 90 % of the current 1.5 ns later).
  preset    bias + cp (en = 0, as in the search) + lpf + vco, vctrl and C1 from 0 V, preset rising
            at T_PRESET, PRESET_RUN beyond it: the time to within PRESET_TOL of the final vmid.
  lock      pfd + cp + lpf + vco, SETTLE + WINDOW reference cycles from 0.65 V on C1 and vctrl;
            fb's delay is searched (Newton, then secant, bracketed once the charge changes sign, at
            most LOCK_RUNS runs) until the net charge per cycle, from C1's drift, is under Q_TOL_PS
            of Icp; that run gives the spur, on-time, reset and power.

Figures (schematic with estimated wire loads):
  ref_spur_dbc     20 log10(Kvco V1 / (2 f_ref)), V1 the 150 MHz amplitude of vctrl over WINDOW
                   whole reference periods (drift removed by the same least-squares fit)
  on_time_ps       the longer of UP's and DN's mean high time at lock (pfd outputs at vdd/2)
  mismatch_pct     worst |I_up - I_dn| / mean over the vctrl window
  leak_na          worst |current into vctrl| + |current into C1's plate| at 125 C, idle or off
  reset_ps         mean time UP and DN are both high at lock (the reset pulse the pump sees)
  early_offset_ps  the fb lead at which early flips (positive: fb must lead ref by this much)
  preset_ns        from preset at vdd/2 until vctrl and C1, both from 0 V, stay within 5 mV of the
                   vmid net's final value
  power_mw         pfd + cp supply power at lock, with ib_cp's current at vdd
  and kvco_mhz_per_v, lock_code, icp_ua, r_kohm, c1_pf, c2_pf (fitted at FIT_FREQS),
  crossover_mhz and phase_margin_deg (from the measured impedance of vctrl), icp_for_3mhz_ua,
  static_offset_ps (fb delay of zero net charge), residual_ps, switch_on_ps, window_ps_0/1 (the
  narrower side of each lock window), pfd_power_mw, cp_power_mw, vmid_preset_v (vmid while
  preset = 1), pfd_devices and cp_devices (MOS instances, kit cells expanded; m= counts once),
  run_s, steps.
Any failed run or measure exits non-zero and prints no figure.
"""

import re
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice, tail  # noqa: E402
from benches.measure import MeasureError, average_power, edges  # noqa: E402

CELLS = ("pfd", "cp", "lpf", "bias", "osc_core", "coil")
TANK_LOADS = ("div_cml23", "outbuf")
F_REF = 150e6
T_REF = 1.0 / F_REF
N_DIV = 30
F_LOCK = 4.5e9
V_LOCK = 0.65
VCTRL_LO, VCTRL_HI, VCTRL_HI_SS = 0.30, 0.90, 0.85
EDGE = 50e-12              # rise and fall of the pulse sources ahead of the kit buffers
T0 = 1e-9                  # first reference edge
SETTLE, WINDOW = 3, 6      # reference cycles before and inside the measuring window
LOCK_RUNS = 6
Q_TOL_PS = 1.0             # net charge per cycle under this many ps of Icp counts as zero
KVCO_RUNS = 5
T_TIMING = 4e-9            # cycle of the timing deck
HIGH = 1.5e-9              # clock high time in the timing and switch decks (fb moves by +-1 ns)
TMAX = 20e-12              # largest time step of the transient decks (edges of tens of ps)
# fb offsets (s, positive: late) that bracket each flip of the timing deck, and the bisection's end
BRACKETS = {"early": (-0.25e-9, 0.25e-9), "lead0": (-0.5e-9, -0.03e-9), "lag0": (0.03e-9, 0.5e-9),
            "lead1": (-1.4e-9, -0.25e-9), "lag1": (0.25e-9, 1.4e-9)}
RESOLUTION = 6e-12
FIT_FREQS = (0.3e6, 10e6)  # the filter's R, C1, C2 from its admittance near the zero and the pole
F_CROSS = 3.0e6            # the loop's crossover: Icp is set in the pump for it at tt
T_PRESET, PRESET_RUN = 20e-9, 600e-9   # preset rises at T_PRESET; the run goes on PRESET_RUN beyond
PRESET_TOL = 5e-3          # vctrl and C1 within this of the final vmid


# ---- measurement: pure functions ---------------------------------------------------------------

def _wave(t, v):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise MeasureError(f"time and value need equal lengths of three or more (got {t.shape}, {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the time axis does not increase")
    return t, v


def tone_amplitude(t, v, f, t0, periods):
    """Peak amplitude of v's component at f over `periods` whole periods from t0.

    Drift is taken out first as the straight line through the means of the first and the last
    period (exact for a periodic waveform plus a ramp, whatever its harmonics); the amplitude is
    then |2/(M T) integral of v e^(-j w t) dt| over the M periods (trapezoids on the samples).
    """
    t, v = _wave(t, v)
    if not (np.isfinite(f) and f > 0):
        raise MeasureError(f"the frequency must be positive (got {f})")
    if int(periods) != periods or periods < 2:
        raise MeasureError(f"the window must be a whole number of periods, two or more (got {periods})")
    period = 1.0 / f
    t1 = t0 + periods * period
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-12):
        raise MeasureError(f"the window [{t0}, {t1}] is not inside the run [{t[0]}, {t[-1]}]")
    t1 = min(t1, t[-1])

    def span(a, b):
        tw = np.concatenate([[a], t[(t > a) & (t < b)], [b]])
        return tw, np.interp(tw, t, v)
    tw, vw = span(t0, t1)
    if len(tw) < 8 * periods:
        raise MeasureError(f"{len(tw)} samples are too few for {periods} periods")
    first = np.trapezoid(*span(t0, t0 + period)[::-1]) / period
    last = np.trapezoid(*span(t1 - period, t1)[::-1]) / period
    slope = (last - first) / ((periods - 1) * period)
    vw = vw - slope * (tw - t0)
    c = 2 * np.trapezoid(vw * np.exp(-2j * np.pi * f * (tw - t0)), tw) / (t1 - t0)
    return float(abs(c))


def spur_dbc(kvco, v1, f_ref):
    """Narrow-band FM sideband: 20 log10(Kvco V1 / (2 f_ref)), Kvco in Hz/V, V1 in V."""
    for name, value in (("kvco", kvco), ("v1", v1), ("f_ref", f_ref)):
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive and finite (got {value})")
    return float(20 * np.log10(kvco * v1 / (2 * f_ref)))


def mismatch_pct(currents, v_lo, v_hi):
    """Worst UP/DN mismatch, 100 |I_up - I_dn| / ((I_up + I_dn) / 2), over vctrl in [v_lo, v_hi].

    currents: {vctrl: (i_up, i_dn)}, currents into vctrl as positive magnitudes.
    """
    if not currents:
        raise MeasureError("no currents to compare")
    worst = None
    for v, pair in currents.items():
        try:
            v = float(v)
            i_up, i_dn = (float(i) for i in pair)
        except (TypeError, ValueError):
            raise MeasureError(f"not a vctrl: (i_up, i_dn) entry: {v!r}: {pair!r}") from None
        if not (np.isfinite(v) and np.isfinite(i_up) and np.isfinite(i_dn)) or i_up <= 0 or i_dn <= 0:
            raise MeasureError(f"at {v} V the currents are {i_up}, {i_dn}")
        if v_lo - 1e-9 <= v <= v_hi + 1e-9:
            value = 200 * abs(i_up - i_dn) / (i_up + i_dn)
            worst = value if worst is None else max(worst, value)
    if worst is None:
        raise MeasureError(f"no point between {v_lo} and {v_hi} V")
    return worst


def loop_gain(f, icp, kvco, n, r, c1, c2, f_ref):
    """Open-loop gain Icp Kvco Z(s) / (N s) e^(-s / (2 f_ref)) of the type II loop at frequency f."""
    s = 2j * np.pi * np.asarray(f, float)
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp * kvco * z / (n * s) * np.exp(-s / (2 * f_ref))


def _check_loop(**values):
    for name, value in values.items():
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive and finite (got {value})")


def loop_margin(icp, kvco, n, r, c1, c2, f_ref):
    """(crossover in Hz, phase margin in degrees) of the loop, the half-period sampling delay in."""
    _check_loop(icp=icp, kvco=kvco, n=n, r=r, c1=c1, c2=c2, f_ref=f_ref)
    mag = lambda f: abs(loop_gain(f, icp, kvco, n, r, c1, c2, f_ref)) - 1  # noqa: E731
    lo, hi = 1.0, f_ref / 2
    if mag(lo) <= 0 or mag(hi) >= 0:
        raise MeasureError("the loop does not cross unity gain below f_ref / 2")
    fc = brentq(mag, lo, hi, xtol=1e-3, rtol=1e-12)
    phase = np.degrees(np.angle(loop_gain(fc, icp, kvco, n, r, c1, c2, f_ref)))
    return float(fc), float(180 + phase)


def loop_margin_z(freqs, z, icp, kvco, n, f_ref):
    """(crossover, phase margin) from a measured filter impedance z at rising freqs (log-spaced).

    Loop gain Icp Kvco z / (N j 2 pi f) e^(-j pi f / f_ref) at each point; the crossover is
    interpolated in log |gain| against log f, the phase linearly in log f.
    """
    _check_loop(icp=icp, kvco=kvco, n=n, f_ref=f_ref)
    f, z = np.asarray(freqs, float), np.asarray(z, complex)
    if f.ndim != 1 or f.shape != z.shape or len(f) < 3 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("need three or more rising frequencies with one impedance each")
    if not np.all(np.isfinite(z)):
        raise MeasureError("an impedance is not finite")
    gain = icp * kvco * z / (n * 2j * np.pi * f) * np.exp(-1j * np.pi * f / f_ref)
    mag = np.log(np.abs(gain))
    above = np.nonzero((mag[:-1] > 0) & (mag[1:] <= 0))[0]
    if len(above) != 1:
        raise MeasureError(f"the gain crosses unity {len(above)} times in {f[0]:.3g} to {f[-1]:.3g} Hz")
    k = above[0]
    x = np.log(f)
    share = mag[k] / (mag[k] - mag[k + 1])
    fc = float(np.exp(x[k] + share * (x[k + 1] - x[k])))
    phase = np.unwrap(np.angle(gain))
    return fc, float(180 + np.degrees(phase[k] + share * (phase[k + 1] - phase[k])))


def icp_for_crossover(fc, kvco, n, r, c1, c2, f_ref):
    """The pump current that puts the crossover at fc."""
    _check_loop(fc=fc, kvco=kvco, n=n, r=r, c1=c1, c2=c2, f_ref=f_ref)
    return float(1 / abs(loop_gain(fc, 1.0, kvco, n, r, c1, c2, f_ref)))


def filter_from_admittance(f1, y1, f2, y2):
    """(R, C1, C2) of C2 in parallel with R + C1, from the admittance y at two frequencies.

    C2 is the value that makes the R + C1 branch, y - j w C2, give the same C1 at both frequencies
    (R alone is nearly stationary there); the two branch resistances must then agree within 5 %.
    f1 should lie near the zero 1 / (2 pi R C1) and f2 well above it.
    """
    if not (0 < f1 < f2) or not (np.isfinite(y1) and np.isfinite(y2)):
        raise MeasureError("need two increasing frequencies and finite admittances")
    w1, w2 = 2 * np.pi * f1, 2 * np.pi * f2

    def branch(w, y, c2):
        z = 1 / (y - 1j * w * c2)
        return z.real, -1 / (w * z.imag)

    def gap(c2):
        return branch(w1, y1, c2)[1] - branch(w2, y2, c2)[1]
    top = min(y1.imag / w1, y2.imag / w2) * (1 - 1e-9)
    if top <= 0:
        raise MeasureError("the admittance is not capacitive")
    grid = np.linspace(0, top, 2001)
    signs = np.sign([gap(c) for c in grid])
    change = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    if len(change) != 1:
        raise MeasureError(f"{len(change)} values of C2 make C1 agree at both frequencies")
    c2 = brentq(gap, grid[change[0]], grid[change[0] + 1], xtol=1e-20, rtol=1e-12)
    (ra, c1a), (rb, c1b) = branch(w1, y1, c2), branch(w2, y2, c2)
    if min(ra, rb, c1a, c1b) <= 0 or abs(ra - rb) > 0.05 * max(ra, rb):
        raise MeasureError(f"no R + C1 branch fits: R {ra:.4g} and {rb:.4g}, C1 {c1a:.4g} and {c1b:.4g}")
    return float((ra + rb) / 2), float((c1a + c1b) / 2), float(c2)


def high_times(t, v, level, t0, t1):
    """Widths of the high pulses of v (crossings of level) that start and end within [t0, t1]."""
    rises = edges(t, v, level, True, t0, t1)
    falls = edges(t, v, level, False, t0, t1)
    widths = []
    for r in rises:
        after = falls[falls > r]
        if len(after):
            widths.append(after[0] - r)
    if not widths:
        raise MeasureError("no whole pulse in the window")
    return np.array(widths)


def overlap_times(t, a, b, level, t0, t1):
    """Widths of the intervals within [t0, t1] when both a and b are above level."""
    t, a = _wave(t, a)
    _, b = _wave(t, b)
    return high_times(t, np.minimum(a, b), level, t0, t1)


def settle_time(t, waves, target, tol, t0):
    """Time from t0 until every wave in `waves` stays within tol of target to the end of the run.

    Raises when a wave is still outside at its last sample, or has not left the band by t0 (nothing
    to settle), or when the samples do not reach t0."""
    t = np.asarray(t, float)
    if not (np.isfinite(target) and tol > 0) or t0 < t[0] or t0 >= t[-1]:
        raise MeasureError(f"settle_time: target {target}, tol {tol}, t0 {t0} outside the run [{t[0]}, {t[-1]}]")
    last = None
    for v in waves:
        t, v = _wave(t, v)
        out = np.nonzero(np.abs(v - target) > tol)[0]
        if len(out) == 0 or t[out[-1]] < t0:
            raise MeasureError("settle_time: a wave was inside the band before t0")
        if out[-1] == len(t) - 1:
            raise MeasureError(f"settle_time: a wave ends {v[-1] - target:+.4g} from the target (tol {tol})")
        k = out[-1]
        # the crossing into the band between samples k and k + 1, linearly
        edge = target + np.sign(v[k] - target) * tol
        cross = t[k] + (edge - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
        last = cross if last is None else max(last, cross)
    if last is None:
        raise MeasureError("settle_time: no wave")
    return float(last - t0)


def transistor_count(text, cell, library=""):
    """MOS devices (instances; m= and ng= count once) in subcircuit `cell` of `text`, kit cells and
    other subcircuits expanded from text + library. Raises on an unknown subcircuit."""
    found = {}
    for source in (library, text):
        for m in re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", source):
            found[m.group(1).lower()] = m.group(2)
    mos = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
    passive = {"rppd", "rsil", "rhigh", "cap_cmim", "cparasitic"}

    def count(name, depth=0):
        if name not in found:
            raise MeasureError(f"transistor_count: no subcircuit {name}")
        if depth > 20:
            raise MeasureError("transistor_count: subcircuits nest too deep")
        n = 0
        for line in found[name].split("\n"):
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            model = [w for w in words[1:] if "=" not in w][-1].lower()
            if model in mos:
                n += 1
            elif model not in passive:
                n += count(model, depth + 1)
        return n
    return count(cell.lower())


def bisect(lo, hi, state_at_mid, state_lo):
    """One bisection step on a flip between lo and hi: the half [lo, mid] or [mid, hi] holding it."""
    mid = (lo + hi) / 2
    return (mid, hi) if state_at_mid == state_lo else (lo, mid)


# ---- decks -------------------------------------------------------------------------------------

def _run(deck, folder, stem):
    """spice.run, and once more with noopiter where the operating point failed."""
    try:
        return spice.run(deck, folder, stem)
    except spice.SpiceError as error:
        if not any(word in str(error) for word in ("operating point", "source stepping", "op failed")):
            raise
    # At ss, 1.14 V, -40 C the first Newton iteration of the pfd decks sends source stepping
    # nowhere; noopiter goes straight to gmin stepping, which converges there.
    return spice.run(deck.replace("\n.control\n", "\n.option noopiter\n.control\n", 1), folder, stem)


def netlist_cells(s):
    """Names of the subcircuits the run's netlist defines."""
    return {m.lower() for m in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(s.netlist).read_text())}


def hand_cells():
    """The listed cells, with the tank's loads when their files exist (by hand)."""
    return list(CELLS) + [c for c in TANK_LOADS if (spice.ROOT / "cells" / f"{c}.spice").is_file()]


def _bias(name="", vco=False):
    """A bias cell (en high) feeding ib_cp{name} and vmid{name}; its other outputs go into diodes of
    their blocks' sizes, ib_osc into the vco's own diode when the deck holds the vco."""
    text = (f"xbias{name} hi ib_cp{name} ib_osc{name} ib_div{name} ib_buf{name} ib_det{name} vmid{name} vddx 0 bias\n"
            f"xmde{name} ib_det{name} ib_det{name} 0 0 sg13_lv_nmos w=2u l=0.5u\n"
            f"xmdd{name} ib_div{name} ib_div{name} 0 0 sg13_lv_nmos w=5u l=0.5u\n"
            f"xmdb{name} ib_buf{name} ib_buf{name} 0 0 sg13_lv_nmos w=5u l=0.5u\n")
    if not vco:
        text += f"xmdo{name} ib_osc{name} ib_osc{name} 0 0 sg13_lv_nmos w=2u l=0.5u\n"
    return text


def _rig():
    return ("vddx vddx 0 {vdd}\n"
            "xtl lo vddx 0 sg13g2_tielo\n"
            "xth hi vddx 0 sg13g2_tiehi\n")


def _pfd_loads():
    """The pump's input stage (its switch drives, cp_drive in cells/cp.spice) on up/upb/dn/dnb,
    each driving a wire and a switch gate's worth of capacitance."""
    return ("xldrv up upb dn dnb hi lo lgpo lgpd lgno lgnd vddx 0 cp_drive\n"
            "xlg1 lgpo 0 cparasitic c=20f\nxlg2 lgpd 0 cparasitic c=20f\n"
            "xlg3 lgno 0 cparasitic c=15f\nxlg4 lgnd 0 cparasitic c=15f\n")


def _clocks(ref_source, fb_source):
    """Reference and feedback from pulse/pwl sources through matched kit buffers with equal loads.

    The logic samples early and inwin with kit flops clocked by ref: each flop's clock pin is a kit
    inverter's input (sg13g2_dfrbp_1 takes CLK on a 0.74u/1.12u inverter) and its D pin two 0.42u
    gates, so those loads are drawn as the same gates (a flop a load costs 34 devices a step);
    fb gets two clock loads too, so the two buffers see the same.
    """
    return (f"vr rs 0 {ref_source}\nvf fs 0 {fb_source}\n"
            "xbr ref rs vddx 0 sg13g2_buf_2\nxbf fb fs vddx 0 sg13g2_buf_2\n"
            "xlr1 lr1 ref vddx 0 sg13g2_inv_1\nxlr2 lr2 ref vddx 0 sg13g2_inv_1\n"
            "xlf1 lf1 fb vddx 0 sg13g2_inv_1\nxlf2 lf2 fb vddx 0 sg13g2_inv_1\n"
            "xlen le early 0 0 sg13_lv_nmos w=0.42u l=0.13u\nxlep le early vddx vddx sg13_lv_pmos w=0.42u l=0.13u\n"
            "xlwn lw inwin 0 0 sg13_lv_nmos w=0.42u l=0.13u\nxlwp lw inwin vddx vddx sg13_lv_pmos w=0.42u l=0.13u\n")


def _pulse(delay, period=T_REF, high=None):
    high = period / 2 if high is None else high
    return f"pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {high - EDGE:.6e} {period:.6e})"


def _code_bits(code):
    return " ".join("hi" if code >> k & 1 else "lo" for k in range(6))


def _tail_bits(corner):
    return " ".join("hi" if bit else "lo" for bit in tail.bits(corner))


def _loop_control(stem, values, source, probes):
    """A .control loop: one op per value of the source, echoing a tagged line of probes."""
    body = [".control"]
    for k, v in enumerate(values):
        body += [f"alter {source} dc = {v:.6f}", "op",
                 "echo \"" + stem + f" {k} " + " ".join(f"$&{p}" for p in probes) + "\""]
    body.append(".endc")
    return "\n".join(body)


def _read_loop(log, stem, count, width):
    rows = {}
    for line in log.split("\n"):
        parts = line.split()
        if len(parts) == width + 2 and parts[0] == stem:
            try:
                rows[int(parts[1])] = [float(x) for x in parts[2:]]
            except ValueError:
                raise spice.SpiceError(f"{stem}: garbled line {line!r}") from None
    if sorted(rows) != list(range(count)):
        raise spice.SpiceError(f"{stem}: {len(rows)} of {count} points were printed")
    return [rows[k] for k in range(count)]


def cp_currents(s, vctrls):
    """{vctrl: (i_up, i_dn)}: the pump held on UP and on DN, the magnitude of its current at vctrl (A),
    ib_cp and vmid from a bias cell (the netlist must hold cp and bias); in s.folder, raising on failure."""
    vctrls = [float(v) for v in vctrls]
    if not vctrls:
        raise MeasureError("no vctrl to measure at")
    deck = f"""* pump bench: cp held on UP and on DN, vctrl forced
{s.includes()}
{_rig()}vddc vddc 0 {{vdd}}
{_bias("u")}{_bias("d")}
* held UP (up = 1, dn = 0) and held DN, enabled, preset off
xcpu hi lo lo hi nu nu vmidu lo hi ib_cpu vddc 0 cp
xcpd lo hi hi lo nd nd vmidd lo hi ib_cpd vddc 0 cp
vs vs 0 dc {vctrls[0]}
vau vs nu 0
vad nd vs 0
{_loop_control("cpdc", vctrls, "vs", ["i(vau)", "i(vad)"])}
"""
    log = _run(deck, s.folder, "cp_dc")
    rows = _read_loop(log, "cpdc", len(vctrls), 2)
    # A source's current flows from its + node through it: UP pushes current out of its pump
    # (nu to vs through vau, i(vau) < 0); DN draws current into its pump (vs to nd, i(vad) < 0).
    return {v: (-row[0], -row[1]) for v, row in zip(vctrls, rows)}


def leakage(s, vctrls):
    """Worst |current into vctrl| (A) at 125 C, pump idle (en = 1, up = dn = 0) and off (en = 0)."""
    vctrls = [float(v) for v in vctrls]
    deck = f"""* pump bench: leakage into vctrl at 125 C, idle and off
{s.includes()}.temp 125
{_rig()}vddc vddc 0 {{vdd}}
{_bias("i")}{_bias("o")}
* idle: enabled, up = dn = 0; off: en = 0 with up = dn = 1
xcpi lo hi lo hi ni nci vmidi lo hi ib_cpi vddc 0 cp
xcpo hi lo hi lo no nco vmido lo lo ib_cpo vddc 0 cp
vs vs 0 dc {vctrls[0]}
vai ni vs 0
vao no vs 0
vaci nci vs 0
vaco nco vs 0
{_loop_control("leak", vctrls, "vs", ["i(vai)", "i(vao)", "i(vaci)", "i(vaco)"])}
"""
    log = _run(deck, s.folder, "leak")
    if not re.search(r"TEMP = 125", log):
        raise spice.SpiceError("the leakage run did not run at 125 C")
    rows = _read_loop(log, "leak", len(vctrls), 4)
    return max(max(abs(r[0]) + abs(r[2]), abs(r[1]) + abs(r[3])) for r in rows)


def lock_code_kvco(s):
    """(code, f at V_LOCK, Kvco in Hz/V) of the code nearest F_LOCK at V_LOCK, from benches/osc.py's deck."""
    from benches import osc
    have = [c for c in osc.CELLS if c in netlist_cells(s)]
    tmax = 1.0 / (osc.STEPS_PER_CYCLE * osc.F_FIRST)
    seen = {}

    def measure(code):
        deck = osc.deck(s, code, V_LOCK - 0.025, V_LOCK + 0.025, tmax, True, (), have=have)
        _run(deck, s.folder, f"kvco_c{code}")
        raw = spice.read_raw(Path(s.folder) / f"osc_c{code}.raw")
        t = raw["time"]
        freq, vmean, _, _ = osc.cycles(t, raw["v(outp)"] - raw["v(outn)"], raw["v(vctrl)"], None, t0=osc.T_KICK)
        if freq.max() * osc.STEPS_PER_CYCLE * tmax > 1 + 1e-9:
            raise MeasureError(f"code {code}: fewer than {osc.STEPS_PER_CYCLE} steps a cycle")
        f, k = osc.at_point(freq, vmean, V_LOCK)
        seen[code] = (f, k)
        return f

    # frequency falls as the code rises, by about STEP a code until two codes give the slope
    code, step, last = 32, 12e6, None
    for _ in range(KVCO_RUNS):
        f = measure(code)
        if last is not None and last != code:
            step = abs(seen[last][0] - f) / abs(last - code) or step
        best = min(seen, key=lambda c: (abs(seen[c][0] - F_LOCK), c))
        if abs(seen[best][0] - F_LOCK) <= 0.6 * step:
            return best, seen[best][0], seen[best][1]
        last, code = code, int(np.clip(best + round((seen[best][0] - F_LOCK) / step), 0, 63))
        if code in seen:
            break
    raise MeasureError(f"no code within 0.6 of a step of {F_LOCK / 1e9} GHz at {V_LOCK} V: "
                       + ", ".join(f"{c}: {v[0] / 1e9:.4f} GHz" for c, v in sorted(seen.items())))


def filter_admittance(s, code, f_lo=0.1e6, f_hi=100e6, per_decade=20):
    """(freqs, admittance) of vctrl at V_LOCK, pump idle, filter and vco (code, osc_en low) on it."""
    deck = f"""* pump bench: small-signal admittance of vctrl
{s.includes()}.include "{spice.ROOT}/cells/vco.spice"
{_rig()}vddc vddc 0 {{vdd}}
{_bias(vco=True)}
xcp lo hi lo hi vctrl c1 vmid lo hi ib_cp vddc 0 cp
xlpf vctrl c1 0 lpf
xvco outp outn vctrl {_code_bits(code)} {_tail_bits(s.corner)} ib_osc lo vddx 0 vco
vs vctrl 0 dc {V_LOCK} ac 1
.control
set filetype=binary
ac dec {per_decade} {f_lo:.6e} {f_hi:.6e}
write filter.raw i(vs)
.endc
"""
    _run(deck, s.folder, "filter")
    raw = spice.read_raw(Path(s.folder) / "filter.raw")
    # i(vs) flows from vctrl into the source: the circuit's admittance is -i(vs) / 1 V
    return np.real(raw["frequency"]), -raw["i(vs)"]


def _timing_deck(s, cycles):
    """One pfd, one offset of fb (s, positive: fb late) and one wide level a T_TIMING cycle."""
    points_fb, points_w = ["0 0"], ["0 0"]
    for k, (x, wide) in enumerate(cycles):
        tr = T0 + k * T_TIMING
        tf = tr + x
        points_fb += [f"{tf:.6e} 0", f"{tf + EDGE:.6e} {{vdd}}", f"{tf + HIGH:.6e} {{vdd}}",
                      f"{tf + HIGH + EDGE:.6e} 0"]
        tw = tr - 0.5e-9
        level = "{vdd}" if wide else "0"
        points_w += [f"{max(tw, 1e-12):.6e} {points_w[-1].split()[1]}", f"{max(tw, 1e-12) + EDGE:.6e} {level}"]
    stop = T0 + len(cycles) * T_TIMING
    return f"""* pump bench: pfd timing, {len(cycles)} cycles of {T_TIMING * 1e9:g} ns
{s.includes()}
{_rig()}vddp vddp 0 {{vdd}}
{_clocks(_pulse(T0, T_TIMING, HIGH), "pwl(" + " ".join(points_fb) + ")")}
vw ws 0 pwl({" ".join(points_w)})
xbw wide ws vddx 0 sg13g2_buf_1
xpfd ref fb up upb dn dnb early inwin wide vddp 0 pfd
{_pfd_loads()}
.control
set filetype=binary
tran 10p {stop:.6e} 0 {TMAX:.3e}
write timing.raw v(ref) v(fb) v(up) v(dn) v(early) v(inwin) v(wide)
.endc
"""


def _timing_run(s, cycles, stem):
    _run(_timing_deck(s, cycles), s.folder, stem)
    raw = spice.read_raw(Path(s.folder) / "timing.raw")
    t = raw["time"]
    half = s.vdd / 2
    read = []
    for k in range(len(cycles)):
        at = T0 + (k + 1) * T_TIMING - 0.2e-9
        read.append((float(np.interp(at, t, raw["v(early)"])) > half, float(np.interp(at, t, raw["v(inwin)"])) > half))
    return raw, read


def pfd_timing(s):
    """PFD delays and thresholds (s): reset_s (DN rising to UP falling, fb 1 ns late), ref_to_up_s,
    fb_to_dn_s (port to output at vdd/2), early_offset_s (fb lead at which early flips),
    window_s {wide: narrower side}, window_sides_s {wide: (lead, lag)}, resolution_s, steps.
    The netlist must hold pfd and cp (its switch drives load the pfd). In s.folder; raises on failure."""
    # brackets of fb's offset (positive: late) for each flip, and the state at the bracket's low end
    searches = {name: list(span) for name, span in BRACKETS.items()}
    wide_of = {"early": 0, "lead0": 0, "lag0": 0, "lead1": 1, "lag1": 1}
    output = {"early": 0, "lead0": 1, "lag0": 1, "lead1": 1, "lag1": 1}   # which bit: early or inwin
    at_lo = {"early": True, "lead0": False, "lag0": True, "lead1": False, "lag1": True}
    # round 0: warm-up, fixed cycles for the delays, both ends of every bracket
    fixed = [(0.0, 0), (1e-9, 0), (-1e-9, 0), (0.0, 0), (0.0, 1)]
    ends = [(searches[n][i], wide_of[n]) for n in searches for i in (0, 1)]
    raw, read = _timing_run(s, fixed + ends, "timing0")
    t, half = raw["time"], s.vdd / 2
    for j, name in enumerate(searches):
        lo_state, hi_state = read[len(fixed) + 2 * j][output[name]], read[len(fixed) + 2 * j + 1][output[name]]
        if lo_state != at_lo[name] or hi_state == at_lo[name]:
            raise MeasureError(f"{name}: the bracket {searches[name]} does not hold the flip ({lo_state}, {hi_state})")
    if not (read[3][1] and read[4][1]) or read[1][0] or not read[2][0]:
        raise MeasureError(f"inwin should be 1 at zero offset, early 0 with fb 1 ns late and 1 with fb 1 ns early "
                           f"(got {read[1]}, {read[2]}, {read[3]}, {read[4]})")

    def cross(name, k, rising=True):
        a = T0 + k * T_TIMING
        e = edges(t, raw[name], half, rising, a - 1.2e-9, a + T_TIMING - 1.2e-9)
        if len(e) != 1:
            raise MeasureError(f"cycle {k}: {len(e)} {'rising' if rising else 'falling'} crossings of {name}")
        return e[0]
    ref_to_up = cross("v(up)", 1) - cross("v(ref)", 1)
    reset = cross("v(up)", 1, False) - cross("v(dn)", 1)
    fb_to_dn = cross("v(dn)", 2) - cross("v(fb)", 2)
    steps = len(t)
    for r in range(1, 100):
        open_ = [n for n in searches if searches[n][1] - searches[n][0] > RESOLUTION]
        if not open_:
            break
        cycles = [(0.0, 0)] + [((searches[n][0] + searches[n][1]) / 2, wide_of[n]) for n in open_]
        raw_r, read_r = _timing_run(s, cycles, f"timing{r}")
        steps += len(raw_r["time"])
        for j, name in enumerate(open_):
            lo, hi = searches[name]
            searches[name] = list(bisect(lo, hi, read_r[1 + j][output[name]], at_lo[name]))
    mid = {n: (lo + hi) / 2 for n, (lo, hi) in searches.items()}
    sides = {0: (-mid["lead0"], mid["lag0"]), 1: (-mid["lead1"], mid["lag1"])}
    return {"reset_s": float(reset), "ref_to_up_s": float(ref_to_up), "fb_to_dn_s": float(fb_to_dn),
            "early_offset_s": float(-mid["early"]), "window_s": {w: float(min(v)) for w, v in sides.items()},
            "window_sides_s": {w: (float(a), float(b)) for w, (a, b) in sides.items()},
            "resolution_s": float(max(hi - lo for lo, hi in searches.values())), "steps": steps}


def switch_on(s, icp):
    """Largest delay from the pfd's up (dn) at vdd/2 to 90 % of the pump's current, vctrl at V_LOCK."""
    late = 2e-9
    fb = [(0, 0)]
    for rise in (T0 + late, T0 + T_REF - late):
        fb += [(rise, 0), (rise + EDGE, "{vdd}"), (rise + HIGH, "{vdd}"), (rise + HIGH + EDGE, 0)]
    deck = f"""* pump bench: switch-on time, UP alone then DN alone for 2 ns
{s.includes()}
{_rig()}vddp vddp 0 {{vdd}}
vddc vddc 0 {{vdd}}
{_bias()}
{_clocks(_pulse(T0, T_REF, HIGH), "pwl(" + " ".join(f"{a:.6e} {b}" for a, b in fb) + ")")}
xpfd ref fb up upb dn dnb early inwin lo vddp 0 pfd
xcp up upb dn dnb nv nv vmid lo hi ib_cp vddc 0 cp
vv vv 0 {V_LOCK}
va nv vv 0
.control
set filetype=binary
tran 10p {T0 + 1.5 * T_REF:.6e} 0 {TMAX:.3e}
write switch.raw v(up) v(dn) i(va)
.endc
"""
    _run(deck, s.folder, "switch")
    raw = spice.read_raw(Path(s.folder) / "switch.raw")
    t, i = raw["time"], raw["i(va)"]     # current from the pump into vctrl: UP positive
    half = s.vdd / 2
    out = []
    for name, sign, t0 in (("v(up)", 1, T0), ("v(dn)", -1, T0 + T_REF - late)):
        e = edges(t, raw[name], half, True, t0 - 0.2e-9, t0 + 1e-9)
        if len(e) != 1:
            raise MeasureError(f"switch: {len(e)} rising edges of {name} near {t0}")
        held = sign * float(np.interp(e[0] + 1.5e-9, t, i))
        if not (0.5 * icp < held < 1.5 * icp):
            raise MeasureError(f"switch: {name} gives {held * 1e6:.1f} uA, Icp is {icp * 1e6:.1f} uA")
        reach = edges(t, sign * i, 0.9 * held, True, e[0] - 0.1e-9, e[0] + 1.5e-9)
        if len(reach) == 0:
            raise MeasureError(f"switch: the current after {name} never reaches 90 %")
        out.append(reach[0] - e[0])
    return max(out), len(t)


def preset_time(s, code):
    """(seconds, vmid at the end, steps): preset rising with vctrl and C1 at 0 V (cold), the pump off
    (en = 0) as in the search, the bias cell settled, filter and vco (code, osc_en low) on vctrl;
    from preset at vdd/2 at the pump's port until vctrl and C1 both stay within PRESET_TOL of the
    vmid net's final value. Raises if vmid itself has not settled by the end of the run."""
    stop = T_PRESET + PRESET_RUN
    deck = f"""* pump bench: preset from 0 V on vctrl and C1
{s.includes()}.include "{spice.ROOT}/cells/vco.spice"
{_rig()}vddc vddc 0 {{vdd}}
{_bias(vco=True)}
vp ps 0 pwl(0 0 {T_PRESET:.6e} 0 {T_PRESET + EDGE:.6e} {{vdd}})
xbp preset ps vddx 0 sg13g2_buf_1
xcp lo hi lo hi vctrl c1 vmid preset lo ib_cp vddc 0 cp
xlpf vctrl c1 0 lpf
xvco outp outn vctrl {_code_bits(code)} {_tail_bits(s.corner)} ib_osc lo vddx 0 vco
.ic v(vctrl)=0 v(c1)=0
.control
set filetype=binary
tran 0.1n {stop:.6e} 0 0.2n
write preset.raw v(vctrl) v(c1) v(vmid) v(preset)
.endc
"""
    _run(deck, s.folder, "preset")
    raw = spice.read_raw(Path(s.folder) / "preset.raw")
    t = raw["time"]
    rise = edges(t, raw["v(preset)"], s.vdd / 2, True, T_PRESET - 1e-9, T_PRESET + 5e-9)
    if len(rise) != 1:
        raise MeasureError(f"preset: {len(rise)} rising edges of preset")
    vmid = raw["v(vmid)"]
    final = float(vmid[-1])
    drift = final - float(np.interp(t[-1] - 100e-9, t, vmid))
    if abs(drift) > 0.5e-3:
        raise MeasureError(f"preset: vmid still moves {drift * 1e3:.2f} mV in the last 100 ns")
    return settle_time(t, [raw["v(vctrl)"], raw["v(c1)"]], final, PRESET_TOL, rise[0]), final, len(t)


def lock_deck(s, code, delay):
    stop = T0 + (SETTLE + WINDOW) * T_REF + 0.2e-9
    return f"""* pump bench: pfd + cp + lpf + vco at lock, fb {delay * 1e12:.2f} ps after ref
{s.includes()}.include "{spice.ROOT}/cells/vco.spice"
{_rig()}vddp vddp 0 {{vdd}}
vddc vddc 0 {{vdd}}
{_bias(vco=True)}
{_clocks(_pulse(T0), _pulse(T0 + delay))}
xpfd ref fb up upb dn dnb early inwin lo vddp 0 pfd
* ib_cp through a 0 V ammeter, to count its power with the pump's
vib ib_cp ib_cp_in 0
xcp up upb dn dnb vctrl c1 vmid lo hi ib_cp_in vddc 0 cp
xlpf vctrl c1 0 lpf
xvco outp outn vctrl {_code_bits(code)} {_tail_bits(s.corner)} ib_osc lo vddx 0 vco
.ic v(vctrl)={V_LOCK} v(c1)={V_LOCK}
.control
set filetype=binary
tran 10p {stop:.6e} 0 {TMAX:.3e}
write lock.raw v(ref) v(fb) v(up) v(dn) v(vctrl) v(c1) i(vddp) i(vddc) i(vib)
.endc
"""


def lock_run(s, code, delay, c_total):
    """Figures of one lock run: net charge per cycle (C), V1, on-time, reset, powers, steps."""
    _run(lock_deck(s, code, delay), s.folder, "lock")
    raw = spice.read_raw(Path(s.folder) / "lock.raw")
    t = raw["time"]
    w0, w1 = T0 + SETTLE * T_REF - 0.1e-9, T0 + (SETTLE + WINDOW) * T_REF - 0.1e-9
    marks = w0 + np.arange(WINDOW + 1) * T_REF
    c1 = np.interp(marks, t, raw["v(c1)"])
    slope = np.polyfit(np.arange(WINDOW + 1), c1, 1)[0]          # V a cycle
    half = s.vdd / 2
    up = high_times(t, raw["v(up)"], half, w0, w1)
    dn = high_times(t, raw["v(dn)"], half, w0, w1)
    both = overlap_times(t, raw["v(up)"], raw["v(dn)"], half, w0, w1)
    if not (len(up) == len(dn) == len(both) == WINDOW):
        raise MeasureError(f"lock: {len(up)} UP, {len(dn)} DN, {len(both)} overlaps in {WINDOW} cycles")
    return {"charge": slope * c_total,
            "v1": tone_amplitude(t, raw["v(vctrl)"], F_REF, w0, WINDOW),
            "vctrl": average_power(t, raw["v(vctrl)"], 1.0, w0, w1),
            "on_time": max(up.mean(), dn.mean()), "reset": both.mean(),
            "pfd_power": average_power(t, -raw["i(vddp)"], s.vdd, w0, w1),
            "cp_power": average_power(t, -raw["i(vddc)"] + raw["i(vib)"], s.vdd, w0, w1),
            "steps": len(t)}


def next_delay(tried, icp):
    """The next fb delay of the lock search from the runs so far, [(delay, charge)].

    Newton from the last run with dQ/d(delay) = Icp, then secant; once two runs hold charges of
    both signs, the secant of the nearest pair around zero, or their midpoint where that secant
    falls within 2 % of either end or the last two runs fell on one side (a stalled secant).
    """
    below = [p for p in tried if p[1] < 0]
    above = [p for p in tried if p[1] > 0]
    if below and above:
        (da, qa) = max(below, key=lambda p: p[1])
        (db, qb) = min(above, key=lambda p: p[1])
        delay = da - qa * (db - da) / (qb - qa)
        share = (delay - da) / (db - da)
        stalled = len(tried) >= 3 and np.sign(tried[-1][1]) == np.sign(tried[-2][1])
        return delay if 0.02 <= share <= 0.98 and not stalled else (da + db) / 2
    if len(tried) >= 2 and tried[-1][1] != tried[-2][1]:
        (da, qa), (db, qb) = tried[-2], tried[-1]
        return db - qb * (db - da) / (qb - qa)
    return tried[-1][0] - tried[-1][1] / icp


def search_lock(s, code, icp, c_total):
    """fb delay of zero net charge, by next_delay's steps."""
    tried = []
    delay = 0.0
    for _ in range(LOCK_RUNS):
        result = lock_run(s, code, delay, c_total)
        tried.append((delay, result["charge"]))
        if abs(result["charge"]) < Q_TOL_PS * 1e-12 * icp:
            return delay, result, tried
        delay = next_delay(tried, icp)
        if abs(delay) > 0.5e-9:
            raise MeasureError(f"lock search: fb delay {delay * 1e12:.1f} ps is out of range ({tried})")
    raise MeasureError(f"lock search did not reach {Q_TOL_PS} ps of charge in {LOCK_RUNS} runs: {tried}")


def plots(folder, out):
    """Small PNGs from a finished run folder: the lock transient and the pump's currents over vctrl."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder, out = Path(folder), Path(out)
    raw = spice.read_raw(folder / "lock.raw")
    t = raw["time"]
    keep = t > T0 + (SETTLE + WINDOW - 2) * T_REF
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for name, label in (("v(up)", "up"), ("v(dn)", "dn")):
        ax[0].plot(t[keep] * 1e9, raw[name][keep], label=label)
    ax[0].set_ylabel("V")
    ax[0].legend(loc="upper right", fontsize=8)
    ax[1].plot(t[keep] * 1e9, raw["v(vctrl)"][keep] * 1e3, label="vctrl")
    ax[1].plot(t[keep] * 1e9, raw["v(c1)"][keep] * 1e3, label="C1")
    ax[1].set_ylabel("mV")
    ax[1].set_xlabel("ns")
    ax[1].legend(loc="upper right", fontsize=8)
    fig.suptitle(f"pfd + cp + lpf + vco at lock, fb at zero net charge ({folder.name}, schematic)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "pump_lock.png", dpi=80)
    plt.close(fig)
    log = (folder / "cp_dc.log").read_text()
    rows = [line.split() for line in log.split("\n") if line.startswith("cpdc ")]
    deck = (folder / "cp_dc.sp").read_text()
    volts = [float(v) for v in re.findall(r"alter vs dc = ([-+0-9.eE]+)", deck)]
    if len(rows) != len(volts):
        raise MeasureError("cp_dc: the log and the deck disagree")
    v = np.array(volts)
    up = np.array([-float(r[2]) for r in rows])
    dn = np.array([-float(r[3]) for r in rows])
    order = np.argsort(v)
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    ax[0].plot(v[order], up[order] * 1e6, "o-", label="UP")
    ax[0].plot(v[order], dn[order] * 1e6, "s--", label="DN")
    ax[0].set_ylabel("uA")
    ax[0].legend(fontsize=8)
    ax[1].plot(v[order], 200 * (up - dn)[order] / (up + dn)[order], "o-")
    ax[1].set_ylabel("mismatch %")
    ax[1].set_xlabel("vctrl (V)")
    fig.suptitle(f"pump currents, held on UP and on DN ({folder.name}, schematic)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "pump_currents.png", dpi=80)
    plt.close(fig)
    raw = spice.read_raw(folder / "preset.raw")
    t = raw["time"]
    keep = t < T_PRESET + 250e-9
    fig, ax = plt.subplots(figsize=(6.4, 3.0))
    for name, label in (("v(vctrl)", "vctrl"), ("v(c1)", "C1"), ("v(vmid)", "vmid"), ("v(preset)", "preset")):
        ax.plot((t[keep] - T_PRESET) * 1e9, raw[name][keep], label=label)
    final = raw["v(vmid)"][-1]
    ax.axhspan(final - PRESET_TOL, final + PRESET_TOL, color="0.85")
    ax.set_xlabel("ns after preset rises")
    ax.set_ylabel("V")
    ax.legend(loc="lower right", fontsize=8)
    fig.suptitle(f"preset from 0 V, pump off, vco on vctrl ({folder.name}, schematic)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "pump_preset.png", dpi=80)
    plt.close(fig)


def vctrl_top(corner):
    return VCTRL_HI_SS if corner == "ss" else VCTRL_HI


def dc_grid(corner):
    """vctrl points of the held-current sweep: 50 mV steps over the window, and the lock point."""
    v_hi = vctrl_top(corner)
    grid = [round(VCTRL_LO + 0.05 * k, 2) for k in range(int(round((v_hi - VCTRL_LO) / 0.05)) + 1)]
    return sorted(set(grid) | {V_LOCK})


def main_dc(argv, began):
    # BENCH pump_dc: the held-current sweep alone, which the mismatch row needs
    s = spice.setup(argv[argv.index("--run") + 1] if "--run" in argv else "pump_dc", ["cp", "bias"], argv)
    missing = [c for c in ("cp", "bias") if c not in netlist_cells(s)]
    if missing:
        raise spice.SpiceError(f"the netlist lacks {', '.join(missing)}")
    currents = cp_currents(s, dc_grid(s.corner))
    figures = {"mismatch_pct": mismatch_pct(currents, VCTRL_LO, vctrl_top(s.corner)),
               "icp_ua": float(np.mean(currents[V_LOCK])) * 1e6,
               "run_s": time.time() - began}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if "--plots" in argv:
        corner = argv[argv.index("--corner") + 1] if "--corner" in argv else "tt"
        run = argv[argv.index("--run") + 1] if "--run" in argv else "pump"
        plots(spice.ROOT / "build/run" / run / corner, spice.ROOT / "docs")
        return 0
    began = time.time()
    if "--dc" in argv:
        return main_dc(argv, began)
    # by hand, --run NAME puts the run under build/run/NAME/<corner> (default: pump)
    s = spice.setup(argv[argv.index("--run") + 1] if "--run" in argv else "pump", hand_cells(), argv)
    missing = [c for c in ("pfd", "cp", "lpf", "bias", "osc_core", "coil") if c not in netlist_cells(s)]
    if missing:
        raise spice.SpiceError(f"the netlist lacks {', '.join(missing)}")
    v_hi = vctrl_top(s.corner)
    currents = cp_currents(s, dc_grid(s.corner))
    icp = float(np.mean(currents[V_LOCK]))
    code, f_code, kvco = lock_code_kvco(s)
    freqs, y = filter_admittance(s, code)
    fit = [int(np.argmin(np.abs(freqs - f))) for f in FIT_FREQS]
    r, c1, c2 = filter_from_admittance(freqs[fit[0]], y[fit[0]], freqs[fit[1]], y[fit[1]])
    fc, pm = loop_margin_z(freqs, 1 / y, icp, kvco, N_DIV, F_REF)
    icp_3mhz = N_DIV * 2 * np.pi * F_CROSS / (kvco * abs(np.interp(np.log(F_CROSS), np.log(freqs), np.abs(1 / y))))
    timing = pfd_timing(s)
    t_on, steps_sw = switch_on(s, icp)
    delay, lock, tried = search_lock(s, code, icp, c1 + c2)
    t_preset, vmid_preset, steps_pre = preset_time(s, code)
    netlist = Path(s.netlist).read_text()
    stdcells = spice.STDCELL.read_text()
    figures = {
        "ref_spur_dbc": spur_dbc(kvco, lock["v1"], F_REF),
        "on_time_ps": lock["on_time"] * 1e12,
        "mismatch_pct": mismatch_pct(currents, VCTRL_LO, v_hi),
        "leak_na": leakage(s, dc_grid(s.corner)) * 1e9,
        "reset_ps": lock["reset"] * 1e12,
        "early_offset_ps": timing["early_offset_s"] * 1e12,
        "power_mw": (lock["pfd_power"] + lock["cp_power"]) * 1e3,
        "pfd_power_mw": lock["pfd_power"] * 1e3,
        "cp_power_mw": lock["cp_power"] * 1e3,
        "kvco_mhz_per_v": kvco / 1e6,
        "lock_code": code,
        "f_code_ghz": f_code / 1e9,
        "icp_ua": icp * 1e6,
        "r_kohm": r / 1e3,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "crossover_mhz": fc / 1e6,
        "icp_for_3mhz_ua": icp_3mhz * 1e6,
        "phase_margin_deg": pm,
        "v1_mv": lock["v1"] * 1e3,
        "vctrl_v": lock["vctrl"],
        "static_offset_ps": delay * 1e12,
        "residual_ps": lock["charge"] / icp * 1e12,
        "lock_runs": len(tried),
        "switch_on_ps": t_on * 1e12,
        "reset_path_ps": timing["reset_s"] * 1e12,
        "ref_to_up_ps": timing["ref_to_up_s"] * 1e12,
        "fb_to_dn_ps": timing["fb_to_dn_s"] * 1e12,
        "window_ps_0": timing["window_s"][0] * 1e12,
        "window_ps_1": timing["window_s"][1] * 1e12,
        "preset_ns": t_preset * 1e9,
        "vmid_preset_v": vmid_preset,
        "pfd_devices": transistor_count(netlist, "pfd", stdcells),
        "cp_devices": transistor_count(netlist, "cp", stdcells),
        "run_s": time.time() - began,
        "steps": lock["steps"] + timing["steps"] + steps_sw + steps_pre,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, MeasureError, KeyError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
