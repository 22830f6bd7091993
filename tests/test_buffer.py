import numpy as np
import pytest

from benches.buffer import CYCLES, F_MIN, SETTLE, clock_duty, settle_time, settled_duty, stop_time, tank_peak
from benches.measure import MeasureError

VDD = 1.2
F = 4.5e9


def clock(share, low=0.0, high=VDD, edge=30e-12, t_end=10e-9, step=0.5e-12, delay=0.1e-9, f=F):
    """A trapezoidal clock at f with the given high share (at mid-swing) and 10-90 % edge time."""
    t = np.arange(0, t_end, step)
    phase = (((t - delay) * f + 0.25) % 1.0 - 0.25) / f   # time from the cycle's rise, -T/4 to 3T/4
    ramp = edge / 0.8                                    # full ramp time
    up = np.clip((phase + ramp / 2) / ramp, 0, 1)         # rise centred on phase 0
    down = np.clip((phase - share / f + ramp / 2) / ramp, 0, 1)
    return t, low + (high - low) * np.clip(up - down, 0, 1)


def clock_of_shares(shares, edge=30e-12, step=0.5e-12, delay=0.1e-9):
    """A clock at F whose cycle k is high for shares[k] of the cycle (at mid-swing), 10-90 % edge time."""
    ramp = edge / 0.8
    rises = delay + np.arange(len(shares)) / F
    falls = rises + np.asarray(shares) / F
    knots = np.ravel([[r - ramp / 2, r + ramp / 2, f - ramp / 2, f + ramp / 2] for r, f in zip(rises, falls)])
    t = np.arange(0, rises[-1] + 1 / F, step)
    return t, np.interp(t, knots, np.tile([0.0, VDD, VDD, 0.0], len(shares)))


def test_duty_of_known_shares_in_either_order():
    for share in (0.45, 0.55, 0.5):
        t, v = clock(share)
        d, first, last = clock_duty(t, v, VDD, 2e-9, 20)
        assert d == pytest.approx(100 * share, abs=0.1)
        assert (last - first) * F == pytest.approx(20, abs=1e-3)   # exactly 20 cycles counted


def test_duty_counts_from_the_first_rise_after_the_start():
    t, v = clock(0.5, delay=0.1e-9)
    _, first, _ = clock_duty(t, v, VDD, 2e-9, 10)
    assert first >= 2e-9
    assert first - 2e-9 < 1 / F


def test_duty_refuses_a_clock_that_is_not_rail_to_rail():
    t, v = clock(0.5, low=0.3, high=0.9)
    with pytest.raises(MeasureError):
        clock_duty(t, v, VDD, 2e-9, 10)


def test_duty_refuses_a_single_runt_cycle():
    t, v = clock(0.5)
    runt = (t > 4.0e-9) & (t < 4.0e-9 + 1 / F)
    v = np.where(runt, 0.4 + 0.4 * v / VDD, v)           # one cycle swings 0.4 to 0.8 V only
    with pytest.raises(MeasureError):
        clock_duty(t, v, VDD, 2e-9, 20)


def test_duty_refuses_too_few_cycles_and_a_stuck_output():
    t, v = clock(0.5, t_end=4e-9)
    with pytest.raises(MeasureError):
        clock_duty(t, v, VDD, 2e-9, 20)
    with pytest.raises(MeasureError):
        clock_duty(t, np.full_like(t, VDD), VDD, 0.0, 5)
    with pytest.raises(MeasureError):
        clock_duty(t, v, VDD, 0.0, 0)


def test_tank_peak_of_a_known_sine_and_of_a_decaying_one():
    t = np.arange(0, 5e-9, 0.5e-12)
    v = VDD + 0.4 * np.sin(2 * np.pi * F * t)
    assert tank_peak(t, v, 1e-9, 4e-9) == pytest.approx(0.4, rel=0.01)
    v = VDD + (0.5 - 0.05e9 * t) * np.sin(2 * np.pi * F * t)   # 0.45 V at 1 ns down to 0.30 V at 4 ns
    assert tank_peak(t, v, 1e-9, 4e-9) == pytest.approx(0.31, abs=0.01)   # the last whole cycle's


def test_tank_peak_refuses_a_tank_that_does_not_ring():
    t = np.arange(0, 5e-9, 0.5e-12)
    with pytest.raises(MeasureError):
        tank_peak(t, np.full_like(t, VDD), 1e-9, 4e-9)
    with pytest.raises(MeasureError):
        tank_peak(t, VDD + 0.4 * np.sin(2 * np.pi * F * t), 6e-9, 7e-9)


def test_settled_duty_of_a_steady_clock():
    t, v = clock_of_shares(np.full(40, 0.48))
    d, drift, first, last = settled_duty(t, v, VDD, 2e-9, 16, 0.04)
    assert d == pytest.approx(48.0, abs=0.05)
    assert drift == pytest.approx(0.0, abs=0.01)
    assert (last - first) * F == pytest.approx(16, abs=1e-3)


def test_settled_duty_reads_a_drift_with_its_sign():
    rising = 0.48 + 0.0005 * np.arange(40)            # cycles 9 to 24 follow the start at 2 ns
    for shares, sign in ((rising, 1), (rising[::-1], -1)):
        t, v = clock_of_shares(shares)
        d, drift, _, _ = settled_duty(t, v, VDD, 2e-9, 16, 1.0)
        assert d == pytest.approx(100 * np.mean(shares[9:25]), abs=0.02)
        assert drift == pytest.approx(sign * 0.4, abs=0.02)   # 8 cycles of 0.05 % each
        with pytest.raises(MeasureError):
            settled_duty(t, v, VDD, 2e-9, 16, 0.04)


def test_settled_duty_refuses_a_clock_still_settling_and_takes_it_later():
    t, v = clock_of_shares(0.50 + 0.02 * np.exp(-np.arange(120) / 8.0))
    with pytest.raises(MeasureError):
        settled_duty(t, v, VDD, 2e-9, 16, 0.04)
    d, drift, _, _ = settled_duty(t, v, VDD, 20e-9, 16, 0.04)
    assert d == pytest.approx(50.0, abs=0.03)
    assert abs(drift) < 0.01


def test_settled_duty_refuses_odd_cycles_and_garbled_waves():
    t, v = clock_of_shares(np.full(40, 0.5))
    for cycles in (15, 0):
        with pytest.raises(MeasureError):
            settled_duty(t, v, VDD, 2e-9, cycles, 0.04)
    bad = v.copy()
    bad[len(bad) // 2] = np.nan
    with pytest.raises(MeasureError):
        settled_duty(t, bad, VDD, 2e-9, 16, 0.04)
    with pytest.raises(MeasureError):
        settled_duty(t[:0], v[:0], VDD, 2e-9, 16, 0.04)


def test_an_unlisted_corner_settles_longest():
    assert settle_time("ss") == SETTLE["ss"] > SETTLE["tt"]
    assert settle_time("sf") == max(SETTLE.values())


def test_the_run_holds_every_cycle_of_the_slowest_tank_and_no_fewer():
    settle = SETTLE["ss"]
    for f in (4.41e9, F_MIN):
        # a rise just before the settling time puts the first counted one a whole cycle later
        t, v = clock(0.48, t_end=stop_time(settle), delay=(settle - 1e-12) % (1 / f), f=f)
        d, drift, first, last = settled_duty(t, v, VDD, settle, CYCLES, 0.04)
        assert d == pytest.approx(48.0, abs=0.1)
        assert (last - first) * f == pytest.approx(CYCLES, abs=1e-3)
    t, v = clock(0.48, t_end=stop_time(settle), delay=(settle - 1e-12) % (1 / 4.0e9), f=4.0e9)
    with pytest.raises(MeasureError):
        settled_duty(t, v, VDD, settle, CYCLES, 0.04)
