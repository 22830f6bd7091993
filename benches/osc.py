import csv
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice, tail  # noqa: E402
from benches.measure import MeasureError, edges  # noqa: E402

CELLS = ("osc_core", "coil", "div_cml23", "outbuf", "bias", "amp_det")
VCTRLS = tuple(round(0.30 + 0.05 * k, 2) for k in range(13))
ENDS = (0.90, 0.30)
CODES = tuple(range(64))
CENTRE, LOCK_V, F_LOCK = 32, 0.65, 4.5e9
STRESS_CODES = (0, 63)

KICK = 0.04            # V either side of the tank's operating point at t = 0
T_KICK = 1.5e-9        # settling at the bottom of the ramp before vctrl moves
RAMP = 0.066e9         # V/s: 0.66 V in 10 ns, about 3.5 cycles for each 50 mV
EDGE = 0.03            # V: the ramp starts and ends this far beyond the grid
FIT_CYCLES = 8
STEPS_PER_CYCLE = 50
F_FIRST = 5.5e9        # time step bound for a code with no lower code measured yet
F_MARGIN = 1.03        # a code's top stays within this factor of the code below it
R_VCTRL = "w=2u l=3.6u"   # rppd, about 0.5 kOhm
LAG_TIME = 1.6e-9      # s: vctrl lags the source by up to 0.9 ns (0.5 kOhm, 1.8 pF at ss): the source ramps on this long
SHORT_CUT = 0.6e-9     # s a short ramp's run ends before its source (its last fitted cycle ends 0.9 ns before)
R_STATIC = "w=1u l=3.6u"  # rppd, about 1 kOhm

# held runs
HOLD_SETTLE = 1.2e-9   # s from the kick to the first measured cycle
HOLD_PAIRS = 2         # measured pairs of cycles (the divider loads alternate cycles differently)
HOLD_DRIFT = 0.2e6     # Hz, largest change from the first measured pair to the last
VCTRL_TOLERANCE = 2e-3   # V between vctrl's mean over the measured cycles and its source
TAIL_TOLERANCE = 2e-3  # V between the tail's preset and its measured mean
KICK_RANGE = (0.02, 0.08)
OFFSET_RANGE = (-0.03, 0.0)   # V, vctrl's start below its source
OFFSET_GAIN = 0.15     # share of vctrl's start offset still left, on average, over the measured cycles
ATTEMPTS = 6           # runs of one held point before the bench gives up (code 36 at 0.9 V at ss needs more than 4)

# bank settling, pushing, stress with the tail high
SETTLE_AT = 2.5e-9     # s: the tail step comes once the held start has settled
# A bank bit changes at 6 ns and the level it must return to is read over the 2 ns before, because the off
# switch nodes start at vdd/2 from the operating point and fall about 20 mV to their level under the swing
# with a time constant near 3 ns (ss_cold).
BIT_AT = 6e-9          # s
BIT_LEVEL = 2e-9       # s
SETTLE_WINDOW = 20e-9  # s after each change
SETTLE_TAIL = 4e-9     # s at the end of a window whose mean is the settled value
SETTLE_EDGE = 50e-12   # s, the bit's edge at its source
CHECK_FROM = 5e-9      # s after the change back, the first look at whether it has settled
CHECK_STEP = 1e-9      # s between looks
F_BAND = 1e6           # Hz
NODE_BAND = 10e-3      # V
PUSH_STEP = 0.01       # V either side of the corner's supply
TAIL_HIGH = 0.10       # share added to the core's bias current
WORKERS = 2            # ngspice runs at once, one thread each

# amplitude calibration
CAL_BANK = 63          # the least swing of the bank
VMID_SHARE = 0.542     # vmid over vdd, where the search leaves vctrl
AMP_TARGET = 0.75      # V differential peak, the detector's threshold
TAIL_CODES = tuple(range(16))
AMP_BAND = 3e-3        # V, largest change of a calibration point's swing from its first measured pair to its last

# tail steps across the carries
TAIL_WINDOW = 8e-9     # s after each change
TAIL_WINDOW_LONG = 19e-9  # a step unsettled in TAIL_WINDOW is run again: the row's 15 ns and SETTLE_TAIL
SWING_SHARE = 0.01     # swing band, share of its settled value

# stress
VT_ON = 0.5            # V beyond which a channel is taken to have formed; above the lv devices' threshold at every corner

# fine range after a temperature drift
DRIFT_TEMPS = {"cold": -40.0, "hot": 125.0}
FINE_BELOW, FINE_ABOVE = 80e6, 30e6   # Hz the fine range keeps below and above the lock point (R8)


# ---- measurement: pure functions ---------------------------------------------------------------

def cycles(t, vd, vc, current=None, t0=0.0):
    """Per cycle between rising zero crossings of vd after t0: frequency, mean vc, peak vd, mean current.

    Returns four arrays (the current's is empty without a current). Fewer than two crossings, or a
    waveform that measure.edges refuses, raises MeasureError.
    """
    t, vd, vc = np.asarray(t, float), np.asarray(vd, float), np.asarray(vc, float)
    if vc.shape != t.shape:
        raise MeasureError("vctrl and time differ in length")
    rises = edges(t, vd, 0.0, True, t0, None)
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising crossings after {t0:g} s: no cycle to measure")
    freq = 1.0 / np.diff(rises)
    vmean = _cycle_means(t, vc, rises)
    peak = np.array([np.max(np.concatenate([[0.0], vd[(t > a) & (t < b)]])) for a, b in zip(rises[:-1], rises[1:])])
    imean = _cycle_means(t, np.asarray(current, float), rises) if current is not None else np.array([])
    return freq, vmean, peak, imean


def _cycle_means(t, v, rises):
    if v.shape != t.shape:
        raise MeasureError("a waveform and time differ in length")
    area = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    at = np.interp(rises, t, area)
    return np.diff(at) / np.diff(rises)


def at_point(freq, vmean, v0, n=FIT_CYCLES, others=()):
    """Frequency and its slope at vctrl v0 from the n cycles nearest v0 (quadratic fit).

    others: further per-cycle arrays, each returned as its mean over the same cycles.
    The cycles must straddle v0 and span no more than 0.2 V; otherwise MeasureError.
    """
    freq, vmean = np.asarray(freq, float), np.asarray(vmean, float)
    if freq.shape != vmean.shape or freq.ndim != 1 or len(freq) < n or n < 4:
        raise MeasureError(f"need {n} cycles or more with one vctrl each (got {freq.shape}, {vmean.shape})")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(vmean))):
        raise MeasureError("a cycle's frequency or vctrl is not finite")
    pick = np.argsort(np.abs(vmean - v0), kind="stable")[:n]
    x = vmean[pick] - v0
    if not (x.min() < 0 < x.max()):
        raise MeasureError(f"the cycles nearest {v0} V do not straddle it: no extrapolation")
    if x.max() - x.min() > 0.2:
        raise MeasureError(f"the {n} cycles nearest {v0} V span {x.max() - x.min():.3f} V")
    c2, c1, c0 = np.polyfit(x, freq[pick], 2)
    means = [float(np.mean(np.asarray(o, float)[pick])) for o in others]
    return (float(c0), float(c1), *means)


def fit_closed(vmean, v0, n=FIT_CYCLES):
    """Whether a later cycle lies further above v0 than every one of the n cycles nearest it, so that a
    longer run of the same ramp would fit the same cycles."""
    vmean = np.asarray(vmean, float)
    if vmean.ndim != 1 or len(vmean) < n or not np.all(np.isfinite(vmean)):
        raise MeasureError(f"need {n} finite cycle means or more (got {vmean.shape})")
    pick = np.argsort(np.abs(vmean - v0), kind="stable")[:n]
    return bool(np.any(vmean[pick.max() + 1:] - v0 > np.abs(vmean[pick] - v0).max()))


def _grid(table):
    """{code: {vctrl: f}} of a {(code, vctrl): f} table; refuses an empty or non-finite one."""
    if not table:
        raise MeasureError("the table is empty")
    rows = {}
    for key, f in table.items():
        try:
            code, v = key
            code, v, f = int(code), float(v), float(f)
        except (TypeError, ValueError):
            raise MeasureError(f"a table entry is not ((code, vctrl), frequency): {key!r}: {f!r}") from None
        if not (np.isfinite(v) and np.isfinite(f)) or f <= 0:
            raise MeasureError(f"code {code} at {v} V has frequency {f}")
        rows.setdefault(code, {})[round(v, 6)] = f
    return rows


def band_edges(table):
    """(lowest, highest) frequency of a {(code, vctrl): f} table."""
    values = [f for row in _grid(table).values() for f in row.values()]
    return min(values), max(values)


def overlaps(table):
    """{c: overlap of codes c and c+1}: the top of c+1's range minus the bottom of c's (negative: a gap).

    Every code from the lowest to the highest in the table must be there, with the same vctrl points.
    """
    rows = _grid(table)
    codes = sorted(rows)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasureError(f"overlap needs consecutive codes (got {codes})")
    points = set(rows[codes[0]])
    if any(set(rows[c]) != points for c in codes):
        raise MeasureError("the codes were not measured at the same vctrl points")
    return {c: max(rows[c + 1].values()) - min(rows[c].values()) for c in codes[:-1]}


def least_overlap(table):
    return min(overlaps(table).values())


def steps(table, v=LOCK_V):
    """{c: f(c, v) - f(c+1, v)} for consecutive codes at vctrl v."""
    rows = _grid(table)
    codes = sorted(rows)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasureError(f"steps need consecutive codes (got {codes})")
    key = round(v, 6)
    if any(key not in rows[c] for c in codes):
        raise MeasureError(f"not every code was measured at {v} V")
    return {c: rows[c][key] - rows[c + 1][key] for c in codes[:-1]}


def fine_range(table, f_lock=F_LOCK, v=LOCK_V):
    """(code, below, above): the code nearest f_lock at vctrl v, f_lock - its lowest, its highest - f_lock."""
    rows = _grid(table)
    key = round(v, 6)
    have = [c for c in rows if key in rows[c]]
    if not have:
        raise MeasureError(f"no code was measured at {v} V")
    code = min(have, key=lambda c: (abs(rows[c][key] - f_lock), c))
    return code, f_lock - min(rows[code].values()), max(rows[code].values()) - f_lock


def search_step(measured, code, f_target=F_LOCK):
    """The bank step between code and its measured neighbour across f_target in {code: f}: the most that a
    search ending on code can leave between the tank and f_target."""
    if code not in measured:
        raise MeasureError(f"code {code} was not measured")
    high = measured[code] >= f_target
    other = code + 1 if high else code - 1
    if other not in measured or (measured[other] >= f_target) == high:
        raise MeasureError(f"code {code} has no measured neighbour across {f_target / 1e9:g} GHz")
    step = abs(measured[code] - measured[other])
    if not np.isfinite(step) or step <= 0:
        raise MeasureError(f"codes {code} and {other} step by {step} Hz")
    return step


def fine_drift(runs, steps_, v_mid, f_lock=F_LOCK, low=min(ENDS), high=max(ENDS)):
    """Figures of the fine range left after a temperature drift, in MHz.

    runs: {(calibrated, run): {vctrl: f}} with calibrated and run each "cold" or "hot", the codes held those
    found at the calibration's temperature: (c, c) at v_mid, (c, other) at low, high and v_mid.
    steps_: {calibrated: the bank step at its held code}. A direction is calibrated cold and run hot (warm)
    or the reverse (cool); above and below are what the held code still reaches beyond f_lock after a full
    step of search residual on the same side."""
    figures, above, below = {}, [], []
    for cal, at, label in (("cold", "hot", "warm"), ("hot", "cold", "cool")):
        try:
            home = runs[(cal, cal)][round(v_mid, 6)]
            away = runs[(cal, at)]
            mid, top, bottom = (away[round(v, 6)] for v in (v_mid, high, low))
            step = steps_[cal]
        except KeyError as missing:
            raise MeasureError(f"calibrated {cal}, run {at}: no figure for {missing}") from None
        values = np.array([home, mid, top, bottom, step], float)
        if not np.all(np.isfinite(values)) or min(home, mid, top, bottom) <= 0 or step <= 0:
            raise MeasureError(f"calibrated {cal}, run {at}: {values}")
        above.append(top - f_lock - step)
        below.append(f_lock - step - bottom)
        figures[f"drift_{label}_mhz"] = (mid - home) / 1e6
        figures[f"drift_step_{cal}_mhz"] = step / 1e6
        figures[f"fine_above_{label}_mhz"] = above[-1] / 1e6
        figures[f"fine_below_{label}_mhz"] = below[-1] / 1e6
    figures["fine_margin_above_mhz"] = (min(above) - FINE_ABOVE) / 1e6
    figures["fine_margin_below_mhz"] = (min(below) - FINE_BELOW) / 1e6
    figures["fine_drift_margin_mhz"] = min(figures["fine_margin_above_mhz"], figures["fine_margin_below_mhz"])
    return figures


def mos_pairs(netlist_text, cell="osc_core"):
    """[(name, d, g, s, b)] of the kit MOS devices in a subcircuit, with its port list."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends", netlist_text)
    if not match:
        raise MeasureError(f"no .subckt {cell} in the netlist")
    ports = match[1].replace("\n+", " ").split()
    ports = [p for p in ports if "=" not in p]
    devices = []
    for line in match[2].split("\n"):
        tokens = line.split()
        if len(tokens) >= 6 and tokens[0].lower().startswith("x") and re.fullmatch(r"sg13_(lv|hv)_[np]mos", tokens[5].lower()):
            devices.append((tokens[0].lower(), *[n.lower() for n in tokens[1:5]]))
    if not devices:
        raise MeasureError(f"no kit MOS device in {cell}")
    return [p.lower() for p in ports], devices


def terminal_stress(devices, volts):
    """(largest |Vgs|,|Vgd|,|Vds|; largest |Vgb|,|Vdb|,|Vsb|) over devices, volts = {node: array}."""
    channel, bulk = 0.0, 0.0
    for _, d, g, s, b in devices:
        try:
            vd, vg, vs, vb = (np.asarray(volts[n], float) for n in (d, g, s, b))
        except KeyError as missing:
            raise MeasureError(f"no waveform for node {missing}") from None
        channel = max(channel, *(float(np.max(np.abs(a - c))) for a, c in ((vg, vs), (vg, vd), (vd, vs))))
        bulk = max(bulk, *(float(np.max(np.abs(a - vb))) for a in (vg, vd, vs)))
    return channel, bulk


def mos_kinds(netlist_text, cell="osc_core"):
    """{device name: "n" or "p"} of the kit MOS devices in a subcircuit."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist_text)
    if not match:
        raise MeasureError(f"no .subckt {cell} in the netlist")
    kinds = {}
    for line in match[0].split("\n"):
        tokens = line.lower().split()
        found = re.fullmatch(r"sg13_(?:lv|hv)_([np])mos", tokens[5]) if len(tokens) >= 6 and tokens[0].startswith("x") else None
        if found:
            kinds[tokens[0]] = found[1]
    if not kinds:
        raise MeasureError(f"no kit MOS device in {cell}")
    return kinds


def oxide_stress(devices, kinds, volts, vt=VT_ON):
    """(largest oxide voltage, largest reverse junction voltage, largest |Vds|) over devices, volts = {node: array}.

    The oxide sees gate to channel while a channel has formed (gate beyond the nearer of source and
    drain by more than vt), and gate to bulk otherwise. Gate to channel is read at the channel's end
    farther from the gate's potential. A junction is drain or source against bulk, reverse only."""
    oxide, junction, vds = 0.0, 0.0, 0.0
    for name, d, g, s, b in devices:
        if kinds.get(name) not in ("n", "p"):
            raise MeasureError(f"no device kind for {name}")
        try:
            vd, vg, vs, vb = (np.asarray(volts[n], float) for n in (d, g, s, b))
        except KeyError as missing:
            raise MeasureError(f"no waveform for node {missing}") from None
        if kinds[name] == "n":
            inverted = vg - np.minimum(vd, vs) > vt
            reverse = np.maximum(vd, vs) - vb
        else:
            inverted = np.maximum(vd, vs) - vg > vt
            reverse = vb - np.minimum(vd, vs)
        channel = np.maximum(np.abs(vg - vs), np.abs(vg - vd))
        oxide = max(oxide, float(np.max(np.where(inverted, channel, np.abs(vg - vb)))))
        junction = max(junction, float(np.max(reverse)))
        vds = max(vds, float(np.max(np.abs(vd - vs))))
    return oxide, max(junction, 0.0), vds


def tail_node(netlist_text, cell="osc_core"):
    """The net that joins the sources of the core's cross-coupled pair (drain and gate on the first two ports)."""
    ports, devices = mos_pairs(netlist_text, cell)
    tank = set(ports[:2])
    tails = set()
    for _, d, g, s, _ in devices:
        if g in tank and len({d, s} & tank) == 1 and (tank - {g}) & {d, s}:
            tails |= {d, s} - tank
    if len(tails) != 1 or tails & set(ports):
        raise MeasureError(f"no single tail net under a cross-coupled pair on {sorted(tank)} in {cell} (found {sorted(tails)})")
    return tails.pop()


def held(t, vd, vc, current, tail, t0, pairs=HOLD_PAIRS):
    """Figures of the first `pairs` pairs of whole cycles after t0 at a held vctrl.

    Returns f (cycles over their span), drift (last pair's frequency less the first's), and the means
    over the same span of vctrl, the supply current and the tail, with the cycles' mean differential peak.
    """
    t, vd = np.asarray(t, float), np.asarray(vd, float)
    waves = [np.asarray(w, float) for w in (vc, current, tail)]
    if any(w.shape != t.shape for w in waves):
        raise MeasureError("a waveform and time differ in length")
    rises = edges(t, vd, 0.0, True, t0, None)
    n = 2 * pairs
    if pairs < 1 or len(rises) < n + 1:
        raise MeasureError(f"{max(len(rises) - 1, 0)} whole cycles after {t0:g} s, {n} needed")
    rises = rises[:n + 1]
    periods = np.diff(rises)
    pair_f = 2.0 / (periods[0::2] + periods[1::2])
    span = rises[[0, -1]]
    vmean, imean, tmean = (float(_cycle_means(t, w, span)[0]) for w in waves)
    peaks = np.array([np.max(vd[(t > a) & (t < b)], initial=0.0) for a, b in zip(rises[:-1], rises[1:])])
    pair_amp = (peaks[0::2] + peaks[1::2]) / 2
    return {"f": n / (span[1] - span[0]), "drift": float(pair_f[-1] - pair_f[0]), "vctrl": vmean,
            "current": imean, "tail": tmean, "amp": float(np.mean(peaks)), "amp_drift": float(pair_amp[-1] - pair_amp[0])}


def unsettled(record, v, tail_preset, amp_band=None):
    """Why a held run cannot be read (an empty list when it can). amp_band: the largest change of the swing
    from the first pair of cycles to the last, where the swing itself is judged."""
    reasons = []
    if amp_band is not None and not abs(record["amp_drift"]) <= amp_band:
        reasons.append(f"its swing moved {record['amp_drift'] * 1e3:+.1f} mV")
    if not abs(record["drift"]) <= HOLD_DRIFT:
        reasons.append(f"its pairs of cycles moved {record['drift'] / 1e6:+.3f} MHz")
    if not abs(record["vctrl"] - v) <= VCTRL_TOLERANCE:
        reasons.append(f"vctrl averaged {record['vctrl']:.4f} V against {v:.4f} V")
    if tail_preset is None:
        reasons.append("the tail had no preset")
    elif not abs(record["tail"] - tail_preset) <= TAIL_TOLERANCE:
        reasons.append(f"the tail averaged {record['tail']:.4f} V against its preset {tail_preset:.4f} V")
    return reasons


def bracket(measured, f_target=F_LOCK, codes=CODES):
    """(nearest code, None) once the measured {code: f} bracket f_target, else (None, the next code to measure).

    Frequency falls as the code rises; measured codes that say otherwise raise MeasureError.
    """
    if not measured:
        raise MeasureError("no code measured")
    order = sorted(measured)
    if any(measured[a] <= measured[b] for a, b in zip(order[:-1], order[1:])):
        raise MeasureError(f"frequency does not fall as the code rises: {measured}")
    above = [c for c in order if measured[c] >= f_target]
    below = [c for c in order if measured[c] < f_target]
    if above and above[-1] == codes[-1]:
        return codes[-1], None
    if below and below[0] == codes[0]:
        return codes[0], None
    if above and below and below[0] == above[-1] + 1:
        pair = (above[-1], below[0])
        return min(pair, key=lambda c: (abs(measured[c] - f_target), c)), None
    return None, (above[-1] + 1 if above else below[0] - 1)


def predict_lock(ends, shapes):
    """{code: f at the lock point} from each code's ends and the shape of the ramps run, interpolated over the code.

    ends: {(code, vctrl): f} at the window's ends; shapes: {code: (f at the low end, at the lock point, at the
    high end)}.
    """
    lo, hi = min(ENDS), max(ENDS)
    if not shapes:
        raise MeasureError("no ramp to take the curve's shape from")
    known = sorted(shapes)
    share = [(shapes[c][1] - shapes[c][0]) / (shapes[c][2] - shapes[c][0]) for c in known]
    codes = sorted({c for c, _ in ends})
    out = {}
    for c in codes:
        try:
            bottom, top = ends[(c, lo)], ends[(c, hi)]
        except KeyError:
            raise MeasureError(f"code {c} lacks an end of the window") from None
        out[c] = bottom + float(np.interp(c, known, share)) * (top - bottom)
    return out


# ---- decks -------------------------------------------------------------------------------------

def present(name):
    return (spice.ROOT / "cells" / f"{name}.spice").is_file()


def cells_present():
    """Under signoff the cells of CELLS that its netlist holds, all but amp_det required; by hand, those
    whose file exists."""
    if not os.environ.get("SIGNOFF_HEADER"):
        return [c for c in CELLS if present(c)]
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    have = [c for c in CELLS if re.search(rf"(?im)^\.subckt\s+{c}\s", text)]
    missing = [c for c in CELLS if c not in have and c != "amp_det"]
    if missing:
        raise MeasureError(f"the bench's netlist lacks {', '.join(missing)}: list them in the osc bench's cells")
    if "amp_det" not in have and present("amp_det"):
        print("osc bench: amp_det is not among the bench's cells, so its bias diode stands in for the detector's "
              "input load", file=sys.stderr)
    return have


def _static(name, level):
    return f"v{name} {name}_s 0 {level}\nxr{name} {name}_s {name} 0 rppd {R_STATIC} b=0"


def _surroundings(loads, have):
    """Bias, loads and their supplies (vddr), as text; TEMPORARY estimates for missing cells."""
    lines = ["vddr vddr 0 {vdd}"]
    if "bias" in have:
        lines += [_static("en_bias", "{vdd}"),
                  "xbias en_bias ib_cp ib_osc ib_div ib_buf ib_det vmid vddr 0 bias",
                  "* ib_cp goes to the charge pump's diode, estimated as one NMOS of the cp's size",
                  "xmcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u"]
    else:
        lines += ["* TEMPORARY until cells/bias.spice exists",
                  "iosc vddr ib_osc dc 50u", "idiv vddr ib_div dc 50u", "ibuf vddr ib_buf dc 50u",
                  "idet vddr ib_det dc 20u"]
    if loads and "div_cml23" in have:
        lines += [_static("div_p", "0"), _static("div_modin", "0"), _static("div_rst", "0"),
                  "xdiv outp outn div_modin div_modout div_p div_out div_rst ib_div vddr 0 div_cml23",
                  "* out drives the first TSPC cell's clock (about 15 fF, as div_cml23 states); modout the pfd",
                  "xwdo div_out 0 cparasitic c=15f", "xwdm div_modout 0 cparasitic c=5f"]
    elif loads:
        lines += ["* TEMPORARY until cells/div_cml23.spice and cells/outbuf.spice exist: the divider's input",
                  "xldp outp 0 cparasitic c=25f", "xldn outn 0 cparasitic c=25f"]
    if "div_cml23" not in have or not loads:
        lines += ["* the divider's bias current, into a diode of its size", "xmdiv ib_div ib_div 0 0 sg13_lv_nmos w=5u l=0.5u"]
    if loads and "outbuf" in have:
        lines += [_static("en_buf", "{vdd}"),
                  "xbuf outp outn clkp clkn en_buf ib_buf vddr 0 outbuf",
                  "* the serialiser's clock pins, 50 fF each",
                  "xlcp clkp 0 cparasitic c=50f", "xlcn clkn 0 cparasitic c=50f"]
    elif loads:
        lines += ["* TEMPORARY until cells/div_cml23.spice and cells/outbuf.spice exist: the buffer's input",
                  "xlbp outp 0 cparasitic c=15f", "xlbn outn 0 cparasitic c=15f"]
    if "outbuf" not in have or not loads:
        lines += ["* the buffer's bias current, into a diode of its size", "xmbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=5u l=0.5u"]
    if loads and "amp_det" in have:
        lines += [_static("en_det", "{vdd}"),
                  "* the reference through 50 Ohm into a kit buffer clocks the detector",
                  "vref ref_s 0 pulse(0 {vdd} 1n 50p 50p 3.2833n 6.6667n)", "rref ref_s ref 50",
                  "xrefbuf det_clk ref vddr 0 sg13g2_buf_2",
                  "xdet outp outn det_clk en_det ib_det amp_high vddr 0 amp_det",
                  "* amp_high drives one flop input of the logic",
                  "xwah amp_high 0 cparasitic c=5f"]
    else:
        lines += ["* the detector's bias current, into a diode of its size", "xmdd ib_det ib_det 0 0 sg13_lv_nmos w=2u l=0.5u"]
    return "\n".join(lines)


def _boost(current):
    """Lines that add current to the core's bias input, behind an ammeter (vibm) on the bias cell's output."""
    if not current:
        return ""
    return f"vibm ib_osc ib_core 0\niboost vddr ib_core dc {current:.5e}\n"


def tail_code_of(s):
    """The tail code a run of this Setup holds (set by the calibration or taken from benches/tail.py)."""
    code = getattr(s, "tail_code", None)
    if code is None:
        from benches import tail
        code = tail.code(s.corner)
    if code not in TAIL_CODES:
        raise MeasureError(f"no tail code set for the runs in {s.folder}")
    return code


def _bit_lines(prefix, count, value, timed):
    return "\n".join(f"v{prefix}{k} {prefix}{k}_s 0 {timed[k]}\nxr{prefix}{k} {prefix}{k}_s {prefix}{k} 0 rppd {R_STATIC} b=0"
                     if k in timed else _static(f"{prefix}{k}", "{vdd}" if value >> k & 1 else "0") for k in range(count))


def _deck(s, code, title, source, t_stop, tmax, loads, probes, have, kick=KICK, preset=None, stem=None, timed=None,
          boost=0.0, nodeset=None, tail_timed=None):
    have = cells_present() if have is None else have
    bits = _bit_lines("b", 6, code, timed or {}) + "\n" + _bit_lines("t", 4, tail_code_of(s), tail_timed or {})
    saves = " ".join(["v(outp)", "v(outn)", "v(vctrl)", "i(vddo)", *probes])
    presets = "".join(f".ic v({node})={value:.5f}\n" for node, value in (preset or {}).items())
    return f"""* osc bench: code {code}, tail code {tail_code_of(s)}, {title}
{s.includes()}.include "{spice.ROOT}/cells/vco.spice"
* The operating point at ss, 1.14 V, -40 C fails source stepping without a path to ground on every node.
.option rshunt=1e12
vddo vddo 0 {{vdd}}
{_surroundings(loads, have)}
{bits}
{_static("osc_en", "{vdd}")}
vvc vcs 0 {source}
xrvc vcs vctrl 0 rppd {R_VCTRL} b=0
{_boost(boost)}xvco outp outn vctrl b0 b1 b2 b3 b4 b5 t0 t1 t2 t3 {"ib_core" if boost else "ib_osc"} osc_en vddo 0 vco
.ic v(outp)={{vdd+{kick:.5g}}} v(outn)={{vdd-{kick:.5g}}}
{presets}{nodeset_lines(nodeset, {"outp", "outn", *(preset or {})})}.save {saves}
.control
set filetype=binary
tran {tmax:.4e} {t_stop:.4e} 0 {tmax:.4e}
write {stem or f"osc_c{code}"}.raw {saves}
.endc
.end
"""


def deck(s, code, v_lo, v_hi, tmax, loads=True, probes=(), have=None, edge=EDGE, preset=None, boost=0.0, stem=None,
         nodeset=None, cut=0.0):
    """The deck of one code: kick at v_lo - edge, settle, ramp to v_hi + edge (and on, for vctrl's lag).

    preset: {node: volts} held while the operating point is found (the tail, for a settled start).
    cut: seconds by which the run ends before its source's ramp does."""
    start, stop = v_lo - edge, v_hi + edge + RAMP * LAG_TIME
    t_stop = T_KICK + (stop - start) / RAMP
    source = f"pwl(0 {start:.4f} {T_KICK:.4e} {start:.4f} {t_stop:.4e} {stop:.4f})"
    return _deck(s, code, f"vctrl ramp {start:.3f} to {stop:.3f} V", source, t_stop - cut, tmax, loads, probes, have,
                 preset=preset, stem=stem, boost=boost, nodeset=nodeset)


def hold_deck(s, code, v, tmax, t_stop, kick, preset, probes=(), have=None, nodeset=None):
    """The deck of one code at a held vctrl, written to osc_h<code>_<millivolts>.raw."""
    return _deck(s, code, f"vctrl held at {v:.3f} V", f"dc {v:.4f}", t_stop, tmax, True, probes, have, kick, preset,
                 hold_stem(code, v), nodeset=nodeset)


def hold_stem(code, v):
    return f"osc_h{code}_{round(v * 1000)}"


def operating_point(log):
    """{node: volts} of the operating point that a batch transient prints before its first step."""
    start = log.find("Initial Transient Solution")
    header = re.compile(r"(?m)^Node\s+Voltage\s*\n-+\s+-+\s*\n").search(log, start) if start >= 0 else None
    if header is None:
        raise MeasureError("the log holds no initial transient solution")
    op = {}
    for line in log[header.end():].split("\n"):
        fields = line.split()
        if not fields:
            break
        try:
            name, value = fields
            value = float(value)
        except ValueError:
            raise MeasureError(f"a garbled line in the initial transient solution: {line!r}") from None
        if not np.isfinite(value):
            raise MeasureError(f"node {name} starts at {value}")
        if "#" not in name:
            op[name.lower()] = value
    if not op:
        raise MeasureError("the initial transient solution lists no node")
    return op


def nodeset_lines(op, skip=()):
    """.nodeset lines from an earlier run's operating point, leaving out the nodes that .ic holds."""
    pairs = [f"v({name})={value:.6g}" for name, value in sorted((op or {}).items()) if name not in skip]
    return "".join(".nodeset " + " ".join(pairs[k:k + 8]) + "\n" for k in range(0, len(pairs), 8))


BENCH_NODES = ("outp", "outn", "vctrl", "b0", "b1", "b2", "b3", "b4", "b5", "t0", "t1", "t2", "t3", "ib_osc", "osc_en",
               "vddo", "0")


def _probe_map(s):
    """The core's MOS devices and {core node: bench vector} for each of their nodes (stress probes).

    The core's ports, in their declared order, meet the bench's nodes through the vco instance."""
    ports, devices = mos_pairs(Path(s.netlist).read_text())
    if len(ports) != len(BENCH_NODES):
        raise MeasureError(f"osc_core has {len(ports)} ports, the bench wires {len(BENCH_NODES)}")
    outside = dict(zip(ports, BENCH_NODES))
    names = {}
    for _, *nodes in devices:
        for n in nodes:
            names[n] = outside.get(n, f"xvco.xcore.{n}")
    return devices, names


def run_code(s, code, points, tmax, loads=True, stress=False, edge=EDGE):
    """Run one code over a ramp through points; returns ({v: (f, kvco, amp, power)}, stress, seconds, steps)."""
    records, result, seconds, steps_, _, _ = ramp(s, code, points, tmax, loads, stress, edge)
    return records, result, seconds, steps_


def _run(s, text, stem):
    """Run a deck of this bench; returns its raw vectors, the seconds it took and its operating point."""
    began = time.time()
    log = spice.run(text, s.folder, stem)
    seconds = time.time() - began
    return spice.read_raw(Path(s.folder) / f"{stem}.raw"), seconds, operating_point(log)


class Session:
    """One ngspice process in pipe mode, fed a few commands at a time, so that a run can pause and go on."""

    def __init__(self, folder, stem, minutes=30):
        self.folder, self.stem = Path(folder).resolve(), stem
        env = dict(os.environ, PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
        if not os.environ.get("SPICE_USERINIT_DIR"):
            init = self.folder / f"{stem}.init"
            init.mkdir(parents=True, exist_ok=True)
            spice._spiceinit(init)
            env["SPICE_USERINIT_DIR"] = str(init)
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=env, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, errors="replace")
        self.out, self.err, self.count = [], [], 0
        self.reader = threading.Thread(target=lambda: self.err.extend(self.process.stderr), daemon=True)
        self.reader.start()
        self.timer = threading.Timer(minutes * 60, self.process.kill)
        self.timer.daemon = True
        self.timer.start()

    def send(self, *commands):
        """Run the commands and wait for them; a line of the log that reports an error raises SpiceError."""
        self.count += 1
        marker = f"@@done {self.count}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except OSError:
            raise spice.SpiceError(f"{self.stem}: ngspice has gone") from None
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.process.wait()
                raise spice.SpiceError(f"{self.stem}: ngspice stopped (exit {self.process.returncode}) before "
                                       f"{commands[-1]!r} ended")
            self.out.append(line)
            if line.strip() == marker:
                break
        bad = [x.strip() for x in [*self.out, *self.err] if spice.ERRORS.search(x)]
        if bad:
            raise spice.SpiceError(f"{self.stem}: {'; '.join(bad[:3])}")

    def close(self):
        self.timer.cancel()
        self.timer = threading.Timer(60, self.process.kill)
        self.timer.daemon = True
        self.timer.start()
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        self.out.extend(self.process.stdout)
        self.process.wait()
        self.timer.cancel()
        self.reader.join(5)
        (self.folder / f"{self.stem}.log").write_text("".join(self.out) + "\n" + "".join(self.err))
        bad = [x.strip() for x in [*self.out, *self.err] if spice.ERRORS.search(x)]
        if bad:
            raise spice.SpiceError(f"{self.stem}: {'; '.join(bad[:3])}")


def _waves(raw, code):
    """time, the tank's differential voltage, vctrl and the supply current of a run."""
    try:
        return raw["time"], raw["v(outp)"] - raw["v(outn)"], raw["v(vctrl)"], -raw["i(vddo)"]
    except KeyError as missing:
        raise MeasureError(f"code {code}: the run did not write {missing}") from None


def _check_steps(freq, tmax, code):
    if freq.max() * STEPS_PER_CYCLE * tmax > 1.0 + 1e-9:
        raise MeasureError(f"code {code} reached {freq.max() / 1e9:.3f} GHz: fewer than {STEPS_PER_CYCLE} steps a cycle")


def _wave(raw, vec, code):
    if vec == "0":
        return np.zeros_like(raw["time"])
    for name in (f"v({vec})", vec):
        if name in raw:
            return raw[name]
    raise MeasureError(f"code {code}: the run did not write {vec}")


def ramp(s, code, points, tmax, loads=True, stress=False, edge=EDGE, tail=None, boost=0.0, op=None, cut=0.0):
    """run_code, started with tail = (core node, volts) preset; the fifth result is the tail's mean over
    the first 2 HOLD_PAIRS cycles after T_KICK (None without a preset), the sixth the run's operating point.

    op: an earlier operating point, handed to the solver as its first guess. cut: the run ends this long
    before its source, and is run again whole unless every point's fit is closed (fit_closed)."""
    points = sorted(float(v) for v in points)
    devices, names = _probe_map(s) if stress else ((), {})
    probes = sorted({f"v({n})" for n in names.values() if n != "0"} - {"v(outp)", "v(outn)", "v(vctrl)"})
    preset = None
    if tail is not None:
        preset = {f"xvco.xcore.{tail[0]}": tail[1]}
        probes = sorted(set(probes) | {f"v(xvco.xcore.{tail[0]})"})
    stem = f"osc_c{code}" + ("_boost" if boost else "")
    raw, seconds, start = _run(s, deck(s, code, points[0], points[-1], tmax, loads, probes, edge=edge, preset=preset,
                                       boost=boost, stem=stem, nodeset=op, cut=cut), stem)
    t, vd, vc, isup = _waves(raw, code)
    freq, vmean, peak, imean = cycles(t, vd, vc, isup, t0=T_KICK)
    _check_steps(freq, tmax, code)
    if cut and not all(fit_closed(vmean, v) for v in points):
        again = ramp(s, code, points, tmax, loads, stress, edge, tail, boost, op)
        return (*again[:2], seconds + again[2], len(t) + again[3], *again[4:])
    records = {}
    for v in points:
        f, k, amp, cur = at_point(freq, vmean, v, others=(peak, imean))
        records[v] = (f, k, amp, cur * s.vdd)
    result = None
    if stress:
        # Read inside the window only: the ramp runs past 0.9 V for its fits, and there the varactor's
        # gate sits less than VT_ON above vctrl, which the rule would read as gate to bulk.
        inside = (vc >= min(VCTRLS)) & (vc <= max(VCTRLS))
        if not inside.any():
            raise MeasureError(f"code {code}: vctrl never inside the window")
        volts = {n: _wave(raw, vec, code)[inside] for n, vec in names.items()}
        oxide, junction, vds = oxide_stress(devices, mos_kinds(Path(s.netlist).read_text()), volts)
        result = (oxide, terminal_stress(devices, volts)[1], junction, vds)
    tail_mean = None
    if tail is not None:
        rises = edges(t, vd, 0.0, True, T_KICK, None)[:2 * HOLD_PAIRS + 1]
        if len(rises) < 2 * HOLD_PAIRS + 1:
            raise MeasureError(f"code {code}: too few cycles after the kick to read the tail")
        tail_mean = float(_cycle_means(t, _wave(raw, f"xvco.xcore.{tail[0]}", code), rises[[0, -1]])[0])
    return records, result, seconds, len(t), tail_mean, start


def settled_ramp(s, code, points, tmax, node, tail, loads=True, stress=False, edge=EDGE, boost=0.0, op=None):
    """ramp() with the tail preset, run again from the measured tail until the two agree.

    Returns records, stress, seconds, steps, runs, the tail's measured mean and the last operating point."""
    seconds, steps_ = 0.0, 0
    for run in range(1, ATTEMPTS + 1):
        records, result, sec, n, measured, op = ramp(s, code, points, tmax, loads, stress, edge, (node, tail), boost, op)
        seconds, steps_ = seconds + sec, steps_ + n
        if abs(measured - tail) <= TAIL_TOLERANCE:
            return records, result, seconds, steps_, run, measured, op
        tail = measured
    raise MeasureError(f"code {code}: the tail's preset and its measured mean still differ after {ATTEMPTS} ramps")


def step_bound(f_top, code):
    """The time step of a code: STEPS_PER_CYCLE a cycle at F_MARGIN times the top of the code below it."""
    bound = F_MARGIN * f_top[code - 1] if code - 1 in f_top else F_FIRST
    return 1.0 / (STEPS_PER_CYCLE * bound)


def sweep_records(s, codes=CODES, vctrls=VCTRLS, loads=True, stress_codes=(), preset=False, cut=0.0):
    """Records {(code, vctrl): (f, kvco, amp, power)}, stress {code: (oxide, bulk, junction, vds)}, seconds, steps.

    preset: start each ramp with the tail at its running mean (settled_ramp), taken from the code below
    and, for the first code, from a held run at the first point. cut: as for ramp(), without a preset."""
    vctrls = sorted(round(float(v), 6) for v in vctrls)
    if not vctrls or not codes:
        raise MeasureError("nothing to sweep")
    if preset and not loads:
        raise MeasureError("a preset start is measured with the loads in place")
    node = tail_node(Path(s.netlist).read_text()) if preset else None
    table, stress, seconds, steps_ = {}, {}, 0.0, 0
    f_top, tail, op = {}, None, None
    for code in sorted(codes):
        tmax = step_bound({c: f for c, f in f_top.items() if c < code}, code)
        edge = EDGE if vctrls[-1] - vctrls[0] >= 0.2 else 0.08   # a short ramp needs room for its fits
        if preset:
            if tail is None:
                first, sec, n = hold_point(s, code, vctrls[0], tmax, node, {}, 0.8 * F_FIRST)
                tail, op, seconds, steps_ = first["tail"], first["op"], seconds + sec, steps_ + n
            records, st, sec, n, _, tail, op = settled_ramp(s, code, vctrls, tmax, node, tail, loads,
                                                             code in stress_codes, edge, op=op)
        else:
            records, st, sec, n, _, op = ramp(s, code, vctrls, tmax, loads, code in stress_codes, edge, op=op, cut=cut)
        f_top[code] = max(r[0] for r in records.values())
        for v, r in records.items():
            table[(code, v)] = r
        if st is not None:
            stress[code] = st
        seconds += sec
        steps_ += n
    return table, stress, seconds, steps_


def sweep(s, codes, vctrls, loads=True, cut=0.0):
    """{(code, vctrl): frequency in Hz} in s.folder; raises on any failed run or measure."""
    table, _, _, _ = sweep_records(s, codes, vctrls, loads, cut=cut)
    return {key: r[0] for key, r in table.items()}


def kvco(s, code, vctrl, dv=0.025):
    """Kvco in Hz/V of one code at vctrl: (f(vctrl + dv) - f(vctrl - dv)) / (2 dv), from one ramp."""
    if dv <= 0:
        raise MeasureError("dv must be positive")
    lo, hi = round(vctrl - dv, 6), round(vctrl + dv, 6)
    # a short ramp: 0.08 V beyond each point leaves FIT_CYCLES cycles on both sides of it
    records, _, _, _ = run_code(s, code, [lo, hi], 1.0 / (STEPS_PER_CYCLE * F_FIRST), edge=0.08)
    return (records[hi][0] - records[lo][0]) / (hi - lo)


# ---- held points -------------------------------------------------------------------------------

def hold(s, code, v, tmax, node, tail, kick, offset, settle, f_guess, op=None):
    """One held run: (record or None, why not, seconds, steps, operating point). The run lasts settle and
    2 HOLD_PAIRS + 1.5 cycles at f_guess; a record holds held()'s figures with power, the first cycle's peak,
    the start and the operating point. op: an earlier operating point, the solver's first guess."""
    t_stop = settle + (2 * HOLD_PAIRS + 1.5) / f_guess
    probe = f"xvco.xcore.{node}"
    # The tank's start lifts vctrl by a few mV, which then settles through its 0.5 kOhm in about 0.9 ns:
    # vctrl starts that much low instead.
    preset = {"vctrl": v + offset, **({probe: tail} if tail is not None else {})}
    raw, seconds, start = _run(s, hold_deck(s, code, v, tmax, t_stop, kick, preset, (f"v({probe})",), nodeset=op),
                               hold_stem(code, v))
    t, vd, vc, isup = _waves(raw, code)
    freq, _, peak, _ = cycles(t, vd, vc)
    _check_steps(freq, tmax, code)
    try:
        record = held(t, vd, vc, isup, _wave(raw, probe, code), settle)
    except MeasureError as failure:
        return None, str(failure), seconds, len(t), start
    record.update(power=record["current"] * s.vdd, first_amp=float(peak[0]), kick=kick, offset=offset, preset=tail,
                  settle=settle, v=v, op=start)
    return record, "", seconds, len(t), start


def hold_point(s, code, v, tmax, node, guess, f_guess, nodeset=True, amp_band=None):
    """A held point that has settled: (record, seconds, steps), the record with its count of runs and the
    reasons each earlier run was refused.

    guess: {"tail": V, "kick": V, "offset": V, "op": operating point}, any missing for a first point. Each new
    run starts from the tail, the amplitude and (with nodeset) the operating point that the last one measured,
    settles half as long again after a drift, and runs longer after too few cycles."""
    tail, kick, offset, settle = guess.get("tail"), guess.get("kick", KICK), guess.get("offset", 0.0), HOLD_SETTLE
    # Each run hands its operating point to the next as a nodeset: from the default start every operating
    # point needs gmin stepping, about a fifth of a held run.
    op = guess.get("op") if nodeset else None
    seconds, steps_, why, refused = 0.0, 0, [], []
    for run in range(1, ATTEMPTS + 1):
        record, short, sec, n, start = hold(s, code, v, tmax, node, tail, kick, offset, settle, f_guess, op)
        op = start if nodeset else None
        seconds, steps_ = seconds + sec, steps_ + n
        if record is None:
            why, f_guess = [short], 0.8 * f_guess
            refused.append(short)
            continue
        why = unsettled(record, v, tail, amp_band)
        if not why:
            record["runs"], record["refused"] = run, refused
            return record, seconds, steps_
        refused.append("; ".join(why))
        if abs(record["drift"]) > HOLD_DRIFT or abs(record["vctrl"] - v) > VCTRL_TOLERANCE or any("swing" in w for w in why):
            settle *= 1.5
        tail, kick, offset = record["tail"], next_kick(record), next_offset(record)
    raise MeasureError(f"code {code} at {v} V has not settled in {ATTEMPTS} runs: {'; '.join(why)}")


def next_kick(record):
    """The kick that would start the tank at the amplitude this record settled to."""
    return float(np.clip(record["kick"] * record["amp"] / record["first_amp"], *KICK_RANGE))


def next_offset(record):
    """vctrl's start offset that would bring this record's mean vctrl onto its source."""
    return float(np.clip(record["offset"] - (record["vctrl"] - record["v"]) / OFFSET_GAIN, *OFFSET_RANGE))


def _start(points, code, v):
    """(guess, f_guess) for a held point from the code below at the same vctrl, else from this code's own
    nearest point, else none."""
    below = points.get((code - 1, v))
    if below:
        guess = {"tail": below["tail"], "kick": next_kick(below), "offset": next_offset(below)}
        return _with_op(guess, below), 0.99 * below["f"]
    own = [w for c, w in points if c == code]
    if own:
        lo = [w for w in own if w <= v]
        hi = [w for w in own if w >= v]
        a, b = points[(code, max(lo) if lo else min(hi))], points[(code, min(hi) if hi else max(lo))]
        share = 0.0 if a is b else (v - max(lo)) / (min(hi) - max(lo))
        mix = {key: a[key] + share * (b[key] - a[key]) for key in ("tail", "f")}
        for key, rule in (("kick", next_kick), ("offset", next_offset)):
            mix[key] = rule(a) + share * (rule(b) - rule(a))
        return _with_op({key: mix[key] for key in ("tail", "kick", "offset")}, a), 0.9 * mix["f"]
    return {}, 0.8 * F_FIRST


def _with_op(guess, record):
    """guess with the record's operating point, where it has one."""
    return {**guess, "op": record["op"]} if record.get("op") else guess


class _Aborted(MeasureError):
    """A chain of held runs stopped because another one failed."""


def ends(s, node, codes=CODES, vctrls=ENDS):
    """Held points {(code, vctrl): record} of every code at each of vctrls (rising codes, each from the
    code below it), with the seconds and steps spent.

    Each vctrl's chain runs in its own thread. A point waits for the points its start and time step are
    taken from, so every deck is the one a single chain in order would write.

    The top of the window sets the time step of every later run to five digits, and a nodeset can move
    its held frequencies by 0.2 MHz through the step control alone (kvco then by 3 MHz/V). Its points
    start from the default operating point, so that the steps stay those of the runs without one."""
    codes, top = sorted(codes), max(vctrls)
    points, spent = {}, [0.0, 0]
    guard = threading.Lock()
    ready = {(c, v): threading.Event() for c in codes for v in vctrls}
    failed = threading.Event()

    def wait(key):
        while not ready[key].wait(0.5):
            if failed.is_set():
                raise _Aborted("another chain of held runs failed")

    def chain(index, v):
        try:
            for position, code in enumerate(codes):
                if position:
                    wait((codes[position - 1], top))
                if code - 1 not in codes:
                    for earlier in vctrls[:index]:
                        wait((code, earlier))
                with guard:
                    known = dict(points)
                tmax = step_bound({c: known[(c, top)]["f"] for c, w in known if w == top}, code)
                guess, f_guess = _start(known, code, v)
                record, sec, n = hold_point(s, code, v, tmax, node, guess, f_guess, v != top)
                with guard:
                    points[(code, v)] = record
                    spent[0], spent[1] = spent[0] + sec, spent[1] + n
                ready[(code, v)].set()
        except BaseException:
            failed.set()
            raise

    with ThreadPoolExecutor(len(vctrls)) as pool:
        jobs = [pool.submit(chain, index, v) for index, v in enumerate(vctrls)]
    errors = [job.exception() for job in jobs if job.exception() is not None]
    if errors:
        raise next((e for e in errors if not isinstance(e, _Aborted)), errors[0])
    ordered = {(c, v): points[(c, v)] for c in codes for v in vctrls}
    return ordered, spent[0], spent[1]


def together(jobs, workers=WORKERS):
    """The results of callables run on `workers` threads, in the order given; the first failure is raised
    once the running ones end, and jobs not yet started are dropped."""
    pool = ThreadPoolExecutor(workers)
    futures = [pool.submit(job) for job in jobs]
    try:
        return [future.result() for future in futures]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


# ---- bank settling, pushing and the tail's stress -----------------------------------------------

class Unsettled(MeasureError):
    """A record that had not settled by the end of its window."""


def settle_time(starts, stops, values, t_change, t_end, band, tail=SETTLE_TAIL, anchor=None):
    """(seconds from t_change until the values stay within band of their settled value, settled value).

    values[i] belongs to the interval starts[i] to stops[i]; only intervals wholly after t_change and
    up to t_end count. The settled value is the mean of the intervals that start in the last `tail`
    seconds, or anchor where one is given, and the tail's mean must then lie within band of it.
    A value in the tail outside the band raises Unsettled."""
    starts, stops, values = (np.asarray(a, float) for a in (starts, stops, values))
    if not (starts.shape == stops.shape == values.shape) or starts.ndim != 1:
        raise MeasureError("interval starts, ends and values differ in length")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(stops)) and np.all(np.isfinite(values))):
        raise MeasureError("an interval or value is not finite")
    if band <= 0 or tail <= 0 or t_end - tail <= t_change:
        raise MeasureError(f"window {t_change:g} to {t_end:g} s cannot hold a {tail:g} s tail")
    inside = (starts >= t_change) & (stops <= t_end)
    starts, stops, values = starts[inside], stops[inside], values[inside]
    last = starts >= t_end - tail
    if last.sum() < 2 or last.all():
        raise MeasureError(f"{int(last.sum())} intervals in the tail of {int(inside.sum())}: too few to settle on")
    settled = float(np.mean(values[last]))
    if anchor is not None:
        if not abs(settled - anchor) <= band:
            raise Unsettled(f"settled at {settled:.6g} against {anchor:.6g} before the change")
        settled = float(anchor)
    out = np.nonzero(np.abs(values - settled) > band)[0]
    if len(out) and last[out[-1]]:
        raise Unsettled(f"still {values[out[-1]] - settled:+.4g} off at {stops[out[-1]]:.4g} s")
    since = stops[out[-1]] if len(out) else starts[0]
    return float(since - t_change), settled


def pairs(rises):
    """(starts, ends) of consecutive pairs of cycles: the divider loads alternate cycles differently."""
    rises = np.asarray(rises, float)
    count = (len(rises) - 1) // 2
    if count < 1:
        raise MeasureError(f"{len(rises)} crossings hold no pair of cycles")
    return rises[0:2 * count:2], rises[2:2 * count + 1:2]


def toggle_settling(t, vd, nodes, t_first, t_back, t_end, start=HOLD_SETTLE):
    """{"first": seconds, "back": seconds} for a bit changed at t_first and back at t_back, with reasons.

    nodes: {name: waveform} of the bit's switch nodes. Frequency (pairs of cycles) to F_BAND and each
    node's cycle mean to NODE_BAND; the change back is held to the levels before the first change.
    A change that has not settled by the end of its window counts its whole window, with its reason."""
    t, vd = np.asarray(t, float), np.asarray(vd, float)
    if not nodes:
        raise MeasureError("no switch node to read")
    if not start < t_first < t_back < t_end:
        raise MeasureError(f"the changes at {t_first:g} and {t_back:g} s do not fit between {start:g} and {t_end:g} s")
    rises = edges(t, vd, 0.0, True, start, None)
    records = []
    lo, hi = pairs(rises)
    records.append((lo, hi, 2.0 / (hi - lo), F_BAND, "frequency"))
    for name, wave in nodes.items():
        wave = np.asarray(wave, float)
        records.append((rises[:-1], rises[1:], _cycle_means(t, wave, rises), NODE_BAND, name))
    result, reasons = {}, []
    for label, a, b in (("first", t_first, t_back), ("back", t_back, t_end)):
        worst = 0.0
        for lo, hi, values, band, name in records:
            anchor = None
            if label == "back":
                before = (lo >= start) & (hi <= t_first)
                if before.sum() < 2:
                    raise MeasureError(f"{int(before.sum())} intervals before the first change: no level to return to")
                anchor = float(np.mean(values[before]))
            try:
                worst = max(worst, settle_time(lo, hi, values, a, b, band, anchor=anchor)[0])
            except Unsettled as why:
                worst = b - a
                reasons.append(f"{label} change, {name}: {why}")
        result[label] = worst
    return result, reasons


def at_look(t, vd, nodes, t_back, t_end, t_first=SETTLE_AT, start=HOLD_SETTLE):
    """toggle_settling() of a run paused at its last time point, and whether the run can end there: once the
    change back has settled, or at t_end."""
    t = np.asarray(t, float)
    done = t[-1] >= t_end * (1 - 1e-9)
    result, reasons = toggle_settling(t, vd, nodes, t_first, t_back, t_end if done else t[-1], start)
    return result, reasons, done or not any(why.startswith("back") for why in reasons)


def worst_settle(times):
    """(seconds, bit, direction) of the slowest change in {(bit, direction): seconds}; the lower bit on a tie."""
    if not times:
        raise MeasureError("no bit was switched")
    for key, value in times.items():
        if not np.isfinite(value) or value < 0:
            raise MeasureError(f"bit {key} settled in {value} s")
    key = max(sorted(times), key=lambda k: times[k])
    return times[key], key[0], key[1]


def pushing(f_low, f_high, vdd_low, vdd_high):
    """Frequency's slope against the supply, Hz/V, sign kept."""
    values = np.array([f_low, f_high, vdd_low, vdd_high], float)
    if not np.all(np.isfinite(values)) or min(f_low, f_high) <= 0:
        raise MeasureError(f"pushing from {f_low} and {f_high} Hz")
    if not vdd_high - vdd_low > 0:
        raise MeasureError(f"the supply steps from {vdd_low} to {vdd_high} V: no rise")
    return (f_high - f_low) / (vdd_high - vdd_low)


def switch_nodes(netlist_text, cell="osc_core"):
    """{bit: (node, node)}: the two nets that each bank bit's NMOS switch joins, neither a port."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", netlist_text)
    if not match:
        raise MeasureError(f"no .subckt {cell} in the netlist")
    ports = [p.lower() for p in match[1].split() if "=" not in p]
    if len(ports) < 9:
        raise MeasureError(f"{cell} has {len(ports)} ports, not outp outn vctrl b0 to b5 and more")
    found = {}
    for line in match[2].split("\n"):
        tokens = line.lower().split()
        if len(tokens) >= 6 and tokens[0].startswith("x") and tokens[5] == "sg13_lv_nmos":
            d, g, s = tokens[1:4]
            if g in ports[3:9] and d not in ports and s not in ports and d != s:
                found.setdefault(ports.index(g) - 3, set()).update({d, s})
    if sorted(found) != list(range(6)) or any(len(v) != 2 for v in found.values()):
        raise MeasureError(f"not one switch between two internal nets for each bit: {found}")
    return {bit: tuple(sorted(v)) for bit, v in found.items()}


def toggle(s, lock_code, bit, record, tmax, node):
    """One held run at the lock point (the record's vctrl) with bank bit `bit` changed at BIT_AT and back
    SETTLE_WINDOW later.

    Returns ({"first": s, "back": s}, reasons, seconds, steps)."""
    pair = switch_nodes(Path(s.netlist).read_text())[bit]
    probes = [f"xvco.xcore.{n}" for n in pair]
    was = s.vdd if lock_code >> bit & 1 else 0.0
    other = s.vdd - was
    t_back = BIT_AT + SETTLE_WINDOW
    t_end = t_back + SETTLE_WINDOW
    source = (f"pwl(0 {was} {BIT_AT:.4e} {was} {BIT_AT + SETTLE_EDGE:.4e} {other} "
              f"{t_back:.4e} {other} {t_back + SETTLE_EDGE:.4e} {was})")
    start = {"tail": record["tail"], "kick": next_kick(record), "offset": next_offset(record)}
    v = record["v"]
    preset = {"vctrl": v + start["offset"], f"xvco.xcore.{node}": start["tail"]}
    stem = f"osc_bit{bit}"
    text = _deck(s, lock_code, f"bit {bit} switched at {BIT_AT:.3g} s and back at {t_back:.3g} s",
                 f"dc {v:.4f}", t_end, tmax, True, [f"v({p})" for p in probes], None, start["kick"], preset,
                 stem, timed={bit: source}, nodeset=record.get("op"))
    def look(t, vd, raw):
        nodes = {n: _wave(raw, p, lock_code) for n, p in zip(pair, probes)}
        result, reasons, final = at_look(t, vd, nodes, t_back, t_end, BIT_AT, BIT_AT - BIT_LEVEL)
        return final, (result, reasons)

    (result, reasons), t, vd, vc, seconds = watched(s.folder, stem, text, t_back, t_end, lock_code, look)
    freq, _, _, _ = cycles(t, vd, vc)
    _check_steps(freq, tmax, lock_code)
    return result, reasons, seconds, len(t)


def watched(folder, stem, text, t_back, t_end, code, look):
    """A held run with a change and a change back at t_back, paused at each look after the change back
    until look(t, vd, raw) -> (final, payload) says it can end: (payload, t, vd, vc, seconds).

    The run ends at the first look that finds the change back settled. A look pauses the run, which then
    restarts from a short step, so the first look comes after the change."""
    folder = Path(folder)
    deck_text, control = text.split(".control\n")
    (folder / f"{stem}.sp").write_text(deck_text + ".end\n")
    (folder / f"{stem}.raw").unlink(missing_ok=True)
    tran, write = [line for line in control.split("\n") if line.startswith(("tran ", "write "))]
    looks = list(np.arange(t_back + CHECK_FROM, t_end - CHECK_STEP / 2, CHECK_STEP))
    began = time.time()
    session = Session(folder, stem)
    try:
        session.send(f"source {stem}.sp", "set filetype=binary", f"stop when time > {looks.pop(0):.6e}", tran, write)
        while True:
            raw = spice.read_raw(folder / f"{stem}.raw")
            t, vd, vc, _ = _waves(raw, code)
            final, payload = look(t, vd, raw)
            if final:
                break
            session.send("delete all", *([f"stop when time > {looks.pop(0):.6e}"] if looks else []), "resume", write)
    finally:
        session.close()
    return payload, t, vd, vc, time.time() - began


def bank_jobs(s, lock_code, record, f_top, node):
    """One toggle() job a bank bit, bit 0 first, each at the time step of the faster of its two codes."""
    jobs = []
    for bit in range(6):
        other = lock_code ^ (1 << bit)
        tmax = 1.0 / (STEPS_PER_CYCLE * F_MARGIN * f_top[min(lock_code, other)])
        jobs.append(lambda bit=bit, tmax=tmax: toggle(s, lock_code, bit, record, tmax, node))
    return jobs


def bank_settling(lock_code, results):
    """Every bit switched from the lock code and back: ({(bit, "on"/"off"): seconds}, reasons, seconds, steps)
    from bank_jobs' results."""
    if len(results) != 6:
        raise MeasureError(f"{len(results)} bank bits switched, 6 needed")
    times, reasons, seconds, steps_ = {}, [], 0.0, 0
    for bit, (result, why, sec, n) in enumerate(results):
        first = "off" if lock_code >> bit & 1 else "on"
        times[(bit, first)] = result["first"]
        times[(bit, "on" if first == "off" else "off")] = result["back"]
        reasons += [f"bit {bit}: {w}" for w in why]
        seconds, steps_ = seconds + sec, steps_ + n
    return times, reasons, seconds, steps_


def bias_current(s):
    """The bias cell's current into the core at the operating point, from an .op run."""
    text = _deck(s, 0, "operating point for the core's bias current", "dc 0.3", 1e-9, 1e-11, True, (), None,
                 boost=1e-12).split(".control")[0]
    text = re.sub(r"(?m)^\.save .*\n", "", text)
    text += ".control\nop\nlet ibias_core = vibm#branch\nprint ibias_core\n.endc\n.end\n"
    log = spice.run(text, s.folder, "osc_ibias")
    current = spice.measures(log, ["ibias_core"])["ibias_core"]
    if not current > 0:
        raise MeasureError(f"the bias cell gives the core {current} A")
    return current


# ---- amplitude calibration and tail steps -------------------------------------------------------

def vmid(s):
    return round(VMID_SHARE * s.vdd, 4)


def tail_search(measure, target=AMP_TARGET, top=TAIL_CODES[-1]):
    """(code, {code: swing} of the codes tried) as the logic searches: successive approximation from the
    MSB, a trial below target kept, the code one above the last kept trial. Code 0 reaching target, or
    code 15 below it, fails as the logic's cal_fail does, and so do swings that fall as the code rises."""
    seen = {}

    def reaches(code):
        if code not in seen:
            swing = float(measure(code))
            if not np.isfinite(swing) or swing < 0:
                raise MeasureError(f"tail code {code} gives a swing of {swing}")
            seen[code] = swing
        return seen[code] >= target

    keep, bit = 0, (top + 1) >> 1
    while bit:
        if not reaches(keep | bit):
            keep |= bit
        bit >>= 1
    if keep == top:
        raise MeasureError(f"tail code {top} swings {seen[top]:.3f} V, below {target} V")
    if keep == 0 and reaches(0):
        raise MeasureError(f"tail code 0 already swings {seen[0]:.3f} V, above {target} V")
    code = keep + 1
    reaches(code)
    order = sorted(seen)
    if any(seen[a] >= seen[b] for a, b in zip(order[:-1], order[1:])):
        raise MeasureError(f"the swing does not rise with the tail code: {seen}")
    return code, seen


def calibrate(s, node, start=None):
    """The tail code the logic would hold at this corner: (code, {code: held record}, seconds, steps).

    Each trial is a held run of bank code 63 at vmid, its swing settled to AMP_BAND, in its own folder.
    start(code, trials so far) gives a trial's start guess in place of the highest code tried so far."""
    records, spent = {}, [0.0, 0]
    v = vmid(s)

    def measure(code):
        last = records[max(records)] if records else None
        guess = {"tail": last["tail"], "kick": next_kick(last), "offset": next_offset(last)} if last else {}
        if start is not None:
            guess = start(code, records)
        f_bound = F_MARGIN * max(r["f"] for r in records.values()) if records else F_FIRST
        record, sec, n = hold_point(_variant(s, f"tail{code}", tail_code=code), CAL_BANK, v,
                                    1.0 / (STEPS_PER_CYCLE * f_bound), node, guess,
                                    last["f"] if last else 0.8 * F_FIRST, amp_band=AMP_BAND)
        records[code] = record
        spent[0], spent[1] = spent[0] + sec, spent[1] + n
        return record["amp"]

    code, _ = tail_search(measure)
    return code, records, spent[0], spent[1]


def carries(code, top=TAIL_CODES[-1]):
    """[(low, high)]: for each carry into bits 1 to 3, the step low -> low + 1 nearest code (lower on a tie)."""
    out = []
    k = 1
    while 1 << k <= top:
        highs = [h for h in range(1 << k, top + 1, 1 << (k + 1))]
        high = min(highs, key=lambda h: (abs(h - 0.5 - code), h))
        out.append((high - 1, high))
        k += 1
    return out


def step_settling(t, vd, t_first, t_back, t_end, start=HOLD_SETTLE):
    """A tail step at t_first and back at t_back: ({"first": s, "back": s}, reasons, least swing, largest
    frequency excursion, dip).

    Frequency by pairs of cycles to F_BAND, each cycle's peak to SWING_SHARE of its settled value; the
    change back is held to the levels before the first change, and a change still outside its band in
    its last SETTLE_TAIL counts its whole window. The excursion is the largest distance of a pair's
    frequency from its level before the first change; the least swing is over every cycle after it, and the
    dip is how far it lies under the lower of the swing's levels before the change and at the end of the
    first window, as a share of that level."""
    t, vd = np.asarray(t, float), np.asarray(vd, float)
    if not start < t_first < t_back < t_end:
        raise MeasureError(f"the changes at {t_first:g} and {t_back:g} s do not fit between {start:g} and {t_end:g} s")
    rises = edges(t, vd, 0.0, True, start, None)
    lo, hi = pairs(rises)
    peaks = np.array([np.max(vd[(t > a) & (t < b)], initial=0.0) for a, b in zip(rises[:-1], rises[1:])])
    records = [(lo, hi, 2.0 / (hi - lo), None, "frequency"), (rises[:-1], rises[1:], peaks, SWING_SHARE, "swing")]
    result, reasons, levels = {}, [], []
    for label, a, b in (("first", t_first, t_back), ("back", t_back, t_end)):
        worst = 0.0
        for starts, stops, values, share, name in records:
            before = (starts >= start) & (stops <= t_first)
            if before.sum() < 2:
                raise MeasureError(f"{int(before.sum())} intervals before the first change: no level to return to")
            anchor = float(np.mean(values[before])) if label == "back" else None
            if share is None:
                band = F_BAND
            else:
                tail_ = (starts >= b - SETTLE_TAIL) & (stops <= b)
                level = anchor if anchor is not None else float(np.mean(values[tail_])) if tail_.any() else np.nan
                if not np.isfinite(level):
                    raise MeasureError(f"no cycle in the last {SETTLE_TAIL:g} s before {b:g} s")
                band = share * level
                levels.append(level)
            try:
                worst = max(worst, settle_time(starts, stops, values, a, b, band, anchor=anchor)[0])
            except Unsettled as why:
                worst = b - a
                reasons.append(f"{label} change, {name}: {why}")
        result[label] = worst
    after = lo >= t_first
    before = (lo >= start) & (hi <= t_first)
    excursion = float(np.max(np.abs(2.0 / (hi - lo)[after] - np.mean(2.0 / (hi - lo)[before])))) if after.any() else np.nan
    late = rises[:-1] >= t_first
    if not late.any() or not np.isfinite(excursion):
        raise MeasureError("no cycle after the first change")
    least = float(np.min(peaks[late]))
    return result, reasons, least, excursion, max(0.0, 1.0 - least / min(levels))


def step_look(t, vd, t_back, t_end):
    """step_settling() of a run paused at its last point, and whether the run can end there: once the change
    back has settled, or at t_end."""
    t = np.asarray(t, float)
    done = t[-1] >= t_end * (1 - 1e-9)
    result, reasons, least, excursion, dip = step_settling(t, vd, SETTLE_AT, t_back, t_end if done else t[-1])
    return result, reasons, least, excursion, dip, done or not any(why.startswith("back") for why in reasons)


def tail_step(s, low, high, record, f_bound, node, window=TAIL_WINDOW):
    """One held run of bank code 63 at vmid, the tail code stepped from low to high at SETTLE_AT and back
    window later: (settling {"first", "back"}, reasons, least swing, excursion, dip, seconds, steps)."""
    run = _variant(s, f"step{low}_{high}", tail_code=low)
    tmax = 1.0 / (STEPS_PER_CYCLE * f_bound)
    t_back = SETTLE_AT + window
    t_end = t_back + window
    timed = {}
    for k in range(4):
        was, now = (low >> k & 1) * s.vdd, (high >> k & 1) * s.vdd
        if was != now:
            timed[k] = (f"pwl(0 {was} {SETTLE_AT:.4e} {was} {SETTLE_AT + SETTLE_EDGE:.4e} {now} "
                        f"{t_back:.4e} {now} {t_back + SETTLE_EDGE:.4e} {was})")
    start = {"tail": record["tail"], "kick": next_kick(record), "offset": next_offset(record)}
    preset = {"vctrl": vmid(s) + start["offset"], f"xvco.xcore.{node}": start["tail"]}
    stem = f"osc_tail{low}_{high}"
    text = _deck(run, CAL_BANK, f"tail code {low} to {high} at {SETTLE_AT:.3g} s and back at {t_back:.3g} s",
                 f"dc {vmid(s):.4f}", t_end, tmax, True, (), None, start["kick"], preset, stem,
                 nodeset=record.get("op"), tail_timed=timed)
    def look(t, vd, raw):
        *payload, final = step_look(t, vd, t_back, t_end)
        return final, payload

    payload, t, vd, vc, seconds = watched(run.folder, stem, text, t_back, t_end, CAL_BANK, look)
    freq, _, _, _ = cycles(t, vd, vc)
    _check_steps(freq, tmax, CAL_BANK)
    return (*payload, seconds, len(t))


def tail_table_check(corner, code):
    """An empty string when benches/tail.py holds code for corner, else why not."""
    try:
        held_code = tail.code(corner)
    except KeyError as missing:
        return f"benches/tail.py has no tail code for {corner} ({missing}); the calibration picks {code}"
    if held_code != code:
        return f"benches/tail.py holds tail code {held_code} for {corner}, the calibration picks {code}"
    return ""


# ---- fine range after a temperature drift ------------------------------------------------------

def _moved(record, tail_shift=0.0, swing=1.0):
    """A held point's start guess from a record, its tail moved by tail_shift and its kick scaled by swing."""
    kick = float(np.clip(next_kick(record) * swing, *KICK_RANGE))
    return _with_op({"tail": record["tail"] + tail_shift, "kick": kick, "offset": next_offset(record)}, record)


def _common_shift(trials_to, trials_from, code):
    """The tail node's change from one calibration's trials to another's at tail code `code`, interpolated
    over the codes tried in both (code 8, the first trial, always is) and held beyond them."""
    common = sorted(set(trials_to) & set(trials_from))
    if not common:
        raise MeasureError("the two calibrations share no tail code")
    return float(np.interp(code, common, [trials_to[c]["tail"] - trials_from[c]["tail"] for c in common]))


def _common_swing(trials_to, trials_from, code):
    """The swing's ratio between two calibrations' trials at tail code `code`, as _common_shift."""
    common = sorted(set(trials_to) & set(trials_from))
    if not common:
        raise MeasureError("the two calibrations share no tail code")
    return float(np.interp(code, common, [trials_to[c]["amp"] / trials_from[c]["amp"] for c in common]))


def _along(trials, code, key="tail"):
    """A trial figure at tail code `code`, linear over the codes tried (extrapolated from the nearest two)."""
    known = sorted(trials)
    if len(known) < 2:
        return trials[known[0]][key]
    lower = max([c for c in known[:-1] if c <= code] or [known[0]])
    upper = known[known.index(lower) + 1]
    a, b = trials[lower][key], trials[upper][key]
    return a + (b - a) * (code - lower) / (upper - lower)


def trial_start(probes):
    """calibrate()'s start at another temperature: the corner's own trials along the tail code, moved by the
    change that this calibration's trials so far show against them, with their kick and vctrl offset.

    A trial's tail node moves by several mV a code and with temperature, both more than its 2 mV
    tolerance, so the code below or the corner's trial alone would start most trials a run short."""
    def start(code, trials):
        near = probes[min(probes, key=lambda c: (abs(c - code), c))]
        corner = {c: {"tail": _along(probes, c), "amp": _along(probes, c, "amp")} for c in trials}
        shift = _common_shift(trials, corner, code) if trials else 0.0
        swing = _common_swing(trials, corner, code) if trials else 1.0
        kick = float(np.clip(next_kick(near) * swing * _along(probes, code, "amp") / near["amp"], *KICK_RANGE))
        return {"tail": _along(probes, code) + shift, "kick": kick, "offset": next_offset(near)}
    return start


def search_at(run, code, v, f_top, node, start, f_guess):
    """Held runs at v from code towards F_LOCK, each from the last, until two adjacent codes bracket it:
    ({code: record}, the code found, seconds, steps)."""
    found, seconds, steps_ = {}, 0.0, 0
    for _ in CODES:
        record, sec, n = hold_point(run, code, v, step_bound(f_top, code), node, start, f_guess)
        found[code], seconds, steps_ = record, seconds + sec, steps_ + n
        nearest, code = bracket({c: r["f"] for c, r in found.items()})
        if nearest is not None:
            return found, nearest, seconds, steps_
        start, f_guess = _moved(record), 0.99 * record["f"]
    raise MeasureError(f"the search at {run.temp:g} C did not close")


def drift_calibration(s, node, name, temp, lock_code, lock_record, probes, f_top):
    """The logic's calibration at temp: the tail search at code 63 and vmid, then the bank code at vmid.

    Returns {"tail": code, "trials": {tail code: record}, "found": {bank code: record at vmid}, "code": bank
    code, "seconds", "steps"}. The search starts from the lock point at the corner's temperature."""
    run = _variant(s, f"drift_{name}", temp=temp)
    run.tail_code, trials, seconds, steps_ = calibrate(run, node, trial_start(probes))
    shift = trials[run.tail_code]["tail"] - probes[s.tail_code]["tail"]
    swing = trials[run.tail_code]["amp"] / probes[s.tail_code]["amp"]
    found, code, sec, n = search_at(run, lock_code, vmid(s), f_top, node, _moved(lock_record, shift, swing),
                                    0.99 * lock_record["f"])
    return {"tail": run.tail_code, "trials": trials, "found": found, "code": code, "seconds": seconds + sec,
            "steps": steps_ + n}


def drift_run(s, node, cal, at, calibrated, known, reference, f_top):
    """The bank and tail codes calibrated at `cal` held at temperature `at`: ({vctrl: record} at vmid and the
    window's ends, seconds, steps, reruns).

    known: {(temp, tail code, bank code, vctrl): record} of runs already made, reused where one is the same
    run. reference: the corner's held ends and lock points {(code, vctrl): record} at its own tail code,
    whose change from vmid to each end starts the ends here."""
    tail_code, code = calibrated[cal]["tail"], calibrated[cal]["code"]
    temp, v_mid = DRIFT_TEMPS[at], vmid(s)
    run = _variant(s, f"drift_{cal}_at_{at}", temp=temp, tail_code=tail_code)
    home = calibrated[cal]["found"][code]
    records, seconds, steps_, reruns = {}, 0.0, 0, 0

    def held_at(v, start, f_guess):
        nonlocal seconds, steps_, reruns
        key = (temp, tail_code, code, round(v, 6))
        if key in known:
            return known[key]
        record, sec, n = hold_point(run, code, v, step_bound(f_top, code), node, start, f_guess)
        seconds, steps_, reruns = seconds + sec, steps_ + n, reruns + record["runs"] - 1
        return record

    shift = _common_shift(calibrated[at]["trials"], calibrated[cal]["trials"], tail_code)
    swing = _common_swing(calibrated[at]["trials"], calibrated[cal]["trials"], tail_code)
    middle = held_at(v_mid, _moved(home, shift, swing), 0.99 * home["f"])
    records[round(v_mid, 6)] = middle
    near = reference[min((c for c, w in reference if w == round(v_mid, 6)), key=lambda c: (abs(c - code), c)),
                     round(v_mid, 6)]
    for v in sorted(ENDS, reverse=True):
        end = reference[(code, v)]
        kick = float(np.clip(next_kick(end) * middle["amp"] / near["amp"], *KICK_RANGE))
        start = _with_op({"tail": middle["tail"] + end["tail"] - near["tail"], "kick": kick,
                          "offset": next_offset(end)}, middle)
        records[v] = held_at(v, start, 0.97 * end["f"])
    return records, seconds, steps_, reruns


def guarded(job):
    """job()'s result, or the text of the simulation or measurement failure that stopped it."""
    try:
        return job()
    except (spice.SpiceError, MeasureError) as failure:
        return f"{type(failure).__name__}: {failure}"


# ---- the bench ---------------------------------------------------------------------------------

def write_csv(path, table):
    with open(path, "w", newline="") as out:
        w = csv.writer(out)
        w.writerow(["code", "vctrl_v", "f_hz", "kvco_hz_per_v", "amp_vpk", "power_w"])
        for (code, v), (f, k, amp, p) in sorted(table.items()):
            w.writerow([code, f"{v:.2f}", f"{f:.6e}", f"{k:.6e}", f"{amp:.5f}", f"{p:.6e}"])


def write_points(path, points):
    with open(path, "w", newline="") as out:
        w = csv.writer(out)
        w.writerow(["code", "vctrl_v", "f_hz", "amp_vpk", "power_w", "tail_v", "drift_hz", "kick_v", "runs"])
        for (code, v), r in sorted(points.items()):
            w.writerow([code, f"{v:.2f}", f"{r['f']:.6e}", f"{r['amp']:.5f}", f"{r['power']:.6e}", f"{r['tail']:.5f}",
                        f"{r['drift']:.4e}", f"{r['kick']:.5f}", r["runs"]])


def bench(s):
    """The figures of the sign-off run, at the tail code the calibration picks: every code held at both ends
    of the window, ramps of codes 0 and 63 and of the code nearest F_LOCK at vmid, found by holding vmid
    on the codes around it, the tail stepped across its carries, and the fine range left after calibrating
    at one end of the temperature range and running at the other."""
    node = tail_node(Path(s.netlist).read_text())
    v_lock = vmid(s)
    grid = sorted(set(VCTRLS) | {v_lock})
    s.tail_code, probes, seconds, steps_ = calibrate(s, node)
    points, sec, n = ends(s, node)
    seconds, steps_ = seconds + sec, steps_ + n
    table = {key: r["f"] for key, r in points.items()}
    f_top = {c: f for (c, v), f in table.items() if v == max(ENDS)}

    # ramps: stress at the band's ends, the curve's shape for the lock search
    ramps, stress, ramp_runs = {}, {}, 0

    def full(code, stressed, boost=0.0):
        start = points[(code, min(ENDS))]
        return settled_ramp(s, code, grid, step_bound(f_top, code), node, start["tail"], True, stressed,
                            boost=boost, op=start.get("op"))

    # The lock point is read off the same ramps; the grid's figures keep to the grid.
    at_lock = {}

    def keep(code, result):
        nonlocal seconds, steps_, ramp_runs
        records, st, sec, n, runs, _, _ = result
        ramps[code] = {v: r for v, r in records.items() if v in VCTRLS}
        at_lock[code] = records[v_lock]
        seconds, steps_, ramp_runs = seconds + sec, steps_ + n, ramp_runs + runs - 1
        if st is not None:
            stress[code] = st

    for code, result in zip(STRESS_CODES, together([lambda c=c: full(c, True) for c in STRESS_CODES])):
        keep(code, result)

    # lock code
    shapes = {c: (r[min(ENDS)][0], at_lock[c][0], r[max(ENDS)][0]) for c, r in ramps.items()}
    guess = predict_lock(table, shapes)
    code = min(guess, key=lambda c: (abs(guess[c] - F_LOCK), c))
    lock = {}
    for _ in CODES:
        start = _start(points, code, v_lock)[0]
        lock[(code, v_lock)], sec, n = hold_point(s, code, v_lock, step_bound(f_top, code), node, start,
                                                  0.99 * guess[code])
        seconds, steps_ = seconds + sec, steps_ + n
        nearest, code = bracket({c: r["f"] for (c, _), r in lock.items()})
        if nearest is not None:
            break
    else:
        raise MeasureError("the lock search did not close")
    lock_code, below, above = fine_range({**table, **{key: r["f"] for key, r in lock.items()}}, v=v_lock)
    if lock_code != nearest:
        raise MeasureError(f"the lock search chose code {nearest}, the table {lock_code}")

    # from the lock point: bank settling, supply pushing, the lock code's ramp; and the stress with the tail
    # current high, on the code of the worst channel stress
    record = lock[(lock_code, v_lock)]
    start = {"tail": record["tail"], "kick": next_kick(record), "offset": next_offset(record), "op": record.get("op")}
    worst = max(sorted(stress), key=lambda c: stress[c][0])
    variants = {name: _variant(s, f"push_{name}", vdd=round(s.vdd + step, 6))
                for name, step in (("low", -PUSH_STEP), ("high", PUSH_STEP))}
    jobs = [lambda: full(worst, True, TAIL_HIGH * bias_current(s)), *bank_jobs(s, lock_code, record, f_top, node),
            *[lambda v=v: hold_point(v, lock_code, v_lock, step_bound(f_top, lock_code), node, start, record["f"])
              for v in variants.values()]]
    if lock_code not in ramps:
        jobs.append(lambda: full(lock_code, False))

    # drift: the calibrations at the temperature range's ends, the corner's own where it is one of them
    home = {"tail": s.tail_code, "trials": probes, "found": {c: r for (c, _), r in lock.items()}, "code": lock_code,
            "seconds": 0.0, "steps": 0}
    away = [name for name, temp in DRIFT_TEMPS.items() if temp != s.temp]
    first = len(jobs)
    jobs += [lambda name=name: guarded(lambda: drift_calibration(s, node, name, DRIFT_TEMPS[name], lock_code, record,
                                                                 probes, f_top)) for name in away]
    f_cal = F_MARGIN * max(r["f"] for r in probes.values())

    def step_job(low, high):
        def job():
            record, sec0, n0 = probes.get(low), 0.0, 0
            if record is None:
                near = probes[min(probes, key=lambda c: (abs(c - low), c))]
                guess = _with_op({"tail": near["tail"], "kick": next_kick(near), "offset": next_offset(near)}, near)
                record, sec0, n0 = hold_point(_variant(s, f"tail{low}", tail_code=low), CAL_BANK, vmid(s),
                                              1.0 / (STEPS_PER_CYCLE * f_cal), node, guess, near["f"], amp_band=AMP_BAND)
            *figures, sec, n = tail_step(s, low, high, record, f_cal, node)
            if figures[1]:
                # At ff, -40 C with wcs passives the mirror line recovers over about 10 ns after a step
                # down; the short window is kept for the corners where it suffices.
                *figures, sec1, n1 = tail_step(s, low, high, record, f_cal, node, TAIL_WINDOW_LONG)
                sec, n = sec + sec1, n + n1
            return (*figures, sec + sec0, n + n0)
        return job

    steps_run = carries(s.tail_code)
    jobs += [step_job(low, high) for low, high in steps_run]
    results = together(jobs)
    calibrated = {name: home for name in DRIFT_TEMPS if name not in away}
    calibrated.update(zip(away, results[first:first + len(away)]))
    stepped = dict(zip(steps_run, results[len(results) - len(steps_run):]))
    step_late = []
    for (low, high), (_, why, _, _, _, sec, n) in stepped.items():
        seconds, steps_ = seconds + sec, steps_ + n
        step_late += [f"tail {low} to {high}: {w}" for w in why]
    for why in step_late:
        print(f"tail steps: {why}", file=sys.stderr)

    settle, late, sec, n = bank_settling(lock_code, results[1:7])
    seconds, steps_ = seconds + sec, steps_ + n
    for why in late:
        print(f"bank settling: {why}", file=sys.stderr)
    settle_s, settle_bit, _ = worst_settle(settle)

    pushed = dict(zip(variants, results[7:9]))
    for _, sec, n in pushed.values():
        seconds, steps_ = seconds + sec, steps_ + n
    push = pushing(pushed["low"][0]["f"], pushed["high"][0]["f"], s.vdd - PUSH_STEP, s.vdd + PUSH_STEP)

    if lock_code not in ramps:
        keep(lock_code, results[9])

    drift_figures, drift_failed, drift_steps, drift_reruns = {}, "", 0, 0
    failures = [c for c in calibrated.values() if isinstance(c, str)]
    if failures:
        drift_failed = failures[0]
    else:
        for c in calibrated.values():
            seconds, drift_steps = seconds + c["seconds"], drift_steps + c["steps"]
        known = {(s.temp, s.tail_code, c, v): r for (c, v), r in {**points, **lock}.items()}
        for name in away:
            known.update({(DRIFT_TEMPS[name], calibrated[name]["tail"], c, v_lock): r
                          for c, r in calibrated[name]["found"].items()})
        directions = [("cold", "hot"), ("hot", "cold")]
        crossed = together([lambda d=d: guarded(lambda: drift_run(s, node, *d, calibrated, known, {**points, **lock},
                                                                  f_top)) for d in directions])
        failures = [c for c in crossed if isinstance(c, str)]
        if failures:
            drift_failed = failures[0]
        else:
            freqs = {(name, name): {v_lock: calibrated[name]["found"][calibrated[name]["code"]]["f"]}
                     for name in DRIFT_TEMPS}
            for (cal, at), (records, sec, n, again) in zip(directions, crossed):
                freqs[(cal, at)] = {v: r["f"] for v, r in records.items()}
                seconds, drift_steps, drift_reruns = seconds + sec, drift_steps + n, drift_reruns + again
            try:
                drift_figures = fine_drift(freqs, {name: search_step({c: r["f"] for c, r in c_["found"].items()},
                                                                     c_["code"]) for name, c_ in calibrated.items()},
                                           v_lock)
            except MeasureError as failure:
                drift_failed = f"MeasureError: {failure}"
            for name, c_ in calibrated.items():
                drift_figures[f"drift_tail_code_{name}"] = c_["tail"]
                drift_figures[f"drift_lock_code_{name}"] = c_["code"]
            drift_reruns += sum(r["runs"] - 1 for c_ in calibrated.values() if c_ is not home
                                for r in [*c_["trials"].values(), *c_["found"].values()])
            for name, c_ in calibrated.items():
                if c_ is not home:
                    for label, group in (("tail", c_["trials"]), ("bank", c_["found"])):
                        for code, r in group.items():
                            for why in r.get("refused", []):
                                print(f"drift rerun, {name} {label} code {code}: {why}", file=sys.stderr)
            for (cal, at), (records, _, _, _) in zip(directions, crossed):
                for v, r in records.items():
                    for why in r.get("refused", []):
                        print(f"drift rerun, {cal} codes at {at}, {v:.4f} V: {why}", file=sys.stderr)
        steps_ += drift_steps

    _, high_stress, sec, n, runs, _, _ = results[0]
    seconds, steps_, ramp_runs = seconds + sec, steps_ + n, ramp_runs + runs - 1

    write_points(Path(s.folder) / "osc_points.csv", {**points, **lock})
    held_points = [*points.values(), *lock.values()]
    ramp_points = [r for records in ramps.values() for r in records.values()]
    return {
        "f_low_ghz": band_edges(table)[0] / 1e9,
        "f_high_ghz": band_edges(table)[1] / 1e9,
        "overlap_mhz": least_overlap(table) / 1e6,
        "kvco_mhz_per_v": at_lock[lock_code][1] / 1e6,
        "lock_code": lock_code,
        "fine_below_mhz": below / 1e6,
        "fine_above_mhz": above / 1e6,
        "amp_vpk": min([r["amp"] for r in held_points] + [r[2] for r in ramp_points]),
        "amp_max_vpk": max([r["amp"] for r in held_points] + [r[2] for r in ramp_points]),
        "power_mw": at_lock[lock_code][3] * 1e3,
        "power_max_mw": max([r["power"] for r in held_points] + [r[3] for r in ramp_points]) * 1e3,
        "vmax_channel_v": max(v[0] for v in stress.values()),
        "vmax_bulk_v": max(v[1] for v in stress.values()),
        "vmax_junction_v": max(v[2] for v in stress.values()),
        "vmax_vds_v": max(v[3] for v in stress.values()),
        "vmax_channel_tail_v": high_stress[0],
        "tail_code": s.tail_code,
        "det_loaded": int("amp_det" in cells_present()),
        "tail_amp_vpk": probes[s.tail_code]["amp"],
        "tail_below_vpk": probes[s.tail_code - 1]["amp"],
        "tail_settle_ns": max(max(r[0].values()) for r in stepped.values()) * 1e9,
        "tail_unsettled": len(step_late),
        "tail_step_min_vpk": min(r[2] for r in stepped.values()),
        "tail_step_df_mhz": max(r[3] for r in stepped.values()) / 1e6,
        "tail_step_dip_pct": max(r[4] for r in stepped.values()) * 100,
        "bank_settle_ns": settle_s * 1e9,
        "bank_settle_bit": settle_bit,
        "bank_unsettled": len(late),
        "pushing_mhz_per_v": push / 1e6,
        "end_drift_mhz": max(abs(r["drift"]) for r in held_points) / 1e6,
        "reruns": sum(r["runs"] - 1 for r in held_points) + ramp_runs,
        "vmid_v": v_lock,
        **drift_figures,
        "drift_reruns": drift_reruns,
        "drift_steps": drift_steps,
        "run_s": seconds,
        "steps": steps_,
        **({"drift_failed": drift_failed} if drift_failed else {}),
    }


def table_figures(s):
    """Every code ramped through the 13 points (osc_table.csv), with the figures of the whole table."""
    table, stress, seconds, steps_ = sweep_records(s, CODES, VCTRLS, True, STRESS_CODES, preset=True)
    write_csv(Path(s.folder) / "osc_table.csv", table)
    freqs = {key: r[0] for key, r in table.items()}
    low, high = band_edges(freqs)
    step = steps(freqs)
    code, below, above = fine_range(freqs)
    return {
        "f_low_ghz": low / 1e9,
        "f_high_ghz": high / 1e9,
        "overlap_mhz": least_overlap(freqs) / 1e6,
        "kvco_mhz_per_v": table[(code, LOCK_V)][1] / 1e6,
        "step_max_mhz": max(step.values()) / 1e6,
        "step_min_mhz": min(step.values()) / 1e6,
        "lock_code": code,
        "fine_below_mhz": below / 1e6,
        "fine_above_mhz": above / 1e6,
        "amp_vpk": min(r[2] for r in table.values()),
        "amp_max_vpk": max(r[2] for r in table.values()),
        "power_mw": table[(code, LOCK_V)][3] * 1e3,
        "power_max_mw": max(r[3] for r in table.values()) * 1e3,
        "vmax_channel_v": max(v[0] for v in stress.values()),
        "vmax_bulk_v": max(v[1] for v in stress.values()),
        "vmax_junction_v": max(v[2] for v in stress.values()),
        "vmax_vds_v": max(v[3] for v in stress.values()),
        "run_s": seconds,
        "steps": steps_,
    }


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if "--drift" in argv:
        return drift(argv)
    if "--plot" in argv:
        return plot(argv)
    if "--warmup" in argv:
        return warmup(argv)
    s = spice.setup("osc", cells_present(), [a for a in argv if a != "--table"])
    if "--table" in argv:
        s.tail_code = tail.code(s.corner)
        figures = table_figures(s)
    else:
        figures = bench(s)
    if figures.get("tail_unsettled"):
        # An unsettled tail step would read as its window, under the row's limit, so it gives no figure.
        del figures["tail_settle_ns"]
    drift_failed = figures.pop("drift_failed", "")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    why = "" if "--table" in argv else tail_table_check(s.corner, figures["tail_code"])
    if drift_failed:
        why = "; ".join(w for w in (why, f"the drift runs failed ({drift_failed})") if w)
    if why:
        print(f"osc bench failed: {why}", file=sys.stderr)
        return 1
    return 0


def _variant(s, name, temp=None, vdd=None, tail_code=None):
    """A copy of s with its header's temperature or supply changed, in its own folder, holding s's tail code
    or the one given."""
    folder = Path(s.folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(s.header).read_text()
    if temp is not None:
        text, n = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if n != 1:
            raise MeasureError("the header has no single .temp line")
    if vdd is not None:
        text, n = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
        if n != 1:
            raise MeasureError("the header has no single .param vdd line")
    (folder / "header.spice").write_text(text)
    copy = spice.Setup(s.corner, vdd if vdd is not None else s.vdd, temp if temp is not None else s.temp,
                       folder / "header.spice", s.netlist, folder, s.seed)
    copy.tail_code = tail_code if tail_code is not None else getattr(s, "tail_code", None)
    return copy


def drift(argv):
    """Code 32 over the window at -40, 27, 125 C (1.2 V) and at 1.14, 1.26 V (27 C), tt process."""
    if "--corner" in argv and argv[argv.index("--corner") + 1] != "tt":
        raise SystemExit("--drift runs at the typical process only")
    s = spice.setup("osc", cells_present(), ["--corner", "tt"])
    s.tail_code = tail.code("tt")
    cases = {"m40c": dict(temp=-40), "27c": dict(temp=27), "125c": dict(temp=125),
             "1v14": dict(vdd=1.14), "1v26": dict(vdd=1.26)}
    rows, seconds = {}, 0.0
    for name, change in cases.items():
        t, _, sec, _ = sweep_records(_variant(s, "drift_" + name, **change), [CENTRE], VCTRLS)
        rows[name] = {v: r for (_, v), r in t.items()}
        seconds += sec
    with open(Path(s.folder) / "osc_drift.csv", "w", newline="") as out:
        w = csv.writer(out)
        w.writerow(["case", "vctrl_v", "f_hz", "kvco_hz_per_v"])
        for name, row in rows.items():
            for v, (f, k, _, _) in sorted(row.items()):
                w.writerow([name, f"{v:.2f}", f"{f:.6e}", f"{k:.6e}"])
    f = {name: row[LOCK_V][0] for name, row in rows.items()}
    step = _step_at_centre(s)
    cold, hot = rows["m40c"], rows["125c"]
    lo, hi = min(VCTRLS), max(VCTRLS)
    figures = {f"f_{name}_ghz": value / 1e9 for name, value in f.items()}
    figures.update({
        "warmup_mhz": (f["m40c"] - f["125c"]) / 1e6,
        "supply_mhz_per_v": (f["1v26"] - f["1v14"]) / 0.12 / 1e6,
        "step_mhz": step / 1e6,
        # calibrated cold at 0.65 V (a full step off at worst), then held there while warming to 125 C
        "warm_above_left_mhz": (hot[hi][0] - f["m40c"] - step) / 1e6,
        "warm_below_left_mhz": (f["m40c"] - step - hot[lo][0]) / 1e6,
        # calibrated hot, then cooled to -40 C
        "cool_above_left_mhz": (cold[hi][0] - f["125c"] - step) / 1e6,
        "cool_below_left_mhz": (f["125c"] - step - cold[lo][0]) / 1e6,
        "run_s": seconds,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def warmup(argv):
    """Calibrated at -40 C and run at 125 C with the tail code held, and the reverse, at the corner's process,
    supply and passives: the least swing (code 63, vctrl 0.30 V) and the stress of code 0's ramp at both
    ends, and the frequency's drift with the codes held (code 63 at 0.30 V, code 0 at LOCK_V). The bank's
    two ends bound whichever code is held."""
    corner = argv[argv.index("--corner") + 1] if "--corner" in argv else "tt"
    if corner not in ("tt", "ss", "ff"):
        raise SystemExit("--warmup runs at the process corners tt, ss and ff")
    s = spice.setup("osc_warmup", cells_present(), ["--corner", corner])
    node = tail_node(Path(s.netlist).read_text())
    ends_ = {"m40c": -40, "125c": 125}
    began = time.time()
    calibrated = together([lambda temp=temp, name=name: calibrate(_variant(s, f"warm_cal_{name}", temp=temp), node)
                           for name, temp in ends_.items()])
    codes = {name: result[0] for name, result in zip(ends_, calibrated)}
    start = {name: result[1][result[0]] for name, result in zip(ends_, calibrated)}
    tmax = 1.0 / (STEPS_PER_CYCLE * F_FIRST)

    def measure(cal, at):
        run = _variant(s, f"warm_{cal}_at_{at}", temp=ends_[at], tail_code=codes[cal])
        guess = {"tail": start[cal]["tail"], "kick": next_kick(start[cal]), "offset": next_offset(start[cal])}
        least, _, _ = hold_point(run, CAL_BANK, min(VCTRLS), tmax, node, guess, 0.98 * start[cal]["f"])
        top, _, _ = hold_point(run, 0, min(VCTRLS), tmax, node, {"tail": least["tail"]}, 1.2 * least["f"])
        records, stress, _, _, _, _, _ = settled_ramp(run, 0, VCTRLS, tmax, node, top["tail"], True, True,
                                                      op=top.get("op"))
        return least["amp"], stress, least["f"], records[LOCK_V][0]

    pairs_ = [(cal, at) for cal in ends_ for at in ends_]
    figures = {f"tail_code_cal_{name}": code for name, code in codes.items()}
    freqs = {}
    for (cal, at), (amp, stress, f_low, f_top) in zip(pairs_, together([lambda p=p: measure(*p) for p in pairs_])):
        figures[f"amp_vpk_cal_{cal}_at_{at}"] = amp
        figures[f"vmax_channel_v_cal_{cal}_at_{at}"] = stress[0]
        figures[f"vmax_junction_v_cal_{cal}_at_{at}"] = stress[2]
        freqs[(cal, at)] = (f_low, f_top)

    # frequency at the far end less that at the calibration's end, bank and tail codes held
    for cal, at in pairs_:
        if cal != at:
            figures[f"drift_mhz_c63_cal_{cal}_at_{at}"] = (freqs[(cal, at)][0] - freqs[(cal, cal)][0]) / 1e6
            figures[f"drift_mhz_c0_cal_{cal}_at_{at}"] = (freqs[(cal, at)][1] - freqs[(cal, cal)][1]) / 1e6
    figures["wall_s"] = time.time() - began
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def _step_at_centre(s):
    """The bank step at code 32, 0.65 V, tt: f(31) - f(32) from one more pair of runs."""
    t = sweep(_variant(s, "drift_step"), [CENTRE - 1, CENTRE], [LOCK_V - 0.05, LOCK_V, LOCK_V + 0.05])
    return t[(CENTRE - 1, LOCK_V)] - t[(CENTRE, LOCK_V)]


def read_csv(path):
    """{(code, vctrl): f} of an osc_table.csv; a missing or garbled file raises MeasureError."""
    try:
        with open(path, newline="") as src:
            rows = list(csv.DictReader(src))
        table = {(int(r["code"]), round(float(r["vctrl_v"]), 6)): float(r["f_hz"]) for r in rows}
    except (OSError, KeyError, ValueError, TypeError) as failure:
        raise MeasureError(f"{path}: {failure}") from None
    _grid(table)
    return table


def plot(argv):
    """docs/osc_tuning.png: f against vctrl for every code, one panel a corner that has a table."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    corners = [c for c in spice.CORNERS if (spice.ROOT / "build/run/osc" / c / "osc_table.csv").is_file()]
    if not corners:
        raise MeasureError("no osc_table.csv in build/run/osc/<corner>: run the sweep first")
    fig, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.4), sharey=True, squeeze=False)
    for ax, corner in zip(axes[0], corners):
        rows = _grid(read_csv(spice.ROOT / "build/run/osc" / corner / "osc_table.csv"))
        for code in [c for c in sorted(rows) if c % 4 == 0 or c == max(rows)]:
            v = sorted(rows[code])
            ax.plot(v, [rows[code][x] / 1e9 for x in v], lw=0.8, color="C3" if code in (0, 32, 63) else "C0")
        ax.axhspan(4.4, 4.6, color="0.85", zorder=0)
        ax.axvline(LOCK_V, color="0.5", lw=0.6, ls="--")
        process, vdd, temp, _ = spice.CORNERS[corner]
        ax.set_title(f"{corner}: {vdd} V, {temp} C", fontsize=9)
        ax.set_xlabel("vctrl (V)", fontsize=8)
        ax.tick_params(labelsize=7)
    axes[0][0].set_ylabel("f (GHz), codes 0 (top) to 63", fontsize=8)
    fig.suptitle("vco tuning, schematic with wire loads (benches/osc.py): every 4th code and 63, red 0, 32, 63; "
                 "grey 4.4 to 4.6 GHz", fontsize=8)
    fig.tight_layout()
    out = spice.ROOT / "docs/osc_tuning.png"
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, MeasureError) as failure:
        print(f"osc bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
