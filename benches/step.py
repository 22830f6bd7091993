import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import deck_a, measure, spice  # noqa: E402
from benches import tail as tail_code  # noqa: E402

F_REF = 150e6
T_REF = 1 / F_REF
F_AFTER = 0.99 * F_REF     # the -1 % reference step
N = 30
STEP_HZ = N * (F_REF - F_AFTER)   # 45 MHz at the output
BEFORE = 10                # reference periods before the step
AFTER = 25                 # and after it
TENTH = 10                 # the correction is read in this period after the step
STEPS_PER_CYCLE = 30       # largest step: 1/30 of an oscillator cycle, as deck A
# trtol is 100, not deck A's 20, so that the largest step sets almost every point (about 140 points
# a ns in place of 190), while the tank keeps the warp of 30 steps a cycle. Coarser steps moved the
# start too far: at 24 steps a cycle the tank ran 8 MHz lower and the correction fell by 13 points,
# and at 20 the tank ran 20 MHz high.
TRTOL = 100
T_RELEASE = 10e-9          # divider released; bias and tank start from the operating point
B_MAX = 3e-9               # the first run waits this long for the divider's restart
KICK = 2e-3                # A across the tank for 30 ps after the operating point
RUN_MINUTES = 45
ENABLE_AFTER = 1.5e-9      # cp_en rises this long after the first reference edge
STATE_LEAD = 0.3e-9        # vctrl and C1 are read this long before the step's edge
START_TOLERANCE = 1e-3     # V between the operating point's vctrl and C1 and their .ic


def reference_edges(t_first, f_before=F_REF, f_after=F_AFTER, before=BEFORE, after=AFTER):
    """Rising edges of the reference: `before` periods at f_before from t_first, then `after` at f_after."""
    head = t_first + np.arange(before + 1) / f_before
    return np.concatenate([head, head[-1] + np.arange(1, after + 1) / f_after])


def reference_pwl(edges, vdd, edge=50e-12):
    """PWL text of a 50 % clock whose rising edges are `edges` (the last period repeats once more)."""
    edges = np.asarray(edges, float)
    periods = np.diff(edges)
    if len(edges) < 2 or np.any(periods <= 4 * edge) or edges[0] <= edge:
        raise measure.MeasureError("the reference's edges do not leave room for their ramps")
    rises = np.concatenate([edges, [edges[-1] + periods[-1]]])
    falls = rises[:-1] + np.concatenate([periods, [periods[-1]]]) / 2
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises[:-1], falls):
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return "\n".join(f"+ {t:.9e} {v:.4g}" for t, v in points)


def deck(s, code, vctrl0, edges, t_stop, f_vco, tail):
    names = [f"b{i}" for i in range(6)] + [f"t{i}" for i in range(4)] + [f"p{i}" for i in range(4)] + ["osc_en", "en", "wide", "preset"]
    levels = [(code >> i) & 1 for i in range(6)] + tail_code.bits(s.corner) + [((N - 16) >> i) & 1 for i in range(4)] + [1, 1, 0, 0]
    t_enable = edges[0] + ENABLE_AFTER
    ties = "\n".join(f"v_{name} {name} 0 {'{vdd}' if level else 0}" for name, level in zip(names, levels))
    step = 1 / (f_vco * STEPS_PER_CYCLE)
    return f"""* run T: nagare-spread loop on transistors, started in lock, reference step to {F_AFTER / 1e6:.1f} MHz
{s.includes()}.include "{spice.ROOT}/cells/vco.spice"
.include "{spice.ROOT}/cells/divider.spice"
.include "{spice.ROOT}/cells/nagare_analog.spice"
vsup vdd 0 {{vdd}}
* the bench's own kit cells on their own supply
vbench vddb 0 {{vdd}}

* REFERENCE
* {BEFORE} periods at 150 MHz, then {AFTER} at {F_AFTER / 1e6:.1f} MHz, 50 ps edges through 50 ohm into a kit buffer
vrefsrc refsrc 0 pwl(
{reference_pwl(edges, s.vdd)}
+ )
rref refsrc refin 50
xbref ref refin vddb 0 sg13g2_buf_2

* LOGIC OUTPUTS IN LOCK
* each its own source, so that i(vsup) is the analog blocks' current alone
{ties}
vrst rstn 0 pwl(0 0 {T_RELEASE:.6e} 0 {T_RELEASE + 50e-12:.6e} {{vdd}})
xirst div_rst rstn vddb 0 sg13g2_inv_1
* The pfd's flops come out of the operating point in either state (DN high was seen), so the pump
* stays off until the first edge pair has passed through them and reset them.
vgo go_n 0 pwl(0 {{vdd}} {t_enable:.6e} {{vdd}} {t_enable + 50e-12:.6e} 0)
xigo cp_en go_n vddb 0 sg13g2_inv_1

xdut ref fb clkp clkn vctrl b0 b1 b2 b3 b4 b5 t0 t1 t2 t3 p0 p1 p2 p3 div_rst cp_en preset osc_en en wide early inwin amp_high vdd 0 nagare_analog

{deck_a.LOADS}

* START
* From the operating point with the divider held, vctrl and C1 at the lock point and the core's
* tail at its running mean, which otherwise settles over tens of ns and drags the frequency. A
* current pulse starts the tank. noopiter: a failed first Newton left gmin stepping a start it
* could not recover from, at ss for some vctrl, and gmin stepping from the beginning converges.
.ic v(vctrl)={vctrl0:.5f} v(xdut.c1)={vctrl0:.5f} v(xdut.xvco.xcore.{tail[0]})={tail[1]:.5f}
ikick xdut.outn xdut.outp pwl(0 0 20p 0 30p {KICK:.4g} 50p {KICK:.4g} 60p 0)
.option method=trap
.tran {step:.4e} {t_stop:.6e} 0 {step:.4e}
* batch run: the saved vectors stream to step.raw as the run goes
.save v(ref) v(fb) v(clkp) v(vctrl) v(xdut.c1) i(vsup)
.options acct trtol={TRTOL:g} noopiter
"""


def tail_preset(s, code, vctrl0, f_vco):
    """(tail node, its running mean) of the core at the lock point, from the oscillator bench's held run."""
    from benches import osc
    folder = Path(s.folder) / "hold"
    folder.mkdir(parents=True, exist_ok=True)
    hs = spice.Setup(s.corner, s.vdd, s.temp, s.header, s.netlist, folder, s.seed)
    node = osc.tail_node(Path(s.netlist).read_text())
    record, _, _ = osc.hold_point(hs, code, vctrl0, 1 / (osc.STEPS_PER_CYCLE * 1.1 * f_vco), node, {}, f_vco)
    return node, record["tail"]


def first_feedback(w, vdd, t_release=T_RELEASE):
    """The divider's first rising edge after its release."""
    rises = measure.edges(w["time"], w["v(fb)"], vdd / 2, True, t_release, None)
    if len(rises) == 0:
        raise measure.MeasureError("run T: the divider gave no edge after its release")
    return float(rises[0])


def reference_delay(w, t_source, vdd):
    """How long after its source's edge at t_source the buffered reference crosses vdd/2."""
    rises = measure.edges(w["time"], w["v(ref)"], vdd / 2, True, t_source - 0.2e-9, None)
    if len(rises) == 0 or not 0 < rises[0] - t_source < 0.5e-9:
        raise measure.MeasureError(f"run T: no buffered reference edge within 0.5 ns of its source's at {t_source * 1e9:.3f} ns")
    return float(rises[0] - t_source)


def run(s, fit):
    """Run T at the corner of s from the oscillator fit's calibration; return (figures, state at the step).

    A first run, with the reference's edges placed later than any restart latency, stops before the
    pump is enabled and finds the divider's first edge; the reference's first edge is then placed on
    it (fb on ref), the rest of the start being the same."""
    code, vctrl0 = fit.calibration()
    f_vco = fit.frequency(code, vctrl0)
    tail = tail_preset(s, code, vctrl0, f_vco)
    began = time.monotonic()

    # FIRST EDGE
    late = reference_edges(T_RELEASE + B_MAX + N / f_vco)
    t_pre = late[0] + ENABLE_AFTER - 0.2e-9
    spice.run(deck(s, code, vctrl0, late, t_pre, f_vco, tail), s.folder, "first", minutes=RUN_MINUTES, raw="first.raw")
    w = spice.read_raw(Path(s.folder) / "first.raw")
    check_start(w, vctrl0)
    t_first = first_feedback(w, s.vdd)
    delay = reference_delay(w, late[0], s.vdd)
    print(f"run T: code {code}, vctrl {vctrl0:.4f} V, tail {tail[1]:.4f} V, first fb edge at {t_first * 1e9:.3f} ns, "
          f"reference buffer {delay * 1e12:.1f} ps")

    # THE RUN
    edges = reference_edges(t_first - delay)
    t_stop = edges[-1] + 0.5e-9
    spice.run(deck(s, code, vctrl0, edges, t_stop, f_vco, tail), s.folder, "step", minutes=RUN_MINUTES, raw="step.raw")
    minutes = (time.monotonic() - began) / 60
    w = spice.read_raw(Path(s.folder) / "step.raw")
    check_start(w, vctrl0)
    out, state = figures(w, s.vdd, Path(s.folder))
    out.update({"t_points": len(w["time"]), "t_minutes": minutes, "t_tail_v": tail[1]})
    state["code"] = code
    return out, state


# ---- MEASURES ----------------------------------------------------------------------------------

def check_start(w, vctrl0, tolerance=START_TOLERANCE):
    """Refuse a run whose operating point did not hold vctrl and C1 at the lock point."""
    for name in ("v(vctrl)", "v(xdut.c1)"):
        if name not in w or len(w[name]) == 0:
            raise measure.MeasureError(f"run T wrote no {name}")
        v = float(w[name][0])
        if not abs(v - vctrl0) <= tolerance:
            raise measure.MeasureError(f"run T started with {name} at {v:.4f} V, not at {vctrl0:.4f} V")


def output_phase(edges, times):
    """The output's phase in cycles at `times`, by linear interpolation between its rising edges."""
    edges, times = np.asarray(edges, float), np.asarray(times, float)
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("the output's edges are too few or do not advance")
    if times.min() < edges[0] or times.max() > edges[-1]:
        raise measure.MeasureError("a time lies outside the output's edges: no extrapolation")
    return np.interp(times, edges, np.arange(len(edges), dtype=float))


def period_frequencies(phase_at, marks):
    """Mean frequency over each interval between consecutive marks, from a phase function (cycles)."""
    marks = np.asarray(marks, float)
    if len(marks) < 2 or np.any(np.diff(marks) <= 0):
        raise measure.MeasureError("the marks are too few or do not advance")
    phase = phase_at(marks)
    return np.diff(phase) / np.diff(marks)


def division_errors(fb, out, n=N):
    """Feedback cycles that do not hold exactly n output cycles, and the counts.

    Each feedback cycle's output edges are counted in a window shifted by the fb edges' mean lag
    behind the output edge before them, less half an output period, so that its ends fall between
    output edges whatever the fixed delay from the output to fb."""
    fb, out = np.asarray(fb, float), np.asarray(out, float)
    if len(fb) < 2 or len(out) < 2 * n:
        raise measure.MeasureError(f"too few edges to count: {len(fb)} fb, {len(out)} output")
    inside = fb[(fb > out[0]) & (fb <= out[-1])]
    if len(inside) < 2:
        raise measure.MeasureError("fewer than two fb edges lie inside the output's edges")
    before = out[np.searchsorted(out, inside) - 1]
    period = float(np.median(np.diff(out)))
    shift = float(np.median(inside - before)) - period / 2
    ends = inside - shift
    counts = np.diff(np.searchsorted(out, ends))
    return int(np.count_nonzero(counts != n)), counts


def figures(w, vdd, folder=None):
    """Run T's figures, and its state at the step for the model (transistors)."""
    t = w["time"]
    half = vdd / 2
    ref = measure.edges(t, w["v(ref)"], half)
    fb = measure.edges(t, w["v(fb)"], half)
    out = measure.edges(t, w["v(clkp)"], half)
    if len(ref) < BEFORE + AFTER + 1:
        raise measure.MeasureError(f"run T gave {len(ref)} reference edges, {BEFORE + AFTER + 1} asked")
    ref = ref[:BEFORE + AFTER + 1]
    errors, counts = division_errors(fb[fb >= ref[0] - 0.5 * T_REF], out)
    f = period_frequencies(lambda x: output_phase(out, x), ref)
    f_before = (output_phase(out, ref[BEFORE]) - output_phase(out, ref[0])) / (ref[BEFORE] - ref[0])
    after = f[BEFORE:]
    offsets = measure.phase_errors(ref, fb)
    t_state = ref[BEFORE] - STATE_LEAD
    window = (t >= ref[0]) & (t <= ref[BEFORE])
    state = {"offset_s": float(offsets[BEFORE]),
             "vctrl_v": float(np.interp(t_state, t, w["v(vctrl)"])),
             "c1_v": float(np.interp(t_state, t, w["v(xdut.c1)"])),
             "vctrl_mean_v": float(np.trapezoid(w["v(vctrl)"][window], t[window]) / (t[window][-1] - t[window][0])),
             "f_before_hz": float(f_before), "f_after_hz": after.tolist()}
    power = measure.average_power(t, -w["i(vsup)"], vdd, ref[0], ref[BEFORE])
    if folder is not None:
        np.savetxt(Path(folder) / "step_frequency.csv", np.column_stack([ref[:-1], f]), delimiter=",",
                   header="period_start_s,f_out_hz (run T)")
    figures_ = {"count_errors": errors, "fb_counts_min": int(counts.min()), "fb_counts_max": int(counts.max()),
                "power_analog_mw": power * 1e3, "start_offset_ps": offsets[0] * 1e12,
                "step_offset_ps": offsets[BEFORE] * 1e12, "f_before_mhz": f_before / 1e6,
                "f_tenth_mhz": after[TENTH - 1] / 1e6,
                "correction_pct": correction(f_before, after)}
    return figures_, state


def correction(f_before, after, tenth=TENTH, step=STEP_HZ):
    """How far the output moved toward the new target by the tenth period after the step, % of the step."""
    after = np.asarray(after, float)
    if len(after) < tenth or not np.all(np.isfinite(after)) or not np.isfinite(f_before):
        raise measure.MeasureError(f"the correction needs {tenth} finite periods after the step")
    return float(100 * (f_before - after[tenth - 1]) / step)


def step_error(transistors, model, step=STEP_HZ):
    """Largest gap between two lists of per-period output frequencies after the step, % of the step."""
    a, b = np.asarray(transistors, float), np.asarray(model, float)
    if a.shape != b.shape or a.ndim != 1 or len(a) == 0 or not np.all(np.isfinite(a + b)):
        raise measure.MeasureError(f"the two runs' periods do not pair ({a.shape}, {b.shape})")
    return float(100 * np.max(np.abs(a - b)) / step)
