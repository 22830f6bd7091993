import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice  # noqa: E402
from benches.measure import MeasureError, edges  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"         # the divider's cells; --cells DIR points the bench at other copies

# Bank edges (Hz) of each corner and crossing, from the oscillator bench at that same point
# (f_low_ghz, f_high_ghz at its calibrated tail code): the divider is checked from 0.9 x the lowest
# to 1.1 x the highest. A point with no band of its own gets no figure.
BAND = {"tt": (4.0646e9, 5.0852e9), "ss": (3.967e9, 4.9971e9), "ff": (4.2035e9, 5.1962e9),
        "ss_cold": (3.9506e9, 4.9887e9), "ff_hot": (4.2076e9, 5.2019e9),
        "ff_wcs": (3.8980e9, 4.8854e9), "ss_bcs": (4.2582e9, 5.2763e9)}
# The least tank swing the amplitude calibration can leave: the detector's threshold 10 % under its
# 0.75 V differential target, the tail one code under the code it picks, at code 63.
TARGET_VPK = 0.75
THRESHOLD_LOW = 0.90
TAIL_STEP = 0.06           # swing's relative step a tail code at code 63 (oscillator bench)
LEAST_SWING = TARGET_VPK * THRESHOLD_LOW * (1 - TAIL_STEP)
R_SOURCE = 150.0
STEPS_PER_CYCLE = 50      # runs by hand (cells' power, MASH)
COUNT_STEPS = 30          # the ss failure at 1.1 x the top reads the same down to 30, not at 25
TIMING_STEPS = 25         # b, delay and window within 1 ps of 50; at 15 a release slips 4 periods
F_TIMING = 4.5e9
N_TIMING = 30
# fmax: a fixed grid (Hz), searched by bisection next to the count checks' own two frequencies:
# above 1.1 x the bank's top when that passes, else between it and 0.9 x the bottom, at most
# FMAX_PROBES runs (each counts every modulus once).
FMAX_GRID = (3.0e9, 3.5e9, 4.0e9, 4.5e9, 5.0e9, 6.0e9, 6.5e9, 7.0e9)
FMAX_PROBES = 1
# Groups counted after one restart each: p changes inside a group only move bits that the divider
# reads at least 8 tank periods after fb (see docs/divider.md).
GROUPS = ((16, 17, 18, 19), (20, 21, 22, 23), (24, 25, 26, 27, 28, 29, 30, 31))
LOW_GROUPS = ((28, 29, 30, 31),)
# MASH stretches (fraction F, first step, counts) from cleared accumulators: F = 55706 (the spread's
# bottom) over its first 28s, F = 65535 from the start.
MASH_STRETCHES = ((55706, 224, 32), (65535, 0, 12))
FIRST_LIMIT = 10          # tank periods: a first count longer than N + 10 is wrong (63 for 30 was seen)
DELTA = 3.5               # p changes this many tank periods after a predicted fb edge
HOLD_CYCLES = 10         # rst high this long before each release (the gate closes within 6)
LAT_EST = {"tt": 0.30e-9, "ss": 0.45e-9, "ff": 0.25e-9}   # fb latency guess, for prediction only
# b is a sawtooth of D1's phase at the release (tank periods since D1's rising edge) with one jump
# of two periods. At N = 30 (p0 low) D1 divides the tank by two from t = 0 through every restart, so
# releases 0.1 + these phases after an even tank edge meet D1 a quarter period apart.
D1_PHASES = tuple(0.25 * k for k in range(8))
MAX_PHASE_GAP = 0.3       # tank periods between neighbouring D1 phases of a run's releases
RESTART_WAIT = 8          # tank periods after a predicted first fb edge before the next restart
# Changes 5 ns after fb failed at every corner, so the late trials end at 4 ns and the window's end
# is the latest of them that passed (never later than the divider allows).
LATE_TRIALS = (1.0e-9, 2.5e-9, 4.0e-9)
EARLY_TRIALS = (0.0, -0.3e-9, -0.6e-9)
EDGE = 30e-12            # PWL edges into the kit inverters


class DividerError(RuntimeError):
    """The divider or the bench did not give the figure."""


# ---- measurement: pure functions ---------------------------------------------------------------

def _increasing(x, name):
    x = np.asarray(x, float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise MeasureError(f"{name} must be a one-dimensional list of finite times")
    if len(x) > 1 and np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} must increase strictly")
    return x


def division_counts(in_edges, out_edges):
    """Input edges counted in each output period [out_j, out_j+1).

    The windows are shifted by one constant so that they open half an input period away from the
    input edges (the output's latency is constant, so the shift changes no count and a small jitter
    cannot move an input edge across a window's boundary). Needs two output edges or more, each
    with input edges before and after it.
    """
    ti = _increasing(in_edges, "input edges")
    to = _increasing(out_edges, "output edges")
    if len(to) < 2:
        raise MeasureError(f"a division ratio needs two output edges or more (got {len(to)})")
    if len(ti) < 3 or to[0] <= ti[0] or to[-1] >= ti[-1]:
        raise MeasureError("the output edges must lie inside the input edges")
    period = float(np.median(np.diff(ti)))
    before = np.searchsorted(ti, to) - 1
    phase = (to - ti[before]) / period                     # 0..1 past the latest input edge
    # circular mean: a latency near a whole period puts phases near 0 and near 1 at once
    mean = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi) % 1.0
    shift = (mean - 0.5) * period                          # centre the windows between edges
    index = np.searchsorted(ti, to - shift)
    return np.diff(index).astype(int)


def restart_latency(t_release, out_edges, period, modulus):
    """b = first output edge after the release - release - modulus x period."""
    to = _increasing(out_edges, "output edges")
    if not (np.isfinite(t_release) and np.isfinite(period) and period > 0 and modulus > 0):
        raise MeasureError("the release time, period and modulus must be finite and positive")
    after = to[to > t_release]
    if len(after) == 0:
        raise MeasureError("no output edge after the release")
    return float(after[0] - t_release - modulus * period)


def latest_pass(deltas, passed):
    """The largest delay such that every trial up to it passed (trials sorted by delay)."""
    d = np.asarray(deltas, float)
    ok = np.asarray(passed, bool)
    if d.ndim != 1 or d.shape != ok.shape or len(d) == 0 or not np.all(np.isfinite(d)):
        raise MeasureError("latest_pass needs equal, non-empty, finite delays and outcomes")
    order = np.argsort(d, kind="stable")
    d, ok = d[order], ok[order]
    if not ok[0]:
        raise MeasureError(f"the earliest trial ({d[0]:.3g}) already failed: no safe delay")
    bad = np.nonzero(~ok)[0]
    return float(d[bad[0] - 1] if len(bad) else d[-1])


def earliest_pass(deltas, passed):
    """The smallest delay such that every trial from it up to the latest passed."""
    d = np.asarray(deltas, float)
    return -latest_pass(-d, passed)


def spread(values):
    """(least, largest) of a non-empty list of finite values: the restart latency's range."""
    v = np.asarray(values, float)
    if v.ndim != 1 or len(v) == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("spread needs a non-empty list of finite values")
    return float(v.min()), float(v.max())


def release_phases(t_releases, d1_rises, period):
    """D1's phase at each release: tank periods since D1's latest rising edge before it."""
    rel = np.asarray(t_releases, float)
    rises = _increasing(d1_rises, "D1 edges")
    if rel.ndim != 1 or len(rel) == 0 or not np.all(np.isfinite(rel)):
        raise MeasureError("the releases must be a non-empty list of finite times")
    if not (np.isfinite(period) and period > 0):
        raise MeasureError("the tank period must be finite and positive")
    last = np.searchsorted(rises, rel) - 1
    if np.any(last < 0):
        raise MeasureError("a release comes before D1's first rising edge")
    return (rel - rises[last]) / period


def phase_gap(phases, cycle=2.0):
    """Largest gap (periods) between neighbouring phases around D1's cycle of two tank periods."""
    p = np.asarray(phases, float)
    if p.ndim != 1 or len(p) == 0 or not np.all(np.isfinite(p)):
        raise MeasureError("phase_gap needs a non-empty list of finite phases")
    if np.any(p < 0) or np.any(p >= cycle):
        raise MeasureError(f"a phase lies outside 0..{cycle:g} periods: D1 did not divide by two")
    p = np.sort(p)
    return float(np.max(np.diff(np.append(p, p[0] + cycle))))


def case_errors(expected, counts):
    """Moduli whose counts are wrong: {modulus: True if any of its counts differs or is missing}.

    expected: the modulus scheduled for each output period, in order; counts: the measured ones.
    A missing count (fewer measured than expected) is wrong for its modulus; more counts than
    scheduled (extra output edges) make every modulus of the segment wrong.
    """
    expected = [int(m) for m in expected]
    counts = [int(c) for c in counts]
    if not expected:
        raise MeasureError("no expected counts")
    if len(counts) > len(expected):
        return {m: True for m in expected}         # extra output edges: no count can be trusted
    wrong = {m: False for m in expected}
    for j, m in enumerate(expected):
        if j >= len(counts) or counts[j] != m:
            wrong[m] = True
    return wrong


# ---- stimulus and decks ------------------------------------------------------------------------

def bits(modulus):
    if not 16 <= modulus <= 31:
        raise DividerError(f"modulus {modulus} is outside 16..31")
    return [((modulus - 16) >> k) & 1 for k in range(4)]


class Schedule:
    """PWL for rst and p[3:0], built segment by segment with predicted fb edges.

    A segment starts with rst high for HOLD_CYCLES, p set to its first modulus; after the release
    the first fb edge is predicted at N T + b_est (+ 8 T below 24, where the first count after a
    restart is 8 periods longer); each later change of p lands `delta` after its predicted edge.
    """

    def __init__(self, f, vdd, lat):
        self.T, self.vdd, self.lat = 1.0 / f, vdd, lat
        self.t = 2 * self.T
        self.rst = [(0.0, 1)]
        self.p = [(0.0, None)]
        self.segments = []

    def _p(self, t, modulus):
        self.p.append((t, modulus))

    def segment(self, first, changes, phase=0.0, even=False):
        """first: modulus held through the restart and the first count; changes: (modulus, delay s)
        for each later output period, delay from its predicted starting fb edge. With even, the
        release lies 0.1 + phase periods (phase 0 to 2) after an even tank edge."""
        T = self.T
        t_hold = self.t
        self.rst.append((t_hold, 1))
        self._p(t_hold + 2 * T, first)
        # release on the tank's grid (its rising crossings are at k T), at a chosen phase
        earliest = (t_hold + HOLD_CYCLES * T) / T
        if even:
            t_rel = (earliest + (0.1 + phase - earliest) % 2.0) * T
        else:
            t_rel = (np.ceil(earliest) + 0.1 + phase) * T
        self.rst.append((t_rel, 0))
        warm = 0 if first >= 24 else 8
        fb = t_rel + (first + warm + 3) * T + self.lat
        starts = [fb]
        expected = [first]
        changes_at = []
        fb += first * T
        for modulus, delay in changes:
            starts.append(fb)
            self._p(fb + delay, modulus)
            changes_at.append(fb + delay)
            expected.append(modulus)
            fb += modulus * T
        self.segments.append(dict(t_hold=t_hold, t_release=t_rel, first=first, expected=expected, starts=starts,
                                  changes=changes_at, end=fb))
        self.t = fb + DELTA * T
        return self.segments[-1]

    def stop(self):
        return self.t + 4 * self.T

    def pwl(self):
        """Deck lines: sources driving the kit inverters (inverted levels) for rst and p0..p3."""
        vdd, lines = self.vdd, []

        def wave(points):
            out, level = [], None
            for t, v in points:
                if level is None:
                    out += [(0.0, v)]
                elif v != level:
                    out += [(t, level), (t + EDGE, v)]
                level = v
            return " ".join(f"{t:.6e} {vdd * (1 - v):.4g}" for t, v in out)

        lines.append(f"vrst rstd 0 pwl({wave(self.rst)})")
        firsts = [m for _, m in self.p if m is not None]
        first = firsts[0] if firsts else 30
        for k in range(4):
            pts = [(t, bits(m if m is not None else first)[k]) for t, m in self.p]
            lines.append(f"vp{k} pd{k} 0 pwl({wave(pts)})")
        return lines


def stimulus(s, f, amplitude):
    """Supply, bias, tank and loads around the divider instance xdut."""
    vdd = s.vdd
    return f"""vdd vdd 0 {vdd}
vdiv vddd 0 {vdd}
* bias: the bias cell sources ib_div; its other outputs go into their blocks' diodes
xbias en ibcp ibosc ibias ibbuf ibdet vmid vdd 0 bias
xddet ibdet ibdet 0 0 sg13_lv_nmos w=2u l=0.5u
xen en vdd 0 sg13g2_tiehi
xdcp ibcp ibcp 0 0 sg13_lv_nmos w=2u l=0.5u
xdosc ibosc ibosc 0 0 sg13_lv_nmos w=2u l=0.5u
xdbuf ibbuf ibbuf 0 0 sg13_lv_nmos w=2u l=0.5u
* tank swing behind the tank's impedance
vsp sp 0 sin({vdd} {amplitude} {f} 0 0 0)
vsn sn 0 sin({vdd} {-amplitude} {f} 0 0 0)
rsp sp inp {R_SOURCE}
rsn sn inn {R_SOURCE}
* p and rst from kit inverters
xbr rst rstd vdd 0 sg13g2_inv_1
xbp0 p0 pd0 vdd 0 sg13g2_inv_1
xbp1 p1 pd1 vdd 0 sg13g2_inv_1
xbp2 p2 pd2 vdd 0 sg13g2_inv_1
xbp3 p3 pd3 vdd 0 sg13g2_inv_1
xdut inp inn p0 p1 p2 p3 rst fb ibias vddd 0 divider
* fb's loads: the pfd's flop clock pin and the logic's clock buffer
xpfd q qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
xfbc fbclk fb vdd 0 sg13g2_buf_1
xwfb fb 0 cparasitic c=20f
"""


SAVED = "v(inp) v(inn) v(fb) v(rst) v(p0) v(p1) v(p2) v(p3) i(vdiv) v(xdut.ck1) v(xdut.xc0.m1p) v(xdut.xc0.m1n)"


def process_of(s):
    """The corner whose latency guess serves s: its own, or at a crossing, its process corner's."""
    if s.corner in LAT_EST:
        return s.corner
    process = os.environ.get("SIGNOFF_PROCESS")
    if process not in LAT_EST:
        raise DividerError(f"no latency guess for corner {s.corner!r} (process {process!r})")
    return process


def band_of(s):
    """The bank's edges at the corner or crossing of s, never another point's."""
    if s.corner not in BAND:
        raise DividerError(f"no bank edges for {s.corner!r}: run the oscillator bench there first")
    return BAND[s.corner]


def simulate(s, f, sched, stem, steps=STEPS_PER_CYCLE, amplitude=None):
    """Run the schedule at frequency f with `steps` time points a tank period; return (waveforms, cost)."""
    amplitude = LEAST_SWING / 2 if amplitude is None else amplitude
    T = 1.0 / f
    step = T / steps
    stop = sched.stop()
    deck = (s.includes() + f'.include "{CELLS / "divider.spice"}"\n' + stimulus(s, f, amplitude)
            + "\n".join(sched.pwl()) + f"""
.option klu method=trap
.tran {step:.6e} {stop:.6e} 0 {step:.6e}
.control
set filetype=binary
save {SAVED}
run
write {stem}.raw {SAVED}
.endc
""")
    t0 = time.time()
    try:
        spice.run(deck, s.folder, stem, minutes=30)
    except spice.SpiceError as err:
        if not any(key in str(err) for key in ("operating point", "stepping failed", "op failed")):
            raise
        # The cell's operating point can end in NaN under every stepping, depending on small
        # changes to the cell. A second try with a 1 TOhm shunt on every node (1 pA at 1 V) takes
        # another path.
        spice.run(deck.replace(".option klu method=trap", ".option klu method=trap rshunt=1e12"),
                  s.folder, stem, minutes=30)
    wall = time.time() - t0
    w = spice.read_raw(Path(s.folder) / f"{stem}.raw")
    return w, dict(steps=len(w["time"]), wall=wall)


def tank_edges(w):
    return edges(w["time"], w["v(inp)"] - w["v(inn)"], 0.0)


def fb_edges(w, vdd):
    return edges(w["time"], w["v(fb)"], vdd / 2)


def segment_counts(w, vdd, seg, t_end):
    """Counts of one segment's output periods and its fb edges after the release."""
    return counts_between(tank_edges(w), fb_edges(w, vdd), seg["t_release"], t_end)


def counts_between(tank, fb, t_release, t_end):
    """(counts, fb edges) of the output periods between t_release and t_end. Only fb edges inside
    the tank's edges can be counted: an edge after the last tank edge (a count that ran past the
    end of the run) is left out, so its count is missing and case_errors marks it wrong."""
    tank = np.asarray(tank, float)
    fb = np.asarray(fb, float)
    if len(tank) < 3:
        raise MeasureError("fewer than three tank edges in the run")
    mine = fb[(fb > t_release) & (fb < t_end) & (fb > tank[0]) & (fb < tank[-1])]
    if len(mine) < 2:
        return [], mine
    return list(division_counts(tank, mine)), mine


# ---- the checks --------------------------------------------------------------------------------

def first_latency(t_release, fb, period, first):
    """b of a restart's first count: first fb edge - release - (first + warm) periods, where warm is
    the 8 extra periods of a first count below 24. None when no fb edge follows the release."""
    fb = np.asarray(fb, float)
    after = fb[fb > t_release]
    if not len(after):
        return None
    return restart_latency(t_release, after, period, first + (0 if first >= 24 else 8))


def first_count_wrong(b, period):
    """A first count is wrong when it is missing or its b lies outside 0 < b < FIRST_LIMIT periods."""
    if not (np.isfinite(period) and period > 0):
        raise MeasureError("the tank period must be finite and positive")
    return b is None or not (0 < b < FIRST_LIMIT * period)


def count_check(s, f, stem, groups=GROUPS):
    """{modulus: wrong} at frequency f, each modulus counted once after its group's restart, and the
    first-count latency b (None: missing) of each restart."""
    sched = Schedule(f, s.vdd, LAT_EST[process_of(s)])
    T = 1.0 / f
    for group in groups:
        sched.segment(group[0], [(m, DELTA * T) for m in group[1:]])
    w, cost = simulate(s, f, sched, stem, COUNT_STEPS)
    wrong, firsts = {}, []
    ends = [seg["t_hold"] for seg in sched.segments[1:]] + [w["time"][-1]]
    fb = fb_edges(w, s.vdd)
    for seg, t_end in zip(sched.segments, ends):
        counts, _ = segment_counts(w, s.vdd, seg, t_end)
        for modulus, bad in case_errors(seg["expected"], counts).items():
            wrong[modulus] = wrong.get(modulus, False) or bad
        firsts.append(first_latency(seg["t_release"], fb[fb < t_end], T, seg["first"]))
    cost["firsts"] = firsts
    return wrong, cost


def fmax_search(s, f_lo, lo_ok, f_hi, hi_ok, costs):
    """Highest grid frequency (or f_hi, f_lo) at which every modulus counts right: bisection over at
    most three grid points next to the known results, FMAX_PROBES runs at most."""
    if hi_ok:
        best, points = f_hi, [g for g in FMAX_GRID if g > f_hi][:3]
    elif lo_ok:
        best, points = f_lo, [g for g in FMAX_GRID if f_lo < g < f_hi][-3:]
    else:
        best, points = None, [g for g in FMAX_GRID if g < f_lo][-3:]
    lo, hi = -1, len(points)           # points[lo] passes (lo = -1: best), points[hi] fails
    probes = 0
    while hi - lo > 1 and probes < FMAX_PROBES:
        mid = (lo + hi) // 2
        wrong, cost = count_check(s, points[mid], f"fmax_{points[mid] / 1e9:.2f}")
        costs.append(cost)
        probes += 1
        if any(wrong.values()):
            hi = mid
        else:
            lo = mid
    found = best if lo < 0 else points[lo]
    if found is None:
        raise DividerError("no frequency of the grid below 0.9 x the bank's bottom counts every modulus")
    return found


def _change_time(w, vdd, t_nominal, names):
    """The time the p pins changed near a scheduled change (latest of the pins that moved)."""
    t = w["time"]
    got = []
    for name in names:
        e = np.concatenate([edges(t, w[name], vdd / 2, True), edges(t, w[name], vdd / 2, False)])
        e = e[np.abs(e - t_nominal) < 0.2e-9]
        got += list(e)
    if not got:
        raise DividerError(f"no p pin moved near {t_nominal:.4e} s")
    return max(got), min(got)


def _latency(w, vdd, fb_edge):
    """Tank crossing that ends a count to this fb edge: fb is clocked by out's rising edge, out
    follows the first cell's master output D1, and D1 moves in the tank half-period after a rising
    crossing; the delay is taken from that crossing (the last one before D1's edge)."""
    t = w["time"]
    out = edges(t, w["v(xdut.ck1)"], vdd / 2)
    d1 = edges(t, w["v(xdut.xc0.m1p)"] - w["v(xdut.xc0.m1n)"], 0.0)
    tank = tank_edges(w)
    o = out[out < fb_edge]
    if not len(o):
        raise DividerError("no out edge before the fb edge")
    d = d1[d1 < o[-1]]
    if not len(d):
        raise DividerError("no D1 edge before the out edge")
    k = tank[tank < d[-1]]
    if not len(k):
        raise DividerError("no tank crossing before the D1 edge")
    return float(fb_edge - k[-1])


def timing_schedule(f_in_hz, vdd, lat, modulus=N_TIMING):
    """The timing run's schedule, with its late and early trials as (modulus, delay) lists. p stays
    at N until the late trials' release, so the first len(D1_PHASES) releases meet D1 at D1_PHASES
    plus one offset of the run."""
    T = 1.0 / f_in_hz
    sched = Schedule(f_in_hz, vdd, lat)
    lo, hi = 28, 31

    # restarts for b alone
    for phase in D1_PHASES[1:]:
        seg = sched.segment(modulus, [], phase, even=True)
        sched.t = seg["starts"][0] + RESTART_WAIT * T

    # first count at N, then the late trials (alternating hi, lo)
    late = [(hi if k % 2 == 0 else lo, d) for k, d in enumerate(LATE_TRIALS)]
    sched.segment(modulus, late, D1_PHASES[0], even=True)

    # early trials, each p change lands before its predicted fb edge
    early = [(hi if k % 2 == 0 else lo, d) for k, d in enumerate(EARLY_TRIALS)]
    sched.segment(modulus, [(lo, DELTA * T)] + early, 0.5)
    return sched, late, early


def d1_cover(w, sched, period):
    """D1's phase at each release of the run; raises when they leave a gap over MAX_PHASE_GAP."""
    d1 = edges(w["time"], w["v(xdut.xc0.m1p)"] - w["v(xdut.xc0.m1n)"], 0.0)
    phases = release_phases([seg["t_release"] for seg in sched.segments], d1, period)
    gap = phase_gap(phases)
    if gap > MAX_PHASE_GAP:
        shown = ", ".join(f"{p:.2f}" for p in phases)
        raise DividerError(f"the releases met D1 at {shown} periods, a gap of {gap:.2f}: "
                           "b does not cover D1's cycle")
    return phases


def timing(s, f_in_hz=F_TIMING, modulus=N_TIMING):
    """Restart latency, fb delay and p window at f_in_hz; runs in s.folder, raises on any failure.

    Returns b_s (worst over releases that cover D1's cycle), b_min_s, delay_s (tank crossing to fb),
    window_s (earliest, latest) change of p relative to fb's rising edge that still applies whole to
    the next count, power_w (N = modulus), and the same as b, delay, window for the model's fit.
    """
    sched, late, early = timing_schedule(f_in_hz, s.vdd, LAT_EST[process_of(s)], modulus)
    w, cost = simulate(s, f_in_hz, sched, "timing", TIMING_STEPS)
    vdd = s.vdd
    fb = fb_edges(w, vdd)
    tank = tank_edges(w)
    period = float(np.median(np.diff(tank)))
    ends = [seg["t_hold"] for seg in sched.segments[1:]] + [w["time"][-1]]

    bs = [first_latency(seg["t_release"], fb[fb < t_end], period, modulus)
          for seg, t_end in zip(sched.segments, ends)]
    first_errors = sum(first_count_wrong(b, period) for b in bs)
    if first_errors:
        bad = ", ".join("none" if b is None else f"{b * 1e9:.3f} ns" for b in bs)
        err = DividerError(f"{first_errors} of {len(bs)} restarts at {f_in_hz / 1e9:.3g} GHz give a "
                           f"wrong first count (b: {bad}); no b or window is measured")
        err.first_errors = first_errors
        raise err
    phases = d1_cover(w, sched, period)

    # power over the first full count at N after the late trials' restart
    seg1 = sched.segments[-2]
    mine = fb[(fb > seg1["t_release"]) & (fb < ends[-2])]
    if len(mine) < 3:
        raise DividerError("the late trials' restart gave fewer than three fb edges")
    counts = division_counts(tank, mine)
    if counts[0] != modulus:
        raise DividerError(f"the count after the late trials' restart is {counts[0]}, not {modulus}")
    tt = w["time"]
    inside = (tt >= mine[0]) & (tt <= mine[1])
    power = -float(np.trapezoid(w["i(vdiv)"][inside], tt[inside]) / (mine[1] - mine[0])) * vdd
    delay = _latency(w, vdd, mine[1])

    # late trials: p changes delta after fb edge j, count j must be the new modulus
    pins = ("v(p0)", "v(p1)")
    late_d, late_ok = [], []
    for k, (mod_new, _) in enumerate(late):
        t_late, _ = _change_time(w, vdd, seg1["changes"][k], pins)
        before = mine[mine < t_late]
        if len(before) == 0:
            raise DividerError(f"late trial {k}: no fb edge before the change")
        idx = len(before) - 1                   # the count that starts at the last fb before it
        late_d.append(t_late - before[-1])
        late_ok.append(idx < len(counts) and counts[idx] == mod_new)
    # early trials: the change comes before fb edge j; count j-1 must keep the old modulus
    seg2 = sched.segments[-1]
    mine2 = fb[(fb > seg2["t_release"]) & (fb < ends[-1])]
    counts2 = division_counts(tank, mine2)
    early_d, early_ok = [], []
    old = seg2["expected"][1]
    for k, (mod_new, _) in enumerate(early):
        _, t_early = _change_time(w, vdd, seg2["changes"][k + 1], pins)
        after = mine2[mine2 > t_early]
        if len(after) == 0:
            raise DividerError(f"early trial {k}: no fb edge after the change")
        idx = len(mine2) - len(after)           # index of the fb edge the change precedes
        early_d.append(t_early - after[0])
        ok = (idx - 1 < len(counts2) and idx < len(counts2) and counts2[idx - 1] == old
              and counts2[idx] == mod_new)
        early_ok.append(ok)
        old = mod_new
    window = (earliest_pass(early_d, early_ok), latest_pass(late_d, late_ok))
    b_min, b_max = spread(bs)
    out = dict(b_s=b_max, b_min_s=b_min, bs=bs, d1_phases=list(phases), delay_s=delay, window_s=window,
               power_w=power,
               trials=dict(late=list(zip(late_d, late_ok)), early=list(zip(early_d, early_ok))),
               cost=cost)
    out.update(b=out["b_s"], delay=delay, window=list(window))
    return out


def restart_schedule(f_in_hz, vdd, lat, modulus=N_TIMING):
    """The restarts run's schedule: a release at each of D1_PHASES, with one whole count after the
    first for the power."""
    T = 1.0 / f_in_hz
    sched = Schedule(f_in_hz, vdd, lat)
    seg = sched.segment(modulus, [], D1_PHASES[0], even=True)
    sched.t = seg["end"] + RESTART_WAIT * T
    for phase in D1_PHASES[1:]:
        # The next rst comes RESTART_WAIT periods after the predicted first fb edge, mid-count:
        # b needs that edge alone, and a restart of a running chain is a case of its own.
        seg = sched.segment(modulus, [], phase, even=True)
        sched.t = seg["starts"][0] + RESTART_WAIT * T
    return sched


def restarts(s, f_in_hz=F_TIMING, modulus=N_TIMING):
    """b at each of D1_PHASES, and the power over the first whole count, in one run at f_in_hz:
    the bench's own lean form of timing(), which the model's fit calls for the p window as well.
    Returns (first-count latencies, None where missing; D1's phases at the releases; power W; cost)."""
    sched = restart_schedule(f_in_hz, s.vdd, LAT_EST[process_of(s)], modulus)
    w, cost = simulate(s, f_in_hz, sched, "restarts", TIMING_STEPS)
    fb = fb_edges(w, s.vdd)
    tank = tank_edges(w)
    period = float(np.median(np.diff(tank)))
    ends = [seg["t_hold"] for seg in sched.segments[1:]] + [w["time"][-1]]
    bs = [first_latency(seg["t_release"], fb[fb < t_end], period, modulus)
          for seg, t_end in zip(sched.segments, ends)]
    phases = d1_cover(w, sched, period)
    mine = fb[(fb > sched.segments[0]["t_release"]) & (fb < ends[0])]
    if len(mine) < 2:
        raise DividerError("the first restart gave fewer than two fb edges: no power")
    tt = w["time"]
    inside = (tt >= mine[0]) & (tt <= mine[1])
    power = -float(np.trapezoid(w["i(vdiv)"][inside], tt[inside]) / (mine[1] - mine[0])) * s.vdd
    cost["period"] = period
    return bs, phases, power, cost


def cells_power(s, f, modulus=N_TIMING):
    """Power of each cell at f, modulus, with a supply of its own each (by hand, --cells-power)."""
    T = 1.0 / f
    bitsv = bits(modulus)
    n_cycles = 3 * modulus + 60
    vdd = s.vdd
    deck = s.includes() + f"""vdd vdd 0 {vdd}
v0 vd0 0 {vdd}
v1 vd1 0 {vdd}
v2 vd2 0 {vdd}
v3 vd3 0 {vdd}
xbias en ibcp ibosc ibias ibbuf ibdet vmid vdd 0 bias
xddet ibdet ibdet 0 0 sg13_lv_nmos w=2u l=0.5u
xen en vdd 0 sg13g2_tiehi
vsp sp 0 sin({vdd} {LEAST_SWING / 2} {f} 0 0 0)
vsn sn 0 sin({vdd} {-LEAST_SWING / 2} {f} 0 0 0)
rsp sp inp {R_SOURCE}
rsn sn inn {R_SOURCE}
vrd rstd 0 pwl(0 0 {16 * T:.6e} 0 {16 * T + EDGE:.6e} {vdd})
xbr rst rstd vdd 0 sg13g2_inv_1
""" + "".join(f"xt{k} p{k} vdd 0 sg13g2_tie{'hi' if b else 'lo'}\n" for k, b in enumerate(bitsv)) + f"""
xc0 inp inn mod1 fb p0 ck1 rst ibias vd0 0 div_cml23
xc1 ck1 mod2 mod1 p1 ck2 rst vd1 0 div_tspc23
xc2 ck2 mod3 mod2 p2 ck3 rst vd2 0 div_tspc23
xc3 ck3 hi mod3 p3 ck4 rst vd3 0 div_tspc23
xhi hi vdd 0 sg13g2_tiehi
xpfd q qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
xfbc fbclk fb vdd 0 sg13g2_buf_1
.option klu method=trap
.tran {T / STEPS_PER_CYCLE:.6e} {n_cycles * T:.6e} 0 {T / STEPS_PER_CYCLE:.6e}
.control
set filetype=binary
save v(fb) i(v0) i(v1) i(v2) i(v3)
run
write cells_power.raw v(fb) i(v0) i(v1) i(v2) i(v3)
.endc
"""
    spice.run(deck, s.folder, "cells_power")
    w = spice.read_raw(Path(s.folder) / "cells_power.raw")
    fb = fb_edges(w, vdd)
    if len(fb) < 3:
        raise DividerError("fewer than three fb edges in the power run")
    t = w["time"]
    inside = (t >= fb[-3]) & (t <= fb[-1])
    span = fb[-1] - fb[-3]
    return {f"p{k}_mw": -float(np.trapezoid(w[f"i(v{k})"][inside], t[inside]) / span) * vdd * 1e3
            for k in range(4)}


def mash_moduli(fraction, start, count):
    """Moduli 29 + y of the MASH 1-1 (rtl/nagare_mash.sv) from cleared accumulators, steps start ..
    start + count - 1: y = c1 + c2 - c2[n-1] from one three-input sum, as the RTL takes it."""
    if not (isinstance(fraction, int) and 0 <= fraction < 1 << 16):
        raise DividerError(f"fraction {fraction!r} is not a 16-bit integer")
    if start < 0 or count < 1:
        raise DividerError("the stretch needs start >= 0 and count >= 1")
    acc1 = acc2 = carry2_last = 0
    moduli = []
    for step in range(start + count):
        carry1 = (acc1 + fraction) >> 16
        total = acc2 + acc1 + fraction
        carries = total >> 16
        moduli.append(28 + carries + 1 - carry2_last)
        acc1, acc2, carry2_last = (acc1 + fraction) & 0xFFFF, total & 0xFFFF, carries - carry1
    return moduli[start:]


def sequence_errors(expected, counts):
    """Counts that differ from the expected sequence, a missing count included; extra output edges
    make every count of the stretch wrong."""
    expected, counts = [int(m) for m in expected], [int(c) for c in counts]
    if not expected:
        raise MeasureError("no expected counts")
    if len(counts) > len(expected):
        return len(expected)
    return sum(j >= len(counts) or counts[j] != m for j, m in enumerate(expected))


def mash_check(s, f=F_TIMING):
    """The MASH's own sequence on the divider at f: one restart a stretch, each p change DELTA tank
    periods after its predicted fb edge. Returns (errors, counts checked, cost)."""
    T = 1.0 / f
    sched = Schedule(f, s.vdd, LAT_EST[process_of(s)])
    for fraction, start, count in MASH_STRETCHES:
        moduli = mash_moduli(fraction, start, count)
        sched.segment(moduli[0], [(m, DELTA * T) for m in moduli[1:]])
    w, cost = simulate(s, f, sched, "mash")
    ends = [seg["t_hold"] for seg in sched.segments[1:]] + [w["time"][-1]]
    errors = checked = 0
    for seg, t_end in zip(sched.segments, ends):
        counts, _ = segment_counts(w, s.vdd, seg, t_end)
        errors += sequence_errors(seg["expected"], counts)
        checked += len(seg["expected"])
    return errors, checked, cost


def use_cells(s, folder):
    """Point the run s and this bench at the divider cells in folder (others from cells/); the run
    moves to build/run/X/CORNER for a folder X/cells, else build/run/divider_FOLDERNAME/CORNER.
    Raises DividerError when the folder is not there."""
    global CELLS
    folder = Path(folder).resolve()
    if not folder.is_dir():
        raise DividerError(f"--cells {folder}: no such folder")
    texts = []
    for cell in ("div_cml23", "div_tspc23", "bias"):
        path = folder / f"{cell}.spice"
        path = path if path.is_file() else ROOT / "cells" / f"{cell}.spice"
        if not path.is_file():
            raise DividerError(f"{path} is missing")
        texts.append(path.read_text())
    if not (folder / "divider.spice").is_file() and not (ROOT / "cells/divider.spice").is_file():
        raise DividerError("divider.spice is missing")
    CELLS = folder if (folder / "divider.spice").is_file() else ROOT / "cells"
    run = folder.parent.name if folder.name == "cells" else f"divider_{folder.name}"
    s.folder = ROOT / "build/run" / run / Path(s.folder).name
    s.folder.mkdir(parents=True, exist_ok=True)
    (s.folder / "header.spice").write_text(Path(s.header).read_text())
    s.header = s.folder / "header.spice"
    s.netlist = s.folder / "cells.spice"
    s.netlist.write_text("\n".join(texts))
    return s


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    s = spice.setup("divider", ["div_cml23", "div_tspc23", "bias"], argv)
    if "--cells" in argv:
        at = argv.index("--cells") + 1
        if at >= len(argv):
            raise DividerError("--cells needs a folder")
        use_cells(s, argv[at])
    if "--cells-power" in argv:
        low, high = band_of(s)
        for f in (F_TIMING, 1.1 * high):
            for name, v in cells_power(s, f).items():
                print(f"{name.replace('_mw', '')}_{f / 1e9:.2f}ghz_mw = {v:.4g}")
        return 0
    if "--timing" in argv:
        got = timing(s)
        print(f"b_max_ns = {got['b_s'] * 1e9:.4g}")
        print(f"b_min_ns = {got['b_min_s'] * 1e9:.4g}")
        print(f"p_window_ns = {got['window_s'][1] * 1e9:.4g}")
        print(f"p_hold_ns = {got['window_s'][0] * 1e9:.4g}")
        print(f"tclk_out_ps = {got['delay_s'] * 1e12:.4g}")
        print(f"power_mw = {got['power_w'] * 1e3:.4g}")
        return 0
    if "--mash" in argv:
        errors, checked, cost = mash_check(s)
        print(f"# MASH stretches (F, first step, counts): {MASH_STRETCHES}")
        print(f"mash_counts = {checked}")
        print(f"mash_errors = {errors}")
        print(f"steps = {cost['steps']}")
        print(f"wall_s = {cost['wall']:.4g}")
        return 0 if errors == 0 else 1

    low, high = band_of(s)
    f_lo, f_hi = 0.9 * low, 1.1 * high
    costs, verdicts, firsts = [], {}, 0
    for tag, f, groups in (("hi", f_hi, GROUPS), ("lo", f_lo, LOW_GROUPS)):
        wrong, cost = count_check(s, f, f"count_{tag}", groups)
        costs.append(cost)
        verdicts[tag] = wrong
        firsts += sum(first_count_wrong(b, 1.0 / f) for b in cost["firsts"])
        bad = sorted(m for m, v in wrong.items() if v)
        shown = ", ".join("none" if b is None else f"{b * 1e9:.3f}" for b in cost["firsts"])
        print(f"# count at {f / 1e9:.4g} GHz: wrong moduli {bad or 'none'}; first-count b (ns) {shown}")
    errors = sum(sum(v.values()) for v in verdicts.values())
    print(f"count_errors = {errors}")
    hi_ok = not any(verdicts["hi"].values())
    if hi_ok:
        fmax = f_hi
    else:
        fmax = fmax_search(s, f_lo, not any(verdicts["lo"].values()), f_hi, False, costs)
    print(f"fmax_ghz = {fmax / 1e9:.4g}")
    bs, phases, power, cost = restarts(s)
    costs.append(cost)
    firsts += sum(first_count_wrong(b, cost["period"]) for b in bs)
    shown = ("none" if b is None else f"{b * 1e9:.3f}" for b in bs)
    print("# D1's phase (tank periods) and b (ns) at each release, 4.5 GHz, N = 30: "
          + ", ".join(f"{p:.2f} {b}" for p, b in zip(phases, shown)))
    print(f"first_count_errors = {firsts}")
    good = [b for b in bs if not first_count_wrong(b, cost["period"])]
    if len(good) < len(bs):
        raise DividerError("a restart at 4.5 GHz gave a wrong first count: no b is measured")
    b_min, b_max = spread(good)
    print(f"b_ns = {b_max * 1e9:.4g}")
    print(f"b_max_ns = {b_max * 1e9:.4g}")
    print(f"b_min_ns = {b_min * 1e9:.4g}")
    print(f"power_mw = {power * 1e3:.4g}")
    steps = sum(c["steps"] for c in costs)
    wall = sum(c["wall"] for c in costs)
    print(f"steps = {steps}")
    print(f"wall_s = {wall:.4g}")
    print(f"ms_per_step = {1e3 * wall / steps:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, MeasureError, DividerError) as err:
        print(f"divider bench failed: {err}", file=sys.stderr)
        sys.exit(1)
