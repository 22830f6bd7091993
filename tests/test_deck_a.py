"""Deck A's figures (benches/deck_a.py) on waveforms with a known answer, and its refusals."""

import numpy as np
import pytest

from benches import deck_a
from benches.measure import MeasureError

VDD = 1.2
T_REF = 1 / 150e6


def square(t, rises, high, ramp=20e-12):
    """A 0-to-VDD square wave with linear ramps, rising at each time of rises, high for high."""
    v = np.zeros_like(t)
    for r in rises:
        up = np.clip((t - r) / ramp + 0.5, 0, 1)
        down = np.clip((t - (r + high)) / ramp + 0.5, 0, 1)
        v += VDD * (up - down)
    return v


def waves(errors, f_out=4.5e9, current=-10e-3, t_first=100e-9):
    """ref at 150 MHz from t_first; fb edge k = ref edge k + errors[k]; clkp at f_out; a constant
    supply current (ngspice's sign: negative while the source delivers)."""
    n = len(errors)
    ref_edges = t_first + T_REF * np.arange(n)
    fb_edges = ref_edges + np.asarray(errors)
    t_end = ref_edges[-1] + T_REF / 2
    t = np.arange(0, t_end, 2e-12)
    clk = np.arange(t_first - 2e-9, t_end, 1 / f_out)
    return {"time": t, "v(ref)": square(t, ref_edges, T_REF / 2), "v(fb)": square(t, fb_edges, 0.44e-9),
            "v(clkp)": square(t, clk, 0.5 / f_out), "i(vsup)": np.full_like(t, current),
            "v(vctrl)": np.full_like(t, 0.65), "v(xdut.vmid)": np.full_like(t, 0.65)}


def test_figures_of_a_known_settling(capsys):
    k = np.arange(40)
    errors = 1e-9 * 0.8 ** k + 30e-12                  # fb late, settling to +30 ps
    got = deck_a.figures(waves(errors), VDD)
    judged = errors[-deck_a.LAST:]
    assert got["residual_ps"] == pytest.approx(judged.max() * 1e12, abs=1.0)
    assert got["fout_mhz"] == pytest.approx(4500.0, abs=0.05)
    assert got["power_mw"] == pytest.approx(12.0, rel=1e-3)   # 10 mA from 1.2 V
    out = capsys.readouterr().out
    assert "initial_error_ps = 1030.0" in out and "residual_signed_ps = 41.5" in out


def test_an_early_feedback_keeps_its_sign_and_size(capsys):
    errors = np.full(40, -75e-12)                      # fb early by 75 ps throughout
    got = deck_a.figures(waves(errors), VDD)
    assert got["residual_ps"] == pytest.approx(75.0, abs=1.0)
    assert "residual_signed_ps = -7" in capsys.readouterr().out


def test_the_worst_is_taken_in_either_order():
    rising = np.concatenate([np.zeros(20), np.linspace(-10e-12, 40e-12, 20)])
    falling = np.concatenate([np.zeros(20), np.linspace(40e-12, -10e-12, 20)])
    assert deck_a.figures(waves(rising), VDD)["residual_ps"] == pytest.approx(40.0, abs=1.0)
    assert deck_a.figures(waves(falling), VDD)["residual_ps"] == pytest.approx(40.0, abs=1.0)


def test_frequency_catches_a_factor_of_two():
    got = deck_a.figures(waves(np.zeros(30), f_out=2.25e9), VDD)
    assert got["fout_mhz"] == pytest.approx(2250.0, abs=0.05)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        deck_a.figures(waves(np.zeros(deck_a.LAST)), VDD)


def test_a_missing_waveform_fails():
    w = waves(np.zeros(30))
    del w["v(fb)"]
    with pytest.raises(KeyError):
        deck_a.figures(w, VDD)


def test_start_check():
    w = waves(np.zeros(30))
    deck_a.check_start(w, 0.64)                        # vctrl at vmid: the preset took
    w["v(vctrl)"] = np.full_like(w["time"], 0.67)      # 20 mV from vmid
    with pytest.raises(MeasureError):
        deck_a.check_start(w, 0.64)
    short = {k: v[w["time"] < 50e-9] for k, v in waves(np.zeros(30)).items()}
    with pytest.raises(MeasureError):                  # the run ended before the release
        deck_a.check_start(short, 0.64)
