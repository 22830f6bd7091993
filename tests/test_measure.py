"""Known answers for the waveform measurements, and inputs that must be refused."""

import numpy as np
import pytest

from benches.measure import MeasureError, average_power, duty, edges, frequency, phase_errors, worst


def square(f, high, t_end, step=1e-12, delay=0.0):
    t = np.arange(0, t_end, step)
    return t, np.where(((t - delay) * f) % 1.0 < high, 1.0, 0.0)


def test_edges_and_frequency_of_a_known_clock():
    t, v = square(1e9, 0.5, 20e-9, delay=0.1e-9)
    rises = edges(t, v, 0.5)
    assert rises[0] == pytest.approx(0.1e-9, abs=2e-12)
    assert frequency(rises) == pytest.approx(1e9, rel=1e-3)
    falls = edges(t, v, 0.5, rising=False)
    assert falls[0] == pytest.approx(0.6e-9, abs=2e-12)  # a swapped edge would give 0.1 ns


def test_frequency_catches_a_factor_of_two():
    t, v = square(2.25e9, 0.5, 10e-9)
    assert frequency(edges(t, v, 0.5)) == pytest.approx(2.25e9, rel=2e-3)


def test_duty_of_known_shares():
    for share in (0.3, 0.7):
        t, v = square(1e9, share, 30e-9)
        assert duty(t, v, 0.5) == pytest.approx(100 * share, abs=0.2)


def test_phase_error_sign_and_size():
    ref = np.arange(10) * 6.667e-9
    assert phase_errors(ref, ref + 50e-12) == pytest.approx(np.full(10, 50e-12))
    assert phase_errors(ref, ref - 30e-12) == pytest.approx(np.full(10, -30e-12))


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert worst([10e-12, -40e-12, 20e-12]) == -40e-12
    assert worst([-40e-12, 10e-12, 45e-12]) == 45e-12
    assert worst([45e-12, -40e-12]) == 45e-12


def test_average_power_of_a_known_current():
    t = np.linspace(0, 1e-6, 1001)
    i = np.where(t < 0.5e-6, 10e-3, 20e-3)
    assert average_power(t, i, 1.2, 0, 1e-6) * 1e3 == pytest.approx(18.0, rel=1e-2)
    assert average_power(t, i, 1.2, 0.6e-6, 1e-6) * 1e3 == pytest.approx(24.0, rel=1e-3)


@pytest.mark.parametrize("call", [
    lambda: frequency([1e-9]),
    lambda: edges([0, 1], [0, 1, 2], 0.5),
    lambda: edges([0, 2, 1], [0, 1, 0], 0.5),
    lambda: edges([0, 1, 2], [0, np.nan, 1], 0.5),
    lambda: edges(np.arange(5), np.arange(5), 0.5, t0=10, t1=20),
    lambda: duty(*square(1e9, 0.5, 1.2e-9), 0.5),
    lambda: phase_errors([], [1.0]),
    lambda: worst([]),
    lambda: average_power([0, 1], [1, 1], 1.2, 0, 2),
])
def test_refuses_what_it_cannot_judge(call):
    with pytest.raises(MeasureError):
        call()
