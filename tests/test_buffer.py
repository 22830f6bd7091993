"""Known answers for the buffer bench's own measurements, and inputs they must refuse."""

import numpy as np
import pytest

from benches.buffer import clock_duty, tank_peak
from benches.measure import MeasureError

VDD = 1.2
F = 4.5e9


def clock(share, low=0.0, high=VDD, edge=30e-12, t_end=10e-9, step=0.5e-12, delay=0.1e-9):
    """A trapezoidal clock at F with the given high share (at mid-swing) and 10-90 % edge time."""
    t = np.arange(0, t_end, step)
    phase = (((t - delay) * F + 0.25) % 1.0 - 0.25) / F   # time from the cycle's rise, -T/4 to 3T/4
    ramp = edge / 0.8                                    # full ramp time
    up = np.clip((phase + ramp / 2) / ramp, 0, 1)         # rise centred on phase 0
    down = np.clip((phase - share / F + ramp / 2) / ramp, 0, 1)
    return t, low + (high - low) * np.clip(up - down, 0, 1)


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
