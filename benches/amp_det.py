import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice  # noqa: E402
from benches.measure import MeasureError, average_power, edges  # noqa: E402

CELLS = ("amp_det", "bias")
TARGET = 0.75           # V differential peak at the tank
F_TANK = 4.5e9
T_REF = 1 / 150e6
R_SOURCE = 50           # ohm a side, tank and clock alike
EDGE = 50e-12
FIT_PERIODS = 2         # tank periods in each amplitude fit

# amplitude ramps, up then down: (span as a share of the centre, cycles each way, largest step)
WARM_CYCLES = 3
COARSE = (0.22, 30, 15e-12)
FINE = (0.03, 25, 10e-12)

# amplitude steps around the threshold
STEP_SHARE = 0.10
HOLD_CYCLES = 6
STANDBY_CYCLES = 3
CODE_DELAY = 0.3e-9     # s after the logic's rising edge at which the tail code, and so the tank, moves
LOW = 0.1               # share of vdd below which amp_high counts as low


# ---- MEASUREMENT

def sine_amplitude(t, v, freq, t0, t1):
    """Peak of v's component at freq, fitted over the whole periods that end at t1."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3 or not np.all(np.isfinite(v)):
        raise MeasureError("an amplitude needs equal, finite time and value arrays")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the time axis does not increase")
    periods = int(np.floor((t1 - t0) * freq + 1e-9))
    if periods < 1:
        raise MeasureError(f"the window [{t0}, {t1}] holds no whole period")
    start = t1 - periods / freq
    if start < t[0] or t1 > t[-1]:
        raise MeasureError(f"the window [{start}, {t1}] is not inside the run [{t[0]}, {t[-1]}]")
    inside = (t >= start) & (t <= t1)
    if np.count_nonzero(inside) < 8 * periods:
        raise MeasureError(f"{np.count_nonzero(inside)} samples over {periods} periods are too few for a fit")
    # the samples themselves, not an interpolation, which would lose 1 % at 10 ps steps
    phase = 2 * np.pi * freq * t[inside]
    basis = np.column_stack([np.ones_like(phase)] + [f(n * phase) for n in (1, 2, 3) for f in (np.sin, np.cos)])
    coefficients = np.linalg.lstsq(basis, v[inside], rcond=None)[0]
    return float(np.hypot(coefficients[1], coefficients[2]))


def logic_levels(t, v, times, vdd):
    """v at each of times as 0 or 1; a value between 20 % and 80 % of vdd raises MeasureError."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    times = np.asarray(times, float)
    if len(times) == 0:
        raise MeasureError("no sampling instants")
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasureError("a sampling instant lies outside the run")
    values = np.interp(times, t, v)
    unsure = (values > 0.2 * vdd) & (values < 0.8 * vdd)
    if np.any(unsure):
        raise MeasureError(f"no logic level at {times[unsure][0] * 1e9:.3f} ns ({values[unsure][0]:.3f} V)")
    return (values >= 0.5 * vdd).astype(int)


def threshold_crossing(amplitudes, decisions):
    """Amplitude at which the decisions of one ramp turn over, and the ramp's step there.

    A rising ramp must read 0 then 1, a falling one 1 then 0, with one change only.
    """
    amplitudes = np.asarray(amplitudes, float)
    decisions = np.asarray(decisions)
    if amplitudes.shape != decisions.shape or len(amplitudes) < 2:
        raise MeasureError("a threshold needs two decisions or more, each with its amplitude")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError("decisions must be 0 or 1")
    steps = np.diff(amplitudes)
    if np.all(steps > 0):
        rising = True
    elif np.all(steps < 0):
        rising = False
    else:
        raise MeasureError("the amplitudes of a ramp must move one way")
    changes = np.nonzero(np.diff(decisions))[0]
    if len(changes) == 0:
        raise MeasureError(f"no change of decision between {amplitudes.min():.4f} and {amplitudes.max():.4f} V")
    if len(changes) > 1:
        raise MeasureError(f"the decision changes {len(changes)} times on one ramp")
    k = changes[0]
    if decisions[k + 1] != int(rising):
        raise MeasureError("the decision falls as the amplitude rises: its sign is swapped")
    return float((amplitudes[k] + amplitudes[k + 1]) / 2), float(abs(amplitudes[k + 1] - amplitudes[k]))


def settle_time(t, v, level, t_step, t_end, rising):
    """Time from t_step to v's last crossing of level before t_end.

    v must start on the other side of level and end on the side given by rising.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or len(t) < 3:
        raise MeasureError("a settling time needs equal time and value arrays")
    if not (t[0] < t_step < t_end <= t[-1]):
        raise MeasureError(f"the window [{t_step}, {t_end}] is not inside the run")
    before = np.interp(t_step, t, v)
    if (before > level) == rising:
        raise MeasureError("already on the new side before the step")
    window = (t >= t_step) & (t <= t_end)
    tail = v[window][-max(3, np.count_nonzero(window) // 10):]
    if np.any((tail > level) != rising):
        raise MeasureError("not on the new side at the end of the window")
    crossings = edges(t, v, level, rising, t_step, t_end)
    if len(crossings) == 0:
        raise MeasureError("no crossing after the step")
    return float(crossings[-1] - t_step)


def edges_to_right(edge_times, values, t_step, expected):
    """Count of edges after t_step up to the first from which every value equals expected."""
    edge_times, values = np.asarray(edge_times, float), np.asarray(values)
    if edge_times.shape != values.shape:
        raise MeasureError("one value for each edge")
    after = edge_times > t_step
    if not np.any(after):
        raise MeasureError("no edge after the step")
    right = values[after] == expected
    if not right[-1]:
        raise MeasureError("the last edge before the next step is still wrong")
    wrong = np.nonzero(~right)[0]
    return int(wrong[-1] + 2) if len(wrong) else 1


def slowest(results):
    """(largest time, largest edge count) of a list of (time, edge count) pairs."""
    if not results:
        raise MeasureError("no step to judge")
    return max(r[0] for r in results), max(r[1] for r in results)


def error_pct(value, target):
    if target <= 0 or not np.isfinite(value):
        raise MeasureError("an error needs a finite value and a positive target")
    return 100.0 * (value - target) / target


# ---- DECKS

# the bias cell, its other outputs into diodes of their blocks' sizes
BIAS = """xbias vlogic ib_cp ib_osc ib_div ib_buf ib_det vmid vlogic 0 bias
xlcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
xlosc ib_osc ib_osc 0 0 sg13_lv_nmos w=5u l=1u
xldiv ib_div ib_div 0 0 sg13_lv_nmos w=5u l=1u
xlbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=5u l=1u"""


def testbench(s, envelope, en_low_at=None):
    """The cell on a stand-in tank whose differential peak follows the PWL envelope [(t, V), ...]."""
    v = s.vdd
    points = " ".join(f"{t:.6g} {a:.6g}" for t, a in envelope)
    enable = f"pwl(0 0 {en_low_at:.6g} 0 {en_low_at + EDGE:.6g} {v})" if en_low_at else "0"
    omega = 2 * np.pi * F_TANK
    return f"""{s.includes()}
vdd vdd 0 {v}
vlogic vlogic 0 {v}
* BIAS
{BIAS}
videt ib_det ibias 0
* TANK
venv envelope 0 pwl({points})
btp tp 0 v={v} + v(envelope) / 2 * sin({omega:.9g} * time)
btn tn 0 v={v} - v(envelope) / 2 * sin({omega:.9g} * time)
rtp tp inp {R_SOURCE}
rtn tn inn {R_SOURCE}
* REFERENCE CLOCK
vref refsrc 0 pulse(0 {v} {T_REF / 2:.6g} {EDGE} {EDGE} {T_REF / 2 - EDGE:.6g} {T_REF:.6g})
rref refsrc refin {R_SOURCE}
xrefbuf clk refin vlogic 0 sg13g2_buf_2
* ENABLE
ven ena 0 {enable}
xien en ena vlogic 0 sg13g2_inv_1
xdut inp inn clk en ibias amp_high vdd 0 amp_det
* the logic's flop
xseen seen clk amp_high vlogic vlogic 0 sg13g2_dfrbpq_1
"""


def transient(s, envelope, stop, step, en_low_at=None):
    return f"""* amp_det bench: tank envelope against the threshold
{testbench(s, envelope, en_low_at)}
.options method=trap
.control
tran {step:.3g} {stop:.6g} 0 {step:.3g}
set filetype=binary
write run.raw v(inp) v(inn) v(clk) v(en) v(amp_high) v(seen) v(xdut.q) v(xdut.hs) v(xdut.rep) i(vdd) i(videt)
.endc
"""


def ac_deck(s):
    v = s.vdd
    omega = 2 * np.pi * F_TANK
    return f"""* amp_det bench: input capacitance a side at the tank's common mode
{s.includes()}
vdd vdd 0 {v}
vlogic vlogic 0 {v}
{BIAS}
vtp inp 0 dc {v} ac 0.5
vtn inn 0 dc {v} ac 0.5 180
vclk clk 0 0
xdut inp inn clk vlogic ib_det amp_high vdd 0 amp_det
.control
ac lin 1 {F_TANK:.6g} {F_TANK:.6g}
let cin_p = imag(-vtp#branch / 0.5) / {omega:.9g}
let cin_n = imag(-vtn#branch / -0.5) / {omega:.9g}
print cin_p cin_n
.endc
"""


# ---- RUNS

def read(folder, stem):
    raw = spice.read_raw(Path(folder) / "run.raw")
    names = ("time", "v(inp)", "v(inn)", "v(clk)", "v(amp_high)", "v(seen)", "v(xdut.q)",
             "v(xdut.hs)", "v(xdut.rep)", "i(vdd)", "i(videt)")
    missing = [n for n in names if n not in raw]
    if missing:
        raise spice.SpiceError(f"{stem}: run.raw lacks {', '.join(missing)}")
    return raw


def decisions(raw, vdd, t_from):
    """(decision instant, amplitude there, amp_high at the next rising edge) for each edge after t_from.

    The cell decides on clk's falling edge; the logic's flop takes amp_high on the rising edge after
    it and must read the same value.
    """
    t = raw["time"]
    clk = raw["v(clk)"]
    rises = edges(t, clk, vdd / 2, True, t_from, t[-1] - T_REF / 2)
    falls = edges(t, clk, vdd / 2, False, t_from - T_REF, None)
    diff = raw["v(inp)"] - raw["v(inn)"]
    held = logic_levels(t, raw["v(amp_high)"], rises - 0.1e-9, vdd)
    seen = logic_levels(t, raw["v(seen)"], rises + T_REF / 2 - 0.2e-9, vdd)
    if np.any(held != seen):
        raise MeasureError("the logic's flop took another value than amp_high held at its edge")
    rows = []
    for rise, value in zip(rises, held):
        before = falls[falls < rise]
        if len(before) == 0:
            continue
        instant = before[-1]
        rows.append((instant, sine_amplitude(t, diff, F_TANK, instant - FIT_PERIODS / F_TANK, instant), value))
    return rows


def ramp(s, centre, plan, stem):
    """Threshold from one ramp up and down around centre: (threshold, resolution, hysteresis, raw, window)."""
    span, cycles, step = plan
    low, high = centre * (1 - span), centre * (1 + span)
    t_up = WARM_CYCLES * T_REF
    t_top = t_up + cycles * T_REF
    t_down = t_top + cycles * T_REF
    stop = t_down + T_REF
    envelope = [(0, low), (t_up, low), (t_top, high), (t_down, low), (stop, low)]
    folder = Path(s.folder) / stem
    spice.run(transient(s, envelope, stop, step), folder, stem)
    raw = read(folder, stem)
    rows = decisions(raw, s.vdd, t_up)
    up = [(a, d) for instant, a, d in rows if t_up < instant <= t_top]
    down = [(a, d) for instant, a, d in rows if t_top < instant <= t_down]
    rise, rise_step = threshold_crossing(*zip(*up))
    fall, fall_step = threshold_crossing(*zip(*down))
    return (rise + fall) / 2, max(rise_step, fall_step), rise - fall, raw, (t_up, t_down)


def steps(s, threshold):
    """Settling after a step up and a step down of the envelope, then the standby check."""
    low, high = threshold * (1 - STEP_SHARE), threshold * (1 + STEP_SHARE)
    first_rise = T_REF / 2
    t_up = first_rise + WARM_CYCLES * T_REF + CODE_DELAY
    t_down = t_up + HOLD_CYCLES * T_REF
    t_off = t_down + HOLD_CYCLES * T_REF
    stop = t_off + STANDBY_CYCLES * T_REF
    envelope = [(0, low), (t_up, low), (t_up + EDGE, high), (t_down, high), (t_down + EDGE, low), (stop, low)]
    folder = Path(s.folder) / "steps"
    spice.run(transient(s, envelope, stop, FINE[2], en_low_at=t_off), folder, "steps")
    raw = read(folder, "steps")
    t = raw["time"]
    rises = edges(t, raw["v(clk)"], s.vdd / 2, True, first_rise + T_REF / 2, t_off)
    held = logic_levels(t, raw["v(amp_high)"], rises - 0.1e-9, s.vdd)
    results = []
    for t_step, t_end, expected in ((t_up, t_down, 1), (t_down, t_off, 0)):
        ns = settle_time(t, raw["v(xdut.q)"], s.vdd / 2, t_step, t_end, bool(expected))
        inside = (rises > t_step) & (rises <= t_end)
        results.append((ns, edges_to_right(rises[inside], held[inside], t_step, expected)))
    standby = (t > t_off + 1e-9)
    standby_ok = int(np.max(raw["v(amp_high)"][standby]) < LOW * s.vdd)
    drawn = -raw["i(vdd)"] + raw["i(videt)"]
    off = average_power(t, drawn, 1.0, t[-1] - T_REF, t[-1])
    return slowest(results), standby_ok, off


def input_capacitance(s):
    log = spice.run(ac_deck(s), Path(s.folder) / "ac", "ac")
    found = spice.measures(log, ("cin_p", "cin_n"))
    values = list(found.values())
    if min(values) <= 0:
        raise MeasureError(f"an input reads no capacitance ({values})")
    return max(values)


def main(argv):
    s = spice.setup("amp_det", CELLS, argv)
    start = time.time()
    figures = {}
    coarse, _, _, raw, (t0, t1) = ramp(s, TARGET, COARSE, "coarse")
    figures["power_mw"] = average_power(raw["time"], -raw["i(vdd)"] + raw["i(videt)"], s.vdd, t0, t1) * 1e3
    threshold, resolution, hysteresis, _, _ = ramp(s, coarse, FINE, "fine")
    figures["threshold_v"] = threshold
    figures["threshold_error_pct"] = error_pct(threshold, TARGET)
    figures["threshold_error_abs_pct"] = abs(figures["threshold_error_pct"])
    figures["resolution_mv"] = resolution * 1e3
    figures["hysteresis_mv"] = hysteresis * 1e3
    if "--threshold" not in argv:
        (settle, cycles), standby_ok, off = steps(s, threshold)
        figures["settle_ns"] = settle * 1e9
        figures["settle_cycles"] = cycles
        figures["standby_ok"] = standby_ok
        figures["off_ua"] = off * 1e6
        figures["input_c_ff"] = input_capacitance(s) * 1e15
    figures["run_s"] = time.time() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SpiceError, MeasureError) as error:
        print(f"amp_det bench failed: {error}", file=sys.stderr)
        sys.exit(1)
