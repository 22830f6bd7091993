"""Bias cell bench: output currents against tt, vmid, power, settling from en, start-up from two supply ramps.

    python3 benches/bias.py [--corner tt|ss|ff] [--seed N]

Cells: bias only. Each current output is sunk by a diode-connected kit NMOS, as in the receiving
blocks, through a 0 V ammeter; vmid sees a kit transmission gate into 15 pF (cap_cmim), as in the
charge pump's preset. en comes from a kit inverter driven by a pulse source.

Four transient runs, bounded by their stop times:
  enable: supply steady, en rises at 50 ns, the preset gate closes at 600 ns, stop at 2 us;
  enable again at tt (typical models and passives, 1.2 V, 27 C), nominal, for the reference currents;
  ramp10u, ramp100n: the supply ramps from 0 in 10 us or 100 ns with en tied high through the
  inverter; each must end within 5 % of the enable run's settled currents and vmid.
Prints ib_cp_ua, ib_osc_ua, ib_div_ua, ib_buf_ua, ib_det_ua, current_ratio_min and
current_ratio_max (the lowest and highest of the five outputs' currents over their own tt values),
vmid_v, power_mw, settle_ns (the latest output to stay within 1 % of its final value, from en),
vmid_preset_ns (vmid back within 1 % after the preset gate closes onto 15 pF at 0 V), off_ua
(supply current with en low) and start_ok (1 when both ramps start). A failed run or a measure it
cannot make exits non-zero and prints no figure.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice  # noqa: E402
from benches.measure import MeasureError, average_power  # noqa: E402

OUTPUTS = ("cp", "osc", "div", "buf", "det")
# Receiving diodes, sized as the blocks' own (about 0.45 to 0.55 V at their nominal current, tt).
LOAD_W = {"cp": "2u", "osc": "5u", "div": "5u", "buf": "5u", "det": "2u"}
T_EN, T_PRESET, T_STOP = 50e-9, 600e-9, 2e-6
SETTLE_TOL, START_TOL = 0.01, 0.05


def settle_time(t, v, t0, t1, tol, tail=0.1):
    """Time after t0 from which v stays within tol (relative) of its final value up to t1.

    The final value is the mean over the last `tail` share of [t0, t1]; a waveform that is still
    outside the band inside that share, that drifts by more than a quarter of the band across it, or
    whose final value is zero, has not settled: MeasureError.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3 or not np.all(np.isfinite(v)):
        raise MeasureError("settle_time needs equal, finite time and value arrays of three points or more")
    if np.any(np.diff(t) < 0):
        raise MeasureError("the time axis goes backwards")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"the window [{t0}, {t1}] is not inside the run [{t[0]}, {t[-1]}]")
    inside = (t >= t0) & (t <= t1)
    tw, vw = t[inside], v[inside]
    t_tail = t1 - tail * (t1 - t0)
    final = float(np.mean(vw[tw >= t_tail]))
    if final == 0 or not np.isfinite(final):
        raise MeasureError("the final value is zero: nothing to settle to")
    ends = np.interp([t_tail, t1], t, v)
    if abs(ends[1] - ends[0]) > tol / 4 * abs(final):
        raise MeasureError(f"still drifting ({ends[0]:.4g} to {ends[1]:.4g}) over the final {tail:.0%} of the window")
    out = np.abs(vw - final) > tol * abs(final)
    if not np.any(out):
        return 0.0
    last = int(np.nonzero(out)[0][-1])
    if last == len(tw) - 1 or tw[last + 1] >= t_tail:
        raise MeasureError(f"still outside +-{tol:.0%} of {final:.4g} in the final {tail:.0%} of the window")
    # interpolate the re-entry between the last sample outside and the first inside the band
    edge = final + np.sign(vw[last] - final) * tol * abs(final)
    ta, tb, va, vb = tw[last], tw[last + 1], vw[last], vw[last + 1]
    return float(ta + (edge - va) * (tb - ta) / (vb - va) - t0)


def window_mean(t, v, t0, t1):
    """Mean of v over [t0, t1] (trapezoids)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"the window [{t0}, {t1}] is not inside the run")
    tw = np.concatenate([[t0], t[(t > t0) & (t < t1)], [t1]])
    return float(np.trapezoid(np.interp(tw, t, v), tw) / (t1 - t0))


def started(values, reference, tol):
    """True when every value is within tol (relative) of its reference; both are {name: number}."""
    if not reference or set(values) != set(reference):
        raise MeasureError(f"start check needs the same outputs on both sides ({sorted(values)}, {sorted(reference)})")
    for name, ref in reference.items():
        if ref == 0 or not np.isfinite(values[name]):
            raise MeasureError(f"no usable value for {name}")
    return all(abs(values[name] - ref) <= tol * abs(ref) for name, ref in reference.items())


def current_ratios(values, reference):
    """{output: value / reference} for outputs given as {name: current}; both sides must name the same outputs."""
    if not reference or set(values) != set(reference):
        raise MeasureError(f"ratios need the same outputs on both sides ({sorted(values)}, {sorted(reference)})")
    ratios = {}
    for name, ref in reference.items():
        value = values[name]
        if not (np.isfinite(value) and np.isfinite(ref)):
            raise MeasureError(f"no usable current for {name}")
        if ref <= 0 or value < 0:
            raise MeasureError(f"{name} flows the wrong way ({value:.4g} against {ref:.4g})")
        ratios[name] = value / ref
    return ratios


def ratio_span(ratios):
    """The lowest and the highest of the ratios."""
    if not ratios:
        raise MeasureError("no ratio to judge")
    return min(ratios.values()), max(ratios.values())


def reference_setup(s):
    """The tt point for the same cells, run in a folder of its own inside this run's folder."""
    folder = Path(s.folder) / "tt_reference"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.hand_header("tt"))
    _, vdd, temp, _ = spice.CORNERS["tt"]
    return spice.Setup("tt", vdd, temp, header, s.netlist, folder)


def loads():
    lines = []
    for name in OUTPUTS:
        lines.append(f"vi{name} {name} {name}_l 0")
        lines.append(f"xl{name} {name}_l {name}_l 0 0 sg13_lv_nmos w={LOAD_W[name]} l=1u")
    return "\n".join(lines)


def probes():
    return "v(vmid) " + " ".join(f"i(vi{name})" for name in OUTPUTS)


def enable_deck(s):
    v = s.vdd
    return f"""* bias bench: en rises at {T_EN * 1e9:.0f} ns, preset gate closes at {T_PRESET * 1e9:.0f} ns
{s.includes()}
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
* en through a kit inverter (real edge, real source impedance)
va a 0 pulse({v} 0 {T_EN}s 50p 50p 10u 20u)
xie en a vdrv 0 sg13g2_inv_1
xdut en cp osc div buf det vmid vdd 0 bias
{loads()}
* the charge pump's preset: kit transmission gate into the 15 pF loop capacitor, starting at 0 V
vp pa 0 pulse(0 {v} {T_PRESET}s 50p 50p 10u 20u)
xip preb pa vdrv 0 sg13g2_inv_1
xip2 pre preb vdrv 0 sg13g2_inv_1
xtgn vmid pre vc 0 sg13_lv_nmos w=1u l=0.13u
xtgp vmid preb vc vdrv sg13_lv_pmos w=2u l=0.13u
xclf vc 0 cap_cmim w=100u l=100u
.ic v(vc)=0
.options method=trap
.control
tran 0.1n {T_STOP}s 0 0.5n uic
set filetype=binary
write enable.raw {probes()} i(vdd) v(en) v(xdut.pg) v(xdut.n1) v(xdut.sx) v(xdut.nr) v(xdut.ps) v(xdut.d) v(xdut.r)
.endc
"""


def ramp_deck(s, ramp):
    return f"""* bias bench: supply ramp from 0 V in {ramp * 1e9:g} ns, en tied high through a kit inverter
{s.includes()}
vdd vdd 0 pwl(0 0 10n 0 {10e-9 + ramp}s {{vdd}})
xie en 0 vdd 0 sg13g2_inv_1
xdut en cp osc div buf det vmid vdd 0 bias
{loads()}
.options method=trap
.control
tran {max(ramp / 2000, 0.1e-9)}s {10e-9 + ramp + 1e-6}s 0 {max(ramp / 1000, 0.5e-9)}s uic
set filetype=binary
write ramp.raw {probes()}
.endc
"""


def read(folder, stem):
    raw = spice.read_raw(Path(folder) / f"{stem}.raw")
    try:
        t = raw["time"]
        values = {name: raw[f"i(vi{name})"] for name in OUTPUTS}
        values["vmid"] = raw["v(vmid)"]
    except KeyError as missing:
        raise spice.SpiceError(f"{stem}.raw lacks {missing}") from None
    return t, values, raw


def main():
    s = spice.setup("bias", ["bias"])
    spice.run(enable_deck(s), s.folder, "enable")
    t, values, raw = read(s.folder, "enable")
    figures = {}
    steady = {}
    w0, w1 = T_PRESET - 100e-9, T_PRESET - 10e-9
    for name in OUTPUTS:
        steady[name] = window_mean(t, values[name], w0, w1)
        figures[f"ib_{name}_ua"] = steady[name] * 1e6
    steady["vmid"] = window_mean(t, values["vmid"], w0, w1)

    reference = reference_setup(s)
    spice.run(enable_deck(reference), reference.folder, "enable")
    t_ref, values_ref, _ = read(reference.folder, "enable")
    typical = {name: window_mean(t_ref, values_ref[name], w0, w1) for name in OUTPUTS}
    ratios = current_ratios({name: steady[name] for name in OUTPUTS}, typical)
    figures["current_ratio_min"], figures["current_ratio_max"] = ratio_span(ratios)

    figures["vmid_v"] = window_mean(t, values["vmid"], T_STOP - 100e-9, T_STOP)
    figures["power_mw"] = average_power(t, -raw["i(vdd)"], s.vdd, w0, w1) * 1e3
    figures["off_ua"] = -window_mean(t, raw["i(vdd)"], T_EN - 30e-9, T_EN - 5e-9) * 1e6
    figures["settle_ns"] = max(settle_time(t, values[name], T_EN, T_PRESET - 10e-9, SETTLE_TOL)
                               for name in (*OUTPUTS, "vmid")) * 1e9
    figures["vmid_preset_ns"] = settle_time(t, values["vmid"], T_PRESET, T_STOP, SETTLE_TOL) * 1e9
    ok = True
    for stem, ramp in (("ramp10u", 10e-6), ("ramp100n", 100e-9)):
        folder = Path(s.folder) / stem
        spice.run(ramp_deck(s, ramp), folder, "ramp")
        tr, vr, _ = read(folder, "ramp")
        end = {name: window_mean(tr, vr[name], tr[-1] - 50e-9, tr[-1]) for name in steady}
        ok = started(end, steady, START_TOL) and ok
    figures["start_ok"] = int(ok)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, MeasureError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
