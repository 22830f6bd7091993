"""Known answers for the bias bench's own measurements, and inputs they must refuse."""

import numpy as np
import pytest

from benches import spice
from benches.bias import current_ratios, ratio_span, reference_setup, settle_time, started, window_mean
from benches.measure import MeasureError


def exponential(tau, final, t0=50e-9, t_end=1e-6, step=0.1e-9, start=0.0):
    t = np.arange(0, t_end + step / 2, step)
    v = np.where(t < t0, start, final + (start - final) * np.exp(-(t - t0) / tau))
    return t, v


def test_settle_of_a_known_exponential():
    # 1 % band of a first-order step: tau * ln(100) after the step
    t, v = exponential(20e-9, 50e-6)
    assert settle_time(t, v, 50e-9, 1e-6, 0.01) == pytest.approx(20e-9 * np.log(100), rel=0.02)
    t, v = exponential(40e-9, 0.65)
    assert settle_time(t, v, 50e-9, 1e-6, 0.01) == pytest.approx(40e-9 * np.log(100), rel=0.02)


def test_settle_from_above_and_a_wider_band():
    t, v = exponential(20e-9, 1.0, start=2.0)
    assert settle_time(t, v, 50e-9, 1e-6, 0.05) == pytest.approx(20e-9 * np.log(20), rel=0.02)


def test_settle_counts_from_the_window_start():
    t, v = exponential(10e-9, 1.0, t0=100e-9)
    assert settle_time(t, v, 50e-9, 1e-6, 0.01) == pytest.approx(50e-9 + 10e-9 * np.log(100), rel=0.02)


def test_settle_that_never_happens_fails():
    t = np.arange(0, 1e-6 + 0.05e-9, 0.1e-9)
    with pytest.raises(MeasureError):  # still ramping at the end
        settle_time(t, t * 1e3, 50e-9, 1e-6, 0.01)
    with pytest.raises(MeasureError):  # oscillating for ever
        settle_time(t, 1 + 0.1 * np.sin(2 * np.pi * 50e6 * t), 50e-9, 1e-6, 0.01)
    t, v = exponential(300e-9, 1.0)  # too slow for the window
    with pytest.raises(MeasureError):
        settle_time(t, v, 50e-9, 1e-6, 0.01)
    with pytest.raises(MeasureError):  # an output that never came up
        settle_time(t, np.zeros_like(t), 50e-9, 1e-6, 0.01)


@pytest.mark.parametrize("call", [
    lambda: settle_time([0, 1e-9], [0, 1], 0, 1e-9, 0.01),
    lambda: settle_time(np.arange(10), np.arange(9), 0, 5, 0.01),
    lambda: settle_time(np.arange(10.0), np.arange(10.0), 5, 20, 0.01),
    lambda: settle_time(np.arange(10.0), np.r_[np.arange(9.0), np.nan], 0, 9, 0.01),
])
def test_settle_refuses_garbled_input(call):
    with pytest.raises(MeasureError):
        call()


def test_window_mean_of_a_known_step():
    t = np.linspace(0, 1e-6, 1001)
    v = np.where(t < 0.5e-6, 10e-6, 20e-6)
    assert window_mean(t, v, 0, 1e-6) == pytest.approx(15e-6, rel=1e-2)
    assert window_mean(t, v, 0.6e-6, 1e-6) == pytest.approx(20e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        window_mean(t, v, 0.5e-6, 2e-6)


def test_started_judges_each_output_in_either_order():
    reference = {"cp": 20e-6, "buf": 50e-6}
    assert started({"cp": 20.5e-6, "buf": 48e-6}, reference, 0.05)
    assert not started({"cp": 20e-6, "buf": 40e-6}, reference, 0.05)
    assert not started({"cp": 10e-6, "buf": 50e-6}, reference, 0.05)
    assert not started({"buf": 50e-6, "cp": 0.0}, reference, 0.05)
    with pytest.raises(MeasureError):
        started({"cp": 20e-6}, reference, 0.05)
    with pytest.raises(MeasureError):
        started({"cp": 20e-6, "buf": np.nan}, reference, 0.05)


def test_ratios_of_known_currents():
    ratios = current_ratios({"cp": 18e-6, "osc": 60e-6}, {"cp": 20e-6, "osc": 50e-6})
    assert ratios == pytest.approx({"cp": 0.9, "osc": 1.2}, rel=1e-9)
    assert ratio_span(ratios) == pytest.approx((0.9, 1.2), rel=1e-9)


def test_ratio_span_in_either_order():
    first = current_ratios({"cp": 18e-6, "osc": 60e-6}, {"cp": 20e-6, "osc": 50e-6})
    second = current_ratios({"osc": 45e-6, "cp": 24e-6}, {"osc": 50e-6, "cp": 20e-6})
    assert ratio_span(first) == pytest.approx((0.9, 1.2), rel=1e-9)
    assert ratio_span(second) == pytest.approx((0.9, 1.2), rel=1e-9)


def test_ratio_is_value_over_reference():
    assert current_ratios({"cp": 40e-6}, {"cp": 20e-6})["cp"] == pytest.approx(2.0)
    assert current_ratios({"cp": 20e-6}, {"cp": 40e-6})["cp"] == pytest.approx(0.5)


def test_a_dead_output_gives_a_zero_ratio():
    assert ratio_span(current_ratios({"cp": 0.0, "osc": 50e-6}, {"cp": 20e-6, "osc": 50e-6})) == (0.0, 1.0)


@pytest.mark.parametrize("values, reference", [
    ({"cp": 20e-6}, {"cp": 20e-6, "osc": 50e-6}),
    ({"cp": 20e-6, "osc": 50e-6, "buf": 50e-6}, {"cp": 20e-6, "osc": 50e-6}),
    ({}, {}),
    ({"cp": np.nan}, {"cp": 20e-6}),
    ({"cp": 20e-6}, {"cp": np.inf}),
    ({"cp": -20e-6}, {"cp": 20e-6}),
    ({"cp": 20e-6}, {"cp": 0.0}),
    ({"cp": 20e-6}, {"cp": -20e-6}),
])
def test_ratios_refuse_garbled_input(values, reference):
    with pytest.raises(MeasureError):
        current_ratios(values, reference)


def test_ratio_span_of_nothing_fails():
    with pytest.raises(MeasureError):
        ratio_span({})


def test_reference_is_the_typical_corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    corner = spice.Setup("ss_cold", 1.14, -40, tmp_path / "header.spice", netlist, tmp_path)
    reference = reference_setup(corner)
    header = reference.header.read_text()
    assert (reference.corner, reference.vdd, reference.temp) == ("tt", 1.2, 27)
    assert reference.netlist == netlist and reference.folder != corner.folder
    assert "mos_tt" in header and "res_typ" in header and "mismatch" not in header
    assert ".temp 27" in header and "vdd=1.2" in header
