import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

F_REF = 150e6
N_DIV = 30
F_LOCK = N_DIV * F_REF
VMID = 0.65
V_LO, V_STEP, V_POINTS = 0.30, 0.05, 13
V_TABLE = np.round(V_LO + V_STEP * np.arange(V_POINTS), 4)
CODES = (0, 1, 2, 4, 8, 16, 32, 63)


class FitError(ValueError):
    """The points cannot give these parameters."""


# ---- oscillator ---------------------------------------------------------------------------------

def _table_weights(v):
    """Weights of the G table's points for linear interpolation at v; refuses v outside the table."""
    top = V_LO + V_STEP * (V_POINTS - 1)
    if not (V_LO - 1e-9 <= v <= top + 1e-9):
        raise FitError(f"vctrl {v} V lies outside the table {V_LO}..{top} V: the model never extrapolates")
    x = (min(max(v, V_LO), top) - V_LO) / V_STEP
    k = min(int(np.floor(x)), V_POINTS - 2)
    w = np.zeros(V_POINTS)
    w[k], w[k + 1] = 1 - (x - k), x - k
    return w


def _bits(code):
    if not 0 <= int(code) <= 63 or int(code) != code:
        raise FitError(f"bank code {code} is not in 0..63")
    return np.array([(int(code) >> i) & 1 for i in range(6)], float)


def fit_osc(points, vref=VMID):
    """{a, bk, g, worst_hz, worst_ppm} from [(code, vctrl, f_hz)]: the 1/f^2 law by least squares.

    Unknowns: a, bk0..bk5 and G at the 13 table points but vref (G(vref) = 0). Refuses points outside
    the table, frequencies that are not positive, and sets of points that leave an unknown free.
    """
    ref = int(round((vref - V_LO) / V_STEP))
    if abs(V_TABLE[ref] - vref) > 1e-9:
        raise FitError(f"vref {vref} V is not a table point")
    rows, rhs = [], []
    for code, v, f in points:
        if not np.isfinite(f) or f <= 0:
            raise FitError(f"frequency {f} at code {code}, {v} V is not a positive number")
        w = np.delete(_table_weights(v), ref)
        rows.append(np.concatenate([[1.0], _bits(code), w]))
        rhs.append(1.0 / f ** 2)
    m = np.array(rows)
    unknowns = 1 + 6 + V_POINTS - 1
    if len(rows) < unknowns or np.linalg.matrix_rank(m / np.abs(m).max(axis=0).clip(1e-30)) < unknowns:
        raise FitError(f"{len(rows)} points leave some of the {unknowns} unknowns free: every bank bit "
                       f"and every table point needs a point of its own")
    scale = 1e-20                          # solve in units of 1e-20 s^2 for conditioning
    x, *_ = np.linalg.lstsq(m, np.array(rhs) / scale, rcond=None)
    x *= scale
    g = np.insert(x[7:], ref, 0.0)
    fit = {"a": float(x[0]), "bk": [float(b) for b in x[1:7]], "g": [float(v) for v in g],
           "vlo": V_LO, "vstep": V_STEP, "vref": vref}
    errors = [osc_frequency(fit, c, v) - f for c, v, f in points]
    worst = max(errors, key=abs)
    fit["worst_hz"] = float(worst)
    fit["worst_ppm"] = float(max((e / f * 1e6 for e, (_, _, f) in zip(errors, points)), key=abs))
    return fit


def osc_frequency(fit, code, v):
    """The fitted law's frequency at a code and vctrl inside the table."""
    inv2 = fit["a"] + float(np.dot(fit["bk"], _bits(code))) + float(np.dot(fit["g"], _table_weights(v)))
    if inv2 <= 0:
        raise FitError(f"the fit gives no frequency at code {code}, {v} V")
    return inv2 ** -0.5


def kvco(fit, code, v, dv=V_STEP):
    """df/dvctrl (Hz/V) at a code and vctrl: the secant over v +- dv, kept inside the table."""
    top = V_LO + V_STEP * (V_POINTS - 1)
    lo, hi = max(v - dv, V_LO), min(v + dv, top)
    if hi <= lo:
        raise FitError(f"no span around {v} V inside the table")
    return (osc_frequency(fit, code, hi) - osc_frequency(fit, code, lo)) / (hi - lo)


def lock_vctrl(fit, code, f_target=F_LOCK):
    """vctrl at which the code gives f_target; FitError when the code's range misses it."""
    top = V_LO + V_STEP * (V_POINTS - 1)
    lo, hi = osc_frequency(fit, code, V_LO) - f_target, osc_frequency(fit, code, top) - f_target
    if lo * hi > 0:
        raise FitError(f"code {code} spans {lo + f_target:.6g} to {hi + f_target:.6g} Hz: not {f_target:.6g} Hz")
    return brentq(lambda v: osc_frequency(fit, code, v) - f_target, V_LO, top, xtol=1e-7)


def nearest_code(fit, f_target=F_LOCK, v=VMID):
    """The code whose frequency at v lies closest to f_target."""
    return min(range(64), key=lambda c: abs(osc_frequency(fit, c, v) - f_target))


# ---- loop filter --------------------------------------------------------------------------------

def lpf_impedance(r, c1, c2, f):
    """Z of R in series with C1, all across C2."""
    s = 2j * np.pi * np.asarray(f, float)
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


def fit_lpf(freq, z):
    """{r, c1, c2, worst} from the lpf cell's impedance at >= 6 frequencies spanning its zero and pole."""
    freq, z = np.asarray(freq, float), np.asarray(z, complex)
    if freq.shape != z.shape or freq.ndim != 1 or len(freq) < 6:
        raise FitError(f"the lpf fit needs six frequencies or more (got {freq.shape} and {z.shape})")
    if not np.all(np.isfinite(z)) or np.any(z == 0) or np.any(freq <= 0):
        raise FitError("the impedance holds a zero or a value that is not finite")
    y = 1 / z
    w = 2 * np.pi * freq
    c_total = float(y[0].imag / w[0])          # lowest frequency: C1 + C2
    c2 = float(y[-1].imag / w[-1])             # highest: C2 (with 1/R across it)
    r = float(1 / y[-1].real) if y[-1].real > 0 else 1e4
    if c_total <= c2 or c2 <= 0:
        raise FitError("the sweep does not span the filter's zero and pole")
    guess = np.log([r, c_total - c2, c2])

    def residual(p):
        zz = lpf_impedance(*np.exp(p), freq)
        return np.concatenate([((zz - z) / np.abs(z)).real, ((zz - z) / np.abs(z)).imag])

    sol = least_squares(residual, guess, xtol=1e-12, ftol=1e-12)
    r, c1, c2 = (float(v) for v in np.exp(sol.x))
    worst = float(np.max(np.abs(lpf_impedance(r, c1, c2, freq) - z) / np.abs(z)))
    return {"r": r, "c1": c1, "c2": c2, "worst": worst}


# ---- loop ---------------------------------------------------------------------------------------

def loop_gain(f, icp, kvco_hz, n, r, c1, c2, f_ref=F_REF, delay=True):
    """Open-loop gain Icp*Z*Kvco/(s*N), with the pump's half-period sampling delay exp(-s*T/2)."""
    s = 2j * np.pi * np.asarray(f, float)
    g = icp * lpf_impedance(r, c1, c2, f) * kvco_hz * 2 * np.pi / (s * n) / (2 * np.pi)
    return g * (np.exp(-s / (2 * f_ref)) if delay else 1)


def loop_margin(icp, kvco_hz, n, r, c1, c2, f_ref=F_REF, delay=True):
    """(crossover in Hz, phase margin in degrees) of the charge-pump loop."""
    if min(icp, kvco_hz, n, r, c1, c2) <= 0:
        raise FitError("Icp, Kvco, N, R, C1 and C2 must all be positive")
    mag = lambda lf: np.log(abs(loop_gain(10 ** lf, icp, kvco_hz, n, r, c1, c2, f_ref, delay)))
    lo, hi = 2.0, np.log10(f_ref / 2)
    if mag(lo) < 0 or mag(hi) > 0:
        raise FitError("the loop gain does not cross unity between 100 Hz and half the reference")
    fc = 10 ** brentq(mag, lo, hi, xtol=1e-9)
    phase = np.degrees(np.angle(loop_gain(fc, icp, kvco_hz, n, r, c1, c2, f_ref, delay)))
    return float(fc), float(180 + phase if phase < 0 else phase - 180)


# ---- charge pump table --------------------------------------------------------------------------

def pump_table(vctrls, iup, idn):
    """{vctrl, iup, idn} from the pump bench, checked: ascending vctrl, positive currents, 3+ points."""
    v, up, dn = (np.asarray(x, float) for x in (vctrls, iup, idn))
    if not (v.shape == up.shape == dn.shape) or v.ndim != 1 or len(v) < 3:
        raise FitError("the pump table needs three vctrl points or more with an UP and a DN current each")
    if np.any(np.diff(v) <= 0) or np.any(up <= 0) or np.any(dn <= 0) or not np.all(np.isfinite(up + dn)):
        raise FitError("the pump table needs ascending vctrl and positive, finite currents")
    return {"vctrl": v.tolist(), "iup": up.tolist(), "idn": dn.tolist()}


def pump_current(cp, v):
    """The mean of UP and DN at vctrl v, inside the table."""
    if not cp["vctrl"][0] - 1e-9 <= v <= cp["vctrl"][-1] + 1e-9:
        raise FitError(f"vctrl {v} V lies outside the pump table")
    return 0.5 * float(np.interp(v, cp["vctrl"], cp["iup"]) + np.interp(v, cp["vctrl"], cp["idn"]))


WIRE_VCTRL = 20e-15     # the vctrl net's estimated wire load in nagare_analog


def c_extra(fit, v):
    """Capacitance at vctrl beyond the lpf cell: the vco's port and the pump's output at v, and the
    net's wire load."""
    load = fit["vctrl_load"]
    total = np.add(load["c_vco"], load["c_cp"])
    return float(np.interp(v, load["v"], total)) + WIRE_VCTRL


def loop_at(fit, code, v):
    """{kvco, icp, c2, fc, pm}: the loop at a code and vctrl, from the fit's oscillator, pump and lpf,
    with the vco's and the pump's capacitance at vctrl counted in C2."""
    k = kvco(fit["osc"], code, v)
    icp = pump_current(fit["cp"], v)
    c2 = fit["lpf"]["c2"] + c_extra(fit, v)
    fc, pm = loop_margin(icp, k, N_DIV, fit["lpf"]["r"], fit["lpf"]["c1"], c2)
    return {"kvco": k, "icp": icp, "c2": c2, "fc": fc, "pm": pm}


# ---- block runs at the corner -------------------------------------------------------------------

def measure_lpf(s):
    """The lpf cell's impedance from vctrl to vss in a small .ac run (1 A into vctrl), fitted."""
    from benches import spice
    deck = "\n".join([
        "* lpf impedance: 1 A ac into vctrl, v(vctrl) is Z",
        s.includes().rstrip(),
        "xlpf vctrl c1 0 lpf",
        "iin 0 vctrl dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "ac dec 5 10k 1g",
        "set filetype=binary",
        "write lpf_ac.raw v(vctrl)",
        ".endc",
        ".end"])
    spice.run(deck, s.folder, "lpf_ac")
    raw = spice.read_raw(Path(s.folder) / "lpf_ac.raw")
    if "frequency" not in raw or "v(vctrl)" not in raw:
        raise FitError("the lpf .ac run wrote no frequency or v(vctrl)")
    return fit_lpf(raw["frequency"].real, raw["v(vctrl)"])


PRESET_V = np.round(np.arange(0.0, 1.2001, 0.05), 4)


def preset_table(v, i_vctrl, i_c1):
    """{v, i_vctrl, i_c1, i, vmid, r_at_0v} of the preset path from its DC sweep: the currents it
    drives into vctrl and into C1's top plate with both held at v. Refuses tables that are short,
    not ascending, not finite, or that do not pull the two nodes towards one vmid from both sides.
    vmid is where the total current crosses zero."""
    v, iv, ic = (np.asarray(x, float) for x in (v, i_vctrl, i_c1))
    if not (v.shape == iv.shape == ic.shape) or v.ndim != 1 or len(v) < 3:
        raise FitError(f"the preset table needs three points or more of v, i_vctrl and i_c1 "
                       f"(got {v.shape}, {iv.shape}, {ic.shape})")
    if np.any(np.diff(v) <= 0) or not np.all(np.isfinite(v + iv + ic)):
        raise FitError("the preset table needs ascending v and finite currents")
    total = iv + ic
    if not (total[0] > 0 > total[-1]):
        raise FitError("the preset path does not pull vctrl and C1 towards vmid from both sides "
                       f"({total[0] * 1e6:.1f} uA at {v[0]} V, {total[-1] * 1e6:.1f} uA at {v[-1]} V)")
    if np.any(np.diff(total) >= 0):
        raise FitError("the preset current does not fall with v: a sign or a column is wrong")
    vmid = float(np.interp(0.0, -total, v))
    return {"v": v.tolist(), "i_vctrl": iv.tolist(), "i_c1": ic.tolist(), "i": total.tolist(),
            "vmid": vmid, "r_at_0v": float((vmid - v[0]) / total[0])}


def measure_preset(s):
    """The preset path's currents into vctrl and into C1's top plate against their voltage: bias cell
    (vmid, ib_cp) and cp cell with preset = 1 and en = 0, vctrl and c1 held together at v by one DC
    sweep 0..1.2 V, each through its own 0 V ammeter (the cell's T switch drives each node through
    its own transmission gate). The other bias outputs sink into diode-connected kit NMOS, as in the
    blocks that receive them."""
    from benches import spice
    deck = "\n".join([
        "* preset path: bias + cp, preset on, pump off; vctrl and c1 swept together",
        s.includes().rstrip(),
        f"vsup vdd 0 {s.vdd}",
        "xen en vdd 0 sg13g2_tiehi",
        "xbias en ib_cp ib_osc ib_div ib_buf ib_det vmid vdd 0 bias", "xldet ib_det ib_det 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xlosc ib_osc ib_osc 0 0 sg13_lv_nmos w=5u l=1u",
        "xldiv ib_div ib_div 0 0 sg13_lv_nmos w=5u l=1u",
        "xlbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=5u l=1u",
        "xtup up vdd 0 sg13g2_tielo", "xtupb upb vdd 0 sg13g2_tiehi",
        "xtdn dn vdd 0 sg13g2_tielo", "xtdnb dnb vdd 0 sg13g2_tiehi",
        "xtpre preset vdd 0 sg13g2_tiehi", "xten cpen vdd 0 sg13g2_tielo",
        "xcp up upb dn dnb vctrl c1 vmid preset cpen ib_cp vdd 0 cp",
        "* the current the preset drives into a node leaves it through that node's ammeter",
        "vav vctrl vs 0",
        "vac c1 vs 0",
        "vf vs 0 dc 0",
        ".control",
        "set num_threads=1",
        f"dc vf {PRESET_V[0]} {PRESET_V[-1]} 0.05",
        "set filetype=binary",
        "write preset_dc.raw i(vav) i(vac) v(vmid)",
        ".endc",
        ".end"])
    spice.run(deck, s.folder, "preset_dc")
    raw = spice.read_raw(Path(s.folder) / "preset_dc.raw")
    v = raw.get("v(v-sweep)", raw.get("v-sweep"))
    iv = raw.get("i(vav)", raw.get("vav#branch"))
    ic = raw.get("i(vac)", raw.get("vac#branch"))
    if v is None or iv is None or ic is None or len(v) != len(PRESET_V):
        raise FitError(f"the preset sweep wrote {sorted(raw)} instead of {len(PRESET_V)} points of "
                       "i(vav) and i(vac)")
    return preset_table(np.real(v), np.real(iv), np.real(ic))


def _bench(name):
    """benches/NAME.py as a module; FitError when it is not there (a check that cannot run fails)."""
    import importlib
    if not (ROOT / "benches" / f"{name}.py").is_file():
        raise FitError(f"benches/{name}.py does not exist: the model cannot be fitted without it")
    return importlib.import_module(f"benches.{name}")


def measure_osc(s):
    """The oscillator's law from the oscillator bench: the codes at vmid, then every table point of the
    code nearest the lock frequency (as the codes' own fit of a and bk predicts it)."""
    osc = _bench("osc")
    first = osc.sweep(s, list(CODES), [VMID], cut=osc.SHORT_CUT)
    pts = [(c, VMID, first[(c, VMID)]) for c in CODES]
    code = min(range(64), key=lambda c: abs(bank_frequency(pts, c) - F_LOCK))
    second = osc.sweep(s, [code], [float(v) for v in V_TABLE])
    pts += [(code, float(v), second[(code, round(float(v), 6))]) for v in V_TABLE]
    fit = fit_osc(pts)
    fit["points"] = [list(p) for p in pts]
    fit["sweep_code"] = code
    return fit


def bank_frequency(pts, code):
    """Frequency of any code at the points' one vctrl, from 1/f^2 = a + sum bk_i b_i fitted to them."""
    if len({v for _, v, _ in pts}) != 1 or len(pts) < 7:
        raise FitError("the bank's own fit needs seven codes or more at one vctrl")
    m = np.array([np.concatenate([[1.0], _bits(c)]) for c, _, _ in pts])
    if np.linalg.matrix_rank(m) < 7:
        raise FitError("the codes leave a bank bit free")
    y = np.array([1 / f ** 2 for _, _, f in pts]) / 1e-20
    x, *_ = np.linalg.lstsq(m, y, rcond=None)
    return float((1e-20 * (x[0] + x[1:] @ _bits(code))) ** -0.5)


# Not fitted: the tank's common mode and swing only shape the model's outputs (the divider counts
# zero crossings), and the start-up time constant (about 2Q/(w0 (gm R - 1))) is an estimate for a
# Q of 10 at 4.5 GHz with twice the critical gain; start-up ends well inside the logic's 0.3 us wait.
OSC_FIXED = {"vcm": 0.6, "vpk": 0.8, "tau": 1e-9}


class Fit(dict):
    """The model's parameters (a dict, as written to model_fit.json) with the questions a transistor
    deck asks of them."""

    def calibration(self, f_target=F_LOCK):
        """(code, vctrl): the code nearest f_target at vmid, and the vctrl that gives f_target with it."""
        code = nearest_code(self["osc"], f_target)
        return code, lock_vctrl(self["osc"], code, f_target)

    def frequency(self, code, v):
        """The oscillator law's frequency at a code and vctrl inside the table."""
        return osc_frequency(self["osc"], code, v)

    @property
    def restart_latency_s(self):
        """The divider's restart latency b, from its rst input to its output."""
        return self["div"]["b"]


PARTS = ("osc", "cp", "pfd", "div", "lpf", "preset", "vctrl_load")   # the whole model
DECK_PARTS = ("osc", "div")     # what a transistor deck asks of a fit: calibration, frequency, b


def measure(s, provisional=None, force=(), parts=PARTS, fit=None):
    """The model's parameters at the corner of Setup s, from the block benches: the named parts
    (all of them by default), added to fit when one is given (a part already in it is not
    measured again).

    provisional: development by hand only, {part: parameters} used for the parts whose bench does
    not exist yet, and for the parts named in force; each part so taken is listed under
    fit["provisional"].
    """
    unknown = set(parts) - set(PARTS)
    if unknown:
        raise FitError(f"no model part {', '.join(sorted(unknown))}; the parts are {', '.join(PARTS)}")
    fit = Fit(corner=s.corner) if fit is None else fit
    taken = list(fit.get("provisional", []))

    def part(name, bench, run):
        if provisional is not None and name in provisional and (
                name in force or not (ROOT / f"benches/{bench}.py").is_file()):
            taken.append(name)
            return provisional[name]
        return run()

    runs = {"osc": lambda: part("osc", "osc", lambda: measure_osc(s)),
            "cp": lambda: part("cp", "pump", lambda: measure_pump(s)),
            "pfd": lambda: part("pfd", "pump", lambda: measure_pfd(s)),
            "div": lambda: part("div", "divider", lambda: measure_divider(s)),
            "lpf": lambda: measure_lpf(s),
            "preset": lambda: measure_preset(s),
            "vctrl_load": lambda: measure_vctrl_load(s)}
    for name in PARTS:
        if name not in parts or name in fit:
            continue
        fit[name] = runs[name]()
        if name == "osc":
            fit["osc"].update({k: v for k, v in OSC_FIXED.items() if k not in fit["osc"]})
            fit["osc"]["f_lock"] = F_LOCK
            fit["osc"]["f_max"] = osc_frequency(fit["osc"], 0, V_LO + V_STEP * (V_POINTS - 1))
    if taken:
        fit["provisional"] = taken
    return fit


def missing_parts(fit, parts=PARTS):
    """The named parts that fit lacks."""
    return [name for name in parts if name not in fit]


GAIN_OFFSET = 300e-12    # fb offsets of the gain runs, either side: the -1 % step's phase errors
GAIN_CODE = 32           # the vco only loads vctrl in these runs; any code serves


def pump_gain(q_late, q_early, offset, icp):
    """Charge per cycle for a phase offset, against the DC current: (Q(+offset) - Q(-offset)) /
    (2 offset Icp). fb late gives UP (positive charge), fb early DN."""
    if not (offset > 0 and icp > 0):
        raise FitError("the pump's gain needs a positive offset and current")
    gain = (q_late - q_early) / (2 * offset * icp)
    if not 0.3 < gain < 1.5:
        raise FitError(f"the pump's charge per cycle over +-{offset * 1e12:.0f} ps is {gain:.3f} of its DC "
                       f"current, outside 0.3 to 1.5: a sign or a run is wrong")
    return float(gain)


def measure_pump(s):
    """UP and DN currents against vctrl (pump bench, cp_currents, at the table's points), the
    switch-on time (switch_on: pfd output at vdd/2 to 90 % of the current), which sets the model's
    current ramp (linear, 90 % at the switch-on time), and the pump's gain in pulses.

    The gain is the net charge per cycle of the pfd, pump and filter with fb held GAIN_OFFSET late
    and early (pump bench, lock_run), against the DC current. A pulse delivers less than its DC
    current (the source nodes' charge at the edges), so the table's currents are scaled by it; the
    DC table stays in iup_dc and idn_dc."""
    pump = _bench("pump")
    got = pump.cp_currents(s, [float(v) for v in V_TABLE])
    vs = sorted(got)
    cp = pump_table(vs, [got[v][0] for v in vs], [got[v][1] for v in vs])
    icp = pump_current(cp, VMID)
    t_on, _ = pump.switch_on(s, icp)
    if not 0 < t_on < 1e-9:
        raise FitError(f"the pump's switch-on time {t_on} s is not a time under 1 ns")
    cp["t_on"] = float(t_on)
    cp["t_sw"] = float(t_on / 0.9)

    # GAIN IN PULSES
    freqs, y = pump.filter_admittance(s, GAIN_CODE)
    at = [int(np.argmin(np.abs(freqs - f))) for f in pump.FIT_FREQS]
    _, c1, c2 = pump.filter_from_admittance(freqs[at[0]], y[at[0]], freqs[at[1]], y[at[1]])
    late = pump.lock_run(s, GAIN_CODE, GAIN_OFFSET, c1 + c2)["charge"]
    early = pump.lock_run(s, GAIN_CODE, -GAIN_OFFSET, c1 + c2)["charge"]
    gain = pump_gain(late, early, GAIN_OFFSET, icp)
    cp["gain"] = gain
    cp["iup_dc"], cp["idn_dc"] = cp["iup"], cp["idn"]
    cp["iup"] = [gain * i for i in cp["iup_dc"]]
    cp["idn"] = [gain * i for i in cp["idn_dc"]]
    return cp


def measure_pfd(s):
    """The pfd's timing from the pump bench (pfd_timing): clock-to-output of UP and DN, the reset
    pulse (DN rising to UP falling with fb late), early's flip (fb lead) and the lock windows' lead
    and lag sides, narrow (wide = 0) and wide."""
    pump = _bench("pump")
    got = pump.pfd_timing(s)
    sides = got["window_sides_s"]
    pfd = {"t_cq": float(got["ref_to_up_s"]), "t_cq_dn": float(got["fb_to_dn_s"]),
           "t_reset": float(got["reset_s"]), "t_early": float(got["early_offset_s"]),
           "win_narrow": [float(x) for x in sides[0]], "win_wide": [float(x) for x in sides[1]]}
    # the split of the reset pulse between the AND and the flops' reset-to-output does not change
    # the pulse; a fifth of it is given to the flops
    pfd["t_rq"] = 0.2 * pfd["t_reset"]
    for name in ("t_cq", "t_cq_dn", "t_reset"):
        if not 0 < pfd[name] < 2e-9:
            raise FitError(f"the pfd's {name} = {pfd[name]} s is not a delay under 2 ns")
    return pfd


def measure_divider(s):
    """The divider's timing at the lock frequency, N = 30 (divider bench, timing): restart latency b
    (the model takes the middle of the least and the worst over the release phases: its own wait for
    the tank's next edge spreads it by a tank period), clock-to-feedback delay, and the window of p
    changes, relative to the feedback edge, that still apply whole to the next count."""
    divider = _bench("divider")
    got = divider.timing(s, F_LOCK, N_DIV)
    div = {"b": 0.5 * (float(got["b_s"]) + float(got["b_min_s"])), "b_max": float(got["b_s"]),
           "b_min": float(got["b_min_s"]), "delay": float(got["delay_s"]),
           "window": [float(x) for x in got["window_s"]]}
    if not (0 < div["b_min"] <= div["b_max"] < 5e-9 and 0 < div["delay"] < 2e-9):
        raise FitError(f"the divider's timing is not plausible: {div}")
    if not div["window"][0] < div["window"][1]:
        raise FitError(f"the divider's p window {div['window']} is empty")
    return div


def report(fit):
    """The fits' worst errors against the points they were fitted on, and the fitted values a reader
    checks first, as figure lines, for the parts the fit holds."""
    lines = []
    if "osc" in fit and "worst_hz" in fit["osc"]:
        lines.append(f"fit_osc_worst_mhz = {fit['osc']['worst_hz'] / 1e6:.4g}")
        lines.append(f"fit_osc_worst_ppm = {fit['osc']['worst_ppm']:.4g}")
    if "div" in fit:
        lines += [f"div_b_ns = {fit['div']['b'] * 1e9:.4g}", f"div_b_min_ns = {fit['div']['b_min'] * 1e9:.4g}",
                  f"div_b_max_ns = {fit['div']['b_max'] * 1e9:.4g}"]
    if "pfd" in fit and "t_early" in fit["pfd"]:
        lines.append(f"pfd_early_ps = {fit['pfd']['t_early'] * 1e12:.4g}")
    if "lpf" in fit:
        lines.append(f"fit_lpf_worst_pct = {fit['lpf']['worst'] * 100:.4g}")
        lines += [f"lpf_r_kohm = {fit['lpf']['r'] / 1e3:.5g}", f"lpf_c1_pf = {fit['lpf']['c1'] * 1e12:.5g}",
                  f"lpf_c2_pf = {fit['lpf']['c2'] * 1e12:.5g}"]
    if "cp" in fit and "gain" in fit["cp"]:
        lines.append(f"cp_pulse_gain = {fit['cp']['gain']:.4g}")
    if "preset" in fit:
        lines.append(f"vmid_v = {fit['preset']['vmid']:.5g}")
    if "vctrl_load" in fit:
        lines.append(f"c_vctrl_extra_pf = {c_extra(fit, VMID) * 1e12:.4g}")
    return lines


LOAD_V = (0.30, 0.45, 0.65, 0.80, 0.90)


def measure_vctrl_load(s, f=10e6):
    """Capacitance at vctrl of the vco's port (varactors, decoupling) and of the pump's output, from a
    small-signal .ac at f at each DC vctrl of LOAD_V: the parts of C2 that the lpf cell leaves out.
    The vco at code 32 and the pump (en 1, preset 0, up and dn 0) biased by the bias cell; each port
    has its own source. The varactor's capacitance is taken at the operating point, not averaged over
    the oscillation: an estimate."""
    from benches import spice, tail
    ties = [f"xt{n} {n} vdd 0 sg13g2_tie{'hi' if lvl else 'lo'}" for n, lvl in
            [(f"b{i}", (32 >> i) & 1) for i in range(6)] + [(f"t{i}", bit) for i, bit in enumerate(tail.bits(s.corner))] + [("en", 1), ("up", 0), ("upb", 1),
                                                            ("dn", 0), ("dnb", 1), ("pre", 0)]]
    steps = []
    for v in LOAD_V:
        steps += [f"alter vv dc = {v}", f"alter vc dc = {v}", f"ac lin 1 {f:g} {f:g}",
                  f"let cv = imag(vv#branch) / {2 * np.pi * f:.9g}",
                  f"let cc = imag(vc#branch) / {2 * np.pi * f:.9g}",
                  f"echo cload {v} $&cv $&cc"]
    deck = "\n".join([
        "* vctrl loads: vco port and pump output, small-signal",
        s.includes().rstrip(),
        f'.include "{ROOT}/cells/vco.spice"',
        f"vsup vdd 0 {s.vdd}",
        *ties,
        "xbias en ib_cp ib_osc ib_div ib_buf ib_det vmid vdd 0 bias", "xldet ib_det ib_det 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xldiv ib_div ib_div 0 0 sg13_lv_nmos w=5u l=1u",
        "xlbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=5u l=1u",
        "xvco outp outn vctrl_v b0 b1 b2 b3 b4 b5 t0 t1 t2 t3 ib_osc en vdd 0 vco",
        "xcp up upb dn dnb vctrl_c vmid vmid pre en ib_cp vdd 0 cp",
        "vv vctrl_v 0 dc 0.65 ac 1",
        "vc vctrl_c 0 dc 0.65 ac 1",
        ".control",
        "set num_threads=1",
        *steps,
        ".endc",
        ".end"])
    log = spice.run(deck, s.folder, "vctrl_load")
    import re
    rows = re.findall(r"(?m)^cload\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log)
    if len(rows) != len(LOAD_V):
        raise FitError(f"the vctrl load run printed {len(rows)} of {len(LOAD_V)} points")
    v = [float(r[0]) for r in rows]
    # the source's branch current is -j w C for a capacitive load
    cvco = [-float(r[1]) for r in rows]
    ccp = [-float(r[2]) for r in rows]
    if min(cvco) <= 0 or min(ccp) <= 0:
        raise FitError(f"the vctrl loads are not capacitive: vco {cvco}, pump {ccp}")
    return {"v": v, "c_vco": cvco, "c_cp": ccp}
