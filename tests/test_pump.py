"""Known answers for the pump bench's measurements, and inputs that must be refused."""

import numpy as np
import pytest

from benches.measure import MeasureError
from benches.pump import (bisect, filter_from_admittance, high_times, icp_for_crossover, loop_gain, loop_margin_z,
                          loop_margin, mismatch_pct, overlap_times, settle_time, spur_dbc, tone_amplitude,
                          transistor_count)

F = 150e6


def ripple(amplitude, drift=0.0, periods=8, points=2000, phase=0.3, jitter=False):
    """0.65 V + a sine at 150 MHz + a linear drift (V a period) + a 2nd harmonic, on a time axis."""
    n = periods * points
    t = np.linspace(0, periods / F, n + 1)
    if jitter:   # uneven steps, as a simulator's
        t = np.sort(np.concatenate([t[[0, -1]], np.random.default_rng(1).uniform(0, periods / F, n - 1)]))
    v = (0.65 + amplitude * np.sin(2 * np.pi * F * t + phase) + drift * F * t
         + 0.3 * amplitude * np.sin(4 * np.pi * F * t))
    return t, v


def test_tone_gives_back_a_known_amplitude():
    t, v = ripple(2e-3)
    assert tone_amplitude(t, v, F, 0.0, 8) == pytest.approx(2e-3, rel=1e-4)
    t, v = ripple(2e-3, jitter=True)
    assert tone_amplitude(t, v, F, 0.0, 8) == pytest.approx(2e-3, rel=1e-3)


def test_tone_ignores_drift_and_other_harmonics():
    t, v = ripple(1e-3, drift=0.5e-3)          # the drift per period is half the tone's amplitude
    assert tone_amplitude(t, v, F, 0.0, 8) == pytest.approx(1e-3, rel=1e-3)
    t, v = ripple(0.0, drift=0.5e-3)
    assert tone_amplitude(t, v, F, 0.0, 8) < 1e-9
    # the ripple's second harmonic (0.3 of the tone) is in every case above and does not leak


def test_tone_catches_a_factor_of_two():
    t, v = ripple(1e-3)
    _, v2 = ripple(2e-3)
    ratio = tone_amplitude(t, v2, F, 0.0, 6) / tone_amplitude(t, v, F, 0.0, 6)
    assert ratio == pytest.approx(2.0, rel=1e-4)


def test_spur_formula_and_its_6_db_steps():
    # Kvco 300 MHz/V, V1 1 mV: beta/2 = 1e-3 -> -60 dBc
    assert spur_dbc(300e6, 1e-3, 150e6) == pytest.approx(-60.0, abs=1e-9)
    assert spur_dbc(300e6, 2e-3, 150e6) - spur_dbc(300e6, 1e-3, 150e6) == pytest.approx(6.0206, abs=1e-3)
    assert spur_dbc(600e6, 1e-3, 150e6) - spur_dbc(300e6, 1e-3, 150e6) == pytest.approx(6.0206, abs=1e-3)
    assert spur_dbc(300e6, 1e-3, 300e6) == pytest.approx(-66.0206, abs=1e-3)


def test_mismatch_takes_the_worst_in_either_order_and_sign():
    a = {0.3: (100e-6, 102e-6), 0.6: (100e-6, 100e-6), 0.9: (101e-6, 100e-6)}
    assert mismatch_pct(a, 0.3, 0.9) == pytest.approx(200 * 2 / 202, rel=1e-9)
    b = {0.3: (101e-6, 100e-6), 0.6: (100e-6, 100e-6), 0.9: (100e-6, 102e-6)}
    assert mismatch_pct(b, 0.3, 0.9) == pytest.approx(200 * 2 / 202, rel=1e-9)
    c = {0.3: (104e-6, 100e-6), 0.6: (100e-6, 100.5e-6)}
    assert mismatch_pct(c, 0.3, 0.9) == pytest.approx(200 * 4 / 204, rel=1e-9)
    # points outside the window do not count
    assert mismatch_pct({0.2: (110e-6, 100e-6), 0.5: (100e-6, 101e-6)}, 0.3, 0.9) == pytest.approx(200 / 201, rel=1e-9)


def test_loop_margin_of_the_first_cut():
    # the design review's figures for Icp 150 uA, Kvco 200 MHz/V, N 30, R 18.8k, C1 14.6p, C2 0.61p
    fc, pm = loop_margin(150e-6, 200e6, 30, 18.8e3, 14.6e-12, 0.61e-12, 150e6)
    assert fc == pytest.approx(2.87e6, rel=5e-3)
    assert 63.0 < pm < 64.5
    # without the sampling delay the margin is the textbook atan(wc R C1) - atan(wc R Cs)
    fc0, pm0 = loop_margin(150e-6, 200e6, 30, 18.8e3, 14.6e-12, 0.61e-12, 1e18)
    cs = 14.6e-12 * 0.61e-12 / 15.21e-12
    w = 2 * np.pi * fc0
    assert pm0 == pytest.approx(np.degrees(np.arctan(w * 18.8e3 * 14.6e-12) - np.arctan(w * 18.8e3 * cs)), abs=1e-6)
    assert pm0 - pm == pytest.approx(180 * fc / 150e6, rel=1e-3)   # the delay: 360 fc T / 2
    # four times the gain moves the crossover up, and by less than 4x (the zero flattens the slope)
    fc4, _ = loop_margin(600e-6, 200e6, 30, 18.8e3, 14.6e-12, 0.61e-12, 150e6)
    assert 2 * fc < fc4 < 4 * fc


def test_icp_for_crossover_inverts_loop_margin():
    icp = icp_for_crossover(3.0e6, 390e6, 30, 10e3, 26e-12, 1.3e-12, 150e6)
    fc, _ = loop_margin(icp, 390e6, 30, 10e3, 26e-12, 1.3e-12, 150e6)
    assert fc == pytest.approx(3.0e6, rel=1e-6)
    assert abs(loop_gain(3.0e6, icp, 390e6, 30, 10e3, 26e-12, 1.3e-12, 150e6)) == pytest.approx(1.0, rel=1e-9)
    # twice the Kvco needs half the current
    assert icp_for_crossover(3.0e6, 780e6, 30, 10e3, 26e-12, 1.3e-12, 150e6) == pytest.approx(icp / 2, rel=1e-9)


def test_filter_fit_gives_back_r_c1_c2():
    r, c1, c2 = 10.2e3, 26e-12, 1.25e-12
    y = [1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1) for w in (2 * np.pi * 0.3e6, 2 * np.pi * 30e6)]
    fit = filter_from_admittance(0.3e6, y[0], 30e6, y[1])
    assert fit == pytest.approx((r, c1, c2), rel=1e-6)


def test_pulse_widths_and_overlap():
    t = np.linspace(0, 20e-9, 20001)
    up = np.where((t % 5e-9 > 1e-9) & (t % 5e-9 < 1.6e-9), 1.2, 0.0)
    dn = np.where((t % 5e-9 > 1.1e-9) & (t % 5e-9 < 1.6e-9), 1.2, 0.0)
    assert high_times(t, up, 0.6, 0, 20e-9) == pytest.approx(np.full(4, 0.6e-9), abs=2e-12)
    assert high_times(t, dn, 0.6, 0, 20e-9) == pytest.approx(np.full(4, 0.5e-9), abs=2e-12)
    assert overlap_times(t, up, dn, 0.6, 0, 20e-9) == pytest.approx(np.full(4, 0.5e-9), abs=2e-12)
    assert overlap_times(t, dn, up, 0.6, 0, 20e-9) == pytest.approx(np.full(4, 0.5e-9), abs=2e-12)


def test_bisect_keeps_the_half_with_the_flip():
    assert bisect(0.0, 1.0, True, True) == (0.5, 1.0)
    assert bisect(0.0, 1.0, False, True) == (0.0, 0.5)
    lo, hi = -0.8e-9, 0.0
    for _ in range(20):                      # a flip at -0.3 ns, early high below it
        lo, hi = bisect(lo, hi, (lo + hi) / 2 < -0.3e-9, True)
    assert (lo + hi) / 2 == pytest.approx(-0.3e-9, abs=1e-15)


@pytest.mark.parametrize("call", [
    lambda: tone_amplitude([0, 1, 2], [0, 1], F, 0, 1),
    lambda: tone_amplitude(*ripple(1e-3), F, 0.0, 2.5),
    lambda: tone_amplitude(*ripple(1e-3), F, 0.0, 1),
    lambda: tone_amplitude(*ripple(1e-3), F, 0.0, 9),
    lambda: tone_amplitude(*ripple(1e-3), -F, 0.0, 2),
    lambda: tone_amplitude(np.array([0, 2e-9, 1e-9, 3e-9]), np.zeros(4), F, 0.0, 1),
    lambda: tone_amplitude(np.linspace(0, 1e-8, 50), np.full(50, np.nan), F, 0.0, 1),
    lambda: spur_dbc(0.0, 1e-3, F),
    lambda: spur_dbc(300e6, float("nan"), F),
    lambda: mismatch_pct({}, 0.3, 0.9),
    lambda: mismatch_pct({0.5: (100e-6,)}, 0.3, 0.9),
    lambda: mismatch_pct({0.5: ("x", 1e-4)}, 0.3, 0.9),
    lambda: mismatch_pct({0.5: (-1e-4, 1e-4)}, 0.3, 0.9),
    lambda: mismatch_pct({0.2: (1e-4, 1e-4)}, 0.3, 0.9),
    lambda: loop_margin(0.0, 200e6, 30, 18.8e3, 14.6e-12, 0.61e-12, F),
    lambda: loop_margin(150e-6, 200e6, 30, float("nan"), 14.6e-12, 0.61e-12, F),
    lambda: filter_from_admittance(30e6, 1j, 0.3e6, 1j),
    lambda: filter_from_admittance(0.3e6, -1j, 30e6, -1j),
    lambda: high_times(np.linspace(0, 1e-9, 10), np.zeros(10), 0.6, 0, 1e-9),
])
def test_refuses_what_it_cannot_judge(call):
    with pytest.raises(MeasureError):
        call()


def test_measured_impedance_gives_the_model_margin():
    r, c1, c2 = 10e3, 26e-12, 1.5e-12
    f = np.logspace(5, 8, 61)
    s = 2j * np.pi * f
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    fc, pm = loop_margin_z(f, z, 180e-6, 370e6, 30, 150e6)
    fc0, pm0 = loop_margin(180e-6, 370e6, 30, r, c1, c2, 150e6)
    assert fc == pytest.approx(fc0, rel=2e-3)
    assert pm == pytest.approx(pm0, abs=0.2)
    with pytest.raises(MeasureError):
        loop_margin_z(f[:2], z[:2], 180e-6, 370e6, 30, 150e6)
    with pytest.raises(MeasureError):
        loop_margin_z(f, z, 1e-9, 370e6, 30, 150e6)     # never reaches unity in the sweep


def test_settle_time_of_two_exponentials():
    # vctrl and C1 from 0 V towards 0.65 V with 20 ns and 30 ns; 5 mV is reached at tau ln(650 / 5)
    t = np.linspace(0, 600e-9, 60001)
    fast = 0.65 * (1 - np.exp(-np.clip(t - 10e-9, 0, None) / 20e-9))
    slow = 0.65 * (1 - np.exp(-np.clip(t - 10e-9, 0, None) / 30e-9))
    expect = 30e-9 * np.log(0.65 / 5e-3)
    assert settle_time(t, [fast, slow], 0.65, 5e-3, 10e-9) == pytest.approx(expect, rel=1e-3)
    assert settle_time(t, [slow, fast], 0.65, 5e-3, 10e-9) == pytest.approx(expect, rel=1e-3)
    # an overshoot that comes back late is counted to its last exit from the band
    over = slow + 0.06 * np.exp(-np.clip(t - 10e-9, 0, None) / 100e-9)
    assert settle_time(t, [fast, over], 0.65, 5e-3, 10e-9) == pytest.approx(100e-9 * np.log(12), rel=2e-2)


def test_settle_time_refuses():
    t = np.linspace(0, 100e-9, 1001)
    ramp = 0.65 * t / t[-1]
    with pytest.raises(MeasureError):
        settle_time(t, [0.64 * t / t[-1]], 0.65, 5e-3, 0.0)   # still outside the band at the end
    with pytest.raises(MeasureError):
        settle_time(t, [np.full_like(t, 0.65)], 0.65, 5e-3, 10e-9)   # nothing to settle
    with pytest.raises(MeasureError):
        settle_time(t, [ramp], 0.65, 5e-3, 200e-9)                    # t0 beyond the run
    with pytest.raises(MeasureError):
        settle_time(t, [ramp[:-1]], 0.65, 5e-3, 0.0)                  # unequal lengths


NETLIST = """
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u m=4
.ends
.subckt top a y vdd vss
x1 a b vdd vss inv
x2 b y vdd vss inv
xr y vss vss rppd w=1u l=2u b=0
xc y vss cap_cmim w=2u l=2u
xw y vss cparasitic c=1f
xk c a vdd vss sg13g2_inv_1
.ends
"""
KIT = """
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
"""


def test_transistor_count_expands_cells():
    assert transistor_count(NETLIST, "inv") == 2
    assert transistor_count(NETLIST, "top", KIT) == 6
    assert transistor_count(NETLIST, "TOP", KIT) == 6
    with pytest.raises(MeasureError):
        transistor_count(NETLIST, "top")          # the kit cell is missing
    with pytest.raises(MeasureError):
        transistor_count(NETLIST, "pfd", KIT)


def test_dc_grid_spans_the_window_and_holds_the_lock_point():
    from benches import pump
    tt, ss = pump.dc_grid("tt"), pump.dc_grid("ss")
    assert tt[0] == 0.30 and tt[-1] == 0.90 and len(tt) == 13
    assert ss[-1] == 0.85 and len(ss) == 12
    assert pump.V_LOCK in tt and pump.V_LOCK in ss
    assert all(b - a == pytest.approx(0.05) for a, b in zip(tt, tt[1:]))


def test_next_delay_newton_then_secant_on_a_line():
    from benches import pump
    icp = 100e-6
    zero = 40e-12

    def charge(delay):
        return 0.8 * icp * (delay - zero)

    tried = [(0.0, charge(0.0))]
    first = pump.next_delay(tried, icp)
    assert first == pytest.approx(-charge(0.0) / icp)
    tried.append((first, charge(first)))
    assert pump.next_delay(tried, icp) == pytest.approx(zero, rel=1e-9)


def test_next_delay_stays_inside_a_bracket():
    from benches import pump
    icp = 100e-6
    # charges of both signs, in either order: the step stays between them
    for tried in ([(10e-12, -2e-15), (50e-12, 6e-15)], [(50e-12, 6e-15), (10e-12, -2e-15)]):
        delay = pump.next_delay(tried, icp)
        assert delay == pytest.approx(20e-12, rel=1e-9)
    # a stalled secant (the last two on one side) takes the midpoint
    tried = [(10e-12, -2e-15), (50e-12, 6e-15), (30e-12, 1e-15), (29e-12, 0.9e-15)]
    assert pump.next_delay(tried, icp) == pytest.approx((10e-12 + 29e-12) / 2, rel=1e-9)
