import numpy as np
import pytest

from benches import amp_det, spice
from benches.amp_det import (decisions, edges_to_right, error_pct, logic_levels, settle_time, sine_amplitude,
                             slowest, threshold_crossing)
from benches.measure import MeasureError

F = 4.5e9
VDD = 1.2


def uneven_time(stop, step=10e-12, seed=3):
    rng = np.random.default_rng(seed)
    return np.cumsum(np.concatenate([[0.0], step * rng.uniform(0.4, 1.0, int(stop / (0.7 * step)))]))


# ---- AMPLITUDE FIT

def test_amplitude_of_a_known_sine_on_an_uneven_grid():
    t = uneven_time(2e-9)
    v = 1.2 + 0.375 * np.sin(2 * np.pi * F * t + 0.4)
    assert sine_amplitude(t, v, F, 1e-9, 1.5e-9) == pytest.approx(0.375, rel=2e-3)
    assert sine_amplitude(t, 2 * v, F, 1e-9, 1.5e-9) == pytest.approx(0.75, rel=2e-3)


def test_amplitude_takes_the_fundamental_only():
    t = uneven_time(2e-9)
    v = 0.8 * np.sin(2 * np.pi * F * t) + 0.2 * np.sin(4 * np.pi * F * t) + 0.1
    assert sine_amplitude(t, v, F, 0.5e-9, 1.5e-9) == pytest.approx(0.8, rel=2e-3)


@pytest.mark.parametrize("call", [
    lambda t, v: sine_amplitude(t, v, F, 1.0e-9, 1.1e-9),          # shorter than a period
    lambda t, v: sine_amplitude(t, v, F, 1.8e-9, 2.5e-9),          # past the run's end
    lambda t, v: sine_amplitude(t[::40], v[::40], F, 0.5e-9, 1.5e-9),  # too few samples
    lambda t, v: sine_amplitude(t, v[:-1], F, 0.5e-9, 1.5e-9),
    lambda t, v: sine_amplitude(t, np.where(t > 1e-9, np.nan, v), F, 0.5e-9, 1.5e-9),
])
def test_amplitude_refuses_what_it_cannot_fit(call):
    t = uneven_time(2e-9)
    with pytest.raises(MeasureError):
        call(t, 0.5 * np.sin(2 * np.pi * F * t))


# ---- LOGIC LEVELS

def test_levels_of_a_known_wave():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where((t > 3e-9) & (t < 6e-9), VDD, 0.0)
    assert list(logic_levels(t, v, [1e-9, 4e-9, 5e-9, 8e-9], VDD)) == [0, 1, 1, 0]


def test_levels_refuse_a_middle_value_and_an_instant_outside_the_run():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        logic_levels(t, np.full_like(t, 0.6), [5e-9], VDD)
    with pytest.raises(MeasureError):
        logic_levels(t, np.zeros_like(t), [11e-9], VDD)
    with pytest.raises(MeasureError):
        logic_levels(t, np.zeros_like(t), [], VDD)


# ---- THRESHOLD

def test_threshold_of_a_rising_and_a_falling_ramp():
    up = np.linspace(0.60, 0.90, 31)
    assert threshold_crossing(up, (up > 0.765).astype(int)) == pytest.approx((0.765, 0.01))
    down = up[::-1]
    assert threshold_crossing(down, (down > 0.735).astype(int)) == pytest.approx((0.735, 0.01))


def test_threshold_refuses_a_swapped_sign_chatter_and_no_change():
    up = np.linspace(0.60, 0.90, 31)
    with pytest.raises(MeasureError, match="swapped"):
        threshold_crossing(up, (up < 0.75).astype(int))
    chatter = (up > 0.75).astype(int)
    chatter[5] = 1
    with pytest.raises(MeasureError, match="changes"):
        threshold_crossing(up, chatter)
    with pytest.raises(MeasureError, match="no change"):
        threshold_crossing(up, np.zeros(31, int))


@pytest.mark.parametrize("amplitudes, values", [
    ([0.6, 0.7, 0.65, 0.8], [0, 0, 1, 1]),    # not one way
    ([0.6, 0.7, 0.8], [0, 1]),                # one value short
    ([0.6], [0]),
    ([0.6, 0.7, 0.8], [0, 2, 2]),             # not a decision
])
def test_threshold_refuses_garbled_ramps(amplitudes, values):
    with pytest.raises(MeasureError):
        threshold_crossing(amplitudes, values)


# ---- SETTLING

def exponential(t_step, tau, rising):
    t = np.linspace(0, 20e-9, 4001)
    x = np.where(t < t_step, 0.0, 1 - np.exp(-(t - t_step) / tau))
    return t, VDD * (x if rising else 1 - x)


def test_settle_of_a_known_exponential_both_ways():
    t, v = exponential(5e-9, 1e-9, True)
    assert settle_time(t, v, VDD / 2, 5e-9, 19e-9, True) == pytest.approx(np.log(2) * 1e-9, rel=0.01)
    t, v = exponential(5e-9, 2e-9, False)
    assert settle_time(t, v, VDD / 2, 5e-9, 19e-9, False) == pytest.approx(2 * np.log(2) * 1e-9, rel=0.01)


def test_settle_takes_the_last_crossing():
    t = np.linspace(0, 20e-9, 4001)
    v = np.where((t > 6e-9) & (t < 7e-9) | (t > 9e-9), VDD, 0.0)
    assert settle_time(t, v, VDD / 2, 5e-9, 19e-9, True) == pytest.approx(4e-9, abs=0.01e-9)


def test_settle_refuses_a_wrong_start_a_wrong_end_and_a_short_window():
    t, v = exponential(5e-9, 1e-9, True)
    with pytest.raises(MeasureError, match="already"):
        settle_time(t, v, VDD / 2, 5e-9, 19e-9, False)
    t, v = exponential(5e-9, 1e-9, True)
    with pytest.raises(MeasureError, match="end"):
        settle_time(t, v, VDD / 2, 1e-9, 4e-9, True)
    with pytest.raises(MeasureError):
        settle_time(t, v, VDD / 2, 5e-9, 25e-9, True)


def test_edges_to_right_counts():
    edges = np.arange(1, 7) * 6.667e-9
    assert edges_to_right(edges, np.array([0, 0, 1, 1, 1, 1]), 0.5e-9, 1) == 3
    assert edges_to_right(edges, np.array([1, 1, 1, 1, 1, 1]), 0.5e-9, 1) == 1
    assert edges_to_right(edges, np.array([1, 0, 1, 0, 0, 0]), 0.5e-9, 0) == 4
    assert edges_to_right(edges, np.array([9, 0, 0, 1, 1, 1]), 7e-9, 1) == 3
    with pytest.raises(MeasureError):
        edges_to_right(edges, np.array([0, 0, 1, 1, 1, 0]), 0.5e-9, 1)
    with pytest.raises(MeasureError):
        edges_to_right(edges, np.ones(6, int), 50e-9, 1)


def test_slowest_in_both_orders():
    assert slowest([(2e-9, 2), (5e-9, 3)]) == (5e-9, 3)
    assert slowest([(5e-9, 3), (2e-9, 2)]) == (5e-9, 3)
    assert slowest([(5e-9, 2), (2e-9, 4)]) == (5e-9, 4)
    with pytest.raises(MeasureError):
        slowest([])


def test_error_against_the_target():
    assert error_pct(0.825, 0.75) == pytest.approx(10.0)
    assert error_pct(0.675, 0.75) == pytest.approx(-10.0)
    with pytest.raises(MeasureError):
        error_pct(0.7, 0)
    with pytest.raises(MeasureError):
        error_pct(float("nan"), 0.75)


# ---- DECISIONS FROM A RUN

def synthetic_run(flip=0.75, seen_shift=0):
    t = np.arange(0, 60e-9, 5e-12)
    period = amp_det.T_REF
    clk = np.where(((t - period / 2) % period) < period / 2, VDD, 0.0) * (t > period / 2)
    amplitude = 0.6 + 0.3 * t / t[-1]
    diff = amplitude * np.sin(2 * np.pi * F * t)
    # decided on each falling edge, held to the next one
    falls = period * np.arange(1, 10)
    held = np.zeros_like(t)
    for fall in falls:
        held[t >= fall] = VDD * (0.6 + 0.3 * fall / t[-1] > flip)
    rises = period / 2 + period * np.arange(0, 10)
    seen = np.zeros_like(t)
    for k, rise in enumerate(rises):
        before = held[np.searchsorted(t, rise) - 20]
        seen[t >= rise] = before if k != seen_shift or seen_shift == 0 else VDD - before
    return {"time": t, "v(clk)": clk, "v(inp)": VDD + diff / 2, "v(inn)": VDD - diff / 2,
            "v(amp_high)": held, "v(seen)": seen}


def test_decisions_pair_each_edge_with_the_fall_before_it():
    raw = synthetic_run()
    rows = decisions(raw, VDD, 5e-9)
    for instant, amplitude, value in rows:
        assert amplitude == pytest.approx(0.6 + 0.3 * instant / raw["time"][-1], abs=0.002)
        assert value == int(amplitude > 0.75)
        assert instant == pytest.approx(round(instant / amp_det.T_REF) * amp_det.T_REF, abs=0.02e-9)
    assert [r[2] for r in rows].count(1) >= 1 and [r[2] for r in rows].count(0) >= 1


def test_decisions_refuse_a_flop_that_read_otherwise():
    with pytest.raises(MeasureError, match="flop"):
        decisions(synthetic_run(seen_shift=5), VDD, 5e-9)


# ---- MISSING OR FAILED OUTPUT

def test_a_run_without_its_vectors_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "read_raw", lambda path: {"time": np.arange(3.0), "v(inp)": np.zeros(3)})
    with pytest.raises(spice.SpiceError, match="lacks"):
        amp_det.read(tmp_path, "coarse")


def test_a_failed_capacitance_measure_fails(monkeypatch, tmp_path):
    s = spice.Setup("tt", 1.2, 27, tmp_path / "h", tmp_path / "c", tmp_path)
    monkeypatch.setattr(spice, "run", lambda deck, folder, stem: "cin_p = 1.68e-14\ncin_n = failed\n")
    with pytest.raises(spice.SpiceError):
        amp_det.input_capacitance(s)
    monkeypatch.setattr(spice, "run", lambda deck, folder, stem: "cin_p = 1.68e-14\ncin_n = -1.6e-14\n")
    with pytest.raises(MeasureError):
        amp_det.input_capacitance(s)
    monkeypatch.setattr(spice, "run", lambda deck, folder, stem: "cin_p = 1.68e-14\ncin_n = 1.70e-14\n")
    assert amp_det.input_capacitance(s) == pytest.approx(1.70e-14)


def test_a_crossing_writes_its_own_corner(monkeypatch, tmp_path):
    (tmp_path / "cells").mkdir()
    for cell in amp_det.CELLS:
        (tmp_path / "cells" / f"{cell}.spice").write_text(f"* {cell}\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    s = spice.setup("amp_det", amp_det.CELLS, ["--corner", "ss_cold"])
    header = s.header.read_text()
    assert "mos_ss\n" in header and "res_wcs\n" in header and "cap_wcs\n" in header
    assert ".temp -40" in header and ".param vdd=1.14" in header
    assert (s.vdd, s.temp) == (1.14, -40)
    s = spice.setup("amp_det", amp_det.CELLS, ["--corner", "ff_hot", "--seed", "2"])
    header = s.header.read_text()
    assert "mos_ff_mismatch" in header and "res_bcs_mismatch" in header and ".temp 125" in header
    assert ".option seed=2" in header
