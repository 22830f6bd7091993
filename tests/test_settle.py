"""Run S's start phase, law parameters, start check and lock figures on known signals."""

import numpy as np
import pytest

from benches import settle as S
from benches.measure import MeasureError

VDD = 1.2


def test_start_phase_puts_the_first_edge_where_asked():
    # 4.5 GHz over 30: one feedback cycle is 6.667 ns; an edge at 5 ns is 0.75 of it
    assert S.start_phase(4.5e9, 5e-9) == pytest.approx(0.25)
    assert S.start_phase(4.5e9, 1e-9) == pytest.approx(0.85)
    with pytest.raises(MeasureError):
        S.start_phase(4.5e9, 7e-9)
    with pytest.raises(MeasureError):
        S.start_phase(4.5e9, 0.0)


def test_law_params_add_the_bits_of_the_code():
    osc = {"a": 4e-20, "bk": [1e-22 * 2 ** i for i in range(6)], "vlo": 0.3, "vstep": 0.05,
           "g": [1e-21 * i for i in range(13)]}
    text = S.law_params(osc, 5)                              # bits 0 and 2
    assert "bank=5.000000000e-22" in text
    assert "a=4.000000000e-20" in text and "g12=1.200000000e-20" in text
    assert "bank=1.000000000e-22" in S.law_params(osc, 1)


def lock_waves(late_ps, f_out=4.5e9, cycles=40):
    """ref at 150 MHz, fb late by late_ps[k] on edge k (the last value holds), ph at f_out."""
    t = np.linspace(0, (cycles + 0.5) / 150e6, cycles * 400)
    ref_edges = 1e-9 + np.arange(cycles) / 150e6
    late = np.resize(np.asarray(late_ps, float) * 1e-12, cycles)
    late[len(late_ps):] = late_ps[-1] * 1e-12
    fb_edges = ref_edges + late

    def clock(rises):
        phase = np.interp(t, rises, np.arange(len(rises)))
        phase = np.where(t < rises[0], (t - rises[0]) * 150e6, phase)
        return VDD / 2 * (1 + np.sin(2 * np.pi * phase))
    return t, clock(ref_edges), clock(fb_edges), f_out * t


def test_figures_give_the_residual_and_frequency():
    t, ref, fb, ph = lock_waves([1000, 400, 100, 30, 12.0])
    out = S.figures(t, ref, fb, ph, VDD)
    assert out["initial_error_ps"] == pytest.approx(1000, abs=0.5)
    assert out["residual_ps"] == pytest.approx(12.0, abs=0.5)
    assert out["residual_signed_ps"] == pytest.approx(12.0, abs=0.5)
    assert out["fout_mhz"] == pytest.approx(4500, rel=1e-6)


def test_figures_pick_the_worst_in_either_order():
    early_worst = [1000] + [5.0] * 30 + [-15.0] + [8.0] * 8
    late_worst = [1000] + [5.0] * 30 + [15.0] + [-8.0] * 8
    out = S.figures(*lock_waves(early_worst), VDD)
    assert out["residual_ps"] == pytest.approx(15, abs=0.5)
    assert out["residual_signed_ps"] == pytest.approx(-15, abs=0.5)
    out = S.figures(*lock_waves(late_worst), VDD)
    assert out["residual_ps"] == pytest.approx(15, abs=0.5)
    assert out["residual_signed_ps"] == pytest.approx(15, abs=0.5)


def test_figures_refuse_too_few_edges_or_a_stopped_phase():
    t, ref, fb, ph = lock_waves([20.0], cycles=40)
    keep = t < 15 / 150e6
    with pytest.raises(MeasureError):
        S.figures(t[keep], ref[keep], fb[keep], ph[keep], VDD)
    with pytest.raises(MeasureError):
        S.figures(t, ref, fb, np.zeros_like(t), VDD)


def test_start_check_refuses_a_moved_vctrl():
    t = np.linspace(0, 10e-9, 101)
    w = {"time": t, "v(vctrl)": np.full_like(t, 0.640)}
    S.check_start(w, 0.642)
    w["v(vctrl)"] = np.full_like(t, 0.650)
    with pytest.raises(MeasureError):
        S.check_start(w, 0.642)
    with pytest.raises(MeasureError):
        S.check_start({"time": t[:20], "v(vctrl)": w["v(vctrl)"][:20]}, 0.650)   # ends before the first edge
