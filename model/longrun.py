import time
from pathlib import Path

import numpy as np

from benches import spice
from benches import tail as tail_table
from benches.measure import MeasureError
from model import deck as D
from model import fit as F
from model import lock as L

# REGISTER MAP
ADDR_CONTROL = 1
ADDR_CODE = 2
SPREAD_EN = 1 << 0
STANDBY = 1 << 1
RECAL_EN = 1 << 2
SKIP_SEARCH = 1 << 3

T_RESET = 20e-9
CODE_CYCLE = 2                 # the baseline, well inside the logic's 40 cycles
CONTROL_CYCLE = 3
GRID = 1e-9                    # raw record of the long runs

# RELOCK RUN
RELOCK_STANDBY = 300           # standby set at 2 us, in lock
RELOCK_HELD = 150              # 1 us in standby
RELOCK_AFTER = 825             # 5.5 us after the release: a relock of up to 3.5 us still gives its figure
RELOCK_STEPS = 20
# The relock run stops this long after lock is high again from the release on. A halted run that
# gives no figure is run again to its end.
RELOCK_HALT = L.HOLD + 0.5e-6
RELOCK_SAVED = "v(vctrl) v(flag) v(alock)"

# SPREAD RUN
SPREAD_ON = 300                # spread_en written at 2 us, in lock
SPREAD_PERIOD = 31.25e-6
SPREAD_TOLERANCE = 0.03
SPREAD_AVG = 0.5e-6
SPREAD_FOLLOW = 1e-6           # the loop has followed the profile by then
SPREAD_GRID = 10e-9            # spacing of the sliding averages
# The period is taken between two falling crossings of the profile's middle, the first a quarter
# period after spread_en, each told from noise a twentieth of a period later: the run covers 1.3
# periods of the slowest profile allowed, and half an average.
SPREAD_AFTER = int(np.ceil((1.3 * SPREAD_PERIOD * (1 + SPREAD_TOLERANCE) + SPREAD_AVG) * F.F_REF))
SPREAD_STEPS = 12
SPREAD_SAVED = "v(vctrl) v(flag) v(ph)"


class LongRunError(ValueError):
    """A long run gives no figure."""


class NoRelock(LongRunError):
    """The relock run's record gives no relock time."""


def relock_writes(standby=RELOCK_STANDBY, held=RELOCK_HELD):
    start = [(CODE_CYCLE, ADDR_CODE, None), (CONTROL_CYCLE, ADDR_CONTROL, SKIP_SEARCH)]
    return start + [(standby, ADDR_CONTROL, SKIP_SEARCH | STANDBY),
                    (standby + held, ADDR_CONTROL, SKIP_SEARCH)]


def spread_writes(on=SPREAD_ON):
    return [(CODE_CYCLE, ADDR_CODE, None), (CONTROL_CYCLE, ADDR_CONTROL, SKIP_SEARCH),
            (on, ADDR_CONTROL, SKIP_SEARCH | SPREAD_EN)]


# ---- MEASURES --------------------------------------------------------------------------------

def level_at(signal, t):
    """The value of a (times, values) signal at t: its last change at or before t."""
    times, values = signal
    k = np.searchsorted(times, t, side="right") - 1
    if k < 0:
        raise LongRunError(f"the record has no value before {t * 1e6:.3f} us")
    return int(values[k])


def relock_figures(waves, t_standby, t_release, t_end):
    """{relock_us, relock_entry_us, relock_lock_rise_us, relock_tail_ps} from the relock run's record:
    lock_time's figure counted from the release of standby, from the edges after it alone."""
    for name in ("refd", "fbd", "lock", "oscen"):
        if name not in waves:
            raise LongRunError(f"the record lacks {name}")
    if not 0 < t_standby < t_release < t_end:
        raise LongRunError("standby must be set, then released, inside the run")
    if level_at(waves["lock"], t_standby) != 1:
        raise LongRunError(f"the loop was not in lock when standby was set at {t_standby * 1e6:.3f} us")
    ref, fb = L.rising(waves["refd"]), L.rising(waves["fbd"])
    # a standby that never stopped the loop would pass as an instant relock
    late = (fb > (t_standby + t_release) / 2) & (fb < t_release)
    if level_at(waves["oscen"], t_release) != 0 or np.any(late):
        raise LongRunError("standby did not stop the oscillator and the divider")
    ref, fb = ref[ref >= t_release], fb[fb >= t_release]
    try:
        figs = L.lock_time(ref, fb, waves["lock"], t_release, t_end)
    except (L.LockError, MeasureError) as err:
        raise NoRelock(f"no relock: {err}") from None
    # lock held through standby: its rise is the release itself
    rise = max(figs["lock_rise_us"], 0.0)
    # the amplitude code found before standby is the one the relock runs on
    try:
        tails = L.tail_codes(waves)
    except L.LockError as err:
        raise LongRunError(str(err)) from None
    before = [c for tc, c in tails if tc <= t_standby]
    if not before or any(tc > t_standby for tc, _ in tails):
        raise LongRunError("the tail code was unknown at standby or changed after it")
    return {"relock_us": max(figs["entry_us"], rise), "relock_entry_us": figs["entry_us"],
            "relock_lock_rise_us": rise, "relock_tail_ps": figs["worst_tail_ps"],
            "relock_tail_code": before[-1]}


def frequency_track(t, ph, t0, t1, average=SPREAD_AVG, grid=SPREAD_GRID):
    """(centres, Hz): the oscillator's frequency averaged over `average` (its phase in cycles over
    the window), on a grid of centres whose windows lie inside [t0, t1]."""
    t, ph = np.asarray(t, float), np.asarray(ph, float)
    if t.ndim != 1 or t.shape != ph.shape or len(t) < 2 or not np.all(np.isfinite(ph)):
        raise LongRunError("the phase record is empty, ragged or not finite")
    if np.any(np.diff(t) <= 0):
        raise LongRunError("the phase record's time does not rise")
    if t0 < t[0] or t1 > t[-1] or t1 - t0 < average + grid:
        raise LongRunError(f"[{t0 * 1e6:.3f}, {t1 * 1e6:.3f}] us is not inside the record "
                           f"[{t[0] * 1e6:.3f}, {t[-1] * 1e6:.3f}] us or holds no average")
    centres = np.arange(t0 + average / 2, t1 - average / 2 + grid / 2, grid)
    centres = centres[centres + average / 2 <= t1]
    f = (np.interp(centres + average / 2, t, ph) - np.interp(centres - average / 2, t, ph)) / average
    return centres, f


def falling_crossings(t, f):
    """Times where f falls through the middle of its range, once for each fall from a tenth of the
    range above the middle to a tenth below it (so that noise at the middle counts once)."""
    top, bottom = np.max(f), np.min(f)
    if not top > bottom:
        raise LongRunError("the frequency never moves: no profile")
    mid, band = (top + bottom) / 2, (top - bottom) / 10
    crossings, armed = [], False
    for k in range(len(f)):
        if f[k] >= mid + band:
            armed = True
        elif armed and f[k] <= mid - band:
            j = k
            while f[j - 1] < mid:
                j -= 1
            # between samples j-1 (at or above the middle) and j (below it)
            crossings.append(t[j - 1] + (t[j] - t[j - 1]) * (f[j - 1] - mid) / (f[j - 1] - f[j]))
            armed = False
    return crossings


def profile_period(t, f, nominal=SPREAD_PERIOD, tolerance=SPREAD_TOLERANCE):
    """(start, period): the first two falling middle crossings of the frequency track."""
    crossings = falling_crossings(t, f)
    if len(crossings) < 2:
        raise LongRunError(f"{len(crossings)} falling crossing(s) of the profile's middle: no whole period")
    start, period = crossings[0], crossings[1] - crossings[0]
    if abs(period / nominal - 1) > tolerance:
        raise LongRunError(f"the profile's period is {period * 1e6:.3f} us, not {nominal * 1e6:.2f} us "
                           f"+-{tolerance * 100:.0f} %")
    return start, period


def track_gap(first, second, t0, t1):
    """Largest gap (Hz, signed, second minus first) between the frequency tracks of two phase
    records (t, ph) of one run at two time steps, over [t0, t1]."""
    centres, f_first = frequency_track(*first, t0, t1)
    _, f_second = frequency_track(*second, t0, t1)
    gap = f_second - f_first
    return float(gap[np.argmax(np.abs(gap))])


def lol_flags(lol, t0, t1):
    """Rises of lol inside [t0, t1], plus one when lol already stands at t0."""
    rises = L.rising(lol)
    standing = level_at(lol, t0) != 0
    return int(np.count_nonzero((rises > t0) & (rises <= t1))) + int(standing)


def spread_figures(t, ph, vctrl, waves, t_on, f_nominal=F.F_LOCK):
    """{spread_pct, spread_lol_flags, ...} from the spread run: the profile's whole period after
    the loop has followed it, its 0.5 us averages, and lol over that period."""
    for name in ("lock", "lol"):
        if name not in waves:
            raise LongRunError(f"the record lacks {name}")
    if level_at(waves["lock"], t_on) != 1:
        raise LongRunError(f"the loop was not in lock when spread_en was written at {t_on * 1e6:.3f} us")
    centres, f = frequency_track(t, ph, t_on + SPREAD_FOLLOW, t[-1])
    start, period = profile_period(centres, f)
    inside = (centres - SPREAD_AVG / 2 >= start) & (centres + SPREAD_AVG / 2 <= start + period)
    f_max, f_min = float(np.max(f[inside])), float(np.min(f[inside]))
    during = (t >= start) & (t <= start + period)
    return {"spread_pct": 100 * (f_max - f_min) / f_nominal,
            "spread_lol_flags": lol_flags(waves["lol"], start, start + period),
            "spread_period_us": period * 1e6, "spread_start_us": (start - t_on) * 1e6,
            "spread_f_max_mhz": f_max / 1e6, "spread_f_min_mhz": f_min / 1e6,
            "spread_vctrl_min_v": float(np.min(vctrl[during])),
            "spread_vctrl_max_v": float(np.max(vctrl[during]))}


# ---- RUNS ------------------------------------------------------------------------------------

def start_point(fit):
    """(code, {node: volts}): the calibration the search would find, vctrl and C1 at its lock point."""
    code, v0 = fit.calibration()
    return code, {"vctrl": v0, "vc1": v0}


def run_deck(s, fit, folder, osdi, image, ports, writes, cycles, steps, minutes, saved=D.SAVED, halt=None):
    """Write and run a long run's deck in folder; return (log, wall seconds, raw, waves). halt as
    loop_deck's; a halted run is recorded at every time point."""
    folder = Path(folder)
    code, start = start_point(fit)
    writes = [(c, a, code if d is None else d) for c, a, d in writes]
    (folder / "registers.txt").write_text(D.register_stimulus(writes, T_RESET))
    deck = D.loop_deck(fit, s.includes(), osdi, image, ports, cycles, s.vdd, tail_table.code(s.corner),
                       t_reset=T_RESET, writes=writes, start=start, steps=steps,
                       grid=None if halt else GRID, saved=saved, halt=halt)
    started = time.monotonic()
    log = spice.run(deck, folder, "long", minutes=minutes)
    wall = time.monotonic() - started
    raw = spice.read_raw(folder / "loop.raw")
    waves = L.read_vcd(folder / "loop.vcd")
    t_stop = cycles / F.F_REF
    if halt is not None:
        if "lock" not in waves:
            raise LongRunError("the record lacks the lock pin")
        t_stop = D.halt_end(waves["lock"], *halt, t_stop)
    if raw["time"][-1] < t_stop - 1e-9:
        raise LongRunError(f"the run stopped at {raw['time'][-1] * 1e6:.3f} us")

    # from the divider's first release on, vctrl must stay inside the oscillator's table
    restarts = L.falling(waves["divrst"])
    if len(restarts) == 0:
        raise LongRunError("the divider was never released")
    late = raw["time"] >= restarts[0]
    if np.max(raw["v(flag)"][late]) > 0:
        raise LongRunError(f"vctrl left the oscillator table by {np.max(raw['v(flag)'][late]) * 1e3:.1f} mV")
    return log, wall, raw, waves


def relock(s, fit, folder, osdi, image, ports, steps=RELOCK_STEPS):
    """The relock run: in lock, standby for RELOCK_HELD cycles, then relock and the 2 us hold. Returns
    (figures, logs, wall seconds)."""
    writes = relock_writes()
    cycles = RELOCK_STANDBY + RELOCK_HELD + RELOCK_AFTER
    t_standby = D.ref_edge(RELOCK_STANDBY, T_RESET)
    t_release = D.ref_edge(RELOCK_STANDBY + RELOCK_HELD, T_RESET)
    logs, spent = [], 0.0
    for halt in ((t_release, RELOCK_HALT), None):
        log, wall, raw, waves = run_deck(s, fit, folder, osdi, image, ports, writes, cycles, steps, 30,
                                         RELOCK_SAVED, halt)
        logs.append(log)
        spent += wall
        try:
            figures = relock_figures(waves, t_standby, t_release, float(raw["time"][-1]))
            break
        except NoRelock:
            if halt is None or raw["time"][-1] >= cycles / F.F_REF * 0.999:
                raise
    return figures, logs, spent


def spread(s, fit, folder, osdi, image, ports, steps=SPREAD_STEPS):
    """The spread run: in lock, spread_en, then 1.25 profile periods. Returns (figures, logs, wall
    seconds)."""
    cycles = SPREAD_ON + SPREAD_AFTER
    log, wall, raw, waves = run_deck(s, fit, folder, osdi, image, ports, spread_writes(), cycles, steps, 30,
                                     SPREAD_SAVED)
    t_on = D.ref_edge(SPREAD_ON, T_RESET)
    figures = spread_figures(raw["time"], raw["v(ph)"], raw["v(vctrl)"], waves, t_on)
    return figures, [log], wall
