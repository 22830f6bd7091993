import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from model import fit as F  # noqa: E402
from model import pll  # noqa: E402

PARTS = ("osc", "cp", "lpf", "vctrl_load")   # what F.loop_at reads
FIRST_CODE = 32
CODE_STEP = 12e6         # Hz a code in the middle of the bank, until two codes give the slope
SEARCH_RUNS = 8


class MarginError(pll.BenchError):
    """The fit cannot give the loop's margin."""


# ---- LOCK CODE BY BRACKETING ------------------------------------------------------------------

def next_code(seen, f_target=F.F_LOCK):
    """The next code to run at vmid, or None once the code nearest f_target is known.

    seen: {code: frequency at vmid}. Frequency falls as the code rises, so the nearest code is one of
    two neighbours that bracket f_target, or an end of the bank that f_target lies beyond. A bank that
    does not fall with the code cannot be bracketed and is refused."""
    codes = sorted(seen)
    if any(seen[b] >= seen[a] for a, b in zip(codes, codes[1:])):
        raise MarginError("the bank's frequency at vmid does not fall as the code rises: "
                          + ", ".join(f"{c}: {seen[c] / 1e6:.2f} MHz" for c in codes))
    above = [c for c in codes if seen[c] >= f_target]
    below = [c for c in codes if seen[c] < f_target]
    high = max(above) if above else None
    low = min(below) if below else None
    if high is not None and low == high + 1 or high == 63 or low == 0:
        return None
    first, last = (0 if high is None else high + 1), (63 if low is None else low - 1)

    # secant of the two measured codes nearest the target, else the usual step
    near = sorted(codes, key=lambda c: abs(seen[c] - f_target))
    best = near[0]
    step = CODE_STEP
    if len(near) > 1 and near[1] != best:
        step = abs(seen[near[1]] - seen[best]) / abs(near[1] - best) or CODE_STEP
    guess = best + int(round((seen[best] - f_target) / step))
    if guess == best:
        guess += 1 if seen[best] > f_target else -1
    return int(np.clip(guess, first, last))


def nearest(seen, f_target=F.F_LOCK):
    """The measured code nearest f_target, the lower one on a tie (as F.nearest_code)."""
    return min(seen, key=lambda c: (abs(seen[c] - f_target), c))


def code_law(code, table, vref=F.VMID):
    """The oscillator law of one code from its table {vctrl: f}: 1/f^2 at vref in a, G from the table.

    The bank bits are left at zero, so the law answers for this code alone (one_code)."""
    missing = [float(v) for v in F.V_TABLE if round(float(v), 6) not in table]
    if missing:
        raise MarginError(f"code {code}'s table lacks vctrl {missing}")
    freqs = np.array([table[round(float(v), 6)] for v in F.V_TABLE], float)
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise MarginError(f"code {code}'s table holds a frequency that is not a positive number")
    inverse = 1.0 / freqs ** 2
    base = float(inverse[int(round((vref - F.V_LO) / F.V_STEP))])
    return {"a": base, "bk": [0.0] * 6, "g": (inverse - base).tolist(), "vlo": F.V_LO, "vstep": F.V_STEP,
            "vref": vref, "one_code": int(code), "sweep_code": int(code),
            "points": [[int(code), float(v), float(f)] for v, f in zip(F.V_TABLE, freqs)]}


def measure_lock_code(s, first=FIRST_CODE, runs=SEARCH_RUNS):
    """The law of the code nearest F_LOCK at vmid: codes at vmid by the oscillator bench's short ramps
    (as measure_osc's first sweep), bracketing that code, then its whole table (as its second sweep)."""
    osc = F._bench("osc")
    seen, code = {}, first
    for _ in range(runs):
        sub = pll.sub_setup(s, f"osc_c{code}")
        seen[code] = osc.sweep(sub, [code], [F.VMID], cut=osc.SHORT_CUT)[(code, F.VMID)]
        code = next_code(seen)
        if code is None:
            break
    else:
        raise MarginError(f"no bracket of {F.F_LOCK / 1e9} GHz in {runs} codes: "
                          + ", ".join(f"{c}: {f / 1e6:.2f} MHz" for c, f in sorted(seen.items())))
    code = nearest(seen)
    table = osc.sweep(pll.sub_setup(s, "osc_table"), [code], [float(v) for v in F.V_TABLE])
    law = code_law(code, {v: f for (_, v), f in table.items()})
    law["vmid_hz"] = {str(c): f for c, f in sorted(seen.items())}
    law["f_lock"] = F.F_LOCK
    return law


def measure_parts(s):
    """The parts that loop_at reads, the oscillator's and the rest side by side (two ngspice runs)."""
    with ThreadPoolExecutor(2) as pool:
        osc = pool.submit(measure_lock_code, s)
        rest = pool.submit(F.measure, pll.sub_setup(s, "fit_rest"), parts=("cp", "lpf", "vctrl_load"))
        fit = F.Fit(corner=s.corner)
        fit.update({k: v for k, v in rest.result().items() if k != "corner"})
        fit["osc"] = osc.result()
    return fit


# ---- FIGURES ----------------------------------------------------------------------------------

def lock_point(fit):
    """(code, vctrl) at which the model runs in lock: the fit's calibration, or for a one-code law
    that code and its own lock vctrl."""
    try:
        one = fit["osc"].get("one_code")
        if one is None:
            return fit.calibration()
        return int(one), F.lock_vctrl(fit["osc"], int(one))
    except (KeyError, TypeError, AttributeError, ValueError, IndexError) as err:
        raise MarginError(f"the fit gives no lock point: {err!r}") from None


def margin_figures(fit, code, vctrl):
    """{phase_margin_deg, crossover_mhz, kvco_mhz_per_v, icp_ua, c1_pf, c2_pf, r_kohm, code, vctrl_v}
    of the fitted loop at (code, vctrl), C2 being all that loads vctrl (model)."""
    missing = F.missing_parts(fit, PARTS)
    if missing:
        raise MarginError(f"the fit lacks {', '.join(missing)}: the loop's margin needs them")
    one = fit["osc"].get("one_code") if isinstance(fit["osc"], dict) else None
    if one is not None and int(one) != int(code):
        raise MarginError(f"the oscillator law holds code {one} alone, not {code}")
    try:
        loop = F.loop_at(fit, code, vctrl)
        figures = {"phase_margin_deg": loop["pm"], "crossover_mhz": loop["fc"] / 1e6,
                   "kvco_mhz_per_v": loop["kvco"] / 1e6, "icp_ua": loop["icp"] * 1e6,
                   "c1_pf": float(fit["lpf"]["c1"]) * 1e12, "c2_pf": loop["c2"] * 1e12,
                   "r_kohm": float(fit["lpf"]["r"]) / 1e3, "code": int(code), "vctrl_v": float(vctrl)}
    except (KeyError, TypeError, AttributeError, ValueError, IndexError) as err:
        raise MarginError(f"the fit's parts give no loop: {err!r}") from None
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise MarginError(f"{', '.join(bad)} not finite")
    if not (figures["kvco_mhz_per_v"] > 0 and figures["icp_ua"] > 0 and figures["c1_pf"] > 0):
        raise MarginError(f"Kvco, Icp and C1 must be positive: {figures}")
    return figures


def bench(s):
    """The model bench's fit when it made one for this netlist and corner in the same sign-off run,
    else the parts measured here. Returns (fit report lines, figures)."""
    folder = Path(s.folder)
    fit = pll.shared_fit(s, folder.parent.parent / "model" / folder.name)
    shared = fit is not None
    started = time.monotonic()
    if not shared:
        fit = measure_parts(s)
    measured = time.monotonic() - started
    figures = margin_figures(fit, *lock_point(fit))
    figures["fit_shared"] = int(shared)
    figures["fit_minutes"] = measured / 60
    if not shared:
        print("margin: codes at vmid " + ", ".join(f"{c}: {f / 1e6:.2f} MHz" for c, f in fit["osc"]["vmid_hz"].items()),
              file=sys.stderr)
    try:
        lines = F.report({name: fit[name] for name in PARTS})
    except (KeyError, TypeError, ValueError, IndexError) as err:
        raise MarginError(f"the fit's report cannot be written: {err!r}") from None
    return lines, figures


def main(argv):
    s = spice.setup("margin", pll.CELLS, argv)
    try:
        lines, figures = bench(s)
    except (spice.SpiceError, F.FitError, MeasureError, pll.BenchError) as err:
        print(f"margin bench failed: {err}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
