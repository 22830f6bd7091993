import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice, tail  # noqa: E402
from benches.measure import MeasureError, edges  # noqa: E402
from model import fit as F  # noqa: E402

BOLTZMANN = 1.380649e-23
BAND = (1e6, 75e6)
F_OUT = F.F_LOCK

# ---- ASSUMPTIONS (no bench measures these yet)
REF_DBC = -150.0          # dBc/Hz, reference clock at 150 MHz, flat over the band
DIV_DBC = -150.0          # dBc/Hz, divider and pfd referred to their 150 MHz output, flat
SUPPLY_NV = 10.0          # nV/rtHz, white noise on the tank's supply (vddo)
PUSHING_PLACEHOLDER = -347e6   # Hz/V, design review R16, until the oscillator bench prints pushing_mhz_per_v
L_COIL = 1.2e-9           # H, the coil's differential inductance, for the ISF's normalisation

# ---- KICK RUN
# 100 steps a cycle rather than 200. At tt the two gave jitter_ps within 1e-5 ps of each other and
# Gamma_rms within 0.03 %, because the pump, not the tank, sets the jitter.
STEPS_PER_CYCLE = 100
T_SETTLE = 4e-9           # s before the first kick
SPACING = 4               # cycles from one kick to the next
TANK_KICKS = 24           # differential kicks, outn to outp
TAIL_KICKS = 12           # kicks into the tail node
Q_TANK = 20e-15           # C, about 2 % of the tank's differential charge swing
Q_TAIL = 40e-15           # C, about 4 % of the tail's charge a cycle
PULSE = (2e-12, 4e-12)    # s, edge and flat top of each kick's current pulse
STATIC_CURRENT = 0.2e-3  # A held into the tail node, either sign, for the slow sensitivity
STATIC_CYCLES = 40
STATIC_STEPS = 100
TANK_HARMONICS = 5
TAIL_HARMONICS = 4

# ---- NOISE RUNS
BIAS_POINTS = 16          # bias points across the cycle for the tank's .noise
TAIL_SET = re.compile(r"\.xcore\.(xmt|xmd|xmp|xmo|xct)\.|\.xbias\.")
PUMP_LOADS = re.compile(r"\.(xlosc|xldiv|xlbuf)\.")
FLICKER = re.compile(r"_(flicker|1overf)$")


class NoiseError(ValueError):
    """The noise estimate cannot be made from these runs."""


# ---- INTEGRATION AND LOOP ----------------------------------------------------------------------

def grid(band=BAND, points=400):
    lo, hi = band
    if not 0 < lo < hi:
        raise NoiseError(f"the band {band} is not two rising positive frequencies")
    return np.logspace(np.log10(lo), np.log10(hi), points)


def integrate(f, l_linear, band=BAND):
    """The integral over band of L(f) (1/Hz, linear), L interpolated in log-log between its points."""
    f, l_linear = np.asarray(f, float), np.asarray(l_linear, float)
    if f.ndim != 1 or f.shape != l_linear.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise NoiseError("L(f) needs two or more rising frequencies with one value each")
    if not np.all(np.isfinite(l_linear)) or np.any(l_linear <= 0):
        raise NoiseError("L(f) holds a value that is not positive and finite")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"L(f) spans {f[0]:.4g} to {f[-1]:.4g} Hz, not the band {band[0]:.4g} to {band[1]:.4g} Hz")
    x = grid(band, 4000)
    y = np.exp(np.interp(np.log(x), np.log(f), np.log(l_linear)))
    return float(np.trapezoid(y, x))


def jitter_ps(f, l_linear, f_out=F_OUT, band=BAND):
    """rms jitter in ps: sqrt(2 integral of L) / (2 pi f_out)."""
    return float(np.sqrt(2 * integrate(f, l_linear, band)) / (2 * np.pi * f_out) * 1e12)


def transfers(f, icp, kvco, n, r, c1, c2, f_ref=F.F_REF):
    """Closed-loop transfers to the output phase (rad) at offsets f.

    open: the loop gain; vco: from the oscillator's own phase; ref: from the reference's (or the
    divider's) phase in rad at f_ref; current: from a current into vctrl, rad/A."""
    f = np.asarray(f, float)
    for name, value in (("icp", icp), ("kvco", kvco), ("n", n), ("r", r), ("c1", c1), ("c2", c2)):
        if not (np.isfinite(value) and value > 0):
            raise NoiseError(f"{name} must be positive and finite (got {value})")
    s = 2j * np.pi * f
    z = F.lpf_impedance(r, c1, c2, f)
    g = F.loop_gain(f, icp, kvco, n, r, c1, c2, f_ref)
    return {"open": g, "vco": 1 / (1 + g), "ref": n * g / (1 + g),
            "current": z * 2 * np.pi * kvco / s / (1 + g)}


def pump_psd(s_white, s_flicker, duty):
    """The pump's current noise into the filter (A^2/Hz) from its noise with both switches on: white
    by the on-time fraction, flicker (slow against the reference) by its square (R11)."""
    if not 0 < duty < 1:
        raise NoiseError(f"the pump's on-time fraction {duty} is not between 0 and 1")
    s_white, s_flicker = np.asarray(s_white, float), np.asarray(s_flicker, float)
    if np.any(s_white < 0) or np.any(s_flicker < 0):
        raise NoiseError("a noise density is negative")
    return duty * s_white + duty ** 2 * s_flicker


def resistor_psd(f, r, c1, temp_c):
    """The filter resistor's thermal noise as a current into vctrl (A^2/Hz): 4kTR through R + C1."""
    w = 2 * np.pi * np.asarray(f, float)
    return 4 * BOLTZMANN * (temp_c + 273.15) * r / np.abs(r + 1 / (1j * w * c1)) ** 2


def dbc_to_linear(dbc):
    return 10.0 ** (np.asarray(dbc, float) / 10)


# ---- IMPULSE SENSITIVITY -----------------------------------------------------------------------

def kick_response(t_ref, vd_ref, t_kick, vd_kick, kick_times, charges, period, t0):
    """(phase of each kick in the cycle, rad; phase step per coulomb, rad/C; settled share).

    The phase step of kick k is the change of the kicked run's mean crossing lag behind the reference
    run from the last cycle before kick k to the last cycle before the next kick (or the run's end).
    Phase zero is a rising crossing of vd. settled share: the largest change over that last cycle's
    predecessor, as a share of the step (amplitude and vctrl still moving leave it large)."""
    kick_times, charges = np.asarray(kick_times, float), np.asarray(charges, float)
    if kick_times.shape != charges.shape or len(kick_times) < 3 or np.any(np.diff(kick_times) <= 2 * period):
        raise NoiseError("the kicks need three or more rising times, each two cycles or more after the last")
    stop = min(t_ref[-1], t_kick[-1]) - period / 2
    if kick_times[-1] + period > stop:
        raise NoiseError(f"the runs end at {stop:g} s, before the last kick's cycle is over")
    pairs = []
    for rising in (True, False):
        a = edges(t_ref, vd_ref, 0.0, rising, t0, None)
        b = edges(t_kick, vd_kick, 0.0, rising, t0 - period / 2, None)
        a = a[(a > t0 + period / 4) & (a < stop)]
        if len(a) < 2 or len(b) < 2:
            raise NoiseError(f"the runs with and without kicks cross zero {len(b)} and {len(a)} times after {t0:g} s")
        nearest = np.clip(np.searchsorted(b, a), 1, len(b) - 1)
        nearest = np.where(np.abs(b[nearest - 1] - a) < np.abs(b[nearest] - a), nearest - 1, nearest)
        if len(set(nearest.tolist())) != len(a):
            raise NoiseError("two reference crossings pair with one kicked crossing")
        pairs += list(zip(a, b[nearest] - a))
    pairs.sort()
    a, lag = np.array([p[0] for p in pairs]), np.array([p[1] for p in pairs])
    if np.max(np.abs(lag)) > period / 8:
        raise NoiseError("the kicked run's crossings do not pair with the reference's within an eighth of a cycle")
    ends = np.append(kick_times[1:], a[-1] + 0.05 * period)

    def window(t_end, cycles=1.0):
        pick = (a > t_end - (cycles + 0.5) * period) & (a < t_end - 0.05 * period)
        if pick.sum() < 2:
            raise NoiseError(f"fewer than two crossings in the cycle before {t_end:g} s")
        return float(np.mean(lag[pick]))

    before = np.array([window(tk) for tk in kick_times])
    after = np.array([window(te) for te in ends])
    earlier = np.array([window(te - period) for te in ends])
    step = after - before
    if np.any(np.diff(ends) < 0) or kick_times[0] - period < a[0]:
        raise NoiseError("the first kick comes before a whole cycle of crossings")
    h = -2 * np.pi * step / period / charges
    rises = edges(t_ref, vd_ref, 0.0, True, t0, None)
    x = []
    for tk in kick_times:
        prior = rises[rises <= tk]
        if len(prior) == 0:
            raise NoiseError(f"no rising crossing before the kick at {tk:g} s")
        x.append(2 * np.pi * ((tk - prior[-1]) / period % 1.0))
    scale = np.max(np.abs(step))
    settled = float(np.max(np.abs(after - earlier)) / scale) if scale > 0 else 0.0
    return np.array(x), h, settled


def tail_sensitivity(t_plus, vd_plus, t_minus, vd_minus, current, t0):
    """df/dI (Hz/A) for a current held into the tail node: the two runs' frequencies over their rising
    crossings after t0, with +current and -current."""
    if not current > 0:
        raise NoiseError(f"the held current must be positive (got {current})")
    rates = []
    for t, vd in ((t_plus, vd_plus), (t_minus, vd_minus)):
        rises = edges(t, vd, 0.0, True, t0, None)
        if len(rises) < 10:
            raise NoiseError(f"{len(rises)} rising crossings after {t0:g} s: too few for a frequency")
        rates.append((len(rises) - 1) / (rises[-1] - rises[0]))
    return (rates[0] - rates[1]) / (2 * current)


def fourier_fit(x, h, harmonics):
    """Coefficients [a0, a1, b1, ... ] of a0 + sum a_n cos(n x) + b_n sin(n x), least squares."""
    x, h = np.asarray(x, float), np.asarray(h, float)
    if x.shape != h.shape or len(x) < 2 * harmonics + 2:
        raise NoiseError(f"{len(x)} kicks are too few for {harmonics} harmonics")
    return np.linalg.lstsq(_basis(x, harmonics), h, rcond=None)[0]


def _basis(x, harmonics):
    x = np.asarray(x, float)
    cols = [np.ones_like(x)]
    for n in range(1, harmonics + 1):
        cols += [np.cos(n * x), np.sin(n * x)]
    return np.stack(cols, axis=-1)


def fourier_eval(coefficients, x):
    harmonics = (len(coefficients) - 1) // 2
    return _basis(x, harmonics) @ np.asarray(coefficients, float)


def fourier_rms(coefficients):
    c = np.asarray(coefficients, float)
    return float(np.sqrt(c[0] ** 2 + np.sum(c[1:] ** 2) / 2))


# ---- OSCILLATOR PHASE NOISE --------------------------------------------------------------------

def osc_white(h, s_white):
    """c such that L(f) = c / f^2 for cyclostationary white sources: mean over the cycle of h^2 S, / 2 (2 pi)^2.

    h: ISF at the bias points (rad/C); s_white: the sources' density at each point (A^2/Hz)."""
    h, s_white = np.asarray(h, float), np.asarray(s_white, float)
    if h.shape != s_white.shape or h.ndim != 1 or len(h) < 4:
        raise NoiseError("the ISF and the densities need one value each at four bias points or more")
    return float(np.mean(h ** 2 * s_white) / (2 * (2 * np.pi) ** 2))


def osc_flicker(h, root_flicker):
    """L(f) * f^2 for slow sources, one row a source: (mean over the cycle of h sqrt(S))^2 / 2 (2 pi)^2, summed.

    root_flicker: sqrt of each source's slow density at each bias point (sources x points, at one f).
    Each source's transfer to the tank is taken to keep its sign over the cycle."""
    h, root = np.asarray(h, float), np.atleast_2d(np.asarray(root_flicker, float))
    if root.shape[1] != len(h):
        raise NoiseError("the flicker table and the ISF differ in bias points")
    return float(np.sum(np.mean(h * root, axis=1) ** 2) / (2 * (2 * np.pi) ** 2))


# ---- NOISE RAW FILES ---------------------------------------------------------------------------

def read_noise(path):
    """(frequency, {generator name: density V/rtHz}, total) from one noise1 plot written to path.

    A name repeated in the file is kept as the root sum of its squares."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as failure:
        raise NoiseError(f"{path}: {failure}") from None
    end = data.find(b"Binary:\n")
    if end < 0:
        raise NoiseError(f"{path}: not a binary ngspice raw file")
    head = data[:end].decode(errors="replace")
    try:
        count = int(re.search(r"No\. Variables:\s*(\d+)", head)[1])
        points = int(re.search(r"No\. Points:\s*(\d+)", head)[1])
    except TypeError:
        raise NoiseError(f"{path}: the header lacks its counts") from None
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", head.split("Variables:", 2)[-1])
    if len(names) != count or "complex" in (re.search(r"Flags:\s*(.*)", head) or ["", ""])[1]:
        raise NoiseError(f"{path}: {count} variables announced, {len(names)} named, or complex data")
    size = points * count * 8
    if end + 8 + size > len(data):
        raise NoiseError(f"{path}: the data stop short")
    table = np.frombuffer(data, np.float64, points * count, end + 8).reshape(points, count)
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise NoiseError(f"{path}: no frequency or onoise_spectrum: not a noise spectrum")
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a density is not finite")
    generators = {}
    for k, name in enumerate(names):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            key = name[len("onoise_"):]
            generators[key] = np.sqrt(generators.get(key, 0.0) ** 2 + table[:, k] ** 2)
    return table[:, 0], generators, table[:, names.index("onoise_spectrum")]


def split(generators, keep=lambda name: True):
    """{device: (white, flicker)} power densities of the devices whose name keep() accepts.

    A device's total is its bare name; its flicker the sum of its generators that end in _flicker or
    _1overf; white the rest."""
    parent = {}
    for name in generators:
        prefix = name
        while "_" in prefix:
            prefix = prefix.rsplit("_", 1)[0]
            if prefix in generators:
                parent[name] = prefix
                break
    children = {}
    for name, base in parent.items():
        children.setdefault(base, []).append(name)
    devices = {}
    for name in generators:
        if name in parent or not keep(name):
            continue
        total = generators[name] ** 2
        flicker = sum((generators[g] ** 2 for g in children.get(name, []) if FLICKER.search(g)), np.zeros_like(total))
        devices[name] = (np.clip(total - flicker, 0, None), flicker)
    if not devices:
        raise NoiseError("no noise generator is left to sum")
    return devices


def check_total(generators, total, tolerance=0.02):
    """Refuse a file whose device totals do not add up to its onoise_spectrum."""
    devices = split(generators)
    summed = np.sqrt(sum(w + fl for w, fl in devices.values()))
    if np.max(np.abs(summed - total) / np.maximum(total, 1e-300)) > tolerance:
        raise NoiseError("the devices' noise does not add up to the total: the file is garbled")


def at(f, density, f_point):
    """A power density at f_point, interpolated in log-log; refuses f_point outside the sweep."""
    f, density = np.asarray(f, float), np.asarray(density, float)
    if not f[0] * (1 - 1e-9) <= f_point <= f[-1] * (1 + 1e-9):
        raise NoiseError(f"{f_point:.4g} Hz lies outside the sweep {f[0]:.4g} to {f[-1]:.4g} Hz")
    return np.exp(np.interp(np.log(f_point), np.log(f), np.log(np.maximum(density, 1e-300))))


def at_many(f, density, points):
    """at() along the last axis of density for every one of points."""
    f, points = np.asarray(f, float), np.asarray(points, float)
    if points.min() < f[0] * (1 - 1e-9) or points.max() > f[-1] * (1 + 1e-9):
        raise NoiseError(f"offsets {points.min():.4g} to {points.max():.4g} Hz leave the sweep {f[0]:.4g} to {f[-1]:.4g} Hz")
    position = np.interp(np.log(points), np.log(f), np.arange(len(f)))
    low = np.minimum(np.floor(position).astype(int), len(f) - 2)
    share = position - low
    log = np.log(np.maximum(np.asarray(density, float), 1e-300))
    return np.exp(log[..., low] * (1 - share) + log[..., low + 1] * share)


# ---- DECKS -------------------------------------------------------------------------------------

def _tapped_core(netlist_text):
    """osc_core's subcircuit again as osc_core_tap, its tail brought out as a last port."""
    from benches import osc
    node = osc.tail_node(netlist_text)
    match = re.search(r"(?ims)^\.subckt\s+osc_core\s+([^\n]*(?:\n\+[^\n]*)*)\n(.*?^\.ends[^\n]*)", netlist_text)
    if not match:
        raise NoiseError("no .subckt osc_core in the netlist")
    ports = match[1].replace("\n+", " ").split()
    plain = [p for p in ports if "=" not in p]
    params = [p for p in ports if "=" in p]
    return f".subckt osc_core_tap {' '.join(plain + [node] + params)}\n{match[2]}\n".replace(
        ".ends osc_core", ".ends osc_core_tap"), node


def _vco_lines(s, code, vctrl_source):
    """The vco (tail brought out as tailn) with the oscillator bench's bias and loads."""
    from benches import osc
    tapped, _ = _tapped_core(Path(s.netlist).read_text())
    bits = "\n".join(osc._static(f"b{k}", "{vdd}" if code >> k & 1 else "0") for k in range(6))
    return "\n".join([
        tapped,
        "vddo vddo 0 {vdd}",
        osc._surroundings(True, osc.cells_present()),
        bits,
        osc._static("osc_en", "{vdd}"),
        vctrl_source,
        tail.sources(s.corner),
        "xcore outp outn vctrl b0 b1 b2 b3 b4 b5 t0 t1 t2 t3 ib_osc osc_en vddo 0 tailn osc_core_tap",
        "xcoil outp outn vddo coil"])


def kick_schedule(period, tank=TANK_KICKS, tail=TAIL_KICKS, spacing=SPACING, t_settle=T_SETTLE):
    """[(time, kind)] of the kicks, interleaved, each kind stepping evenly through the cycle."""
    kinds = ["tank"] * tank + ["tail"] * tail
    order = sorted(range(len(kinds)), key=lambda k: (k if k < tank else (k - tank) * tank / tail + 0.5))
    plan, seen = [], {"tank": 0, "tail": 0}
    for slot, k in enumerate(order):
        kind = kinds[k]
        share = seen[kind] / (tank if kind == "tank" else tail)
        seen[kind] += 1
        plan.append((t_settle + slot * spacing * period + share * period, kind))
    return plan


def kick_deck(s, code, vctrl, period, plan, kicked, stem, tail_dc=None):
    """The held vco with the kicks of plan (or none), or with tail_dc amperes held into the tail node."""
    from benches import osc
    edge, flat = PULSE
    if tail_dc is None:
        tmax, t_stop = period / STEPS_PER_CYCLE, plan[-1][0] + (SPACING + 0.5) * period
    else:
        tmax, t_stop, kicked = period / STATIC_STEPS, T_SETTLE + (STATIC_CYCLES + 0.5) * period, False
    sources = []
    for kind, node, q in (("tank", "outn outp", Q_TANK), ("tail", "0 tailn", Q_TAIL)):
        amp = q / (edge + flat)
        points = ["0 0"]
        for t, k in plan:
            if k == kind and kicked:
                points += [f"{t:.6e} 0", f"{t + edge:.6e} {amp:.6e}", f"{t + edge + flat:.6e} {amp:.6e}",
                           f"{t + 2 * edge + flat:.6e} 0"]
        sources.append(f"ik{kind} {node} pwl({' '.join(points)})")
    if tail_dc is not None:
        sources[1] = f"iktail 0 tailn dc {tail_dc:.5e}"
    return f"""* noise: vco at code {code}, vctrl {vctrl:.4f} V, {'kicked' if kicked else 'reference'}
{s.includes()}.include "{spice.ROOT}/cells/vco.spice"
.options method=trap
{_vco_lines(s, code, f"vvc vcs 0 dc {vctrl:.5f}{chr(10)}xrvc vcs vctrl 0 rppd {osc.R_VCTRL} b=0")}
{chr(10).join(sources)}
.ic v(outp)={{vdd+{osc.KICK}}} v(outn)={{vdd-{osc.KICK}}} v(vctrl)={vctrl:.5f}
.control
set filetype=binary
tran {tmax:.4e} {t_stop:.4e} 0 {tmax:.4e}
write {stem}.raw v(outp) v(outn) v(vctrl) v(tailn)
.endc
.end
"""


def tank_deck(s, code, points, stem):
    """.noise of the differential current into the held tank at each bias point (vp, vn, vctrl)."""
    control = []
    for k, (vp, vn, vc) in enumerate(points):
        control += [f"alter vhp dc = {vp:.6f}", f"alter vhn dc = {vn:.6f}", f"alter vvc dc = {vc:.6f}",
                    "noise v(dout) vvc dec 10 1e3 2e10 1", f"setplot noise{2 * k + 1}", f"write {stem}_{k}.raw"]
    return f"""* noise: tank held at {len(points)} points of the cycle, code {code}
{s.includes()}.include "{spice.ROOT}/cells/vco.spice"
.options sparse
{_vco_lines(s, code, "vvc vctrl 0 dc 0.65 ac 1")}
vhp outp 0 dc 1.2
vhn outn 0 dc 1.2
hd1 dsum 0 vhp 0.5
hd2 dout dsum vhn -0.5
.control
set num_threads=1
{chr(10).join(control)}
.endc
.end
"""


def tail_deck(s, code, vp, vn, vctrl, tail, stem):
    """.noise of the current into the tail node, held at its running mean, the tank at its own."""
    return f"""* noise: tail branch, code {code}
{s.includes()}.include "{spice.ROOT}/cells/vco.spice"
.options sparse
{_vco_lines(s, code, f"vvc vctrl 0 dc {vctrl:.6f} ac 1")}
vhp outp 0 dc {vp:.6f}
vhn outn 0 dc {vn:.6f}
vht tailn 0 dc {tail:.6f}
ht tout 0 vht 1
.control
set num_threads=1
noise v(tout) vvc dec 10 1e3 2e10 1
setplot noise1
write {stem}.raw
.endc
.end
"""


def pump_deck(s, vctrl, stem):
    """.noise of the pump's current into a held vctrl with UP and DN both on."""
    return f"""* noise: pump with both switches on, vctrl {vctrl:.4f} V
{s.includes()}.options sparse
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 {{vdd}}
vdnb dnb 0 0
vpre preset 0 0
xbias en ib_cp ib_osc ib_div ib_buf ib_det vmid vdd 0 bias
xldet ib_det ib_det 0 0 sg13_lv_nmos w=2u l=0.5u
xlosc ib_osc ib_osc 0 0 sg13_lv_nmos w=5u l=1u
xldiv ib_div ib_div 0 0 sg13_lv_nmos w=5u l=1u
xlbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=5u l=1u
xcp up upb dn dnb vctrl c1 vmid preset en ib_cp vdd 0 cp
vcp vctrl 0 dc {vctrl:.6f} ac 1
vc1 c1 0 dc {vctrl:.6f}
hcp out 0 vcp 1
.control
set num_threads=1
noise v(out) vcp dec 10 1e3 1e9 1
setplot noise1
write {stem}.raw
.endc
.end
"""


# ---- RUNS --------------------------------------------------------------------------------------

def _pair(first, second):
    with ThreadPoolExecutor(2) as pool:
        a, b = pool.submit(first), pool.submit(second)
        return a.result(), b.result()


def run_isf(s, code, vctrl, period):
    """The ISF of the tank (differential) and of the tail, and the reference run's last cycle before the kicks."""
    plan = kick_schedule(period)
    folder = Path(s.folder)
    _pair(lambda: spice.run(kick_deck(s, code, vctrl, period, plan, False, "kick_off"), folder, "kick_off"),
          lambda: spice.run(kick_deck(s, code, vctrl, period, plan, True, "kick_on"), folder, "kick_on"))
    off, on = spice.read_raw(folder / "kick_off.raw"), spice.read_raw(folder / "kick_on.raw")
    for raw in (off, on):
        if any(k not in raw for k in ("time", "v(outp)", "v(outn)", "v(vctrl)", "v(tailn)")):
            raise NoiseError("a kick run did not write the tank, vctrl and the tail")
    t_off, vd_off = off["time"], off["v(outp)"] - off["v(outn)"]
    t_on, vd_on = on["time"], on["v(outp)"] - on["v(outn)"]
    rises = edges(t_off, vd_off, 0.0, True, T_SETTLE - 3 * period, None)
    if len(rises) < 4:
        raise NoiseError("the reference run has too few cycles")
    measured = float(np.mean(np.diff(rises)))
    if abs(measured / period - 1) > 0.02:
        raise NoiseError(f"the held vco runs at {1 / measured / 1e9:.4f} GHz, not the fit's {1 / period / 1e9:.4f} GHz")
    out = {"period": measured, "steps": len(t_off) + len(t_on)}
    t0 = T_SETTLE - 2 * measured
    times = np.array([t for t, _ in plan]) + PULSE[0] + PULSE[1] / 2
    x, h, settled = kick_response(t_off, vd_off, t_on, vd_on, times,
                                  np.array([Q_TANK if k == "tank" else Q_TAIL for _, k in plan]), measured, t0)
    for kind, harmonics in (("tank", TANK_HARMONICS), ("tail", TAIL_HARMONICS)):
        pick = np.array([k == kind for _, k in plan])
        out[kind] = {"x": x[pick], "h": h[pick], "fit": fourier_fit(x[pick], h[pick], harmonics)}
    out["settled"] = settled
    start = rises[rises < T_SETTLE - 0.2 * measured][-1]
    phase = np.arange(BIAS_POINTS) / BIAS_POINTS
    sample = start + phase * measured
    out["points"] = [(float(np.interp(tp, t_off, off["v(outp)"])), float(np.interp(tp, t_off, off["v(outn)"])),
                      float(np.interp(tp, t_off, off["v(vctrl)"]))) for tp in sample]
    out["x_points"] = 2 * np.pi * phase
    cycle = (t_off >= start) & (t_off <= start + measured)
    mean = lambda v: float(np.trapezoid(v[cycle], t_off[cycle]) / (t_off[cycle][-1] - t_off[cycle][0]))  # noqa: E731
    out["means"] = {name: mean(off[f"v({name})"]) for name in ("outp", "outn", "vctrl", "tailn")}
    out["vd_peak"] = float(np.max(np.abs(vd_off[cycle])))
    return out


def run_tail_static(s, code, vctrl, period):
    """(df/dI of a slow current into the tail node, steps) from two held runs at +-STATIC_CURRENT."""
    folder = Path(s.folder)

    def one(sign, stem):
        spice.run(kick_deck(s, code, vctrl, period, [], False, stem, sign * STATIC_CURRENT), folder, stem)
        raw = spice.read_raw(folder / f"{stem}.raw")
        return raw["time"], raw["v(outp)"] - raw["v(outn)"]
    waves = _pair(lambda: one(1, "tail_plus"), lambda: one(-1, "tail_minus"))
    steps = sum(len(w[0]) for w in waves)
    return tail_sensitivity(*waves[0], *waves[1], STATIC_CURRENT, T_SETTLE), steps


def osc_noise(s, code, isf):
    """{f, white, flicker(f), tail_white, tail_flicker(f)} of the free-running oscillator, L(f) parts."""
    folder = Path(s.folder)
    means = isf["means"]
    count = len(isf["points"])
    _pair(lambda: spice.run(tank_deck(s, code, isf["points"], "tank"), folder, "tank"),
          lambda: spice.run(tail_deck(s, code, means["outp"], means["outn"], means["vctrl"], means["tailn"], "tail"),
                            folder, "tail"))
    h_tank = fourier_eval(isf["tank"]["fit"], isf["x_points"])
    f0 = 1 / isf["period"]
    white, roots, freq = [], None, None
    for k in range(count):
        f, gens, total = read_noise(folder / f"tank_{k}.raw")
        check_total(gens, total)
        devices = split(gens, lambda name: not TAIL_SET.search("." + name))
        white.append(sum(at(f, w, f0) for w, _ in devices.values()))
        names = sorted(devices)
        column = np.sqrt(np.array([devices[n][1] for n in names]))       # devices x frequencies
        if roots is None:
            roots, freq, order = np.zeros((len(names), count, len(f))), f, names
        if names != order:
            raise NoiseError("the bias points' noise files list different devices")
        roots[:, k, :] = column
    f, gens, total = read_noise(folder / "tail.raw")
    check_total(gens, total)
    tail = split(gens, lambda name: bool(TAIL_SET.search("." + name)))
    tail_white = sum(at(f, w, 2 * f0) for w, _ in tail.values())
    tail_flicker = sum(fl for _, fl in tail.values())
    return {"white": osc_white(h_tank, np.array(white)), "tank_roots": roots, "tank_f": freq, "h_tank": h_tank,
            "tail_white_density": float(tail_white), "tail_flicker": (f, tail_flicker)}


def osc_l(f, parts, isf):
    """Free-running L(f) (linear, 1/Hz) of the tank's white and slow sources and of the tail branch."""
    f = np.asarray(f, float)
    tank_white = parts["white"] / f ** 2
    roots = np.sqrt(at_many(parts["tank_f"], parts["tank_roots"] ** 2, f))     # devices x points x offsets
    tank_slow = np.array([osc_flicker(parts["h_tank"], roots[:, :, k]) for k in range(len(f))]) / f ** 2
    tail_coeffs = isf["tail"]["fit"]
    tail_rms2 = fourier_rms(tail_coeffs) ** 2
    tail_dc = 2 * np.pi * isf["tail_static"]
    ft, flicker = parts["tail_flicker"]
    tail_white = tail_rms2 * parts["tail_white_density"] / (2 * (2 * np.pi * f) ** 2)
    tail_slow = tail_dc ** 2 * at_many(ft, flicker, f) / (2 * (2 * np.pi * f) ** 2)
    return {"tank_white": tank_white, "tank_flicker": tank_slow, "tail_white": tail_white, "tail_flicker": tail_slow}


def pump_noise(s, vctrl):
    """(f, white, flicker) of the pump's current into vctrl with both switches on (A^2/Hz)."""
    folder = Path(s.folder)
    spice.run(pump_deck(s, vctrl, "pump"), folder, "pump")
    f, gens, total = read_noise(folder / "pump.raw")
    check_total(gens, total)
    devices = split(gens, lambda name: not PUMP_LOADS.search("." + name))
    return f, sum(w for w, _ in devices.values()), sum(fl for _, fl in devices.values())


def on_time(s, fit, code, vctrl):
    """The pump bench's on-time at lock (longer of UP's and DN's mean high time), fb on ref."""
    from benches import pump
    result = pump.lock_run(s, code, 0.0, fit["lpf"]["c1"] + F.c_extra(fit, vctrl) + fit["lpf"]["c2"])
    return float(result["on_time"]), int(result["steps"])


# ---- ENTRY POINT -------------------------------------------------------------------------------

def jitter(s, fit, code, vctrl, on_time_s=None, pushing=None, supply_nv=SUPPLY_NV, keep=None):
    """Integrated jitter 1 to 75 MHz (estimate) at the corner of s, the loop at (code, vctrl) from the fit.

    on_time_s: the pump's on-time at lock; measured here by the pump bench's lock run when not given.
    pushing: the tank's supply pushing in Hz/V; PUSHING_PLACEHOLDER when not given.
    keep: a dict that receives the spectra (for the plot). Returns the figures."""
    began = time.monotonic()
    folder = Path(s.folder) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    s = spice.Setup(s.corner, s.vdd, s.temp, s.header, s.netlist, folder, s.seed)
    loop = F.loop_at(fit, code, vctrl)
    period = 1 / fit.frequency(code, vctrl) if hasattr(fit, "frequency") else 1 / F.osc_frequency(fit["osc"], code, vctrl)
    isf = run_isf(s, code, vctrl, period)
    isf["tail_static"], steps_static = run_tail_static(s, code, vctrl, period)
    parts = osc_noise(s, code, isf)
    steps_lock = 0
    if on_time_s is None:
        on_time_s, steps_lock = on_time(s, fit, code, vctrl)
    duty = on_time_s * F.F_REF
    fp, s_white, s_flicker = pump_noise(s, vctrl)

    f = grid()
    t = transfers(f, loop["icp"], loop["kvco"], F.N_DIV, fit["lpf"]["r"], fit["lpf"]["c1"], loop["c2"])
    osc = osc_l(f, parts, isf)
    free = sum(osc.values())
    cp_in = pump_psd(at_many(fp, s_white, f), at_many(fp, s_flicker, f), duty)
    r_in = resistor_psd(f, fit["lpf"]["r"], fit["lpf"]["c1"], s.temp)
    k_push = PUSHING_PLACEHOLDER if pushing is None else pushing
    supply_free = (k_push * supply_nv * 1e-9) ** 2 / f ** 2 / 2
    closed = {
        "osc": free * np.abs(t["vco"]) ** 2,
        "cp": cp_in * np.abs(t["current"]) ** 2 / 2,
        "r": r_in * np.abs(t["current"]) ** 2 / 2,
        "ref": dbc_to_linear(REF_DBC) * np.abs(t["ref"]) ** 2 * np.ones_like(f),
        "div": dbc_to_linear(DIV_DBC) * np.abs(t["ref"]) ** 2 * np.ones_like(f),
        "supply": supply_free * np.abs(t["vco"]) ** 2,
    }
    total = sum(closed.values())
    variance = {name: integrate(f, l) for name, l in closed.items()}
    whole = sum(variance.values())
    figures = {"jitter_ps": jitter_ps(f, total)}
    for name, v in variance.items():
        figures[f"jitter_{name}_ps"] = float(np.sqrt(2 * v) / (2 * np.pi * F_OUT) * 1e12)
        figures[f"share_{name}_pct"] = 100 * v / whole
    one = np.array([1e6])
    osc_parts = osc_l(one, parts, isf)
    osc_one = sum(osc_parts.values())[0]
    for name, value in osc_parts.items():
        figures[f"osc_l1mhz_{name}_dbc"] = float(10 * np.log10(value[0]))
    q_max = isf["vd_peak"] / ((2 * np.pi / isf["period"]) ** 2 * L_COIL)
    figures.update({
        "osc_l1mhz_dbc": float(10 * np.log10(osc_one)),
        "osc_gamma_rms": fourier_rms(isf["tank"]["fit"]) * q_max,
        "osc_gamma_dc": float(isf["tank"]["fit"][0]) * q_max,
        "osc_tail_mhz_per_ma": isf["tail_static"] / 1e9,
        "osc_tail_isf_mhz_per_ma": float(isf["tail"]["fit"][0]) / (2 * np.pi) / 1e9,
        "osc_isf_settled_share": isf["settled"],
        "osc_vd_peak_v": isf["vd_peak"],
        "cp_on_time_ps": on_time_s * 1e12,
        "cp_duty": duty,
        "cp_white_pa": float(np.sqrt(at(fp, s_white, 10e6))) * 1e12,
        "cp_flicker_1mhz_pa": float(np.sqrt(at(fp, s_flicker, 1e6))) * 1e12,
        "supply_pushing_mhz_per_v": k_push / 1e6,
        "supply_pushing_placeholder": float(pushing is None),
        "supply_allowed_nv": supply_allowed(f, total - closed["supply"], supply_free / supply_nv ** 2 * np.abs(t["vco"]) ** 2),
        "noise_steps": isf["steps"] + steps_static + steps_lock,
        "noise_run_s": time.monotonic() - began,
    })
    if keep is not None:
        keep.update({"f": f, "closed": closed, "free": osc, "total": total})
    (folder / "noise_figures.json").write_text(json.dumps(figures, indent=1))
    return figures


def supply_allowed(f, rest, per_nv2, limit_ps=1.5):
    """The white supply density (nV/rtHz) at which the total reaches limit_ps; 0 when the rest alone does."""
    budget = (limit_ps * 1e-12 * 2 * np.pi * F_OUT) ** 2 / 2 - integrate(f, rest)
    if budget <= 0:
        return 0.0
    return float(np.sqrt(budget / integrate(f, per_nv2)))


# ---- PLOT AND COMMAND --------------------------------------------------------------------------

LABELS = {"osc": "oscillator", "cp": "pump", "r": "filter R", "ref": "reference (assumed)",
          "div": "divider and pfd (assumed)", "supply": "supply (assumed density)"}


def plot(keep, figures, corner, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = keep["f"]
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for name, l in keep["closed"].items():
        ax.semilogx(f, 10 * np.log10(l), lw=1, label=LABELS[name])
    ax.semilogx(f, 10 * np.log10(sum(keep["free"].values())), "k:", lw=1, label="oscillator, free running")
    ax.semilogx(f, 10 * np.log10(keep["total"]), "k", lw=1.6, label="total")
    ax.set_xlabel("offset from 4.5 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(-170, -80)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(f"Phase noise by source, {corner}, estimate: {figures['jitter_ps']:.3f} ps rms, 1 to 75 MHz",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def main(argv):
    corner = argv[argv.index("--corner") + 1] if "--corner" in argv else "tt"
    s = spice.setup("noise", ["osc_core", "coil", "div_cml23", "div_tspc23", "outbuf", "bias", "cp", "lpf", "pfd"],
                    ["--corner", corner])
    if "--fit" in argv:
        fit = F.Fit(json.loads(Path(argv[argv.index("--fit") + 1]).read_text()))
    else:
        fit = F.measure(s)
    if fit.get("corner") != corner:
        raise NoiseError(f"the fit is for corner {fit.get('corner')}, not {corner}")
    code, vctrl = fit.calibration()
    on = float(argv[argv.index("--on-time-ps") + 1]) * 1e-12 if "--on-time-ps" in argv else None
    push = float(argv[argv.index("--pushing-mhz-per-v") + 1]) * 1e6 if "--pushing-mhz-per-v" in argv else None
    keep = {}
    figures = jitter(s, fit, code, vctrl, on, push, keep=keep)
    plot(keep, figures, corner, ROOT / "docs/phase_noise.png")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SpiceError, F.FitError, MeasureError, NoiseError) as failure:
        print(f"noise estimate failed: {failure}", file=sys.stderr)
        sys.exit(1)
