import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice, tail  # noqa: E402
from benches.measure import MeasureError, average_power, duty, edges, frequency  # noqa: E402

CELLS = ("outbuf", "osc_core", "coil", "bias", "div_cml23")
CODE = 32               # bank code: near 4.5 GHz at 0.65 V on the oscillator bench at tt
VCTRL = 0.65
KICK = 0.04             # V either side of the tank's operating point at t = 0
# The AC-coupled bias points settle in cascade after the tank starts, slowest at ss_cold. Each time is
# about 1.5 ns past the last sample seen within 0.02 % of a 30 ns run; a corner not listed gets
# the longest.
SETTLE = {"tt": 7e-9, "ss": 12e-9, "ff": 3.5e-9, "ss_cold": 16e-9}
CYCLES = 16
DRIFT = 0.04            # % duty, second half of the cycles against the first; more fails the run
STEPS_PER_CYCLE = 50
TRTOL = 20              # with 50 steps a cycle, within 0.012 % of the duty at 100 steps and trtol 7
F_MAX = 5.0e9           # time step bound: above the tank's frequency at this code at every corner (4.74 GHz at ss_bcs)
F_MIN = 4.3e9           # run length bound: below the tank's frequency at this code at every corner (4.33 GHz at ff_wcs)
R_STATIC = "w=1u l=3.6u"  # rppd, about 1 kOhm
LOW, HIGH = 0.1, 0.9    # rail-to-rail check, share of vdd


def clock_duty(t, v, vdd, t_start, cycles):
    """Duty (%) of v at vdd/2 over `cycles` cycles from its first rising edge after t_start.

    Returns (duty, first edge, last edge). Fewer edges than the cycles asked, or a cycle whose wave
    does not reach below LOW*vdd and above HIGH*vdd, raises MeasureError.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if cycles < 1:
        raise MeasureError("at least one cycle")
    rises = edges(t, v, vdd / 2, True, t_start, None)
    if len(rises) < cycles + 1:
        raise MeasureError(f"{len(rises)} rising edges after {t_start:.3g} s, {cycles + 1} needed")
    first, last = rises[0], rises[cycles]
    for a, b in zip(rises[:cycles], rises[1:cycles + 1]):
        inside = v[(t >= a) & (t <= b)]
        if inside.size == 0 or inside.min() > LOW * vdd or inside.max() < HIGH * vdd:
            raise MeasureError(f"the cycle at {a:.4g} s is not rail to rail "
                               f"({inside.min() if inside.size else 'no'} to {inside.max() if inside.size else 'no'} V)")
    span = 0.25 * (last - first) / cycles   # a quarter cycle either side keeps exactly these edges
    return duty(t, v, vdd / 2, first - span, last + span), first, last


def settled_duty(t, v, vdd, t_start, cycles, drift_limit):
    """clock_duty over `cycles` cycles, with the change in duty from their first half to their second.

    Returns (duty, drift, first edge, last edge). A drift larger than drift_limit (either sign) raises
    MeasureError: the run has not settled.
    """
    if cycles < 2 or cycles % 2:
        raise MeasureError(f"the settling check needs an even number of cycles (got {cycles})")
    whole, first, last = clock_duty(t, v, vdd, t_start, cycles)
    early, _, middle = clock_duty(t, v, vdd, t_start, cycles // 2)
    late, _, _ = clock_duty(t, v, vdd, middle - 0.25 * (last - first) / cycles, cycles // 2)
    drift = late - early
    if not abs(drift) <= drift_limit:
        raise MeasureError(f"duty still moving: {early:.3f} % then {late:.3f} % over the two halves of "
                           f"{cycles} cycles from {t_start:.3g} s (limit {drift_limit} %)")
    return whole, drift, first, last


def settle_time(corner):
    return SETTLE.get(corner, max(SETTLE.values()))


def stop_time(settle):
    # a cycle to the first rising edge after settle, CYCLES more, and half a cycle to spare
    return settle + (CYCLES + 1.5) / F_MIN


def tank_peak(t, v, t0, t1):
    """Least half peak-to-peak of v over the whole cycles in [t0, t1] (between rising mean crossings)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("no tank samples in the window")
    mean = float(np.mean(v[inside]))
    rises = edges(t, v, mean, True, t0, t1)
    if len(rises) < 2:
        raise MeasureError("the tank does not oscillate in the window")
    return min(float(np.ptp(v[(t >= a) & (t <= b)])) / 2 for a, b in zip(rises[:-1], rises[1:]))


def deck(s, code, settle):
    bits = [(code >> k) & 1 for k in range(6)]
    statics = "\n".join(f"vb{k} b{k}s 0 {{vdd*{bit}}}\nxrb{k} b{k}s b{k} 0 rppd {R_STATIC} b=0"
                        for k, bit in enumerate(bits))
    statics += "\n" + tail.sources(s.corner, "{vdd}")
    divider = """* the divider's first cell on the tank, dividing by 2 (modin, p and rst low through a tie cell)
xtlo lo vda 0 sg13g2_tielo
xdiv outp outn lo dmod lo dout lo ib_div vda 0 div_cml23
* its outputs' loads, estimated: the next TSPC cell's clock, the modulus line
xwdo dout 0 cparasitic c=5f
xwdm dmod 0 cparasitic c=3f"""
    step = 1 / (F_MAX * STEPS_PER_CYCLE)
    stop = stop_time(settle)
    saved = "v(clkp) v(clkn) v(outp) v(outn) i(vdd)"
    return f"""* buffer bench: outbuf on the vco's tank, code {code}, vctrl {VCTRL} V
{s.includes()}
.include "{spice.ROOT / 'cells/vco.spice'}"
* the buffer's own supply (its power is measured), and the supply of the vco and the bias
vdd vdd 0 {{vdd}}
vda vda 0 {{vdd}}
* static controls through 1 kOhm
ven ens 0 {{vdd}}
xren ens en 0 rppd {R_STATIC} b=0
{statics}
xbias en ib_cp ib_osc ib_div ib_buf ib_det vmid vda 0 bias
xmdd ib_det ib_det 0 0 sg13_lv_nmos w=2u l=0.5u
* the charge pump's bias current sinks into the diode its block would give it
xlcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
vvc vcs 0 {VCTRL}
xrvc vcs vctrl 0 rppd {R_STATIC} b=0
xvco outp outn vctrl b0 b1 b2 b3 b4 b5 t0 t1 t2 t3 ib_osc en vda 0 vco
{divider}
xdut outp outn clkp clkn en ib_buf vdd 0 outbuf
* the serialiser's clock pins
xlp clkp 0 cparasitic c=50f
xln clkn 0 cparasitic c=50f
.ic v(outp)={{vdd+{KICK}}} v(outn)={{vdd-{KICK}}}
* At ss, 1.14 V, -40 C the operating point failed gmin and source stepping without a path to ground
* on every node.
.option rshunt=1e12
.options method=trap trtol={TRTOL}
.control
save {saved}
tran {step:.4g} {stop:.4g} 0 {step:.4g}
set filetype=binary
write buffer.raw {saved}
.endc
"""


def main():
    s = spice.setup("buffer", CELLS)
    settle = settle_time(s.corner)
    start = time.time()
    spice.run(deck(s, CODE, settle), s.folder, "buffer")
    run_s = time.time() - start
    raw = spice.read_raw(Path(s.folder) / "buffer.raw")
    try:
        t, clkp, clkn, outp, current = (raw[k] for k in ("time", "v(clkp)", "v(clkn)", "v(outp)", "i(vdd)"))
    except KeyError as missing:
        raise spice.SpiceError(f"buffer.raw lacks {missing}") from None
    duty_p, drift_p, first, last = settled_duty(t, clkp, s.vdd, settle, CYCLES, DRIFT)
    duty_n, drift_n, _, _ = settled_duty(t, clkn, s.vdd, settle, CYCLES, DRIFT)
    power = average_power(t, -current, s.vdd, first, last)
    f = frequency(edges(t, clkp, s.vdd / 2, True, first - 1e-13, last + 1e-13))
    print(f"duty_pct = {duty_p:.4f}")
    print(f"duty_pct = {duty_n:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"f_ghz = {f / 1e9:.4f}")
    print(f"tank_vpk = {tank_peak(t, outp, first, last):.4f}")
    print(f"duty_drift_pct = {drift_p:.4f}")
    print(f"duty_drift_pct = {drift_n:.4f}")
    print(f"run_s = {run_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, MeasureError) as error:
        print(f"buffer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
