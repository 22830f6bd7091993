"""The loop model's benches, run by signoff as command benches.

    python3 model/pll.py model [--corner tt|ss|ff]   bench `model`: measure every block, fit, run the
                                                      model's cold start from reset and its step
    python3 model/pll.py loop  [--corner tt|ss|ff]   bench `loop`: measure the oscillator and the
                                                      divider (what a transistor deck asks of a fit),
                                                      the rest of the fit and the model's step (when
                                                      STEP_IN_LOOP), then benches/deck_a.py's
                                                      transistor decks

Both measure the blocks at the run's corner through benches/spice.py (under signoff: $SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_DIR), share no results and write no cache. Every simulation failure, and
every measure that cannot be made, exits non-zero before any figure is printed.

The cold start: rst_n rises at 20 ns into a cold loop (capacitors empty, tank still); the logic starts
the oscillator, searches the bank, estimates the phase and enables the pump. The run lasts a fixed
number of reference cycles (1800, 12 us: the 10 us row and the 2 us hold after it). The step: the
model in lock at the fitted calibration with the logic's lock-time outputs held, 100 reference
cycles, then the reference steps from 150 to 148.5 MHz for 2 us. Figures (model):
    cold_lock_us       later of the last entry into +-50 ps phase error (held >= 2 us to the end) and
                       the rise of lock, from the release of reset
    phase_entry_us, lock_rise_us   the two instants
    flock_us, cp_en_us  rise of flock and of cp_en, from the release of reset
    code               the baseline code (bank at flock); search_codes: codes the search visited
    vctrl_lock_v       vctrl averaged over the last 1 us
    vctrl_min_v, vctrl_max_v   vctrl's extremes once the pump is enabled
    crossover_mhz, phase_margin_deg   the fitted loop at the lock point, with the half-period delay
    kvco_mhz_per_v, icp_ua   the fitted Kvco and pump current there
    steps, step_cost_us  the cold start's accepted time points and the cost of one
    step_vctrl_min_v, step_vctrl_max_v, step_f_end_mhz, step_undershoot_pct   the step
    run_minutes        the bench's wall time
Before them, the fits: fit_osc_worst_mhz and _ppm (against the points fitted on), div_b_ns (the
middle of b_min_ns and b_max_ns), pfd_early_ps, fit_lpf_worst_pct, lpf_r_kohm, lpf_c1_pf, lpf_c2_pf,
vmid_v, c_vctrl_extra_pf. The loop bench prints the fits it made, the step's figures and model_step_s
(the wall time of the step and of the parts of the fit only it needs), then deck A's figures.

By hand only (refused under signoff): --no-transistors stops `loop` before the transistor deck;
--fit FILE takes an earlier run's model_fit.json; --param NAME=VALUE,... and --rtl DIR compile the
logic otherwise; --cycles N; --plot PNG draws the cold start; --provisional FILE [--force PARTS]
[--cells FILES] stands parameters or cells in for blocks not built yet.
"""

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
from benches.measure import MeasureError, phase_errors  # noqa: E402
from model import deck as D  # noqa: E402
from model import fit as F  # noqa: E402
from model import lock as L  # noqa: E402

CELLS = ["pfd", "cp", "lpf", "osc_core", "coil", "div_cml23", "div_tspc23", "bias", "outbuf"]
COLD_CYCLES = 1800           # 12 us of reference
T_RESET = 20e-9              # rst_n released


class BenchError(RuntimeError):
    """The bench cannot give its figures."""


def compile_osc(folder):
    """model/osc.va compiled by OpenVAF into the run folder; returns the .osdi path."""
    out = Path(folder) / "nagare_osc.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model/osc.va"), "-o", str(out)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if done.returncode or not out.is_file():
        raise BenchError(f"openvaf failed: {done.stdout.decode(errors='replace')[-500:]}")
    return out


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


def cold_start(s, fit, rtl, cycles=COLD_CYCLES, params=()):
    """Run the model's cold start at the corner; return its figures (model)."""
    folder = Path(s.folder)
    osdi = compile_osc(folder)
    image, ports = compile_logic(folder, rtl, params)
    deck = D.loop_deck(fit, s.includes(), osdi, image, ports, cycles, s.vdd, t_reset=T_RESET)
    started = time.monotonic()
    log = spice.run(deck, folder, "cold", minutes=60)
    wall = time.monotonic() - started
    figures = {}
    steps, seconds = run_cost(log)
    figures["steps"] = steps
    figures["step_cost_us"] = (seconds or wall) / steps * 1e6
    more, codes = cold_figures(folder, fit, cycles)
    figures.update(more)
    return figures, codes


def cold_figures(folder, fit, cycles=COLD_CYCLES):
    """The cold start's figures from its record (loop.vcd, loop.raw) in folder (model)."""
    folder = Path(folder)
    figures = {}
    waves = L.read_vcd(folder / "loop.vcd")
    raw = spice.read_raw(folder / "loop.raw")
    t, vctrl, flag = raw["time"], raw["v(vctrl)"], raw["v(flag)"]
    t_end = float(t[-1])
    if t_end < cycles / F.F_REF * 0.999:
        raise BenchError(f"the run stopped at {t_end * 1e6:.3f} us")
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
        raise BenchError(f"no lock figure: {err} (search codes {codes}; {events or 'no flock'})") from None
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
    osdi = compile_osc(folder)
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


def measure(s, provisional=None, force=(), parts=F.PARTS, fit=None):
    """Measure the named parts at the corner and fit (into fit when given); write model_fit.json into
    the run folder."""
    fit = F.measure(s, provisional, force, parts, fit)
    (Path(s.folder) / "model_fit.json").write_text(json.dumps(fit, indent=1))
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


# The loop bench runs the model's -1 % step (for the comparison with the transistors' step) when it
# costs under 2 minutes with the parts of the fit that only it needs (pump, pfd, lpf, preset, vctrl
# load): measured at tt on this machine, 90 s (see the model's documentation, Cost).
STEP_IN_LOOP = True

DEV_OPTIONS = ("--provisional", "--force", "--fit", "--rtl", "--param", "--cycles", "--plot", "--no-transistors")


def main(argv):
    if not argv or argv[0] not in ("model", "loop"):
        print(__doc__, file=sys.stderr)
        return 2
    command, rest = argv[0], argv[1:]
    dev_fit = rest[rest.index("--provisional") + 1] if "--provisional" in rest else None
    rtl = rest[rest.index("--rtl") + 1] if "--rtl" in rest else ROOT / "rtl"
    dev = any(a in rest for a in DEV_OPTIONS)
    if dev and os.environ.get("SIGNOFF_HEADER"):
        print(", ".join(DEV_OPTIONS) + " are for development by hand, never under signoff", file=sys.stderr)
        return 2
    transistors = command == "loop" and "--no-transistors" not in rest
    if transistors:
        if not (ROOT / "benches/deck_a.py").is_file():
            print("loop bench failed: benches/deck_a.py does not exist yet, so the transistor decks "
                  "(run_transistor_decks) cannot run", file=sys.stderr)
            return 3
        from benches import deck_a
    # the model bench fits every part; the loop bench first the parts a transistor deck asks for
    parts = F.PARTS if command == "model" else F.DECK_PARTS
    figures = {}
    try:
        started = time.monotonic()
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
            provisional = json.loads(Path(dev_fit).read_text())
            fit = measure(s, provisional, force, parts)
            print("provisional parts:", ", ".join(fit.get("provisional", [])) or "none", file=sys.stderr)
        elif "--fit" in rest:
            # DEVELOPMENT by hand: the fit of an earlier run, for experiments on the logic
            s = spice.setup(command, CELLS, rest)
            fit = F.Fit(json.loads(Path(rest[rest.index("--fit") + 1]).read_text()))
            print("DEVELOPMENT RUN: the fit of", rest[rest.index("--fit") + 1], file=sys.stderr)
        else:
            s = spice.setup(command, CELLS, rest)
            fit = measure(s, parts=parts)
        print(f"{command}: fit of {', '.join(parts)} in {time.monotonic() - started:.0f} s", file=sys.stderr)
        if command == "loop":
            if STEP_IN_LOOP:
                # the model's answer to the -1 % reference step, for the comparison with the
                # transistors' step: the rest of the fit, then the step run
                begun = time.monotonic()
                if dev_fit:
                    fit = measure(s, provisional, force, F.PARTS, fit)
                elif "--fit" not in rest:
                    fit = measure(s, parts=F.PARTS, fit=fit)
                if F.missing_parts(fit):
                    raise BenchError(f"the fit lacks {', '.join(F.missing_parts(fit))}: the step needs "
                                     "every part")
                fit["model_step"] = model_step(s, fit)
                figures.update(step_figures(fit["model_step"]))
                figures["model_step_s"] = time.monotonic() - begun
            lines = F.report(fit)
            if transistors:
                figures.update(deck_a.run_transistor_decks(s, fit))
        else:
            lines = F.report(fit)
            cycles = int(rest[rest.index("--cycles") + 1]) if "--cycles" in rest else COLD_CYCLES
            params = rest[rest.index("--param") + 1].split(",") if "--param" in rest else ()
            figures, codes = cold_start(s, fit, rtl, cycles, params)
            figures.update(step_figures(model_step(s, fit)))
            print("search codes: " + " ".join(f"{c}@{(t - T_RESET) * 1e6:.3f}us" for t, c in codes),
                  file=sys.stderr)
            if "--plot" in rest:
                plot_cold(s.folder, rest[rest.index("--plot") + 1],
                          f"python3 model/pll.py model --corner {s.corner}: loop model fitted to the\n"
                          f"schematic cells (estimated wire loads), {s.corner}; lock "
                          f"{figures['cold_lock_us']:.2f} us")
        figures["run_minutes"] = (time.monotonic() - started) / 60
    except (spice.SpiceError, F.FitError, L.LockError, D.DeckError, MeasureError, BenchError) as err:
        print(f"{command} bench failed: {err}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
