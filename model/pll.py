import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches import tail as tail_table  # noqa: E402
from benches.measure import MeasureError, phase_errors  # noqa: E402
from model import deck as D  # noqa: E402
from model import fit as F  # noqa: E402
from model import lock as L  # noqa: E402
from model import longrun as R  # noqa: E402
from model import noise as N  # noqa: E402

CELLS = ["pfd", "cp", "lpf", "osc_core", "coil", "div_cml23", "div_tspc23", "bias", "outbuf", "amp_det"]
COLD_CYCLES = 1800           # 12 us of reference
COLD_STEPS = 20
T_RESET = 20e-9              # rst_n released
# The cold start stops this long after lock first rises, which covers the phase error's 2 us hold and
# half a microsecond for an entry after the rise. A halted run that gives no lock figure is run again
# whole.
COLD_AFTER = L.HOLD + 0.5e-6
COLD_SAVED = "v(vctrl) v(flag) v(alock)"


class BenchError(RuntimeError):
    """The bench cannot give its figures."""


class NoLockFigure(BenchError):
    """The record gives no lock time; short when the run halted before its stop time."""

    def __init__(self, message, short=False):
        super().__init__(message)
        self.short = short


def compile_logic(folder, rtl, params=()):
    """rtl/*.sv compiled by Icarus into the run folder as nagare_ctrl.vvp; returns (name, ports).

    The name is relative and lower case: ngspice lowers the case of d_cosim's sim_args, and the deck
    runs in the run folder.
    """
    rtl = Path(rtl)
    sources = sorted(rtl.glob("*.sv"))
    top = rtl / "nagare_ctrl.sv"
    if not top.is_file():
        raise BenchError(f"{top} does not exist: the loop model needs the logic")
    name = "nagare_ctrl.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "nagare_ctrl", "-o", str(Path(folder) / name),
                           *[f"-Pnagare_ctrl.{p}" for p in params], *map(str, sources)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if done.returncode:
        raise BenchError(f"iverilog failed: {done.stdout.decode(errors='replace')[-800:]}")
    return name, D.module_ports(top.read_text())


def cold_start(s, fit, rtl, cycles=COLD_CYCLES, params=(), steps=COLD_STEPS):
    """Run the model's cold start at the corner; return its figures (model)."""
    folder = Path(s.folder)
    osdi = compile_va("osc", folder)
    image, ports = compile_logic(folder, rtl, params)
    points, seconds = 0, 0.0
    for halt in ((T_RESET, COLD_AFTER), None):
        deck = D.loop_deck(fit, s.includes(), osdi, image, ports, cycles, s.vdd, tail_table.code(s.corner),
                           t_reset=T_RESET, steps=steps, saved=COLD_SAVED, halt=halt)
        started = time.monotonic()
        log = spice.run(deck, folder, "cold", minutes=60)
        wall = time.monotonic() - started
        count, spent = run_cost(log)
        points, seconds = points + count, seconds + (spent or wall)
        try:
            more, codes = cold_figures(folder, fit, cycles, halt)
            break
        except NoLockFigure as err:
            if not err.short:
                raise
    figures = {"steps": points, "step_cost_us": seconds / points * 1e6}
    figures.update(more)
    return figures, codes


def sub_setup(s, name):
    """A Setup like s working in its own folder under s's."""
    folder = Path(s.folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    return spice.Setup(s.corner, s.vdd, s.temp, s.header, s.netlist, folder, s.seed)


def long_run(run, s, fit, rtl, params=()):
    """One of model/longrun.py's runs in s's folder: its figures and cost, or (None, reason) when
    its record gives no figure (a failed simulation still raises)."""
    osdi = compile_va("osc", s.folder)
    image, ports = compile_logic(s.folder, rtl, params)
    name = Path(s.folder).name
    try:
        figures, logs, wall = run(s, fit, s.folder, osdi, image, ports)
    except (R.LongRunError, L.LockError, MeasureError) as err:
        return None, f"{name}: no figure: {err}"
    steps, seconds = runs_cost(logs, wall)
    figures[f"{name}_steps"] = steps
    figures[f"{name}_step_cost_us"] = seconds / steps * 1e6
    figures[f"{name}_minutes"] = wall / 60
    return figures, None


def model_runs(s, fit, rtl, cycles=COLD_CYCLES, params=()):
    """The cold start, the spread and relock runs, the -1 % step and (tt) the jitter estimate, two at
    a time, the longest first. Returns (figures, search codes, reasons for long-run figures not
    given)."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as pool:
        spread = pool.submit(long_run, R.spread, sub_setup(s, "spread"), fit, rtl, params)
        # the jitter row is the typical corner's alone
        noise = pool.submit(N.jitter, s, fit, *fit.calibration()) if s.corner == "tt" else None
        cold = pool.submit(cold_start, s, fit, rtl, cycles, params)
        relock = pool.submit(long_run, R.relock, sub_setup(s, "relock"), fit, rtl, params)
        step = pool.submit(model_step, sub_setup(s, "step"), fit)
        figures, codes = cold.result()
        figures.update(step_figures(step.result()))
        if noise is not None:
            figures.update(noise.result())
        figures["bank_settle_model_ns"] = fit["osc"].get("bank_settle_s", D.BANK_SETTLE) * 1e9
        missing = []
        for run in (relock, spread):
            more, reason = run.result()
            if reason:
                missing.append(reason)
            else:
                figures.update(more)
    return figures, codes, missing


def cold_figures(folder, fit, cycles=COLD_CYCLES, halt=None):
    """The cold start's figures from its record (loop.vcd, loop.raw) in folder (model); halt as the
    deck's, when the run stops once lock holds."""
    folder = Path(folder)
    figures = {}
    waves = L.read_vcd(folder / "loop.vcd")
    raw = spice.read_raw(folder / "loop.raw")
    t, vctrl, flag = raw["time"], raw["v(vctrl)"], raw["v(flag)"]
    t_end = float(t[-1])
    t_stop = cycles / F.F_REF
    if "lock" not in waves:
        raise BenchError("the record lacks the lock pin")
    if t_end < (t_stop if halt is None else D.halt_end(waves["lock"], *halt, t_stop)) - 1e-9:
        raise BenchError(f"the run stopped at {t_end * 1e6:.3f} us")
    figures["cold_run_us"] = t_end * 1e6
    # From the search's first race (the divider's first restart) on, vctrl must stay inside the
    # oscillator's table; before it the preset is still charging the filter from 0 V.
    restarts = L.falling(waves["divrst"])
    if len(restarts) == 0:
        raise BenchError("the divider was never released")
    searching = t >= restarts[0]
    if np.max(flag[searching]) > 0:
        worst = int(np.argmax(np.where(searching, flag, 0)))
        raise BenchError(f"vctrl left the oscillator table by {flag[worst] * 1e3:.1f} mV at "
                         f"{t[worst] * 1e6:.3f} us: the model would extrapolate")
    figures["search_start_us"] = (restarts[0] - T_RESET) * 1e6
    figures["vctrl_search_start_v"] = float(np.interp(restarts[0], t, vctrl))
    ref = L.rising(waves["refd"])
    fb = L.rising(waves["fbd"])
    try:
        figs = L.lock_time(ref, fb, waves["lock"], T_RESET, t_end)
    except L.LockError as err:
        events = "; ".join(f"{name} rose at {(L.rising(waves[name])[0] - T_RESET) * 1e6:.3f} us"
                           for name in ("flock", "cpen", "lock", "calfail") if len(L.rising(waves[name])))
        codes = " ".join(str(c) for tc, c in L.bank_codes(waves) if tc > 0)
        raise NoLockFigure(f"no lock figure: {err} (search codes {codes}; {events or 'no flock'})",
                           short=t_end < t_stop * 0.999) from None
    figures["cold_lock_us"] = figs["lock_us"]
    figures["phase_entry_us"] = figs["entry_us"]
    figures["lock_rise_us"] = figs["lock_rise_us"]
    flock = L.rising(waves["flock"])
    if len(flock) == 0:
        raise BenchError("flock never rose")
    figures["flock_us"] = (flock[0] - T_RESET) * 1e6
    codes = L.bank_codes(waves)
    before = [k for k, (tc, _) in enumerate(codes) if tc <= T_RESET]
    codes = codes[before[-1] if before else 0:]       # from the code in force at the release
    at_flock = [c for tc, c in codes if tc <= flock[0]]
    figures["code"] = at_flock[-1]
    figures["search_codes"] = len(codes)
    cpen = L.rising(waves["cpen"])
    if len(cpen) == 0:
        raise BenchError("the pump was never enabled")
    after = t >= cpen[0]
    figures["cp_en_us"] = (cpen[0] - T_RESET) * 1e6
    # the amplitude searches: at code 63 before flock, at the baseline before cp_en. The logic sets
    # the second search's first trial (8) on the edge that raises flock, so the first search's code
    # is read half a reference period before it.
    tails = L.tail_codes(waves)
    for name, at in (("tail_code_63", flock[0] - 0.5 / F.F_REF), ("tail_code", t_end)):
        known = [c for tc, c in tails if tc <= at]
        if not known:
            raise BenchError(f"the tail code is unknown at {(at - T_RESET) * 1e6:.3f} us")
        figures[name] = known[-1]
    figures["tail_steps_pump"] = sum(1 for tc, _ in tails if tc > cpen[0])
    figures["vctrl_min_v"] = float(np.min(vctrl[after]))
    figures["vctrl_max_v"] = float(np.max(vctrl[after]))
    last = t >= t_end - 1e-6
    figures["vctrl_lock_v"] = float(np.trapezoid(vctrl[last], t[last]) / (t[last][-1] - t[last][0]))
    loop = F.loop_at(fit, figures["code"], figures["vctrl_lock_v"])
    figures["crossover_mhz"] = loop["fc"] / 1e6
    figures["phase_margin_deg"] = loop["pm"]
    figures["kvco_mhz_per_v"] = loop["kvco"] / 1e6
    figures["icp_ua"] = loop["icp"] * 1e6
    return figures, codes


STEP_SETTLE = 100          # reference cycles in lock before the step
STEP_AFTER = 2e-6          # run this long after the step
STEP_AVG = 0.2e-6          # output frequency averaged over windows this long
T_RELEASE = 40e-9          # the step run's divider release (the tank has started by then)


def model_step(s, fit, f_after=0.99 * F.F_REF):
    """The model in lock at the fit's calibration, then a -1 % reference step (150 to 148.5 MHz).

    Returns {"t_s": window starts after the step, "f_hz": output frequency over each STEP_AVG window
    (from the oscillator's phase), "f_before_hz", "vctrl_min_v", "vctrl_max_v", "settled_error_ps"}
    (model).
    """
    folder = Path(s.folder)
    osdi = compile_va("osc", folder)
    code, v0 = fit.calibration()
    f0 = fit.frequency(code, v0)
    t_first = T_RELEASE + fit.restart_latency_s + F.N_DIV / f0
    t_step = t_first + STEP_SETTLE / F.F_REF
    t_stop = t_step + STEP_AFTER + 2 * STEP_AVG
    deck = D.step_deck(fit, s.includes(), osdi, code, v0, T_RELEASE, t_first, t_step, t_stop, s.vdd,
                       f_after)
    spice.run(deck, folder, "step", minutes=40)
    raw = spice.read_raw(folder / "step.raw")
    t, ph, vctrl, flag = raw["time"], raw["v(ph)"], raw["v(vctrl)"], raw["v(flag)"]
    if t[-1] < t_stop * 0.999:
        raise BenchError(f"the step run stopped at {t[-1] * 1e6:.3f} us")
    if np.max(flag) > 0:
        raise BenchError(f"vctrl left the oscillator table in the step run by {np.max(flag) * 1e3:.1f} mV")
    starts = t_step + STEP_AVG * np.arange(int(round(STEP_AFTER / STEP_AVG)))
    f = (np.interp(starts + STEP_AVG, t, ph) - np.interp(starts, t, ph)) / STEP_AVG
    f_before = (np.interp(t_step, t, ph) - np.interp(t_step - STEP_AVG, t, ph)) / STEP_AVG
    waves = L.read_vcd(folder / "step.vcd")
    ref, fb = L.rising(waves["refd"]), L.rising(waves["fbd"])
    before = (ref > t_step - 20 / F.F_REF) & (ref < t_step)
    err = phase_errors(ref[before], fb)
    after = t >= t_step
    return {"t_s": (starts - t_step).tolist(), "f_hz": f.tolist(), "f_before_hz": float(f_before),
            "vctrl_min_v": float(np.min(vctrl[after])), "vctrl_max_v": float(np.max(vctrl[after])),
            "settled_error_ps": float(err[np.argmax(np.abs(err))]) * 1e12, "code": code, "v0": v0}


def plot_cold(folder, path, title):
    """A small PNG of a cold start: bank code, vctrl and phase error against time (model)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder = Path(folder)
    waves = L.read_vcd(folder / "loop.vcd")
    raw = spice.read_raw(folder / "loop.raw")
    ref, fb = L.rising(waves["refd"]), L.rising(waves["fbd"])
    err = phase_errors(ref, fb)
    codes = L.bank_codes(waves)
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    ct = [(tc - T_RESET) * 1e6 for tc, _ in codes] + [(raw["time"][-1] - T_RESET) * 1e6]
    ax[0].step(ct, [c for _, c in codes] + [codes[-1][1]], where="post")
    ax[0].set_ylabel("bank code")
    step = max(1, len(raw["time"]) // 20000)
    ax[1].plot((raw["time"][::step] - T_RESET) * 1e6, raw["v(vctrl)"][::step])
    ax[1].set_ylabel("vctrl (V)")
    ax[2].plot((ref - T_RESET) * 1e6, np.clip(err, -1e-9, 1e-9) * 1e12, ".", ms=1.5)
    ax[2].axhspan(-50, 50, color="0.85")
    ax[2].set_ylim(-1050, 1050)
    ax[2].set_ylabel("fb - ref (ps)")
    ax[2].set_xlabel("time from reset release (us)")
    top = ax[0].get_ylim()[1]
    for row, (name, label, colour) in enumerate((("flock", "flock", "C1"), ("cpen", "cp_en", "C2"),
                                                 ("lock", "lock", "C3"))):
        for tr in L.rising(waves[name])[:1]:
            for a in ax:
                a.axvline((tr - T_RESET) * 1e6, color=colour, lw=0.8, ls="--")
            ax[0].text((tr - T_RESET) * 1e6 + 0.1, top * (0.55 - 0.17 * row), label, color=colour,
                       fontsize=7, va="top", ha="left")
    ax[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def run_cost(log):
    """(accepted time points, seconds of transient analysis or None) from a run's rusage lines."""
    import re
    points = re.search(r"(?im)^\s*Transient timepoints\s*=\s*(\d+)", log) or \
        re.search(r"(?im)^\s*No\. of Data Rows\s*:\s*(\d+)", log)
    if not points:
        raise BenchError("the run reported no time points")
    seconds = re.search(r"(?im)^\s*Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    return int(points[1]), float(seconds[1]) if seconds else None


def runs_cost(logs, wall):
    """(time points, seconds) of one or more runs' logs; the wall seconds when a log lacks its time."""
    costs = [run_cost(log) for log in logs]
    if not costs:
        raise BenchError("no run to count")
    seconds = sum(spent for _, spent in costs) if all(spent for _, spent in costs) else wall
    return sum(points for points, _ in costs), seconds


def measure(s, provisional=None, force=(), parts=F.PARTS, fit=None):
    """Measure the named parts at the corner and fit (into fit when given); write model_fit.json into
    the run folder."""
    fit = F.measure(s, provisional, force, parts, fit)
    (Path(s.folder) / "model_fit.json").write_text(json.dumps(fit, indent=1))
    return fit


def measure_side_by_side(s):
    """The whole fit, its three slowest groups (oscillator, divider, the rest) at once, each in its
    own folder; model_fit.json and its netlist key into the run folder."""
    from concurrent.futures import ThreadPoolExecutor
    groups = {"osc": ("osc",), "div": ("div",), "rest": ("cp", "pfd", "lpf", "preset", "vctrl_load")}
    with ThreadPoolExecutor(3) as pool:
        parts = {name: pool.submit(F.measure, sub_setup(s, "fit_" + name), parts=names)
                 for name, names in groups.items()}
        fit = F.Fit(corner=s.corner)
        for name in groups:
            fit.update({k: v for k, v in parts[name].result().items() if k != "corner"})
    write_fit(s, fit)
    return fit


# ---- FIT SHARED WITHIN A SIGN-OFF RUN ---------------------------------------------------------

FIT_FILE, KEY_FILE = "model_fit.json", "model_fit.key"


def netlist_key(header, netlist):
    """A hash of the corner's header and the cells' netlist, their comment lines left out."""
    import hashlib
    digest = hashlib.sha256()
    for text in (Path(header).read_text(), Path(netlist).read_text()):
        for line in text.splitlines():
            if not line.lstrip().startswith("*"):
                digest.update(line.encode() + b"\n")
        digest.update(b"\0")
    return digest.hexdigest()


def write_fit(s, fit):
    """model_fit.json, then its key, each by a rename so that a reader never sees half a file."""
    folder = Path(s.folder)
    for name, text in ((FIT_FILE, json.dumps(fit, indent=1)), (KEY_FILE, netlist_key(s.header, s.netlist))):
        part = folder / (name + ".part")
        part.write_text(text)
        os.replace(part, folder / name)


def shared_fit(s, source):
    """The whole fit that the bench in folder `source` made for the same header and netlist, or None."""
    source = Path(source)
    try:
        key = (source / KEY_FILE).read_text().strip()
        fit = F.Fit(json.loads((source / FIT_FILE).read_text()))
    except (OSError, ValueError):
        return None
    if key != netlist_key(s.header, s.netlist) or fit.get("corner") != s.corner or F.missing_parts(fit):
        return None
    return fit


def step_figures(step):
    """The figures of model_step's run (model): vctrl's extremes after the step, the output frequency
    over the last window, and the undershoot below it as a share of the step."""
    f = step["f_hz"]
    if len(f) < 2 or not step["f_before_hz"] > f[-1]:
        raise BenchError(f"the step run gives no downward step: {step['f_before_hz'] / 1e6:.3f} MHz "
                         f"before, {f[-1] / 1e6 if len(f) else float('nan'):.3f} MHz at the end")
    return {"step_vctrl_min_v": step["vctrl_min_v"], "step_vctrl_max_v": step["vctrl_max_v"],
            "step_f_end_mhz": f[-1] / 1e6,
            "step_undershoot_pct": 100 * (f[-1] - min(f)) / (step["f_before_hz"] - f[-1])}


# ---- LOOP BENCH ------------------------------------------------------------------------------

def scaled_fit(fit, code, vctrl, f_measured):
    """A copy of the fit whose oscillator gives f_measured at (code, vctrl), with every term of its
    1/f^2 law scaled alike, and the scale (measured over fitted frequency)."""
    import copy
    ratio = f_measured / fit.frequency(code, vctrl)
    if not 0.9 < ratio < 1.1:
        raise BenchError(f"run T's oscillator runs {ratio:.4f} times the fitted law: not the same oscillator")
    scaled = F.Fit(copy.deepcopy(dict(fit)))
    osc = scaled["osc"]
    osc["a"] /= ratio ** 2
    osc["bk"] = [b / ratio ** 2 for b in osc["bk"]]
    osc["g"] = [g / ratio ** 2 for g in osc["g"]]
    osc["f_max"] *= ratio
    return scaled, ratio


def model_from_state(s, fit, state, periods=25):
    """The loop model's -1 % step from run T's own state at the step (model).

    Its oscillator is scaled to T's frequency at T's vctrl over the ten periods before the step, which
    carries T's integration step (trap warps the tank's frequency by about 0.2 %) into the model.
    vctrl and C1 start at T's values, and the first reference edge, already at the new rate, comes
    T's feedback offset before the model's own first feedback edge, found by a first run with no
    reference edge."""
    from benches import step as T
    folder = Path(s.folder)
    code = state["code"]
    model, ratio = scaled_fit(fit, code, state["vctrl_mean_v"], state["f_before_hz"])
    osdi = compile_va("osc", folder)
    f0 = model.frequency(code, state["vctrl_v"])
    t_fb = T_RELEASE + model.restart_latency_s + F.N_DIV / f0
    args = (model, s.includes(), osdi, code, state["vctrl_v"], T_RELEASE)
    first_stop = t_fb + 2e-9
    spice.run(D.step_deck(*args, first_stop + 1e-9, 0.0, first_stop, s.vdd, T.F_AFTER, raw="first.raw",
                          vcd="first.vcd", f_before=T.F_AFTER, vc1=state["c1_v"]), folder, "first", minutes=10)
    fb = L.rising(L.read_vcd(folder / "first.vcd")["fbd"])
    if len(fb) == 0:
        raise BenchError("the model's divider gave no feedback edge after its release")
    t_ref = fb[0] - state["offset_s"]
    marks = t_ref + np.arange(periods + 1) / T.F_AFTER
    t_stop = marks[-1] + 1e-9
    spice.run(D.step_deck(*args, t_ref, 0.0, t_stop, s.vdd, T.F_AFTER, raw="model_step.raw", vcd="model_step.vcd",
                          f_before=T.F_AFTER, vc1=state["c1_v"]), folder, "model_step", minutes=10)
    raw = spice.read_raw(folder / "model_step.raw")
    if np.max(raw["v(flag)"]) > 0:
        raise BenchError(f"vctrl left the oscillator table in the model's step by {np.max(raw['v(flag)']) * 1e3:.1f} mV")
    f = T.period_frequencies(lambda x: np.interp(x, raw["time"], raw["v(ph)"]), marks)
    return {"f_after_hz": f.tolist(), "scale": ratio}


def loop_bench(s):
    """Bench `loop`: the fits, runs T and S as soon as their fits are in, and the model from T's state
    at the step.

    Each group of block runs and each transistor run works in its own folder under the run folder,
    one ngspice thread each, at most three at once. Returns (fit report lines, figures)."""
    from concurrent.futures import ThreadPoolExecutor
    from benches import settle, step

    def sub(name):
        folder = Path(s.folder) / name
        folder.mkdir(parents=True, exist_ok=True)
        return spice.Setup(s.corner, s.vdd, s.temp, s.header, s.netlist, folder, s.seed)

    # The model bench of the same sign-off run fits the same netlist at the same corner; its fit is
    # taken when its key matches, and measured here otherwise.
    folder = Path(s.folder)
    fit = shared_fit(s, folder.parent.parent / "model" / folder.name)
    shared = fit is not None
    groups = {"osc": ("osc",), "div": ("div",), "rest": ("cp", "pfd", "lpf", "preset", "vctrl_load")}
    with ThreadPoolExecutor(3) as pool:
        if shared:
            run_t = pool.submit(step.run, sub("run_t"), F.Fit(fit))
            osdi = compile_va("vcodiv", sub("run_s").folder)
            run_s = pool.submit(settle.run, sub("run_s"), F.Fit(fit), osdi)
        else:
            parts = {name: pool.submit(F.measure, sub("fit_" + name), parts=names) for name, names in groups.items()}
            fit = F.Fit(corner=s.corner)

            # T needs the calibration alone, S the rest but the divider, the model everything
            fit.update({k: v for k, v in parts["osc"].result().items() if k != "corner"})
            run_t = pool.submit(step.run, sub("run_t"), F.Fit(fit))
            fit.update({k: v for k, v in parts["rest"].result().items() if k != "corner"})
            osdi = compile_va("vcodiv", sub("run_s").folder)
            run_s = pool.submit(settle.run, sub("run_s"), F.Fit(fit), osdi)
            fit.update({k: v for k, v in parts["div"].result().items() if k != "corner"})
        write_fit(s, fit)
        figures_t, state = run_t.result()
        figures_s = run_s.result()
    figures = dict(figures_s)
    figures["fit_shared"] = int(shared)
    figures.update(figures_t)
    model = model_from_state(sub("model_step"), fit, state)
    figures["step_error_pct"] = step.step_error(state["f_after_hz"], model["f_after_hz"])
    figures["model_osc_scale_ppm"] = (model["scale"] - 1) * 1e6
    figures["step_vctrl_v"] = state["vctrl_v"]
    figures["step_c1_v"] = state["c1_v"]
    return F.report(fit), figures


def compile_va(name, folder):
    """model/NAME.va compiled by OpenVAF into folder; returns the .osdi path."""
    out = Path(folder) / f"nagare_{name}.osdi"
    done = subprocess.run(["openvaf", str(ROOT / f"model/{name}.va"), "-o", str(out)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if done.returncode or not out.is_file():
        raise BenchError(f"openvaf failed on {name}.va: {done.stdout.decode(errors='replace')[-500:]}")
    return out


DEV_OPTIONS = ("--provisional", "--force", "--fit", "--rtl", "--param", "--cycles", "--plot")


def main(argv):
    if not argv or argv[0] not in ("model", "loop", "full"):
        print("usage: python3 model/pll.py model|loop|full [--corner tt|ss|ff] (model by hand: "
              + " ".join(DEV_OPTIONS) + ")", file=sys.stderr)
        return 2
    command, rest = argv[0], argv[1:]
    dev_fit = rest[rest.index("--provisional") + 1] if "--provisional" in rest else None
    rtl = rest[rest.index("--rtl") + 1] if "--rtl" in rest else ROOT / "rtl"
    dev = any(a in rest for a in DEV_OPTIONS)
    if dev and (os.environ.get("SIGNOFF_HEADER") or command != "model"):
        print(", ".join(DEV_OPTIONS) + " are for the model bench by hand, never under signoff", file=sys.stderr)
        return 2
    figures = {}
    try:
        started = time.monotonic()
        if command == "loop":
            s = spice.setup(command, CELLS, rest)
            lines, figures = loop_bench(s)
        elif command == "full":
            # DECK A: the whole loop on transistors from a 1 ns error, a recorded make target
            from benches import deck_a
            s = spice.setup(command, CELLS, rest)
            fit = measure(s, parts=F.DECK_PARTS)
            lines = F.report(fit)
            figures.update(deck_a.run_transistor_decks(s, fit))
        else:
            if dev_fit:
                # DEVELOPMENT by hand: the cells that exist, stand-ins (--cells) for the others, and
                # provisional parameters for the blocks whose bench does not exist yet
                print("DEVELOPMENT RUN: provisional parameters from", dev_fit, file=sys.stderr)
                s = spice.setup(command, [c for c in CELLS if (ROOT / f"cells/{c}.spice").is_file()], rest)
                standins = [Path(p) for p in rest[rest.index("--cells") + 1].split(",")] if "--cells" in rest else []
                with open(s.netlist, "a") as out:
                    for path in standins:
                        out.write("\n" + path.read_text())
                force = rest[rest.index("--force") + 1].split(",") if "--force" in rest else ()
                fit = measure(s, json.loads(Path(dev_fit).read_text()), force)
                print("provisional parts:", ", ".join(fit.get("provisional", [])) or "none", file=sys.stderr)
            elif "--fit" in rest:
                # DEVELOPMENT by hand: the fit of an earlier run, for experiments on the logic
                s = spice.setup(command, CELLS, rest)
                fit = F.Fit(json.loads(Path(rest[rest.index("--fit") + 1]).read_text()))
                print("DEVELOPMENT RUN: the fit of", rest[rest.index("--fit") + 1], file=sys.stderr)
            else:
                s = spice.setup(command, CELLS, rest)
                fit = measure_side_by_side(s)
            print(f"model: fit in {time.monotonic() - started:.0f} s", file=sys.stderr)
            lines = F.report(fit)
            cycles = int(rest[rest.index("--cycles") + 1]) if "--cycles" in rest else COLD_CYCLES
            params = rest[rest.index("--param") + 1].split(",") if "--param" in rest else ()
            figures, codes, missing = model_runs(s, fit, rtl, cycles, params)
            for reason in missing:
                print(reason, file=sys.stderr)
            print("search codes: " + " ".join(f"{c}@{(t - T_RESET) * 1e6:.3f}us" for t, c in codes),
                  file=sys.stderr)
            if "--plot" in rest:
                plot_cold(s.folder, rest[rest.index("--plot") + 1],
                          f"python3 model/pll.py model --corner {s.corner}: loop model fitted to the\n"
                          f"schematic cells (estimated wire loads), {s.corner}; lock "
                          f"{figures['cold_lock_us']:.2f} us")
        figures["run_minutes"] = (time.monotonic() - started) / 60
    except (spice.SpiceError, F.FitError, L.LockError, D.DeckError, MeasureError, BenchError,
            R.LongRunError, N.NoiseError) as err:
        print(f"{command} bench failed: {err}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
