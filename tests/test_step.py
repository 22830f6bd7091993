"""Run T's reference, its start check and its measures on signals with known answers."""

import numpy as np
import pytest

from benches import spice
from benches import step as T
from benches.measure import MeasureError

VDD = 1.2


def sine(t, phase):
    return VDD / 2 * (1 + np.sin(2 * np.pi * phase))


def run_t_waves(follow=True, points=24):
    """Waveforms of run T: the output 30 times the reference's phase (follow), or held at 4.5 GHz."""
    edges = T.reference_edges(5e-9)
    t_stop = edges[-1] + 1e-9
    t = np.linspace(0, t_stop, int(t_stop * 4.6e9 * points))
    ref_phase = np.interp(t, edges, np.arange(len(edges)), left=np.nan)
    ref_phase = np.where(t < edges[0], (t - edges[0]) * T.F_REF, ref_phase)
    ref_phase = np.where(t > edges[-1], len(edges) - 1 + (t - edges[-1]) * T.F_AFTER, ref_phase)
    out_phase = T.N * ref_phase if follow else (t - edges[0]) * T.N * T.F_REF
    # fb on ref, every 30 output cycles
    return {"time": t, "v(ref)": sine(t, ref_phase), "v(fb)": sine(t, out_phase / T.N),
            "v(clkp)": sine(t, out_phase), "v(vctrl)": np.full_like(t, 0.64),
            "v(xdut.c1)": np.full_like(t, 0.64), "i(vsup)": np.full_like(t, -10e-3)}


# ---- REFERENCE ---------------------------------------------------------------------------------

def test_reference_steps_after_ten_periods():
    edges = T.reference_edges(20e-9)
    periods = np.diff(edges)
    assert len(edges) == T.BEFORE + T.AFTER + 1
    assert edges[0] == pytest.approx(20e-9)
    assert periods[:T.BEFORE] == pytest.approx(np.full(T.BEFORE, 1 / 150e6), rel=1e-12)
    assert periods[T.BEFORE:] == pytest.approx(np.full(T.AFTER, 1 / 148.5e6), rel=1e-12)
    assert T.STEP_HZ == pytest.approx(45e6)


def test_reference_pwl_rises_on_its_edges():
    edges = T.reference_edges(20e-9)
    rows = [line[1:].split() for line in T.reference_pwl(edges, VDD).splitlines()]
    t, v = np.array(rows, float).T
    assert np.all(np.diff(t) > 0)
    rises = (t[1:] + t[:-1])[(v[:-1] == 0) & (v[1:] == VDD)] / 2
    assert rises[:len(edges)] == pytest.approx(edges, abs=1e-15)
    with pytest.raises(MeasureError):
        T.reference_pwl([1e-9, 1.1e-9], VDD)                  # no room for 50 ps ramps
    with pytest.raises(MeasureError):
        T.reference_pwl([1e-9], VDD)


def test_deck_steps_at_a_thirtieth_of_a_cycle_with_trtol_100(tmp_path):
    s = spice.Setup("tt", VDD, 27, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    text = T.deck(s, 34, 0.64, T.reference_edges(18e-9), 250e-9, 4.5e9, ("tail", 0.54))
    tran = [line.split() for line in text.splitlines() if line.startswith(".tran")]
    options = [line.split() for line in text.splitlines() if line.startswith(".options")]
    assert len(tran) == 1 and len(options) == 1
    assert float(tran[0][4]) == pytest.approx(7.407e-12, rel=1e-3)     # 1 / (4.5 GHz x 30)
    assert float(tran[0][2]) == pytest.approx(250e-9)
    assert "trtol=100" in options[0] and "noopiter" in options[0]


# ---- START -------------------------------------------------------------------------------------

def test_start_check_refuses_a_moved_operating_point():
    w = {"v(vctrl)": np.array([0.6400, 0.65]), "v(xdut.c1)": np.array([0.6405, 0.64])}
    T.check_start(w, 0.64)
    w["v(xdut.c1)"][0] = 0.6420
    with pytest.raises(MeasureError, match="c1"):
        T.check_start(w, 0.64)
    with pytest.raises(MeasureError, match="vctrl"):
        T.check_start({"v(xdut.c1)": np.array([0.64])}, 0.64)
    with pytest.raises(MeasureError):
        T.check_start({"v(vctrl)": np.array([0.2335]), "v(xdut.c1)": np.array([0.64])}, 0.64)


# ---- MEASURES ----------------------------------------------------------------------------------

def test_output_phase_and_period_frequencies():
    edges = 1e-9 + np.arange(100) / 4.5e9
    assert T.output_phase(edges, [edges[3], edges[3] + 0.5 / 4.5e9]) == pytest.approx([3.0, 3.5])
    f = T.period_frequencies(lambda x: T.output_phase(edges, x), [edges[0], edges[45], edges[90]])
    assert f == pytest.approx([4.5e9, 4.5e9], rel=1e-9)
    with pytest.raises(MeasureError):
        T.output_phase(edges, [0.5e-9])                       # before the first edge
    with pytest.raises(MeasureError):
        T.output_phase(edges[::-1], [edges[3]])
    with pytest.raises(MeasureError):
        T.period_frequencies(lambda x: x, [2e-9, 1e-9])


def test_division_errors_counts_a_cycle_of_31():
    out = 1e-9 + np.arange(200) / 4.5e9
    fb = out[[0, 30, 60, 90, 120, 150]] + 0.37e-9           # a fixed delay of more than a period
    errors, counts = T.division_errors(fb, out)
    assert errors == 0 and set(counts) == {30}
    fb = out[[0, 30, 61, 91, 121, 151]] + 0.37e-9
    errors, counts = T.division_errors(fb, out)
    assert errors == 1 and sorted(counts) == [30, 30, 30, 30, 31]
    with pytest.raises(MeasureError):
        T.division_errors(fb[:1], out)


def test_correction_and_its_sign():
    after = np.full(25, 4500e6)
    after[T.TENTH - 1] = 4500e6 - 0.693 * 45e6
    assert T.correction(4500e6, after) == pytest.approx(69.3)
    after[T.TENTH - 1] = 4500e6 + 0.2 * 45e6                # moved the wrong way
    assert T.correction(4500e6, after) == pytest.approx(-20.0)
    with pytest.raises(MeasureError):
        T.correction(4500e6, after[:T.TENTH - 1])
    after[3] = np.nan
    with pytest.raises(MeasureError):
        T.correction(4500e6, after)


def test_step_error_takes_the_largest_gap_in_either_order():
    a = np.full(25, 4455e6)
    b = a.copy()
    b[4] += 9e6
    b[7] -= 4.5e6
    assert T.step_error(a, b) == pytest.approx(20.0)
    assert T.step_error(b, a) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        T.step_error(a, b[:-1])
    b[2] = np.inf
    with pytest.raises(MeasureError):
        T.step_error(a, b)


def test_figures_of_a_loop_that_follows_and_one_that_does_not():
    out, state = T.figures(run_t_waves(follow=True), VDD)
    assert out["count_errors"] == 0
    assert out["f_before_mhz"] == pytest.approx(4500, abs=0.01)
    assert out["f_tenth_mhz"] == pytest.approx(4455, abs=0.01)
    assert out["correction_pct"] == pytest.approx(100, abs=0.1)
    assert out["power_analog_mw"] == pytest.approx(12.0, rel=1e-6)
    assert abs(out["step_offset_ps"]) < 1
    assert state["f_before_hz"] == pytest.approx(4.5e9, rel=1e-6)
    assert state["vctrl_v"] == pytest.approx(0.64) and state["c1_v"] == pytest.approx(0.64)
    held, _ = T.figures(run_t_waves(follow=False), VDD)
    assert held["correction_pct"] == pytest.approx(0, abs=0.1)
    assert held["count_errors"] == 0


def test_figures_refuse_a_short_run():
    w = run_t_waves()
    keep = w["time"] < 40e-9
    with pytest.raises(MeasureError):
        T.figures({k: v[keep] for k, v in w.items()}, VDD)


def test_first_feedback_and_reference_delay():
    t = np.linspace(0, 30e-9, 30001)
    w = {"time": t, "v(fb)": np.where(t > 17.9465e-9, VDD, 0.0) * np.clip((t - 17.9465e-9) / 20e-12 + 0.5, 0, 1),
         "v(ref)": VDD * np.clip((t - 21.06e-9) / 50e-12 + 0.5, 0, 1)}
    assert T.first_feedback(w, VDD) == pytest.approx(17.9465e-9, abs=2e-12)
    assert T.reference_delay(w, 21.0e-9, VDD) == pytest.approx(60e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        T.reference_delay(w, 21.1e-9, VDD)                   # the edge before its source
    with pytest.raises(MeasureError):
        T.reference_delay(w, 20.0e-9, VDD)                   # a whole ns late
    with pytest.raises(MeasureError):
        T.first_feedback({"time": t, "v(fb)": np.zeros_like(t)}, VDD)
