"""Oscillator bench: tuning table of the vco over every bank code and the vctrl window.

    python3 benches/osc.py [--corner tt|ss|ff]      the sweep (signoff runs it as a command bench)
    python3 benches/osc.py --drift                  frequency drift at code 32, tt process (by hand)
    python3 benches/osc.py --plot                   docs/osc_tuning.png from the corners' tables

Cells: osc_core and coil (through the parent cells/vco.spice), loaded by the divider's first cell
(div_cml23) and the output buffer (outbuf), biased by the bias cell; by hand, with the cells that
exist (a missing load or bias is replaced by an estimate on a line marked TEMPORARY).

One ngspice run a code, bounded by its stop time and time step (trap, at least 50 steps a cycle
at the highest frequency of that code). The oscillation starts from an initial-condition kick
(the tank's two sides 40 mV apart at the operating point, which puts about 24 mA in each half of
the coil), settles T_KICK at the bottom of the ramp, then vctrl is ramped through the window at
RAMP V/s. vctrl comes from a voltage source through 0.5 kOhm (rppd) and the core's own decoupling,
as a filter node, not a driven one. Each cycle between rising zero crossings of the differential
tank voltage gives a frequency, the mean of vctrl over that cycle, the cycle's differential peak
and its mean supply current. A grid point's figures come from the FIT_CYCLES cycles whose vctrl
is nearest to it, by a quadratic fit of frequency on vctrl evaluated at the point (its slope is
Kvco there); the cycles must lie on both sides of the point (no extrapolation). Ramping up and
down at this rate differed by 0.5 MHz at most between 0.35 and 0.8 V and by 1.0 MHz at 0.9 V (code
32, tt), so the ramp's lag moves a figure by about half that; half the rate halves it and doubles
the time. Static controls (bank bits, enables) come from DC sources through 1 kOhm (rppd).

Figures (schematic with estimated wire loads unless the netlist is extracted):
  f_low_ghz, f_high_ghz   lowest and highest frequency of the table
  overlap_mhz             least over c of (top of code c+1's range) - (bottom of code c's range);
                          negative is a gap
  kvco_mhz_per_v          Kvco of code 32 at 0.65 V
  step_max_mhz, step_min_mhz   largest and smallest f(c) - f(c+1) at 0.65 V
  lock_code, fine_below_mhz, fine_above_mhz   the code nearest 4.5 GHz at 0.65 V, and its range
                          from 4.5 GHz down to vctrl 0.3 V and up to 0.9 V
  amp_vpk, amp_max_vpk    least and largest differential tank peak of the table
  power_mw, power_max_mw  the vco's supply power at code 32, 0.65 V, and the largest of the table
  vmax_channel_v          largest |Vgs|, |Vgd|, |Vds| of any core device (codes 0 and 63)
  vmax_bulk_v             largest |Vgb|, |Vdb|, |Vsb| of any core device (codes 0 and 63)
  run_s, steps            wall time and accepted time steps of the whole sweep
The full table goes to osc_table.csv in the run folder.
"""

import csv
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice  # noqa: E402
from benches.measure import MeasureError, edges  # noqa: E402

CELLS = ("osc_core", "coil", "div_cml23", "outbuf", "bias")
VCTRLS = tuple(round(0.30 + 0.05 * k, 2) for k in range(13))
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
R_STATIC = "w=1u l=3.6u"  # rppd, about 1 kOhm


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


# ---- decks -------------------------------------------------------------------------------------

def present(name):
    return (spice.ROOT / "cells" / f"{name}.spice").is_file()


def cells_present():
    """Under signoff every cell of CELLS; by hand, those whose file exists."""
    import os
    if os.environ.get("SIGNOFF_HEADER"):
        return list(CELLS)
    return [c for c in CELLS if present(c)]


def _static(name, level):
    return f"v{name} {name}_s 0 {level}\nxr{name} {name}_s {name} 0 rppd {R_STATIC} b=0"


def _surroundings(loads, have):
    """Bias, loads and their supplies (vddr), as text; TEMPORARY estimates for missing cells."""
    lines = ["vddr vddr 0 {vdd}"]
    if "bias" in have:
        lines += [_static("en_bias", "{vdd}"),
                  "xbias en_bias ib_cp ib_osc ib_div ib_buf vmid vddr 0 bias",
                  "* ib_cp goes to the charge pump's diode, estimated as one NMOS of the cp's size",
                  "xmcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u"]
    else:
        lines += ["* TEMPORARY until cells/bias.spice exists",
                  "iosc vddr ib_osc dc 50u", "idiv vddr ib_div dc 50u", "ibuf vddr ib_buf dc 50u"]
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
    return "\n".join(lines)


def deck(s, code, v_lo, v_hi, tmax, loads=True, probes=(), have=None, edge=EDGE):
    """The deck of one code: kick at v_lo - edge, settle, ramp to v_hi + edge (and on, for vctrl's lag)."""
    have = cells_present() if have is None else have
    start, stop = v_lo - edge, v_hi + edge + RAMP * LAG_TIME
    t_stop = T_KICK + (stop - start) / RAMP
    bits = "\n".join(_static(f"b{k}", "{vdd}" if code >> k & 1 else "0") for k in range(6))
    saves = " ".join(["v(outp)", "v(outn)", "v(vctrl)", "i(vddo)", *probes])
    return f"""* osc bench: code {code}, vctrl ramp {start:.3f} to {stop:.3f} V
{s.includes()}.include "{spice.ROOT}/cells/vco.spice"
vddo vddo 0 {{vdd}}
{_surroundings(loads, have)}
{bits}
{_static("osc_en", "{vdd}")}
vvc vcs 0 pwl(0 {start:.4f} {T_KICK:.4e} {start:.4f} {t_stop:.4e} {stop:.4f})
xrvc vcs vctrl 0 rppd {R_VCTRL} b=0
xvco outp outn vctrl b0 b1 b2 b3 b4 b5 ib_osc osc_en vddo 0 vco
.ic v(outp)={{vdd+{KICK}}} v(outn)={{vdd-{KICK}}}
.save {saves}
.control
set filetype=binary
tran {tmax:.4e} {t_stop:.4e} 0 {tmax:.4e}
write osc_c{code}.raw {saves}
.endc
.end
"""


BENCH_NODES = ("outp", "outn", "vctrl", "b0", "b1", "b2", "b3", "b4", "b5", "ib_osc", "osc_en", "vddo", "0")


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
    points = sorted(float(v) for v in points)
    devices, names = _probe_map(s) if stress else ((), {})
    probes = sorted({f"v({n})" for n in names.values() if n != "0"} - {"v(outp)", "v(outn)", "v(vctrl)"})
    began = time.time()
    spice.run(deck(s, code, points[0], points[-1], tmax, loads, probes, edge=edge), s.folder, f"osc_c{code}")
    seconds = time.time() - began
    raw = spice.read_raw(Path(s.folder) / f"osc_c{code}.raw")
    t = raw["time"]
    try:
        vd = raw["v(outp)"] - raw["v(outn)"]
        vc, isup = raw["v(vctrl)"], -raw["i(vddo)"]
    except KeyError as missing:
        raise MeasureError(f"code {code}: the run did not write {missing}") from None
    freq, vmean, peak, imean = cycles(t, vd, vc, isup, t0=T_KICK)
    if freq.max() * STEPS_PER_CYCLE * tmax > 1.0 + 1e-9:
        raise MeasureError(f"code {code} reached {freq.max() / 1e9:.3f} GHz: fewer than {STEPS_PER_CYCLE} steps a cycle")
    records = {}
    for v in points:
        f, k, amp, cur = at_point(freq, vmean, v, others=(peak, imean))
        records[v] = (f, k, amp, cur * s.vdd)
    result = None
    if stress:
        def wave(vec):
            if vec == "0":
                return np.zeros_like(t)
            for name in (f"v({vec})", vec):
                if name in raw:
                    return raw[name]
            raise MeasureError(f"code {code}: the run did not write {vec}")
        result = terminal_stress(devices, {n: wave(vec) for n, vec in names.items()})
    return records, result, seconds, len(t)


def sweep_records(s, codes=CODES, vctrls=VCTRLS, loads=True, stress_codes=()):
    """Records {(code, vctrl): (f, kvco, amp, power)}, stress {code: (channel, bulk)}, seconds, steps."""
    vctrls = sorted(round(float(v), 6) for v in vctrls)
    if not vctrls or not codes:
        raise MeasureError("nothing to sweep")
    table, stress, seconds, steps_ = {}, {}, 0.0, 0
    f_top = {}
    for code in sorted(codes):
        lower = [c for c in f_top if c < code]
        bound = F_MARGIN * f_top[max(lower)] if lower else F_FIRST
        tmax = 1.0 / (STEPS_PER_CYCLE * bound)
        edge = EDGE if vctrls[-1] - vctrls[0] >= 0.2 else 0.08   # a short ramp needs room for its fits
        records, st, sec, n = run_code(s, code, vctrls, tmax, loads, code in stress_codes, edge)
        f_top[code] = max(r[0] for r in records.values())
        for v, r in records.items():
            table[(code, v)] = r
        if st is not None:
            stress[code] = st
        seconds += sec
        steps_ += n
    return table, stress, seconds, steps_


def sweep(s, codes, vctrls, loads=True):
    """{(code, vctrl): frequency in Hz} in s.folder; raises on any failed run or measure."""
    table, _, _, _ = sweep_records(s, codes, vctrls, loads)
    return {key: r[0] for key, r in table.items()}


def kvco(s, code, vctrl, dv=0.025):
    """Kvco in Hz/V of one code at vctrl: (f(vctrl + dv) - f(vctrl - dv)) / (2 dv), from one ramp."""
    if dv <= 0:
        raise MeasureError("dv must be positive")
    lo, hi = round(vctrl - dv, 6), round(vctrl + dv, 6)
    # a short ramp: 0.08 V beyond each point leaves FIT_CYCLES cycles on both sides of it
    records, _, _, _ = run_code(s, code, [lo, hi], 1.0 / (STEPS_PER_CYCLE * F_FIRST), edge=0.08)
    return (records[hi][0] - records[lo][0]) / (hi - lo)


# ---- the bench ---------------------------------------------------------------------------------

def write_csv(path, table):
    with open(path, "w", newline="") as out:
        w = csv.writer(out)
        w.writerow(["code", "vctrl_v", "f_hz", "kvco_hz_per_v", "amp_vpk", "power_w"])
        for (code, v), (f, k, amp, p) in sorted(table.items()):
            w.writerow([code, f"{v:.2f}", f"{f:.6e}", f"{k:.6e}", f"{amp:.5f}", f"{p:.6e}"])


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if "--drift" in argv:
        return drift(argv)
    if "--plot" in argv:
        return plot(argv)
    s = spice.setup("osc", cells_present(), [a for a in argv])
    table, stress, seconds, steps_ = sweep_records(s, CODES, VCTRLS, True, STRESS_CODES)
    write_csv(Path(s.folder) / "osc_table.csv", table)
    freqs = {key: r[0] for key, r in table.items()}
    low, high = band_edges(freqs)
    step = steps(freqs)
    code, below, above = fine_range(freqs)
    figures = {
        "f_low_ghz": low / 1e9,
        "f_high_ghz": high / 1e9,
        "overlap_mhz": least_overlap(freqs) / 1e6,
        "kvco_mhz_per_v": table[(CENTRE, LOCK_V)][1] / 1e6,
        "step_max_mhz": max(step.values()) / 1e6,
        "step_min_mhz": min(step.values()) / 1e6,
        "lock_code": code,
        "fine_below_mhz": below / 1e6,
        "fine_above_mhz": above / 1e6,
        "amp_vpk": min(r[2] for r in table.values()),
        "amp_max_vpk": max(r[2] for r in table.values()),
        "power_mw": table[(CENTRE, LOCK_V)][3] * 1e3,
        "power_max_mw": max(r[3] for r in table.values()) * 1e3,
        "vmax_channel_v": max(v[0] for v in stress.values()),
        "vmax_bulk_v": max(v[1] for v in stress.values()),
        "run_s": seconds,
        "steps": steps_,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def _variant(s, name, temp=None, vdd=None):
    """A copy of s with its header's temperature or supply changed, in its own folder."""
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
    return spice.Setup(s.corner, vdd if vdd is not None else s.vdd, temp if temp is not None else s.temp,
                       folder / "header.spice", s.netlist, folder, s.seed)


def drift(argv):
    """Code 32 over the window at -40, 27, 125 C (1.2 V) and at 1.14, 1.26 V (27 C), tt process."""
    if "--corner" in argv and argv[argv.index("--corner") + 1] != "tt":
        raise SystemExit("--drift runs at the typical process only")
    s = spice.setup("osc", cells_present(), ["--corner", "tt"])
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
